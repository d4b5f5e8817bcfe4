"""Model bench: python3 -m model.bench, run by signoff at each corner and threshold."""

import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.post import measure
from model import ModelError, decks, spice
from model.parameters import Model, simulate


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VREF")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError("%s not set" % ", ".join(missing))
    try:
        numbers = {name: float(os.environ[name]) for name in names[3:]}
    except ValueError as error:
        raise ModelError("a corner setting is not a number: %s" % error) from None
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], numbers


def transistor_offset_mv(run_dir, header, netlist, vdd, vref, clock):
    _, seconds = spice.run(decks.stair_deck(header, netlist), "model_stair", run_dir)
    clock.add("stair", seconds)
    return measure("model_stair", run_dir, vdd, vref)["offset_mv"]


def main():
    try:
        run_dir, header, netlist, numbers = environment()
        vdd, temp, vref = numbers["SIGNOFF_VDD"], numbers["SIGNOFF_TEMP"], numbers["SIGNOFF_VREF"]
        clock = spice.Clock()
        model = Model(simulate(run_dir, header, netlist, vdd, clock), temp)
        figures = model.figures()
        figures["model_stair_mv"] = model.stair_offset_mv("model_stair")
        figures["transistor_offset_mv"] = transistor_offset_mv(run_dir, header, netlist, vdd, vref, clock)
    except (ModelError, MeasureError) as error:
        print("model.bench: %s" % error, file=sys.stderr)
        return 1

    figures["offset_error_mv"] = abs(figures["model_stair_mv"] - figures["transistor_offset_mv"])
    figures["ngspice_cpu_s"] = sum(clock.runs.values())
    for name, value in figures.items():
        print("%s = %.4f" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
