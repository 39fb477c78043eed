"""The anirx channel: a differential stripline with one connector."""

import argparse
import functools
import os
import sys
import textwrap
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)  # `python3 model/channel.py` runs it as a script
from model import vectfit  # noqa: E402

C_LIGHT = 299792458.0  # m/s
Z_REF = 50.0  # ohm, single-ended port impedance (100 ohm differential)
F0 = 1.2e9  # Hz, Nyquist frequency of 2.4 Gb/s: where the loss is specified
from model.rate import UI  # noqa: E402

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


# Lengths solved by `length_for(target)` and rounded to the millimetre
VERSIONS = {
    16: Version("channel16", 1.457, 16.2),
    19: Version("channel19", 1.727, 19.2),
}

# The written line model (see `fit_impedance`, `fit_propagation` and `netlist`)
LINE = dict(
    # Delay per metre taken out of the propagation function into the T line. H fits best with
    # 6.30 ns/m (S21 within 3e-4 to 3 GHz). With 6.40 ns/m what is left of H lags less than its
    # loss requires, and the error grows to 5e-2.
    delay=6.30e-9,
    # The fits see a shunt leakage of 1e-8 S/m that the model lacks. It stops Zc rising below about
    # 10 Hz, at sqrt(Rdc / leak) = 31.6 kohm, so that Zc and H are rational down to DC and both fits
    # can hold their exact DC values, which give the run its series resistance Rdc len. In S21 it
    # is a shunt of 15 nS a leg against 50 ohm.
    leak=1e-8,  # S/m
    band=(0.1, 2e10),  # Hz, fit band, from below the leakage's corner
    zc_poles=16,  # poles of the characteristic impedance
    h_real=14,  # real poles of the propagation function without its delay
    h_pairs=8,  # complex pole pairs of the same, 0.5 to 20 GHz
    pole_limit=1e11,  # Hz: a spare pole may not run off to act as a constant
    state_ohms=1e3,  # resistance of a filter state node
    # The forward T lines keep this much delay in all at the largest `early`, so that the first
    # run's line stays fifteen of the decks' 20 ps steps long.
    kept=1e-9,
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
    non-causal pulse response that no RLC network can match.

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


# The written line model
#
# Each uniform run of the line (transmitter to connector, connector to receiver) is written by the
# method of characteristics. With port currents I1 and I2 flowing into the run, Zc its
# characteristic impedance and P = exp(-gamma len) its propagation function,
#
#     V1 = Zc I1 + P (V2 + Zc I2)        V2 = Zc I2 + P (V1 + Zc I1)
#
# and P = exp(-s T) H(s). The delay T goes into a lossless T line, whose delay does not depend on the
# time step, and Zc and H into rational fits written as R, C and controlled sources.
def _fit_grid():
    lo, hi = LINE["band"]
    return np.concatenate([np.logspace(np.log10(lo), 9, 300), np.linspace(1.02e9, hi, 300)])


def fitted_line(f):
    """Propagation constant and characteristic impedance as the fits see them, with the leakage."""
    z, y = zy(f)
    y = y + LINE["leak"]
    return np.sqrt(z * y), np.sqrt(z / y)


def fitted_line_dc():
    """The same at DC, where Z = Rdc and Y = leak."""
    return np.sqrt(RDC * LINE["leak"]), np.sqrt(RDC / LINE["leak"])


@functools.lru_cache(maxsize=None)
def fit_impedance():
    """Zc(f) as a `vectfit.Rational`, fitted to a relative error over the band and exact at DC."""
    f = _fit_grid()
    _, zc = fitted_line(f)
    lo, hi = LINE["band"]
    start = vectfit.start_poles(real=np.logspace(np.log10(lo), np.log10(hi), LINE["zc_poles"]))
    return vectfit.fit(f, zc, 1 / np.abs(zc), start, constant=True, limit=LINE["pole_limit"],
                       dc=fitted_line_dc()[1])


@functools.lru_cache(maxsize=None)
def fit_propagation(length):
    """(T, H) of a run LENGTH metres long, with P(f) = exp(-j w T) H(f) and H a Rational.

    At low frequency the run's series impedance Zc (1 - P^2) / 2P comes from the small difference
    1 - H, so H is fitted to a relative error in 1 - H there, and held to exp(-gamma len) at DC.
    Where |H| falls below 1e-3 its weight falls with it, since the response no longer matters."""
    f = _fit_grid()
    gamma, _ = fitted_line(f)
    delay = LINE["delay"] * length
    h = np.exp(-gamma * length + 2j * np.pi * f * delay)
    weight = np.minimum(1, np.abs(h) / 1e-3) / np.abs(1 - h)
    lo, hi = LINE["band"]
    start = vectfit.start_poles(real=np.logspace(np.log10(lo), np.log10(2e9), LINE["h_real"]),
                                pairs=np.linspace(0.5e9, hi, LINE["h_pairs"]))
    return delay, vectfit.fit(f, h, weight, start, constant=False, limit=LINE["pole_limit"],
                              dc=np.exp(-fitted_line_dc()[0] * length))


def runs(version):
    """Lengths (m) of the runs before and after the connector."""
    length = VERSIONS[version].length
    return CONNECTOR_AT * length, (1 - CONNECTOR_AT) * length


def line_delay(version):
    """The written T lines' delay, transmitter to receiver (s)."""
    return sum(fit_propagation(run)[0] for run in runs(version))


def early_limit(version):
    """The largest `early` the netlist accepts (s)."""
    return line_delay(version) - LINE["kept"]


def check_early(version, early):
    if not 0 <= early <= early_limit(version):
        raise ValueError(f"early {early:.4g} s lies outside 0 to {early_limit(version):.4g} s for "
                         f"{VERSIONS[version].name}")
    return early / line_delay(version)


def abcd_run(f, length, cut=0.0):
    """ABCD of a written run: cosh and sinh of gamma len are (1 + P^2) / 2P and (1 - P^2) / 2P.

    With the share CUT of the delay T moved from the forward wave to the backward one, the forward
    P is P exp(s cut T) and the backward P exp(-s cut T), and every entry takes the factor
    exp(-s cut T). The round trip keeps its P^2, so the run reflects exactly as before."""
    zc = fit_impedance()(f)
    delay, h = fit_propagation(length)
    p = h(f) * np.exp(-2j * np.pi * f * delay)
    ch, sh = (1 + p * p) / (2 * p), (1 - p * p) / (2 * p)
    return np.array([[ch, zc * sh], [sh / zc, ch]]) * np.exp(-2j * np.pi * f * cut * delay)


def line_abcd(f, version=16, early=0.0):
    """ABCD of one leg of the written network, from its fitted functions, at f (Hz, 0 included)."""
    cut = check_early(version, early)
    f = np.atleast_1d(np.asarray(f, dtype=float))
    first, second = runs(version)
    return cascade(abcd_run(f, first, cut), abcd_connector(f), abcd_run(f, second, cut))


def line_s21(f, version=16, early=0.0):
    """S21 of one leg of the written network between 50 ohm ports, with the netlist's parameter
    EARLY (s). The channel bench's AC analysis of the netlist gives the same. Unlike the model's,
    it holds at f = 0."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    out = np.zeros(f.shape, dtype=complex)
    ok = f <= F_MAX
    out[ok] = s21_from_abcd(line_abcd(f[ok], version, early))
    return out


def line_dc_resistance(version=16):
    """The written leg's series resistance at DC (ohm), its ABCD entry B. The line's is Rdc len."""
    return line_abcd(0.0, version)[0, 1, 0].real


# Ten digits, because a run's series resistance at DC comes from 1 - H(0), about 1e-4: rounding the
# state gains to six digits moved it by 1.7 %.
def _v(x):
    return f"{x:.10g}"


def _states(end, name, fit, control, scale, total):
    """The poles of FIT as filter states of unity DC gain from the voltage CONTROL, so that a state's
    voltage stays near its input's. Each adds its residue share, divided by SCALE, into the 1 ohm
    node TOTAL."""
    r0 = LINE["state_ohms"]
    lines, outputs = [], []
    for k, (p, r) in enumerate(fit.sections()):
        mag = abs(p)
        c = 1 / (mag * r0)
        x = f"{name}{end}_{k}"
        if p.imag == 0:
            lines += [f"R{end}{name}{k} {x} 0 {_v(r0)}", f"C{end}{name}{k} {x} 0 {_v(c)}",
                      f"G{end}{name}{k} 0 {x} {control} {_v(1 / r0)}"]
            outputs.append((x, r.real / mag / scale))
        else:
            # a pair: dx/dt = sigma x + omega y + |p| u, dy/dt = -omega x + sigma y
            y = f"{name}{end}_{k}i"
            lines += [f"R{end}{name}{k} {x} 0 {_v(1 / (-p.real * c))}", f"C{end}{name}{k} {x} 0 {_v(c)}",
                      f"R{end}{name}{k}i {y} 0 {_v(1 / (-p.real * c))}", f"C{end}{name}{k}i {y} 0 {_v(c)}",
                      f"G{end}{name}{k} 0 {x} {control} {_v(1 / r0)}",
                      f"G{end}{name}{k}xy 0 {x} {y} 0 {_v(p.imag * c)}",
                      f"G{end}{name}{k}yx 0 {y} {x} 0 {_v(-p.imag * c)}"]
            outputs += [(x, 2 * r.real / mag / scale), (y, 2 * r.imag / mag / scale)]
    lines.append(f"R{end}{total} {total}{end} 0 1")
    for k, (node, gain) in enumerate(outputs):
        lines.append(f"G{end}{total}{k} 0 {total}{end} {node} 0 {_v(gain)}")
    return lines


def run_subckt(name, length):
    """One run as a subcircuit with ports p1 and p2. At each end the port current I flows through
    Zc's constant part d into a source that gives the rest of Zc I, from states driven by d I,
    plus the wave arriving through H. Each direction has a T line of its own, matched at both ends,
    so that the parameter CUT can take a share of the delay from the forward wave and give it to the
    backward one.

    Keep large conductances away from the sources' branch currents. A 0.3 uF capacitor's companion
    conductance at a 10 ps step (6e4 S) leaves rounding noise of about 1e-11 A in the current of a
    source beside it, above ngspice's 1 pA abstol, and Newton then runs to its iteration limit at
    random steps."""
    delay, h = fit_propagation(length)
    zc = fit_impedance()
    if zc.constant <= 0:
        raise ValueError("the fit of Zc has no positive constant for its series resistor")
    lines = [f".subckt {name} p1 p2 cut=0"]
    for end in (1, 2):
        port = f"p{end}"
        lines.append(f"* end {end}: Zc, then the wave from the other end through H")
        lines += [f"R{end}d {port} m{end} {_v(zc.constant)}",
                  f"E{end}m m{end} q{end} z{end} 0 1", f"E{end}q q{end} 0 w{end} 0 1"]
        lines += _states(end, "zc", zc, f"{port} m{end}", zc.constant, "z")
        # launched: V + Zc I = 2 V - w, into the T line leaving this end at t
        lines += [f"E{end}u u{end} v{end} {port} 0 1", f"E{end}v v{end} 0 {port} w{end} 1",
                  f"R{end}t u{end} t{end} {_v(Z_REF)}"]
        # arriving: twice the voltage at r, the matched end of the T line coming in
        lines += [f"R{end}r r{end} 0 {_v(Z_REF)}", f"E{end}a a{end} 0 r{end} 0 2"]
        lines += _states(end, "h", h, f"a{end} 0", 1.0, "w")
    # rel=10 sets no breakpoints at the delayed corners of the waves
    lines += [f"Tf t1 0 r2 0 z0={_v(Z_REF)} td={{{_v(delay)}*(1-cut)}} rel=10",
              f"Tb t2 0 r1 0 z0={_v(Z_REF)} td={{{_v(delay)}*(1+cut)}} rel=10", ".ends"]
    return lines


def netlist(version):
    """The SPICE channel (`benches/gen/channel16.sp`, `channel19.sp`)."""
    v = VERSIONS[version]
    n = v.name
    first, second = runs(version)
    orders = " and ".join(str(len(fit_propagation(run)[1].poles)) for run in (first, second))
    about = (
        f"{n}: the anirx channel, {v.length * 1e3:.0f} mm of 50 ohm stripline with one connector at "
        f"{CONNECTOR_AT * 100:.0f} % of the length from the transmitter. SDD21 at 1.2 GHz between 100 ohm "
        f"ports: model {loss_db(F0, version)[0]:.2f} dB (target {v.target_db}), this network "
        f"{-20 * np.log10(abs(line_s21(F0, version)[0])):.2f} dB. Two uncoupled legs (ground is node 0), "
        f"each a run of {first * 1e3:.0f} mm, the connector (Lc1, Cc, Lc2) and a run of {second * 1e3:.0f} "
        f"mm. Each run is written by the method of characteristics. At each end the port current flows "
        f"through Zc ({len(fit_impedance().poles)} poles, states zc) into a source that adds the wave "
        f"arriving from the other end through H, the run's propagation function less its delay "
        f"({orders} poles, states h). The delay, {LINE['delay'] * 1e9:.2f} ns/m or "
        f"{line_delay(version) * 1e9:.3f} ns in all, is a lossless T line a run in each direction. "
        f"Both fits are held exactly at DC, where they see a leakage of {LINE['leak'] * 1e9:.0f} nS/m that "
        f"stops Zc rising below about 10 Hz. The leg's DC series resistance is then the line's, "
        f"{RDC * v.length:.2f} ohm (this network {line_dc_resistance(version):.2f} ohm). "
        f"Ports: a = transmitter end, b = receiver end. The parameter early (s, default 0, at most "
        f"{early_limit(version) * 1e9:.3f} ns) moves that much of the delay from the waves towards the "
        f"receiver to the waves back, shared between the runs in proportion to their delays. The receiver "
        f"then sees every wave early by that much, and each round trip, so each reflection, keeps its "
        f"time. An early outside that range divides by zero, which ngspice refuses.")
    lines = ["* GENERATED by `python3 model/channel.py --write` from model/channel.py: do not edit by hand."]
    lines += ["* " + line for line in textwrap.wrap(about, 98)] + [""]
    for k, run in enumerate((first, second), 1):
        lines += run_subckt(f"{n}_run{k}", run) + [""]
    written = sum(float(_v(fit_propagation(run)[0])) for run in (first, second))
    cut = f"{{early/(early>=0&&early<={early_limit(version):.9g})/{written:.9g}}}"
    lines += [
        f".subckt {n}_leg a b cut=0",
        f"Xrun1 a ca {n}_run1 cut={{cut}}",
        f"Lc1 ca cm {_v(CONN_L)}",
        f"Cc cm 0 {_v(CONN_C)}",
        f"Lc2 cm cb {_v(CONN_L)}",
        f"Xrun2 cb b {n}_run2 cut={{cut}}",
        ".ends",
        "",
        f".subckt {n} a_p a_n b_p b_n early=0",
        f"Xp a_p b_p {n}_leg cut={cut}",
        f"Xn a_n b_n {n}_leg cut={cut}",
        ".ends",
        "",
    ]
    return "\n".join(lines)


def netlist_path(version):
    return os.path.join(ROOT, "benches", "gen", f"channel{version}.sp")


def write_netlists():
    for version in VERSIONS:
        with open(netlist_path(version), "w") as fh:
            fh.write(netlist(version))


def same_netlist(a, b, rel=1e-2):
    """Equal token by token, numbers within REL. The fits land on values that follow the CPU's
    floating-point paths in their last digits, so two machines' netlists differ there."""
    ta, tb = a.split(), b.split()
    if len(ta) != len(tb):
        return False
    for x, y in zip(ta, tb):
        if x == y:
            continue
        try:
            fx, fy = float(x), float(y)
        except ValueError:
            return False
        if abs(fx - fy) > rel * max(abs(fx), abs(fy)):
            return False
    return True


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
        ax.plot(f / 1e9, 20 * np.log10(np.abs(line_s21(f, version))), color=color, ls=":", lw=1.2,
                label=f"{v.name} SPICE network (fitted runs, T lines)")
        l0 = -loss_db(F0, version)[0]
        ax.plot([F0 / 1e9], [l0], "o", color=color)
        ax.annotate(f"{l0:.2f} dB", (F0 / 1e9, l0), textcoords="offset points", xytext=(8, 6), fontsize=8)
    ax.axvline(F0 / 1e9, color="0.6", lw=0.8)
    ax.set_xlim(0, 5)
    ax.set_ylim(-80, 2)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("SDD21 (dB), 100 ohm ports")
    ax.set_title("anirx channel: RLGC model and its SPICE network")
    ax.grid(True, lw=0.4)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return path


def report():
    print(f"L {L_EXT * 1e9:.2f} nH/m, C {C_F0 * 1e12:.2f} pF/m at F0, delay {np.sqrt(L_EXT * C_F0) * 1e9:.3f} ns/m")
    f = np.logspace(3, np.log10(3e9), 400)
    for version, v in VERSIONS.items():
        model = s21(f, version)
        error = np.max(np.abs(line_s21(f, version) / model - 1))
        print(f"{v.name}: length {v.length * 1e3:.0f} mm (exact for target {length_for(v.target_db) * 1e3:.1f} mm)"
              f", model loss {loss_db(F0, version)[0]:.3f} dB, network loss {-20 * np.log10(abs(line_s21(F0, version)[0])):.3f} dB"
              f", T lines {line_delay(version) * 1e9:.3f} ns, S21 error to 3 GHz {error:.1e}")
        print(f"{v.name}: DC series resistance a leg, line {RDC * v.length:.3f} ohm, network "
              f"{line_dc_resistance(version):.3f} ohm; S21 at DC, line {2 / (2 + RDC * v.length / Z_REF):.5f}, "
              f"network {line_s21(0.0, version)[0].real:.5f}")
    zc = fit_impedance()
    print("Zc poles (Hz):", np.round(-zc.poles.real / (2 * np.pi), 0), " constant (ohm):", round(zc.constant, 3))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--write", action="store_true", help="write benches/gen/channel16.sp and channel19.sp")
    ap.add_argument("--plot", nargs="?", const=os.path.join(ROOT, "doc", "plots", "channel_loss.png"),
                    help="write the loss plot (default doc/plots/channel_loss.png)")
    args = ap.parse_args(argv)
    if args.write:
        write_netlists()
    if args.plot:
        print(plot(args.plot))
    if not (args.write or args.plot):
        report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
