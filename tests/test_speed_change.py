import numpy as np
import pytest

from cases import synthetic
from measure import MeasureError, decisions, post, stimulus
from measure.raw import read_raw
from measure.speed_change import speed_change_figures

VDD = synthetic.VDD
VREF = 0.9
BENCH = "speed_change"
UP, DOWN = stimulus.SPEED_UP_EDGE, stimulus.SPEED_DOWN_EDGE


def record(wrong=(), mask=2, up=UP, down=DOWN, reset_mask=3):
    """Waves of a speed-change run: wrong lists the edges whose decision is wrong, mask the
    decisions that skiaz_ctrl hides from each applying edge on."""
    clock = synthetic.edges(BENCH)
    time = np.arange(0.0, stimulus.BENCHES[BENCH]["stop_ns"] + 0.025, 0.05)
    periods = list(np.diff(clock)) + [200.0]
    expected = decisions.expected_at_edges(BENCH, VREF)
    made = [None] + [expected[k] ^ int(k in wrong) for k in range(1, len(clock))]

    waves = {"time": time}
    waves["clk"] = synthetic.logic(time, [(e, 1) for e in clock] + [(e + p / 2, 0) for e, p in zip(clock, periods)])
    waves["out"] = synthetic.logic(time, [(clock[k] + 0.8, made[k]) for k in range(1, len(clock))])
    waves["speed"] = synthetic.logic(time, [(clock[up] + 0.4, 1), (clock[down] + 0.4, 0)])

    hidden = set(range(0, reset_mask)) | set(range(up, up + mask)) | set(range(down, down + mask))
    captures = range(1, len(clock))
    waves["result"] = synthetic.logic(time, [(clock[c] + 0.5, made[c - 1] or 0) for c in captures])
    waves["valid"] = synthetic.logic(time, [(clock[c] + 0.5, int(c - 1 not in hidden)) for c in captures])
    return waves


def figures(waves):
    time = waves["time"]
    edges = decisions.clock_edges(time, waves["clk"], VDD, BENCH)
    return speed_change_figures(time, waves, edges, VREF, VDD)


def test_schedule():
    edges = np.array(stimulus.nominal_edges(BENCH))
    assert len(edges) == 14 and UP == 3 and DOWN == 11
    assert np.all(np.diff(edges)[:UP] == 200.0) and np.all(np.diff(edges)[UP:9] == 20.0)
    assert np.all(np.diff(edges)[9:] == 200.0)
    assert stimulus.SPEED_REQUEST_NS == (251.0, 771.0)
    assert stimulus.level_change_ns(BENCH, UP + 1) == edges[UP + 1] + 2.0
    assert [stimulus.is_near(stimulus.SPEED_LEVELS[k - 1]) for k in (UP, DOWN)] == [True, True]


def test_clean_run():
    assert figures(record()) == {"first_valid_up": 0, "first_valid_down": 0, "unmasked_errors": 0, "errors": 0}


def test_wrong_decisions_after_each_change():
    result = figures(record(wrong=(UP, UP + 1, DOWN + 1), mask=1))
    assert result["first_valid_up"] == 2
    assert result["first_valid_down"] == 2
    assert result["unmasked_errors"] == 2
    assert result["errors"] == 3
    assert figures(record(wrong=(UP, UP + 1, DOWN + 1), mask=2))["unmasked_errors"] == 0


def test_directions_kept_apart():
    assert figures(record(wrong=(UP,)))["first_valid_up"] == 1
    assert figures(record(wrong=(UP,)))["first_valid_down"] == 0
    assert figures(record(wrong=(DOWN,)))["first_valid_up"] == 0
    assert figures(record(wrong=(DOWN,)))["first_valid_down"] == 1


def test_short_mask_lets_an_error_through():
    assert figures(record(wrong=(UP + 1,), mask=2))["unmasked_errors"] == 0
    assert figures(record(wrong=(UP + 1,), mask=1))["unmasked_errors"] == 1
    assert figures(record(wrong=(UP + 1,), mask=1))["first_valid_up"] == 2


def test_fast_clock_before_speed_reads_one_fails():
    with pytest.raises(MeasureError, match="5 MHz"):
        figures(record(up=UP + 1))


def test_speed_that_never_changes_back_fails():
    waves = record()
    waves["speed"] = synthetic.logic(waves["time"], [(synthetic.edges(BENCH)[UP] + 0.4, 1)])
    with pytest.raises(MeasureError, match="expected one of each"):
        figures(waves)


def test_truncated_and_incomplete_records_fail(tmp_path):
    waves = record()
    synthetic.write_raw(tmp_path / "speed_change.raw", waves)
    assert read_raw(tmp_path / "speed_change.raw")["valid"].shape == waves["time"].shape
    assert post.measure(BENCH, tmp_path, VDD, VREF)["errors"] == 0

    data = (tmp_path / "speed_change.raw").read_bytes()
    (tmp_path / "speed_change.raw").write_bytes(data[: len(data) // 2])
    with pytest.raises(MeasureError):
        post.measure(BENCH, tmp_path, VDD, VREF)

    del waves["valid"]
    synthetic.write_raw(tmp_path / "speed_change.raw", waves)
    with pytest.raises(MeasureError, match="valid"):
        post.measure(BENCH, tmp_path, VDD, VREF)
