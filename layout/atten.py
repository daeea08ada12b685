#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw as d  # noqa: E402

g = d.snap

# divider strips
W, L = 5.73, 94.0
P = W + 1.0              # strip pitch
N = 50                   # 48 strips and a dummy at each end
X0 = 6.0                 # left edge of the dummy strip at position 0
YA = 104.0               # bottom of the strip bodies
TW, TP = 0.8, 1.4        # track width and pitch on met2
SW = 1.2                 # met1 stub under a head

# left half from the outer edge: quads a b b a, each with one section of a and one of b;
# the right half is its mirror with a and b exchanged, so the two legs' wiring mirrors
# and each leg's r1 and r2 centre on the middle of the array
LEFT = [("s0", "s3"), ("s1", "s4"), ("s2", "s5"), ("x0", "x1"), ("x0", "x1"), ("x0", "x1")]

# kit sheet and contact resistances, ohm/sq and ohm a cut: the "resist" and "contact" lines of
# $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech (milliohms there)
RSH = {"li1": 12.8, "met1": 0.125, "met2": 0.125}
RCUT = {"mcon": 9.3, "via1": 4.5}


def layout_positions():
    """(leg, role) of each array position, None for the dummies."""
    pos = [None] * N
    for j, (ra, rb) in enumerate(LEFT):
        for k, leg in enumerate("abba"):
            p = 1 + 4 * j + k
            pos[p] = (leg, ra if leg == "a" else rb)
            pos[N - 1 - p] = ("b" if leg == "a" else "a", pos[p][1])
    return pos


def head_nets(leg, role):
    """(bottom, top) nets of a strip."""
    pin, tap = ("A", "XP") if leg == "a" else ("B", "XN")
    n = {"s0": (pin, "+1"), "s1": ("+2", "+1"), "s2": ("+2", "+3"), "s3": ("+4", "+3"), "s4": ("+4", "+5"),
         "s5": (tap, "+5"), "x0": (tap, "+m"), "x1": ("vm", "+m")}[role]
    return tuple(x.replace("+", leg) for x in n)


# met2 track levels below (0 nearest the heads) and above the array; vm between xp and xn, so
# both see its swing through the same overlap
BOTTOM = {"A": 0, "a2": 0, "b2": 0, "B": 0, "XP": 1, "b4": 2, "vm": 2, "a4": 2, "XN": 3}
TOP = {"a1": 0, "am": 0, "b1": 0, "b5": 1, "bm": 1, "a5": 1, "a3": 2, "b3": 3}


def xl(p):
    return g(X0 + p * P)


def xc(p):
    return g(X0 + p * P + W / 2)


def y_bottom(level):
    return g(YA - d.RES_HEAD - 1.2 - level * TP)


def y_top(level):
    return g(YA + L + d.RES_HEAD + 1.2 + level * TP)


def via_block(c, x0, y0, x1, y1):
    """via1 array in a met1/met2 overlap, 0.09 in from its edges"""
    return len(d.cuts(c, "via1", x0 + 0.09, y0 + 0.09, x1 - 0.09, y1 - 0.09, size=d.V1, space=0.17))


def strap_ohms(pieces):
    """resistance of one strap from its pieces, in order:
    ("met1" | "met2" | "li1", length, width) counts length / width squares,
    ("mcon" | "via1", n) n cuts in parallel"""
    r = 0.0
    for pc in pieces:
        if pc[0] in RSH:
            _, length, width = pc
            if length < 0 or width <= 0:
                raise ValueError("bad strap piece %r" % (pc,))
            r += RSH[pc[0]] * length / width
        elif pc[0] in RCUT:
            if pc[1] < 1:
                raise ValueError("strap piece with no cut %r" % (pc,))
            r += RCUT[pc[0]] / pc[1]
        else:
            raise ValueError("unknown strap piece %r" % (pc,))
    return r


def divider(c):
    """the two legs' strips, dummies, head stubs and tracks; returns track boxes and strap records"""
    pos = layout_positions()
    heads = []
    for p in range(N):
        heads.append(d.res_hpo(c, xl(p), YA, W, L, markers=False))
    d.res_markers(c, xl(0), YA - d.RES_HEAD, xl(N - 1) + W, YA + L + d.RES_HEAD)
    nets = {}
    for p, who in enumerate(pos):
        if who is None:
            continue
        b, t = head_nets(*who)
        nets.setdefault(("b", b), []).append(p)
        nets.setdefault(("t", t), []).append(p)
    tracks = {}
    vias = {}
    for (side, net), ps in nets.items():
        lev = BOTTOM[net] if side == "b" else TOP[net]
        y = y_bottom(lev) if side == "b" else y_top(lev)
        x0, x1 = xc(min(ps)) - SW / 2, xc(max(ps)) + SW / 2
        tracks[net] = d.box(c, "met2", x0, y - TW / 2, x1, y + TW / 2)
        for p in ps:
            hd = heads[p][0 if side == "b" else 1]
            if side == "b":
                st = d.box(c, "met1", xc(p) - SW / 2, y - TW / 2, xc(p) + SW / 2, hd[1] + 0.1)
            else:
                st = d.box(c, "met1", xc(p) - SW / 2, hd[3] - 0.1, xc(p) + SW / 2, y + TW / 2)
            n = via_block(c, st[0], y - TW / 2, st[2], y + TW / 2)
            vias[p, side] = (st, n, (hd[1] + hd[3]) / 2, y)
    return pos, heads, nets, tracks, vias


def leg_ohms(strips, rsh, width):
    """one leg's r2-to-star resistance. strips: [(own ohms, distance along the track to the star)];
    the strips carry equal currents, each its own pieces alone and the track toward the star the sum
    of the strips beyond; the figure is the strips' mean voltage over the leg's current"""
    if not strips:
        raise ValueError("leg with no strap")
    n = len(strips)
    s = sorted(strips, key=lambda t: t[1])
    v = []
    track = 0.0
    last = 0.0
    for i, (own, dist) in enumerate(s):
        track += rsh * (dist - last) / width * (n - i) / n
        last = dist
        v.append(own / n + track)
    return sum(v) / n


def balance(ra, rb, tol=0.1):
    """the two legs' strap resistances within tol ohm"""
    if abs(ra - rb) > tol:
        raise AssertionError("vm straps differ by %.3f ohm" % abs(ra - rb))
    return abs(ra - rb)


def res_h(c, x, y, w, l):
    """horizontal res_high_po strip, body from x to x + l at y..y + w; returns head met1 (west, east)"""
    hd = d.RES_HEAD
    d.box(c, "poly", x - hd, y, x + l + hd, y + w)
    d.box(c, "polyres", x, y, x + l, y + w)
    heads = []
    for (xa, xb, west) in [(x - hd, x, True), (x + l, x + l + hd, False)]:
        for sy in d.res_slots(w):
            if west:
                d.box(c, "licon", xa + 0.08, y + sy, xb, y + sy + 0.19)
            else:
                d.box(c, "licon", xa, y + sy, xb - 0.08, y + sy + 0.19)
        li = d.box(c, "li1", xa, y, xb + 0.08, y + w) if west else d.box(c, "li1", xa - 0.08, y, xb, y + w)
        cs = d.cuts(c, "mcon", li[0] + 0.08, li[1] + 0.08, li[2] - 0.08, li[3] - 0.08)
        xs = [p[0] for p in cs]
        ys = [p[1] for p in cs]
        h = d.CUT / 2
        heads.append(d.box(c, "met1", min(xs) - h - 0.06, min(ys) - h - 0.03, max(xs) + h + 0.06, max(ys) + h + 0.03))
    return heads


def ladder(c, x, y):
    """class ab ladder, 11 strips 0.69 x 136 stacked from y: xrb6 .. xrb0 then xrt3 .. xrt0; in a gnd ring"""
    w, l, sp = 0.69, 136.0, 1.0
    hs = [res_h(c, x, y + i * (w + sp), w, l) for i in range(11)]
    top = y + 11 * w + 10 * sp
    d.res_markers(c, x - d.RES_HEAD, y, x + l + d.RES_HEAD, top)
    # (west, east) nets bottom up; the ends join neighbours alike
    nets = [("GND", "u6"), ("u5", "u6"), ("u5", "u4"), ("u3", "u4"), ("u3", "u2"), ("u1", "u2"), ("u1", "gp"),
            ("gn", "t3"), ("t2", "t3"), ("t2", "t1"), ("LT", "t1")]
    for i in range(10):
        for k in (0, 1):
            if nets[i][k] == nets[i + 1][k]:
                a, b = hs[i][k], hs[i + 1][k]
                d.box(c, "met1", a[0], a[1], a[2], b[3])
    ring = (x - d.RES_HEAD - 1.41, y - 1.41, x + l + d.RES_HEAD + 1.41, top + 1.41)
    d.tap_ring(c, *ring)
    d.ring_metal(c, *ring, sides="s")
    # gnd end down to the ring
    hg = hs[0][0]
    d.box(c, "met1", hg[0], ring[1], hg[0] + 0.6, hg[3])
    return {"ring": ring, "gn": hs[7][0], "LT": hs[10][0], "gp": hs[6][1], "top": top}


def mos(c, x, y, nf, w, gate, a, b, side, pmos):
    """one row of nf fingers, l 0.5, strips a b a ..., all gate pads on one side"""
    seq = [a]
    for i in range(nf):
        seq += [(gate, side), b if i % 2 == 0 else a]
    return c.row(x, y, w, 0.5, seq, pmos)


def iso(c, x, y, x1, y1):
    """isolated p-well round the diff box: body p-tap ring 1.46 out with met1, well ring 3.46 out
    with met1 on its west and east sides; returns (body ring, outer)"""
    body = d.tap_ring(c, x - 1.46, y - 1.46, x1 + 1.46, y1 + 1.46, metal=True)
    out = (x - 3.46, y - 3.46, x1 + 3.46, y1 + 3.46)
    d.iso_ring(c, *out)
    t = (1.5 - 0.41) / 2
    d.ring_metal(c, out[0] + t, out[1] + t, out[2] - t, out[3] - t, sides="we")
    return body, out


def nwell_dev(c, x, y, x1, y1):
    """n-well round a p diff box: n-tap ring with met1, well 0.33 past it, p+ guard ring with
    met1 1.0 outside the well; returns (n ring, guard ring)"""
    nr = d.tap_ring(c, x - 1.01, y - 1.46, x1 + 1.01, y1 + 1.46, kind="n", metal=True)
    nw = (nr[0] - 0.33, nr[1] - 0.33, nr[2] + 0.33, nr[3] + 0.33)
    d.nwell_box(c, *nw)
    gr = d.tap_ring(c, nw[0] - 1.41, nw[1] - 1.41, nw[2] + 1.41, nw[3] + 1.41, metal=True)
    return nr, gr


def sub_dev(c, x, y, x1, y1):
    """gnd p-tap ring with met1 round an n diff box in the substrate"""
    return d.tap_ring(c, x - 1.46, y - 1.46, x1 + 1.46, y1 + 1.46, metal=True)


def vstrip(c, x, y0, y1, layer="met1", w=0.4):
    return d.box(c, layer, x - w / 2, min(y0, y1) - w / 2, x + w / 2, max(y0, y1) + w / 2)


def hstrip(c, y, x0, x1, layer="met2", w=0.4):
    return d.box(c, layer, min(x0, x1) - w / 2, y - w / 2, max(x0, x1) + w / 2, y + w / 2)


def v1(c, x, y):
    """via1 with 0.4 met1 and met2 pads"""
    d.box(c, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    d.box(c, "met1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    d.box(c, "met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


MIMS = [("c", 20.8), ("b", 25.2), ("a", 31.5)]
GAP = 3.2


def mim_unit(c, ux, uy):
    """one leg's three mims in a column, xc?c at the bottom, all the same way round; columns on met2
    up to the unit's top: c1 and c2 on the west, the pin and the tap on the east"""
    x = ux + 2.6
    y = uy + 0.2
    m = {}
    for k, s in MIMS:
        m[k] = (d.mim(c, x, y, s, s), y, s)
        y += s + GAP
    ytop = y - GAP + 0.2
    yt = ytop + 0.6
    xw1, xw2 = x - 1.8, x - 2.4
    (ma, ya, sa), (mb, yb, sb), (mc, yc, sc) = m["a"], m["b"], m["c"]
    # c1: a's top plate, b's bottom plate
    ygab = yb + sb + GAP / 2
    vstrip(c, xw1, ygab, yt, "met2")
    xbb = (mb["bot"][0] + mb["bot"][2]) / 2
    hstrip(c, ygab, xw1, xbb)
    vstrip(c, xbb, mb["bot"][3] - 0.2, ygab, "met2")
    # c2: b's and c's top plates
    pb = (mb["top"][1] + mb["top"][3]) / 2
    pc = (mc["top"][1] + mc["top"][3]) / 2
    vstrip(c, xw2, pc, yt, "met2")
    hstrip(c, pb, xw2, mb["top"][2] - 0.2)
    hstrip(c, pc, xw2, mc["top"][2] - 0.2)
    # pin: a's bottom plate
    xa = (ma["bot"][0] + ma["bot"][2]) / 2
    vstrip(c, xa, ma["bot"][3] - 0.2, yt, "met2")
    # tap: c's bottom plate, round the east
    xt = x + sa + 2.9
    xcb = (mc["bot"][0] + mc["bot"][2]) / 2
    vstrip(c, xt, yc + sc / 2, yt, "met2")
    hstrip(c, yc + sc / 2, xcb, xt)
    for xx in (xw1, xw2, xa, xt):
        v1(c, xx, yt)
    return {"c1": xw1, "c2": xw2, "pin": xa, "tap": xt, "top": yt, "x1": xt + 0.2}


def head_mcons():
    """mcons on one head of a divider strip, as res_hpo places them"""
    nx = len(d.cut_positions(0.08, W - 0.08))
    ny = len(d.cut_positions(0.08, d.RES_HEAD + 0.08 - 0.08))
    return nx * ny


def vm_straps(pos, vias, xm):
    """each leg's strap from its r2 ends (the x1 strips' bottom heads) to the vm star at xm:
    li1 across the head (half an mcon pitch, the slots lie under the mcons), the head's mcons, the
    met1 stub down to the track, its via1s, then the shared met2 track toward the star"""
    legs = {}
    for p, who in enumerate(pos):
        if who is None or who[1] != "x1":
            continue
        st, n, yh, yt = vias[p, "b"]
        own = strap_ohms([("li1", 0.18, W - 0.2), ("mcon", head_mcons()), ("met1", yh - yt, st[2] - st[0]),
                          ("via1", n)])
        legs.setdefault(who[0], []).append((own, abs(xc(p) - xm)))
    return {k: leg_ohms(v, RSH["met2"], TW) for k, v in legs.items()}


def draw(name="atten"):
    c = d.Cell(name)
    t = c.top
    xr = xl(N - 1) + W
    xm = g((X0 + xr) / 2)                       # array centre, the vm star
    # mim columns at the two sides, a's on the left, b's its copy where a's mirror lies
    ua = mim_unit(t, X0 - 2.0, 2.0)
    ub = mim_unit(t, g(X0 + xr - (X0 - 2.0) - (ua["x1"] - (X0 - 2.0))), 2.0)
    # channel between the mim columns' tops and the tracks
    ych = [g(y_bottom(max(BOTTOM.values())) - TW / 2 - 1.0 - (4 - k) * TP) for k in range(5)]
    assert ua["top"] + 1.0 <= ych[0]
    pos, heads, nets, tracks, vias = divider(t)
    # dummies: both heads shorted, on the array's gnd ring
    ring = (xl(0) - 1.41, YA - d.RES_HEAD - 1.41, xr + 1.41, YA + L + d.RES_HEAD + 1.41)
    d.tap_ring(t, *ring)
    d.ring_metal(t, *ring, sides="we")
    for p in (0, N - 1):
        hb, ht = heads[p]
        d.box(t, "met1", hb[0], hb[1], hb[2], ht[3])
    d.box(t, "met1", ring[0], YA + L / 2 - 1, xl(0) + 1, YA + L / 2 + 1)
    d.box(t, "met1", xr - 1, YA + L / 2 - 1, ring[2], YA + L / 2 + 1)

    # mim taps: met1 down from a strip's track to a channel level, met2 along, met1 down to the column;
    # the shorter of each pair's met2 runs on past its strip, so both legs' taps carry the same metal
    def tap(p, net, xcol, k, run):
        lev = y_bottom(BOTTOM[net])
        x = xc(p)
        xo = x - (run - abs(x - xcol)) if xcol > x else x + (run - abs(x - xcol))
        vstrip(t, x, ych[k], lev, "met1", 0.8)
        v1(t, x, ych[k])
        hstrip(t, ych[k], xo, xcol)
        v1(t, xcol, ych[k])
        vstrip(t, xcol, ua["top"], ych[k], "met1")
        return run + (lev - ych[k]) + (ych[k] - ua["top"])

    lengths = {}
    for (na, pa, ca, ka), (nb, pb, cb, kb) in ((("a4", 42, "c2", 0), ("b4", 2, "c2", 1)),
                                               (("A", 4, "pin", 2), ("B", 48, "pin", 2)),
                                               (("a2", 5, "c1", 3), ("b2", 40, "c1", 3)),
                                               (("XP", 21, "tap", 4), ("XN", 33, "tap", 4))):
        run = max(abs(xc(pa) - ua[ca]), abs(xc(pb) - ub[cb]))
        lengths[na] = tap(pa, na, ua[ca], ka, run)
        lengths[nb] = tap(pb, nb, ub[cb], kb, run)

    # follower: xmn1 and xmp1 in the upper row either side of the star, xmn2 and xmp2 under them,
    # the standby switches xmsv and xmsg under the star
    s = d.strips
    yf1, yf2 = 54.0, 31.0
    n1x = g(xm - 1.5 - 3.46 - (40 * 0.91 + 0.41))
    n1 = mos(c, n1x, yf1, 40, 10.0, "gn", "vm", "VCC", "b", False)
    b1, o1 = iso(t, n1x, yf1, n1["x1"], yf1 + 10)
    p1x = g(xm + 4.25)
    p1 = mos(c, p1x, yf1, 80, 10.0, "gp", "vm", "GND", "b", True)
    r1, gr1 = nwell_dev(t, p1x, yf1, p1["x1"], yf1 + 10)
    n2x = n1x
    n2 = mos(c, n2x, yf2, 10, 10.0, "gn", "vr", "gn", "t", False)
    b2, o2 = iso(t, n2x, yf2, n2["x1"], yf2 + 10)
    p2x = g(p1["x1"] - (20 * 0.91 + 0.41))
    p2 = mos(c, p2x, yf2, 20, 10.0, "gp", "vr", "gp", "t", True)
    r2, gr2 = nwell_dev(t, p2x, yf2, p2["x1"], yf2 + 10)
    sgx = g(xm - 8.0)
    sg = mos(c, sgx, yf2, 1, 0.42, "SB", "gn", "GND", "b", False)
    svx = g(xm - 2.0)
    sv = mos(c, svx, yf2, 4, 10.0, "SB", "vm", "GND", "b", False)
    sr = sub_dev(t, sgx, yf2, sv["x1"], yf2 + 10)
    # gate caps xmcn and xmcp east of the switches, in one gnd ring
    cnx = g(xm + 8.0)
    cn = c.row(cnx, yf2, 10.0, 4.0, ["GND", ("gn", "t"), "GND", ("gn", "t"), "GND", ("gn", "t"), "GND",
                                      ("gn", "t"), "GND"], False)
    cpx = g(cn["x1"] + 2.0)
    cp = c.row(cpx, yf2, 10.0, 4.0, ["GND", ("gp", "t"), "GND", ("gp", "t"), "GND", ("gp", "t"), "GND",
                                     ("gp", "t"), "GND"], False)
    cr = sub_dev(t, cnx, yf2, cp["x1"], yf2 + 10)
    # xmsl at the west end, in its own n-well at vcc
    slx = g(xl(11) + W / 2 + 5.0)
    sl = mos(c, slx, yf2 + 2.0, 1, 1.0, "SB", "VCC", "LT", "b", True)
    rl, grl = nwell_dev(t, slx, yf2 + 2.0, sl["x1"], yf2 + 3.0)

    # rails
    ys, yd = yf1 + 2.0, yf1 + 8.0
    c.rail(ys, s(n1, "vm") + [b1[0] + 0.205, b1[2] - 0.205], xb=xm)
    c.rail(ys, s(p1, "vm") + [r1[0] + 0.205, r1[2] - 0.205], xa=xm)
    x_vcc = g(o1[0] - 3.0)
    c.rail(yd, s(n1, "VCC") + [o1[0] + 0.75], xa=x_vcc)
    x_gnd = g(xl(37) - 0.5)
    c.rail(yd, s(p1, "GND") + [gr1[0] + 0.205, gr1[2] - 0.205], xb=x_gnd)
    y2s, y2g, y2d = yf2 + 2.0, yf2 + 5.0, yf2 + 8.0
    x_gnl = g(xm - 68.0 - d.RES_HEAD - 1.41 - 1.0)
    c.rail(y2s, s(n2, "vr") + s(p2, "vr") + [b2[0] + 0.205, b2[2] - 0.205, r2[0] + 0.205, r2[2] - 0.205])
    gnr = s(sg, "gn")[0]
    c.rail(y2d, s(n2, "gn"), xa=x_gnl, xb=gnr)
    c.rail(y2d, s(p2, "gp"))
    c.rail(y2d, s(sv, "vm"))
    c.rail(y2g, s(sv, "GND") + s(cn, "GND") + s(cp, "GND") + [sr[2] - 0.205, cr[0] + 0.205, cr[2] - 0.205,
                                                             gr2[0] + 0.205])
    # gp from xmp2's drain rail west to its cap's gates, gn over the lower row from xmn2's gate link
    cgp = d.bus(c, d.pads(cp, "gp"))
    cgn = d.bus(c, d.pads(cn, "gn"))
    x_cp = g(cp["x1"] - 2.0)
    hstrip(t, y2d, x_cp, s(p2, "gp")[0])
    c.via1(x_cp, (cgp[1] + cgp[3]) / 2)
    vstrip(t, x_cp, y2d, (cgp[1] + cgp[3]) / 2, "met2")
    # xmsg: drain up to the gn rail, source down to the ring
    st = sg["strips"]
    c.m1(gnr - 0.115, st[0][2], gnr + 0.115, y2d)
    xs_ = s(sg, "GND")[0]
    c.m1(xs_ - 0.115, st[1][3] - 0.05, xs_ + 0.115, sr[3] - 0.2)

    # gate buses: gn from xmn1's bottom to xmn2's top, gp likewise, sb under the switches
    gb1 = d.bus(c, d.pads(n1, "gn"))
    gb2 = d.bus(c, d.pads(n2, "gn"))
    x_gn = g(n2x + 5.0)
    for b_ in (gb1, gb2):
        c.via1(x_gn, (b_[1] + b_[3]) / 2)
    vstrip(t, x_gn, y2d, (gb1[1] + gb1[3]) / 2, "met2")
    y_gn2 = g(yf2 + 16.0)
    x_cn = g(cnx + 2.0)
    hstrip(t, y_gn2, x_gn, x_cn)
    c.via1(x_cn, (cgn[1] + cgn[3]) / 2)
    vstrip(t, x_cn, y_gn2, (cgn[1] + cgn[3]) / 2, "met2")
    pb1 = d.bus(c, d.pads(p1, "gp"))
    pb2 = d.bus(c, d.pads(p2, "gp"))
    x_gp = g(p2x + 5.0)
    for b_ in (pb1, pb2):
        c.via1(x_gp, (b_[1] + b_[3]) / 2)
    vstrip(t, x_gp, y2d, (pb1[1] + pb1[3]) / 2, "met2")
    sbb = d.bus(c, d.pads(sg, "SB") + d.pads(sv, "SB"))
    y_sb = g(yf2 - 5.0)
    x_sb = g(svx - 0.8)
    c.via1(x_sb, (sbb[1] + sbb[3]) / 2)
    slp = d.pads(sl, "SB")[0]
    x_sbl = g((slp[0] + slp[2]) / 2)
    c.via1(x_sbl, (slp[1] + slp[3]) / 2)
    vstrip(t, x_sb, y_sb, (sbb[1] + sbb[3]) / 2, "met2")
    vstrip(t, x_sbl, y_sb, (slp[1] + slp[3]) / 2, "met2")
    hstrip(t, y_sb, x_sbl, x_sb)

    # vm: the star, down from the track between the two legs' r2 ends
    yv0 = y_bottom(BOTTOM["vm"])
    vstrip(t, xm, ys, yv0, "met1", 1.0)
    via_block(t, xm - 0.5, yv0 - TW / 2, xm + 0.5, yv0 + TW / 2)
    c.m1(xm - 0.5, ys - 0.5, xm + 0.5, ys + 0.5)
    yv1 = g(sr[3] + 1.0)
    vstrip(t, xm, yv1, ys, "met1", 1.0)
    v1(t, xm, yv1)
    vstrip(t, xm, y2d, yv1, "met2")

    # ladder under the follower
    ld = ladder(t, g(xm - 68.0), 2.0)
    # gn from its west end up to xmn2's rail
    hg = ld["gn"]
    c.m1(x_gnl - 0.2, hg[1], hg[2], hg[3])
    vstrip(t, x_gnl, y2d, (hg[1] + hg[3]) / 2, "met1")
    # gp from its east end up under xmp2 to a gp strip
    hp = ld["gp"]
    x_gpr = g(ld["ring"][2] + 1.0)
    c.m1(hp[0], hp[1], x_gpr + 0.2, hp[3])
    ypj = g(gr2[1] - 0.6)
    vstrip(t, x_gpr, ypj, (hp[1] + hp[3]) / 2, "met1")
    xg2 = min(s(p2, "gp"), key=lambda v: abs(v - x_gpr))
    v1(t, x_gpr, ypj)
    hstrip(t, ypj, x_gpr, xg2)
    yj = g(yf2 - 0.45)
    vstrip(t, xg2, ypj, yj, "met2")
    c.m1(xg2 - 0.115, yj - 0.2, xg2 + 0.115, yf2 + 0.3)
    c.via1(xg2, yj)
    # lt from xmsl's drain to the ladder's top west end
    hl = ld["LT"]
    x_lt = g((hl[0] + hl[2]) / 2)
    xsd = s(sl, "LT")[0]
    ylt = g(yf2 + 11.0)
    c.m1(xsd - 0.115, sl["y0"] + 0.3, xsd + 0.115, rl[3] - 0.65)
    c.via1(xsd, rl[3] - 0.81)
    vstrip(t, xsd, ylt, rl[3] - 0.81, "met2")
    hstrip(t, ylt, xsd, x_lt)
    v1(t, x_lt, ylt)
    vstrip(t, x_lt, hl[3] - 0.2, ylt, "met1")
    # vcc: trunk west of the isolated wells, to xmn2's well ring and xmsl's source
    yvc = g(yf2 + 3.5)
    vstrip(t, x_vcc, yvc, yd, "met1")
    v1(t, x_vcc, yvc)
    hstrip(t, yvc, rl[2] - 0.205, o2[0] + 0.75)
    c.via1(o2[0] + 0.75, yvc)
    c.via1(rl[2] - 0.205, yvc)
    xsv = s(sl, "VCC")[0]
    c.m1(rl[0], yf2 + 2.5, xsv + 0.115, yf2 + 2.9)
    # gnd: trunk east of xmp1 from the ladder ring up to the array ring
    vstrip(t, x_gnd, ld["ring"][1] + 0.2, ring[1] + 0.2, "met1", 0.6)
    c.m1(ld["ring"][2] - 1.0, ld["ring"][1], x_gnd + 0.3, ld["ring"][1] + 0.41)
    d.cuts(t, "mcon", x_gnd - 0.25, ring[1] + 0.05, x_gnd + 0.25, ring[1] + 0.36)
    hstrip(t, g(yf2 + 5.0), gr2[2] - 0.205, x_gnd)
    c.via1(gr2[2] - 0.205, g(yf2 + 5.0))
    c.via1(x_gnd, g(yf2 + 5.0))

    # xp and xn leave at the bottom edge, mirrored
    for p in (38, 11):
        net = "XP" if p == 38 else "XN"
        vstrip(t, xc(p), 0.0, y_bottom(BOTTOM[net]), "met1", 0.8)
        d.label(t, "met1.label", net, xc(p), 0.5)
    # hvi over the follower and switches
    d.box(t, "hvi", grl[0] - 0.5, y_sb - 1.0, gr1[2] + 0.5, o1[3] + 0.5)

    # ports and named nets
    for net in ("A", "B", "a2", "a4", "b2", "b4", "vm"):
        tb = tracks[net]
        d.label(t, "met2.label", net, (tb[0] + tb[2]) / 2, (tb[1] + tb[3]) / 2)
    d.label(t, "met1.label", "VCC", x_vcc, yd - 1.0)
    d.label(t, "met1.label", "GND", x_gnd, ld["ring"][1] + 2.0)
    d.label(t, "met2.label", "SB", (x_sb + x_sbl) / 2, y_sb)
    straps = vm_straps(pos, vias, xm)
    return c, locals()


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: atten.py OUT.gds [--png PATH]")
    c, v = draw()
    c.ly.write(argv[1])
    for leg in "ab":
        print("vm strap %s: %.4f ohm" % (leg, v["straps"][leg]))
    ln = v["lengths"]
    print("mim taps, um of wire: " + ", ".join("%s %.1f %s %.1f" % (x, ln[x], y, ln[y])
                                              for x, y in (("A", "B"), ("a2", "b2"), ("a4", "b4"), ("XP", "XN"))))
    balance(v["straps"]["a"], v["straps"]["b"])
    if "--png" in argv:
        d.write_png(c.ly, c.top, argv[argv.index("--png") + 1], width=480)


if __name__ == "__main__":
    main(sys.argv)
