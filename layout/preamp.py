import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw as d  # noqa: E402

LP = 4.0
PAIR_GATES = "dAABBBBAAd"
PAIR_STRIPS = "SSaSbSbSaSS"
MIRROR_UNITS = "TTRTATTTATTTATRTT"
RL = 40.6
RLW = 2.85
RD = 31.9
RD2 = 19.8
YB = 8.2
Y0 = 31.2


def tie(c, x, y):
    """li1 to met2 at one point."""
    h = d.CUT / 2
    d.box(c, "mcon", x - h, y - h, x + h, y + h)
    d.via1(c, x, y)


def bus(c, y, xs):
    """met2 bus at y with a via1 on each x."""
    for x in xs:
        d.via1(c, x, y)
    d.box(c, "met2", min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)


def pair(c, x, y, w, rows, top, dummy_side):
    """common-centroid pair: dummy, A A B B B B A A, dummy in each row; A drains a, B drains b, sources S.

    two rows put the body tap within reach of every finger; their strips join on met1 across the
    middle tap, where the B gates meet on a met2 bus.
    """
    dx, dy = x + 3.46, y + 3.46
    ys = [dy] if rows == 1 else [dy, dy + w + 2.51]
    pads = {"A": [], "B": []}
    for r, yr in enumerate(ys):
        m = d.mos(c, dx, yr, w, LP, len(PAIR_GATES), top=0.3, bottom=0.3)
        for g, (gx0, gx1) in zip(PAIR_GATES, m["gates"]):
            if rows == 1:
                side = dummy_side if g == "d" else ("top" if g == top else "bottom")
            else:
                side = ("bottom", "top")[r] if g in "dA" else ("top", "bottom")[r]
            ya = yr + w + 0.3 if side == "top" else yr - 0.71
            li = d.poly_contact(c, gx0, ya, gx1, ya + 0.41, metal=(g != "d"))
            if g == "d":
                if side == "top":
                    d.box(c, "li1", gx0 + 0.5, li[1], gx1 - 0.5, yr + w + 1.1)
                else:
                    d.box(c, "li1", gx0 + 0.5, yr - 1.1, gx1 - 0.5, li[3])
            else:
                pads[g].append((r, side, li))
        d.box(c, "li1", dx - 1.1, yr + 0.2, m["sd"][0], yr + w - 0.2)
        d.box(c, "li1", m["sd"][-1], yr + 0.2, m["x1"] + 1.1, yr + w - 0.2)
    ytop = ys[-1] + w
    gbus = {}
    for g in "AB":
        for side in ("top", "bottom"):
            lis = [p[2] for p in pads[g] if p[1] == side]
            if not lis or (rows == 2 and g == "B"):
                continue
            xa, xb = lis[0][0], lis[-1][2]
            if side == "top":
                b = d.box(c, "met1", xa, lis[0][1] - 0.03, xb, lis[0][3] + 0.2)
            else:
                b = d.box(c, "met1", xa, lis[0][1] - 0.2, xb, lis[0][3] + 0.03)
            gbus.setdefault(g, []).append(b)
    ring = d.tap_ring(c, dx - 1.46, dy - 1.46, m["x1"] + 1.46, ytop + 1.46)
    if rows == 2:
        yt = dy + w + 1.05
        for s in (d.box(c, "tap", dx - 1.46, yt, m["x1"] + 1.46, yt + 0.41),):
            d.box(c, "li1", *s)
            d.box(c, "psdm", s[0], s[1] - 0.125, s[2], s[3] + 0.125)
            d.cuts(c, "licon", s[0] + 0.6, s[1] + 0.12, s[2] - 0.6, s[3] - 0.12)
        for sx in m["sd"]:
            d.box(c, "met1", sx - 0.115, dy + 0.1, sx + 0.115, ytop - 0.1)
        # b gates of both rows on one met2 bus over the middle tap
        yb = dy + w + 1.255
        xs = []
        for r, side, li in pads["B"]:
            xc = (li[0] + li[2]) / 2
            yc = (li[1] + li[3]) / 2
            d.via1(c, xc, yc)
            d.box(c, "met2", xc - 0.16, yc, xc + 0.16, yb)
            xs.append(xc)
        d.box(c, "met2", min(xs) - 0.16, yb - 0.16, max(xs) + 0.16, yb + 0.16)
        gbus["B"] = [d.box(c, "met2", min(xs) - 0.16, yb - 0.16, max(xs) + 0.16, yb + 0.16)]
        # a gates: outer buses joined on met2 at the left
        ab = gbus["A"]
        xl = dx - 0.7
        for b in ab:
            d.box(c, "met1", xl - 0.16, b[1], b[2], b[3])
            d.via1(c, xl, (b[1] + b[3]) / 2)
        d.box(c, "met2", xl - 0.16, (ab[0][1] + ab[0][3]) / 2, xl + 0.16, (ab[1][1] + ab[1][3]) / 2)
    outer = (x, y, m["x1"] + 3.46, ytop + 3.46)
    d.iso_ring(c, *outer)
    nets = {k: [m["sd"][i] for i, s in enumerate(PAIR_STRIPS) if s == k] for k in "Sab"}
    gb = {g: v[0] for g, v in gbus.items()}
    return {"m": m, "gbus": gb, "nets": nets, "outer": outer, "ring": ring, "dy": dy}


def res_array(c, x, y, items):
    """res_high_po strips side by side, 1.0 apart, body from y; items (width, length); one marker set."""
    heads = []
    xs = []
    for (w, l) in items:
        heads.append(d.res_hpo(c, x, y, w, l, markers=False))
        xs.append((x, x + w))
        x += w + 1.0
    top = max(y + l for (w, l) in items) + d.RES_HEAD
    d.res_markers(c, xs[0][0], y - d.RES_HEAD, xs[-1][1], top)
    return heads, xs


def bridge(c, h0, h1, ya=None, yb=None):
    """met1 joining two head pads side by side."""
    ya = max(h0[1], h1[1]) if ya is None else ya
    yb = min(h0[3], h1[3]) if yb is None else yb
    d.box(c, "met1", min(h0[0], h1[0]), ya, max(h0[2], h1[2]), yb)


def short(c, hs):
    """met1 over a whole dummy strip, both heads shorted."""
    d.box(c, "met1", hs[0][0], hs[0][1], hs[0][2], hs[1][3])


def mid(h):
    return ((h[0] + h[2]) / 2, (h[1] + h[3]) / 2)


def switch(c, x, y):
    """standby switch xms, one 1 x 0.5 um pfet in an n-well; (x, y) is its n-tap ring's lower left.

    source and ring on li1, ring met1 on the west side; returns the device and its gate's li1.
    """
    px, py = x + 1.01, y + 1.01
    m = d.mos(c, px, py, 1.0, 0.5, 1, kind="p", top=0.3, bottom=0.2)
    li = d.poly_contact(c, m["gates"][0][0], py + 1.3, m["gates"][0][1], py + 1.71)
    d.box(c, "li1", li[0], li[1] - 0.05, li[2], li[3] + 0.05)
    r = (x, y, m["x1"] + 1.01, py + 1.71 + 0.34 + 0.41)
    d.tap_ring(c, *r, kind="n")
    d.ring_metal(c, *r, sides="w")
    d.nwell_box(c, r[0] - 0.33, r[1] - 0.33, r[2] + 0.33, r[3] + 0.33)
    d.box(c, "li1", r[0] + 0.3, py + 0.2, m["sd"][0], py + 0.8)
    return m, li


def draw(ly, c):
    # main pair xm1 (A, gate XP, drain ON) / xm2 (B, gate XN, drain OP), abba in 2-finger units,
    # two rows of 25 um fingers, end dummies tied to S, own p-well over deep n-well with body ring S;
    # xp on met1 over and under the rows, joined on met2 at the left, xn on met2 over the middle tap
    mp = pair(c, 0.0, YB, 25.0, 2, top="A", dummy_side="bottom")
    # quarter pair xma1 (A, gate TP) / xma2 (B, gate TN): same pattern, 12.5 um fingers, body SA
    qx = mp["outer"][2] + 6.0
    qp = pair(c, qx, YB, 12.5, 1, top="B", dummy_side="top")
    dy = mp["dy"]

    # tail mirror: xmr2 : xmt : xmta = 8 : 48 : 12 in two rows of 0.5 um fingers, each unit two fingers
    # round a drain, interleaved about the centre (t t r t a t t t a ...); the second row mirrors the
    # first across the drain buses, one device a column; end dummies shorted to gnd
    xm, wm, lm = 2.0, 0.5, 2.0
    ym1, ym2 = 1.2, 5.56
    ng = 2 * len(MIRROR_UNITS) + 2
    bars = []
    for ym, up in ((ym1, True), (ym2, False)):
        mm = d.mos(c, xm, ym, wm, lm, ng, top=0.3 if up else 0.2, bottom=0.2 if up else 0.3)
        yg = ym + wm + 0.3 if up else ym - 0.71
        bars.append(d.poly_contact(c, mm["gates"][1][0], yg, mm["gates"][-2][1], yg + 0.41, metal=False))
        for gi, si in ((0, 0), (ng - 1, ng)):
            gx0, gx1 = mm["gates"][gi]
            li = d.poly_contact(c, gx0, yg, gx1, yg + 0.41, metal=False)
            sx = mm["sd"][si]
            if up:
                d.box(c, "li1", sx - 0.085, ym + 0.2, sx + 0.085, li[3])
            else:
                d.box(c, "li1", sx - 0.085, li[1], sx + 0.085, ym + wm - 0.2)
            d.box(c, "li1", min(sx - 0.085, li[0]), li[1], max(sx + 0.085, li[2]), li[3])
    mring = (xm - 1.01, 0.0, mm["x1"] + 1.01, ym2 + wm + 0.79 + 0.41)
    d.tap_ring(c, *mring)
    d.ring_metal(c, *mring, sides="s")
    d.box(c, "hvi", mring[0] - 0.2, mring[1] - 0.2, mring[2] + 0.2, mring[3] + 0.2)
    drains = {"R": [], "T": [], "A": []}
    for i, sx in enumerate(mm["sd"]):
        if i % 2 == 1 or i in (0, ng):
            d.box(c, "li1", sx - 0.085, 0.2, sx + 0.085, ym1 + 0.3)
            d.box(c, "li1", sx - 0.085, ym2 + 0.2, sx + 0.085, mring[3] - 0.2)
        else:
            drains[MIRROR_UNITS[i // 2 - 1]].append(sx)
            d.box(c, "met1", sx - 0.115, ym1 + 0.1, sx + 0.115, ym2 + wm - 0.1)
    y_nt, y_sa, y_s = 2.95, 3.65, 4.35
    h = d.CUT / 2
    for sx in drains["R"]:
        for bar in bars:
            yc = (bar[1] + bar[3]) / 2
            d.box(c, "mcon", sx - h, yc - h, sx + h, yc + h)

    # gap between the pairs: s, sa down to the mirror; on, op up to the loads
    gc = [xm + d.SD + i * (lm + d.SD) + lm / 2 for i in range(ng)]
    x_s = min(gc, key=lambda g: abs(g - (mp["outer"][2] + 0.3)))
    x_sa = min(gc, key=lambda g: abs(g - (x_s + 2.4)))
    x_on, x_op = x_sa + 1.2, x_sa + 2.4
    y_on, y_op, y_src = dy + 1.0, dy + 2.0, dy + 3.0
    bus(c, y_on, mp["nets"]["a"] + qp["nets"]["a"] + [x_on])
    bus(c, y_op, mp["nets"]["b"] + qp["nets"]["b"] + [x_op])
    bus(c, y_src, mp["nets"]["S"] + [x_s])
    bus(c, y_src, qp["nets"]["S"] + [x_sa])
    d.box(c, "met1", x_s - 0.16, y_s, x_s + 0.16, y_src)
    d.box(c, "met1", x_sa - 0.16, y_sa, x_sa + 0.16, y_src)
    bus(c, y_s, drains["T"] + [x_s])
    bus(c, y_sa, drains["A"] + [x_sa])

    # loads rl1 (a) and rl2 (b) folded in two strips each, a b b a between dummies
    rx = qx + 1.6
    rl, rlx = res_array(c, rx, Y0, [(RLW, RL)] * 6)
    y_ron, y_rop = Y0 - 0.6, Y0 - 1.5
    d.box(c, "met1", x_on - 0.16, y_on, x_on + 0.16, y_ron + 0.16)
    d.box(c, "met1", x_op - 0.16, y_op, x_op + 0.16, y_rop + 0.16)
    bus(c, y_ron, [x_on, mid(rl[2][0])[0]])
    bus(c, y_rop, [x_op, mid(rl[1][0])[0]])
    bus(c, mid(rl[1][1])[1], [mid(rl[1][1])[0], mid(rl[4][1])[0]])
    bridge(c, rl[2][1], rl[3][1])
    bridge(c, rl[3][0], rl[5][0])
    short(c, rl[0])
    short(c, rl[5])

    # offset divider in one array: dummy, rd1 in eight strips, rd2, rd3 in eight strips, dummy
    dxr = rlx[-1][1] + 2.6
    items = [(0.35, RD)] + [(0.35, RD)] * 8 + [(1.41, RD2)] + [(0.35, RD)] * 8 + [(0.35, RD)]
    rd, rdx = res_array(c, dxr, Y0, items)
    for i in range(1, 8):
        bridge(c, rd[i][(i + 1) % 2], rd[i + 1][(i + 1) % 2])
    for i in range(10, 17):
        bridge(c, rd[i][(i + 1) % 2], rd[i + 1][(i + 1) % 2])
    short(c, rd[0])
    short(c, rd[18])
    bridge(c, rd[17][0], rd[18][0])
    bridge(c, rd[9][0], rd[10][0])
    # rd1 top to the shorter rd2 top
    xl = rdx[8][1] + 0.35
    d.box(c, "met1", xl, rd[9][1][1], xl + 0.3, rd[8][1][3])
    bridge(c, rd[8][1], (xl, 0, xl + 0.3, 0), rd[8][1][1], rd[8][1][3])
    bridge(c, (xl, 0, xl + 0.3, 0), rd[9][1], rd[9][1][1], rd[9][1][3])
    # tn down to the quarter pair's top gate bus, along it where rd2 lies past its end
    tn = qp["gbus"]["B"]
    d.box(c, "met1", rd[9][0][0], tn[1], rd[9][0][2], rd[9][0][3])
    d.box(c, "met1", min(tn[0], rd[9][0][0]), tn[1], max(tn[2], rd[9][0][2]), tn[3])

    # tp round the right of the quarter pair to its bottom gate bus
    x_tp = qp["outer"][2] + 1.2
    bus(c, mid(rd[9][1])[1], [mid(rd[9][1])[0], x_tp])
    tp = qp["gbus"]["A"]
    d.box(c, "met1", x_tp - 0.16, tp[1], x_tp + 0.16, mid(rd[9][1])[1] + 0.16)
    d.box(c, "met1", tp[0], tp[1], x_tp + 0.16, tp[3])

    # gnd from rd3 down the right side to the mirror ring
    x_g = x_tp + 1.4
    y_g = mid(rd[17][0])[1]
    bus(c, y_g, [mid(rd[17][0])[0], x_g])
    d.box(c, "met1", x_g - 0.16, mring[1], x_g + 0.16, y_g + 0.16)
    d.box(c, "met1", mring[2] - 0.41, mring[1], x_g + 0.16, mring[1] + 0.41)

    # reference copy xmr1 in its own n-well
    x_v = x_g + 1.4
    px, py = x_v + 2.5, 1.5
    pm = d.mos(c, px, py, 5.0, 2.0, 2, kind="p", top=0.3, bottom=0.2)
    pb = d.poly_contact(c, pm["gates"][0][0], py + 5.3, pm["gates"][1][1], py + 5.71)
    pr = (px - 1.01, py - 1.01, pm["x1"] + 1.01, py + 5.71 + 0.34 + 0.41)
    d.tap_ring(c, *pr, kind="n")
    d.ring_metal(c, *pr, sides="w")
    d.nwell_box(c, pr[0] - 0.33, pr[1] - 0.33, pr[2] + 0.33, pr[3] + 0.33)
    d.box(c, "li1", pr[0] + 0.3, py + 0.2, pm["sd"][0], py + 4.8)
    d.box(c, "li1", pm["sd"][2], py + 0.2, pr[2] - 0.3, py + 4.8)
    bus(c, y_nt, drains["R"] + [pm["sd"][1]])

    # vcc: top rail, the load tops, the divider's dummy, the well rings
    y_top = max(rd[1][1][3], rl[5][1][3]) + 1.2
    for hd in (rl[0][1], rl[5][1], rd[0][1]):
        xc = mid(hd)[0]
        d.box(c, "met1", xc - 0.16, hd[1], xc + 0.16, y_top)
    bus(c, y_top, [mid(rl[0][1])[0], mid(rl[5][1])[0], mid(rd[0][1])[0], x_v])
    d.box(c, "met1", x_v - 0.16, py + 3.0, x_v + 0.16, y_top)
    d.box(c, "met1", x_v - 0.16, py + 3.0, pr[0] + 0.41, py + 3.41)
    qo, mo = qp["outer"], mp["outer"]
    xd = (rl[3][0][2] + rl[4][0][0]) / 2
    yq = qo[3] - 0.75
    d.box(c, "met1", xd - 0.16, yq, xd + 0.16, rl[3][0][1] + 0.3)
    tie(c, xd, yq)
    yv = dy + 9.0
    tie(c, mo[2] - 0.75, yv)
    tie(c, qo[0] + 0.75, yv)
    d.box(c, "met2", mo[2] - 0.75, yv - 0.16, qo[0] + 0.75, yv + 0.16)

    # standby switch xms over the divider, ring on the dummy's vcc riser; drain dt to rd1's top,
    # gate sb up past the rail to the top edge
    sm, sg = switch(c, mid(rd[0][1])[0] - 0.16, rd[0][1][3] + 2.6)
    xdt = sm["sd"][1]
    d.box(c, "met1", xdt - 0.115, rd[1][1][1] + 1.0, xdt + 0.115, sm["y0"] + 0.5)
    d.box(c, "met1", rd[1][1][0], rd[1][1][1] + 1.0, xdt + 0.115, rd[1][1][1] + 1.4)
    x_sb = (sg[0] + sg[2]) / 2
    d.box(c, "met1", x_sb - 0.16, sg[1], x_sb + 0.16, y_top + 0.5)

    # ports
    g = mp["gbus"]
    d.label(c, "met1.label", "XP", (g["A"][0] + g["A"][2]) / 2, (g["A"][1] + g["A"][3]) / 2)
    d.label(c, "met2.label", "XN", (g["B"][0] + g["B"][2]) / 2, (g["B"][1] + g["B"][3]) / 2)
    d.label(c, "met1.label", "ON", x_on, y_ron - 2.0)
    d.label(c, "met1.label", "OP", x_op, y_rop - 2.0)
    d.label(c, "met1.label", "PBIAS", (pb[0] + pb[2]) / 2, (pb[1] + pb[3]) / 2)
    d.label(c, "met2.label", "VCC", x_v, y_top)
    d.label(c, "met1.label", "GND", mring[0] + 2.0, mring[1] + 0.2)
    d.box(c, "met1", 0.0, y_top - 0.5, 1.0, y_top + 0.5)
    d.label(c, "met1.label", "NBIAS", 0.5, y_top)
    d.label(c, "met1.label", "SB", x_sb, y_top + 0.4)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("out")
    ap.add_argument("--png")
    a = ap.parse_args()
    ly, c = d.new_layout("preamp")
    draw(ly, c)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    ly.write(a.out)
    if a.png:
        d.write_png(ly, c, a.png)


if __name__ == "__main__":
    main()
