"""Reuse of an earlier ngspice run whose inputs were identical (benches/spice.py)."""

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
def rig(tmp_path, monkeypatch):
    """Two run folders beside a deck folder, and a fresh store."""
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "rc.sp").write_text(DECK)
    models = tmp_path / "models.lib"
    models.write_text("* models\n.lib typ\n.param scale = 1\n.endl typ\n")
    monkeypatch.setattr(spice, "DECKS", str(decks))
    monkeypatch.setattr(spice, "REUSE", str(tmp_path / "store"))
    runs = []
    for k in range(2):
        run = tmp_path / f"run{k}"
        run.mkdir()
        # the cells' comment line names the bench, and the folder differs
        (run / "cells.spice").write_text(f"* The cells of bench b{k}\n.param unused = 0\n")
        (run / "corner.inc").write_text(f".lib {models} typ\n.include {run / 'cells.spice'}\n")
        runs.append(str(run))
    return runs, models


def v_out_at(run, t):
    d = spice.read_wrdata(os.path.join(run, "rc.txt"))
    return float(d["v(out)"][d["time"].searchsorted(t)])


def test_identical_inputs_take_the_first_runs_outputs(rig, capsys):
    runs, _ = rig
    spice.run_deck(runs[0], "rc", ".param r = 1k")
    spice.run_deck(runs[1], "rc", ".param r = 1k")
    err = capsys.readouterr().err
    assert err.count("inputs identical") == 1
    # tau = 1 ns: 1 - exp(-1) at 1 ns
    assert v_out_at(runs[1], 1e-9) == pytest.approx(0.632, abs=0.01)
    assert open(os.path.join(runs[0], "rc.txt")).read() == open(os.path.join(runs[1], "rc.txt")).read()


def test_a_changed_parameter_or_included_file_runs_again(rig, capsys):
    runs, models = rig
    spice.run_deck(runs[0], "rc", ".param r = 1k")
    spice.run_deck(runs[1], "rc", ".param r = 2k")
    assert v_out_at(runs[1], 1e-9) == pytest.approx(0.393, abs=0.01)
    models.write_text("* models\n.lib typ\n.param scale = 2\n.endl typ\n")
    spice.run_deck(runs[1], "rc", ".param r = 1k")
    assert "inputs identical" not in capsys.readouterr().err


def test_digest_follows_content_not_place(rig):
    runs, _ = rig
    for run in runs:
        with open(os.path.join(run, "x.sp"), "w") as f:
            f.write("* title\n.include corner.inc\n.end\n")
    assert spice.input_digest(runs[0], "x.sp") == spice.input_digest(runs[1], "x.sp")
    with open(os.path.join(runs[1], "cells.spice"), "a") as f:
        f.write(".param more = 1\n")
    assert spice.input_digest(runs[0], "x.sp") != spice.input_digest(runs[1], "x.sp")


def test_a_missing_included_file_fails(rig):
    runs, _ = rig
    with open(os.path.join(runs[0], "x.sp"), "w") as f:
        f.write("* title\n.include nowhere.inc\n.end\n")
    with pytest.raises(spice.BenchError, match="missing"):
        spice.input_digest(runs[0], "x.sp")
    with pytest.raises(spice.BenchError, match="missing"):
        spice.run_deck(runs[0], "rc", ".include gone.inc")


def test_lib_section_lines_are_not_files(tmp_path):
    lib = tmp_path / "m.lib"
    lib.write_text(".LIB mos_tt\n  .include inner.lib\n.ENDL mos_tt\n")
    (tmp_path / "inner.lib").write_text(".param a = 1\n")
    first = spice.deck_digest(str(lib))
    (tmp_path / "inner.lib").write_text(".param a = 2\n")
    assert spice.deck_digest(str(lib)) != first


def test_a_failed_run_is_not_kept(rig):
    runs, _ = rig
    for run in runs:
        with pytest.raises(spice.BenchError, match="failed"):
            spice.run_deck(run, "rc", ".param r = 1k\nR2 out 0 nosuchvalue")


def test_the_folders_own_logs_are_not_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "REUSE", str(tmp_path / "store"))
    run = tmp_path / "run"
    run.mkdir()
    for f in ("bench.log", "command.log", "x.log", "x.txt", "x.sp", "old.txt"):
        (run / f).write_text("new")
    after = spice.snapshot(str(run))
    before = dict(after, **{f: 0 for f in ("bench.log", "command.log", "x.log", "x.txt", "x.sp")})
    spice.store(str(run), before, after, "k", skip=("x.sp", "x.inc"))
    assert sorted(os.listdir(tmp_path / "store" / "k")) == ["x.log", "x.txt"]
