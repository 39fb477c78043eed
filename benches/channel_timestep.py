#!/usr/bin/env python3
"""The channel against the time step: lane_front through two channel netlists at two step limits."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lane  # noqa: E402
from model.prbs import prbs7  # noqa: E402

BITS = 60
T_TX0 = 1e-9
LIMITS = (10e-12, 20e-12)
# Clock pins that the deck leaves out (dfe_mux, demux), estimates; lane.py measures them
C_MUX = 5e-15
C_DEMUX = 10e-15
SHIFT_SPAN = 50e-12


class TimestepError(Exception):
    pass


def counts(text):
    """(transient iterations, transient time points) from ngspice's `rusage all`."""
    found = {}
    for key in ("Transient iterations", "Transient timepoints"):
        m = re.search(rf"^{key}\s*=\s*(\d+)", text, re.M)
        if not m:
            raise TimestepError(f"no '{key}' in the ngspice log")
        found[key] = int(m.group(1))
    return found["Transient iterations"], found["Transient timepoints"]


def largest_difference(ta, va, tb, vb, start, stop):
    """Largest |a - b| at the time points of the run with fewer points in [start, stop], the other
    run interpolated there."""
    for t in (ta, tb):
        if len(t) < 2 or t[0] > start or t[-1] < stop:
            raise TimestepError(f"a run covers {t[0]:.3e} to {t[-1]:.3e} s, not {start:.3e} to {stop:.3e} s")
    if len(ta) > len(tb):
        ta, va, tb, vb = tb, vb, ta, va
    keep = (ta >= start) & (ta <= stop)
    return float(np.max(np.abs(va[keep] - np.interp(ta[keep], tb, vb))))


def best_shift(ta, va, tb, vb, start, stop, span=SHIFT_SPAN, step=0.5e-12):
    """The delay d of a against b that minimises the rms of a(t + d) - b(t) over [start, stop], and
    that rms."""
    grid = np.arange(start, stop, 1e-12)
    ref = np.interp(grid, tb, vb)
    shifts = np.arange(-span, span + step / 2, step)
    rms = [np.sqrt(np.mean((np.interp(grid + d, ta, va) - ref) ** 2)) for d in shifts]
    k = int(np.argmin(rms))
    if k in (0, len(shifts) - 1):
        raise TimestepError(f"the best shift lies at the end of +-{span * 1e12:.0f} ps")
    return float(shifts[k]), float(rms[k])


def run_deck(ctx, name, channel_file, tmax, t_stop, placement, code):
    ctx.channel_file = channel_file
    bits = prbs7(BITS)
    body = [lane.supply_block(ctx.vdd), lane.tx_block(bits, T_TX0, start_mid=True),
            lane.board_block("channel16"), lane.front_end_block(ctx, code),
            lane.clocked_bus_load(ctx, placement)]
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {t_stop:.4e} 0 {tmax:.1e}",
           f"wrdata {name}.txt v(sbus_p) v(sbus_n) v(pad_p) v(pad_n)", "rusage all", ".endc"]
    before = lane.cpu_seconds()
    text = lane.run_spice(ctx, name, "\n".join(body) + "\n" + "\n".join(ctl), channel=True)
    cpu = lane.cpu_seconds() - before
    iters, points = counts(text)
    d = lane.read_wrdata(os.path.join(ctx.dir, f"{name}.txt"))
    return dict(t=d["time"], bus=d["v(sbus_p)"] - d["v(sbus_n)"], pad=d["v(pad_p)"] - d["v(pad_n)"],
                cpu=cpu, iterations=iters, points=points)


def old_netlist(commit, folder):
    """The channel16 netlist of COMMIT, written into FOLDER."""
    res = subprocess.run(["git", "-C", ROOT, "show", f"{commit}:benches/gen/channel16.sp"],
                         capture_output=True, text=True)
    if res.returncode != 0 or ".subckt channel16 " not in res.stdout:
        raise TimestepError(f"no channel16 netlist at {commit}: {res.stderr.strip()}")
    path = os.path.join(folder, f"channel16_{commit}.sp")
    with open(path, "w") as fh:
        fh.write(res.stdout)
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--old", required=True, help="commit whose benches/gen/channel16.sp is the old channel")
    ap.add_argument("--code", type=int, default=6, help="CTLE boost code")
    args = ap.parse_args(argv)
    need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [n for n in need if not os.environ.get(n)]
    if missing:
        print("channel_timestep: needs " + ", ".join(missing) + " (run it through signoff)", file=sys.stderr)
        return 2
    ctx = lane.Ctx()
    ctx.dir = os.environ["SIGNOFF_DIR"]
    ctx.header = os.environ["SIGNOFF_HEADER"]
    ctx.netlist = os.environ["SIGNOFF_NETLIST"]
    ctx.corner = os.environ["SIGNOFF_CORNER"]
    ctx.vdd = float(os.environ["SIGNOFF_VDD"])
    ctx.circuits = os.path.join(ROOT, "circuits")
    ctx.c_strongarm, ctx.c_mux, ctx.c_demux = 0.0, C_MUX, C_DEMUX
    try:
        lane.spiceinit(ctx.dir)
        channels = {"old": old_netlist(args.old, ctx.dir), "new": os.path.join(ROOT, "benches", "gen", "channel16.sp")}
        # the clocks start about where the first bit arrives, as in the lane
        placement = T_TX0 + 9.5e-9
        t_stop = T_TX0 + 10e-9 + BITS * lane.UI
        start, stop = T_TX0 + 9e-9, t_stop
        runs = {}
        for which, path in channels.items():
            for tmax in LIMITS:
                name = f"{which}_{tmax * 1e12:.0f}p"
                runs[which, tmax] = run_deck(ctx, name, path, tmax, t_stop, placement, args.code)
                r = runs[which, tmax]
                print(f"{name}_cpu_s = {r['cpu']:.1f}")
                print(f"{name}_iterations = {r['iterations']}")
                print(f"{name}_timepoints = {r['points']}")
        fine, coarse = LIMITS
        # The bus also moves with the step while the StrongARMs take their first clock edges, so
        # its difference is given again from the clocks' third cycle.
        clocked = placement + 2 * lane.TCK
        for which in channels:
            a, b = runs[which, fine], runs[which, coarse]
            for wave in ("bus", "pad"):
                diff = largest_difference(a["t"], a[wave], b["t"], b[wave], start, stop)
                print(f"{which}_{wave}_step_mv = {diff * 1e3:.3f}")
            diff = largest_difference(a["t"], a["bus"], b["t"], b["bus"], clocked, stop)
            print(f"{which}_bus_step_clocked_mv = {diff * 1e3:.3f}")
        for tmax in LIMITS:
            a, b = runs["new", tmax], runs["old", tmax]
            tag = f"new_old_{tmax * 1e12:.0f}p"
            for wave in ("bus", "pad"):
                print(f"{tag}_{wave}_mv = {largest_difference(a['t'], a[wave], b['t'], b[wave], start, stop) * 1e3:.3f}")
                shift, rms = best_shift(a["t"], a[wave], b["t"], b[wave], start + SHIFT_SPAN, stop - SHIFT_SPAN)
                print(f"{tag}_{wave}_shift_ps = {shift * 1e12:.1f}")
                print(f"{tag}_{wave}_rms_shifted_mv = {rms * 1e3:.3f}")
    except (TimestepError, lane.BenchError) as e:
        print(f"channel_timestep: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
