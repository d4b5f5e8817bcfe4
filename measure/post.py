"""Figures of one bench run: python3 -m measure.post BENCH, for every bench with a post script"""

import os
import sys
from pathlib import Path

from measure import MeasureError
from measure import autozero, decisions, loopstep, noise, offset, speed_change, stimulus, supply
from measure.raw import read_raw

LOOP_VECTORS = ("az1", "az2", "az1b", "az2b", "lclk", "vref", "vref_src",
                "a1s", "y1s", "a1r", "y1r", "a2s", "y2s", "a2r", "y2r")
VECTORS = {
    "fast": ("clk", "out", "idd") + LOOP_VECTORS,
    "lowpower": ("clk", "out", "idd") + LOOP_VECTORS,
    "ripple": ("clk", "out"),
    "late_fast": ("clk", "out"),
    "late_lowpower": ("clk", "out"),
    "offset": ("clk", "out"),
    "model_stair": ("clk", "out"),
    "startup": ("clk", "out", "vdd"),
    "speed_change": ("clk", "out", "speed", "valid", "result"),
    "inp_timing": ("clk", "out"),
    "inp_timing_lowpower": ("clk", "out"),
}
IDD_SCALE = {"fast": ("idd_ma", 1e3), "lowpower": ("idd_ua", 1e6)}


def environment(name, required=True):
    value = os.environ.get(name)
    if value is None:
        if required:
            raise MeasureError("%s is not set" % name)
        return None
    try:
        return float(value) if name != "SIGNOFF_DIR" else value
    except ValueError:
        raise MeasureError("%s=%r is not a number" % (name, value)) from None


def load(bench, run_dir):
    record = read_raw(Path(run_dir) / ("%s.raw" % bench))
    record.require("time", *VECTORS[bench])
    time = record["time"] * 1e9
    stop = stimulus.BENCHES[bench]["stop_ns"]
    if time[-1] < stop - 0.5:
        raise MeasureError("%s: record ends at %.2f ns, before %.2f ns" % (record.path, time[-1], stop))
    return time, record


def measure(bench, run_dir, vdd, vref):
    time, record = load(bench, run_dir)
    # the clock buffer runs from the bench supply, which is at vdd from the start, so even in startup
    # the clock is read against vdd/2 and only the output against the ramping v(vdd)
    edges = decisions.clock_edges(time, record["clk"], vdd, bench)
    out = record["out"]

    if bench in ("offset", "model_stair"):
        return {"offset_mv": offset.offset_mv(time, out, edges, vdd, bench)}
    if bench == "startup":
        return {"cycles": decisions.startup_cycles(time, out, record["vdd"], edges, bench, vref)}
    if bench == "speed_change":
        return speed_change.speed_change_figures(time, record, edges, vref, vdd)

    figures = {"errors": decisions.count_errors(time, out, edges, bench, vref, vdd)}
    if bench in ("ripple", "late_fast", "late_lowpower", "inp_timing", "inp_timing_lowpower"):
        return figures
    if bench == "fast":
        figures["delay_ns"] = decisions.worst_delay(time, out, edges, bench, vref, vdd)

    name, scale = IDD_SCALE[bench]
    first, last = stimulus.BENCHES[bench]["idd_edges"]
    figures[name] = scale * supply.mean_current(time, record["idd"], edges[first], edges[last])

    settle, ringing = autozero.loop_figures(time, record, vdd, autozero.first_judged_ns(edges, bench))
    figures["settle_ratio"] = settle
    if ringing is not None:
        figures["overshoot_pct"] = ringing
    figures.update(autozero.extras(time, record, edges, bench, vref, vdd))
    return figures


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return "%.4f" % value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = list(stimulus.BENCHES) + ["noise"] + list(loopstep.FIRST_STEP_NS)
    if len(argv) != 1 or argv[0] not in benches:
        print("usage: python3 -m measure.post %s" % "|".join(benches), file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        run_dir = environment("SIGNOFF_DIR")
        if bench == "noise":
            return report(noise.noise_figures(run_dir))
        if bench in loopstep.FIRST_STEP_NS:
            return report(loopstep.loopstep_figures(run_dir, bench, environment("SIGNOFF_VDD")))
        vdd = environment("SIGNOFF_VDD")
        vref = environment("SIGNOFF_VREF", required=bench not in ("offset", "model_stair", "startup"))
        # stair and start-up levels are relative to vref, so any value serves there
        figures = measure(bench, run_dir, vdd, 0.9 if vref is None else vref)
    except MeasureError as error:
        print("measure.post %s: %s" % (bench, error), file=sys.stderr)
        return 1
    return report(figures)


def report(figures):
    for name, value in figures.items():
        print("%s = %s" % (name, format_value(value)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
