import os
import re

from devices import ROOT, TAPW, WELL, Drawing, G, Row, interleave, read_cell, ring, snap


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


if __name__ == "__main__":
    postamp().write(os.path.join(ROOT, "build", "gds", "agor_postamp.gds"))
    print("wrote build/gds/agor_postamp.gds")
