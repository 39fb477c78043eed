#!/usr/bin/env python3
"""slicer_trim: offset trim of one slicer pair and the error slicer on the lane's front end."""

import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from spice import fold  # noqa: E402
from model.rate import TCK  # noqa: E402
from model.slicer import threshold_from_ramp  # noqa: E402

BENCH_EDGE = 30e-12
# Every transient starts at an operating point with ck high, so that its first decision follows a
# full reset half-period as every later one does. Started in reset, the first StrongARM decision
# came out wrong by more than 0.6 mV, because the tail node had settled higher during the long reset.
# The reset edge begins at t = 0, since nothing moves while the operating point is held. A lead of
# 85 ps before it cost about a tenth of each search step's Newton iterations.
RESET_EDGE = BENCH_EDGE / 2
FIRST_EDGE = RESET_EDGE + TCK / 2
READ_DELAY = TCK / 2 - 50e-12  # bench edge to reading a decision, with ck still high at the mux
STOP_AFTER_READ = 20e-12
APERTURE = 0.1e-9             # bench edge to the StrongARM's sampling instant (clk_buf included)
TMAX = 50e-12
BOOST = 7                     # the code the tt lane picks
STEPS = (32, 16, 8, 4, 2, 1)
COUNT = 1                     # decisions a slicer a step
RAMP_LOW = -1e-3
RAMP_STEP = 2e-3              # a cycle
RAMP_MARGIN = 3e-3            # above the largest DAC step under a code found
RAMP_CYCLES = 40              # at most
REGEN_LEVELS = (0.05, 0.4)    # StrongARM output differential through which regeneration is timed
INSTANT = 1e-12               # spacing of the instants at which it is read
SETTLED = "settled.ic"
CODE_INVERTER = re.compile(r"(^|[._])c\d[bh]$")   # slicer_dac's cNb and cNh
# the CTLE and bus coupler's nodes, the kit's resistor thermal nodes and MIM inner plates
UNSET = re.compile(r"^xfront\.(xctle|xbus)\.|\.dt$|\.x[^.]+\.1$")
LEVELS = ["ctle.sp", "slicer_pair.sp", "err_slicer.sp", "lane_front.sp"]
STDCELL = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

# slicer name, its code sources' prefix, its decision node, its DAC outputs
SLICERS = [
    ("plus", "vcp", "v(xt.qp)", ("xt.tp_p", "xt.tp_n")),
    ("minus", "vcm", "v(xt.qm)", ("xt.tm_p", "xt.tm_n")),
    ("error", "vce", "v(e)", ("xe.t_p", "xe.t_n")),
]

# The +h1 slicer is counted on d, through the forced mux, as the sequencer sees it; the -h1 slicer
# on its own latch (the mux's other input), so that all three are searched in one cycle a step.
COUNTED = {"plus": "v(d)", "minus": "v(xt.qm)", "error": "v(e)"}

# each slicer's StrongARM outputs, out_p then out_n (out_p falls for a one)
STRONGARM = {"plus": ("v(xt.op_p)", "v(xt.op_n)"), "minus": ("v(xt.om_p)", "v(xt.om_n)"),
             "error": ("v(xe.o_p)", "v(xe.o_n)")}

LOG = None


class BenchError(Exception):
    pass


def log(msg):
    line = f"[slicer_trim {time.strftime('%H:%M:%S')}] {msg}"
    print(line, file=sys.stderr, flush=True)
    if LOG:
        LOG.write(line + "\n")
        LOG.flush()


# arithmetic

def trim_search(ones, count):
    """The sequencer's binary search: ones(c) counts one-decisions in count samples at code c."""
    half = count / 2

    def counted(code):
        n = ones(code)
        if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or not 0 <= n <= count:
            raise BenchError(f"ones({code}) = {n!r} is not a count of 0..{count}")
        return n

    code = 0
    for step in STEPS:
        code = code + step if counted(code) > half else code - step
    if counted(code) > half:
        code += 1
    return code


def in_range(code):
    return -63 < code < 64


def replay_search(records, count):
    """Run trim_search on the (code, ones) pairs that the deck's search recorded, in order; the deck
    must have asked for the same codes and ended at the same one."""
    queue = list(records)

    def ones(code):
        if not queue:
            raise BenchError(f"the deck's search stopped before code {code}")
        asked, n = queue.pop(0)
        if asked != code:
            raise BenchError(f"the deck's search tried code {asked} where the search asks for {code}")
        return n

    code = trim_search(ones, count)
    if queue:
        raise BenchError(f"the deck's search ran {len(queue)} steps more than the search")
    return code


def ramp_threshold(vin, dec):
    vin = np.asarray(vin, dtype=float)
    dec = np.asarray(dec)
    if vin.ndim != 1 or len(vin) < 3 or dec.shape != vin.shape:
        raise BenchError("ramp and decisions differ in length, or hold too few samples")
    if dec.dtype != bool or not np.all(np.isfinite(vin)) or not np.all(np.diff(vin) > 0):
        raise BenchError("the ramp must rise at every sample and the decisions be booleans")
    try:
        return threshold_from_ramp(vin, dec)
    except ValueError as e:
        raise BenchError(f"{e} ({vin[0]*1e3:+.1f} to {vin[-1]*1e3:+.1f} mV)")


def regeneration(differential, levels=REGEN_LEVELS, spacing=INSTANT):
    """When a StrongARM output differential, taken in its own decision's sign at instants SPACING
    apart from the clock edge, first reaches the lower level, and the time constant with which it
    grows from there to the upper one."""
    m = np.asarray(differential, dtype=float)
    if m.ndim != 1 or not np.all(np.isfinite(m)):
        raise BenchError("StrongARM differential missing or garbled")
    times = []
    for level in levels:
        above = np.flatnonzero(m >= level)
        if not len(above) or above[0] == 0:
            raise BenchError(f"the StrongARM differential does not regenerate through {level} V "
                             f"in its decision's sign")
        j = above[0]
        times.append((j - 1 + (level - m[j - 1]) / (m[j] - m[j - 1])) * spacing)
    return times[0], (times[1] - times[0]) / np.log(levels[1] / levels[0])


def refined_threshold(vin, decisions, differentials, levels=REGEN_LEVELS):
    """The threshold between the two ramp cycles that bracket it, from their StrongARMs'
    regeneration. A latch's differential grows as D exp(t / tau) from an imbalance D that is
    proportional to the input's distance from the threshold, so the cycle that reaches a level
    later started that much closer: |D_below| / |D_above| = exp(-(t_below - t_above) / tau).
    Unlike the differentials at one instant, this holds when one cycle lies so close to the
    threshold that the latch pairs' own offset turns it late."""
    coarse = ramp_threshold(vin, decisions)
    vin = np.asarray(vin, dtype=float)
    diff = np.asarray(differentials, dtype=float)
    if diff.ndim != 2 or diff.shape[0] != len(vin) or diff.shape[1] < 2:
        raise BenchError("the StrongARM differentials do not match the ramp's cycles")
    upper = int(np.searchsorted(vin, coarse))
    if decisions[upper - 1] or not decisions[upper]:
        raise BenchError(f"the decisions around {coarse*1e3:+.1f} mV do not turn from zero to one")
    t_below, tau_below = regeneration(-diff[upper - 1], levels)
    t_above, tau_above = regeneration(diff[upper], levels)
    ratio = np.exp(-(t_below - t_above) / (0.5 * (tau_below + tau_above)))
    return float(vin[upper - 1] + (vin[upper] - vin[upper - 1]) * ratio / (1 + ratio))


def raw_offset(threshold, dac_dc):
    """The threshold with the DAC's output taken out: what the slicer decides at thr_p = thr_n."""
    if not (np.isfinite(threshold) and np.isfinite(dac_dc)):
        raise BenchError("threshold or DAC output missing")
    return threshold - dac_dc


def worst_magnitude(values):
    values = list(values)
    if not values or not all(np.isfinite(v) for v in values):
        raise BenchError("no residual offsets to judge")
    return max(abs(v) for v in values)


def parse_search(text):
    """Each slicer's (code, ones) pairs, its final code and its DAC output at each code tried, from
    the deck's echo lines."""
    records = {name: [] for name, *_ in SLICERS}
    dac = {name: {} for name, *_ in SLICERS}
    final = {}
    for m in re.finditer(r"^trim_step (\w+) (-?\d+) (\d+) (\S+)\s*$", text, re.M):
        name, code = m.group(1), int(m.group(2))
        if name not in records:
            raise BenchError(f"unknown slicer {name} in the search log")
        try:
            value = float(m.group(4))
        except ValueError:
            raise BenchError(f"slicer {name}: DAC output {m.group(4)!r} at code {code} is not a number")
        if not np.isfinite(value):
            raise BenchError(f"slicer {name}: DAC output {value} at code {code}")
        records[name].append((code, int(m.group(3))))
        dac[name][code] = value
    for m in re.finditer(r"^trim_final (\w+) (-?\d+)\s*$", text, re.M):
        final[m.group(1)] = int(m.group(2))
    latch = [int(n) for n in re.findall(r"^trim_latch plus (\d+)\s*$", text, re.M)]
    if latch != [n for _, n in records["plus"]]:
        raise BenchError("the +h1 slicer's decisions on d differ from its own latch's: the forced mux "
                         "did not pass them")
    for name in records:
        if len(records[name]) != len(STEPS) + 1 or name not in final:
            raise BenchError(f"search log of slicer {name}: {len(records[name])} steps, "
                             f"final {'found' if name in final else 'missing'}")
    return records, final, dac


def parse_dac(text):
    dac = {}
    for m in re.finditer(r"^dac_dc (\w+) ([-+0-9.eE]+)\s*$", text, re.M):
        dac[m.group(1)] = float(m.group(2))
    for name, *_ in SLICERS:
        if name not in dac:
            raise BenchError(f"DAC output of slicer {name} missing from the log")
    return dac


# ngspice

def spiceinit(workdir):
    osdi_dir = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for osdi in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = os.path.join(osdi_dir, osdi)
        if not os.path.exists(path):
            raise BenchError(f"missing device model {path}")
        lines.append(f"osdi {path}")
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def run_spice(workdir, name, deck):
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    logf = os.path.join(workdir, name + ".log")
    errf = os.path.join(workdir, name + ".err")
    t0 = time.time()
    with open(logf, "w") as out, open(errf, "w") as err:
        res = subprocess.run(["ngspice", "-b", path], cwd=workdir, stdout=out, stderr=err)
    text = open(logf, errors="replace").read()
    errs = open(errf, errors="replace").read()
    bad = [line for line in (text + "\n" + errs).splitlines()
           if re.search(r"\berror\b|doAnalyses|op failed|aborted|"
                        r"timestep too small|no such vector|not found|not available|failed!", line, re.I)
           and "is not found, not saving" not in line
           and line.strip() != "doAnalyses: pause requested"
           and not re.match(r"(trim_\w+|dac_dc|(dec|own)_\w+\s*=) ", line)]
    if res.returncode != 0 or bad:
        raise BenchError(f"ngspice {name} failed (rc {res.returncode}): " + "; ".join(bad[:5]))
    iters = re.findall(r"Total iterations = (\d+)", text)
    points = re.findall(r"Transient timepoints = (\d+)", text)
    log(f"ngspice {name}: {time.time() - t0:.0f} s, iterations {' '.join(iters) or 'none'}" +
        (f", time points {' '.join(points)}" if points else ""))
    return text


# the deck

def netlist(vdd):
    lines = [
        f"Vdd vdd 0 DC {vdd}",
        "Iref vdd iref DC 50u",
        "",
        "* idle transmitter: each pad through 50 ohm to the line's common mode, its own 200 fF",
        f"Vline line 0 DC {vdd / 2}",
        "Rtxp line txp 50",
        "Rtxn line txn 50",
        "Cacp txp pad_p 100n",
        "Cacn txn pad_n 100n",
        "Cpadp pad_p 0 200f",
        "Cpadn pad_n 0 200f",
        "",
        "* front end: cal_short asserted, CTLE at the tt lane's boost code",
    ]
    lines += [f"Vb{i} boost{i} 0 DC {vdd if BOOST >> i & 1 else 0}" for i in range(3)]
    lines += [
        f"Vcal cal_short 0 DC {vdd}",
        "Xfront pad_p pad_n iref boost0 boost1 boost2 cal_short sbus_p sbus_n iunit vdd 0 lane_front",
        "",
        "* the lane's nine other StrongARMs, as their mean input capacitance a side (11.4 fF in reset,",
        "* 29.4 fF evaluating, tt): 9 x 20.4 fF = 184 fF, an 11 x 11 um MIM",
        "Xoth_p sbus_p 0 cap_cmim w=11u l=11u",
        "Xoth_n sbus_n 0 cap_cmim w=11u l=11u",
        "",
        "* ramp in series with the bus (held at 0 V through the search)",
        "Vrp in_p sbus_p PWL(0 0 1 0)",
        "Vrn in_n sbus_n PWL(0 0 1 0)",
        "",
        "* bench clock through a kit inverter, then the phase's clk_buf, spine and demux pin",
        f"Vck cks 0 PULSE(0 {vdd} {RESET_EDGE - BENCH_EDGE / 2:.4e} {BENCH_EDGE:.3e} {BENCH_EDGE:.3e} "
        f"{TCK / 2 - BENCH_EDGE:.6e} {TCK:.6e})",
        "Xinv ckin cks vdd 0 sg13g2_inv_8",
        "Xcb ckin ck vdd 0 clk_buf",
        "Cw_ck ck 0 50f",
        "Cdmx ck 0 7.2f",
        "",
        "* mux forced to the +h1 slicer",
        f"Vfe frc_en 0 DC {vdd}",
        f"Vfs frc_sel 0 DC {vdd}",
        "Vsel sel 0 DC 0",
    ]
    lines += code_sources()
    lines += [
        "",
        "* slicers under trim and their next stages: d to the next phase's select and the demux",
        "* (20 fF wire estimate, 6 fF of pins), e to the demux (2 fF)",
        fold("Xt in_p in_n ck sel frc_en frc_sel " + " ".join(f"cp{i}" for i in range(7)) + " " +
             " ".join(f"cm{i}" for i in range(7)) + " d iunit vdd 0 slicer_pair"),
        "Xe in_p in_n ck " + " ".join(f"ce{i}" for i in range(7)) + " e iunit vdd 0 err_slicer",
        "Cw_d d 0 20f",
        "Cpin_d d 0 6f",
        "Cpin_e e 0 2f",
    ]
    return "\n".join(lines)


def held_nodes(text):
    """The nodes that the deck's voltage sources hold against ground."""
    return {m.group(1).lower() for m in re.finditer(r"^v\w* (\S+) 0 ", text, re.M | re.I)}


def code_sources():
    return [f"{prefix}{i} {prefix[1:]}{i} 0 DC 0" for _, prefix, _, _ in SLICERS for i in range(7)]


def control(vdd):
    """The search in the deck's own control language, so that one ngspice run (one mismatch
    sample) serves every step; then the ramp at the codes found."""
    half = COUNT / 2
    t_stop = read_time(COUNT - 1) + STOP_AFTER_READ
    c = [".control", "set wr_singlescale", "set wr_vecnames"]
    for name, *_ in SLICERS:
        c += [f"set code_{name} = 0", f"set dac_lo_{name} = 0", f"set dac_hi_{name} = 0"]

    # search
    c.append("foreach step " + " ".join(str(step) for step in STEPS) + " 0")
    for name, prefix, _, _ in SLICERS:
        c += apply_code(name, prefix, vdd, "  ")
    c.append(f"  tran 10p {t_stop:.4e} 0 {TMAX:.1e}")
    for name, _, node, (tp, tn) in SLICERS:
        terms, latch = [], []
        for k in range(COUNT):
            c.append(f"  meas tran dec_{name}_{k} find {COUNTED[name]} at={read_time(k):.4e}")
            terms.append(f"(dec_{name}_{k} gt {vdd / 2})")
            if COUNTED[name] != node:
                c.append(f"  meas tran own_{name}_{k} find {node} at={read_time(k):.4e}")
                latch.append(f"(own_{name}_{k} gt {vdd / 2})")
        if latch:
            c += [f"  let ones = {' + '.join(latch)}",
                  f'  echo "trim_latch {name} $&ones"']
        # The transient starts at the operating point, so its first values are the DAC's settled
        # output at this code. The last code with ones is the one under the code found, the last
        # without is the code found itself.
        c += [f"  let ones = {' + '.join(terms)}",
              f"  let code = $code_{name}",
              f"  let dac = v({tp})[0] - v({tn})[0]",
              f'  echo "trim_step {name} $&code $&ones $&dac"',
              f"  if ones gt {half}",
              f'    set dac_lo_{name} = "$&dac"',
              "  else",
              f'    set dac_hi_{name} = "$&dac"',
              "  end",
              "  if $step gt 0",
              f"    let code = code + $step * (2 * (ones gt {half}) - 1)",
              "  else",
              f"    let code = code + (ones gt {half})",
              "  end",
              f'  set code_{name} = "$&code"']
    c.append("end")
    c.append("rusage totiter tranpoints")
    for name, *_ in SLICERS:
        c.append(f'echo "trim_final {name} $code_{name}"')

    # The search leaves each threshold between zero and its DAC's step from the code under it,
    # which is far more than one LSB at a code where the DAC's mismatch bunches up (the major carry),
    # so the ramp is laid out from RAMP_LOW to the largest such step and a margin. It runs a cycle
    # at a time, paused at each decision, and ends at the first cycle where every slicer decides a
    # one, but not before the third, which the threshold's interpolation needs.
    c.append(f"let high = {RAMP_LOW}")
    for name, *_ in SLICERS:
        c += [f"let top = $dac_hi_{name} - $dac_lo_{name} + {RAMP_MARGIN}",
              "let high = high + (top gt high) * (top - high)"]
    t0 = FIRST_EDGE + APERTURE
    c += [f"let cycles = ceil((high - {RAMP_LOW}) / {RAMP_STEP}) + 1",
          f"let cycles = cycles - (cycles gt {RAMP_CYCLES}) * (cycles - {RAMP_CYCLES})",
          f"let high = {RAMP_LOW} + (cycles - 1) * {RAMP_STEP}",
          f"let t_end = {t0} + (cycles - 1) * {TCK}",
          f"let t_stop = {read_time(0) + STOP_AFTER_READ} + (cycles - 1) * {TCK}"]
    for name, prefix, _, _ in SLICERS:
        c += apply_code(name, prefix, vdd, "")
    for src, sign in (("vrp", 0.5), ("vrn", -0.5)):
        c += [f"let v_end = {sign} * high",
              f"alter @{src}[pwl] = [ 0 {sign * RAMP_LOW:.6e} {t0:.6e} {sign * RAMP_LOW:.6e} $&t_end $&v_end ]"]
    ones = " * ".join(f"({node}[length(time) - 1] gt {vdd / 2})" for _, _, node, _ in SLICERS)
    # A vector made before a transient stays in the plot before it, so the cycle count is a variable.
    c += ['set ramp_cycles = "$&cycles"',
          f"stop when time > {read_time(0):.6e}",
          f"tran 10p $&t_stop 0 {TMAX:.1e}",
          "let cycle = 0",
          "while cycle lt $ramp_cycles - 1",
          f"  let ones = {ones} * (cycle gt 1)",
          "  if ones gt 0",
          "    break",
          "  end",
          "  let cycle = cycle + 1",
          f"  let t_next = {read_time(0):.6e} + cycle * {TCK}",
          "  delete all",
          "  stop when time > $&t_next",
          "  resume",
          "end",
          "let cycles = cycle + 1",
          f"let high = {RAMP_LOW} + cycle * {RAMP_STEP}",
          f'echo "ramp_window {RAMP_LOW} $&high $&cycles"',
          "rusage totiter tranpoints"]
    for name, _, _, (tp, tn) in SLICERS:
        c += [f"let dac = v({tp})[0] - v({tn})[0]",
              f'echo "dac_dc {name} $&dac"']
    c.append("wrdata ramp.txt " + " ".join(node for _, _, node, _ in SLICERS) + " " +
             " ".join(" ".join(STRONGARM[name]) for name, *_ in SLICERS))
    c.append(".endc")
    return "\n".join(c)


def apply_code(name, prefix, vdd, indent):
    """Control lines that set a slicer's seven code sources to its code variable, two's complement.
    Code 64, where a search can end out of range, is applied as 63; the bench fails it later."""
    lines = [f"let code = $code_{name}",
             "let code = code - (code gt 63)",
             "let u = code + 128 * (code lt 0)"]
    for i in range(7):
        lines += [f"let level = {vdd} * (floor(u / {2 ** i}) - 2 * floor(u / {2 ** (i + 1)}))",
                  f"alter {prefix}{i} = $&level"]
    return [indent + line for line in lines]


def read_time(cycle):
    return FIRST_EDGE + cycle * TCK + READ_DELAY


def parse_window(text):
    m = re.findall(r"^ramp_window ([-+0-9.eE]+) ([-+0-9.eE]+) (\d+)\s*$", text, re.M)
    if len(m) != 1:
        raise BenchError("ramp window missing from the log")
    low, high, cycles = float(m[0][0]), float(m[0][1]), int(m[0][2])
    if cycles < 3 or not high > low:
        raise BenchError(f"ramp window {low} to {high} V in {cycles} cycles")
    return low, high, cycles


def ramp_decisions(path, vdd, window):
    """The ramp's input at each cycle's sampling instant, every slicer's decision of that cycle and
    its StrongARM's output differential from that cycle's clock edge to the next reset."""
    low, high, cycles = window
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names) or "time" not in names:
        raise BenchError(f"{path} holds no usable samples")
    cols = {n: data[:, i] for i, n in enumerate(names)}
    k = np.arange(cycles)
    t_read = read_time(k)
    if cols["time"][-1] < t_read[-1]:
        raise BenchError(f"{path} ends before the ramp's last decision")
    vin = low + (high - low) * k / (cycles - 1)
    instants = (FIRST_EDGE + k * TCK)[:, None] + np.arange(0, TCK / 2, INSTANT)[None, :]
    decisions, differentials = {}, {}
    for name, _, node, _ in SLICERS:
        out_p, out_n = STRONGARM[name]
        for n in (node, out_p, out_n):
            if n not in cols:
                raise BenchError(f"{n} missing from {path}")
        decisions[name] = np.interp(t_read, cols["time"], cols[node]) > vdd / 2
        differentials[name] = (np.interp(instants, cols["time"], cols[out_n]) -
                               np.interp(instants, cols["time"], cols[out_p]))
    return vin, decisions, differentials


def deck(ctx, commands, nodesets=()):
    inc = [ctx.header, ctx.netlist] + [os.path.join(ROOT, "circuits", lvl) for lvl in LEVELS] + [ctx.stdcell]
    # At the default reltol of 1e-3 a threshold moved by up to 1.7 mV between 50 and 20 ps steps,
    # and at 5e-4 it stays within 0.4 mV of a run at 1e-4. xmu 0.40 damps the trapezoidal rule,
    # which stalled (timestep too small) in a slow regeneration, and at 0.45 one mismatch sample
    # still stalled. Gear integration was 1.3 mV off. The direct Newton attempt never converges on
    # this deck from scratch, so the settling run goes straight to gmin stepping (noopiter).
    options = "reltol=5e-4 xmu=0.40 gminfactor=3 noinit" + ("" if nodesets else " noopiter")
    return "\n".join([f"* anirx slicer_trim at {ctx.corner}: slicer_pair and err_slicer on lane_front",
                      f".option {options}"] +
                     [f".include {p}" for p in inc] +
                     ["", netlist(ctx.vdd)] + list(nodesets) + ["", commands, ".end", ""])


def settle_control():
    return "\n".join([".control", "op", "rusage totiter", f"wrnodev {SETTLED}", ".endc"])


def check_operating_points(text):
    """Every operating point of the trim run must converge from its nodesets. Gmin or source
    stepping from scratch can settle a latch in the other state than the settling run did."""
    m = re.search(r"^.*\b(gmin|source) stepping\b.*$", text, re.M | re.I)
    if m:
        raise BenchError(f"an operating point of the trim run did not converge from its nodesets "
                         f"({m.group(0).strip()})")


def read_nodesets(path, held=()):
    """The settling run's operating point as nodesets for every operating point of the trim run,
    less the DACs' code inverters. Each search step starts from it in a few Newton iterations where
    gmin stepping took some 165. The inverters' outputs swing rail to rail with the code, and a
    nodeset on the wrong rail kept Newton from converging at every step.

    Each nodeset costs every operating point about 0.8 ms of CPU, because ngspice clears its row
    against every node of the deck in each iteration that holds it. So the CTLE and the bus
    coupler, which Newton settles from the bias in as few iterations, the kit's inner nodes and the
    nodes that a source holds get none. The slicers, the bias block and the termination keep
    theirs: without the nodesets of any one of them, the operating point fell back to gmin
    stepping."""
    try:
        text = open(path).read()
    except OSError:
        raise BenchError(f"missing {path}: the settling run wrote no operating point")
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        m = re.match(r"^\.ic v\(([^)]+)\) = (\S+)\s*$", line)
        try:
            value = float(m.group(2)) if m else float("nan")
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            raise BenchError(f"{path}: unreadable line {line!r}")
        node = m.group(1)
        if not (CODE_INVERTER.search(node) or UNSET.search(node) or node in held):
            lines.append(f".nodeset v({node})={m.group(2)}")
    if not lines:
        raise BenchError(f"{path} holds no node voltages")
    return lines


class Ctx:
    pass


def main():
    global LOG
    need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [n for n in need if not os.environ.get(n)]
    if missing:
        print("slicer_trim: needs " + ", ".join(missing) + " (run it through signoff)", file=sys.stderr)
        sys.exit(2)
    ctx = Ctx()
    ctx.dir = os.environ["SIGNOFF_DIR"]
    ctx.header = os.environ["SIGNOFF_HEADER"]
    ctx.netlist = os.environ["SIGNOFF_NETLIST"]
    ctx.corner = os.environ["SIGNOFF_CORNER"]
    ctx.vdd = float(os.environ["SIGNOFF_VDD"])
    ctx.stdcell = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELL)
    LOG = open(os.path.join(ctx.dir, "bench.log"), "w")
    try:
        for path in [ctx.header, ctx.netlist, ctx.stdcell] + [os.path.join(ROOT, "circuits", lvl) for lvl in LEVELS]:
            if not os.path.exists(path):
                raise BenchError(f"missing {path}")
        spiceinit(ctx.dir)
        run_spice(ctx.dir, "settle", deck(ctx, settle_control()))
        nodesets = read_nodesets(os.path.join(ctx.dir, SETTLED), held_nodes(netlist(ctx.vdd)))
        text = run_spice(ctx.dir, "trim", deck(ctx, control(ctx.vdd), nodesets))
        check_operating_points(text)

        records, final, tried = parse_search(text)
        codes = {}
        for name, *_ in SLICERS:
            codes[name] = replay_search(records[name], COUNT)
            if codes[name] != final[name]:
                raise BenchError(f"slicer {name}: the deck's search ended at {final[name]}, "
                                 f"the search at {codes[name]}")
            log(f"slicer {name}: " + ", ".join(f"{c:+d}:{n}" for c, n in records[name]) +
                f" -> code {codes[name]:+d}")
        bad = [f"{name} ({code:+d})" for name, code in codes.items() if not in_range(code)]
        if bad:
            raise BenchError("trim out of range: " + ", ".join(bad))

        dac = parse_dac(text)
        vin, decisions, differentials = ramp_decisions(os.path.join(ctx.dir, "ramp.txt"), ctx.vdd,
                                                       parse_window(text))
        residual, raw = {}, {}
        for name, *_ in SLICERS:
            residual[name] = refined_threshold(vin, decisions[name], differentials[name])
            raw[name] = raw_offset(residual[name], dac[name])
            if codes[name] not in tried[name] or codes[name] - 1 not in tried[name]:
                raise BenchError(f"slicer {name}: the search did not try codes {codes[name] - 1:+d} "
                                 f"and {codes[name]:+d}")
            step = tried[name][codes[name]] - tried[name][codes[name] - 1]
            log(f"slicer {name}: threshold {residual[name]*1e3:+.2f} mV at code {codes[name]:+d} "
                f"(ramp {''.join(str(int(x)) for x in decisions[name])}), "
                f"DAC {dac[name]*1e3:+.2f} mV (search {tried[name][codes[name]]*1e3:+.2f}), "
                f"step under it {step*1e3:.2f} mV, raw offset {raw[name]*1e3:+.2f} mV")
        worst = worst_magnitude(residual.values())
    except BenchError as e:
        log("FAILED: " + str(e))
        sys.exit(1)

    # the whole sample: this process and its two ngspice runs
    cpu = sum(u.ru_utime + u.ru_stime for u in (resource.getrusage(resource.RUSAGE_SELF),
                                                resource.getrusage(resource.RUSAGE_CHILDREN)))
    out = [
        ("residual_mv", worst * 1e3),
        ("raw_offset_mv", raw["plus"] * 1e3),
        ("raw_offset_minus_mv", raw["minus"] * 1e3),
        ("raw_offset_error_mv", raw["error"] * 1e3),
        ("residual_plus_mv", residual["plus"] * 1e3),
        ("residual_minus_mv", residual["minus"] * 1e3),
        ("residual_error_mv", residual["error"] * 1e3),
        ("trim_code_plus", codes["plus"]),
        ("trim_code_minus", codes["minus"]),
        ("trim_code_error", codes["error"]),
        ("cpu_s", cpu),
    ]
    for name, val in out:
        print(f"{name} = {val:.6g}" if isinstance(val, float) else f"{name} = {val}")


if __name__ == "__main__":
    main()
