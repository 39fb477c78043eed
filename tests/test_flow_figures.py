"""The flow bench's reader (flow/figures.py), on recorded session logs and metrics with known answers."""
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import figures  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def corner(name):
    return figures.parse_corner(case(f"flow_corner_{name}.log"), name)


def test_corner_known_answer():
    slow = corner("slow")
    assert slow["setup_slack_ns"] == pytest.approx(0.4123)
    assert slow["hold_slack_ns"] == pytest.approx(0.2581)
    assert slow["max_capacitance_violations"] == 1


def test_negative_slack_keeps_its_sign():
    text = case("flow_corner_slow.log").replace("= 0.4123", "= -0.4123")
    assert figures.parse_corner(text, "slow")["setup_slack_ns"] == pytest.approx(-0.4123)


def test_worst_corner_in_both_orders():
    slow, fast = corner("slow"), corner("fast")
    route = figures.read_route_metrics(os.path.join(CASES, "flow_route.json"))
    for order in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        result = figures.combine(order, route)
        assert result["setup_slack_ns"] == pytest.approx(0.4123)
        assert result["hold_slack_ns"] == pytest.approx(0.0472)
        # 3 DRC + 1 antenna + the worst corner's 2 slew and 1 capacitance
        assert result["violations"] == 7


def test_route_counts():
    route = figures.read_route_metrics(os.path.join(CASES, "flow_route.json"))
    assert route == {"detailedroute__route__drc_errors": 3,
                     "detailedroute__antenna__violating__nets": 1}


def test_garbled_corner_fails():
    with pytest.raises(figures.FigureError):
        figures.parse_corner(case("flow_corner_garbled.log"), "slow")


def test_wrong_corner_fails():
    with pytest.raises(figures.FigureError):
        figures.parse_corner(case("flow_corner_fast.log"), "slow")


def test_missing_figure_fails():
    text = "\n".join(line for line in case("flow_corner_slow.log").splitlines()
                     if not line.startswith("hold_slack_ns"))
    with pytest.raises(figures.FigureError):
        figures.parse_corner(text, "slow")


def test_unconstrained_slack_fails():
    text = case("flow_corner_slow.log").replace("= 0.4123", "= 1e+30")
    with pytest.raises(figures.FigureError):
        figures.parse_corner(text, "slow")


def test_missing_corner_fails():
    route = figures.read_route_metrics(os.path.join(CASES, "flow_route.json"))
    with pytest.raises(figures.FigureError):
        figures.combine({"slow": corner("slow")}, route)


def test_missing_or_garbled_route_metrics_fail(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read_route_metrics(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(case("flow_route.json")[:60])
    with pytest.raises(figures.FigureError):
        figures.read_route_metrics(garbled)
    partial = tmp_path / "partial.json"
    partial.write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(figures.FigureError):
        figures.read_route_metrics(partial)


def test_script_exits_nonzero_without_a_flow(tmp_path):
    import subprocess
    done = subprocess.run([sys.executable, os.path.join(HERE, "..", "flow", "figures.py"),
                           str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "= " not in done.stdout
