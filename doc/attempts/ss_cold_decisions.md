# Decisions at ss_cold (decide_fast, decide_lowpower, delay, startup, late_step rows)

## Attempt 1: input switch size

The fast bench at ss_cold (vref 0.9 V) was run with three input and reference switch sizes, each in a scratch copy of the tree, with `signoff sim signoff/skiaz.toml fast --corner ss_cold --at vref=0.9` and the same at tt for vref 0.9 and 1.4 V.

| Switch (lvt nfet, pfet, µm) | errors at ss_cold | errors at tt, vref 0.9 / 1.4 |
|---|---|---|
| 3/0.15, 4/0.15 (kept) | 5 | 0 / 0 |
| 6/0.15, 8/0.15 | 4 | 1 / 0 |
| 6/0.3, 4/0.15 | 4 | 5 / 0 |
| 10/0.5, 10/0.15 (first size) | 4 | 5 / 0 |

No size decides correctly at ss_cold, and the larger ones fail at tt, where their opening injection collapses the latch's input common mode. The switch is therefore not what fails at ss_cold. The same runs show the supply current at 0.08 to 0.09 mA at ss_cold against 1.05 mA at tt: each slice sits near weak inversion when its two devices share 1.62 V at -40 °C, so both stages are far slower than the compare phase allows. The next attempt has to raise the slice current at that corner without exceeding 1.4 mA at tt.
