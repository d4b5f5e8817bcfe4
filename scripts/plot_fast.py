"""Waves of one fast-mode run: python3 scripts/plot_fast.py RUN_DIR/fast.raw OUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import MeasureError
from measure.raw import read_raw

PANELS = [
    ("input (V)", ["inp", "vref"]),
    ("phases (V)", ["clk", "lclk", "az1", "az2"]),
    ("latch input (V)", ["y2s", "y2r"]),
    ("output (V)", ["out"]),
]


def plot(raw_path, png_path):
    record = read_raw(raw_path)
    record.require("time", *[name for _, names in PANELS for name in names])
    time = record["time"] * 1e9

    figure, axes = plt.subplots(len(PANELS), 1, sharex=True, figsize=(9, 7), dpi=100)
    for axis, (label, names) in zip(axes, PANELS):
        for name in names:
            axis.plot(time, record[name], linewidth=0.8, label=name)
        axis.set_ylabel(label)
        axis.legend(loc="upper right", fontsize=7, ncol=len(names))
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(Path(raw_path).parent.name or Path(raw_path).name)
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 scripts/plot_fast.py RUN_DIR/fast.raw OUT.png", file=sys.stderr)
        return 2
    try:
        Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
        plot(argv[0], argv[1])
    except MeasureError as error:
        print("plot_fast: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
