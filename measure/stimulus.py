"""Stimulus of the skiaz benches, shared with benches/make_decks.py.

Levels are offsets in mV from vref, or FAR_LO and FAR_HI, which stand for
an absolute end of the 0.3 to 1.4 V range.  A pair (early, late) holds the
early level from the usual change and moves to the late one late_ns before
the next rising edge.  Times are in ns.
"""

FAR_LO = "far_lo"
FAR_HI = "far_hi"

FIRST_EDGE_NS = 1.0
LEVEL_DELAY_NS = 2.0
LEVEL_RAMP_NS = 1.0
SUPPLY_RAMP_NS = 100.0

DECISION_LEVELS = [
    5.0, -5.0,
    FAR_LO, 5.0, FAR_HI, -5.0,
    FAR_HI, 5.0, FAR_LO, -5.0,
    5.0, -5.0,
]

# far end when the input switch closes, then the near level late in compare
LATE_LEVELS = [
    5.0, -5.0,
    (FAR_LO, -5.0), (FAR_HI, 5.0), (FAR_LO, 5.0), (FAR_HI, -5.0),
    5.0, -5.0,
]

# 0.25 mV steps inside +-4 mV, 2 mV steps out to +-8 mV
STAIR_LEAD_IN = 2
STAIR_LEVELS = ([-8.0] * STAIR_LEAD_IN + [-8.0, -6.0]
                + [-4.0 + 0.25 * i for i in range(33)] + [6.0, 8.0])

# the model bench's stair has no mismatch, so its edge lies near zero
MODEL_STAIR_LEVELS = [-2.5] * STAIR_LEAD_IN + [-2.5 + 0.25 * i for i in range(21)]

STARTUP_LEVELS = [5.0 if j % 2 == 0 else -5.0 for j in range(15)]

# speed change: 5 MS/s in low power; speed_req rises, and the clock runs at 50 MHz from the edge
# that applies it, which is the earliest the clock rule allows; then the clock slows to 5 MHz
# before speed_req falls. Every near level follows a far one on its other side.
SPEED_UP_EDGE = 3
SPEED_FAST_CYCLES = 6
SPEED_DOWN_EDGE = SPEED_UP_EDGE + SPEED_FAST_CYCLES + 2
SPEED_EDGES_NS = [FIRST_EDGE_NS + 200.0 * k for k in range(SPEED_UP_EDGE + 1)]
SPEED_EDGES_NS += [SPEED_EDGES_NS[-1] + 20.0 * k for k in range(1, SPEED_FAST_CYCLES + 1)]
SPEED_EDGES_NS += [SPEED_EDGES_NS[-1] + 200.0 * k for k in range(1, 5)]
SPEED_REQUEST_NS = (SPEED_EDGES_NS[SPEED_UP_EDGE - 2] + 50.0, SPEED_EDGES_NS[SPEED_DOWN_EDGE - 2] + 50.0)
RESET_RELEASE_NS = 150.0
SPEED_LEVELS = [[-5.0, FAR_LO, 5.0, FAR_HI][j % 4] for j in range(len(SPEED_EDGES_NS) - 1)]

# judged: clock edges whose decisions count; idd_edges: edges bounding the current average
BENCHES = {
    "fast": {
        "period_ns": 20.0, "stop_ns": 245.0, "levels": DECISION_LEVELS,
        "judged": list(range(3, 13)), "idd_edges": (10, 12),
    },
    "lowpower": {
        "period_ns": 200.0, "stop_ns": 2405.0, "levels": DECISION_LEVELS,
        "judged": list(range(3, 13)), "idd_edges": (10, 12),
    },
    "ripple": {
        "period_ns": 20.0, "stop_ns": 245.0, "levels": DECISION_LEVELS,
        "judged": list(range(3, 13)),
    },
    "late_fast": {
        "period_ns": 20.0, "stop_ns": 165.0, "levels": LATE_LEVELS, "late_ns": 8.0,
        "judged": list(range(3, 9)),
    },
    "late_lowpower": {
        "period_ns": 200.0, "stop_ns": 1605.0, "levels": LATE_LEVELS, "late_ns": 20.0,
        "judged": list(range(3, 9)),
    },
    # the first decision follows the decks' far start, so like the two unjudged cycles of
    # the decision benches it is a warm-up, and one lead-in level is judged
    "offset": {
        "period_ns": 20.0, "stop_ns": 784.0, "levels": STAIR_LEVELS,
        "judged": list(range(2, len(STAIR_LEVELS) + 1)),
    },
    "model_stair": {
        "period_ns": 20.0, "stop_ns": 464.0, "levels": MODEL_STAIR_LEVELS,
        "judged": list(range(2, len(MODEL_STAIR_LEVELS) + 1)),
    },
    "startup": {
        "period_ns": 20.0, "stop_ns": 285.0, "levels": STARTUP_LEVELS,
        "judged": list(range(5, 15)), "supply_ramp_ns": SUPPLY_RAMP_NS,
    },
    # the levels of fast and lowpower, each arriving arrive_ns before the edge that judges it
    # (a deck parameter)
    "inp_timing": {
        "period_ns": 20.0, "stop_ns": 245.0, "levels": DECISION_LEVELS,
        "judged": list(range(3, 13)),
    },
    "inp_timing_lowpower": {
        "period_ns": 200.0, "stop_ns": 2405.0, "levels": DECISION_LEVELS,
        "judged": list(range(3, 13)),
    },
    # period_ns is the shortest period; edges_ns gives every edge
    "speed_change": {
        "period_ns": 20.0, "edges_ns": SPEED_EDGES_NS, "stop_ns": SPEED_EDGES_NS[-1] + 150.0,
        "levels": SPEED_LEVELS, "judged": list(range(2, len(SPEED_EDGES_NS))),
    },
}


def far_lo(vref):
    return 1.4 if vref < 0.31 else 0.3


def far_hi(vref):
    return 0.3 if vref > 1.39 else 1.4


def final_level(level):
    """The level that the decision judges: the late one of a pair."""
    return level[1] if isinstance(level, tuple) else level


def level_volts(level, vref):
    level = final_level(level)
    if level == FAR_LO:
        return far_lo(vref)
    if level == FAR_HI:
        return far_hi(vref)
    return vref + level * 1e-3


def is_near(level):
    return not isinstance(level, tuple) and level not in (FAR_LO, FAR_HI)


def expected(level, vref):
    """1 when the level lies above vref."""
    return int(level_volts(level, vref) > vref)


def nominal_edges(bench):
    """Rising edges of the clock source, k = 0, 1, ... up to the stop time."""
    settings = BENCHES[bench]
    if "edges_ns" in settings:
        return list(settings["edges_ns"])
    period = settings["period_ns"]
    count = int((settings["stop_ns"] - FIRST_EDGE_NS) // period) + 1
    return [FIRST_EDGE_NS + k * period for k in range(count)]


def level_change_ns(bench, j):
    """Start of the 1 ns ramp to level j (j >= 1)."""
    return nominal_edges(bench)[j] + LEVEL_DELAY_NS


def late_change_ns(bench, j):
    """Start of the 1 ns ramp to the late part of level j."""
    return FIRST_EDGE_NS + (j + 1) * BENCHES[bench]["period_ns"] - BENCHES[bench]["late_ns"]
