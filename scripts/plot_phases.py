"""Timing diagram of the clock generator's phases over one fast-mode cycle:
python3 scripts/plot_phases.py RUN_DIR/clkgen.raw OUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import MeasureError
from measure.raw import read_raw

PHASES = ["clk", "in", "lclk", "ref", "eq1", "eq2", "az1", "az2", "rclk"]
# the third cycle of the 50 MHz bench, from just before its rising edge
WINDOW_NS = (40.0, 62.0)


def plot(raw_path, png_path):
    record = read_raw(raw_path)
    record.require("time", *PHASES)
    time = record["time"] * 1e9
    inside = (time >= WINDOW_NS[0]) & (time <= WINDOW_NS[1])
    if inside.sum() < 20:
        raise MeasureError("%s: the record does not cover %g to %g ns" % (raw_path, *WINDOW_NS))

    figure, axis = plt.subplots(figsize=(8, 4.2), dpi=90)
    vdd = np.max(record["clk"][inside])
    for row, name in enumerate(PHASES):
        offset = (len(PHASES) - 1 - row) * 1.4
        axis.plot(time[inside] - WINDOW_NS[0], offset + record[name][inside] / vdd, linewidth=1.0)
        axis.text(-0.3, offset + 0.4, name, ha="right", va="center", fontsize=9)
    axis.set_yticks([])
    axis.set_xlim(0, WINDOW_NS[1] - WINDOW_NS[0])
    axis.set_xlabel("time from 1 ns before the rising edge of clk (ns)")
    axis.grid(axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 scripts/plot_phases.py RUN_DIR/clkgen.raw OUT.png", file=sys.stderr)
        return 2
    try:
        plot(argv[0], argv[1])
    except MeasureError as error:
        print("plot_phases: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
