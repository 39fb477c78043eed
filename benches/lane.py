#!/usr/bin/env python3
"""lane: the anirx lane bench, transistors from pad to demux outputs, at one corner.

signoff runs this once per corner as a command bench (architecture, section 7). Every block is
measured here, in this run, at $SIGNOFF_CORNER through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; nothing
is read from another bench or a cache. The steps:

  1. pulse   the transistor front end (pads, rx_term, CTLE, bus_couple, the slicers' bus load) with the
             channel: one UI pulse at every boost code; peak-distortion analysis with one DFE tap picks
             the code, the sampling instant D after the transmitted edge, and h1.
  2. dac     each DFE slicer's code-to-threshold table near +h1 and -h1, measured at the slicer input
             with a slow ramp on the bus under running clocks (lane_core, DFE mux forced).
  3. vernier each phase's effective sampling instant after its bench clock edge (clk_buf, spine,
             StrongARM aperture), from a bus sine whose period slips 1 ps a UI against the clocks.
  4. lane    the whole deck: PRBS7 (x^7 + x^6 + 1, fixed seed) from the bench transmitter through pads,
             channel, board coupling and the lane, with the codes as DC levels and the four bench
             clocks placed so that phase 0 samples at D; the demux words are aligned once to the bits
             sent and every bit is compared.

Until the logic exists, the codes come from this plain procedure (written in signoff/pending too):
trim codes 0 (schematic slicers have no mismatch); the +h1 and -h1 codes whose measured thresholds lie
nearest to +h1 and -h1 of the measured pulse response; the error slicer's code nearest to the level of
a one after a one (h0 + h1); the boost code with the largest one-tap-DFE eye.

Figures go to standard output as "name = number"; the log goes to standard error and lane.log.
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
TMAX = 2e-12               # largest transient step, s
LEVELS = ["ctle.sp", "slicer_pair.sp", "err_slicer.sp", "lane_core.sp", "lane.sp"]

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
        f.write(f".include {ctx.header}\n")
        f.write(f".include {ctx.netlist}\n")
        for lvl in LEVELS:
            f.write(f".include {os.path.join(ctx.circuits, lvl)}\n")
        f.write(f".include {ctx.channel_file}\n")
        f.write(body)
        f.write("\n.end\n")
    logf = os.path.join(ctx.dir, name + ".log")
    t0 = time.time()
    try:
        res = subprocess.run(["ngspice", "-b", deck], cwd=ctx.dir, stdout=open(logf, "w"),
                             stderr=subprocess.STDOUT, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        fail(f"ngspice {name} ran past {timeout_s} s")
    text = open(logf, errors="replace").read()
    bad = [l for l in text.splitlines()
           if re.search(r"\berror\b|Error:|doAnalyses|Transient op failed|singular matrix|"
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


def nrz_points(bits, t0, level_of):
    """Piecewise-linear NRZ: bit n holds between edges centred at t0 + n UI and t0 + (n+1) UI."""
    pts = [(0.0, level_of(bits[0]))]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            tc = t0 + n * UI
            pts.append((tc - TX_EDGE / 2, level_of(bits[n - 1])))
            pts.append((tc + TX_EDGE / 2, level_of(bits[n])))
    return pts


def tx_block(bits, t0, vcm=0.6):
    """Bench transmitter: EMF 1.8 Vppd behind 50 ohm a side, its own 200 fF a side."""
    p = pwl_line("Vtxp", "txe_p", nrz_points(bits, t0, lambda b: vcm + (TX_SWING if b else -TX_SWING)))
    n = pwl_line("Vtxn", "txe_n", nrz_points(bits, t0, lambda b: vcm - (TX_SWING if b else -TX_SWING)))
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


def core_instance(name, sp, sn, ck, suffix):
    """A lane_core with its own bus, clocks, force pins and codes (nodes suffixed)."""
    ports = [sp, sn] + ck + [f"frc_en{suffix}", f"frc_sel{suffix}"] + \
            [n + suffix for n in lane_codes_nodes()] + \
            [f"q{i}{suffix}" for i in range(8)] + [f"qe0{suffix}", f"qe1{suffix}", f"clk300{suffix}",
                                                   "iunit", "vdd", "0"]
    return fold(f"{name} " + " ".join(ports) + " lane_core")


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

def step_pulse(ctx):
    vdd = ctx.vdd
    t_p = 2e-9
    t_stop = t_p + 34e-9
    bits = np.zeros(int(round(t_stop / UI)) + 2, dtype=int)
    k = int(round(t_p / UI))
    bits[k] = 1
    t_p = k * UI                       # the pulse's rising edge centre
    body = [supply_block(vdd), tx_block(bits, 0.0), board_block(ctx.chan)]
    body.append("Vb0 boost0 0 DC 0\nVb1 boost1 0 DC 0\nVb2 boost2 0 DC 0")
    body.append("Vcal cal_short 0 DC 0\nVfe frc_en 0 DC 0\nVfs frc_sel 0 DC 0")
    for n in lane_codes_nodes():
        body.append(f"V{n} {n} 0 DC 0")
    for i in range(4):
        body.append(f"Vck{i} ck{i} 0 DC 0")   # clocks held low: every StrongARM in reset
    body.append(lane_instance())
    ctl = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in range(8):
        b = bits_of(code, 3)
        for i in range(3):
            ctl.append(f"alter Vb{i} = {vdd if b[i] else 0}")
        ctl.append(f"tran 1p {t_stop:.4e} 0 {TMAX:.1e}")
        ctl.append(f"wrdata pulse_c{code}.txt v(xlane.sbus_p) v(xlane.sbus_n)")
        ctl.append("destroy all")
    ctl.append(".endc")
    run_spice(ctx, "pulse", "\n".join(body) + "\n" + "\n".join(ctl))

    best = None
    ctx.pulse = {}
    for code in range(8):
        d = read_wrdata(os.path.join(ctx.dir, f"pulse_c{code}.txt"))
        t = d["time"]
        vp, vn = d["v(xlane.sbus_p)"], d["v(xlane.sbus_n)"]
        v = vp - vn
        base = np.interp(t_p - 0.2e-9, t, v)      # all-zeros level before the pulse arrives... 
        # the pulse has not left the transmitter yet at t_p - 0.2 ns, so this is the steady state
        h = (v - base) / 2.0                      # response to one symbol of +-1
        tg = np.arange(0, t_stop, 1e-12)
        hg = np.interp(tg, t, h)
        res = pda_one_tap(tg, hg, t_p)
        ctx.pulse[code] = dict(t=tg, h=hg, cm=0.5 * (vp[0] + vn[0]), **res)
        log(f"boost {code}: h0 {res['h0']*1e3:.1f} mV, h1 {res['h1']*1e3:.1f} mV, "
            f"PDA inner eye {res['eye']*1e3:.1f} mV at D = {res['D']*1e12:.0f} ps, "
            f"bus CM {ctx.pulse[code]['cm']:.3f} V")
        if best is None or res["eye"] > ctx.pulse[best]["eye"]:
            best = code
    ctx.boost = best
    ctx.D = ctx.pulse[best]["D"]
    ctx.h0 = ctx.pulse[best]["h0"]
    ctx.h1 = ctx.pulse[best]["h1"]
    ctx.cm = ctx.pulse[best]["cm"]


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

def step_dac(ctx, centre_plus, centre_minus, tag):
    """Thresholds of the +h1 slicers at codes centre_plus-1..+2 (phases 0..3) and of the -h1 slicers
    at codes centre_minus-2..+1, each from a slow differential ramp on its own bus."""
    vdd = ctx.vdd
    cands_p = [centre_plus - 1 + k for k in range(4)]
    cands_m = [centre_minus - 2 + k for k in range(4)]
    cycles = 160
    t_start = 4e-9
    t_end = t_start + cycles * TCK
    step = 3e-3
    # ramps over the candidates' nominal thresholds, 35 % wider than the nominal step either side
    def span(cands):
        ends = [c * step * f for c in cands for f in (0.65, 1.35)]
        return min(ends) - 8e-3, max(ends) + 8e-3
    lo_p, hi_p = span(cands_p)
    lo_m, hi_m = span(cands_m)
    body = [supply_block(vdd)]
    body.append("XbiasT iref ib1 ib2 iunit vdd 0 lane_bias")
    body.append("Rib1 ib1 0 1k\nRib2 ib2 0 1k")  # the CTLE bias outputs, into a low-value load
    for tag2, lo, hi in (("P", lo_p, hi_p), ("M", lo_m, hi_m)):
        cm = ctx.cm
        pts_p = [(0, cm + lo / 2), (t_start, cm + lo / 2), (t_end, cm + hi / 2)]
        pts_n = [(0, cm - lo / 2), (t_start, cm - lo / 2), (t_end, cm - hi / 2)]
        body.append(pwl_line(f"Vs{tag2}p", f"s{tag2}p", pts_p))
        body.append(pwl_line(f"Vs{tag2}n", f"s{tag2}n", pts_n))
    for i in range(4):
        body.append(clock_source(f"Vck{i}", f"ck{i}", 1e-9 + i * UI, vdd))
    for tag2, cands, sel in (("P", cands_p, vdd), ("M", cands_m, 0)):
        body.append(f"Vfe{tag2} frc_en{tag2} 0 DC {vdd}\nVfs{tag2} frc_sel{tag2} 0 DC {sel}")
        for k in range(4):
            cp = cands[k] if tag2 == "P" else 0
            cm_ = cands[k] if tag2 == "M" else 0
            body.append(code_sources([f"cp{k}_{i}{tag2}" for i in range(7)], cp, vdd))
            body.append(code_sources([f"cm{k}_{i}{tag2}" for i in range(7)], cm_, vdd))
        body.append(code_sources([f"ce{i}{tag2}" for i in range(7)], 0, vdd))
        body.append(core_instance(f"Xc{tag2}", f"s{tag2}p", f"s{tag2}n", ["ck0", "ck1", "ck2", "ck3"], tag2))
    vecs = " ".join(f"v(xc{t}.d{k})" for t in "pm" for k in range(4))
    ctl = [".control", "set wr_singlescale", "set wr_vecnames",
           f"tran 1p {t_end + TCK:.4e} 0 5p", f"wrdata dac_{tag}.txt {vecs}", ".endc"]
    run_spice(ctx, f"dac_{tag}", "\n".join(body) + "\n" + "\n".join(ctl))
    d = read_wrdata(os.path.join(ctx.dir, f"dac_{tag}.txt"))
    t = d["time"]
    table = {}
    for tag2, lo, hi, cands in (("p", lo_p, hi_p, cands_p), ("m", lo_m, hi_m, cands_m)):
        for k in range(4):
            edges = 1e-9 + k * UI + np.arange(int((t_end - 1e-9) / TCK)) * TCK
            edges = edges[(edges > t_start) & (edges + 3 * UI < t_end)]
            dv = np.interp(edges + 3 * UI, t, d[f"v(xc{tag2}.d{k})"]) > vdd / 2
            vin = lo + (hi - lo) * (edges + 0.1e-9 - t_start) / (t_end - t_start)
            thr = threshold_from_ramp(vin, dv)
            if thr is None:
                fail(f"DAC code {cands[k]} ({'+h1' if tag2 == 'p' else '-h1'} slicer, phase {k}): "
                     f"its decision never crossed over the ramp {lo*1e3:.1f}..{hi*1e3:.1f} mV")
            table[(tag2, cands[k])] = thr
            log(f"DAC {'+h1' if tag2 == 'p' else '-h1'} slicer phase {k} code {cands[k]:+d}: "
                f"threshold {thr*1e3:+.2f} mV")
    return table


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
    step = 3e-3
    c_p = int(round(ctx.h1 / step))
    c_m = -c_p
    for attempt in range(3):
        table = step_dac(ctx, c_p, c_m, f"r{attempt}")
        ctx.dac_table = table
        bp = min((c for (s, c) in table if s == "p"), key=lambda c: abs(table[("p", c)] - ctx.h1))
        bm = min((c for (s, c) in table if s == "m"), key=lambda c: abs(table[("m", c)] + ctx.h1))
        pc = sorted(c for (s, c) in table if s == "p")
        mc = sorted(c for (s, c) in table if s == "m")
        inside = pc[0] < bp < pc[-1] and mc[0] < bm < mc[-1]
        if inside:
            break
        # re-centre on the measured slope
        sp = (table[("p", pc[-1])] - table[("p", pc[0])]) / (pc[-1] - pc[0])
        sm = (table[("m", mc[-1])] - table[("m", mc[0])]) / (mc[-1] - mc[0])
        c_p = pc[0] + int(round((ctx.h1 - table[("p", pc[0])]) / sp)) if sp > 0 else bp
        c_m = mc[0] + int(round((-ctx.h1 - table[("m", mc[0])]) / sm)) if sm > 0 else bm
        log(f"DAC codes re-centred on the measured steps: +h1 {c_p}, -h1 {c_m}")
    else:
        fail("no DAC code brackets h1 after three ramps")
    ctx.cp, ctx.cm_code = bp, bm
    ctx.thr_p, ctx.thr_m = table[("p", bp)], table[("m", bm)]
    pc = sorted(c for (s, c) in table if s == "p")
    ctx.dac_step = (table[("p", pc[-1])] - table[("p", pc[0])]) / (pc[-1] - pc[0])
    # error slicer: nominal step 6 mV, at the level of a one after a one
    ctx.ce = int(max(-64, min(63, round((ctx.h0 + ctx.h1) / 6e-3))))


# ----------------------------------------------------------------------------------------------
# 3. sampling instants
# ----------------------------------------------------------------------------------------------

def step_vernier(ctx):
    """Each phase's sampling instant after its bench edge: the bus carries a sine whose period is
    1 ps longer than a UI, so the instant each phase samples slips 4 ps a clock cycle through the
    sine; the offset tau that best explains the decisions (sign of the sine at edge + tau) is the
    phase's sampling instant. Rising and falling crossings both count, so a small offset cancels."""
    vdd = ctx.vdd
    tv = UI + 1e-12
    amp = 0.1                           # 100 mV differential: 1.5 mV/ps at the crossing
    cycles = 220
    t_start = 3e-9
    t_end = t_start + cycles * TCK
    body = [supply_block(vdd)]
    body.append("XbiasT iref ib1 ib2 iunit vdd 0 lane_bias")
    body.append("Rib1 ib1 0 1k\nRib2 ib2 0 1k")
    body.append(f"Vsp sVp 0 SIN({ctx.cm} {amp/2} {1/tv:.9e} 0)")
    body.append(f"Vsn sVn 0 SIN({ctx.cm} {-amp/2} {1/tv:.9e} 0)")
    for i in range(4):
        body.append(clock_source(f"Vck{i}", f"ck{i}", 1e-9 + i * UI, vdd))
    body.append(f"VfeV frc_enV 0 DC {vdd}\nVfsV frc_selV 0 DC {vdd}")
    for k in range(4):
        body.append(code_sources([f"cp{k}_{i}V" for i in range(7)], 0, vdd))
        body.append(code_sources([f"cm{k}_{i}V" for i in range(7)], 0, vdd))
    body.append(code_sources([f"ce{i}V" for i in range(7)], 0, vdd))
    body.append(core_instance("XcV", "sVp", "sVn", ["ck0", "ck1", "ck2", "ck3"], "V"))
    vecs = " ".join(f"v(xcv.d{k})" for k in range(4))
    ctl = [".control", "set wr_singlescale", "set wr_vecnames",
           f"tran 1p {t_end + TCK:.4e} 0 {TMAX:.1e}", f"wrdata vernier.txt {vecs}", ".endc"]
    run_spice(ctx, "vernier", "\n".join(body) + "\n" + "\n".join(ctl))
    d = read_wrdata(os.path.join(ctx.dir, "vernier.txt"))
    t = d["time"]
    ctx.tau = []
    taus = np.arange(0, 600e-12, 0.25e-12)
    for k in range(4):
        edges = 1e-9 + k * UI + np.arange(int(t_end / TCK) + 1) * TCK
        edges = edges[(edges > t_start) & (edges + 3 * UI < t_end)]
        dec = np.interp(edges + 3 * UI, t, d[f"v(xcv.d{k})"]) > vdd / 2
        agree = [np.mean((np.sin(2 * np.pi * (edges + tau) / tv) > 0) == dec) for tau in taus]
        i = int(np.argmax(agree))
        if agree[i] < 0.95:
            fail(f"phase {k}: no sampling instant explains the vernier decisions ({agree[i]:.2f})")
        # centre of the plateau of best agreement
        best = taus[np.array(agree) >= agree[i] - 1e-9]
        ctx.tau.append(float(np.mean(best)))
        log(f"phase {k}: samples {ctx.tau[-1]*1e12:.1f} ps after its bench edge "
            f"(agreement {agree[i]:.3f})")


# ----------------------------------------------------------------------------------------------
# 4. the lane
# ----------------------------------------------------------------------------------------------

def step_lane(ctx):
    vdd = ctx.vdd
    nbits = PREAMBLE + COMPARED + TRAILER
    bits = prbs7(nbits, seed=0x7F)
    ctx.bits = bits
    t_tx0 = 1.0e-9
    # the clocks: phase 0 samples bit n (n = 0 mod 4) at t_tx0 + n UI + D
    t_first = t_tx0 + ctx.D - ctx.tau[0]
    while t_first - 2 * TCK > 0.5e-9:
        t_first -= TCK
    ctx.t_tx0 = t_tx0
    t_stop = t_tx0 + (nbits + 4) * UI + 20 * UI
    body = [supply_block(vdd), tx_block(bits, t_tx0), board_block(ctx.chan)]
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
    t_meas0 = t_tx0 + PREAMBLE * UI
    t_meas1 = t_meas0 + int(COMPARED / 4) * TCK
    vecs = ("v(xlane.sbus_p) v(xlane.sbus_n) v(clk300) " + " ".join(f"v(q{i})" for i in range(8)) +
            " v(qe0) v(qe1) " + " ".join(f"v(xlane.xcore.d{k})" for k in range(4)))
    ctl = [".control", "set wr_singlescale", "set wr_vecnames",
           f"tran 1p {t_stop:.4e} 0 {TMAX:.1e}",
           f"meas tran ivdd_avg avg i(Vdd) from={t_meas0:.4e} to={t_meas1:.4e}",
           f"wrdata lane.txt {vecs}", ".endc"]
    text = run_spice(ctx, "lane", "\n".join(body) + "\n" + "\n".join(ctl), timeout_s=3 * 3600)
    ctx.i_avg = -meas_value(text, "ivdd_avg")
    d = read_wrdata(os.path.join(ctx.dir, "lane.txt"))
    ctx.wave = d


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
        te = ctx.t_first + n * UI + 3 * UI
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
    ap.add_argument("--plot", help="write an eye plot of the lane run to this PNG")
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
    LOG = open(os.path.join(ctx.dir, "lane.log"), "w")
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

    step_pulse(ctx)
    choose_codes(ctx)
    log(f"codes: boost {ctx.boost}, +h1 {ctx.cp} ({ctx.thr_p*1e3:.2f} mV), -h1 {ctx.cm_code} "
        f"({ctx.thr_m*1e3:.2f} mV), error {ctx.ce}; h1 {ctx.h1*1e3:.2f} mV; D {ctx.D*1e12:.0f} ps")
    step_vernier(ctx)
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
        ("pda_eye_mv", ctx.pulse[ctx.boost]["eye"] * 1e3),
        ("h0_mv", ctx.h0 * 1e3),
        ("h1_mv", ctx.h1 * 1e3),
        ("code_plus_h1", ctx.cp),
        ("code_minus_h1", ctx.cm_code),
        ("code_error", ctx.ce),
        ("thr_plus_h1_mv", ctx.thr_p * 1e3),
        ("thr_minus_h1_mv", ctx.thr_m * 1e3),
        ("dac_step_mv", ctx.dac_step * 1e3),
        ("sample_delay_ps", ctx.tau[0] * 1e12),
        ("eye_best_offset_ps", ctx.eye_best_tau * 1e12),
    ]
    for k in range(4):
        out.append((f"phase{k}_offset_ps", (ctx.tau[k] - ctx.tau[0]) * 1e12))
    for name, val in out:
        print(f"{name} = {val:.6g}" if isinstance(val, float) else f"{name} = {val}")
    log(f"done in {time.time() - t0:.0f} s")
    if args.plot:
        plot_eye(ctx, args.plot)


def plot_eye(ctx, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, v = ctx.eye_t, ctx.eye_v
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    taus = np.arange(-UI, UI, 2e-12)
    for n in range(PREAMBLE, PREAMBLE + COMPARED):
        ts = ctx.t_tx0 + n * UI + ctx.D + taus
        thr = ctx.thr_p if ctx.bits[n - 1] else ctx.thr_m
        ax.plot(taus * 1e12, (np.interp(ts, t, v) - thr) * 1e3,
                color="tab:blue" if ctx.bits[n - 1] else "tab:orange", lw=0.4, alpha=0.5)
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("time from phase-0 sampling instant (ps)")
    ax.set_ylabel("bus voltage less the applied threshold (mV)")
    ax.set_title(f"anirx lane, {ctx.corner}: inner eye {ctx.eye_h*1e3:.0f} mV, "
                 f"{ctx.eye_w:.2f} UI (blue: after a one)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)


if __name__ == "__main__":
    main()
