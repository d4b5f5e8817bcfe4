Design review
=============

The plan of skiaz was reviewed before any circuit existed, by reading and hand
calculation. A second set of four cases was raised later against the same plan.
Each finding that held is listed here with its failing case, its severity, the
fix taken and the test or run that covers it. Runs named "not built yet" are
still to come and stand in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - At ss_cold with vref 1.4 V, an input that changed at the clock edge
       crossed vref through the pin's 1 kOhm and 0.5 pF before the latch
       strobed, so the +5 mV decision read the next level.
     - serious
     - ``in`` opens first after the rising edge and defines the sampling
       instant, lclk is derived from the falling edge of ``in``, and every
       bench changes inp 2 ns after the rising edge.
     - fast and startup benches with full-range steps before every
       near-threshold decision (decide_typical at tt in CI, decide_fast at
       every corner). The inp_timing sweep of the input edge
       (benches/blocks/timing.md, outside CI) gives a hold time of 0.40,
       0.55 and 0.44 ns after the clock pin's edge at tt, ss_cold and
       ff_hot.
   * - DR2
     - One sign-off run with the extracted core was estimated at about 190
       CPU minutes, near CI's limit on two cores.
     - serious
     - 0.1 ns largest step, eight judged decisions after two unjudged cycles,
       faults aimed at short benches, and a CPU time printed for every run.
     - Every deck writes the CPU seconds of its ngspice process, and
       ``make test`` prints them per bench. The README gives the offset run
       at ss_cold and each bench at tt.
   * - DR3
     - Each shorted stage is a two-pole loop with a damping factor near 0.5
       for stage 1, so a short of 0.6 to 20 kOhm overshoots 4 to 18 % at tt.
     - serious
     - The shorts are sized for gm·R within the damping condition, ``ref``
       closes before the shorts so each short closes near its stored point,
       and overshoot is measured on every stage input and output.
     - az_settle and az_ringing rows in both modes; the fast and low-power
       benches print each stage input's distance from trip when its short
       closes (a1_close_mv, a2_close_mv).
   * - DR4
     - At ss, -40 °C and 1.62 V both devices of the in and ref switches have
       little overdrive near 0.9 to 1.05 V, so a small gate is near 10 kOhm.
     - serious
     - The in and ref switches use long-channel lvt nfets and pfets sized
       from a DC sweep of their resistance over 0.3 to 1.4 V at that corner.
     - DC sweep of the first switch at ss_cold (since replaced by the
       transient switch bench, see FC2). The fast bench at
       the worst threshold from that sweep at ss_cold is not run yet.
   * - DR5
     - With Cc2 at 100 fF the chain gain at the strobe is 20 to 40, so latch
       offset and stage 2 trip mismatch reach 1.3 to 2.3 mV at the input.
     - serious
     - Cc2 is 200 fF from unit capacitors, the chain gain at the strobe is
       at least 70, and the latch input devices are at least 2 µm² each.
     - Block bench core prints the chain gain; the fast and low-power
       benches print y2s and y2r at the strobe (strobe_diff_min_mv). The
       30-sample spread of y2s - y2r at ss_cold is not run yet.
   * - DR6
     - The latch reset kicked stage 2 about 1 ns before az2 opened at
       ss_cold, leaving a residue that depends on the last decision.
     - serious
     - lclk falls early in auto-zero, after the SR latch has switched and
       before the shorts close.
     - settle_ratio on a2s and a2r in both modes. The rising and falling
       low-power stair at ss_cold is not run yet.
   * - DR7
     - At ss_cold in low power a short az1 to az2 gap stores under 10 % of
       stage 1's injection, which then moves both halves by the whole chain
       gain.
     - minor
     - The az1 to az2 gap stores at least 90 % of the step in both modes,
       and the clock generator lengthens it in low-power mode.
     - The fast and low-power benches print y2s and y2r at the strobe. The
       gap block bench (benches/blocks/stage.md) and the model bench's chain
       transient on the extracted core (gap_stored_pct, 73, 58 and 81 % in
       fast mode at tt, ss_cold and ff_hot) measure the stored share; it is
       under 90 % and listed in signoff/pending (az_gap_storage).
   * - DR8
     - A flipped record with its edge between +0.75 and +1.0 mV returned
       -0.75 mV, and an edgeless record returned ±8 mV.
     - minor
     - The offset code refuses a record whose lead-in or lowest level is not
       0, whose highest level is not 1, or that has no edge in the stair.
     - pytest: flipped and edgeless stairs are refused, clean stairs with
       edges at -2.125 and +1.875 mV return exactly those values.
   * - DR9
     - Both halves' Cc1 hang on the vref pin in auto-zero, so the pin alone
       has a 1.2 ns time constant at ss_cold with the high cap corner.
     - minor
     - The budget carries the pin capacitance and separates the differential
       return of the far plate from the common recovery of the pin.
     - The fast bench prints the vref pin error when az1 opens
       (vref_error_mv) beside settle_ratio for a1s and a1r.

Second review
-------------

Four cases were raised later by reading the plan. Each was run as the shortest
simulation that would show it, or checked against what is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The stored trip point must hold while inp rests at a far end for most
       of a compare phase and reaches its near level late. In low power at
       ff, 85 °C, 1.62 V and vref 1.4 V, with inp at 0.3 V when ``in``
       closed and 1.395 V from 20 ns before the edge, the decision read 1.
       a1s sat at 0.06 V with y1s at vdd, and the open short leaked from y1s
       into a1s, which rose 11 mV in 66 ns. The leak was the short's
       pfet at L = 0.15 µm (about 60 nA at that corner), not the nfet, and
       a copy with the plan's lvt nfet failed the same way.
     - serious
     - The shorts use nfet_01v8 and a pfet of L = 0.5 µm (under 1 pA at the
       same bias). The benches state inp's setup time as the time before
       the rising edge at which the late level arrives.
     - late_fast (near level 8 ns before the edge) and late_lowpower (20 ns
       before) in the sign-off configuration, rows late_step_fast and
       late_step_lowpower at every corner. The ff, 85 °C, 1.62 V case runs
       in benches/blocks/crossings.toml outside CI (0 errors after the fix,
       2 before).
   * - R2
     - In low power a single az1 to az2 gap sized for fast mode stores too
       little of stage 1's injection, since each stage has a quarter of the
       current and its output pole is four times slower.
     - serious
     - The clock generator takes the buffered speed pin and selects a longer
       az2 delay in low power (az2 opens about 4.8 ns after the falling
       edge at tt against 1.5 ns in fast mode). speed changes just after a
       rising edge, while that delay path is idle.
     - Block benches clkgen and clkgen_lp at tt, ss_cold and ff_hot
       (benches/blocks/logic.md); the low-power bench prints y2s and y2r at
       the strobe. The share of the step stored is not measured yet.
   * - R3
     - With speed_req and a faster clock applied together, the decisions
       after the change run at 50 MHz on one slice while valid stays high.
     - serious
     - skiaz_ctrl applies speed_req through two flops at a rising edge
       and exports the applied speed. The clock rises above 5 MHz only
       after it reads 1 and slows before speed_req falls (README and
       datasheet), and valid masks the decision at the applying edge.
     - speed_change bench with skiaz_ctrl's routed netlist (project row
       speed_change_masked at every corner in CI, and vref 0.3 and 1.4 V
       outside CI): no wrong decision after either change; the Icarus
       bench checks the clock rule and the masking (logic_bench).
   * - R4
     - Supply current averaged over the whole sequence includes cycles in
       which the signal half is saturated and draws almost nothing, which
       reads about 0.1 mA low in fast mode.
     - minor
     - Both decision benches end with two whole cycles near vref (vref + 5
       and vref - 5 mV), and idd is averaged over those two cycles alone.
     - idd_fast and idd_lowpower rows at tt; pytest checks the average
       window against a record with a known mean.

Review of the first-cut changes
-------------------------------

The changes made while building the first cut (the clock generator's speed
input and longer low-power gap, standard-vt shorts with a long pfet, smaller
input switches, the late-step benches, and the auto-zero phase and stair
definitions of the measurement) were reviewed against the specification and
the plan alone. The review worked cases by hand and in its own ngspice deck of
both halves with ideal clock ramps, no latch and no mismatch.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - At ss_cold the 3/0.15 µm input switches (146 kOhm near 0.94 V)
       leave fs 74 mV from vref when az1 opens after a 1.1 V step in fast
       mode, and only 1.4 mV of a 5 mV input reaches the chain, which scales
       every chain-referred offset term by 3.6. The first 10/0.5 µm size
       reaches 39 kOhm there and fails too.
     - serious
     - Still open. The switches need gates or wells that hold their drive
       near 1 V at ss_cold while on, with the opening injection handled
       apart (C2).
     - decide_fast, late_step_lowpower and offset at ss_cold (pending), the
       tg_sweep block bench at ss_cold. A judged fs error at az1 opening is
       not built.
   * - C2
     - The az1 to az2 gap stores 80 % of stage 1's injection at tt in fast
       mode, 75 % in low power, and 48 to 56 % at ss_cold, against the 90 %
       rule, because the slice current falls from 62 µA at tt to about 2 µA
       at ss_cold. In the review's deck y2r fell from 0.70 to 0.32 V by the
       strobe at ss_cold with ``in`` still closed.
     - serious
     - Still open. The slice current must hold up at the slow, cold, low
       supply corner, or the az2 delay must track the stage's output pole.
     - az_settle_fast now reads the gap (C3); the stage bench that kicks a1
       after az1 opens and judges the stored share is not built (listed).
   * - C3
     - Ending each auto-zero phase at the falling clock edge cut off the
       time in which az2 stays closed after az1 opens, so stage 2's
       settle_ratio read 0.04 at tt where the plan's definition gives 0.89.
     - serious
     - Fixed. A phase ends at the last simulated point at which its own
       short's gate is still within 0.5 % of vdd of its closed level.
     - pytest: a kick after the clock edge that has not recovered when az2
       opens must count, and a kick from the gate's own edge must not. The
       fast and low-power settle rows now miss at tt (pending).
   * - C4
     - The fast late-step bench starts its step 8 ns before the rising edge,
       which at ss_cold is before ``in`` closes (clk↓ + 3.95 ns), so the
       decision sees a settled input and the bench cannot show leakage
       there. At tt the step starts 0.25 ns before ``in`` closes.
     - serious
     - Still open. A step timed from the closing of ``in`` cannot settle to
       0.5 mV through the pin's 1 kOhm and 0.5 pF in the 6 to 7 ns left, so
       fast mode needs a per-corner setup-time measurement instead. The
       low-power bench holds the far level for 75 ns with ``in`` closed at
       every corner.
     - late_step_lowpower at every corner; the inp_timing sweep gives a
       fast-mode setup time of 6.2, 6.25 and 5.16 ns before the clock
       pin's edge at tt, ss_cold and ff_hot (benches/blocks/timing.md).
   * - C5
     - In low power at ss_cold ``in`` closes 10.45 ns after the falling edge,
       later than a 50 MHz half period, so a low-power selection at 50 MHz
       could close ``in`` after the next sampling instant and overlap
       ``ref``.
     - minor
     - skiaz_ctrl's rule that clk runs at 5 MHz or less whenever the
       applied speed is 0 covers it.
     - speed_change bench at ss_cold (and every corner), whose
       measurement refuses a run in which the clock runs above 5 MHz while
       speed reads 0; the Icarus bench counts any such period as a
       failure.

The review found the long pfet of the shorts sound (20 pA for the nfet and
1.6 pA for the pfet at ff, 85 °C), the damping of a kicked shorted loop
within the plan at tt and ff_hot (5.6 % at stage 1 in its deck), the supply
current averaging over the added near-threshold cycles sound, and the phase
order of the clock generator as given.

Review of the first cut
-----------------------

The first landed circuit was read as a design review, and a trial copy was
simulated with changes to test each diagnosis. The fixes below are those built
in the present circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FC1
     - Fast bench, ss_cold, vref 0.9 V: y1s and y1r rose together by 0.3 to
       0.5 V in compare and y2s and y2r reached 0.04 V before the strobe,
       where the latch's input pair is off; 5 wrong decisions. Two separate
       halves have a common-mode gain equal to their differential gain.
     - serious
     - Every slice carries a self-shorted inverter and a weaker cross
       inverter from the other half's output, gated with the slice.
     - Rows strobe_cm_fast, strobe_cm_fast_high, strobe_cm_lowpower and
       strobe_cm_lowpower_high at every corner; stage_pair block bench
       (cm_gain at most 5); ripple stretch row.
   * - FC2
     - At ss_cold the plain reference switch (146 kOhm near 0.9 V) left fs
       away from vref at the end of auto-zero, so one decision after a
       1.4 V level was wrong.
     - serious
     - Bootstrapped in and ref switches (skiaz_tg).
     - switch block bench (transient resistance over 0.3 to 1.4 V at
       ss_cold, largest device voltage at 1.98 V); decide_fast and
       decide_lowpower at ss_cold.
   * - FC3
     - A short that closed with its output at a rail drove its input past
       trip: overshoot_pct 99 % at tt, vref 1.4 V.
     - serious
     - Output equalizers between the halves close from ref's closing until
       the shorts close, so each short closes on a pair whose difference is
       near its stored value. az2 closes with az1.
     - a1_close_mv and a2_close_mv, now the distance of a1s - a1r and
       a2s - a2r from their stored values (pytest: a shift common to both
       halves is ignored, either half counts); az_ringing rows.
   * - FC4
     - Stage 2's settling window ended inside az1's deliberate kick, so the
       row could not be met by any circuit.
     - serious
     - Stage 2's phase is split at the end of az1's phase and each part is
       judged alone.
     - pytest: a kick at az1's phase end that settles in time passes, one
       that does not fails, and az1's own gate edge is not a kick;
       az_settle rows.
   * - FC5
     - Stage 1 settled slowly at ss_cold (about 0.08 mA in the whole
       circuit).
     - minor
     - Slices twice as wide, with a current limit biased from skiaz_bias
       that holds the tt current near its budget and goes into triode at
       ss_cold.
     - az_settle rows at ss_cold; idd_fast at tt.
   * - FC6
     - The fast late-step bench moved inp before ``in`` closed at ss_cold.
     - minor
     - Not fixed in fast mode. A near level that lands after ``in`` closes
       at ss_cold (6.0 ns before the edge) cannot settle through the pin's
       1 kOhm and 0.8 pF with Cc1: with the step 5 and 5.5 ns before the
       edge, 2 decisions were wrong at tt and at ss_cold. The low-power
       late bench holds the far level with ``in`` closed at every corner.
     - late_step_lowpower at every corner; late_fast_setup stays listed.
   * - FC7
     - The ringing figure called a single crossing of the end value
       overshoot, so overdamped loops read 8 to 32 %.
     - serious
     - overshoot_pct is the swing back over the swing past the end value,
       zero when the node never swings back.
     - pytest: damped sinusoid with zeta 0.5 reads 16.3 %, a zeta 0.78 step
       response 2.0 %, an overdamped response crossing once 0, in both
       signs; loopgain block bench (phase margin of every loop).

Review of the amended plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - AR1
     - Waiting for the vref pin's recovery before the shorts close takes
       3.2 ns at ss_cold, a bench RC time that gate delays do not track.
     - serious
     - The closing rule is on a1s - a1r and a2s - a2r; the equalizers
       remove the difference and the loads carry the common part.
     - a1_close_mv and a2_close_mv at every corner.
   * - AR2
     - A bootstrapped switch closing across a full-range step puts 2.9 V
       between gate and channel at 1.98 V.
     - serious
     - The switch closes as a plain gate first and boosts only once both
       sides are close, with a cascoded gate pull-down.
     - switch_stress block bench at ff_hot and ss_cold_high.
   * - AR3
     - Mismatch of the loads could make a stage pair regenerate at ss_cold.
     - serious
     - The cross inverter is 0.7 of the self-shorted one, both at the main
       inverter's length.
     - stage_mismatch block bench, 30 draws per corner and mode.
   * - AR4
     - The split window cannot see how much of stage 1's injection the gap
       stores.
     - serious
     - A gap bench kicks a1 as az1 opens and measures the share stored.
     - gap block bench.
   * - AR5
     - The in switch's charge mismatch at the sampling instant had no
       budget line.
     - minor
     - The in switch is small and has a constant gate drive.
     - offset row.
   * - AR6
     - A DC sweep cannot measure a bootstrapped switch.
     - minor
     - The switch is measured in a transient with its driver.
     - switch block bench.
   * - AR7
     - A slice gated by its header alone leaves its nfet on the stage
       nodes.
     - minor
     - Header and footer both open, and the gated slice ties its rail nodes
       to its output (see IR6).
     - strobe_cm_lowpower at ff_hot; late_step_lowpower.

Review of the corner closure plan
---------------------------------

The plan for the common-mode loads, the bootstrapped switch and the stage
current was reviewed before sizing, by hand calculation and small decks of one
stage pair with ideal capacitors.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - IR1
     - Loads at four times the main inverter's length tracked it badly over
       corners: common-mode gain 7.7 at tt, differential gain 13.6 at
       ss_cold.
     - serious
     - Loads at the main inverter's length (0.18 µm).
     - stage_pair block bench: cm_gain 3.4 to 4.7 over the corners.
   * - IR2
     - G at the ss_cold strobe far below 70 (15 to 34 in the review's
       decks).
     - serious
     - Wider slices raised the slow-corner gm. G at the strobe is still
       under 70 (stage_pair block bench), so the latch term of the offset
       budget is larger than planned and the offset row is the judge.
     - offset row at every corner; chain_gain in the stage_pair bench.
   * - IR3
     - The az1 to az2 gap stores about 20 % of stage 1's step at ss_cold.
     - serious
     - Not met as a 90 % rule. The gap bench gives 62 to 84 % of the
       differential travel; what is left unstored is judged by the offset
       row.
     - gap block bench; offset row.
   * - IR4
     - "At most 1.98 V between any two terminals" cannot hold for the
       boosted nfet's gate to its grounded body.
     - minor
     - The switch bench states its limit on gate-source, gate-drain and
       drain-source of every device.
     - switch_stress block bench.

Review of the second change
---------------------------

The second change (wider slices, loads at the main length, a current limit,
output equalizers and an lvt short) was reviewed with the review's own decks.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - IR5
     - With an lvt short, a stored input pushed below ground by a far input
       turns the open short on: at ff, 85 °C, 1.62 V, vref 1.4 V, the
       -5 mV decision read +3.9 mV.
     - serious
     - The short is nfet_01v8 again, twice as wide.
     - late_step_lowpower at ff_hot (0 wrong decisions).
   * - IR6
     - In low power the gated slices' floating rail nodes relaxed after a
       far excursion and dragged a1: four late decisions wrong at ff, 85 °C
       even with an ideal short.
     - serious
     - A gated slice ties vp and vn to its output through two small nfets.
     - late_step_lowpower: 0 wrong decisions at tt and ff_hot after the
       fix, 1 to 2 before.
   * - IR7
     - The current limit is in triode at tt (50 µA against the planned
       65 µA), so the pfet's gm is only partly hidden.
     - minor
     - The limit was moved to minimum length with a larger reference
       current; gain, damping and common-mode gain are measured, not
       assumed.
     - stage_pair and loopgain block benches at tt.
   * - IR8
     - The reference current follows the supply (about ±50 % over 1.62 to
       1.98 V at tt).
     - minor
     - Not changed. The slice current only has to stay under the tt budget
       and above the slow corner's need.
     - ripple stretch row (0 wrong decisions at every corner); idd rows.
   * - IR9
     - The bias took about 95 ns after the supply ramp to settle, 4 to 5
       starved cycles.
     - minor
     - The limit devices are at minimum length and the reference current
       is about 13 µA (now about 50 µA), so vb settles within the ramp.
     - startup row: 1 cycle at ss_cold, 0 at tt and ff_hot.
   * - IR10
     - G of about 21 at the ss_cold strobe puts the latch term near
       1.7 mV and the offset total near 2.3 mV.
     - minor
     - Budget re-computed by simulation.
     - offset row, 30 samples at every corner.
   * - IR11
     - The clock generator's block deck no longer matched its ports.
     - minor
     - eq1 and eq2 added with their loads.
     - logic.toml clkgen bench at tt.

Review of the third change
--------------------------

The third change (az2 closing with az1, minimum-length slices, gated-slice
ties, the bootstrapped switches and the drawn core) was reviewed with the
review's own whole-circuit decks at ss_cold and ff_hot, without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - IR12
     - With G of 11 at ff_hot the plan's latch term alone is 3.2 mV, and
       the budget adds up to 3.7 mV against 3 mV. The measured 2.37 mV
       (schematic, 30 samples) leaves 21 % of margin against a 13 %
       standard error of a 30-sample sigma.
     - serious
     - Not fixed. A longer main pair would restore the stage gain at
       ff_hot at the cost of the ss_cold settling that the minimum length
       bought.
     - offset row at ff_hot on the extracted core; chain_gain in the
       stage_pair bench (listed in signoff/pending).
   * - IR13
     - With az2 closing soon after az1, eq2 is a short partial pulse at
       ss_cold (peak 0.98 V for about 0.3 ns), so stage 2's short closes
       on outputs 0.7 V apart and a2s - a2r moves 110 mV.
     - minor
     - Not fixed. Every loop still settles and no decision was wrong; the
       closing distance stays listed.
     - a2_close_mv in the fast and low-power benches (closing_distance in
       signoff/pending).
   * - IR14
     - az2 closes 0.18 to 0.21 ns after az1 at ss_cold and 0.05 ns after
       at ff_hot, not together, because its path has one more gate.
     - minor
     - The clock generator note gives the measured times.
     - clkgen block bench (benches/blocks/logic.md).

The review found no glitch of az2x, az2, eq1 or eq2 at either clock edge,
the falling-edge order and gaps as intended in both modes, the latch reset
ahead of the shorts, and the latch common mode at the strobe within its
bounds. It did not check leakage of the 20/0.15 µm short below ground, nor
the gated-slice ties at a change of speed, which needs the speed-change bench.

Review of the extracted core and the third amendment
----------------------------------------------------

The drawn core was read with its extracted netlist from a clean-clone sign-off
run and its waveforms at ss_cold in both modes, and one reviewer then read the
amended plan by hand calculation. EC1 to EC7 come from the first reading and
TA1 to TA5 from the second.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - EC1
     - Offset at ss_cold on the extracted core, |mean| + 3 sigma 5.31 mV
       against 1.71 mV on the schematic. Removing the in switches' internal
       wiring (135 fF against a 32 fF boot capacitor) from copies of the
       sign-off runs took sigma from 2.1 to 0.51 mV, and the stage outputs
       carry 90 to 114 fF.
     - serious
     - Not fixed. A switch channel on m3 and m2 in turn, 4.2 um shorter,
       took each in switch's inner wiring from 67.9 to 58.5 fF (budget
       30 fF) and the ss_cold offset from 5.31 to 3.99 mV, but ff_hot rose
       from 2.16 to 3.17 mV and the halves gained a systematic offset the
       model cannot follow, so it was withdrawn. The boost logic, with its
       nfets below the channel and its pfets above it, carries about
       39 fF, and the stage nodes keep their wiring; both are listed
       (wiring_budgets, offset). The Cc1 buses now cross at the centre
       line, so each net couples equally into both plates (0.01 fF).
     - offset row at every corner; ``make wiring`` prints the budgeted
       wiring figures from the extracted netlist of a sign-off run.
   * - EC2
     - Low power, ss_cold, vref 0.9 V: az1 closed 1.1 ns after ``ref``,
       before the reference switch had brought fs back, so a1s closed
       370 mV from its stored value; a1_close_mv read 158 mV in fast mode.
     - serious
     - az1 closes from a replica of the reference switch's boost command
       in the clock generator plus a delay (0.95 ns at ff_hot, about eleven
       Rboost·Cc1, and 3.1 ns at ss_cold, where the extracted switch's plate
       takes 1.5 ns to follow the pin), and at least 10 ns after ``ref`` in
       low power (11.9 ns at ff_hot); az2 closes with az1.
     - project rows a1_close_fast, a2_close_fast, a1_close_lowpower and
       a2_close_lowpower (10 mV) at every corner; the clkgen block bench
       prints boost_to_az1_ns and ref_to_az1_ns.
   * - EC3
     - The whole-circuit ringing figure read 917 % for the charge sharing
       of a closing short that then decayed with no further crossing, and
       would read nothing for a short that closes cleanly.
     - serious
     - Ringing is judged by the loop-step benches: the whole circuit held
       in auto-zero, 2 fF charge steps at each stage input, the stage
       output judged. They found stage 2's common-mode loop crossing its
       end value by 8.2 % at ss_cold with gm·R near 1, and stage 2's short
       went from 20 to 30 um (six fingers), which reads 0 at every corner.
     - az_ringing_fast and az_ringing_lowpower on loopstep_fast and
       loopstep_lowpower; tests/test_loopstep.py; the attempts in
       "Ringing of the auto-zero loops".
   * - EC4
     - The settle figure's worst window was the first one, which starts
       from the deck's initial state; and at ff, 85 °C, 1.62 V in low power
       a window read 0.98 because its end point sat on az2's own lift.
     - serious
     - Settle and closing figures are taken over the phases of the judged
       cycles, a cycle without exactly one az1 and one az2 closing is
       refused, and a phase ends where its gate leaves a 0.2 % band.
     - az_settle rows; pytest cases for a late lead-in phase, the lead-in
       closing distance, a doubled or missing closing and a small lift at
       the last point; the ff_hot_low low-power run (0.98 to 0.18).
   * - EC5
     - Stability had no row, though the loop-gain bench existed.
     - serious
     - loopgain_fast and loopgain_lowpower break each short of the
       extracted core and run the double-injection ac analysis.
     - az_stability_fast and az_stability_lowpower (at least 70 deg;
       84.7 deg in fast mode and 95.7 deg in low power at ss_cold on the
       extracted core); tests/test_loopgain.py.
   * - EC6
     - The switch stress bench read 2.12 V at ss, -40 °C, 1.98 V and 2.08 V
       at ff_hot.
     - serious
     - Not fixed. The bench now reads every device's gate-source,
       gate-drain and drain-source voltage apart from its body terminals
       (2.09 V and 2.13 V), set by the bottom plate dipping below vss as
       the switch opens.
     - switch_stress block bench (switch_stress in signoff/pending).
   * - EC7
     - The model bench ran ngspice under a start-up file of its own, in
       another compatibility mode than every sign-off bench.
     - minor
     - The model's runner writes no start-up file and refuses a run folder
       that holds one.
     - model_offset at every corner; tests/test_model.py.
   * - TA1
     - A closing edge taken from the boot node moves only 0.3 V at vref
       0.3 V, so no detector sees it at ss_cold.
     - serious
     - The closing follows the logic signal that commands the boost, as
       in EC2.
     - a1_close rows at vref 0.3 V in both modes.
   * - TA2
     - A 5 mV step at reltol 1e-3 leaves about 0.8 mV of tolerance against
       100 uV of allowed overshoot.
     - serious
     - The output of the kicked stage is judged, swings under 0.2 % of x1
       read zero, and the decks run at reltol 1e-5 and vntol 1 nV.
     - tests/test_loopstep.py; a run at reltol 1e-6 at ss_cold agreed
       within 0.10 % of x1 (benches/blocks/stage.md).
   * - TA3
     - Output offset storage with a hold inverter per half stores the two
       hold inverters' trip mismatch.
     - serious
     - Both latch-side plates are held at one node from one shared
       inverter, if the storage is built.
     - offset row. The storage is not built.
   * - TA4
     - A stress rule over every terminal pair fails every bootstrapped
       switch, whose gate sits near 3.2 V over a body at vss by design.
     - serious
     - The rule holds gate to source, gate to drain and drain to source at
       1.98 V, and the body terminals to the kit's own limits.
     - switch_stress block bench; measure/stress.py and its tests.
   * - TA5
     - Window pair at (0.3, 1.4) V: one core's far level lifts the shared
       inp pin by 120 to 150 mV while the other decides near its threshold.
     - serious
     - (0.3, 1.4) V joins the window rows in both modes at every corner.
     - window rows; the pair is not built yet (window_pair in
       signoff/pending).
