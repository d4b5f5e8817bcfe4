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

## Block-level notes

- A subcircuit parameter named `ln` clashed with ngspice's `ln()` function and showed up as "Undefined parameter" on every lvt device. Renamed.
- The plain lvt and pfet switch measured 23 kOhm at 0.985 V at ss_cold, because body effect and cold put both devices in weak inversion. Switched bodies are the next step and are not built.
- The nfet_01v8 short near the 0.8 V trip point is weak, about 4.7 kOhm·µm at tt and 24 kOhm·µm at ss_cold, and the pfet barely conducts there, so the short's nfet is 10 µm wide.
- az2 first came out inverted (open in auto-zero, closed in compare) because its drivers were wired for the polarity of az1's chain. The driver outputs were swapped.
- The StrongARM decided in 0.54 ns at 0.6 V common mode at ss_cold with a 4/0.5 µm lvt pair. An 8/0.25 µm pair (still 2 µm²) and a 6 µm tail gave 0.40 ns.
- The falling-edge gap between ref and in was 0.11 ns at ff_hot because in followed ref through one NOR. in now takes ref through two more inverters (0.16 ns).
- az2 and az2b were 0.14 ns apart in low-power mode at ss_cold, because the slow edge of the delay node fed both drivers. Two squaring inverters brought it to 0.07 ns.
