# Input and reference switch

skiaz_tg is a constant-Vgs (bootstrapped) nfet_01v8_lvt switch that closes in two steps. When `on` rises, a plain gate (lvt nfet and pfet) closes and the gate of the main switch shares the charge of a 32 fF boot capacitor while the capacitor's bottom plate is held at vss. The main switch then conducts with about 0.7 vdd on its gate, and together with the plain gate it carries much of a far step. After a delay in the cell, the bottom plate is released and a second plain gate, driven by vdd-domain phases, connects it to `a`. The plate reaches half of a 1.4 V pin 0.34 ns after `on` at tt and 0.60 ns at ss_cold, and lifts the top plate and the main gate to `a` plus 0.63 to 0.78 of vdd, which holds the gate drive constant over the input range. The bottom plate is also the body of the main switch, so the switch sees no body effect while closed and its gate is never more than the boot voltage above its body.

When `on` falls, the plate gate opens on the first gate delay, and one gate delay later a cascoded pull-down discharges the main gate and a reset pulls the plate to vss. The link from the top plate to the gate stays on until the gate is low, so the top plate follows the gate down and no device sees the boosted level against vss. The boot capacitor is recharged to vdd while the switch is open. The plain gates open before the main gate, so their channel charge returns to the pin through the main switch. Half-size dummies clocked by the complement sit on `b`.

The in and ref switches use the same subcircuit with different widths. The width sets the main switch, the plain gate (an lvt nfet of `width` and a pfet of twice that) and the dummies. The boot circuit is the same for both.

| Port | Function |
|---|---|
| a | pin side (inp or vref) |
| b | far plate f of Cc1 |
| on, onb | phase and its complement from the clock generator |
| vdd, vss | supply |

| Parameter | Default | Use |
|---|---|---|
| width | 1 | main switch width in um, 1 for the in switch and 3 for the ref switch |

skiaz_half instantiates both switches without a parameter, so the ref switch needs `width=3` on its instance line to get the sizes below.

## Devices

| Device | Size (um) | Reason |
|---|---|---|
| main switch, nfet_01v8_lvt | width/0.15 | the in switch stays under 1.5 kOhm at ss_cold with the least channel charge, the ref switch gives about 0.1 ns with Cc1 |
| plain gate, nfet_01v8_lvt / pfet_01v8 | width/0.15, 2 width/0.15 | carries the far step before the boost |
| plate gate, nfet_01v8_lvt / pfet_01v8 | 1/0.15, 2/0.15 | brings the bottom plate to `a` within the closed phase at ss_cold |
| boot capacitor, cap_mim_m3_1 | 4 x 4 | 0.63 to 0.78 of vdd of boost over the gate and top-plate load |
| top-plate charge, link pfets | 0.84/0.15 | recharge within the open phase, share before the plate is released |
| link release pfet | 0.42/0.15 | weak, so the start device wins while the gate is still low |
| gate pull-down (cascode, bootb, onb) | 1, 1.5, 1.5 /0.15 | about 0.12 ns from `on` falling to the gate within 0.3 V of `a` at tt |
| plate reset | 2/0.15 | holds the plate near vss while the top plate follows the gate down |
| boost delay, inverter with 8 fF MIM load | 0.42/0.15 | plate released about 0.3 ns after `on` at tt |
| dummies | half the device they face | on `b` |

The main switch and the two start devices need an isolated p-well (deep n-well) tied to the bottom plate. The cascode of the gate pull-down needs its own isolated p-well tied to its source. The three pfets whose body is the top plate need an n-well of their own, which reaches about 2.9 V at 1.98 V. No layout is drawn yet.

## Benches

switch.sp drives each cell through drivers like the clock generator's (0.84/1.68 um inverter, then 2/4 um inverters, the complement through an always-on pass gate) at 50 MHz, with the switch closed in the second half of every cycle. Each pin is fed through 1 kOhm with 0.5 pF at the pin, and each far plate carries 300 fF of Cc1 and 8 fF of wiring. The pin level is changed 2 ns into each cycle while the switch is open: a 1.1 V step up, a 1.1 V step down, then 0.4 to 1.3 V in 0.1 V steps. Late in every closed half a test current of +20 uA and then -20 uA is passed from `a` to `b`, and the resistance is the change of the voltage across the switch over 40 uA, so leakage and settling drop out. The reference pin also carries a matched plate held on the pin by a reference-size switch on the same phase and an input-size switch on the complement, as the reference half is.

| Figure | Definition |
|---|---|
| tg_rmax_ohm, tg_rmax_level_v | largest resistance of either switch over the twelve levels, and its level |
| in_ / ref_rmax_ohm, _level_v | the same for each switch |
| ref_tau_ns | ref_rmax_ohm times 308 fF |
| in_ / ref_boost_ns | from `on` rising to the bottom plate halfway to a 1.4 V pin |
| ref_match_ns | from `on` rising to the far plate within 10 mV of the matched plate, worse of the two far steps |
| ref_lag_mv | far plate against the matched plate 1 ns after `on` rises |
| in_open_ns | from `on` falling to the main gate within 0.3 V of `a`, worst after 1.4, 0.3 and 0.9 V |
| in_ / ref_follow_ns | from `on` rising to the far plate within 1 mV of the pin after the 1.1 V steps |
| in_ / ref_settle_ns | the same to within 1 mV of the new level, which the pin's own 1 kOhm sets |
| in_step_09_mv, _min_mv, _max_mv | step of the floating far plate as the in switch opens, at 0.9 V and over 0.3 to 1.4 V |
| in_ / ref_idd_ua | cell supply current over ten cycles, drivers excluded |

switch_stress.sp puts an in switch (width 1) and a ref switch (width 3) on one far plate with the phases of the architecture at 50 MHz (in from clk fall + 2.0 ns to clk rise + 0.1 ns, ref from clk rise + 1.0 ns to clk fall + 1.6 ns). vref is 0.3 V for four decisions and 1.4 V for four more, and inp takes the far end and a level 5 mV from the threshold in turn, so each switch closes across a 1.1 V step in both directions. The vref pin carries 300 fF for the other half's Cc1. The deck writes every node of both cells to switch_stress.raw, and measure.stress reads the devices of skiaz_tg from its netlist and takes, over the run, the largest gate-source, gate-drain or drain-source voltage of any device (channel_vmax_v, the rule's figure, at most 1.98 V), the largest gate-body voltage (gate_body_vmax_v) and the largest drain- or source-body voltage (junction_vmax_v), and names the worst device of each in its log. phase_vmax_v is the highest level of the phases themselves. The kit on this machine carries voltage limits for its 5 V, 10.5 V and 20 V devices only, so the two body figures are printed against no limit.

## Results

All figures are from the schematic with estimated wire loads, from `signoff sim benches/blocks/switch.toml switch switch_stress --corner tt,ss_cold,ff_hot,ff_hot_low,ss_cold_high --samples 0 -j 2`.

| Figure | tt | ss_cold | ff_hot | ff_hot_low | ss_cold_high |
|---|---|---|---|---|---|
| in_rmax_ohm (level, V) | 908 (1.1) | 1104 (1.0) | 705 (1.3) | 1020 (1.0) | 755 (1.2) |
| ref_rmax_ohm (level, V) | 325 (1.1) | 402 (1.0) | 258 (1.3) | 399 (1.0) | 254 (1.2) |
| ref_tau_ns | 0.100 | 0.124 | 0.079 | 0.123 | 0.078 |
| in_boost_ns / ref_boost_ns | 0.34 / 0.36 | 0.60 / 0.65 | 0.23 / 0.25 | 0.32 / 0.35 | 0.36 / 0.38 |
| ref_match_ns | 0.81 | 1.32 | 0.54 | 0.85 | 0.75 |
| ref_lag_mv | 1.1 | 127 | 0.3 | 2.2 | 0.1 |
| in_open_ns | 0.126 | 0.167 | 0.102 | 0.127 | 0.120 |
| in_follow_ns / ref_follow_ns | 4.8 / 4.2 | 4.8 / 4.5 | 4.7 / 4.0 | 4.8 / 4.4 | 4.8 / 3.9 |
| in_settle_ns / ref_settle_ns | 7.0 / 6.9 | 6.9 / 6.8 | 7.0 / 6.9 | 7.0 / 6.9 | 7.0 / 6.9 |
| in_step_09_mv | -2.57 | -2.17 | -2.62 | -1.85 | -3.38 |
| in_step_min_mv / _max_mv | -3.67 / -1.74 | -3.71 / -1.80 | -3.56 / -1.65 | -3.01 / -1.13 | -4.43 / -2.42 |
| in_idd_ua / ref_idd_ua | 5.6 / 5.7 | 5.1 / 5.2 | 6.2 / 6.3 | 4.9 / 5.0 | 6.5 / 6.6 |
| tg_vmax_v, every terminal pair (earlier deck) | 1.94 | 1.78 | 2.08 | 1.74 | 2.12 |
| tg_boost_vmax_v (earlier deck) | 1.92 | 1.78 | 2.07 | 1.72 | 2.11 |
| main_gate_vmax_v (earlier deck) | 1.55 | 1.44 | 1.66 | 1.46 | 1.70 |
| phase_vmax_v | 1.89 | 1.74 | 2.05 | 1.70 | 2.08 |

The in switch's step moves by about 2 mV over 0.3 to 1.4 V, nearly in proportion to the level, because the bottom plate falls from `a` to vss after the main gate has opened and couples through the junction of `b`. The reference half's in switch makes the same step at the threshold, so the level dependence is a gain term and not an offset.

With 30 mismatch samples at tt, the standard deviation of in_step_09_mv is 0.061 mV, so two switches differ by 0.26 mV at 3 sigma against the 0.8 mV of the offset budget (`signoff sim benches/blocks/switch.toml switch --corner tt -j 2`, row in_injection_spread).

Closed for 92 ns at 5 MHz, at ff_hot, the in switch measured 718 Ohm and the ref switch 261 Ohm, and each cell drew 0.70 uA, from a copy of the switch deck with a 200 ns period and the test current moved to the end of the closed half. That deck is not kept.

The core bench in fast mode at vref 0.9 V with this cell, both switches at width 1 as skiaz_half instantiates them, made no wrong decision at tt, ss_cold and ff_hot, with chain_gain 142, 91 and 85 (`signoff sim benches/blocks/chain.toml core --corner C --at lowpower=0`). A copy of that run with width=3 on the ref switch, not kept, also made none, with chain_gain 142, 74 and 85.

## Open items

- tg_stress is missed: the largest gate-source, gate-drain or drain-source voltage is 2.09 V at ff_hot (the in switch's plate reset, gate to drain) and 2.13 V at ss, -40 °C, 1.98 V (the ref switch's plate-gate pfet, gate to source), `signoff sim benches/blocks/switch.toml switch_stress --corner ff_hot,ss_cold_high -j 2` on the schematic at commit a7f3844. In both the bottom plate dips below vss as the switch opens, 0.11 to 0.15 V. The gate-body and junction figures reach 2.09 V at ff_hot and 2.12 V at ss_cold_high (the ref switch's plate-gate logic, start device and boot2 inverter). The main gate stays 0.28 V under 1.98 V to either side of the channel, and the phases from the drivers reach 2.05 to 2.08 V. The tg_vmax_v row of the table is from the earlier deck, which took every terminal pair including the bodies.
- The ref switch brings f within 10 mV of the matched plate in 0.81 ns at tt and 1.32 ns at ss_cold, later than az1 closes after ref in the clock generator's block bench (0.77 ns at tt, 1.14 ns at ss_cold, from the table in Clock generator and decision blocks). The boost starts 0.36 ns (tt) and 0.65 ns (ss_cold) after `on`, and a wider ref switch does not shorten that. The boost delay cannot be shorter without raising tg_vmax_v at 1.98 V.
- The main gate opens 0.10 to 0.17 ns after `on` falls. The clock generator's strobe follows the fall of `in` by 0.125 ns at ff_hot and 0.17 ns at tt, so the margin is about 0.02 ns at ff_hot.
- Each cell has 35 MOS devices and 3 MIM capacitors, against 4 devices in the first cut, and the ref cell loads `ref` and `refb` with about 8 and 13 um of gate.
- Not run: the whole circuit, the core in low-power mode, mismatch at ss_cold and ff_hot, and a 0.1 ns step against the 20 ps step.
