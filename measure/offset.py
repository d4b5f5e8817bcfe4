"""Transition of the offset stair."""

import numpy as np

from measure import MeasureError
from measure import stimulus
from measure.decisions import logic_at


def stair_decisions(time, out, edges, vdd, bench="offset"):
    """Decision of every stair edge, read half a period after the edge."""
    period = stimulus.BENCHES[bench]["period_ns"]
    judged = stimulus.BENCHES[bench]["judged"]
    when = np.minimum(edges[judged] + period / 2, time[-1] - 0.05)
    return logic_at(time, out, when, vdd)


def check_stair(levels, decisions, lead_in=stimulus.STAIR_LEAD_IN):
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    stair = slice(lead_in, None)
    if np.any(decisions[:lead_in] != 0):
        raise MeasureError("a lead-in decision is 1, so the output polarity or the start is wrong")
    lowest = lead_in + np.argmin(levels[stair])
    highest = lead_in + np.argmax(levels[stair])
    if decisions[lowest] != 0:
        raise MeasureError("the lowest stair level (%g mV) decides 1" % levels[lowest])
    if decisions[highest] != 1:
        raise MeasureError("the highest stair level (%g mV) decides 0" % levels[highest])
    if len(np.unique(decisions[stair])) < 2:
        raise MeasureError("no transition inside the stair")


def transition(levels, decisions):
    """Level x where the ones below x equal the zeros above x.

    x is taken on the midpoints between adjacent distinct levels.  A flat zero
    region gives its centre and a sign change is interpolated linearly.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    distinct = np.unique(levels)
    midpoints = (distinct[:-1] + distinct[1:]) / 2
    balance = np.array([
        np.sum(decisions[levels < x] == 1) - np.sum(decisions[levels > x] == 0) for x in midpoints
    ])

    zeros = np.nonzero(balance == 0)[0]
    if len(zeros):
        return (midpoints[zeros[0]] + midpoints[zeros[-1]]) / 2
    above = np.nonzero(balance > 0)[0]
    if not len(above) or above[0] == 0:
        raise MeasureError("the stair has no transition between its levels")
    low, high = above[0] - 1, above[0]
    share = -balance[low] / (balance[high] - balance[low])
    return midpoints[low] + share * (midpoints[high] - midpoints[low])


def stair_offset(levels, decisions, lead_in=stimulus.STAIR_LEAD_IN):
    check_stair(levels, decisions, lead_in)
    return transition(levels[lead_in:], np.asarray(decisions)[lead_in:])


def offset_mv(time, out, edges, vdd, bench="offset"):
    judged = stimulus.BENCHES[bench]["judged"]
    levels = np.array([stimulus.BENCHES[bench]["levels"][k - 1] for k in judged], dtype=float)
    lead_in = stimulus.STAIR_LEAD_IN - (judged[0] - 1)
    decisions = stair_decisions(time, out, edges, vdd, bench)
    return stair_offset(levels, decisions, lead_in)
