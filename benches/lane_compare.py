"""Two runs of the lane deck against each other: the slicer bus at every slicer clock edge of the
compared window, and over the whole window on a 1 ps grid.

    python3 benches/lane_compare.py RUN_A RUN_B

RUN_A and RUN_B are lane run folders (lane.txt and lane.inc, as benches/lane.py leaves them)."""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice import BenchError, fail, read_wrdata  # noqa: E402
from model.timing import crossings  # noqa: E402

BUS = ("v(xlane.sbus_p)", "v(xlane.sbus_n)")
CLOCKS = [f"v(xlane.xcore.ckb{k})" for k in range(4)]


def window(inc_path):
    if not os.path.exists(inc_path):
        fail(f"{inc_path} was not written")
    text = open(inc_path).read()
    found = [re.search(rf"^\.param {n} = ([-+0-9.eE]+)\s*$", text, re.M) for n in ("t_meas0", "t_meas1")]
    if not all(found):
        fail(f"{inc_path} holds no t_meas0 and t_meas1")
    return tuple(float(m.group(1)) for m in found)


def compare(a, b, start, stop, vdd=1.2):
    """(worst, rms) of the bus's difference at A's clock edges, and the worst on a 1 ps grid, in V."""
    for d in (a, b):
        missing = [n for n in ("time",) + BUS + tuple(CLOCKS) if n not in d]
        if missing:
            fail("lane waveforms without " + ", ".join(missing))
    edges = np.sort(np.concatenate([crossings(a["time"], a[c], vdd / 2) for c in CLOCKS]))
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) < 4:
        fail(f"{len(edges)} clock edges in the window")

    def bus(d, t):
        return np.interp(t, d["time"], d[BUS[0]] - d[BUS[1]])

    at = bus(a, edges) - bus(b, edges)
    grid = np.arange(start, stop, 1e-12)
    over = bus(a, grid) - bus(b, grid)
    return float(np.max(np.abs(at))), float(np.sqrt(np.mean(at ** 2))), len(edges), float(np.max(np.abs(over)))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_a")
    ap.add_argument("run_b")
    args = ap.parse_args(argv)
    try:
        start, stop = window(os.path.join(args.run_a, "lane.inc"))
        if (start, stop) != window(os.path.join(args.run_b, "lane.inc")):
            fail("the two runs compare different windows")
        a, b = (read_wrdata(os.path.join(r, "lane.txt")) for r in (args.run_a, args.run_b))
        worst, rms, n, overall = compare(a, b, start, stop)
    except BenchError as e:
        print(f"lane_compare: {e}", file=sys.stderr)
        return 1
    print(f"bus at {n} clock edges: worst {worst * 1e3:.2f} mV, rms {rms * 1e3:.2f} mV; "
          f"worst over the window {overall * 1e3:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
