#!/usr/bin/env python3
"""Writes the CPU seconds used so far by the ngspice process that called it.

A deck runs it from its .control block, after the analyses, with
`shell python3 $ROOT/scripts/cpu_seconds.py`; it writes cpu.txt into the
run folder (the current directory) for scripts/bench_times.py.
"""

import os
import sys
from pathlib import Path


def read_stat(pid):
    text = Path(f"/proc/{pid}/stat").read_text()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, fields


def ngspice_cpu_seconds(start_pid):
    # system() puts a shell between ngspice and this script, so walk up the parents
    pid = start_pid
    while pid > 1:
        name, fields = read_stat(pid)
        if name.startswith("ngspice"):
            ticks = int(fields[11]) + int(fields[12])
            return ticks / os.sysconf("SC_CLK_TCK")
        pid = int(fields[1])
    raise RuntimeError("no ngspice process above this one")


def main():
    seconds = ngspice_cpu_seconds(os.getppid())
    Path("cpu.txt").write_text("%.2f\n" % seconds)


if __name__ == "__main__":
    sys.exit(main())
