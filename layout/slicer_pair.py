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

# layers (GDS layer, datatype), with pins on datatype 2 and bare net labels on 25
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
        p = {k: (v if k in ("ng", "m") or isinstance(v, str) else "%gu" % v) for k, v in params.items()}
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


# ---- strongarm and sr_latch ----

# rows shared by both cells, so the pair abuts with its rails in line
SA_VSS_Y = 0.4        # ptap row and vss strap centre
SA_VDD_Y = 14.75      # ntap row and vdd strap centre
SA_RAIL_W = 0.8
SA_TOP = 15.24        # upper edge of the ntap row's NWell
SA_CONT_W = 0.16


def m1v(d, c, x, y1, y2, w=0.16):
    d.box(c, M1, x - w / 2, min(y1, y2), x + w / 2, max(y1, y2))


def m1h(d, c, x1, x2, y, w=0.16):
    d.box(c, M1, min(x1, x2), y - w / 2, max(x1, x2), y + w / 2)


def m2h(d, c, x1, x2, y, w=0.2):
    d.box(c, M2, min(x1, x2) - 0.1, y - w / 2, max(x1, x2) + 0.1, y + w / 2)


def m2v(d, c, x, y1, y2, w=0.2):
    d.box(c, M2, x - w / 2, min(y1, y2) - 0.1, x + w / 2, max(y1, y2) + 0.1)


def v12(d, c, x, y):
    d.via(c, x, y, M1, M2)


def poly_contact(d, c, x, y):
    """A contact on a 0.3 um poly pad with its Metal1 pad."""
    d.box(c, GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    d.box(c, CONT, x - SA_CONT_W / 2, y - SA_CONT_W / 2, x + SA_CONT_W / 2, y + SA_CONT_W / 2)
    d.box(c, M1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def rails(d, c, width):
    """ptap row under a vss strap at the bottom, ntap row under a vdd strap at the top."""
    tap_row(d, c, 0.3, width - 0.3, SA_VSS_Y, "vss")
    tap_row(d, c, 0.4, width - 0.4, SA_VDD_Y, "vdd", nwell=True)
    # Metal1 of the tap rows as tall as the via pads, so strips landing on them leave no notch
    d.box(c, M1, 0.35, SA_VSS_Y - 0.15, width - 0.35, SA_VSS_Y + 0.15)
    d.box(c, M1, 0.45, SA_VDD_Y - 0.15, width - 0.45, SA_VDD_Y + 0.15)
    # pSD and both straps run to the cell's edges, so copies abutted side by side or mirrored in y
    # merge with them instead of leaving gaps under the minimum spacing
    d.box(c, PSD, 0.0, 0.0, width, SA_VSS_Y + 0.28)
    for y, name, y0 in ((SA_VSS_Y, "vss", 0.0), (SA_VDD_Y, "vdd", SA_TOP - SA_RAIL_W)):
        x = 0.8
        while x < width - 0.7:
            v12(d, c, x, y)
            x += 1.0
        d.pin(c, M2, 0.0, y0, width, y0 + SA_RAIL_W, name)


def crossover(d, c, xc, y_lo, y_hi, dx):
    """Swap two tracks at the centre line x = xc. The net on y_lo left of the line continues on y_hi
    right of it through a Metal3 jog; the net on y_hi left of it drops to y_lo by a Metal2 jog on the
    line. The straps end at xc - dx, xc (upper left), xc (lower right) and xc + dx."""
    d.via(c, xc - dx, y_lo, M2, M3)
    d.via(c, xc + dx, y_hi, M2, M3)
    d.hwire(c, M3, xc - dx, xc + dx, y_lo)
    d.vwire(c, M3, xc + dx, y_lo, y_hi)
    m2v(d, c, xc, y_lo, y_hi)


def strongarm_half_roles(left):
    # halves left of the centre line start with a drain strip, those right of it with a source strip,
    # so the row is mirror-symmetric and the clock riser on the centre line sits between cs strips
    return "dsds" if left else "sdsd"


def draw_strongarm(d):
    c = d.cell("strongarm")

    # floor plan (um)
    row_x0 = 1.8                     # left of it: in pins and the two thr risers
    half_w, half_gap, centre_gap = 2.04, 0.3, 0.8
    xc = row_x0 + 4 * half_w + 3 * half_gap + centre_gap / 2
    width = 2 * xc
    tail_y = 1.2
    trk = {"in_n": 3.25, "in_p": 3.9, "thr_p": 4.55, "thr_n": 5.2}
    row_y = 6.1
    cs_y = row_y + 1.0
    # the integrating-node straps and the output tracks swap heights at the centre line: on each side
    # the own node is on the upper strap and the own output on the lower track
    di_lo, di_hi = 8.45, 9.05
    out_lo, out_hi = 11.4, 12.1

    def di_y(net, x):
        return di_hi if (net == "di_p") == (x < xc) else di_lo

    local_y = 9.65
    nlat_y = 9.9
    gate_y = out_hi
    plat_y = 12.5
    ck_y = 13.85
    pins = {}

    rails(d, c, width)

    # input and threshold pairs: each 12u device split into two ng=3 halves placed A C B D | C A D B.
    # The right half is the left one mirrored with p and n swapped, so every coupling into di_p has
    # its mirror image into di_n. A linear gradient still cancels in the decision, because each
    # side's pair of devices (mi_p with mth_n, mi_n with mth_p) has its centroid on the centre line.
    order = ["mi_p", "mth_p", "mi_n", "mth_n", "mth_p", "mi_p", "mth_n", "mi_n"]
    gate = {"mi_p": "in_p", "mi_n": "in_n", "mth_p": "thr_p", "mth_n": "thr_n"}
    drain = {"mi_p": "di_p", "mth_n": "di_p", "mi_n": "di_n", "mth_p": "di_n"}
    halves = []
    for i, dev in enumerate(order):
        left = i < 4
        x = row_x0 + i * (half_w + half_gap) + (0 if left else centre_gap - half_gap)
        m = Mos(d, c, "nmos", x, row_y, 6.0, 0.2, 3)
        roles = strongarm_half_roles(left)
        yb = m.gate_bar(top=False)
        xg = (m.gates[0][0] + m.gates[-1][2]) / 2
        m1v(d, c, xg, yb, trk[gate[dev]], 0.3)
        v12(d, c, xg, trk[gate[dev]])
        halves.append((dev, m, roles, xg))

    # gate tracks below the row
    for net, y in trk.items():
        xs = [h[3] for h in halves if gate[h[0]] == net]
        x_left = {"in_n": 0.4, "in_p": 1.3, "thr_p": 0.6, "thr_n": 1.25}[net]
        m2h(d, c, x_left, max(xs), y)

    # cs strap in the row, on every source strip
    cs_x = []
    for dev, m, roles, xg in halves:
        for k, r in enumerate(roles):
            if r == "s":
                cs_x.append(m.sx(k))
                v12(d, c, m.sx(k), cs_y)
    m2h(d, c, min(cs_x), max(cs_x), cs_y, 0.39)
    d.label(c, M2, xc, cs_y, "cs")

    # drains up to the two integrating-node straps, which cross over on the centre line
    di_x = {"di_p": [], "di_n": []}
    for dev, m, roles, xg in halves:
        net = drain[dev]
        for k, r in enumerate(roles):
            if r == "d":
                x = m.sx(k)
                m1v(d, c, x, m.y1, di_y(net, x) + 0.1)
                v12(d, c, x, di_y(net, x))
                di_x[net].append((x, m))
    span = [min(x for x, _ in di_x["di_p"] + di_x["di_n"]), max(x for x, _ in di_x["di_p"] + di_x["di_n"])]
    dx = 0.55
    m2h(d, c, span[0], xc - dx, di_lo)
    m2h(d, c, span[0], xc, di_hi)
    m2h(d, c, xc, span[1], di_lo)
    m2h(d, c, xc + dx, span[1], di_hi)
    crossover(d, c, xc, di_lo, di_hi, dx)
    # the crossover's right via and the next di_n drain via leave a notch in the strap: filled
    for x, _ in di_x["di_n"]:
        if 0 < x - (xc + dx) < 0.8:
            d.box(c, M2, xc + dx, di_hi - 0.195, x, di_hi + 0.195)
    for net in di_x:
        x = span[0] + 1.0
        d.label(c, M2, x, di_y(net, x), net)

    # tail: two ng=4 halves either side of the centre line, leaving it free for the clock riser
    tail_gap = 0.4
    tails = []
    for side in (-1, 1):
        x = xc - tail_gap - 2.34 if side < 0 else xc + tail_gap
        t = Mos(d, c, "nmos", x, tail_y, 4.0, 0.13, 4)
        yg = t.gate_bar(top=True)
        m1h(d, c, (t.gates[0][0] + t.gates[-1][2]) / 2, xc, yg, 0.32)
        for k in (0, 2, 4):
            m1v(d, c, t.sx(k), SA_VSS_Y, tail_y)
        for k in (1, 3):
            v12(d, c, t.sx(k), tail_y + 0.5)
        tails.append(t)

    # cs from the tail up to the row: M1 risers in the gaps beside the third and sixth halves,
    # crossing the gate tracks, then a Metal2 jog in the gap up to the row's cs strap
    for side in (-1, 1):
        xr = xc + side * (centre_gap / 2 + 2 * half_w + 1.5 * half_gap)
        t = tails[0 if side < 0 else 1]
        xin = t.sx(3) if side < 0 else t.sx(1)
        xout = t.sx(1) if side < 0 else t.sx(3)
        m2h(d, c, xr, xin, tail_y + 0.5)
        m2h(d, c, xin, xout, tail_y + 0.5)
        v12(d, c, xr, tail_y + 0.5)
        m1v(d, c, xr, tail_y + 0.5, row_y - 0.35, 0.2)
        v12(d, c, xr, row_y - 0.35)
        m2v(d, c, xr, row_y - 0.35, cs_y)
        xs_near = min(cs_x, key=lambda v: abs(v - xr))
        d.box(c, M2, min(xr - 0.1, xs_near), cs_y - 0.195, max(xr + 0.1, xs_near), cs_y + 0.195)

    # clock: pin between the tail halves, one riser on the centre line to the precharge track
    ck_pin_y = tail_y + 0.5
    v12(d, c, xc, ck_pin_y)
    d.pin(c, M2, xc - 0.3, ck_pin_y - 0.3, xc + 0.3, ck_pin_y + 0.3, "ck")
    pins["ck"] = (xc, ck_pin_y)
    m1v(d, c, xc, ck_pin_y, ck_y, 0.2)
    v12(d, c, xc, ck_y)

    # Latch, NMOS pair under the PMOS pair, one stack each side of the centre line. The gate fingers
    # run straight from NMOS to PMOS, and a poly bar in the gap takes them to a contact on the inner end.
    stack_gap = 0.9
    contact_dx = 0.3
    xk_off = stack_gap - contact_dx
    prech = {}
    vdd_x = []
    for side, p, n in ((-1, "p", "n"), (1, "n", "p")):
        x = xc - stack_gap - 2.34 if side < 0 else xc + stack_gap
        mn = Mos(d, c, "nmos", x, nlat_y, 4.0, 0.13, 4)
        mp = Mos(d, c, "pmos", x, plat_y, 4.0, 0.13, 4)
        own, other = "out_" + p, "out_" + n
        for g in mn.gates:
            d.box(c, GATPOLY, g[0], mn.y1, g[2], mp.y0)
        xk = xc + side * xk_off
        xf = mn.gates[0][0] if side < 0 else mn.gates[-1][2]
        d.box(c, GATPOLY, min(xf, xk), gate_y - 0.15, max(xf, xk), gate_y + 0.15)
        poly_contact(d, c, xk, gate_y)
        v12(d, c, xk, gate_y)
        # drains: NMOS to PMOS straight through the gap, on the own output track
        for k in (1, 3):
            m1v(d, c, mn.sx(k), mn.y1, mp.y0)
            v12(d, c, mn.sx(k), out_lo)
        # sources: PMOS up to the ntap row, NMOS down to a local di strap
        for k in (0, 2, 4):
            m1v(d, c, mp.sx(k), mp.y1, SA_VDD_Y)
            v12(d, c, mp.sx(k), plat_y + 0.7)
            vdd_x.append(mp.sx(k))
            m1v(d, c, mn.sx(k), local_y, mn.y0)
            v12(d, c, mn.sx(k), local_y)

        # precharge switches in the PMOS row, outside the latch PMOS: the output switch next to the
        # output it resets, the integrating-node switch outboard, dropping straight to its di strap
        po_x = x - 0.5 - 0.81 if side < 0 else x + 2.34 + 0.5
        pd_x = po_x - 0.5 - 0.81 if side < 0 else po_x + 0.81 + 0.5
        for name, px in (("po", po_x), ("pd", pd_x)):
            m = Mos(d, c, "pmos", px, plat_y, 1.0, 0.13, 1)
            kd, ks = (1, 0) if side < 0 else (0, 1)
            xd = m.sx(kd)
            m1v(d, c, m.sx(ks), m.y1, SA_VDD_Y)
            v12(d, c, m.sx(ks), plat_y + 0.7)
            vdd_x.append(m.sx(ks))
            g = m.gates[0]
            d.box(c, GATPOLY, g[0], m.y1, g[2], ck_y + 0.15)
            d.box(c, GATPOLY, min(g[0], xd - 0.15), ck_y - 0.15, max(g[2], xd + 0.15), ck_y + 0.15)
            poly_contact(d, c, xd, ck_y)
            v12(d, c, xd, ck_y)
            prech[(name, side)] = (m, xd)
        m_po, xd_po = prech[("po", side)]
        m1v(d, c, xd_po, m_po.y0, out_lo)
        v12(d, c, xd_po, out_lo)
        m_pd, xd_pd = prech[("pd", side)]
        m1v(d, c, xd_pd, m_pd.y0, local_y)
        v12(d, c, xd_pd, local_y)
        xs = [xd_pd] + [mn.sx(k) for k in (0, 2, 4)]
        m2h(d, c, min(xs), max(xs), local_y, 0.39)

        # The local strap goes down to the row's di strap through one extended drain strip of its
        # own node. A strip right under a latch source strip is merged with it, any other needs 0.5 um clear.
        net = "di_" + p
        cands = [xx for xx, _ in di_x[net] if min(xs) - 0.1 < xx < max(xs) + 0.1]
        gap = {xx: min(abs(xx - s) for s in xs) for xx in cands}
        xe = min((xx for xx in cands if gap[xx] <= 0.1 or gap[xx] >= 0.5), key=lambda v: gap[v] > 0.1)
        m1v(d, c, xe, di_y(net, xe), local_y)
        if gap[xe] <= 0.1:
            xs_near = min(xs, key=lambda s: abs(s - xe))
            d.box(c, M1, min(xe, xs_near) - 0.15, local_y - 0.15, max(xe, xs_near) + 0.15, local_y + 0.15)
        else:
            v12(d, c, xe, local_y)

    # output tracks: each output drains into the lower track on its own side and gates the other side
    # from the upper one, so the tracks cross over on the centre line. Their far ends mirror each other:
    # pins at the right edge, bare pads of the same size at the left edge
    x_right = width - 0.4
    m2h(d, c, 2 * xc - x_right, xc - xk_off, out_lo)
    m2h(d, c, 2 * xc - x_right + 0.8, xc, out_hi)
    m2h(d, c, xc, x_right, out_lo)
    m2h(d, c, xc + xk_off, x_right - 0.8, out_hi)
    crossover(d, c, xc, out_lo, out_hi, xk_off)
    d.pin(c, M2, x_right - 1.1, out_hi - 0.3, x_right - 0.5, out_hi + 0.3, "out_p")
    d.pin(c, M2, x_right - 0.3, out_lo - 0.3, x_right + 0.3, out_lo + 0.3, "out_n")
    for x, y in ((2 * xc - x_right + 0.8, out_hi), (2 * xc - x_right, out_lo)):
        d.box(c, M2, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    pins["out_p"] = (x_right - 0.8, out_hi)
    pins["out_n"] = (x_right, out_lo)

    # vdd strap along the PMOS row: it screens the output tracks from the clock track above. Without
    # it the extracted clock coupling was 0.46 fF into the upper output track and 0.19 fF into the lower
    m2h(d, c, min(vdd_x), max(vdd_x), plat_y + 0.7)

    # precharge clock track over the PMOS row
    m2h(d, c, prech[("pd", -1)][1], prech[("pd", 1)][1], ck_y)

    # NWell over the PMOS row and the ntap row. One pSD covers the PMOS row, because the PCells' own
    # pSD would leave gaps under the 0.31 um minimum between neighbours.
    pmos_x = [prech[("pd", -1)][0].x0, prech[("pd", 1)][0].x1]
    d.box(c, PSD, pmos_x[0] - 0.18, plat_y - 0.3, pmos_x[1] + 0.18, plat_y + 1.3)
    d.box(c, NWELL, 0.0, plat_y - 0.31, width, SA_TOP)

    # input pins at the left edge
    d.pin(c, M2, 0.1, trk["in_n"] - 0.3, 0.7, trk["in_n"] + 0.3, "in_n")
    d.pin(c, M2, 1.0, trk["in_p"] - 0.3, 1.6, trk["in_p"] + 0.3, "in_p")
    pins["in_n"] = (0.4, trk["in_n"])
    pins["in_p"] = (1.3, trk["in_p"])

    # threshold risers on Metal1 along the very edge, under the output pads and clear of the row's
    # first drains (at 1.25 um the thr_n riser took 0.23 fF more from di_p than thr_p took from di_n)
    for net, x, xr, y in (("thr_p", 0.6, 0.65, 12.9), ("thr_n", 1.25, 0.2, 13.75)):
        m2h(d, c, xr, x, trk[net])
        v12(d, c, xr, trk[net])
        m1v(d, c, xr, trk[net], y)
        xv = max(x, xr)
        m1h(d, c, xr, xv, y, 0.3)
        v12(d, c, xv, y)
        d.pin(c, M2, x - 0.3, y - 0.3, x + 0.3, y + 0.3, net)
        pins[net] = (x, y)

    pins["vss"] = (xc, SA_VSS_Y)
    pins["vdd"] = (xc, SA_TOP - SA_RAIL_W / 2)
    return c, pins


def draw_sr_latch(d):
    c = d.cell("sr_latch")
    width = 11.5
    n_y, p_y = 1.2, 7.6
    # s_n and r_n reach their gates on Metal3 below a vss track that screens them from s and r
    trk = {"s_n": 3.3, "r_n": 3.85, "s": 4.95, "r": 5.5, "q": 6.2, "q_n": 6.9}
    shield_y = 4.4
    riser_x = {"s_n": 0.4, "r_n": 0.95}
    pins = {}
    rails(d, c, width)

    # one column a gate input: NMOS below, PMOS above, one poly finger straight through the channel,
    # contacted over the source strip (that strip carries a rail or an inner node and stays out of it).
    # The two input inverters are alike, contact on the left and drain on the right, each between two
    # vss shields, so s_n and r_n see the same neighbours. With r_n's riser next to the set
    # inverter's drain, out_n took 0.37 fF from s against 0.03 fF from out_p to r, and the StrongARM
    # behaved as if offset.
    cols = [
        # name, nmos w, pmos w, gate, nmos drain, pmos right strip, drain line up to the PMOS
        ("is", 1.6, 1.2, "s_n", "s", "vdd", True),      # xis_n, xis_p
        ("ir", 1.6, 1.2, "r_n", "r", "vdd", True),      # xir_n, xir_p
        ("a1", 1.6, 6.0, "s", "q_n", "na", True),       # xa_n1, xa_p2
        ("a2", 0.8, 6.0, "q", "q_n", "vdd", False),     # xa_n2, xa_p1 (left strip na)
        ("b1", 1.6, 2.0, "r", "q", "nb", True),         # xb_n1, xb_p2
        ("b2", 0.8, 2.0, "q_n", "q", "vdd", False),     # xb_n2, xb_p1 (left strip nb)
    ]
    col_x = [1.8, 3.95, 6.1, 7.51, 8.92, 10.33]
    shield_x = [1.6, 3.28, 3.75, 5.43]
    strips = {}
    track_x = {}
    for i, (name, wn, wp, g, nd, pr, full) in enumerate(cols):
        x = col_x[i]
        mn = Mos(d, c, "nmos", x, n_y, wn, 0.13, 1)
        mp = Mos(d, c, "pmos", x, p_y, wp, 0.13, 1)
        xl, xr = mn.sx(0), mn.sx(1)
        xk = xr
        if name in ("is", "ir"):
            # contact just inside the source strip, clear of the shield on the left
            xl, xr = xr, xl
            xk = xr + 0.08
        gx = mn.gates[0]
        d.box(c, GATPOLY, gx[0], mn.y1, gx[2], mp.y0)
        d.box(c, GATPOLY, min(gx[0], xk - 0.15), trk[g] - 0.15, max(gx[2], xk + 0.15), trk[g] + 0.15)
        poly_contact(d, c, xk, trk[g])
        d.via(c, xk, trk[g], M1, M3 if name in ("is", "ir") else M2)
        # NMOS source to the ptap row
        m1v(d, c, xr, SA_VSS_Y, mn.y0)
        # drain line: NMOS drain to the PMOS drain, or just up to its track
        if full:
            m1v(d, c, xl, mn.y1, mp.y0)
        else:
            m1v(d, c, xl, mn.y1, trk[nd])
        v12(d, c, xl, trk[nd])
        if pr == "vdd" and name in ("is", "ir"):
            # up to vdd from the drain side, leaving the strip next to the input risers short
            m1v(d, c, xr, mp.y1, mp.y1 + 0.38)
            m1h(d, c, xr - 0.08, xl + 0.08, mp.y1 + 0.3)
            m1v(d, c, xl, mp.y1 + 0.22, SA_VDD_Y)
        elif pr == "vdd":
            m1v(d, c, xr, mp.y1, SA_VDD_Y)
        strips[name] = (mp, xl, xr)
        track_x.setdefault(g, []).append(xk)
        track_x.setdefault(nd, []).append(xl)

    for x in shield_x:
        m1v(d, c, x, SA_VSS_Y, p_y - 0.3)
        if x in (shield_x[1], shield_x[3]):
            v12(d, c, x, shield_y)
    m2h(d, c, 1.75, shield_x[-1], shield_y)

    # series PMOS: inner node joined over the top of the pair
    for a, b in (("a1", "a2"), ("b1", "b2")):
        mp, _, xr = strips[a]
        mq, xl, _ = strips[b]
        y = mp.y1 + 0.3
        m1v(d, c, xr, mp.y1, y + 0.08)
        m1v(d, c, xl, mq.y1, y + 0.08)
        m1h(d, c, xr - 0.08, xl + 0.08, y)
        d.label(c, M1, (xr + xl) / 2, y, "na" if a == "a1" else "nb")

    # tracks in the channel
    x_right = width - 0.4
    for net, y in trk.items():
        xs = track_x[net]
        lo = riser_x.get(net, min(xs))
        hi = x_right if net in ("q", "q_n") else max(xs)
        if net in ("s_n", "r_n"):
            # inputs cross the set inverter on Metal3, over its drain line
            d.via(c, lo, y, M2, M3)
            d.hwire(c, M3, lo, hi, y)
        else:
            m2h(d, c, lo, hi, y)

    # Load trim on s_n, 2.7 um of Metal2 below its track. The extraction still gives r_n 0.08 fF of
    # coupling to s with no mirror image, and 0.12 fF more load than s_n. Without the trim the
    # StrongARM resolved a zero 36 ps later than a one at ss_cold. The length was set on the resolve
    # bench, where 2.2 um left a zero 14 ps late and 3.2 um made it 13 ps early.
    y_trim = 1.15
    m2v(d, c, riser_x["s_n"], y_trim, trk["s_n"])
    m2h(d, c, riser_x["s_n"], riser_x["s_n"] + 2.7 - (trk["s_n"] - y_trim), y_trim)

    # input pins at the heights of the StrongARM's out_p and out_n pins, so the two cells join
    # by a short straight jumper across the boundary. r_n's riser runs at 0.95 um, clear of the set
    # inverter's PMOS.
    for net, x, y in (("s_n", 0.4, 12.1), ("r_n", 1.3, 11.4)):
        xr = riser_x[net]
        m2h(d, c, xr, x, y)
        m2v(d, c, xr, trk[net], y)
        d.pin(c, M2, x - 0.3, y - 0.3, x + 0.3, y + 0.3, net)
        pins[net] = (x, y)
    d.pin(c, M2, x_right - 1.1, trk["q"] - 0.3, x_right - 0.5, trk["q"] + 0.3, "q")
    d.pin(c, M2, x_right - 0.3, trk["q_n"] - 0.3, x_right + 0.3, trk["q_n"] + 0.3, "q_n")
    pins.update({"q": (x_right - 0.8, trk["q"]), "q_n": (x_right, trk["q_n"]),
                 "vss": (width / 2, SA_VSS_Y), "vdd": (width / 2, SA_TOP - SA_RAIL_W / 2)})

    d.box(c, NWELL, 0.0, p_y - 0.31, width, SA_TOP)
    d.box(c, PSD, col_x[0] - 0.18, p_y - 0.3, col_x[-1] + 0.81 + 0.18, p_y + 6.3)
    return c, pins


# ---- slicer_dac ----

# divider lengths, from the schematic's parameters at k = 1 and the rppd fit of circuits/rppd_fit.inc
RPPD_OHM_UM, RPPD_OHM_HEADS = 256.9, 70.2
DAC_K = 1
DAC_RTH = DAC_K * 5000.0
DAC_ACM = 0.6875 + 0.0776 * DAC_K
DAC_LR1 = round((DAC_RTH / DAC_ACM - RPPD_OHM_HEADS) / RPPD_OHM_UM / 0.005) * 0.005
DAC_LR2 = round((DAC_RTH / (1 - DAC_ACM) - RPPD_OHM_HEADS) / RPPD_OHM_UM / 0.005) * 0.005

DAC_W = 84.8            # cell width, set by the R2 bodies
DAC_XC = DAC_W / 2          # axis of the threshold pair
DAC_SINK_L, DAC_SINK_W = 4.0, 0.5
DAC_SW_L, DAC_SW_W = 0.13, 0.3
DAC_GAP = 0.4           # between sink PCells
DAC_X_THR = 0.4         # thr_p line, thr_n mirrored
DAC_X_VSS = 1.3         # vss line, mirrored

class Dac:
    def __init__(self, d):
        self.d = d
        self.c = d.cell("slicer_dac")
        self.vsegs = []     # Metal1 verticals that tap rows must leave room for
        self.pins = {}

    # primitives

    def vline(self, x, y1, y2, w=0.16, block=True):
        self.d.vwire(self.c, M1, x, y1, y2, w)
        if block:
            self.vsegs.append((x, min(y1, y2), max(y1, y2), max(w / 2, 0.15)))

    def v12(self, x, y):
        self.d.via(self.c, x, y, M1, M2)

    def stack(self, x, y, top):
        """Via stack from Metal2 up to Metal5 (top=M5) or TopMetal1."""
        self.d.via(self.c, x, y, M2, top)

    def bar(self, mos, gates, yc, contacts, ext_left=0.1, ext_right=0.1, pads_only=False):
        """Poly bar joining gate fingers `gates` at yc, contacted at fingers `contacts`.
        Returns the x of the contacts."""
        d, c = self.d, self.c
        g = [mos.gates[i] for i in gates]
        d.box(c, GATPOLY, g[0][0] - ext_left, yc - 0.15, g[-1][2] + ext_right, yc + 0.15)
        for b in g:
            d.box(c, GATPOLY, b[0], min(yc, b[1]), b[2], max(yc, b[3]))
        xs = []
        for i in contacts:
            b = mos.gates[i]
            x = (b[0] + b[2]) / 2
            d.box(c, CONT, x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)
            xs.append(x)
        if pads_only:
            for x in xs:
                d.box(c, M1, x - 0.16, yc - 0.16, x + 0.16, yc + 0.16)
        else:
            d.box(c, M1, min(xs) - 0.16, yc - 0.16, max(xs) + 0.16, yc + 0.16)
        return xs

    def strip_to(self, mos, i, y, via=True, w=0.16):
        """Extend strip i on Metal1 to y, with a Via1 there."""
        x = mos.sx(i)
        s = mos.strips[i]
        self.d.box(self.c, M1, x - w / 2, min(y, s[1]), x + w / 2, max(y, s[3]))
        if via:
            self.v12(x, y)
        return x

    def tap(self, x0, x1, y, nwell=False, vias=None):
        """A tie row with its Metal1 broken wherever a recorded vertical crosses it."""
        d, c = self.d, self.c
        d.box(c, ACTIV, x0, y - 0.18, x1, y + 0.18)
        if nwell:
            d.box(c, NWELL, x0 - 0.31, y - 0.49, x1 + 0.31, y + 0.49)
        else:
            d.box(c, PSD, x0 - 0.05, y - 0.23, x1 + 0.05, y + 0.23)
        cuts = sorted((x - h - 0.18, x + h + 0.18) for x, y1, y2, h in self.vsegs
                      if y1 < y + 0.15 + 0.18 and y2 > y - 0.15 - 0.18)
        free, start = [], x0 + 0.05
        for a, b in cuts:
            if a > start:
                free.append((start, min(a, x1 - 0.05)))
            start = max(start, b)
        if start < x1 - 0.05:
            free.append((start, x1 - 0.05))
        for a, b in free:
            if b - a < 0.36:
                continue
            d.box(c, M1, a, y - 0.15, b, y + 0.15)
            n = int((b - a - 0.1) / 0.36)
            for k in range(n):
                cx = a + 0.13 + 0.36 * k
                if cx + 0.08 < b - 0.05 and cx - 0.08 > max(a, x0 + 0.07):
                    d.box(c, CONT, cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
            if vias:
                x = round((a + b) / 2 / 0.005) * 0.005
                if b - a > 0.5:
                    self.v12(x, y)
        return free

    def resistor(self, x0, y, l):
        """rppd w = 1u laid along x, body from x0 to x0 + l centred on y; head centres."""
        d = self.d
        p = {"w": "1u", "l": "%gu" % l}
        pc = d.ly.create_cell("rppd", "SG13_dev", p)
        self.c.insert(db.CellInstArray(pc.cell_index(), db.Trans(3, False, nm(x0), nm(y + 0.5))))
        return (x0 - 0.28, y), (x0 + l + 0.28, y)

    def mim(self, x, y, size):
        d = self.d
        pc = d.ly.create_cell("cmim", "SG13_dev", {"w": "%gu" % size, "l": "%gu" % size})
        self.c.insert(db.CellInstArray(pc.cell_index(), db.Trans(nm(x), nm(y))))

    def pin(self, name, x, y):
        self.d.pin(self.c, M2, x - 0.3, y - 0.3, x + 0.3, y + 0.3, name)
        self.pins[name] = (x, y)


def sink_rows(dac, y_base):
    """Unit sink array, nine rows mirrored about the middle one. Returns (rows, top tie row y)."""
    # Bit 6 in rows 0, 2, 6, 8, bit 5 in rows 1, 7 and bit 4 in row 4 share the array's centroid.
    # Rows 5 to 8 are flipped so the row spacing is symmetric about row 4 as well.
    # row pitch: full rows 2.0, rows holding six nets 4.7 (five more tracks beside the diffusion)
    kinds = ["bit6", "bit5", "bit6", "mixA", "bit4", "mixB", "bit6", "bit5", "bit6"]
    centres = [y_base + 0.8]
    for k in range(1, 9):
        step = 4.7 if kinds[k] in ("mixA",) or kinds[k - 1] == "mixB" else 2.0
        centres.append(centres[-1] + step)
    rows = []
    for r, kind in enumerate(kinds):
        flip = r > 4
        rows.append(sink_row(dac, kind, centres[r], flip))
    return rows, centres[8] + 0.8


# A mixed row holds the binary bits whose units cannot fill a row, with the vc stack's sinks
# (xq, xvb) at the ends. b1 and the single units b0 / sf swap places in the second copy, so b1's
# centroid lands on the axis.
DAC_MIX_A = [("va", 1), ("pl", 1), ("s3", 2), ("s2", 1), ("s1", 1), ("s0", 1), ("s2", 1), ("s3", 2), ("pl", 1), ("va", 1)]
DAC_MIX_B = [("va", 1), ("pl", 1), ("s3", 2), ("s2", 1), ("sf", 1), ("s1", 1), ("s2", 1), ("s3", 2), ("pl", 1), ("va", 1)]
DAC_MIX_TRACK = {"s3": 0, "s2": 1, "s1": 2, "pl": 3, "va": 4, "s0": 5, "sf": 5}


def sink_row(dac, kind, cy, flip):
    d, c = dac.d, dac.c
    sgn = -1 if flip else 1
    y0 = cy - DAC_SINK_W / 2
    unit = lambda n: n * (DAC_SINK_L + 0.38) + 0.3  # noqa: E731
    if kind.startswith("bit"):
        groups = [("s" + kind[3], 16)]
    else:
        groups = DAC_MIX_A if kind == "mixA" else DAC_MIX_B
    widths = [unit(1)] + [unit(n) for _, n in groups] + [unit(1)]
    span = sum(widths) + DAC_GAP * (len(widths) - 1)
    x = DAC_XC - span / 2
    yc = cy + sgn * 0.7          # gate bar
    yb = cy - sgn * (0.8 if kind.startswith("bit") else 3.5)   # ptap row
    row = {"ptap": yb, "gate": yc, "tracks": {}, "devices": []}
    track_x = {}
    iunit_x = []
    for gi, wdt in enumerate(widths):
        dummy = gi == 0 or gi == len(widths) - 1
        net, n = ("dummy", 1) if dummy else groups[gi - 1]
        m = Mos(d, c, "nmos", x, y0, DAC_SINK_W * n, DAC_SINK_L, n)
        row["devices"].append((net, m))
        nstrip = len(m.strips)
        left_side = (m.x0 + m.x1) / 2 < DAC_XC
        if n == 1:
            # single units keep their drain towards the axis (mirror image left to right)
            drains = [1] if left_side else [0]
        else:
            drains = list(range(1, nstrip, 2))
        if dummy:
            # gate, source and drain on vss: the outer strip also contacts the gate bar
            outer = 0 if left_side else nstrip - 1
            ox = m.sx(outer)
            g = m.gates[0]
            d.box(c, GATPOLY, min(g[0] - 0.1, ox - 0.15), yc - 0.15, max(g[2] + 0.1, ox + 0.15), yc + 0.15)
            d.box(c, GATPOLY, g[0], min(yc, g[1]), g[2], max(yc, g[3]))
            d.box(c, CONT, ox - 0.08, yc - 0.08, ox + 0.08, yc + 0.08)
            d.box(c, M1, ox - 0.16, yc - 0.16, ox + 0.16, yc + 0.16)
            d.box(c, M1, ox - 0.08, min(yc, cy), ox + 0.08, max(yc, cy))
            for i in range(nstrip):
                dac.strip_to(m, i, yb, via=False)
        elif net == "va":
            # xvb is a diode: its drain strip contacts its own gate bar
            dx = m.sx(drains[0])
            g = m.gates[0]
            d.box(c, GATPOLY, min(g[0] - 0.1, dx - 0.15), yc - 0.15, max(g[2] + 0.1, dx + 0.15), yc + 0.15)
            d.box(c, GATPOLY, g[0], min(yc, g[1]), g[2], max(yc, g[3]))
            d.box(c, CONT, dx - 0.08, yc - 0.08, dx + 0.08, yc + 0.08)
            d.box(c, M1, dx - 0.16, yc - 0.16, dx + 0.16, yc + 0.16)
            d.box(c, M1, dx - 0.08, min(yc, cy), dx + 0.08, max(yc, cy))
        else:
            contacts = list(range(0, n, 4)) if n > 4 else list(range(n))
            xs = dac.bar(m, list(range(n)), yc, contacts, pads_only=True)
            for xg in xs:
                dac.v12(xg, yc)
            iunit_x += xs
        if not dummy:
            j = 0 if kind.startswith("bit") else DAC_MIX_TRACK[net]
            ty = cy - sgn * 0.6 * j
            for i in range(nstrip):
                if i in drains:
                    dac.strip_to(m, i, ty)
                    track_x.setdefault(net, []).append(m.sx(i))
                    row["tracks"][net] = ty
                else:
                    dac.strip_to(m, i, yb, via=False)
        x += wdt + DAC_GAP
    row["track_x"] = track_x
    row["iunit_x"] = iunit_x
    return row


def draw_slicer_dac(d):
    dac = Dac(d)
    c = dac.c
    pins = dac.pins

    # dividers: the two 83 um R2 bodies set the cell's width and lie under everything, mirrored
    # left to right so thr_p and thr_n reach them alike
    x_r2 = round((DAC_W - DAC_LR2) / 2 / 0.005) * 0.005
    y_r2p, y_r2n = 1.6, 3.6
    r2p = dac.resistor(x_r2, y_r2p, DAC_LR2)     # thr_p at left, vss at right
    r2n = dac.resistor(x_r2, y_r2n, DAC_LR2)     # vss at left, thr_n at right
    y_vss0 = 5.3
    y_thr = 6.6

    # unit sink array over the vss strap
    rows, y_arr = sink_rows(dac, 7.4)

    # vertical lines out of the array run over the full rows' end dummies, where no strip is
    full = rows[0]
    dl, dr = full["devices"][0][1], full["devices"][-1][1]
    zone_l = (dl.strips[0][2] + 0.33, dl.strips[1][0] - 0.33)
    zone_r = (dr.strips[0][2] + 0.33, dr.strips[1][0] - 0.33)

    # switch row L (bit 6) right over the array, row U (bits 0 to 5, xva, xwf) above it, with a
    # band between them where the array's lines jog to U's gaps
    y0_L = y_arr + 1.0
    y_jog = [y0_L + 1.3 + 0.6 * k for k in range(4)]
    y0_U = y_jog[-1] + 0.6 + 1.05
    # In U, bits 0 to 4 left of the axis and bit 5 right of it leave a gap on the axis, through
    # which bit 6's gate lines reach the two halves of L. Each pair's source line comes up in the
    # gap to its left (bits 0 to 4) or right (bit 5, xva, xwf).
    u_left = [("b0", 2), ("b1", 4), ("b2", 8), ("b3", 16), ("b4", 32)]
    u_gaps = [1.2, 1.2, 1.5, 1.2]    # the third also passes iunit
    width = lambda ng: ng * 0.51 + 0.3  # noqa: E731
    x = DAC_XC - 0.6 - sum(width(n) for _, n in u_left) - sum(u_gaps)
    u_x = {}
    for (name, n), g in zip(u_left, u_gaps + [0]):
        u_x[name] = x
        x += width(n) + g
    u_x["b5"] = DAC_XC + 0.6
    u_x["va"] = u_x["b5"] + width(64) + 1.5
    u_x["f"] = u_x["va"] + width(4) + 1.2
    stub = {
        "s0": u_x["b0"] - 0.5,
        "s1": u_x["b0"] + width(2) + 0.6,
        "s2": u_x["b1"] + width(4) + 0.6,
        "iunit": u_x["b2"] + width(8) + 0.5,
        "s3": u_x["b2"] + width(8) + 1.0,
        "s4": u_x["b3"] + width(16) + 0.6,
        "s5": u_x["b5"] + width(64) + 0.5,
        "pl": u_x["b5"] + width(64) + 1.0,
        "va": u_x["va"] + width(4) + 0.6,
        "sf": u_x["f"] + width(1) + 0.5,
    }
    # lines through the array: s0, s1 and va run straight to their stubs, the rest jog once
    line_x = {"s0": stub["s0"], "s1": stub["s1"], "va": stub["va"]}
    free_l = [stub["s0"] + 0.45 * k for k in range(1, 5)] + [stub["s1"] + 0.45]
    for net, xl in zip(["s4", "iunit", "s3", "s2", "s6"], free_l):
        line_x[net] = xl
    free_r = [zone_r[0] + 0.05, zone_r[0] + 0.5, zone_r[1] - 0.45]
    for net, xr in zip(["s5", "pl", "sf"], free_r):
        line_x[net] = xr
    for net, xl in line_x.items():
        lo, hi = (zone_l if xl < DAC_XC else zone_r)
        assert lo - 1e-6 <= xl <= hi + 1e-6, (net, xl, lo, hi)

    # array tracks to their lines
    lowest = {}
    for row in rows:
        for net, ty in row["tracks"].items():
            xs = row["track_x"][net] + [line_x[net]]
            d.hwire(c, M2, min(xs), max(xs), ty, 0.29)
            dac.v12(line_x[net], ty)
            lowest[net] = min(lowest.get(net, 1e9), ty)
        xs = row["iunit_x"] + [line_x["iunit"]]
        d.hwire(c, M2, min(xs), max(xs), row["gate"], 0.29)
        dac.v12(line_x["iunit"], row["gate"])
        lowest["iunit"] = min(lowest.get("iunit", 1e9), row["gate"])

    # switch row L: bit 6, its left half xw6a (thr_p, c6h), right half xw6b (thr_n, c6b)
    L = Mos(d, c, "nmos", DAC_XC - width(128) / 2, y0_L, DAC_SW_W * 128, DAC_SW_L, 128)
    # both halves' drains on one track, split at the axis: thr_p and thr_n mirror each other
    yS_L, yP_L, yG_L = y0_L + 0.15, y0_L - 0.45, y0_L + 0.75
    yN_L = yP_L
    sw_xs = switch_pair(dac, L, 64, yS_L, left_track=yP_L, right_track=yN_L)
    dac.bar(L, list(range(64)), yG_L, list(range(64)), ext_right=0.09)
    dac.bar(L, list(range(64, 128)), yG_L, list(range(64, 128)), ext_left=0.09)
    d.hwire(c, M2, line_x["s6"], L.sx(0), yS_L, 0.29)
    dac.v12(line_x["s6"], yS_L)
    dac.vline(line_x["s6"], lowest["s6"], yS_L)
    d.hwire(c, M2, DAC_X_THR, max(sw_xs[0]), yP_L, 0.29)
    d.hwire(c, M2, min(sw_xs[1]), DAC_W - DAC_X_THR, yN_L, 0.29)
    dac.v12(DAC_X_THR, yP_L)
    dac.v12(DAC_W - DAC_X_THR, yN_L)

    # switch row U: the source strap between the drain tracks, thr_n on the upper one
    yN_U, yS_U, yP_U, yG_U = y0_U + 0.15, y0_U - 0.45, y0_U - 1.05, y0_U + 0.75
    pairs = {}
    thr_p_x, thr_n_x = [], []
    for name, n in u_left + [("b5", 64)]:
        m = Mos(d, c, "nmos", u_x[name], y0_U, DAC_SW_W * n, DAC_SW_L, n)
        h = n // 2
        xs = switch_pair(dac, m, h, yS_U, left_track=yP_U, right_track=yN_U)
        thr_p_x += xs[0]
        thr_n_x += xs[1]
        pairs[name] = m
        net = "s" + name[1]
        d.hwire(c, M2, min(m.sx(0), stub[net]), max(m.sx(len(m.strips) - 1), stub[net]), yS_U, 0.29)
        dac.v12(stub[net], yS_U)
    # xva: drain and gate on vc, source va
    va = Mos(d, c, "nmos", u_x["va"], y0_U, DAC_SW_W * 4, DAC_SW_L, 4)
    for i in range(0, 5, 2):
        dac.strip_to(va, i, yS_U)
    for i in (1, 3):
        dac.strip_to(va, i, yG_U, via=False)
    d.hwire(c, M2, va.sx(0), stub["va"], yS_U, 0.29)
    dac.v12(stub["va"], yS_U)
    # xwf: drain thr_p, gate vc, source sf
    f = Mos(d, c, "nmos", u_x["f"], y0_U, DAC_SW_W, DAC_SW_L, 1)
    dac.strip_to(f, 0, yP_U)
    thr_p_x.append(f.sx(0))
    dac.strip_to(f, 1, yS_U)
    d.hwire(c, M2, f.sx(1), stub["sf"], yS_U, 0.29)
    dac.v12(stub["sf"], yS_U)
    bva = dac.bar(va, [0, 1, 2, 3], yG_U, [0, 1, 2, 3])
    bf = dac.bar(f, [0], yG_U, [0], ext_left=0.2, ext_right=0.1)
    d.hwire(c, M1, bva[0], bf[0], yG_U, 0.32)
    d.hwire(c, M2, DAC_X_THR, max(thr_p_x), yP_U, 0.29)
    d.hwire(c, M2, min(thr_n_x), DAC_W - DAC_X_THR, yN_U, 0.29)
    dac.v12(DAC_X_THR, yP_U)
    dac.v12(DAC_W - DAC_X_THR, yN_U)

    # lines from the array up to U, jogging in the band between the rows
    jog_order = {"s4": 0, "iunit": 1, "s3": 2, "s2": 3, "s5": 0, "pl": 1, "sf": 2}
    tops = {net: yS_U for net in stub}
    # the inverters' ptap and vss strap sit 0.85 over U's gate bar: at 0.55 the strap added
    # 4.5 fF to the thr_n track below it, at 0.85 thr_p and thr_n extract within 0.2 fF
    y_inv = yG_U + 0.85
    y_n = y_inv + 0.65
    y_in = y_n + 0.65
    y_p = y_n + 1.5
    y_vc = y_p + 0.85
    y_ntap = y_vc + 0.85
    y_r1 = y_ntap + 1.7
    y_pin = y_r1 + 1.2
    tops["pl"] = y_p - 0.45
    tops["iunit"] = y_pin
    for net, xl in line_x.items():
        if net == "s6":
            continue
        if net in jog_order:
            yj = y_jog[jog_order[net]]
            dac.vline(xl, lowest[net], yj)
            dac.v12(xl, yj)
            d.hwire(c, M2, xl, stub[net], yj, 0.29)
            dac.v12(stub[net], yj)
            dac.vline(stub[net], yj, tops[net])
        else:
            dac.vline(xl, lowest[net], tops[net])

    # code inverters on vc, a pair right over each switch pair, so each output drops straight
    # onto its gate bar: cNb drives the left half (thr_p), cNh the right half (thr_n)
    for name in ["b0", "b1", "b2", "b3", "b4", "b5"]:
        m = pairs[name]
        n = len(m.gates) // 2
        xm = m.sx(n)
        xb = xm - 1.41
        ob, ib = inverter(dac, xb, y_n, y_p, y_vc, y_inv, False)
        oh, ih = inverter(dac, xb + 1.5, y_n, y_p, y_vc, y_inv, False)
        d.hwire(c, M1, ob, ih, y_in, 0.32)
        # gate bars of the two halves, reached by the outputs
        gl = dac.bar(m, list(range(n)), yG_U, list(range(n)), ext_right=0.09)
        gr = dac.bar(m, list(range(n, 2 * n)), yG_U, list(range(n, 2 * n)), ext_left=0.09)
        d.hwire(c, M1, min(ob, gl[0]), gl[-1], yG_U, 0.32)
        d.hwire(c, M1, gr[0], max(oh, gr[-1]), yG_U, 0.32)
        dac.vline(ob, yG_U, y_n)
        dac.vline(oh, yG_U, y_n)
        k = name[1]
        dac.vline(ib, y_in, y_pin)
        dac.pin("c" + k, ib, y_pin)
        dac.v12(ib, y_pin)
    # bit 6 drives row L through the centre gap of U
    oh6, ih6 = inverter(dac, DAC_XC - 0.96, y_n, y_p, y_vc, y_inv, False)
    ob6, ib6 = inverter(dac, DAC_XC + 0.15, y_n, y_p, y_vc, y_inv, True)
    dac.vline(oh6, yG_L, y_n)
    dac.vline(ob6, yG_L, y_n)
    d.hwire(c, M2, ih6, ob6, y_in, 0.29)
    dac.v12(ih6, y_in)
    dac.v12(ob6, y_in)
    dac.vline(ib6, y_in, y_pin)
    dac.pin("c6", ib6, y_pin)
    dac.v12(ib6, y_pin)

    # vc stack PMOS over xva and xwf, whose gates take vc from xpc's drain strip: xpb (diode,
    # drain pl) and xpc (drain vc) share the vdd source strip
    x_vc = stub["va"]
    xp = x_vc - 4.91
    p = Mos(d, c, "pmos", xp, y_p, 1.0, 2.0, 2)
    y_pg = y_p - 0.45
    gp = dac.bar(p, [0, 1], y_pg, [0, 1])
    d.box(c, M1, p.sx(0) - 0.08, y_pg - 0.16, p.sx(0) + 0.08, y_p + 0.25)
    d.hwire(c, M1, min(p.sx(0), stub["pl"]), max(gp[-1], stub["pl"]), y_pg, 0.32)
    dac.strip_to(p, 1, y_ntap, via=False)
    dac.strip_to(p, 2, y_vc)
    dac.vline(x_vc, yG_U, y_p)

    # vc rail, vss and vdd straps of the inverter block
    inv_x0 = 2.0
    d.hwire(c, M2, inv_x0, xp + 5.06, y_vc, 0.29)
    d.box(c, NWELL, inv_x0 - 0.3, y_p - 0.31, xp + 5.06 + 0.4, y_ntap + 0.49)
    d.box(c, M2, 0, y_inv - 0.4, DAC_W, y_inv + 0.4)
    d.pin(c, M2, 0, y_ntap - 0.4, DAC_W, y_ntap + 0.4, "vdd")
    pins["vdd"] = (DAC_XC, y_ntap)

    # R1 pair at the top under the pins, vdd heads inside next to the vdd strap
    x_r1 = x_r2
    r1p = dac.resistor(x_r1, y_r1, DAC_LR1)
    r1n = dac.resistor(DAC_W - x_r1 - DAC_LR1, y_r1, DAC_LR1)
    for hx in (r1p[1][0], r1n[0][0]):
        dac.vline(hx, y_ntap, y_r1, w=0.2)
        dac.v12(hx, y_ntap)

    # threshold lines at the edges, mirrored
    for xl, heads in ((DAC_X_THR, [r2p[0], r1p[0]]), (DAC_W - DAC_X_THR, [r2n[1], r1n[1]])):
        d.vwire(c, M1, xl, 0.4, y_r1, 0.16)
        for hx, hy in heads:
            d.box(c, M1, min(xl, hx), hy - 0.15, max(xl, hx), hy + 0.15)
        dac.v12(xl, y_thr)
    dac.pin("thr_p", DAC_X_THR, 0.4)
    dac.v12(DAC_X_THR, 0.4)
    dac.pin("thr_n", DAC_W - DAC_X_THR, 0.4)
    dac.v12(DAC_W - DAC_X_THR, 0.4)
    dac.pin("iunit", stub["iunit"], y_pin)
    dac.v12(stub["iunit"], y_pin)

    # vss lines: array ties, R2 heads, both vss straps
    for xl, head in ((DAC_X_VSS, r2n[0]), (DAC_W - DAC_X_VSS, r2p[1])):
        d.vwire(c, M1, xl, head[1], y_inv, 0.16)
        d.box(c, M1, min(xl, head[0]), head[1] - 0.15, max(xl, head[0]), head[1] + 0.15)
        dac.v12(xl, y_vss0)
        dac.v12(xl, y_inv)
    d.pin(c, M2, 0, y_vss0 - 0.5, DAC_W, y_vss0 + 0.5, "vss")
    pins["vss"] = (DAC_XC, y_vss0)

    # decoupling MIMs over the sinks, their plates brought down to via stacks on the vss strap and
    # the thr channel beside it: xcp (thr_p / vss), xcd (thr_p / thr_n), xcn (thr_n / vss)
    y_m = 8.0
    for xm, top_x, bot_x, bot_net in ((3.0, 7.0, 14.0, "vss"), ((DAC_W - 15) / 2, (DAC_W - 15) / 2 + 4, (DAC_W - 15) / 2 + 11, "thr"),
                                      (DAC_W - 18.0, DAC_W - 7.0, DAC_W - 14.0, "vss")):
        dac.mim(xm, y_m, 15.0)
        d.box(c, TM1, top_x - 0.82, y_thr, top_x + 0.82, y_m + 0.5)
        dac.stack(top_x, y_thr, TM1)
        yb = y_vss0 if bot_net == "vss" else y_thr
        d.box(c, M5, bot_x - 0.5, yb, bot_x + 0.5, y_m - 0.3)
        dac.stack(bot_x, yb, M5)
    xcd0 = (DAC_W - 15) / 2
    d.hwire(c, M2, DAC_X_THR, xcd0 + 4, y_thr, 0.29)
    d.hwire(c, M2, xcd0 + 11, DAC_W - DAC_X_THR, y_thr, 0.29)
    # vc's MIM over bit 5's switches, plates reached from the inverters' vss strap and the vc rail
    xv, yv = 60.0, y_inv - 7.5
    dac.mim(xv, yv, 7.0)
    d.box(c, M5, xv - 0.6, yv, xv + 1.6, y_inv + 0.35)
    dac.stack(xv + 0.5, y_inv, M5)
    d.box(c, TM1, xv + 5.0 - 0.82, yv + 5.0, xv + 5.0 + 0.82, y_vc)
    dac.stack(xv + 5.0, y_vc, TM1)

    # tie rows last, broken where a vertical line crosses
    for row in rows:
        dac.tap(DAC_X_VSS - 0.1, DAC_W - DAC_X_VSS + 0.1, row["ptap"])
    dac.tap(DAC_X_VSS - 0.1, DAC_W - DAC_X_VSS + 0.1, y_inv, vias=True)
    dac.tap(inv_x0, xp + 5.06, y_ntap, nwell=True, vias=True)

    # lower-left corner of the bounding box to the origin
    bb = c.bbox()
    dx, dy = bb.left / UM, bb.bottom / UM
    c.transform(db.Trans(-bb.left, -bb.bottom))
    out = {k: (round(v[0] - dx, 3), round(v[1] - dy, 3)) for k, v in pins.items()}
    return c, out


def switch_pair(dac, m, h, yS, left_track, right_track):
    """Strips of a pair sharing strip h: sources on the S strap, drains of the left half to
    left_track, of the right half to right_track. Returns (left drain xs, right drain xs)."""
    d, c = dac.d, dac.c
    left, right = [], []
    for i in range(len(m.strips)):
        if (i - h) % 2 == 0:
            dac.strip_to(m, i, yS)
        elif i < h:
            left.append(dac.strip_to(m, i, left_track))
        else:
            right.append(dac.strip_to(m, i, right_track))
    xs = [m.sx(i) for i in range(len(m.strips)) if (i - h) % 2 == 0]
    d.hwire(c, M2, min(xs), max(xs), yS, 0.29)
    return left, right


def inverter(dac, x, y_n, y_p, y_vc, y_inv, mirror):
    """A minimum inverter from vc to vss, input contact outside the output's side.
    Returns (output x, input x)."""
    d, c = dac.d, dac.c
    n = Mos(d, c, "nmos", x, y_n, DAC_SW_W, DAC_SW_L, 1)
    p = Mos(d, c, "pmos", x, y_p, DAC_SW_W, DAC_SW_L, 1)
    g = n.gates[0]
    d.box(c, GATPOLY, g[0], y_n + 0.3, g[2], y_p)
    out, src = (0, 1) if mirror else (1, 0)
    xo = n.sx(out)
    xin = x + 0.81 + 0.35 if mirror else x - 0.35
    yin = y_n + 0.65
    d.box(c, GATPOLY, min(xin - 0.15, g[0]), yin - 0.15, max(xin + 0.15, g[2]), yin + 0.15)
    d.box(c, CONT, xin - 0.08, yin - 0.08, xin + 0.08, yin + 0.08)
    d.box(c, M1, xin - 0.16, yin - 0.16, xin + 0.16, yin + 0.16)
    d.box(c, M1, xo - 0.08, y_n, xo + 0.08, y_p + 0.3)
    dac.strip_to(n, src, y_inv, via=False)
    dac.strip_to(p, src, y_vc)
    return xo, xin


# ---- dfe_mux ----

MUX_PITCH = 0.51      # finger pitch at l = 0.13
MUX_L = 0.13          # every device is minimum length
MUX_OFFSET = 0.11     # gate contact moved off its finger towards the free strip
MUX_GAP = 0.4         # between neighbouring devices


def finger_x(x, j):
    return x + 0.405 + MUX_PITCH * j


def strip_x(x, i):
    return x + 0.15 + MUX_PITCH * i


def draw_dfe_mux(d):
    c = d.cell("dfe_mux")

    def box(ld, x1, y1, x2, y2):
        d.box(c, ld, x1, y1, x2, y2)

    def via(x, y):
        # Via1 with end-cap enclosures only, so it sits on a 0.16 um Metal1 line and a 0.2 um track
        box(VIA[M1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(M1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        box(M2, x - 0.145, y - 0.105, x + 0.145, y + 0.105)

    def m1v(x, y1, y2, w=0.16):
        box(M1, x - w / 2, min(y1, y2), x + w / 2, max(y1, y2))

    def m1h(x1, x2, y):
        box(M1, min(x1, x2) - 0.08, y - 0.08, max(x1, x2) + 0.08, y + 0.08)

    def m2h(x1, x2, y):
        box(M2, min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)

    def contact(x, y, fx):
        """Poly contact at (x, y) joined to the finger centred at fx."""
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        box(GATPOLY, min(fx - 0.065, x), y - 0.15, max(fx + 0.065, x), y + 0.15)
        box(M1, x - 0.08, y - 0.13, x + 0.08, y + 0.13)

    def poly_v(fx, y1, y2):
        box(GATPOLY, fx - 0.065, min(y1, y2), fx + 0.065, max(y1, y2))

    def strip_ext(m, i, y):
        """Run strip i of device m on Metal1 from its diffusion to y."""
        s = m.strips[i]
        if y > s[3]:
            box(M1, s[0], s[3] - 0.1, s[2], y)
        else:
            box(M1, s[0], y, s[2], s[1] + 0.1)

    # rows
    y_nt = 4.0                      # top of every NMOS diffusion
    y_jog = y_nt + 0.35             # output jogs just above the NMOS row
    t1, t2, t3, t4 = (y_nt + 0.85 + 0.5 * k for k in range(4))
    y_pb = t4 + 0.55                # bottom of every PMOS diffusion
    y_pt = y_pb + 2.5               # top of the tallest PMOS (the tristates)
    tt1, tt2, tt3 = (y_pt + 0.85 + 0.5 * k for k in range(3))
    y_vdd = tt3 + 0.75
    y_nb = y_nt - 1.25              # bottom of the tallest NMOS (the tristates)
    bt_hi = y_nb - 0.85
    bt_lo = bt_hi - 0.5
    y_vss = bt_lo - 1.2

    supply_up, supply_down = [], []   # (device, strip) tied to vdd / vss

    def pair(x, wp, wn, ng=1):
        p = Mos(d, c, "pmos", x, y_pb, wp, MUX_L, ng)
        n = Mos(d, c, "nmos", x, y_nt - wn / ng, wn, MUX_L, ng)
        return p, n

    def shared_poly(x, j):
        poly_v(finger_x(x, j), y_nt, y_pb)

    def drain_through(x, i):
        m1v(strip_x(x, i), y_nt - 0.1, y_pb + 0.1)

    def inverter(x, wp, wn, drain, gate, track):
        """Inverter with its gate contacted in the channel ("ch") or above the PMOS ("top")."""
        p, n = pair(x, wp, wn)
        source = 1 - drain
        shared_poly(x, 0)
        drain_through(x, drain)
        supply_up.append((p, source))
        supply_down.append((n, source))
        fx = finger_x(x, 0)
        if gate == "ch":
            xc = fx + MUX_OFFSET * (1 if source > drain else -1)
            yc = track - 0.35 if track == t4 else track + 0.35
            contact(xc, yc, fx)
            m1v(xc, track, yc)
            via(xc, track)
        else:
            # the source strip leaves upwards, so the contact leans to the drain side
            xc = fx + MUX_OFFSET * (1 if drain > source else -1)
            yc = p.y1 + 0.42
            poly_v(fx, p.y1, yc)
            contact(xc, yc, fx)
            m1v(xc, yc, track)
            via(xc, track)
        return p, n

    def nand(x, track_in, track_out):
        """NAND2: ck on finger 0 (next to the output), the other input on finger 1."""
        p, n = pair(x, 2.0, 2.0, ng=2)
        shared_poly(x, 0)
        shared_poly(x, 1)
        supply_up.extend([(p, 0), (p, 2)])
        supply_down.append((n, 2))
        # output: NMOS strip 0 to PMOS strip 1
        m1v(strip_x(x, 0), y_nt - 0.1, y_jog)
        m1h(strip_x(x, 0), strip_x(x, 1), y_jog)
        m1v(strip_x(x, 1), y_jog, y_pb + 0.1)
        strip_ext(p, 1, track_out)
        via(strip_x(x, 1), track_out)
        # ck
        xc = finger_x(x, 0) - MUX_OFFSET
        contact(xc, t1 + 0.35, finger_x(x, 0))
        m1v(xc, t1, t1 + 0.35)
        via(xc, t1)
        # second input
        xc = finger_x(x, 1) + MUX_OFFSET
        contact(xc, track_in + 0.35, finger_x(x, 1))
        m1v(xc, track_in, track_in + 0.35)
        via(xc, track_in)
        return p, n

    def tristate(x, p_enable_track, n_enable_track):
        """Tristate inverter, two fingers a side: supply-input-mid-enable-d-enable-mid-input-supply."""
        p = Mos(d, c, "pmos", x, y_pb, 10.0, MUX_L, 4)
        n = Mos(d, c, "nmos", x, y_nt - 1.25, 5.0, MUX_L, 4)
        shared_poly(x, 0)
        shared_poly(x, 3)
        # both input fingers joined by a poly bar in the channel, under the d line
        box(GATPOLY, finger_x(x, 0) - 0.065, t2 - 0.1, finger_x(x, 3) + 0.065, t2 + 0.1)
        drain_through(x, 2)
        via(strip_x(x, 2), t3)
        p.strap((1, 3), y_pb + 1.25)
        n.strap((1, 3), n.y0 + 0.625)
        supply_up.extend([(p, 0), (p, 4)])
        supply_down.extend([(n, 0), (n, 4)])
        # enables: the inner fingers, contacted between them over the d strip
        for m, top, track in ((p, True, p_enable_track), (n, False, n_enable_track)):
            yc = m.y1 + 0.42 if top else m.y0 - 0.42
            g1, g2 = m.gates[1], m.gates[2]
            box(GATPOLY, g1[0], yc - 0.15, g2[2], yc + 0.15)
            for g in (g1, g2):
                box(GATPOLY, g[0], min(yc, g[1]), g[2], max(yc, g[3]))
            xc = strip_x(x, 2)
            box(CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
            box(M1, xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)
            m1v(xc, yc, track, w=0.3)
            via(xc, track)
        return p, n

    # Floorplan, left to right. The enable gates sit on the left where ck arrives, the selection
    # logic in the middle, and the keeper and both tristates on the right beside the d pin, so d
    # spans only four devices. The channel tracks from the bottom are ck then sel, s then frc_sel,
    # sb then d, and frc_en, so d only runs beside the static frc_sel and frc_en.
    x = 1.4
    x_ck = 0.55

    # ean = not(ck.s), output up to its line over the PMOS
    x_nanda = x
    nand(x, t2, tt2)
    x += 1.32 + MUX_GAP

    # ea = not ean
    x_eai = x
    inverter(x, 2.0, 1.0, 1, "top", tt2)
    x += 0.81 + MUX_GAP

    # ebn = not(ck.sb)
    x_nandb = x
    nand(x, t3, tt3)
    x += 1.32 + MUX_GAP

    # eb = not ebn
    x_ebi = x
    inverter(x, 2.0, 1.0, 1, "top", tt3)
    x += 0.81 + MUX_GAP

    # s = not sb
    x_sinv = x
    inverter(x, 2.0, 1.0, 1, "ch", t3)
    via(strip_x(x, 1), t2)
    x += 0.81 + MUX_GAP

    # sb = not(frc_en.frc_sel + feb.sel)
    x_aoi = x
    p, n = pair(x, 8.0, 4.0, ng=4)
    for j in range(4):
        shared_poly(x, j)
    supply_up.append((p, 1))
    supply_down += [(n, 0), (n, 4)]
    p.strap((0, 2, 4), y_pb + 1.0)
    m1v(strip_x(x, 2), y_nt - 0.1, y_jog)
    m1h(strip_x(x, 2), strip_x(x, 3), y_jog)
    m1v(strip_x(x, 3), y_jog, y_pb + 0.1)
    via(strip_x(x, 3), t3)
    for j, track, lean, yc in ((0, t4, 0.0, t4 - 0.35), (1, t2, -MUX_OFFSET, t2 - 0.35),
                               (2, t1, -MUX_OFFSET, t1 + 0.35)):
        xc = finger_x(x, j) + lean
        contact(xc, yc, finger_x(x, j))
        m1v(xc, track, yc)
        via(xc, track)
    x_feb = finger_x(x, 3) + MUX_OFFSET
    y_feb = y_nt + 0.6
    contact(x_feb, y_feb, finger_x(x, 3))
    x += 2.34 + MUX_GAP

    # feb = not frc_en, drain on the AOI side so feb reaches finger 3 on Metal1
    inverter(x, 0.3, 0.3, 0, "ch", t4)
    m1h(x_feb, strip_x(x, 0), y_feb)
    x += 0.81 + MUX_GAP

    # ckb = not ck, next to the keeper so ckb stays under the NMOS row on Metal1
    x_cki = x
    cki_n = inverter(x, 1.2, 0.6, 1, "top", tt1)[1]
    x += 0.81 + MUX_GAP

    # keeper's clocked inverter: d on strip 0, ck/ckb on finger 0, db on finger 1
    x_clk = x
    p, n = pair(x, 0.8, 0.8, ng=2)
    shared_poly(x, 1)
    drain_through(x, 0)
    via(strip_x(x, 0), t3)
    supply_up.append((p, 2))
    supply_down.append((n, 2))
    fx = finger_x(x, 0)
    yc = p.y1 + 0.42
    poly_v(fx, p.y1, yc)
    contact(fx, yc, fx)
    m1v(fx, yc, tt1)
    via(fx, tt1)
    y_ckb = n.y0 - 0.42
    poly_v(fx, y_ckb, n.y0)
    contact(fx, y_ckb, fx)
    # ckb from the clock inverter's NMOS drain, under this NMOS
    strip_ext(cki_n, 1, y_ckb)
    m1h(strip_x(x_cki, 1), fx, y_ckb)
    x_db = finger_x(x, 1) + MUX_OFFSET
    y_db = y_nt + 0.6
    contact(x_db, y_db, finger_x(x, 1))
    # the floating mid strips are too short for the Metal1 area rule
    for m in (p, n):
        box(M1, strip_x(x, 1) - 0.13, m.y0, strip_x(x, 1) + 0.13, m.y1)
    x += 1.32 + MUX_GAP

    # keeper's inverter db = not d, drain next to the clocked inverter
    inverter(x, 0.6, 0.3, 0, "ch", t3)
    m1h(strip_x(x, 0), x_db, y_db)
    x += 0.81 + MUX_GAP

    # Tristates onto d, side by side. a and b leave on Metal1 through the gap between them, a
    # up to a pad above the PMOS and b down to one below the NMOS, where no track crosses the gap.
    x_ta = x
    tristate(x, tt2, bt_lo)
    x_gap = x + 2.58
    x_tb = x + 2.82
    tristate(x_tb, tt3, bt_hi)
    x_a = finger_x(x_ta, 3) + MUX_OFFSET
    contact(x_a, t4, finger_x(x_ta, 3))
    m1h(x_a, x_gap, t4)
    y_apad = (tt1 + tt2) / 2
    m1v(x_gap, t4, y_apad)
    x_b = finger_x(x_tb, 0) - MUX_OFFSET
    y_bc = y_nt + 0.5
    contact(x_b, y_bc, finger_x(x_tb, 0))
    m1h(x_b, x_gap, y_bc)
    y_bpad = bt_lo - 0.25
    m1v(x_gap, y_bc, y_bpad)
    x_r = x_tb + 2.34

    # enables to their tristates
    eai_drain, ebi_drain = strip_x(x_eai, 1), strip_x(x_ebi, 1)
    m1v(eai_drain, y_nt - 1.0 + 0.1, bt_lo)
    via(eai_drain, bt_lo)
    m1v(ebi_drain, y_nt - 1.0 + 0.1, bt_hi)
    via(ebi_drain, bt_hi)
    m2h(eai_drain, strip_x(x_ta, 2), bt_lo)
    m2h(ebi_drain, strip_x(x_tb, 2), bt_hi)
    m2h(strip_x(x_nanda, 1), strip_x(x_ta, 2), tt2)
    m2h(strip_x(x_nandb, 1), strip_x(x_tb, 2), tt3)

    # ck: pad at the left edge, up the left margin to the line over the PMOS for the keeper
    m2h(x_ck, finger_x(x_nandb, 0) - MUX_OFFSET, t1)
    m1v(x_ck, t1, tt1)
    via(x_ck, t1)
    via(x_ck, tt1)
    m2h(x_ck, finger_x(x_clk, 0), tt1)

    # channel tracks
    x_col1 = x_r + 0.45
    x_col2 = x_r + 1.3
    m2h(strip_x(x_sinv, 1), finger_x(x_nanda, 1) + MUX_OFFSET, t2)             # s
    m2h(finger_x(x_nandb, 1) + MUX_OFFSET, strip_x(x_aoi, 3), t3)              # sb
    m2h(finger_x(x_aoi, 2) - MUX_OFFSET, x_col2, t1)                           # sel
    m2h(finger_x(x_aoi, 1) - MUX_OFFSET, x_col1, t2)                           # frc_sel
    m2h(finger_x(x_aoi, 0), x_col1, t4)                                    # frc_en
    m2h(strip_x(x_clk, 0), x_col2, t3)                                     # d

    # right-edge pins: d on its own track, the others turned off the channel on Metal1
    y_frc_en = y_pb + 1.0
    y_frc_sel = y_nt - 0.6
    y_sel = y_nt - 1.6
    via(x_col1, t4)
    m1v(x_col1, t4, y_frc_en)
    via(x_col1, y_frc_en)
    via(x_col1, t2)
    m1v(x_col1, t2, y_frc_sel)
    via(x_col1, y_frc_sel)
    via(x_col2, t1)
    m1v(x_col2, t1, y_sel)
    via(x_col2, y_sel)

    # supplies
    x_end = x_r + 1.9
    tap_row(d, c, 0.2, x_end - 0.2, y_vss, "vss")
    tap_row(d, c, 0.2, x_end - 0.2, y_vdd, "vdd", nwell=True)
    box(NWELL, -0.11, y_pb - 0.31, x_end + 0.11, y_vdd + 0.49)
    # one implant over the PMOS row, so the gaps between devices leave no pSD notch
    box(PSD, 0.2, y_pb - 0.3, x_r + 0.18, y_pt + 0.3)
    for y in (y_vss, y_vdd):
        box(M1, 0.25, y - 0.2, x_end - 0.25, y + 0.2)
    for m, i in supply_up:
        strip_ext(m, i, y_vdd)
    for m, i in supply_down:
        strip_ext(m, i, y_vss)
    for y in (y_vss, y_vdd):
        xv = 0.6
        while xv < x_end - 0.5:
            d.via(c, xv, y, M1, M2)
            xv += 1.0

    # pins
    pins = {}

    def pin(name, xp, yp, half=0.3):
        d.pin(c, M2, xp - half, yp - half, xp + half, yp + half, name)
        pins[name] = (xp, yp)

    pin("ck", x_ck, t1)
    via(x_gap, y_apad)
    pin("a", x_gap, y_apad)
    via(x_gap, y_bpad)
    pin("b", x_gap, y_bpad)
    pin("d", x_col2, t3)
    pin("sel", x_col2, y_sel)
    pin("frc_sel", x_col1, y_frc_sel)
    pin("frc_en", x_col1, y_frc_en)
    for name, y in (("vdd", y_vdd), ("vss", y_vss)):
        d.pin(c, M2, -0.11, y - 0.4, x_end + 0.11, y + 0.4, name)
        pins[name] = (x_end / 2, y)

    # lower-left corner of the bounding box to the origin
    bb = c.bbox()
    dx, dy = bb.left / UM, bb.bottom / UM
    c.transform(db.Trans(-bb.left, -bb.bottom))
    pins = {k: (round(v[0] - dx, 3), round(v[1] - dy, 3)) for k, v in pins.items()}
    return c, pins


# ---- slicer_pair: the top cell ----

class Placed:
    """A sub-cell placed in the top cell, with its pins in the top's coordinates."""

    def __init__(self, top, cell, pins, x, y, mirror=False):
        h = cell.bbox().height() / UM
        self.trans = db.Trans(0, mirror, nm(x), nm(y + h if mirror else y))
        top.insert(db.CellInstArray(cell.cell_index(), self.trans))
        self.pins = {}
        for k, (px, py) in pins.items():
            self.pins[k] = (round(x + px, 3), round(y + (h - py if mirror else py), 3))
        self.x0, self.y0 = x, y
        self.x1, self.y1 = x + cell.bbox().width() / UM, y + h

    def __getitem__(self, k):
        return self.pins[k]


def drop(d, c, xy, hi=M3):
    """A via stack from a sub-cell's Metal2 pin up to Metal3 (or Metal4)."""
    d.via(c, xy[0], xy[1], M2, hi)


def path(d, c, points, layers):
    """Wire through points, segment i on layers[i], with a via wherever the layer changes."""
    for i, ((x1, y1), (x2, y2)) in enumerate(zip(points, points[1:])):
        lay = layers[i]
        if abs(x1 - x2) < 1e-6:
            d.vwire(c, lay, x1, y1, y2)
        elif abs(y1 - y2) < 1e-6:
            d.hwire(c, lay, x1, x2, y1)
        else:
            raise ValueError("path segments must be straight")
        if i and layers[i - 1] != lay:
            lo, hi = sorted((layers[i - 1], lay), key=STACK.index)
            d.via(c, x1, y1, lo, hi)


def port(d, c, ld, xy, name, h=0.3):
    x, y = xy
    d.pin(c, ld, x - h, y - h, x + h, y + h, name)


def draw_slicer_pair(d):
    dac, dac_pins = draw_slicer_dac(d)
    sa, sa_pins = draw_strongarm(d)
    lt, lt_pins = draw_sr_latch(d)
    mux, mux_pins = draw_dfe_mux(d)
    top = d.cell("slicer_pair")
    c = top
    hd, hs, hm = (x.bbox().height() / UM for x in (dac, sa, mux))
    wd, ws = dac.bbox().width() / UM, sa.bbox().width() / UM

    # Rows, bottom to top: DAC (-h1), StrongARM and latch (-h1, mirrored), mux, the +h1 row, DAC (+h1).
    # The clock tee sits between the two StrongARMs' ck pins at equal distance from both and from the
    # mux's ck pin, so one trunk feeds all three with branches of equal length.
    gap_thr = 5.0                  # thr routing channel between a DAC and its StrongARM
    x_sa = 25.0                    # room on the left for the shielded input lines and supplies
    y_sam = hd + gap_thr
    ck_off = sa_pins["ck"][1]      # ck pin above the StrongARM's bottom edge
    # the shortest branch that leaves 1.5 um between the mux and either StrongARM
    branch = max(mux_pins["ck"][1], hm - mux_pins["ck"][1]) + 1.5 + ck_off
    y_t = y_sam + hs - ck_off + branch
    x_t = x_sa + sa_pins["ck"][0]
    y_mux = y_t - mux_pins["ck"][1]
    x_mux = x_t + branch - mux_pins["ck"][0]
    y_sap = y_t + branch - ck_off
    y_dap = y_sap + hs + gap_thr

    dm = Placed(c, dac, dac_pins, 0, 0, mirror=True)
    sm = Placed(c, sa, sa_pins, x_sa, y_sam, mirror=True)
    lm = Placed(c, lt, lt_pins, x_sa + ws, y_sam, mirror=True)
    mx = Placed(c, mux, mux_pins, x_mux, y_mux)
    sp = Placed(c, sa, sa_pins, x_sa, y_sap)
    lp = Placed(c, lt, lt_pins, x_sa + ws, y_sap)
    dp = Placed(c, dac, dac_pins, 0, y_dap)
    height = y_dap + hd

    # phase clock: trunk on Metal4 from the right edge to the tee, equal Metal3 branches
    path(d, c, [(wd, y_t), (x_t, y_t)], [M4])
    d.via(c, x_t, y_t, M3, M4)
    for s in (sp, sm):
        drop(d, c, s["ck"])
        path(d, c, [(x_t, y_t), s["ck"]], [M3])
    drop(d, c, mx["ck"])
    path(d, c, [(x_t, y_t), mx["ck"]], [M3])
    port(d, c, M4, (wd - 0.3, y_t), "ck")

    # slicer bus: two Metal3 lines down the StrongARMs' left edges, fed on Metal4 from the left edge,
    # with vss lines on both sides of the pair on both layers so the clock never runs beside them
    x_in = {"in_n": sp["in_n"][0], "in_p": sp["in_p"][0]}
    y_in = {"in_n": y_t - 0.5, "in_p": y_t + 0.5}
    for net in ("in_n", "in_p"):
        drop(d, c, sp[net])
        drop(d, c, sm[net])
        path(d, c, [sp[net], sm[net]], [M3])
        d.via(c, x_in[net], y_in[net], M3, M4)
        path(d, c, [(0, y_in[net]), (x_in[net], y_in[net])], [M4])
        port(d, c, M4, (0.3, y_in[net]), net)
    xs_l, xs_r = x_in["in_n"] - 0.8, x_in["in_p"] + 0.8
    ys_lo, ys_hi = min(sm["in_n"][1], sm["in_p"][1]) - 1.0, max(sp["in_n"][1], sp["in_p"][1]) + 1.0
    shield_y = (y_t - 1.5, y_t + 1.5)

    # supplies, vss and vdd verticals on Metal3 between the DACs' code pins, which every row's
    # Metal2 rails run out to
    x_vss, x_vdd = 8.5, 12.0
    d.vwire(c, M3, x_vss, 0, height, 1.0)
    d.vwire(c, M3, x_vdd, 0, height, 1.0)
    port(d, c, M3, (x_vss, height - 0.6), "vss")
    port(d, c, M3, (x_vdd, height - 0.6), "vdd")

    def rail(xy, x_from, net):
        x_to = x_vss if net == "vss" else x_vdd
        d.hwire(c, M2, x_to, x_from, xy[1], 0.8)
        d.via(c, x_to, xy[1], M2, M3)

    for p in (dm, dp):
        rail(p["vss"], 0, "vss")
        rail(p["vdd"], 0, "vdd")
    for s in (sm, sp):
        rail(s["vss"], s.x0 + 0.5, "vss")
        rail(s["vdd"], s.x0 + 0.5, "vdd")
    rail(mx["vss"], mx.x0 + 0.5, "vss")
    rail(mx["vdd"], mx.x0 + 0.5, "vdd")

    # input shields, tied to vss
    for x in (xs_l, xs_r):
        d.vwire(c, M3, x, ys_lo, ys_hi)
    for y in shield_y:
        path(d, c, [(x_vss, y), (xs_r, y)], [M4])
        d.via(c, x_vss, y, M3, M4)
        d.via(c, xs_l, y, M3, M4)
        d.via(c, xs_r, y, M3, M4)

    # thresholds: each DAC's thr_p and thr_n to its StrongARM on one Metal4 track each in the channel
    for dac_i, sa_i, up in ((dp, sp, False), (dm, sm, True)):
        y_ch = sa_i.y1 + 1.5 if not up else sa_i.y0 - 1.5
        for net, dy in (("thr_p", 0.0), ("thr_n", 1.0 if not up else -1.0)):
            a, b = dac_i[net], sa_i[net]
            y = y_ch + dy
            drop(d, c, a)
            drop(d, c, b)
            path(d, c, [a, (a[0], y), (b[0], y), b], [M3, M4, M3])
        name = "tp" if not up else "tm"
        d.label(c, M3, sa_i["thr_p"][0], sa_i["thr_p"][1], name + "_p")
        d.label(c, M3, sa_i["thr_n"][0], sa_i["thr_n"][1], name + "_n")

    # StrongARM outputs into the SR latch, short equal jumpers labelled for the benches' probes
    for s, l, tag in ((sp, lp, "op"), (sm, lm, "om")):
        for o, i, suffix in (("out_p", "s_n", "_p"), ("out_n", "r_n", "_n")):
            drop(d, c, s[o])
            drop(d, c, l[i])
            path(d, c, [s[o], (l[i][0], s[o][1])], [M3])
            if abs(l[i][1] - s[o][1]) > 1e-6:
                raise ValueError("latch input and StrongARM output at different heights")
            d.label(c, M3, s[o][0], s[o][1], tag + suffix)

    # latch outputs q_n to the mux: the +h1 slicer's to a, the -h1 slicer's to b
    x_ab = mx["a"][0]
    for l, pin, name in ((lp, "a", "qpb"), (lm, "b", "qmb")):
        q = l["q_n"]
        drop(d, c, q, M4)
        drop(d, c, mx[pin])
        path(d, c, [q, (x_ab, q[1]), mx[pin]], [M4, M3])
        d.label(c, M3, mx[pin][0], mx[pin][1], name)

    # mux controls and the decision out to the right edge on Metal3
    for net in ("d", "sel", "frc_en", "frc_sel"):
        xy = mx[net]
        drop(d, c, xy)
        path(d, c, [xy, (wd, xy[1])], [M3])
        port(d, c, M3, (wd - 0.3, xy[1]), net)

    # DAC codes: ports on their own pins, at the top edge (+h1, cp) and the bottom edge (-h1, cm)
    for p, tag in ((dp, "cp"), (dm, "cm")):
        for i in range(7):
            xy = p["c%d" % i]
            drop(d, c, xy)
            port(d, c, M3, xy, "%s%d" % (tag, i))

    # iunit: both DACs' unit gate on one Metal3 vertical, jogged off the DACs' own via stacks
    x_iu = dp["iunit"][0] + 1.5
    for p in (dp, dm):
        drop(d, c, p["iunit"], M4)
        path(d, c, [p["iunit"], (x_iu, p["iunit"][1])], [M4])
        d.via(c, x_iu, p["iunit"][1], M3, M4)
    path(d, c, [(x_iu, dm["iunit"][1]), (x_iu, dp["iunit"][1])], [M3])
    port(d, c, M3, (x_iu, dp["iunit"][1] - 1.0), "iunit")
    return top, {"height": height, "width": wd}


def render_png(gds, png, width=700):
    """The layout as the kit's layer colours show it, for the datasheet."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(PDK + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    bb = view.active_cellview().cell.dbbox()
    view.save_image(png, width, int(width * bb.height() / bb.width()))


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default="build/layout/slicer_pair.gds")
    ap.add_argument("--png", help="also render the layout to this PNG")
    a = ap.parse_args()
    d = Drawing()
    top, size = draw_slicer_pair(d)
    os.makedirs(os.path.dirname(a.out) or ".", exist_ok=True)
    d.ly.write(a.out)
    print("slicer_pair: %.2f x %.2f um, %s" % (size["width"], size["height"], a.out))
    if a.png:
        render_png(a.out, a.png)


if __name__ == "__main__":
    main()
