"""Peak-distortion analysis: known eyes of triangle responses, the applied thresholds, PRBS7 folding."""

import numpy as np
import pytest

from model_signals import UI, SymbolResponse, triangles
from model.pda import pda_eye
from model.prbs import prbs7

MV = 1e-3


@pytest.mark.parametrize("data", ["random", "prbs7"])
def test_two_cursor_channel(data):
    # h0 = 100 mV, h2 = -20 mV: the one-tap eye is 2 (h0 - |h2|), and it closes where
    # h0 - |h1| - |h2| - |h3| - |h-1| = 80 - 200 x reaches zero (x = 0.4 UI either side)
    eye = pda_eye(triangles({0: 100 * MV, 2: -20 * MV}), data=data)
    assert eye.height == pytest.approx(160 * MV, abs=0.5 * MV)
    assert eye.width_ui == pytest.approx(0.8, abs=0.005)
    assert eye.best_instant == pytest.approx(2e-9, abs=0.5e-12)
    assert eye.h0 == pytest.approx(100 * MV)
    assert abs(eye.thr_plus) < 0.2 * MV and abs(eye.thr_minus) < 0.2 * MV


def test_h1_sign_against_thresholds():
    response = triangles({0: 100 * MV, 1: 30 * MV, 2: -10 * MV})
    right = pda_eye(response, thresholds=(30 * MV, -30 * MV), data="random")
    swapped = pda_eye(response, thresholds=(-30 * MV, 30 * MV), data="random")
    assert right.height == pytest.approx(2 * (100 - 10) * MV, abs=0.5 * MV)
    assert swapped.height == pytest.approx(2 * (100 - 60 - 10) * MV, abs=0.5 * MV)


@pytest.mark.parametrize("thresholds, worse", [((10 * MV, -30 * MV), "zero"), ((30 * MV, -10 * MV), "one")])
def test_worse_of_the_two_eyes_either_way(thresholds, worse):
    # h1 = 0, so the threshold 30 mV off costs 30 mV on whichever side it sits
    eye = pda_eye(triangles({0: 100 * MV, 2: -20 * MV}), thresholds=thresholds, data="random")
    assert eye.height == pytest.approx(2 * (100 - 30 - 20) * MV, abs=0.5 * MV)
    after = {"one": eye.height_after_one, "zero": eye.height_after_zero}
    assert after[worse] == pytest.approx(eye.height)
    assert after["one" if worse == "zero" else "zero"] == pytest.approx(2 * (100 - 10 - 20) * MV, abs=0.5 * MV)


def test_prbs7_folds_the_tail_modulo_127():
    # a cursor 127 UI late lands on the same bit of the periodic pattern: it adds to h0 for PRBS7,
    # while random data can set it against the bit
    response = triangles({0: 100 * MV, 127: 30 * MV})
    assert pda_eye(response, data="prbs7").height == pytest.approx(2 * 130 * MV, abs=0.5 * MV)
    assert pda_eye(response, data="random").height == pytest.approx(2 * 70 * MV, abs=0.5 * MV)


def test_the_tail_out_to_20_us():
    # a main cursor of 100 mV and a baseline wander of -0.25 mV decaying at 0.4 MHz, checked against
    # sums written out cursor by cursor: every one of them against the eye for random data, and the
    # periodic PRBS7 bus (thresholds 0, since h1 = 0)
    base = triangles({0: 100 * MV}, peak=2e-9, after=1e-9)
    rate = 2 * np.pi * 0.4e6
    response = SymbolResponse(base.t, base.h, (-0.25 * MV,), (rate,), 20e-6)
    k = np.arange(1, int((20e-6 - 2e-9) / UI) + 1)
    t_k = 2e-9 + k * UI
    tail = np.where(t_k > base.t[-1], -0.25 * MV * np.exp(-rate * (t_k - base.t[-1])), 0.0)
    random = pda_eye(response, data="random", instants=2e-9 + np.arange(-300, 301) * 1e-12)
    assert random.height == pytest.approx(2 * (100 * MV - np.sum(np.abs(tail))), abs=0.5 * MV)
    assert random.height < 0

    symbols = 2 * prbs7(127) - 1
    cursors = np.concatenate(([100 * MV], tail))
    lags = np.arange(cursors.size)
    bus = np.array([cursors @ symbols[(n - lags) % 127] for n in range(127)])
    expected = 2 * np.min(symbols * bus)
    prbs = pda_eye(response, data="prbs7", thresholds=(0.0, 0.0), instants=2e-9 + np.arange(-300, 301) * 1e-12)
    assert prbs.height == pytest.approx(expected, abs=0.5 * MV)
    assert prbs.height > 0


def test_early_and_late_sides_of_the_eye():
    # h0 = 100 mV, h1 = 30 mV, applied T = +-20 mV. With x the offset in UI, the worst distance is
    # 90 - 200 x early and min(110 - 200 x, 90 - 140 x) late: 30 mV at -0.3 UI, 48 mV at +0.3 UI
    eye = pda_eye(triangles({0: 100 * MV, 1: 30 * MV}), thresholds=(20 * MV, -20 * MV), data="random")
    assert eye.height == pytest.approx(180 * MV, abs=0.5 * MV)
    assert eye.width_ui == pytest.approx(0.45 + 0.55, abs=0.005)
    x = (eye.instants - 2e-9) / UI
    assert eye.worst[np.argmin(np.abs(x + 0.3))] == pytest.approx(30 * MV, abs=0.5 * MV)
    assert eye.worst[np.argmin(np.abs(x - 0.3))] == pytest.approx(48 * MV, abs=0.5 * MV)


def test_garbled_input_raises():
    response = triangles({0: 100 * MV, 2: -20 * MV})
    with pytest.raises(ValueError):
        pda_eye(response, data="prbs15")
    with pytest.raises(ValueError):
        pda_eye(response, thresholds=(np.nan, 0.0))
    with pytest.raises(ValueError):
        pda_eye(response, instants=2e-9 + np.array([-0.2, 0.0, 0.2]) * UI)
    with pytest.raises(ValueError):
        pda_eye(response, instants=[1.0, 2.0, 3.0])
