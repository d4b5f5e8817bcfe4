# skiaz

skiaz is the clocked comparator of the analog comparator peripheral of a SKY130 microcontroller. Once per clock it decides whether `inp` is above the threshold `vref` (0.3 to 1.4 V), at 50 MS/s in fast mode and at 5 MS/s in low-power mode, from a 1.62 to 1.98 V supply over -40 to 85 °C. Offset is removed by auto-zeroed, capacitor-coupled CMOS inverter stages. A matched reference half holds `vref` in both phases, so switch injection and supply steps reach the latch as common mode, and common-mode loads between the halves keep that common mode near the trip point.

## Block diagram

```
 inp ──[in]──┐                  ┌─[az1]─┐               ┌─[az2]─┐
             fs ──||── a1s ─────┴─inv×4─┴── y1s ──||── a2s ─┴─inv×4─┴── y2s ──┐
 vref ─[ref]─┘   Cc1                         │ eq1    Cc2                │ eq2  StrongARM ── SR latch ──┬── out
                                             ┤ loads                     ┤ loads latch                   └── DFF ── q
 vref ─[in]──┐                  ┌─[az1]─┐    │                ┌─[az2]─┐   │      │
             fr ──||── a1r ─────┴─inv×4─┴── y1r ──||── a2r ─┴─inv×4─┴── y2r ──┘
 vref ─[ref]─┘

 clk, speed ── clock generator ── in, ref, az1, az2, eq1, eq2, lclk, rclk and complements
 speed ── slice enables (three of the four slices of every stage)
 bias ── current limit of every slice
```

Every inverter slice carries a self-shorted inverter on its own output and a weaker inverter driven from the other half's output. A common-mode signal sees both as 1/gm, so a stage's common-mode gain is 3.9 to 4.6 at the sign-off corners (stage_pair block bench), while a differential one sees their difference. The equalizers eq1 and eq2 short y1s to y1r and y2s to y2r from the closing of `ref` (eq2 also waits for the latch reset) until the shorts close, so each short closes on a pair whose difference is already near its stored value. The in and ref switches are bootstrapped nfet_01v8_lvt switches that close in two steps: a plain gate first, and the boosted gate only once both sides are close, so the gate stays under 1.98 V to either side of the channel.

| Block | File | Contents |
|---|---|---|
| skiaz_slice | cells/skiaz_slice.spice | inverter 9/0.15 and 24/0.15 µm with its common-mode loads, enable header and footer, current limit from vb |
| skiaz_tg | cells/skiaz_tg.spice | two-step bootstrapped switch with half-size dummies; width 1 µm for in, 3 µm for ref |
| skiaz_stage | cells/skiaz_stage.spice | four slices and the auto-zero short (nfet_01v8 20/0.15 µm, pfet 4/0.5 µm) with its dummies |
| skiaz_half | cells/skiaz_half.spice | in and ref switches, Cc1 (6 × 50 fF), stage 1, Cc2 (4 × 50 fF), stage 2 with its short widened to 30/0.15 µm |
| skiaz_bias | cells/skiaz_bias.spice | gate bias of the slices' current limits: four long nfets with their gates at vdd (about 50 µA at tt) into four diode pfet fingers, and 16 µm² of pfet decoupling |
| skiaz_core | cells/skiaz_core.spice | signal and reference halves, bias, equalizers |
| skiaz_clkgen | cells/skiaz_clkgen.spice | static CMOS phase generator, longer az1 to az2 gap in low power |
| skiaz_latch | cells/skiaz_latch.spice | StrongARM latch, 8/0.25 µm nfet_01v8_lvt input pair |
| skiaz_srlatch | cells/skiaz_srlatch.spice | NAND SR latch and output buffer |
| skiaz_dff | cells/skiaz_dff.spice | output register on rclk |
| skiaz | cells/skiaz.spice | top level, speed buffer and estimated wire loads |
| skiaz_ctrl | rtl/skiaz_ctrl.sv | speed synchronizer, valid flag and edge events, synthesizable SystemVerilog taken through the stock OpenROAD flow on sky130hd |

All analog circuits are hand-written SPICE on the SKY130 PDK (nfet_01v8, pfet_01v8, nfet_01v8_lvt and cap_mim_m3_1), with junction areas on every device. doc/datasheet.md is the user's reference: pins, operating conditions, the electrical table over the corners, timing, the change of speed and the model's curves.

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

inp setup and hold times are counted from the centre of the source's 1 ns ramp, behind the bench's 1 kOhm and 0.5 pF, to the 50 % crossing of clk at the pin, so the pin itself settles later. The inp_timing sweeps that give them (Input setup and hold, extracted core) ran at vref 0.9 V only.

In fast mode the sweep gives a setup time of 6.25 ns and a hold time of 0.55 ns, the worst over the corners. At vref 0.3 and 1.4 V a full-range level on the other side of vref is a 1.1 V step away, and a 5 mV level that arrives at the sweep's setup time after it is misread at tt and ss_cold at both thresholds, and at ff_hot at vref 1.4 V. The late_fast bench centres its near level 7.75 ns before the crossing at ss_cold (7.7 ns at tt, 7.66 ns at ff_hot) after a far level on the other side, and gave no wrong decision at any corner or threshold (Results), so 7.75 ns is the setup time to use over the whole threshold range.

In low-power mode the sweep gives a setup time of 45.25 ns at ss_cold (20.2 ns at tt and 12.16 ns at ff_hot) and a hold time of 0.04 ns at ff_hot, while at tt and ss_cold the level may leave 0.20 and 0.75 ns before the edge. The sweep moves every level by the same time, so each level lasts a whole period. The setup time therefore holds only when the level then stays for the rest of the period, and the hold time only when the level has been there for a whole period before the edge. They do not make one window. A 5 mV level present only from the setup time before its edge to the hold time after it, between full-range levels on the other side of vref, is misread at every threshold at tt and ss_cold, and at vref 0.3 V at ff_hot. The late_lowpower bench gives the near level only 20 ns, which is not enough at ss_cold after a full-range level (see Open items).

## Control logic

skiaz_ctrl runs on the comparator's clock. speed_req passes two flops, and the second is `speed`, which drives the comparator's speed pin just after a rising edge and is read back by the peripheral as the applied speed. The comparator's q changes half a cycle after each decision, so skiaz_ctrl registers it at the next rising edge as `result`. `valid` is low for RESET_MASK captures after reset and for CHANGE_MASK decisions from the one made at the edge that applies a new speed. `rise` and `fall` are one-cycle events when result changes between two valid captures.

| Parameter | Value | Reason |
|---|---|---|
| CHANGE_MASK | 1 | the speed_change bench found every decision right after a change, at every corner and threshold; the decision at the applying edge is evaluated while the slice enables switch, so it is masked as a margin |
| RESET_MASK | 3 | at least CHANGE_MASK + 1, since reset drops speed at any point of a cycle, and more than the start-up row's two cycles |

The clock may run above 5 MHz only while `speed` reads 1. To enter fast mode, speed_req is raised with the clock at 5 MHz or less, and the clock is raised once `speed` reads 1. To leave it, the clock is lowered to 5 MHz before speed_req falls. In low-power mode at ss_cold `in` closes 10.5 ns after the falling edge, so a faster clock would overlap the input and reference switches. rst_n is asynchronous and must be released from a register on clk.

## Clock phases

Times from clk rising or falling at the clock generator's pin, fast mode, from the clock generator's block bench (benches/blocks/logic.md, schematic).

| Phase | Closes (rises) | Opens (falls) | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| in | clk↓ + in_close | clk↑ + in_open | 2.30 / 0.18 | 4.02 / 0.23 | 1.63 / 0.15 |
| lclk | clk↑ + lclk_rise | clk↑ + lclk_fall | 0.35 / 1.30 | 0.52 / 1.84 | 0.28 / 1.01 |
| ref | clk↑ + ref_close | clk↓ + ref_open | 0.92 / 1.88 | 1.28 / 3.37 | 0.73 / 1.31 |
| eq1, eq2 | after ref closes (eq2 after lclk falls) | as az1 and az2 close | | | |
| az1 | clk↑ + az1_close | clk↓ + az1_open | 2.99 / 0.29 | 5.26 / 0.44 | 2.08 / 0.23 |
| az2 | clk↑ + az2_close | clk↓ + az2_open | 3.08 / 1.54 | 5.41 / 2.80 | 2.15 / 1.06 |

In low-power mode az2 opens 4.87 ns after the falling edge at tt (9.30 ns at ss_cold), so the gap stores stage 1's injection with a quarter of the gm. The shorts close from the reference switch's boost command, which the clock generator reproduces with a replica of the switch's own delay gates, plus a delay: 0.95 ns at ff_hot (about eleven time constants of the switch with Cc1) and 3.1 ns at ss_cold, where the drawn switch's bottom plate is slow to follow the pin. In low-power mode they close at least 10 ns after ref (11.9 ns at ff_hot, 18.5 ns at tt, 34.7 ns at ss_cold). The strobe follows the opening of `in`, `ref` closes only after the latch has decided, and both shorts close within 0.2 ns of each other once the equalizers have brought each pair's difference back.

## Results

Every figure below comes from one `.ci/run` in a clean clone at commit 3a885c9, with ../shared beside it and an empty HOME: `make`, then `make test` (pytest, then `signoff run` on signoff/core.toml and signoff/skiaz.toml). In signoff/skiaz.toml the core is the extracted layout and the clock generator, latch, SR latch and register are schematics with estimated wire loads, which is why signoff calls its rows "met on the schematic". Rows with three vrefs give the worst of vref 0.3, 0.9 and 1.4 V at each corner. Met means met at every corner run.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| decide_typical: wrong decisions, fast mode, typical | 0 | 0 | | | met |
| decide_fast: wrong decisions, fast mode | 0 | 0 | 0 | 0 | met |
| decide_lowpower: wrong decisions, low power | 0 | 0 | 0 | 0 | met |
| delay: clock edge to valid output (ns) | 2 | 0.83 | 1.54 | 0.68 | met |
| offset: \|mean\| + 3 sigma, 30 samples, vref 0.9 V (mV) | 3 | 1.57 | 4.66 | 2.63 | pending |
| idd_fast (mA) | 1.4 | 1.25 | | | met |
| idd_lowpower (uA) | 400 | 328 | | | met |
| az_settle_fast: share of the phase | 0.8 | 0.41 | 0.62 | 0.54 | met |
| az_ringing_fast (%), loop-step bench | 2 | 0 | 0 | 0 | met |
| az_stability_fast: least phase margin (deg) | at least 70 | 93.1 | 84.7 | 94.7 | met |
| az_settle_lowpower: share of the phase | 0.8 | 0.19 | 0.26 | 0.20 | met |
| az_ringing_lowpower (%), loop-step bench | 2 | 0 | 0 | 0 | met |
| az_stability_lowpower: least phase margin (deg) | at least 70 | 97.0 | 95.7 | 98.3 | met |
| startup: cycles after the ramp, vref 0.9 V | 2 | 0 | 0 | 0 | met |
| model_offset: model against transistors without mismatch (mV) | 0.5 | 0.25 | 0.50 | 0.50 | met |
| noise, stretch, estimate, vref 0.9 V (uV) | 300 | 486 | 1745 | 557 | missed (stretch) |
| ripple, stretch: wrong decisions | 0 | 0 | 1 | 0 | missed (stretch) |
| late_step_fast (project row): wrong decisions | 0 | 0 | 0 | 0 | met |
| late_step_lowpower (project row): wrong decisions | 0 | 0 | 2 | 0 | pending |
| strobe_cm_fast, strobe_cm_lowpower (project rows): lowest latch input common mode (V) | at least 0.45 | 0.72 / 0.72 | 0.68 / 0.69 | 0.73 / 0.72 | met |
| strobe_cm_fast_high, strobe_cm_lowpower_high (project rows): highest (V) | at most 1.3 | 0.75 / 0.74 | 0.71 / 0.71 | 0.75 / 0.75 | met |
| a1_close_fast, a2_close_fast (project rows): distance from the stored point as each short closes (mV) | at most 10 | 0.47 / 3.25 | 1.44 / 6.57 | 0.42 / 2.05 | met |
| a1_close_lowpower, a2_close_lowpower (project rows) (mV) | at most 10 | 0.19 / 2.55 | 2.05 / 4.04 | 0.43 / 1.70 | met |
| core_decide (signoff/core.toml): wrong signs at the strobe, core alone | 0 | 0 | 0 | 0 | met |
| speed_change_masked (project row): wrong decisions presented as valid after a change of speed, vref 0.9 V | 0 | 0 | 0 | 0 | met |
| logic_bench: failed checks / logic_reset: unknown outputs | 0 / 0 | 0 / 0 | | | met |
| flow_setup, flow_hold: worst slack over the slow and fast corners (ns) | at least 0 | 7.79 / 0.229 | | | met |
| flow_violations, flow_derate (%), flow_period (ns) | 0, at least 5, at most 20 | 0, 5, 20 | | | met |

signoff/core.toml ends in SIGNOFF PASS: zero DRC errors, an LVS match, the extraction and core_decide on the extracted core, and its planted layout fault (a Cc1 unit moved to the other half) is caught by LVS. signoff/skiaz.toml ends in SIGNOFF OPEN with the rows marked pending above, and its three planted faults are caught: the swapped latch outputs by decide_typical (10 wrong decisions at tt), the signal half's input dummies drawn at full size by model_offset (1.5 mV at ss_cold, vref 0.9 V) and the one-flop speed synchronizer by logic_bench (3625 failed checks).

The offset spread at ss_cold is sigma 1.41 mV about a mean of -0.42 mV on the extracted core, against 1.71 mV for |mean| + 3 sigma on the schematic (`signoff sim signoff/skiaz.toml offset --corner ss_cold --schematic` on an earlier tree of this design). The noise figure is an estimate from .noise with the switches held static, where a bootstrapped switch carries no boost, so it overstates the switches' noise, most at ss_cold. The ripple stretch row makes one wrong decision at ss_cold, vref 0.9 V, the +5 mV decision after a 0.3 V level, which the fast bench decides right without ripple.

## Block figures

Each block has a bench of its own in benches/blocks, run through signoff outside CI and recorded in the note beside it. All are schematic figures.

| Block bench | Note | Figures at tt, ss_cold and ff_hot |
|---|---|---|
| switch, switch_stress | switch.md | closed resistance 908, 1104 and 705 Ohm (in) and 325, 402 and 258 Ohm (ref) at the worst level of 0.3 to 1.4 V; largest gate-source, gate-drain or drain-source voltage of a switch device at 1.98 V: 2.09 V (ff_hot) and 2.13 V (ss, -40 °C, 1.98 V) against 1.98 V |
| stage_pair | stage.md | common-mode gain 4.6, 4.3 and 3.9 a stage (limit 5); differential gain 10.7, 11.1 and 7.8; G at the strobe 21, 27 and 11 in fast mode against the plan's 70 |
| stage_mismatch | stage.md | differential output conductance of the stage-1 pair at least 0.62 of nominal in each of 30 draws per corner and mode (limit 1/3) |
| loopgain | stage.md | phase margin of every auto-zero loop, differential and common mode, at least 86° in both modes (limit 70°) |
| gap | stage.md | share of stage 1's differential injection step stored by the az1 to az2 gap, 76 to 141 % against the plan's 90 % |
| clkgen, latch | logic.md | phase order, in/ref gap, skew, the shorts' closing after the boost command (0.95 to 3.1 ns in fast mode, 11.9 to 34.7 ns after ref in low power) and the latch's decision times |
| core | chain.md | chain gain and stage-by-stage coupling and gain |

## Use

On a fresh machine with ngspice, the SKY130 PDK under $PDK_ROOT, `signoff` and Python 3 with venv:

    make          # fast bench at the typical corner, its figures and doc/fast_tt.png, and the core's layout
    make test     # pytest, then signoff run on every configuration in signoff/, then signoff/pending and the CPU time of every bench

Both create a virtual environment in .venv with numpy, scipy, matplotlib and pytest from PyPI (requirements.txt). The layout script runs under the Python that carries klayout.db ($PYTHON_EXE). The logic needs Icarus Verilog, and skiaz_ctrl's flow needs Yosys, OpenROAD and the stock OpenROAD flow scripts in $FLOW_HOME. `make test` runs the flow once to give the speed-change bench its routed netlist (`make ctrl`, build/ctrl/skiaz_ctrl.spice), and the flow bench runs it again in its own folder. `.ci/run` installs Icarus if it is missing, checks that the other tools are present and runs the two commands above in order, `make` and then `make test`, so a main job that fails on a fresh clone fails CI.

Records that are too long for CI are make targets, and their results are recorded in the notes named:

| Target | Runs | Recorded in |
|---|---|---|
| make logic | the Icarus bench and reset test | run in CI as the logic bench |
| make ctrl | skiaz_ctrl through the stock flow, and its routed netlist as SPICE | run in CI before signoff |
| make model | the model bench at every corner, then the transition curves and aliasing sweeps | doc/model_results.md, doc/datasheet.md |
| make timing | the inp setup and hold sweeps in fast and low-power mode at every corner | benches/blocks/timing.md |
| make speed | the speed-change bench at every corner and threshold | doc/datasheet.md |
| make phases | the clock generator at tt and the timing diagram doc/phases_tt.png | doc/datasheet.md |
| make wiring | the wiring figures of the newest extracted core under build/signoff against their budgets | README, Layout, and signoff/pending |

`signoff` is the project's sign-off tool, and the project needs it installed. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. `make test` fails on SIGNOFF FAIL or ERROR.

## Benches

| Bench | Deck | Stimulus | Figures |
|---|---|---|---|
| fast | benches/fast.sp | fast mode, 50 MHz | errors, delay_ns, idd_ma, settle_ratio, overshoot_pct, strobe_cm_min_v, strobe_cm_max_v and unjudged strobe, vref and closing-distance figures |
| lowpower | benches/lowpower.sp | low power, 5 MHz | errors, idd_ua, settle_ratio, overshoot_pct, strobe common mode and the unjudged figures |
| late_fast, late_lowpower | benches/late_*.sp | far level when `in` closes, near level 8 ns (fast) or 20 ns (low power) before the edge | errors |
| offset | benches/offset.sp | fast mode, two lead-in cycles, then a stair from vref - 8 mV to vref + 8 mV, 0.25 mV a cycle inside ±4 mV and 2 mV a cycle beyond, 30 mismatch samples | offset_mv |
| startup | benches/startup.sp | supply ramp from zero in 100 ns, inp alternating vref ± 5 mV | cycles |
| noise | benches/noise.sp | .noise at the auto-zero point | noise_uv (an estimate) |
| ripple | benches/ripple.sp | fast mode with 50 mV of 10 MHz on the supply | errors |
| core | benches/core_decide.sp | skiaz_core alone, fast mode, ideal phases through 200 Ohm | core.errors, the wrong signs of y2s - y2r at the strobe |
| loopstep_fast, loopstep_lowpower | benches/loopstep_*.sp | one rising clock edge, then clk held high with both shorts closed; 0.5 fC through 2 fF into the stage inputs, differential at stage 1 and 2, then common mode at each, 20 ns apart | overshoot_pct (az_ringing_fast, az_ringing_lowpower) and, unjudged, x1_mv, worst_step and worst_half |
| speed_change | benches/speed_change.sp | skiaz and skiaz_ctrl's routed netlist as kit cells; low power at 5 MHz, speed_req raised, 50 MHz from the edge that applies it, back to 5 MHz before speed_req falls | unmasked_errors (project row speed_change_masked), first_valid_up, first_valid_down, errors |
| model | model/ | a command: block benches on the extracted core (phase times, a chain transient, small-signal and .noise runs, a latch stair), the model, then the offset deck without mismatch on a stair from vref - 2.5 mV to vref + 2.5 mV in 0.25 mV steps | offset_error_mv (model_offset), model_offset_mv, transistor_offset_mv and the model's terms and parameters |
| loopgain_fast, loopgain_lowpower | measure/loopgain.py | a command: the extracted core with every auto-zero short moved to a break node, held in auto-zero with the far plates at vref, double injection from 100 kHz to 100 GHz into each stage's loop, differential and common mode | pm_min_deg (az_stability_fast, az_stability_lowpower), each loop's margin, crossover and low-frequency gain |
| logic | rtl/tb, scripts/logic_bench.py | Icarus: skiaz_ctrl beside a behavioural comparator with random speed changes under the clock rule and random resets, and a reset test from unknown state | failures, unknowns |
| flow | flow/, scripts/flow.py | the stock OpenROAD flow on sky130hd, slow and fast corners, 20 ns clock, 5 % derate | setup_slack_ns, hold_slack_ns, violations, derate_pct, period_ns |

The decision benches take two unjudged cycles, then the pairs (0.3 V, vref + 5 mV), (1.4 V, vref - 5 mV), (1.4 V, vref + 5 mV), (0.3 V, vref - 5 mV), then two cycles at vref + 5 mV and vref - 5 mV over which the supply current is averaged. An end of the range equal to vref is replaced by the other end. inp changes 2 ns after the rising edge of clk, through 1 kOhm with 0.5 pF at the pin, and vref comes through the same network. The clock comes through sky130_fd_sc_hd__clkbuf_4, the supply through 1 Ohm, and out and q each drive sky130_fd_sc_hd__inv_2 and 20 fF. benches/make_decks.py generates these decks from measure/stimulus.py, which the measurement code reads too. The decks use ngspice's KLU solver, which gave the same offset stair as the default solver in a quarter less CPU time. The largest step of 0.1 ns was checked against 20 ps on the fast bench at tt, vref 0.9 V: y2s - y2r at the strobe of the closest decision read 102.3 and 101.3 mV, 0.05 mV at the input with G = 20. A 0.2 ns step read 102.9 mV and moved settle_ratio from 0.72 to 0.99, so the step was kept.

The measurement code in measure/ reads the ngspice raw files and refuses a short, truncated or garbled record, a missing vector or a wrong number of clock edges. An auto-zero phase runs from the closing edge of its short to the last simulated point at which both of the short's gates are still at their closed levels (within 0.2 % of vdd), since the driver lifts the gate by a few mV just before it falls. Stage 2's phase is split where stage 1's ends, and each part is judged alone. settle_ratio and the closing distances are taken over the phases of the judged cycles, and the two lead-in cycles, which start from the deck's initial state, are left to the startup row. A record in which a clock cycle closes az1 or az2 other than exactly once is refused. overshoot_pct is, for every phase whose largest excursion from its end value exceeds 50 mV, the swing back past the end value over the swing past it that follows that excursion, zero when the node never swings back or the swing past is under 1 mV. The fast and low-power benches print this figure unjudged. The az_ringing rows take overshoot_pct from the loop-step benches, where each stage output's ringing after a small step at its stage input is the largest swing past its end value, after its largest excursion x1, over x1, and a swing under 0.2 % of x1 reads zero. a1_close_mv and a2_close_mv are the distances of a1s - a1r and a2s - a2r from their stored values as each short closes. The noise figure adds the noise frozen on the stage 1 inputs when the shorts open (integrated from 1 kHz to 100 GHz and referred through the coupling ratio) to the chain's output noise in compare from 10 MHz to 10 GHz over its gain at 10 MHz, so it is an estimate and says so. With the phases held static the bootstrapped switches carry no boost, so the estimate overstates the switch noise, most at ss_cold.

## Layout

layout/core.py draws skiaz_core with klayout.db. `make layout` writes build/gds/skiaz_core.gds and redraws doc/core_layout.png, and `make` and `make test` run it too. The GDS is never committed.

![skiaz_core layout](doc/core_layout.png)

The core measures 98.2 × 98.0 µm (9623 µm² by signoff's count) inside a p-tap guard ring on vss. The signal and reference halves are mirrored about a vertical centre line, and the signal runs from the bottom up.

| Region | Contents |
|---|---|
| switch row | the four bootstrapped switches, the signal half's at the left and the reference half's mirrored at the right, nfets below a channel of m3 tracks at a 0.7 µm pitch and pfets above it; one deep n-well under the pfet row holds the isolated p-wells of each main switch (tied to its boot capacitor's bottom plate) and of each gate pull-down cascode, and each switch's boot pfets sit in an n-well of their own tied to the top plate |
| Cc1 | 2 × 8 units of 5 × 5 µm cap_mim_m3_1, rows s r r s s r and r s s r r s between dummy columns, with the bias on a short row beside it; each half's bottom plates reach the channel through an m3 bus over the vdd rail, which runs on the lower of two levels over its own half and on the upper over the other half, and the two buses cross on m4 at the centre line |
| stage 1 | slices s r r s0, short s, equalizer, short r, slices r0 s s r, with a band of m3 tracks between the nfet and pfet rows; each short's nfet has 4 fingers of 5/0.15 µm and its nfet dummy 2 |
| Cc2 | 1 × 10 units, s r r s s r r s between two dummies |
| stage 2 | the same row as stage 1, except that each short's nfet has 6 fingers of 5/0.15 µm (30 µm) and its nfet dummy 3, which makes the row 2.6 µm wider (90.1 against 87.5 µm); both rows are centred on the centre line |

Counted from the centre, the signal half's slices sit at −4, −1, 2 and 3 and the reference half's at −3, −2, 1 and 4, so both halves share one centroid and the two always-on slices sit beside the centre. Every switch and short has its half-size dummies beside it, and the dummy capacitors have their plates tied to vss. Ports are labelled on metal in the top cell.

signoff/core.toml signs the drawn core off on its own: zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match, a capacitance-only extraction, and core_decide (the wrong signs of y2s - y2r at the strobe, core alone with ideal phases) on the extracted netlist. In signoff/skiaz.toml the core is simulated as extracted in every row, and the other blocks as schematics with estimated wire loads between them.

The extracted wiring is far above the schematic's former estimates (61 fF on f, 70 fF on a1, 113 fF on y1, 58 fF on a2 and 92 fF on y2, against 3 to 8 fF), and the coupling between each stage's input and output lowers the chain's gain: in core_decide at tt the smallest y2s - y2r at ±5 mV falls from 105 mV on the schematic to 71 mV extracted (the run at efc595b).

### Wiring figures

`make wiring` runs scripts/wiring.py on the newest extracted core under build/signoff (the netlists/skiaz_core.spice of any `signoff run` or `signoff sim` that extracted it), and `python3 scripts/wiring.py NETLIST` on a given one. It sums Magic's wiring capacitors and prints each figure beside its budget, marking those over it. A missing netlist or net, or a capacitor line it cannot read, stops it with an error. signoff does not judge these figures.

| Figure | Budget (fF) | 59c3467 | 2ef2374 | 3723918 |
|---|---|---|---|---|
| in switch, inner nodes, signal / reference half | 30 | 67.9 / 67.2 | 58.5 / 58.5 | 67.2 / 67.2 |
| into fs / fr from in, inb, ref, refb, az1, az1b and the switches' inner nodes | 2 | 10.8 / 10.1 | 9.9 / 9.3 | 10.7 / 10.7 |
| worst difference of one net's coupling into fs and fr | 0.1 | 0.48 (ref) | 0.38 (in) | 0.01 (inb) |
| y1s / y1r, without the coupling to its own a2 | 50 | 103.5 / 104.1 | 103.5 / 104.1 | 103.5 / 104.1 |
| y2s / y2r | 50 | 92.0 / 93.6 | 92.0 / 93.6 | 94.3 / 96.0 |
| a1s / a1r, without the coupling to its own f | 20 | 56.2 / 58.5 | 56.2 / 58.5 | 56.2 / 58.5 |
| a2s / a2r, without the coupling to its own y1 | 20 | 48.8 / 49.1 | 48.8 / 49.1 | 51.6 / 51.8 |
| y1 to a1, y2 to a2, worst of both halves | 2 | 9.6, 9.5 | 9.6, 9.5 | 9.6, 11.0 |
| y1s to y1r, y2s to y2r | 2 | 11.6, 9.4 | 11.6, 9.4 | 11.6, 9.5 |

Every column is from the extracted layout at the named commit (`signoff run signoff/core.toml --only drc,lvs,pex`, or a `signoff sim` that extracted the core). The present layout (3723918) has stage 2's shorts at six fingers, which adds 2 to 3 fF to y2 and a2 and 1.5 fF between them, and Cc1 buses that cross at the centre line. The switch row is a mirror image apart from the port stubs at its ends, and the plates' unequal couplings came from the buses: the signal half's ran 0.7 µm closer to the switch row than the reference half's and over a longer span, within Magic's 8 µm side halo. Each bus now runs on the lower level over its own half and on the upper over the other half, and the plate imbalance is the only figure within its budget.

At 2ef2374 the switch channel ran on alternating m3 and m2 tracks 0.42 µm apart, 4.2 µm lower, which took each in switch's inner wiring to 58.5 fF and the offset at ss_cold from 5.31 to 3.99 mV. It raised the offset at ff_hot from 2.16 to 3.17 mV, and the transistors' offset without mismatch at ss_cold, vref 1.4 V, went from -0.375 to -1.125 mV, which the model cannot follow, so the channel is back on one layer (doc/attempts/offset.md). Doubling the two-layer pitch in a trial added 11.5 fF to each in switch, so only a small part of the wiring scales with the channel's height. The in switch's boost logic (late, boot, bootb, boot2, track and trackb) carries about 39 fF, since each of its gates has its nfet below the channel and its pfet above it, so the 30 fF budget needs a boot circuit whose logic sits in one row with its own short wiring.

## CPU time

CPU seconds of every ngspice run, written by the deck itself from /proc at the end of its .control block (the model and loop-gain benches print the sum of their own runs), in the same run at commit 3a885c9. signoff ran one simulation a core on eight cores. No run was timed alone.

| Configuration | Bench | Runs | CPU s in all | CPU s a run, tt | CPU s a run, ss_cold | CPU s a run, ff_hot |
|---|---|---|---|---|---|---|
| skiaz | fast | 9 | 296 | 28.4 to 34.4 | 28.1 to 35.3 | 33.2 to 36.6 |
| skiaz | lowpower | 9 | 1595 | 177 to 194 | 167 to 174 | 158 to 187 |
| skiaz | late_fast | 9 | 226 | 26.1 to 28.4 | 22.5 to 27.4 | 20.8 to 27.9 |
| skiaz | late_lowpower | 9 | 1350 | 146 to 195 | 129 to 172 | 112 to 163 |
| skiaz | offset | 90 | 8753 | 78.8 to 138 | 80.9 to 122 | 76.1 to 126 |
| skiaz | startup | 3 | 88 | 31.1 | 28.7 | 27.7 |
| skiaz | ripple | 9 | 331 | 31.4 to 44.6 | 35.7 to 43.3 | 31.1 to 38.5 |
| skiaz | noise | 3 | 6 | 2.1 | 2.3 | 2.0 |
| skiaz | model | 9 | 792 | 72.8 to 101 | 76.0 to 84.6 | 90.2 to 103 |
| skiaz | speed_change | 3 | 952 | 317 | 333 | 302 |
| skiaz | loopstep_fast | 9 | 126 | 11.8 to 13.7 | 12.3 to 15.7 | 14.2 to 16.7 |
| skiaz | loopstep_lowpower | 9 | 192 | 18.8 to 22.0 | 19.8 to 23.5 | 19.0 to 23.4 |
| skiaz | loopgain_fast | 9 | 43 | 4.3 to 4.6 | 4.3 to 7.4 | 4.3 |
| skiaz | loopgain_lowpower | 9 | 47 | 4.9 to 5.7 | 4.6 to 6.4 | 4.1 to 5.2 |
| core | core | 9 | 214 | 21.2 to 23.0 | 23.2 to 25.5 | 24.4 to 25.1 |

The logic and flow benches run no ngspice. The flow runs twice, once beside signoff/core.toml for the speed-change bench's netlist and once as the flow bench. The planted faults rerun their rows: decide_typical at tt, logic_bench, and model_offset at every corner and threshold, nine more model runs, and they took 7.3 minutes. The whole `.ci/run` took 41.5 minutes and 268 CPU minutes, against 28.3 minutes and 180 CPU minutes at commit 9d8a233, so it misses the 30 minutes that CI aims at. The new loop-step and loop-gain benches add 7 CPU minutes and the main job (`make`) one fast run; the rest of the rise is the same benches taking 30 to 50 % more CPU time a run (fast 21 to 26 s a run at 9d8a233 against 28 to 37 s here, with the same deck apart from the clock generator's 30 more devices), which was not traced. The offset stair takes two lead-in cycles, 0.25 mV steps inside ±4 mV and 2 mV steps out to ±8 mV (39 cycles in place of 68), and the model bench's stair without mismatch runs over ±2.5 mV only. The speed-change row comes first among the project's own rows, since signoff starts runs in the order of the rows.

## Open items

Every figure not met is listed in signoff/pending, which CI prints. The window-comparator pair that the specification announces is not built yet and is listed there too. doc/design_review.rst holds the design reviews and the test or run for each finding, doc/failures.md the design failures met so far with their causes and fixes, doc/attempts/ the recorded attempts at rows still missed, and doc/crossings.md the runs at the crossings of the supply, temperature and passive ranges.

The offset row is missed at ss_cold on the extracted core. On the extracted core the latch is strobed about 0.3 ns after `in` falls, while the in switch's main gate falls and its plate is reset 0.2 to 0.4 ns later, during the latch's regeneration; on the schematic the main gate is down 0.09 ns before the strobe. The wiring of the extracted boost logic delays the switch's opening and leaves the boost 21 % under the schematic's ("Residual offset at ss_cold on the extracted core", section "The in switch's opening sequence"). Stage 2's trip mismatch is left on y2s - y2r after auto-zero and reaches the latch divided only by the chain's gain at the strobe, which the stage outputs' wiring lowers. A strobe that waits for a replica of the in switch's opening would move clk to out past 2 ns at ss_cold, and a two-layer switch channel lowered the ss_cold figure but raised ff_hot's and was withdrawn. The next steps are a boot circuit with its logic in one row and the output offset storage at the latch input that the plan describes, each with its own review first.

In low-power mode at ss_cold a near level that arrives 20 ns before the edge after a full-range level on its other side is still misread, also with the shorts closing at least 10 ns after `ref`, because one slice's gm cannot recover in time. The low-power setup sweep puts the setup time at that corner at 45.25 ns (Late near level in low-power mode at ss_cold, attempt 4).

Inside the decided inp range the project's 1.98 V device-voltage rule is missed in the switches by 0.11 to 0.15 V: the in switch's plate reset sees 2.09 V gate to drain at ff_hot, and the reference switch's plate-gate pfet 2.13 V gate to source at ss, -40 °C, 1.98 V, because the bottom plate dips below vss as the switch opens. The kit on this machine gives no limit for the 1.8 V devices' body terminals, so gate and drain to body (2.12 V) are printed and not judged. At the ends of the tolerated inp range the rule is missed further, and outside the switches too. With inp at 0 V and vref 1.4 V, stage 1's pfet auto-zero short and its nfet dummies on a1s see more than 1.98 V, because the far plate's step drives a1s below vss while az1b sits at vdd. Decisions after inp at 0 V and at vdd are right.

The model_offset row is met with no margin at ss_cold, vref 1.4 V, and at ff_hot, vref 0.3 and 0.9 V, where model and transistors differ by the 0.5 mV limit on the 0.25 mV stair. The model takes each half's own injection steps, which brought it to the transistors' -0.875 mV at ss_cold, vref 1.4 V, after stage 2's shorts were widened, and its in switch term stays small, since the share of the sampling step that reaches the strobe does not hold for a step in one half alone.
