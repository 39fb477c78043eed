"""The lane's voltage, timing and hold budgets from measured terms."""

from dataclasses import dataclass

import numpy as np

from model.rate import UI

UI_PS = UI * 1e12


@dataclass(frozen=True)
class Budget:
    """A margin and the named terms it was made of, ready to print as `name = number`.
    `limiting` names the part that sets the margin where there is a choice."""

    name: str
    margin: float
    terms: tuple
    limiting: str = ""

    def figures(self):
        return {self.name: self.margin, **dict(self.terms)}


def check_terms(**terms):
    for name, value in terms.items():
        if not np.isfinite(value):
            raise ValueError(f"budget: {name} is not finite")


def check_losses(**terms):
    check_terms(**terms)
    for name, value in terms.items():
        if value < 0:
            raise ValueError(f"budget: {name} = {value} is a loss and cannot be negative")


def voltage_budget(eye_height_mv, offset_mv, h1_error_mv, drift_mv, sensitivity_mv):
    """margin = eye height / 2 - trimmed offset - h1 error - drift - sensitivity   (mV)

    The margin is taken on the half-eye, because an offset or a threshold error moves the threshold
    toward one side.
    """
    check_terms(eye_height_mv=eye_height_mv)
    check_losses(offset_mv=offset_mv, h1_error_mv=h1_error_mv, drift_mv=drift_mv, sensitivity_mv=sensitivity_mv)
    half_eye = eye_height_mv / 2
    margin = half_eye - offset_mv - h1_error_mv - drift_mv - sensitivity_mv
    return Budget("voltage_margin_mv", float(margin), (
        ("vbudget_half_eye_mv", float(half_eye)),
        ("vbudget_offset_mv", float(offset_mv)),
        ("vbudget_h1_error_mv", float(h1_error_mv)),
        ("vbudget_drift_mv", float(drift_mv)),
        ("vbudget_sensitivity_mv", float(sensitivity_mv)),
    ))


def voltage_margin_mv(eye_height_mv, offset_mv, h1_error_mv, drift_mv, sensitivity_mv):
    return voltage_budget(eye_height_mv, offset_mv, h1_error_mv, drift_mv, sensitivity_mv).margin


def timing_budget(eye_width_ui, aperture_ps, resolve_ps, mux_ps, setup_ps, skew_ps=20.0, rj_rms_ps=3.0,
                  rj_sigmas=14.0, ui_ps=UI_PS):
    """The smaller, in UI, of the eye's and the DFE loop's timing margins:

        eye  = width - (aperture + skew + rj_sigmas x RJ rms) / UI
        loop = 2 - (resolve + mux + setup + skew) / UI

    where resolve is the slicer's at the sensitivity input and 14 x RJ rms spans 1e-12 both sides.
    """
    check_terms(eye_width_ui=eye_width_ui)
    check_losses(aperture_ps=aperture_ps, resolve_ps=resolve_ps, mux_ps=mux_ps, setup_ps=setup_ps,
                 skew_ps=skew_ps, rj_rms_ps=rj_rms_ps, rj_sigmas=rj_sigmas)
    if not ui_ps > 0:
        raise ValueError(f"budget: UI {ui_ps} ps")
    jitter_ps = rj_sigmas * rj_rms_ps
    eye = eye_width_ui - (aperture_ps + skew_ps + jitter_ps) / ui_ps
    loop = 2 - (resolve_ps + mux_ps + setup_ps + skew_ps) / ui_ps
    return Budget("timing_margin_ui", float(min(eye, loop)), (
        ("tbudget_width_ui", float(eye_width_ui)),
        ("tbudget_aperture_ps", float(aperture_ps)),
        ("tbudget_skew_ps", float(skew_ps)),
        ("tbudget_rj_ps", float(jitter_ps)),
        ("tbudget_eye_ui", float(eye)),
        ("tbudget_resolve_ps", float(resolve_ps)),
        ("tbudget_mux_ps", float(mux_ps)),
        ("tbudget_setup_ps", float(setup_ps)),
        ("tbudget_loop_ui", float(loop)),
    ), "eye" if eye <= loop else "loop")


def timing_margin_ui(eye_width_ui, aperture_ps, resolve_ps, mux_ps, setup_ps, skew_ps=20.0, rj_rms_ps=3.0,
                     rj_sigmas=14.0, ui_ps=UI_PS):
    return timing_budget(eye_width_ui, aperture_ps, resolve_ps, mux_ps, setup_ps, skew_ps, rj_rms_ps,
                         rj_sigmas, ui_ps).margin


def hold_budget(margins_ps):
    """The least of the named capture margins {name: ps}, each printed as hold_<name>_ps."""
    if not margins_ps:
        raise ValueError("hold budget: no capture margins given")
    check_terms(**{str(name): value for name, value in margins_ps.items()})
    limiting = min(margins_ps, key=lambda name: margins_ps[name])
    terms = tuple((f"hold_{name}_ps", float(value)) for name, value in margins_ps.items())
    return Budget("hold_margin_ps", float(margins_ps[limiting]), terms, str(limiting))


def hold_margin_ps(margins_ps):
    return hold_budget(margins_ps).margin


def h1_error_mv(thr_plus_mv, thr_minus_mv, h1_mv):
    """|(T+ - T-) / 2 - h1|: the h1 the loop applies, from the in-lane thresholds of its +h1 and
    -h1 slicers (a common offset cancels), against the symbol response's h1."""
    check_terms(thr_plus_mv=thr_plus_mv, thr_minus_mv=thr_minus_mv, h1_mv=h1_mv)
    return float(abs(0.5 * (thr_plus_mv - thr_minus_mv) - h1_mv))
