"""Vector fitting of a sampled frequency response by a rational function."""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Rational:
    """F(s) = constant + sum_k residues[k] / (s - poles[k]).

    Complex poles come in conjugate pairs, the one with positive imaginary part first, and their
    residues are conjugate too, so F is real for real s."""
    poles: np.ndarray
    residues: np.ndarray
    constant: float = 0.0

    def __call__(self, f):
        s = 2j * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
        return self.constant + (self.residues[None, :] / (s[:, None] - self.poles[None, :])).sum(axis=1)

    def sections(self):
        """(pole, residue) for each real pole and each pair, the pair by its upper member."""
        return [(p, r) for p, r in zip(self.poles, self.residues) if p.imag >= 0]


def _paired(poles, limit=np.inf):
    """Poles stable and in conjugate pairs, real ones first, each group by magnitude. A pole beyond
    LIMIT (rad/s) is brought back to it along its own angle."""
    poles = np.where(poles.real > 0, -poles.conj(), poles)
    far = np.abs(poles) > limit
    poles[far] *= limit / np.abs(poles[far])
    real = sorted(p.real for p in poles if abs(p.imag) <= 1e-9 * abs(p))
    upper = sorted((p for p in poles if p.imag > 1e-9 * abs(p)), key=abs)
    out = [complex(p) for p in real]
    for p in upper:
        out += [p, p.conjugate()]
    return np.array(out, dtype=complex)


def _columns(s, poles):
    """Basis with real coefficients: 1/(s-p) for a real pole, and for a pair the two columns
    1/(s-p) + 1/(s-p*) and j/(s-p) - j/(s-p*), whose coefficients are the residue's real and
    imaginary parts."""
    cols = []
    for p in poles:
        if p.imag == 0:
            cols.append(1 / (s - p.real))
        elif p.imag > 0:
            cols.append(1 / (s - p) + 1 / (s - p.conjugate()))
            cols.append(1j / (s - p) - 1j / (s - p.conjugate()))
    return np.array(cols).T


def _state_space(poles):
    """Real A and b whose eigenvalues are the poles, for the columns of `_columns`."""
    n = len(poles)
    a, b = np.zeros((n, n)), np.zeros(n)
    i = 0
    for p in poles:
        if p.imag == 0:
            a[i, i], b[i] = p.real, 1.0
            i += 1
        elif p.imag > 0:
            a[i:i + 2, i:i + 2] = [[p.real, p.imag], [-p.imag, p.real]]
            b[i] = 2.0
            i += 2
    return a, b


def _solve(a, b):
    """Least squares with columns scaled to unit norm; the poles span eight decades."""
    norm = np.linalg.norm(a, axis=0)
    norm[norm == 0] = 1.0
    return np.linalg.lstsq(a / norm, b, rcond=None)[0] / norm


def _solve_pinned(a, b, row, value):
    """Least squares as `_solve`, held exactly to row . x = value. With the columns scaled, x is a
    particular solution along the row plus any mix of an orthonormal basis of the row's null space."""
    norm = np.linalg.norm(a, axis=0)
    norm[norm == 0] = 1.0
    row = row / norm
    if not np.any(row):
        raise ValueError("fit: no pole or constant can set the value at DC")
    base = row * value / (row @ row)
    null = np.linalg.svd(row[None, :])[2][1:].T
    mix = np.linalg.lstsq((a / norm) @ null, b - (a / norm) @ base, rcond=None)[0]
    return (base + null @ mix) / norm


def _stack(m):
    return np.vstack([m.real, m.imag])


def fit(f, data, weight, start, constant=True, iterations=30, limit=np.inf, dc=None):
    """Fit DATA(f) (complex, f in Hz) by a Rational with len(START) poles, minimising the weighted
    error |weight (F - data)| over f. Relaxed vector fitting: each pass fits sigma(s) F(s) and
    sigma(s), with sigma = d + sum c_k / (s - p_k), and moves the poles to the zeros of sigma.
    Unstable poles are reflected into the left half-plane, and poles beyond LIMIT (Hz) brought back
    to it. The residues come from a last linear fit with the poles fixed, which holds F(0) = DC
    exactly when DC is given."""
    f = np.asarray(f, dtype=float)
    data = np.asarray(data, dtype=complex)
    weight = np.asarray(weight, dtype=float)
    if f.ndim != 1 or data.shape != f.shape or weight.shape != f.shape:
        raise ValueError(f"fit: {f.shape} frequencies, {data.shape} samples and {weight.shape} weights")
    if not (np.all(np.isfinite(data)) and np.all(np.isfinite(weight)) and np.all(f > 0) and np.all(weight >= 0)):
        raise ValueError("fit: frequencies must be positive, samples finite and weights finite, not negative")
    if dc is not None and not np.isfinite(dc):
        raise ValueError(f"fit: the value at DC must be finite, not {dc}")
    if 2 * len(f) < len(start) + 2:
        raise ValueError(f"fit: {len(f)} samples cannot fix {len(start)} poles")
    s = 2j * np.pi * f
    limit = 2 * np.pi * limit
    poles = _paired(np.asarray(start, dtype=complex), limit)
    one = [np.ones_like(s)] if constant else []
    for _ in range(iterations):
        basis = _columns(s, poles)
        numerator = np.column_stack([basis] + one)
        sigma = np.column_stack([np.ones_like(s), basis])
        rows = _stack(np.hstack([numerator, -data[:, None] * sigma]) * weight[:, None])
        # relaxation: the real part of sigma sums to the number of samples
        scale = np.linalg.norm(rows) / len(f)
        tie = np.concatenate([np.zeros(numerator.shape[1]), [1.0], basis.real.sum(axis=0) / len(f)]) * scale
        rhs = np.zeros(rows.shape[0] + 1)
        rhs[-1] = scale
        x = _solve(np.vstack([rows, tie]), rhs)
        d, c = x[numerator.shape[1]], x[numerator.shape[1] + 1:]
        a, b = _state_space(poles)
        poles = _paired(np.linalg.eigvals(a - np.outer(b, c) / d), limit)
    basis = np.column_stack([_columns(s, poles)] + one)
    rows = _stack(basis * weight[:, None])
    rhs = np.concatenate([(data * weight).real, (data * weight).imag])
    if dc is None:
        x = _solve(rows, rhs)
    else:
        at_dc = np.column_stack([_columns(np.zeros(1), poles)] + ([np.ones(1)] if constant else []))[0].real
        x = _solve_pinned(rows, rhs, at_dc, dc)
    residues, i = [], 0
    for p in poles:
        if p.imag == 0:
            residues.append(complex(x[i]))
            i += 1
        elif p.imag > 0:
            residues += [complex(x[i], x[i + 1]), complex(x[i], -x[i + 1])]
            i += 2
    return Rational(poles, np.array(residues), float(x[-1]) if constant else 0.0)


def start_poles(real=(), pairs=(), q=15.0):
    """Starting poles: real ones at the frequencies REAL (Hz), pairs at PAIRS with quality factor Q."""
    out = [complex(-2 * np.pi * fr, 0) for fr in real]
    for fr in pairs:
        w = 2 * np.pi * fr
        out += [complex(-w / (2 * q), w), complex(-w / (2 * q), -w)]
    return np.array(out)
