#!/usr/bin/env python3
"""slicer_path: slack from d settling to the retimer's capture, and the wrong retimed bits."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spice import BenchError, read_wrdata  # noqa: E402
from model.rate import TCK, UI  # noqa: E402
from model.timing import crossings, flop_timing  # noqa: E402

T0 = 2e-9                  # phase 0's first bench edge (the deck's t0)
CYCLES = 19
MEASURED = range(2, 18)    # the first two decisions start the latches; the +h1 slicer to 9, then the -h1
CAPTURE_PHASE = 2          # the retimer's clock, in UI after phase 0


def expected_bit(m):
    """The deck's input: positive on even cycles."""
    return m % 2 == 0


def selected_plus(m):
    """The deck's select: the +h1 slicer reaches d up to cycle 9, the -h1 slicer after."""
    return m <= 9


def flop_setup(t, w, edges, vdd):
    """The demux flop's setup time: the better of the two setup probes, which sweep 15 ps apart."""
    first = flop_timing(t, w, edges, vdd)["setup"]
    second = {k: v for k, v in w.items() if k not in ("v(ds)", "v(qs)")}
    second["v(ds)"], second["v(qs)"] = w["v(dt)"], w["v(qt)"]
    return min(first, flop_timing(t, second, edges, vdd)["setup"])


def settled_at(t, v, level, start, end):
    """The last crossing of LEVEL in [start, end), or start when there is none."""
    tc = np.concatenate((crossings(t, v, level, True), crossings(t, v, level, False)))
    inside = tc[(tc >= start) & (tc < end)]
    return float(inside.max()) if len(inside) else start


def bench_edges():
    return T0 + np.arange(CYCLES) * TCK


def path_figures(w, vdd, setup, measured=MEASURED):
    """Worst slack (s) of d's settling against the retimer's capture less the flop's SETUP, the count
    of wrong retimed bits, and the per-cycle rows (cycle, arrival after the bench edge, slack, right)."""
    t = w["time"]
    edges = bench_edges()
    capture = crossings(t, w["v(cp)"], vdd / 2, True)
    rows = []
    for m in measured:
        e = edges[m]
        c = capture[(capture > e + CAPTURE_PHASE * UI) & (capture < e + CAPTURE_PHASE * UI + TCK / 2)]
        if len(c) != 1:
            raise BenchError(f"cycle {m}: {len(c)} retimer clock edges")
        want = expected_bit(m)
        at_end = np.interp(e + TCK, t, w["v(d)"]) > vdd / 2
        arrival = settled_at(t, w["v(d)"], vdd / 2, e, e + TCK)
        if at_end != want:
            arrival = e + TCK
        # the selected slicer's own latch must hold this cycle's bit, or d may be right one cycle late
        latch = w["v(qp)"] if selected_plus(m) else w["v(qm)"]
        decided = np.interp(e + TCK, t, latch) > vdd / 2
        retimed = np.interp(c[0] + UI, t, w["v(rq)"]) > vdd / 2
        rows.append((m, arrival - e, c[0] - setup - arrival, retimed == want and decided == want))
    slack = min(r[2] for r in rows)
    wrong = sum(1 for r in rows if not r[3])
    return slack, wrong, rows


def rise_time(t, v, vdd, start):
    """The median 20-80 % rise time of V's rising edges after START."""
    low, high = crossings(t, v, 0.2 * vdd, True), crossings(t, v, 0.8 * vdd, True)
    times = []
    for a in low[low > start]:
        b = high[high > a]
        if len(b) and b[0] - a < TCK / 4:
            times.append(b[0] - a)
    if not times:
        raise BenchError("no clock edge to time")
    return float(np.median(times))


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        w = read_wrdata(os.path.join(run, "slicer_path.txt"))
        t = w["time"]
        setup = flop_setup(t, w, bench_edges() + CAPTURE_PHASE * UI, vdd)
        slack, wrong, rows = path_figures(w, vdd, setup)
        edge = rise_time(t, w["v(ckba)"], vdd, T0 - UI)
    except (BenchError, KeyError, ValueError) as e:
        print(f"slicer_path: {e}", file=sys.stderr)
        return 1
    for m, arrival, s, right in rows:
        print(f"cycle {m:2d}: d settles {arrival * 1e12:.0f} ps after the bench edge, slack {s * 1e12:.0f} ps, "
              f"retimed {'right' if right else 'WRONG'}")
    print(f"setup_ps = {setup * 1e12:.1f}")
    print(f"ck_edge_ps = {edge * 1e12:.1f}")
    print(f"d_settle_ps = {max(r[1] for r in rows) * 1e12:.1f}")
    print(f"slack_ps = {slack * 1e12:.1f}")
    print(f"wrong_bits = {wrong}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
