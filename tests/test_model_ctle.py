"""Front-end responses: the pole-zero fit, the couplings' corners and their tail."""

import numpy as np
import pytest

from model_signals import UI, SymbolResponse
from model.ctle import highpass_corners, highpass_response, pole_zero_fit, with_tail

NS = 1e-9


def test_pole_zero_fit():
    f = np.geomspace(1e6, 20e9, 300)
    gain = 0.3 * (1 + 1j * f / 300e6) / ((1 + 1j * f / 1.5e9) * (1 + 1j * f / 4e9))
    fit = pole_zero_fit(f, gain)
    assert fit.plateau_gain == pytest.approx(0.3, rel=0.01)
    assert fit.zeros_hz[0] == pytest.approx(300e6, rel=0.01)
    assert fit.poles_hz[0] == pytest.approx(1.5e9, rel=0.02)
    assert fit.poles_hz[1] == pytest.approx(4e9, rel=0.02)
    near = np.argmin(abs(f - 1.2e9))
    expected = 20 * np.log10(abs(gain[near]) / 0.3)
    assert 20 * np.log10(abs(fit(f[near])) / fit.plateau_gain) == pytest.approx(expected, abs=0.05)
    channel = np.exp(-np.sqrt(f / 1.2e9) * 1.5 - f / 1.2e9 * 0.35)
    with pytest.raises(ValueError):
        pole_zero_fit(f, gain * channel)
    with pytest.raises(ValueError):
        pole_zero_fit(f[:5], gain[:5])
    with pytest.raises(ValueError):
        pole_zero_fit(f, np.where(f > 1e9, np.nan, gain))


CORNERS = (0.2e6, 0.4e6, 0.6e6)


def test_highpass_corners():
    f = np.geomspace(1e4, 5e6, 200)
    gain = 0.25 * np.exp(-2j * np.pi * f * 9.8 * NS) * highpass_response(f, CORNERS)
    found = highpass_corners(f, gain)
    assert found == pytest.approx(CORNERS, rel=0.01)


def test_highpass_garbled():
    f = np.geomspace(1e4, 5e6, 200)
    gain = 0.25 * highpass_response(f, CORNERS)
    with pytest.raises(ValueError):
        highpass_corners(f[f > 2e6], gain[f > 2e6])
    with pytest.raises(ValueError):
        highpass_corners(f, gain * (1 + 0.3 * np.sin(f / 1e5)))
    with pytest.raises(ValueError):
        highpass_corners(f, gain[:-1])


def exact(t, amplitudes, rates, corners):
    """The impulse response of sum_i c_i / (s + r_i) times prod_k s / (s + w_k), by residues."""
    w = 2 * np.pi * np.asarray(corners)
    out = np.zeros_like(t)
    for c, r in zip(amplitudes, rates):
        out += c * np.prod([-r / (w_k - r) for w_k in w]) * np.exp(-r * t)
    for k, w_k in enumerate(w):
        fast = sum(c / (r - w_k) for c, r in zip(amplitudes, rates))
        others = np.prod([-w_k / (w_j - w_k) for j, w_j in enumerate(w) if j != k])
        out += fast * -w_k * others * np.exp(-w_k * t)
    return np.where(t >= 0, out, 0.0)


@pytest.mark.parametrize("settling", [0.0, 0.005])
def test_tail_against_exact_response(settling):
    # a fast pulse (and a slow settling part, still alive at the window's end) through two couplings
    amplitudes, rates = (1.0, -1.0, settling), (1 / NS, 1 / (0.3 * NS), 1 / (40 * NS))
    corners = (0.2e6, 0.5e6)
    t = np.arange(-1 * NS, 40 * NS, 1e-12)
    response = with_tail(SymbolResponse(t, exact(t, amplitudes, rates, corners)), corners)
    later = np.array([41, 60, 200, 1000, 3000, 10000]) * NS
    scale = np.max(np.abs(exact(later, amplitudes, rates, corners)))
    assert np.allclose(response(later), exact(later, amplitudes, rates, corners), atol=0.005 * scale)
    assert response(25e-6) == 0.0
    k, h = response.cursors(0.2 * NS)
    assert k[-1] == int((20e-6 - 0.2 * NS) / UI)


def test_tail_garbled():
    corners = (0.2e6, 0.5e6)
    t = np.arange(-1 * NS, 40 * NS, 1e-12)
    h = exact(t, (1.0, -1.0), (1 / NS, 1 / (0.3 * NS)), corners)
    ringing = h + 0.01 * np.sin(2 * np.pi * t / (5 * NS)) * (t > 0)
    with pytest.raises(ValueError, match="settled"):
        with_tail(SymbolResponse(t, ringing), corners)
    with pytest.raises(ValueError):
        with_tail(SymbolResponse(t, h), corners, t_end=30 * NS)
    with pytest.raises(ValueError, match="rest"):
        with_tail(SymbolResponse(t, h - 0.01 * (t < 1 * NS)), corners)
    with pytest.raises(ValueError):
        with_tail(SymbolResponse(t, h), (0.2e6, 0.2e6))
    with pytest.raises(ValueError):
        with_tail(SymbolResponse(t, h), (-0.2e6,))
