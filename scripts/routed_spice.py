#!/usr/bin/env python3
"""Writes a routed gate-level Verilog netlist as a SPICE subcircuit of the kit's standard cells.

Usage: python3 scripts/routed_spice.py 6_final.v skiaz_ctrl.spice
"""

import argparse
import os
import re
import sys
from pathlib import Path

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
CELL_SPICE = LIBRARY / "spice" / "sky130_fd_sc_hd.spice"
CELL_LEFS = (LIBRARY / "lef" / "sky130_fd_sc_hd.lef", LIBRARY / "lef" / "sky130_ef_sc_hd.lef")
TOP = "skiaz_ctrl"
PORTS = ("clk", "rst_n", "speed_req", "q", "speed", "result", "valid", "rise", "fall")
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1'b0": "vss", "1'b1": "vdd"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = rf"(?:{IDENTIFIER}(?:\s*\[\d+\])?|1'b[01])"
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"\.\s*({IDENTIFIER})\s*\(\s*({NET})?\s*\)")
ASSIGN = re.compile(rf"^assign\s+({NET})\s*=\s*({NET})$")


class ConvertError(Exception):
    pass


def read_subcircuits(text):
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = [field for field in fields[2:] if "=" not in field]
    return cells


def read_lef_pins(text):
    pins = {}
    macro = pin = None
    for line in text.splitlines():
        fields = line.replace(";", " ").split()
        if not fields:
            continue
        if fields[0] == "MACRO":
            macro = fields[1]
            pins[macro] = {}
        elif macro and fields[0] == "PIN":
            pin = fields[1]
            pins[macro][pin] = {"direction": "INOUT", "use": "SIGNAL"}
        elif macro and pin and fields[0] in ("DIRECTION", "USE"):
            pins[macro][pin][fields[0].lower()] = fields[1]
        elif fields[0] == "END" and len(fields) > 1:
            if fields[1] == pin:
                pin = None
            elif fields[1] == macro:
                macro = None
    return pins


def statements(text):
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    # escaped identifiers end at white space and may hold a semicolon
    parts = re.split(r"(\\\S+\s)", text)
    current = []
    for part in parts:
        if part.startswith("\\"):
            current.append(part)
            continue
        pieces = part.split(";")
        for piece in pieces[:-1]:
            current.append(piece)
            yield "".join(current).strip()
            current = []
        current.append(pieces[-1])
    if "".join(current).strip():
        yield "".join(current).strip()


def plain(name):
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return re.sub(r"\s+", "", name)


def parse_netlist(text, top):
    modules = re.findall(r"\bmodule\s+(" + IDENTIFIER + ")", text)
    if modules != [top]:
        raise ConvertError(f"expected the single module {top}, found {modules or 'none'}")

    ports = {}
    instances = []
    aliases = []
    text = re.sub(r"\bendmodule\b", ";", text)
    for statement in statements(text):
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword == "module":
            continue
        if keyword in ("input", "output", "inout"):
            if "[" in statement:
                raise ConvertError(f"bus port in {statement!r} is not supported")
            for name in statement[len(keyword):].split(","):
                ports[plain(name)] = keyword
            continue
        if keyword == "wire":
            continue
        if keyword == "assign":
            match = ASSIGN.match(statement)
            if not match:
                raise ConvertError(f"cannot read {statement!r}")
            aliases.append((plain(match.group(1)), plain(match.group(2))))
            continue
        match = INSTANCE.match(statement)
        if not match:
            raise ConvertError(f"cannot read {statement!r}")
        cell, name, body = match.groups()
        connections = {}
        for pin, net in CONNECTION.findall(body):
            connections[plain(pin)] = plain(net) if net else None
        if len(connections) != body.count("."):
            raise ConvertError(f"cannot read the connections of {plain(name)}")
        instances.append((plain(cell), plain(name), connections))
    return ports, instances, aliases


def spice_name(name, used):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    candidate = base
    count = 1
    while candidate.lower() in used and used[candidate.lower()] != name:
        count += 1
        candidate = f"{base}_{count}"
    used[candidate.lower()] = name
    return candidate


def convert(text, subcircuits, lef_pins, top=TOP, port_order=PORTS, source="the routed netlist"):
    ports, instances, aliases = parse_netlist(text, top)
    missing = [port for port in port_order if port not in ports]
    extra = [port for port in ports if port not in port_order]
    if missing or extra:
        raise ConvertError(f"ports differ from the subcircuit's: missing {missing}, unexpected {extra}")

    # an assign joins two nets under the port's name; two ports cannot share a node
    joined = {}

    def resolve(net):
        while net in joined:
            net = joined[net]
        return net

    for left, right in aliases:
        left, right = resolve(left), resolve(right)
        if left == right:
            continue
        if left in ports and right in ports:
            raise ConvertError(f"assign joins the ports {left} and {right}")
        if right in ports:
            left, right = right, left
        joined[right] = left

    used = {"vdd": "vdd", "vss": "vss"}
    names = {}
    for port in port_order:
        if port.lower() in used:
            raise ConvertError(f"port {port} clashes with a supply")
        names[port] = spice_name(port, used)

    def node(net):
        if net in CONSTANTS:
            return CONSTANTS[net]
        net = resolve(net)
        if net not in names:
            names[net] = spice_name(net, used)
        return names[net]

    lines = []
    fills = {}
    open_outputs = 0
    instance_names = {}
    for cell, name, connections in instances:
        if cell not in subcircuits:
            pins = lef_pins.get(cell)
            if pins is not None and all(pin["use"] in ("POWER", "GROUND") for pin in pins.values()):
                fills[cell] = fills.get(cell, 0) + 1
                continue
            raise ConvertError(f"{name}: cell {cell} has no subcircuit in the kit's SPICE")
        directions = lef_pins.get(cell, {})
        unknown = [pin for pin in connections if pin not in subcircuits[cell]]
        if unknown:
            raise ConvertError(f"{name}: {cell} has no pin {', '.join(unknown)}")
        nodes = []
        for pin in subcircuits[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connections.get(pin) is not None:
                nodes.append(node(connections[pin]))
            elif directions.get(pin, {}).get("direction") == "OUTPUT":
                open_outputs += 1
                nodes.append(spice_name(f"open_{name}_{pin}", used))
            else:
                raise ConvertError(f"{name}: pin {pin} of {cell} is not connected")
        lines.append(f"X{spice_name(name, instance_names)} {' '.join(nodes)} {cell}")

    header = [f"* generated by scripts/routed_spice.py from {source}, not to be edited"]
    left = "".join(f", {count} {cell}" for cell, count in sorted(fills.items()))
    header.append(f"* {sum(fills.values())} fill cells without a subcircuit left out{left}")
    if open_outputs:
        header.append(f"* {open_outputs} unconnected cell outputs end on their own nodes (open_*)")
    body = [f".subckt {top} {' '.join(names[port] for port in port_order)} vdd vss", *lines, f".ends {top}"]
    return "\n".join(header + body) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    try:
        subcircuits = read_subcircuits(CELL_SPICE.read_text())
        lef_pins = {}
        for lef in CELL_LEFS:
            lef_pins.update(read_lef_pins(lef.read_text()))
        text = convert(arguments.netlist.read_text(), subcircuits, lef_pins, source=arguments.netlist.name)
    except (ConvertError, OSError) as error:
        print(f"routed_spice.py: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
