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
from lane import fold  # noqa: E402
from model.slicer import threshold_from_ramp  # noqa: E402

UI = 1.0 / 2.4e9
TCK = 4 * UI
BENCH_EDGE = 30e-12
# Every transient starts at an operating point with ck high, so that its first decision follows a
# full reset half-period as every later one does. Started in reset, the first StrongARM decision
# came out wrong by more than 0.6 mV, because the tail node had settled higher during the long reset.
RESET_EDGE = 0.1e-9
FIRST_EDGE = RESET_EDGE + TCK / 2
READ_DELAY = TCK / 2 + 0.2e-9  # bench edge to reading a decision: the mux latch has closed on it
APERTURE = 0.1e-9             # bench edge to the StrongARM's sampling instant (clk_buf included)
TMAX = 50e-12
BOOST = 7                     # the code the tt lane picks
STEPS = (32, 16, 8, 4, 2, 1)
COUNT = 1                     # decisions a slicer a step
RAMP_LOW = -3e-3
RAMP_STEP = 1e-3              # a cycle
RAMP_MARGIN = 3e-3            # above the largest DAC step under a code found
RAMP_CYCLES = 40              # at most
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
    """Each slicer's (code, ones) pairs and final code from the deck's echo lines."""
    records = {name: [] for name, *_ in SLICERS}
    final = {}
    for m in re.finditer(r"^trim_step (\w+) (-?\d+) (\d+)\s*$", text, re.M):
        if m.group(1) not in records:
            raise BenchError(f"unknown slicer {m.group(1)} in the search log")
        records[m.group(1)].append((int(m.group(2)), int(m.group(3))))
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
    return records, final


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
           and not re.match(r"(trim_\w+|dac_dc|(dec|own)_\w+\s*=) ", line)]
    if res.returncode != 0 or bad:
        raise BenchError(f"ngspice {name} failed (rc {res.returncode}): " + "; ".join(bad[:5]))
    iters = re.findall(r"Total iterations = (\d+)", text)
    log(f"ngspice {name}: {time.time() - t0:.0f} s" + (f", {iters[-1]} iterations" if iters else ""))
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


def code_sources():
    return [f"{prefix}{i} {prefix[1:]}{i} 0 DC 0" for _, prefix, _, _ in SLICERS for i in range(7)]


def control(vdd):
    """The search in the deck's own control language, so that one ngspice run (one mismatch
    sample) serves every step; then the ramp at the codes found."""
    half = COUNT / 2
    t_stop = read_time(COUNT - 1) + 50e-12
    c = [".control", "set wr_singlescale", "set wr_vecnames"]
    for name, *_ in SLICERS:
        c.append(f"set code_{name} = 0")

    # search
    c.append("foreach step " + " ".join(str(step) for step in STEPS) + " 0")
    for name, prefix, _, _ in SLICERS:
        c += apply_code(name, prefix, vdd, "  ")
    c.append(f"  tran 10p {t_stop:.4e} 0 {TMAX:.1e}")
    for name, _, node, _ in SLICERS:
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
        c += [f"  let ones = {' + '.join(terms)}",
              f"  let code = $code_{name}",
              f'  echo "trim_step {name} $&code $&ones"',
              "  if $step gt 0",
              f"    let code = code + $step * (2 * (ones gt {half}) - 1)",
              "  else",
              f"    let code = code + (ones gt {half})",
              "  end",
              f'  set code_{name} = "$&code"']
    c.append("end")
    for name, *_ in SLICERS:
        c.append(f'echo "trim_final {name} $code_{name}"')

    # DAC outputs one code under the codes found, then at them
    for name, prefix, _, _ in SLICERS:
        c += apply_code(name, prefix, vdd, "", shift=-1)
    c.append("op")
    for name, _, _, (tp, tn) in SLICERS:
        c += [f"let dac = v({tp}) - v({tn})",
              f'set below_{name} = "$&dac"']
    for name, prefix, _, _ in SLICERS:
        c += apply_code(name, prefix, vdd, "")
    c.append("op")

    # The search leaves each threshold between zero and its DAC's step from the code under it,
    # which is far more than one LSB at a code where the DAC's mismatch bunches up (the major carry),
    # so the ramp runs from RAMP_LOW to the largest such step and a margin.
    c.append(f"let high = {RAMP_LOW}")
    for name, _, _, (tp, tn) in SLICERS:
        c += [f"let dac = v({tp}) - v({tn})",
              f'echo "dac_dc {name} $&dac"',
              f"let top = dac - $below_{name} + {RAMP_MARGIN}",
              "let high = high + (top gt high) * (top - high)"]
    t0 = FIRST_EDGE + APERTURE
    c += [f"let cycles = ceil((high - {RAMP_LOW}) / {RAMP_STEP}) + 1",
          f"let cycles = cycles - (cycles gt {RAMP_CYCLES}) * (cycles - {RAMP_CYCLES})",
          f"let high = {RAMP_LOW} + (cycles - 1) * {RAMP_STEP}",
          f'echo "ramp_window {RAMP_LOW} $&high $&cycles"',
          f"let t_end = {t0} + (cycles - 1) * {TCK}",
          f"let t_stop = {read_time(0) + 50e-12} + (cycles - 1) * {TCK}"]
    for src, sign in (("vrp", 0.5), ("vrn", -0.5)):
        c += [f"let v_end = {sign} * high",
              f"alter @{src}[pwl] = [ 0 {sign * RAMP_LOW:.6e} {t0:.6e} {sign * RAMP_LOW:.6e} $&t_end $&v_end ]"]
    c.append(f"tran 10p $&t_stop 0 {TMAX:.1e}")
    c.append("rusage totiter")
    c.append("wrdata ramp.txt " + " ".join(node for _, _, node, _ in SLICERS))
    c.append(".endc")
    return "\n".join(c)


def apply_code(name, prefix, vdd, indent, shift=0):
    """Control lines that set a slicer's seven code sources to its code variable (plus shift), two's
    complement. Code 64, where a search can end out of range, is applied as 63; the bench fails it
    later."""
    lines = [f"let code = $code_{name} + {shift}",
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
    """The ramp's input at each cycle's sampling instant and every slicer's decision of that cycle."""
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
    out = {}
    for name, _, node, _ in SLICERS:
        if node not in cols:
            raise BenchError(f"{node} missing from {path}")
        out[name] = np.interp(t_read, cols["time"], cols[node]) > vdd / 2
    return vin, out


def deck(ctx):
    inc = [ctx.header, ctx.netlist] + [os.path.join(ROOT, "circuits", lvl) for lvl in LEVELS] + [ctx.stdcell]
    return "\n".join([f"* anirx slicer_trim at {ctx.corner}: slicer_pair and err_slicer on lane_front",
                      # At the default reltol of 1e-3 a threshold moved by up to 1.7 mV between 50
                      # and 20 ps steps, and at 5e-4 it stays within 0.4 mV of a run at 1e-4. xmu 0.40
                      # damps the trapezoidal rule, which stalled (timestep too small) in a slow
                      # regeneration, and at 0.45 one mismatch sample still stalled. Gear integration
                      # was 1.3 mV off. The direct Newton attempt never converges on this deck, so
                      # noopiter goes straight to gmin stepping.
                      ".option reltol=5e-4 xmu=0.40 noopiter gminfactor=3 noinit"] +
                     [f".include {p}" for p in inc] +
                     ["", netlist(ctx.vdd), "", control(ctx.vdd), ".end", ""])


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
        text = run_spice(ctx.dir, "trim", deck(ctx))

        records, final = parse_search(text)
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
        vin, decisions = ramp_decisions(os.path.join(ctx.dir, "ramp.txt"), ctx.vdd, parse_window(text))
        residual, raw = {}, {}
        for name, *_ in SLICERS:
            residual[name] = ramp_threshold(vin, decisions[name])
            raw[name] = raw_offset(residual[name], dac[name])
            log(f"slicer {name}: threshold {residual[name]*1e3:+.2f} mV at code {codes[name]:+d}, "
                f"DAC {dac[name]*1e3:+.2f} mV, raw offset {raw[name]*1e3:+.2f} mV")
        worst = worst_magnitude(residual.values())
    except BenchError as e:
        log("FAILED: " + str(e))
        sys.exit(1)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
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
        ("cpu_s", cpu.ru_utime + cpu.ru_stime),
    ]
    for name, val in out:
        print(f"{name} = {val:.6g}" if isinstance(val, float) else f"{name} = {val}")


if __name__ == "__main__":
    main()
