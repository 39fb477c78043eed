"""The channel bench's 16 dB pulse in ngspice against the model's FFT of the continuous line's S21."""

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


def pulse_error(t_sim, v_sim):
    """(model peak, simulated peak, worst difference as a share of the model's peak in %) for the
    deck's pulse V_SIM at times T_SIM, with the deck's input and terminations in the model."""
    if len(t_sim) < 2 or t_sim[-1] < 0.99 * T_STOP:
        raise ValueError(f"the transient stopped at {t_sim[-1] if len(t_sim) else 0:.3g} s")
    if not (np.all(np.isfinite(v_sim)) and np.all(np.diff(t_sim) > 0)):
        raise ValueError("the pulse holds non-finite values or unordered times")
    t = np.arange(N_FFT) * DT
    emf = channel.trapezoid_pulse(t, T_START, amplitude=EMF_DIFF)
    v_model = channel.pulse_response(t, emf, 16)
    keep = t <= t_sim[-1]
    diff = np.interp(t[keep], t_sim, v_sim) - v_model[keep]
    peak = v_model.max()
    return peak, v_sim.max(), 100 * np.abs(diff).max() / peak


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "channel_pulse.txt")
    try:
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 2:
            raise ValueError(f"{data.shape[1]} columns, not 2")
        peak, peak_sim, error = pulse_error(data[:, 0], data[:, 1])
    except (OSError, ValueError) as e:
        sys.exit(f"{path}: {e}")
    print(f"pulse_peak_model_mv = {1e3 * peak:.3f}")
    print(f"pulse_peak_ngspice_mv = {1e3 * peak_sim:.3f}")
    print(f"pulse_error_pct = {error:.3f}")


if __name__ == "__main__":
    main()
