import numpy as np
import pytest

from cases import synthetic
from measure import MeasureError, autozero, decisions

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


def test_phase_that_never_closes_fully_is_refused():
    waves = quiet_record()
    with pytest.raises(MeasureError, match="0.98 vdd"):
        autozero.phases(waves["time"], waves["az1"] * 0.95, VDD)


def test_movement_after_the_clock_edge_counts_until_the_short_opens():
    waves = quiet_record()
    time = waves["time"]
    phases = synthetic.phase_times("fast", synthetic.AZ2, 245.0)
    # a2s is kicked by 5 mV 0.3 ns after the falling clock edge and has not recovered when az2 opens
    kick = np.zeros_like(time)
    for edge in synthetic.edges("fast"):
        kick[(time > edge + 10.3) & (time < edge + 11.0)] = 0.005
    waves["a2s"] = waves["a2s"] + kick
    settle, _ = autozero.loop_figures(time, waves, VDD)
    start, end = phases[0]
    assert settle == pytest.approx((1.1 + 11.0 - start) / (end - start), abs=0.002)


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


def test_second_stage_nodes_use_az2():
    waves = quiet_record()
    phases = synthetic.phase_times("fast", synthetic.AZ2, 245.0)
    waves["a2r"] = synthetic.az_node(waves["time"], phases, [TRIP + 0.3] * 13)
    settle, _ = autozero.loop_figures(waves["time"], waves, VDD)
    start, end = phases[0]
    assert settle == pytest.approx(0.5 * np.log(300) / (end - start), rel=2e-3)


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


@pytest.mark.parametrize("worst", [1, 11])
def test_close_distance_worst_first_or_last(worst):
    holds = [0.0] + [TRIP + 0.02] * 13
    holds[worst] = TRIP - 0.05
    waves, _ = full_record(az1_holds=holds)
    assert autozero.close_distance_mv(waves["time"], waves, VDD, "az1") == pytest.approx(50.0, abs=0.01)


def test_overshoot_counts_only_after_the_largest_excursion():
    time = np.arange(0, 20, STEP)
    kick = -0.03 * np.exp(-((time - 3) / 0.3) ** 2)
    step = 0.3 * np.exp(-np.clip(time - 4, 0, None) / 0.5) * (time >= 4)
    values = TRIP + kick + step
    assert autozero.overshoot(time, values, 2.0, 12.0) == pytest.approx(0.0, abs=1e-6)
    assert autozero.overshoot(time, TRIP - kick - step, 2.0, 12.0) == pytest.approx(0.0, abs=1e-6)
