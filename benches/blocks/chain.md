# Auto-zeroed chain

Each half of skiaz_core is an input switch and a reference switch onto the far plate f, Cc1 (6 x 50 fF MIM units), stage 1, Cc2 (4 x 50 fF) and stage 2. A stage is four inverter slices in parallel with an auto-zero short from input to output. Slice 0 is always on, and slices 1 to 3 follow en. Each slice carries a self-shorted inverter on its output and a cross inverter driven from the other half's output, and its current is limited by a pfet biased from skiaz_bias. The reference half takes vref on both switches, so injection and supply steps reach y2s and y2r as common mode. Equalizers between y1s and y1r and between y2s and y2r close from ref's closing until the shorts close.

## Devices

| Device | Size (um) | Reason |
|---|---|---|
| slice inverter nfet / pfet | 9/0.15, 24/0.15 | gm at ss_cold, where both devices sit near threshold at 1.62 V |
| self-shorted load nfet / pfet | 1.12/0.15, 3/0.15 | an eighth of the main inverter at its length, so the ratio holds over corners |
| cross load nfet / pfet | 0.8/0.15, 2.1/0.15 | 0.7 of the self-shorted load, so a stage pair never regenerates under mismatch |
| current limit pfet | 12/0.15 | 14 times skiaz_bias's diode, about 65 uA at tt, in triode at ss_cold |
| enable header pfet / footer nfet | 24/0.15, 10/0.15 | little drop at the trip point |
| gated-slice ties | 0.42/0.15 nfet | tie vp and vn to y while the slice is gated |
| auto-zero short nfet / pfet | 20/0.15, 4/0.5 (stage 2's nfet 30/0.15) | low resistance at ss_cold, and stage 2's gm·R well under 1 there, so its output answers a step with one sign; the long pfet keeps its leakage from a railed output under 1 pA at ff, 85 °C |
| equalizers | 2/0.15 nfet_01v8_lvt | bring a pair's difference back before its shorts close |
| in and ref switches | see switch.md | bootstrapped, under 1.5 kOhm over 0.3 to 1.4 V at ss_cold |
| dummies | half of the device they face | on f for the switches, on the stage input for the shorts |

Wire loads of 3 to 8 fF are placed on f, a1, y1, a2 and y2, and the f and y1 values include an estimate of the MIM bottom plate.

## Benches

core.sp drives the core from ideal pulses with 120 ps edges through 200 Ohm, and feeds inp and vref through 1 kOhm with 0.5 pF at each pin. Each output is loaded with 10 fF. The parameter lowpower selects 50 MHz with all slices on (0) or 5 MHz with slice 0 alone (1), where az2 opens at clk fall + 4 ns, ref at + 5 ns and in closes at + 6 ns. The phases keep the timing of the first clock generator (az2 closing 0.5 ns after az1), so the trip distances below are not those of the whole circuit; the fast and low-power benches print a1_close_mv and a2_close_mv for that. The input takes vref + 5 mV and vref - 5 mV twice, then 0.3 V followed by vref + 5 mV and 1.4 V followed by vref - 5 mV. chain_gain is the change of y2s - y2r at the strobe (clk rise + 0.2 ns) between the third and fourth decisions, divided by 10 mV, so the offset drops out. k1, gain1, k2 and gain2 are the same ratios taken stage by stage. The trip distance is a stage input's distance, when its short closes after a far step, from the value it holds when the short opens. The settle figure is the same distance at 80% of the phase. idd_ua is the core's supply current over the last whole cycle.

## Results

All runs are on the schematic at vref = 0.9 V, at commit fd9b5d6, from `signoff sim benches/blocks/chain.toml core --corner tt,ss_cold,ff_hot --at lowpower=0,1`.

| Figure | tt fast | tt low power | ss_cold fast | ss_cold low power | ff_hot fast | ff_hot low power |
|---|---|---|---|---|---|---|
| chain_gain | 21.4 | 15.8 | 24.5 | 19.7 | 11.5 | 8.54 |
| decide_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| k1 | 0.517 | 0.482 | 0.574 | 0.527 | 0.509 | 0.472 |
| gain1 | -7.48 | -7.25 | -7.17 | -7.21 | -5.81 | -5.68 |
| k2 | 0.407 | 0.365 | 0.466 | 0.418 | 0.408 | 0.367 |
| gain2 | -8.40 | -8.20 | -7.53 | -7.64 | -6.17 | -5.96 |
| a1_trip_dist_mv | 38.9 | 39.2 | 36.4 | 35.9 | 45.5 | 46.0 |
| a2_trip_dist_mv | 16.6 | 56.9 | 42.1 | 99.1 | 21.6 | 31.0 |
| a1_settle_mv | 0.118 | 0.000 | 0.409 | 0.002 | 0.007 | 0.005 |
| a2_settle_mv | 0.458 | 0.391 | 1.80 | 1.31 | 0.074 | 0.102 |
| idd_ua | 1087 | 274 | 249 | 54.2 | 2206 | 557 |

Note that y2s and y2r reach a rail at 5 mV overdrive in some decisions, so chain_gain understates the small-signal gain. The chain_gain row (at least 70) is missed at every corner; the stage_pair bench gives the same figures (stage.md), and the offset row, which this gain serves, is met.
