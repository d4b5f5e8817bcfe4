"""Ringing of the auto-zero loops after small charge steps at the stage inputs."""

from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.raw import read_raw

WINDOW_NS = 20.0

# first step in ns, each later step one window after it
FIRST_STEP_NS = {"loopstep_fast": 40.0, "loopstep_lowpower": 140.0}

# kicked stage and the outputs that answer, in the order of the decks
STEPS = (
    ("stage 1 differential", ("y1s", "y1r")),
    ("stage 2 differential", ("y2s", "y2r")),
    ("stage 1 common mode", ("y1s", "y1r")),
    ("stage 2 common mode", ("y2s", "y2r")),
)
VECTORS = ("az1", "az2", "y1s", "y1r", "y2s", "y2r")

SWING_FLOOR = 0.002

# every step moves its outputs by 0.1 mV or more, while an output that no step reaches
# drifts by a few uV, so 30 uV tells a missing step apart
X1_FLOOR_V = 30e-6
GATE_LEVEL = 0.98
MIN_POINTS = 10


def step_times(bench):
    first = FIRST_STEP_NS[bench]
    return [first + WINDOW_NS * k for k in range(len(STEPS))]


def stop_ns(bench):
    return step_times(bench)[-1] + WINDOW_NS


def overshoot(time, values, start, end):
    """Ringing in % of one output over [start, end], and its largest excursion x1 in volts.

    x1 is the largest excursion from the value at the end of the window. The ringing is the
    largest swing past that end value, on the far side and after x1, over x1, and reads
    zero under SWING_FLOOR of x1.
    """
    inside = (time > start) & (time < end)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise MeasureError("fewer than %d points between %.2f and %.2f ns" % (MIN_POINTS, start, end))
    v = np.concatenate((values[inside], [np.interp(end, time, values)]))
    excursion = v - v[-1]
    largest = np.argmax(np.abs(excursion))
    x1 = abs(excursion[largest])
    if x1 == 0:
        return 0.0, 0.0
    past = -np.sign(excursion[largest]) * excursion[largest:]
    swing = max(past.max(), 0.0)
    if swing < SWING_FLOOR * x1:
        return 0.0, x1
    return 100 * swing / x1, x1


def step_figures(time, record, bench):
    """(ringing, x1, step, half) of every judged output; step counts from 1, half 1 is the signal half."""
    results = []
    for number, ((name, outputs), start) in enumerate(zip(STEPS, step_times(bench)), 1):
        for half, output in enumerate(outputs, 1):
            ringing, x1 = overshoot(time, record[output], start, start + WINDOW_NS)
            if x1 < X1_FLOOR_V:
                raise MeasureError("%s: %s moves %.3f mV, under the %.3f mV floor, so the step did not arrive"
                                   % (name, output, 1e3 * x1, 1e3 * X1_FLOOR_V))
            results.append((ringing, x1, number, half))
    return results


def check_shorts(time, record, bench, vdd):
    """Both shorts must stay closed from the first step to the end of the record."""
    during = time >= step_times(bench)[0]
    for gate in ("az1", "az2"):
        low = record[gate][during].min()
        if low < GATE_LEVEL * vdd:
            raise MeasureError("%s falls to %.3f V during the steps, so its short opens" % (gate, low))


def loopstep_figures(run_dir, bench, vdd):
    """Worst ringing over every step and half, with its x1 in mV, its step and its half."""
    if bench not in FIRST_STEP_NS:
        raise MeasureError("%s is not a loop-step bench" % bench)
    record = read_raw(Path(run_dir) / ("%s.raw" % bench))
    record.require("time", *VECTORS)
    time = record["time"] * 1e9
    stop = stop_ns(bench)
    if time[-1] < stop - 0.01:
        raise MeasureError("%s: record ends at %.2f ns, before %.2f ns" % (record.path, time[-1], stop))
    check_shorts(time, record, bench, vdd)

    ringing, x1, number, half = max(step_figures(time, record, bench))
    return {"overshoot_pct": ringing, "x1_mv": 1e3 * x1, "worst_step": number, "worst_half": half}
