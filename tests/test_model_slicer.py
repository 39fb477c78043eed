"""Slicer fits: the DAC table, the ramp threshold and the sensitivity."""

import numpy as np
import pytest

from model.slicer import DAC_CODES, dac_linearity, dac_table, sensitivity, threshold_from_ramp

MV = 1e-3
PS = 1e-12


def test_dac_table_step_offset_inl():
    linear = 1.5 * MV - 2.9 * MV * DAC_CODES
    fit = dac_linearity({int(c): v for c, v in zip(DAC_CODES, linear)})
    assert fit.step == pytest.approx(-2.9 * MV)
    assert fit.offset == pytest.approx(1.5 * MV)
    assert fit.inl_lsb == pytest.approx(0, abs=1e-9)
    bumped = linear.copy()
    bumped[10 + 64] += 2.9 * MV
    fit = dac_linearity(bumped, -16, 16)
    assert 0.9 < fit.inl_lsb < 1.0


def test_dac_table_garbled():
    with pytest.raises(ValueError):
        dac_table({c: 0.0 for c in range(-64, 63)})
    with pytest.raises(ValueError):
        dac_table(np.zeros(127))
    with pytest.raises(ValueError):
        dac_table(np.where(DAC_CODES == 3, np.nan, 1.0))
    with pytest.raises(ValueError):
        dac_linearity(np.zeros(128))
    with pytest.raises(ValueError):
        dac_linearity(np.arange(128.0), 10, 5)


@pytest.mark.parametrize("direction", [1, -1])
def test_ramp_threshold_sign(direction):
    vin = np.linspace(-30 * MV, 30 * MV, 241)[::direction]
    assert threshold_from_ramp(vin, vin > 10 * MV) == pytest.approx(10 * MV, abs=0.13 * MV)
    assert threshold_from_ramp(vin, vin > -10 * MV) == pytest.approx(-10 * MV, abs=0.13 * MV)


def test_ramp_threshold_with_a_noisy_edge():
    vin = np.linspace(-30 * MV, 30 * MV, 241)
    decisions = vin > 4 * MV
    decisions[np.argmin(np.abs(vin - 3.5 * MV))] = True
    decisions[np.argmin(np.abs(vin - 4.5 * MV))] = False
    assert threshold_from_ramp(vin, decisions) == pytest.approx(4 * MV, abs=0.6 * MV)


def test_ramp_garbled():
    vin = np.linspace(-30 * MV, 30 * MV, 241)
    with pytest.raises(ValueError):
        threshold_from_ramp(vin, np.ones(241, dtype=bool))
    with pytest.raises(ValueError):
        threshold_from_ramp(vin, vin < 0)
    with pytest.raises(ValueError):
        threshold_from_ramp(vin, (vin > 0)[:-1])
    with pytest.raises(ValueError):
        threshold_from_ramp(np.where(vin > 0.02, np.nan, vin), vin > 0)
    with pytest.raises(ValueError):
        threshold_from_ramp([], [])


def arrival(a, late=0.0):
    """Arrival falling by 100 ps an e-fold of input, 900 ps at 1 mV."""
    return 900 * PS + late - 100 * PS * np.log(np.abs(a) / MV)


def test_sensitivity_on_a_log_scale():
    amplitudes = np.array([1, 2, 5, 10, 20]) * MV
    inputs = np.concatenate((amplitudes, -amplitudes))
    found = sensitivity(inputs, arrival(inputs), 833 * PS)
    assert found == pytest.approx(MV * np.exp(0.67), rel=1e-9)


@pytest.mark.parametrize("slow", ["positive", "negative"])
def test_sensitivity_takes_the_later_polarity(slow):
    amplitudes = np.array([1, 2, 5, 10, 20]) * MV
    inputs = np.concatenate((amplitudes, -amplitudes))
    extra = np.where((inputs > 0) == (slow == "positive"), 20 * PS, 0.0)
    found = sensitivity(inputs, arrival(inputs, extra), 833 * PS)
    assert found == pytest.approx(MV * np.exp(0.87), rel=1e-9)


def test_sensitivity_never_arrived_and_not_bracketed():
    inputs = np.array([1, 3, 10, 30]) * MV
    times = np.array([np.inf, 900, 700, 600]) * PS
    assert sensitivity(inputs, times, 800 * PS) == pytest.approx(10 * MV * np.exp(-0.5 * np.log(10 / 3)), rel=1e-9)
    assert sensitivity(inputs, times, 950 * PS) == pytest.approx(3 * MV)
    assert sensitivity(inputs, times, 1e-6) == pytest.approx(3 * MV)
    with pytest.raises(ValueError):
        sensitivity(inputs, np.array([1000, 900, 700, 600]) * PS, 1e-6)
    with pytest.raises(ValueError):
        sensitivity(inputs, times, 500 * PS)
    with pytest.raises(ValueError):
        sensitivity(inputs, np.array([np.nan, 900, 700, 600]) * PS, 800 * PS)
    with pytest.raises(ValueError):
        sensitivity(inputs[:3], times, 800 * PS)
    with pytest.raises(ValueError):
        sensitivity(np.array([0, 3, 10, 30]) * MV, times, 800 * PS)
