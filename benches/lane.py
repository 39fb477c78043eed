#!/usr/bin/env python3
"""lane: the anirx lane bench, transistors from pad to demux outputs, at one corner.

signoff runs this once per corner as a command bench (architecture, section 7). Every block is
measured here, in this run, at $SIGNOFF_CORNER through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; nothing
is read from another bench or a cache. The steps:

  1. ac      the transistor front end (lane_front: pads, rx_term, bias, CTLE, bus_couple, and the
             bus load of twelve StrongARMs in reset) behind the channel, small-signal at every boost
             code; the symbol response by inverse FFT and peak-distortion analysis with one DFE tap
             pick the boost code.
  2. pulse   the same front end in a transient at that code: one UI pulse gives h0, h1 and the best
             sampling instant D after the transmitted edge.
  3. dac     every code's DC output of a slicer_dac (the code-to-threshold table that picks the
             codes); then one slicer pair, clocked through clk_buf with a phase's load, measures the
             input-referred thresholds of the chosen codes (a slow ramp) and its sampling instant after
             the bench edge (a sine whose period slips 2 ps a UI against the clock).
  4. lane    the whole deck: PRBS7 (x^7 + x^6 + 1, fixed seed) from the bench transmitter through pads,
             channel, board coupling and the lane, with the codes as DC levels and the four bench
             clocks placed so that phase 0 samples at D; the demux words are aligned once to the bits
             sent and every bit is compared; the inner conditional eye at the bus against the applied
             thresholds; energy from the supply; where each phase sampled, from the lane's own clock
             edges at its slicers.

Until the logic exists, the codes come from this plain procedure (written in signoff/pending too):
trim codes 0 (schematic slicers have no mismatch); the +h1 and -h1 codes whose DAC values lie
nearest to +h1 and -h1 of the measured pulse response; the error slicer's code nearest to the level of
a one after a one (h0 + h1); the boost code with the largest one-tap-DFE eye.

Figures go to standard output as "name = number"; the log goes to standard error and bench.log.
"""

import argparse
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
UI = 1.0 / 2.4e9           # unit interval, s
TCK = 4 * UI               # quarter-rate clock period, s
TX_SWING = 0.45            # V per side of EMF: 0.9 Vppd across a matched 100 ohm load
TX_EDGE = 100e-12          # 0-100 % linear edge, 60 ps 20-80 %
BENCH_EDGE = 30e-12        # bench clock edges (clk_buf sharpens them)
PREAMBLE = 16              # bits sent before the compared ones (DFE and demux start-up)
COMPARED = 254             # two PRBS7 periods
TRAILER = 24               # bits after, to flush the demux pipeline
TMAX = 5e-12               # largest transient step where a waveform is measured (edges are 60 ps)
TMAX_SLOW = 20e-12         # where only decisions are read (ramps, the vernier)
TMAX_LANE = 20e-12         # the lane: 0.6 mV of interpolation error at most on the bus's 1.2 GHz swing
LEVELS = ["ctle.sp", "slicer_pair.sp", "err_slicer.sp", "lane_front.sp", "lane_core.sp", "lane.sp"]

LOG = None


def log(msg):
    line = f"[lane {time.strftime('%H:%M:%S')}] {msg}"
    print(line, file=sys.stderr, flush=True)
    if LOG:
        LOG.write(line + "\n")
        LOG.flush()


def fail(msg):
    log("FAILED: " + msg)
    sys.exit(1)


# ----------------------------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------------------------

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


def run_spice(ctx, name, body, timeout_s=3600):
    """Write deck NAME.sp in the run folder, run ngspice on it, fail on any error."""
    deck = os.path.join(ctx.dir, name + ".sp")
    with open(deck, "w") as f:
        f.write(f"* anirx lane bench: {name} at {ctx.corner}\n")
        # 10 Gohm from every node to ground (0.1 nA a volt, against the lane's smallest bias current,
        # the DACs' 0.29 uA unit): without it the whole lane's operating point failed at ss_cold
        f.write(".option rshunt=1e10\n")
        f.write(f".include {ctx.header}\n")
        f.write(f".include {ctx.netlist}\n")
        for lvl in LEVELS:
            f.write(f".include {os.path.join(ctx.circuits, lvl)}\n")
        f.write(f".include {ctx.channel_file}\n")
        f.write(body)
        f.write("\n.end\n")
    logf = os.path.join(ctx.dir, name + ".log")
    errf = os.path.join(ctx.dir, name + ".err")
    t0 = time.time()
    try:
        # standard error apart, so that its notes cannot split a printed line of standard output
        res = subprocess.run(["ngspice", "-b", deck], cwd=ctx.dir, stdout=open(logf, "w"),
                             stderr=open(errf, "w"), timeout=timeout_s)
    except subprocess.TimeoutExpired:
        fail(f"ngspice {name} ran past {timeout_s} s")
    text = open(logf, errors="replace").read()
    errs = open(errf, errors="replace").read()
    bad = [l for l in (text + "\n" + errs).splitlines()
           if re.search(r"\berror\b|doAnalyses|op failed|aborted|"
                        r"timestep too small|no such vector|not found", l, re.I)
           and "is not found, not saving" not in l]
    if res.returncode != 0 or bad:
        fail(f"ngspice {name} failed (rc {res.returncode}): " + "; ".join(bad[:5]))
    log(f"ngspice {name}: {time.time() - t0:.0f} s")
    return text


def read_wrdata(path):
    """wrdata with wr_singlescale and wr_vecnames: a header of names, then columns."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2:
        fail(f"{path} holds no samples")
    return {n: data[:, i] for i, n in enumerate(names)}


def meas_value(text, name):
    m = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not m:
        fail(f"measure {name} missing from the log")
    return float(m.group(1))


# ----------------------------------------------------------------------------------------------
# sources
# ----------------------------------------------------------------------------------------------

def prbs7(n, seed=0x7F):
    """x^7 + x^6 + 1, Fibonacci form, new bit = s6 xor s5; a fixed, non-zero seed."""
    s = seed & 0x7F
    out = []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        out.append(b)
        s = ((s << 1) | b) & 0x7F
    return np.array(out, dtype=int)


def pwl_line(name, node, points):
    """A PWL source, folded over continuation lines."""
    toks = [f"{t:.6e} {v:.6f}" for t, v in points]
    lines = [f"{name} {node} 0 PWL("]
    for i in range(0, len(toks), 6):
        lines.append("+ " + " ".join(toks[i:i + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def nrz_points(bits, t0, level_of, start_mid=False):
    """Piecewise-linear NRZ: bit n holds between edges centred at t0 + n UI and t0 + (n+1) UI.
    With start_mid, the line rests at its mid level until the first bit, so that the operating point
    charges the coupling capacitors to the data's mean (a long-running link), not to one bit's level,
    whose step would decay only with the microsecond coupling constants."""
    if start_mid:
        mid = 0.5 * (level_of(0) + level_of(1))
        pts = [(0.0, mid), (t0 - TX_EDGE / 2, mid), (t0 + TX_EDGE / 2, level_of(bits[0]))]
    else:
        pts = [(0.0, level_of(bits[0]))]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            tc = t0 + n * UI
            pts.append((tc - TX_EDGE / 2, level_of(bits[n - 1])))
            pts.append((tc + TX_EDGE / 2, level_of(bits[n])))
    pts.append((t0 + (len(bits) + 1) * UI, level_of(bits[-1])))
    return pts


def tx_block(bits, t0, vcm=0.6, start_mid=False):
    """Bench transmitter: EMF 1.8 Vppd behind 50 ohm a side, its own 200 fF a side."""
    p = pwl_line("Vtxp", "txe_p", nrz_points(bits, t0, lambda b: vcm + (TX_SWING if b else -TX_SWING), start_mid))
    n = pwl_line("Vtxn", "txe_n", nrz_points(bits, t0, lambda b: vcm - (TX_SWING if b else -TX_SWING), start_mid))
    return f"""{p}
{n}
Rtxp txe_p tx_p 50
Rtxn txe_n tx_n 50
Ctxp tx_p 0 200f
Ctxn tx_n 0 200f
"""


def board_block(chan):
    """Channel, board coupling (100 nF a side, ideal) and the receiver's 200 fF pads."""
    return f"""Xch tx_p tx_n rx_p rx_n {chan}
Cacp rx_p pad_p 100n
Cacn rx_n pad_n 100n
Cpadp pad_p 0 200f
Cpadn pad_n 0 200f
"""


def bits_of(code, width=7):
    return [(code >> i) & 1 for i in range(width)]


def code_sources(prefix_nodes, code, vdd):
    """DC sources for a 7-bit two's complement code on nodes prefix0..prefix6."""
    c = code & 0x7F
    return "\n".join(f"V{p} {p} 0 DC {vdd if b else 0}" for p, b in zip(prefix_nodes, bits_of(c)))


def clock_source(name, node, first_edge, vdd):
    """A 600 MHz bench phase, 50 % duty, first rising edge (50 % point) at first_edge."""
    td = first_edge - BENCH_EDGE / 2
    while td < 0:
        td += TCK
    pw = TCK / 2 - BENCH_EDGE
    return f"{name} {node} 0 PULSE(0 {vdd} {td:.6e} {BENCH_EDGE:.3e} {BENCH_EDGE:.3e} {pw:.6e} {TCK:.6e})"


def lane_codes_nodes():
    nodes = []
    for k in range(4):
        nodes += [f"cp{k}_{i}" for i in range(7)] + [f"cm{k}_{i}" for i in range(7)]
    nodes += [f"ce{i}" for i in range(7)]
    return nodes


def lane_instance(name="Xlane"):
    ports = ["pad_p", "pad_n", "ck0", "ck1", "ck2", "ck3", "iref", "boost0", "boost1", "boost2",
             "cal_short", "frc_en", "frc_sel"] + lane_codes_nodes() + \
            [f"q{i}" for i in range(8)] + ["qe0", "qe1", "clk300", "vdd", "0"]
    return fold(f"{name} " + " ".join(ports) + " lane")


def fold(line, width=100):
    out, cur = [], ""
    for tok in line.split():
        if cur and len(cur) + len(tok) + 1 > width:
            out.append(cur)
            cur = "+"
        cur = f"{cur} {tok}" if cur else tok
    out.append(cur)
    return "\n".join(out)


def supply_block(vdd):
    return f"""Vdd vdd 0 DC {vdd}
Iref vdd iref DC 50u
"""


# ----------------------------------------------------------------------------------------------
# 1. pulse responses and peak-distortion analysis
# ----------------------------------------------------------------------------------------------

def frontend_body(ctx, bits, ac=False):
    """The front end (lane_front) fed by the bench transmitter through the channel, its bus loaded as
    in the lane by twelve StrongARMs held in reset (nine slicers and three dummies), their thresholds
    from one DAC at code 0. The rest of lane_core puts no load on the bus and is left out, so these
    decks are quick."""
    vdd = ctx.vdd
    tx = tx_block(bits, 0.0)
    if ac:
        tx = tx.replace("Vtxp txe_p 0 PWL(", "Vtxp txe_p 0 AC 0.5 PWL(").replace(
            "Vtxn txe_n 0 PWL(", "Vtxn txe_n 0 AC 0.5 180 PWL(")
    body = [supply_block(vdd), tx, board_block(ctx.chan)]
    body.append("Vb0 boost0 0 DC 0\nVb1 boost1 0 DC 0\nVb2 boost2 0 DC 0\nVcal cal_short 0 DC 0")
    body.append("Xfront pad_p pad_n iref boost0 boost1 boost2 cal_short sbus_p sbus_n iunit vdd 0 lane_front")
    body.append("Xdac0 0 0 0 0 0 0 0 thr_p thr_n iunit vdd 0 slicer_dac")
    for i in range(12):
        body.append(f"Xload{i} sbus_p sbus_n 0 lo{i}_p lo{i}_n thr_p thr_n vdd 0 strongarm")
    return body


def alter_boost(ctx, code):
    b = bits_of(code, 3)
    return [f"alter Vb{i} = {ctx.vdd if b[i] else 0}" for i in range(3)]


AC_DF = 12.5e6                 # AC grid: 12.5 MHz steps (an 80 ns window) to 25.6 GHz
AC_N = 2048


def step_ac(ctx):
    """Small-signal transfer from the transmitter's EMF to the slicer bus at every boost code; the
    symbol response follows by inverse FFT (a 0.9 V differential EMF pulse of one UI with the
    transmitter's edges); peak-distortion analysis with one DFE tap picks the boost code."""
    body = frontend_body(ctx, np.zeros(4, dtype=int), ac=True)
    ctl = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in range(8):
        ctl += alter_boost(ctx, code)
        ctl.append(f"ac lin {AC_N} {AC_DF:.6e} {AC_N * AC_DF:.6e}")
        ctl.append("let hd = v(sbus_p) - v(sbus_n)")
        ctl.append("let hr = real(hd)")
        ctl.append("let hi = imag(hd)")
        ctl.append(f"wrdata ac_c{code}.txt hr hi")
        ctl.append("destroy all")
    ctl.append(".endc")
    run_spice(ctx, "ac", "\n".join(body) + "\n" + "\n".join(ctl))
    ctx.ac = {}
    best = None
    dt = 1e-12
    nt = int(round(1 / (AC_DF * dt)))
    f = np.fft.rfftfreq(nt, dt)
    # the transmitted symbol: 0.9 V differential EMF for one UI, linear edges of TX_EDGE
    t = np.arange(nt) * dt
    t_p = 1e-9
    x = 0.9 * np.clip(np.minimum((t - (t_p - TX_EDGE / 2)) / TX_EDGE,
                                 ((t_p + UI + TX_EDGE / 2) - t) / TX_EDGE), 0, 1)
    X = np.fft.rfft(x)
    for code in range(8):
        d = read_wrdata(os.path.join(ctx.dir, f"ac_c{code}.txt"))
        fa = d["frequency"] if "frequency" in d else d[list(d)[0]]
        H = np.interp(f, fa, d["hr"], left=0, right=0) + 1j * np.interp(f, fa, d["hi"], left=0, right=0)
        h = np.fft.irfft(H * X, nt)
        res = pda_one_tap(t, h, t_p)
        ctx.ac[code] = res
        log(f"boost {code} (AC): h0 {res['h0']*1e3:.1f} mV, h1 {res['h1']*1e3:+.1f} mV, "
            f"one-tap PDA eye {res['eye']*1e3:.1f} mV")
        if best is None or res["eye"] > ctx.ac[best]["eye"]:
            best = code
    ctx.boost = best


def step_pulse(ctx):
    """The transistor front end's pulse response at the chosen boost code, in a transient: one UI of
    a one after a long run of zeros, less the all-zeros level, halved (a symbol of +-1)."""
    t_p = 2e-9
    t_stop = t_p + 34e-9
    bits = np.zeros(int(round(t_stop / UI)) + 2, dtype=int)
    k = int(round(t_p / UI))
    bits[k] = 1
    t_p = k * UI                       # the pulse's rising edge centre
    body = frontend_body(ctx, bits)
    ctl = [".control", "set wr_singlescale", "set wr_vecnames"] + alter_boost(ctx, ctx.boost)
    ctl.append(f"tran 1p {t_stop:.4e} 0 {TMAX:.1e}")
    ctl.append("wrdata pulse.txt v(sbus_p) v(sbus_n)")
    ctl.append(".endc")
    run_spice(ctx, "pulse", "\n".join(body) + "\n" + "\n".join(ctl))
    d = read_wrdata(os.path.join(ctx.dir, "pulse.txt"))
    t = d["time"]
    vp, vn = d["v(sbus_p)"], d["v(sbus_n)"]
    v = vp - vn
    # the all-zeros level: the bus before the pulse can have crossed the channel
    base = np.interp(t_p, t, v)
    h = (v - base) / 2.0
    tg = np.arange(0, t_stop, 1e-12)
    hg = np.interp(tg, t, h)
    res = pda_one_tap(tg, hg, t_p)
    ctx.pulse = dict(t=tg - t_p, h=hg, **res)
    ctx.D, ctx.h0, ctx.h1 = res["D"], res["h0"], res["h1"]
    ctx.cm = float(0.5 * (vp[0] + vn[0]))
    ctx.pda_eye = res["eye"]
    log(f"boost {ctx.boost} (transient): h0 {res['h0']*1e3:.1f} mV, h1 {res['h1']*1e3:+.1f} mV, "
        f"one-tap PDA eye {res['eye']*1e3:.1f} mV at D = {res['D']*1e12:.0f} ps; bus CM {ctx.cm:.3f} V")


def pda_one_tap(tg, hg, t_p, pre=2, post=60):
    """Worst one-tap-DFE eye of a symbol response: h0 - sum over k != 0, 1 of |h_k|, at the best
    instant D after the transmitted edge; the opening is twice that (both eyes, +-1 symbols)."""
    dt = tg[1] - tg[0]
    i_peak = int(np.argmax(hg))
    best = None
    for i in range(max(0, i_peak - int(UI / dt)), min(len(tg), i_peak + int(UI / dt))):
        ts = tg[i]
        ks = np.arange(-pre, post + 1)
        tk = ts + ks * UI
        ok = (tk >= tg[0]) & (tk <= tg[-1])
        hk = np.interp(tk[ok], tg, hg)
        kk = ks[ok]
        h0 = hk[kk == 0][0]
        h1 = hk[kk == 1][0] if np.any(kk == 1) else 0.0
        isi = np.sum(np.abs(hk[(kk != 0) & (kk != 1)]))
        eye = 2 * (h0 - isi)
        if best is None or eye > best["eye"]:
            best = dict(eye=eye, h0=h0, h1=h1, D=ts - t_p)
    return best


# ----------------------------------------------------------------------------------------------
# 2. DAC thresholds at the slicer input
# ----------------------------------------------------------------------------------------------

def step_dac_table(ctx):
    """Every code's DC output (thr_p - thr_n) of a slicer_dac fed by lane_bias: the code-to-threshold
    table that picks the codes (the StrongARM's second input pair makes the threshold equal to it;
    step_slicer measures that at the slicer input for the codes used)."""
    vdd = ctx.vdd
    body = [supply_block(vdd), "XbiasT iref ib1 ib2 iunit vdd 0 lane_bias", "Rib1 ib1 0 1k\nRib2 ib2 0 1k"]
    body.append(code_sources([f"c{i}" for i in range(7)], 0, vdd))
    body.append("Xdac c0 c1 c2 c3 c4 c5 c6 thr_p thr_n iunit vdd 0 slicer_dac")
    ctl = [".control"]
    for code in range(-64, 64):
        for i, b in enumerate(bits_of(code & 0x7F)):
            ctl.append(f"alter Vc{i} = {vdd if b else 0}")
        ctl.append("op")
        ctl.append("let dv = v(thr_p) - v(thr_n)")
        ctl.append(f'echo "dac_code {code} $&dv"')
        ctl.append("destroy all")
    ctl.append(".endc")
    text = run_spice(ctx, "dac_table", "\n".join(body) + "\n" + "\n".join(ctl))
    table = {int(m.group(1)): float(m.group(2))
             for m in re.finditer(r"^dac_code (-?\d+) ([-+0-9.eE]+)", text, re.M)}
    if len(table) != 128:
        fail(f"DAC table has {len(table)} of 128 codes")
    ctx.dac_dc = table
    ctx.dac_step = (table[63] - table[-64]) / 127
    log(f"DAC DC table: step {ctx.dac_step*1e3:.3f} mV, code -64 {table[-64]*1e3:.1f} mV, "
        f"code 63 {table[63]*1e3:.1f} mV")


def step_slicer(ctx):
    """One slicer pair, clocked through clk_buf with a phase's load (the pair, an error-slicer copy,
    the spine's wire estimate and the demux clock pin), fed from ideal sources at the bus's common
    mode. First a differential ramp, slow (0.25 mV a cycle) across 8 mV either side of each chosen
    code's DAC value and quick between them: each slicer's input-referred threshold is where its SR
    latch's decisions turn from zeros to ones. Then a vernier: a sine of 100 mV whose period is 2 ps
    longer than a UI, so the instant sampled slips 8 ps a clock cycle through it; the delay tau after
    the bench edge that best explains the +h1 slicer's decisions (sine above its threshold) is the
    sampling instant. Rising and falling crossings both count, so an error in the threshold cancels."""
    vdd = ctx.vdd
    a, b = sorted((ctx.dac_dc[ctx.cm_code], ctx.dac_dc[ctx.cp]))
    half, slow, quick = 8e-3, 64, 6
    t_start = 3e-9
    knots = [(0.0, a - half), (t_start, a - half), (t_start + slow * TCK, a + half)]
    if b - half > a + half:
        knots.append((knots[-1][0] + quick * TCK, b - half))
        knots.append((knots[-1][0] + slow * TCK, b + half))
    else:
        knots[-1] = (t_start + slow * TCK, b + half)
    t_ramp = knots[-1][0]
    knots.append((t_ramp + 2 * TCK, 0.0))           # back to zero before the vernier
    tv = UI + 2e-12
    amp = 0.1
    t_sin = t_ramp + 4 * TCK
    vcycles = 60
    t_end = t_sin + vcycles * TCK
    kt = np.array([k[0] for k in knots])
    kv = np.array([k[1] for k in knots])
    body = [supply_block(vdd), "XbiasT iref ib1 ib2 iunit vdd 0 lane_bias", "Rib1 ib1 0 1k\nRib2 ib2 0 1k"]
    body.append(f"Vcm cm 0 DC {ctx.cm:.6f}")
    body.append(pwl_line("Vrp", "sp xp", [(t, v / 2) for t, v in knots]).replace("Vrp sp xp 0 PWL(", "Vrp sp xp PWL("))
    body.append(pwl_line("Vrn", "sn xn", [(t, -v / 2) for t, v in knots]).replace("Vrn sn xn 0 PWL(", "Vrn sn xn PWL("))
    body.append(f"Vsp xp cm SIN(0 {amp/2} {1/tv:.9e} {t_sin:.6e})")
    body.append(f"Vsn xn cm SIN(0 {-amp/2} {1/tv:.9e} {t_sin:.6e})")
    body.append(clock_source("Vck", "ckin", 1e-9, vdd))
    body.append("Xcb ckin ck vdd 0 clk_buf")
    body.append("* the phase's other loads: the spine (wire estimate, as in lane_core), the demux's ck pin\n"
                "* (one inverter input, 7.2 fF at tt by the clock helper's measurement) and an error slicer copy")
    body.append("Cw_ck ck 0 50f\nCdmx ck 0 7.2f")
    body.append("Xe sp sn ck 0 0 0 0 0 0 0 e iunit vdd 0 err_slicer")
    body.append(code_sources([f"cp{i}" for i in range(7)], ctx.cp, vdd))
    body.append(code_sources([f"cm{i}" for i in range(7)], ctx.cm_code, vdd))
    body.append(f"Vfe fe 0 DC {vdd}\nVfs fs 0 DC {vdd}\nVsel sel 0 DC 0")
    body.append(fold("Xt sp sn ck sel fe fs " + " ".join(f"cp{i}" for i in range(7)) + " " +
                     " ".join(f"cm{i}" for i in range(7)) + " d iunit vdd 0 slicer_pair"))
    ctl = [".control", "set wr_singlescale", "set wr_vecnames",
           f"tran 1p {t_end + TCK:.4e} 0 {TMAX_SLOW:.1e}", "wrdata slicer.txt v(xt.qp) v(xt.qm) v(ck)", ".endc"]
    run_spice(ctx, "slicer", "\n".join(body) + "\n" + "\n".join(ctl))
    d = read_wrdata(os.path.join(ctx.dir, "slicer.txt"))
    t = d["time"]
    edges = 1e-9 + np.arange(int(t_end / TCK) + 1) * TCK
    # thresholds
    er = edges[(edges > t_start) & (edges + 3 * UI < t_ramp)]
    vin = np.interp(er + 0.1e-9, kt, kv)    # the slow ramp moves < 0.02 mV over the clock path
    out = {}
    for node, code in (("v(xt.qp)", ctx.cp), ("v(xt.qm)", ctx.cm_code)):
        dec = np.interp(er + 3 * UI, t, d[node]) > vdd / 2
        thr = threshold_from_ramp(vin, dec)
        if thr is None:
            fail(f"slicer at code {code}: its decisions never crossed over the ramp")
        out[code] = thr
        log(f"slicer at code {code:+d}: threshold {thr*1e3:+.2f} mV at the input "
            f"(DAC DC {ctx.dac_dc[code]*1e3:+.2f} mV)")
    ctx.thr_p, ctx.thr_m = out[ctx.cp], out[ctx.cm_code]
    # sampling instant
    ev = edges[(edges > t_sin + TCK) & (edges + 3 * UI < t_end)]
    dec = np.interp(ev + 3 * UI, t, d["v(xt.qp)"]) > vdd / 2
    # tau within one period of the sine (the fit repeats every period); for each tau the decisions
    # are split by the best threshold on the sampled sine, so the slicer's threshold at this speed
    # need not equal the ramp's
    taus = np.arange(0, tv, 0.25e-12)
    agree = np.array([best_split(amp * np.sin(2 * np.pi * (ev + tau - t_sin) / tv), dec) for tau in taus])
    i = int(np.argmax(agree))
    if agree[i] < 0.95:
        fail(f"no sampling instant explains the vernier decisions (best agreement {agree[i]:.2f})")
    # the centre of the best plateau, taken on the circle of one period
    ang = 2 * np.pi * taus[agree >= agree[i] - 1e-9] / tv
    ctx.tau0 = float((np.angle(np.mean(np.exp(1j * ang))) % (2 * np.pi)) * tv / (2 * np.pi))
    # the clock's 50 % crossing at the slicers' ck pin, after the bench edge
    ck = d["v(ck)"] > vdd / 2
    rises = t[1:][~ck[:-1] & ck[1:]]
    ctx.ck_delay0 = float(np.median([r - e for r in rises for e in edges if 0 < r - e < 0.5 * TCK]))
    ctx.aperture = ctx.tau0 - ctx.ck_delay0
    log(f"sampling instant {ctx.tau0*1e12:.1f} ps after the bench edge (agreement {agree[i]:.3f}); "
        f"clock at the ck pin {ctx.ck_delay0*1e12:.1f} ps; aperture centre {ctx.aperture*1e12:.1f} ps "
        f"after it")


def best_split(s, dec):
    """Largest share of decisions explained by "one where s lies above some threshold"."""
    order = np.argsort(s)
    d = dec[order].astype(int)
    n = len(d)
    # threshold below sample i: zeros before it count, ones from it on count
    zeros_before = np.concatenate(([0], np.cumsum(1 - d)))
    ones_after = np.concatenate((np.cumsum(d[::-1])[::-1], [0]))
    return float(np.max(zeros_before + ones_after)) / n


def threshold_from_ramp(vin, dec):
    """Input at which the share of ones passes one half (monotonic ramp, noise-free schematic)."""
    if dec.all() or (~dec).all():
        return None
    # the split that disagrees least with "zeros below, ones above"
    cost = np.array([np.sum(dec[:i]) + np.sum(~dec[i:]) for i in range(len(dec) + 1)])
    i = int(np.argmin(cost))
    if i == 0 or i == len(dec):
        return None
    return 0.5 * (vin[i - 1] + vin[i])


def choose_codes(ctx):
    """The plain procedure that stands in for the logic: trim 0, the +h1 and -h1 codes whose DAC
    thresholds lie nearest to +h1 and -h1, the error slicer at the level of a one after a one."""
    step_dac_table(ctx)
    ctx.cp = min(ctx.dac_dc, key=lambda c: abs(ctx.dac_dc[c] - ctx.h1))
    ctx.cm_code = min(ctx.dac_dc, key=lambda c: abs(ctx.dac_dc[c] + ctx.h1))
    # error slicer: its DAC step is twice the DFE step
    ctx.ce = int(max(-64, min(63, round((ctx.h0 + ctx.h1) / (2 * ctx.dac_step)))))
    step_slicer(ctx)


# ----------------------------------------------------------------------------------------------
# 4. the lane
# ----------------------------------------------------------------------------------------------

def step_lane(ctx):
    """The whole transistor deck. Phase 0's bench edge for bit n (n = 0 mod 4) comes at
    t_tx0 + n UI + D - tau0, so that it samples at the pulse response's best instant D; the clocks
    stay low until 8 bits before the first compared one (the bits before cross the channel)."""
    vdd = ctx.vdd
    nbits = PREAMBLE + COMPARED + TRAILER
    bits = prbs7(nbits, seed=0x7F)
    ctx.bits = bits
    t_tx0 = 1.0e-9
    ctx.t_tx0 = t_tx0
    ctx.t_bit0 = t_tx0 + ctx.D - ctx.tau0          # bench edge that samples bit 0
    t_first = ctx.t_bit0 + 4 * ((PREAMBLE - 8) // 4) * UI
    t_stop = ctx.t_bit0 + (PREAMBLE + COMPARED + 28) * UI
    body = [supply_block(vdd), tx_block(bits, t_tx0, start_mid=True), board_block(ctx.chan)]
    b = bits_of(ctx.boost, 3)
    body.append("\n".join(f"Vb{i} boost{i} 0 DC {vdd if b[i] else 0}" for i in range(3)))
    body.append("Vcal cal_short 0 DC 0\nVfe frc_en 0 DC 0\nVfs frc_sel 0 DC 0")
    for k in range(4):
        body.append(code_sources([f"cp{k}_{i}" for i in range(7)], ctx.cp, vdd))
        body.append(code_sources([f"cm{k}_{i}" for i in range(7)], ctx.cm_code, vdd))
    body.append(code_sources([f"ce{i}" for i in range(7)], ctx.ce, vdd))
    for i in range(4):
        body.append(clock_source(f"Vck{i}", f"ck{i}", t_first + i * UI, vdd))
    body.append(lane_instance())
    ctx.t_first = t_first
    t_meas0 = ctx.t_bit0 + PREAMBLE * UI
    t_meas1 = t_meas0 + (COMPARED // 4) * TCK
    ctx.t_meas = (t_meas0, t_meas1)
    vecs = ("v(xlane.sbus_p) v(xlane.sbus_n) v(clk300) " + " ".join(f"v(q{i})" for i in range(8)) +
            " v(qe0) v(qe1) " + " ".join(f"v(xlane.xcore.d{k})" for k in range(4)) + " " +
            " ".join(f"v(xlane.xcore.ckb{k})" for k in range(4)))
    ctl = [".control", "set wr_singlescale", "set wr_vecnames",
           f"tran 1p {t_stop:.4e} 0 {TMAX_LANE:.1e}",
           f"meas tran ivdd_avg avg i(Vdd) from={t_meas0:.4e} to={t_meas1:.4e}",
           f"wrdata lane.txt {vecs}", "rusage all", ".endc"]
    text = run_spice(ctx, "lane", "\n".join(body) + "\n" + "\n".join(ctl), timeout_s=3 * 3600)
    ctx.i_avg = -meas_value(text, "ivdd_avg")
    d = read_wrdata(os.path.join(ctx.dir, "lane.txt"))
    ctx.wave = d
    # each phase's clock at its slicers: 50 % rising crossings of clk_buf's output after the bench edge
    t = d["time"]
    ctx.ck_delay = []
    for k in range(4):
        ck = d[f"v(xlane.xcore.ckb{k})"]
        up = np.where((ck[:-1] < vdd / 2) & (ck[1:] >= vdd / 2))[0]
        tc = t[up] + (vdd / 2 - ck[up]) / (ck[up + 1] - ck[up]) * (t[up + 1] - t[up])
        bench = t_first + k * UI + np.round((tc - t_first - k * UI) / TCK) * TCK
        dl = tc - bench
        dl = dl[(tc > t_meas0) & (tc < t_meas1)]
        if len(dl) < 10:
            fail(f"phase {k}: too few clock edges seen at its slicers")
        ctx.ck_delay.append(float(np.mean(dl)))


def compare(stream, sent, first, count):
    """Align the received stream once to the bits sent (the lag with the fewest mismatches over the
    compared bits) and count every mismatch of sent[first : first + count]."""
    best = None
    for lag in range(-len(stream), len(stream)):
        idx = np.arange(first, first + count) - lag
        if idx.min() < 0 or idx.max() >= len(stream):
            continue
        err = int(np.sum(stream[idx] != sent[first:first + count]))
        if best is None or err < best[0]:
            best = (err, lag)
    if best is None:
        return None, None
    return best


def analyse(ctx):
    d = ctx.wave
    t = d["time"]
    vdd = ctx.vdd
    # demux words: sample q0..q7 just before each clk300 rising edge (launched on the falling one)
    ck = d["v(clk300)"] > vdd / 2
    rises = np.where(~ck[:-1] & ck[1:])[0]
    t_rise = t[rises]
    words = []
    for tr in t_rise:
        ts = tr - 50e-12
        words.append([np.interp(ts, t, d[f"v(q{i})"]) > vdd / 2 for i in range(8)])
    stream = np.array(words, dtype=int).reshape(-1) if words else np.zeros(0, dtype=int)
    errs, lag = compare(stream, ctx.bits, PREAMBLE, COMPARED)
    if errs is None:
        log(f"demux gave {len(stream)} bits, too few to compare {COMPARED}")
        ctx.errors, ctx.compared = COMPARED, 0
    else:
        ctx.errors, ctx.compared = errs, COMPARED
        log(f"demux stream: {len(stream)} bits, aligned at lag {lag}, {errs} errors in {COMPARED}")
    # the DFE latches' decisions, a diagnostic: d_k of bit n read 3 UI after its phase's bench edge
    lat = []
    for n in range(len(ctx.bits)):
        k = n % 4
        te = ctx.t_bit0 + n * UI + 3 * UI
        if te < t[-1]:
            lat.append(np.interp(te, t, d[f"v(xlane.xcore.d{k})"]) > vdd / 2)
    lat = np.array(lat, dtype=int)
    le = int(np.sum(lat[PREAMBLE:PREAMBLE + COMPARED] != ctx.bits[PREAMBLE:PREAMBLE + COMPARED])) \
        if len(lat) >= PREAMBLE + COMPARED else COMPARED
    ctx.latch_errors = le
    log(f"DFE latch decisions: {le} errors in {COMPARED}")
    # the inner conditional eye at the slicer bus, against the applied thresholds
    v = d["v(xlane.sbus_p)"] - d["v(xlane.sbus_n)"]
    taus = np.arange(-UI / 2, UI / 2 + 1e-13, 1e-12)
    ns = np.arange(PREAMBLE, PREAMBLE + COMPARED)
    dist = np.empty((len(ns), len(taus)))
    for j, n in enumerate(ns):
        ts = ctx.t_tx0 + n * UI + ctx.D + taus
        thr = ctx.thr_p if ctx.bits[n - 1] else ctx.thr_m
        sgn = 1.0 if ctx.bits[n] else -1.0
        dist[j] = (np.interp(ts, t, v) - thr) * sgn
    worst = dist.min(axis=0)
    i_best = int(np.argmax(worst))
    ctx.eye_h = 2 * worst[i_best]
    ctx.eye_best_tau = taus[i_best]
    if worst[i_best] <= 0:
        ctx.eye_w = 0.0
    else:
        lo = i_best
        while lo > 0 and worst[lo - 1] > 0:
            lo -= 1
        hi = i_best
        while hi < len(worst) - 1 and worst[hi + 1] > 0:
            hi += 1
        ctx.eye_w = (taus[hi] - taus[lo] + 1e-12) / UI
    ctx.eye_taus, ctx.eye_worst = taus, worst
    ctx.eye_v, ctx.eye_t = v, t
    # For comparison only (second review, case 3): the plan's first definition, the vertical opening
    # of each conditional eye whatever the threshold (lowest one less highest zero after the same
    # previous bit), as if h1 were adapted again at every instant.
    raw = np.array([np.interp(ctx.t_tx0 + n * UI + ctx.D + taus, t, v) for n in ns])
    prev = ctx.bits[ns - 1].astype(bool)
    cur = ctx.bits[ns].astype(bool)
    opening = np.full(len(taus), np.inf)
    for p in (True, False):
        ones, zeros = raw[(prev == p) & cur], raw[(prev == p) & ~cur]
        if len(ones) and len(zeros):
            opening = np.minimum(opening, ones.min(axis=0) - zeros.max(axis=0))
    ctx.open_h = float(opening.max())
    ctx.open_w = float(np.sum(opening > 0) * 1e-12 / UI)


class Ctx:
    pass


def main():
    global LOG
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--channel", choices=["16", "19"], default="16")
    ap.add_argument("--behavioural", action="store_true",
                    help="use benches/behavioural/blocks.sp for the leaf cells (not a sign-off run)")
    ap.add_argument("--dir", help="run folder for --behavioural (default build/lane_behavioural)")
    ap.add_argument("--plot", help="write the eye plot here (default: eye.png in the run folder)")
    args = ap.parse_args()

    ctx = Ctx()
    if args.behavioural:
        # ideal stand-ins need no device models: a header of the supply and temperature only
        ctx.dir = os.path.abspath(args.dir or os.path.join(ROOT, "build", "lane_behavioural"))
        os.makedirs(ctx.dir, exist_ok=True)
        ctx.corner, ctx.vdd = "behavioural", 1.2
        ctx.header = os.path.join(ctx.dir, "header.spice")
        with open(ctx.header, "w") as f:
            f.write("* behavioural stand-ins: no device models\n.temp 27\n.param vdd=1.2\n")
        ctx.netlist = os.path.join(ROOT, "benches", "behavioural", "blocks.sp")
    else:
        need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
        missing = [n for n in need if not os.environ.get(n)]
        if missing:
            print("lane: needs " + ", ".join(missing) + " (run it through signoff)", file=sys.stderr)
            sys.exit(2)
        ctx.dir = os.environ["SIGNOFF_DIR"]
        ctx.header = os.environ["SIGNOFF_HEADER"]
        ctx.netlist = os.environ["SIGNOFF_NETLIST"]
        ctx.corner = os.environ["SIGNOFF_CORNER"]
        ctx.vdd = float(os.environ["SIGNOFF_VDD"])
    LOG = open(os.path.join(ctx.dir, "bench.log"), "w")
    ctx.circuits = os.path.join(ROOT, "circuits")
    ctx.chan = f"channel{args.channel}"
    ctx.channel_file = os.path.join(ROOT, "benches", "gen", f"channel{args.channel}.sp")
    for f in [ctx.header, ctx.netlist, ctx.channel_file] + [os.path.join(ctx.circuits, l) for l in LEVELS]:
        if not os.path.exists(f):
            fail(f"missing {f}")
    spiceinit(ctx.dir)
    t0 = time.time()
    log(f"corner {ctx.corner}, vdd {ctx.vdd} V, channel {ctx.chan}"
        + (" (behavioural leaf cells: not a sign-off run)" if args.behavioural else ""))

    step_ac(ctx)
    step_pulse(ctx)
    choose_codes(ctx)
    log(f"codes: boost {ctx.boost}, +h1 {ctx.cp} ({ctx.thr_p*1e3:.2f} mV), -h1 {ctx.cm_code} "
        f"({ctx.thr_m*1e3:.2f} mV), error {ctx.ce}; h1 {ctx.h1*1e3:.2f} mV; D {ctx.D*1e12:.0f} ps")
    step_lane(ctx)
    analyse(ctx)
    energy = ctx.vdd * ctx.i_avg * UI * 1e12

    out = [
        ("errors", ctx.errors),
        ("bits_compared", ctx.compared),
        ("latch_errors", ctx.latch_errors),
        ("eye_height_mv", ctx.eye_h * 1e3),
        ("eye_width_ui", ctx.eye_w),
        ("energy_pj_per_bit", energy),
        ("eye_height_open_mv", ctx.open_h * 1e3),
        ("eye_width_open_ui", ctx.open_w),
        ("supply_ma", ctx.i_avg * 1e3),
        ("boost_code", ctx.boost),
        ("pda_eye_mv", ctx.pda_eye * 1e3),
        ("h0_mv", ctx.h0 * 1e3),
        ("h1_mv", ctx.h1 * 1e3),
        ("code_plus_h1", ctx.cp),
        ("code_minus_h1", ctx.cm_code),
        ("code_error", ctx.ce),
        ("thr_plus_h1_mv", ctx.thr_p * 1e3),
        ("thr_minus_h1_mv", ctx.thr_m * 1e3),
        ("dac_step_mv", ctx.dac_step * 1e3),
        ("sample_delay_ps", ctx.tau0 * 1e12),
        ("aperture_ps", ctx.aperture * 1e12),
        ("eye_best_offset_ps", ctx.eye_best_tau * 1e12),
    ]
    for k in range(4):
        # where phase k sampled, against where phase 0 was placed (the eye centre): its clock's
        # delay at the slicers in the lane, plus the aperture centre, less phase 0's placement
        out.append((f"phase{k}_offset_ps", (ctx.ck_delay[k] + ctx.aperture - ctx.tau0) * 1e12))
    for name, val in out:
        print(f"{name} = {val:.6g}" if isinstance(val, float) else f"{name} = {val}")
    log(f"done in {time.time() - t0:.0f} s")
    # the eye plot, in the run folder (doc/plots/eye_tt.png is a copy of the tt run's)
    plot_eye(ctx, args.plot or os.path.join(ctx.dir, "eye.png"))


def plot_eye(ctx, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, v = ctx.eye_t, ctx.eye_v
    fig, ax = plt.subplots(figsize=(6, 4), dpi=80)
    taus = np.arange(-UI, UI, 2e-12)
    for n in range(PREAMBLE, PREAMBLE + COMPARED):
        ts = ctx.t_tx0 + n * UI + ctx.D + taus
        thr = ctx.thr_p if ctx.bits[n - 1] else ctx.thr_m
        ax.plot(taus * 1e12, (np.interp(ts, t, v) - thr) * 1e3,
                color="tab:blue" if ctx.bits[n - 1] else "tab:orange", lw=0.4, alpha=0.5)
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("time from the best instant D of the pulse response, where phase 0 is placed (ps)")
    ax.set_ylabel("bus voltage less the applied threshold (mV)")
    ax.set_title(f"anirx lane, {ctx.corner}: inner eye {ctx.eye_h*1e3:.0f} mV, "
                 f"{ctx.eye_w:.2f} UI (blue: after a one)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)


if __name__ == "__main__":
    main()
