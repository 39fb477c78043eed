"""PRBS7: the polynomial, the period and the seed."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.prbs import prbs7  # noqa: E402


def test_recurrence_of_x7_x6_1():
    seed = 0x7F
    bits = prbs7(300, seed)
    history = [(seed >> (6 - i)) & 1 for i in range(7)] + list(bits)
    for n in range(7, len(history)):
        assert history[n] == history[n - 7] ^ history[n - 6]


def test_first_bits_from_all_ones():
    assert list(prbs7(8)) == [0, 0, 0, 0, 0, 0, 1, 0]


def test_period_and_balance():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], shift))


def test_bad_seed_and_length():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs7(10, seed=0x80)
    with pytest.raises(ValueError):
        prbs7(-1)
