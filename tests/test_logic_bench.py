"""The logic bench's own arithmetic: the case generator, the case checks and the results reader.
No simulation runs here."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "logic"))
sys.path.insert(0, os.path.join(HERE, "cases"))
import logic_cases  # noqa: E402
import make_plant_case  # noqa: E402
import run  # noqa: E402

UI = 400.0
BEST = 1000.0


def pulse(values, first_ui=-2):
    """A pulse through the given cursors at BEST + k UI, k from first_ui."""
    t = np.arange(-1000.0, 8000.0, 5.0)
    knots = BEST + UI * np.arange(first_ui, first_ui + len(values))
    return {"t_ps": t.tolist(), "h_mv": np.interp(t, knots, values).tolist(), "ui_ps": UI,
            "best_instant_ps": BEST, "dac_step_mv": 3.0, "source": "a test pulse", "boost": 7}


def test_cursors_come_from_the_best_instant():
    case, what = make_plant_case.from_pulse(pulse([0.0, 5.0, 100.0, -30.0, 10.0, 0.0]), 1.0, 7.0, 0.9, 0.01)
    assert case["main_index"] == 1
    assert case["cursors_mv"][:4] == pytest.approx([5.0, 100.0, -30.0, 10.0])
    assert case["dac_dfe_mv"][64] == 0.0 and case["dac_dfe_mv"][65] == pytest.approx(3.0)
    assert case["dac_err_mv"][0] == pytest.approx(-384.0)
    assert "a test pulse" in what


def test_a_negative_h1_keeps_its_sign():
    case, _ = make_plant_case.from_pulse(pulse([0.0, 0.0, 100.0, -30.0]), 1.0, 7.0, 0.9, 0.01)
    assert case["main_index"] == 0
    assert case["cursors_mv"][1] == pytest.approx(-30.0)


@pytest.mark.parametrize("key", ["t_ps", "h_mv", "ui_ps", "best_instant_ps", "dac_step_mv"])
def test_pulse_without_a_field_fails(key):
    raw = pulse([0.0, 100.0])
    del raw[key]
    with pytest.raises(ValueError, match=key):
        make_plant_case.from_pulse(raw, 1.0, 7.0, 0.9, 0.01)


def test_pulse_with_a_garbled_time_axis_fails():
    raw = pulse([0.0, 100.0])
    raw["t_ps"] = raw["t_ps"][::-1]
    with pytest.raises(ValueError):
        make_plant_case.from_pulse(raw, 1.0, 7.0, 0.9, 0.01)


def test_plant_json_passes_through_and_a_garbled_one_fails():
    case, _ = make_plant_case.from_pulse(pulse([0.0, 100.0, 20.0]), 1.0, 7.0, 0.9, 0.01)
    case["source"] = "a model run"
    same, what = make_plant_case.from_plant(case)
    assert same == case and "a model run" in what
    del case["dac_err_mv"]
    with pytest.raises(ValueError):
        make_plant_case.from_plant(case)


def test_trim_check_allows_one_code_either_way():
    offsets = [6.0] * 8 + [-12.0]
    good = [-2] * 8 + [2]                         # -6 / 3 and +12 / 6
    assert logic_cases.check_trim(good, offsets, 3.0, 6.0)[0]
    assert logic_cases.check_trim([-3] * 8 + [3], offsets, 3.0, 6.0)[0]
    assert not logic_cases.check_trim([2] * 8 + [2], offsets, 3.0, 6.0)[0]      # sign swapped
    assert not logic_cases.check_trim([-2] * 8 + [4], offsets, 3.0, 6.0)[0]      # error slicer in DFE steps


@pytest.mark.parametrize("wrong", [0, 8])
def test_trim_check_names_a_wrong_slicer_first_or_last(wrong):
    codes = [-2] * 8 + [2]
    codes[wrong] = 10
    ok, text = logic_cases.check_trim(codes, [6.0] * 8 + [-12.0], 3.0, 6.0)
    assert not ok and f"slicer {wrong} " in text


def test_trim_check_fails_on_missing_codes():
    assert not logic_cases.check_trim([-2] * 8, [6.0] * 9, 3.0, 6.0)[0]


def test_h1_check():
    assert logic_cases.check_h1(-16, -16.28)[0]
    assert logic_cases.check_h1(-17, -16.28)[0]
    assert not logic_cases.check_h1(-15, -16.28)[0]
    assert not logic_cases.check_h1(16, -16.28)[0]
    assert not logic_cases.check_h1(-8, -16.28)[0]


def test_codes_must_be_trim_plus_and_minus_h1():
    codes = {"h1_code": -5, "trim": [1, 2, 3, 4, 5, 6, 7, 8, 0],
             "cp": [-4, -3, -2, -1], "cm": [10, 11, 12, 13]}
    assert logic_cases.check_codes_follow_h1(codes)[0]
    swapped = dict(codes, cp=codes["cm"], cm=codes["cp"])
    assert not logic_cases.check_codes_follow_h1(swapped)[0]


RESULTS = """<testsuites><testsuite name="all">
<testcase name="nominal" classname="logic_cases"/>
<testcase name="no_data" classname="logic_cases"><failure message="ended in DONE"/></testcase>
<testcase name="dead_channel" classname="logic_cases"><error message="crashed"/></testcase>
</testsuite></testsuites>"""


def test_results_reader(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    passed = run.read_results(path, ["nominal", "no_data", "dead_channel", "drift"])
    assert passed == {"nominal": True, "no_data": False, "dead_channel": False, "drift": False}


def test_results_reader_fails_on_a_garbled_or_missing_file(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:60])
    with pytest.raises(run.BenchError):
        run.read_results(path, ["nominal"])
    with pytest.raises(FileNotFoundError):
        run.read_results(tmp_path / "none.xml", ["nominal"])


def test_training_sends_through_the_trim_only_when_asked(monkeypatch, tmp_path):
    seen = []

    def simulate(folder, cases, environment):
        seen.append(environment["TRAIN_LIVE"])
        (tmp_path / "codes.json").write_text('{"state": "DONE", "cause": "", "words": 1}')
        return {"train": True}

    monkeypatch.setattr(run, "simulate", simulate)
    run.train(tmp_path, tmp_path / "plant.json", tmp_path / "codes.json")
    run.train(tmp_path, tmp_path / "plant.json", tmp_path / "codes.json", live=True)
    assert seen == ["0", "1"]
