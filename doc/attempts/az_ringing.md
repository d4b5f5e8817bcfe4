# Ringing of the auto-zero loops (az_ringing_fast, az_ringing_lowpower)

Both rows are judged on the loop-step benches, which hold the whole comparator in auto-zero on the extracted core and kick each stage input with 0.5 fC through 2 fF (skiaz architecture, "Benches and rows"). The figure is the largest swing of the stage output past its end value, after its largest excursion x1, as a share of x1. The bench and its step size are described in Stage pair, "Loop steps in the whole circuit".

## Result

The auto-zero short of every stage is now a 30/0.15 µm nfet_01v8 (six 5 µm fingers) with 15/0.15 µm of dummies, in place of 20/0.15 µm with 10/0.15 µm. With that change in copies of the extracted core, both rows read 0 at tt, ss_cold and ff_hot for vref 0.3, 0.9 and 1.4 V, and the fast bench at ss_cold decides every pair right. The drawn core still has the 20 µm shorts, so sign-off figures stay at 8.14 to 8.17 % until the layout is redrawn.

| Device, each of the four stages (stage 1 and 2, both halves) | Drawn | Needed |
|---|---|---|
| auto-zero short nfet (gate az1 or az2), fingers of 5/0.15 µm | 4 | 6 |
| short's nfet dummy on the stage input (gate az1b or az2b), fingers of 5/0.15 µm | 2 | 3 |

The pfet of the short and its dummy are unchanged.

## Cause

The figure was 8.14 to 8.17 % at ss_cold in fast mode, from stage 2's common-mode step (step 4), and 0 at tt and ff_hot. It is not a complex pole pair. The loop-gain bench gives stage 2's common-mode loop 99 degrees at ss_cold.

In the slow part of the loop's answer the short carries the inverter's current, so the output sits at about (1 − gm·R)·a2 (R of the short, gm of the stage's inverters). At ss_cold in fast mode gm·R of stage 2 was close to 1 in common mode. After the kick y2s/a2s ran from −0.05 at 0.45 ns to +0.05 at 2 ns, so the loop's own answer at y2 nearly vanished. What remained was the short's push on y2 during the kick (x1 = 0.24 mV, 19 % of a2s's 1.27 mV), then a small slow part of the other sign. That slow part comes mainly from stage 1's common-mode recovery through Cc2 (y1s is lifted 0.62 mV with a2s and then falls 0.11 mV below its end value) and from the slices' header nodes vp. A small swing past the end value divided by a small x1 gives a large figure. In the differential step the same balance gave 0.73 to 0.96 %.

With the 30 µm short gm·R falls by a third, so y2 follows a2 with one sign. y2s/a2s stays between 0.36 and 0.39 over the whole decay, and y2s never crosses its end value. Below 20 µm the balance tips the other way: at 10 µm y2s answers with a single dip (x1 = −0.45 mV), but stage 1's common-mode step then reads 2.03 %.

Waveforms of step 4 at ss_cold, vref 0.9 V, in µV from the value at the end of the step. The extracted core is a copy of the sign-off run folder with a2s, y1s and a slice's vp also saved.

| Time after the kick (ns) | 0.1 | 0.2 | 0.37 | 0.55 | 1.0 | 2.0 |
|---|---|---|---|---|---|---|
| a2s, 20 µm | 1271 | 790 | 373 | 208 | 77.2 | 11.6 |
| y2s, 20 µm | 239.5 | 41.9 | −19.1 | −7.8 | 2.1 | 0.6 |
| y1s, 20 µm | 624 | 217 | −64.5 | −107 | −55.8 | −7.8 |
| a2s, 30 µm | 1123 | 681 | 359 | 220 | 80.6 | 12.3 |
| y2s, 30 µm | 316.7 | 214.4 | 129.7 | 82.5 | 30.5 | 4.8 |
| y1s, 30 µm | 517 | 150 | −41.9 | −68.0 | −44.3 | −9.2 |

The figure at 20 µm sits on the edge of that balance, so it moves with anything that moves gm·R. With every 5 µm finger of stage 2's short narrowed to 4.999 µm it read 6.27 %, and with every finger widened to 5.001 µm 7.47 %, against 8.14 %. Part of that spread is the solver's, which leaves up to 2.7 % of x1 inside the first 0.5 ns (Stage pair, "Solver check"). The schematic's multi-finger devices are such a change. SKY130's corner shift of the threshold is scaled by a width term that reads the instance's W, which under nf is the total width, so at ss_cold a 20/0.15 µm nfet with nf = 4 has a threshold 2.0 mV lower than each of its 5 µm fingers as extracted (781.1 against 783.1 mV at Vgs 1.62 V, Vds 50 mV, one-device deck under the sign-off start-up file). At tt the two are identical. The model bin is chosen by W/nf in both. That difference, with the schematic's junction areas, is enough to take the schematic's 0 to 9.7 % when its devices are split into single fingers.

## Runs

Every extracted-core figure below comes from a copy of a sign-off run folder of `signoff sim signoff/skiaz.toml loopstep_fast loopstep_lowpower --corner tt,ss_cold,ff_hot --at vref=0.3,0.9,1.4 -j 2` or `signoff sim signoff/skiaz.toml fast --corner ss_cold --at vref=0.3,0.9,1.4 -j 2` at commit d89e139, with the extracted skiaz_core subcircuit in its cells.spice edited. The copy was rerun by hand under the configuration's own start-up file and read by the project's measurement code. Unmodified copies reproduced 8.1449 % and the fast bench's figures exactly. Fingers were added as copies of the extracted finger lines, so each new finger has the drawn finger's junction areas and no wiring of its own. Schematic figures come from `signoff sim` with `--schematic`.

### Attempt 1: holding nodes, diagnostic

loopstep_fast, ss_cold, vref 0.9 V, extracted copy, 100 pF added on one group of nodes.

| Node held | overshoot_pct |
|---|---|
| none | 8.14 |
| vb, to vdd | 6.96 |
| y1s and y1r, to vss | 0.71 |
| vp of the eight stage 2 slices, to vdd | 0.46 |

Holding vp moved the bias so far that y2s drifted 2.6 mV over the 20 ns, so that figure does not count. Holding y1 also changes stage 2's loop, since Cc2 then goes to ground, so these runs point at stage 1 and the header nodes and do not give a fix.

### Attempt 2: capacitance on the header nodes

200 fF and then 1 pF from each stage 2 slice's vp to vdd, in the same copy. The figure rose to 29.0 % and 50.2 %, and step 2 to 22.6 % and 48.6 %. A slower vp pole lies closer to the loop's own poles, so this direction makes the ringing worse.

### Attempt 3: width of stage 2's short

Stage 2's short in both halves only, same copy. Fingers were added or removed whole, or every finger was scaled, with the nfet dummies scaled with the short unless noted.

| Stage 2 short | Dummies | Step 4 | overshoot_pct (worst step) |
|---|---|---|---|
| 10 µm (2 fingers) | 10 µm | 0 (single dip, x1 −0.45 mV) | 2.03 (step 3) |
| 20 µm, fingers of 4.999 µm | 10 µm | 6.27 | 6.27 |
| 20 µm | 10 µm | 8.14 | 8.14 |
| 20 µm, fingers of 5.001 µm | 10 µm | 7.47 | 7.47 |
| 21 µm, fingers of 5.25 µm | 10.5 µm | 0 | 0.51 (step 3) |
| 22 to 24 µm, wider fingers | scaled | 0 | 0.26 to 0.35 (step 3) |
| 25 µm (5 fingers) | 10 µm | 0 | 0.31 (step 3) |
| 30 µm (6 fingers) | 15 µm | 0 | 0 |
| 40 µm (8 fingers) | 20 µm | 0 | 0 |

Fingers wider than 5 µm fall in another model bin, so those rows are only a guide to the trend.

### Attempt 4: 30 µm short in every stage

skiaz_stage is shared by both stages, so the change was tried in all four shorts: six 5 µm fingers and three dummy fingers in each, in copies of every run folder.

| Bench | Corner | vref 0.3, 0.9, 1.4 V | x1 of the worst (mV) |
|---|---|---|---|
| loopstep_fast | ss_cold | 0, 0, 0 (8.17, 8.14, 8.15 before) | 0.316 to 0.317 |
| loopstep_fast | tt | 0, 0, 0 | 0.416 to 0.418 |
| loopstep_fast | ff_hot | 0, 0, 0 | 0.381 |
| loopstep_lowpower | ss_cold | 0, 0, 0 | 0.683 to 0.690 |
| loopstep_lowpower | tt | 0, 0, 0 | 0.770 to 0.773 |
| loopstep_lowpower | ff_hot | 0, 0, 0 | 0.760 to 0.762 |

Every step of every run reads 0. The fast bench at ss_cold, in copies with the same change:

| vref (V) | errors | delay_ns | strobe_diff_min_mv | a2_close_mv | overshoot_pct, unjudged |
|---|---|---|---|---|---|
| 0.3 | 0 (0 before) | 1.425 (1.381) | 62.3 (68.7) | 3.02 (3.36) | 200.7 (0) |
| 0.9 | 0 (0) | 1.571 (1.516) | 37.1 (42.4) | 5.19 (5.25) | 0 (5.74) |
| 1.4 | 0 (0) | 1.473 (1.419) | 51.6 (57.9) | 7.08 (6.84) | 0 (0) |

The wider shorts cost 9 to 13 % of the differential signal at the strobe and up to 0.06 ns of delay at ss_cold. The unjudged whole-circuit figure reads the charge sharing of a closing short, as noted in the architecture.

Two crossings at ss, −40 °C, with the run's header edited: at 1.62 V with low resistors and capacitors loopstep_fast (vref 0.9 V) read 8.42 % before and 0 after, and at 1.98 V it read 0 before and after.

The loop-gain bench, rerun by hand on copies of its ss_cold run folder (fast mode), gives least margins of 84.9 degrees before and 88.1 after (stage 1 differential). Stage 2's loops have 89.8 degrees differential and 99.9 degrees common mode.

On the schematic with the new cell (`--schematic`, ss_cold and tt, vref 0.9 V) loopstep_fast reads 0, and 0 again with every device of nf above 1 split into single fingers at ss_cold (9.72 % before the change).

### Attempt 5: stage 2 only

Stage 2's two shorts at 30 µm with 15 µm dummies and stage 1 left at 20 µm. loopstep_fast reads 0 at ss_cold, vref 0.9 V. The fast bench at ss_cold decides every pair right, with strobe_diff_min_mv of 65.2, 39.4 and 54.6 and delay_ns of 1.387, 1.525 and 1.430 at vref 0.3, 0.9 and 1.4 V. That is a loss of 5 to 7 % in the strobe signal, about half that of attempt 4. It needs a stage 2 short of its own size in the schematic, and the loop-gain bench's short check, which takes one size from skiaz_stage for every loop, would have to learn two sizes. It is not adopted in this change.

## Not run

- The offset bench with the wider shorts. Stage 1's short carries 1.5 times the channel charge, and its share of the offset budget depends on the az1 to az2 gap and the dummies.
- The loop-step, fast, low-power, late-step and offset benches on a redrawn layout. Sign-off runs use the drawn core, which still has 20 µm shorts, and the loop-gain bench refuses that core, since its shorts no longer match the cell.
- The low-power, late-step and ripple benches with the change, and the other corners of the fast bench.
- The loop-step benches at the other crossings of the supply and temperature ranges.

## Earlier attempts on the whole-circuit figure

Before the loop-step bench existed, the row was read from the fast bench, as the swing back past the end value in any window whose excursion passed 50 mV. Three schematic attempts were made on it (an lvt short, equalizers and az2 moved so that no edge fell inside a window, and stronger common-mode loads). None met the row, and the lvt short was later removed for its leak below ground. On the extracted core the figure read 334 % at tt in low power from the charge that a closing short shares, with no oscillation behind it. That reading led to the loop-step bench (design review EC3).
