"""Peak-distortion analysis of the one-tap loop-unrolled DFE against the thresholds it applies."""

from dataclasses import dataclass

import numpy as np

from model.eye import best_index, check_thresholds, open_span
from model.prbs import PRBS7_PERIOD, prbs7
from model.response import finite_array

DATA = ("prbs7", "random")


@dataclass(frozen=True, eq=False)
class PdaEye:
    """Worst-case inner eye of a symbol response, in V and s (instants from the transmitted edge).
    `worst` is half the height at each instant."""

    data: str
    height: float
    width_ui: float
    best_instant: float
    h0: float
    h1: float
    thr_plus: float
    thr_minus: float
    height_after_one: float
    height_after_zero: float
    instants: np.ndarray
    worst: np.ndarray

    def figures(self, prefix=None):
        prefix = prefix or f"pda_{self.data}"
        return {
            f"{prefix}_eye_mv": self.height * 1e3,
            f"{prefix}_width_ui": self.width_ui,
            f"{prefix}_instant_ps": self.best_instant * 1e12,
            f"{prefix}_h0_mv": self.h0 * 1e3,
            f"{prefix}_h1_mv": self.h1 * 1e3,
        }


def case_distances(h0, h1, thr_plus, thr_minus):
    """Noiseless distance of each (previous, current) pair from its applied threshold, on the
    correct side, in the order (1, 1), (1, 0), (0, 1), (0, 0):

        h0 + h1 - T+,   h0 - h1 + T+,   h0 - h1 - T-,   h0 + h1 + T-
    """
    return np.array([h0 + h1 - thr_plus, h0 - h1 + thr_plus, h0 - h1 - thr_minus, h0 + h1 + thr_minus])


def circulant(pattern):
    """S[n, m] = s_((n - m) mod P) for the +-1 symbols of a periodic pattern."""
    symbols = 2 * np.asarray(pattern) - 1
    index = (np.arange(symbols.size)[:, None] - np.arange(symbols.size)[None, :]) % symbols.size
    return symbols[index]


def worst_distances(response, instant, thr_plus, thr_minus, data):
    """Worst distance from the applied threshold after a one and after a zero, at one instant.

    random: every cursor but h0 and h1 sets its bit against the eye,

        w_after_one  = min(h0 + h1 - T+, h0 - h1 + T+) - sum_(k != 0, 1) |h_k|
        w_after_zero = min(h0 - h1 - T-, h0 + h1 + T-) - sum_(k != 0, 1) |h_k|

    prbs7: the bus at every bit of the periodic pattern, with the cursors folded modulo 127,

        v_n = sum_m H_m s_(n - m),   H_m = sum_(k = m mod 127) h_k,
        d_n = s_n (v_n - T(s_(n - 1))),

    and the worst d_n after a one and after a zero.
    """
    k, h = response.cursors(instant)
    h0 = float(h[k == 0][0])
    h1 = float(h[k == 1][0]) if np.any(k == 1) else 0.0
    if data == "random":
        isi = np.sum(np.abs(h[(k != 0) & (k != 1)]))
        d = case_distances(h0, h1, thr_plus, thr_minus)
        return min(d[0], d[1]) - isi, min(d[2], d[3]) - isi, h0, h1
    pattern = prbs7(PRBS7_PERIOD)
    folded = np.bincount(k % PRBS7_PERIOD, weights=h, minlength=PRBS7_PERIOD)
    symbols = 2 * pattern - 1
    previous = np.roll(pattern, 1)
    v = circulant(pattern) @ folded
    d = symbols * (v - np.where(previous == 1, thr_plus, thr_minus))
    return d[previous == 1].min(), d[previous == 0].min(), h0, h1


def pda_eye(response, thresholds=None, data="prbs7", instants=None, step=1e-12):
    """The inner eye of a one-tap loop-unrolled DFE by peak-distortion analysis.

    The height is twice the smallest distance, on its correct side, of a one or a zero from the
    threshold the loop applies (thr_plus after a one, thr_minus after a zero), worst case over every
    cursor but h0 and h1, at the best instant; the width is the span of instants around it where
    that distance stays positive. The thresholds are fixed while the instant moves, as in the
    lane. Without thresholds, the loop is taken as adapted at the best instant (T = +-h1 there,
    found first with T = +-h1 at every instant).

    instants (s from the transmitted edge) default to the response's peak +- 1 UI, every step.
    """
    if data not in DATA:
        raise ValueError(f"pda: data must be one of {DATA}, not {data!r}")
    if instants is None:
        peak = response.peak_instant()
        instants = peak + np.arange(-round(response.ui / step), round(response.ui / step) + 1) * step
    instants = finite_array("pda instants", instants, minimum=3)

    if thresholds is None:
        adapted = []
        for instant in instants:
            k, h = response.cursors(instant)
            h1 = float(h[k == 1][0]) if np.any(k == 1) else 0.0
            adapted.append(min(worst_distances(response, instant, h1, -h1, data)[:2]))
        k, h = response.cursors(instants[best_index(np.array(adapted))])
        h1 = float(h[k == 1][0]) if np.any(k == 1) else 0.0
        thresholds = (h1, -h1)
    thr_plus, thr_minus = check_thresholds(thresholds)

    rows = np.array([worst_distances(response, instant, thr_plus, thr_minus, data) for instant in instants])
    worst = np.minimum(rows[:, 0], rows[:, 1])
    best = best_index(worst)
    return PdaEye(
        data=data,
        height=2 * float(worst[best]),
        width_ui=open_span(instants, worst, best) / response.ui,
        best_instant=float(instants[best]),
        h0=float(rows[best, 2]),
        h1=float(rows[best, 3]),
        thr_plus=thr_plus,
        thr_minus=thr_minus,
        height_after_one=2 * float(rows[best, 0]),
        height_after_zero=2 * float(rows[best, 1]),
        instants=instants,
        worst=worst,
    )
