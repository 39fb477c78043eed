"""Symbol responses with known cursors, shared by the model's tests."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.rate import UI  # noqa: E402
from model.response import SymbolResponse  # noqa: E402

DT = 1e-12


def triangles(cursors_v, peak=2e-9, half_width=UI, before=2e-9, after=4e-9, dt=DT):
    """A response of triangles, one a cursor k at peak + k UI, each of height h_k and half-width
    half_width: at the instants peak + k UI the cursors are exact."""
    last = max(cursors_v)
    t = np.arange(round(-before / dt), round((peak + last * UI + half_width + after) / dt) + 1) * dt
    h = np.zeros(t.size)
    for k, value in cursors_v.items():
        h += value * np.clip(1 - np.abs(t - peak - k * UI) / half_width, 0, None)
    return SymbolResponse(t, h)


def trapezoid(cursors_v, flat, slope, peak=2e-9, dt=DT):
    """Cursors as trapezoids, flat for +-flat around peak + k UI and falling to zero over slope."""
    last = max(cursors_v)
    t = np.arange(round(-2e-9 / dt), round((peak + last * UI + 2e-9) / dt) + 1) * dt
    h = np.zeros(t.size)
    for k, value in cursors_v.items():
        h += value * np.clip(1 - (np.abs(t - peak - k * UI) - flat) / slope, 0, 1)
    return SymbolResponse(t, h)
