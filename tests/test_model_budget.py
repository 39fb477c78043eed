"""Budgets: the architecture's worked voltage example, the limiting timing part, the least hold margin."""

import numpy as np
import pytest

from model_signals import UI
from model.budget import (h1_error_mv, hold_budget, hold_margin_ps, timing_budget, timing_margin_ui, voltage_budget,
                          voltage_margin_mv)


def test_voltage_budget_on_the_half_eye():
    budget = voltage_budget(80.0, 4.0, 4.0, 3.0, 3.0)
    assert budget.margin == pytest.approx(26.0)
    assert budget.figures()["vbudget_half_eye_mv"] == pytest.approx(40.0)
    assert voltage_margin_mv(40.0, 12.0, 3.0, 3.0, 0.0) == pytest.approx(2.0)
    assert voltage_margin_mv(-10.0, 12.0, 0.0, 0.0, 0.0) == pytest.approx(-17.0)


def test_voltage_budget_garbled():
    with pytest.raises(ValueError):
        voltage_budget(80.0, -4.0, 4.0, 3.0, 3.0)
    with pytest.raises(ValueError):
        voltage_budget(np.nan, 4.0, 4.0, 3.0, 3.0)


@pytest.mark.parametrize("resolve, limiting", [(400.0, "eye"), (700.0, "loop")])
def test_timing_budget_takes_the_smaller(resolve, limiting):
    ui = UI * 1e12
    budget = timing_budget(0.5, 30.0, resolve, 100.0, 50.0)
    eye = 0.5 - (30 + 20 + 42) / ui
    loop = 2 - (resolve + 100 + 50 + 20) / ui
    assert budget.margin == pytest.approx(min(eye, loop))
    assert budget.limiting == limiting
    assert budget.figures()["tbudget_eye_ui"] == pytest.approx(eye)
    assert budget.figures()["tbudget_loop_ui"] == pytest.approx(loop)
    assert timing_margin_ui(0.5, 30.0, resolve, 100.0, 50.0) == pytest.approx(min(eye, loop))


def test_timing_budget_garbled():
    with pytest.raises(ValueError):
        timing_budget(0.5, -30.0, 400.0, 100.0, 50.0)
    with pytest.raises(ValueError):
        timing_budget(np.nan, 30.0, 400.0, 100.0, 50.0)


@pytest.mark.parametrize("margins, limiting", [({"retime": 12.0, "demux": 5.0}, "demux"),
                                               ({"retime": 5.0, "demux": 12.0}, "retime")])
def test_hold_takes_the_least(margins, limiting):
    budget = hold_budget(margins)
    assert budget.margin == 5.0
    assert budget.limiting == limiting
    assert budget.figures()["hold_retime_ps"] == margins["retime"]
    assert hold_margin_ps({**margins, "loop": -3.0}) == -3.0


def test_hold_garbled():
    with pytest.raises(ValueError):
        hold_budget({})
    with pytest.raises(ValueError):
        hold_budget({"retime": np.nan})


def test_h1_error():
    assert h1_error_mv(40.0, -20.0, 28.0) == pytest.approx(2.0)
    assert h1_error_mv(-20.0, 40.0, 28.0) == pytest.approx(58.0)
    assert h1_error_mv(-31.0, 29.0, -30.0) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        h1_error_mv(np.nan, 0.0, 1.0)
