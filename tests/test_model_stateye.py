"""Statistical eye: the ISI distribution, noise, jitter, the margin at 1e-12 and the bathtub."""

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq
from scipy.stats import norm

from model_signals import UI, trapezoid, triangles
from model.stateye import _log_cos, isi_cdf, plot_bathtub, statistical_eye

MV = 1e-3
PS = 1e-12
SIGMA = 1 * MV
PEAK = 2e-9


def test_isi_cdf_against_closed_form():
    x, cdf = isi_cdf([5 * MV, -3 * MV], SIGMA)
    for point in (-15 * MV, -12 * MV, -9 * MV, -4 * MV, 0.0):
        expected = np.mean([norm.cdf((point - a - b) / SIGMA) for a in (-5 * MV, 5 * MV) for b in (-3 * MV, 3 * MV)])
        assert np.interp(point, x, cdf) == pytest.approx(expected, rel=1e-3, abs=1e-15)
    x, cdf = isi_cdf([], SIGMA)
    assert np.interp(-7 * MV, x, cdf) == pytest.approx(norm.cdf(-7), rel=1e-3)


def test_isi_cdf_garbled():
    with pytest.raises(ValueError):
        isi_cdf([1 * MV], 0.0)
    with pytest.raises(ValueError):
        isi_cdf([np.nan], SIGMA)


def flat_margin(h0, isi, shift):
    """q with P(d + X < q) = 1e-12, X = +-isi + noise, d = h0 - shift."""
    cdf = lambda y: 0.5 * (norm.cdf((y - isi) / SIGMA) + norm.cdf((y + isi) / SIGMA))
    return brentq(lambda q: cdf(q - (h0 - shift)) - 1e-12, -1, 1, xtol=1e-9)


@pytest.mark.parametrize("rj", [0.0, 3 * PS])
def test_margin_of_a_flat_eye(rj):
    # h0 = 50 mV and h2 = 10 mV, flat around the instant: jitter changes nothing, and the margin is
    # where the lower of the two ISI clouds reaches 1e-12, about 50 - 10 - 6.9 sigma
    response = trapezoid({0: 50 * MV, 2: 10 * MV}, flat=0.25 * UI, slope=0.25 * UI, peak=PEAK)
    eye = statistical_eye(response, (0.0, 0.0), PEAK, rj_rms=rj)
    assert eye.vmargin == pytest.approx(flat_margin(50 * MV, 10 * MV, 0.0), abs=0.02 * MV)
    at = lambda offset: eye.margins[np.argmin(np.abs(eye.offsets - offset))]  # noqa: E731
    assert at(0.0) == pytest.approx(eye.vmargin, abs=0.02 * MV)
    assert at(0.45 * UI) < eye.vmargin - 10 * MV
    flat = np.abs(eye.offsets) < 0.2 * UI
    assert eye.error_rate[flat].max() < 1e-15


@pytest.mark.parametrize("thresholds", [(5 * MV, 0.0), (0.0, -5 * MV)])
def test_margin_takes_the_worse_threshold(thresholds):
    response = trapezoid({0: 50 * MV, 2: 10 * MV}, flat=0.25 * UI, slope=0.25 * UI, peak=PEAK)
    eye = statistical_eye(response, thresholds, PEAK)
    assert eye.vmargin == pytest.approx(flat_margin(50 * MV, 10 * MV, 5 * MV), abs=0.02 * MV)


def test_jitter_mixes_instants():
    # a narrow triangle main cursor only: BER(tau) = E_j[Q(h0(tau + j) / sigma)] over Gaussian
    # jitter j, compared with the integral at offsets where the rate is about 1e-12 .. 1e-4
    half_width = UI / 2
    response = triangles({0: 10 * MV}, peak=PEAK, half_width=half_width)
    rj = 3 * PS
    eye = statistical_eye(response, (0.0, 0.0), PEAK, rj_rms=rj, offsets=np.arange(-208, 209) * PS)

    def rate(tau):
        h0 = lambda t: 10 * MV * max(0.0, 1 - abs(t) / half_width)
        return quad(lambda j: norm.pdf(j / rj) / rj * norm.sf(h0(tau + j) / SIGMA), -10 * rj, 10 * rj,
                    points=[0.0])[0]

    for offset in (-100, -70, 70, 100):
        i = int(np.flatnonzero(np.isclose(eye.offsets, offset * PS, rtol=0, atol=0.1 * PS))[0])
        assert eye.error_rate[i] == pytest.approx(rate(offset * PS), rel=0.05)
    width = 2 * (1 - 7.034 * SIGMA / (10 * MV)) * half_width / UI
    assert eye.width_ui == pytest.approx(width, abs=0.03)
    assert eye.width_ui < 2 * (1 - 7.034 * SIGMA / (10 * MV)) * half_width / UI


def test_garbled_input_raises():
    response = triangles({0: 10 * MV}, peak=PEAK)
    with pytest.raises(ValueError):
        statistical_eye(response, (np.nan, 0.0), PEAK)
    with pytest.raises(ValueError):
        statistical_eye(response, (0.0, 0.0), PEAK, noise_rms=0.0)
    with pytest.raises(ValueError):
        statistical_eye(response, (0.0, 0.0), PEAK, offsets=np.array([0.0, 0.5, 1.0]) * PS)
    with pytest.raises(ValueError):
        statistical_eye(response, (0.0, 0.0), PEAK, rj_rms=-1 * PS)


def test_bathtub_plot(tmp_path):
    import matplotlib.image
    response = triangles({0: 10 * MV}, peak=PEAK)
    eye = statistical_eye(response, (0.0, 0.0), PEAK, offsets=np.arange(-210, 211, 2) * PS, step=2 * PS)
    path = plot_bathtub(tmp_path / "bathtub.png", eye)
    assert matplotlib.image.imread(path).shape[:2] == (400, 600)


def test_log_cos_table_is_log_abs_cos_and_kept():
    period = 4000
    j = np.arange(period // 4 + 1)
    table = _log_cos(period)
    assert table.shape == (period // 4 + 1,)
    assert np.allclose(table[:-1], np.log(np.abs(np.cos(2 * np.pi * j[:-1] / period))), rtol=0, atol=1e-9)
    assert table[-1] < -30
    assert _log_cos(period) is table
