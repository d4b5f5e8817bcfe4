#!/usr/bin/env python3
"""Prints the CPU seconds of every bench of a signoff run.

Usage: python3 scripts/bench_times.py build/signoff/skiaz
Each run folder (one holding run.sp) must hold the cpu.txt that its deck
wrote through scripts/cpu_seconds.py; a run folder without one is an error.
"""

import sys
from collections import defaultdict
from pathlib import Path


def collect(report_dir):
    report_dir = Path(report_dir)
    decks = sorted(report_dir.rglob("run.sp"))
    if not decks:
        raise ValueError(f"no run folders under {report_dir}")
    seconds = defaultdict(dict)
    for deck in decks:
        run = deck.parent
        parts = run.relative_to(report_dir).parts
        if "spec" not in parts or parts.index("spec") + 2 > len(parts):
            raise ValueError(f"unexpected run folder {run}")
        bench = parts[parts.index("spec") + 1]
        label = "/".join(parts[parts.index("spec") + 2:])
        cpu_file = run / "cpu.txt"
        if not cpu_file.is_file():
            raise ValueError(f"{run} has no cpu.txt")
        text = cpu_file.read_text().strip()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{cpu_file} holds {text!r}, not a number") from None
        if value < 0:
            raise ValueError(f"{cpu_file} holds a negative time")
        seconds[bench][label] = value
    return dict(seconds)


def corner_of(label):
    """Corner name of a run folder such as ss_cold_vref_0.9_sample_3."""
    return label.split("_vref_")[0]


def table(seconds):
    corners = sorted({corner_of(label) for runs in seconds.values() for label in runs})
    lines = ["| bench | runs | CPU s total | " + " | ".join("CPU s a run, %s" % c for c in corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    for bench in sorted(seconds):
        runs = seconds[bench]
        cells = []
        for corner in corners:
            values = [value for label, value in runs.items() if corner_of(label) == corner]
            cells.append("%.1f to %.1f" % (min(values), max(values)) if values else "")
        lines.append("| %s | %d | %.1f | %s |" % (bench, len(runs), sum(runs.values()), " | ".join(cells)))
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        seconds = collect(argv[1])
    except (OSError, ValueError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print(table(seconds))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
