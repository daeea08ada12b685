import os
import sys
import zlib

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20),
    "nwell": (64, 20), "dnwell": (64, 18), "rpm": (86, 20), "polyres": (66, 13),
    "li1.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5), "met4.label": (71, 5),
}

CUT = 0.17
CUT_SPACE = 0.19
SD = 0.41
V1 = 0.15
RES_HEAD = 2.08


def snap(v):
    """Round a coordinate in um to the 5 nm grid."""
    return round(round(v / 0.005) * 0.005, 3)


def box(cell, layer, x0, y0, x1, y1):
    """Draw one rectangle on a named layer, corners in um."""
    ly = cell.layout()
    xa, xb = sorted((snap(x0), snap(x1)))
    ya, yb = sorted((snap(y0), snap(y1)))
    cell.shapes(ly.layer(*LAYERS[layer])).insert(db.DBox(xa, ya, xb, yb))
    return (xa, ya, xb, yb)


def cut_positions(a, b, size=CUT, space=CUT_SPACE):
    """Centres of as many cuts as fit between a and b, centred."""
    n = max(int((b - a + space) / (size + space) + 1e-6), 0)
    if n == 0:
        return []
    span = n * size + (n - 1) * space
    start = (a + b - span) / 2 + size / 2
    return [snap(start + i * (size + space)) for i in range(n)]


def cuts(cell, layer, x0, y0, x1, y1, size=CUT, space=CUT_SPACE):
    """Fill the region with a centred array of square cuts; returns their centres."""
    out = []
    for x in cut_positions(x0, x1, size, space):
        for y in cut_positions(y0, y1, size, space):
            box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            out.append((x, y))
    return out


def via1(cell, x, y):
    """One via1 with met1 and met2 pads, 0.085 around it."""
    h = V1 / 2
    box(cell, "via1", x - h, y - h, x + h, y + h)
    box(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(cell, "met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def mcon_stack(cell, x0, y0, x1, y1):
    """mcons over an li1 region with met1 0.06 past the array ends and 0.03 beside it."""
    c = cuts(cell, "mcon", x0, y0, x1, y1)
    if c:
        xs = [p[0] for p in c]
        ys = [p[1] for p in c]
        h = CUT / 2
        if max(xs) - min(xs) >= max(ys) - min(ys):
            box(cell, "met1", min(xs) - h - 0.06, min(ys) - h - 0.03, max(xs) + h + 0.06, max(ys) + h + 0.03)
        else:
            box(cell, "met1", min(xs) - h - 0.03, min(ys) - h - 0.06, max(xs) + h + 0.03, max(ys) + h + 0.06)
    return c


def poly_contact(cell, x0, y0, x1, y1, metal=True, li_in=0.12):
    """Poly pad with a licon row (0.12 inside), npc, li1 and optionally mcon and met1."""
    box(cell, "poly", x0, y0, x1, y1)
    box(cell, "npc", x0, y0, x1, y1)
    c = cuts(cell, "licon", x0 + li_in, y0 + 0.12, x1 - li_in, y1 - 0.12)
    xs = [p[0] for p in c]
    ys = [p[1] for p in c]
    h = CUT / 2
    li = box(cell, "li1", min(xs) - h - 0.08, min(ys) - h, max(xs) + h + 0.08, max(ys) + h)
    if metal:
        mcon_stack(cell, li[0] + 0.08, li[1], li[2] - 0.08, li[3])
    return li


def mos(cell, x, y, w, l, nf, kind="n", top=0.20, bottom=0.20, metal=True, strips=None):
    """Multi-finger g5v0d10v5 transistor; diff corner (x, y), vertical gates; returns strip and gate x ranges."""
    pitch = l + SD
    x1 = x + nf * pitch + SD
    box(cell, "diff", x, y, x1, y + w)
    imp = "nsdm" if kind == "n" else "psdm"
    box(cell, imp, x - 0.125, y - 0.125, x1 + 0.125, y + w + 0.125)
    gates = []
    for i in range(nf):
        gx = x + SD + i * pitch
        box(cell, "poly", gx, y - bottom, gx + l, y + w + top)
        gates.append((snap(gx), snap(gx + l)))
    sds = []
    h = CUT / 2
    for i in range(nf + 1):
        sx = snap(x + i * pitch + SD / 2)
        sds.append(sx)
        if strips is not None and i not in strips:
            continue
        c = cuts(cell, "licon", sx - h, y + 0.08, sx + h, y + w - 0.08)
        ys = [p[1] for p in c]
        ya, yb = min(ys) - h - 0.08, max(ys) + h + 0.08
        if yb - ya < 0.40:
            m = (ya + yb) / 2
            ya, yb = m - 0.2, m + 0.2
        box(cell, "li1", sx - h, ya, sx + h, yb)
        if metal:
            for p in c:
                box(cell, "mcon", p[0] - h, p[1] - h, p[0] + h, p[1] + h)
            ma, mb = min(ys) - h - 0.06, max(ys) + h + 0.06
            if mb - ma < 0.50:
                m = (ma + mb) / 2
                ma, mb = m - 0.25, m + 0.25
            box(cell, "met1", sx - 0.115, ma, sx + 0.115, mb)
    return {"x0": snap(x), "x1": snap(x1), "y0": snap(y), "y1": snap(y + w), "sd": sds, "gates": gates}


def tap_ring(cell, x0, y0, x1, y1, kind="p", width=0.41, metal=False):
    """Tap ring with outer corners (x0, y0), (x1, y1): tap, implant 0.125 both sides, licon, li1, optional met1."""
    imp = "psdm" if kind == "p" else "nsdm"
    wd = width
    sides = [(x0, y0, x1, y0 + wd), (x0, y1 - wd, x1, y1), (x0, y0 + wd, x0 + wd, y1 - wd), (x1 - wd, y0 + wd, x1, y1 - wd)]
    for s in sides:
        box(cell, "tap", *s)
        box(cell, "li1", *s)
    box(cell, imp, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + wd + 0.125)
    box(cell, imp, x0 - 0.125, y1 - wd - 0.125, x1 + 0.125, y1 + 0.125)
    box(cell, imp, x0 - 0.125, y0 - 0.125, x0 + wd + 0.125, y1 + 0.125)
    box(cell, imp, x1 - wd - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    e = (wd - CUT) / 2
    cuts(cell, "licon", x0 + e, y0 + e, x1 - e, y0 + wd - e)
    cuts(cell, "licon", x0 + e, y1 - wd + e, x1 - e, y1 - e)
    cuts(cell, "licon", x0 + e, y0 + wd + 0.2, x0 + wd - e, y1 - wd - 0.2)
    cuts(cell, "licon", x1 - wd + e, y0 + wd + 0.2, x1 - e, y1 - wd - 0.2)
    if metal:
        ring_metal(cell, x0, y0, x1, y1, width, metal)
    return (x0, y0, x1, y1)


def ring_metal(cell, x0, y0, x1, y1, width=0.41, sides="nsew"):
    """mcons and met1 on chosen sides (n s e w, or True for all) of a tap ring's li1."""
    if sides is True:
        sides = "nsew"
    wd = width
    e = (wd - CUT) / 2
    if "s" in sides:
        cuts(cell, "mcon", x0 + e, y0 + e, x1 - e, y0 + wd - e)
        box(cell, "met1", x0, y0, x1, y0 + wd)
    if "n" in sides:
        cuts(cell, "mcon", x0 + e, y1 - wd + e, x1 - e, y1 - e)
        box(cell, "met1", x0, y1 - wd, x1, y1)
    if "w" in sides:
        cuts(cell, "mcon", x0 + e, y0 + wd + 0.2, x0 + wd - e, y1 - wd - 0.2)
        box(cell, "met1", x0, y0, x0 + wd, y1)
    if "e" in sides:
        cuts(cell, "mcon", x1 - wd + e, y0 + wd + 0.2, x1 - e, y1 - wd - 0.2)
        box(cell, "met1", x1 - wd, y0, x1, y1)


def iso_ring(cell, x0, y0, x1, y1, metal=False):
    """n-well ring 1.5 wide over the edge of a deep n-well, n+ tap in it; (x0, y0)-(x1, y1) is its outer edge."""
    r = 1.5
    for s in [(x0, y0, x1, y0 + r), (x0, y1 - r, x1, y1), (x0, y0, x0 + r, y1), (x1 - r, y0, x1, y1)]:
        box(cell, "nwell", *s)
    box(cell, "dnwell", x0 + 0.45, y0 + 0.45, x1 - 0.45, y1 - 0.45)
    box(cell, "hvi", x0, y0, x1, y1)
    t = (r - 0.41) / 2
    tap_ring(cell, x0 + t, y0 + t, x1 - t, y1 - t, kind="n", metal=metal)
    return (x0 + r, y0 + r, x1 - r, y1 - r)


def nwell_box(cell, x0, y0, x1, y1):
    """Plain n-well with hvi over it."""
    box(cell, "nwell", x0, y0, x1, y1)
    box(cell, "hvi", x0, y0, x1, y1)


def res_slots(w):
    """x offsets of the licon slots across a res_high_po head of width w."""
    n = max(int((w - 0.16 + 0.52) / 0.71 + 1e-6), 1)
    span = n * 0.19 + (n - 1) * 0.52
    a = (w - span) / 2
    return [snap(a + i * 0.71) for i in range(n)]


def res_hpo(cell, x, y, w, l, markers=True):
    """Vertical res_high_po strip of kit width w, body l from y (heads outside); returns head met1 boxes (bottom, top)."""
    hd = RES_HEAD
    box(cell, "poly", x, y - hd, x + w, y + l + hd)
    box(cell, "polyres", x, y, x + w, y + l)
    heads = []
    for (ya, yb, inner) in [(y - hd, y, "top"), (y + l, y + l + hd, "bottom")]:
        for sx in res_slots(w):
            if inner == "top":
                box(cell, "licon", x + sx, ya + 0.08, x + sx + 0.19, yb)
            else:
                box(cell, "licon", x + sx, ya, x + sx + 0.19, yb - 0.08)
        if inner == "top":
            li = box(cell, "li1", x, ya, x + w, yb + 0.08)
        else:
            li = box(cell, "li1", x, ya - 0.08, x + w, yb)
        c = cuts(cell, "mcon", li[0] + 0.08, li[1] + 0.08, li[2] - 0.08, li[3] - 0.08)
        xs = [p[0] for p in c]
        ys = [p[1] for p in c]
        h = CUT / 2
        heads.append(box(cell, "met1", min(xs) - h - 0.06, min(ys) - h - 0.06, max(xs) + h + 0.06, max(ys) + h + 0.06))
    if markers:
        res_markers(cell, x, y - hd, x + w, y + l + hd)
    return heads


def res_markers(cell, x0, y0, x1, y1):
    """psdm, npc and rpm around res_high_po poly spanning (x0, y0)-(x1, y1)."""
    box(cell, "psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    box(cell, "npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    box(cell, "rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)


HEAD = 0.30    # poly past diff before a gate contact
EXT = 0.20     # poly endcap


class Cell:
    """One top cell drawn in rows of fingers, met2 rails and tap strips."""

    def __init__(self, name):
        self.ly, self.top = new_layout(name)

    def box(self, layer, x0, y0, x1, y1):
        box(self.top, layer, x0, y0, x1, y1)

    def label(self, text, x, y):
        label(self.top, "met1.label", text, x, y)

    def cuts(self, n, lo, span):
        """n cut positions (lower edges) centred in span starting at lo"""
        tot = n * CUT + (n - 1) * CUT_SPACE
        s = snap(lo + (span - tot) / 2)
        return [snap(s + i * (CUT + CUT_SPACE)) for i in range(n)]

    def via1(self, x, y):
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def mcon(self, x, y):
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)

    def m1(self, x0, y0, x1, y1):
        self.box("met1", x0, y0, x1, y1)

    def m2(self, x0, y0, x1, y1):
        self.box("met2", x0, y0, x1, y1)

    def row(self, x0, y0, w, l, seq, pmos):
        """one diffusion, fingers in seq = [sd, (gate, side), sd, ...];
        returns strips [(net, x)] and gate pads [(net, side, box)]"""
        ng = len(seq) // 2
        x1 = x0 + (ng + 1) * SD + ng * l
        self.box("diff", x0, y0, x1, y0 + w)
        self.box("psdm" if pmos else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
        ncut = int((w - 0.24 + CUT_SPACE) / (CUT + CUT_SPACE) + 1e-9)
        ys = self.cuts(ncut, y0, w)
        out = {"strips": [], "pads": [], "x1": x1, "y0": y0, "y1": y0 + w}
        heads = {"t": [], "b": []}
        for i, item in enumerate(seq):
            k = i // 2
            if i % 2 == 0:
                xc = snap(x0 + k * (SD + l) + SD / 2)
                for y in ys:
                    self.box("licon", xc - 0.085, y, xc + 0.085, y + CUT)
                    self.box("mcon", xc - 0.085, y, xc + 0.085, y + CUT)
                self.box("li1", xc - 0.085, ys[0] - 0.08, xc + 0.085, ys[-1] + CUT + 0.08)
                self.box("met1", xc - 0.115, ys[0] - 0.06, xc + 0.115, ys[-1] + CUT + 0.06)
                out["strips"].append((item, xc, ys[0] - 0.06, ys[-1] + CUT + 0.06))
            else:
                net, side = item
                gx0 = x0 + SD + k * (SD + l)
                gx1 = gx0 + l
                if side == "t":
                    py0, py1 = y0 - EXT, y0 + w + HEAD + 0.41
                    cy = y0 + w + HEAD + 0.12
                else:
                    py0, py1 = y0 - HEAD - 0.41, y0 + w + EXT
                    cy = y0 - HEAD - 0.12 - CUT
                self.box("poly", gx0, py0, gx1, py1)
                nc = max(1, int((l - 0.16 + CUT_SPACE) / (CUT + CUT_SPACE) + 1e-9))
                xs = self.cuts(nc, gx0, l)
                for x in xs:
                    self.box("licon", x, cy, x + CUT, cy + CUT)
                    self.box("mcon", x, cy, x + CUT, cy + CUT)
                self.box("li1", xs[0] - 0.08, cy - 0.03, xs[-1] + CUT + 0.08, cy + CUT + 0.03)
                pad = (snap(xs[0] - 0.06), snap(cy - 0.09), snap(xs[-1] + CUT + 0.06), snap(cy + CUT + 0.09))
                self.box("met1", *pad)
                heads[side].append((gx0, gx1, cy))
                out["pads"].append((net, side, pad))
        for side, hs in heads.items():
            if hs:
                cy = hs[0][2]
                self.box("npc", min(h[0] for h in hs) - 0.1, cy - 0.1,
                         max(h[1] for h in hs) + 0.1, cy + CUT + 0.1)
        return out

    def rail(self, y, xs, xa=None, xb=None):
        """met2 rail at y through via1 on each listed strip x, out to xa/xb"""
        pts = list(xs)
        lo = min(pts + [v for v in (xa, xb) if v is not None])
        hi = max(pts + [v for v in (xa, xb) if v is not None])
        self.m2(lo - 0.2, y - 0.2, hi + 0.2, y + 0.2)
        for x in pts:
            self.via1(x, y)
        for x in (xa, xb):
            if x is not None:
                self.via1(x, y)

    def tapstrip(self, x0, x1, yc, ptap):
        """horizontal tap strip centred on yc, li1 only"""
        self.box("tap", x0, yc - 0.205, x1, yc + 0.205)
        self.box("psdm" if ptap else "nsdm", x0 - 0.125, yc - 0.33, x1 + 0.125, yc + 0.33)
        n = int((x1 - x0 - 0.24 + 0.37) / 0.54 + 1e-9)
        xs = [snap(x0 + 0.12 + i * 0.54) for i in range(n)]
        for x in xs:
            self.box("licon", x, yc - 0.085, x + CUT, yc + 0.085)
        self.box("li1", xs[0] - 0.08, yc - 0.085, xs[-1] + CUT + 0.08, yc + 0.085)

    def tapv(self, xc, y0, y1, ptap):
        """vertical tap strip centred on xc, li1 only"""
        self.box("tap", xc - 0.205, y0, xc + 0.205, y1)
        self.box("psdm" if ptap else "nsdm", xc - 0.33, y0 - 0.125, xc + 0.33, y1 + 0.125)
        n = int((y1 - y0 - 0.24 + 0.37) / 0.54 + 1e-9)
        ys = [snap(y0 + 0.12 + i * 0.54) for i in range(n)]
        for y in ys:
            self.box("licon", xc - 0.085, y, xc + 0.085, y + CUT)
        self.box("li1", xc - 0.085, ys[0] - 0.08, xc + 0.085, ys[-1] + CUT + 0.08)


def strips(r, net):
    """x of a row's source-drain strips on one net"""
    return [s[1] for s in r["strips"] if s[0] == net]


def pads(r, net):
    """a row's gate pads on one net"""
    return [p[2] for p in r["pads"] if p[0] == net]


def bus(c, boxes, xa=None, xb=None):
    """met1 bus over gate pads of one side, optionally out to a trunk x"""
    x0 = min(b[0] for b in boxes)
    x1 = max(b[2] for b in boxes)
    y0, y1 = boxes[0][1], boxes[0][3]
    if xa is not None:
        x0 = min(x0, xa - 0.25)
    if xb is not None:
        x1 = max(x1, xb + 0.25)
    c.m1(x0, y0, x1, y1)
    return (x0, y0, x1, y1)


def abba_pair(c, x, y, w, l, a, b, common):
    """An input pair in one row: dummy | A B B A | dummy, two fingers a unit round its drain, sources
    on common, so both centroids fall on the row's centre; the dummies, gate, source and drain on
    common, keep the end fingers' surroundings equal. a and b are (gate, drain); the gate buses carry
    the gates' port labels. Returns the row."""
    (ga, da), (gb, db_) = a, b
    ua = [(ga, "t"), da, (ga, "t")]
    ub = [(gb, "b"), db_, (gb, "b")]
    end = [common, ("dum", "t"), common]
    r = c.row(x, y, w, l, end + ua + [common] + ub + [common] + ub + [common] + ua + end, False)
    for g in (ga, gb):
        gb_ = bus(c, pads(r, g))
        c.label(g, (gb_[0] + gb_[2]) / 2, (gb_[1] + gb_[3]) / 2)
    ss = r["strips"]
    for pad, s in zip(pads(r, "dum"), (ss[0], ss[-1])):
        c.m1(min(pad[0], s[1] - 0.115), pad[1], max(pad[2], s[1] + 0.115), pad[3])
        c.m1(s[1] - 0.115, s[3] - 0.1, s[1] + 0.115, pad[3])
    return r


def label(cell, layer, text, x, y):
    """Port label text on a label layer (met1.label, met2.label, li1.label) at a point inside its metal."""
    ly = cell.layout()
    cell.shapes(ly.layer(*LAYERS[layer])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def new_layout(name):
    """Fresh layout at 1 nm dbu with one top cell."""
    ly = db.Layout()
    ly.dbu = 0.001
    return ly, ly.create_cell(name)


def write_png(ly, top, path, width=600):
    """Small PNG of a layout on a light background through klayout.lay.LayoutView."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.show_layout(ly, False)
    view.active_cellview().cell = top
    colours = {"nwell": 0x9fc5e8, "dnwell": 0xcfe2f3, "diff": 0x38a838, "tap": 0x2e7d32, "poly": 0xd32f2f,
               "li1": 0x8e7cc3, "met1": 0x1565c0, "met2": 0xef6c00, "polyres": 0x6d4c41, "rpm": 0xf8bbd0}
    for name, c in colours.items():
        lp = lay.LayerPropertiesNode()
        lp.source = "%d/%d@%d" % (LAYERS[name][0], LAYERS[name][1], idx + 1)
        lp.fill_color = c
        lp.frame_color = c
        lp.dither_pattern = 5 if name in ("met1", "met2", "nwell", "dnwell", "rpm") else 1
        view.insert_layer(view.end_layers(), lp)
    view.max_hier()
    view.zoom_fit()
    b = top.dbbox()
    h = max(int(width * b.height() / max(b.width(), 1e-3)), 50)
    view.save_image(path, width, h)
    name_generator(path, f"layout/{top.name}.py (make layout-png)")


def name_generator(path, software):
    """Adds a Software text chunk after the PNG's header chunk."""
    data = open(path, "rb").read()
    end = 8 + 8 + int.from_bytes(data[8:12], "big") + 4
    body = b"tEXt" + b"Software\0" + software.encode("latin-1")
    chunk = (len(body) - 4).to_bytes(4, "big") + body + zlib.crc32(body).to_bytes(4, "big")
    open(path, "wb").write(data[:end] + chunk + data[end:])


MIM_PITCH = 1.0


def via2(cell, x, y):
    """One via2 with a met2 pad (0.085 along x, 0.04 along y) and met3 0.065 round it."""
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    box(cell, "met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def mim(cell, x, y, w, l):
    """cap_mim_m3_1 with its top plate (capm, met4) at (x, y)-(x + w, y + l).

    The bottom plate (met3, 0.2 round the capm) comes down to a met2 strip on the east by a via2
    column 1.2 past the capm; the top plate's met4 runs west over a met3 island 1.55 off the capm
    (capm.11 asks 1.34 to unrelated met3) and comes down by via3 and via2 to a met2 pad.
    Returns {"top": met2 pad, "bot": met2 strip}."""
    x1, y1 = x + w, y + l
    box(cell, "capm", x, y, x1, y1)
    box(cell, "met3", x - 0.2, y - 0.2, x1 + 1.6, y1 + 0.2)
    # top plate: sparse via3 array, 0.3 inside the capm
    n_x = max(int((w - 0.6 - 0.2) / MIM_PITCH) + 1, 1)
    n_y = max(int((l - 0.6 - 0.2) / MIM_PITCH) + 1, 1)
    sx = (w - 0.2 - (n_x - 1) * MIM_PITCH) / 2
    sy = (l - 0.2 - (n_y - 1) * MIM_PITCH) / 2
    for i in range(n_x):
        for j in range(n_y):
            vx, vy = x + sx + i * MIM_PITCH, y + sy + j * MIM_PITCH
            box(cell, "via3", vx, vy, vx + 0.2, vy + 0.2)
    box(cell, "met4", x + 0.15, y + 0.15, x1 - 0.15, y1 - 0.15)
    yc = snap(y + l / 2)
    box(cell, "met4", x - 2.6, yc - 0.5, x + 0.15, yc + 0.5)
    box(cell, "met3", x - 2.6, yc - 0.5, x - 1.55, yc + 0.5)
    box(cell, "via3", x - 2.4, yc - 0.1, x - 2.2, yc + 0.1)
    via2(cell, x - 1.8, yc)
    top = box(cell, "met2", x - 2.0, yc - 0.3, x - 1.6, yc + 0.3)
    # bottom plate: via2 column
    xb = snap(x1 + 1.2)
    ys = [snap(v) for v in cut_positions(y + 0.3, y1 - 0.3, 0.2, 0.4)]
    for v in ys:
        via2(cell, xb, v)
    bot = box(cell, "met2", xb - 0.2, min(ys) - 0.15, xb + 0.2, max(ys) + 0.15)
    return {"top": top, "bot": bot}


def main(argv, draw, png_width):
    """A block script's command line, `CELL.py OUT.gds [--png PATH]`: draw() returns a Cell."""
    if len(argv) < 2:
        sys.exit(f"usage: {os.path.basename(argv[0])} OUT.gds [--png PATH]")
    c = draw()
    c.ly.write(argv[1])
    if "--png" in argv:
        write_png(c.ly, c.top, argv[argv.index("--png") + 1], width=png_width)
