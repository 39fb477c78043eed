#!/usr/bin/env python3
"""Make the logic bench's plant case from a model run's plant.json, or from a front end's pulse
response (time axis in ps from the transmitted edge, symbol response in mV, and the DAC step)."""
import argparse
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from model import plant  # noqa: E402

CODES = np.arange(-64, 64)


def from_plant(raw):
    """A plant.json passes through unchanged, once it reads as one."""
    plant.check_params(raw)
    return dict(raw), f"plant.json of {raw.get('source', 'an unnamed run')}"


def from_pulse(raw, noise, sensitivity, leak, smallest_mv):
    for key in ("t_ps", "h_mv", "ui_ps", "best_instant_ps", "dac_step_mv"):
        if key not in raw:
            raise ValueError(f"pulse file: missing {key}")
    t = np.asarray(raw["t_ps"], dtype=float)
    h = np.asarray(raw["h_mv"], dtype=float)
    if t.ndim != 1 or t.shape != h.shape or len(t) < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("pulse file: t_ps must rise and match h_mv")
    ui = float(raw["ui_ps"])
    best = float(raw["best_instant_ps"])
    step = float(raw["dac_step_mv"])

    # cursors at the best instant, from the first one that matters to the end of the record
    first = -int(np.floor((best - t[0]) / ui))
    last = int(np.floor((t[-1] - best) / ui))
    offsets = np.arange(first, last + 1)
    cursors = np.interp(best + offsets * ui, t, h)
    keep = np.nonzero(np.abs(cursors) >= smallest_mv)[0][0]
    cursors = cursors[keep:]
    main = int(-offsets[keep])

    case = {
        "corner": raw.get("corner", ""),
        "ui_ps": ui,
        "cursors_mv": [round(float(c), 4) for c in cursors],
        "main_index": main,
        "dac_dfe_mv": [round(float(c * step), 4) for c in CODES],
        "dac_err_mv": [round(float(c * 2 * step), 4) for c in CODES],
        "offsets_mv": [0.0] * plant.SLICERS,
        "noise_mv_rms": noise,
        "sensitivity_mv": sensitivity,
        "cal_short_gain": leak,
        "seed": 1,
    }
    what = (f"the pulse response of {raw.get('source', 'an unnamed run')} "
            f"(boost {raw.get('boost', '?')}), cursors at its best instant {best:g} ps from "
            f"{-main} to {len(cursors) - main - 1} UI, DAC tables of code x {step:g} mV and "
            f"code x {2 * step:g} mV; noise {noise:g} mV rms, sensitivity {sensitivity:g} mV and "
            f"cal_short_gain {leak:g} from the script's options, which that file does not hold")
    return case, what


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--plant", help="plant.json of a model run")
    source.add_argument("--pulse", help="pulse response file")
    parser.add_argument("--out", required=True)
    parser.add_argument("--offset-sigma-mv", type=float, default=10.0,
                        help="slicer mismatch added to every offset, drawn once")
    parser.add_argument("--offset-seed", type=int, default=1)
    parser.add_argument("--noise-mv", type=float, default=1.0)
    parser.add_argument("--sensitivity-mv", type=float, default=7.0)
    parser.add_argument("--cal-short-gain", type=float, default=0.91)
    parser.add_argument("--smallest-mv", type=float, default=0.01,
                        help="precursors below this are left out")
    args = parser.parse_args()

    with open(args.plant or args.pulse) as handle:
        raw = json.load(handle)
    if args.plant:
        case, what = from_plant(raw)
    else:
        case, what = from_pulse(raw, args.noise_mv, args.sensitivity_mv, args.cal_short_gain,
                                args.smallest_mv)

    # Mismatch on top of the run's own offsets, so that trim has something to find
    mismatch = np.random.default_rng(args.offset_seed).normal(0.0, args.offset_sigma_mv, plant.SLICERS)
    case["offsets_mv"] = [round(float(o + m), 3) for o, m in zip(case["offsets_mv"], mismatch)]
    case["source"] = (f"tests/cases/make_plant_case.py from {what}; slicer offsets plus a "
                      f"mismatch of {args.offset_sigma_mv:g} mV rms drawn with seed {args.offset_seed}")
    plant.check_params(case)

    ordered = {"source": case.pop("source")}
    ordered.update(case)
    lines = [f" {json.dumps(key)}: {json.dumps(value)}" for key, value in ordered.items()]
    with open(args.out, "w") as handle:
        handle.write("{\n" + ",\n".join(lines) + "\n}\n")


if __name__ == "__main__":
    main()
