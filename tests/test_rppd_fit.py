"""The rppd fit is written once for SPICE (circuits/rppd_fit.inc) and once for the layout script."""
import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
INCLUDE = os.path.join(ROOT, "circuits", "rppd_fit.inc")
FIT = re.compile(r"^\.param (rppd_ohm_um|rppd_ohm_heads) = ([0-9.]+)$", re.M)


def spice_files():
    for folder in ("circuits", os.path.join("benches", "decks")):
        for name in sorted(os.listdir(os.path.join(ROOT, folder))):
            if name.endswith(".sp"):
                yield os.path.join(ROOT, folder, name)


def test_layout_takes_the_include_values():
    fit = dict(FIT.findall(open(INCLUDE).read()))
    assert set(fit) == {"rppd_ohm_um", "rppd_ohm_heads"}
    layout = open(os.path.join(ROOT, "layout", "slicer_pair.py")).read()
    m = re.search(r"^RPPD_OHM_UM, RPPD_OHM_HEADS = ([0-9.]+), ([0-9.]+)$", layout, re.M)
    assert m, "layout/slicer_pair.py has no RPPD_OHM_UM, RPPD_OHM_HEADS pair"
    assert (float(m.group(1)), float(m.group(2))) == (float(fit["rppd_ohm_um"]), float(fit["rppd_ohm_heads"]))


@pytest.mark.parametrize("path", list(spice_files()), ids=os.path.basename)
def test_every_user_includes_the_fit_and_none_retypes_it(path):
    text = open(path).read()
    assert "256.9" not in text and "70.2)" not in text
    if "rppd_ohm_" in text and re.search(r"^\.include corner\.inc$", text, re.M):
        # a model step's deck runs in its bench's folder, where corner.inc includes
        # benches/decks/parts.sp and with it the fit
        parts = open(os.path.join(ROOT, "benches", "decks", "parts.sp")).read()
        assert re.search(r"^\.include \S*rppd_fit\.inc$", parts, re.M)
    elif "rppd_ohm_" in text:
        m = re.search(r"^\.include (\S*rppd_fit\.inc)$", text, re.M)
        assert m, f"{path} uses the rppd fit without including it"
        assert os.path.samefile(os.path.join(os.path.dirname(path), m.group(1)), INCLUDE)
