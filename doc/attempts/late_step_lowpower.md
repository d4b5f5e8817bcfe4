# Late near level in low-power mode at ss_cold (late_step_lowpower)

The late_lowpower bench holds inp at the far end of the range from the closing of `in` and moves it to a level 5 mV from vref 20 ns before the rising edge. All runs are schematic runs through `signoff sim signoff/skiaz.toml late_lowpower`; the first two attempts used a diagnostic ideal constant-Vgs input switch in a scratch copy of the tree, the third the bootstrapped switch.

## Attempt 1: standard-vt short again

With the lvt short the bench gave 2 wrong decisions at every vref at ss_cold, 1 to 2 at ff_hot and 1 to 2 at tt. The short was returned to nfet_01v8 (20/0.15 µm), which removed the leak that a far input opens below ground, and every corner still gave 1 to 2 wrong decisions. The leak was therefore not the whole cause.

## Attempt 2: gated slices tied to their outputs

With all four slices enabled in the same low-power bench, tt gave no wrong decision, so the three gated slices were the cause at tt and ff_hot: their floating rail nodes followed the far excursion and dragged the stored input as they relaxed. Each gated slice now ties vp and vn to its output. The bench then gave 0 wrong decisions at tt and ff_hot for vref 0.3, 0.9 and 1.4 V, and still 2 at ss_cold for each vref.

## Attempt 3: what limits ss_cold

The same ss_cold run with all four slices on (speed high in the low-power deck, a diagnostic only) gave 0 wrong decisions at vref 0.9 V. With one slice the stages have a quarter of the gm, and at ss_cold a stage recovering from a far level needs more than the 19 ns left after the 1 ns ramp to bring a 5 mV input to the right sign at the strobe. A second enabled slice in low power would give it that gm but would no longer be the specified one slice of four, and the supply current at tt in low power (281 µA) leaves room for it only if the specification's slice count were changed. The row stays in signoff/pending with 2 wrong decisions at ss_cold.

## Attempt 4: shorts closing after the reference switch

The clock generator now closes the shorts from a replica of the reference switch's boost command plus a delay, and in low power at least 10 ns after `ref` closes. The bench was run again on that clock generator with the core extracted:

    signoff sim signoff/skiaz.toml late_lowpower --corner ss_cold --at vref=0.3,0.9,1.4 -j 2

It gave 2 wrong decisions at each vref, as before. The wrong ones are exactly the near levels whose far level lay on the other side of vref, and out keeps the far level's side: at vref 0.9 V the +5 mV level after 0.3 V and the -5 mV level after 1.4 V, at vref 0.3 V both -5 mV levels after 1.4 V, and at vref 1.4 V both +5 mV levels after 0.3 V. A near level after a far level on its own side is decided right. The bench saves only clk and out, so no stage node was read.

The low-power setup sweep (Input setup and hold, low-power mode) at ss_cold, vref 0.9 V, on the extracted core gives the time that such a level needs. A +5 mV level after 0.3 V is decided right when it arrives 40 ns before the rising edge at the clock source, and a -5 mV level after 1.4 V only from 45 ns (wrong at 40 ns). At 20 to 35 ns both are wrong, as in this bench. The later closing of the shorts changes the auto-zero phase, not the compare phase in which one slice's current must carry the stages back from the rail, so it could not move this figure. Meeting the row at ss_cold needs a low-power chain that reverses a full-range level in less than half its present time, which one slice of four does not give. The row stays in signoff/pending with 2 wrong decisions at ss_cold.
