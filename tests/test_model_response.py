"""The symbol response: values, cursors with and without the tail, and garbled input."""

import numpy as np
import pytest

from model_signals import UI, SymbolResponse, triangles

MV = 1e-3


def test_values_and_cursors():
    response = triangles({0: 100 * MV, 1: -30 * MV, 3: 5 * MV}, peak=2e-9)
    assert response(np.array([2e-9, 2e-9 + UI / 2, -5e-9, 1.0])) == pytest.approx([0.1, 0.035, 0.0, 0.0], abs=1e-4)
    k, h = response.cursors(2e-9)
    assert h[k == 0][0] == pytest.approx(0.1, abs=1e-4)
    assert h[k == 1][0] == pytest.approx(-0.03, abs=1e-4)
    assert h[k == 3][0] == pytest.approx(0.005, abs=1e-4)
    assert k[0] < 0 < k[-1]


def test_tail_cursors_match_the_values():
    base = triangles({0: 100 * MV}, peak=2e-9)
    response = SymbolResponse(base.t, base.h, (-0.2 * MV, 0.05 * MV), (2.5e6, 9e6), 20e-6)
    for instant in (1.9e-9, 2e-9, 2.1e-9):
        k, h = response.cursors(instant)
        assert np.allclose(h, response(instant + k * UI), rtol=0, atol=1e-12)
        assert k[-1] == int(np.floor((20e-6 - instant) / UI))
    assert response(base.t[-1] + 1e-6) == pytest.approx(-0.2 * MV * np.exp(-2.5) + 0.05 * MV * np.exp(-9), rel=1e-9)


def test_garbled_input_raises():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        SymbolResponse([], [])
    with pytest.raises(ValueError):
        SymbolResponse(t, np.zeros(t.size - 1))
    with pytest.raises(ValueError):
        SymbolResponse(t, np.where(t > 5e-10, np.nan, 0.0))
    with pytest.raises(ValueError):
        SymbolResponse(t[::-1], np.zeros(t.size))
    with pytest.raises(ValueError):
        SymbolResponse(t, np.zeros(t.size), (1e-3,), (), 1e-6)
    with pytest.raises(ValueError):
        SymbolResponse(t, np.zeros(t.size), (1e-3,), (-1e6,), 1e-6)
    with pytest.raises(ValueError):
        SymbolResponse(t, np.zeros(t.size), t_end=0.5e-9)
    with pytest.raises(ValueError):
        SymbolResponse(t, np.zeros(t.size)).cursors(5e-9)
