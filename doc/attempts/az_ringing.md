# Ringing of the auto-zero loops (az_ringing_fast, az_ringing_lowpower)

Both rows are judged on the loop-step benches, which hold the whole comparator in auto-zero on the extracted core and kick each stage input with 0.5 fC through 2 fF (skiaz architecture, "Benches and rows"). The figure is the largest swing of the stage output past its end value, after its largest excursion x1, as a share of x1. The bench and its step size are described in Stage pair, "Loop steps in the whole circuit".

## Result

Stage 2's auto-zero short is now a 30/0.15 µm nfet_01v8 (six 5 µm fingers) with 15/0.15 µm of nfet dummies, in place of 20/0.15 µm with 10/0.15 µm. skiaz_stage keeps the 20 µm short, which stage 1 uses, and skiaz_half adds the other two fingers and one dummy finger beside stage 2. With that change in copies of the extracted core, both rows read 0 at tt, ss_cold and ff_hot for vref 0.3, 0.9 and 1.4 V, the fast bench at ss_cold decides every pair right, and twelve offset samples at ss_cold move by at most 0.5 mV (two stair steps), with |mean| + 3σ of 4.11 mV against 4.17 mV before. The drawn core still has the 20 µm shorts, so sign-off figures stay at 8.14 to 8.17 % until the layout is redrawn.

| Device, stage 2, each half | Drawn | Needed |
|---|---|---|
| auto-zero short nfet (gate az2), fingers of 5/0.15 µm | 4 | 6 |
| short's nfet dummy on a2 (gate az2b), fingers of 5/0.15 µm | 2 | 3 |

The pfet of the short, its dummy and every device of stage 1 are unchanged.

## Cause

The figure was 8.14 to 8.17 % at ss_cold in fast mode, from stage 2's common-mode step (step 4), and 0 at tt and ff_hot. It is not a complex pole pair. The loop-gain bench gives stage 2's common-mode loop 99 degrees at ss_cold.

In the slow part of the loop's answer the short carries the inverter's current, so the output sits at about (1 − gm·R)·a2 (R of the short, gm of the stage's inverters). At ss_cold in fast mode gm·R of stage 2 was close to 1 in common mode. After the kick y2s/a2s ran from −0.05 at 0.45 ns to +0.05 at 2 ns, so the loop's own answer at y2 nearly vanished. What remained was the short's push on y2 during the kick (x1 = 0.24 mV, 19 % of a2s's 1.27 mV), then a small slow part of the other sign. That slow part comes mainly from stage 1's common-mode recovery through Cc2 (y1s is lifted 0.62 mV with a2s and then falls 0.11 mV below its end value) and from the slices' header nodes vp. A small swing past the end value divided by a small x1 gives a large figure. In the differential step the same balance gave 0.73 to 0.96 %.

With the 30 µm short gm·R falls by a third, so y2 follows a2 with one sign. y2s/a2s stays between 0.37 and 0.39 from 0.37 to 2 ns, and y2s never crosses its end value. Below 20 µm the balance tips the other way. At 10 µm y2s answers with a single dip (x1 = −0.45 mV), but stage 1's common-mode step then reads 2.03 %.

Waveforms of step 4 at ss_cold, vref 0.9 V, in µV from the value at the end of the step. The extracted core is a copy of the sign-off run folder with a2s, y1s and a slice's vp also saved.

| Time after the kick (ns) | 0.1 | 0.2 | 0.37 | 0.55 | 1.0 | 2.0 |
|---|---|---|---|---|---|---|
| a2s, 20 µm | 1271 | 790 | 373 | 208 | 77.2 | 11.6 |
| y2s, 20 µm | 239.5 | 41.9 | −19.1 | −7.8 | 2.1 | 0.6 |
| y1s, 20 µm | 624 | 217 | −64.5 | −107 | −55.8 | −7.8 |
| a2s, 30 µm | 1143 | 696 | 346 | 208 | 81.3 | 13.0 |
| y2s, 30 µm | 322.1 | 218.6 | 126.6 | 78.8 | 30.6 | 5.1 |
| y1s, 30 µm | 560 | 189 | −50.5 | −88.3 | −51.6 | −8.0 |

The figure at 20 µm sits on the edge of that balance, so it moves with anything that moves gm·R. With every 5 µm finger of stage 2's short narrowed to 4.999 µm it read 6.27 %, and with every finger widened to 5.001 µm 7.47 %, against 8.14 %. Part of that spread is the solver's, which leaves up to 2.7 % of x1 inside the first 0.5 ns (Stage pair, "Solver check"). The schematic's multi-finger devices are such a change. SKY130's corner shift of the threshold is scaled by a width term that reads the instance's W, which under nf is the total width, so at ss_cold a 20/0.15 µm nfet with nf = 4 has a threshold 2.0 mV lower than each of its 5 µm fingers as extracted (781.1 against 783.1 mV at Vgs 1.62 V, Vds 50 mV, one-device deck under the sign-off start-up file). At tt the two are identical. The model bin is chosen by W/nf in both. Splitting the schematic's devices into single fingers changes that threshold term and the junction perimeters, and takes its figure from 0 to 9.7 %. Which of the two matters more was not separated.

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

200 fF and then 1 pF from each stage 2 slice's vp to vdd, in the same copy. The figure rose to 29.0 % and 50.2 %, and step 2 to 22.6 % and 48.6 %. The header nodes take part in the slow remainder, but slowing them makes it larger.

### Attempt 3: width of stage 2's short

Stage 2's short in both halves only, same copy. Fingers were added or removed whole, or every finger was scaled. The dummies column gives the nfet dummies of each half.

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

skiaz_stage is shared by both stages, so the change was first tried in all four shorts, with six 5 µm fingers and three dummy fingers in each, in copies of every run folder. loopstep_fast and loopstep_lowpower read 0 at every step, corner and threshold, and the fast bench at ss_cold decided every pair right. The wider stage 1 short costs the strobe signal and the offset, so it was not kept. At vref 0.3, 0.9 and 1.4 V strobe_diff_min_mv fell from 68.7, 42.4 and 57.9 to 62.3, 37.1 and 51.6 (9 to 13 %), and delay_ns rose from 1.381, 1.516 and 1.419 to 1.425, 1.571 and 1.473. The offset samples below moved by up to 0.5 mV. Its loop-gain margins at ss_cold in fast mode were 88.1, 97.5, 89.8 and 99.9 degrees (stage 1 and 2, differential and common mode).

### Attempt 5: 30 µm short in stage 2

Stage 2's two shorts at 30 µm with 15 µm dummies, stage 1 left at 20 µm, in copies of every run folder.

| Bench | Corner | vref 0.3, 0.9, 1.4 V | x1 of the worst (mV) |
|---|---|---|---|
| loopstep_fast | ss_cold | 0, 0, 0 (8.17, 8.14, 8.15 before) | 0.322 |
| loopstep_fast | tt | 0, 0, 0 | 0.418 to 0.419 |
| loopstep_fast | ff_hot | 0, 0, 0 | 0.381 to 0.382 |
| loopstep_lowpower | ss_cold | 0, 0, 0 | 0.694 to 0.699 |
| loopstep_lowpower | tt | 0, 0, 0 | 0.777 to 0.780 |
| loopstep_lowpower | ff_hot | 0, 0, 0 | 0.764 to 0.765 |

Every step of every run reads 0. The fast bench at ss_cold, in copies with the same change:

| vref (V) | errors | delay_ns | strobe_diff_min_mv | a2_close_mv | overshoot_pct, unjudged |
|---|---|---|---|---|---|
| 0.3 | 0 (0 before) | 1.387 (1.381) | 65.2 (68.7) | 2.94 (3.36) | 201.9 (0) |
| 0.9 | 0 (0) | 1.525 (1.516) | 39.4 (42.4) | 4.82 (5.25) | 0 (5.74) |
| 1.4 | 0 (0) | 1.430 (1.419) | 54.6 (57.9) | 6.44 (6.84) | 0 (0) |

The wider short costs 5 to 7 % of the differential signal at the strobe. The unjudged whole-circuit figure reads the charge sharing of a closing short, as noted in the architecture.

At vref 0.9 V, from `signoff sim signoff/skiaz.toml fast --corner tt,ff_hot --at vref=0.9 -j 1` and `signoff sim signoff/skiaz.toml lowpower --corner ss_cold --at vref=0.9 -j 1` and copies of their run folders, every decision stays right:

| Bench, corner | errors | delay_ns | strobe_diff_min_mv | settle_ratio |
|---|---|---|---|---|
| fast, tt | 0 (0 before) | 0.832 (0.833) | 66.4 (70.5) | 0.347 (0.345) |
| fast, ff_hot | 0 (0) | 0.668 (0.673) | 34.5 (36.5) | 0.424 (0.543) |
| lowpower, ss_cold | 0 (0) | | 62.9 (65.0) | 0.258 (0.247) |

Offset, from `signoff sim signoff/skiaz.toml offset --corner ss_cold --samples 12 -j 2` (extracted core as drawn at d89e139, σ 1.24 mV as signoff printed it) and copies of its run folders. Fingers placed inside the core shift the mismatch draws of every device that follows them, the latch's among them: a control copy with the same added lines tied to vss moved one sample by 1.25 mV. The added fingers were therefore placed at the end of the deck, on the core's nets by their flattened names, so every drawn device keeps its own draw. That placement reproduced the loop-step figures of the copies above exactly. Offsets in mV:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | |mean| + 3σ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 20 µm | 0.375 | −0.875 | 1.125 | 2.375 | −0.125 | 0.625 | 1.375 | −0.625 | 0.625 | 1.875 | 0.625 | −2.125 | 4.17 |
| stage 2 at 30 µm | 0.375 | −0.875 | 1.125 | 1.875 | −0.125 | 1.125 | 1.625 | −0.625 | 0.625 | 1.875 | 0.625 | −2.125 | 4.11 |
| both stages at 30 µm | 0.625 | −1.375 | 0.875 | 2.875 | −0.625 | 0.625 | | | | | | | 4.87 (6 samples, 3.92 before) |

The stair's step is 0.25 mV. With stage 2 widened, three of twelve samples move by one or two steps, in both directions, and the spread is unchanged. With both stages widened five of six move.

Two crossings at ss, −40 °C, with the run's header edited (loopstep_fast, vref 0.9 V, the worst step over both halves):

| Crossing | 20 µm | stage 2 at 30 µm | both stages at 30 µm |
|---|---|---|---|
| 1.62 V, low resistors and capacitors | 8.42 (step 4), step 3 at 2.62 | 1.83 (step 3) | 0 |
| 1.98 V | 0 | 0 | 0 |

At the low-RC crossing stage 1's common-mode step already missed 2 % before the change, so stage 1 sits near the same balance there. Widening stage 2 moves it to 1.83 %, and only the wider stage 1 short clears it.

The loop-gain bench, rerun by hand on a copy of its ss_cold run folder in fast mode, gives 84.7, 94.7, 90.8 and 100.9 degrees (stage 1 and 2, differential and common mode), against 84.9, 94.9, 88.0 and 99.0 before. The bench now takes each stage's short from the schematics, stage 2's as skiaz_stage's plus skiaz_half's extra fingers, and it refuses the drawn core until stage 2's shorts are redrawn.

On the schematic with the new cells (`--schematic`, ss_cold and tt, vref 0.9 V) loopstep_fast reads 0. With every device of nf above 1 split into single fingers it reads 0 at ss_cold, against 9.72 % with the earlier cells.

## Not run

- The loop-step, fast, low-power, late-step and offset benches on a redrawn layout. Sign-off runs use the drawn core, which still has 20 µm shorts, and the loop-gain bench refuses that core.
- The offset row's 30 samples with the wider short (12 were run), and the offset at tt and ff_hot.
- The late-step, ripple, startup and noise benches with the change, the low-power bench at tt and ff_hot, and both decision benches at vref 0.3 and 1.4 V outside ss_cold.
- The loop-step benches at the other crossings of the supply and temperature ranges.

## Earlier attempts on the whole-circuit figure

Before the loop-step bench existed, the row was read from the fast bench, as the swing back past the end value in any window whose excursion passed 50 mV. Three schematic attempts were made on it (an lvt short, equalizers and az2 moved so that no edge fell inside a window, and stronger common-mode loads). None met the row, and the lvt short was later removed for its leak below ground. On the extracted core the figure read 334 % at tt in low power from the charge that a closing short shares, with no oscillation behind it. That reading led to the loop-step bench (design review EC3).
