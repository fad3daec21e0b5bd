import os

from devices import (G, PITCH, ROOT, TAPW, WELL, Drawing, Row, interleave, mirrored, read_cell,
                     read_ports, ring, snap)


class Lanes:
    """Planned routes between the rows of a drawing.

    Each net that a terminal brings into a channel gets a lane there: a metal3 track along
    the channel, one per net, bottom to top in the order of lane_order.  A pin on metal1 rises
    to its lane on metal2; a metal2 shape, or a pin with a neighbour too close for a metal2
    riser, climbs to it on metal4.  A net with lanes in more than one channel, or with a
    terminal marked direct, gets a spine: a metal4 track in the corridor left of the rings,
    at the place of the net in the spine order.  Its lanes run to the spine, and its direct
    terminals reach it on metal2.
    """

    def __init__(self, d, channels, corridor, spines, fixed=None):
        self.d = d
        self.channels = channels           # name -> (bottom, top); None: open that way
        self.corridor = corridor           # x of the first spine, the rest to its left
        self.spines = spines
        self.fixed = fixed or {}           # net -> x of a spine drawn elsewhere
        self.ends = []                     # (net, channel, x, y, "m2", "m4" or "spine", via)

    def rise(self, net, x, y, channel, via=True):
        """A point on metal1 (or, without via, on a metal2 shape) that rises on metal2."""
        self.ends.append((net, channel, x, y, "m2", via))

    def climb(self, net, x, y, channel, via=False):
        """A point on a metal2 shape (or, with via, on metal1) that climbs on metal4."""
        self.ends.append((net, channel, x, y, "m4", via))

    def direct(self, net, x, y):
        """A point on metal1 with a clear way left to the corridor on metal2."""
        self.ends.append((net, None, x, y, "spine", True))

    def pad1(self, x, y, net):
        d = self.d
        d.box("m1", x - 160, y - 160, x + 160, y + 160)
        d.via1(x - 75, y - 75, x + 75, y + 75)
        d.box("m2", x - 130, y - 160, x + 130, y + 160, net)

    def up_to_m4(self, x, y, net):
        d = self.d
        d.box("via2", x - 100, y - 100, x + 100, y + 100)
        d.box("m2", x - 140, y - 185, x + 140, y + 185, net)
        # wide enough for metal3's minimum area where no lane meets it
        d.box("m3", x - 250, y - 250, x + 250, y + 250, net)
        d.box("via3", x - 100, y - 100, x + 100, y + 100)
        d.box("m4", x - 165, y - 165, x + 165, y + 165, net)

    def lane_order(self, channel, nets):
        """Nets from below only first, then from both sides, then from above only."""
        lo, hi = self.channels[channel]

        def side(net):
            ys = [y for n, c, x, y, _, _ in self.ends if n == net and c == channel]
            below = lo is not None and any(hi is None or y < (lo + hi) // 2 for y in ys)
            above = hi is not None and any(lo is None or y > (lo + hi) // 2 for y in ys)
            return 0 if not above else (2 if not below else 1)
        firsts = {}
        for n, c, x, y, _, _ in self.ends:
            if c == channel:
                firsts[n] = min(firsts.get(n, x), x)
        return sorted(nets, key=lambda n: (side(n), firsts[n]))

    def draw(self):
        d = self.d
        lanes = {}
        for net, channel, *_ in self.ends:
            if channel is not None:
                lanes.setdefault(channel, [])
                if net not in lanes[channel]:
                    lanes[channel].append(net)
        chans = {}
        for net, channel, *_ in self.ends:
            chans.setdefault(net, set()).add(channel)
        need = {n for n, c in chans.items() if len(c) > 1 or None in c} - set(self.fixed)
        order = [n for n in self.spines if n in need] + sorted(need - set(self.spines))
        ys, short = {}, []
        for channel, nets in lanes.items():
            lo, hi = self.channels[channel]
            for k, net in enumerate(self.lane_order(channel, nets)):
                y = lo + 600 + k * PITCH if lo is not None else hi - 600 - k * PITCH
                ys[net, channel] = y
            if hi is not None and lo is not None and y + 600 > hi:
                short.append((channel, len(nets), (hi - lo - 1200) // PITCH + 1))
        assert not short, ("channels too narrow (lanes, room)", short)
        # each spine takes the corridor track nearest the rings that no spine holds over its
        # height, so spines of the upper and the lower bands share tracks
        held = []                           # per track: (bottom, top) of its spines
        xs = dict(self.fixed)
        for net in order:
            y = [ys[n, c] for n, c in ys if n == net]
            y += [e[3] for e in self.ends if e[0] == net and e[1] is None]
            lo, hi = min(y) - 1000, max(y) + 1000
            k = next((k for k, t in enumerate(held) if all(b < lo or a > hi for a, b in t)), len(held))
            if k == len(held):
                held.append([])
            held[k].append((lo, hi))
            xs[net] = self.corridor - k * PITCH
        reach = {}                          # (net, channel) -> x extent of the lane
        vias = {}
        spans = {n: [] for n in xs}         # spine net -> y of its joints
        for net, channel, x, y, how, via in self.ends:
            if how == "spine":
                self.pad1(x, y, net)
                xsp = xs[net]
                d.box("m2", xsp - 100, y - 100, x, y + 100, net)
                self.up_to_m4(xsp, y, net)
                spans[net].append(y)
                continue
            ly = ys[net, channel]
            r = reach.setdefault((net, channel), [x, x])
            r[0], r[1] = min(r[0], x), max(r[1], x)
            if how == "m2":
                if via:
                    self.pad1(x, y, net)
                d.box("m2", x - 100, min(y, ly), x + 100, max(y, ly), net)
                # risers of one net closer than a via pitch share the first one's via
                near = [v for v in vias.get((net, channel), []) if abs(v - x) < 400]
                if near:
                    d.box("m2", min(x, near[0]) - 140, ly - 185, max(x, near[0]) + 140, ly + 185, net)
                    continue
                vias.setdefault((net, channel), []).append(x)
                d.box("via2", x - 100, ly - 100, x + 100, ly + 100)
                d.box("m2", x - 140, ly - 185, x + 140, ly + 185, net)
                d.box("m3", x - 165, ly - 165, x + 165, ly + 165, net)
            else:
                if via:
                    self.pad1(x, y, net)
                self.up_to_m4(x, y, net)
                d.box("m4", x - 150, min(y, ly), x + 150, max(y, ly), net)
                d.box("via3", x - 100, ly - 100, x + 100, ly + 100)
                d.box("m4", x - 165, ly - 165, x + 165, ly + 165, net)
        for (net, channel), (x0, x1) in reach.items():
            ly = ys[net, channel]
            if net in xs:
                x0, x1 = min(x0, xs[net]), max(x1, xs[net])
                xsp = xs[net]
                d.box("via3", xsp - 100, ly - 100, xsp + 100, ly + 100)
                d.box("m4", xsp - 165, ly - 165, xsp + 165, ly + 165, net)
                spans[net].append(ly)
            d.box("m3", x0 - 200, ly - 200, x1 + 200, ly + 200, net)
        for net, y in spans.items():
            if net not in self.fixed and y:
                d.box("m4", xs[net] - 150, min(y) - 165, xs[net] + 150, max(y) + 165, net)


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
    m9n_a, m9n_b = halves(dev, "xm9n")
    m2s = [n for n in ("xm2n", "xm2") if n in dev]
    m11 = [("xm11", 1)] * dev["xm11"]["nf"]
    m11b = [("xm11b", 1)] * dev["xm11b"]["nf"]
    R = {   # units in order, gate bars, first strip
        # vdd well: M9 and M13b mirrored in one row between the two halves of M9b (common
        # centroid), the drain switches on M9's o1 bus, a column on the left for the PMOS on in,
        # and the near share's sources
        "m9": Row(dev, seq9, {"pb": "top"}, start=start9, bare=("o1", "vb11", "vdd")),
        "m9t": Row(dev, top9b, {"pbs": "top"}),
        "m9u": Row(dev, bot9b, {"pbs": "bot"}),
        "sw": Row(dev, ["xs9b"], {"rngb": "bot"}, start="d9b", dummies=False),
        "s9n": Row(dev, ["xs9n"], {dev["xs9n"]["g"]: "bot"}, dummies=False),
        "s9e": Row(dev, ["xs9e"], {dev["xs9e"]["g"]: "bot"}, dummies=False),
        "ghp": Row(dev, ["xghp"], {dev["xghp"]["g"]: "top"}, dummies=False),
        "m9n": Row(dev, m9n_a, {"pbs": "top"}),
        "m9n2": Row(dev, m9n_b, {"pbs": "top"}),
        "m13n": Row(dev, ["xm13n"], {"pb": "top"}),
        "m9e": Row(dev, ["xm9e"], {"pbs": "top"}),
        # o1 well: M11 among M11b, and the switch that parks M11b's gate; vb11 well: M10,
        # M10b and M10b's dummy; a second vb11 well: M11n and M10n
        "m11": Row(dev, interleave(m11, m11b), {"g": "top", "gb": "bot"}, start="o1",
                   bare=("o1", "fb")),
        "sg": Row(dev, ["xsg"], {"rng": "top"}, dummies=False),
        "m10": Row(dev, ["xm10", "xm10b"], {"g": "top", "gb": "bot"}, start="vb11"),
        "m10d": Row(dev, ["xm10d"], {"dump": "top"}, start="vb11"),
        "m11n": Row(dev, ["xm11n", "xm10n"], {"gn": "top", "d10n": "bot"}, start="o1",
                    bare=("o1", "fb")),
        # between the vb11 wells: the switches on the shares' gate lines, so gb and gn stay short
        "s12b": Row(dev, ["xs12b"], {dev["xs12b"]["g"]: "top"}, dummies=False),
        "s12d": Row(dev, ["xs12d"], {dev["xs12d"]["g"]: "top"}, dummies=False),
        "sgn1": Row(dev, ["xsgn1"], {dev["xsgn1"]["g"]: "top"}, dummies=False),
        "sgn0": Row(dev, ["xsgn0"], {dev["xsgn0"]["g"]: "top"}, dummies=False),
        # the low share's copier switches between M9b and M1b, so d9b and d1b stay short:
        # NMOS in the channel under the o1 well, PMOS beside M9b's lower half
        "sbn": Row(dev, ["xsbn"], {dev["xsbn"]["g"]: "top"}, dummies=False),
        "sdb": Row(dev, ["xsdb"], {dev["xsdb"]["g"]: "top"}, dummies=False),
        "sbp": Row(dev, ["xsbp"], {dev["xsbp"]["g"]: "top"}, dummies=False),
        # M2n's gate switches: NMOS in the channel above M2, PMOS in the column for in
        "s2gn": Row(dev, ["xs2gn"], {dev["xs2gn"]["g"]: "top"}, dummies=False),
        "s2gd": Row(dev, ["xs2gd"], {dev["xs2gd"]["g"]: "top"}, dummies=False),
        "s2gp": Row(dev, ["xs2gp"], {dev["xs2gp"]["g"]: "top"}, dummies=False),
        # substrate: the near share's switch on in, M2n with M2, M1 with the copiers M1b and M1n
        # beside it in one orientation, bias sinks
        "s1n": Row(dev, ["xs1n"], {dev["xs1n"]["g"]: "top"}, dummies=False),
        "gsn": Row(dev, ["xgsn"], {"in": "top"}, dummies=False),
        "m2": Row(dev, m2s, {dev[n]["g"]: "top" for n in m2s}),
        "s1b": Row(dev, ["xs1b"], {"rngd": "bot"}, start="in", dummies=False),
        "m1": Row(dev, ["xm1", "xm1b"], {"sink": "top", "sinkb": "bot"}, start="in"),
        "m1n": Row(dev, ["xm1n"], {"sinkn": "bot"}),
        "m12": Row(dev, ["xm12", "xm12b"], {"nb": "bot"}, dummies=False),
        "m12n": Row(dev, ["xm12n"], {"nb": "top"}, dummies=False),
    }
    # small devices, one row each, in lines: switches, decode, start-up guards
    lines = {
        "N1": ["xsnn", "xsdn", "xgd1", "xgd2", "xgd3"],
        "N2": ["xd1n", "xd2n", "xi2n", "xi3n", "xi4n", "xi5n", "xi6n",
               "xs9ed", "xm9ed"],
        "P1": ["xgsp", "xsnp", "xd1p", "xd2p", "xi2p", "xi3p", "xi4p", "xi5p", "xi6p"],
    }
    # a small device the lists miss goes at the end of a second line
    big = {u if isinstance(u, str) else u[0] for row in R.values() for u in row.units}
    lines = {k: [n for n in names if n in dev] for k, names in lines.items()}
    for n in dev:
        if n not in big and not any(n in names for names in lines.values()):
            lines["N2" if dev[n]["kind"] == "n" else "P1"].append(n)
    S = {n: Row(dev, [n], {dev[n]["g"]: "top"}, dummies=False) for names in lines.values() for n in names}
    GAP = 400                 # between rows
    SGAP = 1400               # between small devices
    WG = 500                  # n-well to the substrate tap beside it: wells 1.27 apart across a tap
    CHAN = ["gsn", "s2gn", "s2gd", "sbn", "sdb"]       # in the channel under the o1 well
    PIN = 1100                # ring to the grid line of a line's pins
    # room for the lanes of each channel (N1: between the lines N1 and N2)
    EXTRA = {k: n * PITCH for k, n in (("A", 7), ("C", 8), ("M", 5), ("T", 6), ("N1", 14), ("P", 14))}
    P = PITCH

    def side(names, x, gap=GAP, rows=R):
        xs = {}
        for n in names:
            xs[n] = x
            x += rows[n].width + gap
        return xs, x - gap

    def grid_above(y):
        return -((-y) // P) * P

    def fit(x0, x1):
        """x1 moved right until the end contacts of the ring's tap rows keep 0.08 um of li (li.5)."""
        while (x1 - x0 + 2 * t - 240 + 170) % 340 < 50:
            x1 += 5
        return x1

    # x: band B (input devices | bias sinks), band M (o1 well | vb11 well | near vb11 well),
    # band T (vdd well: M9 sandwich | switches | near sources), bands N and P (small devices)
    xb, e = side(["s1n"], t + G, SGAP)
    xb2, e = side(["m2", "s1b", "m1", "m1n"], e + SGAP)
    xb.update(xb2)
    xsplit_b = e + G
    xb["m12"] = xsplit_b + t + G
    end_b = xb["m12"] + R["m12"].width
    xo = t + WG + WELL + t                      # inner left of the o1 well's ring
    xm, e = side(["m11", "sg"], xo + G)
    xo_end = fit(xo, e + G)
    xsplit_m1 = xo_end + t + WELL + WG
    xv = xsplit_m1 + t + WG + WELL + t
    xm2, e = side(["m10", "m10d"], xv + G)
    xv_end = fit(xv, e + G)
    xsplit_m2 = xv_end + t + WELL + WG
    xsw, e = side(["s12b", "s12d", "sgn1"], xsplit_m2 + t + G, SGAP)
    xm2.update(xsw)
    xw = e + G + WG + WELL + t
    xm2["m11n"] = xw + G
    xw_end = fit(xw, xw + G + R["m11n"].width + G)
    end_m = xw_end + t + WELL + WG - G
    w9 = R["m9"].width
    x9 = t + G + max(R["ghp"].width, R["s2gp"].width) + SGAP     # a column for the guards on in
    xt = {"m9": x9, "m9t": x9 + snap((w9 - R["m9t"].width) / 2), "m9u": x9 + snap((w9 - R["m9u"].width) / 2)}
    xt["sw"] = x9 + w9 + GAP
    xt["s9n"] = xt["sw"] + R["sw"].width + SGAP
    xt["s9e"] = xt["s9n"] + R["s9n"].width + SGAP
    xnear = xt["s9e"] + R["s9e"].width + 2 * GAP
    xt["ghp"] = xt["s2gp"] = xt["sbp"] = t + G
    assert xt["sbp"] + R["sbp"].width + GAP <= xt["m9t"]
    widths = sum(R[n].width for n in CHAN)
    gap = min(SGAP, (xsplit_m1 - G - (t + G) - widths) // (len(CHAN) - 1) // 5 * 5)
    assert gap >= 700
    xch, _ = side(CHAN, xsplit_m1 - G - widths - gap * (len(CHAN) - 1), gap)
    xt["m9n"] = xt["m13n"] = xt["m9n2"] = xnear
    xt["m9e"] = xnear + R["m13n"].width + GAP
    xt["sgn0"] = xnear + R["m9n"].width + SGAP
    end_t = max(xt[n] + R[n].width for n in ("m9n", "m9n2", "m13n", "m9e", "sgn0"))
    # the small devices' lines spread over the width that the other bands take
    xs_l = {"m12n": t + G}
    start = {k: t + G for k in lines}
    start["N1"] += R["m12n"].width + SGAP
    need = {k: sum(S[n].width + SGAP for n in names) - SGAP for k, names in lines.items()}
    right = max([end_b, end_m, end_t] + [start[k] + need[k] for k in lines]) + G
    right = fit(t, right)
    for k, names in lines.items():
        gap = SGAP + (right - G - start[k] - need[k]) // max(len(names), 1)
        xs, _ = side(names, start[k], gap // 5 * 5, S)
        xs_l.update(xs)

    # y
    yb = t + G + max(R[n].below for n in xb)
    top_b = yb + max(R[n].w + R[n].above for n in xb) + G + EXTRA["A"]
    band_m = ["m11", "sg", "m10", "m10d", "m11n", "s12b", "s12d", "sgn1"]
    # a tap row between the channel and the wells closes the substrate ring round the o1 well,
    # which collects what a forward-biased drain of M11 injects
    top_ch = top_b + t + G + max(R[n].height for n in CHAN) + G + EXTRA["C"]
    ym = top_ch + t + WG + WELL + t + G + max(R[n].below for n in band_m)
    hm = max(R[n].w + R[n].above for n in band_m)
    o1_ring = (xo, ym - R["m11"].below - G, xo_end, ym + hm + G)
    vb_ring = (xv, ym - R["m10"].below - G, xv_end, ym + hm + G)
    vn_ring = (xw, ym - R["m11n"].below - G, xw_end, ym + hm + G)
    top_m = max(o1_ring[3], vb_ring[3], vn_ring[3]) + t + WELL + WG + EXTRA["M"]
    yT0 = top_m + t + WG + WELL + t           # inner bottom of the vdd ring
    yu = yT0 + G + R["m9u"].below
    y9 = yu + max(R[n].w + R[n].above for n in ("m9u", "m9n")) + GAP + R["m9"].below
    y9t = y9 + R["m9"].w + R["m9"].above + GAP + R["m9t"].below
    yT1 = y9t + max(R[n].w + R[n].above for n in ("m9t", "m9n2")) + G
    yl = yu + 600
    y2gp = yu + R["m9u"].w // 2 + 200           # above M9b's vdd bus
    yn = yu + R["m9u"].w - R["m9n"].w          # M9n level with the top of M9b's lower half

    gys, floors = {}, {}

    def band(y0, kinds):
        """Lines of small devices over a ring's inner bottom y0: the tap rows between them and
        the ring's inner top.  Each line's pins sit on a grid line."""
        splits, y = [], y0
        for k in kinds:
            gys[k] = grid_above(y + PIN)
            floors[k] = y - t // 2
            top = gys[k] - 210 + max(S[n].w + S[n].above for n in lines[k])
            if k == "N1":
                top = max(top, gys[k] - 210 + R["m12n"].w + R["m12n"].above)
            splits.append(top + G + EXTRA.get(k, 0))
            y = splits[-1] + t
        return splits[:-1], splits[-1]

    yN0 = yT1 + t + WELL + WG + t + EXTRA["T"]
    splitN, yN1 = band(yN0, ("N1", "N2"))
    yP0 = yN1 + t + WG + WELL + t + EXTRA["P"]
    splitP, yP1 = band(yP0, ("P1",))

    sub = ring(d, t, t, right, top_m, "p", hsplits=[top_b, top_ch],
               splits=[(xsplit_b, yb), (xsplit_m1, ym), (xsplit_m2, ym)])
    o1r = ring(d, *o1_ring, "n")
    vbr = ring(d, *vb_ring, "n")
    vnr = ring(d, *vn_ring, "n")
    vddr = ring(d, t, yT0, right, yT1, "n")
    subn = ring(d, t, yN0, right, yN1, "p", hsplits=splitN)
    vddp = ring(d, t, yP0, right, yP1, "n", hsplits=splitP)

    for n, x in xb.items():
        R[n].place(d, x, yb)
    for n in band_m:
        R[n].place(d, {**xm, **xm2}[n], ym)
    for n, x in xch.items():
        R[n].place(d, x, top_b + t + G + R[n].below)
    for n, y in (("m9u", yu), ("m9", y9), ("m9t", y9t), ("sw", yl), ("s9n", yl), ("s9e", yl),
                 ("s2gp", y2gp), ("ghp", y2gp + R["s2gp"].w + R["s2gp"].above + GAP + R["ghp"].below),
                 ("sbp", y9t + 300), ("m9n", yn), ("m13n", y9), ("m9e", y9), ("m9n2", y9t),
                 ("sgn0", yu)):
        R[n].place(d, xt[n], y)
    R["m12n"].place(d, xs_l["m12n"], gys["N1"] - 210)
    for k, names in lines.items():
        for n in names:
            S[n].place(d, xs_l[n], gys[k] - 210)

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

    def v2(x, y, net=None):
        d.stack(x, y, "m2", "m3", net=net)

    def m3(x, ya, yb_, net=None):
        d.wire("m3", 400, (x, ya), (x, yb_), net=net)

    def ring_via(x, b):
        d.via1(x + 55, b[0] + 85, x + t - 55, b[1] - 85)

    def top(names):
        return max(rows[n].bbox[3] for n in names)

    def bottom(names):
        return min(rows[n].bbox[1] for n in names)

    rows = {**R, **S}
    band_b = list(xb)
    low_t = ["m9u", "sw", "s9n", "s9e", "m9n", "sgn0", "s2gp"]
    high_t = ["m9t", "m9n2", "sbp"]
    channels = {
        "Z": (None, 0),                                   # under the substrate ring
        "A": (top(band_b), bottom(CHAN)),
        "C": (top(CHAN), bottom(band_m)),
        "M": (top(band_m), bottom(low_t)),
        "T": (top(high_t), min(bottom(["m12n"]), gys["N1"] - P - 400)),
        "N": (top(["m12n"] + lines["N1"]), gys["N2"] - P - 400),
        "P": (top(lines["N2"]), gys["P1"] - P - 400),
        "Q": (yP1 + t + 200, None),                       # over the vdd ring
    }
    # the nets of the left column first, so their metal2 to the corridor stays short
    spines = ["in", "g", "g2n", "sinkn", "d1b", "d9b", "nrb", "rng", "d1n", "nrd", "vdd", "vss"]
    r2 = R["m2"]
    b2 = bands(r2, ["vss", "o1"])
    xo1 = r2.xc[1]
    lanes = Lanes(d, channels, -900, spines, fixed={"o1": xo1})

    def gate_pin(row, net, channel, how="m2"):
        s = row.straps[net]
        x, y = mid(s[0::2]), mid(s[1::2])
        if how == "m2":
            lanes.rise(net, x, y, channel)
        elif how == "m4":
            lanes.climb(net, x, y, channel, via=True)
        else:
            lanes.direct(net, x, y)

    def strap(row, net, channel):
        """A lifted gate strap that rises to its lane from its middle."""
        s = row.lift(net)
        lanes.rise(net, mid(s[0::2]), mid(s[1::2]), channel, via=False)

    def pins(row, down, up, supply=None, floor=None):
        """Pins on a small device's strips, staggered in height, and on its gate; supply strips
        reach the tap at floor instead.  The strips go to the channel on the side away from
        the gate bar, the gate to the other; None for direct ones."""
        sep = min(1000, row.w - 400)
        strips, gate = (down, up) if row.bars[row.gates[0]] == "top" else (up, down)
        for k, net in enumerate(row.nets):
            if net == supply:
                row.reach(k, floor)
                continue
            y = mid(row.diff[1::2]) + (sep // 2 if k % 2 else -sep // 2)
            if strips is None:
                lanes.direct(net, row.xc[k], y)
            else:
                lanes.rise(net, row.xc[k], y, strips)
        gate_pin(row, row.gates[0], gate, "m2" if gate else "spine")

    # band T: M9, M13b, M9b; the drain switches
    r9, r9t, r9u, sw = R["m9"], R["m9t"], R["m9u"], R["sw"]
    b9 = bands(r9, ["o1", "vb11", "vdd"])
    b9.update(narrow({n: b9[n] for n in ("o1", "vb11")}))
    b9t = bands(r9t, ["d9b", "vdd"])
    b9u = bands(r9u, ["vdd", "d9b"])
    # o1 of M9b's, M9n's and M9e's drain switches on M9's bus
    s9n, s9e, ghp = R["s9n"], R["s9e"], R["ghp"]
    r9.bus("o1", *b9["o1"], right=s9e.m1[1][2] + 30)
    for row in (sw, s9n, s9e):
        row.reach(1, b9["o1"][1])
        d.via1(row.m1[1][0] + 55, b9["o1"][0] + 85, row.m1[1][2] - 55, b9["o1"][1] - 85)
    # the guards on in, and M9b's PMOS copier switch, in the left column: straight to the corridor
    for n in ("ghp", "s2gp", "sbp"):
        pins(R[n], None, None)
    r9u.bus("d9b", *b9u["d9b"], right=sw.m1[2][2] + 30)
    # d9b strips stop at the bus's lower edge, away from the o1 strip between them
    for k in (0, 2):
        sw.reach(k, b9u["d9b"][0] + 430)
        d.via1(sw.m1[k][0] + 55, b9u["d9b"][0] + 85, sw.m1[k][2] - 55, b9u["d9b"][0] + 345)
    for row, b in ((r9, b9), (r9t, b9t), (r9u, b9u)):
        row.bus("vdd", *b["vdd"], left=vddr[0])
        ring_via(vddr[0], b["vdd"])
    # d9b of the two halves, and pbs of the halves, on metal3 at the right of the sandwich
    xd9 = r9t.m1[-1][2] + 600
    r9t.bus("d9b", *b9t["d9b"], right=xd9 + 200)
    d.box("m2", r9u.m1[0][0], b9u["d9b"][0], xd9 + 200, b9u["d9b"][1], net="d9b")
    m3(xd9, mid(b9u["d9b"]), mid(b9t["d9b"]), "d9b")
    v2(xd9, mid(b9u["d9b"]), "d9b")
    v2(xd9, mid(b9t["d9b"]), "d9b")
    ks = [k for k, n in enumerate(r9u.nets) if n == "d9b"]
    lanes.climb("d9b", r9u.xc[ks[0]], mid(b9u["d9b"]), "M")
    xpb = r9.straps["pb"][2] - 300
    for row in (r9t, r9u):
        row.lift("pbs", right=xpb + 200)
        v2(xpb, mid(row.straps["pbs"][1::2]), "pbs")
    m3(xpb, mid(r9u.straps["pbs"][1::2]), mid(r9t.straps["pbs"][1::2]), "pbs")
    lanes.climb("pbs", xpb, mid(r9t.straps["pbs"][1::2]), "T")
    s_ = sw.lift("rngb")
    lanes.rise("rngb", mid(s_[0::2]), mid(s_[1::2]), "M", via=False)
    for row in (s9n, s9e):
        gate_pin(row, row.gates[0], "M")

    # near sources: M9n's lower half reaches the ring with its vdd strips, M13n and M9e share
    # M9's vdd band, M9n's upper half has its own
    r9n, r9n2, r13n, r9e = R["m9n"], R["m9n2"], R["m13n"], R["m9e"]
    for k, n in enumerate(r9n.nets):
        if n == "vdd":
            r9n.reach(k, yT0 - t // 2)
    bd9n = r9n.bus("d9n", *bands(r9n, ["d9n", "x"])["d9n"])
    b9n = bands(r9n2, ["d9n", "x", "vdd"])
    r9n2.bus("d9n", *b9n["d9n"])
    r9n2.bus("vdd", *b9n["vdd"], right=vddr[2])
    ring_via(vddr[2] - t, b9n["vdd"])
    b13 = r13n.bus("vb11", *b9["vb11"])
    r9e.bus("d9e", *b9["o1"])
    for row in (r13n, r9e):
        row.bus("vdd", *b9["vdd"], right=vddr[2])
    ring_via(vddr[2] - t, b9["vdd"])
    # pb: M9's and M13n's straps face each other at one height
    s9, s13 = r9.lift("pb"), r13n.lift("pb")
    d.box("m2", s9[2] - 100, s9[1], s13[0] + 100, s9[3], net="pb")
    # S9n's drains join M9n's bus on metal2; both halves of M9n climb to channel T
    y = mid(s9n.diff[1::2])
    for k in (0, 2):
        s9n.pin(k, y, "m2")
    d.box("m2", s9n.xc[0], y - 150, bd9n[0] + 100, y + 150, net="d9n")
    d9 = [r9n.xc[k] for k, n in enumerate(r9n.nets) if n == "d9n"]
    x9n = d9[len(d9) // 2]
    lanes.climb("d9n", x9n, mid(b9n["d9n"]), "T")
    lanes.climb("d9n", x9n, mid(bd9n[1::2]), "T")
    # S9e's drains on metal2, up to channel T on metal4 with M9e's bus
    y = mid(s9e.diff[1::2])
    for k in (0, 2):
        s9e.pin(k, y, "m2")
    d.box("m2", s9e.xc[0], y - 150, s9e.xc[2], y + 150, net="d9e")
    lanes.climb("d9e", s9e.xc[2], y, "T")
    d9 = [r9e.xc[k] for k, n in enumerate(r9e.nets) if n == "d9e"]
    lanes.climb("d9e", d9[-2], mid(b9["o1"]), "T")
    for row, x in ((r9n, r9n.xc[2]), (r9n2, r9n2.xc[-3]), (r9e, None)):
        s_ = row.lift("pbs")
        lanes.climb("pbs", mid(s_[0::2]) if x is None else x, mid(s_[1::2]), "T")

    # band M: M11, M11b, Sg in the o1 well; M10, M10b, M10d in the vb11 well
    r11, sg, r10, r10d = R["m11"], R["sg"], R["m10"], R["m10d"]
    b11 = narrow(bands(r11, ["o1", "fb"]))
    r11.bus("o1", *b11["o1"], left=o1r[0], right=sg.m1[0][2] + 30)
    ring_via(o1r[0], b11["o1"])
    d.via1(sg.m1[0][0] + 55, b11["o1"][0] + 85, sg.m1[0][2] - 55, min(b11["o1"][1], sg.m1[0][3]) - 85)
    r11.bus("fb", *b11["fb"])
    fbs = [r11.xc[k] for k, n in enumerate(r11.nets) if n == "fb"]
    lanes.climb("fb", min(fbs, key=lambda x: abs(x - xo1 - 2000)), mid(b11["fb"]), "M")
    b10 = bands(r10, ["gb", "vb11", "g"])
    r10.bus("gb", *b10["gb"])
    bv = r10.bus("vb11", *b10["vb11"], left=vbr[0], right=vbr[2])
    r10d.bus("vb11", *b10["vb11"])
    for x in (vbr[0], vbr[2] - t):
        ring_via(x, b10["vb11"])
    bd = r10d.bus("dump", *b10["gb"])
    # g along the top bars, gb along the bottom bars, each tied to M10's diode bus
    sg_ = r10.straps["g"]
    r11.lift("g", right=sg_[2])
    r10.lift("g", down=b10["g"][0])
    sb = r10.straps["gb"]
    r11.lift("gb", right=sb[2])
    s_ = r10.lift("gb", up=b10["gb"][1])
    lanes.rise("gb", mid(sb[0::2]), mid(sb[1::2]), "C", via=False)
    sg.reach(1, sb[1] - 30)
    d.via1(sg.m1[1][0] + 55, sb[1] + 70, sg.m1[1][2] - 55, sb[3] - 70)
    # Sg's gate comes up on metal1 clear of the o1 bus beside it, and over g's strap on metal4
    s_ = sg.straps["rng"]
    d.box("m1", s_[0], s_[1], s_[2], s_[3] + 860)
    lanes.climb("rng", mid(s_[0::2]), s_[3] + 700, "M", via=True)
    # dump: M10d's strap to its bus
    ks = [k for k, n in enumerate(r10d.nets) if n == "dump"]
    xdd = r10d.xc[ks[-1]]
    sd = r10d.lift("dump", right=xdd + 200)
    m3(xdd, mid(b10["gb"]), mid(sd[1::2]), "dump")
    v2(xdd, mid(b10["gb"]), "dump")
    v2(xdd, mid(sd[1::2]), "dump")
    lanes.climb("dump", r10d.xc[ks[0]], mid(b10["gb"]), "C")

    # switches on the gate lines and between the copiers
    for n in ("s12b", "s12d"):
        pins(R[n], "C", "M")
    sgn1 = R["sgn1"]
    lanes.climb("gn", sgn1.xc[0], mid(sgn1.diff[1::2]) - 300, "M", via=True)
    lanes.rise("d10n", sgn1.xc[1], mid(sgn1.diff[1::2]) + 300, "C")
    gate_pin(sgn1, "nr", "M")
    for n in ("sbn", "s2gn"):
        pins(R[n], "A", "C")
    pins(R["s2gd"], "A", "C", "vss", top_b + t // 2)
    pins(R["sdb"], "A", "C", "vss", top_b + t // 2)
    pins(R["gsn"], None, None, "vss", top_b + t // 2)
    sgn0 = R["sgn0"]
    sgn0.reach(0, yT0 - t // 2)
    lanes.rise("gn", sgn0.xc[1], mid(sgn0.diff[1::2]), "M")
    gate_pin(sgn0, "nr", "M", "m4")

    # near share: M11n and M10n in their own well on vb11
    rn = R["m11n"]
    bn = narrow(bands(rn, ["o1", "fb"]))
    rn.bus("o1", *bn["o1"])
    rn.bus("fb", *bn["fb"])
    bnv = bands(rn, ["d10n", "vb11"])
    rn.bus("d10n", *bnv["d10n"])
    bvn = rn.bus("vb11", *bnv["vb11"], right=vnr[2])
    ring_via(vnr[2] - t, bnv["vb11"])
    o1s = [rn.xc[k] for k, n in enumerate(rn.nets) if n == "o1"]
    fbs = [rn.xc[k] for k, n in enumerate(rn.nets) if n == "fb"]
    lanes.climb("o1", o1s[0], mid(bn["o1"]), "C")
    lanes.climb("fb", fbs[len(fbs) // 2], mid(bn["fb"]), "M")
    s_ = rn.lift("gn")
    lanes.rise("gn", mid(s_[0::2]), mid(s_[1::2]), "M", via=False)
    s_ = rn.lift("d10n")
    lanes.rise("d10n", mid(s_[0::2]), mid(s_[1::2]), "C", via=False)
    d10 = [rn.xc[k] for k, n in enumerate(rn.nets) if n == "d10n"]
    lanes.climb("d10n", d10[-1], mid(bnv["d10n"]), "C")
    # vb11 of both wells up to M9's and M13n's buses, which join across the switches
    bv9 = r9.bus("vb11", *b9["vb11"], right=b13[0] + 100)
    xv11 = bv[0] + 300
    assert bv9[0] + 200 <= xv11
    xv11n = snap((max(b13[0], bvn[0]) + min(b13[2], bvn[2])) / 2)
    jump = [(xv11, mid(b10["vb11"]), mid(b9["vb11"])), (xv11n, mid(bnv["vb11"]), mid(b9["vb11"]))]

    # o1 trunk on metal4: M9's bus, M11's bus and the o1 ring, M2's drain
    r2.bus("o1", *b2["o1"])
    for y in (mid(b2["o1"]), mid(b11["o1"]), mid(b9["o1"])):
        lanes.up_to_m4(xo1, y, "o1")
    d.box("m4", xo1 - 150, mid(b2["o1"]), xo1 + 150, mid(b9["o1"]), net="o1")
    for x, ya, yb_ in jump:
        lanes.up_to_m4(x, ya, "vb11")
        lanes.up_to_m4(x, yb_, "vb11")
        d.box("m4", x - 150, ya, x + 150, yb_, net="vb11")

    # band B: in on metal1 from M2's gate to S1b and M1; d1b under M1; vss to the taps
    r1, r1n, s1b, r12 = R["m1"], R["m1n"], R["s1b"], R["m12"]
    si = r2.straps["in"]
    s1b.reach(0, si[3])
    d.box("m1", si[0], si[1], r1.m1[0][2], si[3])
    lanes.rise("in", mid(si[0::2]) - 200, mid(si[1::2]), "A")
    for k, n in enumerate(r2.nets):
        if n == "vss":
            r2.reach(k, t // 2)
    for g in r2.straps:
        if g != "in":
            gate_pin(r2, g, "A")
    pins(R["s1n"], None, None)
    yd1b = (r1.diff[1] + 100, mid(r1.diff[1::2]) - 150)
    r1.bus("d1b", *yd1b, left=s1b.m1[1][0] - 30)
    s1b.reach(1, yd1b[1])
    d.via1(s1b.m1[1][0] + 55, yd1b[0] + 85, s1b.m1[1][2] - 55, yd1b[1] - 85)
    r1n.bus("d1n", *yd1b)
    for row in (r1, r1n, r12):
        for k, n in enumerate(row.nets):
            if n == "vss":
                row.reach(k, top_b + t // 2)
    d1 = [r1.xc[k] for k, n in enumerate(r1.nets) if n == "d1b"]
    lanes.climb("d1b", d1[-1], mid(yd1b), "A")
    d1 = [r1n.xc[k] for k, n in enumerate(r1n.nets) if n == "d1n"]
    lanes.climb("d1n", d1[len(d1) // 2], mid(yd1b), "A")
    strap(r1, "sink", "A")
    strap(r1, "sinkb", "Z")
    strap(r1n, "sinkn", "Z")
    gate_pin(s1b, "rngd", "Z")
    strap(r12, "nb", "Z")
    b12 = bands(r12, ["d12b", "g"])

    # g from M12's drain and M10's diode bus to channel C; d12b to the switches
    r12.bus("g", *b12["g"])
    r10.bus("g", *b10["g"])
    r12.bus("d12b", *b12["d12b"])
    xg = r12.xc[r12.nets.index("g")]
    lanes.climb("g", xg, mid(b12["g"]), "C")
    gs = [r10.xc[k] for k, n in enumerate(r10.nets) if n == "g"]
    lanes.climb("g", gs[0], mid(b10["g"]), "C")
    d12 = [r12.xc[k] for k, n in enumerate(r12.nets) if n == "d12b"]
    lanes.climb("d12b", d12[-1], mid(b12["d12b"]), "C")

    # near sink
    r12n = R["m12n"]
    for k, n in enumerate(r12n.nets):
        if n == "vss":
            r12n.reach(k, yN0 - t // 2)
    bd10 = r12n.bus("d10n", *bands(r12n, ["d10n", "x"])["d10n"])
    d10 = [r12n.xc[k] for k, n in enumerate(r12n.nets) if n == "d10n"]
    lanes.climb("d10n", d10[-1], mid(bd10[1::2]), "C")
    strap(r12n, "nb", "N")

    # small devices: supply strips to the tap below, every other strip to a pin
    for k, names in lines.items():
        supply = "vdd" if k[0] == "P" else "vss"
        below, above = {"N1": ("T", "N"), "N2": ("N", "P"), "P1": ("P", "Q")}[k]
        for n in names:
            row = S[n]
            for j, net in enumerate(row.nets):
                if net == supply:
                    row.reach(j, floors[k])
                else:
                    y = gys[k] - (0 if j % 2 else P)
                    row.reach(j, y - 160)
                    row.reach(j, y + 160)
                    lanes.rise(net, row.xc[j], y, below)
            gate_pin(row, dev[n]["g"], above)

    # the two substrate rings, and the two vdd rings, joined on their spines
    for net, y in (("vss", sub[3] - t - 500), ("vss", subn[1] + t + 500),
                   ("vdd", vddr[3] - t - 500), ("vdd", vddp[1] + t + 500)):
        lanes.direct(net, t // 2, y)

    lanes.draw()
    d.close_gaps()

    # ports: on the rings, straps and buses
    d.label("m1", "vdd", vddr[0] + t // 2, mid((vddr[1], vddr[3])))
    d.label("m1", "vss", sub[0] + t // 2, mid((sub[1], sub[3])))
    d.label("m1", "in", mid(si[0::2]), mid(si[1::2]))
    d.label("m2", "o1", xo1, mid(b2["o1"]))
    for net in read_ports("agor_input"):
        if net in ("vdd", "vss", "in", "o1"):
            continue
        layer, box = next((layer, b) for layer in ("m2", "m3", "m4") for b, n in d.shapes[layer] if n == net)
        d.label(layer, net, mid(box[0::2]), mid(box[1::2]))
    return d


if __name__ == "__main__":
    input_stage().write(os.path.join(ROOT, "build", "gds", "agor_input.gds"))
    print("wrote build/gds/agor_input.gds")
