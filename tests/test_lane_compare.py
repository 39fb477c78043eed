"""benches/lane_compare.py on waveforms with known differences."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import lane_compare  # noqa: E402
from spice import BenchError  # noqa: E402


def waves(shift_at_edges=0.0, tail=0.0):
    t = np.arange(0, 20e-9, 2e-12)
    d = {"time": t}
    for k in range(4):
        # 600 MHz clocks a UI apart
        d[f"v(xlane.xcore.ckb{k})"] = 0.6 + 0.6 * np.sin(2 * np.pi * 600e6 * (t - k / 2.4e9))
    bus = 0.1 * np.sin(2 * np.pi * 100e6 * t)
    d["v(xlane.sbus_p)"] = 0.8 + bus / 2 + shift_at_edges + tail * (t > 15e-9)
    d["v(xlane.sbus_n)"] = 0.8 - bus / 2
    return d


def test_known_offset_either_order():
    worst, rms, n, overall = lane_compare.compare(waves(), waves(1e-3), 2e-9, 18e-9)
    assert worst == pytest.approx(1e-3, rel=1e-6) and rms == pytest.approx(1e-3, rel=1e-6)
    assert n == pytest.approx(16e-9 * 2.4e9, abs=2)
    back = lane_compare.compare(waves(1e-3), waves(), 2e-9, 18e-9)
    assert back[0] == pytest.approx(worst, rel=1e-3)


def test_worst_is_the_larger_part():
    worst, rms, _, overall = lane_compare.compare(waves(), waves(tail=3e-3), 2e-9, 18e-9)
    assert worst == pytest.approx(3e-3, rel=1e-6)
    assert 0 < rms < worst and overall == pytest.approx(3e-3, rel=1e-6)
    assert lane_compare.compare(waves(), waves(tail=3e-3), 2e-9, 14e-9)[0] == pytest.approx(0, abs=1e-12)


def test_missing_trace_or_window_fails(tmp_path):
    d = waves()
    del d["v(xlane.xcore.ckb2)"]
    with pytest.raises(BenchError, match="ckb2"):
        lane_compare.compare(waves(), d, 2e-9, 18e-9)
    with pytest.raises(BenchError, match="clock edges"):
        lane_compare.compare(waves(), waves(), 2e-9, 2.5e-9)
    (tmp_path / "lane.inc").write_text(".param t_meas0 = 1e-9\n")
    with pytest.raises(BenchError, match="t_meas1"):
        lane_compare.window(str(tmp_path / "lane.inc"))
    assert lane_compare.main([str(tmp_path), str(tmp_path / "none")]) == 1
