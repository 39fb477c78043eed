import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import combine  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "combine_fingers.spice")


def devices(text):
    out = {}
    for line in text.splitlines():
        w = line.split()
        if w and w[0].startswith("X"):
            out[w[0]] = (w[1:5], dict(p.split("=") for p in w[6:] if "=" in p))
    return out


def test_fingers_combine_with_their_junctions():
    text, fingers, mos = combine.combine(open(CASE).read())
    assert (fingers, mos) == (5, 3)
    d = devices(text)
    nodes, p = d["X0"]
    assert nodes == ["a", "g", "b", "vss"] and p["m"] == "3"
    # X1 is drawn b-to-a: its as (0.1p) is X0's ad side
    assert combine.number(p["ad"]) == pytest.approx((0.1 + 0.1 + 0.4) / 3 * 1e-12)
    assert combine.number(p["as"]) == pytest.approx((0.3 + 0.3 + 0.6) / 3 * 1e-12)
    assert combine.number(p["ps"]) == pytest.approx((3 + 3 + 6) / 3 * 1e-6)


def test_other_width_and_other_nets_stay_apart():
    text, _, _ = combine.combine(open(CASE).read())
    d = devices(text)
    assert d["X3"][1]["m"] == "1" and d["X3"][1]["w"] == "2u"
    assert d["X4"][0] == ["a", "b", "g", "vss"] and d["X4"][1]["m"] == "1"
    assert "X1" not in d and "X2" not in d


def test_capacitors_and_resistors_kept():
    text, _, _ = combine.combine(open(CASE).read())
    assert "Cw0 a g 2.5e-15" in text and "Cw1 b vss 1e-15" in text
    assert "X5 a vss sub rppd w=1u l=25u" in text


@pytest.mark.parametrize("bad", [
    "",
    ".subckt c a\nX0 a a a a sg13_lv_nmos w=1u l=1u\n.ends\n",
    ".subckt c a\nX0 a a a a sg13_lv_nmos ad=1x pd=1u as=1p ps=1u w=1u l=1u\n.ends\n",
    ".subckt c a\nX0 a a a a sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n",
    "X0 a a a a sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n",
    ".subckt c a\nQ1 a a a npn\n.ends\n",
    ".subckt c a\nCw0 a\n.ends\n",
])
def test_garbled_netlist_fails(bad):
    with pytest.raises(combine.NetlistError):
        combine.combine(bad)
