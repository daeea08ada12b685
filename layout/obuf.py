#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw as d  # noqa: E402

g = d.snap

YNT = 8.0                  # nmos diffusion tops, gates above
L0 = 10.3                  # lowest channel track
PITCH = 0.6
LEVEL = {"ng": 0, "n2": 1, "OE": 2, "OEN": 3, "pg": 4, "na": 5, "no": 6, "n1": 7, "CO": 8}
YPB = g(L0 + 8 * PITCH + 0.5 + 1.52)   # pmos diffusion bottoms, gates below
GAP = 1.0

# output devices, x aligned so the ro strips of xn4 and xp4 line up
XN4 = ["GND", ("ng", "t"), "RO", ("ng", "t")] * 4 + ["GND"]               # 8 x 5 um
XP4 = ["VCC", ("pg", "b"), "RO", ("pg", "b")] * 6 + ["VCC"]               # 12 x 7.5 um

# pre-driver, nmos and pmos columns interleaved so that no two stubs share an x
UNITS = [
    ("n", 5.0, ["GND", ("OE", "t"), "na", ("n2", "t"), "pg", ("n2", "t"), "na", ("OE", "t")] * 2 + ["GND"]),  # xna1, xna2
    ("p", 8.0, ["VCC", ("n2", "b"), "pg", ("n2", "b"), "VCC"]),            # xpa1
    ("p", 4.0, ["pg", ("OE", "b"), "VCC"]),                                # xpa2
    ("n", 4.0, ["GND", ("n2", "t"), "ng", ("n2", "t"), "GND"]),            # xno1
    ("n", 2.0, ["ng", ("OEN", "t"), "GND"]),                               # xno2
    ("p", 8.0, ["VCC", ("OEN", "b"), "no", ("n2", "b"), "ng", ("n2", "b"), "no", ("OEN", "b")] * 2 + ["VCC"]),  # xpo1, xpo2
    ("n", 2.0, ["OEN", ("OE", "t"), "GND"]),                               # xni
    ("p", 5.0, ["VCC", ("OE", "b"), "OEN"]),                               # xpi
    ("n", 3.0, ["GND", ("n1", "t"), "n2", ("n1", "t"), "GND"]),            # xn2
    ("p", 7.0, ["VCC", ("n1", "b"), "n2", ("n1", "b"), "VCC"]),            # xp2
    ("n", 1.0, ["n1", ("CO", "t"), "GND"]),                                # xn1
    ("p", 2.2, ["VCC", ("CO", "b"), "n1"]),                                # xp1
]


def draw(name="obuf"):
    c = d.Cell(name)
    x0 = 2.0
    yb = g(3.0 - 1.01)                  # p-tap rings' outer bottom
    yt_n = g(YNT + 1.52)                # their outer top, above the gate pads
    yb_p = g(YPB - 1.52)                # n-tap rings' outer bottom
    wp_max = max([7.5] + [u[1] for u in UNITS if u[0] == "p"])
    yt_p = g(YPB + wp_max + 1.01)       # their outer top
    ygnd = yb + 0.205
    yvcc = yt_p - 0.205
    tracks = {}                         # net -> stub x list
    ends = []                           # (x, y) of each stub's device end, by net

    def to_channel(net, x, y):
        ends.append((net, x, y))

    def place(kind, x, w, seq):
        n = kind == "n"
        y0 = YNT - w if n else YPB
        r = c.row(x, y0, w, 0.5, seq, not n)
        r["x0"] = x
        rail, yr = ("GND", ygnd) if n else ("VCC", yvcc)
        for net, sx, sy0, sy1 in r["strips"]:
            if net == rail:
                c.m1(sx - 0.115, min(sy0, yr), sx + 0.115, max(sy1, yr))
            elif net != "RO":
                to_channel(net, sx, sy1 if n else sy0)
        for net, _, pad in r["pads"]:
            to_channel(net, g((pad[0] + pad[2]) / 2), pad[3] if n else pad[1])
        return r

    # output stage
    n4 = place("n", x0, 5.0, XN4)
    p4 = place("p", x0, 7.5, XP4)
    ro_n = [s[1] for s in n4["strips"] if s[0] == "RO"]
    ro_p = [s[1] for s in p4["strips"] if s[0] == "RO"]
    ylo = L0 + LEVEL["ng"] * PITCH
    yhi = L0 + LEVEL["pg"] * PITCH
    for x in ro_p:
        ya = n4["strips"][1][3] if x in ro_n else ylo + 0.4
        c.m1(x - 0.115, ya, x + 0.115, p4["strips"][1][2])
        for k in range(4):
            c.via1(x, g(ylo + 0.6 + k * 0.4))
    # ro plates between the ng and pg tracks, met1 and met2
    c.m1(ro_p[0] - 0.13, ylo + 0.36, ro_p[-1] + 0.13, yhi - 0.36)
    c.m2(ro_p[0] - 0.16, ylo + 0.4, ro_p[-1] + 0.16, yhi - 0.4)
    d.label(c.top, "met2.label", "RO", (ro_p[0] + ro_p[-1]) / 2, (ylo + yhi) / 2)
    # ro strips also strapped on met2 across each device
    for r, xs in ((n4, ro_n), (p4, ro_p)):
        ym = g((r["y0"] + r["y1"]) / 2)
        c.m2(xs[0] - 0.16, ym - 0.56, xs[-1] + 0.16, ym + 0.56)
        for x in xs:
            c.m1(x - 0.13, ym - 0.56, x + 0.13, ym + 0.56)
            for dy in (-0.4, 0.0, 0.4):
                c.via1(x, g(ym + dy))

    # pre-driver
    x = g(p4["x1"] + GAP)
    rows = []
    for kind, w, seq in UNITS:
        r = place(kind, x, w, seq)
        rows.append((kind, r))
        x = g(r["x1"] + GAP)

    # channel: a met1 stub from each terminal to its net's met2 track
    for net, sx, sy in ends:
        ty = g(L0 + LEVEL[net] * PITCH)
        c.m1(sx - 0.115, min(sy, ty), sx + 0.115, max(sy, ty))
        tracks.setdefault(net, []).append(sx)
    for net, xs in tracks.items():
        c.rail(g(L0 + LEVEL[net] * PITCH), xs)
    for net in ("CO", "OE"):
        xs = tracks[net]
        d.label(c.top, "met2.label", net, xs[0], L0 + LEVEL[net] * PITCH)

    # tap rings: p+ around xn4 and around the nmos pre-driver, n+ around xp4 and the pmos pre-driver
    nx = [r["x0"] for k, r in rows if k == "n"] + [r["x1"] for k, r in rows if k == "n"]
    px = [r["x0"] for k, r in rows if k == "p"] + [r["x1"] for k, r in rows if k == "p"]
    rings_n = [(g(n4["x0"] - 1.01), g(n4["x1"] + 1.01)), (g(min(nx) - 1.01), g(max(nx) + 1.01))]
    rings_p = [(g(p4["x0"] - 1.01), g(p4["x1"] + 1.01)), (g(min(px) - 1.01), g(max(px) + 1.01))]
    for xa, xb in rings_n:
        d.tap_ring(c.top, xa, yb, xb, yt_n, kind="p")
        d.ring_metal(c.top, xa, yb, xb, yt_n, sides="s")
    for xa, xb in rings_p:
        d.tap_ring(c.top, xa, yb_p, xb, yt_p, kind="n")
        d.ring_metal(c.top, xa, yb_p, xb, yt_p, sides="n")
    xe = max(rings_n[1][1], rings_p[1][1])
    # rails 2 um wide: the output stage's edges draw tens of ma through them
    c.m1(rings_n[0][0], yb - 1.6, xe, yb + 0.41)
    c.m1(rings_p[0][0], yt_p - 0.41, xe, yt_p + 1.6)
    c.label("GND", 1.5, yb - 0.8)
    c.label("VCC", 1.5, yt_p + 0.8)

    c.box("nwell", rings_p[0][0] - 0.33, yb_p - 0.33, xe + 0.33, yt_p + 0.33)
    c.box("hvi", rings_n[0][0] - 0.5, yb - 2.0, xe + 0.5, yt_p + 2.0)
    return c


if __name__ == "__main__":
    d.main(sys.argv, draw, png_width=480)
