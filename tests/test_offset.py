import numpy as np
import pytest

from cases import synthetic
from measure import MeasureError, decisions, offset, stimulus

VDD = synthetic.VDD
LEVELS = np.array(stimulus.STAIR_LEVELS)


def record_offset(**options):
    waves = synthetic.record("offset", loops=False, **options)
    time = waves["time"]
    edges = decisions.clock_edges(time, waves["clk"], VDD, "offset")
    return offset.offset_mv(time, waves["out"], edges, VDD)


@pytest.mark.parametrize("threshold, edge", [(-2.1, -2.125), (1.9, 1.875), (5.3, 5.0), (-6.8, -7.0)])
def test_clean_stair_gives_the_edge_exactly(threshold, edge):
    assert record_offset(threshold_mv=threshold) == edge


def test_flipped_polarity_is_refused():
    with pytest.raises(MeasureError, match="lead-in"):
        record_offset(threshold_mv=0.8, flip=True)


@pytest.mark.parametrize("threshold", [20.0, -20.0])
def test_stair_without_an_edge_is_refused(threshold):
    with pytest.raises(MeasureError):
        record_offset(threshold_mv=threshold)


def test_lowest_and_highest_levels_are_checked():
    base = (LEVELS > 0.1).astype(int)
    low = base.copy()
    low[stimulus.STAIR_LEAD_IN] = 1
    with pytest.raises(MeasureError, match="lowest"):
        offset.stair_offset(LEVELS, low)
    high = base.copy()
    high[-1] = 0
    with pytest.raises(MeasureError, match="highest"):
        offset.stair_offset(LEVELS, high)


def test_noisy_transition_balances_ones_below_and_zeros_above():
    levels = [-1.0, -0.5, 0.0, 0.5, 1.0]
    assert offset.transition(levels, [0, 1, 0, 1, 1]) == -0.25
    assert offset.transition(levels, [0, 0, 1, 0, 1]) == 0.25


def test_repeated_level_is_interpolated():
    assert offset.transition([-1.0, 0.0, 0.0, 1.0], [0, 1, 0, 1]) == 0.0
    assert offset.transition([-1.0, 0.0, 0.0, 0.0, 1.0], [0, 1, 1, 0, 1]) == pytest.approx(-1 / 6)


def test_decisions_are_read_half_a_period_after_the_edge():
    # 9 ns output delay, so a read 2 ns after the edge would see the previous decision
    assert record_offset(threshold_mv=1.9, delays={k: 9.0 for k in range(1, len(LEVELS) + 1)}) == 1.875


def stair_with(first_two):
    clean = [None] + [int(level > 1.9) for level in stimulus.STAIR_LEVELS]
    clean[1], clean[2] = first_two
    return clean


def test_warm_up_decision_is_not_judged():
    assert record_offset(decisions=stair_with((1, 0))) == 1.875


def test_first_judged_lead_in_is_checked():
    with pytest.raises(MeasureError, match="lead-in"):
        record_offset(decisions=stair_with((0, 1)))
