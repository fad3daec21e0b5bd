import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}
PINS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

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
PITCH = 700        # lanes and spines
G = 300            # row to the inner edge of its ring
LVTN = 180         # lvtn enclosure of a low-threshold row's diffusion (lvtn.4b)


def snap(v):
    return int(round(v / 5.0)) * 5


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.idx = {k: self.layout.layer(*v) for k, v in list(LAYERS.items()) + [
            ("pin_" + k, v) for k, v in PINS.items()]}
        # metal2 to metal4 shapes with their nets, for the gap fill and the port labels
        self.shapes = {"m2": [], "m3": [], "m4": []}

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for v in (x0, y0, x1, y1):
            assert v % 5 == 0, (layer, x0, y0, x1, y1)
        self.top.shapes(self.idx[layer]).insert(db.Box(x0, y0, x1, y1))
        if layer in self.shapes:
            self.shapes[layer].append(((x0, y0, x1, y1), net))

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

    def stack(self, x, y, lo, hi, nx=1, ny=1, net=None):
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
                    self.box(m, x - w // 2 - 85, y - h // 2 - 85, x + w // 2 + 85, y + h // 2 + 85, net)
            else:
                w, h = nx * 200 + (nx - 1) * 200, ny * 200 + (ny - 1) * 200
                self.via2(x - w // 2, y - h // 2, x + w // 2, y + h // 2)
                self.box("m2", x - w // 2 - 85, y - h // 2 - 85, x + w // 2 + 85, y + h // 2 + 85, net)
                self.box("m3", x - w // 2 - 65, y - h // 2 - 65, x + w // 2 + 65, y + h // 2 + 65, net)

    def wire(self, layer, width, *pts, net=None):
        """Manhattan path through the points, square ends extended by half the width."""
        h = width // 2
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            assert xa == xb or ya == yb
            self.box(layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h, net)

    def close_gaps(self):
        """Fills slits between shapes of one net narrower than the spacing rules (wide metal2
        keeps 0.28 um)."""
        for layer, d in (("m2", 140), ("m3", 150), ("m4", 150)):
            nets = {}
            for box, net in self.shapes[layer]:
                if net is not None:
                    nets.setdefault(net, db.Region()).insert(db.Box(*box))
            for region in nets.values():
                region.merge()
                fill = region.sized(d, d, 2).sized(-d, -d, 2) - region
                self.top.shapes(self.idx[layer]).insert(fill)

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
                lvt=f[5].endswith("_lvt"), w=snap(float(par["w"]) * 1000 / nf), l=snap(float(par["l"]) * 1000), nf=nf)
    return devices


def read_ports(name):
    """Ports of a subcircuit, in order."""
    for line in open(os.path.join(ROOT, "cells", name + ".spice")):
        f = line.split()
        if f[:1] and f[0].lower() == ".subckt" and f[1] == name:
            return f[2:]
    raise KeyError(name)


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
        self.units = units
        for u in units:
            name, count = (u, devices[u]["nf"]) if isinstance(u, str) else u
            fingers += [devices[name]] * count
        kinds = {(f["kind"], f["w"], f["lvt"]) for f in fingers}
        assert len(kinds) == 1, units
        self.kind, self.w, self.lvt = kinds.pop()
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
        if self.lvt:
            d.box("lvtn", dx - LVTN, y0 - LVTN, self.diff[2] + LVTN, y0 + w + LVTN)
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
        d.box("m2", xl, y0, xr, y1, net)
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
        self.d.stack(self.xc[k], y, "m1", hi, net=self.nets[k])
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
        self.d.stack(x, y, "m1", hi, net=net)
        return x, y

    def lift(self, net, left=None, right=None, down=None, up=None):
        """Metal2 over a gate strap, with vias; the metal2 may reach further."""
        s = self.straps[net]
        box = (s[0] if left is None else min(left, s[0]), s[1] if down is None else min(down, s[1]),
               s[2] if right is None else max(right, s[2]), s[3] if up is None else max(up, s[3]))
        self.d.box("m2", *box, net=net)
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
