import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases import synthetic
from measure import MeasureError, loopstep

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
TRIP = 0.73
STEP_NS = 0.005
NATURAL = 3.0
AMPLITUDE = 3e-3
OUTPUTS = ("y1s", "y1r", "y2s", "y2r")


def loop_output(t, amplitude, zeta, natural=NATURAL):
    """Answer of a second-order loop's un-kicked node, d*(exp(s1 t) - exp(s2 t)), scaled to a peak of amplitude."""
    root = np.sqrt(complex(zeta ** 2 - 1))
    s1, s2 = natural * (-zeta + root), natural * (-zeta - root)
    wave = np.real((np.exp(s1 * t) - np.exp(s2 * t)) / (s1 - s2))
    return amplitude * wave / np.abs(wave).max()


def ringing_pct(zeta):
    return 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))


def record(bench="loopstep_fast", zetas=None, amplitudes=None, extra=None):
    """Loop-step record with every output at TRIP, answering each step with a bump of zeta 2.

    zetas and amplitudes are keyed by (step, output), step counting from 1; extra adds a
    wave to an output over the whole record.
    """
    zetas = zetas or {}
    amplitudes = amplitudes or {}
    time = np.arange(0, loopstep.stop_ns(bench) + STEP_NS / 2, STEP_NS)
    waves = {"time": time}
    waves["az1"] = synthetic.logic(time, [(2.0, 1)])
    waves["az2"] = synthetic.logic(time, [(2.5, 1)])
    for output in OUTPUTS:
        waves[output] = np.full_like(time, TRIP)
    for number, ((name, outputs), start) in enumerate(zip(loopstep.STEPS, loopstep.step_times(bench)), 1):
        differential = "differential" in name
        after = time > start
        for half, output in enumerate(outputs):
            sign = -1 if differential and half == 1 else 1
            amplitude = amplitudes.get((number, output), sign * AMPLITUDE)
            zeta = zetas.get((number, output), 2.0)
            waves[output][after] += loop_output(time[after] - start, amplitude, zeta)
    for output, wave in (extra or {}).items():
        waves[output] = waves[output] + wave(time)
    return waves


def worst(waves, bench="loopstep_fast"):
    return max(loopstep.step_figures(waves["time"], waves, bench))


def figures(waves, tmp_path, bench="loopstep_fast"):
    synthetic.write_raw(tmp_path / ("%s.raw" % bench), waves)
    return loopstep.loopstep_figures(tmp_path, bench, VDD)


@pytest.mark.parametrize("zeta, expected", [(0.5, 16.30), (0.78, 1.99)])
def test_second_order_loop_reads_its_overshoot(zeta, expected):
    t = np.arange(0, 20, STEP_NS)
    wave = TRIP + loop_output(t, AMPLITUDE, zeta)
    ringing, x1 = loopstep.overshoot(t, wave, 0, 20)
    assert ringing == pytest.approx(ringing_pct(zeta), abs=0.01)
    assert ringing == pytest.approx(expected, abs=0.01)
    assert x1 == pytest.approx(AMPLITUDE, rel=1e-6)


def test_excursions_are_taken_from_the_end_value():
    # a step to a new level starts x1 away from its end value and overshoots it once
    t = np.arange(0, 20, STEP_NS)
    wave = TRIP + synthetic.step_response(t, -AMPLITUDE, 0.5, NATURAL)
    ringing, x1 = loopstep.overshoot(t, wave, 0, 20)
    assert ringing == pytest.approx(16.30, abs=0.01)
    assert x1 == pytest.approx(AMPLITUDE, rel=1e-3)


@pytest.mark.parametrize("amplitude", [AMPLITUDE, -AMPLITUDE])
def test_both_signs_of_step_read_alike(amplitude):
    t = np.arange(0, 20, STEP_NS)
    ringing, x1 = loopstep.overshoot(t, TRIP + loop_output(t, amplitude, 0.5), 0, 20)
    assert ringing == pytest.approx(16.30, abs=0.01)
    assert x1 == pytest.approx(AMPLITUDE, rel=1e-6)


def test_two_real_poles_read_zero():
    t = np.arange(0, 20, STEP_NS)
    for amplitude in (AMPLITUDE, -AMPLITUDE):
        ringing, x1 = loopstep.overshoot(t, TRIP + loop_output(t, amplitude, 1.5), 0, 20)
        assert (ringing, x1) == (0.0, pytest.approx(AMPLITUDE, rel=1e-6))


@pytest.mark.parametrize("share, expected", [(0.0015, 0.0), (0.003, 0.3)])
def test_wiggle_under_the_floor_reads_zero(share, expected):
    t = np.arange(0, 20, STEP_NS)
    wave = loop_output(t, AMPLITUDE, 1.5)
    wiggle = -share * AMPLITUDE * np.exp(-((t - 15.0) / 0.5) ** 2)
    ringing, _ = loopstep.overshoot(t, TRIP + wave + wiggle, 0, 20)
    assert ringing == pytest.approx(expected, abs=1e-3)


def test_swing_before_the_largest_excursion_is_not_counted():
    t = np.arange(0, 20, STEP_NS)
    lead = -0.5 * AMPLITUDE * np.exp(-((t - 0.2) / 0.05) ** 2)
    bump = loop_output(np.clip(t - 1.0, 0, None), AMPLITUDE, 1.5)
    ringing, x1 = loopstep.overshoot(t, TRIP + lead + bump, 0, 20)
    assert ringing == 0.0
    assert x1 == pytest.approx(AMPLITUDE, rel=1e-3)


@pytest.mark.parametrize("bench", ["loopstep_fast", "loopstep_lowpower"])
def test_clean_record_reads_zero(bench, tmp_path):
    result = figures(record(bench), tmp_path, bench)
    assert result["overshoot_pct"] == 0.0
    assert result["x1_mv"] == pytest.approx(1e3 * AMPLITUDE, rel=1e-6)


@pytest.mark.parametrize("first, second", [(1, 3), (3, 1), (2, 4), (4, 2)])
def test_worst_step_is_picked_in_either_order(first, second, tmp_path):
    output = "y1s" if first in (1, 3) else "y2r"
    waves = record(zetas={(first, output): 0.5, (second, output): 0.78})
    result = figures(waves, tmp_path)
    assert result["overshoot_pct"] == pytest.approx(16.30, abs=0.01)
    assert result["worst_step"] == first
    assert result["worst_half"] == (1 if output == "y1s" else 2)


@pytest.mark.parametrize("worse, better, half", [("y2s", "y2r", 1), ("y2r", "y2s", 2)])
def test_worst_half_is_picked_in_either_order(worse, better, half, tmp_path):
    waves = record(zetas={(2, worse): 0.78, (2, better): 0.9})
    result = figures(waves, tmp_path)
    assert result["overshoot_pct"] == pytest.approx(1.99, abs=0.01)
    assert (result["worst_step"], result["worst_half"]) == (2, half)


def test_stage_outputs_are_judged_on_their_own_steps(tmp_path):
    # y2s rings after the stage 1 step, which no stage 2 window covers
    start = loopstep.step_times("loopstep_fast")[0]
    ringing = {"y2s": lambda t: loop_output(np.clip(t - start, 0, None), AMPLITUDE, 0.3)}
    assert figures(record(extra=ringing), tmp_path)["overshoot_pct"] == 0.0


@pytest.mark.parametrize("step, output", [(1, "y1r"), (4, "y2s")])
def test_missing_step_is_refused(step, output):
    waves = record(amplitudes={(step, output): 20e-6})
    with pytest.raises(MeasureError, match="did not arrive"):
        worst(waves)


def test_step_above_the_floor_is_read():
    waves = record(amplitudes={(1, "y1r"): -40e-6})
    assert worst(waves)[1] == pytest.approx(AMPLITUDE, rel=1e-6)


def test_short_opening_during_the_steps_is_refused(tmp_path):
    waves = record()
    waves["az2"] = synthetic.logic(waves["time"], [(2.5, 1), (70.0, 0), (71.0, 1)])
    with pytest.raises(MeasureError, match="az2 falls"):
        figures(waves, tmp_path)


def test_record_ending_early_is_refused(tmp_path):
    waves = record()
    keep = waves["time"] < loopstep.stop_ns("loopstep_fast") - 1.0
    with pytest.raises(MeasureError, match="record ends"):
        figures({name: wave[keep] for name, wave in waves.items()}, tmp_path)


def post(bench, run_dir, vdd="1.8"):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_CORNER="tt", SIGNOFF_VREF="0.9")
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    result = subprocess.run([sys.executable, "-m", "measure.post", bench], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    found = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in found.items()}, result.stderr


@pytest.mark.parametrize("bench", ["loopstep_fast", "loopstep_lowpower"])
def test_post_prints_the_worst(bench, tmp_path):
    waves = record(bench, zetas={(3, "y1r"): 0.5})
    synthetic.write_raw(tmp_path / ("%s.raw" % bench), waves, binary=bench == "loopstep_fast")
    status, found, _ = post(bench, tmp_path)
    assert status == 0
    assert list(found) == ["overshoot_pct", "x1_mv", "worst_step", "worst_half"]
    assert found["overshoot_pct"] == pytest.approx(16.30, abs=0.01)
    assert found["x1_mv"] == pytest.approx(1e3 * AMPLITUDE, rel=1e-3)
    assert (found["worst_step"], found["worst_half"]) == (3, 2)


def test_post_refuses_a_missing_vector(tmp_path):
    waves = record()
    del waves["y2r"]
    synthetic.write_raw(tmp_path / "loopstep_fast.raw", waves)
    status, found, error = post("loopstep_fast", tmp_path)
    assert (status, found) == (1, {})
    assert "y2r" in error


def test_post_refuses_a_truncated_file(tmp_path):
    path = synthetic.write_raw(tmp_path / "loopstep_fast.raw", record())
    path.write_bytes(path.read_bytes()[:-800])
    status, found, error = post("loopstep_fast", tmp_path)
    assert (status, found) == (1, {})
    assert "truncated" in error


def test_post_refuses_a_garbled_file(tmp_path):
    path = synthetic.write_raw(tmp_path / "loopstep_fast.raw", record(), binary=False)
    text = path.read_text().replace("\t7.3", "\t7.x", 1)
    path.write_text(text)
    status, found, error = post("loopstep_fast", tmp_path)
    assert (status, found) == (1, {})
    assert "garbled" in error


def test_post_refuses_a_missing_file_or_supply(tmp_path):
    assert post("loopstep_fast", tmp_path)[0] == 1
    synthetic.write_raw(tmp_path / "loopstep_fast.raw", record())
    assert post("loopstep_fast", tmp_path, vdd=None)[0] == 1


@pytest.mark.parametrize("bench", ["loopstep_fast", "loopstep_lowpower"])
def test_deck_steps_at_the_judged_times(bench):
    deck = (ROOT / "benches" / ("%s.sp" % bench)).read_text()
    times = loopstep.step_times(bench)
    for source, steps in (("vk1s", (0, 2)), ("vk1r", (0, 2)), ("vk2s", (1, 3)), ("vk2r", (1, 3))):
        line = re.search(r"^%s .*$" % source, deck, re.M).group(0)
        found = sorted(set(float(value) for value in re.findall(r"([\d.]+)n", line)))
        assert found == pytest.approx(sorted(times[k] + edge for k in steps for edge in (0.0, 0.1)))
    stop = float(re.search(r"^\.tran \S+ ([\d.]+)n", deck, re.M).group(1))
    assert stop == loopstep.stop_ns(bench)
    assert re.search(r"^write %s\.raw " % bench, deck, re.M)
