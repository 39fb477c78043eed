#!/usr/bin/env python3
"""anirx model and lane benches: the lane's blocks measured at one corner, the model, the transistor lane."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from contextlib import contextmanager

import numpy as np
from scipy.signal import lfilter

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)

from model import budget, ctle, eye, pda, slicer, stateye  # noqa: E402
from model.prbs import prbs7  # noqa: E402
from model.response import SymbolResponse  # noqa: E402

UI = 1.0 / 2.4e9
TCK = 4 * UI
TX_SWING = 0.45            # V of EMF per side, 0.9 Vppd into a matched 100 ohm load
THR_CM = 0.6875            # slicer_dac output common mode, in vdd
SPINE = 50e-15             # clock spine wire estimate, lane_core
TMAX = 20e-12
LEVELS = ["ctle.sp", "slicer_pair.sp", "err_slicer.sp", "lane_front.sp", "lane_core.sp", "lane.sp"]

# lane deck
PREAMBLE = 12              # bits before the compared ones, for the DFE and demux to start
COMPARED = 254
TRAILER = 24

# model
TAIL_END = 20e-6
NOISE_RMS = 1e-3
RJ_RMS = 3e-12
PHASE_SKEW = 20e-12
DRIFT = 3e-3               # after a 27 C calibration, measured by the drift target
TRIMMED_OFFSET = 12e-3     # the specification's limit, held by slicer_trim for every mismatch sample

LOG = None


def log(msg):
    line = f"[lane {time.strftime('%H:%M:%S')}] {msg}"
    print(line, file=sys.stderr, flush=True)
    if LOG:
        LOG.write(line + "\n")
        LOG.flush()


class BenchError(Exception):
    pass


def fail(msg):
    raise BenchError(msg)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@contextmanager
def step(ctx, name):
    start = cpu_seconds()
    log(f"step {name}")
    yield
    ctx.cpu[name] = cpu_seconds() - start
    log(f"step {name}: {ctx.cpu[name]:.0f} s of CPU")


# ---------------------------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------------------------

def spiceinit(workdir):
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for osdi in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = os.path.join(pdk, osdi)
        if not os.path.exists(path):
            fail(f"missing device model {path}")
        lines.append(f"osdi {path}")
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def run_spice(ctx, name, body, channel=False, options=""):
    """Write deck NAME.sp in the run folder, run ngspice on it, fail on any error."""
    deck = os.path.join(ctx.dir, name + ".sp")
    with open(deck, "w") as f:
        f.write(f"* anirx bench {name} at {ctx.corner}\n")
        # Every node has 10 Gohm to ground, because without it the whole lane's operating point
        # failed at ss_cold (0.1 nA a volt against the DACs' 0.29 uA unit). KLU takes 14 % off the
        # lane deck and 27 % off the front end's.
        f.write(f".option rshunt=1e10 klu {options}\n")
        f.write(f".include {ctx.header}\n")
        f.write(f".include {ctx.netlist}\n")
        for level in LEVELS:
            f.write(f".include {os.path.join(ctx.circuits, level)}\n")
        if channel:
            f.write(f".include {ctx.channel_file}\n")
        f.write(BENCH_SUBCKTS)
        f.write(body)
        f.write("\n.end\n")
    logf = os.path.join(ctx.dir, name + ".log")
    errf = os.path.join(ctx.dir, name + ".err")
    start = time.time()
    # Standard error goes to its own file, so that its notes cannot split a printed line.
    with open(logf, "w") as out, open(errf, "w") as err:
        res = subprocess.run(["ngspice", "-b", deck], cwd=ctx.dir, stdout=out, stderr=err)
    text = open(logf, errors="replace").read()
    errs = open(errf, errors="replace").read()
    bad = [line for line in (text + "\n" + errs).splitlines()
           if re.search(r"\berror\b|doAnalyses|op failed|aborted|"
                        r"timestep too small|no such vector|not found", line, re.I)
           and "is not found, not saving" not in line]
    if res.returncode != 0 or bad:
        fail(f"ngspice {name} failed (rc {res.returncode}): " + "; ".join(bad[:5]))
    log(f"ngspice {name}: {time.time() - start:.0f} s")
    return text


def read_wrdata(path):
    """wrdata with wr_singlescale and wr_vecnames: a header of names, then columns."""
    if not os.path.exists(path):
        fail(f"{path} was not written")
    with open(path) as f:
        names = f.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        fail(f"{path} is garbled: {e}")
    if data.shape[0] < 2 or data.shape[1] != len(names) or not names:
        fail(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names")
    return {n: data[:, i] for i, n in enumerate(names)}


def echoed(text, tag):
    """Values printed by the deck as 'TAG name value' lines."""
    return {m.group(1): float(m.group(2))
            for m in re.finditer(rf"^{tag} (\S+) ([-+0-9.eE]+)\s*$", text, re.M)}


def meas_value(text, name):
    m = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not m:
        fail(f"measure {name} missing from the log")
    return float(m.group(1))


def fold(line, width=100):
    out, cur = [], ""
    for tok in line.split():
        if cur and len(cur) + len(tok) + 1 > width:
            out.append(cur)
            cur = "+"
        cur = f"{cur} {tok}" if cur else tok
    out.append(cur)
    return "\n".join(out)


def smooth_steps(name, nodes, start, steps, rise):
    """A bench voltage source that starts at START and moves to each (time, level) of STEPS with a
    tanh edge of 20-80 % time RISE. Unlike a PWL or PULSE source it sets no breakpoints. ngspice
    restarts from a step of about 1e-17 s at every breakpoint and needs some 16 steps to recover,
    which more than doubled the clocked decks' time points."""
    tau = rise / (2 * np.arctanh(0.6))
    terms, level = [], start
    for t, new in steps:
        if new != level:
            terms.append(f"{(new - level) / 2:.6g}*(1+tanh((time-{t:.6e})/{tau:.4e}))")
            level = new
    expr = " + ".join([f"{start:.6g}"] + terms)
    return fold(f"B{name} {nodes} V = {expr}", width=100)


# ---------------------------------------------------------------------------------------------
# bench parts
# ---------------------------------------------------------------------------------------------

# A StrongARM whose code never changes in a deck gets this threshold pair instead of its DAC. It is
# the DAC's measured DC output at that code, behind the DAC's own Thevenin resistance and decoupling
# MIMs (slicer_dac). The sinks are static, so the StrongARM sees the same source, and the 56
# transistors of a DAC would double the slicer decks' time.
BENCH_SUBCKTS = """
.subckt bench_thr thr_p thr_n vdd vss ap=0.6875 an=0.6875 rth=5000
xr1p vdd thr_p vss rppd w=1u l={(rth/ap-70.2)/256.9*1e-6}
xr2p thr_p vss vss rppd w=1u l={(rth/(1-ap)-70.2)/256.9*1e-6}
xr1n vdd thr_n vss rppd w=1u l={(rth/an-70.2)/256.9*1e-6}
xr2n thr_n vss vss rppd w=1u l={(rth/(1-an)-70.2)/256.9*1e-6}
xcp thr_p vss cap_cmim w=15u l=15u
xcn thr_n vss cap_cmim w=15u l=15u
xcd thr_p thr_n cap_cmim w=15u l=15u
.ends bench_thr
"""


def thr_instance(name, nodes, ctx, offset=0.0, k=1):
    """A bench_thr whose differential output is OFFSET (V) at the DACs' common mode."""
    ap = THR_CM + offset / (2 * ctx.vdd)
    an = THR_CM - offset / (2 * ctx.vdd)
    return f"{name} {nodes} vdd 0 bench_thr ap={ap:.6f} an={an:.6f} rth={5000 * k}"


def thr_for_code(name, nodes, ctx, code, k=1):
    """A bench_thr at the DC output that the DAC's table gives for CODE."""
    vp, vn = ctx.dac_volts[k][code]
    return f"{name} {nodes} vdd 0 bench_thr ap={vp / ctx.vdd:.6f} an={vn / ctx.vdd:.6f} rth={5000 * k}"


def supply_block(vdd):
    """The lane's supply and reference, and a separate one for the bench's own drivers, so that the
    lane's energy is the lane's alone."""
    return f"Vdd vdd 0 DC {vdd}\nIref vdd iref DC 50u\nVddb vddb 0 DC {vdd}"


def bits_of(code, width=7):
    return [(code >> i) & 1 for i in range(width)]


def code_sources(nodes, code, vdd):
    """DC levels for a 7-bit two's-complement code on NODES (bit 0 first)."""
    return "\n".join(f"V{n} {n} 0 DC {vdd if b else 0}" for n, b in zip(nodes, bits_of(code & 0x7F)))


def clock_driver(node, first_edge, vdd):
    """One bench clock phase into a clk_buf pin. A 600 MHz sine is squared up by two kit inverters
    (2/4.5 um, then 4/9 um with 20 fF of wire), which stand for the clock distribution before the
    pin. The bench edge is the sine's rising crossing of vdd/2 at FIRST_EDGE, and the pin is low
    before it. A sine sets no breakpoints (smooth_steps)."""
    td = first_edge - TCK / 4
    if td < 0:
        fail(f"clock {node}: first edge {first_edge:.3e} s before the run starts")
    return "\n".join([
        f"Vsin_{node} sin_{node} 0 SIN({vdd / 2} {vdd / 2} {1 / TCK:.9e} {td:.6e} 0 -90)",
        f"Xpren_{node} src_{node} sin_{node} 0 0 sg13_lv_nmos w=2u l=0.13u",
        f"Xprep_{node} src_{node} sin_{node} vddb vddb sg13_lv_pmos w=4.5u l=0.13u",
        f"Xdrvn_{node} {node} src_{node} 0 0 sg13_lv_nmos w=4u l=0.13u",
        f"Xdrvp_{node} {node} src_{node} vddb vddb sg13_lv_pmos w=9u l=0.13u",
        f"Cdrv_{node} {node} 0 20f",
    ])


def phase_load(ctx, node, strongarms=0, mux=False, demux=False):
    """The rest of a phase clock's load in lane_core, from the pin capacitances measured in the
    clocks step (three StrongARMs, the dfe_mux latch, the demux pin) and the spine estimate. The
    arguments count what the deck already holds as transistors."""
    c = SPINE + (3 - strongarms) * ctx.c_strongarm
    c += 0 if mux else ctx.c_mux
    c += 0 if demux else ctx.c_demux
    return f"Cload_{node} {node} 0 {c:.4e}"


TX_RISE = 60e-12           # 20-80 %


def nrz_steps(bits, t0, start_mid=False):
    """(start, [(time, level), ...]) with bit n from t0 + n UI, +1 for a one and -1 for a zero. With
    start_mid the line rests at its mid level (0) until the first bit, so that the operating
    point charges the coupling capacitors to the data's mean, as on a link that has run for a
    while. Resting at one bit's level would leave a step that decays only with the microsecond
    couplings."""
    symbols = 2 * np.asarray(bits) - 1
    start = 0.0 if start_mid else float(symbols[0])
    return start, [(t0 + n * UI, float(s)) for n, s in enumerate(symbols)]


def tx_block(bits, t0, vcm=0.6, start_mid=False, ac=False):
    """Bench transmitter: EMF 1.8 Vppd behind 50 ohm a side, 60 ps edges, its own 200 fF a side.
    With ac, a DC source at the first bit's level with the AC excitation."""
    if ac:
        level = TX_SWING if bits[0] else -TX_SWING
        p = f"Vtxp txe_p 0 DC {vcm + level} AC 0.5"
        n = f"Vtxn txe_n 0 DC {vcm - level} AC 0.5 180"
    else:
        start, steps = nrz_steps(bits, t0, start_mid)
        p = smooth_steps("txp", "txe_p 0", vcm + TX_SWING * start, [(t, vcm + TX_SWING * x) for t, x in steps], TX_RISE)
        n = smooth_steps("txn", "txe_n 0", vcm - TX_SWING * start, [(t, vcm - TX_SWING * x) for t, x in steps], TX_RISE)
    return f"{p}\n{n}\nRtxp txe_p tx_p 50\nRtxn txe_n tx_n 50\nCtxp tx_p 0 200f\nCtxn tx_n 0 200f"


def board_block(chan):
    """Channel, board coupling (100 nF a side, ideal) and the receiver's 200 fF pads."""
    return (f"Xch tx_p tx_n rx_p rx_n {chan}\nCacp rx_p pad_p 100n\nCacn rx_n pad_n 100n\n"
            "Cpadp pad_p 0 200f\nCpadn pad_n 0 200f")


def idle_line_block():
    """A transmitter in electrical idle at the far end of a matched line: 50 ohm a side at its common
    mode, the board coupling and the pads."""
    return ("Vtxi txi 0 DC 0.6\nRtxp txi rx_p 50\nRtxn txi rx_n 50\nCacp rx_p pad_p 100n\n"
            "Cacn rx_n pad_n 100n\nCpadp pad_p 0 200f\nCpadn pad_n 0 200f")


def front_end_block(ctx, code, cal=0):
    b = bits_of(code, 3)
    lines = [f"Vb{i} boost{i} 0 DC {ctx.vdd if b[i] else 0}" for i in range(3)]
    lines.append(f"Vcal cal_short 0 DC {ctx.vdd if cal else 0}")
    lines.append("Xfront pad_p pad_n iref boost0 boost1 boost2 cal_short sbus_p sbus_n iunit vdd 0 lane_front")
    return "\n".join(lines)


def alter_boost(ctx, code):
    return [f"alter Vb{i} = {ctx.vdd if bit else 0}" for i, bit in enumerate(bits_of(code, 3))]


def clocked_bus_load(ctx, placement):
    """The slicer bus's load in the lane, twelve StrongARMs (three a phase) on four clk_buf fed by
    the bench clocks, each with its own threshold pair at code 0. Their SR latches are left off,
    because an SR input adds only about 1.5 fF to an output that regenerates after the decision."""
    lines = []
    for k in range(4):
        lines.append(clock_driver(f"ck{k}", placement + k * UI, ctx.vdd))
        lines.append(f"Xcb{k} ck{k} ckb{k} vdd 0 clk_buf")
        lines.append(phase_load(ctx, f"ckb{k}", strongarms=3))
        for j in range(3):
            i = 3 * k + j
            lines.append(thr_instance(f"Xthr{i}", f"t{i}_p t{i}_n", ctx))
            lines.append(f"Xsa{i} sbus_p sbus_n ckb{k} o{i}_p o{i}_n t{i}_p t{i}_n vdd 0 strongarm")
    return "\n".join(lines)


# ---------------------------------------------------------------------------------------------
# front end: AC at every code
# ---------------------------------------------------------------------------------------------

AC_DF = 12.5e6                 # an 80 ns window
AC_N = 240                     # to 3 GHz, where the channel has taken the symbol 30 dB down
AC_CAL_DF = 50e6
AC_CAL_N = 60


def mid_band_response(f_ac, H_ac, corners, dt=1e-12):
    """The symbol response from the AC sweep (F_AC the linear grid df, 2 df, ...) with the couplings
    (CORNERS) divided out and the DC bin at the plateau's gain, so that no droop wraps round the
    inverse FFT's window. Returns (t from the symbol's leading edge, h). ctle.symbol_response_from_ac
    keeps the couplings and serves the pole-zero fit."""
    df = f_ac[0]
    n = int(round(1 / (df * dt)))
    f = np.fft.rfftfreq(n, dt)
    H_ac = H_ac / ctle.highpass_response(f_ac, corners)
    H = np.interp(f, f_ac, H_ac.real, left=0, right=0) + 1j * np.interp(f, f_ac, H_ac.imag, left=0, right=0)
    H[0] = np.abs(H_ac[0])
    t = np.arange(n) * dt
    x = ctle.transmitted_symbol(t, 0.0)
    x = x + ctle.transmitted_symbol(t - n * dt, 0.0)
    return t, np.fft.irfft(H * np.fft.rfft(x), n)


def cal_short_gain(f, H, f_cal, H_cal):
    """The bus's response to the line with cal_short asserted relative to released: the least-squares
    ratio of the two transfers weighted by the symbol's spectrum X, sum |Hc X| |H X| / sum |H X|^2."""
    x = np.abs(np.sinc(f_cal * UI))
    h = np.abs(np.interp(f_cal, f, H.real) + 1j * np.interp(f_cal, f, H.imag)) * x
    hc = np.abs(H_cal) * x
    return float(np.sum(hc * h) / np.sum(h * h))


def screen_eye(t, h, post=60):
    """Worst one-tap eye over h_-2 .. h_60 with the thresholds at +-h1: 2 (h0 - sum |h_k|, k != 0, 1),
    at its best instant. It ranks the boost codes on the AC response only."""
    i_peak = int(np.argmax(h))
    ks = np.arange(-2, post + 1)
    best = None
    for ts in t[max(0, i_peak - 200):i_peak + 200:2]:
        hk = np.interp(ts + ks * UI, t, h)
        h0, h1 = hk[2], hk[3]
        eye_mv = 2 * (h0 - (np.sum(np.abs(hk)) - abs(h0) - abs(h1)))
        if best is None or eye_mv > best["eye"]:
            best = dict(eye=eye_mv, h0=h0, h1=h1, instant=ts)
    return best


def step_ac(ctx):
    """Transfer from the transmitter's EMF to the slicer bus at every boost code, with the bus
    loaded by twelve StrongARMs in reset. A linear sweep runs to 5 GHz, a low one finds the
    coupling corners, and one more has cal_short asserted. The AC symbol response reads the eye
    15 to 20 % above the transistors at full swing. It screens the codes, fits the front end's
    poles and zeros, and gives the couplings' corners."""
    body = [supply_block(ctx.vdd), tx_block(np.zeros(4, dtype=int), 0.0, ac=True), board_block(ctx.chan),
            front_end_block(ctx, 0), thr_instance("Xthr", "thr_p thr_n", ctx)]
    for i in range(12):
        body.append(f"Xsa{i} sbus_p sbus_n 0 o{i}_p o{i}_n thr_p thr_n vdd 0 strongarm")
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", "op",
           "let buscm = (v(sbus_p) + v(sbus_n)) / 2", 'echo "acop bus_cm $&buscm"']
    saved = ["let br = real(v(sbus_p) - v(sbus_n))", "let bi = imag(v(sbus_p) - v(sbus_n))",
             "let padr = real(v(pad_p) - v(pad_n))", "let padi = imag(v(pad_p) - v(pad_n))"]
    # one low sweep at the top code, since the corners do not move with the boost code
    ctl += alter_boost(ctx, 7) + ["ac dec 10 1k 5meg"] + saved + ["wrdata aclf.txt br bi padr padi", "destroy all"]
    for code in range(8):
        ctl += alter_boost(ctx, code)
        ctl += [f"ac lin {AC_N} {AC_DF:.6e} {AC_N * AC_DF:.6e}"] + saved
        ctl += [f"wrdata ac_c{code}.txt br bi padr padi", "destroy all"]
        ctl += [f"alter Vcal = {ctx.vdd}", f"ac lin {AC_CAL_N} {AC_CAL_DF:.6e} {AC_CAL_N * AC_CAL_DF:.6e}"] + saved
        ctl += [f"wrdata accal_c{code}.txt br bi padr padi", "destroy all", "alter Vcal = 0"]
    ctl.append(".endc")
    text = run_spice(ctx, "ac", "\n".join(body) + "\n" + "\n".join(ctl), channel=True)
    ctx.bus_cm_rest = echoed(text, "acop").get("bus_cm")
    if ctx.bus_cm_rest is None:
        fail("the AC deck printed no bus common mode")

    d = read_wrdata(os.path.join(ctx.dir, "aclf.txt"))
    corners = coupling_corners(d["frequency"], d["br"] + 1j * d["bi"])
    ctx.ac = {}
    for code in range(8):
        res = {}
        for kind in ("ac", "accal"):
            d = read_wrdata(os.path.join(ctx.dir, f"{kind}_c{code}.txt"))
            res[kind] = (d["frequency"], d["br"] + 1j * d["bi"], d["padr"] + 1j * d["padi"])
        f, H, Hpad = res["ac"]
        t, h = mid_band_response(f, H, corners)
        screen = screen_eye(t, h)
        fc, Hc, _ = res["accal"]
        cal_gain = cal_short_gain(f, H, fc, Hc)
        ctx.ac[code] = dict(t=t, h=h, f=f, H=H, Hpad=Hpad, corners=corners, cal_gain=cal_gain, **screen)
        log(f"boost {code} (AC): h0 {screen['h0'] * 1e3:.1f} mV, h1 {screen['h1'] * 1e3:+.1f} mV, one-tap eye "
            f"{screen['eye'] * 1e3:.1f} mV at {screen['instant'] * 1e12:.0f} ps; cal_short gain {cal_gain:.3f}")
    best = max(ctx.ac[c]["eye"] for c in range(8))
    # A code more than 5 % below the best AC eye cannot win. The AC sweep overstates the eye by 15
    # to 20 % at full swing, so by no more than 5 points more for one code than for another.
    ctx.candidates = [c for c in range(8) if ctx.ac[c]["eye"] >= 0.95 * best]
    log(f"bus common mode at rest {ctx.bus_cm_rest:.3f} V; coupling corners " +
        ", ".join(f"{x / 1e3:.0f}" for x in corners) + f" kHz; codes that can win: {ctx.candidates}")


# ---------------------------------------------------------------------------------------------
# the couplings
# ---------------------------------------------------------------------------------------------

def apply_couplings(t, u, corners_hz):
    """The couplings' cascade of first-order high-passes s / (s + w_k) run forward on u(t) (uniform
    t, u = 0 before it): y = u - w x with x' = -w x + u, x integrated exactly over each step for a
    linear u."""
    dt = t[1] - t[0]
    y = np.asarray(u, dtype=float)
    for fc in corners_hz:
        w = 2 * np.pi * fc
        a = np.exp(-w * dt)
        x = lfilter([dt / 2, a * dt / 2], [1, -a], y)
        y = y - w * x
    return y


def remove_couplings(t, y, corners_hz):
    """The inverse of apply_couplings: u = y + w integral(y) for each section s / (s + w)."""
    u = np.asarray(y, dtype=float)
    for fc in corners_hz:
        integral = np.concatenate(([0.0], np.cumsum(0.5 * (u[1:] + u[:-1]) * np.diff(t))))
        u = u + 2 * np.pi * fc * integral
    return u


def coupling_corners(f, H):
    """The fewest first-order corners (three to six) that fit the sweep's low end within 2 %. The
    CTLE's two couplings and the bus's share one corner, which the fit returns repeated.
    ctle.with_tail needs distinct decay rates, so corners within 1 % of each other are spread 1 %
    apart about their mean, which moves no cursor by more than a microvolt."""
    last = None
    for count in range(3, 7):
        try:
            corners = np.array(ctle.highpass_corners(f, H, count=count))
            break
        except ValueError as e:
            last = e
    else:
        fail(f"coupling corners: {last}")
    groups, current = [], [corners[0]]
    for c in corners[1:]:
        if c / current[-1] < 1.01:
            current.append(c)
        else:
            groups.append(current)
            current = [c]
    groups.append(current)
    spread = []
    for g in groups:
        centre = np.exp(np.mean(np.log(g)))
        spread += list(centre * 1.01 ** (np.arange(len(g)) - (len(g) - 1) / 2))
    return tuple(spread)


# ---------------------------------------------------------------------------------------------
# DAC tables and clock pins
# ---------------------------------------------------------------------------------------------

def step_dac_clocks(ctx):
    """Both DACs' DC outputs at every code (k = 1 for the DFE slicers, k = 2 for the error slicer),
    one operating point a code. Then one phase clock runs through its driver and clk_buf into a
    StrongARM, a dfe_mux and a demux_ckin (the demux's clock pin), each behind a 0 V meter, with
    the rest of the phase's load. The charge each pin takes on the rising edge gives its
    capacitance, which stands for the pins that a deck leaves out."""
    vdd = ctx.vdd
    body = [supply_block(vdd), "Xbias iref ib1 ib2 iunit vdd 0 lane_bias", "Rib1 ib1 0 1k\nRib2 ib2 0 1k",
            code_sources([f"c{i}" for i in range(7)], 0, vdd)]
    cbits = " ".join(f"c{i}" for i in range(7))
    body.append(f"Xdac1 {cbits} d1_p d1_n iunit vdd 0 slicer_dac k=1")
    body.append(f"Xdac2 {cbits} d2_p d2_n iunit vdd 0 slicer_dac k=2")
    ctl = [".control"]
    for code in range(-64, 64):
        # Every operating point here needs gmin stepping, and noopiter goes straight to it. A DC
        # sweep of the code bits, in binary or Gray order, was no quicker.
        ctl += [f"alter Vc{i} = {vdd if bit else 0}" for i, bit in enumerate(bits_of(code & 0x7F))]
        ctl += ["op", 'echo "dac {} $&v(d1_p) $&v(d1_n) $&v(d2_p) $&v(d2_n)"'.format(code), "destroy all"]
    ctl.append(".endc")
    text = run_spice(ctx, "dac", "\n".join(body) + "\n" + "\n".join(ctl), options="noopiter")
    rows = {int(m.group(1)): [float(x) for x in m.group(2).split()]
            for m in re.finditer(r"^dac (-?\d+) ((?:[-+0-9.eE]+\s*){4})$", text, re.M)}
    if sorted(rows) != list(range(-64, 64)):
        fail(f"the DAC deck gave {len(rows)} of 128 codes")
    ctx.dac_volts = {1: {}, 2: {}}
    ctx.dac_dc = {1: {}, 2: {}}
    for code, (p1, n1, p2, n2) in rows.items():
        ctx.dac_volts[1][code], ctx.dac_volts[2][code] = (p1, n1), (p2, n2)
        ctx.dac_dc[1][code], ctx.dac_dc[2][code] = p1 - n1, p2 - n2
    for k in (1, 2):
        lin = slicer.dac_linearity([ctx.dac_dc[k][c] for c in range(-64, 64)])
        log(f"DAC k={k} DC table: step {lin.step * 1e3:.3f} mV, offset {lin.offset * 1e3:+.3f} mV, "
            f"INL {lin.inl_lsb:.2f} LSB over -64..63")
    ctx.dac_step_dc = slicer.dac_linearity([ctx.dac_dc[1][c] for c in range(-64, 64)]).step

    body = [supply_block(vdd), clock_driver("ck", 1e-9, vdd), "Xcb ck ckb vdd 0 clk_buf",
            f"Vcm cm 0 DC {THR_CM * vdd:.4f}\nVcmp cmp 0 DC {THR_CM * vdd + 0.01:.4f}",
            thr_instance("Xthr", "t_p t_n", ctx),
            "Vmsa ckb pin_sa DC 0\nXsa cmp cm pin_sa o_p o_n t_p t_n vdd 0 strongarm",
            "Xsa2 cmp cm ckb o2_p o2_n t_p t_n vdd 0 strongarm\nXsa3 cmp cm ckb o3_p o3_n t_p t_n vdd 0 strongarm",
            "Vmmx ckb pin_mx DC 0\nXmx 0 0 0 0 0 pin_mx dmx vdd 0 dfe_mux\nCd dmx 0 20f",
            "Vmdm ckb pin_dm DC 0\nXdm pin_dm dm_p dm_n vdd 0 demux_ckin\nCdmp dm_p 0 10f\nCdmn dm_n 0 15f",
            f"Cspine ckb 0 {SPINE:.3e}"]
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {1e-9 + 2 * TCK + 0.2e-9:.4e} 0 2p",
           "wrdata clocks.txt v(ckb) i(Vmsa) i(Vmmx) i(Vmdm)", ".endc"]
    run_spice(ctx, "clocks", "\n".join(body) + "\n" + "\n".join(ctl))
    c = read_wrdata(os.path.join(ctx.dir, "clocks.txt"))
    t = c["time"]
    edge = 1e-9 + TCK
    win = (t > edge - 0.1e-9) & (t < edge + 0.4e-9)
    pins = {}
    for name, vec in (("strongarm", "i(Vmsa)"), ("mux", "i(Vmmx)"), ("demux", "i(Vmdm)")):
        if vec not in c:
            fail(f"clock pin current {vec} missing")
        pins[name] = float(np.trapezoid(c[vec][win], t[win]) / vdd)
    if min(pins.values()) <= 0:
        fail(f"clock pin charge with the wrong sign: {pins}")
    ctx.c_strongarm, ctx.c_mux, ctx.c_demux = pins["strongarm"], pins["mux"], pins["demux"]
    ctx.ck_delay_est = crossing_delays(t, c["v(ckb)"], vdd / 2, rising=True,
                                       reference=1e-9 + np.arange(3) * TCK)[1]
    log(f"clock pins: StrongARM {pins['strongarm'] * 1e15:.1f} fF, dfe_mux {pins['mux'] * 1e15:.1f} fF, "
        f"demux {pins['demux'] * 1e15:.1f} fF; bench edge to clk_buf output {ctx.ck_delay_est * 1e12:.1f} ps")


def crossings(t, v, level, rising=True):
    """Times at which V crosses LEVEL upwards (or downwards), by linear interpolation."""
    v = np.asarray(v) - level
    if rising:
        i = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        i = np.where((v[:-1] > 0) & (v[1:] <= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def crossing_delays(t, v, level, rising, reference, window=TCK / 2):
    """For each reference time, the delay to the first crossing within WINDOW after it (NaN if none)."""
    tc = crossings(t, v, level, rising)
    out = []
    for r in np.atleast_1d(reference):
        after = tc[(tc >= r) & (tc < r + window)]
        out.append(after[0] - r if len(after) else np.nan)
    return np.array(out)


# ---------------------------------------------------------------------------------------------
# full-swing symbol response, slicers clocked
# ---------------------------------------------------------------------------------------------

FIT_BITS = 64              # bus samples that fit the cursors, per sampling offset
FIT_PRE = 3                # cursors fitted before the main one
FIT_POST = 10              # and after it; the later ones come from the AC response and the couplings
TAU_STEP = 2e-12


def lstsq_cursors(samples, bits, first, lo, hi):
    """Least-squares cursors. SAMPLES[j, :] is the bus at bit index n = first + j (one column a
    sampling offset), modelled as c + sum over i in lo..hi of h_i b[n - i], with b = +-1 for the
    bits sent and 0 before the first (the line rested at its mid level). Returns
    (h[i - lo, offset], c[offset], rms residual)."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or not np.all(np.isfinite(samples)):
        fail("lstsq_cursors: the samples are not a finite 2-D array")
    n = first + np.arange(samples.shape[0])
    if n[-1] - lo >= len(bits):
        fail("lstsq_cursors: the samples run past the bits sent")
    cols = [np.ones(len(n))]
    for i in range(lo, hi + 1):
        m = n - i
        cols.append(np.where(m >= 0, bits[np.clip(m, 0, len(bits) - 1)], 0.0))
    a = np.column_stack(cols)
    if np.linalg.matrix_rank(a) < a.shape[1]:
        fail("lstsq_cursors: the bits do not determine every cursor")
    coef, _, _, _ = np.linalg.lstsq(a, samples, rcond=None)
    resid = samples - a @ coef
    return coef[1:], coef[0], float(np.sqrt(np.mean(resid ** 2)))


SETTLE_WINDOW = 8              # clock cycles averaged for the bus's common mode
SETTLE_TOL = 5e-3              # largest common-mode shift a deck on the real bus may show
SETTLE_ROUNDS = 4
SETTLE_SLOPE = 0.9            # bus mean against its starting value, about 0.93 at tt


def settle_bus(ctx, name, body, t_from, t_to, channel=False, start=None):
    """The bus's starting value for a deck. Clocked, the StrongARMs draw a different gate charge on
    average than at the operating point, and bus_couple's 300 kohm recharges the difference over
    about a microsecond, far longer than any deck. Short runs of the deck's own BODY to T_TO measure
    the bus's mean common mode after T_FROM, and the starting value is moved until that mean sits at
    rest, as in a lane that has run for a while."""
    rest = ctx.bus_cm_rest
    start = rest if start is None else start
    previous = None
    for _ in range(SETTLE_ROUNDS):
        ic = bus_ic(ctx, start)
        ctl = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {t_to:.4e} 0 {TMAX:.1e}",
               f"wrdata {name}.txt v(sbus_p) v(sbus_n)", ".endc"]
        run_spice(ctx, name, "\n".join(body + [ic] + ctl), channel=channel)
        d = read_wrdata(os.path.join(ctx.dir, f"{name}.txt"))
        mean = float(np.mean(0.5 * (d["v(sbus_p)"] + d["v(sbus_n)"])[d["time"] > t_from]))
        log(f"{name}: bus started at {start:.4f} V, clocked mean {mean:.4f} V, {rest:.4f} V at rest")
        if abs(mean - rest) < SETTLE_TOL / 2.5:
            return start
        slope = SETTLE_SLOPE if previous is None else (mean - previous[1]) / (start - previous[0])
        if slope < 0.2:
            fail(f"{name}: the bus's clocked mean does not follow its starting value (slope {slope:.2f})")
        previous = (start, mean)
        start += (rest - mean) / slope
    fail(f"{name}: the bus's clocked mean stays {(mean - rest) * 1e3:+.1f} mV from rest after {SETTLE_ROUNDS} rounds")


def bus_ic(ctx, value, prefix=""):
    """The bus held at VALUE for the operating point, and bus_couple's bias node at rest: held with
    the bus, the node would take about 17 mV of the bus's offset and bring it back over some 100 ns."""
    return (f".ic v({prefix}sbus_p)={value:.5f} v({prefix}sbus_n)={value:.5f} "
            f"v({prefix}xfront.xbus.vb)={ctx.bus_cm_rest:.5f}")


def check_settled(ctx, name, bus_cm):
    shift = bus_cm - ctx.bus_cm_rest
    ctx.bus_shift = max(getattr(ctx, "bus_shift", 0.0), abs(shift))
    if abs(shift) > SETTLE_TOL:
        fail(f"{name}: the bus's mean common mode {bus_cm:.4f} V lies {shift * 1e3:+.1f} mV from rest "
             f"({ctx.bus_cm_rest:.4f} V); the deck does not start at the bus's steady state")


def step_full_swing(ctx):
    """The full-swing symbol response of the transistor front end at each code that can win, with
    the bus loaded and kicked as in the lane. The boost code is the one with the widest model PDA
    eye for PRBS7, as the SoC's firmware would set it. Random data does not rank the codes,
    because its worst case over every cursor is set by the couplings' tail (some 200 mV of it at
    tt), which no boost code changes."""
    ctx.full = {}
    for code in ctx.candidates:
        ctx.full[code] = full_swing_response(ctx, code)
    ctx.boost = max(ctx.candidates, key=lambda c: ctx.full[c]["pda"].height)
    ctx.response = ctx.full[ctx.boost]["response"]
    ctx.bus_cm = ctx.full[ctx.boost]["bus_cm"]
    ctx.instant = ctx.full[ctx.boost]["pda"].best_instant
    log(f"boost code {ctx.boost}; in-lane bus common mode {ctx.bus_cm:.3f} V")


def full_swing_response(ctx, code):
    """PRBS7 from the transmitter (resting at its mid level before), through the channel and the
    front end, with the twelve StrongARMs clocked as in the lane. At every sampling offset tau in
    a UI the bus at bit n's instant is fitted as c + sum_i h(i UI + tau) b_(n - i) over 14
    cursors around the main one. The bits further back enter through the AC response, with the
    couplings' droop scaled to the transistors' pulse area. The fitted window, then the AC
    response to 80 ns, then the couplings' own decay to 20 us, make the model's symbol response."""
    ac = ctx.ac[code]
    delay = ac["instant"]
    t_tx0 = 1e-9
    main = int(np.floor(delay / UI))
    lo, hi = main - FIT_PRE, main + FIT_POST
    bits = 2 * prbs7(FIT_BITS + hi + 4) - 1
    first = lo
    tau0 = ctx.ck_delay_est + 15e-12
    placement = t_tx0 + delay - tau0 + 4 * UI * (max(first - 8, 0) // 4)

    body = [supply_block(ctx.vdd), tx_block((bits > 0).astype(int), t_tx0, start_mid=True),
            board_block(ctx.chan), front_end_block(ctx, code), clocked_bus_load(ctx, placement)]
    t_stop = t_tx0 + (first + FIT_BITS) * UI + 0.1e-9
    # the bus's mean once the clocks run (before them it sits where the deck started it)
    t_clocked = max(t_tx0 + first * UI, placement + 2 * TCK)
    name = f"full_c{code}"
    if getattr(ctx, "bus_ic_data", None) is None:
        # the first code's deck settles itself, and its last round is its run
        ctx.bus_ic_data = settle_bus(ctx, name, body, t_clocked, t_stop, channel=True)
    else:
        ctl = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {t_stop:.4e} 0 {TMAX:.1e}",
               f"wrdata {name}.txt v(sbus_p) v(sbus_n)", ".endc"]
        run_spice(ctx, name, "\n".join(body + [bus_ic(ctx, ctx.bus_ic_data)]) + "\n" + "\n".join(ctl),
                  channel=True)
    d = read_wrdata(os.path.join(ctx.dir, f"{name}.txt"))
    tw, vp, vn = d["time"], d["v(sbus_p)"], d["v(sbus_n)"]

    # the bits further back than the fitted cursors: first through the AC response with its
    # couplings, then through the fitted response carried on by the couplings
    t_ac, corners = ac["t"], ac["corners"]
    t_w = (hi + 1) * UI
    # 20 ns after the main cursor the AC response without its couplings is down to tens of
    # microvolts, the size of the corner fit's own residue. It is tapered to zero over the next
    # 20 ns, so that the couplings alone carry the response on.
    taper = np.clip((t_ac - delay - 20e-9) / 20e-9, 0, 1)
    mid = ac["h"] * 0.5 * (1 + np.cos(np.pi * taper))
    # the window opens two UI before the first fitted cursor, at rest, as with_tail needs
    t_full = np.arange((lo - 2) * UI, delay + 45e-9, TAU_STEP)
    h_full = apply_couplings(t_full, np.interp(t_full, t_ac, mid), corners)
    taus = np.arange(0, UI, TAU_STEP)
    n = first + np.arange(FIT_BITS)
    samples = np.interp(t_tx0 + (n * UI)[:, None] + taus[None, :], tw, vp - vn)
    ks = np.arange(hi + 1, n[-1] + 1)
    for _ in range(2):
        rest = np.zeros_like(samples)
        for j, tau in enumerate(taus):
            hk = np.interp(ks * UI + tau, t_full, h_full)
            for row, nn in enumerate(n):
                m = nn - ks
                ok = m >= 0
                rest[row, j] = np.dot(hk[ok], bits[m[ok]])
        h, _, resid = lstsq_cursors(samples - rest, bits, first, lo, hi)
        t_fit = (np.arange(lo, hi + 1)[:, None] * UI + taus[None, :]).ravel()
        order = np.argsort(t_fit)
        fitted = t_full < t_w
        h_fit = np.interp(t_full[fitted], t_fit[order], h.ravel()[order], left=0.0)
        # the fitted window with its couplings taken out, the AC response's after it, and the
        # couplings put back over the whole
        u = np.concatenate((remove_couplings(t_full[fitted], h_fit, corners), np.interp(t_full[~fitted], t_ac, mid)))
        join = u[np.count_nonzero(fitted)] - u[np.count_nonzero(fitted) - 1]
        h_full = apply_couplings(t_full, u, corners)

    response = ctle.with_tail(SymbolResponse(t_full, h_full), corners, TAIL_END)
    window = (tw > t_clocked) & (tw < t_stop)
    bus_cm = float(np.mean(0.5 * (vp + vn)[window]))
    check_settled(ctx, name, bus_cm)
    ideal = pda.pda_eye(response, None, "prbs7", instants=delay + np.arange(-UI, UI, TAU_STEP))
    area = np.trapezoid(u, t_full) / np.trapezoid(mid, t_ac)
    log(f"boost {code} (full swing): h0 {ideal.h0 * 1e3:.1f} mV, h1 {ideal.h1 * 1e3:+.1f} mV at "
        f"{ideal.best_instant * 1e12:.0f} ps, PDA eye {ideal.height * 1e3:.1f} mV for PRBS7 "
        f"({ac['eye'] * 1e3:.1f} mV AC one-tap); fit residual {resid * 1e3:.2f} mV rms, step at the AC join "
        f"{join * 1e3:+.3f} mV, pulse area {area:.3f} of the AC's; bus CM {bus_cm:.3f} V")
    return dict(response=response, pda=ideal, bus_cm=bus_cm, resid=resid, area=area, placement=placement)


# ---------------------------------------------------------------------------------------------
# sampling instant and aperture
# ---------------------------------------------------------------------------------------------

APERTURE_STEP = 3e-12
APERTURE_AMPLITUDE = 0.05


def step_aperture(ctx):
    """A phase's three StrongARMs, each with its SR latch, on clk_buf with the phase's other loads,
    at the in-lane bus common mode. Each input is a step from +A to -A (50 mV, 3 ps edges,
    through 50 ohm a side) that comes 3 ps later every clock cycle, plus its own offset d of 0,
    +0.6 A or -0.6 A. The decision is one while the step comes after the sampling function's
    share F = (1 + d / A) / 2 of weight has passed. Offset 0 gives the sampling instant (F = 0.5)
    after the bench edge, and the other two give the 20 % and 80 % points, whose span is the
    aperture."""
    vdd, a = ctx.vdd, APERTURE_AMPLITUDE
    centre = ctx.ck_delay_est + 15e-12
    x = np.arange(centre - 35e-12, centre + 50e-12, APERTURE_STEP)
    t0 = 2e-9
    edges = t0 + np.arange(len(x) + 1) * TCK
    t_end = edges[-1] + 2 * UI
    offsets = (0.0, 0.6 * a, -0.6 * a)
    body = [supply_block(vdd), clock_driver("ck", t0, vdd), "Xcb ck ckb vdd 0 clk_buf",
            phase_load(ctx, "ckb", strongarms=3)]
    for j, off in enumerate(offsets):
        steps = []
        for m, xm in enumerate(x):
            steps += [(edges[m] + xm, -a + off), (edges[m] + xm + 2 * UI, a + off)]
        body.append(smooth_steps(f"in{j}", f"vi{j} 0", a + off, steps, 3e-12))
        body.append(f"Bp{j} ep{j} 0 V = {ctx.bus_cm:.5f} + v(vi{j})/2\nBn{j} en{j} 0 V = {ctx.bus_cm:.5f} - v(vi{j})/2")
        body.append(f"Rp{j} ep{j} in{j}_p 50\nRn{j} en{j} in{j}_n 50")
        body.append(thr_instance(f"Xthr{j}", f"t{j}_p t{j}_n", ctx))
        body.append(f"Xsa{j} in{j}_p in{j}_n ckb o{j}_p o{j}_n t{j}_p t{j}_n vdd 0 strongarm")
        body.append(f"Xsr{j} o{j}_p o{j}_n q{j} qb{j} vdd 0 sr_latch")
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {t_end:.4e} 0 {TMAX:.1e}",
           "wrdata aperture.txt v(ckb) v(q0) v(q1) v(q2)", ".endc"]
    run_spice(ctx, "aperture", "\n".join(body) + "\n" + "\n".join(ctl))
    d = read_wrdata(os.path.join(ctx.dir, "aperture.txt"))
    t = d["time"]
    flips = []
    for j in range(3):
        dec = np.interp(edges[:-1] + 3 * UI, t, d[f"v(q{j})"]) > vdd / 2
        try:
            flips.append(slicer.threshold_from_ramp(x, dec))
        except ValueError as e:
            fail(f"aperture: the decisions at offset {offsets[j] * 1e3:+.0f} mV over {x[0] * 1e12:.0f} to "
                 f"{x[-1] * 1e12:.0f} ps: {e}")
    ctx.tau0 = flips[0]
    ctx.aperture = flips[2] - flips[1]
    ctx.ck_delay = float(np.nanmedian(crossing_delays(t, d["v(ckb)"], vdd / 2, True, edges[:-1])))
    if ctx.aperture <= 0:
        fail(f"aperture: 20 % point {flips[2] * 1e12:.1f} ps not after the 80 % point {flips[1] * 1e12:.1f} ps")
    log(f"sampling instant {ctx.tau0 * 1e12:.1f} ps after the bench edge ({(ctx.tau0 - ctx.ck_delay) * 1e12:+.1f} ps "
        f"after clk_buf's output); aperture (20 to 80 %) {ctx.aperture * 1e12:.1f} ps at "
        f"{ctx.bus_cm:.3f} V common mode")


# ---------------------------------------------------------------------------------------------
# in-lane thresholds
# ---------------------------------------------------------------------------------------------

SERVO_CYCLES = 15
SETTLE_CYCLES = 1
SERVO_RATIO = 0.75


def away_from_zero(code, least=5):
    """A code at least LEAST from 0 on its own side, so that a relative threshold error means something."""
    if abs(code) >= least:
        return int(code)
    return least if code > 0 else -least


def threshold_codes(ctx):
    """Codes spanning those the logic can choose. The +h1 and -h1 slicers take codes 6 either side
    of +-h1 of the full-swing response, and the error slicer the levels of a one after a one and
    after a zero (its step is twice the DFE step)."""
    ideal = ctx.full[ctx.boost]["pda"]
    c_h1 = int(round(ideal.h1 / ctx.dac_step_dc))
    step_err = (ctx.dac_dc[2][63] - ctx.dac_dc[2][-64]) / 127
    plus = sorted({away_from_zero(c_h1 - 6), away_from_zero(c_h1 + 6)})
    minus = sorted({away_from_zero(-c_h1 - 6), away_from_zero(-c_h1 + 6)})
    levels = sorted((ideal.h0 + ideal.h1, ideal.h0 - ideal.h1))
    err = [int(np.clip(round(x / step_err), -64, 63)) for x in levels]
    if err[0] == err[1]:
        err[1] += 4
    for group in (plus, minus):
        if len(group) < 2:
            fail(f"threshold codes {group}: two different codes are needed for a gain")
    return plus, minus, err


def step_thresholds(ctx):
    """In-lane thresholds, with lane_front at the boost code, the line idle and the bus loaded by
    twelve StrongARMs clocked through four clk_buf. Phases 0 and 2 hold the slicers measured,
    each StrongARM's threshold pair at its DAC's DC output for its code (bench_thr). Phases 1 and
    3 hold the dummies that set the previous bit for phases 2 and 0.

    Each measured phase's three StrongARMs share one input, the bus plus an offset from the bench's
    servo. The servo is an integrator of the decision outside the lane, whose step shrinks by 0.75 a
    cycle. In each segment it walks onto one slicer's threshold, while the other two decide as they
    would at that input in the lane (a +h1 slicer after a one, a -h1 slicer after a zero, and the
    error slicer after a one in phase 0 for L11 and after a zero in phase 2 for L01). The threshold
    is the input at the sampling instant that splits eight of the last decisions.
    """
    vdd = ctx.vdd
    plus, minus, err = threshold_codes(ctx)
    # phase -> (kind, k, code, context of the previous bit) for segments 0, 1, 2
    plan = {0: [("plus", 1, plus[0], 1), ("minus", 1, minus[0], 0), ("error", 2, err[0], 1)],
            2: [("plus", 1, plus[1], 1), ("minus", 1, minus[1], 0), ("error", 2, err[1], 0)]}
    cycles = SETTLE_CYCLES + SERVO_CYCLES
    t0 = 2e-9
    n_cycles = 1 + 3 * cycles
    edges = t0 + np.arange(n_cycles + 1) * TCK
    t_end = edges[-1] + TCK

    def switch(phase, s):
        """Before PHASE's first sample of segment S, while it is in reset, and midway between the
        samples of the two phases before it, which an input step kicks through the bus."""
        return edges[1 + s * cycles] + phase * UI + ctx.tau0 - 1.5 * UI

    body = [supply_block(vdd), idle_line_block(), front_end_block(ctx, ctx.boost)]
    for k in range(4):
        body.append(clock_driver(f"ck{k}", t0 + k * UI, vdd))
        body.append(f"Xcb{k} ck{k} ckb{k} vdd 0 clk_buf")
        body.append(phase_load(ctx, f"ckb{k}", strongarms=3))
    for k in (1, 3):
        # previous-bit dummies at the bus plus +-150 mV, deciding as after a one or a zero
        measured = (k + 1) % 4
        level = [0.15 if plan[measured][s][3] else -0.15 for s in range(3)]
        body.append(smooth_steps(f"ctx{k}", f"ctx{k} 0", level[0],
                                 [(switch(measured, s) - UI, level[s]) for s in (1, 2)], 10e-12))
        body.append(f"Ectxp{k} in{k}_p sbus_p ctx{k} 0 0.5\nEctxn{k} in{k}_n sbus_n ctx{k} 0 -0.5")
        for j in range(3):
            i = 3 * k + j
            body.append(thr_instance(f"Xthr{i}", f"t{i}_p t{i}_n", ctx))
            body.append(f"Xsa{i} in{k}_p in{k}_n ckb{k} o{i}_p o{i}_n t{i}_p t{i}_n vdd 0 strongarm")
    for k, targets in plan.items():
        terms = []
        for s, (kind, dk, code, _) in enumerate(targets):
            i = 3 * k + s
            body.append(thr_for_code(f"Xthr{i}", f"t{i}_p t{i}_n", ctx, code, dk))
            body.append(f"Xsa{i} in{k}_p in{k}_n ckb{k} o{i}_p o{i}_n t{i}_p t{i}_n vdd 0 strongarm")
            dc = ctx.dac_dc[dk][code]
            # The first step is wide, because the context slicers held on one side shift the bus's
            # differential through bus_couple's 300 kohm by up to 40 mV (ff_hot).
            first_step = max(16e-3, 0.5 * abs(dc))
            # selector and gain of this target's servo, on in its own segment only
            sel = [(switch(k, s2), 1.0 if s2 == s else 0.0) for s2 in (1, 2)]
            # The servo integrates the decision only after the StrongARM has latched it (1.2 to 1.9 UI
            # after its clk_buf's edge), so that it never closes a loop round a regenerating slicer.
            # Timed from the bench edge, the window opened 140 ps after the slicer's clock at ss_cold,
            # before a decision near the threshold had formed, and the servo fell short of it.
            gain = []
            for m in range(SERVO_CYCLES):
                tm = edges[1 + s * cycles + SETTLE_CYCLES + m] + k * UI + ctx.ck_delay_est
                gain += [(tm + 1.2 * UI, first_step * SERVO_RATIO ** m / (0.7 * UI)), (tm + 1.9 * UI, 0.0)]
            body.append(smooth_steps(f"sel{i}", f"sel{i} 0", 1.0 if s == 0 else 0.0, sel, 10e-12))
            body.append(smooth_steps(f"g{i}", f"g{i} 0", 0.0, gain, 5e-12))
            # servo, dv/dt = -g (v(o_n) - v(o_p)) / vdd on 1 pF from the DAC's DC value
            body.append(f"Bsv{i} 0 sv{i} I = -1e-12*v(g{i})*(v(o{i}_n)-v(o{i}_p))/{vdd}")
            body.append(f"Csv{i} sv{i} 0 1p\nVsv{i} svi{i} 0 DC {dc:.6f}\nRsv{i} svi{i} sv{i} 1e9")
            terms.append(f"v(sel{i})*v(sv{i})")
        offset = " + ".join(terms)
        body.append(f"Bofp{k} in{k}_p sbus_p V = 0.5*({offset})\nBofn{k} in{k}_n sbus_n V = -0.5*({offset})")
    # the data decks' starting value is within a few mV of this deck's
    ic = settle_bus(ctx, "settle_thresholds", body, edges[1], edges[1 + SETTLE_WINDOW], start=ctx.bus_ic_data)
    body.append(bus_ic(ctx, ic))
    vecs = "v(sbus_p) v(sbus_n) " + " ".join(
        f"v(in{k}_p) v(in{k}_n) " + " ".join(f"v(o{3 * k + s}_p) v(o{3 * k + s}_n)" for s in range(3)) for k in (0, 2))
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {t_end:.4e} 0 {TMAX:.1e}",
           f"wrdata thresholds.txt {vecs}", ".endc"]
    run_spice(ctx, "thresholds", "\n".join(body) + "\n" + "\n".join(ctl))
    d = read_wrdata(os.path.join(ctx.dir, "thresholds.txt"))
    t = d["time"]
    check_settled(ctx, "thresholds", float(np.mean(0.5 * (d["v(sbus_p)"] + d["v(sbus_n)"])[t > edges[1]])))

    ctx.thresholds = []
    for k, targets in plan.items():
        vin = d[f"v(in{k}_p)"] - d[f"v(in{k}_n)"]
        for s, (kind, dk, code, prev) in enumerate(targets):
            i = 3 * k + s
            # The segment's last decision is left out, because the next segment's switch on phase 0
            # kicks phase 2 while a marginal decision is still regenerating.
            last = edges[(s + 1) * cycles - 8:(s + 1) * cycles] + k * UI
            x = np.interp(last + ctx.tau0, t, vin)
            dec = np.interp(last + ctx.ck_delay_est + 1.7 * UI, t, d[f"v(o{i}_n)"] - d[f"v(o{i}_p)"]) > 0
            try:
                thr = slicer.threshold_from_ramp(x, dec)
            except ValueError as e:
                fail(f"in-lane threshold of the {kind} slicer at code {code}: {e} (inputs {x.min() * 1e3:.1f} "
                     f"to {x.max() * 1e3:.1f} mV)")
            ctx.thresholds.append(dict(kind=kind, k=dk, code=code, previous=prev, thr=thr,
                                       dc=ctx.dac_dc[dk][code]))
            log(f"in-lane threshold, {kind} slicer (phase {k}, after a {'one' if prev else 'zero'}) at code "
                f"{code:+d}: {thr * 1e3:+.2f} mV, DAC DC {ctx.dac_dc[dk][code] * 1e3:+.2f} mV")
    fit_threshold_tables(ctx)


def fit_threshold_tables(ctx):
    """In-lane threshold = gain x DAC DC value + offset: one gain for the DFE table with an offset for
    each previous bit, one gain and offset for the error table."""
    dfe = [r for r in ctx.thresholds if r["k"] == 1]
    a = np.array([[r["dc"], r["previous"] == 1, r["previous"] == 0] for r in dfe], dtype=float)
    y = np.array([r["thr"] for r in dfe])
    (g, o_one, o_zero), *_ = np.linalg.lstsq(a, y, rcond=None)
    err = [r for r in ctx.thresholds if r["k"] == 2]
    ae = np.array([[r["dc"], 1.0] for r in err])
    ye = np.array([r["thr"] for r in err])
    (ge, oe), *_ = np.linalg.lstsq(ae, ye, rcond=None)
    ctx.inlane = dict(gain=g, offset_one=o_one, offset_zero=o_zero, gain_err=ge, offset_err=oe)
    ctx.dac_step = g * ctx.dac_step_dc
    ctx.threshold_error_pct = max(abs(r["thr"] - r["dc"]) / abs(r["dc"]) for r in ctx.thresholds) * 100
    log(f"in-lane DFE table: gain {g:.4f}, offset {o_one * 1e3:+.2f} mV after a one, {o_zero * 1e3:+.2f} mV "
        f"after a zero; error table: gain {ge:.4f}, offset {oe * 1e3:+.2f} mV; worst threshold against "
        f"its DAC {ctx.threshold_error_pct:.1f} %")


def inlane_threshold(ctx, code, previous):
    """The in-lane threshold (V) of a DFE slicer at CODE, used after a one (previous 1) or a zero."""
    off = ctx.inlane["offset_one"] if previous else ctx.inlane["offset_zero"]
    return ctx.inlane["gain"] * ctx.dac_dc[1][code] + off


# ---------------------------------------------------------------------------------------------
# the demux as written in its circuit file
# ---------------------------------------------------------------------------------------------

def parse_demux(path):
    """Ports of the demux and its flops: (instance, d, q, cp) for every demux_dff and demux_div, with
    the clock pin and edge (rising on ck_j) that drive each cp through a demux_ckin."""
    text = open(path).read()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw)
    ports, body, inside = None, [], False
    for line in lines:
        tok = line.split()
        if tok[0].lower() == ".subckt" and tok[1] == "demux":
            ports, inside = tok[2:], True
        elif inside and tok[0].lower().startswith(".ends"):
            break
        elif inside:
            body.append(tok)
    if not ports or not body:
        fail(f"no demux subcircuit in {path}")
    buses = {}
    for tok in body:
        if tok[-1] == "demux_ckin":
            buses[tok[2]] = (tok[1], "rising")
            buses[tok[3]] = (tok[1], "falling")
    flops = []
    for tok in body:
        if tok[-1] in ("demux_dff", "demux_div"):
            flops.append(dict(name=tok[0], model=tok[-1], d=tok[1], q=tok[2], cp=tok[3], clock=buses.get(tok[3])))
    if not flops:
        fail(f"no flops found in the demux of {path}")
    return ports, flops


def retimer_of(ports, flops, data_pin="d0"):
    """The flop that captures DATA_PIN and the phase offset (UI) and edge of its clock pin."""
    for f in flops:
        if f["d"] == data_pin:
            if f["clock"] is None:
                fail(f"the retimer {f['name']} of {data_pin} is not clocked from a demux_ckin")
            pin, edge = f["clock"]
            m = re.fullmatch(r"ck(\d)", pin)
            if not m or pin not in ports:
                fail(f"the retimer of {data_pin} is clocked from {pin}, not a phase clock pin")
            return f, int(m.group(1)), edge
    fail(f"no flop of the demux captures {data_pin}")


# ---------------------------------------------------------------------------------------------
# sensitivity, and the flop and latch timing it needs
# ---------------------------------------------------------------------------------------------

SENSE_AMPLITUDES = (32e-3, 16e-3, 8e-3, 4e-3, 2e-3, 1e-3, 0.5e-3)


def step_sensitivity(ctx):
    """A slicer pair (its StrongARMs at code 0 with their SR latches, the dfe_mux forced to the +h1
    slicer) with the error StrongARM beside it, through clk_buf with its phase's load. Its d runs
    through the 20 fF wire to a copy of the demux's retimer on the clock and edge the demux uses
    for d0. The input (through 50 ohm a side at the in-lane common mode) alternates +-A at
    amplitudes from 32 mV down to 0.5 mV, so every decision is a change. On a third clock, probes
    time the demux flop (a data edge swept through its capture, for setup and hold at 10 %
    clock-to-q push-out) and the dfe_mux latch (its select swept through the latch's closing)."""
    vdd = ctx.vdd
    ports, flops = parse_demux(os.path.join(ctx.circuits, "demux.sp"))
    retimer, phase_c, edge_c = retimer_of(ports, flops)
    ctx.retimer = retimer["name"]
    levels = [0.05, -0.05]
    for a in SENSE_AMPLITUDES:
        levels += [a, -a, a, -a]
    n = len(levels)
    t0 = 2e-9
    edges = t0 + np.arange(n + 2) * TCK
    t_end = edges[-1] + TCK
    tau0 = ctx.tau0

    body = [supply_block(vdd)]
    # slicer pair on phase A
    body += [clock_driver("cka", t0, vdd), "Xcba cka ckba vdd 0 clk_buf", phase_load(ctx, "ckba", strongarms=3, mux=True)]
    body.append(smooth_steps("in", "vin 0", levels[0], [(edges[m] + tau0 - 2 * UI, levels[m]) for m in range(1, n)],
                             12e-12))
    body.append(f"Bp ep 0 V = {ctx.bus_cm:.5f} + v(vin)/2\nBn en 0 V = {ctx.bus_cm:.5f} - v(vin)/2")
    body.append("Rp ep in_p 50\nRn en in_n 50")
    for name in ("p", "m", "e"):
        body.append(thr_instance(f"Xthr{name}", f"t{name}_p t{name}_n", ctx))
        body.append(f"Xsa{name} in_p in_n ckba o{name}_p o{name}_n t{name}_p t{name}_n vdd 0 strongarm")
        body.append(f"Xsr{name} o{name}_p o{name}_n q{name} qb{name} vdd 0 sr_latch")
    body.append(f"Vfe fe 0 DC {vdd}\nVfs fs 0 DC {vdd}")
    body.append("Xmx qbp qbm 0 fe fs ckba d vdd 0 dfe_mux\nCwd d 0 20f")
    # the retimer on the capture phase, as the demux clocks it
    body += [clock_driver("ckc", t0 + phase_c * UI, vdd), "Xcbc ckc ckbc vdd 0 clk_buf",
             phase_load(ctx, "ckbc", demux=True), "Xckin ckbc cp cn vdd 0 demux_ckin"]
    clk_pins, cp_net = ("cp cn", "cp") if edge_c == "rising" else ("cn cp", "cn")
    body.append(f"Xret d rq {clk_pins} vdd 0 demux_dff\nCrq rq 0 5f")
    others = [f for f in flops if f["clock"] == (f"ck{phase_c}", edge_c) and f is not retimer]
    for j, _ in enumerate(others):
        body.append(f"Xoth{j} 0 oq{j} {clk_pins} vdd 0 demux_dff")
    # probes on phase P: two flops and a dfe_mux latch
    body += [clock_driver("ckp", t0, vdd), "Xcbp ckp ckbp vdd 0 clk_buf", phase_load(ctx, "ckbp", mux=True, demux=True),
             "Xckinp ckbp pp pn vdd 0 demux_ckin"]
    sweeps = probe_sweeps(ctx, n)
    for name, (offsets, base) in sweeps.items():
        steps = [(edges[m] + base + z, vdd * (m % 2)) for m, z in enumerate(offsets)]
        # the data through a kit inverter (the source is inverted)
        body.append(smooth_steps(f"pr{name}", f"src_{name} 0", vdd, steps, 12e-12))
        body.append(f"Xprn{name} {name} src_{name} 0 0 sg13_lv_nmos w=1.5u l=0.13u")
        body.append(f"Xprp{name} {name} src_{name} vddb vddb sg13_lv_pmos w=3u l=0.13u\nCw{name} {name} 0 20f")
    body.append("Xps ds qs pp pn vdd 0 demux_dff\nXph dh qh pp pn vdd 0 demux_dff\nCqs qs 0 5f\nCqh qh 0 5f")
    body.append(f"Vmxa mxa 0 DC {vdd}")
    body.append("Xmxp 0 mxa dsel 0 0 ckbp dmx vdd 0 dfe_mux\nCwdmx dmx 0 20f")
    vecs = f"v(ckba) v(ckbc) v({cp_net}) v(qp) v(d) v(rq) v(ckbp) v(pp) v(ds) v(qs) v(dh) v(qh) v(dsel) v(dmx)"
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {t_end:.4e} 0 {TMAX / 2:.1e}",
           f"wrdata sensitivity.txt {vecs}", ".endc"]
    run_spice(ctx, "sensitivity", "\n".join(body) + "\n" + "\n".join(ctl))
    d = read_wrdata(os.path.join(ctx.dir, "sensitivity.txt"))
    t = d["time"]

    flop = flop_timing(t, d, edges[:n], vdd)
    ctx.flop_setup, ctx.flop_hold = flop["setup"], flop["hold"]
    ctx.mux_hold = mux_hold_time(t, d, edges[:n], vdd)

    # arrival of every decision at d, and whether the retimer caught it
    bits = np.array(levels) > 0
    arrival = crossing_times_after(t, d["v(d)"], vdd / 2, edges[:n], 4 * UI)
    at_latch = crossing_times_after(t, d["v(qp)"], vdd / 2, edges[:n], 4 * UI)
    capture = crossing_delays(t, d[f"v({cp_net})"], vdd / 2, True, edges[:n] + phase_c * UI)
    caught = np.interp(edges[:n] + phase_c * UI + 3 * UI, t, d["v(rq)"]) > vdd / 2
    deadline = float(np.nanmedian(capture)) + phase_c * UI - ctx.flop_setup
    ctx.capture_delay = float(np.nanmedian(capture))
    ctx.phase_c = phase_c
    ctx.t_fast = float(np.nanmin(arrival[1:2]))
    ctx.ck_fall = float(np.nanmedian(crossing_delays(t, d["v(ckba)"], vdd / 2, False, edges[:n] + 2 * UI)))
    curve = []
    for ai, a in enumerate(SENSE_AMPLITUDES):
        idx = 2 + 4 * ai + np.arange(4)
        late = np.nanmax(arrival[idx]) if np.all(np.isfinite(arrival[idx])) else np.inf
        latch = np.nanmax(at_latch[idx]) if np.all(np.isfinite(at_latch[idx])) else np.inf
        ok = bool(np.all(caught[idx] == bits[idx]))
        curve.append((a, late, ok, latch))
        log(f"sensitivity: +-{a * 1e3:.1f} mV, d settles {late * 1e12:.0f} ps after the bench edge "
            f"(deadline {deadline * 1e12:.0f} ps), retimed bits {'right' if ok else 'WRONG'}")
    ctx.arrival_curve = curve
    ctx.deadline = deadline
    ctx.sensitivity = sensitivity_of(curve, deadline)
    log(f"sensitivity {ctx.sensitivity * 1e3:.2f} mV; demux flop setup {ctx.flop_setup * 1e12:.0f} ps, hold "
        f"{ctx.flop_hold * 1e12:.0f} ps; dfe_mux latch hold {ctx.mux_hold * 1e12:.0f} ps; fastest decision at d "
        f"{ctx.t_fast * 1e12:.0f} ps")


def probe_sweeps(ctx, n):
    """Data-edge offsets from each bench edge for the probes. The setup flop's edge sweeps from
    300 ps before its expected capture to 60 ps after, and the hold flop's from 150 ps after to
    150 ps before. The mux select sweeps from 100 ps after the clock's fall to 400 ps before it,
    because its path to the latch is an AOI22, an inverter and a transmission gate long."""
    capture = ctx.ck_delay_est + 70e-12
    return {"ds": (np.linspace(-300e-12, 60e-12, n), capture),
            "dh": (np.linspace(150e-12, -150e-12, n), capture),
            "dsel": (np.linspace(100e-12, -400e-12, n), 2 * UI + ctx.ck_delay_est)}


def crossing_times_after(t, v, level, starts, window):
    """For each start, the delay to the first crossing of LEVEL either way within WINDOW (NaN if none)."""
    tc = np.sort(np.concatenate((crossings(t, v, level, True), crossings(t, v, level, False))))
    out = []
    for s in starts:
        after = tc[(tc >= s) & (tc < s + window)]
        out.append(after[0] - s if len(after) else np.nan)
    return np.array(out)


def flop_timing(t, d, edges, vdd):
    """Setup and hold time of the demux flop from the two probes. Each cycle's data edge lies x
    before (setup probe) or y after (hold probe) the clock's rise at the flop. The flop must take
    the value after the edge (setup) or before it (hold), with clock-to-q no more than 10 % above
    its value far from the edge. The setup (hold) time is the smallest x (y) that does."""
    clock = crossings(t, d["v(pp)"], vdd / 2, True)
    out = {}
    for name, q, kind in (("ds", "v(qs)", "setup"), ("dh", "v(qh)", "hold")):
        data = np.sort(np.concatenate((crossings(t, d[f"v({name})"], vdd / 2, True),
                                       crossings(t, d[f"v({name})"], vdd / 2, False))))
        qt = np.sort(np.concatenate((crossings(t, d[q], vdd / 2, True), crossings(t, d[q], vdd / 2, False))))
        rows = []
        for e in edges[1:]:
            c = clock[(clock > e) & (clock < e + TCK / 2)]
            de = data[(data > e - TCK / 2) & (data < e + TCK / 2)]
            if len(c) != 1 or len(de) != 1:
                continue
            c, de = c[0], de[0]
            q_after = np.interp(c + TCK / 2, t, d[q]) > vdd / 2
            new = np.interp(de + 100e-12, t, d[f"v({name})"]) > vdd / 2
            qc = qt[(qt > c) & (qt < c + TCK / 2)]
            cq = qc[0] - c if len(qc) else np.nan
            slack = c - de if kind == "setup" else de - c
            right = q_after == new if kind == "setup" else q_after != new
            rows.append((slack, right, cq))
        if len(rows) < 6:
            fail(f"flop {kind} probe: only {len(rows)} usable cycles")
        rows.sort()
        far = [cq for s, r, cq in rows[-4:] if r and np.isfinite(cq)]
        if not far:
            fail(f"flop {kind} probe: no clean capture far from the edge")
        limit = 1.1 * np.median(far)
        good = [s for s, r, cq in rows if r and np.isfinite(cq) and cq <= limit]
        bad = [s for s, r, cq in rows if not (r and np.isfinite(cq) and cq <= limit)]
        if not bad or not good:
            fail(f"flop {kind} probe: the sweep did not cross the flop's window")
        # smallest slack that is clean, with every larger one clean too
        worst_bad = max(bad)
        clean = [s for s in good if s > worst_bad]
        if not clean:
            fail(f"flop {kind} probe: no clean capture above the last failing one")
        out[kind] = min(clean)
    return out


def mux_hold_time(t, d, edges, vdd):
    """The dfe_mux latch's hold: the smallest delay, from the clock's fall at the mux's ck pin to its
    select's change, at which d still keeps the select's value from before the change."""
    fall = crossings(t, d["v(ckbp)"], vdd / 2, False)
    sel = np.sort(np.concatenate((crossings(t, d["v(dsel)"], vdd / 2, True), crossings(t, d["v(dsel)"], vdd / 2, False))))
    rows = []
    for e in edges[1:]:
        f = fall[(fall > e + UI) & (fall < e + 3 * UI)]
        s = sel[(sel > e + UI) & (sel < e + 3 * UI)]
        if len(f) != 1 or len(s) != 1:
            continue
        before = np.interp(s[0] - 30e-12, t, d["v(dsel)"]) > vdd / 2
        kept = np.interp(e + 3.5 * UI, t, d["v(dmx)"]) > vdd / 2
        rows.append((s[0] - f[0], kept == before))
    if len(rows) < 6:
        fail(f"dfe_mux hold probe: only {len(rows)} usable cycles")
    rows.sort()
    bad = [y for y, ok in rows if not ok]
    good = [y for y, ok in rows if ok]
    if not bad or not good:
        fail("dfe_mux hold probe: the sweep did not cross the latch's closing")
    clean = [y for y in good if y > max(bad)]
    if not clean:
        fail("dfe_mux hold probe: no clean hold above the last failing one")
    return min(clean)


def sensitivity_of(curve, deadline):
    """slicer.sensitivity on the measured (amplitude, latest arrival) pairs. When every amplitude
    arrives in time the sensitivity lies below the smallest one measured, which is returned as
    its bound, because a simulation resolves no smaller input."""
    amplitudes = np.array([c[0] for c in curve])
    arrivals = np.array([c[1] for c in curve])
    if np.all(arrivals <= deadline):
        log(f"sensitivity: every amplitude reached the retimer in time; {amplitudes.min() * 1e3:.2f} mV, "
            "the smallest measured, stands for it")
        return float(amplitudes.min())
    try:
        return slicer.sensitivity(amplitudes, arrivals, deadline)
    except ValueError as e:
        fail(f"sensitivity: {e}")


# ---------------------------------------------------------------------------------------------
# demux captures
# ---------------------------------------------------------------------------------------------

DEMUX_CYCLES = 10


def step_demux(ctx):
    """The demux on four clk_buf with their phases' loads. d0..d3 and e0 each come through a kit
    inverter (the dfe_mux's output stage) and its 20 fF wire, with PRBS7 bits changing at the
    earliest a decision reaches d (the fastest arrival of the sensitivity step). Every capture of
    every flop gives its slacks, the data's last change before the clock's rise at the flop and
    its first change after. Less the flop's setup and hold times, these are the margins."""
    vdd = ctx.vdd
    ports, flops = parse_demux(os.path.join(ctx.circuits, "demux.sp"))
    t0 = 2e-9
    n_bits = 4 * DEMUX_CYCLES
    bits = prbs7(n_bits + 8, seed=0x35)
    errs = prbs7(n_bits + 8, seed=0x5A)
    body = [supply_block(vdd)]
    for k in range(4):
        body += [clock_driver(f"ck{k}", t0 + k * UI, vdd), f"Xcb{k} ck{k} ckb{k} vdd 0 clk_buf",
                 phase_load(ctx, f"ckb{k}", demux=True)]
    for k in range(4):
        body.append(data_driver(ctx, f"d{k}", [bits[n] for n in range(k, n_bits, 4)], t0 + k * UI))
    body.append(data_driver(ctx, "e0", [errs[n] for n in range(0, n_bits, 4)], t0))
    outs = " ".join(f"q{i}" for i in range(8))
    body.append(fold(f"Xdmx ckb0 ckb1 ckb2 ckb3 d0 d1 d2 d3 e0 {outs} qe0 qe1 clk300 vdd 0 demux"))
    body.append("\n".join(f"Cq{i} q{i} 0 10f" for i in range(8)) + "\nCqe0 qe0 0 10f\nCqe1 qe1 0 10f\nCclk300 clk300 0 50f")
    mapping = dict(zip(ports, ["ckb0", "ckb1", "ckb2", "ckb3", "d0", "d1", "d2", "d3", "e0"] +
                       [f"q{i}" for i in range(8)] + ["qe0", "qe1", "clk300", "vdd", "0"]))

    def net(node):
        return mapping.get(node, f"xdmx.{node}")

    probes = sorted({net(f["d"]) for f in flops} | {net(f["cp"]) for f in flops})
    t_end = t0 + (DEMUX_CYCLES + 1) * TCK
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {t_end:.4e} 0 {TMAX:.1e}",
           fold("wrdata demux.txt " + " ".join(f"v({p})" for p in probes)), ".endc"]
    run_spice(ctx, "demux", "\n".join(body) + "\n" + "\n".join(ctl))
    d = read_wrdata(os.path.join(ctx.dir, "demux.txt"))
    t = d["time"]
    start = t0 + 3 * TCK
    ctx.demux_margins = {}
    for f in flops:
        setup, hold = capture_slacks(t, d[f"v({net(f['d'])})"], d[f"v({net(f['cp'])})"], vdd / 2, start)
        if setup is None:
            fail(f"demux flop {f['name']}: no capture with data moving around it")
        ctx.demux_margins[f["name"]] = (setup - ctx.flop_setup, hold - ctx.flop_hold)
    worst_setup = min(ctx.demux_margins.items(), key=lambda kv: kv[1][0])
    worst_hold = min(ctx.demux_margins.items(), key=lambda kv: kv[1][1])
    log("demux margins (setup / hold, ps): " + ", ".join(
        f"{name} {s * 1e12:.0f}/{h * 1e12:.0f}" for name, (s, h) in sorted(ctx.demux_margins.items())))
    log(f"least demux setup margin {worst_setup[0]} {worst_setup[1][0] * 1e12:.0f} ps, hold {worst_hold[0]} "
        f"{worst_hold[1][1] * 1e12:.0f} ps")


def data_driver(ctx, node, bits, first_edge):
    """Bits on NODE, one each clock period, changing at FIRST_EDGE + n TCK + the fastest decision's
    arrival, through a kit inverter (3/1.5 um) and 20 fF of wire."""
    vdd = ctx.vdd
    steps = [(first_edge + n * TCK + ctx.t_fast, 0.0 if bits[n] else vdd) for n in range(1, len(bits))]
    return "\n".join([smooth_steps(f"src_{node}", f"src_{node} 0", 0.0 if bits[0] else vdd, steps, 15e-12),
                      f"Xdn_{node} {node} src_{node} 0 0 sg13_lv_nmos w=1.5u l=0.13u",
                      f"Xdp_{node} {node} src_{node} vddb vddb sg13_lv_pmos w=3u l=0.13u",
                      f"Cw_{node} {node} 0 20f"])


def capture_slacks(t, data, clock, level, start):
    """Least setup slack (clock rise less the data's last change before it) and least hold slack
    (the data's first change after the rise less the rise) over the rises after START. A rise
    with no change on one side within a clock period counts a full period there."""
    rises = crossings(t, clock, level, True)
    rises = rises[rises > start]
    changes = np.sort(np.concatenate((crossings(t, data, level, True), crossings(t, data, level, False))))
    if len(rises) == 0:
        return None, None
    setup, hold = [], []
    for r in rises:
        before = changes[(changes <= r) & (changes > r - TCK)]
        after = changes[(changes > r) & (changes < r + TCK)]
        setup.append(r - before[-1] if len(before) else TCK)
        hold.append(after[0] - r if len(after) else TCK)
    return min(setup), min(hold)


# ---------------------------------------------------------------------------------------------
# the plant, and the logic's training on it
# ---------------------------------------------------------------------------------------------

def run_source(ctx):
    """How this run is named in the files it writes: its signoff command and the commit."""
    try:
        commit = subprocess.run(["git", "-C", ROOT, "describe", "--always", "--dirty"], capture_output=True,
                                text=True, timeout=30).stdout.strip() or "unknown"
    except (OSError, subprocess.TimeoutExpired):
        commit = "unknown"
    return f"signoff sim signoff/anirx.toml {ctx.bench} --corner {ctx.corner} (commit {commit})"


def plant_parameters(ctx):
    """The plant's parameters, in mV at the slicer bus, for benches/logic/run.py --train."""
    k, h = ctx.response.cursors(ctx.instant)
    g, ge = ctx.inlane["gain"], ctx.inlane["gain_err"]
    codes = range(-64, 64)
    return {
        "corner": ctx.corner,
        "source": run_source(ctx),
        "ui_ps": UI * 1e12,
        "cursors_mv": [round(float(x) * 1e3, 5) for x in h],
        "main_index": int(np.flatnonzero(k == 0)[0]),
        "dac_dfe_mv": [round(g * ctx.dac_dc[1][c] * 1e3, 4) for c in codes],
        "dac_err_mv": [round(ge * ctx.dac_dc[2][c] * 1e3, 4) for c in codes],
        "offsets_mv": [round(ctx.inlane["offset_one"] * 1e3, 4)] * 4 + [round(ctx.inlane["offset_zero"] * 1e3, 4)] * 4
                      + [round(ctx.inlane["offset_err"] * 1e3, 4)],
        "noise_mv_rms": NOISE_RMS * 1e3,
        "sensitivity_mv": round(ctx.sensitivity * 1e3, 4),
        "cal_short_gain": round(ctx.ac[ctx.boost]["cal_gain"], 5),
        "seed": 1,
    }


def write_plant(path, plant):
    """plant.json, every field present and finite, or the bench fails."""
    need = {"corner": str, "source": str, "ui_ps": float, "cursors_mv": list, "main_index": int,
            "dac_dfe_mv": list, "dac_err_mv": list, "offsets_mv": list, "noise_mv_rms": float,
            "sensitivity_mv": float, "cal_short_gain": float, "seed": int}
    for key, kind in need.items():
        if key not in plant:
            fail(f"plant.json: {key} missing")
        value = plant[key]
        if kind is float and not (isinstance(value, (int, float)) and np.isfinite(value)):
            fail(f"plant.json: {key} = {value!r} is not a finite number")
        if kind is list and not (value and all(isinstance(x, (int, float)) and np.isfinite(x) for x in value)):
            fail(f"plant.json: {key} holds a value that is not a finite number")
        if kind in (int, str) and not isinstance(value, kind):
            fail(f"plant.json: {key} = {value!r}")
    for key, length in (("dac_dfe_mv", 128), ("dac_err_mv", 128), ("offsets_mv", 9)):
        if len(plant[key]) != length:
            fail(f"plant.json: {key} holds {len(plant[key])} values, not {length}")
    if not 0 <= plant["main_index"] < len(plant["cursors_mv"]):
        fail(f"plant.json: main_index {plant['main_index']} outside the cursors")
    with open(path, "w") as f:
        json.dump(plant, f, indent=1)
        f.write("\n")


def read_codes(path):
    """codes.json from the logic's training: the state, and when DONE every code in range."""
    try:
        with open(path) as f:
            codes = json.load(f)
    except (OSError, ValueError) as e:
        fail(f"codes.json unreadable: {e}")
    if not isinstance(codes, dict) or "state" not in codes:
        fail("codes.json holds no state")
    if codes["state"] != "DONE":
        return codes
    for key, length in (("cp", 4), ("cm", 4), ("trim", 9)):
        value = codes.get(key)
        if not isinstance(value, list) or len(value) != length or not all(isinstance(x, int) for x in value):
            fail(f"codes.json: {key} = {value!r}")
    for key in ("ce", "h1_code"):
        if not isinstance(codes.get(key), int):
            fail(f"codes.json: {key} = {codes.get(key)!r}")
    for c in codes["cp"] + codes["cm"] + [codes["ce"]] + codes["trim"]:
        if not -64 <= c <= 63:
            fail(f"codes.json: code {c} outside -64..63")
    return codes


def step_train(ctx):
    """plant.json in the run folder, the real logic trained on it in Icarus (benches/logic/run.py
    --train), and the codes it found."""
    plant = plant_parameters(ctx)
    path = os.path.join(ctx.dir, "plant.json")
    write_plant(path, plant)
    runner = os.path.join(ROOT, "benches", "logic", "run.py")
    if not os.path.exists(runner):
        fail(f"the logic's bench {runner} is missing")
    out = os.path.join(ctx.dir, "codes.json")
    folder = os.path.join(ctx.dir, "train")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ctx.dir, "train.log"), "w") as logf:
        res = subprocess.run([sys.executable, runner, "--train", path, "--out", out, "--dir", folder],
                             cwd=ROOT, stdout=logf, stderr=subprocess.STDOUT)
    if res.returncode != 0:
        fail(f"the logic's training did not run (exit {res.returncode}); see train.log")
    codes = read_codes(out)
    if codes["state"] != "DONE" and not ctx.frozen_codes:
        fail(f"training ended in {codes['state']}: {codes.get('cause', '')} (slicer {codes.get('slicer', -1)})")
    if codes["state"] == "DONE":
        log(f"training DONE after {codes.get('words')} words: cp {codes['cp']}, cm {codes['cm']}, ce {codes['ce']}, "
            f"trim {codes['trim']}, h1 {codes['h1_code']} codes")
    else:
        log(f"training ended in {codes['state']}: {codes.get('cause', '')} (slicer {codes.get('slicer', -1)})")
    ctx.codes = codes

    # Calibration drift: the lane keeps the codes trained at another corner, as it would if the
    # temperature or supply moved after training with tracking in DONE stopped.
    if ctx.frozen_codes:
        frozen = read_codes(ctx.frozen_codes)
        if frozen["state"] != "DONE":
            fail(f"{ctx.frozen_codes}: its training ended in {frozen['state']}, so it holds no codes")
        ctx.codes = frozen
        log(f"codes frozen from {ctx.frozen_codes}: cp {frozen['cp']}, cm {frozen['cm']}, ce {frozen['ce']}, "
            f"trim {frozen['trim']}, h1 {frozen['h1_code']} codes")


# ---------------------------------------------------------------------------------------------
# the model's eyes and budgets
# ---------------------------------------------------------------------------------------------

def applied_thresholds(ctx):
    """Each phase's (+h1, -h1) in-lane thresholds at the codes the logic found."""
    return [(inlane_threshold(ctx, ctx.codes["cp"][k], 1), inlane_threshold(ctx, ctx.codes["cm"][k], 0))
            for k in range(4)]


def pda_scan(ctx, thr, data, instants):
    """The PDA eye at threshold pair THR over INSTANTS. Thresholds far from +-h1 can leave an eye
    open a whole UI either side of the instant, and the scan is then widened once, to 2 UI."""
    try:
        return pda.pda_eye(ctx.response, thr, data, instants=instants)
    except ValueError as e:
        if "scan wider" not in str(e):
            raise
        return pda.pda_eye(ctx.response, thr, data, instants=ctx.instant + np.arange(-2 * UI, 2 * UI + 1e-13, TAU_STEP))


def worst_pda(ctx, data, instants):
    eyes = [pda_scan(ctx, thr, data, instants) for thr in sorted(set(applied_thresholds(ctx)))]
    return min(eyes, key=lambda e: e.height)


def arrival_at(curve, amplitude, column):
    """Latest arrival (column 1: at d, 3: at the SR latch) at AMPLITUDE, interpolated on a log scale of
    the input within the amplitudes measured and held at the nearest one outside them."""
    pts = sorted((c[0], c[column]) for c in curve)
    a = np.clip(amplitude, pts[0][0], pts[-1][0])
    xs = np.log([p[0] for p in pts])
    ys = np.array([p[1] for p in pts])
    if not np.all(np.isfinite(ys)):
        finite = np.isfinite(ys)
        if a < pts[int(np.argmax(finite))][0]:
            return np.inf
        xs, ys = xs[finite], ys[finite]
    return float(np.interp(np.log(a), xs, ys))


def step_budget(ctx, bathtub=None):
    """The model's eyes against the applied thresholds, the statistical eye at 1e-12 and the voltage,
    timing and hold budgets, each from this run's measured terms."""
    instants = ctx.instant + np.arange(-UI, UI + 1e-13, TAU_STEP)
    ctx.pda_prbs7 = worst_pda(ctx, "prbs7", instants)
    ctx.pda_random = worst_pda(ctx, "random", instants)
    thresholds = applied_thresholds(ctx)
    h1 = float(ctx.response(np.array([ctx.instant + UI]))[0])
    ctx.h1_pulse = h1
    ctx.h1_error = max(budget.h1_error_mv(tp * 1e3, tm * 1e3, h1 * 1e3) for tp, tm in thresholds) * 1e-3
    worst_thr = min(set(thresholds), key=lambda thr: pda_scan(ctx, thr, "random", instants).height)
    try:
        ctx.stat = stateye.statistical_eye(ctx.response, worst_thr, ctx.pda_random.best_instant)
    except ValueError as e:
        # eye open across the whole default +-UI/2, so the scan is widened once
        if "scan wider" not in str(e):
            raise
        ctx.stat = stateye.statistical_eye(ctx.response, worst_thr, ctx.pda_random.best_instant,
                                           offsets=np.arange(-1000, 1001) * 1e-12)
    if bathtub:
        stateye.plot_bathtub(bathtub, ctx.stat, title=(
            f"anirx model, {ctx.corner}, random data: {ctx.stat.vmargin * 1e3:.1f} mV at 1e-12 "
            f"(1 mV rms noise, 3 ps rms RJ)\n{run_source(ctx)}"))

    # The budgets take the PRBS7 eye, the pattern every lane row is held to. For random data the
    # worst case over every cursor is set by the couplings' tail, whose |h_k| add up to about
    # 200 mV. That eye is printed, and the statistical eye gives random data's margin at 1e-12.
    eye_pda = ctx.pda_prbs7
    ctx.vbudget = budget.voltage_budget(eye_pda.height * 1e3, TRIMMED_OFFSET * 1e3, ctx.h1_error * 1e3,
                                        DRIFT * 1e3, ctx.sensitivity * 1e3)
    # the loop's timing at the smallest input that the voltage budget leaves
    smallest = eye_pda.height / 2 - TRIMMED_OFFSET - ctx.h1_error - DRIFT
    at_d = arrival_at(ctx.arrival_curve, smallest, 1)
    at_latch = arrival_at(ctx.arrival_curve, smallest, 3)
    # Arrivals count from the bench edge, so the capture clock's own delay comes off the resolve
    # time, and a retimer later than ck(k+2) gives the loop its extra UI.
    resolve = at_latch - ctx.capture_delay - (ctx.phase_c - 2) * UI
    ctx.tbudget = budget.timing_budget(eye_pda.width_ui, ctx.aperture * 1e12, resolve * 1e12,
                                       (at_d - at_latch) * 1e12, ctx.flop_setup * 1e12,
                                       PHASE_SKEW * 1e12, RJ_RMS * 1e12)
    # The dfe_mux latch of phase k closes at its clock's fall, 2 UI after its bench edge. Its select,
    # phase k-1's d, moves at the earliest 3 UI after that edge plus the fastest decision.
    margins = {"dfe_latch": (UI + ctx.t_fast - ctx.ck_fall - ctx.mux_hold) * 1e12}
    for name, (_, hold) in sorted(ctx.demux_margins.items()):
        margins[f"demux_{name.lower()}"] = hold * 1e12
    ctx.hbudget = budget.hold_budget(margins)
    log(f"model: PDA eye {ctx.pda_random.height * 1e3:.1f} mV / {ctx.pda_random.width_ui:.3f} UI random data, "
        f"{ctx.pda_prbs7.height * 1e3:.1f} mV / {ctx.pda_prbs7.width_ui:.3f} UI PRBS7; vertical margin at 1e-12 "
        f"{ctx.stat.vmargin * 1e3:.1f} mV; h1 error {ctx.h1_error * 1e3:.2f} mV")


def model_figures(ctx):
    """Every figure of the model bench, in print order."""
    out = [("voltage_margin_mv", ctx.vbudget.margin), ("timing_margin_ui", ctx.tbudget.margin),
           ("h1_error_mv", ctx.h1_error * 1e3), ("hold_margin_ps", ctx.hbudget.margin),
           ("vmargin_1e12_mv", ctx.stat.vmargin * 1e3)]
    out += list(ctx.pda_prbs7.figures().items()) + list(ctx.pda_random.figures().items())
    out += list(ctx.vbudget.terms) + list(ctx.tbudget.terms) + list(ctx.hbudget.terms)
    for name, (setup, _) in sorted(ctx.demux_margins.items()):
        out.append((f"setup_demux_{name.lower()}_ps", setup * 1e12))
    out += [("boost_code", ctx.boost)]
    for k in range(4):
        out += [(f"code_plus_h1_{k}", ctx.codes["cp"][k]), (f"code_minus_h1_{k}", ctx.codes["cm"][k])]
    out += [("code_error", ctx.codes["ce"]), ("h1_code", ctx.codes["h1_code"])]
    out += [(f"trim_{i}", c) for i, c in enumerate(ctx.codes["trim"])]
    out += [("dac_step_mv", ctx.dac_step * 1e3), ("dac_step_dc_mv", ctx.dac_step_dc * 1e3),
            ("threshold_error_pct", ctx.threshold_error_pct), ("inlane_gain", ctx.inlane["gain"]),
            ("inlane_offset_after_one_mv", ctx.inlane["offset_one"] * 1e3),
            ("inlane_offset_after_zero_mv", ctx.inlane["offset_zero"] * 1e3),
            ("inlane_gain_error_slicer", ctx.inlane["gain_err"]),
            ("inlane_offset_error_slicer_mv", ctx.inlane["offset_err"] * 1e3),
            ("sensitivity_mv", ctx.sensitivity * 1e3), ("aperture_ps", ctx.aperture * 1e12),
            ("sample_delay_ps", ctx.tau0 * 1e12), ("h0_mv", ctx.full[ctx.boost]["pda"].h0 * 1e3),
            ("h1_mv", ctx.h1_pulse * 1e3), ("sampling_instant_ps", ctx.instant * 1e12),
            ("fit_residual_mv", ctx.full[ctx.boost]["resid"] * 1e3),
            ("cal_short_gain", ctx.ac[ctx.boost]["cal_gain"]), ("bus_cm_v", ctx.bus_cm),
            ("bus_cm_shift_mv", ctx.bus_shift * 1e3)]
    for code in ctx.candidates:
        out.append((f"pda_ideal_eye_c{code}_mv", ctx.full[code]["pda"].height * 1e3))
    fit = ctle.pole_zero_fit(ctx.ac[ctx.boost]["f"], ctx.ac[ctx.boost]["H"] / ctx.ac[ctx.boost]["Hpad"])
    out += list(fit.figures("front_end").items())
    return out


# ---------------------------------------------------------------------------------------------
# the lane
# ---------------------------------------------------------------------------------------------

def lane_code_nodes():
    nodes = []
    for k in range(4):
        nodes += [f"cp{k}_{i}" for i in range(7)] + [f"cm{k}_{i}" for i in range(7)]
    return nodes + [f"ce{i}" for i in range(7)]


def step_lane(ctx):
    """The whole transistor deck. PRBS7 runs from the bench transmitter through pads, channel, board
    coupling and the lane, with the logic's codes as DC levels and the four bench clocks placed
    so that phase 0 samples at the model's instant. The clocks start 4 bits before the first
    compared one, and the bits before them cross the channel with the lane's clocks stopped."""
    vdd = ctx.vdd
    bits = prbs7(PREAMBLE + COMPARED + TRAILER)
    ctx.bits = bits
    ctx.t_tx0 = t_tx0 = 1.0e-9
    ctx.t_bit0 = t_tx0 + ctx.instant - ctx.tau0
    t_first = ctx.t_bit0 + 4 * ((PREAMBLE - 4) // 4) * UI
    t_stop = ctx.t_bit0 + (PREAMBLE + COMPARED + TRAILER) * UI
    body = [supply_block(vdd), tx_block(bits, t_tx0, start_mid=True), board_block(ctx.chan)]
    b = bits_of(ctx.boost, 3)
    body.append("\n".join(f"Vb{i} boost{i} 0 DC {vdd if b[i] else 0}" for i in range(3)))
    body.append("Vcal cal_short 0 DC 0\nVfe frc_en 0 DC 0\nVfs frc_sel 0 DC 0")
    for k in range(4):
        body.append(code_sources([f"cp{k}_{i}" for i in range(7)], ctx.codes["cp"][k], vdd))
        body.append(code_sources([f"cm{k}_{i}" for i in range(7)], ctx.codes["cm"][k], vdd))
        body.append(clock_driver(f"ck{k}", t_first + k * UI, vdd))
    body.append(code_sources([f"ce{i}" for i in range(7)], ctx.codes["ce"], vdd))
    ports = (["pad_p", "pad_n", "ck0", "ck1", "ck2", "ck3", "iref", "boost0", "boost1", "boost2", "cal_short",
              "frc_en", "frc_sel"] + lane_code_nodes() + [f"q{i}" for i in range(8)] + ["qe0", "qe1", "clk300", "vdd", "0"])
    body.append(fold("Xlane " + " ".join(ports) + " lane"))
    body.append(bus_ic(ctx, ctx.bus_ic_data, "xlane."))
    t_meas0 = ctx.t_bit0 + PREAMBLE * UI
    t_meas1 = t_meas0 + (COMPARED // 4) * TCK
    vecs = ("v(xlane.sbus_p) v(xlane.sbus_n) v(clk300) " + " ".join(f"v(q{i})" for i in range(8)) + " " +
            " ".join(f"v(xlane.xcore.d{k}) v(xlane.xcore.ckb{k})" for k in range(4)))
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {t_stop:.4e} 0 {TMAX:.1e}",
           f"meas tran ivdd_avg avg i(Vdd) from={t_meas0:.4e} to={t_meas1:.4e}",
           fold(f"wrdata lane.txt {vecs}"), ".endc"]
    text = run_spice(ctx, "lane", "\n".join(body) + "\n" + "\n".join(ctl), channel=True)
    ctx.i_avg = -meas_value(text, "ivdd_avg")
    ctx.wave = read_wrdata(os.path.join(ctx.dir, "lane.txt"))
    ctx.t_meas = (t_meas0, t_meas1)
    ctx.t_first = t_first



def demux_stream(t, q, clk300, level):
    """The demux's words, read just before each clk300 rising edge (they launch on the falling one),
    q0 first: one bit stream."""
    rises = crossings(t, clk300, level, True)
    if len(rises) < 2:
        fail("the demux's clk300 never ran")
    words = [[np.interp(r - 50e-12, t, qi) > level for qi in q] for r in rises]
    return np.array(words, dtype=int).reshape(-1)


def compare(stream, sent, first, count):
    """Align the received stream once to the bits sent (the lag with the fewest mismatches over
    sent[first : first + count]) and count every mismatch there. Returns (errors, lag), or
    (None, None) when the stream is too short to hold them at any lag."""
    stream = np.asarray(stream)
    sent = np.asarray(sent)
    if first < 0 or count < 1 or first + count > len(sent):
        fail(f"compare: bits {first}..{first + count - 1} not among the {len(sent)} sent")
    best = None
    for lag in range(-len(stream), len(stream) + 1):
        idx = np.arange(first, first + count) - lag
        if idx.min() < 0 or idx.max() >= len(stream):
            continue
        err = int(np.sum(stream[idx] != sent[first:first + count]))
        if best is None or err < best[0]:
            best = (err, lag)
    return best if best else (None, None)


def sampled_where(t, clock, level, first_edge, window):
    """Mean delay of CLOCK's rising crossings after its bench edges (first_edge + m TCK) within WINDOW."""
    tc = crossings(t, clock, level, True)
    tc = tc[(tc > window[0]) & (tc < window[1])]
    if len(tc) < 10:
        fail("too few clock edges in the lane")
    bench = first_edge + np.round((tc - first_edge) / TCK) * TCK
    return float(np.mean(tc - bench))


def step_lane_analysis(ctx):
    d, t, vdd = ctx.wave, ctx.wave["time"], ctx.vdd
    stream = demux_stream(t, [d[f"v(q{i})"] for i in range(8)], d["v(clk300)"], vdd / 2)
    errors, lag = compare(stream, ctx.bits, PREAMBLE, COMPARED)
    if errors is None:
        log(f"demux gave {len(stream)} bits, too few to compare {COMPARED}")
        ctx.errors, ctx.compared = COMPARED, 0
    else:
        ctx.errors, ctx.compared = errors, COMPARED
        log(f"demux stream: {len(stream)} bits, aligned at lag {lag}, {errors} errors in {COMPARED}")

    # DFE latch decisions, a diagnostic (d_k of bit n 3 UI after its phase's bench edge)
    latched = np.array([np.interp(ctx.t_bit0 + n * UI + 3 * UI, t, d[f"v(xlane.xcore.d{n % 4})"]) > vdd / 2
                        for n in range(PREAMBLE, PREAMBLE + COMPARED)], dtype=int)
    ctx.latch_errors = int(np.sum(latched != ctx.bits[PREAMBLE:PREAMBLE + COMPARED]))
    log(f"DFE latch decisions: {ctx.latch_errors} errors in {COMPARED}")

    thresholds = applied_thresholds(ctx)
    thr = tuple(np.mean(thresholds, axis=0))
    if max(abs(a - b) for pair in thresholds for a, b in zip(pair, thr)) > 0.1e-3:
        log("phases apply different thresholds; the eyes use their mean")
    v = d["v(xlane.sbus_p)"] - d["v(xlane.sbus_n)"]
    compared = (t > ctx.t_bit0 + PREAMBLE * UI) & (t < ctx.t_bit0 + (PREAMBLE + COMPARED) * UI)
    check_settled(ctx, "lane", float(np.mean(0.5 * (d["v(xlane.sbus_p)"] + d["v(xlane.sbus_n)"])[compared])))
    offsets = np.arange(-UI, UI + 0.5e-12, 1e-12)
    sample0 = ctx.t_tx0 + ctx.instant
    try:
        ctx.eye = eye.conditional_eye(t, v, ctx.bits, sample0, thr, first=PREAMBLE, count=COMPARED, offsets=offsets)
        model_v = eye.bus_from_pulse(ctx.response, ctx.bits, t, ctx.t_tx0)
        ctx.model_eye = eye.conditional_eye(t, model_v, ctx.bits, sample0, thr, first=PREAMBLE, count=COMPARED,
                                            offsets=offsets)
    except ValueError as e:
        fail(f"lane eye: {e}")
    at = int(np.argmin(np.abs(offsets - ctx.eye.best_offset)))
    model_height = 2 * ctx.model_eye.worst[at]
    ctx.eye_model_error_pct = abs(model_height - ctx.eye.height) / ctx.eye.height * 100
    ctx.eye_v, ctx.eye_t, ctx.eye_thr = v, t, thr
    log(f"inner eye {ctx.eye.height * 1e3:.1f} mV, {ctx.eye.width_ui:.3f} UI; the model's on the same bits at "
        f"the same instant {model_height * 1e3:.1f} mV")
    ctx.phase_offsets = [sampled_where(t, d[f"v(xlane.xcore.ckb{k})"], vdd / 2, ctx.t_first + k * UI, ctx.t_meas)
                         - ctx.ck_delay for k in range(4)]


def lane_figures(ctx):
    energy = ctx.vdd * ctx.i_avg * UI * 1e12
    out = [("errors", ctx.errors), ("bits_compared", ctx.compared), ("latch_errors", ctx.latch_errors),
           ("eye_height_mv", ctx.eye.height * 1e3),
           ("eye_width_ui", ctx.eye.width_ui), ("energy_pj_per_bit", energy),
           ("eye_model_error_pct", ctx.eye_model_error_pct), ("model_eye_height_mv", 2 * ctx.model_eye.worst[
               int(np.argmin(np.abs(ctx.model_eye.offsets - ctx.eye.best_offset)))] * 1e3),
           ("supply_ma", ctx.i_avg * 1e3), ("eye_best_offset_ps", ctx.eye.best_offset * 1e12),
           ("thr_plus_h1_mv", ctx.eye_thr[0] * 1e3), ("thr_minus_h1_mv", ctx.eye_thr[1] * 1e3)]
    for k in range(4):
        # phase k's clock delay at the slicers in the lane against the aperture step's
        out.append((f"phase{k}_offset_ps", ctx.phase_offsets[k] * 1e12))
    return out


def plot_eye(ctx, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, v = ctx.eye_t, ctx.eye_v
    fig, ax = plt.subplots(figsize=(6, 4), dpi=80)
    taus = np.arange(-UI, UI, 2e-12)
    for n in range(PREAMBLE, PREAMBLE + COMPARED):
        ts = ctx.t_tx0 + n * UI + ctx.instant + taus
        thr = ctx.eye_thr[0] if ctx.bits[n - 1] else ctx.eye_thr[1]
        ax.plot(taus * 1e12, (np.interp(ts, t, v) - thr) * 1e3,
                color="tab:blue" if ctx.bits[n - 1] else "tab:orange", lw=0.4, alpha=0.5)
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("time from the model's sampling instant, where phase 0 is placed (ps)")
    ax.set_ylabel("bus voltage less the applied threshold (mV)")
    ax.set_title(f"anirx lane, {ctx.corner}, transistors with the extracted slicer pair: eye {ctx.eye.height * 1e3:.0f} mV, "
                 f"{ctx.eye.width_ui:.2f} UI (blue: after a one)\n{run_source(ctx)}", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ---------------------------------------------------------------------------------------------

class Ctx:
    pass


def print_figures(figures):
    for name, value in figures:
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {float(value):.6g}")
    sys.stdout.flush()


def main(argv=None):
    global LOG
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--mode", choices=["model", "lane"], required=True)
    ap.add_argument("--channel", choices=["16", "19"], default="16")
    ap.add_argument("--plot-bathtub", help="write the model's bathtub PNG here (default bathtub.png in the run folder)")
    ap.add_argument("--plot", help="lane mode: write the eye plot here (default eye.png in the run folder)")
    args = ap.parse_args(argv)

    need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [n for n in need if not os.environ.get(n)]
    if missing:
        print("lane: needs " + ", ".join(missing) + " (run it through signoff)", file=sys.stderr)
        return 2
    ctx = Ctx()
    ctx.dir = os.environ["SIGNOFF_DIR"]
    ctx.header = os.environ["SIGNOFF_HEADER"]
    ctx.netlist = os.environ["SIGNOFF_NETLIST"]
    ctx.corner = os.environ["SIGNOFF_CORNER"]
    ctx.vdd = float(os.environ["SIGNOFF_VDD"])
    ctx.bench = "model" if args.mode == "model" else ("lane" if args.channel == "16" else "lane19")
    ctx.circuits = os.path.join(ROOT, "circuits")
    ctx.chan = f"channel{args.channel}"
    ctx.channel_file = os.path.join(ROOT, "benches", "gen", f"channel{args.channel}.sp")
    ctx.cpu = {}
    ctx.frozen_codes = os.environ.get("LANE_FROZEN_CODES", "")
    if ctx.frozen_codes and not os.path.exists(ctx.frozen_codes):
        print(f"lane: LANE_FROZEN_CODES names {ctx.frozen_codes}, which is missing", file=sys.stderr)
        return 2
    LOG = open(os.path.join(ctx.dir, "bench.log"), "w")
    try:
        for f in [ctx.header, ctx.netlist, ctx.channel_file] + [os.path.join(ctx.circuits, x) for x in LEVELS]:
            if not os.path.exists(f):
                fail(f"missing {f}")
        spiceinit(ctx.dir)
        start = cpu_seconds()
        log(f"{ctx.bench} at {ctx.corner}, vdd {ctx.vdd} V, channel {ctx.chan}")
        steps = [("ac", step_ac), ("dac_clocks", step_dac_clocks), ("full_swing", step_full_swing),
                 ("aperture", step_aperture), ("thresholds", step_thresholds), ("sensitivity", step_sensitivity)]
        # The lane needs only what training and the model's eye take, so the demux deck and the
        # budgets run in the model bench alone.
        if args.mode == "model":
            steps.append(("demux", step_demux))
        steps.append(("train", step_train))
        for name, fn in steps:
            with step(ctx, name):
                fn(ctx)
        if args.mode == "model":
            with step(ctx, "budget"):
                step_budget(ctx, args.plot_bathtub or os.path.join(ctx.dir, "bathtub.png"))
            print_figures(model_figures(ctx))
        if args.mode == "lane":
            with step(ctx, "lane"):
                step_lane(ctx)
                step_lane_analysis(ctx)
            print_figures(lane_figures(ctx))
            plot_eye(ctx, args.plot or os.path.join(ctx.dir, "eye.png"))
        log("CPU time a step: " + ", ".join(f"{k} {v:.0f} s" for k, v in ctx.cpu.items())
            + f"; total {cpu_seconds() - start:.0f} s")
    except BenchError as e:
        log(f"FAILED: {e}")
        return 1
    except ValueError as e:
        # the model library refuses what it cannot compute
        log(f"FAILED: model: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
