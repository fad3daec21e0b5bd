"""Layout of agor_postamp and agor_input in SKY130, drawn with klayout.db.

Run from the repository root: python3 layout/core.py [cell ...]
Writes build/gds/CELL.gds.  Devices and their sizes come from cells/CELL.spice; this file
gives their order in rows, the rows' places and the routes.  Units are nm (dbu 1 nm, every
coordinate on the 5 nm grid).
"""
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
PINS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}

# rules used below (um * 1000)
CUT = 170          # licon and mcon
SD = 290           # source/drain strip: licon 170 with 60 to each gate (licon.11: 55)
ENDCAP = 130       # poly past diffusion (poly.8)
BAR_GAP = 340      # diffusion to a gate bar: another net's endcap 130 + poly space 210
BAR = 270          # gate bar: licon 170 + 50 each side
DUMMY_GAP = 75     # dummy poly to diffusion (poly.4)
TAPW = 290         # guard ring width
M1W = 260          # S/D metal1: via 150 + 2 * 55
IMP = 125          # implant enclosure of diffusion and tap
WELL = 180         # n-well enclosure of p-diffusion and n-tap


def snap(v):
    return int(round(v / 5.0)) * 5


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.idx = {k: self.layout.layer(*v) for k, v in list(LAYERS.items()) + [
            ("pin_" + k, v) for k, v in PINS.items()]}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for v in (x0, y0, x1, y1):
            assert v % 5 == 0, (layer, x0, y0, x1, y1)
        self.top.shapes(self.idx[layer]).insert(db.Box(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.top.shapes(self.idx["pin_" + layer]).insert(db.Text(text, db.Trans(x, y)))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """As many square cuts as fit in the box, centred; returns their extent."""
        nx = max(1, (x1 - x0 + space) // (size + space))
        ny = max(1, (y1 - y0 + space) // (size + space))
        wx, wy = nx * size + (nx - 1) * space, ny * size + (ny - 1) * space
        cx, cy = x0 + snap((x1 - x0 - wx) / 2 - 2.4), y0 + snap((y1 - y0 - wy) / 2 - 2.4)
        for i in range(nx):
            for j in range(ny):
                x, y = cx + i * (size + space), cy + j * (size + space)
                self.box(layer, x, y, x + size, y + size)
        return cx, cy, cx + wx, cy + wy

    def via1(self, x0, y0, x1, y1):
        return self.cuts("via", x0, y0, x1, y1, 150, 170)

    def via2(self, x0, y0, x1, y1):
        return self.cuts("via2", x0, y0, x1, y1, 200, 200)

    def stack(self, x, y, lo, hi, nx=1, ny=1):
        """Vias centred at (x, y) from layer lo to layer hi (li, m1, m2, m3), with pads."""
        order = ["li", "m1", "m2", "m3"]
        for a in order[order.index(lo):order.index(hi)]:
            if a == "li":
                w, h = nx * 170 + (nx - 1) * 190, ny * 170 + (ny - 1) * 190
                self.cuts("mcon", x - w // 2, y - h // 2, x + w // 2, y + h // 2, 170, 190)
                self.box("li", x - w // 2 - 80, y - h // 2, x + w // 2 + 80, y + h // 2)
                self.box("m1", x - w // 2 - 60, y - h // 2 - 60, x + w // 2 + 60, y + h // 2 + 60)
            elif a == "m1":
                w, h = nx * 150 + (nx - 1) * 170, ny * 150 + (ny - 1) * 170
                self.via1(x - w // 2, y - h // 2, x + w // 2, y + h // 2)
                for m in ("m1", "m2"):
                    self.box(m, x - w // 2 - 85, y - h // 2 - 85, x + w // 2 + 85, y + h // 2 + 85)
            else:
                w, h = nx * 200 + (nx - 1) * 200, ny * 200 + (ny - 1) * 200
                self.via2(x - w // 2, y - h // 2, x + w // 2, y + h // 2)
                self.box("m2", x - w // 2 - 85, y - h // 2 - 85, x + w // 2 + 85, y + h // 2 + 85)
                self.box("m3", x - w // 2 - 65, y - h // 2 - 65, x + w // 2 + 65, y + h // 2 + 65)

    def wire(self, layer, width, *pts):
        """Manhattan path through the points, square ends extended by half the width."""
        h = width // 2
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            assert xa == xb or ya == yb
            self.box(layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


# ---------------------------------------------------------------- netlist

def read_cell(name):
    """Transistors of a subcircuit: name -> dict(d, g, s, b, kind, w, l, nf), sizes in nm."""
    text = open(os.path.join(ROOT, "cells", name + ".spice")).read().replace("\n+", " ")
    devices, inside = {}, False
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line.lower().startswith(".subckt") and line.split()[1] == name:
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line[:1].lower() == "x":
            f = line.split()
            par = dict(p.split("=") for p in f[6:] if "=" in p)
            nf = int(par.get("nf", 1))
            devices[f[0].lower()] = dict(
                d=f[1], g=f[2], s=f[3], b=f[4], kind="n" if "nfet" in f[5] else "p",
                w=snap(float(par["w"]) * 1000 / nf), l=snap(float(par["l"]) * 1000), nf=nf)
    return devices


# ---------------------------------------------------------------- devices

class Row:
    """A row of fingers, gates vertical, with dummy poly at both ends.

    units: device names in order, each standing for all its fingers, or (name, count) for some.
    bars: gate net -> "top" or "bot"; the gates of that net join a poly bar there.
    start: the net of the first strip (default the first finger's source).  Where a finger
    shares no net with the strip before it, the diffusion breaks.
    Planned on creation (width, below, above: reach past the diffusion); place() draws it.
    """

    def __init__(self, devices, units, bars, start=None, dummies=True):
        fingers = []
        for u in units:
            name, count = (u, devices[u]["nf"]) if isinstance(u, str) else u
            fingers += [devices[name]] * count
        kinds = {(f["kind"], f["w"], f["l"]) for f in fingers}
        assert len(kinds) == 1, units
        self.kind, self.w, self.l = kinds.pop()
        self.bars, self.dummies = bars, dummies
        l = self.l
        # strips: [x from the first strip, net]; fingers: (left strip, right strip, gate net)
        self.sx, self.nets, self.fingers, self.breaks = [0], [start or fingers[0]["s"]], [], []
        for f in fingers:
            if self.nets[-1] not in (f["s"], f["d"]):
                self.breaks.append(len(self.nets))
                self.sx.append(self.sx[-1] + SD + 270)
                self.nets.append(f["s"])
            other = f["d"] if self.nets[-1] == f["s"] else f["s"]
            self.fingers.append((len(self.nets) - 1, len(self.nets), f["g"]))
            self.sx.append(self.sx[-1] + SD + l)
            self.nets.append(other)
        self.gates = [g for _, _, g in self.fingers]
        pad = l + DUMMY_GAP if dummies else 0
        self.width = self.sx[-1] + SD + 2 * pad
        self.below = BAR_GAP + BAR + 10 if "bot" in bars.values() else ENDCAP
        self.above = BAR_GAP + BAR + 10 if "top" in bars.values() else ENDCAP
        self.height = self.below + self.w + self.above

    def place(self, d, x0, y0):
        """Draw with the row's left end at x0 and its diffusion's bottom at y0."""
        w, l, bars = self.w, self.l, self.bars
        self.d = d
        dx = x0 + (l + DUMMY_GAP if self.dummies else 0)
        self.strips = [dx + x for x in self.sx]                      # left edges
        self.xc = [x + SD // 2 for x in self.strips]
        x1 = x0 + self.width
        starts = [0] + self.breaks
        ends = [b - 1 for b in self.breaks] + [len(self.strips) - 1]
        self.islands = [(self.strips[a], y0, self.strips[b] + SD, y0 + w) for a, b in zip(starts, ends)]
        for box in self.islands:
            d.box("diff", *box)
        self.diff = (dx, y0, self.strips[-1] + SD, y0 + w)
        imp = "nsdm" if self.kind == "n" else "psdm"
        d.box(imp, dx - IMP, y0 - IMP, self.diff[2] + IMP, y0 + w + IMP)
        ys = {"top": (y0 + w + BAR_GAP, y0 + w + BAR_GAP + BAR),
              "bot": (y0 - BAR_GAP - BAR, y0 - BAR_GAP)}
        # gates
        self.gx = []
        for a, _, g in self.fingers:
            gx = self.strips[a] + SD
            side = bars.get(g)
            top = ys["top"][1] if side == "top" else y0 + w + ENDCAP
            bot = ys["bot"][0] if side == "bot" else y0 - ENDCAP
            d.box("poly", gx, bot, gx + l, top)
            self.gx.append(gx)
        if self.dummies:
            for gx in (x0, x1 - l):
                d.box("poly", gx, y0 - ENDCAP, gx + l, y0 + w + ENDCAP)
        self.straps = {}
        for g, side in bars.items():
            ks = [k for k, n in enumerate(self.gates) if n == g]
            if not ks:
                continue
            bx0, bx1 = self.gx[ks[0]], self.gx[ks[-1]] + l
            ext = max(0, snap((BAR + 50 - (bx1 - bx0)) / 2 + 2.4))
            bx0, bx1 = bx0 - ext, bx1 + ext
            by0, by1 = ys[side]
            d.box("poly", bx0, by0, bx1, by1)
            c = d.cuts("licon", bx0 + 80, by0 + 50, bx1 - 80, by1 - 50, CUT, CUT)
            d.box("npc", c[0] - 100, c[1] - 100, c[2] + 100, c[3] + 100)
            d.box("li", c[0] - 80, c[1], c[2] + 80, c[3])
            m = d.cuts("mcon", c[0] - 80, c[1], c[2] + 80, c[3], CUT, 190)
            sx0, sx1 = m[0] - 60, m[2] + 60
            if sx1 - sx0 < 320:
                sx0, sx1 = (sx0 + sx1) // 2 - 160, (sx0 + sx1) // 2 + 160
            self.straps[g] = (sx0, m[1] - 60, sx1, m[3] + 60)
            d.box("m1", *self.straps[g])
        # source/drain contacts, local interconnect and metal1 strips
        self.m1 = []
        for x in self.strips:
            c = d.cuts("licon", x + 60, y0 + 60, x + SD - 60, y0 + w - 60, CUT, CUT)
            d.box("li", c[0], c[1] - 80, c[2], c[3] + 80)
            m = d.cuts("mcon", c[0], c[1] - 80, c[2], c[3] + 80, CUT, 190)
            cy, h = (m[1] + m[3]) // 2, max(m[3] - m[1] + 120, 400)
            box = [x + SD // 2 - M1W // 2, cy - h // 2, x + SD // 2 + M1W // 2, cy + h // 2]
            d.box("m1", *box)
            self.m1.append(box)
        self.bbox = (x0, y0 - self.below, x1, y0 + w + self.above)
        return self

    def bus(self, net, y0, y1, left=None, right=None):
        """Metal2 across the row over [y0, y1], with vias on every strip of the net."""
        d = self.d
        ks = [k for k, n in enumerate(self.nets) if n == net]
        xl = self.m1[ks[0]][0] - 30 if left is None else left
        xr = self.m1[ks[-1]][2] + 30 if right is None else right
        d.box("m2", xl, y0, xr, y1)
        for k in ks:
            b = self.m1[k]
            if b[1] > y0 - 30 or b[3] < y1 + 30:     # grow the strip over the bus
                b[1], b[3] = min(b[1], y0 - 30), max(b[3], y1 + 30)
                d.box("m1", *b)
            d.via1(b[0] + 55, y0 + 85, b[2] - 55, y1 - 85)
        return (xl, y0, xr, y1)

    def lift(self, net, left=None, right=None, down=None, up=None):
        """Metal2 over a gate strap, with vias; the metal2 may reach further."""
        s = self.straps[net]
        box = (s[0] if left is None else min(left, s[0]), s[1] if down is None else min(down, s[1]),
               s[2] if right is None else max(right, s[2]), s[3] if up is None else max(up, s[3]))
        self.d.box("m2", *box)
        self.d.via1(s[0] + 85, s[1] + 70, s[2] - 85, s[3] - 70)
        return box


def ring(d, x0, y0, x1, y1, kind, splits=()):
    """Tap ring whose inner edge is the box; kind "p" (substrate) or "n" (in an n-well).

    splits: x of the left edges of more vertical tap columns, dividing the ring.
    """
    t = TAPW
    sides = [(x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t)]
    sides += [(x, y0, x + t, y1) for x in [x0 - t] + list(splits) + [x1]]
    imp = "psdm" if kind == "p" else "nsdm"
    for k, s in enumerate(sides):
        d.box("tap", *s)
        d.box(imp, s[0] - IMP, s[1] - IMP, s[2] + IMP, s[3] + IMP)
        if k < 2:
            d.cuts("licon", s[0] + 120, s[1] + 60, s[2] - 120, s[3] - 60, CUT, CUT)
            d.cuts("mcon", s[0] + 120, s[1] + 60, s[2] - 120, s[3] - 60, CUT, 190)
            d.box("li", s[0] + 60, s[1] + 60, s[2] - 60, s[3] - 60)
        else:
            d.cuts("licon", s[0] + 60, s[1] + 130, s[2] - 60, s[3] - 130, CUT, CUT)
            d.cuts("mcon", s[0] + 60, s[1] + 130, s[2] - 60, s[3] - 130, CUT, 190)
            d.box("li", s[0] + 60, s[1] - 60, s[2] - 60, s[3] + 60)
        d.box("m1", *s)
    if kind == "n":
        d.box("nwell", x0 - t - WELL, y0 - t - WELL, x1 + t + WELL, y1 + t + WELL)
    return (x0 - t, y0 - t, x1 + t, y1 + t)


def interleave(minor, major):
    """Unit names in a row: the minor units spread evenly among the major ones, mirror-symmetric."""
    total = len(minor) + len(major)
    half = [int((k + 0.5) * total / len(minor)) for k in range(len(minor) // 2)]
    spots = set(half) | {total - 1 - s for s in half}
    if len(minor) % 2:
        spots.add((total - 1) // 2)
    assert len(spots) == len(minor)
    order, a, b = [], iter(minor), iter(major)
    for k in range(total):
        order.append(next(a) if k in spots else next(b))
    return order


# ---------------------------------------------------------------- agor_postamp

G = 300        # row to the inner edge of its ring


def postamp():
    dev = read_cell("agor_postamp")
    d = Drawing("agor_postamp")
    m6 = sorted(k for k in dev if re.match(r"xm6[a-z]$", k))
    m6s = sorted(k for k in dev if k.startswith("xm6s"))
    m5 = sorted(k for k in dev if k.startswith("xm5"))
    R = {   # units in order, gate bars
        "m6": Row(dev, interleave(m6, m6s), {"a": "top", "vshare": "bot"}),
        "m7": Row(dev, ["xm7"], {"pb": "top"}),
        "m5": Row(dev, m5, {"o1": "bot"}),
        "m8": Row(dev, ["xm8"], {"a": "top"}),
    }
    t = TAPW

    # bottom band: M5 in a substrate ring, M8 in its own well (ring on out) inside a substrate ring
    m5r, m8r = R["m5"], R["m8"]
    inner8 = G + t + WELL + 300            # M8's row to the inner edge of the substrate ring round its well
    hb = max(m8r.height + 2 * inner8, m5r.height + 2 * G)   # inner height of the substrate rings
    x5 = t + G                             # M5's row
    xr = x5 + m5r.width + G                # inner right edge of M5's ring = left side of the shared tap
    x8 = xr + t + inner8                   # M8's row
    y0 = t                                 # inner bottom of the substrate rings
    y5 = y0 + hb - G - m5r.above - m5r.w   # M5 at the top of its ring, near M6
    y8 = y0 + inner8 + m8r.below
    rb = ring(d, t, y0, x8 + m8r.width + inner8, y0 + hb, "p", splits=[xr])
    r5 = r8 = rb
    n8 = ring(d, x8 - G, y8 - m8r.below - G, x8 + m8r.width + G, y8 + m8r.w + m8r.above + G, "n")

    # top band: one well on vdd for M6 and M6s, and M7
    m6r, m7r = R["m6"], R["m7"]
    yt = r8[3] + 900 + WELL + t            # inner bottom of the vdd ring
    ht = max(m6r.height, m7r.height) + 2 * G
    x6 = t + G
    x7 = x6 + m6r.width + 400
    wt = max(x7 + m7r.width + G, r8[2] - t)
    rt = ring(d, t, yt, wt, yt + ht, "n")
    y6 = yt + G + m6r.below
    y7 = yt + G + m7r.below

    m5r.place(d, x5, y5)
    m8r.place(d, x8, y8)
    m6r.place(d, x6, y6)
    m7r.place(d, x7, y7)

    def bands(row, lower, upper):
        """Two buses over a row's diffusion: lower net, upper net; returns their boxes."""
        y0, y1 = row.diff[1], row.diff[3]
        mid = (y0 + y1) // 2
        return {lower: (y0 + 100, snap(mid - 150)), upper: (snap(mid + 150), y1 - 100)}

    # M6 and M6s: vdd below, a above and up to the diode's gate strap; vshare's strap to the left edge
    r = R["m6"]
    bd = bands(r, "vdd", "a")
    r.bus("vdd", *bd["vdd"], left=rt[0])
    d.via1(rt[0] + 55, bd["vdd"][0] + 85, rt[0] + t - 55, bd["vdd"][1] - 85)
    r.bus("a", *bd["a"])
    s = r.straps["a"]
    d.box("m2", min(s[0], r.m1[0][0]), bd["a"][0], max(s[2], r.m1[-1][2]), s[3])
    d.via1(s[0] + 85, s[1] + 70, s[2] - 85, s[3] - 70)
    s = r.straps["vshare"]
    d.box("m2", rt[0], s[1], s[2], s[3])
    d.via1(s[0] + 85, s[1] + 70, s[2] - 85, s[3] - 70)
    d.label("m2", "vshare", rt[0] + 150, (s[1] + s[3]) // 2)
    a_top = (bd["a"][0] + bd["a"][1]) // 2

    # M7: vdd below, out above; pb's strap to the top edge
    r = R["m7"]
    bd7 = bands(r, "vdd", "out")
    r.bus("vdd", *bd7["vdd"], right=rt[2])
    d.via1(rt[2] - t + 55, bd7["vdd"][0] + 85, rt[2] - 55, bd7["vdd"][1] - 85)
    r.bus("out", *bd7["out"])
    s = r.straps["pb"]
    d.box("m2", s[0], s[1], s[2], rt[3])
    d.via1(s[0] + 85, s[1] + 70, s[2] - 85, s[3] - 70)
    d.label("m2", "pb", (s[0] + s[2]) // 2, rt[3] - 150)

    # M5: vss below to the left side of its ring, a above to the trunk; o1's strap to the left edge
    r = R["m5"]
    bd5 = bands(r, "vss", "a")
    xa = xr + t // 2                       # trunk of a, over the shared tap
    r.bus("vss", *bd5["vss"], left=r5[0])
    d.via1(r5[0] + 55, bd5["vss"][0] + 85, r5[0] + t - 55, bd5["vss"][1] - 85)
    r.bus("a", *bd5["a"], right=xa + 200)
    s = r.straps["o1"]
    d.box("m2", r5[0], s[1], s[2], s[3])
    d.via1(s[0] + 85, s[1] + 70, s[2] - 85, s[3] - 70)
    d.label("m2", "o1", r5[0] + 150, (s[1] + s[3]) // 2)

    # M8: out below to both sides of its well's ring and to the right edge, vss above to the substrate ring
    r = R["m8"]
    bd8 = bands(r, "out", "vss")
    r.bus("out", *bd8["out"], left=n8[0], right=r8[2])
    for x in (n8[0], n8[2] - t):
        d.via1(x + 55, bd8["out"][0] + 85, x + t - 55, bd8["out"][1] - 85)
    d.label("m2", "out", r8[2] - 150, (bd8["out"][0] + bd8["out"][1]) // 2)
    r.bus("vss", *bd8["vss"], right=r8[2])
    d.via1(r8[2] - t + 55, bd8["vss"][0] + 85, r8[2] - 55, bd8["vss"][1] - 85)
    s = r.straps["a"]
    d.box("m2", xa - 200, s[1], s[2], s[3])
    d.via1(s[0] + 85, s[1] + 70, s[2] - 85, s[3] - 70)

    # trunks on metal3: a from M6's bus through M5's to M8's gate strap; out from M7 to M8
    ya8 = (s[1] + s[3]) // 2
    ya5 = (bd5["a"][0] + bd5["a"][1]) // 2
    d.wire("m3", 400, (xa, a_top), (xa, min(ya5, ya8)))
    for y in (a_top, ya5, ya8):
        if y == ya5 or abs(y - ya5) > 400:
            d.via2(xa - 100, y - 100, xa + 100, y + 100)
    if abs(ya8 - ya5) <= 400:              # the two metal2 pieces meet under the trunk
        d.box("m2", xa - 200, min(ya5, ya8), xa + 200, max(ya5, ya8))
    xo = R["m8"].xc[len(R["m8"].xc) * 2 // 3]
    yo7 = (bd7["out"][0] + bd7["out"][1]) // 2
    yo8 = (bd8["out"][0] + bd8["out"][1]) // 2
    d.wire("m3", 400, (xo, yo7), (xo, yo8))
    for y in (yo7, yo8):
        d.via2(xo - 100, y - 100, xo + 100, y + 100)

    d.label("m1", "vdd", rt[0] + t // 2, (rt[1] + rt[3]) // 2)
    d.label("m1", "vss", r5[0] + t // 2, (r5[1] + r5[3]) // 2)
    return d


CELLS = {"agor_postamp": postamp}

if __name__ == "__main__":
    for name in sys.argv[1:] or list(CELLS):
        CELLS[name]().write(os.path.join(ROOT, "build", "gds", name + ".gds"))
        print("wrote build/gds/%s.gds" % name)
