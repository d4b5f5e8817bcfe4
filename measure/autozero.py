"""Auto-zero loops: settling, ringing and the unjudged extras."""

import sys

import numpy as np

from measure import MeasureError
from measure import stimulus
from measure.decisions import crossings, expected_at_edges

SETTLE_BAND_V = 1e-3
RINGING_MIN_V = 50e-3
SWING_MIN_V = 1e-3

STAGE_NODES = {
    "az1": ("a1s", "y1s", "a1r", "y1r"),
    "az2": ("a2s", "y2s", "a2r", "y2r"),
}
CLOSE_NODES = {"az1": ("a1s", "a1r"), "az2": ("a2s", "a2r")}


GATE_BAND = 0.002


def phases(time, az, vdd, azb=None):
    """Complete auto-zero phases, from the short's closing edge to the last point before it starts to open.

    The gate's driver lifts the gate by a few mV to a few tens of mV through its own input
    edge just before pulling it down, and that already moves the loop nodes, so the phase
    ends at the last point of the record at which the gate is still within 0.2 % of vdd of
    its level in the phase. The complement gate azb, where given, ends the phase the same way
    when it moves first.
    """
    rises = crossings(time, az, vdd / 2)
    halves = crossings(time, az, vdd / 2, rising=False)
    opens = crossings(time, az, 0.98 * vdd, rising=False)
    result = []
    for start in rises:
        later = halves[halves > start]
        if not len(later):
            continue
        ends = opens[(opens > start) & (opens <= later[0])]
        if not len(ends):
            raise MeasureError("auto-zero phase at %.2f ns never reaches 0.98 vdd" % start)
        inside = np.nonzero((time > start) & (time < ends[-1]))[0]
        if not len(inside):
            raise MeasureError("auto-zero phase at %.2f ns has no point before it opens" % start)
        end = time[last_settled(az, inside, vdd, start)]
        if azb is not None:
            end = min(end, time[last_settled(azb, inside, vdd, start)])
        result.append((start, end))
    return result


def last_settled(gate, inside, vdd, start):
    level = np.median(gate[inside])
    settled = inside[np.abs(gate[inside] - level) <= GATE_BAND * vdd]
    if not len(settled):
        raise MeasureError("the gate of the auto-zero phase at %.2f ns never settles" % start)
    return settled[-1]


def window(time, values, start, end):
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return t, v


def settle_ratio(time, values, start, end):
    """Share of the window after which the node stays within 1 mV of its end value."""
    t, v = window(time, values, start, end)
    distance = np.abs(v - v[-1])
    outside = np.nonzero(distance > SETTLE_BAND_V)[0]
    if not len(outside):
        return 0.0
    i = outside[-1]
    share = (distance[i] - SETTLE_BAND_V) / (distance[i] - distance[i + 1])
    return (t[i] + share * (t[i + 1] - t[i]) - start) / (end - start)


def overshoot(time, values, start, end):
    """Ringing in %: the swing back against the swing past the end value that follows the largest excursion.

    None when the largest excursion from the end value is under 50 mV.
    """
    t, v = window(time, values, start, end)
    excursion = v - v[-1]
    largest = np.argmax(np.abs(excursion))
    peak = excursion[largest]
    if abs(peak) <= RINGING_MIN_V:
        return None

    # signed so that the largest excursion is positive
    after = np.sign(peak) * excursion[largest:]
    past = np.nonzero(after < 0)[0]
    if not len(past):
        return 0.0
    swing = after[past[0]:]
    back = np.nonzero(swing > 0)[0]
    if not len(back):
        return 0.0
    beyond = -swing[:back[0]].min()
    if beyond < SWING_MIN_V:
        return 0.0

    swing = swing[back[0]:]
    again = np.nonzero(swing < 0)[0]
    returned = swing[:again[0]].max() if len(again) else swing.max()
    return 100 * returned / beyond


def judged_windows(time, record, vdd, after=None):
    """Stage 1's phases whole, stage 2's split at the end of any stage 1 phase inside them.

    Stage 2 settles once after az2 closes and again after az1 opens, so each part is judged
    alone. The split uses az1's phase end, before its driver lifts the gate. Phases that close
    before after (ns) belong to the lead-in cycles and are left out.
    """
    stage1 = phases(time, record["az1"], vdd, record["az1b"])
    splits = [end for _, end in stage1]
    first = -np.inf if after is None else after
    windows = {"az1": [phase for phase in stage1 if phase[0] >= first], "az2": []}
    for start, end in phases(time, record["az2"], vdd, record["az2b"]):
        if start < first:
            continue
        bounds = [start] + [split for split in splits if start < split < end] + [end]
        windows["az2"] += list(zip(bounds[:-1], bounds[1:]))
    return windows


def loop_figures(time, record, vdd, after=None):
    """Largest settle_ratio and overshoot_pct over every judged window and node, overshoot None if none qualifies."""
    ratios, overshoots = [], []
    windows = judged_windows(time, record, vdd, after)
    for switch, nodes in STAGE_NODES.items():
        for start, end in windows[switch]:
            for node in nodes:
                ratios.append(settle_ratio(time, record[node], start, end))
                value = overshoot(time, record[node], start, end)
                if value is not None:
                    overshoots.append(value)
    if not ratios:
        raise MeasureError("no complete auto-zero phase in the record")
    if not overshoots:
        print("overshoot_pct: no auto-zero phase moves a node by more than 50 mV", file=sys.stderr)
    return max(ratios), (max(overshoots) if overshoots else None)


def strobe_figures(time, record, edges, bench, vref, vdd):
    """Latch input at the strobe of every judged near-threshold decision."""
    levels = stimulus.BENCHES[bench]["levels"]
    period = stimulus.BENCHES[bench]["period_ns"]
    expected = expected_at_edges(bench, vref)
    strobes = crossings(time, record["lclk"], vdd / 2)
    differences, common = [], []
    for k in stimulus.BENCHES[bench]["judged"]:
        if not stimulus.is_near(levels[k - 1]):
            continue
        found = strobes[(strobes > edges[k]) & (strobes < edges[k] + period / 2)]
        if not len(found):
            raise MeasureError("no latch strobe after the clock edge at %.2f ns" % edges[k])
        y2s = np.interp(found[0], time, record["y2s"])
        y2r = np.interp(found[0], time, record["y2r"])
        sign = 1 if expected[k] else -1
        differences.append(sign * (y2s - y2r))
        common.append((y2s + y2r) / 2)
    return {
        "strobe_diff_min_mv": 1e3 * min(differences),
        "strobe_cm_min_v": min(common),
        "strobe_cm_max_v": max(common),
    }


def vref_error_mv(time, record, vdd):
    """Signed vref pin error of largest magnitude when az1 opens."""
    opens = crossings(time, record["az1"], vdd / 2, rising=False)
    if not len(opens):
        raise MeasureError("az1 never opens")
    errors = np.interp(opens, time, record["vref"]) - np.interp(opens, time, record["vref_src"])
    return 1e3 * errors[np.argmax(np.abs(errors))]


def close_distance_mv(time, record, vdd, switch, after):
    """Largest distance of a stage pair's input difference from its end-of-phase value as its short closes.

    Phases that close before after (ns) belong to the lead-in cycles and are left out.
    """
    signal, reference = CLOSE_NODES[switch]
    difference = record[signal] - record[reference]
    distances = []
    for start, end in phases(time, record[switch], vdd, record[switch + "b"]):
        if start < after:
            continue
        values = np.interp([start, end], time, difference)
        distances.append(abs(values[0] - values[1]))
    if not distances:
        raise MeasureError("%s has no complete phase after %.2f ns" % (switch, after))
    return 1e3 * max(distances)


def check_closings(time, record, edges, vdd):
    """Every whole clock cycle closes az1 and az2 exactly once each."""
    for switch in CLOSE_NODES:
        closings = crossings(time, record[switch], vdd / 2)
        for begin, end in zip(edges[:-1], edges[1:]):
            count = np.count_nonzero((closings >= begin) & (closings < end))
            if count != 1:
                raise MeasureError("%s closes %d times in the cycle from %.2f ns" % (switch, count, begin))


def first_judged_ns(edges, bench):
    """Rising edge of the cycle whose auto-zero phase prepares the first judged decision."""
    return edges[stimulus.BENCHES[bench]["judged"][0] - 1]


def extras(time, record, edges, bench, vref, vdd):
    figures = strobe_figures(time, record, edges, bench, vref, vdd)
    figures["vref_error_mv"] = vref_error_mv(time, record, vdd)
    check_closings(time, record, edges, vdd)
    after = first_judged_ns(edges, bench)
    figures["a1_close_mv"] = close_distance_mv(time, record, vdd, "az1", after)
    figures["a2_close_mv"] = close_distance_mv(time, record, vdd, "az2", after)
    return figures
