"""Unit tests of the lane bench's own arithmetic (benches/lane.py): the PRBS7 source, the one-time
alignment and comparison, the ramp threshold and the vernier's split. No simulation runs here."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import lane  # noqa: E402


def test_prbs7_period_and_balance():
    bits = lane.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64          # a maximal-length x^7 + x^6 + 1 sequence: 64 ones, 63 zeros
    assert not np.array_equal(bits[:127], bits[1:128])


def test_compare_aligns_once_and_counts_each_error():
    sent = lane.prbs7(300)
    stream = np.concatenate((np.zeros(11, dtype=int), sent[:280]))   # 11 bits of start-up junk
    stream[11 + 100] ^= 1
    stream[11 + 200] ^= 1
    errors, lag = lane.compare(stream, sent, 16, 254)
    assert lag == -11
    assert errors == 2


def test_threshold_from_ramp():
    vin = np.linspace(-10e-3, 10e-3, 81)
    dec = vin > 2.1e-3
    thr = lane.threshold_from_ramp(vin, dec)
    assert abs(thr - 2.1e-3) <= 0.25e-3
    assert lane.threshold_from_ramp(vin, np.ones(81, dtype=bool)) is None


def test_best_split_finds_a_threshold():
    s = np.sin(np.linspace(0, 4 * np.pi, 200))
    assert lane.best_split(s, s > 0.3) == 1.0
    assert lane.best_split(s, s < 0.3) < 0.8
