"""The inner conditional eye of a bus waveform against the thresholds the DFE applies."""

from dataclasses import dataclass

import numpy as np

from model.rate import UI
from model.response import finite_array


def best_index(curve, tolerance=1e-12):
    """The index of the largest value, at the middle of its run where the curve is flat on top."""
    first = int(np.argmax(curve))
    top = curve >= curve[first] - tolerance
    last = first
    while last + 1 < len(curve) and top[last + 1]:
        last += 1
    return (first + last) // 2


def open_span(x, margin, best):
    """Width of the run of positive margin around index best, the two ends interpolated linearly
    to where the margin crosses zero. ValueError if the run reaches either end of x, since the
    width is then unknown."""
    if margin[best] <= 0:
        return 0.0
    lo = best
    while lo > 0 and margin[lo - 1] > 0:
        lo -= 1
    hi = best
    while hi < len(margin) - 1 and margin[hi + 1] > 0:
        hi += 1
    if lo == 0 or hi == len(margin) - 1:
        raise ValueError("eye: still open at the edge of the instants scanned; scan wider")
    left = x[lo - 1] + (x[lo] - x[lo - 1]) * (0 - margin[lo - 1]) / (margin[lo] - margin[lo - 1])
    right = x[hi] + (x[hi + 1] - x[hi]) * (0 - margin[hi]) / (margin[hi + 1] - margin[hi])
    return float(right - left)


def check_thresholds(thresholds):
    thr_plus, thr_minus = (float(x) for x in thresholds)
    if not (np.isfinite(thr_plus) and np.isfinite(thr_minus)):
        raise ValueError("thresholds: NaN or infinity")
    return thr_plus, thr_minus


def check_bits(name, bits, minimum=2):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < minimum:
        raise ValueError(f"{name}: expected at least {minimum} bits in a 1-D array")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name}: bits must be 0 or 1")
    return bits.astype(int)


@dataclass(frozen=True, eq=False)
class ConditionalEye:
    """Inner eye of a waveform, in V and s. `worst` is, at each offset, the smallest distance of
    any bit from its applied threshold on its correct side (half the height)."""

    height: float
    width_ui: float
    best_offset: float
    height_after_one: float
    height_after_zero: float
    offsets: np.ndarray
    worst: np.ndarray

    def figures(self, prefix="eye"):
        return {
            f"{prefix}_height_mv": self.height * 1e3,
            f"{prefix}_width_ui": self.width_ui,
            f"{prefix}_best_offset_ps": self.best_offset * 1e12,
        }


def conditional_eye(t, v, bits, t_sample0, thresholds, first=1, count=None, offsets=None, ui=UI):
    """The inner eye of bus waveform v(t) (V, s) carrying bits, against the applied thresholds
    (thr_plus, thr_minus): the +h1 slicer's after a one, the -h1 slicer's after a zero.

    Bit n is sampled at t_n + tau, with t_n = t_sample0 + n UI, and its distance is

        d_n(tau) = s_n (v(t_n + tau) - T(b_(n-1))),   s_n = +1 for a one, -1 for a zero.

    The worst distance w(tau) = min over the compared bits n = first .. first + count - 1. The height
    is 2 max w, at the best offset, and the width is the span of offsets around it where w > 0.
    """
    t = finite_array("eye t", t, minimum=2)
    v = finite_array("eye v", v, length=t.size)
    if np.any(np.diff(t) <= 0):
        raise ValueError("eye t: not strictly increasing")
    bits = check_bits("eye bits", bits)
    thr_plus, thr_minus = check_thresholds(thresholds)
    count = bits.size - first if count is None else int(count)
    if first < 1 or count < 1 or first + count > bits.size:
        raise ValueError(f"eye: bits {first} .. {first + count - 1} not within the {bits.size} given "
                         "(each needs the bit before it)")
    if offsets is None:
        reach = int(np.floor(ui / 1e-12))
        offsets = np.arange(-reach, reach + 1) * 1e-12
    offsets = finite_array("eye offsets", offsets, minimum=3)

    n = np.arange(first, first + count)
    current, previous = bits[n], bits[n - 1]
    for p in (0, 1):
        for c in (0, 1):
            if not np.any((previous == p) & (current == c)):
                raise ValueError(f"eye: no bit {c} after a {p} among the compared bits")
    times = t_sample0 + n[:, None] * ui + offsets[None, :]
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("eye: sampling instants run outside the waveform")

    sign = np.where(current == 1, 1.0, -1.0)[:, None]
    threshold = np.where(previous == 1, thr_plus, thr_minus)[:, None]
    distance = sign * (np.interp(times, t, v) - threshold)
    worst = distance.min(axis=0)
    best = best_index(worst)
    after_one = distance[previous == 1].min(axis=0)
    after_zero = distance[previous == 0].min(axis=0)
    return ConditionalEye(
        height=2 * float(worst[best]),
        width_ui=open_span(offsets, worst, best) / ui,
        best_offset=float(offsets[best]),
        height_after_one=2 * float(after_one[best]),
        height_after_zero=2 * float(after_zero[best]),
        offsets=offsets,
        worst=worst,
    )


def bus_from_pulse(response, bits, t, t_first):
    """The model's bus for bits whose first edge leaves the transmitter at t_first, by superposition
    of the symbol response (the line rests at its mid level before the first bit):

        v(t) = sum_n (2 b_n - 1) h(t - t_first - n UI)
    """
    bits = check_bits("bus bits", bits, minimum=1)
    t = finite_array("bus t", t, minimum=1)
    if not np.isfinite(t_first):
        raise ValueError("bus: t_first is not finite")
    v = np.zeros(t.size)
    for n, bit in enumerate(bits):
        v += (2 * bit - 1) * response(t - t_first - n * response.ui)
    return v


def plot_lane_eye(path, t, v, bits, t_sample0, thresholds, first, count, title, ui=UI):
    """The bus V(t) less the threshold applied after each bit's previous one, over +-1 UI about the
    sampling instant of bit n, t_sample0 + n UI, for the COUNT bits from FIRST."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=80)
    taus = np.arange(-ui, ui, 2e-12)
    for n in range(first, first + count):
        thr = thresholds[0] if bits[n - 1] else thresholds[1]
        ax.plot(taus * 1e12, (np.interp(t_sample0 + n * ui + taus, t, v) - thr) * 1e3,
                color="tab:blue" if bits[n - 1] else "tab:orange", lw=0.4, alpha=0.5)
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("time from the model's sampling instant, where phase 0 is placed (ps)")
    ax.set_ylabel("bus voltage less the applied threshold (mV)")
    ax.set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
