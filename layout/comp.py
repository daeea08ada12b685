#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw as d  # noqa: E402

SD = d.SD
Cell = d.Cell
strips = d.strips
pads = d.pads
bus = d.bus

g = d.snap


def draw(name="comp"):
    c = Cell(name)
    xl = 6.0                   # left edge of the widest row, the input pair
    wide = 11 * SD + 10 * 1.0
    xr = xl + wide
    cx = xl + wide / 2

    def at(width):
        return g(cx - width / 2)

    x_vcc, x_d1, x_tail = 2.5, 4.0, 5.0
    x_d2 = g(xr + 2.0)
    x_inv = g(xr + 4.0)        # output inverter gate
    x_gnd = g(xr + 6.5)

    # substrate taps, gnd
    for y in (1.0, 10.5, 29.0):
        c.tapstrip(3.0, x_gnd + 0.5, y, True)
        c.mcon(x_gnd, y)

    # tail, 4 x 6/2, centred under the pair
    t = ["GND", ("NBIAS", "b"), "tail", ("NBIAS", "b"), "GND", ("NBIAS", "b"), "tail", ("NBIAS", "b"), "GND"]
    w0 = 5 * SD + 4 * 2.0
    n1 = c.row(at(w0), 3.0, 6.0, 2.0, t, False)
    nb = bus(c, pads(n1, "NBIAS"))
    c.label("NBIAS", (nb[0] + nb[2]) / 2, (nb[1] + nb[3]) / 2)
    c.rail(7.5, strips(n1, "tail"), xa=x_tail)
    c.rail(4.5, strips(n1, "GND"), xb=x_gnd)

    # input pair, common centroid in x
    n2 = d.abba_pair(c, xl, 12.0, 15.0, 1.0, ("OP", "d1"), ("ON", "d2"), "tail")
    c.rail(15.5, strips(n2, "tail"), xa=x_tail)
    c.rail(23.5, strips(n2, "d1"), xa=x_d1)
    c.rail(19.5, strips(n2, "d2"), xb=x_d2)
    c.m1(x_tail - 0.2, 7.3, x_tail + 0.2, 15.7)

    # gain stage mirror under its pmos pair: ng and n2 drop straight down
    wg = 3 * SD + 2 * 1.0
    xg = at(wg)
    n3 = c.row(xg, 30.5, 4.0, 1.0, ["ng", ("ng", "b"), "GND", ("ng", "b"), "n2"], False)
    # output inverter nmos
    xi = g(x_inv - 0.25 - SD)
    n4 = c.row(xi, 32.5, 2.0, 0.5, ["GND", ("n2", "t"), "CO"], False)
    # standby switch beside the mirror: n2 to gnd, gate out to the left edge
    n5 = c.row(g(xg + wg + 0.7), 31.5, 0.42, 0.5, ["n2", ("SB", "b"), "GND"], False)
    for _, x, y0, y1 in n5["strips"]:
        c.box("li1", x - 0.085, y0 - 0.02, x + 0.085, y1 + 0.12)    # li1 min area
    (_, xd, sy0, sy1), (_, xs, _, _) = n5["strips"]
    c.m1(strips(n3, "n2")[0] - 0.115, sy0, xd + 0.115, sy1)
    c.m1(xs - 0.115, sy0, xs + 0.115, 33.6)
    sb = pads(n5, "SB")[0]
    # sb inverter for the latch preset, left of the mirror
    xv = 6.5
    n6 = c.row(xv, 31.5, 1.0, 0.5, ["SBN", ("SB", "b"), "GND"], False)
    p6 = c.row(xv, 37.5, 1.0, 0.5, ["SBN", ("SB", "b"), "VCC"], True)
    gi, gp = pads(n6, "SB")[0], pads(p6, "SB")[0]
    xsi = g((gi[0] + gi[2]) / 2)
    c.m1(xsi - 0.115, gi[1], xsi + 0.115, gp[3])
    xsn = strips(n6, "SBN")[0]
    c.m1(xsn - 0.115, n6["strips"][0][2], xsn + 0.115, p6["strips"][0][3])
    ysbn = 36.6
    c.rail(ysbn, [xsn], xb=25.5)
    c.rail(g((sb[1] + sb[3]) / 2), [g((sb[0] + sb[2]) / 2), xsi], xa=1.1)
    c.m1(0.8, 30.5, 1.4, 31.5)
    c.label("SB", 1.1, 31.0)
    ngb = bus(c, pads(n3, "ng"))
    xig = strips(n6, "GND")[0]
    c.m1(xig - 0.115, n6["strips"][0][2], xig + 0.115, 33.66)
    c.rail(33.5, strips(n3, "GND") + strips(n4, "GND") + strips(n5, "GND") + [xig], xb=x_gnd)

    # gain stage pmos, gates from d1 and d2
    p3 = c.row(xg, 37.5, 7.0, 1.0, ["ng", ("d1", "t"), "VCC", ("d2", "t"), "n2"], True)
    p4 = c.row(xi, 37.5, 5.0, 0.5, ["VCC", ("n2", "b"), "CO"], True)
    bus(c, pads(p3, "d1"), xa=x_d1)
    bus(c, pads(p3, "d2"), xb=x_d2)
    xiv = strips(p6, "VCC")[0]
    c.m1(xiv - 0.115, p6["strips"][0][2], xiv + 0.115, 41.16)
    c.rail(41.0, strips(p3, "VCC") + strips(p4, "VCC") + [xiv], xa=x_vcc)
    # ng and n2: straight met1 between the rows
    ybot, ytop = n3["strips"][0][3] - 0.1, p3["strips"][0][2] + 0.1
    xng = strips(n3, "ng")[0]
    c.m1(xng - 0.115, ngb[1], xng + 0.115, ytop)
    c.m1(ngb[0], ngb[1], xng + 0.115, ngb[3])
    xn2 = strips(n3, "n2")[0]
    c.m1(xn2 - 0.115, ybot, xn2 + 0.115, ytop)
    c.rail(35.8, [xn2, x_inv])
    pn = pads(n4, "n2")[0]
    pp = pads(p4, "n2")[0]
    c.m1(x_inv - 0.115, pn[1], x_inv + 0.115, pp[3])
    xco = strips(n4, "CO")[0]
    c.m1(xco - 0.115, n4["strips"][0][3] - 0.1, xco + 0.115, p4["strips"][0][2] + 0.1)
    c.label("CO", xco, 36.0)

    # pmos loads, one ABBA quad in two rows of equal pitch:
    #   diodes      m3 m4 m4 m3
    #   cross       m6 m5 m5 m6
    # every device centred on the quad; the d1 mirror (m3, m6) and the d2 mirror
    # (m4, m5) share that centroid, so gradients move both trip points alike
    lq = 1.5
    wd, wc = 6.0, 7.5          # two fingers a device: 12 and 15 um
    wq = 5 * SD + 4 * lq
    xq = at(wq)
    yd = 47.5
    dio = ["d1", ("d1", "t"), "VCC", ("d2", "b"), "d2", ("d2", "b"), "VCC", ("d1", "t"), "d1"]
    p2 = c.row(xq, yd, wd, lq, dio, True)
    bus(c, pads(p2, "d1"), xa=x_d1)
    bus(c, pads(p2, "d2"), xb=x_d2)
    c.rail(yd + 0.8, strips(p2, "VCC"), xa=x_vcc)
    c.rail(yd + wd / 2, strips(p2, "d2"), xb=x_d2)
    c.rail(yd + wd - 0.8, strips(p2, "d1"), xa=x_d1)

    yc = yd + wd + 2.5
    crs = ["d2", ("d1", "t"), "VCC", ("d2", "b"), "d1", ("d2", "b"), "VCC", ("d1", "t"), "d2"]
    p1 = c.row(xq, yc, wc, lq, crs, True)
    t1 = bus(c, pads(p1, "d1"), xa=x_d1)
    bus(c, pads(p1, "d2"), xb=x_d2)
    # latch preset on d2 beside the quad, its dummy on d1 mirrored beside it
    ypr = yc + 0.5
    pr = c.row(23.3, ypr, 1.0, 0.5, ["d2", ("SBN", "b"), "VCC"], True)
    pd = c.row(4.6, ypr, 1.0, 0.5, ["d1", ("VCC", "b"), "VCC"], True)
    sy0, sy1 = pr["strips"][0][2], pr["strips"][0][3]
    c.m1(x_d2, sy0, strips(pr, "d2")[0] + 0.115, sy1)
    c.m1(x_d1, sy0, strips(pd, "d1")[0] + 0.115, sy1)
    gpr = pads(pr, "SBN")[0]
    c.m1(gpr[0], gpr[1], 25.615, gpr[3])
    c.m1(25.385, ysbn - 0.16, 25.615, gpr[3])
    gpd = pads(pd, "VCC")[0]
    xdv = strips(pd, "VCC")[0]
    c.m1(gpd[0], gpd[1], xdv + 0.115, gpd[3])
    c.m1(xdv - 0.115, gpd[1], xdv + 0.115, sy1)
    c.rail(yc + 1.0, strips(p1, "VCC") + [xdv, strips(pr, "VCC")[0]], xa=x_vcc)
    c.rail(yc + wc / 2, strips(p1, "d1"), xa=x_d1)
    c.rail(yc + wc - 1.0, strips(p1, "d2"), xb=x_d2)

    # n-well tap, vcc; side strips keep every p-diffusion within 15 um of a tap
    yt = g(yc + wc + 2.25)
    c.tapstrip(2.0, g(xr + 5.0), yt, False)
    for x in (g(xq - 0.93), g(xq + wq + 0.93)):
        c.tapv(x, 37.0, yt - 0.5, False)
        c.box("tap", x - 0.205, yt - 0.6, x + 0.205, yt)
        c.box("nsdm", x - 0.33, yt - 0.6, x + 0.33, yt)
    c.mcon(x_vcc, yt)

    # trunks: d1 left, d2 right
    c.m1(x_vcc - 0.3, 40.7, x_vcc + 0.3, yt + 0.2)
    c.m1(x_d1 - 0.25, 23.2, x_d1 + 0.25, t1[3])
    c.m1(x_d2 - 0.25, 19.2, x_d2 + 0.25, yc + wc - 0.7)
    c.m1(x_gnd - 0.3, 0.7, x_gnd + 0.3, 33.8)
    c.label("VCC", x_vcc, 60.0)
    c.label("GND", x_gnd, 20.0)
    # pbias is a port with no device in this cell
    c.m1(0.8, 5.0, 1.4, 6.0)
    c.label("PBIAS", 1.1, 5.5)

    c.box("nwell", 1.0, 36.5, g(xr + 6.0), yt + 1.0)
    c.box("hvi", 0.0, 0.0, g(x_gnd + 1.2), yt + 2.0)
    return c


if __name__ == "__main__":
    d.main(sys.argv, draw, png_width=240)
