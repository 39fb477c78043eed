"""The anirx channel: a differential stripline with one connector."""

import argparse
import functools
import os
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares, lsq_linear

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

C_LIGHT = 299792458.0  # m/s
Z_REF = 50.0  # ohm, single-ended port impedance (100 ohm differential)
F0 = 1.2e9  # Hz, Nyquist frequency of 2.4 Gb/s: where the loss is specified
UI = 1 / 2.4e9  # s

# The stripline, per metre
# 100 um (4 mil) wide, 17.5 um (0.5 oz) copper, between planes in an FR-4 class laminate.
Z0_LINE = 50.0  # ohm, lossless characteristic impedance sqrt(L/C) at F0
ER = 3.8  # effective relative permittivity at F0: 6.50 ns/m
TAND = 0.02  # loss tangent
RDC = 10.0  # ohm/m: 1.72e-8 ohm m / (100 um x 17.5 um) = 9.8
RS = 2.0e-3  # ohm/m/sqrt(Hz): copper surface resistance 2.6e-7 sqrt(f) per square, over about 2 x 100 um
#             of strip surface, x 1.5 for the planes' return current and roughness: 69 ohm/m at F0
L_EXT = Z0_LINE * np.sqrt(ER) / C_LIGHT  # H/m, 325 nH/m
C_F0 = np.sqrt(ER) / (C_LIGHT * Z0_LINE)  # F/m, 130 pF/m

# The connector: L-C-L, 0.5 pF between two 0.25 nH halves (34 ohm, 22 ps)
CONN_L = 0.25e-9  # H, each half: pins and via barrels
CONN_C = 0.5e-12  # F, pads and via capture pads to the planes
CONNECTOR_AT = 0.3  # share of the length from the transmitter end (a backplane connector)


@dataclass(frozen=True)
class Version:
    name: str
    length: float  # m, chosen so that the model's SDD21 at F0 is the target
    target_db: float
    cells: int  # ladder cells (one loss block each)


# Lengths solved by `length_for(target)` and rounded to the millimetre; the cell counts keep a cell near
# 36.5 mm (9 LC sections of 26 ps, one loss block every 237 ps). See LADDER.
VERSIONS = {
    16: Version("channel16", 1.457, 16.2, 40),
    19: Version("channel19", 1.727, 19.2, 47),
}

# The ladder
LADDER = dict(
    sections=9,  # LC T-sections per cell (per loss block): 26 ps each, made accurate by kappa
    kappa=0.1,  # coupling of adjacent section inductors (see leg_elements)
    n_skin=5,  # parallel R-L branches in each cell's series arm
    n_diel=5,  # series R-C branches in each cell's shunt arm
    f_fit=(1e7, 1e10),  # Hz, band of the branch fit
    poles=(5e6, 1.5e10),  # Hz, corner frequencies of the branches, log-spaced
)


# The model's equations
def rlgc(f):
    """R, L, G, C per metre of one leg at frequencies f (Hz, > 0), w = 2 pi f.

        R(f) = Rdc + Rs sqrt(f)                        DC and skin-effect resistance
        L(f) = L + Rs sqrt(f) / w                      external and internal inductance
        C(f) = C (f / F0)^(-2 d / pi),  d = atan(tand)  capacitance with a constant tand
        G(f) = w C(f) tand                             dielectric loss

    At F0 = 1.2 GHz these are exactly R, L, C and G = w C tand. The two small frequency dependences
    are the causal partners of the losses. A good conductor's surface impedance is (1 + j) Rs
    sqrt(f), and a loss tangent that does not change with frequency forces, by Kramers-Kronig, a
    capacitance that falls by 2 tand / pi per e-fold of frequency. Without them the line has a
    non-causal pulse response that no RLC network can match (see `fit_skin` and `fit_dielectric`).

    The pair is two uncoupled 50 ohm single-ended striplines referred to ground, so its SDD21
    between 100 ohm differential ports equals the S21 of one leg between 50 ohm ports.
    """
    f = np.asarray(f, dtype=float)
    w = 2 * np.pi * f
    r = RDC + RS * np.sqrt(f)
    ell = L_EXT + RS * np.sqrt(f) / w
    delta = np.arctan(TAND)
    c = C_F0 * (f / F0) ** (-2 * delta / np.pi)
    g = w * c * TAND
    return r, ell, g, c


def zy(f):
    """Series impedance Z = R + j w L and shunt admittance Y = G + j w C per metre."""
    r, ell, g, c = rlgc(f)
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return r + 1j * w * ell, g + 1j * w * c


def gamma_zc(f):
    """Propagation constant (1/m) and characteristic impedance (ohm)."""
    z, y = zy(f)
    return np.sqrt(z * y), np.sqrt(z / y)


def abcd_line(f, length):
    """The telegrapher's solution, [[cosh(gamma len), Zc sinh(gamma len)], [sinh(gamma len) / Zc,
    cosh(gamma len)]] with gamma = sqrt(Z Y) and Zc = sqrt(Z / Y)."""
    g, zc = gamma_zc(f)
    ch, sh = np.cosh(g * length), np.sinh(g * length)
    return np.array([[ch, zc * sh], [sh / zc, ch]])


def abcd_series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * one, one]])


def abcd_shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * one], [y, one]])


def cascade(*ms):
    out = ms[0]
    for m in ms[1:]:
        out = np.einsum("ij...,jk...->ik...", out, m)
    return out


def abcd_connector(f):
    """A lumped L-C-L, capacitive as a press-fit connector with its vias looks."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return cascade(abcd_series(s * CONN_L), abcd_shunt(s * CONN_C), abcd_series(s * CONN_L))


def s21_from_abcd(m, z0=Z_REF):
    """S21 = 2 / (A + B / Z0 + C Z0 + D) between Z0 ports."""
    a, b, c, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    return 2 / (a + b / z0 + c * z0 + d)


def model_abcd(f, length):
    """Line, connector at CONNECTOR_AT, line."""
    return cascade(abcd_line(f, CONNECTOR_AT * length), abcd_connector(f),
                   abcd_line(f, (1 - CONNECTOR_AT) * length))


F_MAX = 30e9  # Hz: above this |S21| < -150 dB; cosh would overflow further up


def s21(f, version=16, length=None):
    """The model's S21 of one leg between 50 ohm ports, equal to SDD21 between 100 ohm ports
    (complex). f is in Hz (0 is taken as 1 Hz), with version 16 or 19 or an explicit length in
    metres."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    length = VERSIONS[version].length if length is None else length
    out = np.zeros(f.shape, dtype=complex)
    ok = f <= F_MAX
    out[ok] = s21_from_abcd(model_abcd(np.maximum(f[ok], 1.0), length))
    return out


sdd21 = s21


def loss_db(f=F0, version=16, length=None):
    return -20 * np.log10(np.abs(s21(f, version, length)))


def length_for(target_db):
    """The line length (m) whose model SDD21 at F0 is target_db."""
    return brentq(lambda x: loss_db(F0, length=x)[0] - target_db, 0.1, 5.0)


def respond(t, v_emf, h):
    """Far-end voltage for a source EMF v_emf(t) (uniform t) through transfer function h(f) of rfftfreq."""
    return np.fft.irfft(np.fft.rfft(v_emf) * h, len(t))


def pulse_response(t, v_emf, version=16):
    """Voltage across the far-end 50 ohm load of one side for a source EMF v_emf(t) behind 50 ohm,
    by FFT of the model's S21, V_load = S21 V_emf / 2. The differential voltage is the same with
    100 ohm.

    t must be uniform, start at 0 and be long enough that the response has died before it wraps.
    """
    t = np.asarray(t, dtype=float)
    f = np.fft.rfftfreq(len(t), t[1] - t[0])
    return respond(t, np.asarray(v_emf, dtype=float), s21(f, version) / 2)


def trapezoid_pulse(t, t_start, width=UI, edge_2080=60e-12, amplitude=1.0):
    """One pulse of linear edges, 20-80 % in edge_2080 (0-100 % in edge_2080 / 0.6) and width at
    50 %, with the rising edge's 50 % point at t_start."""
    tr = edge_2080 / 0.6
    up = np.clip((t - t_start) / tr + 0.5, 0, 1)
    down = np.clip((t - t_start - width) / tr + 0.5, 0, 1)
    return amplitude * (up - down)


# The ladder: branch fits and the written network
def _fit_grid():
    lo, hi = LADDER["f_fit"]
    return np.logspace(np.log10(lo), np.log10(hi), 241)


def _loss_scale(f):
    """|R + Z0^2 G| per metre, the size of the line's loss terms. Errors in either arm are weighed
    against it, since either moves gamma by (dZ / Z0 + dY Z0) / 2. The skin need not be fitted
    where the dielectric dominates, nor the dielectric where the conductor does."""
    r, _, g, _ = rlgc(f)
    return np.abs(r) + Z0_LINE ** 2 * g


def _branch_taus(n):
    lo, hi = LADDER["poles"]
    return 1 / (2 * np.pi * np.logspace(np.log10(lo), np.log10(hi), n))


def _fit_branches(branch, target, wgt, n, free_last):
    """Fit target(f) ~ sum_i x_i branch(s, tau_i) + x_n s over the fit grid.

    For given corner times tau_i the amplitudes x_i >= 0 (x_n free if free_last, else >= 0) are a linear
    least-squares problem; the tau_i are then moved (from log-spaced starts, in log) to minimise the
    weighted error: a variable-projection fit, deterministic."""
    f = _fit_grid()
    s = 2j * np.pi * f
    lower = [0.0] * n + [-np.inf if free_last else 0.0]

    def solve(log_taus):
        a = np.array([branch(s, np.exp(lt)) for lt in log_taus] + [s]).T
        m = np.vstack([a.real * wgt[:, None], a.imag * wgt[:, None]])
        b = np.concatenate([target.real * wgt, target.imag * wgt])
        x = lsq_linear(m, b, bounds=(lower, [np.inf] * (n + 1))).x
        return x, m @ x - b

    start = np.log(_branch_taus(n))
    lo, hi = np.log(1 / (2 * np.pi * np.array([1e10 * 10, 1e7 / 10])))
    best = least_squares(lambda lt: solve(lt)[1], start, bounds=(lo, hi), x_scale=1.0)
    taus = np.exp(np.sort(best.x))
    x, _ = solve(np.log(taus))
    return taus, x[:n], x[n]


@functools.lru_cache(maxsize=None)
def fit_skin():
    """Series arm per metre: Rdc + j w (L + dL) + sum_i R_i || j w L_i  ~  R(f) + j w L(f).

    Returns (R_i, L_i, dL), per metre; tau_i = L_i / R_i."""
    f = _fit_grid()
    s = 2j * np.pi * f
    z, _ = zy(f)
    taus, r, dl = _fit_branches(lambda s, tau: s * tau / (1 + s * tau), z - RDC - s * L_EXT,
                                1 / _loss_scale(f), LADDER["n_skin"], free_last=True)
    return r, r * taus, dl


@functools.lru_cache(maxsize=None)
def fit_dielectric():
    """Shunt arm per metre: j w Cinf + sum_i (C_i in series with R_i)  ~  G(f) + j w C(f).

    Returns (R_i, C_i, Cinf); tau_i = R_i C_i."""
    f = _fit_grid()
    _, y = zy(f)
    taus, c, c_inf = _fit_branches(lambda s, tau: s / (1 + s * tau), y, Z0_LINE ** 2 / _loss_scale(f),
                                   LADDER["n_diel"], free_last=False)
    keep = c > 1e-6 * C_F0  # a branch the fit left empty is not written
    return taus[keep] / c[keep], c[keep], c_inf


def cell_plan(version):
    """LC sections between loss blocks, in order from the transmitter (every cell one loss block)."""
    return [LADDER["sections"]] * VERSIONS[version].cells


def connector_cell(version):
    """Cells before the connector."""
    return int(round(CONNECTOR_AT * VERSIONS[version].cells))


def leg_elements(version):
    """One leg of the ladder as a list of elements, the single source of the netlist and of
    `ladder_s21`.

    Each element is (name, kind, node1, node2, value) with kind R, L or C, or
    (name, "K", L1, L2, k). Node "0" is ground, "a" and "b" the ports. The line is T-sections
    (L/2, C, L, C, ..., C, L/2) of delay tau. Adjacent section inductors are coupled by M = KAPPA L
    with L = L_line dz / (1 + 2 KAPPA), so the Bloch wave sees
    2 (1 - cos theta) = w^2 C (L + 2 M cos theta), whose error against the line's theta = w tau is
    of fourth order in w tau instead of second. Uncoupled, a 300-section line of 20 ps sections is
    0.2 rad late at 2 GHz, and coupled 0.001 rad.
    """
    v = VERSIONS[version]
    plan = cell_plan(version)
    n_sec = sum(plan)
    dz = v.length / n_sec  # m per section
    kappa = LADDER["kappa"]
    r_sk, l_sk, dl = fit_skin()
    r_d, c_d, c_inf = fit_dielectric()
    ls = (L_EXT + dl) * dz / (1 + 2 * kappa)
    cs = c_inf * dz
    starts = np.cumsum([0] + plan[:-1])
    lossy = {int(st) + k // 2 + 1: k * dz for st, k in zip(starts, plan)}  # node -> length it stands for
    # A loss block's branches hold reactance too (the skin's internal inductance, the dielectric's
    # relaxing capacitance). Lumped once a cell, they would reflect in step at the Bragg frequency
    # 1 / (2 x cell delay) and cut a notch there (4 dB in the 19 dB ladder at 2.1 GHz). Their value at
    # that frequency is therefore spread over the cell: each section gets 1/k of it, and the block's own
    # node and arm give the whole of it back.
    w_b = 2 * np.pi / (2 * np.mean(plan) * dz * np.sqrt(L_EXT * C_F0))
    dc_m = np.imag(sum(1j * w_b * c / (1 + 1j * w_b * r * c) for r, c in zip(r_d, c_d))) / w_b
    dl_m = np.imag(sum(r * 1j * w_b * ell / (r + 1j * w_b * ell) for r, ell in zip(r_sk, l_sk))) / w_b
    c_add, l_add = np.zeros(n_sec + 1), np.zeros(n_sec + 1)  # by node / by the arm after the node
    for st, k in zip(starts, plan):
        st = int(st)
        c_add[st + 1:st + k + 1] += dc_m * dz
        l_add[st + 1:st + k + 1] += dl_m * dz
        c_add[st + k // 2 + 1] -= dc_m * k * dz
        l_add[st + k // 2 + 1] -= dl_m * k * dz
    i_conn = int(starts[connector_cell(version)])  # the connector splits the arm after node i_conn
    el, chains = [], [[]]

    def inductor(name, n1, n2, val):
        el.append((name, "L", n1, n2, val))
        chains[-1].append((name, val))

    inductor("L0", "a", "n1", ls / 2)
    for i in range(1, n_sec + 1):
        here, nxt = f"n{i}", ("b" if i == n_sec else f"n{i + 1}")
        el.append((f"C{i}", "C", here, "0", cs + c_add[i]))
        start = here
        if i in lossy:
            cell_dz = lossy[i]
            for j, (r, c) in enumerate(zip(r_d, c_d), 1):
                el.append((f"Rd{i}_{j}", "R", here, f"d{i}_{j}", r / cell_dz))
                el.append((f"Cd{i}_{j}", "C", f"d{i}_{j}", "0", c * cell_dz))
            el.append((f"Rdc{i}", "R", here, f"s{i}_0", RDC * cell_dz))
            for j, (r, ell) in enumerate(zip(r_sk, l_sk), 1):
                el.append((f"Rs{i}_{j}", "R", f"s{i}_{j - 1}", f"s{i}_{j}", r * cell_dz))
                el.append((f"Ls{i}_{j}", "L", f"s{i}_{j - 1}", f"s{i}_{j}", ell * cell_dz))
            start = f"s{i}_{len(r_sk)}"
        if i == n_sec:
            inductor(f"L{i}", start, nxt, ls / 2 + l_add[i])
        elif i == i_conn:
            inductor(f"L{i}a", start, "ca", ls / 2 + l_add[i])
            el.append(("Lc1", "L", "ca", "cm", CONN_L))
            el.append(("Cc", "C", "cm", "0", CONN_C))
            el.append(("Lc2", "L", "cm", "cb", CONN_L))
            chains.append([])
            inductor(f"L{i}b", "cb", nxt, ls / 2)
        else:
            inductor(f"L{i}", start, nxt, ls + l_add[i])
    if kappa:
        for chain in chains:
            for (n1, l1), (n2, l2) in zip(chain[:-1], chain[1:]):
                el.append((f"K{n1[1:]}", "K", n1, n2, kappa * ls / np.sqrt(l1 * l2)))
    return el


def ladder_s21(f, version=16):
    """S21 of one leg of the written ladder between 50 ohm ports, by nodal analysis (MNA) of
    `leg_elements` at each frequency."""
    from scipy.sparse import coo_matrix
    from scipy.sparse.linalg import spsolve
    f = np.atleast_1d(np.asarray(f, dtype=float))
    el = leg_elements(version)
    nodes = {}
    for e in el:
        if e[1] != "K":
            for nd in e[2:4]:
                if nd != "0" and nd not in nodes:
                    nodes[nd] = len(nodes)
    inds = [e for e in el if e[1] == "L"]
    li = {e[0]: len(nodes) + i for i, e in enumerate(inds)}
    size = len(nodes) + len(inds)
    lval = {e[0]: e[4] for e in inds}
    out = np.zeros(f.shape, dtype=complex)
    for fi, fr in enumerate(f):
        if fr <= 0:
            out[fi] = 1 / (1 + RDC * VERSIONS[version].length / (2 * Z_REF))
            continue
        s = 2j * np.pi * fr
        rows, cols, vals = [], [], []

        def stamp(n1, n2, y):
            for a_, b_, sg in ((n1, n1, 1), (n2, n2, 1), (n1, n2, -1), (n2, n1, -1)):
                if a_ != "0" and b_ != "0":
                    rows.append(nodes[a_]); cols.append(nodes[b_]); vals.append(sg * y)

        stamp("a", "0", 1 / Z_REF)
        stamp("b", "0", 1 / Z_REF)
        for name, kind, n1, n2, val in el:
            if kind == "R":
                stamp(n1, n2, 1 / val)
            elif kind == "C":
                stamp(n1, n2, s * val)
            elif kind == "L":
                k = li[name]
                for nd, sg in ((n1, 1), (n2, -1)):
                    if nd != "0":
                        rows += [nodes[nd], k]; cols += [k, nodes[nd]]; vals += [sg, sg]
                rows.append(k); cols.append(k); vals.append(-s * val)
            elif kind == "K":
                m = val * np.sqrt(lval[n1] * lval[n2])
                rows += [li[n1], li[n2]]; cols += [li[n2], li[n1]]; vals += [-s * m, -s * m]
        mat = coo_matrix((vals, (rows, cols)), shape=(size, size)).tocsc()
        rhs = np.zeros(size, dtype=complex)
        rhs[nodes["a"]] = 1 / Z_REF  # 1 V EMF behind 50 ohm, as a Norton source
        x = spsolve(mat, rhs)
        out[fi] = 2 * x[nodes["b"]]
    return out


def _v(x):
    return f"{x:.6g}"


def ladder_netlist(version):
    """The SPICE ladder (`benches/gen/channel16.sp`, `channel19.sp`). Each leg is L-C T-sections with
    adjacent inductors coupled (k = 0.1, which cancels the lumped ladder's second-order phase
    error), and each cell of 9 sections holds one loss block. A block is a series Rdc with parallel
    R-L branches (skin) and shunt series R-C branches (dielectric), fitted to R(f), L(f), C(f) and
    G(f) over 10 MHz to 10 GHz. `ladder_s21` solves the written elements by nodal analysis, for
    checks and the plot."""
    v = VERSIONS[version]
    n = v.name
    el = leg_elements(version)
    plan = cell_plan(version)
    n_sec = sum(plan)
    tau = v.length / n_sec * np.sqrt(L_EXT * C_F0)
    lines = [
        f"* GENERATED by `python3 model/channel.py --write` from model/channel.py: do not edit by hand.",
        f"* {n}: the anirx channel, {v.length * 1e3:.0f} mm of 50 ohm stripline with one connector at "
        f"{CONNECTOR_AT * 100:.0f} % of the length",
        f"* from the transmitter; model SDD21 at 1.2 GHz {loss_db(F0, version)[0]:.2f} dB between "
        f"100 ohm ports (target {v.target_db}).",
        f"* Per metre: Rdc {RDC:g} ohm, Rs {RS:g} ohm/sqrt(Hz), L {L_EXT * 1e9:.1f} nH, "
        f"C {C_F0 * 1e12:.1f} pF at 1.2 GHz, tand {TAND:g}.",
        f"* Two uncoupled legs (ground is node 0), each {n_sec} LC T-sections of {tau * 1e12:.1f} ps "
        f"(adjacent inductors coupled, k = {LADDER['kappa']:g},",
        f"* which makes the ladder's phase error fourth order) and, every {LADDER['sections']} sections, "
        f"a loss block: series Rdc and",
        f"* {LADDER['n_skin']} parallel R-L skin branches (Rs, Ls), {LADDER['n_diel']} series R-C "
        f"dielectric branches in shunt (Rd, Cd), fitted",
        f"* over {LADDER['f_fit'][0] / 1e6:.0f} MHz to {LADDER['f_fit'][1] / 1e9:.0f} GHz. "
        f"Connector: Lc1, Cc, Lc2. {ladder_nodes(version)} nodes, both legs.",
        f"* Ports: a = transmitter end, b = receiver end.",
        "* The K couplings form chains, not full sets: keep ngspice's inductive-system check to its",
        "* positive-definiteness warning (level 1) rather than listing every incomplete set.",
        ".options indverbosity=1",
        "",
        f".subckt {n}_leg a b",
    ]
    for name, kind, n1, n2, val in el:
        lines.append(f"{name} {n1} {n2} {_v(val)}")
    lines += [
        ".ends",
        "",
        f".subckt {n} a_p a_n b_p b_n",
        f"Xp a_p b_p {n}_leg",
        f"Xn a_n b_n {n}_leg",
        ".ends",
        "",
    ]
    return "\n".join(lines)


def ladder_nodes(version):
    """Nodes of the flattened ladder, both legs, ports and ground not counted."""
    nodes = set()
    for e in leg_elements(version):
        if e[1] != "K":
            nodes.update(e[2:4])
    return 2 * len(nodes - {"0", "a", "b"})


def ladder_path(version):
    return os.path.join(ROOT, "benches", "gen", f"channel{version}.sp")


def write_ladders():
    for version in VERSIONS:
        with open(ladder_path(version), "w") as fh:
            fh.write(ladder_netlist(version))


def check_ladders():
    ok = True
    for version in VERSIONS:
        path = ladder_path(version)
        if not os.path.exists(path) or open(path).read() != ladder_netlist(version):
            print(f"{path} differs from what model/channel.py writes now")
            ok = False
    return ok


def plot(path=os.path.join(ROOT, "doc", "plots", "channel_loss.png")):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.linspace(10e6, 5e9, 500)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for version, color in ((16, "C0"), (19, "C3")):
        v = VERSIONS[version]
        ax.plot(f / 1e9, 20 * np.log10(np.abs(s21(f, version))), color=color,
                label=f"{v.name}: {v.length * 1e3:.0f} mm + connector")
        ax.plot(f / 1e9, 20 * np.log10(np.abs(ladder_s21(f, version))), color=color, ls=":", lw=1.2,
                label=f"{v.name} SPICE ladder (same elements)")
        l0 = -loss_db(F0, version)[0]
        ax.plot([F0 / 1e9], [l0], "o", color=color)
        ax.annotate(f"{l0:.2f} dB", (F0 / 1e9, l0), textcoords="offset points", xytext=(8, 6), fontsize=8)
    ax.axvline(F0 / 1e9, color="0.6", lw=0.8)
    ax.set_xlim(0, 5)
    ax.set_ylim(-80, 2)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("SDD21 (dB), 100 ohm ports")
    ax.set_title("anirx channel: stripline + connector, model (RLGC) and ladder")
    ax.grid(True, lw=0.4)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return path


def report():
    print(f"L {L_EXT * 1e9:.2f} nH/m, C {C_F0 * 1e12:.2f} pF/m at F0, delay {np.sqrt(L_EXT * C_F0) * 1e9:.3f} ns/m")
    for version, v in VERSIONS.items():
        print(f"{v.name}: length {v.length * 1e3:.0f} mm (exact for target {length_for(v.target_db) * 1e3:.1f} mm)"
              f", model loss {loss_db(F0, version)[0]:.3f} dB, ladder loss {-20 * np.log10(abs(ladder_s21(F0, version)[0])):.3f} dB"
              f", nodes {ladder_nodes(version)}")
    r, ell, dl = fit_skin()
    print("skin R (ohm/m):", np.round(r, 3), " L (nH/m):", np.round(ell * 1e9, 4), " dL (nH/m):", round(dl * 1e9, 4))
    r, c, cinf = fit_dielectric()
    print("diel R (ohm m):", np.round(r, 4), " C (pF/m):", np.round(c * 1e12, 3), " Cinf (pF/m):", round(cinf * 1e12, 3))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--write", action="store_true", help="write benches/gen/channel16.sp and channel19.sp")
    ap.add_argument("--check", action="store_true", help="exit 1 if a ladder on disk is stale")
    ap.add_argument("--plot", action="store_true", help="write doc/plots/channel_loss.png")
    args = ap.parse_args(argv)
    if args.write:
        write_ladders()
    if args.plot:
        print(plot())
    if args.check:
        return 0 if check_ladders() else 1
    if not (args.write or args.plot):
        report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
