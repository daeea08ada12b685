#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw as d  # noqa: E402

Cell = d.Cell
strips = d.strips
pads = d.pads
bus = d.bus
g = d.snap

RB = 17.97     # xrb in four strips, sized in ip/bias.sp
RW = 1.41
# trunks, met1, left edge
X = {"GND": 0.8, "VCC": 1.6, "NBIAS": 2.4, "PBIAS": 3.2, "ST": 4.0, "SB": 4.8, "SBN": 5.6}


class Rails:
    """met2 rails, each out to its met1 trunk on the left; a trunk spans the rails it meets"""

    def __init__(self, c):
        self.c = c
        self.ys = {k: [] for k in X}

    def run(self, net, y, xs, xb=None):
        if xs:
            self.c.rail(y, xs, xa=X[net], xb=xb)
            self.ys[net].append(y)

    def trunks(self):
        for net, ys in self.ys.items():
            self.c.m1(X[net] - 0.16, min(ys) - 0.2, X[net] + 0.16, max(ys) + 0.2)


def thin(c, r):
    """li1 and met1 past a short strip's contacts, for their minimum areas"""
    for _, x, y0, y1 in r["strips"]:
        c.box("li1", x - 0.085, y0 - 0.02, x + 0.085, y1 + 0.12)
        c.m1(x - 0.115, y0, x + 0.115, y1 + 0.1)


def up(c, x, y0, y1):
    """met1 riser 0.23 wide from a strip to a rail"""
    c.m1(x - 0.115, y0, x + 0.115, y1 + 0.16)


def gate_down(c, pad, y):
    """met1 from a bottom gate pad down to a rail, via there"""
    xc = (pad[0] + pad[2]) / 2
    c.m1(xc - 0.145, y - 0.16, xc + 0.145, pad[3])
    c.via1(xc, y)


def tie_dummies(c, r, net_pad, outer):
    """dummy gate pads to the outer strips"""
    for pad, s in zip(pads(r, net_pad), outer):
        c.m1(min(pad[0], s[1] - 0.115), pad[1], max(pad[2], s[1] + 0.115), pad[3])
        if pad[1] > s[3]:
            c.m1(s[1] - 0.115, s[3] - 0.1, s[1] + 0.115, pad[3])
        else:
            c.m1(s[1] - 0.115, pad[1], s[1] + 0.115, s[2] + 0.1)


def gate_riser(c, r, k, y):
    """met1 over gate k from its top pad bus down to a rail at y, via there"""
    seq_x0 = r["strips"][0][1] - d.SD / 2
    l = (r["x1"] - seq_x0 - (len(r["strips"])) * d.SD) / (len(r["strips"]) - 1)
    xc = g(seq_x0 + d.SD + k * (d.SD + l) + l / 2)
    pad = r["pads"][0][2]
    c.m1(xc - 0.16, min(y - 0.16, pad[1]), xc + 0.16, max(y + 0.16, pad[3]))
    c.via1(xc, y)
    return xc


def draw(name="bias"):
    c = Cell(name)
    R = Rails(c)
    top = c.top

    # substrate taps, gnd
    for y in (1.0, 14.4):
        c.tapstrip(0.3, 54.0, y, True)
        c.mcon(X["GND"], y)
        R.ys["GND"].append(y)

    # k = 4 pair: mn2's body is RS and mn1's GND, so they can't share a p-well. mn2's four units go two
    # to each of two isolated p-wells either side of mn1, all on one axis, so both centroids sit on
    # mn1's gate and a linear gradient cancels; every row has dummies at its ends, and mn1's tap ring
    # stands as far from its row as the wells' body rings from theirs
    y = 2.0
    dy = g(y + 3.46)
    yr = {"RS": dy + 0.4, "GND": dy + 1.2, "NBIAS": dy + 2.0, "PBIAS": dy + 2.8, "VCC": dy + 3.6}
    vias = {k: [] for k in yr}
    ww = 5 * d.SD + 4 * 2.0
    for x in (7.0, 36.53):
        dx = g(x + 3.46)
        seq = ["RS", ("RSd", "t"), "RS", ("NBIAS", "t"), "PBIAS", ("NBIAS", "t"), "RS", ("RSd", "t"), "RS"]
        r = c.row(dx, dy, 4.0, 2.0, seq, False)
        ss = r["strips"]
        tie_dummies(c, r, "RSd", (ss[0], ss[-1]))
        bus(c, pads(r, "NBIAS"))
        vias["NBIAS"].append(gate_riser(c, r, 1, yr["NBIAS"]))
        x1 = g(dx + ww + 3.46)
        ring = d.tap_ring(top, dx - 1.46, dy - 1.46, dx + ww + 1.46, dy + 4.0 + 1.46, metal=True)
        d.iso_ring(top, x, y, x1, g(dy + 4.0 + 3.46), metal=True)
        vias["RS"] += strips(r, "RS") + [g(ring[0] + 0.205), g(ring[2] - 0.205)]
        vias["PBIAS"] += strips(r, "PBIAS")
        t = (1.5 - 0.41) / 2
        vias["VCC"] += [g(x + t + 0.205), g(x1 - t - 0.205)]
    mx0 = 24.97
    dx = g(mx0 + 1.46)
    r = c.row(dx, dy, 4.0, 2.0, ["GND", ("GNDd", "t"), "GND", ("NBIAS", "t"), "NBIAS", ("NBIAS", "t"), "NBIAS"], False)
    ss = r["strips"]
    tie_dummies(c, r, "GNDd", (ss[0],))
    bus(c, pads(r, "NBIAS"))
    vias["NBIAS"].append(gate_riser(c, r, 1, yr["NBIAS"]))
    vias["NBIAS"] += strips(r, "NBIAS")
    ring = d.tap_ring(top, mx0, dy - 1.46, r["x1"] + 1.46, dy + 5.46, metal=True)
    vias["GND"] += strips(r, "GND") + [g(ring[0] + 0.205), g(ring[2] - 0.205)]

    # xrb in four strips between dummies, right of the pair; RS in at the first strip's foot, gnd out at the last
    xres = 56.0
    y0r = 7.2
    heads = []
    xs = []
    x = xres
    for i in range(6):
        heads.append(d.res_hpo(top, x, y0r, RW, RB, markers=False))
        xs.append(x)
        x = g(x + RW + 1.0)
    d.res_markers(top, xs[0], y0r - d.RES_HEAD, xs[-1] + RW, y0r + RB + d.RES_HEAD)
    D0, S1, S2, S3, S4, D5 = heads

    def mid(h):
        return g((h[0] + h[2]) / 2)

    def bridge(h0, h1):
        c.m1(min(h0[0], h1[0]), max(h0[1], h1[1]), max(h0[2], h1[2]), min(h0[3], h1[3]))

    bridge(S1[1], S2[1])
    bridge(S2[0], S3[0])
    bridge(S3[1], S4[1])
    for h in (D0, D5):
        c.m1(h[0][0], h[0][1], h[0][2], h[1][3])
    R.run("GND", yr["GND"], vias["GND"] + [mid(D0[0]), mid(S4[0]), mid(D5[0])])
    c.rail(yr["RS"], vias["RS"] + [mid(S1[0])])
    for net in ("NBIAS", "PBIAS", "VCC"):
        R.run(net, yr[net], vias[net])
    c.label("RS", mid(S1[0]), yr["RS"])

    # start-up sink, kick and standby nmos, one row; gates below, strips up to rails
    y0 = 17.5
    ys = {"NBIAS": 14.6, "ST": 15.4, "SB": 16.2}
    yd = {"ST": 22.2, "GND": 23.0, "PBIAS": 23.8, "NBIAS": 24.6, "SBN": 25.4}
    gv = {k: [] for k in ys}
    dv = {k: [] for k in yd}
    devs = [
        (8.0, 4.0, 2.0, ["ST", ("NBIAS", "b"), "GND"]),      # xms5
        (12.3, 1.0, 1.0, ["PBIAS", ("ST", "b"), "NBIAS"]),   # xms6
        (15.6, 1.0, 0.5, ["NBIAS", ("SB", "b"), "GND"]),     # xmc1
        (18.4, 0.42, 0.5, ["ST", ("SB", "b"), "GND"]),       # xmc3
        (21.2, 0.42, 0.5, ["SBN", ("SB", "b"), "GND"]),      # xmi1
    ]
    for x, w, l, seq in devs:
        r = c.row(x, y0, w, l, seq, False)
        if w < 1.0:
            thin(c, r)
        for net, sx, sy0, sy1 in r["strips"]:
            up(c, sx, sy0, yd[net])
            dv[net].append(sx)
        for net, _, pad in r["pads"]:
            gate_down(c, pad, ys[net])
            gv[net].append(g((pad[0] + pad[2]) / 2))
    for net, yy in ys.items():
        R.run(net, yy, gv[net])
    for net, yy in yd.items():
        R.run(net, yy, dv[net])

    # n-well: mirror mp2 | mp1 | mp2 on one axis (mp2 is narrower, so its two fingers get diffusions
    # of their own either side of mp1, centroids together), standby pmos, start-up chain
    c.box("nwell", -0.2, 26.5, 53.5, 41.9)
    for yt in (27.5, 41.0):
        c.tapstrip(0.3, 53.0, yt, False)
        c.mcon(X["VCC"], yt)
        R.ys["VCC"].append(yt)
    y0 = 29.5
    yp = {"VCC": 30.3, "PBIAS": 31.5, "NBIAS": 32.7}
    pv = {k: [] for k in yp}
    pg = {"SB": 28.2, "SBN": 27.4}
    pgv = {k: [] for k in pg}
    m2a = c.row(8.0, y0, 4.65, 2.0, ["NBIAS", ("PBIAS", "b"), "VCC"], True)
    m1 = c.row(11.82, y0, 5.0, 2.0, ["PBIAS", ("PBIAS", "b"), "VCC", ("PBIAS", "b"), "PBIAS"], True)
    m2b = c.row(18.05, y0, 4.65, 2.0, ["VCC", ("PBIAS", "b"), "NBIAS"], True)
    bus(c, pads(m2a, "PBIAS") + pads(m1, "PBIAS") + pads(m2b, "PBIAS"))
    pv["PBIAS"].append(gate_riser(c, m1, 0, yp["PBIAS"]))
    for r in (m2a, m1, m2b):
        for net, sx, _, _ in r["strips"]:
            pv[net].append(sx)
    mc2 = c.row(23.0, y0, 2.0, 0.5, ["PBIAS", ("SBN", "b"), "VCC"], True)
    mi2 = c.row(25.5, y0, 1.0, 0.5, ["SBN", ("SB", "b"), "VCC"], True)
    for r in (mc2, mi2):
        for net, sx, sy0, sy1 in r["strips"]:
            if net == "SBN":
                c.m1(sx - 0.115, pg["SBN"] - 0.16, sx + 0.115, sy1)
                pgv["SBN"].append(sx)
                continue
            if yp[net] + 0.16 > sy1:
                up(c, sx, sy0, yp[net])
            pv[net].append(sx)
        for net, _, pad in r["pads"]:
            gate_down(c, pad, pg[net])
            pgv[net].append(g((pad[0] + pad[2]) / 2))
    for net, yy in yp.items():
        R.run(net, yy, pv[net])
    for net, yy in pg.items():
        R.run(net, yy, pgv[net])

    # start-up chain: xms0 then four 0.42/20 pull-ups folded in two rows round SU2
    ya, yb = 37.0, 39.0
    s0 = c.row(8.0, ya, 0.42, 0.5, ["VCC", ("SB", "t"), "SU0"], True)
    ra = c.row(10.32, ya, 0.42, 20.0, ["SU0", ("GND", "b"), "SU1", ("GND", "b"), "SU2"], True)
    rb = c.row(10.32, yb, 0.42, 20.0, ["ST", ("GND", "t"), "SU3", ("GND", "t"), "SU2"], True)
    for r in (s0, ra, rb):
        thin(c, r)
    (_, xv, sy0, sy1), (_, xsu0, _, _) = s0["strips"]
    c.m1(xsu0 - 0.115, sy0, strips(ra, "SU0")[0] + 0.115, sy1)
    xsu2 = strips(ra, "SU2")[0]
    c.m1(xsu2 - 0.115, ya + 0.2, xsu2 + 0.115, yb + 0.2)
    yv = g((sy0 + sy1) / 2)
    R.run("VCC", yv, [xv])
    sp = pads(s0, "SB")[0]
    R.run("SB", g((sp[1] + sp[3]) / 2), [g((sp[0] + sp[2]) / 2)])
    ga = bus(c, pads(ra, "GND"))
    gb = bus(c, pads(rb, "GND"))
    for b in (ga, gb):
        R.run("GND", g((b[1] + b[3]) / 2), [g(b[0] + 0.3)])
    st = rb["strips"][0]
    R.run(st[0], g((st[2] + st[3]) / 2), [st[1]])

    # trunks; sb up to the top edge
    R.ys["SB"].append(42.3)
    R.trunks()
    for net in ("GND", "VCC", "NBIAS", "PBIAS"):
        c.label(net, X[net], 12.0)
    c.label("SB", X["SB"], 42.2)
    c.label("ST", X["ST"], 22.2)
    c.label("SBN", X["SBN"], 26.0)
    c.box("hvi", -0.5, -0.5, 54.5, 42.8)
    return c


if __name__ == "__main__":
    d.main(sys.argv, draw, png_width=500)
