import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases import synthetic
from measure import stimulus

ROOT = Path(__file__).resolve().parents[1]


def post(bench, run_dir, vref=0.9, **extra):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt",
               SIGNOFF_TEMP="27", SIGNOFF_SEED="1")
    if vref is not None:
        env["SIGNOFF_VREF"] = str(vref)
    env.update(extra)
    result = subprocess.run([sys.executable, "-m", "measure.post", bench], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def write(tmp_path, bench, waves, binary=True):
    synthetic.write_raw(tmp_path / ("%s.raw" % bench), waves, binary)
    return tmp_path


def test_fast(tmp_path):
    status, figures, _ = post("fast", write(tmp_path, "fast", synthetic.record(delays={11: 1.3})))
    assert status == 0
    assert list(figures) == ["errors", "delay_ns", "idd_ma", "settle_ratio", "overshoot_pct",
                             "strobe_diff_min_mv", "strobe_cm_min_v", "strobe_cm_max_v",
                             "vref_error_mv", "a1_close_mv", "a2_close_mv"]
    assert figures["errors"] == 0
    assert figures["delay_ns"] == pytest.approx(1.3, abs=0.01)
    assert figures["idd_ma"] == pytest.approx(1.2, abs=1e-3)
    # the lead-in phases are left out, so y1 settling 0.2 V with a 0.5 ns time constant over
    # stage 1's 8.1 ns phase is the worst
    assert figures["settle_ratio"] == pytest.approx(0.5 * np.log(200) / 8.1, abs=5e-4)
    assert figures["overshoot_pct"] == 0
    assert figures["a1_close_mv"] == pytest.approx(20.0, abs=1e-3)


@pytest.mark.parametrize("vref", [0.3, 1.4])
def test_fast_flipped_ascii(tmp_path, vref):
    waves = synthetic.record(vref=vref, flip=True, step=0.02)
    status, figures, _ = post("fast", write(tmp_path, "fast", waves, binary=False), vref=vref)
    assert status == 0
    assert figures["errors"] == 10
    assert figures["delay_ns"] == 20.0


def test_lowpower(tmp_path):
    status, figures, _ = post("lowpower", write(tmp_path, "lowpower", synthetic.record("lowpower")))
    assert status == 0
    assert figures["errors"] == 0
    assert figures["idd_ua"] == pytest.approx(1200.0, abs=0.5)
    assert "delay_ns" not in figures


def test_ripple(tmp_path):
    status, figures, _ = post("ripple", write(tmp_path, "ripple", synthetic.record("ripple", loops=False)))
    assert (status, figures) == (0, {"errors": 0})


def test_inp_timing_lowpower(tmp_path):
    bench = "inp_timing_lowpower"
    expected = [None] + [stimulus.expected(level, 0.9) for level in stimulus.DECISION_LEVELS]
    expected[2] = 1 - expected[2]
    expected[7] = 1 - expected[7]
    waves = synthetic.record(bench, decisions=expected, loops=False)
    status, figures, _ = post(bench, write(tmp_path, bench, waves))
    assert (status, figures) == (0, {"errors": 1})

    waves = synthetic.record(bench, flip=True, loops=False)
    status, figures, _ = post(bench, write(tmp_path, bench, waves))
    assert (status, figures) == (0, {"errors": 10})


def test_inp_timing_lowpower_refusals(tmp_path):
    bench = "inp_timing_lowpower"
    write(tmp_path, bench, cut(synthetic.record(bench, loops=False), 2400.0))
    assert "before 2405" in refused(tmp_path, bench)

    write(tmp_path, bench, synthetic.record(bench, clock_edges=synthetic.edges(bench)[:-1], loops=False))
    assert "clock edges" in refused(tmp_path, bench)

    (tmp_path / ("%s.raw" % bench)).write_bytes(b"Title: garbled\n")
    assert refused(tmp_path, bench)


def test_offset(tmp_path):
    waves = synthetic.record("offset", threshold_mv=-2.1, loops=False, step=0.02)
    status, figures, _ = post("offset", write(tmp_path, "offset", waves), vref=None)
    assert (status, figures) == (0, {"offset_mv": -2.125})


def test_startup(tmp_path):
    expected = [None] + [1 - j % 2 for j in range(15)]
    expected[6] = 1 - expected[6]
    waves = synthetic.record("startup", decisions=expected, loops=False)
    status, figures, _ = post("startup", write(tmp_path, "startup", waves))
    assert (status, figures) == (0, {"cycles": 2})


def test_missing_overshoot_is_left_out(tmp_path):
    waves = synthetic.record()
    for node in ("a1s", "y1s", "a1r", "y1r", "a2s", "y2s", "a2r", "y2r"):
        waves[node] = np.full_like(waves["time"], 0.9)
    status, figures, error = post("fast", write(tmp_path, "fast", waves))
    assert status == 0
    assert "overshoot_pct" not in figures and "settle_ratio" in figures
    assert "50 mV" in error


def cut(waves, end):
    keep = waves["time"] <= end
    return {name: values[keep] for name, values in waves.items()}


def refused(tmp_path, bench="fast", **extra):
    status, figures, error = post(bench, tmp_path, **extra)
    assert status == 1 and figures == {}
    return error


def test_refusals(tmp_path):
    assert "no such raw file" in refused(tmp_path)

    path = synthetic.write_raw(tmp_path / "fast.raw", synthetic.record(loops=False))
    assert "az1" in refused(tmp_path)

    path.write_bytes(path.read_bytes()[:-1000])
    assert "truncated" in refused(tmp_path)

    write(tmp_path, "fast", cut(synthetic.record(), 244.0))
    assert "before 245" in refused(tmp_path)

    write(tmp_path, "fast", synthetic.record(clock_edges=synthetic.edges("fast")[:-1]))
    assert "clock edges" in refused(tmp_path)

    write(tmp_path, "fast", synthetic.record())
    assert "SIGNOFF_VREF" in refused(tmp_path, vref=None)

    write(tmp_path, "offset", synthetic.record("offset", threshold_mv=0.5, flip=True, loops=False))
    assert "lead-in" in refused(tmp_path, "offset")


def test_usage(tmp_path):
    status, _, error = post("nobench", tmp_path)
    assert status == 2 and "usage" in error
