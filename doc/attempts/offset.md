# Residual offset at ss_cold on the extracted core (offset)

The row takes |mean| + 3 sigma of the offset stair's transition over 30 mismatch samples in fast mode at vref 0.9 V and allows 3 mV. With the core drawn and extracted it read 1.70 mV at tt, 5.79 mV at ss_cold and 3.07 mV at ff_hot, against 1.21, 1.79 and 2.37 mV on the schematic. Every run below is `signoff sim signoff/skiaz.toml offset` on the extracted core in a copy of the tree, with signoff's own samples and seed.

## Attempt 1: a quiet bias node for the current limits

The shorts' gates kicked the limits' bias vb through the wiring beside it (doc/failures.md). With vb moved to a quiet track, four times the bias current and more decoupling, the figure is 1.19 mV at tt and 2.21 mV at ff_hot, both met, and 5.34 mV at ss_cold (sigma 1.63 mV, samples from -3.1 to 2.9 mV).

## Attempt 2: a latch input pair of four times the area

The StrongARM latch compares y2s with y2r directly, so its own offset reaches the input divided only by the chain gain at the strobe. Its lvt input pair went from 8/0.25 to 16/0.5 um at the same W/L. The ss_cold figure is 5.48 mV, and sample by sample the offsets moved by 0.25 to 0.5 mV at most, so the latch is not the source.

## Attempt 3: a stronger cross load

The cross inverter went from 0.7 to 0.85 of the self-shorted one, which raises each stage's differential gain by about 17 % (stage-pair estimate from the schematic's dm_gain and cm_gain). The pair's differential conductance stayed positive in all 30 draws at ss_cold in both modes (stage_mismatch, least ratio 0.67), but the offset figure is 5.64 mV, so the chain's gain is not what sets it either. The change was not kept.

## Attempt 4: a shorter switch channel

The switch row's channel now runs on m3 and m2 tracks in turn, 0.42 um apart, so the pfet row sits 4.2 um closer to the nfet row, and ref and refb are labelled where their tracks start. The in switch's inner nodes carry 58.5 fF of wiring instead of 67.9 fF, against a budget of 30 fF, and the stage nodes are unchanged (the wiring figures in the README's Layout section).

`signoff sim signoff/skiaz.toml offset --corner ss_cold` on the extracted core reads 5.31 mV with the layout of 59c3467 (mean 0.47 mV, sigma 1.61 mV) and 3.99 mV with that of 2ef2374 (mean -0.90 mV, sigma 1.03 mV, samples from -2.875 to 0.875 mV). Both runs use the same decks, seed and samples, with only the extracted core changed. The same change makes the other corners worse: `signoff sim signoff/skiaz.toml offset --corner tt,ff_hot` with the layout of 2ef2374 reads 1.60 mV at tt (mean 0.15 mV, sigma 0.48 mV) and 3.17 mV at ff_hot (mean 0.53 mV, sigma 0.88 mV), against 1.19 mV at tt in the sign-off run at 9d8a233 and 2.16 mV at ff_hot with the layout of 59c3467 in a rerun of the same command there, so the row is now missed at ff_hot as well. The cause at ff_hot has not been looked for; the one coupling that the change made unequal between the halves is in's, 0.96 fF into fs against 0.58 fF into fr. With the new layout, `signoff sim signoff/skiaz.toml fast --corner ss_cold --at vref=0.3,0.9,1.4` still decides every pair at each threshold, with delay_ns from 1.42 to 1.53 ns, at least 40.9 mV between y2s and y2r at the strobe, and settle_ratio from 0.89 to 0.95 as before. Magic numbers the devices in another order once the layout changes, so a sample's draw lands on other devices and samples of the same number are not comparable between the two layouts.

The two-layer channel was later withdrawn. At ss_cold, vref 1.4 V, it moved the transistors' offset without mismatch from -0.375 to -1.125 mV (model bench, extracted core), which breaks the model's agreement row, and it made ff_hot miss. The channel is on one layer of m3 again, so the row's figures are those of the one-layer layout.

## The in switch's opening sequence

Two samples of opposite sign from each of those runs were rerun by hand from copies of their run folders, with SPICE_USERINIT_DIR set to the configuration's spice folder. Unmodified copies reproduced signoff's figures (-3.125 and 2.625 mV for samples 1 and 4 at 59c3467, -2.375 and 0.875 mV for samples 1 and 8 at 2ef2374), and the probed copies, which only save more nodes, gave the same. Each figure below is the mean over the 36 cycles after the lead-in, taken at the moment `in` falls through vdd/2.

| Layout, sample (offset) | track falls | lclk rises | trackb rises | bootb rises | gate under fs + 0.35 V | plate under 0.1 V | latch outputs split |
|---|---|---|---|---|---|---|---|
| 59c3467, 1 (-3.125 mV) | 0.285 | 0.323 | 0.500 | 0.502 | 0.589 | 0.640 | 0.876 |
| 59c3467, 4 (2.625 mV) | 0.237 | 0.294 | 0.495 | 0.536 | 0.639 | 0.685 | 0.839 |
| 2ef2374, 1 (-2.375 mV) | 0.228 | 0.308 | 0.413 | 0.439 | 0.522 | 0.572 | 0.862 |
| 2ef2374, 8 (0.875 mV) | 0.267 | 0.298 | 0.386 | 0.533 | 0.620 | 0.668 | 0.886 |
| schematic, 1 (0.875 mV) | 0.074 | 0.284 | | 0.160 | 0.196 | 0.205 | 0.753 |

Times are in ns after `in` falls. The schematic row is sample 1 of `signoff sim signoff/skiaz.toml offset --corner ss_cold --schematic --samples 2`, rerun the same way (0.875 mV, reproduced). On the schematic the main gate is down 0.09 ns before lclk rises, and on the extracted core the boost logic's wiring delays it by 0.3 to 0.45 ns, past the strobe. The boost itself, the main gate over fs 0.3 ns before `in` falls, is 1.30 V on the schematic, 0.97 to 0.99 V at 59c3467 and 1.02 to 1.03 V at 2ef2374, so the extracted gate still lacks 21 % of the schematic's boost against the 10 % allowed. The differential error on the far plates, fs - fr - (inp - vref), at the same points:

| Layout, sample | 0.3 ns before | lclk rises | bootb rises | gate falls | plate reset | latch outputs split |
|---|---|---|---|---|---|---|
| 59c3467, 1 | -0.17 | -0.31 | -0.54 | -0.00 | -0.21 | -0.02 |
| 59c3467, 4 | -0.18 | -0.75 | 0.07 | 0.23 | 0.25 | 0.53 |
| 2ef2374, 1 | -0.50 | -2.00 | -2.08 | -2.60 | -2.48 | -2.15 |
| 2ef2374, 8 | -0.61 | -1.58 | -0.62 | 0.91 | -0.44 | -2.57 |

The errors are in mV. The latch is strobed 0.29 to 0.32 ns after `in` falls, before the tracking pfet, the boost logic and the main switch have opened, and the main gate falls and the plate is reset 0.2 to 0.4 ns later, inside the 0.55 to 0.59 ns the latch takes to split its outputs. No step leaves a differential error that follows the sample's offset. At the strobe and when the outputs split, the error of the two samples of one layout differs by 0.55 mV at most, against 5.75 and 3.25 mV between their offsets. In between, during the main gate's fall at 2ef2374, it differs by 3.5 mV, but in the opposite sense to the offsets, and it has gone again when the outputs split. What the steps do move is the common mode of both plates. With the layout of 59c3467 it rises by 9.3 to 9.7 mV before the strobe and peaks at 12 mV while the latch regenerates. With that of 2ef2374 it rises by 3.4 mV before the strobe, and the main gates' fall then pulls both plates down to about -18 mV by 1 ns after `in` falls. The random part of the offset is therefore most likely formed after the strobe, while the latch regenerates on plates that the switch's last steps are still moving together, through the two halves' mismatch, and not by charge that one step leaves on the plates. The main gate should be down and the plate reset before lclk rises, with a margin that holds with the extracted loads, so the boost logic needs far less wiring, or the strobe should follow the main gate's fall rather than `in`.

## Self-timed closing of the shorts

With the shorts closing from the clock generator's replica of the reference switch's boost command, every short closes within 7 mV of its stored point at ss_cold, against up to 173 mV before. On the layout of 59c3467 the ss_cold figure stays 5.31 mV (sigma 1.66 mV, `signoff sim signoff/skiaz.toml offset --corner ss_cold` on the extracted core at commit 05589c0), so the memory of the previous level was not what spread the offset.

## A strobe after the in switch's gate

A trial clock generator delayed lclk until a replica of the in switch's opening (its boot, bootb and cascoded gate pull-down with their loads) had fallen, so that the latch would strobe on plates that no switch moves any more. In the clock generator's block bench at ss_cold lclk then rose 1.08 ns after clk instead of 0.52 ns, and with the whole chain's 1.5 ns from clk to out at that corner the delay row's 2 ns would be missed, so the trial was not kept and no offset run was made with it. The main gate can fall before the strobe only if the boost logic's own wiring shrinks, which the next layout must do.

## What the runs show

On the schematic of the same design the ss_cold figure is 1.71 mV (sigma 0.54 mV, `signoff sim ... offset --corner ss_cold --schematic`), so the extracted core triples the spread. Copies of one extracted ss_cold run without mismatch, with a 50 mV source in series with the gates of one group of the signal half's devices, moved the transition by 2.75 mV for stage 1's main nfets, -3.75 mV for its main pfets, 4.0 mV for stage 2's main nfets and -0.75 mV for its pfets, 1.25 to 1.5 mV for stage 1's loads and short, and under 1 mV for the input and reference switches; auto-zero should remove all of these. With 10 mV sources and a 40 ns period stage 1's share went to zero and stage 2's halved, so the stored trip points are not complete within the 50 MS/s phases at ss_cold. A 1 nF capacitor from vb to vdd changed none of these figures, and neither did holding the equalizers open.

Saving both halves' nodes in the run with stage 2's nfets shifted shows where the shift goes. Stage 2 stores its own trip point on a2 in auto-zero, so y2s - y2r leaves auto-zero at about -33 mV instead of 0, and the latch compares y2s with y2r directly. The last stage's trip mismatch therefore reaches the input divided only by the chain's gain at the strobe, which the 50 MS/s phase leaves at about 8 at ss_cold on the extracted core (33 mV of y2 difference against the 4.0 mV shift). The extraction puts 90 to 114 fF of wiring on each stage output (11.6 fF of it between y1s and y1r and 9.6 fF from y1s back to a1s), against the outputs' device capacitance, and this slows the stages. Removing the six capacitors between each stage output and its input or its twin from a copy of the netlist brought the 4.0 mV shift down to 3.25 mV, removing all wiring capacitance on the stage outputs to 2.0 mV, and on the outputs and inputs to 1.75 mV. Narrowing the band's m3 tracks from 0.4 to 0.3 um took only 2 fF off y1s and failed DRC, so most of the load is in the slices' own drain and gate wiring. Closing the row needs either stage outputs with far less wiring or a latch input that is auto-zeroed as well, which changes the plan; neither is built, and the row stays in signoff/pending.
