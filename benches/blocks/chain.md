# Auto-zeroed chain

Each half of skiaz_core is an input switch and a reference switch onto the far plate f, Cc1 (6 x 50 fF MIM units), stage 1, Cc2 (4 x 50 fF) and stage 2. A stage is four inverter slices in parallel with an auto-zero short from input to output. Slice 0 is always on, and slices 1 to 3 follow en. The reference half takes vref on both switches, so injection and supply steps reach y2s and y2r as common mode.

## Devices

| Device | Size (um) | Reason |
|---|---|---|
| slice inverter nfet / pfet | 4.5/0.18, 12/0.18 | about 62 uA at the trip point (tt, 1.8 V), and twice the gain of L = 0.15 |
| slice header pfet / footer nfet | 12/0.15, 5/0.15 | little drop at the trip point |
| in and ref switch, nfet_01v8_lvt / pfet_01v8 | 3/0.15, 4/0.15 | a tenth of the channel charge of a 10/0.5 lvt device at the same W/L, because the opening edge's injection is amplified before the strobe |
| auto-zero short, nfet_01v8 / pfet_01v8 | 10/0.15, 4/0.5 | the trip point is near 0.8 V, where the nfet carries the short; the long pfet keeps its off-state leakage from a railed output under 1 pA at ff, 85 °C |
| dummies | half of the device they face | on f for the switches, on the stage input for the shorts |

The short uses a standard-vt nfet to keep its off-state leakage low while a stage input is driven far from its trip point during compare. In the low-power late-step run at ff, 85 °C, 1.62 V the leak into the stored trip point came from the short's pfet at L = 0.15 µm, so that pfet is now L = 0.5 µm; the nfet's choice was not isolated by a run of its own. Wire loads of 3 to 8 fF are placed on f, a1, y1, a2 and y2, and the f and y1 values include an estimate of the MIM bottom plate.

## Benches

core.sp drives the core from ideal pulses with 120 ps edges through 200 Ohm, and feeds inp and vref through 1 kOhm with 0.5 pF at each pin. Each output is loaded with 10 fF. The parameter lowpower selects 50 MHz with all slices on (0) or 5 MHz with slice 0 alone (1), where az2 opens at clk fall + 4 ns, ref at + 5 ns and in closes at + 6 ns. The input takes vref + 5 mV and vref - 5 mV twice, then 0.3 V followed by vref + 5 mV and 1.4 V followed by vref - 5 mV. chain_gain is the change of y2s - y2r at the strobe (clk rise + 0.2 ns) between the third and fourth decisions, divided by 10 mV, so the offset drops out. Note that y2s reaches a rail at 5 mV overdrive, so chain_gain understates the small-signal gain. k1, gain1, k2 and gain2 are the same ratios taken stage by stage. The trip distance is a stage input's distance, when its short closes after a far step, from the value it holds when the short opens. The settle figure is the same distance at 80% of the phase. The drift figures give how far the reference half's a1 and a2 have moved from their stored values by the strobe. idd_ua is the core's supply current over the last whole cycle.

tg_sweep.sp closes one skiaz_tg and sweeps its input from 0.3 to 1.4 V with 1 mV across it.

## Results

All runs are on the schematic at vref = 0.9 V, from /work/main.

`signoff sim benches/blocks/chain.toml tg_sweep --corner <corner>`

| Switch | Corner | tg_rmax_ohm | tg_vworst (V) |
|---|---|---|---|
| 10/0.5 lvt, 10/0.15 pfet (first size) | tt | 1077 | 1.09 |
| 10/0.5 lvt, 10/0.15 pfet (first size) | ss_cold | 22971 | 0.985 |
| 3/0.15 lvt, 4/0.15 pfet (present) | tt | 2841 | 1.095 |
| 3/0.15 lvt, 4/0.15 pfet (present) | ss_cold | 146490 | 0.94 |

`signoff sim benches/blocks/chain.toml core --corner <corner>`

| Figure | tt fast | tt low power | ss_cold fast | ss_cold low power | ff_hot fast | ff_hot low power |
|---|---|---|---|---|---|---|
| chain_gain | 125.4 | 131.5 | 101.6 | 138.9 | 63.5 | 83.2 |
| decide_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| k1 | 0.498 | 0.518 | 0.836 | 0.582 | 0.506 | 0.534 |
| gain1 | -30.3 | -28.4 | -13.5 | -25.0 | -22.5 | -20.2 |
| k2 | 0.463 | 0.388 | 0.524 | 0.490 | 0.476 | 0.415 |
| gain2 | -18.3 | -23.3 | -17.6 | -19.5 | -12.1 | -19.0 |
| y2r_v (V) | 0.486 | 0.716 | 0.588 | 0.554 | 0.393 | 0.860 |
| y2_cm_v (V), at +5 mV | 0.896 | 1.087 | 0.858 | 0.982 | 0.604 | 1.077 |
| a1_trip_dist_mv | 25.9 | 13.8 | 128.2 | 123.1 | 24.0 | 15.4 |
| a2_trip_dist_mv | 5.9 | 18.2 | 42.4 | 181.4 | 4.7 | 31.1 |
| a1_settle_mv | 0.019 | 0.004 | 1.95 | 0.078 | 0.007 | 0.001 |
| a2_settle_mv | 0.30 | 0.34 | 5.46 | 1.26 | 0.11 | 0.16 |
| a1r_drift_mv | 2.5 | 1.6 | not run | not run | not run | not run |
| a2r_drift_mv | 35.9 | 19.9 | not run | not run | not run | not run |
| idd_ua | 950 | 250 | 35.7 | 9.4 | 3146 | 826 |

The drift figures were added after the ss_cold and ff_hot runs, which used the same circuit and stimulus. All core.sp figures were made with the first switch size (10/0.5 µm lvt, 10/0.15 µm pfet) and the first short pfet (4/0.15 µm), and were not run again after those changes.

## Open items

- The switches reach 23 kOhm at 0.985 V at ss_cold against 1.5 kOhm at the first size, and 146 kOhm at 0.94 V at the present size. Width alone would need about 15 times the area. A device-level sweep with the pfet well and the lvt nfet p-well tied to the signal gave about 4.3 kOhm at 5/5 um, so body switching is the next step. It is not built.
- The reference half's y2r sits 0.33 V below its trip point at the tt strobe in fast mode, because a2r has moved up by 36 mV after az2 opens. The source (short injection, the az1 to az2 gap or the vref pin) has not been isolated. At ff_hot y2r falls to 0.39 V, y2s clips at the bottom and chain_gain drops to 63.5.
- Stage 2's input capacitance during compare is about 230 fF (from k2 = 0.46), so Cc2 is not twice it. The Miller part of the slice's gate-drain capacitance dominates.
- At ss_cold the slices run in weak inversion (2.2 uA each), and in fast mode a1 and a2 are still 1.95 and 5.5 mV from their final values at 80% of the auto-zero phase.
- Not run: overshoot of the auto-zero loops, the damping check gm*R, vref of 0.3 and 1.4 V, ff_hot_low, ss_cold_high, mismatch, and a 20 ps step check.
