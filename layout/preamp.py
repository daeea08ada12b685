import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw as d  # noqa: E402

LP = 4.0
PAIR_GATES = "dAABBBBAAd"
PAIR_STRIPS = "SSaSbSbSaSS"
MIRROR_UNITS = "TWTRWTATWTWTATWTWTATWRTWT"
RL = 40.6
RLW = 2.85
RD = 31.9
RD2 = 21.6
YB = 8.2
Y0 = 31.2
Y_UP, Y_DN = 0.75, -0.45      # via1 pair that takes a net across the mirror ring's gnd metal
TRACKS = ["SW", "SA", "S", "SR", "NT", "CO", "COB", "SBN", "SB", "VCC"]
Y_TRACK = -1.05               # first met2 track under the ring, 0.6 apart
Y_LOGIC = -9.0                # switches' diffusion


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


def riser(c, x, ya, yb):
    """met1 column 0.32 wide from ya to yb."""
    d.box(c, "met1", x - 0.16, min(ya, yb) - 0.16, x + 0.16, max(ya, yb) + 0.16)


def strip_metal(c, sx, y, w):
    """mcons and met1 over one source or drain strip of a device drawn without metal."""
    h = d.CUT / 2
    ys = d.cut_positions(y + 0.08, y + w - 0.08)
    for yc in ys:
        d.box(c, "mcon", sx - h, yc - h, sx + h, yc + h)
    d.box(c, "met1", sx - 0.115, ys[0] - h - 0.06, sx + 0.115, ys[-1] + h + 0.06)


def pair(c, x, y, w, top, dummy_side):
    """one row: dummy, A A B B B B A A, dummy; A drains a, B drains b, sources and body S."""
    dx, dy = x + 3.46, y + 3.46
    pads = {"A": [], "B": []}
    m = d.mos(c, dx, dy, w, LP, len(PAIR_GATES), top=0.3, bottom=0.3)
    for g, (gx0, gx1) in zip(PAIR_GATES, m["gates"]):
        side = dummy_side if g == "d" else ("top" if g == top else "bottom")
        ya = dy + w + 0.3 if side == "top" else dy - 0.71
        li = d.poly_contact(c, gx0, ya, gx1, ya + 0.41, metal=(g != "d"))
        if g == "d":
            if side == "top":
                d.box(c, "li1", gx0 + 0.5, li[1], gx1 - 0.5, dy + w + 1.1)
            else:
                d.box(c, "li1", gx0 + 0.5, dy - 1.1, gx1 - 0.5, li[3])
        else:
            pads[g].append((side, li))
    d.box(c, "li1", dx - 1.1, dy + 0.2, m["sd"][0], dy + w - 0.2)
    d.box(c, "li1", m["sd"][-1], dy + 0.2, m["x1"] + 1.1, dy + w - 0.2)
    gbus = {}
    for g in "AB":
        side = pads[g][0][0]
        xa, xb = pads[g][0][1][0], pads[g][-1][1][2]
        li = pads[g][0][1]
        if side == "top":
            gbus[g] = d.box(c, "met1", xa, li[1] - 0.03, xb, li[3] + 0.2)
        else:
            gbus[g] = d.box(c, "met1", xa, li[1] - 0.2, xb, li[3] + 0.03)
    ring = d.tap_ring(c, dx - 1.46, dy - 1.46, m["x1"] + 1.46, dy + w + 1.46)
    outer = (x, y, m["x1"] + 3.46, dy + w + 3.46)
    d.iso_ring(c, *outer)
    nets = {k: [m["sd"][i] for i, s in enumerate(PAIR_STRIPS) if s == k] for k in "Sab"}
    return {"m": m, "gbus": gbus, "nets": nets, "outer": outer, "ring": ring, "dy": dy}


def main_pair(c, x, y):
    """main pair and well follower in one isolated p-well SR; (x, y) is the well ring's outer corner.

    xm1 (A, gate XP, drain ON) / xm2 (B, gate XN, drain OP) in two rows of 25 um fingers. The lower
    row with its xp wiring, buses and follower xmw1 is drawn once and again turned half a turn about
    the centre, so the upper row reads b b a a a a b b and XP and XN, ON and OP get the same shapes.
    End dummies shorted to S; body ring and middle tap SR.
    """
    w, nf = 25.0, len(PAIR_GATES)
    mx, my = 5.81, 3.62
    dx, dy = x + mx, y + my
    ytop = dy + 2 * w + 2.51
    x1, y1 = d.snap(dx + nf * (LP + d.SD) + d.SD + mx), d.snap(ytop + my)
    cx2, cy2 = d.snap(x + x1), d.snap(y + y1)  # twice the centre

    def turned(b):
        return (cx2 - b[2], cy2 - b[3], cx2 - b[0], cy2 - b[1])

    h = c.layout().create_cell("preamp_half")
    m = d.mos(h, dx, dy, w, LP, nf, top=0.3, bottom=0.3)
    pads = {"A": [], "B": []}
    for i, (g, (gx0, gx1)) in enumerate(zip(PAIR_GATES, m["gates"])):
        ya = dy + w + 0.3 if g == "B" else dy - 0.71
        li = d.poly_contact(h, gx0, ya, gx1, ya + 0.41, metal=(g != "d"))
        if g == "d":
            sx = m["sd"][0 if i == 0 else -1]
            d.box(h, "li1", sx - 0.085, li[1], sx + 0.085, dy + 0.3)
            d.box(h, "li1", min(sx - 0.085, li[0]), li[1], max(sx + 0.085, li[2]), li[3])
        else:
            pads[g].append(li)
    # xp: outer pads of the lower row, up the left to the inner pads of the upper row
    xj = dx - 0.6
    a, b = pads["A"], pads["B"]
    xp = d.box(h, "met1", xj - 0.16, a[0][1] - 0.2, a[-1][2], a[0][3] + 0.03)
    xn_inner = d.box(h, "met1", b[0][0], b[0][1] - 0.03, b[-1][2], b[0][3] + 0.2)
    xp_inner = turned(xn_inner)
    d.box(h, "met1", xj - 0.16, xp[1], xj + 0.16, xp_inner[3])
    d.box(h, "met1", xj - 0.16, xp_inner[1], xp_inner[0] + 0.5, xp_inner[3])

    # follower xmw1 beside the lower row's top: source to the ring, drain to the vcc ring on met2
    fx, fy = x + 2.96, dy + w - 5.0
    f = d.mos(h, fx, fy, 5.0, 1.0, 1, top=0.3, bottom=0.2, metal=False)
    fg = d.poly_contact(h, f["gates"][0][0], fy + 5.3, f["gates"][0][1], fy + 5.71)
    d.box(h, "met1", fg[0], fg[1] - 0.03, xj + 0.16, fg[3] + 0.03)
    d.box(h, "li1", x + 2.2, fy + 0.2, f["sd"][0], fy + 4.8)
    strip_metal(h, f["sd"][1], fy, 5.0)
    yf = fy + 2.5
    d.via1(h, f["sd"][1], yf)
    d.via1(h, x + 0.75, yf)
    d.box(h, "met2", x + 0.75, yf - 0.16, f["sd"][1], yf + 0.16)

    # lower row buses, reaching past xp's column so the turned copy crosses xn's alike
    xs0 = xj - 0.5
    ys = {"a": dy + 1.0, "S": dy + 2.0, "b": dy + 3.0}
    for k, yb in ys.items():
        for i, s in enumerate(PAIR_STRIPS):
            if s == k:
                d.via1(h, m["sd"][i], yb)
        d.box(h, "met2", xs0, yb - 0.16, cx2 - xs0, yb + 0.16)

    c.insert(db.DCellInstArray(h.cell_index(), db.DTrans()))
    c.insert(db.DCellInstArray(h.cell_index(), db.DTrans(2, False, db.DVector(cx2, cy2))))
    c.flatten(-1, True)

    # symmetric about the centre already: well ring (vcc met1 on its sides), body ring, middle tap
    t = (1.5 - 0.41) / 2
    d.iso_ring(c, x, y, x1, y1)
    d.ring_metal(c, x + t, y + t, x1 - t, y1 - t, sides="we")
    ring = d.tap_ring(c, x + 2.0, y + 2.0, x1 - 2.0, y1 - 2.0, metal=True)
    yt = dy + w + 1.05
    s = d.box(c, "tap", x + 2.0, yt, x1 - 2.0, yt + 0.41)
    d.box(c, "li1", *s)
    d.box(c, "psdm", s[0], s[1] - 0.125, s[2], s[3] + 0.125)
    d.cuts(c, "licon", s[0] + 0.6, s[1] + 0.12, s[2] - 0.6, s[3] - 0.12)
    lower = {"ON": ys["a"], "OP": ys["b"], "S": ys["S"]}
    upper = {"OP": cy2 - ys["a"], "ON": cy2 - ys["b"], "S": cy2 - ys["S"]}
    return {"outer": (x, y, x1, y1), "ring": ring, "dy": dy, "lower": lower, "upper": upper,
            "bus_end": cx2 - xs0, "xp": xp, "xn": turned(xp), "vcc": (x + 0.75, x1 - 0.75)}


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


LOGIC = [
    ("n", [("SA", None), ("CO", "xmsa"), ("SW", None), ("COB", "xmsv"), ("VCC", None)]),
    ("n", [("COB", None), ("CO", "xmci"), ("GND", None), ("SB", "xmbi"), ("SBN", None)]),
    ("n", [("NT", None), ("SB", "xmnt"), ("GND", None)]),
    ("p", [("COB", None), ("CO", "xmcp"), ("VCC", None), ("SB", "xmbp"), ("SBN", None)]),
    ("p", [("S", None), ("SBN", "xmus"), ("VCC", None), ("SBN", "xmur"), ("SR", None)]),
    ("p", [("SA", None), ("SBN", "xmua"), ("VCC", None), ("SBN", "xmuw"), ("SW", None)]),
]


def logic(c, x, ys, ends, y_gnd, x_vcc):
    """the steering pair, the two inverters and the standby switches, 1 x 0.5 um each, in rows of two
    under the tracks ys; every terminal rises on met1 to its net's track (ends collects the x), gnd
    to the mirror ring's metal at y_gnd, the pmos sources down to the n-well's tap at y_tap."""
    w, l = 1.0, 0.5
    y0 = Y_LOGIC
    y_tap = y0 - 1.3
    xw = None
    for kind, seq in LOGIC:
        if kind == "p" and xw is None:
            x += 1.8
            xw = x - 1.2
        m = d.mos(c, x, y0, w, l, len(seq) // 2, kind=kind, top=0.3, bottom=0.2)
        for k, (net, dev) in enumerate(seq):
            if dev is None:
                sx = m["sd"][k // 2]
                if net == "GND":
                    d.box(c, "met1", sx - 0.115, y0 + 0.3, sx + 0.115, y_gnd)
                elif net == "VCC" and kind == "p":
                    d.box(c, "met1", sx - 0.115, y_tap, sx + 0.115, y0 + 0.7)
                else:
                    d.box(c, "met1", sx - 0.115, y0 + 0.3, sx + 0.115, ys[net])
                    ends[net].append(sx)
            else:
                gx0, gx1 = m["gates"][k // 2]
                li = d.poly_contact(c, gx0 - 0.05, y0 + w + 0.3, gx1 + 0.05, y0 + w + 0.71)
                xg = (gx0 + gx1) / 2
                d.box(c, "met1", xg - 0.145, li[1], xg + 0.145, ys[net])
                ends[net].append(xg)
        x = m["x1"] + 1.2
    x1 = x - 1.2
    # n-well with its tap along the bottom, met1 over it out to the vcc riser
    d.nwell_box(c, xw, y_tap - 0.6, max(x1 + 1.0, x_vcc + 0.8), y0 + w + 1.4)
    t = d.box(c, "tap", xw + 0.6, y_tap - 0.205, x_vcc + 0.3, y_tap + 0.205)
    d.box(c, "nsdm", t[0] - 0.125, t[1] - 0.125, t[2] + 0.125, t[3] + 0.125)
    d.box(c, "li1", *t)
    d.cuts(c, "licon", t[0] + 0.1, t[1] + 0.12, t[2] - 0.1, t[3] - 0.12)
    d.mcon_stack(c, t[0] + 0.1, t[1] + 0.04, t[2] - 0.1, t[3] - 0.04)
    d.box(c, "met1", t[0], y_tap - 0.16, x_vcc + 0.16, y_tap + 0.16)
    d.box(c, "hvi", 99.0, y_tap - 0.8, max(x1 + 1.2, x_vcc + 1.0), 0.0)
    return {"y_tap": y_tap}


def draw(ly, c):
    # tail mirror: xmr2 : xmt : xmtw : xmta = 8 : 48 : 32 : 12 in two rows of 0.5 um fingers, each unit
    # two fingers round a drain, interleaved about the centre (t w t r w t a ...); the second row mirrors
    # the first across the drain buses, one device a column; end dummies shorted to gnd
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
    drains = {"R": [], "T": [], "A": [], "W": []}
    for i, sx in enumerate(mm["sd"]):
        if i % 2 == 1 or i in (0, ng):
            d.box(c, "li1", sx - 0.085, 0.2, sx + 0.085, ym1 + 0.3)
            d.box(c, "li1", sx - 0.085, ym2 + 0.2, sx + 0.085, mring[3] - 0.2)
        elif i == ng // 2:
            # the middle a column: its lower row is xmtb (sw, down through the ring), its upper xmta
            drains["A"].append(sx)
            d.box(c, "met1", sx - 0.115, Y_UP - 0.16, sx + 0.115, ym1 + wm - 0.1)
            d.box(c, "met1", sx - 0.115, 3.0, sx + 0.115, ym2 + wm - 0.1)
            x_sw = sx
        else:
            drains[MIRROR_UNITS[i // 2 - 1]].append(sx)
            d.box(c, "met1", sx - 0.115, ym1 + 0.1, sx + 0.115, ym2 + wm - 0.1)
    y_nt, y_sa, y_s, y_sr = 2.75, 3.35, 3.95, 4.55
    h = d.CUT / 2
    for sx in drains["R"]:
        for bar in bars:
            yc = (bar[1] + bar[3]) / 2
            d.box(c, "mcon", sx - h, yc - h, sx + h, yc + h)
    # risers come down between drain strips, over a gate's centre
    gc = [xm + d.SD + i * (lm + d.SD) + lm / 2 for i in range(ng)]

    # main pair and well follower; s and sr down to the mirror, on and op up to the loads
    mp = main_pair(c, 0.0, YB)
    mo = mp["outer"]
    x_sr = min(gc, key=lambda g: abs(g - (mo[0] + mo[2]) / 2))
    x_s = min(g for g in gc if g >= mo[2] + 1.5)
    x_on, x_op = x_s - 1.2, x_s + 1.2
    x_sa = min(g for g in gc if g >= x_op + 1.2)
    riser(c, x_sr, y_sr, mp["ring"][1] + 0.2)
    bus(c, y_sr, drains["W"] + [x_sr])
    lo, hi, xe = mp["lower"], mp["upper"], mp["bus_end"] - 0.3
    for net, xr in (("S", x_s), ("ON", x_on), ("OP", x_op)):
        d.box(c, "met2", xe, hi[net] - 0.16, xr, hi[net] + 0.16)
        d.via1(c, xr, hi[net])
        d.box(c, "met2", xe, lo[net] - 0.16, xr, lo[net] + 0.16)
        d.via1(c, xr, lo[net])
        if net != "S":
            riser(c, xr, lo[net], hi[net])
    riser(c, x_s, y_s, hi["S"])
    bus(c, y_s, drains["T"] + [x_s])

    # quarter pair xma1 (A, gate TP) / xma2 (B, gate TN): one row, 12.5 um fingers, body SA
    qx = max(mo[2] + 6.0, x_sa + 1.0)
    qp = pair(c, qx, YB, 12.5, top="B", dummy_side="top")
    y_src = lo["S"]
    bus(c, lo["ON"], qp["nets"]["a"] + [x_on])
    bus(c, lo["OP"], qp["nets"]["b"] + [x_op])
    d.box(c, "met2", x_op, lo["OP"] - 0.16, max(qp["nets"]["a"]) + 0.16, lo["OP"] + 0.16)  # as long as on's
    bus(c, y_src, qp["nets"]["S"] + [x_sa])
    riser(c, x_sa, y_sa, y_src)
    bus(c, y_sa, drains["A"] + [x_sa])

    # loads rl1 (a) and rl2 (b) folded in two strips each, a b b a between dummies
    rx = qx + 1.6
    rl, rlx = res_array(c, rx, Y0, [(RLW, RL)] * 6)
    y_ron, y_rop = Y0 - 0.6, Y0 - 1.5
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

    # gnd from rd3 down the right side to the mirror ring's top
    x_g = x_tp + 1.4
    y_g = mid(rd[17][0])[1]
    bus(c, y_g, [mid(rd[17][0])[0], x_g])
    yc = mring[3] - 0.205
    d.box(c, "mcon", x_g - h, yc - h, x_g + h, yc + h)
    riser(c, x_g, yc, y_g)

    # reference copy xmr1 in its own n-well over the mirror's end; its drain down on met2 past the
    # mirror's buses to the nt bus
    x_v = x_g + 1.4
    px, py = x_v + 3.0, YB + 1.34
    pm = d.mos(c, px, py, 5.0, 2.0, 2, kind="p", top=0.3, bottom=0.2)
    pb = d.poly_contact(c, pm["gates"][0][0], py + 5.3, pm["gates"][1][1], py + 5.71)
    pr = (px - 1.01, py - 1.01, pm["x1"] + 1.01, py + 5.71 + 0.34 + 0.41)
    d.tap_ring(c, *pr, kind="n")
    d.ring_metal(c, *pr, sides="w")
    d.nwell_box(c, pr[0] - 0.33, pr[1] - 0.33, pr[2] + 0.33, pr[3] + 0.33)
    d.box(c, "li1", pr[0] + 0.3, py + 0.2, pm["sd"][0], py + 4.8)
    d.box(c, "li1", pm["sd"][2], py + 0.2, pr[2] - 0.3, py + 4.8)
    x_nt = pm["sd"][1]
    bus(c, y_nt, drains["R"])
    d.via1(c, x_nt, py + 0.6)
    d.box(c, "met2", max(drains["R"]), y_nt - 0.16, x_nt + 0.16, y_nt + 0.16)
    d.box(c, "met2", x_nt - 0.16, y_nt - 0.16, x_nt + 0.16, py + 0.6)

    # vcc: top rail, the load tops, the divider's dummy, the well rings
    y_top = max(rd[1][1][3], rl[5][1][3]) + 1.2
    for hd in (rl[0][1], rl[5][1], rd[0][1]):
        xc = mid(hd)[0]
        d.box(c, "met1", xc - 0.16, hd[1], xc + 0.16, y_top)
    for xc in mp["vcc"]:
        riser(c, xc, mo[3] - 1.0, y_top)
    bus(c, y_top, list(mp["vcc"]) + [mid(rl[0][1])[0], mid(rl[5][1])[0], mid(rd[0][1])[0], x_v])
    d.box(c, "met1", x_v - 0.16, py + 3.0, x_v + 0.16, y_top)
    d.box(c, "met1", x_v - 0.16, py + 3.0, pr[0] + 0.41, py + 3.41)
    qo = qp["outer"]
    xd = (rl[3][0][2] + rl[4][0][0]) / 2
    yq = qo[3] - 0.75
    d.box(c, "met1", xd - 0.16, yq, xd + 0.16, rl[3][0][1] + 0.3)
    tie(c, xd, yq)
    yv = mp["dy"] + 9.0
    d.via1(c, mp["vcc"][1], yv)
    tie(c, qo[0] + 0.75, yv)
    d.box(c, "met2", mp["vcc"][1], yv - 0.16, qo[0] + 0.75, yv + 0.16)

    # standby switch xms over the divider, ring on the dummy's vcc riser; drain dt to rd1's top,
    # gate sb up past the rail to the top edge
    sm, sg = switch(c, mid(rd[0][1])[0] - 0.16, rd[0][1][3] + 2.6)
    xdt = sm["sd"][1]
    d.box(c, "met1", xdt - 0.115, rd[1][1][1] + 1.0, xdt + 0.115, sm["y0"] + 0.5)
    d.box(c, "met1", rd[1][1][0], rd[1][1][1] + 1.0, xdt + 0.115, rd[1][1][1] + 1.4)
    x_sb = (sg[0] + sg[2]) / 2
    d.box(c, "met1", x_sb - 0.16, sg[1], x_sb + 0.16, y_top + 0.5)

    # hysteresis steering and standby switches under the mirror
    ys = {n: Y_TRACK - 0.6 * k for k, n in enumerate(TRACKS)}
    ends = {n: [] for n in TRACKS}
    for net, xr, yb in (("SA", gc[26], y_sa), ("S", gc[28], y_s), ("SR", gc[30], y_sr), ("NT", gc[32], y_nt)):
        d.via1(c, xr, yb)
        riser(c, xr, yb, Y_UP)
        ends[net].append(xr)
    for net, xr in (("SW", x_sw), ("SA", gc[26]), ("S", gc[28]), ("SR", gc[30]), ("NT", gc[32])):
        d.via1(c, xr, Y_UP)
        d.box(c, "met2", xr - 0.16, Y_DN, xr + 0.16, Y_UP)
        d.via1(c, xr, Y_DN)
        riser(c, xr, Y_DN, ys[net])
        if net == "SW":
            ends[net].append(xr)
    x_sbe, x_vce = mring[2] + 0.9, mring[2] + 1.7
    lg = logic(c, 100.0, ys, ends, mring[1] + 0.2, x_vce)
    # sb down the right edge from the switch's gate; vcc from the top rail
    y_sbt = y_top + 1.2
    d.box(c, "met1", x_sb - 0.16, y_top, x_sb + 0.16, y_sbt + 0.16)
    d.box(c, "met1", x_sb - 0.16, y_sbt - 0.16, x_sbe + 0.16, y_sbt + 0.16)
    riser(c, x_sbe, y_sbt, ys["SB"])
    ends["SB"].append(x_sbe)
    d.box(c, "met2", x_v, y_top - 0.16, x_vce + 0.16, y_top + 0.16)
    d.via1(c, x_vce, y_top)
    riser(c, x_vce, y_top, lg["y_tap"])
    ends["VCC"].append(x_vce)
    for net, xs in ends.items():
        for x in xs:
            d.via1(c, x, ys[net])
        d.box(c, "met2", min(xs) - 0.16, ys[net] - 0.16, max(xs) + 0.16, ys[net] + 0.16)
    d.label(c, "met2.label", "CO", (min(ends["CO"]) + max(ends["CO"])) / 2, ys["CO"])

    # ports
    d.label(c, "met1.label", "XP", *mid(mp["xp"]))
    d.label(c, "met1.label", "XN", *mid(mp["xn"]))
    d.label(c, "met1.label", "ON", x_on, y_ron - 2.0)
    d.label(c, "met1.label", "OP", x_op, y_rop - 2.0)
    d.label(c, "met1.label", "PBIAS", (pb[0] + pb[2]) / 2, (pb[1] + pb[3]) / 2)
    d.label(c, "met2.label", "VCC", x_v, y_top)
    d.label(c, "met1.label", "GND", mring[0] + 2.0, mring[1] + 0.2)
    d.box(c, "met1", 2.0, y_top - 0.5, 3.0, y_top + 0.5)
    d.label(c, "met1.label", "NBIAS", 2.5, y_top)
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
