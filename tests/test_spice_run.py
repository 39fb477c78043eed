"""Running a deck through ngspice (benches/spice.py, run_deck)."""

import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import spice  # noqa: E402

DECK = """* rc step
.include corner.inc
.include rc.inc
V1 in 0 PULSE(0 1 0 1p 1p 1 2)
R1 in out {r}
C1 out 0 1p
.tran 10p 5n
.control
set wr_singlescale
set wr_vecnames
run
wrdata rc.txt v(out)
.endc
.end
"""


@pytest.fixture
def runs(tmp_path, monkeypatch):
    """Two run folders with the same corner include, beside a deck folder."""
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "rc.sp").write_text(DECK)
    monkeypatch.setattr(spice, "DECKS", str(decks))
    folders = []
    for k in range(2):
        run = tmp_path / f"run{k}"
        run.mkdir()
        (run / "corner.inc").write_text("* corner\n.param unused = 0\n")
        folders.append(str(run))
    return folders


def v_out_at(run, t):
    d = spice.read_wrdata(os.path.join(run, "rc.txt"))
    return float(d["v(out)"][d["time"].searchsorted(t)])


def test_rc_step_known_answer(runs):
    spice.run_deck(runs[0], "rc", ".param r = 1k")
    # tau = 1 ns: 1 - exp(-1) at 1 ns; 2 ns would give 0.393
    assert v_out_at(runs[0], 1e-9) == pytest.approx(0.632, abs=0.01)
    spice.run_deck(runs[1], "rc", ".param r = 2k")
    assert v_out_at(runs[1], 1e-9) == pytest.approx(0.393, abs=0.01)


def test_identical_inputs_run_again(runs, tmp_path):
    """Every run starts from nothing: a second folder with identical inputs runs ngspice itself and
    nothing is kept outside the run folders."""
    for run in runs:
        spice.run_deck(run, "rc", ".param r = 1k")
        text = open(os.path.join(run, "rc.log")).read()
        assert "Total iterations" in text or "rc step" in text
    assert sorted(os.listdir(tmp_path)) == ["decks", "run0", "run1"]
    assert not os.path.exists(os.path.join(spice.ROOT, "build", "spice_runs"))


def test_a_missing_include_fails(runs):
    with pytest.raises(spice.BenchError, match="failed"):
        spice.run_deck(runs[0], "rc", ".include gone.inc")


def test_a_missing_deck_fails(runs):
    with pytest.raises(spice.BenchError, match="missing deck"):
        spice.run_deck(runs[0], "nodeck", ".param r = 1k")


def test_a_failed_run_fails(runs):
    with pytest.raises(spice.BenchError, match="failed"):
        spice.run_deck(runs[0], "rc", ".param r = 1k\nR2 out 0 nosuchvalue")


def test_newton_iterations():
    assert spice.newton_iterations("Total iterations = 32578\nTransient timepoints = 7102\n") == 32578
    assert spice.newton_iterations("Transient timepoints = 7102\n") is None
    assert spice.newton_iterations("Total iterations = many\n") is None
