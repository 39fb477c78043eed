#!/usr/bin/env python3
"""anirx model and lane benches: the lane's blocks measured at one corner, the model, the transistor lane."""

import argparse
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass

# One thread a process, as for ngspice: the BLAS threads of numpy spin against the other runs and
# bill their CPU time to this one (the training's Icarus run took minutes on a loaded machine).
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spice  # noqa: E402
from spice import (BenchError, Bench, cpu_seconds, fail, fold, log, params, parse_demux, retimer_of, run,  # noqa: E402
                   smooth_steps, wave)
from bus_steps import (FIT_BITS, TMAX, check_settled, full_swing_plan, step_ac, step_clocks,  # noqa: E402
                       step_settle)
from model import budget, ctle, eye, pda, slicer, stateye  # noqa: E402
from model.cursors import full_swing_response  # noqa: E402
from model.link import compare, demux_stream  # noqa: E402
from model.plant import check_params, read_codes, trim_code_error  # noqa: E402
from model.prbs import prbs7  # noqa: E402
from model.rate import TCK, UI  # noqa: E402
from model.timing import (capture_slacks, crossing_delays, crossing_times_after, flop_timing,  # noqa: E402
                          mux_hold_time, sampled_where)

# The line's delay is shortened by this much in every deck, so that no deck idles while the first
# bits cross it. The receiver sees the same waves sooner, echoes included (runs/channel_timestep.txt),
# and every instant the bench reports is that much earlier than on the whole line.
EARLY = 8e-9

# lane deck
PREAMBLE = 8               # bits before the compared ones, the clocks running for the last four
COMPARED = 254
TRAILER = 16               # for the demux's latency, about 10 bits

# model
NOISE_RMS = 1e-3
RJ_RMS = 3e-12
PHASE_SKEW = 20e-12
DRIFT = 3e-3               # after a 27 C calibration, measured by the drift target
TRIMMED_OFFSET = 12e-3     # the specification's limit, held by slicer_trim for every mismatch sample


# DAC tables

@dataclass(frozen=True)
class Dac:
    volts: dict             # k -> code -> (thr_p, thr_n), V
    dc: dict                # k -> code -> thr_p - thr_n, V
    step: float             # DFE DAC's DC step, V


def step_dac(bench):
    """Both DACs' DC outputs at fourteen codes, and every code's from the bits' weights. The DAC
    steers unit sinks into a resistive Thevenin node, so each output is a sum of its bits' shares;
    the codes beyond zero and each bit alone check that sum on the differential output to a tenth
    of a step. The transient operating points leave each side's common mode a few tenths of a mV
    apart from code to code, which moves nothing that the tables serve."""
    text = run(bench, "dac")
    rows = {}
    for m in re.finditer(r"^dac (\d+) ((?:[-+0-9.eE]+\s*){4})$", text, re.M):
        word = int(m.group(1))
        rows[word - 128 if word >= 64 else word] = [float(x) for x in m.group(2).split()]
    if len(rows) != 14:
        fail(f"the DAC deck gave {len(rows)} of 14 codes")
    volts, dc = {1: {}, 2: {}}, {1: {}, 2: {}}
    for k, (ip, jn) in ((1, (0, 1)), (2, (2, 3))):
        sides = [slicer.bit_weights({c: v[i] for c, v in rows.items()}) for i in (ip, jn)]
        differential = slicer.bit_weights({c: v[ip] - v[jn] for c, v in rows.items()})
        step = abs(differential(1) - differential(0))
        misfit = differential.residual
        if misfit > 0.1 * step:
            fail(f"DAC k={k}: the bits' weights miss a measured code by {misfit * 1e3:.3f} mV "
                 f"({misfit / step:.2f} of a step)")
        for code in slicer.DAC_CODES:
            volts[k][int(code)] = (sides[0](code), sides[1](code))
            dc[k][int(code)] = differential(code)
        lin = slicer.dac_linearity([dc[k][c] for c in range(-64, 64)])
        log(f"DAC k={k}: step {lin.step * 1e3:.3f} mV, offset {lin.offset * 1e3:+.3f} mV, INL {lin.inl_lsb:.2f} LSB; "
            f"bits' weights fit the measured codes within {misfit * 1e6:.0f} uV")
    step = slicer.dac_linearity([dc[1][c] for c in range(-64, 64)]).step
    return Dac(volts, dc, step)


# full-swing symbol response

@dataclass(frozen=True)
class Full:
    code: int
    response: object        # SymbolResponse
    pda: object             # PDA eye for PRBS7 at the ideal thresholds
    instant: float          # model's sampling instant, s from the transmitter's first edge
    bus_cm: float
    shift: float
    residual: float


def step_full_swing(bench, ac, pins, bus_ic):
    """PRBS7 from the transmitter, resting at its mid level before, through the line and the front
    end at the AC screen's code, with twelve StrongARMs clocked as in the lane. The bus is fitted
    as a symbol response (model/cursors.py)."""
    t_tx0 = 0.2e-9
    plan = full_swing_plan(ac, pins, t_tx0)
    code, delay, lo, hi, placement, t_stop = plan.code, plan.delay, plan.lo, plan.hi, plan.placement, plan.t_stop
    bits = 2 * plan.bits - 1
    include = "\n".join([params(**spice.boost_params(code), first=placement, cload=pins.load(strongarms=3), bus_ic=bus_ic,
                                bus_rest=ac.bus_rest, t_stop=t_stop, tmax=TMAX),
                         spice.nrz_sources(plan.bits, t_tx0)])
    run(bench, "full_swing", include)
    d = wave(bench, "full_swing")
    t, vp, vn = d["time"], d["v(sbus_p)"], d["v(sbus_n)"]
    fit = full_swing_response(t, vp - vn, bits, t_tx0, lo, FIT_BITS, lo, hi, ac.codes[code]["t"], ac.codes[code]["h"],
                              delay, ac.corners)
    clocked = (t > max(t_tx0 + lo * UI, placement + 2 * TCK)) & (t < t_stop)
    bus_cm = float(np.mean(0.5 * (vp + vn)[clocked]))
    shift = check_settled("full_swing", bus_cm, ac.bus_rest)
    ideal = pda.pda_eye(fit.response, None, "prbs7", instants=delay + np.arange(-UI, UI, 2e-12))
    log(f"boost {code} (full swing): h0 {ideal.h0 * 1e3:.1f} mV, h1 {ideal.h1 * 1e3:+.1f} mV at "
        f"{ideal.best_instant * 1e12:.0f} ps, PDA eye {ideal.height * 1e3:.1f} mV for PRBS7; fit residual "
        f"{fit.residual * 1e3:.2f} mV rms, step at the AC join {fit.join * 1e3:+.3f} mV, pulse area {fit.area:.3f} "
        f"of the AC's; bus CM {bus_cm:.3f} V")
    return Full(code, fit.response, ideal, ideal.best_instant, bus_cm, shift, fit.residual)


# sampling instant and aperture

APERTURE_STEP = 4e-12
APERTURE_AMPLITUDE = 0.05


@dataclass(frozen=True)
class Aperture:
    tau0: float             # sampling instant after the bench edge, s
    width: float            # aperture, 20 to 80 % of the sampling function's weight, s (None: not measured)
    ck_delay: float         # bench edge to clk_buf's output in this deck, s


def step_aperture(bench, full, pins, dac, width=True):
    """Slicer pairs at code 0 on copies of the phase clock, each through clk_buf with the rest of a
    phase's load, at the in-lane bus common mode. Each input is a step from +A to -A (50 mV, 3 ps
    edges, through 50 ohm a side) that comes 4 ps later every clock cycle, plus its own offset d.
    The decision is one while the step comes after the sampling function's share F = (1 + d / A) / 2
    of weight has passed. Offset 0 gives the sampling instant (F = 0.5) after the bench edge. With
    WIDTH two more pairs at +0.6 A and -0.6 A give the 20 % and 80 % points, whose span is the
    aperture (the `aperture` deck); the lane takes the instant alone (the `instant` deck). The
    offsets are on the inputs: a threshold from the DAC weighs differently while the input moves."""
    vdd, a = bench.vdd, APERTURE_AMPLITUDE
    # The instant lies about 0.16 of clk_buf's own delay after its output (+40 ps at tt, +57 ps at
    # ss_cold on the drawn pair), and the 20 and 80 % points 10 to 18 ps either side of it.
    centre = 1.16 * pins.delay
    x = np.arange(centre - 40e-12, centre + 40e-12, APERTURE_STEP)
    first = 2e-9
    edges = first + np.arange(len(x) + 1) * TCK
    offsets = (0.0, 0.6 * a, -0.6 * a) if width else (0.0,)
    zp, zn = np.array(dac.volts[1][0]) / vdd
    lines = [params(first=first, cload_one=pins.load(pair=True), cload_two=pins.load(pair=True) - pins.pair,
                    bus_cm=full.bus_cm, t_stop=edges[-1], zp=zp, zn=zn)]
    for j, off in enumerate(offsets):
        steps = []
        for m, xm in enumerate(x):
            steps += [(edges[m] + xm, -a + off), (edges[m] + xm + 2 * UI, a + off)]
        lines.append(smooth_steps(f"in{j}", f"vi{j} 0", a + off, steps, 3e-12))
    deck = "aperture" if width else "instant"
    run(bench, deck, "\n".join(lines))
    d = wave(bench, deck)
    t = d["time"]
    flips = []
    for j in range(len(offsets)):
        both = []
        for side in ("qpb", "qmb"):
            dec = np.interp(edges[:-1] + 3 * UI, t, d[f"v(x{j}.{side})"]) < vdd / 2
            try:
                both.append(slicer.threshold_from_ramp(x, dec))
            except ValueError as e:
                fail(f"aperture: the decisions at offset {offsets[j] * 1e3:+.0f} mV over {x[0] * 1e12:.0f} to "
                     f"{x[-1] * 1e12:.0f} ps: {e}")
        flips.append(np.mean(both))
    ck_delay = float(np.nanmedian(crossing_delays(t, d["v(ckb)"], vdd / 2, True, edges[:-1])))
    tau0 = flips[0]
    span = flips[2] - flips[1] if width else None
    if width and span <= 0:
        fail(f"aperture: 20 % point {flips[2] * 1e12:.1f} ps not after the 80 % point {flips[1] * 1e12:.1f} ps")
    log(f"sampling instant {tau0 * 1e12:.1f} ps after the bench edge ({(tau0 - ck_delay) * 1e12:+.1f} ps after "
        f"clk_buf's output)" + (f"; aperture (20 to 80 %) {span * 1e12:.1f} ps" if width else "")
        + f" at {full.bus_cm:.3f} V common mode")
    return Aperture(float(tau0), span, ck_delay)


# in-lane thresholds

SERVO_CYCLES = 7           # decisions a segment
SERVO_RATIO = 0.6          # the servo's step shrinks by this a cycle; its later steps add up to 1.4
                           # times its first, so that it can walk back past its starting point
SERVO_FIRST = 10e-3        # the servo's first step, V, or SERVO_FIRST_SHARE of the DAC's value if larger
SERVO_FIRST_SHARE = 0.12
WARMUP = 1                 # clock cycles before the first segment
CLOCK_START = 0.5e-9       # the bench clocks' first edge
JAM = 0.02                 # S, moving the servo's node or the error slicer's threshold pair in reset
# The lane's phase 0 holds the error slicer, phases 1 to 3 its dummies (lane_core). The deck
# measures phases 0 and 2, and phases 1 and 3 take phase 2's table, which holds a dummy as they do.
TABLE_OF_PHASE = (0, 2, 2, 2)
# Phases whose offsets differ by no more than this share one table. It is the deck's resolution:
# the largest change of a DFE slicer's threshold between this servo and one of ten decisions a
# segment on the same deck, over the five corners (ss_hot, phase 2; runs/threshold_in_lane.txt).
THRESHOLD_RESOLUTION = 1.0e-3


def threshold_plan(plus, minus, err):
    """What the thresholds deck measures: for phases 0 and 2, one (kind, DAC k, code, decision node,
    previous bit) a segment. Both slicer pairs hold the same +h1 and -h1 codes P and M (pair_codes)
    throughout, so that the phases compare at equal codes. Phase 0 gives its +h1 slicer after a one,
    its -h1 slicer after a zero, and its error slicer at the levels of a one after a one (L11) and
    after a zero (L01); phase 2 its +h1 and -h1 slicers after each previous bit, which gives its
    gain with the DAC at two codes."""
    p, m = slicer.pair_codes(plus, minus)
    return {0: [("plus", 1, p, "xp0.qpb", 1), ("minus", 1, m, "xp0.qmb", 0),
                ("error", 2, err[0], "e0_n", 1), ("error", 2, err[1], "e0_n", 0)],
            2: [("plus", 1, p, "xp2.qpb", 1), ("minus", 1, m, "xp2.qmb", 0),
                ("minus", 1, m, "xp2.qmb", 1), ("plus", 1, p, "xp2.qpb", 0)]}


def step_thresholds(bench, ac, dac, full, aperture, pins, bus_ic, plan=None):
    """In-lane thresholds, with lane_front at the boost code, the line idle and four phases
    clocked, each phase's third StrongARM as in the lane: phase 0 holds a slicer pair and the
    error slicer, phase 2 a slicer pair and the error slicer's dummy, and phases 1 and 3 the
    StrongARMs that decide the previous bit for phases 2 and 0, one of them the dummy.

    A measured phase's slicers share one input, the bus plus an offset from the bench's servo, as
    they share the bus in the lane: each one's kick on the bus is set by the input it sees. The
    servo integrates one slicer's latched decision from 2.8 to 3.8 UI after its clock's edge, while
    every slicer on that input is in reset and the other measured phase's decision has formed: an
    input step kicks the bus through the slicers' gates, and a window opening at 2.2 UI biased the
    other phase's regenerating slicers by about a millivolt. Its step shrinks every cycle. In each
    segment of the plan (threshold_plan) it walks onto one slicer's threshold while the others on
    that input decide as they would there. The threshold is read from the segment's decisions and
    their inputs at the sampling instant (slicer.threshold_from_servo): at ss_hot a slicer at code
    +-5 on phase 2 decides with a threshold that follows its own previous decision by up to 3 mV,
    and the reading is the middle of that band.

    The table (slicer.fit_inlane) has one gain and an offset a phase and previous bit, one table
    for both measured phases where their offsets differ by no more than THRESHOLD_RESOLUTION."""
    vdd = bench.vdd
    plus, minus, err = slicer.threshold_codes(full.pda.h0, full.pda.h1, dac.step,
                                              (dac.dc[2][63] - dac.dc[2][-64]) / 127)
    plan = plan or threshold_plan(plus, minus, err)
    segments = len(plan[0])
    if sorted(plan) != [0, 2] or len(plan[2]) != segments:
        fail(f"thresholds: a plan for phases 0 and 2 with as many segments each, not {plan}")
    cycles = SERVO_CYCLES
    # The clocks start WARMUP cycles before the first segment, at CLOCK_START: the deck's first
    # 1.5 ns were idle before. After the operating point the threshold pairs' MIMs still lack the
    # kicks' average that they carry (5 to 10 ns), which the first segment's first decision shows.
    first = CLOCK_START
    edges = first + (WARMUP - 1 + np.arange(1 + segments * cycles + 1)) * TCK

    def switch(phase, s):
        """Before PHASE's first sample of segment S, while it is in reset, and midway between the
        samples of the two phases before it, which an input step kicks through the bus."""
        return edges[1 + s * cycles] + phase * UI + aperture.tau0 - 1.5 * UI

    lines = [params(**spice.boost_params(full.code), first=first, cload_measured=pins.load(strongarms=1, pair=True),
                    cload_context=pins.load(strongarms=3), bus_ic=bus_ic, bus_rest=ac.bus_rest,
                    t_stop=edges[segments * cycles] + 6 * UI + pins.delay)]
    for k in (1, 3):
        measured = (k + 1) % 4
        level = [0.15 if plan[measured][s][4] else -0.15 for s in range(segments)]
        lines.append(smooth_steps(f"ctx{k}", f"ctx{k} 0", level[0],
                                  [(switch(measured, s) - UI, level[s]) for s in range(1, segments)], 10e-12))
    for k, targets in plan.items():
        # a slicer pair holds one code a slicer through the deck
        held = {}
        for kind, dk, code, _, _ in targets:
            if kind != "error" and held.setdefault(kind, code) != code:
                fail(f"thresholds: phase {k}'s {kind} slicer at codes {held[kind]} and {code} in one deck")
        if sorted(held) != ["minus", "plus"]:
            fail(f"thresholds: phase {k}'s plan measures no {'plus' if 'plus' not in held else 'minus'} slicer")
        (pp, pn), (mp, mn) = dac.volts[1][held["plus"]], dac.volts[1][held["minus"]]
        lines.append(params(**{f"pp{k}": pp / vdd, f"pn{k}": pn / vdd, f"mp{k}": mp / vdd, f"mn{k}": mn / vdd}))
        # The servo's node off_k starts each segment at that segment's DAC value (dc_k, pulled
        # there by jm_k in the reset before the segment, 50 ps a time constant) and walks on 1 pF:
        # dv/dt = -g_k,s for a one (its latch's q_n low) and +g_k,s for a zero, g_k,s nonzero only
        # in segment s's windows. One node a phase, and no product of a selector and a node in the
        # offset: a node that a selector had switched off was left floating, and its voltage ran to
        # hundreds of volts and stopped the deck on a time step (doc/failures.md).
        dcs = [dac.dc[dk][code] for _, dk, code, _, _ in targets]
        lines.append(smooth_steps(f"dc{k}", f"dc{k} 0", dcs[0], [(switch(k, s), dcs[s]) for s in range(1, segments)],
                                  10e-12))
        jam = []
        for s in range(1, segments):
            jam += [(switch(k, s), JAM), (switch(k, s) + UI, 0.0)]
        lines.append(smooth_steps(f"jm{k}", f"jm{k} 0", 0.0, jam, 20e-12))
        terms = []
        for s, (kind, dk, code, node, _) in enumerate(targets):
            # The first step covers the distance from the DAC's value to the threshold, which the
            # bus's differential at the sampling instant (-15 to +10 mV, moving with the segment's
            # inputs) and the gain make up to 10 mV for the DFE slicers and 25 mV for the error
            # slicer.
            first_step = max(SERVO_FIRST, SERVO_FIRST_SHARE * abs(dcs[s]))
            gain = []
            # Decision m sets the input of decision m + 1, so the last one moves nothing.
            for m in range(cycles - 1):
                tm = edges[1 + s * cycles + m] + k * UI + pins.delay
                gain += [(tm + 2.8 * UI, first_step * SERVO_RATIO ** m / UI), (tm + 3.8 * UI, 0.0)]
            lines.append(smooth_steps(f"g{k}{s}", f"g{k}{s} 0", 0.0, gain, 5e-12))
            terms.append(f"v(g{k}{s})*({vdd} - 2*v({node}))")
        lines.append(fold(f"Bsv{k} 0 off{k} I = -1e-12*(" + " + ".join(terms) + f")/{vdd}"))
        lines.append(f"Csv{k} off{k} 0 1p\nRsv{k} dc{k} off{k} 1e9")
        lines.append(f"Bsj{k} off{k} 0 I = v(jm{k})*(v(off{k}) - v(dc{k}))")
    # Phase 0's error slicer holds each error segment's code from that segment on (the first one's
    # before). At a change its Thevenin source steps, and in the reset before the segment the
    # difference of its threshold nodes is moved by that step from where it was (he0, tracking it
    # until then), their common mode left free. The MIMs alone would take 10 ns a time constant.
    # Pulled onto the code's DC value, the nodes lost the kicks' average that they carry, and held
    # through the reset, the common-mode rise of every reset; either took 2 to 10 mV off the
    # next decisions, settling over the whole segment.
    if any(kind == "error" for kind, *_ in plan[2]):
        fail("thresholds: the error slicer is phase 0's")
    error_code = [next((code for kind, _, code, _, _ in plan[0] if kind == "error"), err[0])] * segments
    for s, (kind, _, code, _, _) in enumerate(plan[0]):
        if kind == "error":
            error_code[s:] = [code] * (segments - s)
    changes = [s for s in range(1, segments) if error_code[s] != error_code[s - 1]]
    for side, name in ((0, "p"), (1, "n")):
        level = [dac.volts[2][c][side] for c in error_code]
        lines.append(smooth_steps(f"te0s{name}", f"te0s_{name} 0", level[0],
                                  [(switch(0, s), level[s]) for s in changes], 20e-12))
    step, jam, track = [], [], []
    for s in changes:
        delta = dac.dc[2][error_code[s]] - dac.dc[2][error_code[s - 1]]
        step += [(switch(0, s) - 0.4 * UI, delta), (switch(0, s) + 0.9 * UI, 0.0)]
        jam += [(switch(0, s) - 0.4 * UI, JAM), (switch(0, s) + 0.75 * UI, 0.0)]
        track += [(switch(0, s) - 0.6 * UI, 0.0), (switch(0, s) + 0.9 * UI, JAM)]
    lines.append(smooth_steps("dte0", "dte0 0", 0.0, step, 20e-12))
    lines.append(smooth_steps("jam0", "jam0 0", 0.0, jam, 20e-12))
    lines.append(smooth_steps("trk0", "trk0 0", JAM, track, 20e-12))
    run(bench, "thresholds", "\n".join(lines))
    d = wave(bench, "thresholds")
    t = d["time"]
    shift = check_settled("thresholds", float(np.mean(0.5 * (d["v(sbus_p)"] + d["v(sbus_n)"])[t > edges[1]])),
                          ac.bus_rest)
    # the error slicer's threshold pair moved by its code's step in each jam
    for s in changes:
        moved = np.diff(np.interp([switch(0, s) - 0.6 * UI, switch(0, s) + 0.65 * UI], t,
                                  d["v(te0_p)"] - d["v(te0_n)"]))[0]
        step = dac.dc[2][error_code[s]] - dac.dc[2][error_code[s - 1]]
        if abs(moved - step) > 0.05e-3:
            fail(f"thresholds: the error slicer's threshold pair moved {moved * 1e3:+.3f} mV from code "
                 f"{error_code[s - 1]} to {error_code[s]} ({step * 1e3:+.3f} mV)")
    bus = d["v(sbus_p)"] - d["v(sbus_n)"]
    rows = []
    for k, targets in plan.items():
        for s, (kind, dk, code, node, previous) in enumerate(targets):
            at = edges[1 + s * cycles:1 + (s + 1) * cycles] + k * UI
            x = np.interp(at + aperture.tau0, t, bus + d[f"v(off{k})"])
            dec = np.interp(at + pins.delay + 3 * UI, t, d[f"v({node})"]) < vdd / 2
            try:
                thr = slicer.threshold_from_servo(x, dec)
            except ValueError as e:
                fail(f"in-lane threshold of the {kind} slicer at code {code}: {e} (inputs {x.min() * 1e3:.1f} "
                     f"to {x.max() * 1e3:.1f} mV)")
            rows.append(("dfe" if dk == 1 else "error", k, dac.dc[dk][code], thr, previous))
            log(f"in-lane threshold, {kind} slicer (phase {k}, after a {'one' if previous else 'zero'}) at code "
                f"{code:+d}: {thr * 1e3:+.2f} mV, DAC DC {dac.dc[dk][code] * 1e3:+.2f} mV")
    table = slicer.fit_inlane(rows, TABLE_OF_PHASE, THRESHOLD_RESOLUTION)
    kind, k, dc, thr, previous = table.worst
    offsets = "; ".join(f"phase {p}: {table.offsets[p][0] * 1e3:+.2f} / {table.offsets[p][1] * 1e3:+.2f} mV"
                        for p in sorted(set(TABLE_OF_PHASE)))
    log(f"in-lane DFE table: gain {table.gain:.4f}, offsets after a one / a zero "
        + ("(phases alike) " if table.shared() else "") + f"{offsets}; error table: gain {table.gain_err:.4f}, "
        f"offset {table.offset_err * 1e3:+.2f} mV; worst threshold against its DAC {table.error_pct:.1f} % "
        f"({kind} slicer, phase {k}, after a {'one' if previous else 'zero'}: {thr * 1e3:+.2f} against "
        f"{dc * 1e3:+.2f} mV)")
    return table, shift


# sensitivity, and the flop and latch timing it needs

SENSE_AMPLITUDES = (32e-3, 8e-3, 2e-3, 0.5e-3)
PROBE_CYCLES = 30


@dataclass(frozen=True)
class Sense:
    sensitivity: float      # smallest input that reaches the retimed bit in time, V
    curve: list             # (amplitude, latest arrival at d, right, latest at the SR latch)
    deadline: float
    capture_delay: float    # retimer's clock pin after its bench edge, s
    phase_c: int            # the retimer's phase, in UI after the slicer's
    t_fast: float           # fastest decision at d after the bench edge, s
    ck_fall: float          # slicer clock's fall after the bench edge, s
    flop_setup: float
    flop_hold: float
    mux_hold: float
    retimer: str


def probe_sweeps(delay, n):
    """Data-edge offsets from each bench edge for the probes. The setup flop's edge sweeps from
    300 ps before its expected capture to 60 ps after, and the hold flop's from 150 ps after to
    150 ps before. The mux select sweeps from 100 ps after the clock's fall to 400 ps before it,
    because its path to the latch is an AOI22, an inverter and a transmission gate long."""
    capture = delay + 70e-12
    return {"ds": (np.linspace(-300e-12, 60e-12, n), capture),
            "dh": (np.linspace(150e-12, -150e-12, n), capture),
            "dsel": (np.linspace(100e-12, -400e-12, n), 2 * UI + delay)}


def step_probes(bench, pins):
    """The demux flop (a data edge swept through its capture, for setup and hold at 10 % clock-to-q
    push-out) and the dfe_mux latch (its select swept through the latch's closing), each on a
    phase clock through clk_buf with the rest of its load."""
    vdd = bench.vdd
    first = 2e-9
    edges = first + np.arange(PROBE_CYCLES + 2) * TCK
    lines = [params(first=first, cload=pins.load(mux=True, demux=True), t_stop=edges[PROBE_CYCLES])]
    for name, (offsets, base) in probe_sweeps(pins.delay, PROBE_CYCLES).items():
        steps = [(edges[m] + base + z, vdd * (m % 2)) for m, z in enumerate(offsets)]
        lines.append(smooth_steps(f"pr{name}", f"src_{name} 0", vdd, steps, 12e-12))
        lines.append(f"Xdrv_{name} src_{name} {name} vddb 0 bench_data")
    run(bench, "probes", "\n".join(lines))
    d = wave(bench, "probes")
    t = d["time"]
    flop = flop_timing(t, d, edges[:PROBE_CYCLES], vdd)
    return flop["setup"], flop["hold"], mux_hold_time(t, d, edges[:PROBE_CYCLES], vdd)


def step_sensitivity(bench, full, aperture, pins, dac, probes):
    """A slicer pair at code 0 with its dfe_mux forced to the +h1 slicer and the error StrongARM
    beside it, through clk_buf with its phase's load. Its d runs through the 20 fF wire to a copy
    of the demux's retimer on the clock and edge the demux uses for d0. The input (through 50 ohm a
    side at the in-lane common mode) alternates +-A at amplitudes from 32 mV down to 0.5 mV, so
    every decision is a change."""
    vdd = bench.vdd
    flop_setup, flop_hold, mux_hold = probes
    ports, flops = parse_demux(os.path.join(bench.circuits, "demux.sp"))
    retimer, phase_c, edge_c = retimer_of(ports, flops)
    levels = [0.05, -0.05]
    for a in SENSE_AMPLITUDES:
        levels += [a, -a, a, -a]
    n = len(levels)
    first = 2e-9
    edges = first + np.arange(n + 2) * TCK
    clk_pins = "cp cn" if edge_c == "rising" else "cn cp"
    others = [f for f in flops if f["clock"] == (f"ck{phase_c}", edge_c) and f is not retimer]
    zp, zn = np.array(dac.volts[1][0]) / vdd
    lines = [params(first=first, first_capture=first + phase_c * UI, cload_slicer=pins.load(strongarms=1, pair=True),
                    cload_capture=pins.load(demux=True), bus_cm=full.bus_cm, t_stop=edges[n - 1] + (phase_c + 4) * UI,
                    zp=zp, zn=zn),
             smooth_steps("in", "vin 0", levels[0],
                          [(edges[m] + aperture.tau0 - 2 * UI, levels[m]) for m in range(1, n)], 12e-12),
             f"Xret d rq {clk_pins} vdd 0 demux_dff"]
    lines += [f"Xoth{j} 0 oq{j} {clk_pins} vdd 0 demux_dff" for j in range(len(others))]
    run(bench, "sensitivity", "\n".join(lines))
    d = wave(bench, "sensitivity")
    t = d["time"]
    cp_net = "cp" if edge_c == "rising" else "cn"

    # arrival of every decision at d, and whether the retimer caught it
    bits = np.array(levels) > 0
    arrival = crossing_times_after(t, d["v(d)"], vdd / 2, edges[:n], 4 * UI)
    at_latch = crossing_times_after(t, d["v(xpr.qp)"], vdd / 2, edges[:n], 4 * UI)
    capture = crossing_delays(t, d[f"v({cp_net})"], vdd / 2, True, edges[:n] + phase_c * UI)
    caught = np.interp(edges[:n] + phase_c * UI + 3 * UI, t, d["v(rq)"]) > vdd / 2
    capture_delay = float(np.nanmedian(capture))
    deadline = capture_delay + phase_c * UI - flop_setup
    curve = []
    for ai, a in enumerate(SENSE_AMPLITUDES):
        idx = 2 + 4 * ai + np.arange(4)
        late = np.nanmax(arrival[idx]) if np.all(np.isfinite(arrival[idx])) else np.inf
        latch = np.nanmax(at_latch[idx]) if np.all(np.isfinite(at_latch[idx])) else np.inf
        right = bool(np.all(caught[idx] == bits[idx]))
        curve.append((a, late, right, latch))
        log(f"sensitivity: +-{a * 1e3:.1f} mV, d settles {late * 1e12:.0f} ps after the bench edge "
            f"(deadline {deadline * 1e12:.0f} ps), retimed bits {'right' if right else 'WRONG'}")
    sensitivity = slicer.sensitivity_of(curve, deadline)
    sense = Sense(sensitivity, curve, deadline, capture_delay, phase_c, float(np.nanmin(arrival[1:2])),
                  float(np.nanmedian(crossing_delays(t, d["v(ckba)"], vdd / 2, False, edges[:n] + 2 * UI))),
                  flop_setup, flop_hold, mux_hold, retimer["name"])
    log(f"sensitivity {sensitivity * 1e3:.2f} mV; demux flop setup {flop_setup * 1e12:.0f} ps, hold "
        f"{flop_hold * 1e12:.0f} ps; dfe_mux latch hold {mux_hold * 1e12:.0f} ps; fastest decision at d "
        f"{sense.t_fast * 1e12:.0f} ps")
    return sense


# demux captures

DEMUX_CYCLES = 8


def step_demux(bench, pins, sense):
    """The demux on four clk_buf with their phases' loads. d0..d3 and e0 each come through a kit
    inverter (the dfe_mux's output stage) and its 20 fF wire, with PRBS7 bits changing at the
    earliest a decision reaches d. Every capture of every flop gives its slacks, less the flop's
    setup and hold times the margins."""
    vdd = bench.vdd
    ports, flops = parse_demux(os.path.join(bench.circuits, "demux.sp"))
    first = 2e-9
    n_bits = 4 * DEMUX_CYCLES
    bits = prbs7(n_bits + 8, seed=0x35)
    errs = prbs7(n_bits + 8, seed=0x5A)
    lines = [params(first=first, cload=pins.load(strongarms=1, pair=True), t_stop=first + (DEMUX_CYCLES + 1) * TCK)]
    streams = {f"d{k}": ([bits[n] for n in range(k, n_bits, 4)], k) for k in range(4)}
    streams["e0"] = ([errs[n] for n in range(0, n_bits, 4)], 0)
    for node, (values, k) in streams.items():
        steps = [(first + k * UI + n * TCK + sense.t_fast, 0.0 if values[n] else vdd) for n in range(1, len(values))]
        lines.append(smooth_steps(f"src_{node}", f"s_{node} 0", 0.0 if values[0] else vdd, steps, 15e-12))
    mapping = dict(zip(ports, ["ckb0", "ckb1", "ckb2", "ckb3", "d0", "d1", "d2", "d3", "e0"] +
                       [f"q{i}" for i in range(8)] + ["qe0", "qe1", "clk300", "vdd", "0"]))

    def net(node):
        return mapping.get(node, f"xdmx.{node}")

    run(bench, "demux", "\n".join(lines))
    d = wave(bench, "demux")
    missing = sorted({f"v({net(f[pin])})" for f in flops for pin in ("d", "cp")} - set(d))
    if missing:
        fail(f"the demux deck wrote no {', '.join(missing)}")
    t = d["time"]
    margins = {}
    for f in flops:
        setup, hold = capture_slacks(t, d[f"v({net(f['d'])})"], d[f"v({net(f['cp'])})"], vdd / 2, first + 3 * TCK)
        if setup is None:
            fail(f"demux flop {f['name']}: no capture with data moving around it")
        margins[f["name"]] = (setup - sense.flop_setup, hold - sense.flop_hold)
    worst_setup = min(margins.items(), key=lambda kv: kv[1][0])
    worst_hold = min(margins.items(), key=lambda kv: kv[1][1])
    log(f"least demux setup margin {worst_setup[0]} {worst_setup[1][0] * 1e12:.0f} ps, hold {worst_hold[0]} "
        f"{worst_hold[1][1] * 1e12:.0f} ps")
    return margins


# the plant, and the logic's training on it

def run_source(bench):
    """How this run is named in the files it writes: its signoff command and the commit."""
    try:
        commit = subprocess.run(["git", "-C", ROOT, "describe", "--always", "--dirty"], capture_output=True,
                                text=True, timeout=30).stdout.strip() or "unknown"
    except (OSError, subprocess.TimeoutExpired):
        commit = "unknown"
    return f"signoff sim signoff/anirx.toml {bench.name} --corner {bench.corner} (commit {commit})"


def plant_parameters(bench, full, table, dac, sense, ac):
    """The plant's parameters, in mV at the slicer bus, for benches/logic/run.py --train."""
    k, h = full.response.cursors(full.instant)
    codes = range(-64, 64)
    return {
        "corner": bench.corner,
        "source": run_source(bench),
        "ui_ps": UI * 1e12,
        "cursors_mv": [round(float(x) * 1e3, 5) for x in h],
        "main_index": int(np.flatnonzero(k == 0)[0]),
        "dac_dfe_mv": [round(table.gain * dac.dc[1][c] * 1e3, 4) for c in codes],
        "dac_err_mv": [round(table.gain_err * dac.dc[2][c] * 1e3, 4) for c in codes],
        # +h1 slicers of phases 0..3 (used after a one), then the -h1 slicers, then the error slicer
        "offsets_mv": [round(table.offsets[k][0] * 1e3, 4) for k in range(4)]
                      + [round(table.offsets[k][1] * 1e3, 4) for k in range(4)] + [round(table.offset_err * 1e3, 4)],
        "noise_mv_rms": NOISE_RMS * 1e3,
        "sensitivity_mv": round(sense.sensitivity * 1e3, 4),
        "cal_short_gain": float(f"{ac.cal_gain:.4g}"),
        "seed": 1,
    }


def train_logic(bench, plant_path, out_name, folder_name, live=False):
    """The real logic trained on PLANT_PATH in Icarus (benches/logic/run.py --train), its codes read from
    OUT_NAME in the run folder. With LIVE the transmitter sends through the trim."""
    out = os.path.join(bench.dir, out_name)
    folder = os.path.join(bench.dir, folder_name)
    os.makedirs(folder, exist_ok=True)
    command = [sys.executable, os.path.join(ROOT, "benches", "logic", "run.py"), "--train", plant_path,
               "--out", out, "--dir", folder] + (["--live"] if live else [])
    with open(os.path.join(bench.dir, f"{folder_name}.log"), "w") as logf:
        res = subprocess.run(command, cwd=ROOT, stdout=logf, stderr=subprocess.STDOUT)
    if res.returncode != 0:
        fail(f"the logic's training did not run (exit {res.returncode}); see {folder_name}.log")
    return read_codes(out)


def step_train(bench, plant, frozen=""):
    """plant.json in the run folder, the real logic trained on it, and the codes it found. With FROZEN,
    the lane keeps the codes trained at another corner, as it would if the temperature or supply moved
    after training with tracking stopped."""
    check_params(plant)
    path = os.path.join(bench.dir, "plant.json")
    with open(path, "w") as f:
        json.dump(plant, f, indent=1)
        f.write("\n")
    codes = train_logic(bench, path, "codes.json", "train")
    if codes["state"] != "DONE" and not frozen:
        fail(f"training ended in {codes['state']}: {codes.get('cause', '')} (slicer {codes.get('slicer', -1)})")
    if codes["state"] == "DONE":
        log(f"training DONE after {codes.get('words')} words: cp {codes['cp']}, cm {codes['cm']}, ce {codes['ce']}, "
            f"trim {codes['trim']}, h1 {codes['h1_code']} codes")
    else:
        log(f"training ended in {codes['state']}: {codes.get('cause', '')} (slicer {codes.get('slicer', -1)})")
    if frozen:
        codes = read_codes(frozen)
        if codes["state"] != "DONE":
            fail(f"{frozen}: its training ended in {codes['state']}, so it holds no codes")
        log(f"codes frozen from {frozen}: cp {codes['cp']}, cm {codes['cm']}, ce {codes['ce']}, "
            f"trim {codes['trim']}, h1 {codes['h1_code']} codes")
    return codes


def step_train_live(bench):
    """The same plant trained again with the transmitter sending PRBS7 through the trim, so that the
    line reaches the bus by cal_short_gain while the slicers are trimmed. Its trims against the
    idle-line training's (codes.json): live_trim_code_error, printed only when both end in DONE."""
    idle = read_codes(os.path.join(bench.dir, "codes.json"))
    live = train_logic(bench, os.path.join(bench.dir, "plant.json"), "codes_live.json", "train_live", live=True)
    out = [("live_training_done", int(live["state"] == "DONE"))]
    if live["state"] != "DONE":
        log(f"live-line training ended in {live['state']}: {live.get('cause', '')} (slicer {live.get('slicer', -1)}),"
            " so it gives no live_trim_code_error")
        return out
    log(f"live-line training DONE after {live.get('words')} words: trim {live['trim']} (idle line {idle['trim']})")
    if idle["state"] != "DONE":
        log("the idle-line training did not end in DONE, so there is no live_trim_code_error")
        return out
    return out + [("live_trim_code_error", trim_code_error(idle, live))]


# the model's eyes and budgets

def applied_thresholds(table, dac, codes):
    """Each phase's (+h1, -h1) in-lane thresholds at the codes the logic found, from its own table."""
    return [(table.dfe(dac.dc[1][codes["cp"][k]], 1, k), table.dfe(dac.dc[1][codes["cm"][k]], 0, k))
            for k in range(4)]


def pda_scan(response, instant, thr, data, instants):
    """The PDA eye at threshold pair THR over INSTANTS. Thresholds far from +-h1 can leave an eye
    open a whole UI either side of the instant, and the scan is then widened once, to 2 UI."""
    try:
        return pda.pda_eye(response, thr, data, instants=instants)
    except ValueError as e:
        if "scan wider" not in str(e):
            raise
        return pda.pda_eye(response, thr, data, instants=instant + np.arange(-2 * UI, 2 * UI + 1e-13, 2e-12))


def step_budget(bench, full, thresholds, aperture, sense, demux_margins, bathtub=None):
    """The model's eyes against the applied thresholds, the statistical eye at 1e-12 and the voltage,
    timing and hold budgets, each from this run's measured terms."""
    response, instant = full.response, full.instant
    instants = instant + np.arange(-UI, UI + 1e-13, 2e-12)
    pairs = sorted(set(thresholds))
    prbs = [pda_scan(response, instant, thr, "prbs7", instants) for thr in pairs]
    random = [pda_scan(response, instant, thr, "random", instants) for thr in pairs]
    pda_prbs7 = min(prbs, key=lambda e: e.height)
    pda_random = min(random, key=lambda e: e.height)
    worst_thr = pairs[int(np.argmin([e.height for e in random]))]
    h1 = float(response(np.array([instant + UI]))[0])
    h1_error = max(budget.h1_error_mv(tp * 1e3, tm * 1e3, h1 * 1e3) for tp, tm in thresholds) * 1e-3
    # A 2 ps grid gives the 1 ps grid's margin within 0.01 mV in 40 % of the time.
    try:
        stat = stateye.statistical_eye(response, worst_thr, pda_random.best_instant, step=2e-12)
    except ValueError as e:
        # eye open across the whole default +-UI/2, so the scan is widened once
        if "scan wider" not in str(e):
            raise
        stat = stateye.statistical_eye(response, worst_thr, pda_random.best_instant, step=2e-12,
                                       offsets=np.arange(-500, 501) * 2e-12)
    if bathtub:
        stateye.plot_bathtub(bathtub, stat, title=(
            f"anirx model, {bench.corner}, random data: {stat.vmargin * 1e3:.1f} mV at 1e-12 "
            f"(1 mV rms noise, 3 ps rms RJ)\n{run_source(bench)}"))

    # The budgets take the PRBS7 eye, the pattern every lane row is held to. For random data the
    # worst case over every cursor is set by the couplings' tail, whose |h_k| add up to about
    # 200 mV. That eye is printed, and the statistical eye gives random data's margin at 1e-12.
    vbudget = budget.voltage_budget(pda_prbs7.height * 1e3, TRIMMED_OFFSET * 1e3, h1_error * 1e3, DRIFT * 1e3,
                                    sense.sensitivity * 1e3)
    # the loop's timing at the smallest input that the voltage budget leaves
    smallest = pda_prbs7.height / 2 - TRIMMED_OFFSET - h1_error - DRIFT
    at_d = slicer.arrival_at(sense.curve, smallest, 1)
    at_latch = slicer.arrival_at(sense.curve, smallest, 3)
    # Arrivals count from the bench edge, so the capture clock's own delay comes off the resolve
    # time, and a retimer later than ck(k+2) gives the loop its extra UI.
    resolve = at_latch - sense.capture_delay - (sense.phase_c - 2) * UI
    tbudget = budget.timing_budget(pda_prbs7.width_ui, aperture.width * 1e12, resolve * 1e12, (at_d - at_latch) * 1e12,
                                   sense.flop_setup * 1e12, PHASE_SKEW * 1e12, RJ_RMS * 1e12)
    # The dfe_mux latch of phase k closes at its clock's fall, 2 UI after its bench edge. Its select,
    # phase k-1's d, moves at the earliest 3 UI after that edge plus the fastest decision.
    margins = {"dfe_latch": (UI + sense.t_fast - sense.ck_fall - sense.mux_hold) * 1e12}
    for name, (_, hold) in sorted(demux_margins.items()):
        margins[f"demux_{name.lower()}"] = hold * 1e12
    hbudget = budget.hold_budget(margins)
    log(f"model: PDA eye {pda_random.height * 1e3:.1f} mV / {pda_random.width_ui:.3f} UI random data, "
        f"{pda_prbs7.height * 1e3:.1f} mV / {pda_prbs7.width_ui:.3f} UI PRBS7; vertical margin at 1e-12 "
        f"{stat.vmargin * 1e3:.1f} mV; h1 error {h1_error * 1e3:.2f} mV")
    out = [("voltage_margin_mv", vbudget.margin), ("timing_margin_ui", tbudget.margin),
           ("h1_error_mv", h1_error * 1e3), ("hold_margin_ps", hbudget.margin), ("vmargin_1e12_mv", stat.vmargin * 1e3)]
    out += list(pda_prbs7.figures().items()) + list(pda_random.figures().items())
    out += list(vbudget.terms) + list(tbudget.terms) + list(hbudget.terms)
    for name, (setup, _) in sorted(demux_margins.items()):
        out.append((f"setup_demux_{name.lower()}_ps", setup * 1e12))
    out += [("h1_mv", h1 * 1e3), ("aperture_ps", aperture.width * 1e12)]
    return out


def block_figures(ac, dac, pins, full, aperture, table, sense, codes, shifts):
    """The measured blocks and the codes, printed by both benches."""
    out = [("boost_code", full.code)]
    for k in range(4):
        out += [(f"code_plus_h1_{k}", codes["cp"][k]), (f"code_minus_h1_{k}", codes["cm"][k])]
    out += [("code_error", codes["ce"]), ("h1_code", codes["h1_code"])]
    out += [(f"trim_{i}", c) for i, c in enumerate(codes["trim"])]
    out += [("dac_step_mv", table.gain * dac.step * 1e3), ("dac_step_dc_mv", dac.step * 1e3),
            ("threshold_error_pct", table.error_pct), ("inlane_gain", table.gain),
            ("inlane_phase_tables", len(set(table.offsets)))]
    for k in sorted(set(TABLE_OF_PHASE)):
        out += [(f"inlane_offset_after_one_phase{k}_mv", table.offsets[k][0] * 1e3),
                (f"inlane_offset_after_zero_phase{k}_mv", table.offsets[k][1] * 1e3)]
    out += [("inlane_gain_error_slicer", table.gain_err), ("inlane_offset_error_slicer_mv", table.offset_err * 1e3),
            ("sensitivity_mv", sense.sensitivity * 1e3),
            ("sample_delay_ps", aperture.tau0 * 1e12), ("h0_mv", full.pda.h0 * 1e3),
            ("sampling_instant_ps", full.instant * 1e12), ("fit_residual_mv", full.residual * 1e3),
            ("cal_short_gain", ac.cal_gain), ("bus_cm_v", full.bus_cm), ("bus_cm_shift_mv", max(shifts) * 1e3),
            ("pda_ideal_eye_mv", full.pda.height * 1e3), ("clock_pin_pair_ff", pins.pair * 1e15)]
    fit = ctle.pole_zero_fit(ac.codes[full.code]["f"], ac.codes[full.code]["H"] / ac.codes[full.code]["Hpad"])
    out += list(fit.figures("front_end").items())
    return out


# the lane

@dataclass(frozen=True)
class Lane:
    errors: int
    compared: int
    latch_errors: int
    eye: object             # ConditionalEye of the transistors
    model_height: float     # the model's eye on the same bits at the same instant, V
    energy: float           # pJ/bit
    supply: float           # A
    thresholds: tuple
    phase_offsets: list
    plot: tuple             # t, v, bits, t_tx0, instant
    deck: tuple             # MOS, Newton iterations, ngspice's CPU s


def step_lane(bench, ac, full, aperture, pins, table, dac, codes, bus_ic):
    """The whole transistor deck. PRBS7 runs from the bench transmitter through pads, line, board
    coupling and the lane, with the logic's codes as DC levels and the four bench clocks placed
    so that phase 0 samples at the model's instant. The clocks start 4 bits before the first
    compared one, and the bits before them cross the line with the lane's clocks stopped."""
    vdd = bench.vdd
    bits = prbs7(PREAMBLE + COMPARED + TRAILER)
    t_tx0 = 0.2e-9
    t_bit0 = t_tx0 + full.instant - aperture.tau0
    t_first = t_bit0 + 4 * ((PREAMBLE - 4) // 4) * UI
    t_meas0 = t_bit0 + PREAMBLE * UI
    t_meas1 = t_meas0 + (COMPARED // 4) * TCK
    lines = [params(**spice.boost_params(full.code), first=t_first, bus_ic=bus_ic, bus_rest=ac.bus_rest,
                    t_stop=t_bit0 + len(bits) * UI, t_meas0=t_meas0, t_meas1=t_meas1), spice.nrz_sources(bits, t_tx0)]
    for k in range(4):
        lines.append(spice.code_sources([f"cp{k}_{i}" for i in range(7)], codes["cp"][k], vdd))
        lines.append(spice.code_sources([f"cm{k}_{i}" for i in range(7)], codes["cm"][k], vdd))
    lines.append(spice.code_sources([f"ce{i}" for i in range(7)], codes["ce"], vdd))
    start = cpu_seconds()
    text = run(bench, "lane", "\n".join(lines))
    deck_cpu = cpu_seconds() - start
    iterations = spice.newton_iterations(text)
    if iterations is None:
        fail("lane: ngspice printed no iteration count")
    mos = spice.mos_count(os.path.join(bench.dir, "lane.sp"))
    deck = (mos, iterations, deck_cpu)
    log(f"lane deck: {mos} MOS, {deck[1]} Newton iterations, {deck_cpu:.0f} s of CPU, "
        f"{deck_cpu / (mos * deck[1]) * 1e6:.2f} us a MOS and iteration")
    supply = -spice.meas_value(text, "ivdd_avg")
    d = wave(bench, "lane")
    t = d["time"]

    stream = demux_stream(t, [d[f"v(q{i})"] for i in range(8)], d["v(clk300)"], vdd / 2)
    errors, lag = compare(stream, bits, PREAMBLE, COMPARED)
    if errors is None:
        log(f"demux gave {len(stream)} bits, too few to compare {COMPARED}")
        errors, compared = COMPARED, 0
    else:
        compared = COMPARED
        log(f"demux stream: {len(stream)} bits, aligned at lag {lag}, {errors} errors in {COMPARED}")
    # DFE latch decisions, a diagnostic (d_k of bit n 3 UI after its phase's bench edge)
    latched = np.array([np.interp(t_bit0 + n * UI + 3 * UI, t, d[f"v(xlane.xcore.d{n % 4})"]) > vdd / 2
                        for n in range(PREAMBLE, PREAMBLE + COMPARED)], dtype=int)
    latch_errors = int(np.sum(latched != bits[PREAMBLE:PREAMBLE + COMPARED]))
    log(f"DFE latch decisions: {latch_errors} errors in {COMPARED}")

    applied = applied_thresholds(table, dac, codes)
    thr = tuple(np.mean(applied, axis=0))
    if max(abs(a - b) for pair in applied for a, b in zip(pair, thr)) > 0.1e-3:
        log("phases apply different thresholds; the eyes use their mean")
    v = d["v(xlane.sbus_p)"] - d["v(xlane.sbus_n)"]
    compared_window = (t > t_meas0) & (t < t_bit0 + (PREAMBLE + COMPARED) * UI)
    check_settled("lane", float(np.mean(0.5 * (d["v(xlane.sbus_p)"] + d["v(xlane.sbus_n)"])[compared_window])),
                  ac.bus_rest)
    offsets = np.arange(-UI, UI + 0.5e-12, 1e-12)
    sample0 = t_tx0 + full.instant
    try:
        lane_eye = eye.conditional_eye(t, v, bits, sample0, thr, first=PREAMBLE, count=COMPARED, offsets=offsets)
        model_v = eye.bus_from_pulse(full.response, bits, t, t_tx0)
        model_eye = eye.conditional_eye(t, model_v, bits, sample0, thr, first=PREAMBLE, count=COMPARED, offsets=offsets)
    except ValueError as e:
        fail(f"lane eye: {e}")
    model_height = 2 * model_eye.worst[int(np.argmin(np.abs(offsets - lane_eye.best_offset)))]
    log(f"inner eye {lane_eye.height * 1e3:.1f} mV, {lane_eye.width_ui:.3f} UI; the model's on the same bits at "
        f"the same instant {model_height * 1e3:.1f} mV")
    phase_offsets = [sampled_where(t, d[f"v(xlane.xcore.ckb{k})"], vdd / 2, t_first + k * UI, (t_meas0, t_meas1))
                     - aperture.ck_delay for k in range(4)]
    return Lane(errors, compared, latch_errors, lane_eye, model_height, vdd * supply * UI * 1e12, supply, thr,
                phase_offsets, (t, v, bits, t_tx0, full.instant), deck)


def lane_figures(lane):
    out = [("errors", lane.errors), ("bits_compared", lane.compared), ("latch_errors", lane.latch_errors),
           ("eye_height_mv", lane.eye.height * 1e3), ("eye_width_ui", lane.eye.width_ui),
           ("energy_pj_per_bit", lane.energy),
           ("eye_model_error_pct", abs(lane.model_height - lane.eye.height) / lane.eye.height * 100),
           ("model_eye_height_mv", lane.model_height * 1e3), ("supply_ma", lane.supply * 1e3),
           ("eye_best_offset_ps", lane.eye.best_offset * 1e12),
           ("thr_plus_h1_mv", lane.thresholds[0] * 1e3), ("thr_minus_h1_mv", lane.thresholds[1] * 1e3)]
    # phase k's clock delay at the slicers in the lane against the aperture step's
    out += [(f"phase{k}_offset_ps", x * 1e12) for k, x in enumerate(lane.phase_offsets)]
    mos, iterations, cpu = lane.deck
    out += [("deck_mos", mos), ("deck_iterations", iterations), ("deck_cpu_s", cpu),
            ("deck_us_per_mos_iteration", cpu / (mos * iterations) * 1e6)]
    return out


def plot_eye(bench, lane, path):
    t, v, bits, t_tx0, instant = lane.plot
    eye.plot_lane_eye(path, t, v, bits, t_tx0 + instant, lane.thresholds, PREAMBLE, COMPARED,
                      f"anirx lane, {bench.corner}, transistors: eye {lane.eye.height * 1e3:.0f} mV, "
                      f"{lane.eye.width_ui:.2f} UI (blue: after a one)\n{run_source(bench)}")



def print_figures(figures):
    for name, value in figures:
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {float(value):.6g}")
    sys.stdout.flush()


class Steps:
    """Each step's CPU seconds, for the log."""

    def __init__(self):
        self.cpu = {}

    def __call__(self, name, fn, *args, **kwargs):
        start = cpu_seconds()
        log(f"step {name}")
        out = fn(*args, **kwargs)
        self.cpu[name] = cpu_seconds() - start
        log(f"step {name}: {self.cpu[name]:.0f} s of CPU")
        return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--mode", choices=["model", "lane"], required=True)
    ap.add_argument("--channel", choices=["16", "19"], default="16")
    ap.add_argument("--plot-bathtub", help="write the model's bathtub PNG here (default bathtub.png in the run folder)")
    ap.add_argument("--plot", help="lane mode: write the eye plot here (default eye.png in the run folder)")
    ap.add_argument("--live-trim", action="store_true",
                    help="lane mode: train again with the transmitter sending through the trim, and compare the trims")
    args = ap.parse_args(argv)
    if args.live_trim and args.mode != "lane":
        ap.error("--live-trim goes with --mode lane")

    need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [n for n in need if not os.environ.get(n)]
    if missing:
        print("lane: needs " + ", ".join(missing) + " (run it through signoff)", file=sys.stderr)
        return 2
    name = "model" if args.mode == "model" else ("lane" if args.channel == "16" else "lane19")
    bench = Bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), name,
                  os.path.join(ROOT, "circuits"))
    frozen = os.environ.get("LANE_FROZEN_CODES", "")
    if frozen and not os.path.exists(frozen):
        print(f"lane: LANE_FROZEN_CODES names {frozen}, which is missing", file=sys.stderr)
        return 2
    spice.LOG = open(os.path.join(bench.dir, "bench.log"), "w")
    steps = Steps()
    try:
        spice.spiceinit(bench.dir)
        spice.write_corner(bench.dir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], bench.circuits,
                           os.path.join(ROOT, "benches", "gen", f"channel{args.channel}.sp"), f"channel{args.channel}",
                           EARLY)
        start = cpu_seconds()
        log(f"{name} at {bench.corner}, vdd {bench.vdd} V, channel channel{args.channel}")
        ac = steps("ac", step_ac, bench)
        dac = steps("dac", step_dac, bench)
        pins = steps("clocks", step_clocks, bench)
        bus_ic = steps("settle", step_settle, bench, ac, pins)
        full = steps("full_swing", step_full_swing, bench, ac, pins, bus_ic)
        aperture = steps("aperture", step_aperture, bench, full, pins, dac, args.mode == "model")
        table, shift = steps("thresholds", step_thresholds, bench, ac, dac, full, aperture, pins, bus_ic)
        probes = steps("probes", step_probes, bench, pins)
        sense = steps("sensitivity", step_sensitivity, bench, full, aperture, pins, dac, probes)
        plant = plant_parameters(bench, full, table, dac, sense, ac)
        codes = steps("train", step_train, bench, plant, frozen)
        figures = block_figures(ac, dac, pins, full, aperture, table, sense, codes, (full.shift, shift))
        if args.mode == "model":
            margins = steps("demux", step_demux, bench, pins, sense)
            thresholds = applied_thresholds(table, dac, codes)
            print_figures(steps("budget", step_budget, bench, full, thresholds, aperture, sense, margins,
                                args.plot_bathtub or os.path.join(bench.dir, "bathtub.png")) + figures)
        else:
            if args.live_trim:
                figures += steps("train_live", step_train_live, bench)
            lane = steps("lane", step_lane, bench, ac, full, aperture, pins, table, dac, codes, bus_ic)
            print_figures(lane_figures(lane) + figures)
            plot_eye(bench, lane, args.plot or os.path.join(bench.dir, "eye.png"))
        log("CPU time a step: " + ", ".join(f"{k} {v:.0f} s" for k, v in steps.cpu.items())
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
