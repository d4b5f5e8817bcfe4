# Auto-zero loop gain

Each auto-zero loop is an inverter stage whose output y drives its own input a through the closed short. The loop-gain benches break every such loop at its short on the extracted core and measure the loop gain by double injection at the trip point, so that the stability rows az_stability_fast and az_stability_lowpower are judged on the drawn circuit. There are four loops in each mode: stage 1 and stage 2, each differential and common mode, since the halves are coupled by their common-mode loads.

## Bench

loopgain_fast and loopgain_lowpower are command benches in the sign-off configuration (`python3 -m measure.loopgain fast` and `lowpower`). They take skiaz_core as extracted and skiaz_latch as schematic from the sign-off netlist, and simulate under the sign-off header and start-up file in the run's own folder.

In the extracted netlist the input side of each short is the stage input net itself, so a break has to be made in the netlist. The bench reads the core's subcircuit, finds the devices whose channel joins a1s to y1s (and likewise a1r to y1r, a2s to y2s, a2r to y2r) under az1 or az1b (az2 or az2b for stage 2), moves each one's terminal on the stage input to a new net (a1s_break and so on), and adds the stage inputs, the break nets and the far plates fs and fr to the subcircuit's ports. The dummies and all wiring capacitance stay on the stage input. The devices found for every short must add up, by model, gate polarity and length, to that stage's short in the schematics within 1 %, which is the tolerance of LVS. That short is skiaz_stage's own, plus any device that skiaz_half puts in parallel between the stage's input and output under its phases (stage 2's extra 10 µm). The bench stops with an error, and no figure, when:

- a short has a device missing, doubled or of another size,
- a device joins a stage input to its output under any other gate,
- a stage net or far plate is absent, or a break net already exists,
- the netlist holds no core, two cores, a core without .ends, or a MOS line without four nodes, a width or a length,
- a run's output file is missing, short, garbled, or its two runs differ in frequency.

| Condition | Value |
|---|---|
| supply | {vdd}, ideal |
| phases | in open, ref, az1 and az2 closed, eq1 and eq2 open, lclk low (latch in reset) |
| speed | en high in fast mode, low in low power |
| vref and inp pins | {vref} through 1 kOhm with 0.5 pF |
| far plates fs and fr | held at {vref} by ideal sources |
| y2s, y2r | skiaz_latch (schematic) and 3 fF each |
| sweep | 100 kHz to 100 GHz, 40 points a decade |

A static operating point cannot hold a boot charge, so the reference switches would be simulated with their plain gates only. The far plates are therefore held by ideal sources, as in the schematic stage benches. This is the conservative choice: on the extracted core at ss_cold in fast mode, every variant with a series resistance at the far plates gave stage 1 more margin (table below), and stage 2, whose far plate is y1, did not change. A consequence is that the figures do not depend on vref, since the stages sit at their own trip points and the plates are ac ground at any level.

For each loop the voltage source between the break net and the stage input, and then the current source into the break net, drive both halves in opposite phase (differential) or in phase (common mode). On the halves' difference or sum, Tv = -v(break)/v(input), Ti = (2 A - i)/i with i the current into the stage inputs, and T = (Tv·Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection). The phase margin is 180 degrees plus the unwrapped phase of T where |T| crosses 1, the least over all crossings. A loop whose |T| is under 1 at 100 kHz or still over 1 at 100 GHz, or whose phase at 100 kHz is more than 90 degrees from zero, is refused, since its margin would not mean stability.

| Figure | Meaning |
|---|---|
| pm_min_deg | least phase margin of the four loops (rows az_stability_fast and az_stability_lowpower, at least 70 degrees) |
| pm_stage1_dm_deg and the other three | each loop's margin |
| fu_stage1_dm_mhz and the other three | each loop's crossover |
| t_stage1_dm_dc and the other three | each loop's gain at 100 kHz |
| trip1_v, trip2_v | stage inputs at the operating point |

## Verification

The pytest cases use a hand-written core netlist with a known answer for the rewired devices, and variants with a short finger removed, doubled or resized, an extra path under eq1, and eight kinds of garbled text. The arithmetic is run through ngspice on known loops of the same net names, made with the bench's own injection lines: a voltage-controlled source of gain -20 into a two-section ladder of 20 kOhm and 0.5 pF, broken after the second series resistor. With 20 kOhm also at the amplifier input (stage 1) the exact transfer function gives 51.70 degrees at 62.45 MHz, without it (stage 2) 37.91 degrees at 65.19 MHz, and the bench matches both within 0.05 degrees and 0.2 %, in both modes. |Tv| alone never falls to 1 on that loop, so voltage injection alone would have no crossover. The minimum is checked with unequal margins in both orders, over loops and over several crossings of one loop.

## Results

Extracted core, `signoff sim signoff/skiaz.toml loopgain_fast` and `loopgain_lowpower` with `--corner tt,ss_cold,ff_hot --at vref=0.3,0.9,1.4 -j 2` at commit 9288fa5. Every vref gave the same figures, so one column is given per corner. The schematic figures come from the stage block bench (loopgain, schematic, far plates at 0.9 V, 15 fF for the latch), `signoff sim benches/blocks/stage.toml loopgain --corner tt,ss_cold,ff_hot --at lowpower=0,1 -j 2` on the same design.

Fast mode, degrees (MHz):

| Loop | tt extracted | tt schematic | ss_cold extracted | ss_cold schematic | ff_hot extracted | ff_hot schematic |
|---|---|---|---|---|---|---|
| stage 1 differential | 93.2 (575) | 94.2 (680) | 84.9 (168) | 86.7 (199) | 94.8 (902) | 95.6 (1094) |
| stage 1 common mode | 101.4 (583) | 101.4 (660) | 94.9 (164) | 96.0 (188) | 103.1 (920) | 103.1 (1059) |
| stage 2 differential | 95.2 (952) | 97.0 (1163) | 88.0 (277) | 91.6 (343) | 96.4 (1441) | 98.0 (1794) |
| stage 2 common mode | 103.8 (962) | 104.5 (1119) | 99.0 (261) | 101.3 (310) | 105.1 (1465) | 105.7 (1732) |
| pm_min_deg | 93.2 | | 84.9 | | 94.8 | |

Low-power mode, degrees (MHz):

| Loop | tt extracted | tt schematic | ss_cold extracted | ss_cold schematic | ff_hot extracted | ff_hot schematic |
|---|---|---|---|---|---|---|
| stage 1 differential | 97.0 (137) | 97.6 (162) | 95.8 (45.7) | 97.3 (53.8) | 98.4 (216) | 99.0 (263) |
| stage 1 common mode | 105.1 (138) | 104.9 (157) | 104.4 (45.8) | 105.4 (51.5) | 107.1 (218) | 106.6 (255) |
| stage 2 differential | 98.8 (217) | 99.8 (263) | 97.0 (78.8) | 99.4 (97.4) | 99.6 (331) | 100.4 (413) |
| stage 2 common mode | 108.0 (219) | 107.6 (255) | 106.3 (78.5) | 108.0 (92.1) | 109.2 (336) | 108.6 (402) |
| pm_min_deg | 97.0 | | 95.8 | | 98.4 | |

Every loop has at least 84.9 degrees, the least being stage 1's differential loop at ss_cold in fast mode, so both rows are met at every corner and threshold run. Against the schematic, the extracted wiring and the latch's own input load lower the crossovers by 12 to 20 % and the margins by up to 3.6 degrees (stage 2 differential, ss_cold, fast). The loop gain at 100 kHz at ss_cold is 10.97 differential and 4.22 common mode on the extracted core, against 11.13 and 4.32 on the schematic.

The crossings of the supply and temperature ranges were run on the extracted core once, outside CI, with the configuration of the loop-gain block benches (`signoff sim benches/blocks/loopgain.toml loopgain_fast` and `loopgain_lowpower`, `--corner ff_hot_low,ss_cold_high,ss_cold_rc_low,ff_hot_rc_high --at vref=0.9 -j 2`). pm_min_deg is stage 1's differential margin in each of them.

| Crossing | Fast | Low power |
|---|---|---|
| ff_hot_low (ff, 85 °C, 1.62 V) | 92.5 | 97.8 |
| ss_cold_high (ss, -40 °C, 1.98 V) | 91.1 | 96.3 |
| ss_cold_rc_low (ss, -40 °C, 1.62 V, low resistors and capacitors) | 83.8 | 95.2 |
| ff_hot_rc_high (ff, 85 °C, 1.98 V, high resistors and capacitors) | 95.4 | 98.8 |

Far plates at ss_cold, fast mode, extracted core, each a copy of the sign-off run folder rerun by hand under the configuration's start-up file after the unmodified copy reproduced the sign-off figures:

| Far plates | vref 0.9 V, stage 1 differential | vref 1.4 V, stage 1 differential |
|---|---|---|
| ideal sources (the bench) | 84.9 | 84.9 |
| through 400 Ohm, static switches in parallel | 88.5 | 87.6 |
| through 2 kOhm, static switches in parallel | 96.4 | 91.1 |
| static switches only (main gate at 1.42 V and 0.81 V) | 86.9 | 93.7 |

Stage 2's margins moved by under 0.2 degrees in every variant. At tt in fast mode with vref 0.9 V the static switches alone gave 102.9 degrees against 93.2.

### Stage 2's 30 µm short

The figures above were taken with 20/0.15 µm shorts in both stages. Stage 2's short is now 30/0.15 µm, and the layout draws it since c3a6459. Before that, a copy of the ss_cold run folder in fast mode, with two 5 µm fingers added to each of stage 2's extracted shorts and one to each of their nfet dummies, was rerun by hand through `python3 -m measure.loopgain fast` under the configuration's start-up file. The unmodified copy, checked against the earlier cells, reproduced the table above.

| Loop, ss_cold, fast mode, extracted core | 20 µm shorts | stage 2 at 30 µm |
|---|---|---|
| stage 1 differential | 84.9 (168) | 84.7 (169) |
| stage 1 common mode | 94.9 (164) | 94.7 (164) |
| stage 2 differential | 88.0 (277) | 90.8 (270) |
| stage 2 common mode | 99.0 (261) | 100.9 (260) |

On the drawn core at c3a6459, `signoff sim signoff/skiaz.toml loopgain_fast` and `loopgain_lowpower` with `--corner tt,ss_cold,ff_hot --at vref=0.3,0.9,1.4` (one corner a command) give the right-hand column at ss_cold in fast mode to 0.1 degree, with crossovers of 169, 164, 273 and 263 MHz. The least margin is stage 1's differential loop at every corner: 93.1, 84.7 and 94.7 degrees in fast mode and 97.0, 95.7 and 98.3 degrees in low power at tt, ss_cold and ff_hot. Every vref gave the same figures.

## Not run

- Mismatch samples.
- The reference switches with their boosted gate, which no operating point can hold.
- The core as schematic through this bench, since the finder reads the flat extracted netlist.
