"""The channel bench's 16 dB ladder pulse against the model's FFT of the continuous line's S21."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import channel  # noqa: E402

T_STOP = 30e-9  # s, the deck's transient
DT = 1e-12  # s, the deck's linearised step and the model's grid
N_FFT = 2 ** 18  # 262 ns: the periodic response has decayed to 1e-4 of its peak before it wraps
EMF_DIFF = 2.0  # V, 1 V per side in antiphase
T_START = 150e-12  # s, 50 % point of the rising edge: PULSE delay 100 ps + half the 100 ps edge


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "channel_pulse.txt")
    data = np.loadtxt(path)
    t_sim, v_sim = data[:, 0], data[:, 1]
    if t_sim[-1] < 0.99 * T_STOP:
        sys.exit(f"{path}: the transient stopped at {t_sim[-1]:.3g} s")
    t = np.arange(N_FFT) * DT
    # same input and terminations as the deck
    emf = channel.trapezoid_pulse(t, T_START, amplitude=EMF_DIFF)
    v_model = channel.pulse_response(t, emf, 16)
    keep = t <= t_sim[-1]
    diff = np.interp(t[keep], t_sim, v_sim) - v_model[keep]
    peak = v_model.max()
    print(f"pulse_peak_model_mv = {1e3 * peak:.3f}")
    print(f"pulse_peak_ladder_mv = {1e3 * v_sim.max():.3f}")
    # worst difference over the run, as a share of the model's peak
    print(f"pulse_error_pct = {100 * np.abs(diff).max() / peak:.3f}")


if __name__ == "__main__":
    main()
