# Clock generator and decision blocks

## Design

The clock generator (skiaz_clkgen) is static CMOS. Each phase is a gate that waits for the phase before it, so the order of the edges follows from the structure. The one exception is ref closing after lclk rises. Both start from the falling edge of `in`, and ref has the longer chain (three inverters, an AOI gate and its driver, against a NOR3 and two inverters). `in` is nor(clk, ref delayed), so it opens one gate after clk rises and closes only after ref has opened. `lclk` is nor(clkb, in, x), where x is ref delayed, so the strobe starts from the falling edge of `in` and ends once ref has closed. `az1` is clk·bzd·lclkb, taken from `lclk` itself so that it waits for the latch reset. bzd is a replica of the reference switch's boost command (its late, boot and bootb gates with their loads) delayed by a node that a speed-gated pull-up charges in fast mode and a long pfet alone in low power, so each short closes once the reference switch has been boosted and has brought f back. `az2` is nand(az1x, dzd), where az1x is az1's own gate before its driver and dzd is az1 through an asymmetric delay. az2 therefore closes right after az1 (0.08 to 0.13 ns later in the table below), and opens only once the slow rise of the delay node has passed, which sets the az1 to az2 gap at the falling edge. In fast mode (speed high) a stronger pull-up joins the weak long-channel one and shortens the gap. `ref` is clk·(in delayed) + az2, so it holds until az2 has opened. Each phase and its complement are driven from one node, one branch through an inverter and the other through an always-on pass gate of matching delay.

The equalizer phases are taken from the same gates. eq1 is nor(clkb, refb, az1xd) and eq2 is nor(clkb, refb, lclk, az2x), so each rises once ref has closed (eq2 also waits for the latch to reset) and falls as its short closes. clk in both gates keeps them low through the falling-edge sequence, in which the gap stores stage 1's injection.

The StrongARM latch (skiaz_latch) has an 8/0.25 um nfet_01v8_lvt input pair, a precharge pfet on each output and on each input-pair drain, and evaluates while its clock is high. Its outputs set and reset a NAND SR latch (skiaz_srlatch), whose output buffer is driven from qb. The register (skiaz_dff) is a static transmission-gate master-slave flip-flop that captures on the rising edge of rclk.

## Benches

All figures below come from the schematic, with estimated wire loads. Every bench was run with `signoff sim benches/blocks/logic.toml BENCH --corner CORNER` from the project root, which runs each bench at every value of its rows' conditions. Times are from the 50% crossing of clk at the clock generator pin to the 50% crossing of the phase, in ns.

clkgen.sp takes the mode as the row condition `speed` and runs fast mode at 50 MHz (speed 1) or low-power mode at 5 MHz (speed 0). The period, the speed pin level and the measurement times follow from it. The clock comes through sky130_fd_sc_hd__clkbuf_4 with 150 ps edges. Each switch phase is loaded by 50 fF (in, ref) or 80 fF (az1, az2), lclk by a skiaz_latch and rclk by a skiaz_dff. Edges are measured in the third cycle. ref_in_gap_ns is the smaller of the two intervals in which neither in nor ref is above 10% of the supply. skew_ns is the largest difference between a phase and its complement. The supply current is averaged over three whole cycles and printed as clkgen_idd_ma in fast mode and clkgen_idd_ua in low-power mode. The input settling and supply current rows are judged in fast mode only, and the order, gap and skew rows in both modes.

The figures below are from `signoff sim benches/blocks/logic.toml clkgen --corner C` at tt, ss_cold and ff_hot on the present circuit (shorts closing from the boost replica, equalizer phases loaded by 10 fF each).

| Figure | fast tt | fast ss_cold | fast ff_hot | low power tt | low power ss_cold | low power ff_hot |
|---|---|---|---|---|---|---|
| in_open_ns | 0.177 | 0.233 | 0.148 | 0.177 | 0.233 | 0.148 |
| lclk_rise_ns | 0.354 | 0.516 | 0.280 | 0.354 | 0.516 | 0.280 |
| ref_close_ns | 0.924 | 1.282 | 0.728 | 0.925 | 1.279 | 0.729 |
| lclk_fall_ns | 1.299 | 1.840 | 1.009 | 1.298 | 1.813 | 1.023 |
| boost_close_ns | 1.474 | 2.202 | 1.123 | 1.475 | 2.195 | 1.125 |
| az1_close_ns | 2.990 | 5.263 | 2.077 | 19.46 | 36.00 | 12.62 |
| az2_close_ns | 3.081 | 5.415 | 2.151 | 19.56 | 36.17 | 12.70 |
| boost_to_az1_ns | 1.516 | 3.060 | 0.954 | 17.99 | 33.80 | 11.50 |
| ref_to_az1_ns | 2.066 | 3.980 | 1.349 | 18.54 | 34.72 | 11.89 |
| rclk_fall_ns | 0.232 | 0.347 | 0.181 | 0.232 | 0.347 | 0.180 |
| az1_open_ns | 0.286 | 0.444 | 0.227 | 0.283 | 0.418 | 0.227 |
| az2_open_ns | 1.536 | 2.804 | 1.057 | 4.872 | 9.303 | 3.161 |
| ref_open_ns | 1.882 | 3.367 | 1.314 | 5.218 | 9.867 | 3.418 |
| in_close_ns | 2.298 | 4.017 | 1.629 | 5.632 | 10.517 | 3.729 |
| rclk_rise_ns | 0.255 | 0.420 | 0.182 | 0.253 | 0.409 | 0.187 |
| ref_in_gap_ns | 0.244 | 0.419 | 0.163 | 0.239 | 0.424 | 0.161 |
| skew_ns | 0.027 | 0.058 | 0.013 | 0.027 | 0.061 | 0.017 |
| order_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| supply current | 0.0945 mA | 0.0832 mA | 0.110 mA | 9.84 uA | 8.33 uA | 13.8 uA |

boost_close_ns is the fall of the clock generator's replica of the reference switch's bootb, which commands the boost, and boost_to_az1_ns the time from there to az1's closing. The reference switch in skiaz_core brings f back with Rboost·Cc1 of about 0.085 ns at ff_hot (258 Ohm and about 330 fF), so the fast-mode delay is about eleven time constants there. At ss_cold the drawn switch's bottom plate follows the pin through the plate gate in about 1.5 ns, and the gate is fully boosted only then, which sets the 3.1 ns. In low power only the long pull-up charges the delay node, and az1 closes at least 10 ns after ref at every corner.

Note that the ss_cold delays are less than twice those at tt, because the bench clock buffer runs from the same corner supply and its output is the time reference.

latch.sp strobes skiaz_latch at 50 MHz with a 1.4 ns pulse through sky130_fd_sc_hd__clkbuf_4. The inputs swing 350 mV differential (70 times 5 mV) about the common mode cm, alternate in sign every cycle, and come through 5 kOhm with 10 fF. skiaz_srlatch and skiaz_dff follow, and out and q are each loaded by sky130_fd_sc_hd__inv_2 and 20 fF. latch_decide_ns runs from the strobe to the falling latch output, and latch_delay_ns from the strobe to out, over the seven decisions after the first. All eight values of out and q are judged.

| Figure | tt, cm 0.6 / 0.9 / 1.2 V | ss_cold, cm 0.6 / 0.9 / 1.2 V | ff_hot, cm 0.6 / 0.9 / 1.2 V |
|---|---|---|---|
| latch_decide_ns | 0.298 / 0.117 / 0.080 | 0.404 / 0.135 / 0.095 | 0.256 / 0.110 / 0.072 |
| latch_delay_ns | 0.555 / 0.331 / 0.300 | 0.837 / 0.482 / 0.419 | 0.438 / 0.281 / 0.242 |
| out_errors | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| q_errors | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |

## Not yet run

The corners ff_hot_low and ss_cold_high were not run, and no mismatch samples were taken. The latch offset, its kickback onto stage 2 and metastability at small inputs are untested. The in_open_ns and lclk_rise_ns figures at tt are later than the plan's 0.1 and 0.2 ns, and the fast-mode az1 to az2 gap at the falling edge is 1.25 ns at tt against 1.05 ns.
