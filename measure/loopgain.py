"""Loop gain of the auto-zero loops on the extracted core: python3 -m measure.loopgain fast|lowpower"""

import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from measure import MeasureError
from model import ModelError, spice

ROOT = Path(__file__).resolve().parents[1]
STAGE_SCHEMATIC = ROOT / "cells" / "skiaz_stage.spice"
HALF_SCHEMATIC = ROOT / "cells" / "skiaz_half.spice"
CORE = "skiaz_core"
HALVES = ("s", "r")
STAGES = (1, 2)
MODES = ("dm", "cm")
SIZE_TOLERANCE = 0.01

# the injection sources put 1 A into each half's break, in phase or in opposite phase, so the
# difference or sum that the arithmetic reads is always 2 A
INJECTED_A = 2.0

SOURCE_OHM = 1e3
PIN_F = 0.5e-12
Y2_WIRE_F = 3e-15


Loop = namedtuple("Loop", "margin_deg crossover_hz dc_gain")


class LoopError(MeasureError):
    pass


def number(text):
    """A SPICE number with an optional scale suffix (5, 0.15, 5u, 1.2meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise LoopError("%r is not a number" % text)
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def logical_lines(text):
    """Lines with their '+' continuations joined; comments and blank lines are kept as they are."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines or lines[-1].lstrip().startswith("*") or not lines[-1].strip():
                raise LoopError("a continuation line follows nothing: %r" % line)
            lines[-1] = lines[-1] + " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(lines, name):
    """Indices of the .subckt line of name and of its .ends, which must be exactly one of each."""
    starts = [i for i, line in enumerate(lines)
              if line.split()[:2] and [w.lower() for w in line.split()[:2]] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise LoopError("the netlist holds %d subcircuits named %s" % (len(starts), name))
    start = starts[0]
    for end in range(start + 1, len(lines)):
        words = lines[end].split()
        if words and words[0].lower() == ".ends":
            return start, end
        if words and words[0].lower() == ".subckt":
            break
    raise LoopError("%s has no .ends" % name)


class Mosfet:
    def __init__(self, index, words):
        self.index = index
        self.words = words
        self.name = words[0]
        self.nodes = [word.lower() for word in words[1:5]]
        self.model = words[5].lower()
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise LoopError("%s: %r is not a parameter" % (self.name, word))
            key, value = word.split("=", 1)
            params[key.lower()] = value
        for key in ("w", "l"):
            if key not in params:
                raise LoopError("%s has no %s" % (self.name, key))
        self.width = number(params["w"])
        self.length = number(params["l"])

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def channel(self):
        return {self.nodes[0], self.nodes[2]}


def mosfets(lines, start, end):
    """MOS devices of a subcircuit body, as subcircuit calls of the kit's fet models or M lines."""
    devices = []
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or words[0].startswith("*") or words[0][0].lower() not in "xm":
            continue
        positional = [word for word in words if "=" not in word]
        if not any("fet" in word.lower() for word in positional[1:]):
            continue
        if len(positional) != 6 or "fet" not in positional[5].lower():
            raise LoopError("%s: a MOS device needs four nodes and a model, got %r" % (words[0], lines[index]))
        if words[:6] != positional:
            raise LoopError("%s: parameters before the model in %r" % (words[0], lines[index]))
        devices.append(Mosfet(index, words))
    return devices


def shorts(devices, source, output, gate, gate_bar):
    """Devices whose channel joins source to output under gate or gate_bar; any other gate there is refused."""
    found = []
    for device in devices:
        if device.channel != {source, output}:
            continue
        if device.gate not in (gate, gate_bar):
            raise LoopError("%s joins %s to %s under %s, which is not an auto-zero phase"
                            % (device.name, source, output, device.gate))
        found.append(device)
    return found


def sizes(devices, gate):
    """Total width by model, gate polarity and length."""
    total = {}
    for device in devices:
        key = (device.model, "true" if device.gate == gate else "complement", round(device.length, 6))
        total[key] = total.get(key, 0.0) + device.width
    return total


def schematic_devices(schematic, name):
    try:
        lines = logical_lines(Path(schematic).read_text())
    except OSError as error:
        raise LoopError("cannot read the %s schematic: %s" % (name, error)) from None
    start, end = subcircuit(lines, name)
    return mosfets(lines, start, end)


def expected_sizes(stage_schematic=STAGE_SCHEMATIC, half_schematic=HALF_SCHEMATIC):
    """Each stage's short as drawn in the schematics, by stage number.

    The stage's own short joins ports s and y under az and azb, and the half may add devices in
    parallel between that stage's a and y under its phases.
    """
    found = shorts(schematic_devices(stage_schematic, "skiaz_stage"), "s", "y", "az", "azb")
    if not found:
        raise LoopError("%s: the stage has no short between s and y" % stage_schematic)
    half = schematic_devices(half_schematic, "skiaz_half")
    expected = {}
    for stage in STAGES:
        gate = "az%d" % stage
        total = sizes(found, "az")
        added = sizes(shorts(half, "a%d" % stage, "y%d" % stage, gate, gate + "b"), gate)
        for key, width in added.items():
            total[key] = total.get(key, 0.0) + width
        expected[stage] = total
    return expected


def loop_nets(stage, half):
    return {"input": "a%d%s" % (stage, half), "output": "y%d%s" % (stage, half),
            "gate": "az%d" % stage, "gate_bar": "az%db" % stage, "break": "a%d%s_break" % (stage, half)}


def same_sizes(found, expected):
    if set(found) != set(expected):
        return False
    return all(abs(found[key] - expected[key]) <= SIZE_TOLERANCE * expected[key] for key in expected)


def break_loops(text, expected):
    """The netlist with every short's input-side terminal moved to its break node, which becomes a port.

    The stage inputs and the far plates fs and fr become ports as well, after the core's own.
    """
    lines = logical_lines(text)
    start, end = subcircuit(lines, CORE)
    header = lines[start].split()
    ports = [word.lower() for word in header[2:] if "=" not in word]
    if len(ports) != len(header) - 2:
        raise LoopError("%s has parameters on its .subckt line" % CORE)
    devices = mosfets(lines, start, end)
    nets = set()
    for index in range(start + 1, end):
        words = lines[index].split()
        if words and not words[0].startswith("*"):
            nets.update(word.lower() for word in words[1:] if "=" not in word)

    added = []
    for stage in STAGES:
        for half in HALVES:
            loop = loop_nets(stage, half)
            for net in (loop["input"], loop["output"]):
                if net not in nets:
                    raise LoopError("%s has no net %s" % (CORE, net))
            if loop["break"] in nets:
                raise LoopError("%s already has a net %s" % (CORE, loop["break"]))
            found = shorts(devices, loop["input"], loop["output"], loop["gate"], loop["gate_bar"])
            if not same_sizes(sizes(found, loop["gate"]), expected[stage]):
                raise LoopError("the short of %s is %s, the schematic's is %s" % (
                    loop["input"], describe(sizes(found, loop["gate"])), describe(expected[stage])))
            for device in found:
                words = list(device.words)
                terminal = 1 if device.nodes[0] == loop["input"] else 3
                words[terminal] = loop["break"]
                lines[device.index] = " ".join(words)
            added += [loop["input"], loop["break"]]

    for net in ("fs", "fr"):
        if net not in nets:
            raise LoopError("%s has no net %s" % (CORE, net))
    added += ["fs", "fr"]
    clash = [net for net in added if net in ports]
    if clash:
        raise LoopError("%s already has ports %s" % (CORE, ", ".join(clash)))
    lines[start] = " ".join(header + added)
    return "\n".join(lines) + "\n"


def describe(found):
    if not found:
        return "nothing"
    return ", ".join("%s %s W=%g L=%g" % (model, polarity, width, length)
                     for (model, polarity, length), width in sorted(found.items()))


def core_ports():
    ports = []
    for stage in STAGES:
        for half in HALVES:
            loop = loop_nets(stage, half)
            ports += [loop["input"], loop["break"]]
    return " ".join(ports + ["fs", "fr"])


def injection(stage, mode):
    """Control lines of one loop: the voltage run, then the current run, each writing its vectors."""
    phase = 180 if mode == "dm" else 0
    sign = "-" if mode == "dm" else "+"
    s, r = loop_nets(stage, "s"), loop_nets(stage, "r")
    name = "stage%d_%s" % (stage, mode)
    return f"""
* stage {stage}, {"differential" if mode == "dm" else "common mode"}
alter @vbreak{stage}s[acmag] = 1
alter @vbreak{stage}r[acmag] = 1
alter @vbreak{stage}r[acphase] = {phase}
ac dec 40 100k 100g
let vs = v({s["break"]}) {sign} v({r["break"]})
let va = v({s["input"]}) {sign} v({r["input"]})
wrdata {name}_voltage.txt vs va
alter @vbreak{stage}s[acmag] = 0
alter @vbreak{stage}r[acmag] = 0
alter @ibreak{stage}s[acmag] = 1
alter @ibreak{stage}r[acmag] = 1
alter @ibreak{stage}r[acphase] = {phase}
ac dec 40 100k 100g
let ia = i(vbreak{stage}s) {sign} i(vbreak{stage}r)
wrdata {name}_current.txt ia
alter @ibreak{stage}s[acmag] = 0
alter @ibreak{stage}r[acmag] = 0
"""


def breaks():
    lines = []
    for stage in STAGES:
        for half in HALVES:
            loop = loop_nets(stage, half)
            lines.append("vbreak%d%s %s %s dc 0 ac 0" % (stage, half, loop["break"], loop["input"]))
            lines.append("ibreak%d%s 0 %s dc 0 ac 0" % (stage, half, loop["break"]))
    return "\n".join(lines)


def injections():
    """Every loop's runs, each writing its vectors as text for measure_loops."""
    runs = "".join(injection(stage, loop) for stage in STAGES for loop in MODES)
    return "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n" + runs


def deck(header, netlist, mode):
    lowpower = mode == "lowpower"
    return f"""skiaz auto-zero loop gain, {mode}, extracted core broken at its shorts
.include {header}
.include {netlist}

* supply and mode
vsup vdd 0 {{vdd}}
ven en 0 {"0" if lowpower else "{vdd}"}
venb enb 0 {"{vdd}" if lowpower else "0"}

* phases held in auto-zero, latch in reset
vin in 0 0
vinb inb 0 {{vdd}}
vref_phase ref 0 {{vdd}}
vrefb refb 0 0
vaz1 az1 0 {{vdd}}
vaz1b az1b 0 0
vaz2 az2 0 {{vdd}}
vaz2b az2b 0 0
veq eq 0 0
vlclk lclk 0 0

* pins at the threshold
vvref vref_src 0 {{vref}}
rvref vref_src vref {SOURCE_OHM:g}
cvref vref 0 {PIN_F:g}
vinp inp_src 0 {{vref}}
rinp inp_src inp {SOURCE_OHM:g}
cinp inp 0 {PIN_F:g}

* far plates held at the threshold, since a static operating point cannot boost the reference switches
vfs fs 0 {{vref}}
vfr fr 0 {{vref}}

xcore inp vref y2s y2r in inb ref refb az1 az1b az2 az2b eq eq en enb vdd 0 {core_ports()} {CORE}
xlatch lclk y2s y2r latchp latchn vdd 0 skiaz_latch
cwy2s y2s 0 {Y2_WIRE_F:g}
cwy2r y2r 0 {Y2_WIRE_F:g}

* loop breaks, a voltage source from each short's input side to its stage input and a current into that side
{breaks()}

.control
set num_threads=1
op
let trip1 = v(a1s)
let trip2 = v(a2s)
echo "loop: trip1_v $&trip1"
echo "loop: trip2_v $&trip2"
{injections()}.endc
.end
"""


def read_columns(path, names):
    """A wrdata file of complex vectors: frequency, then the real and imaginary part of each name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LoopError("cannot read %s: %s" % (path, error)) from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if not rows or rows[0] != expected:
        raise LoopError("%s: header %r, expected %r" % (path, rows[0] if rows else None, expected))
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise LoopError("%s: a value is not a number" % path) from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(expected):
        raise LoopError("%s: %d rows of %s columns" % (path, len(rows) - 1, data.shape[1:] or "no"))
    if not np.all(np.isfinite(data)):
        raise LoopError("%s: a value is not finite" % path)
    frequency = data[:, 0]
    if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise LoopError("%s: frequencies are not positive and rising" % path)
    return frequency, {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}


def loop_gain(vs, va, ia):
    """Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    tv = -vs / va
    ti = (INJECTED_A - ia) / ia
    return (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, gain):
    """Least phase margin over the unity-gain crossings of gain, in degrees, and its frequency in Hz."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise LoopError("the loop gain at %.3g Hz has a phase of %.1f degrees, so the loop is not negative feedback"
                        % (frequency[0], phase[0]))
    if magnitude[0] <= 1:
        raise LoopError("|T| is %.3g at %.3g Hz, so the loop has no crossover" % (magnitude[0], frequency[0]))
    if magnitude[-1] >= 1:
        raise LoopError("|T| is still %.3g at %.3g Hz" % (magnitude[-1], frequency[-1]))
    level = np.log(magnitude)
    crossings = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    worst = None
    for k in crossings:
        share = level[k] / (level[k] - level[k + 1])
        log_f = math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k]))
        pm = 180 + phase[k] + share * (phase[k + 1] - phase[k])
        if worst is None or pm < worst[0]:
            worst = (pm, math.exp(log_f))
    return worst


def least(margins):
    """The loop with the least phase margin, from a mapping of loop name to (margin, frequency)."""
    if not margins:
        raise LoopError("no loop was measured")
    return min(margins.items(), key=lambda item: item[1][0])


def measure_loops(folder):
    margins = {}
    for stage in STAGES:
        for mode in MODES:
            name = "stage%d_%s" % (stage, mode)
            frequency, voltage = read_columns(Path(folder) / ("%s_voltage.txt" % name), ["vs", "va"])
            check, current = read_columns(Path(folder) / ("%s_current.txt" % name), ["ia"])
            if len(check) != len(frequency) or not np.allclose(check, frequency, rtol=1e-9):
                raise LoopError("%s: the voltage and current runs have different frequencies" % name)
            gain = loop_gain(voltage["vs"], voltage["va"], current["ia"])
            margins[name] = Loop(*margin(frequency, gain), abs(gain[0]))
    return margins


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LoopError("%s not set" % ", ".join(missing))
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"])


def main(argv):
    if len(argv) != 2 or argv[1] not in ("fast", "lowpower"):
        print("usage: python3 -m measure.loopgain fast|lowpower", file=sys.stderr)
        return 2
    mode = argv[1]
    try:
        folder, header, netlist = environment()
        try:
            text = netlist.read_text()
        except OSError as error:
            raise LoopError("cannot read the netlist: %s" % error) from None
        broken = folder / "loopgain_core.spice"
        broken.write_text(break_loops(text, expected_sizes()))
        output, seconds = spice.run(deck(header, broken.resolve(), mode), "loopgain", folder)
        trips = spice.echoed(output, ["trip1_v", "trip2_v"], source="loopgain", prefix="loop")
        margins = measure_loops(folder)
    except (LoopError, ModelError) as error:
        print("measure.loopgain: %s" % error, file=sys.stderr)
        return 1

    figures = dict(trips)
    for name, loop in margins.items():
        figures["pm_%s_deg" % name] = loop.margin_deg
        figures["fu_%s_mhz" % name] = loop.crossover_hz / 1e6
        figures["t_%s_dc" % name] = loop.dc_gain
    figures["pm_min_deg"] = least(margins)[1].margin_deg
    figures["ngspice_cpu_s"] = seconds
    for name, value in figures.items():
        print("%s = %.4f" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
