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

RL = 28.95     # load strip, two a load: 13.83 kohm as one 59 um strip
RC = 20.94     # common-mode strip, two: 10.15 kohm as one 43 um strip
RW = 1.41


def draw(name="gain"):
    c = Cell(name)
    xl = 4.0
    wide = 11 * d.SD + 10 * 1.4
    xr = g(xl + wide)
    cx = xl + wide / 2
    x_s, x_op = g(xl - 1.0), g(xl - 2.0)
    x_on, x_gnd = g(xr + 1.0), g(xr + 2.5)

    # substrate taps, gnd
    for y in (1.0, 12.5, 26.5):
        c.tapstrip(1.0, x_gnd + 0.5, y, True)
        c.mcon(x_gnd, y)

    # tail, two 8/4 fingers round s, end dummies on gnd
    t = ["GND", ("dg", "b"), "GND", ("NBIAS", "b"), "S", ("NBIAS", "b"), "GND", ("dg", "b"), "GND"]
    w0 = 5 * d.SD + 4 * 4.0
    n1 = c.row(g(cx - w0 / 2), 3.0, 8.0, 4.0, t, False)
    nb = bus(c, pads(n1, "NBIAS"))
    c.label("NBIAS", (nb[0] + nb[2]) / 2, (nb[1] + nb[3]) / 2)
    ss = n1["strips"]
    for pad, s in zip(pads(n1, "dg"), (ss[0], ss[-1])):
        c.m1(min(pad[0], s[1] - 0.115), pad[1], max(pad[2], s[1] + 0.115), pad[3])
        c.m1(s[1] - 0.115, pad[1], s[1] + 0.115, s[2] + 0.1)
    c.rail(4.5, strips(n1, "GND"), xb=x_gnd)
    c.rail(9.5, strips(n1, "S"), xa=x_s)

    # pair: A (xm1, gate IP, drain ON) and B (xm2, gate IN, drain OP) share the centroid in x
    n2 = d.abba_pair(c, xl, 14.0, 10.5, 1.4, ("IP", "ON"), ("IN", "OP"), "S")
    c.rail(15.5, strips(n2, "S"), xa=x_s)
    c.rail(19.25, strips(n2, "ON"), xb=x_on)
    c.rail(23.0, strips(n2, "OP"), xa=x_op)
    c.m1(x_s - 0.2, 9.3, x_s + 0.2, 15.7)

    # resistors in one array: xrc in two strips, dummy, loads a b b a in two strips each, dummy
    y0 = 30.5
    items = [RC, RC, RL, RL, RL, RL, RL, RL]
    heads, xs = [], []
    x = g(cx - (8 * RW + 7 * 1.0) / 2)
    for ln in items:
        heads.append(d.res_hpo(c.top, x, y0, RW, ln, markers=False))
        xs.append(x)
        x = g(x + RW + 1.0)
    d.res_markers(c.top, xs[0], y0 - d.RES_HEAD, xs[-1] + RW, y0 + RL + d.RES_HEAD)
    C1, C2, D0, A1, B1, B2, A2, D5 = heads

    def mid(h):
        return (h[0] + h[2]) / 2, (h[1] + h[3]) / 2

    def bridge(h0, h1):
        c.m1(min(h0[0], h1[0]), max(h0[1], h1[1]), max(h0[2], h1[2]), min(h0[3], h1[3]))

    # far ends: xrc and the b load by met1, the a load by met2 over b's heads
    bridge(C1[1], C2[1])
    bridge(B1[1], B2[1])
    c.rail(mid(A1[1])[1], [mid(A1[1])[0], mid(A2[1])[0]])
    # dummies shorted, on TOP
    for h in (D0, D5):
        c.m1(h[0][0], h[0][1], h[0][2], h[1][3])
    y_top = mid(C2[0])[1]
    c.rail(y_top, [mid(h[0])[0] for h in (C2, D0, A1, B1, D5)])
    # outputs down to the pair's drain rails
    xb2, xa2 = mid(B2[0])[0], mid(A2[0])[0]
    yh = B2[0][1]
    c.m1(x_op - 0.16, 22.84, x_op + 0.16, 27.16)
    c.m1(x_op - 0.16, 26.84, xb2 + 0.16, 27.16)
    c.m1(xb2 - 0.16, 26.84, xb2 + 0.16, yh + 0.1)
    c.m1(x_on - 0.16, 19.09, x_on + 0.16, 27.86)
    c.m1(xa2 - 0.16, 27.54, x_on + 0.16, 27.86)
    c.m1(xa2 - 0.16, 27.54, xa2 + 0.16, yh + 0.1)
    c.label("OP", x_op, 25.0)
    c.label("ON", x_on, 24.0)
    c.label("VCC", *mid(C1[0]))

    c.m1(x_gnd - 0.3, 0.7, x_gnd + 0.3, 26.8)
    c.label("GND", x_gnd, 20.0)
    c.box("hvi", 0.0, 0.0, g(x_gnd + 1.2), 27.2)
    return c


if __name__ == "__main__":
    d.main(sys.argv, draw, png_width=300)
