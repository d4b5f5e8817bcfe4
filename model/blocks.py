"""Parameters of the model, read from the block benches' records and echoes."""

import numpy as np

from measure import MeasureError
from measure.decisions import crossings, logic_at
from measure.offset import stair_offset
from measure.raw import read_raw
from model import ModelError, decks

SMALL_SIGNAL = ("sampled_v", "trip1_v", "trip2_v", "k1", "dm_gain1", "k2", "dm_gain2", "unit_f",
                "cm_k1", "cm_gain1", "cm_k2", "cm_gain2", "f1_hz", "f2_hz",
                "noise_k1", "noise_gain", "compare_out_v")
CC1_UNITS = 6
LATCH_LEVELS_MV = [-8.0] * 2 + [-8.0 + 0.25 * i for i in range(65)]
LATCH_LEAD_IN = 2


def record(path, vectors, stop_ns):
    try:
        data = read_raw(path)
        data.require("time", *vectors)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    time = data["time"] * 1e9
    if time[-1] < stop_ns - 0.5:
        raise ModelError("%s: record ends at %.2f ns, before %.2f ns" % (path, time[-1], stop_ns))
    return time, data


def one_crossing(time, values, level, rising, start, stop, what):
    found = crossings(time, values, level, rising)
    found = found[(found > start) & (found < stop)]
    if len(found) != 1:
        raise ModelError("%s: %d crossings between %.1f and %.1f ns, expected one" % (what, len(found), start, stop))
    return float(found[0])


def phase_times(time, data, vdd, cycle=0):
    """Edges of one cycle, in ns: the clock, in opening, the strobe, az1 and az2 opening."""
    rise = decks.edge_ns(cycle)
    fall = rise + decks.PERIOD_NS / 2
    half = vdd / 2
    times = {
        "clk_rise": one_crossing(time, data["clk"], half, True, rise - 1, rise + 2, "clk"),
        "clk_fall": one_crossing(time, data["clk"], half, False, fall - 1, fall + 2, "clk"),
        "in_open": one_crossing(time, data["in"], half, False, rise - 1, rise + 3, "in"),
        "strobe": one_crossing(time, data["lclk"], half, True, rise - 1, rise + 3, "lclk"),
        "az1_open": one_crossing(time, data["az1"], half, False, fall - 1, fall + 4, "az1"),
        "az1_start": one_crossing(time, data["az1"], 0.9 * vdd, False, fall - 1, fall + 4, "az1"),
        "az2_open": one_crossing(time, data["az2"], half, False, fall - 1, fall + 6, "az2"),
        "az2_start": one_crossing(time, data["az2"], 0.9 * vdd, False, fall - 1, fall + 6, "az2"),
    }
    if not times["clk_rise"] < times["in_open"] < times["strobe"]:
        raise ModelError("phases: in does not open between the clock edge and the strobe")
    if not times["clk_fall"] < times["az1_open"] < times["az2_open"]:
        raise ModelError("phases: az1 does not open before az2")
    return times


def read_phases(run_dir, vdd):
    stop = decks.edge_ns(0) + decks.PERIOD_NS / 2 + decks.PHASES_AFTER_FALL_NS
    time, data = record(run_dir / "phases.raw", decks.PHASE_VECTORS, stop)
    times = phase_times(time, data, vdd)
    fall = times["clk_fall"]
    in_close = one_crossing(time, data["in"], vdd / 2, True, fall, fall + decks.PHASES_AFTER_FALL_NS, "in")
    return {
        "compare_ns": times["strobe"] + decks.PERIOD_NS - in_close,
        "in_to_strobe_ns": times["strobe"] - times["in_open"],
        "az1_after_fall_ns": times["az1_open"] - times["clk_fall"],
        "gap_ns": times["az2_open"] - times["az1_open"],
    }


def kick_start_ns(phases):
    """Absolute start of the chain deck's kick, just after az1 has opened in cycle 2."""
    return decks.edge_ns(2) + decks.PERIOD_NS / 2 + phases["az1_after_fall_ns"] + 0.1


def at(time, values, when):
    return float(np.interp(when, time, values))


def read_chain(run_dir, vdd, kick):
    """Gap share, strobe gain, memory, each half's injection steps and the input switch."""
    placed = decks.chain_times(kick)
    time, data = record(run_dir / "chain.raw", decks.CHAIN_VECTORS, placed["stop"])
    y1d = data["y1s"] - data["y1r"]
    y2d = data["y2s"] - data["y2r"]

    # stage 1's differential response to the kick, against the unkicked cycle after it
    kicked = phase_times(time, data, vdd, cycle=2)
    kicked["strobe"] = phase_times(time, data, vdd, cycle=3)["strobe"]
    plain = phase_times(time, data, vdd, cycle=3)
    plain["strobe"] = phase_times(time, data, vdd, cycle=4)["strobe"]
    start = placed["kick"]

    def travel(until):
        shift = decks.PERIOD_NS
        kicked_part = at(time, y1d, kicked[until]) - at(time, y1d, start)
        plain_part = at(time, y1d, plain[until]) - at(time, y1d, start + shift)
        return kicked_part - plain_part

    total = travel("strobe")
    if abs(total) < 1e-4:
        raise ModelError("chain: the kick moved y1s - y1r by only %.3g mV" % (1e3 * total))
    gap_share = travel("az2_start") / total

    # strobe gain and memory from the edges at vref, vref + step and vref again
    strobes = [phase_times(time, data, vdd, cycle=k)["strobe"] for k in (4, 5, 6)]
    residue, stepped, after = (at(time, y2d, when) for when in strobes)
    gain = (stepped - residue) / (decks.STEP_MV * 1e-3)
    if gain <= 0:
        raise ModelError("chain: the strobe gain is %.3g, not positive" % gain)
    memory = (after - residue) / (stepped - residue)

    # each half's steps as its switches open, in the plain cycle
    edge4 = phase_times(time, data, vdd, cycle=4)
    steps = {}
    for prefix, side in (("", "signal"), ("ref_", "reference")):
        for name, value in half_steps(time, data, plain, edge4, side).items():
            steps[prefix + name] = value

    # input switch resistance from the test current, settled part of each window
    drop = data["fs"] - data["inp"]

    def mean_drop(window):
        inside = (time >= window[0]) & (time <= window[1])
        if inside.sum() < 3:
            raise ModelError("chain: too few points in the test window %s" % (window,))
        return float(drop[inside].mean())

    resistance = (mean_drop(placed["test_up"]) - mean_drop(placed["test_down"])) / (2 * decks.TEST_A)
    if not 10 < resistance < 1e5:
        raise ModelError("chain: input switch resistance of %.3g Ohm is not plausible" % resistance)

    common = at(time, (data["y2s"] + data["y2r"]) / 2, strobes[0])
    return dict(steps, gap_share=gap_share, strobe_gain=gain, memory=memory, y2_cm_v=common,
                switch_ohm=resistance, in_to_strobe_ns=edge4["strobe"] - edge4["in_open"],
                gap_ns=plain["az2_open"] - plain["az1_open"])


HALF_NODES = {"signal": ("a1s", "a2s", "fs", "inp"), "reference": ("a1r", "a2r", "fr", "vref")}


def half_steps(time, data, plain, edge4, side):
    """One half's steps on its own nodes: a1 and a2 across their shorts' opening, f against its pin."""
    try:
        a1, a2, plate, pin = (data[node] for node in HALF_NODES[side])
    except (KeyError, MeasureError) as error:
        raise ModelError("chain: %s" % error) from None
    return {
        "az1_step_v": at(time, a1, plain["az1_open"] + 0.25) - at(time, a1, plain["az1_start"] - 0.02),
        "az2_step_v": at(time, a2, plain["az2_open"] + 0.25) - at(time, a2, plain["az2_start"] - 0.02),
        "in_step_v": at(time, plate, edge4["strobe"]) - at(time, pin, edge4["in_open"]),
    }


def read_small_signal(output):
    from model.spice import echoed
    values = echoed(output, SMALL_SIGNAL, "small-signal deck")
    for key in ("k1", "k2", "cm_k1", "cm_k2", "noise_k1"):
        if not 0 < values[key] <= 1:
            raise ModelError("small-signal deck: %s = %g lies outside (0, 1]" % (key, values[key]))
    for key in ("dm_gain1", "dm_gain2", "cm_gain1", "cm_gain2", "noise_gain", "f1_hz", "f2_hz", "unit_f",
                "sampled_v", "compare_out_v"):
        if values[key] <= 0:
            raise ModelError("small-signal deck: %s = %g is not positive" % (key, values[key]))
    return values


def read_latch(run_dir, vdd, levels_mv=LATCH_LEVELS_MV):
    """Differential input of the latch at which its decisions turn, in volts."""
    edges = np.array(decks.latch_edges(levels_mv))
    stop = decks.FIRST_EDGE_NS + len(levels_mv) * decks.LATCH_PERIOD_NS
    time, data = record(run_dir / "latch.raw", ["lclk", "out"], stop)
    strobes = crossings(time, data["lclk"], vdd / 2)
    if len(strobes) != len(edges) or np.abs(strobes - edges).max() > 1.0:
        raise ModelError("latch: %d strobes, expected %d near their nominal times" % (len(strobes), len(edges)))
    decisions = logic_at(time, data["out"], strobes + 2.5, vdd)
    try:
        return 1e-3 * stair_offset(np.array(levels_mv), decisions, LATCH_LEAD_IN)
    except MeasureError as error:
        raise ModelError("latch: %s" % error) from None
