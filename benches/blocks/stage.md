# Stage pair

A stage pair is stage k of the signal half and stage k of the reference half of skiaz_core. Each stage is four skiaz_slice instances and an auto-zero short. Each slice output carries a self-shorted inverter and a cross inverter driven from the other half's output, so a common-mode signal sees both loads as 1/gm while a differential one sees their difference. The slice current is limited by a pfet biased from skiaz_bias. The benches here measure the pair's gains in compare, the spread of its differential output conductance under mismatch, the stability of the auto-zero loops and the share of stage 1's injection that the az1 to az2 gap stores.

Every bench takes the mode as the row condition lowpower. Fast mode (0) drives en = vdd and enb = 0, so all four slices conduct. Low power (1) drives en = 0 and enb = vdd, which leaves slice 0 alone. Cc1 is 6 and Cc2 is 4 sky130_fd_pr__cap_mim_m3_1 units of 5 x 5 um, the wire loads are those of skiaz_half, and each y2 carries 15 fF for the latch input.

## Benches

| Bench | Deck | Circuit | Figures |
|---|---|---|---|
| stage_pair | stage_pair.sp | both stage pairs from skiaz_stage and skiaz_bias, far plates from ideal sources | cm_gain1, cm_gain2, dm_gain1, dm_gain2, k1, k2, ac_gain, chain_gain, y2_cm_v |
| stage_mismatch | stage_mismatch.sp | the same circuit with the shorts open and stage 1's inputs held at ac ground | gdiff_ratio, gdiff_us, gdiff_nom_us, gcm_us |
| loopgain | loopgain.sp | the same circuit with both shorts closed and each loop broken at its short's input side s | pm1_dm_deg, pm1_cm_deg, pm2_dm_deg, pm2_cm_deg and the crossover frequencies fu*_mhz |
| gap | gap.sp | skiaz_core with ideal phases through 200 Ohm | gap_stored_dm_pct, gap_stored_cm_pct, strobe_dm_pct, y1_cm_after_az2_mv |

stage_pair.sp biases each stage at its trip point with its short held open (az low) and a 1 MH inductor from the stage input to its output, which passes dc only. Two ac runs at 100 kHz drive the far plates in opposite phase and then in phase. The differential gain is (ys - yr)/(as - ar) and the common-mode gain (ys + yr)/(as + ar), stage by stage. k1 and k2 are the differential coupling ratios of Cc1 and Cc2, and ac_gain is k1 x dm_gain1 x k2 x dm_gain2. A transient then starts with both shorts closed, opens az1 at 1 ns and az2 one gap later, and steps the far plates by +0.25 mV and -0.25 mV 0.5 ns after az2 opens. chain_gain is the change of y2s - y2r over that 0.5 mV, read 8 ns after the step in fast mode and 80 ns after it in low power (0.8 of the compare half). The inductors are set to 1 kH before the transient, because at 1 MH the first time step fails at ss_cold. Either value is open over the run.

The az1 to az2 gap follows the clock generator. It is 1.5 ns in fast mode and 4.8 ns in low power at tt, twice that at ss_cold and 0.65 of it at ff_hot, which is the ratio of the clock generator's measured gaps at ff_hot and tt (Clock generator and decision blocks, Benches). The decks see no process name, so they pick the gap from the supply. That tells tt, ss_cold and ff_hot apart, but the crossings ff_hot_low and ss_cold_high would get the gaps of ss_cold and ff_hot and need their own values before they are run.

stage_mismatch.sp holds a1s and a1r at ac ground with 1 F, so the main inverters' gm drops out and the loads and output conductances remain. It drives 1 A at 100 kHz into y1s and then into y1r, inverts the 2 x 2 impedance matrix and takes the real part as the conductance matrix. gdiff is its smallest eigenvalue (the real part, if the two are complex). The run then sets MC_MM_SWITCH to 0 and resets, and repeats the measurement without mismatch. signoff keeps a sample's draw across a reset, so one run gives both the draw and its nominal, and gdiff_ratio is their ratio. The row judges it in every one of 30 draws.

loopgain.sp closes both shorts (az high) with the far plates at 0.9 V, as in auto-zero. Each stage's s port is separated from its input a by a zero-volt source, and a current source feeds s. For each stage, the voltage source and then the current source inject into both halves, in opposite phase for the differential loop and in phase for the common-mode loop, over 100 kHz to 100 GHz at 40 points a decade. On the halves' difference or sum, Tv = -v(s)/v(a), Ti = (injected current - current into a)/(current into a) and T = (Tv·Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection). The phase margin is 180 degrees plus the phase of T where |T| falls through 1. A loop whose |T| never reaches 1 is printed with 180 degrees. The arithmetic was checked once against a loop of known gain, a voltage-controlled source of gain -20 driving a two-section RC ladder, 20 kOhm in series at the break and 20 kOhm in parallel with 0.5 pF at the amplifier input. It gave 42.46 degrees at 51.44 MHz against 42.46 degrees at 51.43 MHz from the exact transfer function, while |Tv| alone never fell below 2.6.

gap.sp runs skiaz_core with `in` open and `ref` closed throughout, and inp and vref at 0.9 V through 1 kOhm with 0.5 pF. Both shorts start closed, az1 opens at 2 ns and az2 one gap later. Once az1's edge has ended, 4 uA for 120 ps (about 0.5 fC) is injected into the signal half's a1, which the deck reaches by its flattened name xcore.xs.a1. The kick is single-ended, so y1s - y1r gives the differential response and the mean of y1s and y1r the common-mode one. Each stored share is y1's travel from the start of az1's edge to the start of az2's edge over its travel to the end of the run, 200 ns after az1 opens in fast mode and 1 us in low power. Note that az2's own edge kicks y1 through Cc2, so y1 is read before that edge. strobe_dm_pct is the differential share reached half a clock period after az1 opens, at the strobe. y1_cm_after_az2_mv is the common-mode step of y1 that arrives after az2 has opened and is therefore not stored on Cc2. tail_dm_pct is the share made in the last tenth of the run, and it stays under 0.01% in every run.

## Results

All figures come from the schematic with the commands below, each of which runs both modes at the three corners. stage_pair, stage_mismatch and gap were rerun on the tree of commit 52a73ef (the present bias and slices), and stage_pair gave the figures of the first run (commit fd9b5d6) to three digits. The loopgain table is from that first run; the rerun on the present design is in the loop-gain note on the extracted core.

    signoff sim benches/blocks/stage.toml stage_pair loopgain gap --corner tt,ss_cold,ff_hot --at lowpower=0,1
    signoff sim benches/blocks/stage.toml stage_mismatch --corner tt,ss_cold,ff_hot --at lowpower=0,1 --samples 30

stage_pair:

| Figure | Limit | tt fast | tt low power | ss_cold fast | ss_cold low power | ff_hot fast | ff_hot low power |
|---|---|---|---|---|---|---|---|
| trip point (V) | | 0.737 | 0.737 | 0.716 | 0.716 | 0.731 | 0.731 |
| dm_gain1, dm_gain2 | | 10.7 | 10.7 | 11.1 | 11.1 | 7.83 | 7.83 |
| cm_gain1, cm_gain2 | at most 5 | 4.61 | 4.61 | 4.31 | 4.31 | 3.91 | 3.91 |
| k1 | | 0.487 | 0.422 | 0.533 | 0.460 | 0.489 | 0.427 |
| k2 | | 0.387 | 0.327 | 0.432 | 0.362 | 0.389 | 0.332 |
| ac_gain | | 21.6 | 15.8 | 28.4 | 20.5 | 11.7 | 8.67 |
| chain_gain | at least 70 | 21.3 | 15.7 | 27.2 | 20.6 | 11.4 | 8.50 |
| y2_cm_v (V) | | 0.740 | 0.737 | 0.711 | 0.710 | 0.739 | 0.738 |

loopgain:

| Figure | Limit | tt fast | tt low power | ss_cold fast | ss_cold low power | ff_hot fast | ff_hot low power |
|---|---|---|---|---|---|---|---|
| pm1_dm_deg | at least 70 | 94.2 | 97.6 | 86.4 | 97.2 | 95.7 | 99.0 |
| pm1_cm_deg | at least 70 | 101.4 | 105.6 | 95.8 | 105.4 | 103.2 | 107.2 |
| pm2_dm_deg | at least 70 | 97.0 | 99.8 | 91.5 | 99.3 | 98.0 | 100.4 |
| pm2_cm_deg | at least 70 | 104.5 | 108.5 | 101.3 | 108.0 | 105.8 | 109.1 |
| fu1_dm_mhz | | 680 | 162 | 202 | 54.6 | 1084 | 260 |
| fu1_cm_mhz | | 661 | 156 | 190 | 52.3 | 1049 | 251 |
| fu2_dm_mhz | | 1163 | 264 | 347 | 98.9 | 1777 | 409 |
| fu2_cm_mhz | | 1120 | 254 | 313 | 93.4 | 1717 | 397 |

gap:

| Figure | Limit | tt fast | tt low power | ss_cold fast | ss_cold low power | ff_hot fast | ff_hot low power |
|---|---|---|---|---|---|---|---|
| gap_ns | | 1.5 | 4.8 | 3.0 | 9.6 | 0.975 | 3.12 |
| gap_stored_dm_pct | 90 to 110 | 82.8 | 75.8 | 141.4 | 111.8 | 88.6 | 84.4 |
| strobe_dm_pct | | 100 | 100 | 152.5 | 100.3 | 100 | 100 |
| gap_stored_cm_pct | 90 to 110 | 254 | 355 | 291 | 293 | 1110 | -69.3 |
| y1_cm_after_az2_mv | | 1.56 | 2.23 | 3.03 | 3.02 | 1.35 | 2.05 |

stage_mismatch, 30 draws in each column:

| Figure | Limit | tt fast | tt low power | ss_cold fast | ss_cold low power | ff_hot fast | ff_hot low power |
|---|---|---|---|---|---|---|---|
| gdiff_nom_us | | 321 | 80.3 | 108 | 26.9 | 640 | 160 |
| gdiff_ratio, lowest | at least 0.334 | 0.777 | 0.625 | 0.735 | 0.701 | 0.873 | 0.785 |
| gdiff_ratio, highest | | 1.287 | 1.541 | 1.326 | 1.588 | 1.163 | 1.307 |
| gdiff_ratio, sigma | | 0.122 | 0.228 | 0.120 | 0.214 | 0.067 | 0.128 |

## Findings

The common-mode gain meets the bound of 5 at every corner and in both modes (3.91 to 4.61), every auto-zero loop has at least 86 degrees of phase margin, and the differential output conductance of the stage-1 pair stays above 0.61 of nominal in every one of 180 mismatch draws.

The chain gain misses 70 at every corner and in both modes (8.5 to 27). Each stage gives 7.8 to 11.1 at low frequency with the minimum-length slices, and the couplings are 0.42 to 0.53 (k1) and 0.33 to 0.43 (k2). The offset row, which this gain serves, is met at every corner (README, Results).

The gap shares depend on the gaps that the decks set from the supply, which follow the clock generator of an earlier commit; at ss_cold in fast mode y1 overshoots its final value (strobe_dm_pct 152 %), so the 138 % there is a share of a smaller final travel. The common-mode shares are not a useful measure: y1's final common-mode travel is small while the shorts' edges move it by far more on the way. y1_cm_after_az2_mv gives the common-mode step that stage 2 sees after az2 opens, 1.3 to 2.9 mV.

## Not run

- The crossings ff_hot_low and ss_cold_high, whose gaps the decks would set wrong.
- Far-plate levels other than 0.9 V.
- Mismatch in loopgain, gap and the chain_gain transient.
- A check of the transient decks at a 20 ps step.
- skiaz_latch as the y2 load in place of 15 fF.

## Loop steps in the whole circuit

The loopstep_fast and loopstep_lowpower benches of signoff/skiaz.toml judge the ringing of every auto-zero loop for the rows az_ringing_fast and az_ringing_lowpower, on the extracted core inside the real top level. The deck gives skiaz one rising clock edge through sky130_fd_sc_hd__clkbuf_4 at 1 ns and then holds clk high, so `ref` and both shorts stay closed with the far plates on the vref pin. inp and vref come through 1 kOhm with 0.5 pF. Four sources with 0.1 ns edges each drive 0.25 V (0.5 fC) through a 2 fF capacitor into a1s, a1r, a2s and a2r, which the deck reaches by their flattened names (xdut.xcore.a1s). The steps are 20 ns apart:

| Step | Kick | Outputs judged | Fast | Low power |
|---|---|---|---|---|
| 1 | a1s up, a1r down | y1s, y1r | 40 ns | 140 ns |
| 2 | a2s up, a2r down | y2s, y2r | 60 ns | 160 ns |
| 3 | a1s and a1r up | y1s, y1r | 80 ns | 180 ns |
| 4 | a2s and a2r up | y2s, y2r | 100 ns | 200 ns |

In low power the steps start later because at ss_cold the trip point drifts by about 1 mV over the first 130 ns while the bias node vb settles. In fast mode every output is within 0.5 uV of its final value by 30 ns.

For each step and output, x1 is the largest excursion from the value at the end of the step's 20 ns, and the ringing is 100 times the largest swing past that end value, on the far side and after x1, over x1. A swing under 0.2 % of x1 reads zero. overshoot_pct is the worst over the eight outputs. x1_mv, worst_step (1 to 4 as above) and worst_half (1 for the signal half, 2 for the reference half) name that output and are not judged. measure/loopstep.py refuses a record in which a step moves an output by less than 30 uV (every step moved its outputs by at least 0.10 mV in the runs below), a record that ends early or lacks a vector, and one in which az1 or az2 falls below 0.98 vdd during the steps. The deck runs at reltol 1e-5 and vntol 1 nV.

### Step size

The figure grows with the step at ss_cold in fast mode, where the stage current follows its input nearly exponentially, so the kick is kept small. With 0.25 V it moves a1s by about 1.2 mV at ss_cold and 0.7 mV at tt. The worst figure on the extracted core at ss_cold in fast mode, vref 0.9 V, with the kick changed in a copy of the deck and read by the same code:

| Kick (V) | 0.1 | 0.25 | 0.5 | 1 | 5 |
|---|---|---|---|---|---|
| overshoot_pct | 6.9 | 8.2 | 10.4 | 15.5 | 95.7 |

### Solver check

The two ss_cold runs at vref 0.9 V were repeated with reltol 1e-6 and the deck otherwise unchanged, through `signoff sim` with `--out`. For every step and output, the swing past the end value agreed within 0.10 % of x1 and x1 within 0.38 % of itself. From 0.5 ns after each step the waveforms, interpolated onto one 10 ps grid, agreed within 0.33 % of x1 in fast mode and 0.09 % in low power. Inside the first 0.5 ns they differ by up to 2.7 % of x1, on the steep fall after the edge, where both runs take points 0.05 to 0.1 ns apart at different times and the straight lines between them part. overshoot_pct read 8.161 and 8.165 % in fast mode and 0 in both low-power runs. The tighter runs took 19 and 33 CPU s, against 14 and 19 CPU s for the same runs at reltol 1e-5 in the results below.

### Results

Extracted core, commit c6b2316, `signoff sim signoff/skiaz.toml loopstep_fast --corner tt,ss_cold,ff_hot --at vref=0.3,0.9,1.4 -j 2` and the same for loopstep_lowpower. The largest ringing of each step over its two outputs:

| Bench | Corner | vref (V) | Step 1 | Step 2 | Step 3 | Step 4 | overshoot_pct | x1 of the worst (mV) | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| loopstep_fast | tt | 0.3, 0.9, 1.4 | 0 | 0 | 0 | 0 | 0 | 0.33 | 11.3 to 19.1 |
| loopstep_fast | ss_cold | 0.3 | 0 | 0.85 | 0 | 8.15 | 8.15 | 0.24 | 15.5 |
| loopstep_fast | ss_cold | 0.9 | 0 | 0.96 | 0.76 | 8.16 | 8.16 | 0.24 | 14.4 |
| loopstep_fast | ss_cold | 1.4 | 0 | 0.84 | 0 | 8.14 | 8.14 | 0.24 | 11.9 |
| loopstep_fast | ff_hot | 0.3, 0.9, 1.4 | 0 | 0 | 0 | 0 | 0 | 0.31 | 11.2 to 12.4 |
| loopstep_lowpower | tt | 0.3, 0.9, 1.4 | 0 | 0 | 0 | 0 | 0 | 0.76 | 20.1 to 21.4 |
| loopstep_lowpower | ss_cold | 0.3, 0.9, 1.4 | 0 | 0 | 0 | 0 | 0 | 0.64 | 18.8 to 22.3 |
| loopstep_lowpower | ff_hot | 0.3, 0.9, 1.4 | 0 | 0 | 0 | 0 | 0 | 0.75 | 18.8 to 22.5 |

The nine fast runs took 125 CPU s and the nine low-power runs 183 CPU s, one ngspice run at a time on each of two cores.

az_ringing_lowpower is met at every corner and threshold. az_ringing_fast is missed at ss_cold, at every threshold, by stage 2's common-mode step, and both halves read alike (8.15 % on y2s, 8.01 % on y2r at vref 0.9 V). In a copy of the deck that also saved a2s and a2r, a2s rises 1.27 mV during the kick's edge and y2s follows it by 0.24 mV. The inverter then pulls y2s through its end value to 19.5 uV below it at 0.37 ns, while a2s is still 0.36 mV above its own end value. y2s comes back to 2.1 uV above its end value at 1.0 ns and decays with a2s from there. The same bench with the core as a schematic (`--schematic`, ss_cold and tt, vref 0.9 V) reads 0 at every step, where y2s rises 0.25 mV and decays without crossing.

The difference lies in the devices, not in the wiring. Copies of the two ss_cold, vref 0.9 V run folders were rerun by hand with SPICE_USERINIT_DIR set to each configuration's spice folder, and unmodified copies reproduced 8.16 % and 0. The extraction gives every finger as a device of its own, while the schematic describes the short's nfet as 20/0.15 µm with nf = 4, and nine other device lines of the core (the slices' inverter, header, footer and current limit, the short's dummy and the bias) also have nf above 1. The copies read:

| Copy | Change | overshoot_pct |
|---|---|---|
| extracted | none | 8.16 |
| extracted | the 9.5 fF between each stage's input and output set to zero | 5.52 |
| extracted | every wiring capacitor on a2s and a2r set to zero | 6.61 |
| extracted | every wiring capacitor on y2s and y2r set to zero | 9.08 |
| extracted | every wiring capacitor on vb set to zero | 7.91 |
| extracted | every wiring capacitor set to zero | 13.6 |
| schematic | none | 0 |
| schematic | the short's nfet and its dummy as 5 µm single-finger devices, as extracted | 4.65 |
| schematic | every device with nf above 1 as nf single-finger devices of W/nf | 9.51 |

The split devices were given drain and source areas of 0.29 µm times their width. With its devices described as drawn, the schematic reads 9.5 %, so the loop as laid out crosses its end value at ss_cold.

### Stage 2's short

The crossing is not a complex pole pair. In the slow part of the loop's answer the short carries the inverter's current, so y2 sits near (1 − gm·R)·a2, and at ss_cold in fast mode stage 2's gm·R was close to 1 in common mode (y2s/a2s ran from −0.05 to +0.05 over the decay). The output's own answer nearly cancelled, x1 was only the short's push during the kick, and the slow remainder from stage 1's common-mode recovery through Cc2 carried y2s past its end value. The multi-finger description moves that balance. Among other things, SKY130 scales its corner shift of the threshold by a width term that reads the instance's W, the total width under nf. At ss_cold a 20/0.15 µm nfet with nf = 4 has a threshold 2.0 mV under each of its 5 µm fingers, while the model bin follows W/nf in both.

Stage 2's short is therefore 30/0.15 µm (six fingers) with 15/0.15 µm of nfet dummies, skiaz_stage's own 20 µm plus two fingers and a dummy finger in skiaz_half. Stage 1 keeps 20 µm, since its wider short cost offset and strobe signal. In copies of the run folders above with two fingers added to each of stage 2's shorts and one to each of their nfet dummies, loopstep_fast and loopstep_lowpower read 0 at every step, corner and threshold, with x1 of the worst step 0.32 mV at ss_cold in fast mode. The fast bench at ss_cold still decides every pair right. The schematic with the new cells reads 0 at ss_cold and tt, and 0 with its devices split into single fingers. The drawn core has the 30 µm shorts since c3a6459, and `signoff sim signoff/skiaz.toml loopstep_fast` reads 0 there at tt, ss_cold and ff_hot for vref 0.3, 0.9 and 1.4 V, with x1 of the worst step 0.33 mV at ss_cold. loopstep_lowpower was not rerun on it. Every trial, the waveforms and the costs are in Ringing of the auto-zero loops.

### Not run

- The loop-step benches at the crossings of the supply and temperature ranges, apart from two at ss, −40 °C. At 1.62 V with low resistors and capacitors stage 1's common-mode step reads 2.62 % before the change and 1.83 % after it, and at 1.98 V every step reads 0.
- The solver check at tt and ff_hot.
- The block benches of this note, which use skiaz_stage alone and so keep the 20 µm short.
