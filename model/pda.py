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


PATTERN = prbs7(PRBS7_PERIOD)
PATTERN_MATRIX = circulant(PATTERN)


def fold(k, h, period=PRBS7_PERIOD):
    """H_m = sum over k = m (mod period) of h_k, for cursors on consecutive k."""
    start = k[0] % period
    padded = np.zeros(int(np.ceil((h.size + start) / period)) * period)
    padded[start:start + h.size] = h
    return padded.reshape(-1, period).sum(axis=0)


def cursor_summary(response, instant, data):
    """What the worst case needs of the cursors at one instant: h0, h1, and the sum of |h_k| over
    the other cursors (random) or all cursors folded modulo 127 (prbs7)."""
    k, h = response.cursors(instant)
    h0 = float(h[k == 0][0])
    h1 = float(h[k == 1][0]) if np.any(k == 1) else 0.0
    if data == "random":
        return h0, h1, float(np.sum(np.abs(h[(k != 0) & (k != 1)])))
    return h0, h1, fold(k, h)


def worst_distances(summaries, thr_plus, thr_minus, data):
    """Worst distance from the applied threshold after a one and after a zero, at each instant.

    random: every cursor but h0 and h1 sets its bit against the eye,

        w_after_one  = min(h0 + h1 - T+, h0 - h1 + T+) - sum_(k != 0, 1) |h_k|
        w_after_zero = min(h0 - h1 - T-, h0 + h1 + T-) - sum_(k != 0, 1) |h_k|

    prbs7: the bus at every bit of the periodic pattern, with the cursors folded modulo 127,

        v_n = sum_m H_m s_(n - m),   H_m = sum_(k = m mod 127) h_k,
        d_n = s_n (v_n - T(s_(n - 1))),

    and the worst d_n after a one and after a zero.
    """
    thr_plus = np.broadcast_to(thr_plus, len(summaries))
    thr_minus = np.broadcast_to(thr_minus, len(summaries))
    h0 = np.array([summary[0] for summary in summaries])
    h1 = np.array([summary[1] for summary in summaries])
    if data == "random":
        isi = np.array([summary[2] for summary in summaries])
        d = case_distances(h0, h1, thr_plus, thr_minus)
        return np.minimum(d[0], d[1]) - isi, np.minimum(d[2], d[3]) - isi
    v = np.array([summary[2] for summary in summaries]) @ PATTERN_MATRIX.T
    previous = np.roll(PATTERN, 1)
    threshold = np.where(previous[None, :] == 1, thr_plus[:, None], thr_minus[:, None])
    d = (2 * PATTERN - 1)[None, :] * (v - threshold)
    return d[:, previous == 1].min(axis=1), d[:, previous == 0].min(axis=1)


def pda_eye(response, thresholds=None, data="prbs7", instants=None, step=1e-12):
    """The inner eye of a one-tap loop-unrolled DFE by peak-distortion analysis.

    The height is twice the smallest distance, on its correct side, of a one or a zero from the
    threshold the loop applies (thr_plus after a one, thr_minus after a zero), worst case over every
    cursor but h0 and h1, at the best instant. The width is the span of instants around it where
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
    summaries = [cursor_summary(response, instant, data) for instant in instants]
    h0 = np.array([summary[0] for summary in summaries])
    h1 = np.array([summary[1] for summary in summaries])

    if thresholds is None:
        adapted = np.minimum(*worst_distances(summaries, h1, -h1, data))
        chosen = h1[best_index(adapted)]
        thresholds = (chosen, -chosen)
    thr_plus, thr_minus = check_thresholds(thresholds)

    after_one, after_zero = worst_distances(summaries, thr_plus, thr_minus, data)
    worst = np.minimum(after_one, after_zero)
    best = best_index(worst)
    return PdaEye(
        data=data,
        height=2 * float(worst[best]),
        width_ui=open_span(instants, worst, best) / response.ui,
        best_instant=float(instants[best]),
        h0=float(h0[best]),
        h1=float(h1[best]),
        thr_plus=thr_plus,
        thr_minus=thr_minus,
        height_after_one=2 * float(after_one[best]),
        height_after_zero=2 * float(after_zero[best]),
        instants=instants,
        worst=worst,
    )
