import sys
from pathlib import Path

# switch nodes by their prefix in Magic's flat netlist
IN_SWITCHES = {"signal": "xs_xin_", "reference": "xr_xin_"}
SWITCHES = ["xs_xin_", "xr_xin_", "xs_xref_", "xr_xref_"]
PLATES = ["fs", "fr"]
PHASES = ["in", "inb", "ref", "refb", "az1", "az1b"]

# each stage node's own coupling capacitor only adds to that capacitor, so it is left out
OWN = {"a1": "f", "a2": "y1", "y1": "a2", "y2": None}
BUDGET = {"switch": 30.0, "plate": 2.0, "balance": 0.1, "y": 50.0, "a": 20.0, "pair": 2.0}


def read(path):
    """Wiring capacitors (net, net, fF) and every net of the extracted skiaz_core."""
    path = Path(path)
    if not path.is_file():
        raise ValueError("%s: no extracted netlist" % path)
    caps, nets, inside = [], set(), False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == "skiaz_core"
            nets.update(words[2:])
        elif head == ".ends":
            inside = False
        elif not inside:
            continue
        elif head.startswith("c"):
            try:
                if len(words) != 4:
                    raise ValueError
                farads = float(words[3])
            except ValueError:
                raise ValueError("%s:%d: garbled capacitor: %s" % (path, number, line)) from None
            caps.append((words[1], words[2], farads * 1e15))
            nets.update(words[1:3])
        elif head.startswith("x"):
            nets.update(w for w in words[1:] if "=" not in w and not w.startswith("sky130_"))
        elif head.startswith("+"):
            raise ValueError("%s:%d: continuation lines are not read: %s" % (path, number, line))
    if not caps:
        raise ValueError("%s: no wiring capacitors in skiaz_core" % path)
    return caps, nets


class Wiring:
    def __init__(self, caps, nets):
        self.caps, self.nets = caps, nets

    def need(self, *names):
        for name in names:
            if name not in self.nets:
                raise ValueError("net %s is not in the extracted netlist" % name)

    def inner(self, prefix):
        found = {n for n in self.nets if n.startswith(prefix)}
        if not found:
            raise ValueError("no nets of %s* in the extracted netlist" % prefix)
        return found

    def total(self, group, leave_out=()):
        """Every wiring capacitor on a group of nets, each counted once."""
        return sum(c for a, b, c in self.caps
                   if (a in group or b in group) and not ({a, b} - set(group)) & set(leave_out))

    def between(self, first, second):
        first, second = set(first), set(second)
        return sum(c for a, b, c in self.caps if (a in first and b in second) or (a in second and b in first))


def figures(wiring):
    """Rows of (figure, fF, budget)."""
    rows = []
    for half, prefix in IN_SWITCHES.items():
        rows.append(("in switch, %s half, inner nodes" % half, wiring.total(wiring.inner(prefix)),
                     BUDGET["switch"]))

    # into each far plate from the nets that switch near the sampling instant
    wiring.need(*PLATES, *PHASES)
    switching = set(PHASES).union(*(wiring.inner(prefix) for prefix in SWITCHES))
    for plate in PLATES:
        rows.append(("into %s from switching nets" % plate, wiring.between([plate], switching), BUDGET["plate"]))

    # the same net, or a switch node and its mirror, into the two plates
    pairs = [(net, net) for net in PHASES]
    for prefix in ("xin_", "xref_"):
        for net in sorted(wiring.inner("xs_" + prefix)):
            wiring.need("xr_" + net[3:])
            pairs.append((net, "xr_" + net[3:]))
    worst = (0.0, "none")
    for s_net, r_net in pairs:
        for near, far in (("fs", "fr"), ("fr", "fs")):
            sides = [(wiring.between([s_net], [near]), "%s into %s" % (s_net, near)),
                     (wiring.between([r_net], [far]), "%s into %s" % (r_net, far))]
            (low, _), (high, name) = sorted(sides)
            if high - low > worst[0]:
                worst = (high - low, name)
    rows.append(("plate coupling imbalance, worst (%s)" % worst[1], worst[0], BUDGET["balance"]))

    # stage nodes
    for half in "sr":
        for node, kind in (("y1", "y"), ("y2", "y"), ("a1", "a"), ("a2", "a")):
            net = node + half
            own = OWN[node] and (OWN[node] + half)
            wiring.need(net, *([own] if own else []))
            rows.append(("%s, own coupling capacitor left out" % net, wiring.total([net], [own] if own else []),
                         BUDGET[kind]))
    for half in "sr":
        for stage in "12":
            rows.append(("y%s%s to a%s%s" % (stage, half, stage, half),
                         wiring.between(["y" + stage + half], ["a" + stage + half]), BUDGET["pair"]))
    for stage in "12":
        rows.append(("y%ss to y%sr" % (stage, stage), wiring.between(["y%ss" % stage], ["y%sr" % stage]),
                     BUDGET["pair"]))
    return rows


def table(rows):
    lines = ["%-52s %8s %8s" % ("figure", "fF", "budget")]
    for name, value, budget in rows:
        lines.append("%-52s %8.2f %8.1f%s" % (name, value, budget, "  over" if value > budget else ""))
    return "\n".join(lines)


def latest(root):
    runs = sorted(Path(root).glob("*/netlists/skiaz_core.spice"), key=lambda p: p.stat().st_mtime)
    if not runs:
        raise ValueError("%s: no sign-off run has extracted skiaz_core" % root)
    return runs[-1]


def main(args):
    path = Path(args[0]) if args else latest("build/signoff")
    print(path)
    print(table(figures(Wiring(*read(path)))))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ValueError as error:
        sys.exit("wiring: %s" % error)
