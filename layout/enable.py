#!/usr/bin/env python3
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw as d  # noqa: E402

g = d.snap

CF = 15.8                  # standby filter mim, 0.5 pf
CT = 22.4                  # wake timer mim, 1 pf
RPITCH = 1.35              # res strips 1.0 apart
PITCH = 0.6                # channel tracks
GAP = 1.0

# nmos and pmos columns interleaved along one channel: (kind, w, l, strips and gates alternating)
NMOS = [
    (0.42, 10, "X RE_N GND"),                  # xnw
    (0.42, 6, "X RE_N irh"),                   # xnrh1
    (0.42, 0.5, "irh DIS ir3"),                # xnrh2
    (0.42, 1.3, "X RE_N ir3"),                 # xnr1
    (1, 0.5, "ir3 SBN GND DISN F"),            # xnr2, xnf
    (0.42, 0.5, "DIS X GND DIS DISN"),         # xnd, xnd2
    (0.42, 0.5, "SBN F GND T RN"),             # xnsn, xnrn
    (2, 0.5, "SB SBN GND"),                    # xnsb
    (4, 1, "BGN NBIAS bg0 NBIAS GND"),         # xbg1, xbg0
    (1, 2, "D VD GND"),                        # xvd1
    (0.42, 0.5, "D SB GND Q QN"),              # xvd3, xnqn
    (0.42, 0.5, "G BGN GND D G QN GND"),       # xng1, xng2, xng3
    (1, 0.5, "T SB GND"),                      # xnt
    (1, 0.5, "GND DIS OE RN GND"),             # xno1, xno2
]
PMOS = [
    (1, 0.5, "ir1 SB VCC SB DV"),              # xir1, xvs
    (0.42, 2, "X RE_N ir1"),                   # xir2
    (1, 0.5, "DIS X VCC DIS DISN"),            # xpd, xpd2
    (1, 0.5, "SBN F VCC T RN"),                # xpsn, xprn
    (5, 0.5, "SB SBN VCC RN po1 DIS OE"),      # xpsb, xpo1, xpo2
    (2.5, 2, "D PBIAS VCC"),                   # xvd2
    (1, 0.5, "q0 SB VCC"),                     # xq0
    (4, 1, "Q Q q0"),                          # xq1
    (0.42, 0.5, "QN Q VCC SB k1 RN T"),        # xpqn, xpk1, xpk2
    (1.5, 0.5, "VCC BGN pg1 D pg2 QN G"),      # xpg1, xpg2, xpg3
]
# long pull-ups, 0.42 x 20 um gates in series
CHAINS = [
    "VCC RE_N pu1 RE_N pu2 RE_N pu3 RE_N pu4 RE_N RE_N",   # xpu1..5
    "X RE_N iw2 RE_N iw1 RE_N VCC",                        # xiw3..1
    "BGN GND bg3 GND bg2 GND VCC",                         # xbg4..2
]
# x and re_n move against each other on a disable: static nets lie between them
TRACKS = ["X", "PBIAS", "irh", "ir3", "ir1", "NBIAS", "RE_N", "VD", "DIS", "DV", "DISN", "SB", "SBN",
          "F", "T", "RN", "OE", "BGN", "D", "q0", "Q", "QN", "G"]
TRUNKS = ["GND", "X", "VD", "RE_N", "DV", "BGN", "G", "T", "Q", "F", "DIS"]
LABELS = ["DIS", "X", "SBN", "F", "T", "D", "G", "Q", "BGN"]

# res strips from the bottom: (group, length); each group runs in series through its strips
RES = [("rf", 100)] * 5 + [("rt", 100)] * 6 + [("rq", 94)] * 6 + [("rv", 94)] * 9


def seqof(text, side):
    s = text.split()
    return [n if i % 2 == 0 else (n, side) for i, n in enumerate(s)]


def sub(c, name):
    """another cell in the same layout, drawn with the Cell methods"""
    s = d.Cell.__new__(d.Cell)
    s.ly, s.top = c.ly, c.ly.create_cell(name)
    return s


def draw(name="enable"):
    c = d.Cell(name)
    xt = {n: g(1.0 + i * PITCH) for i, n in enumerate(TRUNKS)}
    XL = g(xt[TRUNKS[-1]] + 1.5)
    ends = []                       # (net, x, y) of each terminal that joins the channel

    # rows: nmos tops at YNT, pmos bottoms at YPB
    wn = max(u[0] for u in NMOS)
    wp = max(u[0] for u in PMOS)
    y_gnd = 1.0
    YNT = g(y_gnd + 0.7 + wn)
    L0 = g(YNT + 1.4)
    level = {n: g(L0 + i * PITCH) for i, n in enumerate(TRACKS)}
    YPB = g(L0 + (len(TRACKS) - 1) * PITCH + 1.2)
    y_vcc = g(YPB + wp + 0.7)

    units = []
    x = XL
    order = []
    for i in range(max(len(NMOS), len(PMOS))):
        if i < len(NMOS):
            order.append(("n",) + NMOS[i])
        if i < len(PMOS):
            order.append(("p",) + PMOS[i])
    for kind, w, l, text in order:
        n = kind == "n"
        y0 = g(YNT - w) if n else YPB
        r = c.row(x, y0, w, l, seqof(text, "t" if n else "b"), not n)
        r["x0"], r["kind"], r["w"] = x, kind, w
        units.append(r)
        x = g(r["x1"] + GAP)
    XR = g(x - GAP)

    count = {}
    for r in units:
        for s in r["strips"]:
            count[s[0]] = count.get(s[0], 0) + 1
        for p in r["pads"]:
            count[p[0]] = count.get(p[0], 0) + 1
    for r in units:
        n = r["kind"] == "n"
        rail, yr = ("GND", y_gnd) if n else ("VCC", y_vcc)
        for net, sx, sy0, sy1 in r["strips"]:
            if r["w"] < 0.6:
                c.box("li1", sx - 0.085, sy0 - 0.04, sx + 0.085, sy1 + 0.04)     # li1 min area
            if net == rail:
                c.m1(sx - 0.115, min(sy0, yr), sx + 0.115, max(sy1, yr))
            elif count[net] == 1 and net not in TRUNKS:
                c.m1(sx - 0.115, sy0 - 0.1, sx + 0.115, sy1 + 0.1)             # met1 min area
            else:
                ends.append((net, sx, sy1 if n else sy0))
        for net, _, pad in r["pads"]:
            ends.append((net, g((pad[0] + pad[2]) / 2), pad[3] if n else pad[1]))

    tracks = {}
    for net, sx, sy in ends:
        ty = level[net]
        c.m1(sx - 0.115, min(sy, ty), sx + 0.115, max(sy, ty))
        tracks.setdefault(net, []).append(sx)
    for net, xs in tracks.items():
        c.rail(level[net], xs, xa=xt.get(net))

    # tap strips: gnd under the nmos, vcc over the pmos, with met1 rails
    def tap(x0, x1, y, ptap, every=3.0):
        c.tapstrip(x0, x1, y, ptap)
        n = int((x1 - x0 - 0.24 + 0.37) / 0.54 + 1e-9)
        step = int(every / 0.54)
        for i in list(range(0, n, step)) + [n - 1]:
            c.mcon(g(x0 + 0.12 + i * 0.54 + 0.085), y)
        c.m1(x0, y - 0.16, x1, y + 0.16)

    tap(XL - 0.6, XR + 0.6, y_gnd, True)
    c.m1(xt["GND"] - 0.16, y_gnd - 0.16, XL, y_gnd + 0.16)

    # long pull-ups over the pmos row, gate pads above each chain
    ych = g(y_vcc + 0.7)
    chains = []
    for text in CHAINS:
        s = seqof(text, "t")
        r = c.row(XL, ych, 0.42, 20.0, s, True)
        chains.append(r)
        ych = g(ych + 0.42 + 0.71 + 1.0)
    y_vt = g(ych + 0.2)
    XC = max(r["x1"] for r in chains)
    XE = g(max(XR, XC) + 0.6)
    tap(XL - 0.6, XE, y_vcc, False)
    tap(XL - 0.6, XE, y_vt, False)

    jogs = []                       # (net, y, x) met2 from a trunk to x
    for r in chains:
        ss = r["strips"]
        gnet = r["pads"][0][0]
        b = d.bus(c, d.pads(r, gnet))
        ym = g((r["y0"] + r["y1"]) / 2)
        for i, (net, sx, sy0, sy1) in enumerate(ss):
            c.box("li1", sx - 0.085, sy0 - 0.04, sx + 0.085, sy1 + 0.04)
            if net == "VCC" and i == 0:
                c.m1(sx - 0.115, y_vcc, sx + 0.115, sy1)
            elif net == "VCC":
                c.m1(sx - 0.115, sy0, sx + 0.115, y_vt)
            elif net == gnet:        # diode end: drain to its own gate bus
                c.m1(sx - 0.115, sy0, sx + 0.115, b[3])
                c.m1(b[0], b[1], sx + 0.115, b[3])
            else:
                c.m1(sx - 0.115, sy0 - 0.1, sx + 0.115, sy1 + 0.1)
                if net in TRUNKS:
                    jogs.append((net, ym, sx))
        jogs.append((gnet, g((b[1] + b[3]) / 2), g(b[0] + 0.2)))
    c.m1(XE - 0.46, y_vcc, XE - 0.14, y_vt)

    # resistor array: horizontal strips, each drawn once per length and turned a quarter
    ya = g(y_vt + 3.0)
    xr_right = g(XL + 104.0)
    cells = {}
    for l in sorted(set(l for _, l in RES)):
        s = c.ly.create_cell("enable_r%d" % l)
        cells[l] = (s, d.res_hpo(s, 0, 0, 0.35, l, markers=False))

    def turn(b, tx, ty):
        return (g(tx - b[3]), g(ty + b[0]), g(tx - b[1]), g(ty + b[2]))

    heads = []                      # per strip: (right head, left head) met1 boxes
    for k, (grp, l) in enumerate(RES):
        ty = g(ya + k * RPITCH)
        s, hd = cells[l]
        c.top.insert(db.DCellInstArray(s.cell_index(), db.DTrans(1, False, db.DVector(xr_right, ty))))
        heads.append((turn(hd[0], xr_right, ty), turn(hd[1], xr_right, ty)))
    ytop_r = g(ya + (len(RES) - 1) * RPITCH + 0.35)
    xleft_r = g(xr_right - max(l for _, l in RES) - d.RES_HEAD)
    d.res_markers(c.top, xleft_r, ya, g(xr_right + d.RES_HEAD), ytop_r)

    def mid(b):
        return (g((b[0] + b[2]) / 2), g((b[1] + b[3]) / 2))

    def bridge(a, b):
        c.m1(max(a[0], b[0]), min(a[1], b[1]), min(a[2], b[2]), max(a[3], b[3]))

    # series runs: start side 0 = right, 1 = left; the side alternates at each strip
    runs = {"rf": ([4, 3, 2, 1, 0], 1), "rt": (list(range(5, 11)), 1),
            "rq": (list(range(16, 10, -1)), 1), "rv": (list(range(17, 26)), 1)}
    ends_r = {}
    for grp, (idx, side) in runs.items():
        ends_r[grp] = [(idx[0], side)]
        for p in range(len(idx) - 1):
            jside = 1 - side
            bridge(heads[idx[p]][jside], heads[idx[p + 1]][jside])
            ends_r[grp].append((idx[p], jside))
            side = jside
        ends_r[grp].append((idx[-1], 1 - side))

    def head(grp, i):
        k, sd = ends_r[grp][i]
        return heads[k][sd]

    y_gr = g(ya - 1.2)
    tap(xleft_r - 0.5, g(xr_right + d.RES_HEAD + 0.5), y_gr, True)
    y_gt = g(ytop_r + 2.0)
    tap(xleft_r - 0.5, g(xr_right + d.RES_HEAD + 0.5), y_gt, True)
    # gnd: rv's end up to the upper tap, rq's end and both taps to the gnd trunk
    hv = head("rv", -1)
    c.m1(hv[0], hv[1], hv[2], y_gt)
    jogs.append(("GND", y_gr, g(xleft_r)))
    jogs.append(("GND", y_gt, g(xleft_r)))
    for net, grp, i in (("DV", "rv", 0), ("VD", "rv", 6), ("Q", "rq", 0), ("G", "rt", 0),
                        ("T", "rt", -1), ("DIS", "rf", 0)):
        hx, hy = mid(head(grp, i))
        jogs.append((net, hy, hx))
    hx, hy = mid(head("rq", -1))
    jogs.append(("GND", hy, hx))
    # f: right head of the lowest strip, back under the array; dis keeps the short way
    hx, hy = mid(head("rf", -1))
    y_f = g(hy - RPITCH / 2)
    c.via1(hx, hy)
    c.m2(hx - 0.16, y_f, hx + 0.16, hy)
    jogs.append(("F", y_f, hx))

    # mims over the array: the filter's to the left, the timer's above its right half
    def gap_y(k):
        return g(ya + k * RPITCH + 0.175 + RPITCH / 2)
    xf = g(xleft_r + 12.0)
    yf = g(gap_y(6) - CF / 2)
    mf = d.mim(c.top, xf, yf, CF, CF)
    xtm = g(xf + CF + 6.0)
    ytm = g(gap_y(16) - CT / 2)
    mt = d.mim(c.top, xtm, ytm, CT, CT)
    for net, m in (("F", mf), ("T", mt)):
        p = m["top"]
        jogs.append((net, g((p[1] + p[3]) / 2), p[0]))
        bt = m["bot"]
        xb = g((bt[0] + bt[2]) / 2)
        c.via1(xb, g(bt[1] + 0.2))
        c.m1(xb - 0.16, y_gr, xb + 0.16, g(bt[1] + 0.36))
        c.mcon(xb, y_gr)

    # jogs to the trunks, and the trunks from their channel tracks up
    top = {}
    for net, y, x in jogs:
        c.m2(min(x, xt[net]) - 0.16, y - 0.16, max(x, xt[net]) + 0.16, y + 0.16)
        c.via1(xt[net], y)
        c.via1(x, y)
        top[net] = max(top.get(net, y), y)
    for net, x in xt.items():
        y0 = y_gnd if net == "GND" else level[net]
        c.m1(x - 0.13, y0 - 0.16, x + 0.13, top[net] + 0.16)

    # ports and the nets benches read
    for net in ("RE_N", "SB", "OE", "NBIAS", "PBIAS") + tuple(LABELS):
        d.label(c.top, "met2.label", net, g(min(tracks[net]) - 0.1), level[net])
    c.label("GND", XL, y_gnd)
    c.label("VCC", XL, y_vcc)

    c.box("nwell", XL - 1.2, YPB - 1.2, XE + 0.6, y_vt + 0.6)
    c.box("hvi", 0.0, 0.0, XE + 1.0, y_vt + 1.0)
    c.top.flatten(-1, True)
    return c


if __name__ == "__main__":
    d.main(sys.argv, draw, png_width=520)
