"""The lane deck's MOS count (benches/spice.py, mos_count)."""

import os
import shutil
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import spice  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "mos_count")


def test_known_count():
    # inv is 2 MOS (its first definition), nand2 an inv and 2 more: 3 x 2 + 2 x 4 + 1
    assert spice.mos_count(os.path.join(CASE, "deck.sp")) == 15


def test_first_definition_counts(tmp_path):
    shutil.copy(os.path.join(CASE, "deck.sp"), tmp_path)
    text = open(os.path.join(CASE, "cells.sp")).read()
    first, second = text.split("* a second definition, which ngspice ignores")
    # the three-MOS inv first: 3 x 3 + 2 x 5 + 1
    (tmp_path / "cells.sp").write_text(second + first)
    assert spice.mos_count(str(tmp_path / "deck.sp")) == 20


def test_missing_include_fails(tmp_path):
    shutil.copy(os.path.join(CASE, "deck.sp"), tmp_path)
    with pytest.raises(spice.BenchError, match="missing"):
        spice.mos_count(str(tmp_path / "deck.sp"))


def test_unknown_subcircuit_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* unknown cell\nX1 a b nosuchcell\n.end\n")
    with pytest.raises(spice.BenchError, match="neither defined nor a kit device"):
        spice.mos_count(str(tmp_path / "deck.sp"))


def test_garbled_instance_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* garbled\nX1 w=1u\n.end\n")
    with pytest.raises(spice.BenchError, match="names no subcircuit"):
        spice.mos_count(str(tmp_path / "deck.sp"))


def test_recursion_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* loop\n.subckt a p\nX1 p a\n.ends a\nX1 n a\n.end\n")
    with pytest.raises(spice.BenchError, match="instantiates itself"):
        spice.mos_count(str(tmp_path / "deck.sp"))
