#!/usr/bin/env python3
"""Runs the Icarus testbench and reset test of skiaz_ctrl.

Usage: python3 scripts/logic_bench.py
Builds in $SIGNOFF_DIR, or in a temporary folder when it is unset, and prints
failures = N and unknowns = N. Exits non-zero when a tool is missing, a build
or run fails, or a summary line is missing, repeated or not a count.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = [ROOT / "rtl" / "skiaz_ctrl.sv"]
BENCH = DESIGN + [ROOT / "rtl" / "tb" / "skiaz_comparator.sv", ROOT / "rtl" / "tb" / "skiaz_ctrl_tb.sv"]
RESET = DESIGN + [ROOT / "rtl" / "tb" / "skiaz_ctrl_reset_tb.sv"]


class BenchError(Exception):
    pass


def count(text, name):
    """The value of the one line 'name = N' in a simulation log."""
    values = []
    for line in text.splitlines():
        if line.split("=")[0].strip() != name:
            continue
        match = re.fullmatch(r"\s*%s\s*=\s*(\d+)\s*" % re.escape(name), line)
        if not match:
            raise BenchError(f"garbled summary line {line.strip()!r}")
        values.append(int(match.group(1)))
    if not values:
        raise BenchError(f"no '{name} = N' line")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name} = N' lines")
    return values[0]


def summary(bench_log, reset_log):
    """Failures and unknowns from the two logs; a run that made no check fails."""
    failures = count(bench_log, "failures")
    if count(bench_log, "checks") == 0:
        raise BenchError("the testbench made no checks")
    unknowns = count(reset_log, "unknowns")
    if count(reset_log, "checks") == 0:
        raise BenchError("the reset test made no checks")
    return failures, unknowns


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def simulate(top, sources, folder):
    image = folder / f"{top}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "rtl" / "tb"),
               "-s", top, "-o", str(image)]
    build = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    (folder / f"{top}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{build.stdout}{build.stderr}")

    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on {top} with status {run.returncode}:\n{run.stdout[-2000:]}{run.stderr}")
    return run.stdout


def run_all(folder):
    bench_log = simulate("skiaz_ctrl_tb", BENCH, folder)
    reset_log = simulate("skiaz_ctrl_reset_tb", RESET, folder)

    # the benches' own reports, ahead of the counts
    for line in (bench_log + reset_log).splitlines():
        if re.search(r"failure:|comparator:|copy \d", line):
            print(line.strip(), file=sys.stderr)
    return summary(bench_log, reset_log)


def main():
    try:
        tool("iverilog")
        tool("vvp")
        if os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
            folder.mkdir(parents=True, exist_ok=True)
            failures, unknowns = run_all(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_bench_") as temporary:
                failures, unknowns = run_all(Path(temporary))
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
