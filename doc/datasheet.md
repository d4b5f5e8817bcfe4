# skiaz clocked comparator

skiaz decides once per clock whether `inp` is above the threshold `vref`, for any threshold from 0.3 to 1.4 V, at 50 MS/s in fast mode and 5 MS/s in low-power mode. Offset is removed by two auto-zeroed, capacitor-coupled inverter stages in each of two matched halves, so switch injection and supply steps reach the StrongARM latch as common mode. skiaz_ctrl is the synthesized logic beside it. It synchronizes the speed request, applies it at a rising edge of clk, qualifies each decision with `valid` and raises one-cycle `rise` and `fall` events.

Each figure below names the run that produced it and whether it comes from the extracted layout of the core (the other analog blocks as schematics with estimated wire loads), from the schematic or from the Python model. The corners are tt (1.8 V, 27 °C), ss_cold (slow devices, 1.62 V, -40 °C, high resistor and capacitor corner) and ff_hot (fast devices, 1.98 V, 85 °C, low resistor and capacitor corner).

## Pins

skiaz (analog macro):

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | high for auto-zero, low for compare; inp is sampled just after the rising edge |
| speed | input | 1 selects fast mode (four slices a stage), 0 low power (one slice); driven by skiaz_ctrl |
| inp | analog input | signal, decided over 0.3 to 1.4 V |
| vref | analog input | threshold, 0.3 to 1.4 V |
| out | output | 1 when inp was above vref at the last rising edge of clk, valid 2 ns after that edge |
| q | output | out registered at the falling edge of clk |

skiaz_ctrl (standard cells, sky130_fd_sc_hd):

| Pin | Direction | Function |
|---|---|---|
| clk | input | the comparator's clock |
| rst_n | input | asynchronous reset, active low, released from a register on clk |
| speed_req | input | requested mode, asynchronous |
| q | input | skiaz's q |
| speed | output | applied mode, to skiaz's speed pin and to the peripheral as status |
| result | output | the decision of the previous rising edge, registered at the next one |
| valid | output | result can be used |
| rise, fall | output | one-cycle events when result changes between two valid decisions |

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| Supply vdd | 1.62 | 1.98 | V |
| Temperature | -40 | 85 | °C |
| Clock frequency, fast mode (speed = 1) | | 50 | MHz |
| Clock frequency, low-power mode (speed = 0) | | 5 | MHz |
| Clock duty cycle | 50 | 50 | % |
| vref | 0.3 | 1.4 | V |
| inp, decided | 0.3 | 1.4 | V |
| inp, tolerated, with the project's 1.98 V device-voltage rule missed over this range | 0 | vdd | V |

Every figure was taken with inp and vref driven through 1 kOhm with 0.5 pF at each pin, the clock through sky130_fd_sc_hd__clkbuf_4, the supply through 1 Ohm, and out and q each loaded by sky130_fd_sc_hd__inv_2 and 20 fF.

The clock may run above 5 MHz only while skiaz_ctrl's `speed` reads 1. To enter fast mode, raise speed_req at 5 MHz or less, wait until `speed` reads 1 (two or three rising edges of clk later), then raise the clock frequency. To leave it, lower the clock to 5 MHz first, then drop speed_req. In low-power mode at ss_cold `in` closes 10.5 ns after the falling edge, later than a 50 MHz half period, so a faster clock would overlap the input and reference switches.

## Electrical characteristics

Unless a row says otherwise, the figures come from the extracted core in `.ci/run` at commit 3a885c9 (`signoff run signoff/skiaz.toml`), and a row taken at the three thresholds gives its worst over vref = 0.3, 0.9 and 1.4 V. Each corner's figure is its worst over the thresholds, min and max are over the three corners, and typ is tt.

| Parameter | Condition | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| Wrong decisions, fast mode | ±5 mV after a full-range step, 50 MS/s | 0 | 0 | 0 | | 0 |
| Wrong decisions, low-power mode | ±5 mV after a full-range step, 5 MS/s | 0 | 0 | 0 | | 0 |
| Clock edge to out | fast mode, 5 mV overdrive | 0.68 (ff_hot) | 0.83 | 1.54 (ss_cold) | ns | 2 |
| Residual offset, \|mean\| + 3 sigma | fast mode, vref 0.9 V, 30 mismatch samples | 1.57 (tt) | 1.57 | 4.66 (ss_cold) | mV | 3, missed at ss_cold |
| Residual offset on the schematic | the same, ss_cold, `--schematic` | | | 1.71 | mV | |
| Supply current, fast mode | 50 MS/s, inp within 5 mV of vref | 0.35 (ss_cold) | 1.25 | 2.41 (ff_hot) | mA | 1.4 at tt |
| Supply current, low-power mode | 5 MS/s, inp within 5 mV of vref | 92.3 (ss_cold) | 328 | 628 (ff_hot) | µA | 400 at tt |
| Start-up | decisions after a 100 ns supply ramp before all are right | 0 | 0 | 0 | cycles | 2 |
| Auto-zero settling, fast mode | time to stay within 1 mV, share of the judged cycles' phases | 0.41 (tt) | 0.41 | 0.62 (ss_cold) | | 0.8 |
| Auto-zero settling, low power | the same | 0.19 (tt) | 0.19 | 0.26 (ss_cold) | | 0.8 |
| Auto-zero ringing, fast mode | loop-step bench, each stage output's swing past its end value over its largest excursion | 0 | 0 | 0 | % | 2 |
| Auto-zero ringing, low power | the same | 0 | 0 | 0 | % | 2 |
| Auto-zero loop phase margin, fast mode | least over both stages, differential and common mode | 84.7 (ss_cold) | 93.1 | 94.7 (ff_hot) | deg | at least 70 |
| Auto-zero loop phase margin, low power | the same | 95.7 (ss_cold) | 97.0 | 98.3 (ff_hot) | deg | at least 70 |
| Distance from the stored point as each short closes | a1s - a1r / a2s - a2r, fast mode | 0.42 / 2.05 (ff_hot) | 0.47 / 3.25 | 1.44 / 6.57 (ss_cold) | mV | 10 |
| Distance from the stored point as each short closes | low power | 0.19 / 2.55 (tt) | 0.19 / 2.55 | 2.05 / 4.04 (ss_cold) | mV | 10 |
| Lowest latch input common mode at the strobe | fast / low power | 0.68 / 0.69 (ss_cold) | 0.72 / 0.72 | 0.73 / 0.72 (ff_hot) | V | at least 0.45 |
| Highest latch input common mode at the strobe | fast / low power | 0.71 / 0.71 (ss_cold) | 0.75 / 0.74 | 0.75 / 0.75 (tt / ff_hot) | V | at most 1.3 |
| Wrong decisions, near level late in compare | fast mode, 8 ns before the edge | 0 | 0 | 0 | | 0 |
| Wrong decisions, near level late in compare | low power, 20 ns before the edge | 0 | 0 | 2 (ss_cold) | | 0, missed at ss_cold |
| Input-referred noise (estimate, stretch) | .noise at the auto-zero point plus kT/C | 486 (tt) | 486 | 1745 (ss_cold) | µV rms | 300, missed |
| Wrong decisions under supply ripple (stretch) | 50 mV at 10 MHz, fast mode | 0 | 0 | 1 (ss_cold, vref 0.9 V) | | 0, missed |
| inp setup time | fast mode, vref 0.9 V only, see below | 5.16 (ff_hot) | 6.2 | 6.25 (ss_cold) | ns | |
| inp hold time | fast mode, vref 0.9 V | 0.40 (tt) | 0.40 | 0.55 (ss_cold) | ns | |
| inp setup time | low-power mode, vref 0.9 V, level then held to the end of the period | 12.16 (ff_hot) | 20.2 | 45.25 (ss_cold) | ns | |
| inp hold time | low-power mode, vref 0.9 V, level present for a whole period before the edge, negative when it may leave before the edge | -0.75 (ss_cold) | -0.20 | 0.04 (ff_hot) | ns | |
| First correct decision after a change of speed | either direction, counted from the decision at the edge that applies it | 0 | 0 | 0 | decisions | |
| Decisions that valid masks after a change of speed | skiaz_ctrl | 1 | 1 | 1 | decisions | |
| Model offset against the transistors | without mismatch, both read on the offset stair | 0.25 (tt) | 0.25 | 0.50 (ss_cold, vref 1.4 V; ff_hot, vref 0.3 and 0.9 V) | mV | 0.5 |

The setup and hold times come from the sweeps of Input setup and hold (`signoff sim benches/blocks/timing.toml inp_timing` and `inp_timing_lowpower`), which move every level of the decision sequence in time, on the extracted core at vref 0.9 V. Both sweeps ran on the present clock generator, one corner at a time. Each time is counted from the centre of the source's 1 ns ramp, behind the 1 kOhm and 0.5 pF, to the 50 % crossing of clk at the pin, so the pin itself settles later. The fast-mode figures are within 0.5 ns (setup) and 0.2 ns (hold) of the true figure, and are the same as before the shorts closed from the reference switch's boost command. The low-power figures are within 5 ns (setup) and 0.5 ns (hold).

At vref 0.3 and 1.4 V the step from a full-range level on the other side of vref is 1.1 V, against 0.5 to 0.6 V at vref 0.9 V. A 5 mV level that arrives at the fast-mode setup time after such a step is misread at tt and ss_cold at both thresholds, and at ff_hot at vref 1.4 V, because it must charge Cc1 through the switch and the pin's 1 kOhm after `in` has closed. The late_fast bench centres its near level 7.75 ns before the crossing at ss_cold (7.7 ns at tt, 7.66 ns at ff_hot) after a far level on the other side, and gave no wrong decision at any corner or threshold, so 7.75 ns is the fast-mode setup time to use over the whole threshold range.

In low power the setup time is set by a 5 mV level that follows a full-range level on the other side of vref, which one slice of each stage must bring back from the rail. The low-power sweep moves every level by the same time, so each level lasts a whole period. Its setup time holds only when the level then stays for the rest of the period, and its hold time only when the level has been there for a whole period before the edge. The two do not make one window. A 5 mV level present only from the setup time before its edge to the hold time after it, between full-range levels on the other side of vref, is misread at every threshold at tt and ss_cold, and at vref 0.3 V at ff_hot, because the stages have not recovered from the far level before it and the level leaves again before the late part of the compare phase. The late_lowpower bench, run again at ss_cold on the present clock generator, gave the same 2 wrong decisions at each vref.

The speed-change figures come from the speed_change bench (below). The model row comes from the model bench in the same run, which compares the model's offset without mismatch with the transistors' offset stair without mismatch. Both are read on the same 0.25 mV stair, so the difference moves in steps of 0.25 mV, and at ss_cold with vref 1.4 V and at ff_hot with vref 0.3 and 0.9 V it sits on the limit. The noise row is an estimate from .noise with the switches held static, where a bootstrapped switch carries no boost, so it overstates the switches' noise, most at ss_cold.

Supply current against mode, with inp within 5 mV of vref. The tt figures are from the same run, and those at ss_cold and ff_hot, where the supply rows are not judged, from `signoff sim signoff/skiaz.toml fast lowpower --corner tt,ss_cold,ff_hot` on the extracted core at commit 5c8e9e2, whose cells, layout and benches commit 3a885c9 carries unchanged:

| Mode | ss_cold | tt | ff_hot |
|---|---|---|---|
| fast, 50 MS/s | 0.35 mA | 1.25 mA | 2.41 mA |
| low power, 5 MS/s | 92.3 µA | 328 µA | 628 µA |

## Timing

![Phases over one fast-mode cycle at tt](phases_tt.png)

The clock generator's phases over one fast-mode cycle at tt, from `signoff sim benches/blocks/logic.toml clkgen --corner tt --at speed=1` (schematic) and `scripts/plot_phases.py`. At the rising edge of clk `in` opens first and sets the sampling instant, lclk strobes the latch, `ref` closes once the latch has decided, and the equalizers eq1 and eq2 bring each pair of stage outputs together until az1 and az2 close. The shorts close from the reference switch's boost command plus a delay, 1.5 ns later at tt (0.95 ns at ff_hot, 3.1 ns at ss_cold), so each closes once f is back at the threshold. In low-power mode they close at least 10 ns after `ref`. At the falling edge az1 opens, then az2 after a gap that stores stage 1's injection, then `ref` opens and `in` closes. rclk registers out into q. In low-power mode az2 opens 4.9 ns after the falling edge at tt against 1.5 ns in fast mode.

## Change of speed

The speed_change bench runs skiaz with skiaz_ctrl's routed netlist, simulated as the kit's standard cells, from a 5 MHz clock in low-power mode. speed_req rises, the clock runs at 50 MHz from the edge that applies `speed`, which is the earliest the clock rule allows, then the clock slows to 5 MHz and speed_req falls. Every near-threshold level follows a full-range level on its other side. The bench counts, for each direction, the decisions from the one at the applying edge until every later one is right, and the decisions that skiaz_ctrl presents as valid while wrong.

| Corner | vref (V) | First correct decision, to fast | First correct decision, to low power | Wrong decisions presented as valid |
|---|---|---|---|---|
| tt | 0.3, 0.9, 1.4 | 0 | 0 | 0 |
| ss_cold | 0.3, 0.9, 1.4 | 0 | 0 | 0 |
| ff_hot | 0.3, 0.9, 1.4 | 0 | 0 | 0 |

From `make speed` (`signoff sim signoff/skiaz.toml speed_change --corner tt,ss_cold,ff_hot --at vref=0.3,0.9,1.4`) on the tree of commit 137ef5a, with the extracted core and the routed netlist of skiaz_ctrl. Even the decision made at the applying edge, whose latch evaluates while the slice enables switch, was right, so valid masks that one decision as a margin and no other. The project row speed_change_masked holds the last column at vref 0.9 V at every corner in CI.

## Transition and aliasing

The model (model/) describes skiaz as two halves, each with its own measured injection steps. Its parameters come from block benches that the model bench runs on the extracted core at the same corner: the phase times of the clock generator, a transient of the chain (the share of stage 1's injection that the az1 to az2 gap stores, the gain at the strobe, the memory of the previous level, the step of each switch as it opens and the input switch's resistance), a small-signal and .noise run (each stage's differential and common-mode gain and bandwidth) and a stair on the latch alone. The residual offset without mismatch is the difference of the two halves' steps referred to the input, plus the latch's own offset over the gain at the strobe and the memory of the previous level. doc/model_results.md gives the terms at each corner.

The transition curve spreads that offset by a Gaussian whose sigma adds the kT/C of both far plates to the .noise estimate at the auto-zero point. ngspice has no periodic noise analysis, so the width is an estimate, and at ss_cold it carries the noise row's overstatement of the unboosted switches.

![Transition curves from the model](model_transition.png)

| Figure, from the earlier model (commit 85c1333), vref 0.9 V | tt | ss_cold | ff_hot |
|---|---|---|---|
| residual offset without mismatch (mV) | 0.145 | 0.205 | 0.369 |
| input noise, kT/C and .noise estimate (µV rms) | 530 | 1737 | 611 |
| transition width, 10 to 90 % (mV) | 1.36 | 4.45 | 1.57 |

An input tone at n × f_clk + d is sampled as a tone at d. Its gain at the decision follows the input network (1 kOhm source, 0.5 pF pin, the input switch and the far plate) and the stages' response over the compare window, with the far plate held from the sampling instant to the strobe.

![Aliasing near the clock harmonics from the model](model_aliasing.png)

| Gain of a tone at the decision (dB), from the model, 50 MHz clock | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 × f_clk | -0.9 | -1.6 | -0.4 |
| 2 × f_clk | -3.4 | -6.6 | -1.4 |
| 3 × f_clk | -6.6 | -17.2 | -2.9 |
| 5 × f_clk | -13.3 | -22.5 | -6.8 |

These tables and both plots come from `make model` (`signoff sim signoff/skiaz.toml model --corner tt,ss_cold,ff_hot --at vref=0.9`, then `python3 -m model.report`) on the tree of commit 85c1333 with the model added. That earlier model gave both halves the signal half's injection steps, and neither the tables nor the plots were made again with the present one. With each half's own steps, the model bench on the extracted core at commit 5c8e9e2 (`signoff sim signoff/skiaz.toml model --corner tt,ss_cold,ff_hot --at vref=0.3,0.9,1.4`) gives a residual offset without mismatch of -0.29 to -0.31 mV at tt, -0.28 to -0.31 mV at ss_cold and -0.11 to -0.13 mV at ff_hot over the three thresholds.

## Logic

skiaz_ctrl is synthesizable SystemVerilog (rtl/skiaz_ctrl.sv) taken through the stock OpenROAD flow on sky130hd into 27 cells on a 60 × 60 µm die. The figures come from the logic and flow benches of the same `.ci/run` at commit 9d8a233.

| Figure | Value | Limit |
|---|---|---|
| Failed checks of the self-checking Icarus bench (262 328 checks, random speed changes under the clock rule and random resets) | 0 | 0 |
| Unknown outputs in the reset test (445 checks, from unknown state) | 0 | 0 |
| Worst setup slack, slow and fast Liberty corners, 5 % derate | 7.79 ns | at least 0 |
| Worst hold slack, the same | 0.229 ns | at least 0 |
| Routing, antenna and design-rule violations after the flow | 0 | 0 |
| Derate applied by the flow's timing | 5 % | at least 5 |
| Clock period | 20 ns | at most 20 |

The slow corner is sky130_fd_sc_hd's ss, 100 °C, 1.60 V view and the fast corner its ff, -40 °C, 1.95 V view. q is constrained to arrive 10.3 to 11.5 ns after the rising edge of clk, speed_req is a false path into the first flop of its synchronizer, and rst_n is timed by recovery and removal from a register on clk.

## Layout

![skiaz_core layout](core_layout.png)

The drawn core measures 98.2 × 98.0 µm. The halves are mirrored about a vertical centre line and the slices of each stage are interleaved between them, so both halves share one centroid. It has zero DRC errors and an LVS match in signoff/core.toml.
