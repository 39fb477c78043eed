"""The conditional eye of a waveform and the model's bus: known eyes, sides and garbled input."""

import numpy as np
import pytest

from model_signals import UI, triangles
from model.eye import bus_from_pulse, conditional_eye
from model.pda import pda_eye
from model.prbs import prbs7

MV = 1e-3
T_FIRST = 1e-9


def waveform(cursors, bits):
    response = triangles(cursors)
    t = np.arange(0, T_FIRST + (len(bits) + 8) * UI, 1e-12)
    return response, t, bus_from_pulse(response, bits, t, T_FIRST)


def test_bus_is_the_sum_of_symbols():
    bits = np.array([1, 0, 0, 1, 1, 0, 1])
    response, t, v = waveform({0: 100 * MV, 1: 30 * MV, 3: -10 * MV}, bits)
    s = 2 * bits - 1
    for n in range(3, len(bits)):
        expected = 100 * s[n] + 30 * s[n - 1] - 10 * s[n - 3]
        assert np.interp(T_FIRST + 2e-9 + n * UI, t, v) == pytest.approx(expected * MV, abs=0.5 * MV)


def test_known_eye_against_applied_thresholds():
    # h0 = 100 mV, h1 = 30 mV, applied T = +-20 mV: 180 mV high at the centre, a worst distance of
    # 30 mV at 0.3 UI early and 48 mV at 0.3 UI late, closed at -0.45 and +0.55 UI; the same
    # answers as the peak-distortion analysis, since PRBS7 holds every pattern of four bits
    bits = prbs7(300)
    response, t, v = waveform({0: 100 * MV, 1: 30 * MV}, bits)
    eye = conditional_eye(t, v, bits, T_FIRST + 2e-9, (20 * MV, -20 * MV), first=8, count=254)
    assert eye.height == pytest.approx(180 * MV, abs=0.5 * MV)
    assert eye.width_ui == pytest.approx(1.0, abs=0.003)
    assert eye.best_offset == pytest.approx(0, abs=0.5e-12)
    x = eye.offsets / UI
    assert eye.worst[np.argmin(np.abs(x + 0.3))] == pytest.approx(30 * MV, abs=0.5 * MV)
    assert eye.worst[np.argmin(np.abs(x - 0.3))] == pytest.approx(48 * MV, abs=0.5 * MV)
    pda = pda_eye(response, thresholds=(20 * MV, -20 * MV), data="random")
    assert eye.height == pytest.approx(pda.height, abs=0.5 * MV)


@pytest.mark.parametrize("thresholds, worse", [((10 * MV, -30 * MV), "zero"), ((30 * MV, -10 * MV), "one")])
def test_worse_side_either_way(thresholds, worse):
    bits = prbs7(300)
    _, t, v = waveform({0: 100 * MV}, bits)
    eye = conditional_eye(t, v, bits, T_FIRST + 2e-9, thresholds, first=8, count=254)
    assert eye.height == pytest.approx(2 * 70 * MV, abs=0.5 * MV)
    after = {"one": eye.height_after_one, "zero": eye.height_after_zero}
    assert after[worse] == pytest.approx(eye.height)
    assert after["one" if worse == "zero" else "zero"] == pytest.approx(2 * 90 * MV, abs=0.5 * MV)


def test_sampling_late_is_seen():
    # sampled 100 ps late the eye is lower, and its best offset is 100 ps early
    bits = prbs7(300)
    _, t, v = waveform({0: 100 * MV}, bits)
    eye = conditional_eye(t, v, bits, T_FIRST + 2e-9 + 100e-12, (0, 0), first=8, count=254)
    assert eye.best_offset == pytest.approx(-100e-12, abs=0.5e-12)


def test_garbled_input_raises():
    bits = prbs7(300)
    _, t, v = waveform({0: 100 * MV}, bits)
    with pytest.raises(ValueError):
        conditional_eye(t, v[:-1], bits, T_FIRST + 2e-9, (0, 0))
    bad = v.copy()
    bad[500] = np.nan
    with pytest.raises(ValueError):
        conditional_eye(t, bad, bits, T_FIRST + 2e-9, (0, 0))
    with pytest.raises(ValueError):
        conditional_eye(t, v, np.where(bits == 1, 2, 0), T_FIRST + 2e-9, (0, 0))
    with pytest.raises(ValueError):
        conditional_eye(t, v, np.ones(300, dtype=int), T_FIRST + 2e-9, (0, 0))
    with pytest.raises(ValueError):
        conditional_eye(t, v, bits, T_FIRST + 2e-9, (0, 0), first=0)
    with pytest.raises(ValueError):
        conditional_eye(t, v, bits, T_FIRST + 2e-9 + 50 * UI, (0, 0), first=8, count=290)
    with pytest.raises(ValueError):
        conditional_eye(t, v, bits, T_FIRST + 2e-9, (0, 0), first=8, count=254, offsets=np.linspace(-0.2, 0.2, 41) * UI)
    with pytest.raises(ValueError):
        bus_from_pulse(triangles({0: 0.1}), [], t, T_FIRST)
