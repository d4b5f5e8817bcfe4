# Residual offset at ss_cold on the extracted core (offset)

The row takes |mean| + 3 sigma of the offset stair's transition over 30 mismatch samples in fast mode at vref 0.9 V and allows 3 mV. With the core drawn and extracted it read 1.70 mV at tt, 5.79 mV at ss_cold and 3.07 mV at ff_hot, against 1.21, 1.79 and 2.37 mV on the schematic. Every run below is `signoff sim signoff/skiaz.toml offset` on the extracted core in a copy of the tree, with signoff's own samples and seed.

## Attempt 1: a quiet bias node for the current limits

The shorts' gates kicked the limits' bias vb through the wiring beside it (doc/failures.md). With vb moved to a quiet track, four times the bias current and more decoupling, the figure is 1.19 mV at tt and 2.21 mV at ff_hot, both met, and 5.34 mV at ss_cold (sigma 1.63 mV, samples from -3.1 to 2.9 mV).

## Attempt 2: a latch input pair of four times the area

The StrongARM latch compares y2s with y2r directly, so its own offset reaches the input divided only by the chain gain at the strobe. Its lvt input pair went from 8/0.25 to 16/0.5 um at the same W/L. The ss_cold figure is 5.48 mV, and sample by sample the offsets moved by 0.25 to 0.5 mV at most, so the latch is not the source.

## Attempt 3: a stronger cross load

The cross inverter went from 0.7 to 0.85 of the self-shorted one, which raises each stage's differential gain by about 17 % (stage-pair estimate from the schematic's dm_gain and cm_gain). The pair's differential conductance stayed positive in all 30 draws at ss_cold in both modes (stage_mismatch, least ratio 0.67), but the offset figure is 5.64 mV, so the chain's gain is not what sets it either. The change was not kept.

## What the runs show

On the schematic of the same design the ss_cold figure is 1.71 mV (sigma 0.54 mV, `signoff sim ... offset --corner ss_cold --schematic`), so the extracted core triples the spread. Copies of one extracted ss_cold run without mismatch, with a 50 mV source in series with the gates of one group of the signal half's devices, moved the transition by 2.75 mV for stage 1's main nfets, -3.75 mV for its main pfets, 4.0 mV for stage 2's main nfets and -0.75 mV for its pfets, 1.25 to 1.5 mV for stage 1's loads and short, and under 1 mV for the input and reference switches; auto-zero should remove all of these. With 10 mV sources and a 40 ns period stage 1's share went to zero and stage 2's halved, so the stored trip points are not complete within the 50 MS/s phases at ss_cold. A 1 nF capacitor from vb to vdd changed none of these figures, and neither did holding the equalizers open.

Saving both halves' nodes in the run with stage 2's nfets shifted shows where the shift goes. Stage 2 stores its own trip point on a2 in auto-zero, so y2s - y2r leaves auto-zero at about -33 mV instead of 0, and the latch compares y2s with y2r directly. The last stage's trip mismatch therefore reaches the input divided only by the chain's gain at the strobe, which the 50 MS/s phase leaves at about 8 at ss_cold on the extracted core (33 mV of y2 difference against the 4.0 mV shift). The extraction puts 90 to 114 fF of wiring on each stage output (11.6 fF of it between y1s and y1r and 9.6 fF from y1s back to a1s), against the outputs' device capacitance, and this slows the stages. Removing the six capacitors between each stage output and its input or its twin from a copy of the netlist brought the 4.0 mV shift down to 3.25 mV, removing all wiring capacitance on the stage outputs to 2.0 mV, and on the outputs and inputs to 1.75 mV. Narrowing the band's m3 tracks from 0.4 to 0.3 um took only 2 fF off y1s and failed DRC, so most of the load is in the slices' own drain and gate wiring. Closing the row needs either stage outputs with far less wiring or a latch input that is auto-zeroed as well, which changes the plan; neither is built, and the row stays in signoff/pending with 5.34 mV at ss_cold.
