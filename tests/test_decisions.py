import numpy as np
import pytest

from cases import synthetic
from measure import MeasureError, decisions, stimulus

VDD = synthetic.VDD


def measured(waves, bench="fast"):
    time = waves["time"]
    return time, waves["out"], decisions.clock_edges(time, waves["clk"], VDD, bench)


def test_stimulus_matches_decks():
    assert [stimulus.level_volts(level, 0.9) for level in stimulus.DECISION_LEVELS[:5]] == \
        pytest.approx([0.905, 0.895, 0.3, 0.905, 1.4])
    assert stimulus.far_lo(0.3) == 1.4 and stimulus.far_hi(1.4) == 0.3
    assert len(stimulus.nominal_edges("fast")) == 13
    assert len(stimulus.nominal_edges("lowpower")) == 13
    assert len(stimulus.nominal_edges("inp_timing_lowpower")) == 13
    assert len(stimulus.nominal_edges("offset")) == 40
    assert len(stimulus.nominal_edges("model_stair")) == 24
    assert len(stimulus.nominal_edges("startup")) == 15
    assert stimulus.level_change_ns("fast", 1) == 23.0
    assert stimulus.STAIR_LEVELS[2] == -8.0 and stimulus.STAIR_LEVELS[-1] == 8.0
    assert stimulus.MODEL_STAIR_LEVELS[2] == -2.5 and stimulus.MODEL_STAIR_LEVELS[-1] == 2.5


@pytest.mark.parametrize("vref", [0.3, 0.9, 1.4])
def test_clean_record_has_no_errors(vref):
    time, out, edges = measured(synthetic.record(vref=vref, loops=False))
    assert np.allclose(edges, np.array(stimulus.nominal_edges("fast")) + synthetic.BUFFER_NS)
    assert decisions.count_errors(time, out, edges, "fast", vref, VDD) == 0


@pytest.mark.parametrize("vref", [0.3, 0.9, 1.4])
def test_flipped_output_is_all_wrong(vref):
    time, out, edges = measured(synthetic.record(vref=vref, flip=True, loops=False))
    assert decisions.count_errors(time, out, edges, "fast", vref, VDD) == 10


def test_one_wrong_and_one_late_decision():
    expected = decisions.expected_at_edges("fast", 0.9)
    expected[7] = 1 - expected[7]
    time, out, edges = measured(synthetic.record(decisions=expected, loops=False))
    assert decisions.wrong_decisions(time, out, edges, "fast", 0.9, VDD) == [7]

    # right by the next edge but not 2 ns after its own
    time, out, edges = measured(synthetic.record(delays={6: 2.5}, loops=False))
    assert decisions.wrong_decisions(time, out, edges, "fast", 0.9, VDD) == [6]


def test_unjudged_edges_do_not_count():
    expected = decisions.expected_at_edges("fast", 0.9)
    expected[1], expected[2] = 1 - expected[1], 1 - expected[2]
    time, out, edges = measured(synthetic.record(decisions=expected, loops=False))
    assert decisions.count_errors(time, out, edges, "fast", 0.9, VDD) == 0


@pytest.mark.parametrize("vref, toggling", [(0.3, [6, 10, 11, 12]), (0.9, [4, 6, 11, 12]), (1.4, [4, 8, 11, 12])])
def test_toggling_edges_follow_vref(vref, toggling):
    assert decisions.toggling_edges("fast", vref) == toggling


def test_delay_of_a_clean_record():
    time, out, edges = measured(synthetic.record(loops=False))
    assert decisions.worst_delay(time, out, edges, "fast", 0.9, VDD) == pytest.approx(0.8, abs=0.01)


@pytest.mark.parametrize("slow_edge", [4, 12])
def test_one_slow_decision_sets_the_delay(slow_edge):
    time, out, edges = measured(synthetic.record(delays={slow_edge: 1.7, 7: 5.0}, loops=False))
    delays = decisions.delays(time, out, edges, "fast", 0.9, VDD)
    assert sorted(delays) == [4, 6, 11, 12]
    assert max(delays.values()) == pytest.approx(1.7, abs=0.01)


def test_missing_transition_reports_the_period():
    expected = decisions.expected_at_edges("fast", 0.9)
    expected[11] = expected[10]
    time, out, edges = measured(synthetic.record(decisions=expected, loops=False))
    assert decisions.worst_delay(time, out, edges, "fast", 0.9, VDD) == 20.0


def test_delay_needs_a_toggling_decision(monkeypatch):
    monkeypatch.setitem(stimulus.BENCHES["fast"], "judged", [3, 5])
    time, out, edges = measured(synthetic.record(loops=False))
    with pytest.raises(MeasureError, match="toggles"):
        decisions.worst_delay(time, out, edges, "fast", 0.9, VDD)


def test_wrong_edge_count_is_refused():
    edges = synthetic.edges("fast")
    waves = synthetic.record(clock_edges=edges[:-1], loops=False)
    with pytest.raises(MeasureError, match="12 clock edges"):
        decisions.clock_edges(waves["time"], waves["clk"], VDD, "fast")

    waves["clk"] = waves["clk"] * 0
    with pytest.raises(MeasureError, match="0 clock edges"):
        decisions.clock_edges(waves["time"], waves["clk"], VDD, "fast")


def test_shifted_clock_is_refused():
    edges = synthetic.edges("fast")
    edges[5] += 7.0
    waves = synthetic.record(clock_edges=edges, loops=False)
    with pytest.raises(MeasureError, match="nominal"):
        decisions.clock_edges(waves["time"], waves["clk"], VDD, "fast")


def test_output_is_read_against_the_supply_wave():
    time = np.array([0.0, 10.0])
    out = np.array([0.5, 0.5])
    assert list(decisions.logic_at(time, out, np.array([5.0]), VDD)) == [0]
    assert list(decisions.logic_at(time, out, np.array([5.0]), np.array([0.8, 0.8]))) == [1]


def startup_cycles(waves):
    time, out, edges = measured(waves, "startup")
    return decisions.startup_cycles(time, out, waves["vdd"], edges, "startup", 0.9)


@pytest.mark.parametrize("wrong, cycles", [([], 0), ([2, 4], 0), ([5], 1), ([7], 3), ([7, 5], 3), ([14], 10)])
def test_startup_cycles(wrong, cycles):
    expected = decisions.expected_at_edges("startup", 0.9)
    for k in wrong:
        expected[k] = 1 - expected[k]
    assert startup_cycles(synthetic.record("startup", decisions=expected, loops=False)) == cycles


def test_startup_flipped_output():
    assert startup_cycles(synthetic.record("startup", flip=True, loops=False)) == 10
