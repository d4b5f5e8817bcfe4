import functools
import os
import sys
from pathlib import Path

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
CAPM = (89, 44)
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# source/drain length between gates
SD = 0.29

# stage rows, from the nfet diffusions at y = 0
VSS_Y = -1.3
BAND_Y = 6.4
PFET_Y = 15.5
VDD_Y = PFET_Y + 7.5
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.4
TWO_LAYER_PITCH = 0.42
ROW_MARGIN = 1.2

# every half's input and output track has the same kind of neighbour on both sides; vb has only
# the static en beside it, because a swinging neighbour kicks all sixteen current limits at once
TRACKS = ["vb", "en", "a_s", "vss", "a_r", "enb", "az", "azb", "vdd", "y_s", "eq", "y_r", "vss_top"]

# capacitor units
UNIT = 5.0
PITCH = 6.6
ROW_PITCH = 6.9

SWITCH_MARGIN = 0.9
SWITCH_GAP = 0.6
RING = 1.0


def nm(value):
    return int(round(value * 200)) * 5


def track_y(net):
    return BAND_Y + TRACKS.index(net) * TRACK_PITCH


class Block:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = {}

    def box(self, layer, x0, y0, x1, y1):
        box = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def center_box(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def place(self, child, x, y, mirror=False):
        rotation = db.Trans.M90 if mirror else db.Trans.R0
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), db.Trans(rotation, nm(x), nm(y))))
        return Placed(child, x, y, mirror)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    # contacts

    def column(self, layer, pitch, x, y0, y1):
        count = max(1, int((y1 - y0 - 0.17) / pitch + 1e-6) + 1)
        start = (y0 + y1) / 2 - (count * pitch - (pitch - 0.17)) / 2
        for i in range(count):
            self.center_box(layer, x, start + 0.085 + i * pitch, 0.17, 0.17)
        return start, start + count * pitch - (pitch - 0.17)

    def row(self, layer, pitch, x0, x1, y):
        count = max(1, int((x1 - x0 - 0.17) / pitch + 1e-6) + 1)
        start = (x0 + x1) / 2 - (count * pitch - (pitch - 0.17)) / 2
        for i in range(count):
            self.center_box(layer, start + 0.085 + i * pitch, y, 0.17, 0.17)

    def via1(self, x, y, m2=(0.32, 0.37)):
        self.center_box(VIA1, x, y, 0.15, 0.15)
        self.center_box(M1, x, y, 0.26, 0.32)
        self.center_box(M2, x, y, *m2)

    def via2(self, x, y, m2=(0.32, 0.37)):
        self.center_box(VIA2, x, y, 0.2, 0.2)
        self.center_box(M2, x, y, *m2)
        self.center_box(M3, x, y, 0.4, 0.4)

    def via3(self, x, y):
        self.center_box(VIA3, x, y, 0.2, 0.2)
        self.center_box(M3, x, y, 0.4, 0.4)
        self.center_box(M4, x, y, 0.5, 0.5)

    def stack(self, x, y):
        """m1 up to m4 on one spot."""
        self.via1(x, y)
        self.via2(x, y)
        self.via3(x, y)
        self.center_box(M3, x, y, 0.5, 0.5)


class Placed:
    def __init__(self, block, x, y, mirror):
        self.block, self.x, self.y, self.mirror = block, x, y, mirror

    def pin(self, name):
        x0, y0, x1, y1 = self.block.pins[name]
        if self.mirror:
            x0, x1 = -x1, -x0
        return (self.x + x0, self.y + y0, self.x + x1, self.y + y1)

    def pin_x(self, name):
        x0, _, x1, _ = self.pin(name)
        return (x0 + x1) / 2


# transistors

def poly_contact(block, x, y, pad_width=0.29, pad_height=0.29):
    block.center_box(LICON, x, y, 0.17, 0.17)
    block.center_box(NPC, x, y, 0.37, 0.37)
    block.center_box(LI, x, y, 0.33, 0.18)
    block.center_box(MCON, x, y, 0.17, 0.17)
    block.center_box(M1, x, y, pad_width, pad_height)
    return (x - pad_width / 2, y - pad_height / 2, x + pad_width / 2, y + pad_height / 2)


def contact_column(block, x, w):
    """licon, li and mcon up a source/drain region of height w; returns the mcon column's span."""
    lo, hi = block.column(LICON, 0.34, x, 0.06, w - 0.06)
    li_lo, li_hi = lo - 0.08, hi + 0.08
    if li_hi - li_lo < 0.34:
        middle = (li_lo + li_hi) / 2
        li_lo, li_hi = middle - 0.17, middle + 0.17
    block.box(LI, x - 0.085, li_lo, x + 0.085, li_hi)
    return block.column(MCON, 0.36, x, lo, hi)


def mos(layout, name, kind, w, l, nets, sides, gate="top", head="right"):
    """Gates between source/drain regions of the given nets, each net on its own m1 bar.

    sides puts a net's bar above ("top") or below ("bottom") the diffusion, or both for a
    dummy whose strips carry its net across.  The gates' poly bar runs on the gate side and
    its contact head sits beyond the diffusion on the head side (pin "g").
    """
    block = Block(layout, name)
    nf = len(nets) - 1
    dx = nf * l + (nf + 1) * SD
    centers = [i * (SD + l) + SD / 2 for i in range(nf + 1)]
    block.dx, block.centers = dx, centers

    block.box(DIFF, 0, 0, dx, w)
    block.box(NSDM if kind.startswith("n") else PSDM, -0.13, -0.13, dx + 0.13, w + 0.13)
    if kind == "nlvt":
        block.box(LVTN, -0.2, -0.2, dx + 0.2, w + 0.2)

    # gates
    def side_y(offset):
        return w + offset if gate == "top" else -offset

    for j in range(nf):
        x = SD + j * (SD + l)
        block.box(POLY, x, side_y(0.42), x + l, side_y(-w - 0.13))
    head_x = dx + 0.265 if head == "right" else -0.265
    block.box(POLY, min(SD, head_x - 0.165), side_y(0.15), max(dx - SD, head_x + 0.165), side_y(0.42))
    block.pins["g"] = poly_contact(block, head_x, side_y(0.285))

    # source and drain strips
    for x, net in zip(centers, nets):
        m_lo, m_hi = contact_column(block, x, w)
        side = sides[net]
        bottom = -0.85 if side in ("bottom", "both") else m_lo - 0.06
        top = w + 0.85 if side in ("top", "both") else m_hi + 0.06
        block.box(M1, x - 0.115, bottom, x + 0.115, top)

    # bars
    for net in dict.fromkeys(nets):
        xs = [x for x, other in zip(centers, nets) if other == net]
        for where in ("top", "bottom"):
            if sides[net] in (where, "both"):
                y0, y1 = (w + 0.55, w + 0.85) if where == "top" else (-0.85, -0.55)
                box = (min(xs) - 0.115, y0, max(xs) + 0.115, y1)
                block.box(M1, *box)
                block.pins[net if sides[net] != "both" else net + "_" + where] = box
    return block


def pfet_strip(layout):
    """hd (4 x 6/0.15), lim (2 x 6/0.15) and mp (4 x 6/0.15) of a slice on one diffusion.

    From the left the regions are vp lim vh hd vdd hd vh hd vdd hd vh lim vp mp y mp vp mp y mp vp.
    vh joins on li below the diffusion, vdd leaves upwards on m1, vp on an m2 bar above and y
    on an m1 bar below.  hd's gate bar above is contacted over the middle vh region.
    """
    block = Block(layout, "pfet_strip")
    w = 6.0
    nets = ["vp", "vh", "vdd", "vh", "vdd", "vh", "vp", "y", "vp", "y", "vp"]
    gates = []
    x = SD
    for l in [0.15] * 10:
        gates.append((x, x + l))
        x += l + SD
    dx = x
    centers = [SD / 2] + [right + SD / 2 for _, right in gates]
    block.dx = dx

    block.box(DIFF, 0, 0, dx, w)
    block.box(PSDM, -0.13, -0.13, dx + 0.13, w + 0.13)

    # lim and mp gates reach their bars below, hd's gates the bar above
    for j, (x0, x1) in enumerate(gates):
        if 1 <= j <= 4:
            block.box(POLY, x0, -0.13, x1, w + 0.42)
        else:
            block.box(POLY, x0, -0.61, x1, w + 0.13)
    block.box(POLY, -0.43, -0.61, gates[5][1], -0.34)
    block.box(POLY, gates[6][0], -0.61, dx + 0.43, -0.34)
    block.box(POLY, gates[1][0], w + 0.15, gates[4][1], w + 0.46)
    block.pins["vb"] = poly_contact(block, -0.265, -0.475)
    block.pins["a"] = poly_contact(block, dx + 0.265, -0.475)

    # the hd contact keeps 0.235 um from the diffusion and goes straight up to m2
    x, y = centers[3], w + 0.325
    poly_contact(block, x, y, pad_width=0.26, pad_height=0.35)
    block.via1(x, y)
    block.pins["enb"] = (x - 0.16, y - 0.185, x + 0.16, y + 0.185)

    # source and drain regions
    for x, net in zip(centers, nets):
        lo, hi = block.column(LICON, 0.34, x, 0.06, w - 0.06)
        if net == "vh":
            block.box(LI, x - 0.085, -0.40, x + 0.085, hi + 0.08)
            continue
        block.box(LI, x - 0.085, lo - 0.08, x + 0.085, hi + 0.08)
        m_lo, m_hi = block.column(MCON, 0.36, x, lo, hi)
        if net == "vdd":
            block.box(M1, x - 0.115, m_lo - 0.06, x + 0.115, w + 1.5)
        elif net == "vp":
            block.box(M1, x - 0.115, m_lo - 0.06, x + 0.115, w + 0.9)
            block.center_box(VIA1, x, w + 0.9, 0.15, 0.15)
            block.center_box(M1, x, w + 0.9, 0.26, 0.32)
        else:
            block.box(M1, x - 0.115, -0.85, x + 0.115, m_hi + 0.06)
    block.box(LI, centers[1] - 0.085, -0.40, centers[5] + 0.085, -0.23)
    block.pins["vp"] = (centers[0] - 0.16, w + 0.75, centers[10] + 0.16, w + 1.05)
    block.box(M2, *block.pins["vp"])
    block.pins["y"] = (centers[7] - 0.115, -0.85, centers[9] + 0.115, -0.55)
    block.box(M1, *block.pins["y"])
    return block


def tap_rail(block, x0, x1, y, kind):
    block.box(TAP, x0, y - 0.175, x1, y + 0.175)
    block.box(PSDM if kind == "p" else NSDM, x0 - 0.13, y - 0.3, x1 + 0.13, y + 0.3)
    block.row(LICON, 0.34, x0 + 0.12, x1 - 0.12, y)
    block.box(LI, x0 + 0.04, y - 0.085, x1 - 0.04, y + 0.085)
    block.row(MCON, 0.36, x0 + 0.12, x1 - 0.12, y)
    block.box(M1, x0, y - 0.25, x1, y + 0.25)


def rails(block, x0, x1, pfet_y=PFET_Y, vdd_y=VDD_Y, vss=True):
    block.box(M1, x0, vdd_y - 0.25, x1, vdd_y + 0.25)
    tap_rail(block, x0 + 0.2, x1 - 0.2, vdd_y, "n")
    block.box(NWELL, x0, pfet_y - 0.6, x1, vdd_y + 0.55)
    if vss:
        tap_rail(block, x0 + 0.2, x1 - 0.2, VSS_Y, "p")
        block.box(M1, x0, VSS_Y - 0.25, x1, VSS_Y + 0.25)


# band stubs

def stubs(block, items, tracks):
    """m1 from each pin to its track, via1 and via2 onto it; neighbouring pads on one track are bridged.

    items are (placed device, pin, net, up[, x]).  nfet pins go up and pfet pins down, so at
    one x an nfet stub must end on a lower track than a pfet stub, or on the same net.
    """
    pads = []
    for placed, pin, net, up, *at in items:
        y = track_y(tracks[net])
        x = at[0] if at else placed.pin_x(pin)
        _, y0, _, y1 = placed.pin(pin)
        block.box(M1, x - 0.13, y0 if up else y - 0.16, x + 0.13, y + 0.16 if up else y1)
        block.via1(x, y)
        block.via2(x, y)
        pads.append((y, x))
    pads.sort()
    for (ya, xa), (yb, xb) in zip(pads, pads[1:]):
        if ya == yb and 0 < xb - xa < 0.47:
            block.box(M2, xa, ya - 0.185, xb, ya + 0.185)


# stage rows

class Devices:
    def __init__(self, layout):
        self.pstrip = pfet_strip(layout)
        self.sp = mos(layout, "sp", "p", 3.0, 0.15, ["vp", "y"], {"vp": "top", "y": "bottom"}, gate="bottom")
        self.cp = mos(layout, "cp", "p", 2.1, 0.15, ["vp", "y"], {"vp": "top", "y": "bottom"}, gate="bottom")
        self.pyny = mos(layout, "pyny", "n", 0.42, 0.15, ["vp", "y", "vn"],
                        {"vp": "bottom", "y": "top", "vn": "bottom"})
        self.ft = mos(layout, "ft", "n", 5.0, 0.15, ["vss", "vn", "vss"], {"vss": "top", "vn": "bottom"})
        self.mn = mos(layout, "mn", "n", 4.5, 0.15, ["vn", "y", "vn"], {"vn": "bottom", "y": "top"})
        self.sn = mos(layout, "sn", "n", 1.12, 0.15, ["vn", "y"], {"vn": "bottom", "y": "top"})

        # drain away from the gate head, so its y and yo stubs are not neighbours
        self.cn = mos(layout, "cn", "n", 0.8, 0.15, ["y", "vn"], {"vn": "bottom", "y": "top"})


def slice_cell(layout, devices, name, tracks):
    """One skiaz_slice; tracks maps its nets a y yo en enb vb vss to band tracks."""
    block = Block(layout, name)
    d = devices

    # nfets
    n = {}
    x = 0.6
    for key in ("pyny", "ft", "mn", "sn", "cn"):
        n[key] = block.place(getattr(d, key), x, 0)
        x += getattr(d, key).dx + 0.6
    nfet_right = x - 0.17

    # pfets
    p = {"strip": block.place(d.pstrip, 1.0, PFET_Y)}
    x = 1.0 + d.pstrip.dx + 0.6
    for key in ("sp", "cp"):
        p[key] = block.place(getattr(d, key), x, PFET_Y)
        x += getattr(d, key).dx + 0.6
    block.width = max(nfet_right, x - 0.17) + 0.2

    block.box(NSDM, 0.47, -0.13, n["cn"].x + d.cn.dx + 0.13, 5.13)
    block.box(PSDM, 0.87, PFET_Y - 0.13, p["cp"].x + d.cp.dx + 0.13, PFET_Y + 6.13)

    # vn below the nfets
    block.box(M1, n["pyny"].pin("vn")[0], -0.85, n["cn"].pin("vn")[2], -0.55)

    # vp from the pyny drain up the left edge to the strip's m2 bar and down to sp and cp
    top = p["strip"].pin("vp")
    bar_y = (top[1] + top[3]) / 2
    block.box(M1, 0.12, -0.85, n["pyny"].pin("vp")[2], -0.55)
    block.box(M1, 0.12, -0.85, 0.38, bar_y + 0.16)
    block.box(M2, 0.09, top[1], top[0], top[3])
    block.via1(0.25, bar_y)
    for key in ("sp", "cp"):
        box = p[key].pin("vp")
        x = (box[0] + box[2]) / 2
        block.box(M1, x - 0.13, box[3], x + 0.13, top[3])
        block.via1(x, bar_y)
    block.box(M2, top[2], top[1], p["cp"].pin_x("vp") + 0.16, top[3])

    # self-shorted loads, and cp's drain to sp's below the pfets
    for placed in (n["sn"], p["sp"]):
        g, y = placed.pin("g"), placed.pin("y")
        block.box(M1, y[0], min(g[1], y[1]), g[2], max(g[3], y[3]))
    sp_y, cp_y = p["sp"].pin("y"), p["cp"].pin("y")
    block.box(M1, sp_y[0], sp_y[1], cp_y[2], sp_y[3])

    # the nfet gate heads jog right onto the stubs of the pfets above them
    a_x, load_x, cross_x = p["strip"].pin_x("a"), p["sp"].pin_x("g"), p["cp"].pin_x("g")
    for placed, x in ((n["mn"], a_x), (n["sn"], load_x), (n["cn"], cross_x)):
        g = placed.pin("g")
        upper = max(g[3], placed.pin("y")[3]) if placed is n["sn"] else g[3]
        block.box(M1, g[0], g[1], x + 0.13, upper)

    # into the band
    y_x = n["mn"].pin_x("y")
    stubs(block, [
        (n["pyny"], "g", "enb", True), (n["pyny"], "y", "y", True),
        (n["ft"], "vss", "vss", True), (n["ft"], "g", "en", True),
        (n["mn"], "y", "y", True, y_x), (n["mn"], "g", "a", True, a_x),
        (n["sn"], "g", "y", True, load_x), (n["cn"], "y", "y", True, load_x),
        (n["cn"], "g", "yo", True, cross_x),
        (p["strip"], "vb", "vb", False), (p["strip"], "y", "y", False, y_x),
        (p["strip"], "a", "a", False), (p["sp"], "g", "y", False), (p["cp"], "g", "yo", False),
    ], tracks)

    # hd's gate comes down the left edge on m2
    enb = p["strip"].pin("enb")
    enb_y = (enb[1] + enb[3]) / 2
    block.box(M2, 0.12, enb_y - 0.13, enb[2], enb_y + 0.13)
    block.box(M2, 0.12, track_y(tracks["enb"]) - 0.13, 0.38, enb_y + 0.13)
    block.via2(0.25, track_y(tracks["enb"]))
    return block


def short_cell(layout, name, tracks, fingers=4):
    """One auto-zero short (nfet fingers x 5/0.15, pfet 4/0.5) with its half-size dummies beside it on s.

    The dummies' strips reach both their bars, so they carry s between the band and the
    shorts' s bars.  s and y of both rows share stubs at s_x and y_x.
    """
    block = Block(layout, name)
    dummies = fingers // 2
    xdn = mos(layout, name + "_dn", "n", 5.0, 0.15, ["s"] * (dummies + 1), {"s": "both"}, head="left")
    xsn = mos(layout, name + "_sn", "n", 5.0, 0.15, ["s", "y"] * (fingers // 2) + ["s"],
              {"s": "bottom", "y": "top"})
    xdp = mos(layout, name + "_dp", "p", 2.0, 0.5, ["s", "s"], {"s": "both"}, gate="bottom", head="left")
    xsp = mos(layout, name + "_sp", "p", 4.0, 0.5, ["s", "y"], {"s": "top", "y": "bottom"}, gate="bottom",
              head="left")
    n = {"dn": block.place(xdn, 1.25, 0)}
    n["sn"] = block.place(xsn, 1.25 + xdn.dx + 0.35, 0)
    s_x, y_x = 1.5, n["sn"].x + xsn.centers[1] + 0.245
    p = {"dp": block.place(xdp, 0.7, PFET_Y)}
    p["sp"] = block.place(xsp, y_x - xsp.centers[1], PFET_Y)
    block.width = n["sn"].x + xsn.dx + 0.83

    block.box(NSDM, n["dn"].x - 0.13, -0.13, n["sn"].x + xsn.dx + 0.13, 5.13)
    block.box(PSDM, p["dp"].x - 0.13, PFET_Y - 0.13, p["sp"].x + xsp.dx + 0.13, PFET_Y + 4.13)

    # s below the nfets and above the pfets
    block.box(M1, n["dn"].pin("s_bottom")[0], -0.85, n["sn"].pin("s")[2], -0.55)
    top, dummy = p["sp"].pin("s"), p["dp"].pin("s_top")
    block.box(M1, dummy[0], top[1], top[2], top[3])
    block.box(M1, dummy[0], dummy[1], dummy[0] + 0.23, top[3])

    stubs(block, [
        (n["dn"], "s_top", "s", True, s_x), (n["dn"], "g", "azb", True),
        (n["sn"], "y", "y", True, y_x), (n["sn"], "g", "az", True),
        (p["dp"], "s_bottom", "s", False, s_x), (p["dp"], "g", "az", False),
        (p["sp"], "y", "y", False, y_x), (p["sp"], "g", "azb", False),
    ], tracks)
    return block


def eq_cell(layout, tracks):
    block = Block(layout, "eq")
    device = mos(layout, "eq_device", "nlvt", 2.0, 0.15, ["p", "q"], {"p": "top", "q": "top"})
    placed = block.place(device, 0.6, 0)
    block.width = 0.6 + device.dx + 0.6
    stubs(block, [(placed, "p", "p", True), (placed, "q", "q", True), (placed, "g", "g", True)], tracks)
    return block


class StageCells:
    def __init__(self, layout):
        self.layout = layout
        devices = Devices(layout)
        common = {"en": "en", "enb": "enb", "vb": "vb", "vss": "vss", "vdd": "vdd"}
        signal = dict(common, a="a_s", y="y_s", yo="y_r")
        reference = dict(common, a="a_r", y="y_r", yo="y_s")
        on = {"en": "vdd", "enb": "vss"}
        self.slices = {
            "s": slice_cell(layout, devices, "slice_s", signal),
            "s0": slice_cell(layout, devices, "slice_s0", dict(signal, **on)),
            "r": slice_cell(layout, devices, "slice_r", reference),
            "r0": slice_cell(layout, devices, "slice_r0", dict(reference, **on)),
        }
        self.eq = eq_cell(layout, {"p": "y_s", "q": "y_r", "g": "eq"})

    def shorts(self, name, fingers):
        shared = {"az": "az", "azb": "azb"}
        return (short_cell(self.layout, name + "_short_s", dict(shared, s="a_s", y="y_s"), fingers),
                short_cell(self.layout, name + "_short_r", dict(shared, s="a_r", y="y_r"), fingers))


def riser(block, x, rail, *tracks):
    """m2 from a rail, through a via1, up to a via2 on each track."""
    block.box(M2, x - 0.16, rail, x + 0.16, max(tracks, key=lambda y: abs(y - rail)))
    block.via1(x, rail)
    for y in tracks:
        block.via2(x, y)


def stage_row(layout, cells, name, fingers):
    """Both halves of one stage: slices s r r s0 | short_s eq short_r | r0 s s r.

    Counted from the centre the signal half's slices sit at -4, -1, 2, 3 and the reference
    half's at -3, -2, 1, 4, so the halves share one centroid and mirror each other.
    """
    block = Block(layout, name)
    short_s, short_r = cells.shorts(name, fingers)
    parts = dict(cells.slices, short_s=short_s, eq=cells.eq, short_r=short_r)
    x = ROW_MARGIN
    for key in ("s", "r", "r", "s0", "short_s", "eq", "short_r", "r0", "s", "s", "r"):
        cell, mirror = parts[key], key == "short_r"
        if key == "eq":
            block.center = x + cell.width / 2
        block.place(cell, x + cell.width if mirror else x, 0, mirror)
        x += cell.width
    block.width = width = x + ROW_MARGIN

    # tracks, the shorts' and equalizer's ending past the centre
    shorts_end = block.center + cells.eq.width / 2 + short_r.width
    ends = {"az": shorts_end, "azb": shorts_end, "eq": block.center + 1.5}
    for net in TRACKS:
        y = track_y(net)
        block.box(M3, 0, y - TRACK_WIDTH / 2, ends.get(net, width), y + TRACK_WIDTH / 2)

    rails(block, 0, width)
    block.box(NSDM, ROW_MARGIN - 0.13, -0.13, width - ROW_MARGIN + 0.13, 5.13)
    block.box(PSDM, ROW_MARGIN - 0.13, PFET_Y - 0.13, width - ROW_MARGIN + 0.13, PFET_Y + 6.13)

    # supply tracks to the rails at both ends
    for x in (0.35, width - 0.35):
        riser(block, x, VSS_Y, track_y("vss"), track_y("vss_top"))
    for x in (0.85, width - 0.85):
        riser(block, x, VDD_Y, track_y("vdd"))
    return block


# switches
#
# A switch row has its nfets at the bottom, a channel of m3 tracks, and its pfets and isolated
# nfets at the top over one deep n-well.  Every switch is drawn as an nfet part and a pfet part,
# and the channel's tracks are assigned once both rows are placed.

SWITCH_RAIL_Y = 4.6
DNW_BOTTOM = -1.4
HOLE_MARGIN = 0.34


def directions(side, rail):
    """Where a region's m1 leaves the diffusion."""
    if side == "rail":
        return {"up" if rail > 0 else "down"}
    return {"up": {"up"}, "down": {"down"}, "both": {"up", "down"}, "": set()}[side]


def strip(layout, name, kind, w, nets, gates, sides, contacts, channel, gate_side=None, l=0.15,
          rail=0.0):
    """Gates between the source and drain regions of one diffusion.

    sides gives each region's m1: "up", "down", "both", "rail" (to the row's supply at y = rail)
    or "" (no contact).  contacts puts the poly contact
    of each gate net "left" or "right" of the diffusion, or over region i on the gate side.
    Bars on the channel side are pins named by their net, the others NET_up or NET_down, and
    gate contacts are pins g_NET.
    """
    block = Block(layout, name)
    gate_side = gate_side or channel
    nf = len(gates)
    dx = nf * l + (nf + 1) * SD
    centers = [i * (SD + l) + SD / 2 for i in range(nf + 1)]
    fingers = [(SD + j * (SD + l), SD + j * (SD + l) + l) for j in range(nf)]
    block.dx, block.w, block.heads = dx, w, {"left": None, "right": None}

    block.box(DIFF, 0, 0, dx, w)
    block.box(PSDM if kind == "p" else NSDM, -0.13, -0.13, dx + 0.13, w + 0.13)
    if kind == "nlvt":
        block.box(LVTN, -0.2, -0.2, dx + 0.2, w + 0.2)

    def level(offset):
        return w + offset if gate_side == "up" else -offset

    # gates
    spans, pads = [], []
    for net in dict.fromkeys(gates):
        js = [j for j, other in enumerate(gates) if other == net]
        where = contacts[net]
        if where in ("left", "right"):
            block.heads[where] = "head"
            x = -0.265 if where == "left" else dx + 0.265
        else:
            assert gate_side not in directions(sides[where], rail), (name, net)
            x = centers[where]
            pads.append(x)
            if where in (0, nf):
                block.heads["left" if where == 0 else "right"] = "pad"
        for j in js:
            block.box(POLY, fingers[j][0], level(0.47), fingers[j][1], level(-w - 0.13))
        x0, x1 = min(fingers[js[0]][0], x - 0.165), max(fingers[js[-1]][1], x + 0.165)
        block.box(POLY, x0, level(0.15), x1, level(0.47))
        spans.append((x0, x1))

        # 0.235 um from the diffusion to the poly contact, as p+ diffusion needs
        block.pins["g_" + net] = poly_contact(block, x, level(0.32))
    spans.sort()
    for (_, end), (start, _) in zip(spans, spans[1:]):
        assert start - end >= 0.21, name

    # source and drain regions
    for x, net, side in zip(centers, nets, sides):
        if not side:
            continue
        m_lo, m_hi = contact_column(block, x, w)
        ways = directions(side, rail)
        y0 = (rail if side == "rail" else -0.85) if "down" in ways else m_lo - 0.06
        y1 = (rail if side == "rail" else w + 0.85) if "up" in ways else m_hi + 0.06
        block.box(M1, x - 0.115, y0, x + 0.115, y1)

    # bars
    for net in dict.fromkeys(nets):
        for way in ("up", "down"):
            idx = [i for i, (other, side) in enumerate(zip(nets, sides))
                   if other == net and side != "rail" and way in directions(side, rail)]
            if not idx:
                continue
            for i in range(idx[0] + 1, idx[-1]):
                assert nets[i] == net or way not in directions(sides[i], rail), (name, net)
            if way == gate_side:
                for x in pads:
                    assert not centers[idx[0]] - 0.36 < x < centers[idx[-1]] + 0.36, (name, net)
            y0, y1 = (w + 0.55, w + 0.85) if way == "up" else (-0.85, -0.55)
            box = (centers[idx[0]] - 0.115, y0, centers[idx[-1]] + 0.115, y1)
            block.box(M1, *box)
            block.pins[net if way == channel else net + "_" + way] = box
    return block


def tap_column(layout, name, kind, w, net, channel):
    """A tap of the diffusion's height, with its m1 reaching the channel side as pin NET."""
    block = Block(layout, name)
    width = 0.42
    block.dx, block.w, block.heads = width, w, {"left": None, "right": None}
    block.box(TAP, 0, 0, width, w)
    block.box(PSDM if kind == "p" else NSDM, -0.125, -0.125, width + 0.125, w + 0.125)
    x = width / 2
    lo, hi = block.column(LICON, 0.34, x, 0.12, w - 0.12)
    block.box(LI, x - 0.085, lo - 0.08, x + 0.085, hi + 0.08)
    m_lo, m_hi = block.column(MCON, 0.36, x, lo, hi)
    box = (x - 0.115, -0.85, x + 0.115, m_hi + 0.06) if channel == "down" else \
          (x - 0.115, m_lo - 0.06, x + 0.115, w + 0.85)
    block.box(M1, *box)
    block.pins[net] = box
    block.pins[net + "_line"] = (x - 0.115, m_lo - 0.06, x + 0.115, m_hi + 0.06)
    return block


def close_gaps(block):
    """Merge implant and lvt marks closer than their 0.38 um spacing, as the rules want them merged."""
    for layer in (NSDM, PSDM, LVTN):
        index = block.layout.layer(*layer)
        region = db.Region(block.cell.begin_shapes_rec(index))
        block.cell.shapes(index).insert(region.sized(nm(0.19)).sized(-nm(0.19)) - region)


def gap_item(layout, name, width):
    """Room between two strips, for a supply drop or a hole edge."""
    block = Block(layout, name)
    block.dx, block.w, block.heads = width, 0.0, {"left": None, "right": None}
    return block


def supply_drop(layout, name):
    """m1 from the pfet row's vdd rail down to a pin for the channel."""
    block = gap_item(layout, name, 0.26)
    block.box(M1, 0, -0.85, 0.26, SWITCH_RAIL_Y)
    block.pins["vdd"] = (0, -0.85, 0.26, -0.55)
    return block


class Row:
    """Items placed left to right, their diffusions as close as their gate contacts allow.

    Positions are planned first and the instances inserted by commit, so a row can be tried
    at several offsets.
    """

    def __init__(self, block):
        self.block, self.placed, self.x, self.last = block, {}, 0.0, None

    def start(self, item, gap=0.0):
        left, right = item.heads["left"], self.last and self.last.heads["right"]
        if self.last is None:
            return max(gap, 0.45 if left == "head" else 0.0)
        extent = {None: 0.0, "pad": 0.04, "head": 0.45}
        need = 0.6 if "head" in (left, right) else 0.35
        if left and right:
            need = max(need, extent[left] + extent[right] + 0.27)
        return self.x + max(gap, need)

    def put(self, key, item, x):
        self.placed[key] = Placed(item, x, 0, False)
        self.x, self.last = x + item.dx, item
        return self.placed[key]

    def add(self, key, item, gap=0.0):
        return self.put(key, item, self.start(item, gap))

    def commit(self):
        for placed in self.placed.values():
            self.block.place(placed.block, placed.x, 0)

    def span(self, *keys):
        x0 = min(self.placed[k].x for k in keys)
        x1 = max(self.placed[k].x + self.placed[k].block.dx for k in keys)
        y1 = max(self.placed[k].block.w for k in keys)
        return x0, x1, y1

    def end(self):
        return self.x + (0.45 if self.last.heads["right"] == "head" else 0.0)


def pair(lower, upper, key, n_item, p_item, gap=0.0):
    """An nfet and a pfet on one column, so that stubs at the same x carry the same net."""
    x = max(lower.start(n_item, gap), upper.start(p_item, gap))
    return lower.put(key, n_item, x), upper.put(key, p_item, x)


def via3_array(block, corner, size):
    """via3 at a 0.8 um pitch over a square top plate whose corners sit at corner and corner + size."""
    count = int((size - 0.8) / 0.8 + 1e-6) + 1
    start = corner + size / 2 - (count - 1) * 0.4
    for i in range(count):
        for j in range(count):
            block.center_box(VIA3, start + 0.8 * i, start + 0.8 * j, 0.2, 0.2)


def mim(layout, name, size, bottom):
    """A square cap_mim_m3_1 with its lower left corner at the origin and its top plate on m4.

    bottom "rail" takes the bottom plate through a via2 and a via1 under a lip below the capacitor
    (pin "bottom" on m1), "side" to a via3 and an m4 landing on a lip at the left (pin "bottom"
    on m4).  The top plate is pin "top".
    """
    block = Block(layout, name)
    block.box(CAPM, 0, 0, size, size)
    via3_array(block, 0, size)
    block.pins["top"] = (0.1, 0.1, size - 0.1, size - 0.1)
    block.box(M4, *block.pins["top"])
    if bottom == "rail":
        block.box(M3, -0.14, -0.45, size + 0.14, size + 0.14)
        x, y = size / 2, -0.25
        block.center_box(VIA2, x, y, 0.2, 0.2)
        block.center_box(M2, x, y, 0.37, 0.32)
        block.center_box(VIA1, x, y, 0.15, 0.15)
        block.pins["bottom"] = (x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        block.box(M1, *block.pins["bottom"])
    else:
        block.box(M3, -0.85, -0.14, size + 0.14, size + 0.14)
        x, y = -0.6, size - 0.25
        block.center_box(VIA3, x, y, 0.2, 0.2)
        block.pins["bottom"] = (x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        block.box(M4, *block.pins["bottom"])
    return block


class SwitchParts:
    """skiaz_tg as an nfet part and a pfet part; ports maps a b on onb to the row's nets."""

    def __init__(self, layout, name, width, ports):
        net = dict(ports, vdd="vdd", vss="vss")
        for inner in ("gate", "plate", "top", "link", "mid", "mid2", "late", "boot", "boot_mid",
                      "bootb", "boot2", "track", "track_mid", "trackb", "trackb_mid"):
            net[inner] = name + "_" + inner
        self.name, self.nets = name, net

        def lower(key, kind, w, nets, gates, sides, contacts, channel="up", gate_side=None):
            return strip(layout, name + "_" + key, kind, w, [net[n] for n in nets],
                         [net[g] for g in gates], sides, {net[g]: c for g, c in contacts.items()},
                         channel, gate_side=gate_side, rail=VSS_Y if channel == "up" else SWITCH_RAIL_Y)

        upper = functools.partial(lower, channel="down")

        # plain gate, dummies and plate gate, each nfet under its pfet
        if width > 2:
            plainp = upper("plainp", "p", width, ["a", "b", "a"], ["onb", "onb"], ["both", "down", "up"],
                           {"onb": "right"})
        else:
            plainp = upper("plainp", "p", 2 * width, ["a", "b"], ["onb"], ["down", "down"],
                           {"onb": "right"})
        columns = [
            ("plain", lower("plainn", "nlvt", width, ["a", "b"], ["on"], ["up", "up"], {"on": "left"}),
             plainp),
            ("dummy", lower("dummyn", "nlvt", width / 2, ["b", "b", "b"], ["onb", "onb"],
                            ["down", "both", "down"], {"onb": "right"}),
             upper("dummyp", "p", width, ["b", "b"], ["on"], ["down", "down"], {"on": "right"})),
            ("track", lower("trackn", "nlvt", 1.0, ["a", "plate"], ["track"], ["up", "up"],
                            {"track": "right"}),
             upper("trackp", "p", 2.0, ["a", "plate"], ["trackb"], ["down", "down"], {"trackb": "left"})),
        ]

        # gate pull-down and the top plate well below, the isolated nfets above
        lows = [
            ("reset", lower("reset", "n", 2.0, ["plate", "vss"], ["bootb"], ["up", "rail"], {"bootb": 1}), 0),
            ("pull", lower("pull", "n", 1.5, ["mid", "mid2", "vss"], ["bootb", "onb"], ["up", "", "rail"],
                           {"bootb": "left", "onb": 2}), 0),
            ("well_tap", tap_column(layout, name + "_well_tap", "n", 0.84, net["top"], "up"), 0.52),
            ("charge", lower("charge", "p", 0.84, ["vdd", "top", "gate"], ["gate", "link"],
                             ["up", "down", "up"], {"gate": "left", "link": "right"}), 0),
            ("release", lower("linkoff", "p", 0.42, ["link", "top"], ["gate"], ["up", "down"],
                              {"gate": 1}), 0),
        ]
        highs = [
            ("start", upper("start", "n", 0.42, ["plate", "link", "plate"], ["on", "boot2"],
                            ["up", "down", "up"], {"on": 0, "boot2": 2}), HOLE_MARGIN + 0.18),
            ("plate_tap", tap_column(layout, name + "_plate_tap", "p", 0.42, net["plate"], "down"), 0.3),
            ("main", upper("main", "nlvt", width, ["a", "b"], ["gate"], ["down", "down"], {"gate": "right"}),
             0.3),
            ("casc", upper("casc", "n", 1.0, ["gate", "mid"], ["vdd"], ["down", "down"], {"vdd": "right"},
                           gate_side="up"), 2 * HOLE_MARGIN + 0.84),
            ("mid_tap", tap_column(layout, name + "_mid_tap", "p", 1.0, net["mid"], "down"), 0.3),
            ("drop", supply_drop(layout, name + "_drop"), HOLE_MARGIN + 0.5),
        ]

        # boost delay, nor, two inverters, nor and nand
        logic = [
            ("late", lower("laten", "n", 0.42, ["late", "vss"], ["on"], ["up", "rail"], {"on": 1}),
             upper("latep", "p", 0.42, ["late", "vdd"], ["on"], ["down", "rail"], {"on": 1})),
            ("nor", lower("norn", "n", 0.42, ["boot", "vss", "boot"], ["onb", "late"], ["up", "rail", "up"],
                          {"onb": "left", "late": "right"}),
             upper("norp", "p", 0.84, ["vdd", "boot_mid", "boot"], ["onb", "late"], ["rail", "", "down"],
                   {"onb": 0, "late": "right"})),
            ("bootb", lower("bootbn", "n", 0.84, ["bootb", "vss"], ["boot"], ["up", "rail"], {"boot": 1}),
             upper("bootbp", "p", 1.68, ["bootb", "vdd"], ["boot"], ["down", "rail"], {"boot": 1})),
            ("boot2", lower("boot2n", "n", 0.42, ["boot2", "vss"], ["bootb"], ["up", "rail"], {"bootb": 1}),
             upper("boot2p", "p", 0.84, ["boot2", "vdd"], ["bootb"], ["down", "rail"], {"bootb": 1})),
            ("tracknor", lower("track12n", "n", 0.42, ["track", "vss", "track"], ["onb", "bootb"],
                               ["up", "rail", "up"], {"onb": "left", "bootb": "right"}),
             upper("track12p", "p", 0.84, ["vdd", "track_mid", "track"], ["onb", "bootb"], ["rail", "", "down"],
                   {"onb": 0, "bootb": "right"})),
            ("nand", lower("trackbn", "n", 0.84, ["trackb", "trackb_mid", "vss"], ["boot2", "on"],
                           ["up", "", "rail"], {"boot2": "left", "on": 2}),
             upper("trackbp", "p", 0.42, ["trackb", "vdd", "trackb"], ["boot2", "on"], ["down", "rail", "down"],
                   {"boot2": "left", "on": "right"})),
        ]

        self.n, self.p = Block(layout, name + "_n"), Block(layout, name + "_p")

        def plan(offset):
            low, high = Row(self.n), Row(self.p)
            for key, n_item, p_item in columns:
                pair(low, high, key, n_item, p_item)
            start = max(low.start(lows[0][1]), high.start(highs[0][1], highs[0][2]))
            low.put(lows[0][0], lows[0][1], start + max(0.0, -offset))
            for key, item, gap in lows[1:]:
                low.add(key, item, gap)
            high.put(highs[0][0], highs[0][1], start + max(0.0, offset))
            for key, item, gap in highs[1:]:
                high.add(key, item, gap)
            for key, n_item, p_item in logic:
                pair(low, high, key, n_item, p_item, gap=0.6 if key == "late" else 0.0)
            return low, high

        # the boosted gate, the link and the top plate are joined inside each row and cross the
        # channel at most once, since their wiring dilutes the boost
        skip = {"charge": ["g_" + net["gate"]], "release": ["g_" + net["gate"]], "main": ["g_" + net["gate"]],
                "casc": [net["gate"]], "well_tap": [net["top"]]}

        def stubs(row):
            found = []
            for key, placed in row.placed.items():
                for pin in placed.block.pins:
                    net_name = pin[2:] if pin.startswith("g_") else pin
                    if net_name in net.values() and net_name != "vss" and pin != "g_vdd" and \
                            not pin.endswith("_line") and pin not in skip.get(key, []):
                        found.append((placed, pin))
            return found

        # the isolated nfets' offset that gives the narrowest switch, then the fewest tracks
        best = None
        for step in range(-60, 61):
            offset = step * 0.05
            low, high = plan(offset)
            found = [(p.pin_x(pin), pin[2:] if pin.startswith("g_") else pin, up)
                     for row, up in ((low, True), (high, False)) for p, pin in stubs(row)]
            gate = (high.placed["main"].pin("g_" + net["gate"])[0] + high.placed["casc"].pin(net["gate"])[2]) / 2
            found.append((gate, net["gate"], False))
            try:
                track, _ = assign_tracks(found, [])
            except AssertionError:
                continue
            score = (round(max(low.end(), high.end()), 2), max(track.values()), abs(offset))
            if best is None or score < best[0]:
                best = (score, offset)
        assert best, name
        low, high = plan(best[1])
        low.commit()
        high.commit()
        self.n_stubs, self.p_stubs = stubs(low), stubs(high)
        n, p = low.placed, high.placed

        # top plate well: tap and both top regions on one bar
        tap, charge, release = n["well_tap"], n["charge"], n["release"]
        bar = charge.pin(net["top"] + "_down")
        self.n.box(M1, tap.pin(net["top"])[0], bar[1], release.pin(net["top"] + "_down")[2], bar[3])
        self.n.box(M1, tap.pin(net["top"])[0], bar[1], tap.pin(net["top"])[2], tap.pin(net["top"])[3])
        x0, _, _ = low.span("well_tap")
        _, x1, _ = low.span("release")
        self.n.box(NWELL, x0 - 0.18, -0.18, x1 + 0.18, 0.84 + 0.18)

        # the link head onto the release device's link bar, the three gate points on an m2 bar
        head, link = charge.pin("g_" + net["link"]), release.pin(net["link"])
        self.n.box(M1, head[0], head[1], link[2], link[3])
        gate_y = charge.pin(net["gate"])[1] + 0.15
        points = [charge.pin("g_" + net["gate"]), charge.pin(net["gate"]), release.pin("g_" + net["gate"])]
        for x0, y0, x1, y1 in points:
            x = (x0 + x1) / 2
            self.n.box(M1, x - 0.13, y0, x + 0.13, gate_y + 0.16)
            self.n.via1(x, gate_y)
        self.n.box(M2, (points[0][0] + points[0][2]) / 2 - 0.16, gate_y - 0.15,
                   (points[2][0] + points[2][2]) / 2 + 0.16, gate_y + 0.15)

        # plate well: the tap on the start devices' plate bar
        bar, line = p["start"].pin(net["plate"] + "_up"), p["plate_tap"].pin(net["plate"] + "_line")
        self.p.box(M1, bar[0], bar[1], line[2], bar[3])
        self.p.box(M1, line[0], line[1], line[2], bar[3])
        self.holes = [high.span("start", "plate_tap", "main"), high.span("casc", "mid_tap")]

        # cascode: its tap on the source bar, its gate on the vdd rail, its drain on the main gate
        bar, line = p["casc"].pin(net["mid"]), p["mid_tap"].pin(net["mid"])
        self.p.box(M1, bar[0], bar[1], line[2], bar[3])
        pad = p["casc"].pin("g_vdd")
        self.p.box(M1, pad[0], pad[1], pad[2], SWITCH_RAIL_Y)
        head, drain = p["main"].pin("g_" + net["gate"]), p["casc"].pin(net["gate"])
        self.p.box(M1, head[0], drain[1], head[2], head[3])
        self.p.pins[net["gate"]] = (head[0], drain[1], drain[2], drain[3])
        self.p.box(M1, *self.p.pins[net["gate"]])
        self.p_stubs.append((Placed(self.p, 0, 0, False), net["gate"]))

        # boot capacitor over the pull-down, its top plate down onto the top plate well's tap 1.2 um
        # clear of its bottom plate; the logic's loads over the logic
        tap_x = tap.pin_x(net["top"])
        self.caps, self.n_tails = [], []
        for key, size, bottom, x, top_net, bottom_net in (
                ("bootcap", 4.0, "side", tap_x - 5.6, None, "plate"),
                ("latecap", 2.0, "rail", n["late"].x - 0.3, "late", None),
                ("boot2cap", 2.0, "rail", n["boot2"].x - 0.3, "boot2", None)):
            cap = self.n.place(mim(layout, "%s_%s" % (name, key), size, bottom), x,
                               -1.75 if bottom == "side" else VSS_Y + 0.25)
            self.caps.append(cap)
            self.n_tails += [(cap, pin, net[end]) for pin, end in (("top", top_net), ("bottom", bottom_net)) if end]
        plate = self.caps[0].pin("top")
        y = 1.4
        self.n.box(M4, plate[2] - 0.5, y - 0.25, tap_x + 0.25, y + 0.25)
        self.n.stack(tap_x, y)
        close_gaps(self.n)
        close_gaps(self.p)
        self.n.width, self.p.width = low.end(), high.end()
        self.width = max(self.n.width, self.p.width)


class BiasParts:
    """skiaz_bias on the switch row: the reference nfet below, the diode and its decoupling above."""

    def __init__(self, layout):
        self.n = Block(layout, "bias_n")
        row = Row(self.n)
        ref = row.add("ref", strip(layout, "bias_ref", "n", 0.42, ["vss", "vb"] * 2 + ["vss"], ["vdd"] * 4,
                                   ["rail", "up"] * 2 + ["rail"],
                                   {"vdd": "right"}, "up", l=4.0, rail=VSS_Y))
        row.commit()
        self.n_stubs = [(ref, "vb"), (ref, "g_vdd")]
        self.n_tails, self.caps, self.holes = [], [], []
        self.n.width = row.end()

        self.p = Block(layout, "bias_p")
        row = Row(self.p)
        diode = row.add("diode", strip(layout, "bias_diode", "p", 0.84, ["vdd", "vb"] * 2 + ["vdd"], ["vb"] * 4,
                                       ["rail", "down"] * 2 + ["rail"], {"vb": "right"}, "down",
                                       rail=SWITCH_RAIL_Y))
        decap = row.add("decap", strip(layout, "bias_decap", "p", 2.0, ["vdd"] * 5, ["vb"] * 4,
                                       ["rail"] * 5, {"vb": "right"}, "down", l=2.0,
                                       rail=SWITCH_RAIL_Y))
        drop = row.add("drop", supply_drop(layout, "bias_drop"), gap=0.5)
        row.commit()
        g, v = diode.pin("g_vb"), diode.pin("vb")
        self.p.box(M1, v[0], min(g[1], v[1]), g[2], max(g[3], v[3]))
        self.p_stubs = [(diode, "vb"), (decap, "g_vb"), (drop, "vdd")]
        close_gaps(self.p)
        self.p.width = row.end()
        self.width = max(self.n.width, self.p.width)


def track_spans(stubs, extra):
    xs = {}
    for x, net, *_ in list(stubs) + list(extra):
        xs.setdefault(net, []).append(x)
    return {net: (min(v) - 0.35, max(v) + 0.35) for net, v in xs.items()}


def assign_tracks(stubs, extra, upper=(), window=0.34, apart=1):
    """Left-edge track assignment: at one x an nfet stub's net must sit below a pfet stub's.

    stubs are (x, net, from_below); extra are (x, net) that only stretch a net's track.  With
    upper, nets that need m3 take only the even tracks, which are m3 in a two-layer channel,
    and apart is how many tracks the lower net must sit below.
    """
    span = track_spans(stubs, extra)
    below = {net: set() for net in span}
    lows = [(x, net) for x, net, up in stubs if up]
    highs = [(x, net) for x, net, up in stubs if not up]
    for xa, a in lows:
        for xb, b in highs:
            if a != b and abs(xa - xb) < window:
                below[b].add(a)
    track, index = {}, 0
    while len(track) < len(span):
        ready = sorted((n for n in span if n not in track and
                        all(track.get(a, index) <= index - apart for a in below[n])),
                       key=lambda n: span[n][0])
        assert ready or index < max(track.values(), default=0) + apart + 1, \
            "no track order for %s" % sorted(set(span) - set(track))
        end = None
        for net in ready:
            if index % 2 and net in upper:
                continue
            if end is None or span[net][0] > end + 0.8:
                track[net] = index
                end = span[net][1]
        index += 1
    return track, span


def switch_row(layout, name, entries, width, ports, reach=(), deep=True, twins=None, layers=1):
    """Parts placed at their x (mirrored ones extend to the left), one channel, one deep n-well.

    ports are nets whose tracks reach x = 0 for a label, reach (x, net) stretches a track to a
    line from elsewhere.  Without deep the pfets sit in a plain n-well.  With twins, a map from
    each net right of the centre line to its mirror image, the tracks are assigned on the left
    half and copied to the right, so both halves see the same neighbours.  With two layers the
    tracks alternate between m3 and m2 at 0.42 um, and nets that end on m3 or m4 take m3.
    Returns the row with its tracks' y and its pfet row's y.
    """
    block = Block(layout, name)
    placed = []
    for parts, x, mirror in entries:
        placed.append((parts, block.place(parts.n, x, 0, mirror), x, mirror))

    def transform(x, mirror, x0):
        return x0 - x if mirror else x0 + x

    # stubs from both rows, the pfet row's placed at y = 0 for now, and tails from the capacitors
    def collect(kind, up):
        found = []
        for parts, n, x0, mirror in placed:
            for item, pin, *net in getattr(parts, kind):
                box = Placed(item.block, transform(item.x, mirror, x0), item.y, mirror).pin(pin)
                net = net[0] if net else pin[2:] if pin.startswith("g_") else pin
                found.append(((box[0] + box[2]) / 2, net, up, box))
        return found

    stubs, p_stubs = collect("n_stubs", True), collect("p_stubs", False)
    tails = [(x, net, box) for x, net, _, box in collect("n_tails", True)]
    extra = [(0.25, net) for net in ports] + list(reach)
    n_top = max(b[3] for *_, b in stubs)
    p_low = min(b[1] for *_, b in p_stubs)

    lines = [s[:3] for s in stubs + p_stubs]
    ends = extra + [(x, net) for x, net, _ in tails]
    options = {"upper": {net for _, net in ends}, "window": 0.4, "apart": 2} if layers == 2 else {}
    if twins:
        center = width / 2
        shared = {net for x, net in [s[:2] for s in lines] + ends if x > center and net not in twins}
        track, _ = assign_tracks([s for s in lines if s[0] < center],
                                 [e for e in ends if e[0] < center] + [(center, net) for net in shared],
                                 **options)
        track.update({net: track[twin] for net, twin in twins.items() if twin in track})
        span = track_spans(lines, ends)
    else:
        track, span = assign_tracks(lines, ends, **options)

    # m3 keeps 1.34 um from the capacitors
    cap_top = max([parts.n.cell.bbox().top / 1000 for parts, *_ in placed if parts.caps] + [0])
    first = max(n_top + 0.45, cap_top + 1.6)
    pitch = TWO_LAYER_PITCH if layers == 2 else TRACK_PITCH
    y = {net: first + index * pitch for net, index in track.items()}
    on_m2 = {net for net, index in track.items() if layers == 2 and index % 2}
    last = first + (max(track.values())) * pitch
    p_y = last - p_low + 0.45
    for parts, n, x0, mirror in placed:
        block.place(parts.p, x0, p_y, mirror)

    # tracks and stubs
    for net, (x0, x1) in span.items():
        half = 0.07 if net in on_m2 else TRACK_WIDTH / 2
        block.box(M2 if net in on_m2 else M3, max(0.0, x0), y[net] - half, x1, y[net] + half)
    lines = []
    for x, net, up, box in stubs + p_stubs:
        ty = y[net]
        if up:
            block.box(M1, x - 0.07, box[1], x + 0.07, ty + 0.16)
        else:
            block.box(M1, x - 0.07, ty - 0.16, x + 0.07, box[3] + p_y)
        lines.append((ty, x, net))

    # one via stack for stubs of a net closer than its pads allow, an m1 bar joining them
    lines.sort()
    groups = []
    for ty, x, net in lines:
        if groups and groups[-1][0] == ty and x - groups[-1][2] < 0.47:
            groups[-1][2] = x
        else:
            groups.append([ty, x, x, net])
    # narrow m2 pads in two layers, since pads of one row sit 0.44 um apart on neighbouring tracks
    narrow = layers == 2
    for ty, x0, x1, net in groups:
        block.via1(x0, ty, (0.26, 0.32) if narrow else (0.32, 0.37))
        if net not in on_m2:
            block.via2(x0, ty, (0.28, 0.37) if narrow else (0.32, 0.37))
        if x1 > x0:
            block.box(M1, x0 - 0.13, ty - 0.16, x1 + 0.07, ty + 0.16)
            block.box(M2, x0 - 0.16, ty - 0.185, x1 + 0.07, ty + 0.185)
            if net not in on_m2:
                block.box(M3, x0 - 0.2, ty - 0.2, x1 + 0.2, ty + 0.2)
    for x, net, box in tails:
        block.box(M4, x - 0.25, box[1], x + 0.25, y[net] + 0.25)
        block.via3(x, y[net])

    # rails, the deep n-well and its holes
    tap_rail(block, 0.2, width - 0.2, VSS_Y, "p")
    block.box(M1, 0, VSS_Y - 0.25, width, VSS_Y + 0.25)
    rail_y = p_y + SWITCH_RAIL_Y
    tap_rail(block, 0.2, width - 0.2, rail_y, "n")
    block.box(M1, 0, rail_y - 0.25, width, rail_y + 0.25)
    dnw = db.Box(nm(0.2), nm(p_y + DNW_BOTTOM), nm(width - 0.2), nm(rail_y + 0.15))
    if deep:
        block.cell.shapes(layout.layer(64, 18)).insert(dnw)
        well = db.Region(dnw.enlarged(nm(0.4), nm(0.4)))
    else:
        well = db.Region(db.Box(0, nm(p_y - 0.6), nm(width), nm(rail_y + 0.55)))
    for parts, _, x0, mirror in placed:
        for hx0, hx1, hy1 in parts.holes:
            a, b = transform(hx0, mirror, x0), transform(hx1, mirror, x0)
            hole = db.Box(nm(min(a, b) - HOLE_MARGIN), nm(p_y - HOLE_MARGIN),
                          nm(max(a, b) + HOLE_MARGIN), nm(p_y + hy1 + HOLE_MARGIN))
            well -= db.Region(hole)
    block.cell.shapes(layout.layer(*NWELL)).insert(well)
    block.track_y, block.spans, block.on_m2, block.p_y, block.rail_y = y, span, on_m2, p_y, rail_y
    return block


# coupling capacitors

def mim_unit(layout, name, via, lip, dummy=False):
    """One 5 x 5 um cap_mim_m3_1 centred on the origin, top plate on m4.

    The m3 bottom plate extends below the capacitor into a lip that holds a via2 (lip "via2")
    or a via3 landing (lip "via3") at x = via.  A dummy's top plate also reaches a via3 on
    the lip, which shorts its plates.
    """
    block = Block(layout, name)
    half = UNIT / 2
    block.box(CAPM, -half, -half, half, half)
    depth = 0.45 if lip == "via2" else 0.8
    block.box(M3, -half - 0.14, -half - depth, half + 0.14, half + 0.14)
    via3_array(block, -half, UNIT)
    block.box(M4, -2.4, -2.4, 2.4, 2.4)
    if lip == "via2":
        block.center_box(VIA2, via, -half - 0.25, 0.2, 0.2)
        block.center_box(M2, via, -half - 0.25, 0.37, 0.28)
        if dummy:
            block.center_box(VIA3, -via, -half - 0.24, 0.2, 0.2)
            block.box(M4, -2.4, -half - 0.405, 2.4, 2.4)
    else:
        # 0.4 um from the top plate, as m4 wider than 3 um needs
        block.center_box(VIA3, via, -half - 0.6, 0.2, 0.2)
        block.center_box(M4, via, -half - 0.6, 0.5, 0.5)
        if dummy:
            block.box(M4, via - 0.25, -half - 0.85, via + 0.25, 0)
    return block


def cc1_array(layout):
    """Cc1 of both halves: rows s r r s s r and r s s r r s between dummy columns.

    Top plates leave upwards on m4, row 0's through the gaps between row 1's units.  Bottom
    plates leave downwards on m2, row 1's under row 0's units.
    """
    block = Block(layout, "cc1")
    rows = [["d", "s", "r", "r", "s", "s", "r", "d"], ["d", "r", "s", "s", "r", "r", "s", "d"]]
    vias = [-2.0, 2.0]
    units = [mim_unit(layout, "cc1_unit_%d" % r, vias[r], "via2") for r in (0, 1)]
    dummies = [mim_unit(layout, "cc1_dummy_%d" % r, vias[r], "via2", dummy=True) for r in (0, 1)]
    block.tops, block.bottoms, block.dummies = [], [], []
    columns = len(rows[0])
    for r, row in enumerate(rows):
        y = r * ROW_PITCH
        for c, net in enumerate(row):
            x = (c - (columns - 1) / 2) * PITCH
            block.place(dummies[r] if net == "d" else units[r], x, y)
            via = (x + vias[r], y - UNIT / 2 - 0.25)
            if net == "d":
                block.dummies.append(via)
                continue
            block.bottoms.append((net,) + via)
            if r == 0:
                gap_x = x + PITCH / 2
                block.box(M4, x + 1.65, 2.4, x + 2.15, 3.95)
                block.box(M4, x + 1.65, 3.45, gap_x + 0.25, 3.95)
                block.box(M4, gap_x - 0.25, 3.45, gap_x + 0.25, ROW_PITCH + UNIT / 2)
                block.tops.append((net, gap_x))
            else:
                block.tops.append((net, x))
    block.top_y = ROW_PITCH + UNIT / 2
    block.width = columns * PITCH
    return block


def cc2_array(layout):
    """Cc2 of both halves: one row s r r s s r r s between dummies, reached from below at the lips."""
    block = Block(layout, "cc2")
    row = ["d", "s", "r", "r", "s", "s", "r", "r", "s", "d"]
    unit = mim_unit(layout, "cc2_unit", -1.5, "via3")
    dummy = mim_unit(layout, "cc2_dummy", -1.5, "via3", dummy=True)
    block.tops, block.bottoms, block.dummies = [], [], []
    for c, net in enumerate(row):
        x = (c - (len(row) - 1) / 2) * PITCH
        block.place(dummy if net == "d" else unit, x, 0)
        if net == "d":
            block.dummies.append(x - 1.5)
        else:
            block.bottoms.append((net, x - 1.5))
            block.tops.append((net, x))
    block.lip_y = -UNIT / 2 - 0.6
    block.width = len(row) * PITCH
    return block


# core

def guard_ring(block, x0, y0, x1, y1):
    for y in (y0, y1):
        tap_rail(block, x0, x1, y, "p")
    for x in (x0, x1):
        block.box(TAP, x - 0.175, y0, x + 0.175, y1)
        block.box(PSDM, x - 0.3, y0 - 0.3, x + 0.3, y1 + 0.3)
        block.box(LI, x - 0.085, y0 - 0.085, x + 0.085, y1 + 0.085)
        block.box(M1, x - 0.25, y0 - 0.25, x + 0.25, y1 + 0.25)
        block.column(LICON, 0.34, x, y0 + 0.25, y1 - 0.25)
        block.column(MCON, 0.36, x, y0 + 0.25, y1 - 0.25)


def strap(block, x, y0, y1, *landings):
    """An m4 line from y0 to y1, with a via3 onto m3 at each landing."""
    block.box(M4, x - 0.25, y0, x + 0.25, y1)
    for y in landings:
        block.via3(x, y)


def core(layout):
    cells = StageCells(layout)
    stage1 = stage_row(layout, cells, "stage1", 4)
    stage2 = stage_row(layout, cells, "stage2", 6)
    cc1 = cc1_array(layout)
    cc2 = cc2_array(layout)

    # switch row: the signal half's switches from the left end, the reference half's mirrored
    # about the centre line
    switches = [
        SwitchParts(layout, "in_s", 1, {"a": "inp", "b": "fs", "on": "in", "onb": "inb"}),
        SwitchParts(layout, "ref_s", 3, {"a": "vref", "b": "fs", "on": "ref", "onb": "refb"}),
        SwitchParts(layout, "ref_r", 3, {"a": "vref", "b": "fr", "on": "ref", "onb": "refb"}),
        SwitchParts(layout, "in_r", 1, {"a": "vref_in", "b": "fr", "on": "in", "onb": "inb"}),
    ]
    lefts = [SWITCH_MARGIN, SWITCH_MARGIN + switches[0].width + SWITCH_GAP]
    center = lefts[1] + switches[1].width + SWITCH_GAP / 2
    entries = [(switches[0], lefts[0], False), (switches[1], lefts[1], False),
               (switches[2], 2 * center - lefts[1], True), (switches[3], 2 * center - lefts[0], True)]
    width = 2 * center
    shift1, shift2 = center - stage1.center, center - stage2.center
    vb_x = shift1 + stage1.width - 1.65

    # the reference half's routing mirrors the signal half's, its input switch's pin on a track of
    # its own that joins vref at the right end
    twins = {"fr": "fs", "vref_in": "inp"}
    for left, right in ((switches[0], switches[3]), (switches[1], switches[2])):
        for key, net in right.nets.items():
            if net.startswith(right.name):
                twins[net] = left.nets[key]

    # Cc1's bottom plates reach the channel through a bus over the vdd rail, one m4 line per half
    s_x = [center + x for net, x, _ in cc1.bottoms if net == "s"]
    bus_x = {"s": min(s_x) - 0.8, "r": 2 * center - min(s_x) + 0.8}
    row = switch_row(layout, "switches", entries, width,
                     ["inp", "vref", "in", "inb"],
                     [(bus_x["s"], "fs"), (bus_x["r"], "fr"), (width - 0.25, "vref_in"),
                      (width - 1.7, "vref")], twins=twins)
    p_y, rail_y = row.p_y, row.rail_y
    cc1_y = rail_y + 6.1
    stage1_y = cc1_y + 11.7
    cc2_y = stage1_y + 27.1
    stage2_y = stage1_y + 31.7

    # bias beside Cc1 on a short row of its own, its n-well 4.5 um clear of the switches' deep n-well
    bias = BiasParts(layout)
    bias_left = center + cc1.width / 2 + 1.5
    bias_width = width - bias_left
    bias_row = switch_row(layout, "bias_row", [(bias, bias_width - bias.width - 0.3, False)], bias_width,
                          [], [(vb_x - bias_left, "vb"), (bias_width - 0.85, "vdd")], deep=False)
    bias_y = rail_y + 2.3

    top = Block(layout, "skiaz_core")
    top.place(row, 0, 0)
    top.place(bias_row, bias_left, bias_y)
    top.place(cc1, center, cc1_y)
    top.place(stage1, shift1, stage1_y)
    top.place(cc2, center, cc2_y)
    top.place(stage2, shift2, stage2_y)

    def half(net, s, r):
        return s if net == "s" else r

    # Cc1 bottom plates to the bus, its dummies to the vdd rail
    # each half's bus runs on the lower level over its own half and on the upper level over the
    # other, so both far plates lie equally close to the in switches' wiring below; the signal
    # half's bus crosses the reference half's on m4 at the centre line
    low, high = rail_y + 0.9, rail_y + 1.6
    reach = max(abs(x) for _, x, _ in cc1.bottoms) + 0.2
    outer = center - bus_x["s"] + 0.2
    top.box(M3, center - outer, low - 0.2, center - 0.6, low + 0.2)
    top.box(M3, center + 0.6, high - 0.2, center + reach, high + 0.2)
    top.via3(center - 0.8, low)
    top.via3(center + 0.8, high)
    top.box(M4, center - 1.05, low - 0.25, center - 0.55, high + 0.25)
    top.box(M4, center - 1.05, high - 0.25, center + 1.05, high + 0.25)
    top.box(M3, center - 0.2, low - 0.2, center + outer, low + 0.2)
    top.box(M3, center - reach, high - 0.2, center + 0.2, high + 0.2)
    top.box(M3, center - 0.2, low - 0.2, center + 0.2, high + 0.2)
    for side in ("s", "r"):
        y = row.track_y[half(side, "fs", "fr")]
        strap(top, bus_x[side], y, low, y, low)
    for net, x, y in cc1.bottoms:
        bus_y = low if (x < 0) == (net == "s") else high
        top.box(M2, center + x - 0.15, bus_y, center + x + 0.15, cc1_y + y)
        top.via2(center + x, bus_y)
    for x, y in cc1.dummies:
        top.box(M2, center + x - 0.15, rail_y, center + x + 0.15, cc1_y + y)
        top.via1(center + x, rail_y)

    # the reference half's input switch pin onto vref
    ends = row.track_y["vref_in"], row.track_y["vref"]
    strap(top, width - 1.7, *ends, *ends)

    # Cc1 top plates to stage 1's inputs
    for net, x in cc1.tops:
        y = stage1_y + track_y(half(net, "a_s", "a_r"))
        strap(top, center + x, cc1_y + cc1.top_y - 0.2, y, y)

    # stage 1's outputs to Cc2's bottom plates, its dummies to stage 1's vss track
    lip = cc2_y + cc2.lip_y
    for net, x in cc2.bottoms + [("vss", x) for x in cc2.dummies]:
        y = stage1_y + track_y({"s": "y_s", "r": "y_r"}.get(net, net))
        strap(top, center + x, y, lip, y)

    # Cc2 top plates to stage 2's inputs
    for net, x in cc2.tops:
        y = stage2_y + track_y(half(net, "a_s", "a_r"))
        strap(top, center + x, cc2_y + 2.2, y, y)

    # enables and bias shared by both stages
    for x, net in ((shift1 + 1.65, "en"), (shift1 + 2.45, "enb")):
        ys = [stage1_y + track_y(net), stage2_y + track_y(net)]
        strap(top, x, ys[0], ys[1], *ys)
    ys = [bias_y + bias_row.track_y["vb"], stage1_y + track_y("vb"), stage2_y + track_y("vb")]
    strap(top, vb_x, ys[0], ys[-1], *ys)

    # vdd straps at both edges, the stage rails stretched out to them
    for x in (0.85, width - 0.85):
        strap(top, x, rail_y, stage2_y + VDD_Y)
        for y in (rail_y, stage1_y + VDD_Y, stage2_y + VDD_Y):
            top.stack(x, y)
    top.via3(width - 0.85, bias_y + bias_row.track_y["vdd"])
    for y in (stage1_y, stage2_y):
        top.box(M1, 0.6, y + VDD_Y - 0.25, width - 0.6, y + VDD_Y + 0.25)

    # guard ring on every vss rail
    guard_ring(top, -RING, VSS_Y - 1.2, width + RING, stage2_y + VDD_Y + 1.2)
    for y in (0, stage1_y, stage2_y):
        top.box(M1, -RING, y + VSS_Y - 0.25, width + RING, y + VSS_Y + 0.25)
    top.box(M1, bias_left, bias_y + VSS_Y - 0.25, width + RING, bias_y + VSS_Y + 0.25)

    # ports
    # ref and refb are labelled where their tracks start, since a track stretched to the edge
    # for a label would pass the signal half's switches only
    ports = [(net, M3, max(0.3, row.spans[net][0] + 0.3), row.track_y[net])
             for net in ("inp", "vref", "in", "inb", "ref", "refb")]
    for index, x, y in ((1, shift1, stage1_y), (2, shift2, stage2_y)):
        for net, name in (("az", "az%d"), ("azb", "az%db"), ("eq", "eq%d")):
            ports.append((name % index, M3, x + 0.3, y + track_y(net)))
    ports += [(name, M3, x + 0.3, y + track_y(net)) for name, x, y, net in (
        ("en", shift1, stage1_y, "en"), ("enb", shift1, stage1_y, "enb"),
        ("y2s", shift2, stage2_y, "y_s"), ("y2r", shift2, stage2_y, "y_r"))]
    ports += [("vdd", M4, 0.85, stage1_y + 20.0), ("vss", M1, -RING, stage1_y + 20.0)]
    for name, layer, x, y in ports:
        top.center_box(layer, x, y, 0.3, 0.14 if layer == M2 else 0.3)
        top.label(layer, name, x, y)
    return top


def render(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    view.load_layer_props(str(pdk / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 900)


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/skiaz_core.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    core(layout)
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    if len(sys.argv) > 2:
        render(gds, sys.argv[2])


if __name__ == "__main__":
    main()
