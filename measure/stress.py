"""Terminal voltages of every device of the switch cells: python3 -m measure.stress"""

import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.raw import read_raw

CELL = Path(__file__).resolve().parent.parent / "cells" / "skiaz_tg.spice"

# instances of switch_stress.sp and the bench nets on their ports; vss is ground
INSTANCES = {
    "xin": {"a": "inp", "b": "f", "on": "in", "onb": "inb", "vdd": "vdd", "vss": None},
    "xref": {"a": "vref", "b": "f", "on": "ref", "onb": "refb", "vdd": "vdd", "vss": None},
}


def devices(path, cell):
    """(name, model, drain, gate, source, body) of every MOS device in the subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError("%s: no such netlist" % path)
    ports, found, inside = None, [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            ports = [field for field in fields[2:] if "=" not in field]
            inside = True
            continue
        if not inside:
            continue
        if fields[0].lower() == ".ends":
            break
        if fields[0][0].lower() != "x":
            raise MeasureError("%s:%d: unexpected line %r" % (path, number, line))
        models = [k for k, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise MeasureError("%s:%d: no single device model in %r" % (path, number, line))
        model = fields[models[0]]
        if "fet" not in model:
            continue
        if models[0] != 5:
            raise MeasureError("%s:%d: a MOS device needs four nodes, %r" % (path, number, line))
        found.append((fields[0], model) + tuple(fields[1:5]))
    if ports is None:
        raise MeasureError("%s: no subcircuit %s" % (path, cell))
    if not found:
        raise MeasureError("%s: %s has no MOS device" % (path, cell))
    return ports, found


def node_wave(record, instance, ports, net):
    if net in ports:
        bench = INSTANCES[instance][net]
        return 0.0 if bench is None else record[bench]
    return record["%s.%s" % (instance, net)]


def stress_figures(record, cell_path=CELL, cell="skiaz_tg"):
    """Largest |Vgs|, |Vgd|, |Vds| over every device, and the largest gate-to-body and drain/source-to-body."""
    ports, table = devices(cell_path, cell)
    missing = [port for port in INSTANCES["xin"] if port not in ports]
    if missing:
        raise MeasureError("%s: %s has no port %s" % (cell_path, cell, ", ".join(missing)))
    worst = {"channel": (-1.0, ""), "gate_body": (-1.0, ""), "junction": (-1.0, "")}

    def keep(kind, value, label):
        if value > worst[kind][0]:
            worst[kind] = (value, label)

    for instance in INSTANCES:
        for name, model, drain, gate, source, body in table:
            waves = {net: np.asarray(node_wave(record, instance, ports, net)) for net in (drain, gate, source, body)}
            label = "%s.%s" % (instance, name)
            for pair, (one, two) in {"gs": (gate, source), "gd": (gate, drain), "ds": (drain, source)}.items():
                keep("channel", float(np.max(np.abs(waves[one] - waves[two]))), "%s %s" % (label, pair))
            keep("gate_body", float(np.max(np.abs(waves[gate] - waves[body]))), "%s gb" % label)
            for pair, side in (("db", drain), ("sb", source)):
                keep("junction", float(np.max(np.abs(waves[side] - waves[body]))), "%s %s" % (label, pair))
    return worst


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("measure.stress: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        worst = stress_figures(read_raw(Path(run_dir) / "switch_stress.raw"))
    except MeasureError as error:
        print("measure.stress: %s" % error, file=sys.stderr)
        return 1
    for kind, (value, label) in worst.items():
        print("%s_vmax_v = %.4f" % (kind, value))
        print("%s_worst: %s" % (kind, label), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
