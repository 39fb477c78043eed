"""The front end's symbol response, its pole-zero fit and the AC couplings' long tail."""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import cumulative_trapezoid
from scipy.optimize import least_squares
from scipy.signal import lfilter

from model.rate import UI
from model.response import SymbolResponse, finite_array

SYMBOL_EMF = 0.9  # V, differential EMF of a +1 symbol: 1.8 Vppd behind 50 ohm a side
TX_EDGE = 100e-12  # s, 0-100 % linear edge of the bench transmitter (60 ps 20-80 %)


def transmitted_symbol(t, t_edge, symbol_emf=SYMBOL_EMF, edge=TX_EDGE, ui=UI):
    """One UI of a +1 symbol with linear edges of `edge` (0-100 %), centred on t_edge and t_edge + UI."""
    rise = (t - (t_edge - edge / 2)) / edge
    fall = ((t_edge + ui + edge / 2) - t) / edge
    return symbol_emf * np.clip(np.minimum(rise, fall), 0, 1)


@dataclass(frozen=True)
class PoleZeroFit:
    """H(f) = gain prod_z (1 + j f / f_z) / prod_p (1 + j f / f_p), fitted to |H| in dB."""

    plateau_gain: float
    zeros_hz: tuple
    poles_hz: tuple
    rms_error_db: float

    def __call__(self, f):
        jf = 1j * np.asarray(f, dtype=float)
        out = self.plateau_gain * np.ones(jf.shape, dtype=complex)
        for fz in self.zeros_hz:
            out = out * (1 + jf / fz)
        for fp in self.poles_hz:
            out = out / (1 + jf / fp)
        return out

    def figures(self, prefix="ctle"):
        out = {f"{prefix}_plateau_gain_db": 20 * np.log10(self.plateau_gain)}
        out.update({f"{prefix}_zero{i}_mhz": fz / 1e6 for i, fz in enumerate(self.zeros_hz)})
        out.update({f"{prefix}_pole{i}_mhz": fp / 1e6 for i, fp in enumerate(self.poles_hz)})
        out[f"{prefix}_fit_rms_db"] = self.rms_error_db
        return out


def pole_zero_fit(f, gain, zeros=1, poles=2, band=(10e6, 5e9), tolerance_db=1.0):
    """Plateau gain, zeros and poles of the CTLE's boost, least squares on |H| in dB over `band`
    (above the coupling corners, where the plateau stands for the DC gain). A fit that misses by
    more than `tolerance_db` rms raises ValueError, as a channel left in the sweep would."""
    f = finite_array("pole-zero f", f, minimum=2)
    magnitude = np.abs(np.asarray(gain, dtype=complex))
    if magnitude.shape != f.shape or not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise ValueError("pole-zero gain: must be finite, non-zero and match f")
    keep = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(keep) < 3 * (1 + zeros + poles):
        raise ValueError(f"pole-zero fit: {np.count_nonzero(keep)} points in the band, too few")
    f, target = f[keep], 20 * np.log10(magnitude[keep])

    def model_db(p):
        fit = PoleZeroFit(np.exp(p[0]), tuple(np.exp(p[1:1 + zeros])), tuple(np.exp(p[1 + zeros:])), 0.0)
        return 20 * np.log10(np.abs(fit(f)))

    # corners are held within a decade of the band, where the data can say anything about them
    lo, hi = f[0], f[-1]
    lower = np.concatenate(([-np.inf], np.full(zeros + poles, np.log(lo / 10))))
    upper = np.concatenate(([np.inf], np.full(zeros + poles, np.log(hi * 10))))
    best = None
    for spread in (0.3, 1.0, 3.0):
        z0 = np.geomspace(lo * 3, hi / 30, zeros) * spread
        p0 = np.geomspace(hi / 10, hi, poles) * spread
        start = np.concatenate(([np.log(magnitude[keep][0])], np.log(z0), np.log(p0)))
        start = np.clip(start, lower + 1e-9, upper - 1e-9)
        res = least_squares(lambda p: model_db(p) - target, start, bounds=(lower, upper))
        if best is None or res.cost < best.cost:
            best = res
    p = best.x
    zeros_hz = tuple(sorted(np.exp(p[1:1 + zeros])))
    poles_hz = tuple(sorted(np.exp(p[1 + zeros:])))
    rms = float(np.sqrt(np.mean((model_db(p) - target) ** 2)))
    if rms > tolerance_db:
        raise ValueError(f"pole-zero fit: {zeros} zeros and {poles} poles leave {rms:.2f} dB rms")
    return PoleZeroFit(float(np.exp(p[0])), zeros_hz, poles_hz, rms)


def highpass_response(f, corners_hz):
    """prod_k (j f / f_k) / (1 + j f / f_k): the AC couplings, first order each."""
    jf = 1j * np.asarray(f, dtype=float)
    out = np.ones(jf.shape, dtype=complex)
    for fc in corners_hz:
        out = out * (jf / fc) / (1 + jf / fc)
    return out


def highpass_corners(f, gain, count=3, f_max=5e6, tolerance=0.02):
    """The corners f_k of the sweep's low end, fitted as

        H(f) = C exp(-j 2 pi f tau) prod_k (j f / f_k) / (1 + j f / f_k),   f <= f_max,

    with C complex (the plateau) and tau the channel's delay, least squares on the relative
    complex error. The sweep must reach below the corners (its lowest point at least 3 dB under
    the plateau), and the fit must hold within `tolerance` rms, or ValueError.
    """
    f = finite_array("high-pass f", f, minimum=2)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != f.shape or not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise ValueError("high-pass gain: must be finite, non-zero and match f")
    keep = (f > 0) & (f <= f_max)
    f, gain = f[keep], gain[keep]
    if f.size < 3 * count + 3:
        raise ValueError(f"high-pass fit: {f.size} points below {f_max:g} Hz, too few")
    order = np.argsort(f)
    f, gain = f[order], gain[order]
    plateau = abs(gain[-1])
    if abs(gain[0]) > plateau / np.sqrt(2):
        raise ValueError("high-pass fit: the sweep does not reach below the coupling corners")
    weight = 1 / np.abs(gain)

    def residual(p):
        shape = highpass_response(f, np.exp(p[:count])) * np.exp(-2j * np.pi * f * p[count] * 1e-9)
        c = np.sum(np.conj(shape) * gain * weight ** 2) / np.sum(np.abs(shape) ** 2 * weight ** 2)
        error = (c * shape - gain) * weight
        return np.concatenate((error.real, error.imag))

    f3 = np.interp(plateau / np.sqrt(2), np.abs(gain), f)
    best = None
    for spread in (1.5, 2.5, 4.0):
        start = np.append(np.log(f3 / np.sqrt(count) * spread ** np.linspace(-1, 1, count)), 0.0)
        res = least_squares(residual, start)
        if best is None or res.cost < best.cost:
            best = res
    rms = float(np.sqrt(2 * best.cost / f.size))
    if rms > tolerance:
        raise ValueError(f"high-pass fit: {count} corners leave {rms:.1%} rms error")
    return tuple(sorted(float(x) for x in np.exp(best.x[:count])))


def with_tail(response, corners_hz, t_end=20e-6):
    """The response carried on past its window, out to t_end, by the couplings' own decay (the
    baseline wander).

    The couplings are a cascade of sections s / (s + w_k), w_k = 2 pi f_k, whose inverse is
    (s + w_k) / s = 1 + w_k / s. Undoing them, last section first,

        u_(k-1) = y_k + w_k integral(y_k),   state x_k = integral(y_k) at the window's end t_w,

    gives u_0, the response ahead of the couplings. After t_w the cascade runs from the states x,
    driven by what is left of u_0, taken as u_0(t_w) exp(-r (t - t_w)) with r fitted on the last
    quarter of the window (the channel is still settling there, by a fraction of a millivolt):

        z' = -r z,  x' = A x + b z,  h = c x + z   =>   h(t) = sum_j a_j exp(-w_j (t - t_w)).

    The order of the sections does not matter, because the continuation depends only on u_0. The
    window must open before the response starts, with the couplings at rest.
    """
    corners = np.sort(finite_array("tail corners", corners_hz))
    if np.any(corners <= 0):
        raise ValueError("tail corners: must be positive")
    if t_end <= response.window_end:
        raise ValueError(f"tail: t_end {t_end} s lies inside the window")
    w = 2 * np.pi * corners
    t, y = response.t, response.h
    lead = t < t[0] + response.ui
    if np.max(np.abs(y[lead])) > 1e-3 * np.max(np.abs(y)):
        raise ValueError("tail: the response does not start from rest, so the couplings' state is unknown")

    # undo the couplings
    states = np.zeros(w.size)
    for k in reversed(range(w.size)):
        integral = cumulative_trapezoid(y, t, initial=0)
        states[k] = integral[-1]
        y = y + w[k] * integral
    fast = y

    # what is left of the fast response
    end = t >= t[-1] - max(0.25 * (t[-1] - t[0]), 2 * response.ui)
    settle = fast[end]
    rates = list(w)
    if np.max(np.abs(settle)) <= 1e-4 * np.max(np.abs(fast)):
        drive = None
    elif np.all(settle > 0) or np.all(settle < 0):
        slope, intercept = np.polyfit(t[end] - t[-1], np.log(np.abs(settle)), 1)
        if slope >= 0:
            raise ValueError("tail: the response ahead of the couplings grows at the window's end")
        drive = np.sign(settle[-1]) * np.exp(intercept)
        rates.append(-slope)
    else:
        raise ValueError("tail: the response ahead of the couplings has not settled by the window's "
                         f"end ({np.max(np.abs(settle)) / np.max(np.abs(fast)):.2%} of its peak, both "
                         "signs); lengthen the transient")
    ordered = np.sort(rates)
    if ordered.size > 1 and np.min(ordered[1:] / ordered[:-1]) < 1.001:
        raise ValueError("tail: two decay rates coincide, so the decay is not a sum of exponentials")

    # free-running cascade, section k driven by section k-1, the first by z
    n = len(rates)
    a = np.zeros((n, n))
    c = np.zeros(n)
    start = states
    if drive is not None:
        a[-1, -1] = -rates[-1]
        c[-1] = 1.0
        start = np.append(states, drive)
    for k in range(w.size):
        a[k] = c
        a[k, k] -= w[k]
        c = c.copy()
        c[k] -= w[k]
    eigenvalues, vectors = np.linalg.eig(a)
    amplitudes = (c @ vectors) * np.linalg.solve(vectors, start)
    return SymbolResponse(t, response.h, tuple(amplitudes.real), tuple(-eigenvalues.real), t_end, response.ui)


def mid_band_response(f_ac, H_ac, corners, dt=1e-12):
    """The symbol response from the AC sweep (F_AC the linear grid df, 2 df, ...) with the couplings
    (CORNERS) divided out and the DC bin at the plateau's gain, so that no droop wraps round the
    inverse FFT's window. Returns (t from the symbol's leading edge, h)."""
    df = f_ac[0]
    n = int(round(1 / (df * dt)))
    f = np.fft.rfftfreq(n, dt)
    H_ac = H_ac / highpass_response(f_ac, corners)
    H = np.interp(f, f_ac, H_ac.real, left=0, right=0) + 1j * np.interp(f, f_ac, H_ac.imag, left=0, right=0)
    H[0] = np.abs(H_ac[0])
    t = np.arange(n) * dt
    x = transmitted_symbol(t, 0.0)
    x = x + transmitted_symbol(t - n * dt, 0.0)
    return t, np.fft.irfft(H * np.fft.rfft(x), n)


def cal_short_gain(f, H, f_cal, H_cal):
    """The bus's response to the line with cal_short asserted relative to released: the least-squares
    ratio of the two transfers weighted by the symbol's spectrum X, sum |Hc X| |H X| / sum |H X|^2."""
    x = np.abs(np.sinc(f_cal * UI))
    h = np.abs(np.interp(f_cal, f, H.real) + 1j * np.interp(f_cal, f, H.imag)) * x
    hc = np.abs(H_cal) * x
    return float(np.sum(hc * h) / np.sum(h * h))


def screen_eye(t, h, post=60):
    """Worst one-tap eye over h_-2 .. h_60 with the thresholds at +-h1: 2 (h0 - sum |h_k|, k != 0, 1),
    at its best instant. It ranks the boost codes on the AC response only."""
    i_peak = int(np.argmax(h))
    ks = np.arange(-2, post + 1)
    best = None
    for ts in t[max(0, i_peak - 200):i_peak + 200:2]:
        hk = np.interp(ts + ks * UI, t, h)
        h0, h1 = hk[2], hk[3]
        eye_mv = 2 * (h0 - (np.sum(np.abs(hk)) - abs(h0) - abs(h1)))
        if best is None or eye_mv > best["eye"]:
            best = dict(eye=eye_mv, h0=h0, h1=h1, instant=ts)
    return best


def apply_couplings(t, u, corners_hz):
    """The couplings' cascade of first-order high-passes s / (s + w_k) run forward on u(t) (uniform
    t, u = 0 before it): y = u - w x with x' = -w x + u, x integrated exactly over each step for a
    linear u."""
    dt = t[1] - t[0]
    y = np.asarray(u, dtype=float)
    for fc in corners_hz:
        w = 2 * np.pi * fc
        a = np.exp(-w * dt)
        x = lfilter([dt / 2, a * dt / 2], [1, -a], y)
        y = y - w * x
    return y


def remove_couplings(t, y, corners_hz):
    """The inverse of apply_couplings: u = y + w integral(y) for each section s / (s + w)."""
    u = np.asarray(y, dtype=float)
    for fc in corners_hz:
        integral = np.concatenate(([0.0], np.cumsum(0.5 * (u[1:] + u[:-1]) * np.diff(t))))
        u = u + 2 * np.pi * fc * integral
    return u


def coupling_corners(f, H):
    """The fewest first-order corners (three to six) that fit the sweep's low end within 2 %. The
    CTLE's two couplings and the bus's share one corner, which the fit returns repeated.
    with_tail needs distinct decay rates, so corners within 1 % of each other are spread 1 %
    apart about their mean, which moves no cursor by more than a microvolt."""
    last = None
    for count in range(3, 7):
        try:
            corners = np.array(highpass_corners(f, H, count=count))
            break
        except ValueError as e:
            last = e
    else:
        raise ValueError(f"coupling corners: {last}")
    groups, current = [], [corners[0]]
    for c in corners[1:]:
        if c / current[-1] < 1.01:
            current.append(c)
        else:
            groups.append(current)
            current = [c]
    groups.append(current)
    spread = []
    for g in groups:
        centre = np.exp(np.mean(np.log(g)))
        spread += list(centre * 1.01 ** (np.arange(len(g)) - (len(g) - 1) / 2))
    return tuple(spread)
