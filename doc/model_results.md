# Model results

The model describes skiaz as two halves, each with its own measured injection steps. Its parameters come from block benches on the
extracted core at each corner (phase times, chain transient, small-signal and noise analysis, latch
stair), run by the model bench, and the transistor figure comes from the same bench's offset stair
on the whole circuit without mismatch. The figures below were made at fast mode, vref 0.9 V, by

    signoff sim signoff/skiaz.toml model --corner tt,ss_cold,ff_hot --at vref=0.9 -j 2; python3 -m model.report

at commit 85c1333, with the working tree as it stood then.

| Figure (from the model unless marked) | tt | ss_cold | ff_hot |
|---|---|---|---|
| residual offset without mismatch (mV) | 0.145 | 0.205 | 0.369 |
| the same read on the offset stair (mV) | 0.125 | 0.125 | 0.375 |
| offset stair, transistors with the extracted core (mV) | 0.125 | 0.375 | 0.125 |
| latch offset over the strobe gain (mV) | 0.145 | 0.205 | 0.369 |
| strobe gain | 14.6 | 9.2 | 7.8 |
| share of the sampling step reaching the strobe | 0.0203 | 0.0057 | 0.0509 |
| gap stored (%) | 73.4 | 58.1 | 80.8 |
| kT/C of both far plates (uV rms) | 208 | 176 | 246 |
| input noise, kT/C and .noise estimate (uV rms) | 530 | 1737 | 611 |
| transition width, 10 to 90 % (mV) | 1.36 | 4.45 | 1.57 |
| gain of a tone at 1 x 50 MHz (dB) | -0.9 | -1.6 | -0.4 |
| gain of a tone at 2 x 50 MHz (dB) | -3.4 | -6.6 | -1.4 |
| gain of a tone at 3 x 50 MHz (dB) | -6.6 | -17.2 | -2.9 |
| gain of a tone at 5 x 50 MHz (dB) | -13.3 | -22.5 | -6.8 |

Each half takes the steps measured on its own nodes: a1 and a2 across their shorts' opening and the far plate against its pin at the strobe. The difference of the two halves' steps, referred to the input, adds to the latch's own offset over the strobe gain and the memory of the previous level. The table above is from the earlier model, which gave both halves the signal half's steps, and was not made again. With each half's own steps, the model bench on the extracted core at commit 5c8e9e2 (`signoff sim signoff/skiaz.toml model --corner tt,ss_cold,ff_hot --at vref=0.3,0.9,1.4`) gives a residual offset of -0.29 to -0.31 mV at tt, -0.28 to -0.31 mV at ss_cold and -0.11 to -0.13 mV at ff_hot, against -0.125 mV on the transistors' stair at tt, -0.125 to -0.875 mV at ss_cold and 0.125 to 0.375 mV at ff_hot, so offset_error_mv is 0.25 to 0.5 mV. The largest share of the difference is stage 1's unstored step and stage 2's short, -0.25 and -0.18 mV at ss_cold. The offset is read on the same 0.25 mV stair as the transistors', so both carry the same quantization. The share of the sampling step reaching the strobe is the two stages' small-signal step response over the time from the sampling instant to the strobe. With one half's input dummies at full size the stair moved by more than that share predicts, and at ss_cold the other way, so it does not hold for a step in one half alone, and the in switch term stays under 0.02 mV although the two in switches' steps differ by up to 1 mV.

The transition curve spreads the residual offset by the input noise, a Gaussian whose sigma adds the
kT/C of both far plates to the estimate from .noise at the auto-zero point (noise bench). ngspice has
no periodic noise analysis, so the sigma is an estimate. The aliasing gain weighs a tone by the input
network (1 kOhm source, 0.5 pF pin, the input switch's resistance and the far plate) and by the
stages' two-pole response over the compare window, with the far plate held from the sampling
instant to the strobe. A tone at n x 50 MHz + d lands at d with that gain.

![Transition curves](model_transition.png)

![Aliasing](model_aliasing.png)
