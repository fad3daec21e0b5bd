import os
import re

from devices import ROOT, SD, TAPW, WELL, Drawing, G, Row, read_cell, ring, snap


def fit(x0, x1):
    """Right inner edge of a ring at x1 or just past it, where the cuts of its horizontal sides
    keep 80 nm of li outside them at both ends (li.5)."""
    while (x1 - x0 + 170) % 340 < 50:
        x1 += 5
    return x1


def postamp():
    dev = read_cell("agor_postamp")
    d = Drawing("agor_postamp")
    m5 = sorted(k for k in dev if re.match(r"xm5[a-z]$", k))
    m6 = sorted(k for k in dev if re.match(r"xm6[a-z]$", k))
    m6s = sorted(k for k in dev if k.startswith("xm6s"))
    R = {   # units in order, gate bars
        "m6s": Row(dev, m6s, {"vshare": "bot"}),
        "m7": Row(dev, ["xm7"], {"pb": "top"}),
        "m5": Row(dev, m5, {"o1": "top"}),
        "m6": Row(dev, m6, {"a": "bot"}),
        "m8": Row(dev, ["xm8"], {"a": "top"}),
    }
    t = TAPW

    # columns: the share row's last drain strip carries the trunk of a, and M8 sits under M7
    m6sr, m7r = R["m6s"], R["m7"]
    x6 = t + G
    x7 = x6 + m6sr.width + 400
    last = max(k for k, n in enumerate(m6sr.nets) if n == "a")
    xa = x6 + m6sr.pads[0] + m6sr.sx[last] + SD // 2
    assert xa + 200 + 140 < x7, "a's trunk runs into M7"

    # bottom band: M5 over the diode in a substrate ring, two buses between them; M8 in its own
    # well (ring on out) in the same substrate ring
    m5r, m6r, m8r = R["m5"], R["m6"], R["m8"]
    gap = 1500                             # diffusion to diffusion, room for the buses of vss and a
    inner8 = G + t + WELL + 300            # M8's row to the inner edge of the substrate ring round its well
    hn = m6r.below + m6r.w + gap + m5r.w + m5r.above
    hb = max(m8r.height + 2 * inner8, hn + 2 * G)
    x5 = xa - 600 - m6r.width             # the diode's row ends next to a's spine
    x8 = max(x7, xa + 200 + 140 + G + t)
    xr = x8 - inner8 - t                   # inner right edge of the diode's ring = left side of the shared tap
    assert x5 >= t + G
    shift = 2 * round((len(m6r.nets) - len(m5r.nets)) / 4)   # even, so M5's strips meet the diode's of the same net
    x5m = x5 + m6r.sx[shift]
    y0 = t                                 # inner bottom of the substrate rings
    y5 = y0 + hb - G - m5r.above - m5r.w   # M5 at the top of its ring, near the share row
    y6 = y5 - gap - m6r.w
    y8 = y0 + inner8 + m8r.below
    x1 = fit(x8 - G, x8 + m8r.width + G)
    n8 = ring(d, x8 - G, y8 - m8r.below - G, x1, y8 + m8r.w + m8r.above + G, "n")
    rb = ring(d, t, y0, fit(t, x1 + inner8 - G), y0 + hb, "p", splits=[(xr, y0 + 1)])

    # top band: one well on vdd for the share row and M7
    yt = rb[3] + 900 + WELL + t            # inner bottom of the vdd ring
    ht = max(m6sr.height, m7r.height) + 2 * G
    wt = max(x7 + m7r.width + G, rb[2] - t)
    rt = ring(d, t, yt, fit(t, wt), yt + ht, "n")
    y6s = yt + G + m6sr.below
    y7 = yt + G + m7r.below

    m6sr.place(d, x6, y6s)
    m7r.place(d, x7, y7)
    m5r.place(d, x5m, y5)
    m6r.place(d, x5, y6)
    m8r.place(d, x8, y8)

    def bands(row, lower, upper):
        """Two buses over a row's diffusion: lower net, upper net; returns their boxes."""
        y0, y1 = row.diff[1], row.diff[3]
        mid = (y0 + y1) // 2
        return {lower: (y0 + 100, snap(mid - 150)), upper: (snap(mid + 150), y1 - 100)}

    # share row: vdd below to the left edge, a above to the trunk; vshare's strap to the left edge.
    # a's bus is kept narrow, since its plate over the row's vdd strips loads a.
    r = R["m6s"]
    bd = bands(r, "vdd", "a")
    bd["a"] = (r.diff[3] - 800, r.diff[3] - 100)
    r.bus("vdd", *bd["vdd"], left=rt[0])
    d.via1(rt[0] + 55, bd["vdd"][0] + 85, rt[0] + t - 55, bd["vdd"][1] - 85)
    r.bus("a", *bd["a"], right=xa + 200)
    s = r.lift("vshare", left=rt[0])
    d.label("m2", "vshare", rt[0] + 150, (s[1] + s[3]) // 2)
    a_top = (bd["a"][0] + bd["a"][1]) // 2

    # M7: vdd below, out above; pb's strap to the top edge
    r = R["m7"]
    bd7 = bands(r, "vdd", "out")
    r.bus("vdd", *bd7["vdd"], right=rt[2])
    d.via1(rt[2] - t + 55, bd7["vdd"][0] + 85, rt[2] - 55, bd7["vdd"][1] - 85)
    r.bus("out", *bd7["out"])
    s = r.lift("pb", up=rt[3])
    d.label("m2", "pb", (s[0] + s[2]) // 2, rt[3] - 150)

    # M5 and the diode: vss on the lower bus to the left side of the ring, a on the upper to the
    # trunk; the strips of both rows meet across the gap, and o1's strap goes to the left edge
    yv = (y6 + m6r.w + 200, y6 + m6r.w + 600)
    ya = (y5 - 600, y5 - 200)
    for r in (m6r, m5r):
        r.bus("vss", *yv, left=rb[0] if r is m6r else None)
        r.bus("a", *ya, right=xa + 200 if r is m6r else None)
    d.via1(rb[0] + 55, yv[0] + 85, rb[0] + t - 55, yv[1] - 85)
    s = m5r.lift("o1", left=rb[0])
    d.label("m2", "o1", rb[0] + 150, (s[1] + s[3]) // 2)
    s6 = m6r.lift("a", right=xa + 200)

    # M8: out below to both sides of its well's ring and to the right edge, vss above to the substrate ring
    r = R["m8"]
    bd8 = bands(r, "out", "vss")
    r.bus("out", *bd8["out"], left=n8[0], right=rb[2])
    for x in (n8[0], n8[2] - t):
        d.via1(x + 55, bd8["out"][0] + 85, x + t - 55, bd8["out"][1] - 85)
    d.label("m2", "out", rb[2] - 150, (bd8["out"][0] + bd8["out"][1]) // 2)
    r.bus("vss", *bd8["vss"], right=rb[2])
    d.via1(rb[2] - t + 55, bd8["vss"][0] + 85, rb[2] - 55, bd8["vss"][1] - 85)
    s8 = r.lift("a", left=xa - 200)

    # a: a metal2 spine joins the diode's bar, the bus and M8's gate; a metal3 trunk takes it up
    # to the share row's bus
    levels = [(s6[1] + s6[3]) // 2, (ya[0] + ya[1]) // 2, (s8[1] + s8[3]) // 2]
    d.box("m2", xa - 200, min(levels) - 200, xa + 200, max(levels) + 200, "a")
    d.wire("m3", 400, (xa, a_top), (xa, max(levels)))
    for y in (a_top, max(levels)):
        d.via2(xa - 100, y - 100, xa + 100, y + 100)

    # out: a metal3 trunk from M7's bus to M8's
    xo = R["m8"].xc[len(R["m8"].xc) * 2 // 3]
    yo7 = (bd7["out"][0] + bd7["out"][1]) // 2
    yo8 = (bd8["out"][0] + bd8["out"][1]) // 2
    d.wire("m3", 400, (xo, yo7), (xo, yo8))
    for y in (yo7, yo8):
        d.via2(xo - 100, y - 100, xo + 100, y + 100)

    d.label("m1", "vdd", rt[0] + t // 2, (rt[1] + rt[3]) // 2)
    d.label("m1", "vss", rb[0] + t // 2, (rb[1] + rb[3]) // 2)
    return d


if __name__ == "__main__":
    postamp().write(os.path.join(ROOT, "build", "gds", "agor_postamp.gds"))
    print("wrote build/gds/agor_postamp.gds")
