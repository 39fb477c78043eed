"""The statistical eye of the one-tap DFE: error rate and vertical margin with noise and jitter."""

import functools
from dataclasses import dataclass

import numpy as np

from model.eye import best_index, check_thresholds, open_span
from model.pda import case_distances
from model.response import finite_array

NOISE_RMS = 1e-3  # V, input-referred
RJ_RMS = 3e-12  # s
TARGET = 1e-12
FLOOR = 1e-15  # smallest rate the double-precision FFT resolves


def isi_cdf(cursors, noise_rms, half_span=None, dx=None, resolution=1e-6):
    """F(x) = P(X <= x) on x <= 0, for X = sum_k s_k h_k + n, each s_k = +-1 with probability 1/2
    and n Gaussian of rms sigma. X is symmetric, so F(x) = 1 - F(-x) gives the rest.

    The convolution of every cursor's two-point distribution with the noise is taken as the
    product of their characteristic functions,

        phi(w) = exp(-sigma^2 w^2 / 2) prod_k cos(w h_k),   F(x) = integral to x of IFFT(phi),

    on a grid of dx (about sigma / 20 unless given, a whole number of `resolution`) over
    +-half_span (sum |h_k| + 10 sigma unless given). Cursors equal after rounding to `resolution`
    are taken together as cos^n, which keeps the thousands of tail cursors quick, and phi is cut
    where the noise term is below exp(-50). Round-off leaves F accurate to about 1e-16 absolute, so
    rates under FLOOR are not resolved. Returns (x, F).
    """
    cursors = np.abs(np.asarray(cursors, dtype=float).ravel())
    if not np.all(np.isfinite(cursors)):
        raise ValueError("ISI cursors: NaN or infinity")
    if not (np.isfinite(noise_rms) and noise_rms > 0):
        raise ValueError(f"ISI: noise rms {noise_rms} must be positive")
    quanta, counts = np.unique(np.round(cursors / resolution).astype(np.int64), return_counts=True)
    quanta, counts = quanta[quanta > 0], counts[quanta > 0]
    if half_span is None:
        half_span = float(quanta @ counts) * resolution + 10 * noise_rms
    unit = max(1, int(round((noise_rms / 20 if dx is None else dx) / resolution)))
    dx = unit * resolution
    half = int(np.ceil(half_span / dx))
    n = 2 * half
    length = n * dx

    # w h_k reduced in integers to its distance a from the nearest multiple of pi, and
    # log |cos| = log1p(-2 sin^2(a / 2)), since the thousands of tail cursors sit where cos is
    # within 1e-7 of 1 and log(cos) there would set a floor of about 1e-14 on F
    m = np.arange(n // 2 + 1)
    w = 2 * np.pi * m / length
    used = w <= 10 / noise_rms
    period = n * unit
    turns = np.outer(m[used], quanta) % period
    half_turns = turns % (period // 2)
    log_magnitude = _log_cos(period)[np.minimum(half_turns, period // 2 - half_turns)] @ counts
    quarter = 4 * turns
    negative = (((quarter > period) & (quarter < 3 * period)).astype(np.int64) @ counts) % 2
    phi = np.zeros(w.size)
    phi[used] = np.where(negative == 1, -1.0, 1.0) * np.exp(log_magnitude - 0.5 * (noise_rms * w[used]) ** 2)

    # F itself from phi, with no numerical integration: on x_n = -L/2 + n dx,
    # F_n = n / N + (2 / L) sum_m phi_m (-1)^m sin(2 pi m n / N) / w_m
    alternate = np.where(m % 2 == 0, 1.0, -1.0)
    sine = np.zeros(w.size)
    sine[1:] = phi[1:] * alternate[1:] / w[1:]
    cdf = np.arange(n) / n + (n / length) * np.fft.irfft(-1j * sine, n)
    x = -length / 2 + np.arange(n) * dx
    return x[:half + 1], np.clip(cdf[:half + 1], 0.0, 0.5)


@functools.lru_cache(maxsize=4)
def _log_cos(period):
    """log |cos(2 pi j / period)| as log1p(-2 sin^2(pi j / period)) for j = 0 .. period / 4, the only
    distances from a multiple of pi that isi_cdf meets; one table serves every instant of an eye."""
    nearest = np.arange(period // 4 + 1) / period
    with np.errstate(divide="ignore"):
        return np.log1p(-2 * np.sin(np.pi * nearest) ** 2)


def gaussian_weights(rms, step, sigmas=8):
    """Offsets j step, |j| <= sigmas rms / step, and their normalised Gaussian weights."""
    if rms == 0:
        return np.zeros(1, dtype=int), np.ones(1)
    reach = int(np.ceil(sigmas * rms / step))
    j = np.arange(-reach, reach + 1)
    weight = np.exp(-0.5 * (j * step / rms) ** 2)
    return j, weight / weight.sum()


class _CdfTable:
    """log F of every instant on one grid, evaluated at any (instant row, x)."""

    def __init__(self, x0, dx, log_cdf):
        self.x0, self.dx, self.log_cdf = x0, dx, log_cdf

    def lower(self, rows, x):
        position = np.clip((x - self.x0) / self.dx, 0, self.log_cdf.shape[1] - 1)
        i = np.minimum(np.floor(position).astype(int), self.log_cdf.shape[1] - 2)
        frac = position - i
        value = (1 - frac) * self.log_cdf[rows, i] + frac * self.log_cdf[rows, i + 1]
        return np.where(x < self.x0, 0.0, np.exp(value))

    def __call__(self, rows, x):
        return np.where(x <= 0, self.lower(rows, np.minimum(x, 0)), 1 - self.lower(rows, -np.abs(x)))


@dataclass(frozen=True, eq=False)
class StatEye:
    """Error rate and vertical margin around `instant` (s from the transmitted edge), in V and s."""

    instant: float
    offsets: np.ndarray
    error_rate: np.ndarray
    margins: np.ndarray
    vmargin: float
    best_offset: float
    width_ui: float
    target: float
    noise_rms: float
    rj_rms: float

    def figures(self, prefix="stateye"):
        tag = f"1e{-np.log10(self.target):.0f}"
        return {
            f"vmargin_{tag}_mv": self.vmargin * 1e3,
            f"{prefix}_width_{tag}_ui": self.width_ui,
            f"{prefix}_best_offset_ps": self.best_offset * 1e12,
        }


def statistical_eye(response, thresholds, instant, noise_rms=NOISE_RMS, rj_rms=RJ_RMS, target=TARGET,
                    offsets=None, step=1e-12, resolution=1e-6):
    """The statistical eye of the one-tap DFE against the applied thresholds (thr_plus, thr_minus).

    At instant t, bit pairs (previous, current) sit at the noiseless distances d_c(t) of
    `case_distances`, and every other cursor adds ISI. With X the ISI plus noise of `isi_cdf`,

        P(error | c, t) = F_t(-d_c(t)),   BER(t) = 1/4 sum_c F_t(-d_c(t)).

    Random jitter mixes instants, tau + j step with Gaussian weights g_j:

        BER(tau) = sum_j g_j BER(tau + j step)

    and for each pair the contour q_c(tau) at the target, its distance from the threshold on the
    correct side, solves sum_j g_j F(q - d_c(tau + j step)) = target. The vertical margin is
    max over tau of min_c q_c(tau), and the width is the span of tau around it with BER <= target.
    offsets (s, multiples of step) default to +-UI/2 around `instant`.
    """
    thr_plus, thr_minus = check_thresholds(thresholds)
    if not (np.isfinite(rj_rms) and rj_rms >= 0):
        raise ValueError(f"stateye: RJ rms {rj_rms}")
    if not 0 < target < 0.25:
        raise ValueError(f"stateye: target {target}")
    if offsets is None:
        reach = int(round(response.ui / 2 / step))
        index = np.arange(-reach, reach + 1)
    else:
        offsets = finite_array("stateye offsets", offsets, minimum=3)
        index = np.round(offsets / step).astype(int)
        if not np.allclose(index * step, offsets, rtol=0, atol=1e-3 * step) or np.any(np.diff(index) <= 0):
            raise ValueError("stateye: offsets must be ascending multiples of the step")
    jitter, weight = gaussian_weights(rj_rms, step)

    # every instant the jitter reaches
    grid = np.arange(index[0] + jitter[0], index[-1] + jitter[-1] + 1)
    cursors = [response.cursors(instant + g * step) for g in grid]
    isi = [np.abs(h[(k != 0) & (k != 1)]) for k, h in cursors]
    half_span = max(float(np.sum(a)) for a in isi) + 10 * noise_rms
    distances = np.empty((grid.size, 4))
    tables = []
    for row, (k, h) in enumerate(cursors):
        h1 = float(h[k == 1][0]) if np.any(k == 1) else 0.0
        distances[row] = case_distances(float(h[k == 0][0]), h1, thr_plus, thr_minus)
        x, cdf = isi_cdf(isi[row], noise_rms, half_span=half_span, resolution=resolution)
        tables.append(np.log(np.maximum(cdf, 1e-300)))
    table = _CdfTable(x[0], x[1] - x[0], np.array(tables))

    # bathtub
    all_rows = np.arange(grid.size)
    rate = np.mean([table(all_rows, -distances[:, c]) for c in range(4)], axis=0)
    rows = (index - index[0])[:, None] + (jitter - jitter[0])[None, :]
    error_rate = rate[rows] @ weight

    # contours, bisection on q for every offset and pair at once
    d = np.transpose(distances[rows], (0, 2, 1))
    rows3 = np.broadcast_to(rows[:, None, :], d.shape)
    lo = np.full(d.shape[:2], distances.min() - half_span)
    hi = np.full(d.shape[:2], distances.max())
    for _ in range(60):
        q = 0.5 * (lo + hi)
        above = table(rows3, q[:, :, None] - d) @ weight > target
        hi = np.where(above, q, hi)
        lo = np.where(above, lo, q)
    margins = (0.5 * (lo + hi)).min(axis=1)
    best = best_index(margins)

    offsets = index * step
    width = 0.0
    if error_rate[best] <= target:
        log_excess = np.log(target) - np.log(np.maximum(error_rate, 1e-300))
        width = open_span(offsets, log_excess, best) / response.ui
    return StatEye(float(instant), offsets, error_rate, margins, float(margins[best]), float(offsets[best]),
                   float(width), float(target), float(noise_rms), float(rj_rms))


def plot_bathtub(path, eye, title=None):
    """The bathtub (error rate against sampling offset) as a PNG of about 600 x 400 px."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.axhspan(1e-18, FLOOR, color="0.9", lw=0)
    ax.text(0.02, 0.03, "not resolved", transform=ax.transAxes, fontsize=8, color="0.4")
    ax.semilogy(eye.offsets * 1e12, np.maximum(eye.error_rate, 1e-18), color="tab:blue")
    ax.axhline(eye.target, color="tab:red", lw=0.8, ls="--")
    ax.set_ylim(1e-18, 1)
    ax.set_xlabel("sampling offset (ps)")
    ax.set_ylabel("bit error rate")
    ax.set_title(title or f"vertical margin {eye.vmargin * 1e3:.1f} mV at {eye.target:g}, "
                          f"{eye.noise_rms * 1e3:g} mV rms noise, {eye.rj_rms * 1e12:g} ps rms RJ", fontsize=9)
    ax.grid(True, which="major", lw=0.4)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return path
