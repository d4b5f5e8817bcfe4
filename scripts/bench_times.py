#!/usr/bin/env python3
"""Prints the CPU seconds of every bench of a signoff run.

Usage: python3 scripts/bench_times.py build/signoff/skiaz
Each run folder (one holding run.sp) must hold the cpu.txt that its deck
wrote through scripts/cpu_seconds.py; a run folder without one is an error.
A command bench's folder counts when its command.log prints ngspice_cpu_s;
the others (logic, flow) run no ngspice and are named as not counted.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path


COMMAND_CPU = re.compile(r"^ngspice_cpu_s = (\S+)$", re.M)


def place(report_dir, run):
    parts = run.relative_to(report_dir).parts
    if "spec" not in parts or parts.index("spec") + 2 > len(parts):
        raise ValueError(f"unexpected run folder {run}")
    return parts[parts.index("spec") + 1], "/".join(parts[parts.index("spec") + 2:])


def seconds_of(path, text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path} holds {text!r}, not a number") from None
    if value < 0:
        raise ValueError(f"{path} holds a negative time")
    return value


def collect(report_dir, uncounted=None):
    report_dir = Path(report_dir)
    decks = sorted(report_dir.rglob("run.sp"))
    logs = sorted(report_dir.rglob("command.log"))
    if not decks and not logs:
        raise ValueError(f"no run folders under {report_dir}")
    seconds = defaultdict(dict)
    for deck in decks:
        bench, label = place(report_dir, deck.parent)
        cpu_file = deck.parent / "cpu.txt"
        if not cpu_file.is_file():
            raise ValueError(f"{deck.parent} has no cpu.txt")
        seconds[bench][label] = seconds_of(cpu_file, cpu_file.read_text().strip())
    for log in logs:
        bench, label = place(report_dir, log.parent)
        found = COMMAND_CPU.findall(log.read_text())
        if len(found) > 1:
            raise ValueError(f"{log} prints ngspice_cpu_s {len(found)} times")
        if found:
            seconds[bench][label] = seconds_of(log, found[0])
        elif uncounted is not None:
            uncounted.add(bench)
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
    uncounted = set()
    try:
        seconds = collect(argv[1], uncounted)
    except (OSError, ValueError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print(table(seconds))
    if uncounted:
        print("not counted, no ngspice run: " + ", ".join(sorted(uncounted)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
