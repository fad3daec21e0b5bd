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


# netlist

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


# devices

class Row:
    """A row of fingers, gates vertical, with dummy poly at both ends.

    units: device names in order, each standing for all its fingers, or (name, count) for some.
    bars: gate net -> "top" or "bot"; the gates of that net join a poly bar there.
    start: the net of the first strip (default the first finger's source).  Where a finger
    shares no net with the strip before it, the diffusion breaks.
    bare: nets whose strips get contacts and metal1 only under their bus, to keep the wiring
    at o1 small where the strips' series resistance does not matter.
    Planned on creation (width, below, above: reach past the diffusion); place() draws it.
    """

    def __init__(self, devices, units, bars, start=None, dummies=True, bare=()):
        fingers = []
        for u in units:
            name, count = (u, devices[u]["nf"]) if isinstance(u, str) else u
            fingers += [devices[name]] * count
        kinds = {(f["kind"], f["w"]) for f in fingers}
        assert len(kinds) == 1, units
        self.kind, self.w = kinds.pop()
        self.ls = [f["l"] for f in fingers]
        self.bars, self.dummies, self.bare = bars, dummies, bare
        # strips: [x from the first strip, net]; fingers: (left strip, right strip, gate net)
        self.sx, self.nets, self.fingers, self.breaks = [0], [start or fingers[0]["s"]], [], []
        for f in fingers:
            if self.nets[-1] not in (f["s"], f["d"]):
                self.breaks.append(len(self.nets))
                self.sx.append(self.sx[-1] + SD + 270)
                self.nets.append(f["s"])
            other = f["d"] if self.nets[-1] == f["s"] else f["s"]
            self.fingers.append((len(self.nets) - 1, len(self.nets), f["g"]))
            self.sx.append(self.sx[-1] + SD + f["l"])
            self.nets.append(other)
        self.gates = [g for _, _, g in self.fingers]
        self.pads = [l + DUMMY_GAP if dummies else 0 for l in (self.ls[0], self.ls[-1])]
        self.width = self.sx[-1] + SD + sum(self.pads)
        self.below = BAR_GAP + BAR + 10 if "bot" in bars.values() else ENDCAP
        self.above = BAR_GAP + BAR + 10 if "top" in bars.values() else ENDCAP
        self.height = self.below + self.w + self.above

    def place(self, d, x0, y0):
        """Draw with the row's left end at x0 and its diffusion's bottom at y0."""
        w, bars = self.w, self.bars
        self.d = d
        dx = x0 + self.pads[0]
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
        for (a, _, g), l in zip(self.fingers, self.ls):
            gx = self.strips[a] + SD
            side = bars.get(g)
            top = ys["top"][1] if side == "top" else y0 + w + ENDCAP
            bot = ys["bot"][0] if side == "bot" else y0 - ENDCAP
            d.box("poly", gx, bot, gx + l, top)
            self.gx.append(gx)
        if self.dummies:
            for gx, l in ((x0, self.ls[0]), (x1 - self.ls[-1], self.ls[-1])):
                d.box("poly", gx, y0 - ENDCAP, gx + l, y0 + w + ENDCAP)
        self.straps = {}
        for g, side in bars.items():
            ks = [k for k, n in enumerate(self.gates) if n == g]
            if not ks:
                continue
            bx0, bx1 = self.gx[ks[0]], self.gx[ks[-1]] + self.ls[ks[-1]]
            ext = max(0, snap((BAR + 60 - (bx1 - bx0)) / 2 + 2.4))   # room for licon.8a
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
        for x, net in zip(self.strips, self.nets):
            c = d.cuts("licon", x + 60, y0 + 60, x + SD - 60, y0 + w - 60, CUT, CUT)
            d.box("li", c[0], c[1] - 80, c[2], c[3] + 80)
            if net in self.bare:
                self.m1.append([x + SD // 2 - M1W // 2, None, x + SD // 2 + M1W // 2, None])
                continue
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
            if b[1] is None:
                d.cuts("mcon", b[0] + 45, y0 + 30, b[2] - 45, y1 - 30, CUT, 190)
                b[1], b[3] = y0 - 30, y1 + 30
                d.box("m1", *b)
            elif b[1] > y0 - 30 or b[3] < y1 + 30:     # grow the strip over the bus
                b[1], b[3] = min(b[1], y0 - 30), max(b[3], y1 + 30)
                d.box("m1", *b)
            d.via1(b[0] + 55, y0 + 85, b[2] - 55, y1 - 85)
        return (xl, y0, xr, y1)

    def pin(self, k, y, hi="m3"):
        """Via stack from strip k, at height y, up to metal hi; the strip grows to reach it."""
        b = self.m1[k]
        if b[1] > y - 160 or b[3] < y + 160:
            b[1], b[3] = min(b[1], y - 160), max(b[3], y + 160)
            self.d.box("m1", *b)
        self.d.stack(self.xc[k], y, "m1", hi)
        return self.xc[k], y

    def reach(self, k, y):
        """Grow strip k's metal1 to height y (onto a ring, or under a via)."""
        b = self.m1[k]
        b[1], b[3] = min(b[1], y), max(b[3], y)
        self.d.box("m1", *b)

    def gpin(self, net, x=None, hi="m3"):
        """Via stack on a gate strap, at x (default its centre)."""
        s = self.straps[net]
        x = (s[0] + s[2]) // 2 if x is None else x
        y = (s[1] + s[3]) // 2
        self.d.stack(x, y, "m1", hi)
        return x, y

    def lift(self, net, left=None, right=None, down=None, up=None):
        """Metal2 over a gate strap, with vias; the metal2 may reach further."""
        s = self.straps[net]
        box = (s[0] if left is None else min(left, s[0]), s[1] if down is None else min(down, s[1]),
               s[2] if right is None else max(right, s[2]), s[3] if up is None else max(up, s[3]))
        self.d.box("m2", *box)
        self.d.via1(s[0] + 85, s[1] + 70, s[2] - 85, s[3] - 70)
        return box


def ring(d, x0, y0, x1, y1, kind, splits=(), hsplits=()):
    """Tap ring whose inner edge is the box; kind "p" (substrate) or "n" (in an n-well).

    hsplits: bottom edges of more horizontal tap rows across the ring; splits: (x, y) for a
    vertical tap column with its left edge at x, in the part of the ring that holds y.
    """
    t = TAPW
    hs = [y0 - t] + sorted(hsplits) + [y1]
    sides = [(x0 - t, y, x1 + t, y + t) for y in hs]
    nh = len(sides)
    for ya, yb in zip(hs, hs[1:]):
        for x in [x0 - t, x1] + [sx for sx, sy in splits if ya < sy < yb]:
            sides.append((x, ya + t, x + t, yb))
    imp = "psdm" if kind == "p" else "nsdm"
    for k, s in enumerate(sides):
        d.box("tap", *s)
        d.box(imp, s[0] - IMP, s[1] - IMP, s[2] + IMP, s[3] + IMP)
        if k < nh:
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


def mirrored(devices, names):
    """Fingers of devices that share a source, in drain-sharing pairs, mirror-symmetric about
    the row's centre (common centroid).  A device with an odd count of pairs a side puts a
    single finger at the row's ends, or a pair at the centre.  Returns units and start net."""
    assert all(devices[n]["nf"] % 2 == 0 for n in names)
    half = {n: devices[n]["nf"] // 2 for n in names}
    odd = [n for n in names if half[n] % 2]
    assert len(odd) <= 2, odd
    outer = odd[0] if odd else None
    centre = odd[1] if len(odd) > 1 else None
    spots = []
    for n in names:
        k = (half[n] - (n in odd)) // 2
        spots += [((j + 0.5) / k, names.index(n), n) for j in range(k)]
    left = [(n, 2) for _, _, n in sorted(spots)]
    left = ([(outer, 1)] if outer else []) + left + ([(centre, 1)] if centre else [])
    start = devices[outer]["d"] if outer else devices[names[0]]["s"]
    return left + left[::-1], start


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


# agor_postamp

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
    rb = ring(d, t, y0, x8 + m8r.width + inner8, y0 + hb, "p", splits=[(xr, y0 + 1)])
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


# agor_input

def halves(devices, name):
    """A device's fingers split over two rows, the larger half first."""
    n = devices[name]["nf"]
    return [(name, n - n // 2)], [(name, n // 2)]


def input_stage():
    """Every device of agor_input in its well or ring, and the routes between them."""
    dev = read_cell("agor_input")
    d = Drawing("agor_input")
    t = TAPW
    seq9, start9 = mirrored(dev, ["xm9", "xm13b"])
    top9b, bot9b = halves(dev, "xm9b")
    m11 = [("xm11", 1)] * dev["xm11"]["nf"]
    m11b = [("xm11b", 1)] * dev["xm11b"]["nf"]
    R = {   # units in order, gate bars, first strip
        # vdd well: M9 and M13b mirrored in one row between the two halves of M9b (common
        # centroid), the drain switches of M9b, the range buffer's PMOS and M1b's dump diode
        "m9": Row(dev, seq9, {"pb": "top"}, start=start9, bare=("o1", "vb11", "vdd")),
        "m9t": Row(dev, top9b, {"pb": "top"}),
        "m9u": Row(dev, bot9b, {"pb": "bot"}),
        "s9d": Row(dev, ["xs9d"], {"rng": "bot"}, start="d9b", dummies=False),
        "sw": Row(dev, ["xs9b"], {"rngb": "bot"}, start="d9b", dummies=False),
        "i1p": Row(dev, ["xi1p"], {"range": "top"}, dummies=False),
        "i2p": Row(dev, ["xi2p"], {"rngb": "top"}, dummies=False),
        "i3p": Row(dev, ["xi3p"], {"rngb": "top"}, dummies=False),
        "m1d": Row(dev, ["xm1d"], {"dump1": "bot"}),
        # o1 well: M11 among M11b, and the switch that parks M11b's gate; vb11 well: M10,
        # M10b and M10b's dummy
        "m11": Row(dev, interleave(m11, m11b), {"g": "top", "gb": "bot"}, start="o1",
                   bare=("o1", "fb")),
        "sg": Row(dev, ["xsg"], {"rng": "top"}, dummies=False),
        "m10": Row(dev, ["xm10", "xm10b"], {"g": "top", "gb": "bot"}, start="vb11"),
        "m10d": Row(dev, ["xm10d"], {"dump": "top"}, start="vb11"),
        # substrate beside the wells: M9b's dump diode, buffer NMOS, M12b's switches
        "m9d": Row(dev, ["xm9d"], {"dump9": "top"}),
        "i1n": Row(dev, ["xi1n"], {"range": "top"}, dummies=False),
        "i2n": Row(dev, ["xi2n"], {"rngb": "top"}, dummies=False),
        "i3n": Row(dev, ["xi3n"], {"rngb": "top"}, dummies=False),
        "s12b": Row(dev, ["xs12b"], {"rng": "top"}, start="gb", dummies=False),
        "s12d": Row(dev, ["xs12d"], {"rngb": "top"}, start="d12b", dummies=False),
        # input devices in one substrate ring (M1 with M1b) with their switches, bias sinks beside
        "m2": Row(dev, ["xm2"], {"in": "top"}),
        "s1b": Row(dev, ["xs1b"], {"rngd": "bot"}, start="in", dummies=False),
        "m1": Row(dev, ["xm1", "xm1b"], {"sink": "top", "nb": "bot"}, start="in"),
        "s1d": Row(dev, ["xs1d"], {"rngb": "top"}, start="d1b", dummies=False),
        "m12": Row(dev, ["xm12", "xm12b"], {"nb": "bot"}, dummies=False),
    }
    GAP, LGAP = 400, 1000     # between rows; between the buffer's rows, for their vertical wires
    SGAP = 650                # between rows with no dummies (implants)
    WG = 500                  # n-well to the substrate tap beside it: wells 1.27 apart across a tap
    CH = 2100                 # channel under band M for three metal2 tracks
    STUB = 700                # strip to the metal3 line beside it

    def side(names, x, gap=GAP):
        xs = {}
        for n in names:
            xs[n] = x
            x += R[n].width + gap
        return xs, x - gap

    # x: band B (input devices | bias sinks), band M (o1 well | vb11 well | dump diode,
    # buffer NMOS and M12b's switches), band T (vdd well: M9 sandwich | switches | buffer PMOS)
    xb, e = side(["m2", "s1b", "m1"], t + G)
    xb["s1d"] = e + SGAP
    xsplit_b = xb["s1d"] + R["s1d"].width + G
    xb2 = {"m12": xsplit_b + t + G}
    xend_b = xb2["m12"] + R["m12"].width
    xo = t + WG + WELL + t                      # inner left of the o1 well's ring
    xm, e = side(["m11", "sg"], xo + G)
    xo_end = e + G
    xsplit_m1 = xo_end + t + WELL + WG
    xv = xsplit_m1 + t + WG + WELL + t
    xm2, e = side(["m10", "m10d"], xv + G)
    xv_end = e + G
    xsplit_m2 = xv_end + t + WELL + WG
    xr0 = xsplit_m2 + t + G
    w9 = R["m9"].width
    x9 = t + G
    xt = {"m9": x9, "m9t": x9 + snap((w9 - R["m9t"].width) / 2), "m9u": x9 + snap((w9 - R["m9u"].width) / 2)}
    xt["s9d"] = x9 + w9 + GAP
    xt["sw"] = xt["s9d"] + R["s9d"].width + SGAP
    xl = max(xt["sw"] + R["sw"].width + LGAP, xr0 + R["m9d"].width + LGAP)
    xs_, e = side(["i1p", "i2p", "i3p"], xl, LGAP)
    xt.update(xs_)
    xt["m1d"] = xl
    xn = {"m9d": xr0, "i1n": xt["i1p"], "i2n": xt["i2p"],
          "i3n": xt["i3p"] + R["i3p"].width - R["i3n"].width,
          "s12b": xt["i3p"] + 300}
    xn["s12d"] = xn["s12b"] + R["s12b"].width + SGAP
    x_rngd = xn["i3n"] + R["i3n"].width - SD // 2 + STUB
    right = max(xend_b, e, x_rngd + 200, xl + R["m1d"].width) + G

    # y
    yb = t + G + max(R[n].below for n in list(xb) + list(xb2))
    top_b = yb + max(R[n].w + R[n].above for n in list(xb) + list(xb2)) + G
    band_m = list(xm) + list(xm2) + list(xn)
    ym = top_b + t + CH + WELL + t + G + max(R[n].below for n in band_m)
    hm = max(R[n].w + R[n].above for n in band_m)
    o1_ring = (xo, ym - R["m11"].below - G, xo_end, ym + hm + G)
    vb_ring = (xv, ym - R["m10"].below - G, xv_end, ym + hm + G)
    top_m = max(o1_ring[3], vb_ring[3]) + t + WELL + WG
    yT0 = top_m + t + WG + WELL + t           # inner bottom of the vdd ring
    yu = yT0 + G + R["m9u"].below
    y9 = yu + R["m9u"].w + R["m9u"].above + GAP + R["m9"].below
    y9t = y9 + R["m9"].w + R["m9"].above + GAP + R["m9t"].below
    yT1 = y9t + R["m9t"].w + R["m9t"].above + G
    yl = yu + 600                              # switches and buffer PMOS
    y1d = yl + max(R[n].w + R[n].above for n in ("i1p", "i2p", "i3p")) + GAP + R["m1d"].below

    sub = ring(d, t, t, right, top_m, "p", hsplits=[top_b],
               splits=[(xsplit_b, yb), (xsplit_m1, ym), (xsplit_m2, ym)])
    o1r = ring(d, *o1_ring, "n")
    vbr = ring(d, *vb_ring, "n")
    vddr = ring(d, t, yT0, right, yT1, "n")

    for n, x in list(xb.items()) + list(xb2.items()):
        R[n].place(d, x, yb)
    for n in band_m:
        R[n].place(d, {**xm, **xm2, **xn}[n], ym)
    for n, y in (("m9u", yu), ("m9", y9), ("m9t", y9t), ("s9d", yl), ("sw", yl),
                 ("i1p", yl), ("i2p", yl), ("i3p", yl), ("m1d", y1d)):
        R[n].place(d, xt[n], y)

    def bands(row, nets, gap=300):
        """Equal buses over a row's diffusion, bottom to top."""
        y0, y1 = row.diff[1] + 100, row.diff[3] - 100
        h = (y1 - y0 - gap * (len(nets) - 1)) // len(nets)
        return {n: (y0 + snap(k * (h + gap)), y0 + snap(k * (h + gap) + h)) for k, n in enumerate(nets)}

    def mid(b):
        return snap((b[0] + b[1]) / 2)

    def narrow(b, h=600):
        """Buses cut to height h at the middle of their bands, to keep o1's overlaps small."""
        return {n: (mid(y) - h // 2, mid(y) + h // 2) for n, y in b.items()}

    def v2(x, y):
        d.stack(x, y, "m2", "m3")

    def m3(x, ya, yb_):
        d.wire("m3", 400, (x, ya), (x, yb_))

    def track(y, xa, xb_):
        d.wire("m2", 300, (xa, y), (xb_, y))

    def stub(row, k, x, y=None):
        """Strip k to a metal3 line at x, on metal2 at height y (default the diffusion's middle)."""
        y = mid(row.diff[1::2]) if y is None else y
        row.pin(k, y, "m2")
        track(y, row.xc[k], x)
        v2(x, y)
        return y

    def ring_via(x, b):
        d.via1(x + 55, b[0] + 85, x + t - 55, b[1] - 85)

    # band T: M9, M13b, M9b; switches
    r9, r9t, r9u, sw, s9d = R["m9"], R["m9t"], R["m9u"], R["sw"], R["s9d"]
    b9 = bands(r9, ["o1", "vb11", "vdd"])
    b9.update(narrow({n: b9[n] for n in ("o1", "vb11")}))
    b9t = bands(r9t, ["d9b", "vdd"])
    b9u = bands(r9u, ["vdd", "d9b"])
    r9.bus("o1", *b9["o1"], right=sw.m1[1][2] + 30)
    sw.reach(1, b9["o1"][1])
    d.via1(sw.m1[1][0] + 55, b9["o1"][0] + 85, sw.m1[1][2] - 55, b9["o1"][1] - 85)
    r9u.bus("d9b", *b9u["d9b"], right=sw.m1[2][2] + 30)
    # d9b strips stop at the bus's lower edge, away from the o1 strip between them
    for row in (s9d, sw):
        for k in (0, 2):
            row.reach(k, b9u["d9b"][0] + 430)
            d.via1(row.m1[k][0] + 55, b9u["d9b"][0] + 85, row.m1[k][2] - 55, b9u["d9b"][0] + 345)
    for row, b in ((r9, b9), (r9t, b9t), (r9u, b9u)):
        row.bus("vdd", *b["vdd"], left=vddr[0])
        ring_via(vddr[0], b["vdd"])
    # d9b of the two halves, and pb of the three rows, on metal3 at the right of the sandwich
    xd9 = r9t.m1[-1][2] + 600
    r9t.bus("d9b", *b9t["d9b"], right=xd9 + 200)
    d.box("m2", r9u.m1[0][0], b9u["d9b"][0], xd9 + 200, b9u["d9b"][1])
    m3(xd9, mid(b9u["d9b"]), mid(b9t["d9b"]))
    v2(xd9, mid(b9u["d9b"]))
    v2(xd9, mid(b9t["d9b"]))
    xpb = r9.straps["pb"][2] - 300
    for row in (r9, r9t, r9u):
        row.lift("pb", right=xpb + 200)
    m3(xpb, mid(r9u.straps["pb"][1::2]), mid(r9t.straps["pb"][1::2]))
    for row in (r9, r9t, r9u):
        v2(xpb, mid(row.straps["pb"][1::2]))
    d.label("m2", "pb", (r9t.straps["pb"][0] + r9t.straps["pb"][2]) // 2, mid(r9t.straps["pb"][1::2]))

    # band M: M11, M11b, Sg in the o1 well; M10, M10b, M10d in the vb11 well
    r11, sg, r10, r10d = R["m11"], R["sg"], R["m10"], R["m10d"]
    b11 = narrow(bands(r11, ["o1", "fb"]))
    r11.bus("o1", *b11["o1"], left=o1r[0], right=sg.m1[0][2] + 30)
    ring_via(o1r[0], b11["o1"])
    d.via1(sg.m1[0][0] + 55, b11["o1"][0] + 85, sg.m1[0][2] - 55, min(b11["o1"][1], sg.m1[0][3]) - 85)
    r11.bus("fb", *b11["fb"])
    d.label("m2", "fb", r11.xc[1], mid(b11["fb"]))
    b10 = bands(r10, ["gb", "vb11", "g"])
    r10.bus("gb", *b10["gb"])
    r10.bus("vb11", *b10["vb11"], left=vbr[0], right=vbr[2])
    r10d.bus("vb11", *b10["vb11"])
    for x in (vbr[0], vbr[2] - t):
        ring_via(x, b10["vb11"])
    d.label("m2", "vb11", vbr[0] + t // 2, mid(b10["vb11"]))
    r10d.bus("dump", *b10["gb"])
    # g along the top bars, gb along the bottom bars, each tied to M10's diode bus
    sg_ = r10.straps["g"]
    r11.lift("g", right=sg_[2])
    r10.lift("g", down=b10["g"][0])
    sb = r10.straps["gb"]
    r11.lift("gb", right=sb[2])
    r10.lift("gb", up=b10["gb"][1])
    d.label("m2", "g", r11.straps["g"][0] + 200, mid(sg_[1::2]))
    sg.reach(1, sb[1] - 30)
    d.via1(sg.m1[1][0] + 55, sb[1] + 70, sg.m1[1][2] - 55, sb[3] - 70)

    # o1 trunk: M9's bus, M11's bus and the o1 ring, M2's drain
    r2 = R["m2"]
    b2 = bands(r2, ["vss", "o1"])
    xo1 = r2.xc[1]
    r2.bus("o1", *b2["o1"])
    m3(xo1, mid(b2["o1"]), mid(b9["o1"]))
    for y in (mid(b2["o1"]), mid(b11["o1"]), mid(b9["o1"])):
        v2(xo1, y)
    d.label("m3", "o1", xo1, mid(b9["o1"]))

    # vb11 from M13b's bus down to the vb11 well
    xvb = r10.xc[0]
    r9.bus("vb11", *b9["vb11"], right=xvb + 200)
    m3(xvb, mid(b9["vb11"]), mid(b10["vb11"]))
    v2(xvb, mid(b9["vb11"]))
    v2(xvb, mid(b10["vb11"]))

    # band B: in on metal1 from M2's gate to S1b and M1; d1b under M1; vss to the taps
    r1, s1b, s1d, r12 = R["m1"], R["s1b"], R["s1d"], R["m12"]
    si = r2.straps["in"]
    s1b.reach(0, si[3])
    d.box("m1", si[0], si[1], r1.m1[0][2], si[3])
    r2.bus("vss", *b2["vss"], left=sub[0])
    ring_via(sub[0], b2["vss"])
    yd1b = (r1.diff[1] + 100, mid(r1.diff[1::2]) - 150)
    r1.bus("d1b", *yd1b, left=s1b.m1[1][0] - 30, right=s1d.m1[0][2])
    for row, k in ((s1b, 1), (s1d, 0)):
        row.reach(k, yd1b[1])
        d.via1(row.m1[k][0] + 55, yd1b[0] + 85, row.m1[k][2] - 55, yd1b[1] - 85)
    for row in (r1, r12):
        for k, n in enumerate(row.nets):
            if n == "vss":
                row.reach(k, top_b + t // 2)
    r1.lift("nb", right=r12.straps["nb"][2])
    r12.lift("nb")
    b12 = bands(r12, ["d12b", "g"])

    # the channel under band M: rngd to S1b, rngb to S1d, dump1 from S1d
    yc = [top_b + t + 450 + 600 * k for k in range(3)]
    x1b = s1b.gpin("rngd")[0]
    m3(x1b, s1b.straps["rngd"][1], yc[0])
    v2(x1b, yc[0])
    x1d = s1d.gpin("rngb")[0]
    m3(x1d, s1d.straps["rngb"][1], yc[1])
    v2(x1d, yc[1])
    xd1 = s1d.xc[1] + STUB
    y = stub(s1d, 1, xd1)
    m3(xd1, y, yc[2])
    v2(xd1, yc[2])

    # g from M12's drain up to M10's diode bus, d12b up to the switches
    xg = r12.xc[r12.nets.index("g")]
    r12.bus("g", *b12["g"])
    r10.bus("g", *b10["g"], right=xg + 200)
    m3(xg, mid(b12["g"]), mid(b10["g"]))
    v2(xg, mid(b12["g"]))
    v2(xg, mid(b10["g"]))
    s12b, s12d = R["s12b"], R["s12d"]
    xd12 = (s12b.bbox[2] + s12d.bbox[0]) // 2
    r12.bus("d12b", *b12["d12b"], right=max(r12.m1[-1][2] + 30, xd12 + 200))
    b12s = (s12b.diff[1] + 100, mid(s12b.diff[1::2]) - 100)
    d.box("m2", s12b.m1[1][0] - 30, b12s[0], s12d.m1[0][2] + 30, b12s[1])
    for row, k in ((s12b, 1), (s12d, 0)):
        d.via1(row.m1[k][0] + 55, b12s[0] + 85, row.m1[k][2] - 55, b12s[1] - 85)
    m3(xd12, mid(b12["d12b"]), mid(b12s))
    v2(xd12, mid(b12["d12b"]))
    v2(xd12, mid(b12s))

    # gb along the bottom bars to S12b; dump along the top bars from M10d to S12d
    d.box("m2", sb[2] - 100, sb[1], s12b.m1[0][2] + 30, sb[3])
    s12b.reach(0, sb[1] - 30)
    d.via1(s12b.m1[0][0] + 55, sb[1] + 70, s12b.m1[0][2] - 55, sb[3] - 70)
    ks = [k for k, n in enumerate(r10d.nets) if n == "dump"]
    xdd = r10d.xc[max(ks, key=lambda k: abs(r10d.xc[k] - xg))]
    xdump = s12d.xc[1]
    sd = r10d.lift("dump", right=xdump + 200)
    m3(xdd, mid(b10["gb"]), mid(sd[1::2]))
    v2(xdd, mid(b10["gb"]))
    v2(xdd, mid(sd[1::2]))
    ydump = s12d.diff[3] - 300
    s12d.pin(1, ydump, "m3")
    m3(xdump, ydump, mid(sd[1::2]))
    v2(xdump, mid(sd[1::2]))

    # dump diodes: M9d under its switch S9d, M1d fed from S1d through the channel
    r9d, r1d = R["m9d"], R["m1d"]
    r9d.reach(0, top_b + t // 2)
    s_ = r9d.straps["dump9"]
    x9d = r9d.xc[1]
    y = mid(r9d.diff[1::2])
    r9d.lift("dump9", right=x9d + 160, down=y - 160)
    r9d.pin(1, y, "m2")
    y = stub(s9d, 1, x9d)
    m3(x9d, y, mid(s_[1::2]))
    v2(x9d, mid(s_[1::2]))
    b1d = bands(r1d, ["dump1", "vdd"])
    xd1u = xl - 500
    r1d.bus("dump1", *b1d["dump1"], left=xd1u - 200)
    r1d.lift("dump1", up=b1d["dump1"][1])
    r1d.bus("vdd", *b1d["vdd"], right=vddr[2])
    ring_via(vddr[2] - t, b1d["vdd"])
    track(yc[2], xd1, xd1u)
    m3(xd1u, yc[2], mid(b1d["dump1"]))
    v2(xd1u, yc[2])
    v2(xd1u, mid(b1d["dump1"]))

    # range buffer: gate lines on the gate straps, drain lines beside the drains
    i1n, i2n, i3n, i1p, i2p, i3p = (R[n] for n in ("i1n", "i2n", "i3n", "i1p", "i2p", "i3p"))
    for row in (i1n, i2n, i3n):
        row.reach(0, top_b + t // 2)
    for row in (i1p, i2p, i3p):
        row.reach(0, yT0 - t // 2)
    xr = i1n.gx[0] + 75
    m3(xr, i1n.gpin("range", xr)[1], i1p.gpin("range", xr)[1])
    x2g = i2n.gx[0] + 75
    m3(x2g, i2n.gpin("rngb", x2g)[1], i2p.gpin("rngb", x2g)[1])
    x3g = i3n.gx[0] + 75
    s_ = i3p.straps["rngb"]
    d.box("m1", s_[0], s_[1], x3g + 160, s_[3])
    m3(x3g, i3n.gpin("rngb", x3g)[1], i3p.gpin("rngb", x3g)[1])
    xb1 = i1n.xc[1] + STUB
    x2d = i2n.xc[1] + STUB
    ys = {}
    for row, k, x in ((i1n, 1, xb1), (i1p, 1, xb1), (i2n, 1, x2d), (i2p, 1, x2d),
                      (i3n, 1, x_rngd), (i3p, 1, x_rngd)):
        ys[row] = stub(row, k, x)

    # rngb: channel, buffer lines, S12d, and S9b below the vdd ring's edge
    ybm = ym + R["m10"].w + 340 - 700         # under the top bars of band M
    y_b = yT0 + 445
    sw.lift("rngb", down=y_b - 150)
    track(y_b, sw.straps["rngb"][0], xb1)
    s12d.lift("rngb", up=ybm + 150)
    track(ybm, xb1, x3g)
    track(yc[1], x1d, xb1)
    m3(xb1, yc[1], ys[i1p])
    for y in (yc[1], ybm, y_b):
        v2(xb1, y)
    v2(x2g, ybm)
    v2(x3g, ybm)

    # rng: Sg, S9d, S12b on the drain line of the second inverter
    s_ = sg.straps["rng"]
    xsg, ysg = mid(s_[0::2]), s_[3] + 300
    d.box("m1", s_[0], s_[1], s_[2], ysg + 160)
    d.stack(xsg, ysg, "m1", "m3")
    y_r = top_m + t + WG // 2
    m3(xsg, ysg, y_r)
    v2(xsg, y_r)
    track(y_r, xsg, x2d)
    s9d.lift("rng", down=y_r - 150)
    s_ = s12b.lift("rng", left=x2d - 200)
    m3(x2d, ys[i2n], ys[i2p])
    v2(x2d, y_r)
    v2(x2d, mid(s_[1::2]))

    # rngd: back through the channel to S1b
    track(yc[0], x1b, x_rngd)
    m3(x_rngd, yc[0], ys[i3p])
    v2(x_rngd, yc[0])

    # ports on the rings and straps
    d.label("m1", "vdd", vddr[0] + t // 2, mid((vddr[1], vddr[3])))
    d.label("m1", "vss", sub[0] + t // 2, mid((sub[1], sub[3])))
    for row, net in (("m2", "in"), ("m1", "sink"), ("m1", "nb"), ("i1p", "range")):
        s_ = R[row].straps[net]
        d.label("m1", net, mid(s_[0::2]), mid(s_[1::2]))
    return d


CELLS = {"agor_postamp": postamp, "agor_input": input_stage}

if __name__ == "__main__":
    for name in sys.argv[1:] or list(CELLS):
        CELLS[name]().write(os.path.join(ROOT, "build", "gds", name + ".gds"))
        print("wrote build/gds/%s.gds" % name)
