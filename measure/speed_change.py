"""First correct decision after a change of speed, and decisions that valid lets through."""

import numpy as np

from measure import MeasureError
from measure import stimulus
from measure.decisions import expected_at_edges, logic_at, wrong_decisions

# skiaz_ctrl's outputs are read this long after the edge that updates them
SETTLE_NS = 5.0
BENCH = "speed_change"


def applying_edges(time, speed, edges, vdd):
    """Edges after which speed reads otherwise than before them: (rising, falling)."""
    before = logic_at(time, speed, edges - 0.5, vdd)
    after = logic_at(time, speed, edges + SETTLE_NS, vdd)
    rising = [k for k in range(len(edges)) if before[k] == 0 and after[k] == 1]
    falling = [k for k in range(len(edges)) if before[k] == 1 and after[k] == 0]
    if len(rising) != 1 or len(falling) != 1 or rising[0] > falling[0]:
        raise MeasureError("speed changes at edges %s (up) and %s (down), expected one of each, up first"
                           % (rising, falling))
    return rising[0], falling[0]


def check_clock_rule(time, speed, edges, vdd):
    """Every period shorter than 5 MHz's must start with speed reading 1."""
    periods = np.diff(edges)
    fast = np.nonzero(periods < 190.0)[0]
    reads = logic_at(time, speed, edges[fast] + SETTLE_NS, vdd)
    broken = fast[reads == 0]
    if len(broken):
        raise MeasureError("the clock runs above 5 MHz after edge %d while speed reads 0" % broken[0])


def first_correct(wrong, start, end):
    """Decisions from start until all later ones before end are correct."""
    inside = [k for k in wrong if start <= k < end]
    return max(inside) + 1 - start if inside else 0


def unmasked_errors(time, result, valid, edges, vref, vdd):
    """Captures with valid high whose result differs from the decision it carries.

    skiaz_ctrl captures the decision of edge k at edge k + 1.
    """
    expected = expected_at_edges(BENCH, vref)
    judged = stimulus.BENCHES[BENCH]["judged"]
    captures = [k + 1 for k in judged if k + 1 < len(edges)]
    when = np.array([edges[c] + SETTLE_NS for c in captures])
    shown = logic_at(time, valid, when, vdd)
    values = logic_at(time, result, when, vdd)
    return sum(1 for c, show, value in zip(captures, shown, values) if show and value != expected[c - 1])


def speed_change_figures(time, record, edges, vref, vdd):
    speed = record["speed"]
    check_clock_rule(time, speed, edges, vdd)
    up, down = applying_edges(time, speed, edges, vdd)
    wrong = wrong_decisions(time, record["out"], edges, BENCH, vref, vdd)
    return {
        "first_valid_up": first_correct(wrong, up, down),
        "first_valid_down": first_correct(wrong, down, len(edges)),
        "unmasked_errors": unmasked_errors(time, record["result"], record["valid"], edges, vref, vdd),
        "errors": len(wrong),
    }
