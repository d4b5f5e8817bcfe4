# Design failures

Each entry gives what was seen, in which run, its cause and the fix. Runs are schematic simulations through `signoff sim`.

## Latch never fired in the first whole-circuit run

The fast bench at tt (vref 0.9 V) gave errors = 5 and out stuck at 1, although y2s - y2r had the right sign by at least 234 mV just before each strobe. Opening the input switches injected about 30 mV into both far plates within 0.1 ns, because the switch nfet's channel left before its half-size dummy (gated by the complement) turned on. The chain amplified this common-mode step, the latch's kick added to it, and y2s and y2r fell to 0.05 and 0.25 V, where the lvt input pair of the StrongARM is off. The in and ref switches were reduced from a 10/0.5 µm lvt nfet and a 10/0.15 µm pfet to 3/0.15 and 4/0.15 µm, which keeps the same W/L and a tenth of the channel charge. The same run then gave errors = 0 at vref 0.3, 0.9 and 1.4 V. The switch resistance at ss_cold is worse for it (see the open items of the README).

## Auto-zero settling read 0.9998 at tt, and a fix that hid stage 2

settle_ratio first ended each phase where the short's gate crossed 0.9 vdd. By then the gate's own falling edge had moved y1 by about 5 mV inside the last 0.1 ns step, so no node ever stayed within 1 mV of its end-of-phase value (0.9998 at tt). The phase was then ended at the falling clock edge, which gave 0.61 at tt. A review of that change showed that it also cut off the 1.2 ns (fast) to 4.8 ns (low power) in which az2 stays closed after az1 opens, where stage 2 stores stage 1's injection, and so hid the incomplete storage. Ending the phase at the last point before the gate falls below 0.98 vdd still read 0.9999 in low power, because the gate's driver lifts the gate by about 23 mV through its own input edge just before pulling it down, and that moved a1 by 0.8 mV. The phase now ends at the last simulated point at which the short's gate is within 0.5 % of vdd of its level in the phase, so the az1 to az2 gap is inside stage 2's phase and the gate's own edge is not. Tests plant a kick after the clock edge that must count, a kick from the gate's own edge that must not, and a lifted gate that must end the phase early. Read again from the same records, the fast bench at tt (vref 0.9 V) gives 0.93 and the low-power bench 0.96, set by stage 2 nodes still moving when az2 opens, so both settle rows are pending.

## First stair decision was 1 in 19 of 30 mismatch samples

The offset bench at tt refused 19 of 30 samples because the first lead-in decision read 1. That decision follows the deck's far start (stage inputs at 0 V), like the two unjudged cycles of the decision benches, and the remaining stair was clean in every sample. The first stair decision is now a warm-up and two lead-in levels are judged, with tests that a wrong warm-up is ignored and a wrong first judged lead-in is refused.

## Stored trip point leaks while inp rests at the far end in low power

The late-step low-power bench at ff, 85 °C, 1.62 V, vref 1.4 V gave 2 wrong decisions: inp at 0.3 V when the input switch closed and vref - 5 mV 20 ns before the rising edge read 1. With a1s at 0.06 V and y1s at vdd, the open auto-zero short (nfet_01v8 10/0.15 µm and pfet 4/0.15 µm) leaks from y1s into a1s with 1.56 V across it, and a1s rose 11 mV in 66 ns, far more than the 3 mV of the 5 mV overdrive at a1s. A copy with the plan's lvt nfet in the short failed the same way. The leak was the short's pfet at L = 0.15 µm, about 60 nA at that corner, not the nfet. The short's pfet and its dummy are now L = 0.5 µm, which leaks under 1 pA at the same bias, and the same bench gave 0 wrong decisions (`signoff sim benches/blocks/crossings.toml late_lowpower --corner ff_hot_low --at vref=1.4`, schematic). The late_step rows still fail at ss_cold, where the slow chain fails as in the plain decision benches, and stay in signoff/pending.

## Loop-step figure read 96 % from a step that was too large

The first loop-step decks drove 5 V (10 fC) through each 2 fF kick capacitor. At ss_cold in fast mode that moved a1s and a2s by about 24 mV, far outside the small-signal range of a stage whose current follows its input nearly exponentially at -40 °C, and overshoot_pct read 95.7 % against 0 at tt and ff_hot (extracted core, vref 0.9 V). Copies of the deck with smaller kicks read 15.5, 10.4, 8.2 and 6.9 % at 1, 0.5, 0.25 and 0.1 V. The decks now kick with 0.25 V, which moves a1s by about 1.2 mV at ss_cold, and a rerun at reltol 1e-6 agrees on every swing to 0.1 % of x1. The low-power deck first stepped at 40 ns, while the trip point at ss_cold still drifted by about 20 uV/ns as the bias node settled, so its steps now start at 140 ns. The fast ringing row still misses at ss_cold with the small kick (8.2 %), where stage 2's output crosses its end value after a common-mode step on the extracted core. The schematic reads 0 only because of its multi-finger devices: split into single fingers, as the extraction gives them, it reads 9.5 %. It is not fixed, and benches/blocks/stage.md gives the runs.

## Block-level notes

- A subcircuit parameter named `ln` clashed with ngspice's `ln()` function and showed up as "Undefined parameter" on every lvt device. Renamed.
- The plain lvt and pfet switch measured 23 kOhm at 0.985 V at ss_cold, because body effect and cold put both devices in weak inversion. Switched bodies are the next step and are not built.
- The nfet_01v8 short near the 0.8 V trip point is weak, about 4.7 kOhm·µm at tt and 24 kOhm·µm at ss_cold, and the pfet barely conducts there, so the short's nfet is 10 µm wide.
- az2 first came out inverted (open in auto-zero, closed in compare) because its drivers were wired for the polarity of az1's chain. The driver outputs were swapped.
- The StrongARM decided in 0.54 ns at 0.6 V common mode at ss_cold with a 4/0.5 µm lvt pair. An 8/0.25 µm pair (still 2 µm²) and a 6 µm tail gave 0.40 ns.
- The falling-edge gap between ref and in was 0.11 ns at ff_hot because in followed ref through one NOR. in now takes ref through two more inverters (0.16 ns).
- az2 and az2b were 0.14 ns apart in low-power mode at ss_cold, because the slow edge of the delay node fed both drivers. Two squaring inverters brought it to 0.07 ns.

## StrongARM left undecided at ss_cold after the common-mode loads

With the common-mode loads and a diagnostic constant-Vgs input switch, the fast bench at ss_cold (vref 1.4 V) still gave one wrong decision and out stopped toggling. y2s - y2r at the strobe was 120 mV with the correct sign at 0.6 V common mode, but the StrongARM's outputs had moved only to 0.44 and 1.56 V when lclk fell 1 ns later. The chain reached only about 24 times the input at the strobe, because both slice devices sit near threshold at 1.62 V and -40 °C. The slices were made twice as wide, with a current limit that keeps the tt current near its budget, and the same runs gave 0 wrong decisions and 1.3 ns from clk rise to out at ss_cold.

## Equalizer on the latch inputs during evaluation

The first equalizer phase for y2s and y2r started when ref closed (clk rise + 1.0 ns), while the StrongARM was still evaluating at ss_cold, and 1 to 3 decisions were wrong there. eq2 now also waits for lclk to fall.

## Equalizers that opened after their shorts had closed

eq1 and eq2 were first taken from az1 and az2 through two inverters, so each opened about 0.5 ns after its short had closed and kicked both halves' stage 1 outputs by 3 to 5 mV while they settled. The equalizer phases are now taken from the inputs of the az1 and az2 drivers, so each opens as its short closes.

## Stage 2's window closed on its complement gate's edge

At ss_cold in fast mode az2b rose about 0.1 ns before az2 began to fall, turning off the short's pfet while its nfet still conducted, and a2s moved 3.5 mV at the last point of the measured phase. Stage 2's gap window then read 0.988 although a2 was flat before that edge. The fast and low-power decks now save az1b and az2b, and a phase ends at the last point at which both gates are at their closed levels (pytest: a complement that moves first ends the phase, a record without it is refused).

## Start-up of the current-limit bias

With 18/0.5 µm limit devices the bias node carried about 2.5 pF, which the 3 to 4 µA reference needed nearly 100 ns after the supply ramp to pull down, and the startup bench gave 3 cycles at tt and 5 at ss_cold against 2. The limits are now 12/0.15 µm with a 13 µA reference, and the same bench gave 0, 1 and 0 cycles at tt, ss_cold and ff_hot.

## Floating rail nodes of the gated slices

In low power the late-step bench gave 1 to 2 wrong decisions at tt and ff_hot. The three gated slices keep their gates on the stage input while their header and footer are open, and their floating rail nodes followed a far excursion and relaxed slowly afterwards, dragging the stored input. With all four slices on, the same bench gave no wrong decision. A gated slice now ties vp and vn to its output through two small nfets, and the bench gives 0 wrong decisions at tt and ff_hot.

## Leak of an lvt auto-zero short

The short's nfet was made nfet_01v8_lvt to lower its resistance at ss_cold. A far input drives the stored input below ground, where the open lvt short conducts, which is the leak that the long pfet had removed. The short is nfet_01v8 again at twice the width (20/0.15 µm).

## Boosted gate wiring in the first switch layout

The first drawn switch carried about 10.5 fF of wiring on each main gate, and the extracted core made one wrong sign at ss_cold with vref 0.9 V in core_decide (y2s - y2r of -0.4 mV), while the schematic made none. Copies of the extracted netlist with that wiring scaled to 70 % gave 46.5 mV of margin, so the boot charge shared onto the gate wiring was the cause. The gate, link and top-plate pins of each switch are now joined inside its row, which brought the gate to 5.3 fF and the top plate to 4.7 fF, and the point passed.

## Switch channel routing that was not mirrored

With the first channel routing the two halves' switches saw different wiring, which gave about -40 mV of output offset at ss_cold with vref 0.9 V in the extracted core, against a worst margin of 20.5 mV. The routing of the reference half is now the mirror of the signal half's, and the offset went away.

## Probed nets lost in the extracted core

With the drawn core in the sign-off configuration every whole-circuit run failed: the decks set and probed v(xdut.xcore.xs.a1), and the flat extracted netlist names that net xs_a1. The far plates and stage inputs are now ports of skiaz_half and named nets of skiaz_core (fs, a1s, a2s and the reference half's), so the same names reach the schematic and the extracted netlist.

## Bias node kicked by the shorts' closing in the extracted core

On the extracted core the auto-zero windows settled far more slowly than on the schematic: in the fast bench at tt, vref 0.9 V, a1s and a1r moved together from about -20 mV back to their end value with a time constant of about 2.5 ns, and settle_ratio read 0.95 in fast mode and 0.90 in low power, against 0.73 and 0.16 on the schematic. Saving the current limits' gate bias vb in a copy of that run showed it kicked by 75 mV when the shorts close and recovering over several ns, and the trip points follow it. The extracted netlist put 5.4 fF between vb and az1 and as much between vb and az2: in each stage row the vb track lay beside the az track for half the row's length, so each full swing of a short's gate moved vb, which only the diode of skiaz_bias (about 8 kOhm at 13 uA) and 16 fF of decoupling held.

vb now runs on the band's lowest track, beside en, which is static; the bias carries four times the current through four copies of the reference and diode fingers, so the limits' current is unchanged, and 16 um2 of pfet decoupling hold the node. Moving vb beside a_r first was tried: it put 9.7 fF between vb and each of a1r and a2r, and the deck's far start (a1r from 0 to 0.72 V) kicked vb by 26 mV. With the final layout, settle_ratio in fast mode reads 0.66 to 0.68 at tt and 0.53 to 0.55 at ff_hot, and in low power 0.20 to 0.26 at every corner (extracted core, `signoff sim` of the fast and lowpower benches in a copy of the tree). The supply current rose by 37 uA in fast mode and 39 uA in low power.

## Offset spread at ss_cold on the extracted core

The offset row, met on the schematic at every corner, reads 5.34 mV at ss_cold on the extracted core with the bias node fixed (sigma 1.63 mV against 0.54 mV on the schematic). Stage 2's own trip mismatch is left on y2s - y2r after auto-zero and reaches the latch, which compares the two outputs directly, divided only by the chain's gain at the strobe; the 90 to 114 fF of wiring on each extracted stage output lowers that gain. A larger latch input pair and stronger cross loads did not change the figure. It is not fixed; doc/attempts/offset.md gives the runs.

## Reset mask shortened by a change of speed

In the first skiaz_ctrl a change of speed reloaded the valid mask with CHANGE_MASK even when more of the reset mask was left, so a speed request held through reset could raise valid before RESET_MASK captures had passed. The defaults of that version (2 and 3) could not reach it, because the earliest change comes at the second edge after reset, but the self-checking bench with CHANGE_MASK 2 and RESET_MASK 6 reported 400 failures, each valid high right after reset. The mask is now reloaded only when the change would lengthen it, and the bench passes with the mask pairs (2, 3), (2, 6), (1, 2), (4, 5), (1, 7) and (5, 6). The bench also showed that RESET_MASK must exceed CHANGE_MASK, since reset drops speed at any point of a cycle (31 failures with 3 and 3).

## Model runs under their own start-up file

The model bench's ngspice runner wrote a .spiceinit holding only num_threads into each run folder, and ngspice reads that file in place of signoff's, which sets ngbehavior=hsa. The model's block benches and its stair therefore ran the kit's models in another compatibility mode than every sign-off bench. The runner now writes no start-up file, refuses a folder that holds one, and refuses to run under signoff when SPICE_USERINIT_DIR is not set. The model bench at tt, vref 0.9 V, on the extracted core then gave an offset_error_mv of 0.25 mV, as before the change (`signoff sim signoff/skiaz.toml model --corner tt --at vref=0.9 -j 2`); the other corners were not rerun.

## Shorts closing before the reference switch is boosted

At ss_cold on the extracted core az1 closed 1.1 ns after `ref`, while the reference switch's boost command came 1.0 ns after `ref`, so fs was still 270 mV from the pin after a 1.4 V level (vref 0.9 V). a1s closed 158 mV from its stored value, y1s - y1r was 440 mV, and the charge shared through the short read as 288 % of ringing. The clock generator now closes az1 from a replica of the switch's late, boot and bootb gates with their loads, plus a delay. The first delay (0.70 ns at ff_hot, 1.86 ns at ss_cold from the command) still left a1s 42 mV out at ss_cold, vref 0.9 V, because the extracted switch's bottom plate takes about 1.5 ns to follow the pin through the plate gate, so the gate is fully boosted only then. The delay is now 0.95 ns at ff_hot and 3.1 ns at ss_cold (clkgen block bench, schematic), and the closing distances at ss_cold are at most 0.8 mV (a1) and 6.8 mV (a2) (`signoff sim signoff/skiaz.toml fast --corner ss_cold`, extracted core).

## Settle window ending on the gate's own lift

In low power at ff, 85 °C, 1.62 V on the extracted core, vref 0.45 V, a split stage 2 window read 0.98. The last point of the window had az2 lifted by 7.97 mV through its driver's input edge, just inside the 0.5 % band, and y2r moved 1.1 mV at that point, so the window's end value sat on the edge. The band is now 0.2 % of vdd, the window ends one point earlier and the same record reads 0.18.

## Via pads on a 0.42 um two-layer switch channel

The switch channel was first packed with its m3 and m2 tracks 0.42 um apart and via pads turned on their side (0.32 um wide, 0.26 um tall), and Magic found 128 m1 spacing errors: a stub ran 0.31 um from another net's wider pad, and stub ends stood 0.03 um past the pads. The pads are upright again, the m2 pads are narrowed to 0.26 um, and an nfet stub's net that lies within 0.4 um of a pfet stub's now sits at least two tracks below it. A window of 0.47 um made that order cyclic and left no track assignment.

## Channel moved down onto the boot capacitor

Lowering the switch channel to 0.5 um above the boot capacitors' bottom plates failed capm.11 and capm.2b (m3 within 1.34 um of a MIM capacitor and 1.2 um of its bottom plate) and gained only 0.2 fF on each in switch. The first track keeps 1.6 um above the capacitors, now measured from the capacitors themselves rather than from the tallest device of the row.

## Port label on an m2 track

With ref and refb labelled where their tracks start, the track assignment put both nets on m2 tracks, and the m3 labels made two floating m3 pads: LVS found each port without its 14 gates, and DRC found m3 spacing and area errors. A port on an m2 track is now labelled on m2.

## Offset at ff_hot after the shorter switch channel

The shorter switch channel lowered the offset at ss_cold from 5.31 to 3.99 mV on the extracted core but raised it at ff_hot from 2.16 to 3.17 mV, over the 3 mV limit, and at tt from 1.19 to 1.60 mV. The cause is not found. The change also made in's coupling unequal between the plates (0.96 fF into fs, 0.58 fF into fr), which is the first thing to check. It is not fixed.

## Output of stage 2 balanced between its short and its inverter

The loop-step bench in fast mode read 8.14 to 8.17 % at ss_cold on the extracted core, from stage 2's common-mode step, while the loop-gain bench gave that loop 99 degrees of margin (`signoff sim signoff/skiaz.toml loopstep_fast --corner ss_cold --at vref=0.3,0.9,1.4`). With the 20/0.15 µm short, gm·R of stage 2 was close to 1 there, so the short's push on y2 and the inverter's pull nearly cancelled in the slow part of the answer, x1 was only the push during the kick, and the slow remainder from stage 1's recovery through Cc2 carried y2s past its end value. The schematic read 0 because its multi-finger devices differ slightly from the extracted fingers (among other things, a corner threshold shift scaled by their total width, 2 mV off the fingers' at ss_cold), which tips that balance. Stage 2's short is now 30/0.15 µm with 15/0.15 µm of dummies, and copies of the extracted core with that change read 0 in both loop-step benches at tt, ss_cold and ff_hot (Ringing of the auto-zero loops). The layout draws those fingers since c3a6459, and loopstep_fast on that extracted core reads 0 at tt, ss_cold and ff_hot for every threshold.

## Far plates unequally coupled to in through the Cc1 buses

On the extracted core at 4f701c1 the in phase coupled 0.96 fF into fs and 0.58 fF into fr, against 0.1 fF allowed between the two plates (`make wiring` after `signoff run signoff/core.toml --only drc,lvs,pex`). The switch row is drawn as a mirror image apart from the port stubs at its ends and the via stacks of a few joined stubs, and neither mirrored via stacks nor a shorter in track at the port end changed the figures in trials. The cause was above the row: Cc1's bottom plates reach the channel through one m3 bus per half over the vdd rail, and the signal half's bus ran on the lower level and over a longer span than the reference half's, within the 8 µm side halo of the kit's extraction. With the levels swapped in a trial the figures swapped too. Each bus now runs on the lower level over its own half and on the upper level over the other, the two crossing on m4 at the centre line, and the same run gives 0.77 and 0.78 fF (c3a6459).

## Low-power setup at ss_cold longer than the late-step row allows

The late_step_lowpower row gives a 5 mV level 20 ns before the edge after a full-range level. On the extracted core at ss_cold it makes 2 wrong decisions at every vref, and it still did after the shorts were made to close at least 10 ns after `ref` in low power. The low-power setup sweep found the cause: at ss_cold a 5 mV level that follows a full-range level on the other side of vref must arrive 40 to 45 ns before the rising edge at the clock source, since one slice of each stage must bring its output back from the rail (with all four slices on, as a diagnostic on the schematic, the same bench was right at 20 ns). It is not fixed. The row stays pending, and the datasheet gives the low-power setup time per corner.

## Two-layer switch channel withdrawn

The two-layer switch channel (m3 and m2 tracks 0.42 um apart) lowered each in switch's inner wiring from 67.9 to 58.5 fF and the offset at ss_cold from 5.31 to 3.99 mV, but raised it at ff_hot from 2.16 to 3.17 mV, and the model bench found the transistors' offset without mismatch at ss_cold, vref 1.4 V, moved from -0.375 to -1.125 mV, 1.25 mV from the model against its 0.5 mV row. The same layout script with the channel on one layer gave -0.375 mV again (`signoff sim signoff/skiaz.toml model --corner ss_cold --at vref=1.4`, extracted core, on copies of the tree with each version of layout/core.py), so the channel is back on one layer. With stage 2's six-finger shorts the transistors read -0.875 mV there, which the model follows now that it takes each half's own steps.
