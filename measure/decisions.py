"""Clock edges, decisions, delay and start-up count.  Times in ns, volts."""

import numpy as np

from measure import MeasureError
from measure import stimulus


def crossings(time, values, level, rising=True):
    """Times where values cross level, by linear interpolation.  level may be a scalar or a wave."""
    excess = np.asarray(values) - level
    if rising:
        index = np.nonzero((excess[:-1] < 0) & (excess[1:] >= 0))[0]
    else:
        index = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
    fraction = excess[index] / (excess[index] - excess[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_edges(time, clk, vdd, bench):
    nominal = np.array(stimulus.nominal_edges(bench))
    edges = crossings(time, clk, vdd / 2)
    if len(edges) != len(nominal):
        raise MeasureError("%s: %d clock edges, expected %d" % (bench, len(edges), len(nominal)))

    # a clock shifted by half a period has the right count but samples the wrong levels
    late = np.abs(edges - nominal).max()
    if late > stimulus.BENCHES[bench]["period_ns"] / 4:
        raise MeasureError("%s: a clock edge lies %.2f ns from its nominal time" % (bench, late))
    return edges


def logic_at(time, values, when, supply):
    """Logic value of a wave at the given times.  supply is vdd, or a supply wave sharing time."""
    threshold = supply / 2 if np.isscalar(supply) else np.interp(when, time, supply) / 2
    return (np.interp(when, time, values) > threshold).astype(int)


def expected_at_edges(bench, vref):
    """Expected decision of every clock edge; edge k samples level k-1, edge 0 none."""
    levels = stimulus.BENCHES[bench]["levels"]
    return [None] + [stimulus.expected(level, vref) for level in levels]


def read_times(edges, k, time_end):
    """The two times at which the decision of edge k is read."""
    following = edges[k + 1] if k + 1 < len(edges) else np.inf
    return edges[k] + 2.0, min(following - 0.1, time_end - 0.05)


def wrong_decisions(time, out, edges, bench, vref, supply):
    """Judged edges whose output is wrong at either read time."""
    expected = expected_at_edges(bench, vref)
    wrong = []
    for k in stimulus.BENCHES[bench]["judged"]:
        read = logic_at(time, out, np.array(read_times(edges, k, time[-1])), supply)
        if np.any(read != expected[k]):
            wrong.append(k)
    return wrong


def count_errors(time, out, edges, bench, vref, vdd):
    return len(wrong_decisions(time, out, edges, bench, vref, vdd))


def toggling_edges(bench, vref):
    """Judged near-threshold edges whose expected decision differs from the one before."""
    levels = stimulus.BENCHES[bench]["levels"]
    expected = expected_at_edges(bench, vref)
    return [
        k for k in stimulus.BENCHES[bench]["judged"]
        if stimulus.is_near(levels[k - 1]) and expected[k] != expected[k - 1]
    ]


def delays(time, out, edges, bench, vref, vdd):
    """Clock edge to output crossing for every toggling edge, the period where out never crosses."""
    period = stimulus.BENCHES[bench]["period_ns"]
    expected = expected_at_edges(bench, vref)
    edges_used = toggling_edges(bench, vref)
    if not edges_used:
        raise MeasureError("%s: no judged decision toggles the output at vref %g V" % (bench, vref))

    result = {}
    for k in edges_used:
        following = edges[k + 1] if k + 1 < len(edges) else time[-1]
        moves = crossings(time, out, vdd / 2, rising=bool(expected[k]))
        moves = moves[(moves > edges[k]) & (moves < following)]
        result[k] = moves[0] - edges[k] if len(moves) else period
    return result


def worst_delay(time, out, edges, bench, vref, vdd):
    return max(delays(time, out, edges, bench, vref, vdd).values())


def startup_cycles(time, out, supply, edges, bench, vref):
    """Decisions after the supply ramp up to and including the last wrong one."""
    ramp = stimulus.BENCHES[bench]["supply_ramp_ns"]
    judged = [k for k in stimulus.BENCHES[bench]["judged"] if edges[k] > ramp]
    wrong = set(wrong_decisions(time, out, edges, bench, vref, supply))
    count = 0
    for position, k in enumerate(judged, start=1):
        if k in wrong:
            count = position
    return count
