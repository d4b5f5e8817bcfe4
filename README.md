# skiaz

skiaz is the clocked comparator of the analog comparator peripheral of a SKY130 microcontroller. Once per clock it decides whether `inp` is above the threshold `vref` (0.3 to 1.4 V), at 50 MS/s in fast mode and at 5 MS/s in low-power mode, from a 1.62 to 1.98 V supply over -40 to 85 °C. Offset is removed by auto-zeroed, capacitor-coupled CMOS inverter stages. A matched reference half holds `vref` in both phases, so switch injection and supply steps reach the latch as common mode.

This is a first cut in transistors. It decides correctly at the typical corner in both modes and at the fast corner, misses most rows at the slow corner, and misses the auto-zero settling and ringing rows at every corner. The table of results below says which.

## Block diagram

```
 inp ──[in]──┐                  ┌─[az1]─┐              ┌─[az2]─┐
             fs ──||── a1s ─────┴─inv×4─┴─ y1s ──||── a2s ─┴─inv×4─┴── y2s ──┐
 vref ─[ref]─┘   Cc1                           Cc2                          StrongARM ── SR latch ──┬── out
                                                                              latch                  └── DFF ── q
 vref ─[in]──┐                  ┌─[az1]─┐              ┌─[az2]─┐              │
             fr ──||── a1r ─────┴─inv×4─┴─ y1r ──||── a2r ─┴─inv×4─┴── y2r ──┘
 vref ─[ref]─┘

 clk, speed ── clock generator ── in, ref, az1, az2, lclk, rclk and complements
 speed ── slice enables (three of the four slices of every stage)
```

| Block | File | Contents |
|---|---|---|
| skiaz_slice | cells/skiaz_slice.spice | inverter slice with enable header and footer |
| skiaz_tg | cells/skiaz_tg.spice | input or reference switch (nfet_01v8_lvt, pfet_01v8) with half-size dummies |
| skiaz_stage | cells/skiaz_stage.spice | four slices and the auto-zero short with its dummies |
| skiaz_half | cells/skiaz_half.spice | in and ref switches, Cc1 (6 × 50 fF), stage 1, Cc2 (4 × 50 fF), stage 2 |
| skiaz_core | cells/skiaz_core.spice | signal and reference halves |
| skiaz_clkgen | cells/skiaz_clkgen.spice | static CMOS phase generator, longer az1 to az2 gap in low power |
| skiaz_latch | cells/skiaz_latch.spice | StrongARM latch, 8/0.25 µm nfet_01v8_lvt input pair |
| skiaz_srlatch | cells/skiaz_srlatch.spice | NAND SR latch and output buffer |
| skiaz_dff | cells/skiaz_dff.spice | output register on rclk |
| skiaz | cells/skiaz.spice | top level, speed buffer and estimated wire loads |

All circuits are hand-written SPICE on the SKY130 PDK (sky130_fd_pr__nfet_01v8, pfet_01v8, nfet_01v8_lvt and cap_mim_m3_1), with junction areas on every device and estimated wire loads as capacitors. Nothing is drawn yet.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | |
| clk | input | 50% duty, up to 50 MHz (fast) or 5 MHz (low power) | high for auto-zero, low for compare; inp is sampled as `in` opens, about 0.2 ns after the rising edge |
| speed | input | logic | 1 selects fast mode (four slices a stage), 0 low power (one slice); changed just after a rising edge of clk |
| inp | analog input | 0 to vdd, specified 0.3 to 1.4 V | signal |
| vref | analog input | 0.3 to 1.4 V | threshold |
| out | output | logic | 1 when inp was above vref at the last rising edge of clk |
| q | output | logic | out registered on rclk (falling edge of clk plus about 0.2 ns) |

inp must reach its final level, through the bench's 1 kOhm and 0.5 pF, at least 8 ns before the rising edge in fast mode and 20 ns before it in low-power mode, and be held for 2 ns after it. These are the conditions that the benches test (the late_fast and late_lowpower benches for the setup time); the datasheet's measured hold time is not made yet.

## Results

Every figure below comes from the schematic (no layout is drawn and no model exists yet), from one `signoff run signoff/skiaz.toml` at commit 96121a8, run by `.ci/run` in a clean clone. Rows with three vrefs give their figures at vref = 0.3 / 0.9 / 1.4 V. Met means met at every corner run.

| Row | Limit | tt | ss_cold (ss, 1.62 V, -40 °C) | ff_hot (ff, 1.98 V, 85 °C) | Status |
|---|---|---|---|---|---|
| decide_typical: wrong decisions, fast mode, typical | 0 | 0 / 0 / 0 | | | met |
| decide_fast: wrong decisions, fast mode | 0 | 0 / 0 / 0 | 3 / 5 / 3 | 0 / 0 / 0 | pending |
| decide_lowpower: wrong decisions, low power | 0 | 0 / 0 / 0 | 3 / 4 / 7 | 0 / 0 / 0 | pending |
| delay: clock edge to valid output (ns) | 2 | 1.10 / 1.09 / 0.67 | 20 / 20 / 20 (no toggle) | 0.57 / 0.54 / 0.51 | pending |
| offset: \|mean\| + 3 sigma, 30 samples, vref 0.9 V (mV) | 3 | 0.45 | 28 of 30 samples refused | 0.53 | pending |
| idd_fast (mA) | 1.4 | 1.051 / 1.050 / 1.050 | | | met |
| idd_lowpower (uA) | 400 | 255.0 / 255.0 / 255.0 | | | met |
| az_settle_fast: share of the phase | 0.8 | 0.92 / 0.93 / 0.93 | 0.98 / 0.98 / 0.98 | 0.96 / 0.96 / 0.96 | pending |
| az_ringing_fast (%) | 2 | 37 / 50 / 99 | 81 / 87 / 73 | 16 / 23 / 16 | pending |
| az_settle_lowpower: share of the phase | 0.8 | 0.96 / 0.96 / 0.96 | 0.96 / 0.97 / 0.96 | 0.98 / 0.98 / 0.98 | pending |
| az_ringing_lowpower (%) | 2 | 31 / 33 / 90 | 82 / 90 / 92 | 27 / 27 / 27 | pending |
| startup: cycles after the ramp, vref 0.9 V | 2 | 1 | 10 | 0 | pending |
| model_offset (mV) | 0.5 | not built | | | pending |
| noise, stretch, estimate, vref 0.9 V (uV) | 300 | 524 | 564 | 552 | missed (stretch) |
| ripple, stretch: wrong decisions | 0 | 2 / 2 / 4 | 2 / 4 / 4 | 2 / 1 / 2 | missed (stretch) |
| late_step_fast (project row): wrong decisions | 0 | 0 / 0 / 0 | 3 / 3 / 2 | 0 / 0 / 0 | pending |
| late_step_lowpower (project row): wrong decisions | 0 | 0 / 0 / 0 | 3 / 2 / 3 | 0 / 0 / 0 | pending |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_violations, flow_derate, flow_period | as locked | not built | | | pending |

The offset figures at tt and ff_hot were computed here from the 30 values that the offset post script printed at each corner, because signoff gives the row no statistic while 28 ss_cold samples are refused. The ss_cold samples are refused because the highest stair level (vref + 8 mV) decides 0 there.

The whole circuit works at tt in both modes and at ff_hot, and fails at ss_cold, where the slices sit near weak inversion with 1.62 V shared by their two devices at -40 °C. The supply current at ss_cold is about 0.08 mA in fast mode against 1.05 mA at tt, so the stages are far too slow for the compare phase. The auto-zero nodes swing past their end values when a short closes 15 to 120 mV from trip, which the ringing rows count, and stage 2's nodes still move when az2 opens because the az1 to az2 gap stores too little of stage 1's injection, which the settle rows count, at every corner. Outside CI, the low-power late-step bench at ff, 85 °C, 1.62 V, vref 1.4 V gave 0 wrong decisions (`signoff sim benches/blocks/crossings.toml late_lowpower --corner ff_hot_low --at vref=1.4`, run on the circuit as committed). The plain low-power bench at that crossing and vref gave 0 wrong decisions before the short's pfet was lengthened, and no other crossing has been run.

![fast bench at tt, vref 0.9 V](doc/fast_tt.png)

The plot shows the fast bench at tt with vref 0.9 V (inp and vref, the clock and the latch and auto-zero phases, the latch inputs and out). scripts/plot_fast.py draws it from that run's raw file when `make` runs.

## Use

On a fresh machine with ngspice, the SKY130 PDK under $PDK_ROOT, `signoff` and Python 3 with venv:

    make          # fast bench at the typical corner, its figures and doc/fast_tt.png
    make test     # pytest, then signoff run, then signoff/pending and the CPU time of every bench

Both create a virtual environment in .venv with numpy, scipy, matplotlib and pytest from PyPI (requirements.txt). `.ci/run` checks that the tools are present and runs `make test`.

`signoff` is the project's sign-off tool, and the project needs it installed. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. `make test` fails on SIGNOFF FAIL or ERROR.

## Benches

| Bench | Deck | Stimulus | Figures |
|---|---|---|---|
| fast | benches/fast.sp | fast mode, 50 MHz | errors, delay_ns, idd_ma, settle_ratio, overshoot_pct and unjudged strobe, vref and trip-distance figures |
| lowpower | benches/lowpower.sp | low power, 5 MHz | errors, idd_ua, settle_ratio, overshoot_pct and the unjudged figures |
| late_fast, late_lowpower | benches/late_*.sp | far level when `in` closes, near level 8 ns (fast) or 20 ns (low power) before the edge | errors |
| offset | benches/offset.sp | fast mode, stair of 0.25 mV a cycle from vref - 8 mV to vref + 8 mV, 30 mismatch samples | offset_mv |
| startup | benches/startup.sp | supply ramp from zero in 100 ns, inp alternating vref ± 5 mV | cycles |
| noise | benches/noise.sp | .noise at the auto-zero point | noise_uv (an estimate) |
| ripple | benches/ripple.sp | fast mode with 50 mV of 10 MHz on the supply | errors |

The decision benches take two unjudged cycles, then the pairs (0.3 V, vref + 5 mV), (1.4 V, vref - 5 mV), (1.4 V, vref + 5 mV), (0.3 V, vref - 5 mV), then two cycles at vref + 5 mV and vref - 5 mV over which the supply current is averaged. An end of the range equal to vref is replaced by the other end. inp changes 2 ns after the rising edge of clk, through 1 kOhm with 0.5 pF at the pin, and vref comes through the same network. The clock comes through sky130_fd_sc_hd__clkbuf_4, the supply through 1 Ohm, and out and q each drive sky130_fd_sc_hd__inv_2 and 20 fF. benches/make_decks.py generates these decks from measure/stimulus.py, which the measurement code reads too. noise.sp is hand-written.

The measurement code in measure/ reads the ngspice raw files and refuses a short, truncated or garbled record, a missing vector or a wrong number of clock edges. An auto-zero phase runs from the closing edge of its short to the last simulated point at which the short's gate is still at its closed level (within 0.5 % of vdd), so stage 2's phase includes the az1 to az2 gap. The noise figure adds the noise frozen on the stage 1 inputs when the shorts open (integrated from 1 kHz to 100 GHz and referred through the coupling ratio) to the chain's output noise in compare from 10 MHz to 10 GHz over its gain at 10 MHz, so it is an estimate and says so. Block benches (switch resistance, chain gain, clock phases and the latch) are in benches/blocks with their notes, and benches/blocks/crossings.toml runs the whole circuit at the crossings of the supply and temperature ranges outside CI.

## CPU time

CPU seconds of every ngspice run, written by the deck itself from /proc at the end of its .control block, in the same signoff run at commit 96121a8. signoff ran up to eight simulations at a time on eight cores. No run was timed alone.

| Bench | Runs | CPU s in all | CPU s a run, tt | CPU s a run, ss_cold | CPU s a run, ff_hot |
|---|---|---|---|---|---|
| fast | 9 | 92 | 9.2 to 12.0 | 9.9 to 10.7 | 10.0 to 10.5 |
| lowpower | 9 | 478 | 47.2 to 57.1 | 47.9 to 57.5 | 52.0 to 56.7 |
| late_fast | 9 | 79 | 8.6 to 9.7 | 8.6 to 9.2 | 7.9 to 8.3 |
| late_lowpower | 9 | 354 | 38.0 to 43.2 | 38.8 to 42.0 | 34.8 to 38.1 |
| offset | 90 | 4928 | 44.8 to 68.8 | 47.4 to 67.8 | 46.0 to 68.8 |
| startup | 3 | 36 | 11.0 | 11.9 | 12.8 |
| ripple | 9 | 101 | 10.7 to 11.7 | 11.7 to 12.3 | 9.7 to 12.0 |
| noise | 3 | 2 | 0.7 | 0.7 | 0.7 |

One offset run at ss_cold cost 47 to 68 CPU s, and some offset runs at every corner cost more than 60 CPU s, so the cost per cycle has to be cut before the corners are closed. The whole signoff run took 102 CPU minutes and 13.6 minutes on eight cores, which is about 50 minutes on two.

## Open items

Everything not met or not built is listed in signoff/pending, which CI prints. doc/design_review.rst holds the design review and the test or run for each finding, doc/failures.md the design failures met so far, and doc/attempts/ the recorded attempts at rows still missed.

The decisions at tt have little margin against the input switch size. Opening the switches injects a common-mode step that the chain amplifies before the strobe, and the StrongARM's lvt input pair stops conducting when y2s and y2r fall below about 0.3 V. With switches of twice the present width one decision at tt, vref 0.9 V, was wrong (doc/attempts/ss_cold_decisions.md). The lowest latch input common mode at the strobe is printed by the fast and low-power benches as strobe_cm_min_v.
