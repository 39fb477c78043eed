"""The lane bench's own arithmetic (benches/lane.py), on signals with known answers. No simulation runs."""
import json
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import lane  # noqa: E402
from model.prbs import prbs7  # noqa: E402

UI, TCK = lane.UI, lane.TCK


# reading ngspice's files

def test_read_wrdata_known_columns(tmp_path):
    path = tmp_path / "x.txt"
    path.write_text(" time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    d = lane.read_wrdata(str(path))
    assert list(d) == ["time", "v(a)", "v(b)"]
    assert d["v(b)"][1] == 4.0


def test_read_wrdata_missing_or_garbled_fails(tmp_path):
    with pytest.raises(lane.BenchError):
        lane.read_wrdata(str(tmp_path / "none.txt"))
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(lane.BenchError):
        lane.read_wrdata(str(bad))
    short = tmp_path / "short.txt"
    short.write_text(" time v(a) v(b)\n0 1\n1e-9 2\n")
    with pytest.raises(lane.BenchError):
        lane.read_wrdata(str(short))


def test_echoed_and_meas_value():
    text = "acop bus_cm 0.8391\nivdd_avg = -9.5e-03\n"
    assert lane.echoed(text, "acop") == {"bus_cm": 0.8391}
    assert lane.meas_value(text, "ivdd_avg") == -9.5e-3
    with pytest.raises(lane.BenchError):
        lane.meas_value(text, "other")


# alignment and comparison

def test_compare_aligns_once_and_counts_each_error():
    sent = prbs7(300)
    stream = np.concatenate((np.zeros(11, dtype=int), sent[:280]))
    stream[11 + 100] ^= 1
    stream[11 + 200] ^= 1
    errors, lag = lane.compare(stream, sent, 16, 254)
    assert (errors, lag) == (2, -11)


def test_compare_too_short_and_garbled():
    sent = prbs7(300)
    assert lane.compare(sent[:100], sent, 16, 254) == (None, None)
    with pytest.raises(lane.BenchError):
        lane.compare(sent, sent, 100, 254)


def test_demux_stream_reads_before_each_rising_edge():
    t = np.arange(0, 20e-9, 1e-12)
    clk = np.where((t % 3.333e-9) > 1.667e-9, 1.2, 0.0)
    words = [[1, 0, 1, 1, 0, 0, 0, 1], [0, 1, 1, 0, 1, 0, 1, 0]]
    rises = lane.crossings(t, clk, 0.6, True)
    q = [np.zeros(len(t)) for _ in range(8)]
    for j, r in enumerate(rises):
        word = words[j % 2]
        held = (t > r - 1.0e-9) & (t <= r)
        for i in range(8):
            q[i][held] = 1.2 * word[i]
    stream = lane.demux_stream(t, q, clk, 0.6)
    assert list(stream[:16]) == words[0] + words[1]
    with pytest.raises(lane.BenchError):
        lane.demux_stream(t, q, np.zeros(len(t)), 0.6)


# clocks

def test_clock_driver_places_its_edge_and_refuses_negative_time():
    deck = lane.clock_driver("ck0", 1e-9, 1.2)
    vo, va, freq, td, theta, phase = (float(x) for x in deck.splitlines()[0].split("SIN(")[1].rstrip(")").split())
    assert (vo, va, theta, phase) == (0.6, 0.6, 0.0, -90.0)
    assert freq == pytest.approx(600e6)
    # the sine starts at its low peak and rises through vdd / 2 a quarter period later
    assert td + 0.25 / freq == pytest.approx(1e-9)
    assert "vddb" in deck and " vdd " not in deck
    with pytest.raises(lane.BenchError):
        lane.clock_driver("ck0", 100e-12, 1.2)


def test_smooth_steps_reach_each_level():
    line = lane.smooth_steps("x", "n 0", 0.0, [(1e-9, 0.45), (2e-9, -0.45), (3e-9, -0.45)], 60e-12)
    expr = line.replace("\n+", " ").split("V = ")[1]

    def value(t):
        return eval(expr.replace("time", repr(t)).replace("tanh", "np.tanh"))

    assert value(0.5e-9) == pytest.approx(0.0, abs=1e-9)
    assert value(1.5e-9) == pytest.approx(0.45, abs=1e-9)
    assert value(4e-9) == pytest.approx(-0.45, abs=1e-9)
    # 20 % and 80 % of the first step 60 ps apart
    assert value(1e-9 + 30e-12) == pytest.approx(0.8 * 0.45, abs=1e-6)
    assert value(1e-9 - 30e-12) == pytest.approx(0.2 * 0.45, abs=1e-6)
    assert expr.count("tanh") == 2


def test_crossings_and_delays():
    t = np.linspace(0, 4e-9, 4001)
    v = np.sin(2 * np.pi * t / 2e-9)
    up = lane.crossings(t, v, 0.0, True)
    down = lane.crossings(t, v, 0.0, False)
    assert up[0] == pytest.approx(2e-9, abs=1e-13)
    assert down[0] == pytest.approx(1e-9, abs=1e-13)
    d = lane.crossing_delays(t, v, 0.5, True, [0.0, 2e-9])
    assert d == pytest.approx([2e-9 / 12, 2e-9 / 12], abs=1e-12)


def test_sampled_where_is_the_mean_delay_after_the_bench_edges():
    t = np.arange(0, 40e-9, 1e-12)
    delay = 93e-12
    clk = np.where(((t - delay) % TCK) < TCK / 2, 1.2, 0.0)
    assert lane.sampled_where(t, clk, 0.6, 0.0, (1e-9, 39e-9)) == pytest.approx(delay, abs=1.5e-12)
    with pytest.raises(lane.BenchError):
        lane.sampled_where(t, clk, 0.6, 0.0, (1e-9, 3e-9))


# capture slacks and margins

def test_capture_slacks_pick_the_least_either_order():
    t = np.arange(0, 12e-9, 1e-12)
    clock = np.where((t % 2e-9) < 1e-9, 0.0, 1.2)
    # data changes 300 ps before the rise at 1 ns and 100 ps after it; 200 ps before and 400 ps after the rise at 3 ns
    data = np.zeros(len(t))
    for lo, hi in ((0.7e-9, 1.1e-9), (2.8e-9, 3.4e-9)):
        data[(t >= lo) & (t < hi)] = 1.2
    setup, hold = lane.capture_slacks(t, data, clock, 0.6, 0.5e-9)
    assert setup == pytest.approx(0.2e-9, abs=2e-12)
    assert hold == pytest.approx(0.1e-9, abs=2e-12)
    swapped = np.zeros(len(t))
    for lo, hi in ((0.8e-9, 1.4e-9), (2.7e-9, 3.1e-9)):
        swapped[(t >= lo) & (t < hi)] = 1.2
    setup, hold = lane.capture_slacks(t, swapped, clock, 0.6, 0.5e-9)
    assert setup == pytest.approx(0.2e-9, abs=2e-12)
    assert hold == pytest.approx(0.1e-9, abs=2e-12)


def test_capture_slacks_without_a_clock():
    t = np.arange(0, 2e-9, 1e-12)
    assert lane.capture_slacks(t, np.zeros(len(t)), np.zeros(len(t)), 0.6, 0.0) == (None, None)


def test_arrival_at_interpolates_on_log_input_and_holds_outside():
    curve = [(0.032, 500e-12, True, 400e-12), (0.008, 600e-12, True, 480e-12), (0.002, 700e-12, True, 560e-12)]
    assert lane.arrival_at(curve, 0.004, 1) == pytest.approx(650e-12)
    assert lane.arrival_at(curve, 0.1, 1) == pytest.approx(500e-12)
    assert lane.arrival_at(curve, 0.016, 3) == pytest.approx(440e-12)
    late = [(0.032, 500e-12, True, 400e-12), (0.001, np.inf, False, np.inf)]
    assert lane.arrival_at(late, 0.0005, 1) == np.inf


def test_sensitivity_brackets_or_takes_the_smallest():
    curve = [(0.016, 600e-12, True, 0), (0.004, 700e-12, True, 0), (0.001, 900e-12, False, 0)]
    s = lane.sensitivity_of(curve, 800e-12)
    assert s == pytest.approx(np.exp(np.log(0.001) + 0.5 * np.log(4)))
    reversed_curve = list(reversed(curve))
    assert lane.sensitivity_of(reversed_curve, 800e-12) == pytest.approx(s)
    assert lane.sensitivity_of(curve, 1e-9) == 0.001
    with pytest.raises(lane.BenchError):
        lane.sensitivity_of(curve, 500e-12)


# the demux as its file has it

def test_parse_demux_finds_the_retimer_of_d0():
    ports, flops = lane.parse_demux(os.path.join(lane.ROOT, "circuits", "demux.sp"))
    assert ports[:4] == ["ck0", "ck1", "ck2", "ck3"]
    flop, phase, edge = lane.retimer_of(ports, flops)
    assert flop["d"] == "d0" and edge == "rising"
    assert phase == 2


def test_parse_demux_garbled(tmp_path):
    path = tmp_path / "demux.sp"
    path.write_text(".subckt demux ck0 d0 vdd vss\nXA d0 q0 c0p c0n vdd vss demux_dff\n.ends demux\n")
    ports, flops = lane.parse_demux(str(path))
    with pytest.raises(lane.BenchError):
        lane.retimer_of(ports, flops)
    path.write_text("* nothing here\n")
    with pytest.raises(lane.BenchError):
        lane.parse_demux(str(path))


# the symbol response's fit

def test_lstsq_cursors_recovers_known_cursors():
    bits = 2 * prbs7(200) - 1
    h_true = np.array([[0.003, 0.004], [0.17, 0.15], [-0.035, -0.03], [-0.015, -0.01]])
    first, lo, hi = 20, 20, 23
    rows = []
    for n in range(first, first + 64):
        m = n - np.arange(lo, hi + 1)
        rows.append(0.002 + np.where(m >= 0, bits[np.clip(m, 0, None)], 0.0) @ h_true)
    h, c, resid = lane.lstsq_cursors(np.array(rows), bits, first, lo, hi)
    assert np.allclose(h, h_true, atol=1e-12)
    assert np.allclose(c, 0.002) and resid < 1e-12


def test_lstsq_cursors_garbled():
    bits = 2 * prbs7(50) - 1
    with pytest.raises(lane.BenchError):
        lane.lstsq_cursors(np.full((10, 2), np.nan), bits, 5, 5, 7)
    with pytest.raises(lane.BenchError):
        lane.lstsq_cursors(np.zeros((60, 2)), bits, 5, 5, 7)


def test_couplings_forward_and_back():
    t = np.arange(0, 20e-6, 1e-9)
    step = np.ones(len(t))
    y = lane.apply_couplings(t, step, [1e5])
    assert y[len(t) // 4] == pytest.approx(np.exp(-2 * np.pi * 1e5 * t[len(t) // 4]), rel=1e-3)
    u = np.exp(-((t - 2e-6) / 0.3e-6) ** 2)
    back = lane.remove_couplings(t, lane.apply_couplings(t, u, [2e5, 5e5]), [2e5, 5e5])
    assert np.max(np.abs(back - u)) < 1e-3


def test_coupling_corners_spreads_a_repeated_corner():
    f = np.geomspace(1e3, 5e6, 80)
    jf = 1j * f
    H = 0.14 * np.exp(-2j * np.pi * f * 9.8e-9)
    for fc in (14e3, 223e3, 223e3, 223e3):
        H = H * (jf / fc) / (1 + jf / fc)
    corners = lane.coupling_corners(f, H)
    assert len(corners) == 4
    assert corners[0] == pytest.approx(14e3, rel=0.01)
    assert np.min(np.diff(np.log(corners))) >= np.log(1.01) - 1e-9
    assert np.exp(np.mean(np.log(corners[1:]))) == pytest.approx(223e3, rel=0.01)


# thresholds

def ctx_with_dac(step=2.9e-3, step_err=5.8e-3):
    ctx = lane.Ctx()
    ctx.dac_dc = {1: {c: step * c for c in range(-64, 64)}, 2: {c: step_err * c for c in range(-64, 64)}}
    ctx.dac_step_dc = step
    return ctx


def test_fit_threshold_tables_known_gain_and_offsets():
    ctx = ctx_with_dac()
    rows = []
    for code, prev in ((-22, 1), (-10, 1), (10, 0), (22, 0)):
        dc = ctx.dac_dc[1][code]
        rows.append(dict(kind="x", k=1, code=code, previous=prev, dc=dc, thr=1.1 * dc + (2e-3 if prev else -1e-3)))
    for code in (20, 37):
        dc = ctx.dac_dc[2][code]
        rows.append(dict(kind="error", k=2, code=code, previous=1, dc=dc, thr=0.95 * dc + 0.5e-3))
    ctx.thresholds = rows
    lane.fit_threshold_tables(ctx)
    assert ctx.inlane["gain"] == pytest.approx(1.1)
    assert ctx.inlane["offset_one"] == pytest.approx(2e-3)
    assert ctx.inlane["offset_zero"] == pytest.approx(-1e-3)
    assert ctx.inlane["gain_err"] == pytest.approx(0.95)
    assert ctx.dac_step == pytest.approx(1.1 * 2.9e-3)
    worst = max(abs(r["thr"] - r["dc"]) / abs(r["dc"]) for r in rows) * 100
    assert ctx.threshold_error_pct == pytest.approx(worst)
    assert lane.inlane_threshold(ctx, -16, 1) == pytest.approx(1.1 * 2.9e-3 * -16 + 2e-3)


def test_away_from_zero():
    assert lane.away_from_zero(-2) == -5 and lane.away_from_zero(3) == 5
    assert lane.away_from_zero(-17) == -17 and lane.away_from_zero(0) == -5


# plant.json and codes.json

def plant_example():
    return {"corner": "tt", "source": "signoff sim signoff/anirx.toml model --corner tt (commit x)", "ui_ps": 416.667,
            "cursors_mv": [0.1, 172.0, -47.0, 8.0], "main_index": 1, "dac_dfe_mv": [3.0 * c for c in range(-64, 64)],
            "dac_err_mv": [6.0 * c for c in range(-64, 64)], "offsets_mv": [0.5] * 9, "noise_mv_rms": 1.0,
            "sensitivity_mv": 2.5, "cal_short_gain": 0.96, "seed": 1}


def test_write_plant_round_trip(tmp_path):
    path = tmp_path / "plant.json"
    lane.write_plant(str(path), plant_example())
    assert json.loads(path.read_text()) == plant_example()


@pytest.mark.parametrize("key,value", [("cursors_mv", [1.0, float("nan")]), ("dac_dfe_mv", [1.0] * 127),
                                       ("offsets_mv", [0.0] * 8), ("main_index", 4), ("sensitivity_mv", None),
                                       ("corner", None)])
def test_write_plant_refuses_garbled(tmp_path, key, value):
    plant = plant_example()
    if value is None:
        del plant[key]
    else:
        plant[key] = value
    with pytest.raises(lane.BenchError):
        lane.write_plant(str(tmp_path / "plant.json"), plant)


def test_read_codes(tmp_path):
    path = tmp_path / "codes.json"
    done = {"state": "DONE", "cause": "", "slicer": -1, "words": 100, "cp": [-16, -16, -15, -16],
            "cm": [16, 16, 17, 16], "ce": 21, "trim": [0] * 9, "h1_code": -16, "level11": 20.5, "level01": 36.0}
    path.write_text(json.dumps(done))
    assert lane.read_codes(str(path))["cp"] == [-16, -16, -15, -16]
    path.write_text(json.dumps({"state": "FAIL", "cause": "no signal", "slicer": -1}))
    assert lane.read_codes(str(path))["cause"] == "no signal"
    for bad in ({**done, "cp": [1, 2, 3]}, {**done, "ce": 70}, {"cp": [0] * 4}):
        path.write_text(json.dumps(bad))
        with pytest.raises(lane.BenchError):
            lane.read_codes(str(path))
    path.write_text("{not json")
    with pytest.raises(lane.BenchError):
        lane.read_codes(str(path))


# probes of the flop and the mux latch

def square(t, times, start):
    """0 / 1.2 V, starting at START and toggling at each of TIMES."""
    v = np.full(len(t), float(start))
    for x in sorted(times):
        v[t >= x] = 1.2 - v[t >= x][0]
    return v


def flop_waveforms(setup_at=130e-12, hold_at=-50e-12, clock_delay=300e-12):
    """A flop whose capture is clean with data x >= setup_at before its clock, 25 % late up to 20 ps
    short of it, and missed below; likewise for the data's next change y >= hold_at after the clock."""
    t = np.arange(0, 34 * TCK, 1e-12)
    edges = np.arange(30) * TCK
    clock_rises = edges + clock_delay
    pp = np.zeros(len(t))
    for c in clock_rises:
        pp[(t >= c) & (t < c + TCK / 2)] = 1.2
    out = {"time": t, "v(pp)": pp}
    for name, q, offsets, kind in (("ds", "qs", np.linspace(300e-12, -60e-12, 30), "setup"),
                                   ("dh", "qh", np.linspace(150e-12, -150e-12, 30), "hold")):
        changes = clock_rises - offsets if kind == "setup" else clock_rises + offsets
        data = square(t, changes, 0)
        q_toggles, level, held = [], 0, 0
        for c, x in zip(clock_rises, offsets):
            limit = setup_at if kind == "setup" else hold_at
            if x >= limit:
                delay = 80e-12
            elif x >= limit - 20e-12:
                delay = 100e-12
            else:
                delay = None
            if kind == "setup":
                value = np.interp(c + TCK / 2 - 1e-12, t, data) > 0.6 if delay else held
            else:
                before = np.interp(c + x - 1e-12, t, data) > 0.6
                value = before if delay else not before
            if value != held:
                q_toggles.append(c + (delay or 80e-12))
                held = value
        out[f"v({name})"], out[f"v({q})"] = data, square(t, q_toggles, 0)
    return t, out, edges


def test_flop_timing_finds_setup_and_hold():
    t, d, edges = flop_waveforms()
    timing = lane.flop_timing(t, d, edges, 1.2)
    step = 360e-12 / 29
    assert 130e-12 <= timing["setup"] < 130e-12 + step
    assert -50e-12 <= timing["hold"] < -50e-12 + 300e-12 / 29
    t, d, edges = flop_waveforms(setup_at=60e-12, hold_at=20e-12)
    timing = lane.flop_timing(t, d, edges, 1.2)
    assert 60e-12 <= timing["setup"] < 60e-12 + step
    assert 20e-12 <= timing["hold"] < 20e-12 + 300e-12 / 29


def test_flop_timing_without_a_window_fails():
    t, d, edges = flop_waveforms(setup_at=-1.0, hold_at=-1.0)
    with pytest.raises(lane.BenchError):
        lane.flop_timing(t, d, edges, 1.2)


def test_mux_hold_time():
    t = np.arange(0, 32 * TCK, 1e-12)
    edges = np.arange(30) * TCK
    falls = edges + 2 * UI + 250e-12
    clock = np.zeros(len(t))
    for f in falls:
        clock[(t >= f - TCK / 2) & (t < f)] = 1.2
    offsets = np.linspace(100e-12, -400e-12, 30)
    sel = square(t, falls + offsets, 0)
    # the latch keeps the select from before its change when the change comes after fall - 160 ps
    d = np.zeros(len(t))
    for e, f, y in zip(edges, falls, offsets):
        before = np.interp(f + y - 1e-12, t, sel) > 0.6
        kept = before if y >= -160e-12 else not before
        d[(t >= f) & (t < f + TCK)] = 1.2 * kept
    hold = lane.mux_hold_time(t, {"time": t, "v(ckbp)": clock, "v(dsel)": sel, "v(dmx)": d}, edges, 1.2)
    assert -160e-12 <= hold < -160e-12 + 500e-12 / 29
    with pytest.raises(lane.BenchError):
        lane.mux_hold_time(t, {"time": t, "v(ckbp)": clock, "v(dsel)": sel, "v(dmx)": 1.2 - d}, edges, 1.2)


# the AC sweep's figures

def test_cal_short_gain_is_the_ratio_of_the_transfers():
    f = np.arange(1, 241) * 12.5e6
    H = 0.2 * np.exp(-2j * np.pi * f * 9.8e-9) / (1 + 1j * f / 2e9)
    fc = np.arange(1, 61) * 50e6
    Hc = 0.9 * 0.2 * np.exp(-2j * np.pi * fc * 9.8e-9) / (1 + 1j * fc / 2e9)
    assert lane.cal_short_gain(f, H, fc, Hc) == pytest.approx(0.9, rel=1e-3)


def test_screen_eye_on_known_cursors():
    t = np.arange(0, 60e-9, 1e-12)
    peak = 10e-9 + 200e-12
    h = np.zeros(len(t))
    for k, value in ((0, 0.17), (1, -0.04), (2, -0.02), (3, 0.01)):
        h += value * np.exp(-((t - peak - k * UI) / 60e-12) ** 2)
    screen = lane.screen_eye(t, h)
    assert screen["eye"] == pytest.approx(2 * (0.17 - 0.02 - 0.01), abs=2e-3)
    assert screen["h1"] == pytest.approx(-0.04, abs=1e-3)


def test_threshold_codes_span_both_sides():
    class Eye:
        h0, h1 = 0.17, -0.035
    ctx = ctx_with_dac(2.918e-3, 5.826e-3)
    ctx.boost = 6
    ctx.full = {6: {"pda": Eye()}}
    plus, minus, err = lane.threshold_codes(ctx)
    assert plus == [-18, -6] and minus == [6, 18]
    assert err == [23, 35]


# the bus's steady state

class _Ctx:
    pass


def test_check_settled_within_and_beyond_either_side():
    ctx = _Ctx()
    ctx.bus_cm_rest = 0.8392
    lane.check_settled(ctx, "deck", 0.8392 + 4e-3)
    lane.check_settled(ctx, "deck", 0.8392 - 4e-3)
    assert ctx.bus_shift == pytest.approx(4e-3)
    for bad in (0.8392 + 6e-3, 0.8392 - 6e-3):
        with pytest.raises(lane.BenchError):
            lane.check_settled(ctx, "deck", bad)


def test_settle_bus_steps_to_rest_on_a_linear_bus(monkeypatch, tmp_path):
    """A bus whose clocked mean is 0.93 x (start - rest) - 50 mV from rest: the secant settles it
    within the tolerance, and a deck that never moves fails."""
    ctx = _Ctx()
    ctx.bus_cm_rest, ctx.dir = 0.84, str(tmp_path)

    def fake_run(response):
        def run(ctx_, name, text, channel=False):
            start = float(text.split("v(sbus_p)=")[1].split()[0])
            mean = response(start)
            (tmp_path / f"{name}.txt").write_text(f" time v(sbus_p) v(sbus_n)\n0 {mean} {mean}\n1e-9 {mean} {mean}\n")
        return run

    monkeypatch.setattr(lane, "run_spice", fake_run(lambda s: 0.84 + 0.93 * (s - 0.84) - 0.05))
    start = lane.settle_bus(ctx, "deck", ["* body"], -1.0, 1e-9)
    assert 0.84 + 0.93 * (start - 0.84) - 0.05 == pytest.approx(0.84, abs=2e-3)
    assert start > 0.84
    monkeypatch.setattr(lane, "run_spice", fake_run(lambda s: 0.79))
    with pytest.raises(lane.BenchError):
        lane.settle_bus(ctx, "deck", ["* body"], -1.0, 1e-9)
