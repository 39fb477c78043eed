"""The slicer_path bench's arithmetic (benches/slicer_path_post.py), on signals with known answers."""
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import slicer_path_post as sp  # noqa: E402

UI, TCK, VDD = sp.UI, sp.TCK, 1.2
DT = 1e-12
CAPTURE = 400e-12          # retimer clock edge after phase 2's bench edge
SETUP = 150e-12


def levels(t, changes, start):
    """A waveform at START (0 or 1) that moves to each (time, level) of CHANGES with a 10 ps ramp."""
    v = np.full_like(t, VDD * start)
    for when, level in sorted(changes):
        ramp = np.clip((t - when) / 10e-12 + 0.5, 0, 1)
        v = np.where(t >= when - 5e-12, v[np.searchsorted(t, when - 5e-12) - 1] * (1 - ramp) + VDD * level * ramp, v)
    return v


def clock(t, first, high=TCK / 2):
    phase = (t - first) % TCK
    return np.where((t >= first) & (phase < high), VDD, 0.0)


def path_waves(arrivals, latch_wrong=(), retime_wrong=()):
    """d settling ARRIVALS[m] after each bench edge to the deck's bit, the retimer and both latches
    right except in the cycles listed."""
    t = np.arange(0, sp.T0 + sp.CYCLES * TCK + TCK, DT)
    edges = sp.bench_edges()
    want = [sp.expected_bit(m) for m in range(sp.CYCLES)]
    d = levels(t, [(edges[m] + arrivals.get(m, 600e-12), want[m]) for m in range(sp.CYCLES)], 0)
    rq = levels(t, [(edges[m] + 2 * UI + CAPTURE + 80e-12, want[m] != (m in retime_wrong))
                    for m in range(sp.CYCLES)], 0)
    latch = levels(t, [(edges[m] + 450e-12, want[m] != (m in latch_wrong)) for m in range(sp.CYCLES)], 0)
    return {"time": t, "v(cp)": clock(t, sp.T0 + 2 * UI + CAPTURE), "v(d)": d, "v(rq)": rq,
            "v(qp)": latch, "v(qm)": latch}


def test_slack_is_the_worst_cycle_less_setup():
    capture = 2 * UI + CAPTURE
    w = path_waves({5: 700e-12, 12: 650e-12})
    slack, wrong, rows = sp.path_figures(w, VDD, SETUP)
    assert wrong == 0
    assert slack == pytest.approx(capture - SETUP - 700e-12, abs=2e-12)
    assert max(r[1] for r in rows) == pytest.approx(700e-12, abs=2e-12)


@pytest.mark.parametrize("late, early", [(3, 14), (14, 3)])
def test_worst_found_in_either_order(late, early):
    w = path_waves({late: 900e-12, early: 400e-12})
    slack, _, rows = sp.path_figures(w, VDD, SETUP)
    assert slack == pytest.approx(2 * UI + CAPTURE - SETUP - 900e-12, abs=2e-12)
    by_cycle = {r[0]: r for r in rows}
    assert by_cycle[early][2] > by_cycle[late][2] + 490e-12


def test_a_late_d_is_negative_slack_and_a_wrong_bit_counts():
    w = path_waves({7: 2 * UI + CAPTURE + 20e-12}, retime_wrong=(7,))
    slack, wrong, _ = sp.path_figures(w, VDD, SETUP)
    assert slack == pytest.approx(-20e-12 - SETUP, abs=2e-12)
    assert wrong == 1


def test_right_d_from_a_wrong_latch_is_wrong():
    # d right only because it lags the slicer by a cycle: the selected latch shows it
    _, wrong, _ = sp.path_figures(path_waves({}, latch_wrong=(4, 11)), VDD, SETUP)
    assert wrong == 2


def test_missing_clock_edge_fails():
    w = path_waves({})
    w["v(cp)"] = np.zeros_like(w["time"])
    with pytest.raises(sp.BenchError):
        sp.path_figures(w, VDD, SETUP)


def test_rise_time_known():
    t = np.arange(0, 10e-9, DT)
    ramp = np.clip((t % TCK - 100e-12) / 50e-12, 0, 1) * VDD
    # 20 to 80 % of a 50 ps linear ramp
    assert sp.rise_time(t, ramp, VDD, 0) == pytest.approx(30e-12, abs=2e-12)


def probe_flop(t, edges, first_lead, step, setup_true, cq=90e-12):
    """A data edge leading each clock edge by FIRST_LEAD less STEP a cycle, and a flop that takes the
    data as it was SETUP_TRUE before its clock, CQ after it."""
    changes, value = [], 0
    for m, e in enumerate(edges):
        value = 1 - value
        changes.append((e - (first_lead - m * step), value))
    data = levels(t, changes, 0)
    q = levels(t, [(e + cq, np.interp(e - setup_true, t, data) > VDD / 2) for e in edges], 0)
    return data, q


def test_flop_setup_from_two_interleaved_probes():
    t = np.arange(0, sp.T0 + sp.CYCLES * TCK + TCK, DT)
    bench = sp.bench_edges() + sp.CAPTURE_PHASE * UI
    edges = bench + CAPTURE
    w = {"time": t, "v(pp)": clock(t, edges[0])}
    # the sweeps lead by 500, 470, ... and 485, 455, ...: the first clean lead at or above 172 ps is 185
    w["v(ds)"], w["v(qs)"] = probe_flop(t, edges, 500e-12, 30e-12, 172e-12)
    w["v(dt)"], w["v(qt)"] = probe_flop(t, edges, 485e-12, 30e-12, 172e-12)
    w["v(dh)"], w["v(qh)"] = probe_flop(t, edges, -300e-12, -30e-12, 172e-12)
    assert sp.flop_setup(t, w, bench, VDD) == pytest.approx(185e-12, abs=1e-12)
    # one probe alone is 15 ps coarser
    assert sp.flop_timing(t, w, bench, VDD)["setup"] == pytest.approx(200e-12, abs=1e-12)


def test_main_fails_on_a_missing_or_garbled_file(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    script = os.path.join(HERE, "..", "benches", "slicer_path_post.py")
    assert subprocess.run([sys.executable, script], env=env, capture_output=True).returncode != 0
    (tmp_path / "slicer_path.txt").write_text(" time v(d)\n0 1\n1e-9 x\n")
    assert subprocess.run([sys.executable, script], env=env, capture_output=True).returncode != 0
