"""Tests of the slicer_trim bench's arithmetic, parsers and control language."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import slicer_trim as st  # noqa: E402

STEP = 3e-3


def ones_for(offset, step=STEP, count=1):
    """A slicer of this offset: ones when the shorted input lies above its threshold."""
    return lambda code: count if offset + code * step < 0 else 0


# trim search

@pytest.mark.parametrize("offset, code", [(10.2e-3, -3), (-10.2e-3, 4), (0.5e-3, 0), (-0.5e-3, 1),
                                          (-187.0e-3, 63), (185.7e-3, -61)])
def test_search_lands_on_the_first_code_above_zero(offset, code):
    assert st.trim_search(ones_for(offset), 1) == code
    assert offset + code * STEP >= 0 > offset + (code - 1) * STEP


def test_search_with_counts_and_a_graded_s_curve():
    # 16 samples a step, ones falling linearly over +-2 mV of threshold
    def ones(code):
        thr = 7.0e-3 + code * STEP
        return int(np.clip(round(16 * (0.5 - thr / 4e-3)), 0, 16))
    code = st.trim_search(ones, 16)
    assert code == -2
    assert ones(code) <= 8 < ones(code - 1)


def test_search_at_the_range_ends():
    low = st.trim_search(ones_for(0.4), 1)
    high = st.trim_search(ones_for(-0.4), 1)
    assert (low, high) == (-63, 64)
    assert not st.in_range(low) and not st.in_range(high)
    assert st.in_range(-62) and st.in_range(63)


def test_search_rejects_a_garbled_count():
    with pytest.raises(st.BenchError):
        st.trim_search(lambda code: 2, 1)
    with pytest.raises(st.BenchError):
        st.trim_search(lambda code: None, 1)
    with pytest.raises(st.BenchError):
        st.trim_search(lambda code: True, 1)


def test_replay_checks_the_deck_asked_the_same_codes():
    asked = []
    code = st.trim_search(lambda c: asked.append(c) or ones_for(-7.7e-3)(c), 1)
    records = [(c, ones_for(-7.7e-3)(c)) for c in asked]
    assert st.replay_search(records, 1) == code == 3
    with pytest.raises(st.BenchError):
        st.replay_search(records[:-1], 1)
    with pytest.raises(st.BenchError):
        st.replay_search(records + [(3, 0)], 1)
    swapped = list(records)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    with pytest.raises(st.BenchError):
        st.replay_search(swapped, 1)


# ramp, raw offset, worst

def test_ramp_threshold_known_answer():
    vin = np.arange(-3, 10) * 1e-3
    assert st.ramp_threshold(vin, vin > 2.3e-3) == pytest.approx(2.5e-3, abs=1e-9)
    assert st.ramp_threshold(vin, vin > -1.7e-3) == pytest.approx(-1.5e-3, abs=1e-9)


def test_ramp_threshold_inside_a_glitch():
    vin = np.arange(-3, 10) * 1e-3
    dec = np.array([0, 0, 0, 0, 1, 0, 1, 1, 1, 1, 1, 1, 1], dtype=bool)
    assert 0.5e-3 <= st.ramp_threshold(vin, dec) <= 2.5e-3


def test_ramp_threshold_fails_without_a_crossing_or_on_bad_input():
    vin = np.arange(-3, 10) * 1e-3
    for dec in (vin > 20e-3, vin > -20e-3, vin < 2.3e-3):
        with pytest.raises(st.BenchError):
            st.ramp_threshold(vin, dec)
    with pytest.raises(st.BenchError):
        st.ramp_threshold(vin[:-1], vin > 2.3e-3)
    with pytest.raises(st.BenchError):
        st.ramp_threshold(vin[::-1], vin[::-1] > 2.3e-3)
    with pytest.raises(st.BenchError):
        st.ramp_threshold(vin, (vin > 2.3e-3).astype(float))
    with pytest.raises(st.BenchError):
        st.ramp_threshold(np.where(vin > 5e-3, np.nan, vin), vin > 2.3e-3)


TAU = 30e-12


def regenerating(vin, threshold, gain=1.0, tau=TAU, delay=90e-12):
    """StrongARM differentials of an ideal latch at the bench's instants after each clock edge."""
    instants = np.arange(0, st.TCK / 2, st.INSTANT)
    growth = np.exp(np.clip(instants - delay, 0, None) / tau) * (instants >= delay)
    return np.clip(gain * (np.asarray(vin)[:, None] - threshold) * growth[None, :], -1.2, 1.2)


@pytest.mark.parametrize("threshold", [0.31e-3, 1.77e-3, 2.96e-3, -0.62e-3])
def test_refined_threshold_known_answer(threshold):
    vin = np.arange(-1, 8, 2) * 1e-3
    found = st.refined_threshold(vin, vin > threshold, regenerating(vin, threshold))
    assert found == pytest.approx(threshold, abs=0.01e-3)


def test_refined_threshold_lies_nearer_the_cycle_that_regenerates_later():
    # 0.2 mV above the lower input and 0.2 mV under the upper one: a swapped ratio lands 1.6 mV off
    vin = np.arange(-1, 8, 2) * 1e-3
    low = st.refined_threshold(vin, vin > 1.2e-3, regenerating(vin, 1.2e-3))
    high = st.refined_threshold(vin, vin > 2.8e-3, regenerating(vin, 2.8e-3))
    assert low == pytest.approx(1.2e-3, abs=0.01e-3)
    assert high == pytest.approx(2.8e-3, abs=0.01e-3)


def test_refined_threshold_takes_a_late_turn():
    # the cycle under the threshold leans towards a one before its latch turns it
    vin = np.arange(-1, 8, 2) * 1e-3
    diff = regenerating(vin, 1.05e-3)
    instants = np.arange(0, st.TCK / 2, st.INSTANT)
    diff[1] += 0.006 * np.exp(-((instants - 250e-12) / 60e-12) ** 2)
    assert st.refined_threshold(vin, vin > 1.05e-3, diff) == pytest.approx(1.05e-3, abs=0.02e-3)


def test_regeneration_times_and_time_constant():
    instants = np.arange(0, st.TCK / 2, st.INSTANT)
    diff = 1e-3 * np.exp(instants / TAU)
    start, tau = st.regeneration(np.clip(diff, -1.2, 1.2))
    assert start == pytest.approx(TAU * np.log(50), abs=0.2e-12)
    assert tau == pytest.approx(TAU, rel=0.01)


def test_refined_threshold_fails_on_bad_input():
    vin = np.arange(-1, 8, 2) * 1e-3
    diff = regenerating(vin, 1.2e-3)
    with pytest.raises(st.BenchError):
        st.refined_threshold(vin, vin > 1.2e-3, diff[:-1])
    garbled = diff.copy()
    garbled[2, 300] = np.nan
    with pytest.raises(st.BenchError):
        st.refined_threshold(vin, vin > 1.2e-3, garbled)
    with pytest.raises(st.BenchError):
        st.refined_threshold(vin, vin > 1.2e-3, 0.01 * diff)
    with pytest.raises(st.BenchError):
        st.refined_threshold(vin, vin > 1.2e-3, -diff)
    glitch = vin > 1.2e-3
    glitch[2] = False
    with pytest.raises(st.BenchError):
        st.refined_threshold(vin, glitch, diff)


def test_raw_offset_takes_the_dac_out():
    assert st.raw_offset(1.5e-3, 7.46e-3) == pytest.approx(-5.96e-3)
    assert st.raw_offset(1.5e-3, -11.83e-3) == pytest.approx(13.33e-3)
    with pytest.raises(st.BenchError):
        st.raw_offset(float("nan"), 1e-3)


def test_worst_magnitude_in_either_order():
    assert st.worst_magnitude([1.5e-3, -3.5e-3, 2.0e-3]) == pytest.approx(3.5e-3)
    assert st.worst_magnitude([2.0e-3, -3.5e-3, 1.5e-3][::-1]) == pytest.approx(3.5e-3)
    assert st.worst_magnitude([-1.0e-3, 4.0e-3]) == pytest.approx(4.0e-3)
    with pytest.raises(st.BenchError):
        st.worst_magnitude([])
    with pytest.raises(st.BenchError):
        st.worst_magnitude([1e-3, float("nan")])


# log parsers

def search_log(final_plus=-3, latch_plus=None):
    lines = []
    for name, offset, step in (("plus", 10.2e-3, STEP), ("minus", -7.7e-3, STEP), ("error", 20.3e-3, 2 * STEP)):
        asked = []
        final = st.trim_search(lambda c: asked.append(c) or ones_for(offset, step)(c), 1)
        for c in asked:
            n = ones_for(offset, step)(c)
            if name == "plus":
                lines.append(f"trim_latch plus {n if latch_plus is None else latch_plus}")
            lines.append(f"trim_step {name} {c} {n} {c * step:.6e}")
        lines.append(f"trim_final {name} {final if name != 'plus' else final_plus}")
    return "\n".join(lines) + "\n"


def test_parse_search_reads_every_slicer():
    records, final, dac = st.parse_search(search_log())
    assert final == {"plus": -3, "minus": 3, "error": -3}
    assert st.replay_search(records["plus"], 1) == -3
    assert len(records["error"]) == len(st.STEPS) + 1
    assert dac["error"][-3] == pytest.approx(-18e-3)
    assert dac["minus"][3] - dac["minus"][2] == pytest.approx(STEP)


def test_parse_search_fails_on_missing_or_garbled_lines():
    text = search_log()
    with pytest.raises(st.BenchError):
        st.parse_search(text.replace("trim_final minus 3\n", ""))
    with pytest.raises(st.BenchError):
        st.parse_search(text.replace("trim_step error 0 0", "trim_step error x 0"))
    with pytest.raises(st.BenchError):
        st.parse_search(text.replace("trim_step minus 0 1 0.000000e+00", "trim_step minus 0 1 nan"))
    with pytest.raises(st.BenchError):
        st.parse_search(text.replace("trim_step minus 0 1 0.000000e+00", "trim_step minus 0 1"))
    with pytest.raises(st.BenchError):
        st.parse_search(search_log(latch_plus=0))
    with pytest.raises(st.BenchError):
        st.parse_search("")


def test_parse_dac():
    dac = st.parse_dac("dac_dc plus -1.1826E-02\ndac_dc minus 1.08151E-02\ndac_dc error 2.03288e-2\n")
    assert dac == {"plus": pytest.approx(-11.826e-3), "minus": pytest.approx(10.8151e-3),
                   "error": pytest.approx(20.3288e-3)}
    with pytest.raises(st.BenchError):
        st.parse_dac("dac_dc plus -1.1826E-02\ndac_dc minus 1.08151E-02\n")


def test_parse_window():
    assert st.parse_window("ramp_window -0.003 0.009 13\n") == (-3e-3, 9e-3, 13)
    for text in ("", "ramp_window -0.003 0.009\n", "ramp_window 0.009 -0.003 13\n",
                 "ramp_window -0.003 0.009 13\nramp_window -0.003 0.009 13\n"):
        with pytest.raises(st.BenchError):
            st.parse_window(text)


def test_ramp_decisions_fail_on_a_truncated_file(tmp_path):
    path = tmp_path / "ramp.txt"
    window = (-1e-3, 7e-3, 5)
    names = ["time", "v(xt.qp)", "v(xt.qm)", "v(e)"]
    names += [n for name, *_ in st.SLICERS for n in st.STRONGARM[name]]
    zeros = " ".join(["0"] * (len(names) - 1))
    path.write_text(" ".join(names) + f"\n0 {zeros}\n")
    with pytest.raises(st.BenchError):
        st.ramp_decisions(str(path), 1.2, window)
    path.write_text(" ".join(names[:-1]) + f"\n0 {zeros[2:]}\n1e-9 {zeros[2:]}\n")
    with pytest.raises(st.BenchError):
        st.ramp_decisions(str(path), 1.2, window)
    path.write_text(" ".join(names) + f"\n0 {zeros}\n1e-9 {zeros}\n")
    with pytest.raises(st.BenchError):
        st.ramp_decisions(str(path), 1.2, window)


# operating point

def test_nodesets_from_the_settling_run_leave_out_the_code_inverters(tmp_path):
    path = tmp_path / "settled.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 1.2\n.ic v(xt.tp_p) = 0.825013\n"
                    ".ic v(xt.xdp_c3b) = 0.71\n.ic v(xt.xdm_c0h) = 0\n.ic v(xe.xd.c6h) = 0.71\n"
                    ".ic v(xe.xd.vc) = 0.712\n.ic v(xt.xsap_cs) = 3.1e-05\n")
    assert st.read_nodesets(str(path)) == [".nodeset v(vdd)=1.2", ".nodeset v(xt.tp_p)=0.825013",
                                           ".nodeset v(xe.xd.vc)=0.712", ".nodeset v(xt.xsap_cs)=3.1e-05"]


def test_nodesets_leave_out_the_ctle_the_bus_the_kit_inner_nodes_and_held_nodes(tmp_path):
    path = tmp_path / "settled.ic"
    path.write_text(".ic v(vdd) = 1.2\n.ic v(cp3) = 1.2\n.ic v(sbus_p) = 0.843\n"
                    ".ic v(xfront.xctle.x1.pb) = 0.549\n.ic v(xfront.xbus.u1) = 1.08\n"
                    ".ic v(xfront.xbias.pb) = 0.571\n.ic v(xfront.xterm.ctap) = 0.6\n"
                    ".ic v(xt.xdp_pl) = 0.539\n.ic v(xt.xrb.dt) = 0\n.ic v(xe.xd.xcp.1) = 0.83\n"
                    ".ic v(xe.xd.s1) = 0.33\n")
    assert st.read_nodesets(str(path), {"vdd", "cp3"}) == [
        ".nodeset v(sbus_p)=0.843", ".nodeset v(xfront.xbias.pb)=0.571",
        ".nodeset v(xfront.xterm.ctap)=0.6", ".nodeset v(xt.xdp_pl)=0.539", ".nodeset v(xe.xd.s1)=0.33"]
    assert len(st.read_nodesets(str(path))) == 7


def test_held_nodes_are_those_of_sources_to_ground():
    held = st.held_nodes(st.netlist(1.2))
    assert {"vdd", "cks", "line", "cal_short", "sel", "cp0", "cm6", "ce3"} <= held
    assert not held & {"in_p", "in_n", "sbus_p", "sbus_n", "ck", "iref", "iunit", "d", "e"}
    assert st.held_nodes("Vrp in_p sbus_p PWL(0 0 1 0)\nvx x 0 DC 1\n* V y 0 DC 1\n") == {"x"}


def test_operating_points_must_converge_from_their_nodesets():
    st.check_operating_points("Doing analysis at TEMP = 27.000000\nTotal iterations = 13\n")
    for note in ("Note: Starting dynamic gmin stepping", "Note: Starting source stepping",
                 "Warning: Dynamic gmin stepping failed"):
        with pytest.raises(st.BenchError):
            st.check_operating_points(f"Doing analysis at TEMP = 27.000000\n{note}\ntrim_final plus 3\n")


def test_nodesets_fail_on_a_missing_or_garbled_file(tmp_path):
    path = tmp_path / "settled.ic"
    with pytest.raises(st.BenchError):
        st.read_nodesets(str(path))
    path.write_text("* Intermediate Transient Solution\n")
    with pytest.raises(st.BenchError):
        st.read_nodesets(str(path))
    for line in (".ic v(vdd) = nan", ".ic v(vdd) = x", ".ic v(vdd) 1.2", "v(vdd) = 1.2"):
        path.write_text(f".ic v(iunit) = 0.32\n{line}\n")
        with pytest.raises(st.BenchError):
            st.read_nodesets(str(path))


# the control language itself, in ngspice, on ideal slicers

def run_stub(tmp_path, offsets, jump_minus=0.0):
    stub = open(os.path.join(HERE, "cases", "slicer_trim_stub.sp")).read()
    params = " ".join(f"offset_{name}={value:.6e}" for name, value in offsets.items())
    t_sample = st.FIRST_EDGE + st.APERTURE - 10e-12
    params += f" jump_minus={jump_minus:.6e} ts={t_sample + 20e-12:.6e} tck={st.TCK:.6e}"
    pulse = f"Vsample smp 0 PULSE(0 1 {t_sample:.6e} 1p 1p 20p {st.TCK:.6e})"
    deck = "\n".join(["* slicer_trim control on ideal slicers", f".param {params}", stub, pulse,
                      "\n".join(st.code_sources()), st.control(1.2), ".end", ""])
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    text = st.run_spice(str(tmp_path), "stub", deck)
    return st.parse_search(text)[:2], text


def test_control_trims_and_ramps_ideal_slicers(tmp_path):
    offsets = {"plus": 10.2e-3, "minus": -7.7e-3, "error": 20.3e-3}
    (records, final), text = run_stub(tmp_path, offsets)
    assert final == {"plus": -3, "minus": 3, "error": -3}
    for name in final:
        assert st.replay_search(records[name], 1) == final[name]
    dac = st.parse_dac(text)
    window = st.parse_window(text)
    # laid out to +9 mV (the error slicer's 6 mV step and 3 mV), ended where all three decide a one
    assert window == (pytest.approx(-1e-3), pytest.approx(3e-3), 3)
    vin, decisions, differentials = st.ramp_decisions(str(tmp_path / "ramp.txt"), 1.2, window)
    steps = {"plus": STEP, "minus": STEP, "error": 2 * STEP}
    for name, offset in offsets.items():
        assert dac[name] == pytest.approx(final[name] * steps[name], abs=1e-6)
        threshold = st.refined_threshold(vin, decisions[name], differentials[name])
        assert threshold == pytest.approx(offset + final[name] * steps[name], abs=0.05e-3)
        assert st.raw_offset(threshold, dac[name]) == pytest.approx(offset, abs=0.05e-3)


def test_control_ramps_past_a_large_step_at_the_major_carry(tmp_path):
    # the -h1 DAC steps 13 mV from code -1 to 0: its threshold at code 0 is 8.7 mV
    offsets = {"plus": 10.2e-3, "minus": -1.3e-3, "error": 20.3e-3}
    (records, final), text = run_stub(tmp_path, offsets, jump_minus=10e-3)
    assert final["minus"] == 0
    low, high, cycles = st.parse_window(text)
    assert high == pytest.approx(9e-3) and cycles == 6
    vin, decisions, differentials = st.ramp_decisions(str(tmp_path / "ramp.txt"), 1.2, (low, high, cycles))
    threshold = st.refined_threshold(vin, decisions["minus"], differentials["minus"])
    assert threshold == pytest.approx(8.7e-3, abs=0.05e-3)
    assert st.parse_dac(text)["minus"] == pytest.approx(10e-3, abs=1e-6)


def test_control_ramps_three_cycles_when_every_threshold_lies_in_the_first_step(tmp_path):
    # trimmed at code 0 to thresholds of +0.3, +0.5 and +0.7 mV: every slicer decides a one at the
    # ramp's second cycle (+1 mV), and the ramp still runs a third
    offsets = {"plus": 0.3e-3, "minus": 0.5e-3, "error": 0.7e-3}
    (records, final), text = run_stub(tmp_path, offsets)
    assert final == {"plus": 0, "minus": 0, "error": 0}
    window = st.parse_window(text)
    assert window == (pytest.approx(-1e-3), pytest.approx(3e-3), 3)
    vin, decisions, differentials = st.ramp_decisions(str(tmp_path / "ramp.txt"), 1.2, window)
    for name, offset in offsets.items():
        threshold = st.refined_threshold(vin, decisions[name], differentials[name])
        assert threshold == pytest.approx(offset, abs=0.05e-3)


def test_control_reaches_the_range_ends(tmp_path):
    (records, final), _ = run_stub(tmp_path, {"plus": 0.3, "minus": -0.3, "error": 0.0021})
    assert (final["plus"], final["minus"], final["error"]) == (-63, 64, 0)
    assert not st.in_range(final["plus"]) and not st.in_range(final["minus"])
