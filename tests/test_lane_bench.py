"""The model and lane benches' own arithmetic (benches/lane.py, benches/bus_steps.py, benches/spice.py
and the model's measurements they call), on signals with known answers. No simulation runs."""
import json
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bus_steps  # noqa: E402
import lane  # noqa: E402
import spice  # noqa: E402
from model import ctle, cursors, link, plant, slicer, timing  # noqa: E402
from model.prbs import prbs7  # noqa: E402
from model.rate import TCK, UI  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# reading ngspice's files

def test_read_wrdata_known_columns(tmp_path):
    path = tmp_path / "x.txt"
    path.write_text(" time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    d = spice.read_wrdata(str(path))
    assert list(d) == ["time", "v(a)", "v(b)"]
    assert d["v(b)"][1] == 4.0


def test_read_wrdata_missing_or_garbled_fails(tmp_path):
    with pytest.raises(spice.BenchError):
        spice.read_wrdata(str(tmp_path / "none.txt"))
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(spice.BenchError):
        spice.read_wrdata(str(bad))
    short = tmp_path / "short.txt"
    short.write_text(" time v(a) v(b)\n0 1\n1e-9 2\n")
    with pytest.raises(spice.BenchError):
        spice.read_wrdata(str(short))


def test_echoed_and_meas_value():
    text = "acop bus_cm 0.8391\nivdd_avg = -9.5e-03\n"
    assert spice.echoed(text, "acop") == {"bus_cm": 0.8391}
    assert spice.meas_value(text, "ivdd_avg") == -9.5e-3
    with pytest.raises(spice.BenchError):
        spice.meas_value(text, "other")


# alignment and comparison

def test_compare_aligns_once_and_counts_each_error():
    sent = prbs7(300)
    stream = np.concatenate((np.zeros(11, dtype=int), sent[:280]))
    stream[11 + 100] ^= 1
    stream[11 + 200] ^= 1
    errors, lag = link.compare(stream, sent, 16, 254)
    assert (errors, lag) == (2, -11)


def test_compare_too_short_and_garbled():
    sent = prbs7(300)
    assert link.compare(sent[:100], sent, 16, 254) == (None, None)
    with pytest.raises(ValueError):
        link.compare(sent, sent, 100, 254)


def test_demux_stream_reads_before_each_rising_edge():
    t = np.arange(0, 20e-9, 1e-12)
    clk = np.where((t % 3.333e-9) > 1.667e-9, 1.2, 0.0)
    words = [[1, 0, 1, 1, 0, 0, 0, 1], [0, 1, 1, 0, 1, 0, 1, 0]]
    rises = timing.crossings(t, clk, 0.6, True)
    q = [np.zeros(len(t)) for _ in range(8)]
    for j, r in enumerate(rises):
        word = words[j % 2]
        held = (t > r - 1.0e-9) & (t <= r)
        for i in range(8):
            q[i][held] = 1.2 * word[i]
    stream = link.demux_stream(t, q, clk, 0.6)
    assert list(stream[:16]) == words[0] + words[1]
    with pytest.raises(ValueError):
        link.demux_stream(t, q, np.zeros(len(t)), 0.6)


# clocks

def test_bench_clock_places_its_first_edge():
    """bench_clock's sine, as benches/decks/parts.sp writes it, starts low and rises through vdd / 2
    at FIRST, and its inverters run from the bench's own supply."""
    text = open(os.path.join(spice.DECKS, "parts.sp")).read()
    body = text.split(".subckt bench_clock")[1].split(".ends")[0]
    source = body.split("SIN(")[1].split(")\n")[0]
    vdd, first = 1.2, 1e-9
    args = re.findall(r"\{[^}]*\}|\S+", source)
    vo, va, freq, td, theta, phase = (eval(x.strip("{}"), {"vdd": vdd, "first": first}) for x in args)
    t = np.linspace(0, 3e-9, 30001)
    v = np.where(t < td, vo + va * np.sin(np.radians(phase)),
                 vo + va * np.sin(2 * np.pi * freq * (t - td) + np.radians(phase)))
    assert (theta, v[0]) == (0, pytest.approx(0.0))
    assert timing.crossings(t, v, vdd / 2, True)[0] == pytest.approx(first, abs=1e-12)
    assert "vddb" in body and " vdd " not in body


def test_bench_clocks_place_phase_k_k_ui_after_first():
    text = open(os.path.join(spice.DECKS, "parts.sp")).read()
    body = text.split(".subckt bench_clocks")[1].split(".ends")[0]
    first = 1e-9
    placed = {}
    for line in body.splitlines()[1:]:
        m = re.fullmatch(r"xck(\d) ck(\d) vddb vss bench_clock first=\{(.+)\}", line.strip())
        assert m and m.group(1) == m.group(2), line
        placed[int(m.group(1))] = eval(m.group(3), {"first": first})
    assert placed == {k: pytest.approx(first + k * UI, abs=1e-18) for k in range(4)}


def test_smooth_steps_reach_each_level():
    line = spice.smooth_steps("x", "n 0", 0.0, [(1e-9, 0.45), (2e-9, -0.45), (3e-9, -0.45)], 60e-12)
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
    up = timing.crossings(t, v, 0.0, True)
    down = timing.crossings(t, v, 0.0, False)
    assert up[0] == pytest.approx(2e-9, abs=1e-13)
    assert down[0] == pytest.approx(1e-9, abs=1e-13)
    d = timing.crossing_delays(t, v, 0.5, True, [0.0, 2e-9])
    assert d == pytest.approx([2e-9 / 12, 2e-9 / 12], abs=1e-12)


def test_sampled_where_is_the_mean_delay_after_the_bench_edges():
    t = np.arange(0, 40e-9, 1e-12)
    delay = 93e-12
    clk = np.where(((t - delay) % TCK) < TCK / 2, 1.2, 0.0)
    assert timing.sampled_where(t, clk, 0.6, 0.0, (1e-9, 39e-9)) == pytest.approx(delay, abs=1.5e-12)
    with pytest.raises(ValueError):
        timing.sampled_where(t, clk, 0.6, 0.0, (1e-9, 3e-9))


# capture slacks and margins

def test_capture_slacks_pick_the_least_either_order():
    t = np.arange(0, 12e-9, 1e-12)
    clock = np.where((t % 2e-9) < 1e-9, 0.0, 1.2)
    # data changes 300 ps before the rise at 1 ns and 100 ps after it; 200 ps before and 400 ps after the rise at 3 ns
    data = np.zeros(len(t))
    for lo, hi in ((0.7e-9, 1.1e-9), (2.8e-9, 3.4e-9)):
        data[(t >= lo) & (t < hi)] = 1.2
    setup, hold = timing.capture_slacks(t, data, clock, 0.6, 0.5e-9)
    assert setup == pytest.approx(0.2e-9, abs=2e-12)
    assert hold == pytest.approx(0.1e-9, abs=2e-12)
    swapped = np.zeros(len(t))
    for lo, hi in ((0.8e-9, 1.4e-9), (2.7e-9, 3.1e-9)):
        swapped[(t >= lo) & (t < hi)] = 1.2
    setup, hold = timing.capture_slacks(t, swapped, clock, 0.6, 0.5e-9)
    assert setup == pytest.approx(0.2e-9, abs=2e-12)
    assert hold == pytest.approx(0.1e-9, abs=2e-12)


def test_capture_slacks_without_a_clock():
    t = np.arange(0, 2e-9, 1e-12)
    assert timing.capture_slacks(t, np.zeros(len(t)), np.zeros(len(t)), 0.6, 0.0) == (None, None)


def test_arrival_at_interpolates_on_log_input_and_holds_outside():
    curve = [(0.032, 500e-12, True, 400e-12), (0.008, 600e-12, True, 480e-12), (0.002, 700e-12, True, 560e-12)]
    assert slicer.arrival_at(curve, 0.004, 1) == pytest.approx(650e-12)
    assert slicer.arrival_at(curve, 0.1, 1) == pytest.approx(500e-12)
    assert slicer.arrival_at(curve, 0.016, 3) == pytest.approx(440e-12)
    late = [(0.032, 500e-12, True, 400e-12), (0.001, np.inf, False, np.inf)]
    assert slicer.arrival_at(late, 0.0005, 1) == np.inf


def test_sensitivity_brackets_or_takes_the_smallest():
    curve = [(0.016, 600e-12, True, 0), (0.004, 700e-12, True, 0), (0.001, 900e-12, False, 0)]
    s = slicer.sensitivity_of(curve, 800e-12)
    assert s == pytest.approx(np.exp(np.log(0.001) + 0.5 * np.log(4)))
    reversed_curve = list(reversed(curve))
    assert slicer.sensitivity_of(reversed_curve, 800e-12) == pytest.approx(s)
    assert slicer.sensitivity_of(curve, 1e-9) == 0.001
    with pytest.raises(ValueError):
        slicer.sensitivity_of(curve, 500e-12)


# the demux as its file has it

def test_parse_demux_finds_the_retimer_of_d0():
    ports, flops = spice.parse_demux(os.path.join(lane.ROOT, "circuits", "demux.sp"))
    assert ports[:4] == ["ck0", "ck1", "ck2", "ck3"]
    flop, phase, edge = spice.retimer_of(ports, flops)
    assert flop["d"] == "d0" and edge == "rising"
    assert phase == 2


def test_parse_demux_garbled(tmp_path):
    path = tmp_path / "demux.sp"
    path.write_text(".subckt demux ck0 d0 vdd vss\nXA d0 q0 c0p c0n vdd vss demux_dff\n.ends demux\n")
    ports, flops = spice.parse_demux(str(path))
    with pytest.raises(spice.BenchError):
        spice.retimer_of(ports, flops)
    path.write_text("* nothing here\n")
    with pytest.raises(spice.BenchError):
        spice.parse_demux(str(path))


# the symbol response's fit

def test_lstsq_cursors_recovers_known_cursors():
    bits = 2 * prbs7(200) - 1
    h_true = np.array([[0.003, 0.004], [0.17, 0.15], [-0.035, -0.03], [-0.015, -0.01]])
    first, lo, hi = 20, 20, 23
    rows = []
    for n in range(first, first + 64):
        m = n - np.arange(lo, hi + 1)
        rows.append(0.002 + np.where(m >= 0, bits[np.clip(m, 0, None)], 0.0) @ h_true)
    h, c, resid = cursors.lstsq_cursors(np.array(rows), bits, first, lo, hi)
    assert np.allclose(h, h_true, atol=1e-12)
    assert np.allclose(c, 0.002) and resid < 1e-12


def test_lstsq_cursors_garbled():
    bits = 2 * prbs7(50) - 1
    with pytest.raises(ValueError):
        cursors.lstsq_cursors(np.full((10, 2), np.nan), bits, 5, 5, 7)
    with pytest.raises(ValueError):
        cursors.lstsq_cursors(np.zeros((60, 2)), bits, 5, 5, 7)


def test_couplings_forward_and_back():
    t = np.arange(0, 20e-6, 1e-9)
    step = np.ones(len(t))
    y = ctle.apply_couplings(t, step, [1e5])
    assert y[len(t) // 4] == pytest.approx(np.exp(-2 * np.pi * 1e5 * t[len(t) // 4]), rel=1e-3)
    u = np.exp(-((t - 2e-6) / 0.3e-6) ** 2)
    back = ctle.remove_couplings(t, ctle.apply_couplings(t, u, [2e5, 5e5]), [2e5, 5e5])
    assert np.max(np.abs(back - u)) < 1e-3


def test_coupling_corners_spreads_a_repeated_corner():
    f = np.geomspace(1e3, 5e6, 80)
    jf = 1j * f
    H = 0.14 * np.exp(-2j * np.pi * f * 9.8e-9)
    for fc in (14e3, 223e3, 223e3, 223e3):
        H = H * (jf / fc) / (1 + jf / fc)
    corners = ctle.coupling_corners(f, H)
    assert len(corners) == 4
    assert corners[0] == pytest.approx(14e3, rel=0.01)
    assert np.min(np.diff(np.log(corners))) >= np.log(1.01) - 1e-9
    assert np.exp(np.mean(np.log(corners[1:]))) == pytest.approx(223e3, rel=0.01)


# thresholds

TABLE_OF_PHASE = (0, 2, 2, 2)


def inlane_rows(gain=1.1, offsets=None, codes=(-5, 5)):
    """Rows as the thresholds deck gives them: phase 0's +h1 slicer after a one and -h1 slicer after
    a zero, phase 2's both after either bit, and the error slicer at two levels."""
    offsets = offsets or {0: (2e-3, -1e-3), 2: (0.5e-3, 0.2e-3)}
    rows = []
    plan = {0: [(codes[0], 1), (codes[1], 0)], 2: [(codes[0], 1), (codes[1], 0), (codes[1], 1), (codes[0], 0)]}
    for k, targets in plan.items():
        for code, prev in targets:
            dc = 2.9e-3 * code
            rows.append(("dfe", k, dc, gain * dc + offsets[k][0 if prev else 1], prev))
    for code, prev in ((26, 1), (37, 0)):
        dc = 5.8e-3 * code
        rows.append(("error", 0, dc, 0.95 * dc + 0.5e-3, prev))
    return rows


def test_fit_inlane_a_table_a_phase_where_the_phases_differ():
    rows = inlane_rows()
    table = slicer.fit_inlane(rows, TABLE_OF_PHASE, 0.5e-3)
    assert table.gain == pytest.approx(1.1)
    assert table.offsets[0] == pytest.approx((2e-3, -1e-3))
    for k in (1, 2, 3):
        assert table.offsets[k] == pytest.approx((0.5e-3, 0.2e-3))
    assert not table.shared()
    assert table.gain_err == pytest.approx(0.95)
    assert table.offset_err == pytest.approx(0.5e-3)
    worst = max(rows, key=lambda r: abs(r[3] - r[2]) / abs(r[2]))
    assert table.error_pct == pytest.approx(abs(worst[3] - worst[2]) / abs(worst[2]) * 100)
    assert table.worst == worst
    assert table.dfe(2.9e-3 * -16, 1, 0) == pytest.approx(1.1 * 2.9e-3 * -16 + 2e-3)
    assert table.dfe(2.9e-3 * -16, 1, 3) == pytest.approx(1.1 * 2.9e-3 * -16 + 0.5e-3)
    assert table.dfe(2.9e-3 * 16, 0, 1) == pytest.approx(1.1 * 2.9e-3 * 16 + 0.2e-3)


def test_fit_inlane_one_table_where_the_phases_agree_within_the_resolution():
    rows = inlane_rows(offsets={0: (1.0e-3, 0.3e-3), 2: (1.3e-3, 0.1e-3)})
    table = slicer.fit_inlane(rows, TABLE_OF_PHASE, 0.5e-3)
    assert table.shared()
    # one offset a previous bit, between the phases' own
    assert 1.0e-3 < table.offsets[0][0] < 1.3e-3 and 0.1e-3 < table.offsets[2][1] < 0.3e-3
    assert slicer.fit_inlane(rows, TABLE_OF_PHASE, 0.1e-3).offsets[0] == pytest.approx((1.0e-3, 0.3e-3))


def test_fit_inlane_refuses_what_it_cannot_fit():
    rows = inlane_rows()
    with pytest.raises(ValueError):                      # no gain: each phase and bit at one DAC value
        slicer.fit_inlane([r for r in rows if not (r[1] == 2 and r[0] == "dfe" and r[2] * (1 if r[4] else -1) > 0)],
                          TABLE_OF_PHASE, 0.5e-3)
    with pytest.raises(ValueError):                      # phase 0 without a row after a zero
        slicer.fit_inlane([r for r in rows if not (r[1] == 0 and r[0] == "dfe" and not r[4])], TABLE_OF_PHASE, 0.5e-3)
    with pytest.raises(ValueError):                      # one error row
        slicer.fit_inlane([r for r in rows if r[0] == "dfe"] + rows[-1:], TABLE_OF_PHASE, 0.5e-3)
    with pytest.raises(ValueError):
        slicer.fit_inlane(rows + [("dfe", 0, 0.05, float("nan"), 1)], TABLE_OF_PHASE, 0.5e-3)
    with pytest.raises(ValueError):
        slicer.fit_inlane(rows + [("level", 0, 0.1, 0.1, 1)], TABLE_OF_PHASE, 0.5e-3)
    with pytest.raises(ValueError):                      # phase 1 measured nowhere
        slicer.fit_inlane(rows, (0, 1, 2, 2), 0.5e-3)
    with pytest.raises(ValueError):
        slicer.fit_inlane(rows, (0, 2, 2), 0.5e-3)


def test_threshold_from_servo_gap_and_band():
    # consistent decisions: the middle of the gap between the highest zero and the lowest one
    x = np.array([14.4, 6.4, 11.2, 14.1, 15.8, 14.9, 15.3]) * 1e-3
    assert slicer.threshold_from_servo(x, x > 15.0e-3) == pytest.approx(15.1e-3)
    # a threshold that follows the last decision: zeros up to 15.7, ones down to 12.6
    x = np.array([15.74, 25.07, 19.56, 16.40, 14.18, 13.27, 12.62]) * 1e-3
    dec = np.array([0, 1, 1, 1, 1, 1, 1])
    assert slicer.threshold_from_servo(x, dec) == pytest.approx(0.5 * (15.74 + 12.62) * 1e-3)
    with pytest.raises(ValueError):
        slicer.threshold_from_servo(x[1:], dec[1:])
    with pytest.raises(ValueError):
        slicer.threshold_from_servo(x, dec[:-1])
    with pytest.raises(ValueError):
        slicer.threshold_from_servo(np.full(7, np.nan), dec)


def test_pair_codes_nearest_zero_and_apart():
    assert slicer.pair_codes([-17, -5], [5, 17]) == (-5, 5)
    assert slicer.pair_codes([-8, 5], [-5, 8]) == (5, -5)
    assert slicer.pair_codes([-12, -5], [-5, 12]) == (-5, 12)
    with pytest.raises(ValueError):
        slicer.pair_codes([-5], [-5, 2])


def test_threshold_plan_holds_one_code_a_slicer_and_both_levels_on_phase_0():
    plan = lane.threshold_plan([-17, -5], [5, 17], [26, 37])
    assert sorted(plan) == [0, 2] and len(plan[0]) == len(plan[2]) == 4
    for k, targets in plan.items():
        for kind, code in (("plus", -5), ("minus", 5)):
            assert {c for kd, _, c, _, _ in targets if kd == kind} == {code}
    assert [(kd, c, b) for kd, _, c, _, b in plan[0] if kd == "error"] == [("error", 26, 1), ("error", 37, 0)]
    assert [(kd, b) for kd, _, _, _, b in plan[2]] == [("plus", 1), ("minus", 0), ("minus", 1), ("plus", 0)]
    # each phase's slicers used as the lane uses them: +h1 after a one, -h1 after a zero
    for k in (0, 2):
        assert [(kd, b) for kd, _, _, _, b in plan[k][:2]] == [("plus", 1), ("minus", 0)]


def test_applied_thresholds_and_plant_offsets_take_each_phase_s_table():
    table = slicer.fit_inlane(inlane_rows(), TABLE_OF_PHASE, 0.5e-3)
    dac = lane.Dac({}, {1: {c: 2.9e-3 * c for c in range(-64, 64)}, 2: {c: 5.8e-3 * c for c in range(-64, 64)}},
                   2.9e-3)
    codes = {"cp": [-10, -10, -10, -10], "cm": [10, 10, 10, 10]}
    applied = lane.applied_thresholds(table, dac, codes)
    assert applied[0] == pytest.approx((1.1 * -29e-3 + 2e-3, 1.1 * 29e-3 - 1e-3))
    for k in (1, 2, 3):
        assert applied[k] == pytest.approx((1.1 * -29e-3 + 0.5e-3, 1.1 * 29e-3 + 0.2e-3))
    full = type("Full", (), {"response": type("R", (), {"cursors": lambda self, t: (np.array([0, 1]),
                                                                                 np.array([0.18, -0.03]))})(),
                             "instant": 0.0})()
    sense = type("Sense", (), {"sensitivity": 0.5e-3})()
    ac = bus_steps.Ac(0.84, (), {}, 0.95, 6)
    bench = lane.Bench("", "tt", 1.2, "model", "")
    plant_params = lane.plant_parameters(bench, full, table, dac, sense, ac)
    assert plant_params["offsets_mv"] == pytest.approx([2.0, 0.5, 0.5, 0.5, -1.0, 0.2, 0.2, 0.2, 0.5])
    plant.check_params(plant_params)


def test_bit_weights_known_dac_and_a_misfit():
    weights = [3e-3 * 2 ** i for i in range(6)] + [-0.192]
    weights[4] *= 0.5
    words = [0, 1, 2, 4, 8, 16, 32, -64, -1, 63, -33, 31, -43, 42]
    out = {c: 0.01 + sum(w for w, b in zip(weights, slicer.bits_of_code(c)) if b) for c in words}
    fit = slicer.bit_weights(out)
    assert fit.weights == pytest.approx(weights)
    assert fit.residual < 1e-12
    assert fit(5) == pytest.approx(0.01 + weights[0] + weights[2])
    assert fit(-64) == pytest.approx(0.01 - 0.192)
    assert fit.table()[64 + 16] == pytest.approx(0.01 + weights[4])
    out[63] += 1e-3
    assert slicer.bit_weights(out).residual > 3e-4
    with pytest.raises(ValueError):
        slicer.bit_weights({c: v for c, v in out.items() if c != 16})
    with pytest.raises(ValueError):
        slicer.bit_weights({**out, 64: 0.0})


def test_away_from_zero():
    assert slicer.away_from_zero(-2) == -5 and slicer.away_from_zero(3) == 5
    assert slicer.away_from_zero(-17) == -17 and slicer.away_from_zero(0) == -5


# plant.json and codes.json

def test_read_codes(tmp_path):
    path = tmp_path / "codes.json"
    done = {"state": "DONE", "cause": "", "slicer": -1, "words": 100, "cp": [-16, -16, -15, -16],
            "cm": [16, 16, 17, 16], "ce": 21, "trim": [0] * 9, "h1_code": -16, "level11": 20.5, "level01": 36.0}
    path.write_text(json.dumps(done))
    assert plant.read_codes(str(path))["cp"] == [-16, -16, -15, -16]
    path.write_text(json.dumps({"state": "FAIL", "cause": "no signal", "slicer": -1}))
    assert plant.read_codes(str(path))["cause"] == "no signal"
    for bad in ({**done, "cp": [1, 2, 3]}, {**done, "ce": 70}, {"cp": [0] * 4}):
        path.write_text(json.dumps(bad))
        with pytest.raises(ValueError):
            plant.read_codes(str(path))
    path.write_text("{not json")
    with pytest.raises(ValueError):
        plant.read_codes(str(path))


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
    found = timing.flop_timing(t, d, edges, 1.2)
    step = 360e-12 / 29
    assert 130e-12 <= found["setup"] < 130e-12 + step
    assert -50e-12 <= found["hold"] < -50e-12 + 300e-12 / 29
    t, d, edges = flop_waveforms(setup_at=60e-12, hold_at=20e-12)
    found = timing.flop_timing(t, d, edges, 1.2)
    assert 60e-12 <= found["setup"] < 60e-12 + step
    assert 20e-12 <= found["hold"] < 20e-12 + 300e-12 / 29


def test_flop_timing_without_a_window_fails():
    t, d, edges = flop_waveforms(setup_at=-1.0, hold_at=-1.0)
    with pytest.raises(ValueError):
        timing.flop_timing(t, d, edges, 1.2)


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
    hold = timing.mux_hold_time(t, {"time": t, "v(ckbp)": clock, "v(dsel)": sel, "v(dmx)": d}, edges, 1.2)
    assert -160e-12 <= hold < -160e-12 + 500e-12 / 29
    with pytest.raises(ValueError):
        timing.mux_hold_time(t, {"time": t, "v(ckbp)": clock, "v(dsel)": sel, "v(dmx)": 1.2 - d}, edges, 1.2)


# the AC sweep's figures

def test_cal_short_gain_is_the_ratio_of_the_transfers():
    f = np.arange(1, 241) * 12.5e6
    H = 0.2 * np.exp(-2j * np.pi * f * 9.8e-9) / (1 + 1j * f / 2e9)
    fc = np.arange(1, 61) * 50e6
    Hc = 0.9 * 0.2 * np.exp(-2j * np.pi * fc * 9.8e-9) / (1 + 1j * fc / 2e9)
    assert ctle.cal_short_gain(f, H, fc, Hc) == pytest.approx(0.9, rel=1e-3)


def test_screen_eye_on_known_cursors():
    t = np.arange(0, 60e-9, 1e-12)
    peak = 10e-9 + 200e-12
    h = np.zeros(len(t))
    for k, value in ((0, 0.17), (1, -0.04), (2, -0.02), (3, 0.01)):
        h += value * np.exp(-((t - peak - k * UI) / 60e-12) ** 2)
    screen = ctle.screen_eye(t, h)
    assert screen["eye"] == pytest.approx(2 * (0.17 - 0.02 - 0.01), abs=2e-3)
    assert screen["h1"] == pytest.approx(-0.04, abs=1e-3)


def test_threshold_codes_span_both_sides():
    class Eye:
        h0, h1 = 0.17, -0.035

    class Full:
        pda = Eye()

    plus, minus, err = slicer.threshold_codes(Full.pda.h0, Full.pda.h1, 2.918e-3, 5.826e-3)
    assert plus == [-18, -6] and minus == [6, 18]
    assert err == [23, 35]


# the bus's steady state

def test_check_settled_within_and_beyond_either_side():
    assert bus_steps.check_settled("deck", 0.8392 + 4e-3, 0.8392) == pytest.approx(4e-3)
    assert bus_steps.check_settled("deck", 0.8392 - 4e-3, 0.8392) == pytest.approx(4e-3)
    for bad in (0.8392 + 6e-3, 0.8392 - 6e-3):
        with pytest.raises(spice.BenchError):
            bus_steps.check_settled("deck", bad, 0.8392)


def test_settle_moves_the_start_by_the_shift_over_the_slope(monkeypatch, tmp_path):
    bench = spice.Bench(str(tmp_path), "tt", 1.2, "model", "")
    ac = bus_steps.Ac(0.84, (), {}, 0.95, 6)
    pins = bus_steps.Pins(50e-15, 20e-15, 10e-15, 7e-15, 250e-12)
    monkeypatch.setattr(bus_steps, "run", lambda *args: "bus_mean = 8.1e-01\n")
    start = bus_steps.step_settle(bench, ac, pins)
    assert start == pytest.approx(0.84 + 0.03 / bus_steps.SETTLE_SLOPE)
    monkeypatch.setattr(bus_steps, "run", lambda *args: "no measure\n")
    with pytest.raises(spice.BenchError):
        bus_steps.step_settle(bench, ac, pins)


def test_phase_load_counts_what_a_deck_holds():
    pins = bus_steps.Pins(pair=50e-15, strongarm=20e-15, mux=10e-15, demux=7e-15, delay=250e-12)
    assert pins.load() == pytest.approx(bus_steps.SPINE + 50e-15 + 20e-15 + 7e-15)
    assert pins.load(strongarms=3) == pytest.approx(bus_steps.SPINE + 50e-15 - 40e-15 + 7e-15)
    assert pins.load(strongarms=1, pair=True) == pytest.approx(bus_steps.SPINE + 7e-15)
    assert pins.load(mux=True, demux=True) == pytest.approx(bus_steps.SPINE + 20e-15 + 40e-15)
    with pytest.raises(spice.BenchError):
        bus_steps.Pins(pair=10e-15, strongarm=80e-15, mux=1e-15, demux=7e-15, delay=0).load(strongarms=3, pair=True)


# deck parts

def test_nrz_sources_rest_mid_then_swing():
    text = spice.nrz_sources([1, 0, 1], 1e-9)
    p, n = [line.replace("\n+", " ") for line in text.split("\nBtxn")]
    expr = p.split("V = ")[1].replace("\n+", " ")

    def value(t):
        return eval(expr.replace("time", repr(t)).replace("tanh", "np.tanh"))

    assert value(0.5e-9) == pytest.approx(0.6)
    assert value(1e-9 + UI / 2) == pytest.approx(0.6 + spice.TX_SWING, abs=1e-3)
    assert value(1e-9 + 1.5 * UI) == pytest.approx(0.6 - spice.TX_SWING, abs=1e-3)
    assert "txe_n" in n


def test_code_sources_twos_complement():
    lines = spice.code_sources([f"c{i}" for i in range(7)], -3, 1.2).splitlines()
    levels = [float(line.split()[-1]) for line in lines]
    assert levels == [1.2, 0, 1.2, 1.2, 1.2, 1.2, 1.2]
    assert spice.code_sources(["a", "b"], 2, 1.0).splitlines() == ["Va a 0 DC 0", "Vb b 0 DC 1.0"]


def test_params_lines():
    assert spice.params(a=1, b=2.5e-12) == ".param a = 1\n.param b = 2.5e-12"


# the slicer pair at fixed codes

def test_static_pair_from_the_schematic():
    lines = spice.subckt_text(os.path.join(lane.ROOT, "circuits", "slicer_pair.sp"), "slicer_pair")
    text, removed = spice.static_pair(lines)
    assert removed == 2
    assert "slicer_dac" not in text and text.count("bench_thr") == 2
    assert text.splitlines()[0].split()[1:11] == ["slicer_pair_static", "in_p", "in_n", "ck", "sel", "frc_en",
                                                  "frc_sel", "d", "vdd", "vss"]


def test_static_pair_from_an_extraction():
    lines = spice.subckt_text(os.path.join(CASES, "static_pair_extracted.spice"), "slicer_pair")
    text, removed = spice.static_pair(lines)
    body = text.splitlines()
    names = {line.split()[0] for line in body[1:-1]}
    # the DAC's sink, switch, inverter and MIM, its dividers and its wire to the clock go
    assert removed == 3
    assert {"X1", "X2", "X3", "X4", "X5", "X6", "Cw2"}.isdisjoint(names)
    # the StrongARM device, the wire on the threshold net and the shorted dummy stay
    assert {"X10", "Cw1", "X33"} <= names
    assert "cp0" not in body[0] and "iunit" not in body[0]


def test_static_pair_garbled():
    with pytest.raises(spice.BenchError):
        spice.static_pair(None)
    with pytest.raises(spice.BenchError):
        spice.static_pair([".subckt slicer_pair in_p in_n d vdd vss", "X1 d in_p vss vss sg13_lv_nmos w=1u l=1u",
                           ".ends"])


def test_run_deck_without_its_deck_fails(tmp_path):
    with pytest.raises(spice.BenchError):
        spice.run_deck(str(tmp_path), "no_such_deck", "")
