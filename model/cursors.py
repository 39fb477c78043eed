"""The front end's full-swing symbol response, fitted on a transistor run of PRBS7."""

from dataclasses import dataclass

import numpy as np

from model.ctle import apply_couplings, remove_couplings, with_tail
from model.rate import UI
from model.response import SymbolResponse

TAU_STEP = 2e-12
TAIL_END = 20e-6


def lstsq_cursors(samples, bits, first, lo, hi):
    """Least-squares cursors. SAMPLES[j, :] is the bus at bit index n = first + j (one column a
    sampling offset), modelled as c + sum over i in lo..hi of h_i b[n - i], with b = +-1 for the
    bits sent and 0 before the first (the line rested at its mid level). Returns
    (h[i - lo, offset], c[offset], rms residual)."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or not np.all(np.isfinite(samples)):
        raise ValueError("lstsq_cursors: the samples are not a finite 2-D array")
    n = first + np.arange(samples.shape[0])
    if n[-1] - lo >= len(bits):
        raise ValueError("lstsq_cursors: the samples run past the bits sent")
    cols = [np.ones(len(n))]
    for i in range(lo, hi + 1):
        m = n - i
        cols.append(np.where(m >= 0, bits[np.clip(m, 0, len(bits) - 1)], 0.0))
    a = np.column_stack(cols)
    if np.linalg.matrix_rank(a) < a.shape[1]:
        raise ValueError("lstsq_cursors: the bits do not determine every cursor")
    coef, _, _, _ = np.linalg.lstsq(a, samples, rcond=None)
    resid = samples - a @ coef
    return coef[1:], coef[0], float(np.sqrt(np.mean(resid ** 2)))


@dataclass(frozen=True)
class FullSwing:
    response: SymbolResponse
    residual: float         # rms of the cursor fit, V
    join: float             # step where the fitted window meets the AC response, V
    area: float             # pulse area against the AC response's


def full_swing_response(t, v, bits, t_first, first, count, lo, hi, t_ac, h_ac, delay, corners):
    """The bus V(t) for the +-1 symbols BITS sent from T_FIRST on, as a symbol response.

    At every sampling offset tau in a UI, the bus at bit n (COUNT bits from FIRST) is fitted as
    c + sum_i h(i UI + tau) b_(n - i), i = lo .. hi. The bits further back than hi enter through the
    AC response H_AC (its couplings divided out, time T_AC from the symbol's leading edge, main
    cursor at DELAY), with the couplings applied, and twice round the fitted window is carried on
    by the same couplings. Past 20 ns after the main cursor the AC response is down to tens of
    microvolts and is tapered to zero over the next 20 ns, so that the couplings alone carry the
    response on, to 20 us (with_tail).
    """
    taper = np.clip((t_ac - delay - 20e-9) / 20e-9, 0, 1)
    mid = h_ac * 0.5 * (1 + np.cos(np.pi * taper))
    # the window opens two UI before the first fitted cursor, at rest, as with_tail needs
    t_full = np.arange((lo - 2) * UI, delay + 45e-9, TAU_STEP)
    h_full = apply_couplings(t_full, np.interp(t_full, t_ac, mid), corners)
    t_w = (hi + 1) * UI
    taus = np.arange(0, UI, TAU_STEP)
    n = first + np.arange(count)
    samples = np.interp(t_first + (n * UI)[:, None] + taus[None, :], t, v)
    ks = np.arange(hi + 1, n[-1] + 1)
    for _ in range(2):
        rest = np.zeros_like(samples)
        for j, tau in enumerate(taus):
            hk = np.interp(ks * UI + tau, t_full, h_full)
            for row, nn in enumerate(n):
                m = nn - ks
                ok = m >= 0
                rest[row, j] = np.dot(hk[ok], bits[m[ok]])
        h, _, residual = lstsq_cursors(samples - rest, bits, first, lo, hi)
        t_fit = (np.arange(lo, hi + 1)[:, None] * UI + taus[None, :]).ravel()
        order = np.argsort(t_fit)
        fitted = t_full < t_w
        h_fit = np.interp(t_full[fitted], t_fit[order], h.ravel()[order], left=0.0)
        # the fitted window with its couplings taken out, the AC response's after it, and the
        # couplings put back over the whole
        u = np.concatenate((remove_couplings(t_full[fitted], h_fit, corners), np.interp(t_full[~fitted], t_ac, mid)))
        join = u[np.count_nonzero(fitted)] - u[np.count_nonzero(fitted) - 1]
        h_full = apply_couplings(t_full, u, corners)
    response = with_tail(SymbolResponse(t_full, h_full), corners, TAIL_END)
    area = np.trapezoid(u, t_full) / np.trapezoid(mid, t_ac)
    return FullSwing(response, residual, float(join), float(area))
