#!/usr/bin/env python3
"""Layout of slicer_pair (one phase's loop-unrolled slicers) from the SG13G2 PCells."""
import argparse
import os
import sys

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KLPY = PDK + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KLPY, KLPY + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# layers (GDS layer, datatype); pins are datatype 2, net names without a port datatype 25
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA = {M1: (19, 0), M2: (29, 0), M3: (49, 0), M4: (66, 0), M5: (125, 0)}
STACK = [M1, M2, M3, M4, M5, TM1]
WIDTH = {M1: 0.16, M2: 0.2, M3: 0.2, M4: 0.2, M5: 0.2, TM1: 1.64}
UM = 1000  # database units per um


def nm(x):
    return int(round(x * UM))


class Drawing:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 1.0 / UM
        self.idx = {}

    def layer(self, ld):
        if ld not in self.idx:
            self.idx[ld] = self.ly.layer(ld[0], ld[1])
        return self.idx[ld]

    def cell(self, name):
        return self.ly.create_cell(name)

    def box(self, cell, ld, x1, y1, x2, y2):
        cell.shapes(self.layer(ld)).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def hwire(self, cell, ld, x1, x2, y, w=None):
        w = w or WIDTH[ld]
        self.box(cell, ld, min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2)

    def vwire(self, cell, ld, x, y1, y2, w=None):
        w = w or WIDTH[ld]
        self.box(cell, ld, x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2)

    def via(self, cell, x, y, lo, hi):
        """A via stack at (x, y) from metal lo up to metal hi, with landing pads."""
        a, b = STACK.index(lo), STACK.index(hi)
        for i in range(a, b):
            m, n = STACK[i], STACK[i + 1]
            if m == M5:
                self.box(cell, VIA[m], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
                self.box(cell, m, x - 0.31, y - 0.31, x + 0.31, y + 0.31)
                self.box(cell, n, x - 0.82, y - 0.82, x + 0.82, y + 0.82)
                continue
            self.box(cell, VIA[m], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            for lay in (m, n):
                # pads meet the minimum areas: Metal1 0.09 um^2, Metal2 to Metal5 0.144 um^2
                h = {M1: 0.15, TM1: 0.82}.get(lay, 0.195)
                self.box(cell, lay, x - h, y - h, x + h, y + h)

    def label(self, cell, ld, x, y, text, port=False):
        cell.shapes(self.layer((ld[0], 2 if port else 25))).insert(
            db.Text(text, db.Trans(nm(x), nm(y))))

    def pin(self, cell, ld, x1, y1, x2, y2, text):
        """A port: drawn metal, its pin shape and the label, in this cell."""
        self.box(cell, ld, x1, y1, x2, y2)
        self.box(cell, (ld[0], 2), x1, y1, x2, y2)
        self.label(cell, ld, (x1 + x2) / 2, (y1 + y2) / 2, text, port=True)

    def pcell(self, cell, name, x, y, **params):
        """Place a kit PCell with its origin at (x, y); returns its instance."""
        p = {k: (v if isinstance(v, (int, str)) else "%gu" % v) for k, v in params.items()}
        pc = self.ly.create_cell(name, "SG13_dev", p)
        return cell.insert(db.CellInstArray(pc.cell_index(), db.Trans(nm(x), nm(y))))

    def shapes_of(self, inst, ld):
        """Boxes (um) of one layer of a placed instance, in the parent's coordinates, left to right."""
        c = self.ly.cell(inst.cell_index)
        r = db.Region(c.begin_shapes_rec(self.layer(ld))).merged()
        r.transform(inst.trans)
        out = [(b.left / UM, b.bottom / UM, b.right / UM, b.top / UM) for b in (p.bbox() for p in r.each())]
        return sorted(out)


class Mos:
    """A placed nmos/pmos PCell: its diffusion strips (S, D, S, ...) and gate fingers."""

    def __init__(self, d, cell, kind, x, y, w, l, ng=1):
        self.d, self.cell, self.kind = d, cell, kind
        self.inst = d.pcell(cell, kind, x, y, w=w, l=l, ng=ng)
        self.act = d.shapes_of(self.inst, ACTIV)
        self.y0, self.y1 = y, y + w / ng
        self.strips = [s for s in d.shapes_of(self.inst, M1)]
        self.gates = d.shapes_of(self.inst, GATPOLY)
        self.x0 = min(s[0] for s in self.act)
        self.x1 = max(s[2] for s in self.act)

    def sx(self, i):
        s = self.strips[i]
        return (s[0] + s[2]) / 2

    def gate_bar(self, top=True):
        """Join every finger by a poly bar above (or below) the diffusion, contacted on Metal1.
        Returns the y of the bar's Metal1 centre line."""
        d, c = self.d, self.cell
        g0, g1 = self.gates[0][0], self.gates[-1][2]
        if top:
            yc = self.y1 + 0.45
        else:
            yc = self.y0 - 0.45
        d.box(c, GATPOLY, g0 - 0.1, yc - 0.15, g1 + 0.1, yc + 0.15)
        for g in self.gates:
            d.box(c, GATPOLY, g[0], min(yc, g[1]), g[2], max(yc, g[3]))
        # one contact per finger, or per pair of fingers where the pitch is tight
        xs = [(g[0] + g[2]) / 2 for g in self.gates]
        if len(xs) == 1 and g1 - g0 < 0.3:
            d.box(c, GATPOLY, xs[0] - 0.15, yc - 0.15, xs[0] + 0.15, yc + 0.15)
        last = None
        for x in xs:
            if last is not None and x - last < 0.34:
                continue
            d.box(c, CONT, x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)
            last = x
        d.box(c, M1, min(xs) - 0.16, yc - 0.16, max(xs) + 0.16, yc + 0.16)
        return yc

    def strap(self, which, y, ld=M2):
        """Connect strips which ('s' even, 'd' odd, or a list of indices) by Via1 to a Metal2 strap at y."""
        d, c = self.d, self.cell
        idx = {"s": range(0, len(self.strips), 2), "d": range(1, len(self.strips), 2)}.get(which, which)
        xs = []
        for i in idx:
            x = self.sx(i)
            d.box(c, M1, x - 0.105, y - 0.225, x + 0.105, y + 0.225)
            d.via(c, x, y, M1, ld)
            xs.append(x)
        d.hwire(c, ld, min(xs), max(xs), y, 0.29)
        return min(xs), max(xs)


def tap_row(d, cell, x0, x1, y, net, nwell=False):
    """A substrate (or well) tie strip along x at y (centre), 0.36 um of diffusion, on Metal1."""
    n = int((x1 - x0 - 0.3) / 0.4)
    d.box(cell, ACTIV, x0, y - 0.18, x1, y + 0.18)
    for i in range(n):
        cx = x0 + 0.25 + 0.4 * i
        d.box(cell, CONT, cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
    d.box(cell, M1, x0 + 0.05, y - 0.13, x1 - 0.05, y + 0.13)
    if nwell:
        d.box(cell, NWELL, x0 - 0.31, y - 0.49, x1 + 0.31, y + 0.49)
    else:
        d.box(cell, PSD, x0 - 0.1, y - 0.28, x1 + 0.1, y + 0.28)


def draw_test_inverter(d):
    c = d.cell("inv_test")
    p = Mos(d, c, "pmos", 0, 2.0, 1.0, 0.13)
    n = Mos(d, c, "nmos", 0, 0.0, 0.5, 0.13)
    # gate: poly from nmos up to pmos
    g = n.gates[0]
    d.box(c, GATPOLY, g[0], n.y1, g[2], p.y0)
    d.box(c, GATPOLY, g[0] - 0.085, 1.1, g[2] + 0.085, 1.4)
    d.box(c, CONT, 0.325, 1.17, 0.485, 1.33)
    d.box(c, M1, 0.245, 1.09, 0.565, 1.41)
    # output: drains
    d.box(c, M1, n.strips[1][0], n.strips[1][1], n.strips[1][2], p.strips[1][3])
    tap_row(d, c, -0.5, 1.3, -0.8, "vss")
    tap_row(d, c, -0.5, 1.3, 3.9, "vdd", nwell=True)
    d.box(c, NWELL, -0.5, 1.65, 1.3, 3.6)
    d.box(c, M1, n.strips[0][0], -0.8, n.strips[0][2], n.strips[0][3])
    d.box(c, M1, p.strips[0][0], p.strips[0][1], p.strips[0][2], 3.9)
    d.pin(c, M1, 0.245, 1.09, 0.565, 1.41, "a")
    d.pin(c, M1, n.strips[1][0], 0.6, n.strips[1][2], 0.8, "y")
    d.pin(c, M1, -0.4, -0.9, 1.2, -0.7, "vss")
    d.pin(c, M1, -0.4, 3.8, 1.2, 4.0, "vdd")
    return c


def draw_test_mos(d):
    c = d.cell("mos_test")
    n = Mos(d, c, "nmos", 0, 0.0, 4.0, 0.13, ng=4)
    yg = n.gate_bar(top=True)
    n.strap("s", 0.25)
    n.strap("d", 0.75)
    k = Mos(d, c, "nmos", 0, -3.0, 1.2, 0.13, ng=4)
    k.gate_bar(top=False)
    k.strap("s", -2.85)
    k.strap("d", -2.85 + 0.3 - 0.15 + 0.0)
    d.via(c, 5.0, 0.0, M1, M4)
    d.box(c, M1, 4.7, -0.3, 5.3, 0.3)
    return c


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default="build/layout/slicer_pair.gds")
    ap.add_argument("--cell", default="slicer_pair")
    ap.add_argument("--png")
    a = ap.parse_args()
    d = Drawing()
    top = {"inv_test": draw_test_inverter, "mos_test": draw_test_mos}[a.cell](d)
    os.makedirs(os.path.dirname(a.out) or ".", exist_ok=True)
    d.ly.write(a.out)
    print("wrote", a.out, top.name, top.bbox())


if __name__ == "__main__":
    main()
