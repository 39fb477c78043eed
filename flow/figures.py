#!/usr/bin/env python3
"""The routed rx_logic's figures, from an OpenROAD-flow-scripts work folder.

Setup and hold slack come from one OpenSTA session a corner (flow/corner_timing.tcl) on the final
layout and its SPEF, and the worst of the two corners is printed. The violation count adds the
detailed router's DRC count and the nets that break the antenna rule to the worst corner's
unrouted nets and slew, capacitance and fanout violations. A figure that can't be read stops the
script with an error, never with a zero.
"""
import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TIMING_KEYS = ("setup_slack_ns", "hold_slack_ns", "max_slew_violations",
               "max_capacitance_violations", "max_fanout_violations", "unrouted_nets")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
LINE = re.compile(r"^(\w+) = (\S+)$")


class FigureError(Exception):
    pass


def parse_corner(text, corner):
    """The NAME = VALUE lines of one corner's session, checked for every key and a finite value."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    if found.get("corner") != corner:
        raise FigureError(f"{corner}: the session did not report this corner")
    values = {}
    for key in TIMING_KEYS:
        if key not in found:
            raise FigureError(f"{corner}: no {key}")
        try:
            value = float(found[key])
        except ValueError:
            raise FigureError(f"{corner}: {key} is not a number ({found[key]})") from None
        # OpenSTA gives 1e30 when no path is constrained
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FigureError(f"{corner}: {key} has no real value ({found[key]})")
        values[key] = value
    return values


def read_route_metrics(path):
    """DRC and antenna counts of the detailed router's metrics file."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FigureError(f"route metrics {path}: {error}") from None
    counts = {}
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
            raise FigureError(f"route metrics {path}: no count {key}")
        counts[key] = int(value)
    return counts


def combine(corners, route):
    """The three figures: worst slack over the corners and the total of the violations."""
    if set(corners) != set(CORNERS):
        raise FigureError(f"corners {sorted(corners)} where {sorted(CORNERS)} are needed")
    electrical = sum(max(values[key] for values in corners.values())
                     for key in TIMING_KEYS[2:])
    return {
        "setup_slack_ns": min(values["setup_slack_ns"] for values in corners.values()),
        "hold_slack_ns": min(values["hold_slack_ns"] for values in corners.values()),
        "violations": sum(route.values()) + int(electrical),
    }


def run_corner(corner, results, platform, sdc):
    environment = dict(os.environ, RX_CORNER=corner, RX_RESULTS=str(results),
                       RX_LIBERTY=str(platform / "lib" / CORNERS[corner]), RX_LOGIC_SDC=str(sdc))
    script = Path(__file__).with_name("corner_timing.tcl")
    done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                           str(script)], env=environment, capture_output=True, text=True)
    log = results / f"timing_{corner}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise FigureError(f"{corner}: openroad failed, see {log}")
    return parse_corner(done.stdout, corner)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("work", type=Path, help="the flow's WORK_HOME")
    parser.add_argument("--flow-home", type=Path,
                        default=Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow"))
    arguments = parser.parse_args()

    design = Path("ihp-sg13g2/rx_logic/base")
    results = arguments.work / "results" / design
    logs = arguments.work / "logs" / design
    platform = arguments.flow_home / "platforms/ihp-sg13g2"
    sdc = Path(__file__).resolve().with_name("rx_logic.sdc")
    try:
        corners = {corner: run_corner(corner, results, platform, sdc) for corner in CORNERS}
        route = read_route_metrics(logs / "5_2_route.json")
        figures = combine(corners, route)
    except (FigureError, OSError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
