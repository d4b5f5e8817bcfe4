#!/usr/bin/env python3
"""Runs the stock OpenROAD flow on skiaz_ctrl and prints its timing and violations.

Usage: python3 scripts/flow.py
The flow runs in $SIGNOFF_DIR, or in build/ctrl when that is unset.
"""

import json
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "skiaz_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CLOCK = "clk"

ROUTE_COUNTS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)
FINAL_COUNTS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ValueError(f"{where}: {text!r} is not a finite number")
    return value


def parse_corners(text, corners=CORNERS, clock=CLOCK):
    slack = {}
    periods = {}
    derates = {"late": [], "early": []}
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        where = f"corner report line {line_number}"
        if not fields:
            continue
        if fields[0] == "corner" and len(fields) == 4 and fields[2] in ("setup", "hold"):
            slack[fields[1], fields[2]] = number(fields[3], where)
        elif fields[0] == "clock" and len(fields) == 4 and fields[2] == "period":
            periods[fields[1]] = number(fields[3], where)
        elif fields[0] == "derate" and len(fields) == 4 and fields[1] in derates:
            derates[fields[1]].append(number(fields[3], where))
        else:
            raise ValueError(f"{where}: cannot read {line!r}")

    for corner in corners:
        for check in ("setup", "hold"):
            if (corner, check) not in slack:
                raise ValueError(f"no {check} slack for corner {corner}")
    if clock not in periods:
        raise ValueError(f"no period for clock {clock}")
    if not derates["late"] or not derates["early"]:
        raise ValueError("no derate measured on the clock tree")

    late = min(derates["late"]) - 1
    early = 1 - max(derates["early"])
    return {
        "setup_slack_ns": min(slack[corner, "setup"] for corner in corners),
        "hold_slack_ns": min(slack[corner, "hold"] for corner in corners),
        "derate_pct": 100 * min(late, early),
        "period_ns": periods[clock],
    }


def count_violations(route_text, final_text):
    total = 0
    for text, keys, name in ((route_text, ROUTE_COUNTS, "route"), (final_text, FINAL_COUNTS, "final")):
        try:
            metrics = json.loads(text)
        except json.JSONDecodeError as error:
            raise ValueError(f"{name} metrics are not JSON: {error}") from None
        if not isinstance(metrics, dict):
            raise ValueError(f"{name} metrics are not a table")
        for key in keys:
            if key not in metrics:
                raise ValueError(f"{name} metrics lack {key}")
            value = metrics[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value != int(value):
                raise ValueError(f"{name} metric {key} is {value!r}, not a count")
            total += int(value)
    return total


def results(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    texts = []
    for path in (reports / "6_corners.rpt", logs / "5_2_route.json", logs / "6_report.json"):
        if not path.is_file():
            raise ValueError(f"{path} is missing")
        texts.append(path.read_text())
    corners, route, final = texts
    figures = parse_corners(corners)
    figures["violations"] = count_violations(route, final)
    return figures


def run_flow(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    if not os.environ.get("FLOW_HOME"):
        raise RuntimeError("FLOW_HOME is not set")

    # yosys's abc writes its scratch files under TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    command = [
        "make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
    ]
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow took {wall:.0f} s wall and {usage.ru_utime + usage.ru_stime:.0f} s CPU, log in {work / 'flow.log'}")
    if status != 0:
        raise RuntimeError(f"the flow exited {status}, see {work / 'flow.log'}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl").resolve()
    try:
        run_flow(work)
        figures = results(work)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    print(f"derate_pct = {figures['derate_pct']:.2f}")
    print(f"period_ns = {figures['period_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
