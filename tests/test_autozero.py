import numpy as np
import pytest

from cases import synthetic
from measure import MeasureError, autozero, decisions
from measure.raw import Record

VDD = synthetic.VDD
TRIP = synthetic.TRIP
STEP = 0.01


def quiet_record():
    """Fast-mode phases with every loop node at rest, so one node can be set per test."""
    time = np.arange(0, 245.005, STEP)
    edges = synthetic.edges("fast")
    waves = {"time": time}
    waves.update(synthetic.loop_waves(time, "fast", edges, decisions.expected_at_edges("fast", 0.9), VDD))
    for node in ("a1s", "y1s", "a1r", "y1r", "a2s", "y2s", "a2r", "y2r"):
        waves[node] = np.full_like(time, TRIP)
    return waves


def stage1_phases():
    return synthetic.phase_times("fast", synthetic.AZ1, 245.0)


def test_phases_run_from_the_closing_to_the_opening_edge():
    waves = quiet_record()
    found = autozero.phases(waves["time"], waves["az1"], VDD)
    assert np.allclose(found, stage1_phases(), atol=STEP * 1.01)
    assert len(found) == 12
    start, end = found[0]
    assert start == pytest.approx(1.1 + 2.0) and end == pytest.approx(1.1 + 10.15 - 0.05, abs=STEP * 1.01)
    start, end = autozero.phases(waves["time"], waves["az2"], VDD)[0]
    assert start == pytest.approx(1.1 + 2.5) and end == pytest.approx(1.1 + 11.2 - 0.05, abs=STEP * 1.01)


def test_phase_ends_before_the_drivers_lift_of_the_gate():
    waves = quiet_record()
    time = waves["time"]
    lifted = waves["az1"].copy()
    first_fall = 1.1 + 10.15 - 0.05
    lifted[(time > first_fall - 0.1) & (time < first_fall + 0.02)] += 0.025
    start, end = autozero.phases(time, lifted, VDD)[0]
    assert end == pytest.approx(first_fall - 0.1, abs=STEP * 1.01)


def test_small_lift_at_the_last_point_is_not_settling():
    # a lift of 0.45 % of vdd on the last point before the fall, which moves y2r by 1.1 mV
    waves = quiet_record()
    time = waves["time"]
    lifted = waves["az2"].copy()
    falls = [end for _, end in synthetic.phase_times("fast", synthetic.AZ2, 245.0)]
    kick = np.zeros_like(time)
    for fall in falls:
        last = (time > fall - 0.015) & (time < fall + 0.005)
        lifted[last] += 0.0045 * VDD
        kick[last] = 1.1e-3
    waves["az2"] = lifted
    waves["y2r"] = waves["y2r"] + kick
    settle, _ = autozero.loop_figures(time, waves, VDD)
    assert settle == pytest.approx(0.0, abs=1e-9)

    phases = autozero.phases(time, lifted, VDD, waves["az2b"])
    assert phases[0][1] == pytest.approx(falls[0] - 0.02, abs=STEP * 1.01)


def test_phase_that_never_closes_fully_is_refused():
    waves = quiet_record()
    with pytest.raises(MeasureError, match="0.98 vdd"):
        autozero.phases(waves["time"], waves["az1"] * 0.95, VDD)


def stage2_parts(waves):
    splits = [end for _, end in autozero.phases(waves["time"], waves["az1"], VDD)]
    first = synthetic.phase_times("fast", synthetic.AZ2, 245.0)[0]
    return (first[0], splits[0]), (splits[0], first[1])


def kicked(time, starts, step, tau, overshoot=0.0):
    """Kicks that start just after each of the given times and settle back."""
    kick = np.zeros_like(time)
    for start in starts:
        after = time > start
        kick[after] += synthetic.settling(time[after] - start, step, overshoot, tau)
    return kick


def test_stage2_phase_is_split_where_stage1_phase_ends():
    waves = quiet_record()
    windows = autozero.judged_windows(waves["time"], waves, VDD)
    assert windows["az1"] == autozero.phases(waves["time"], waves["az1"], VDD)
    assert len(windows["az2"]) == 24
    (start, split), (resume, end) = windows["az2"][:2]
    assert start == pytest.approx(1.1 + 2.5) and end == pytest.approx(1.1 + 11.2 - 0.05, abs=STEP * 1.01)
    assert split == resume == pytest.approx(1.1 + 10.15 - 0.05, abs=STEP * 1.01)


def test_stage2_phase_without_a_stage1_end_is_judged_whole():
    waves = quiet_record()
    time = waves["time"]
    waves["az1"] = np.where(time < 100, waves["az1"], 0.0)
    windows = autozero.judged_windows(time, waves, VDD)
    whole = autozero.phases(time, waves["az2"], VDD)
    assert len(windows["az2"]) == len(whole) + 5
    assert windows["az2"][-1] == whole[-1]
    assert windows["az2"][-2] == whole[-2]


@pytest.mark.parametrize("tau, passes", [(0.15, True), (0.5, False)])
def test_kick_at_the_end_of_stage1_phase_is_judged_in_part_two(tau, passes):
    waves = quiet_record()
    time = waves["time"]
    splits = [end for _, end in autozero.phases(time, waves["az1"], VDD)]
    waves["a2s"] = waves["a2s"] + kicked(time, splits, 0.05, tau)
    settle, _ = autozero.loop_figures(time, waves, VDD)

    # the end value of part two still carries the kick's tail
    (_, split), (_, end) = stage2_parts(waves)
    length = end - split
    expected = -tau * np.log(1e-3 / 0.05 + np.exp(-length / tau)) / length
    assert settle == pytest.approx(expected, rel=0.02)
    assert (settle < 0.8) == passes


def test_lift_of_the_stage1_gate_is_not_a_kick():
    waves = quiet_record()
    time = waves["time"]
    lifted = waves["az1"].copy()
    falls = [end for _, end in stage1_phases()]
    for fall in falls:
        lifted[(time > fall - 0.1) & (time < fall + 0.02)] += 0.025
    waves["az1"] = lifted

    # stage 2 follows the lift by 5 mV and settles from it in 0.16 ns
    lifts = [fall - 0.1 for fall in falls]
    waves["y2r"] = waves["y2r"] + kicked(time, lifts, 0.005, 0.1)
    settle, _ = autozero.loop_figures(time, waves, VDD)
    (_, split), (_, end) = stage2_parts(waves)
    assert split == pytest.approx(lifts[0], abs=STEP * 1.01)
    assert settle == pytest.approx((0.1 * np.log(5) + lifts[0] - split) / (end - split), abs=0.01)


@pytest.mark.parametrize("tau, worst", [(0.05, "first"), (0.15, "second")])
def test_worst_part_is_found_first_or_last(tau, worst):
    waves = quiet_record()
    time = waves["time"]
    stage2 = synthetic.phase_times("fast", synthetic.AZ2, 245.0)
    splits = [end for _, end in autozero.phases(time, waves["az1"], VDD)]
    waves["a2s"] = synthetic.az_node(time, stage2, [TRIP + 0.3] * 13) + kicked(time, splits, 0.05, tau)
    settle, _ = autozero.loop_figures(time, waves, VDD)

    (start, split), (_, end) = stage2_parts(waves)
    one = 0.5 * np.log(300) / (split - start)
    two = -tau * np.log(1e-3 / 0.05 + np.exp(-(end - split) / tau)) / (end - split)
    assert (one > two) == (worst == "first")
    assert settle == pytest.approx(max(one, two), rel=0.02)


def test_the_shorts_own_opening_edge_is_not_settling():
    waves = quiet_record()
    time = waves["time"]
    phases = stage1_phases()
    # 20 mV of injection from the gate's fall, after the last point of the settled gate
    kick = np.zeros_like(time)
    for _, end in phases:
        kick[(time > end + 0.005) & (time < end + 0.2)] = 0.02
    waves["a1s"] = synthetic.az_node(time, phases, [TRIP + 0.3] * 13) + kick
    settle, _ = autozero.loop_figures(time, waves, VDD)
    start, end = phases[0]
    assert settle == pytest.approx(synthetic.TAU_NS * np.log(0.3 / 1e-3) / (end - start), rel=0.02)


@pytest.mark.parametrize("late", [1, 2])
def test_lead_in_phase_that_settles_late_is_left_out(late):
    waves = quiet_record()
    time = waves["time"]
    phases = stage1_phases()
    taus = [0.2] * len(phases)
    taus[late] = 2.0
    node = np.full_like(time, TRIP)
    for (start, end), tau in zip(phases, taus):
        inside = (time >= start) & (time <= end)
        node[inside] += 0.3 * np.exp(-(time[inside] - start) / tau)
    waves["a1s"] = node
    after = autozero.first_judged_ns(synthetic.edges("fast"), "fast")
    settle, _ = autozero.loop_figures(time, waves, VDD, after)
    whole, _ = autozero.loop_figures(time, waves, VDD)

    start, end = phases[late]
    slow = -2.0 * np.log(1e-3 / 0.3 + np.exp(-(end - start) / 2.0)) / (end - start)
    assert whole == pytest.approx(slow, rel=0.02)
    if late == 1:
        quick = 0.2 * np.log(0.3 / 1e-3) / (end - start)
        assert settle == pytest.approx(quick, rel=0.05)
    else:
        assert settle == pytest.approx(slow, rel=0.02)


@pytest.mark.parametrize("tau, step", [(0.5, 0.3), (1.0, 0.3), (0.5, -0.8)])
def test_settle_ratio_of_an_exponential(tau, step):
    time = np.arange(0, 20, STEP)
    values = TRIP + step * np.exp(-(time - 2) / tau) * (time >= 2) + step * (time < 2)
    # the end value still carries step * exp(-8 / tau)
    expected = -tau * np.log(1e-3 / abs(step) + np.exp(-8.0 / tau)) / 8.0
    assert autozero.settle_ratio(time, values, 2.0, 10.0) == pytest.approx(expected, rel=2e-3)
    assert autozero.overshoot(time, values, 2.0, 10.0) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("fraction", [0.05, 0.10, 0.20])
@pytest.mark.parametrize("step", [0.3, -0.3])
def test_overshoot_of_a_ringing_step(fraction, step):
    time = np.arange(0, 20, STEP)
    values = TRIP + synthetic.settling(np.clip(time - 2, 0, None), step, fraction)
    assert autozero.overshoot(time, values, 2.0, 12.0) == pytest.approx(100 * fraction, abs=0.5)


def ringing_wave(shape, amplitude):
    time = np.arange(0, 20, STEP)
    t = np.clip(time - 2, 0, None)
    if shape == "sinusoid":
        deviation = synthetic.damped_sinusoid(t, amplitude, 0.5, 3.0)
    elif shape == "step":
        deviation = synthetic.step_response(t, amplitude, 0.78, 3.0)
    else:
        deviation = synthetic.two_exponential(t, amplitude)
    return time, TRIP + deviation


@pytest.mark.parametrize("amplitude", [0.3, -0.3])
@pytest.mark.parametrize("shape, expected", [("sinusoid", 16.3), ("step", 2.0), ("overdamped", 0.0)])
def test_ringing_of_second_order_and_overdamped_loops(shape, expected, amplitude):
    time, values = ringing_wave(shape, amplitude)
    assert autozero.overshoot(time, values, 2.0, 14.0) == pytest.approx(expected, abs=0.05)


def test_overdamped_response_does_cross_its_end_value():
    time, values = ringing_wave("overdamped", 0.3)
    assert (values - TRIP).min() < -0.03
    assert np.count_nonzero(np.diff(np.sign(values - TRIP)) != 0) == 1


def test_swing_back_ends_at_the_next_crossing():
    time, values = ringing_wave("sinusoid", 0.3)
    # a later bump on the same side as the swing back, after the node has crossed again
    bump = 0.02 * np.exp(-((time - 9) / 0.3) ** 2)
    assert autozero.overshoot(time, values + bump, 2.0, 14.0) == pytest.approx(16.3, abs=0.05)


def test_swing_past_under_1_mv_gives_zero():
    time = np.arange(0, 20, STEP)
    t = np.clip(time - 2, 0, None)
    values = TRIP + synthetic.step_response(t, 0.3, 0.9, 3.0)
    swing = -(values - values[-1])[time > 2].min()
    assert 0 < swing < 1e-3
    assert autozero.overshoot(time, values, 2.0, 14.0) == 0.0


def test_small_phases_give_no_overshoot(capsys):
    time = np.arange(0, 20, STEP)
    values = TRIP + synthetic.settling(np.clip(time - 2, 0, None), 0.04, 0.3)
    assert autozero.overshoot(time, values, 2.0, 12.0) is None

    waves = quiet_record()
    settle, ringing = autozero.loop_figures(waves["time"], waves, VDD)
    assert settle == 0.0 and ringing is None
    assert "50 mV" in capsys.readouterr().err


@pytest.mark.parametrize("worst", [0, 11])
@pytest.mark.parametrize("node", ["a1s", "y1r"])
def test_worst_phase_is_found_first_or_last(worst, node):
    waves = quiet_record()
    phases = stage1_phases()
    holds = [TRIP + 0.1] * 13
    holds[worst] = TRIP + 0.6
    waves[node] = synthetic.az_node(waves["time"], phases, holds, overshoots={11 - worst: 0.12})
    settle, ringing = autozero.loop_figures(waves["time"], waves, VDD)

    start, end = phases[worst]
    assert settle == pytest.approx(0.5 * np.log(600) / (end - start), rel=2e-3)
    assert ringing == pytest.approx(12.0, abs=0.5)


@pytest.mark.parametrize("first, last", [(0.05, 0.12), (0.12, 0.05)])
def test_worst_ringing_over_phases_first_or_last(first, last):
    waves = quiet_record()
    waves["a1s"] = synthetic.az_node(waves["time"], stage1_phases(), [TRIP + 0.3] * 13,
                                     overshoots={0: first, 11: last})
    _, ringing = autozero.loop_figures(waves["time"], waves, VDD)
    assert ringing == pytest.approx(100 * max(first, last), abs=0.05)


@pytest.mark.parametrize("first, last", [(0.05, 0.12), (0.12, 0.05)])
def test_worst_ringing_over_nodes_first_or_last(first, last):
    waves = quiet_record()
    stage2 = synthetic.phase_times("fast", synthetic.AZ2, 245.0)
    waves["a1s"] = synthetic.az_node(waves["time"], stage1_phases(), [TRIP + 0.3] * 13, overshoots={3: first})
    waves["y2r"] = synthetic.az_node(waves["time"], stage2, [TRIP - 0.3] * 13, overshoots={3: last})
    _, ringing = autozero.loop_figures(waves["time"], waves, VDD)
    assert ringing == pytest.approx(100 * max(first, last), abs=0.05)


@pytest.mark.parametrize("first, last", [(0.05, 0.12), (0.12, 0.05)])
def test_worst_ringing_over_parts_first_or_last(first, last):
    waves = quiet_record()
    time = waves["time"]
    stage2 = synthetic.phase_times("fast", synthetic.AZ2, 245.0)
    splits = [end for _, end in autozero.phases(time, waves["az1"], VDD)]
    waves["a2s"] = (synthetic.az_node(time, stage2, [TRIP + 0.3] * 13, overshoots={0: first})
                    + kicked(time, splits[:1], -0.08, 0.1, overshoot=last))
    _, ringing = autozero.loop_figures(time, waves, VDD)
    assert ringing == pytest.approx(100 * max(first, last), abs=0.05)


def test_second_stage_nodes_use_az2():
    waves = quiet_record()
    phases = synthetic.phase_times("fast", synthetic.AZ2, 245.0)
    waves["a2r"] = synthetic.az_node(waves["time"], phases, [TRIP + 0.3] * 13)
    settle, _ = autozero.loop_figures(waves["time"], waves, VDD)
    start, split = stage2_parts(waves)[0]
    assert settle == pytest.approx(0.5 * np.log(300) / (split - start), rel=2e-3)


def test_loop_figures_refuse_missing_or_garbled_records():
    waves = quiet_record()
    del waves["y2r"]
    with pytest.raises(MeasureError, match="y2r"):
        autozero.loop_figures(waves["time"], Record("fast.raw", waves), VDD)

    waves = quiet_record()
    waves["az1"] = waves["az1"] * 0.95
    with pytest.raises(MeasureError, match="0.98 vdd"):
        autozero.loop_figures(waves["time"], waves, VDD)

    waves = quiet_record()
    waves["az1"] = waves["az2"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="no complete auto-zero phase"):
        autozero.loop_figures(waves["time"], waves, VDD)


def full_record(**options):
    waves = synthetic.record(**options)
    edges = decisions.clock_edges(waves["time"], waves["clk"], VDD, "fast")
    return waves, edges


def test_full_record_extras():
    waves, edges = full_record()
    figures = autozero.extras(waves["time"], waves, edges, "fast", 0.9, VDD)
    assert figures["strobe_diff_min_mv"] == pytest.approx(200.0, abs=0.1)
    assert figures["strobe_cm_min_v"] == pytest.approx(0.9, abs=1e-4)
    assert figures["a1_close_mv"] == pytest.approx(20.0, abs=0.01)
    assert figures["a2_close_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["vref_error_mv"] == 0.0


@pytest.mark.parametrize("first, last", [(0.03, 0.1), (0.1, 0.03), (-0.02, 0.1), (0.1, -0.02)])
def test_strobe_difference_worst_first_or_last(first, last):
    waves, edges = full_record()
    expected = decisions.expected_at_edges("fast", 0.9)
    near = [4, 6, 8, 10, 11, 12]
    size = {k: 0.1 for k in near}
    size[near[0]], size[near[-1]] = first, last
    holds = [VDD] + [TRIP + (size.get(k, 0.1) * (1 if expected[k] else -1)) for k in range(1, 13)] + [TRIP]
    waves["y2s"] = synthetic.az_node(waves["time"], synthetic.phase_times("fast", synthetic.AZ2, 245.0), holds)
    waves["y2r"] = np.full_like(waves["time"], TRIP)
    figures = autozero.strobe_figures(waves["time"], waves, edges, "fast", 0.9, VDD)
    assert figures["strobe_diff_min_mv"] == pytest.approx(1e3 * min(first, last), abs=0.1)
    assert figures["strobe_cm_max_v"] == pytest.approx(TRIP + 0.05, abs=1e-4)


@pytest.mark.parametrize("errors, worst", [({1: 0.4, 10: -0.7}, -0.7), ({1: -0.7, 10: 0.4}, -0.7),
                                           ({1: 0.7, 10: -0.4}, 0.7), ({1: -0.4, 10: 0.7}, 0.7)])
def test_vref_error_keeps_its_sign(errors, worst):
    waves, _ = full_record(vref_errors_mv=errors)
    assert autozero.vref_error_mv(waves["time"], waves, VDD) == pytest.approx(worst, abs=1e-6)


def judged_from(edges):
    return autozero.first_judged_ns(edges, "fast")


@pytest.mark.parametrize("worst", [2, 11])
def test_close_distance_worst_first_or_last(worst):
    holds = [0.0] + [TRIP + 0.02] * 13
    holds[worst] = TRIP - 0.05
    waves, edges = full_record(az1_holds=holds)
    distance = autozero.close_distance_mv(waves["time"], waves, VDD, "az1", judged_from(edges))
    assert distance == pytest.approx(50.0, abs=0.01)


def test_close_distance_leaves_out_the_lead_in_cycles():
    holds = [0.0] + [TRIP + 0.02] * 13
    holds[1] = TRIP - 0.3
    waves, edges = full_record(az1_holds=holds)
    after = judged_from(edges)
    assert after == pytest.approx(edges[2])
    assert autozero.close_distance_mv(waves["time"], waves, VDD, "az1", after) == pytest.approx(20.0, abs=0.01)
    assert autozero.close_distance_mv(waves["time"], waves, VDD, "az1", edges[1]) == pytest.approx(300.0, abs=0.01)


@pytest.mark.parametrize("switch", ["az1", "az2"])
def test_cycle_with_a_second_or_no_closing_is_refused(switch):
    waves, edges = full_record()
    autozero.check_closings(waves["time"], waves, edges, VDD)
    time = waves["time"]

    doubled = dict(waves)
    glitch = (time > edges[5] + 4.0) & (time < edges[5] + 4.5)
    doubled[switch] = np.where(glitch, 0.0, waves[switch])
    with pytest.raises(MeasureError, match="%s closes 2 times" % switch):
        autozero.check_closings(time, doubled, edges, VDD)

    missing = dict(waves)
    missing[switch] = np.where((time > edges[7]) & (time < edges[8]), 0.0, waves[switch])
    with pytest.raises(MeasureError, match="%s closes 0 times" % switch):
        autozero.check_closings(time, missing, edges, VDD)


def test_overshoot_counts_only_after_the_largest_excursion():
    time = np.arange(0, 20, STEP)
    kick = -0.03 * np.exp(-((time - 3) / 0.3) ** 2)
    step = 0.3 * np.exp(-np.clip(time - 4, 0, None) / 0.5) * (time >= 4)
    values = TRIP + kick + step
    assert autozero.overshoot(time, values, 2.0, 12.0) == pytest.approx(0.0, abs=1e-6)
    assert autozero.overshoot(time, TRIP - kick - step, 2.0, 12.0) == pytest.approx(0.0, abs=1e-6)


def test_close_distance_ignores_what_both_halves_share():
    waves, edges = full_record()
    common = np.where(waves["az1"] > VDD / 2, 0.0, 0.3)
    waves["a1s"] = waves["a1s"] + common
    waves["a1r"] = waves["a1r"] + common
    assert autozero.close_distance_mv(waves["time"], waves, VDD, "az1", judged_from(edges)) == pytest.approx(20.0, abs=0.01)


def test_close_distance_sees_the_reference_half_too():
    waves, edges = full_record()
    waves["a1s"], waves["a1r"] = waves["a1r"], waves["a1s"]
    assert autozero.close_distance_mv(waves["time"], waves, VDD, "az1", judged_from(edges)) == pytest.approx(20.0, abs=0.01)


def test_phase_ends_where_the_complement_gate_moves_first():
    waves = quiet_record()
    time = waves["time"]
    first_fall = 1.1 + 10.15 - 0.05
    early = (time > first_fall - 0.3) & (time < first_fall + 0.1)
    complement = waves["az1b"].copy()
    complement[early] = np.maximum(complement[early], 0.4)
    start, end = autozero.phases(time, waves["az1"], VDD, complement)[0]
    assert end == pytest.approx(first_fall - 0.3, abs=STEP * 1.01)
    start, end = autozero.phases(time, waves["az1"], VDD, waves["az1b"])[0]
    assert end == pytest.approx(first_fall, abs=STEP * 1.01)


def test_loop_figures_refuse_a_record_without_the_complement_gate():
    waves = quiet_record()
    del waves["az2b"]
    with pytest.raises(MeasureError, match="az2b"):
        autozero.loop_figures(waves["time"], Record("fast.raw", waves), VDD)
