#!/usr/bin/env python3
"""The channel in the model bench's full-swing deck: its delay shortened, against the time step, against other netlists."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bus_steps  # noqa: E402
import spice  # noqa: E402
from model import channel  # noqa: E402
from model.cursors import full_swing_response  # noqa: E402
from model.rate import UI  # noqa: E402

DECK = "full_swing_pads"
LIMITS = (10e-12, 20e-12)
SHIFT_SPAN = 50e-12
T_TX0 = 1e-9


class TimestepError(Exception):
    pass


# measurements

def counts(text):
    """(transient iterations, transient time points) from ngspice's `rusage all`."""
    found = {}
    for key in ("Transient iterations", "Transient timepoints"):
        m = re.search(rf"^{key}\s*=\s*(\d+)", text, re.M)
        if not m:
            raise TimestepError(f"no '{key}' in the ngspice log")
        found[key] = int(m.group(1))
    return found["Transient iterations"], found["Transient timepoints"]


def covered(t, start, stop):
    if len(t) < 2 or t[0] > start or t[-1] < stop:
        raise TimestepError(f"a run covers {t[0]:.3e} to {t[-1]:.3e} s, not {start:.3e} to {stop:.3e} s")


def largest_difference(ta, va, tb, vb, start, stop):
    """Largest |a - b| at the time points of the run with fewer points in [start, stop], the other
    run interpolated there."""
    for t in (ta, tb):
        covered(t, start, stop)
    if len(ta) > len(tb):
        ta, va, tb, vb = tb, vb, ta, va
    keep = (ta >= start) & (ta <= stop)
    return float(np.max(np.abs(va[keep] - np.interp(ta[keep], tb, vb))))


def rms_difference(ta, va, tb, vb, start, stop, step=1e-12):
    """The rms of a - b over [start, stop], both interpolated on a uniform grid."""
    for t in (ta, tb):
        covered(t, start, stop)
    grid = np.arange(start, stop, step)
    return float(np.sqrt(np.mean((np.interp(grid, ta, va) - np.interp(grid, tb, vb)) ** 2)))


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


# decks and netlists

def circuit_lines(path):
    """A deck's circuit: its lines between the includes and `.control`, without comments."""
    out = []
    for line in open(path).read().splitlines():
        if line.lower().startswith(".control"):
            break
        if line.strip() and not line.startswith("*") and not line.lower().startswith(".include"):
            out.append(line)
    return out


def check_deck():
    """The comparison's deck must hold the full-swing deck's circuit exactly."""
    ours, theirs = (circuit_lines(os.path.join(spice.DECKS, name + ".sp")) for name in (DECK, "full_swing"))
    if not ours or ours != theirs:
        raise TimestepError(f"benches/decks/{DECK}.sp no longer holds the circuit of full_swing.sp")


def netlist_at(commit, version, folder):
    """benches/gen/channelVERSION.sp of COMMIT, written into FOLDER."""
    name = f"channel{version}"
    res = subprocess.run(["git", "-C", ROOT, "show", f"{commit}:benches/gen/{name}.sp"], capture_output=True, text=True)
    if res.returncode != 0 or f".subckt {name} " not in res.stdout:
        raise TimestepError(f"no {name} netlist at {commit}: {res.stderr.strip()}")
    path = os.path.join(folder, f"{name}_{commit}.sp")
    with open(path, "w") as fh:
        fh.write(res.stdout)
    return path


def plain_cut(version, folder):
    """The netlist with its backward T lines shortened as much as the forward ones, so that early
    makes a plain shorter line whose reflections come back early too."""
    text = open(channel.netlist_path(version)).read()
    if text.count("*(1+cut)}") != 2:
        raise TimestepError("the netlist's backward T lines were not found")
    path = os.path.join(folder, f"channel{version}_plain.sp")
    with open(path, "w") as fh:
        fh.write(text.replace("*(1+cut)}", "*(1-cut)}"))
    return path


# the full-swing deck as the model bench runs it

@dataclass(frozen=True)
class Setting:
    bench: object
    version: int
    ac: object
    pins: object
    bus_ic: float
    plan: object            # bus_steps.FullSwingPlan


def setting(bench, version):
    """The AC, clock-pin and settle steps of the model bench, and the full-swing deck's code, clock
    placement, stop and bits."""
    ac = bus_steps.step_ac(bench)
    pins = bus_steps.step_clocks(bench)
    bus_ic = bus_steps.step_settle(bench, ac, pins)
    return Setting(bench, version, ac, pins, bus_ic, bus_steps.full_swing_plan(ac, pins, T_TX0))


def run_case(s, name, netlist, early=0.0, tmax=bus_steps.TMAX):
    """The deck with NETLIST as the line, its delay shortened by EARLY, the clocks and the stop
    moved as early. Returns the waves on the original's time axis."""
    bench = s.bench
    spice.write_corner(bench.dir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], bench.circuits,
                       netlist, f"channel{s.version}", early)
    include = "\n".join([
        spice.params(**spice.boost_params(s.plan.code), first=s.plan.placement - early, cload=s.pins.load(strongarms=3),
                     bus_ic=s.bus_ic, bus_rest=s.ac.bus_rest, t_stop=s.plan.t_stop - early, tmax=tmax),
        spice.nrz_sources(s.plan.bits, T_TX0)])
    start = spice.cpu_seconds()
    text = spice.run_deck(bench.dir, name, include, deck=DECK)
    cpu = spice.cpu_seconds() - start
    iterations, points = counts(text)
    path = os.path.join(bench.dir, name + ".txt")
    shutil.move(os.path.join(bench.dir, DECK + ".txt"), path)
    d = spice.read_wrdata(path)
    return dict(t=d["time"] + early, bus=d["v(sbus_p)"] - d["v(sbus_n)"], pad=d["v(pad_p)"] - d["v(pad_n)"],
                cm=0.5 * (d["v(sbus_p)"] + d["v(sbus_n)"]), cpu=cpu, iterations=iterations, points=points)


def window(s):
    """From the first bit's arrival through the T lines to a picosecond before the deck's stop,
    which its rounding in the include may move."""
    return T_TX0 + channel.line_delay(s.version), s.plan.t_stop - 1e-12


def report(tag, run):
    print(f"{tag}_cpu_s = {run['cpu']:.1f}")
    print(f"{tag}_iterations = {run['iterations']}")
    print(f"{tag}_timepoints = {run['points']}")


def response(s, run):
    """The bus fitted as a symbol response, as lane.step_full_swing fits it: h(t) over the fitted
    cursors."""
    plan = s.plan
    ac = s.ac.codes[plan.code]
    fit = full_swing_response(run["t"], run["bus"], 2 * plan.bits - 1, T_TX0, plan.lo, bus_steps.FIT_BITS, plan.lo,
                              plan.hi, ac["t"], ac["h"], plan.delay, s.ac.corners)
    h = fit.response
    keep = (h.t >= plan.lo * UI) & (h.t <= (plan.hi + 1) * UI)
    return h.t[keep], h.h[keep]


def compare(s, tag, a, b):
    """Bus, pads and the bus's common mode, largest and rms over the window, and the fitted
    response's largest difference."""
    start, stop = window(s)
    for wave in ("bus", "pad", "cm"):
        x = largest_difference(a["t"], a[wave], b["t"], b[wave], start, stop)
        print(f"{tag}_{wave}_max_mv = {x * 1e3:.4f}")
        if wave != "cm":
            x = rms_difference(a["t"], a[wave], b["t"], b[wave], start, stop)
            print(f"{tag}_{wave}_rms_mv = {x * 1e3:.4f}")
    (ta, ha), (tb, hb) = response(s, a), response(s, b)
    if not np.array_equal(ta, tb):
        raise TimestepError("the two fitted responses lie on different grids")
    print(f"{tag}_response_max_mv = {np.max(np.abs(ha - hb)) * 1e3:.4f}")


def ladder(s, old, new):
    """The old and new netlists at both step limits, each against itself and against the other."""
    start, stop = window(s)
    runs = {}
    for which, path in (("old", old), ("new", new)):
        for tmax in LIMITS:
            tag = f"{which}_{tmax * 1e12:.0f}p"
            runs[which, tmax] = run_case(s, tag, path, tmax=tmax)
            report(tag, runs[which, tmax])
    fine, coarse = LIMITS
    for which in ("old", "new"):
        a, b = runs[which, fine], runs[which, coarse]
        for wave in ("bus", "pad"):
            print(f"{which}_{wave}_step_mv = {largest_difference(a['t'], a[wave], b['t'], b[wave], start, stop) * 1e3:.3f}")
    for tmax in LIMITS:
        a, b = runs["new", tmax], runs["old", tmax]
        tag = f"new_old_{tmax * 1e12:.0f}p"
        for wave in ("bus", "pad"):
            print(f"{tag}_{wave}_mv = {largest_difference(a['t'], a[wave], b['t'], b[wave], start, stop) * 1e3:.3f}")
            shift, rms = best_shift(a["t"], a[wave], b["t"], b[wave], start + SHIFT_SPAN, stop - SHIFT_SPAN)
            print(f"{tag}_{wave}_shift_ps = {shift * 1e12:.1f}")
            print(f"{tag}_{wave}_rms_shifted_mv = {rms * 1e3:.3f}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--channel", type=int, choices=sorted(channel.VERSIONS), default=16)
    ap.add_argument("--early", type=float, action="append", default=[],
                    help="a shortened delay (s) to compare with the full one; may be repeated")
    ap.add_argument("--plain", type=float, action="append", default=[],
                    help="the same with the line simply shorter, both directions cut")
    ap.add_argument("--base", help="commit whose netlist the full-delay run is compared with")
    ap.add_argument("--old", help="commit whose netlist (the ladder) is compared at both step limits")
    args = ap.parse_args(argv)
    need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [n for n in need if not os.environ.get(n)]
    if missing:
        print("channel_timestep: needs " + ", ".join(missing) + " (run it through signoff)", file=sys.stderr)
        return 2
    if not (args.early or args.plain or args.base or args.old):
        print("channel_timestep: nothing to compare (--early, --plain, --base or --old)", file=sys.stderr)
        return 2
    bench = spice.Bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                       "channel_timestep", os.path.join(ROOT, "circuits"))
    spice.LOG = open(os.path.join(bench.dir, "bench.log"), "w")
    new = channel.netlist_path(args.channel)
    try:
        for early in args.early + args.plain:
            channel.check_early(args.channel, early)
        check_deck()
        spice.spiceinit(bench.dir)
        spice.write_corner(bench.dir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], bench.circuits,
                           new, f"channel{args.channel}")
        s = setting(bench, args.channel)
        print(f"code = {s.plan.code}")
        print(f"window_start_ns = {window(s)[0] * 1e9:.3f}")
        print(f"window_stop_ns = {window(s)[1] * 1e9:.3f}")
        if args.early or args.plain or args.base:
            full = run_case(s, "full", new)
            report("full", full)
        for early in args.early:
            tag = f"early_{early * 1e12:.0f}ps"
            run = run_case(s, tag, new, early)
            report(tag, run)
            compare(s, tag, full, run)
        for early in args.plain:
            tag = f"plain_{early * 1e12:.0f}ps"
            run = run_case(s, tag, plain_cut(args.channel, bench.dir), early)
            report(tag, run)
            compare(s, tag, full, run)
        if args.base:
            run = run_case(s, "base", netlist_at(args.base, args.channel, bench.dir))
            report("base", run)
            compare(s, "base", full, run)
        if args.old:
            ladder(s, netlist_at(args.old, args.channel, bench.dir), new)
    except (TimestepError, spice.BenchError, ValueError) as e:
        print(f"channel_timestep: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
