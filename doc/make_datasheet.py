#!/usr/bin/env python3
"""Write doc/datasheet.md from doc/datasheet.in.md, a sign-off run's tables in runs/signoff/ and the
project's own sources (corners, lane netlist, logic ports, register file)."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.rate import BIT_RATE  # noqa: E402

CONFIGS = {"anirx": "signoff/anirx.toml", "slicer_pair": "signoff/slicer_pair.toml"}

# Where each sign-off row comes from. signoff labels every row of a models configuration "on the
# schematic", including the benches that simulate the drawn pair's extraction, so we keep our own.
PAIR = "schematic, extracted slicer pair"
ROWS = {
    "anirx": {
        # name: (label, source, bench, decimals)
        "lane_errors": ("Bit errors, PRBS7 through the 16 dB channel (bits)", PAIR, "lane", 0),
        "lane_errors_tt": ("Bit errors, PRBS7 through the 16 dB channel, typical corner (bits)", PAIR,
                           "lane", 0),
        "lane_bits": ("Bits compared (bits)", PAIR, "lane", 0),
        "eye_height": ("Inner conditional eye height at the slicer bus (mV)", PAIR, "lane", 0),
        "eye_width": ("Inner conditional eye width (UI)", PAIR, "lane", 2),
        "energy": ("Analog energy, clock buffers included (pJ/bit)", PAIR, "lane", 2),
        "model_agreement": ("Model against transistors, inner eye height (%)",
                            "model and " + PAIR, "lane", 1),
        "live_trim": ("Trims with PRBS7 sent through TRIM against an idle line's, largest "
                      "difference (codes)", "logic on the model, from " + PAIR, "lane", 0),
        "model_voltage_margin": ("Voltage margin (mV)", "model", "model", 0),
        "model_timing_margin": ("Timing margin (UI)", "model", "model", 2),
        "model_h1_error": ("h1 applied by the logic against the pulse's (mV)", "model", "model", 1),
        "model_h1_error_ss_hot": ("h1 applied by the logic against the pulse's, ss_hot alone (mV)", "model",
                                  "model", 1),
        "model_hold_margin": ("Hold margin, DFE latches, retimers and demux (ps)",
                              "model and schematic", "model", 0),
        "threshold_in_lane": ("In-lane threshold against its DAC, worst slicer (%)", PAIR,
                              "model", 1),
        "ctle_boost_top": ("CTLE boost at 1.2 GHz, top code (dB)", "schematic", "ctle_ac", 1),
        "ctle_boost_low": ("CTLE boost at 1.2 GHz, lowest code (dB)", "schematic", "ctle_ac", 2),
        "slicer_resolve": ("20 mV resolved to rail, both StrongARMs, both signs (ps)", PAIR,
                           "slicer_regen", 0),
        "slicer_path_slack": ("Slicer to retimed bit at +-3 mV, slack (ps)", "schematic",
                              "slicer_path", 0),
        "slicer_path_wrong_bits": ("Slicer to retimed bit at +-3 mV, wrong bits (bits)",
                                   "schematic", "slicer_path", 0),
        "slicer_residual_offset": ("Residual offset after trim, mismatch samples (mV)", PAIR,
                                   "slicer_trim", 1),
        "slicer_raw_offset_sigma": ("Offset sigma before trim (mV)", PAIR, "slicer_trim", 1),
        "channel_loss": ("Channel loss at 1.2 GHz, 16 dB version (dB)", "channel model",
                         "channel", 2),
        "channel_loss_19db": ("Channel loss at 1.2 GHz, 19 dB version (dB)", "channel model",
                              "channel", 2),
        "channel_pulse": ("Channel netlist's pulse response against the model's S21 (% of peak)",
                          "channel model", "channel", 2),
        "logic_failures": ("Logic bench, failed cases", "RTL simulation", "logic", 0),
        "logic_cases": ("Logic bench, cases run", "RTL simulation", "logic", 0),
        "logic_reset_unknowns": ("Unknown outputs after reset (bits)", "RTL simulation", "logic",
                                 0),
        "logic_cal_fail_flagged": ("Calibration failure flagged", "RTL simulation", "logic", 0),
        "flow_setup_slack": ("Worst setup slack, 5 % derate (ns)", "routed logic", "flow", 3),
        "flow_hold_slack": ("Worst hold slack, 5 % derate (ns)", "routed logic", "flow", 3),
        "flow_violations": ("Routing DRC, antenna and unrouted nets", "routed logic", "flow", 0),
        "lane19_errors": ("Bit errors through the 19 dB channel (bits)", PAIR, "lane19", 0),
        "model_vmargin_1e12": ("Vertical margin at 1e-12, 1 mV rms noise, 3 ps rms RJ (mV)",
                               "model", "model", 0),
    },
    "slicer_pair": {
        "resolve": ("20 mV resolved to rail, both StrongARMs, both signs (ps)", "extracted layout",
                    "slicer_regen", 0),
    },
}

# Per-corner lane figures that the sign-off table holds at fewer corners or not at all, taken from
# each corner's lane bench of the same run: name: (label, source, decimals)
LANE_FIGURES = {
    "eye_height_mv": ("Inner conditional eye height at the slicer bus (mV)", PAIR, 0),
    "eye_width_ui": ("Inner conditional eye width (UI)", PAIR, 2),
    "energy_pj_per_bit": ("Analog energy, clock buffers included (pJ/bit)", PAIR, 2),
    "h0_mv": ("Full-swing pulse at the bus, h0 (mV)", "schematic", 0),
    "h1_mv": ("Full-swing pulse at the bus, h1 (mV)", "schematic", 0),
    "boost_code": ("Boost code, the model's widest PRBS7 eye", "model", 0),
    "pda_prbs7_eye_mv": ("PDA eye, PRBS7 (mV)", "model", 0),
    "pda_random_eye_mv": ("PDA eye, random data (mV)", "model", 0),
    "dac_step_mv": ("DFE DAC step at the slicer input, in the lane (mV)", PAIR, 2),
    "sensitivity_mv": ("Smallest input retimed in time, 0.5 the least tried (mV)", PAIR, 2),
    "sample_delay_ps": ("Sampling instant after the bench sine's rising mid-level crossing, "
                        "two inverters before the ck pin (ps)", PAIR, 0),
    "front_end_plateau_gain_db": ("Front end fit at the chosen code, plateau gain (dB)", "model",
                                  1),
    "front_end_zero0_mhz": ("Front end fit, zero (MHz)", "model", 0),
    "front_end_pole0_mhz": ("Front end fit, first pole (MHz)", "model", 0),
    "front_end_pole1_mhz": ("Front end fit, second pole (MHz)", "model", 0),
}

# printed by the lane bench; the rest of LANE_FIGURES come from the model bench at the same corner
LANE_BENCH_FIGURES = {"eye_height_mv", "eye_width_ui", "energy_pj_per_bit"}

LANE19_FIGURES = {"eye_height_mv": 0, "eye_width_ui": 2}

PLOTS = {  # copied from a run folder by --take
    "doc/plots/eye_tt.png": "anirx/spec/lane/tt/eye.png",
    "doc/plots/eye_ss_cold.png": "anirx/spec/lane/ss_cold/eye.png",
    "doc/plots/bathtub_ss_cold.png": "anirx/spec/model/ss_cold/bathtub.png",
}

LANE_PINS = {
    # group: (direction, description)
    "pad_p, pad_n": ("in", "line, behind the board's coupling capacitors; 100 ohm differential "
                     "to a vdd/2 tap"),
    "ck0..3": ("in", "600 MHz phases; phase k rises k UI after phase 0"),
    "iref": ("in", "50 uA reference current, flowing in"),
    "boost0..2": ("in", "CTLE boost code, 0 (least) to 7 (most)"),
    "cal_short": ("in", "1 opens the first CTLE stage's gates from the line and shorts each "
                  "pair's gates together for the offset trim, which can then run on a live line"),
    "frc_en, frc_sel": ("in", "with frc_en at 1 every phase's DFE mux takes frc_sel in place of "
                        "the previous decision"),
    "cpK_0..6, cmK_0..6": ("in", "phase K's +h1 and -h1 slicer thresholds, 7-bit two's "
                           "complement, about 3 mV a step"),
    "ce0..6": ("in", "error slicer (phase 0) threshold, about 6 mV a step"),
    "q0..7": ("out", "eight bits a 300 MHz cycle; q0 the earliest (phase 0), q4 phase 0 of the "
              "next four"),
    "qe0..1": ("out", "the error slicer's decisions for q0's and q4's bits"),
    "clk300": ("out", "300 MHz (ck3 / 2); q and qe change on its falling edge"),
    "vdd, vss": ("supply", "1.2 V and ground"),
}

LOGIC_PINS = {
    "clk300": "the lane's 300 MHz clock; q and qe are captured on its rising edge",
    "q": "the lane's eight decisions, q[0] the earliest",
    "qe": "the error slicer's decisions",
    "pclk": "APB clock, free-running, unrelated to clk300",
    "presetn": "asynchronous reset, active low; each clock domain releases it through its own "
               "synchroniser",
    "psel, penable, pwrite, paddr, pwdata": "APB3 request",
    "prdata, pready, pslverr": "APB3 response; no wait states",
    "boost": "CTLE boost code, from BOOST",
    "cal_short, frc_en, frc_sel": "trim controls to the lane",
    "cp0..3, cm0..3": "DFE slicer codes of phases 0 to 3",
    "ce": "error slicer code",
    "irq": "high in DONE and in FAIL",
}

STATES = {
    # name: (what happens, next)
    "RESET": ("nothing, codes 0", "WAIT_IDLE on start"),
    "WAIT_IDLE": ("waits for line_idle", "TRIM, or FAIL time-out after WAIT words"),
    "TRIM": ("cal_short and frc_en asserted, h1 = 0; trims the four +h1 slicers with the error "
             "slicer alongside, then the four -h1 slicers", "WAIT_DATA, or FAIL"),
    "WAIT_DATA": ("cal_short released, trim done set; waits for line_idle to clear, then SETTLE "
                  "words", "ADAPT, or FAIL no data after WAIT words"),
    "ADAPT": ("squelch count, then sign-sign LMS on L11 and on L01", "CHECK, or FAIL"),
    "CHECK": ("level checks, then the codes of the rounded h1", "DONE, or FAIL"),
    "DONE": ("slow tracking of both levels and of h1, loss-of-signal watch", "FAIL"),
    "FAIL": ("codes held; the cause and, where it applies, the slicer index in STATUS",
             "WAIT_IDLE on start"),
}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"^(met|missed|not measured|measured)( on the [a-z ]+?)?( \(stretch\))?$")
RUN_LINE = "Tables of the sign-off run: "


class DatasheetError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


def fmt(value, decimals):
    text = f"{value:.{decimals}f}"
    return "0" if re.fullmatch(r"-0\.?0*", text) else text


# ---- sign-off tables

def read_table(path):
    lines = [line.strip() for line in read(path).splitlines() if line.strip()]
    cells = [[c.strip() for c in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or not all(set(c) <= set("-:") for c in cells[1]):
        raise DatasheetError(f"{path}: not a sign-off table (header {' | '.join(TABLE_HEADER)})")
    rows = []
    for number_, row in enumerate(cells[2:], start=3):
        if not lines[number_ - 1].startswith("|") or len(row) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number_}: expected {len(TABLE_HEADER)} cells")
        row = dict(zip(TABLE_HEADER, row))
        if not STATUS.match(row["Status"]):
            raise DatasheetError(f"{path}:{number_}: unknown status '{row['Status']}'")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_values(path):
    text = read(path)
    reader = csv.reader(text.splitlines())
    if next(reader, None) != VALUES_HEADER:
        raise DatasheetError(f"{path}: header must be {','.join(VALUES_HEADER)}")
    values = {}
    for line, row in enumerate(reader, start=2):
        if len(row) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{line}: expected {len(VALUES_HEADER)} fields")
        name, where, value, unit, _ = row
        values.setdefault(name, []).append((where, number(value, f"{path}:{line}"), unit))
    return values


def read_toml(path):
    try:
        return tomllib.loads(read(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def spec_rows(config, root):
    """[[spec]] rows of a configuration and its included file: {about: name}."""
    data = read_toml(Path(root) / config)
    specs = list(data.get("spec", []))
    if "include" in data:
        specs = list(read_toml(Path(root) / data["include"]).get("spec", [])) + specs
    try:
        return {spec["about"]: spec["name"] for spec in specs}
    except (KeyError, TypeError):
        raise DatasheetError(f"{config}: a [[spec]] without name or about") from None


def parse_limit(text, where):
    low = high = None
    if text == "no limit":
        return low, high
    for part in text.split(", "):
        match = re.fullmatch(r"at (least|most) (\S+)", part)
        if not match:
            raise DatasheetError(f"{where}: limit '{text}' not understood")
        if match[1] == "least":
            low = number(match[2], where)
        else:
            high = number(match[2], where)
    return low, high


def status_words(text):
    word, _, stretch = STATUS.match(text).groups()
    word = {"met": "met", "missed": "not met", "not measured": "not measured",
            "measured": "reported"}[word]
    return word + (" (stretch)" if stretch else "")


def results(config, table, values, abouts, corners, known=None):
    """One result a known row, in the order of ROWS[config]."""
    known = ROWS[config] if known is None else known
    found = {}
    for row in table:
        name = abouts.get(row["Row"])
        if name is None:
            raise DatasheetError(f"{config}: sign-off row '{row['Row']}' is not a [[spec]] of "
                                 f"{CONFIGS.get(config, config)}; the tables come from another "
                                 f"commit")
        if name not in known:
            raise DatasheetError(f"{config}: row {name} has no source in make_datasheet.ROWS")
        found[name] = row
    missing = [name for name in known if name not in found]
    if missing:
        raise DatasheetError(f"{config}: the sign-off table lacks {', '.join(missing)}")
    stray = sorted(set(values) - set(found))
    if stray:
        raise DatasheetError(f"{config}: values.csv has rows the table lacks: {', '.join(stray)}")

    out = []
    for name, (label, source, bench, decimals) in known.items():
        row = found[name]
        status = status_words(row["Status"])
        low, high = parse_limit(row["Limit"], f"{config}:{name}")
        measured = values.get(name, [])
        if status == "not measured" and measured:
            raise DatasheetError(f"{config}:{name}: not measured, yet values.csv has values")
        if status != "not measured" and not measured:
            raise DatasheetError(f"{config}:{name}: {row['Status']}, yet values.csv has none")
        cells = corner_cells(name, measured, corners, low, high, decimals)
        out.append(dict(name=name, label=label, source=source, bench=bench, status=status,
                        limit=row["Limit"], cells=cells))
    return out


def corner_cells(name, measured, corners, low, high, decimals):
    groups = {}
    for where, value, _ in measured:
        corner, rest = re.fullmatch(r"(\w*)[, ]*(.*)", where).groups()
        if corner not in corners:
            raise DatasheetError(f"{name}: value at '{where}', which is no corner")
        groups.setdefault(corner, []).append((rest, value))

    def mark(value):
        outside = (low is not None and value < low) or (high is not None and value > high)
        return fmt(value, decimals) + (" (not met)" if outside else "")

    cells = {}
    for corner, items in groups.items():
        if len(items) == 1 and not items[0][0]:
            cells[corner] = mark(items[0][1])
        elif len(items) == 1:
            cells[corner] = f"{mark(items[0][1])} ({items[0][0]})"
        else:
            numbers = [v for _, v in items]
            cells[corner] = f"{mark(min(numbers))} to {mark(max(numbers))} ({len(items)} samples)"
    return cells


def results_lines(rows, corners):
    lines = ["| figure | limit | " + " | ".join(corners) + " | status | source (bench) |",
             "|---" * (len(corners) + 4) + "|"]
    for row in rows:
        cells = [row["cells"].get(c, "") for c in corners]
        lines.append(f"| {row['label']} | {row['limit']} | " + " | ".join(cells) +
                     f" | {row['status']} | {row['source']} (`{row['bench']}`) |")
    return lines


def read_csv(path, header):
    reader = csv.reader(read(path).splitlines())
    if next(reader, None) != header:
        raise DatasheetError(f"{path}: header must be {','.join(header)}")
    rows = list(reader)
    for line, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise DatasheetError(f"{path}:{line}: expected {len(header)} fields")
    return rows


def lane_lines(path, corners):
    table = {}
    for figure, corner, value in read_csv(path, ["figure", "corner", "value"]):
        table[(figure, corner)] = number(value, f"{path}:{figure}")
    lines = ["| figure | " + " | ".join(corners) + " | source |", "|---" * (len(corners) + 2) + "|"]
    for figure, (label, source, decimals) in LANE_FIGURES.items():
        try:
            cells = [fmt(table[(figure, c)], decimals) for c in corners]
        except KeyError as error:
            raise DatasheetError(f"{path}: no {figure} at {error.args[0][1]}") from None
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {source} |")
    return lines


def supply_current_line(path, corners, vdd):
    energy = {c: float(v) for f, c, v in read_csv(path, ["figure", "corner", "value"])
              if f == "energy_pj_per_bit"}
    cells = [fmt(energy[c] * 1e-12 * BIT_RATE / vdd[c] * 1e3, 2) for c in corners]
    return "| Lane supply current, from the energy (mA) | " + " | ".join(cells) + f" | {PAIR} |"


# ---- corners, pins, registers, states

def corner_table(root):
    path = Path(root) / "signoff/anirx.limits.toml"
    corners = read_toml(path).get("corner", [])
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    lines = ["| corner | devices | vdd (V) | temperature (C) | resistors, capacitors |",
             "|---|---|---|---|---|"]
    for c in corners:
        passives = c.get("res", "typical") if c.get("res") == c.get("cap") else \
            f"res {c.get('res', 'typical')}, cap {c.get('cap', 'typical')}"
        lines.append(f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | {passives} |")
    return [c["name"] for c in corners], {c["name"]: float(c["vdd"]) for c in corners}, lines


def subckt_ports(path, name):
    text = read(path)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)(?=^(?!\+))", text, re.M | re.S | re.I)
    if not match:
        raise DatasheetError(f"{path}: no .subckt {name}")
    return re.sub(r"\n\+", " ", match[1]).split()


def group_ports(ports):
    """Bus bits into groups: boost0 boost1 boost2 -> boost0..2, cp0_0..cm3_6 -> cpK_0..6."""
    groups = []
    for port in ports:
        match = re.fullmatch(r"([a-z][a-z0-9_]*?)(\d+)", port)
        if match and match[1].endswith("_") and re.fullmatch(r"[a-z]+\d_", match[1]):
            key = re.sub(r"\d_$", "K_", match[1])
        else:
            key = match[1] if match and not port.startswith("clk") else port
        if groups and groups[-1][0] == key:
            groups[-1][1].append(port)
        else:
            groups.append((key, [port]))
    names = []
    for key, members in groups:
        if len(members) == 1 and key == members[0]:
            names.append(key)
            continue
        bits = sorted({int(re.search(r"(\d+)$", m)[1]) for m in members})
        names.append(f"{key}{bits[0]}..{bits[-1]}")
    return names


def lane_pin_lines(root):
    path = Path(root) / "circuits/lane.sp"
    names = group_ports(subckt_ports(path, "lane"))
    # cpK and cmK alternate a phase at a time; the table keeps one row for both
    seen, rows = set(), []
    for name in names:
        for key in LANE_PINS:
            if name in [k.strip() for k in key.split(",")]:
                if key not in seen:
                    rows.append(key)
                    seen.add(key)
                break
        else:
            raise DatasheetError(f"{path}: port {name} has no line in make_datasheet.LANE_PINS")
    unused = [k for k in LANE_PINS if k not in seen]
    if unused:
        raise DatasheetError(f"{path}: no port for {', '.join(unused)} of LANE_PINS")
    lines = ["| pin | direction | description |", "|---|---|---|"]
    for key in rows:
        direction, text = LANE_PINS[key]
        pins = ", ".join(f"`{k.strip()}`" for k in key.split(","))
        lines.append(f"| {pins} | {direction} | {text} |")
    return lines


def module_ports(path, module):
    text = read(path)
    match = re.search(rf"\bmodule\s+{module}\b.*?\((.*?)\);", text, re.S)
    if not match:
        raise DatasheetError(f"{path}: no module {module}")
    ports = []
    for line in match[1].splitlines():
        line = line.split("//")[0].strip().rstrip(",")
        if not line:
            continue
        port = re.fullmatch(r"(input|output)\s+logic\s*(\[(\d+):(\d+)\])?\s*(\w+)", line)
        if not port:
            raise DatasheetError(f"{path}: port '{line}' not understood")
        width = int(port[3]) - int(port[4]) + 1 if port[2] else 1
        ports.append((port[5], port[1], width))
    return ports


def logic_pin_lines(root):
    path = Path(root) / "rtl/rx_logic.sv"
    ports = module_ports(path, "rx_logic")
    by_name = {name: (direction, width) for name, direction, width in ports}
    groups = {}
    for key in LOGIC_PINS:
        members = []
        for part in (p.strip() for p in key.split(",")):
            bus = re.fullmatch(r"(\w+?)(\d)\.\.(\d)", part)
            members += [f"{bus[1]}{i}" for i in range(int(bus[2]), int(bus[3]) + 1)] if bus \
                else [part]
        groups[key] = members
    listed = [m for members in groups.values() for m in members]
    stray = [name for name, _, _ in ports if name not in listed]
    absent = [name for name in listed if name not in by_name]
    if stray or absent:
        raise DatasheetError(f"{path}: ports and make_datasheet.LOGIC_PINS differ "
                             f"(not listed: {', '.join(stray) or 'none'}; "
                             f"no such port: {', '.join(absent) or 'none'})")
    lines = ["| pin | direction | width | description |", "|---|---|---|---|"]
    for key, members in groups.items():
        directions = {by_name[m][0] for m in members}
        widths = {by_name[m][1] for m in members}
        if len(directions) != 1:
            raise DatasheetError(f"{path}: {key} mixes inputs and outputs")
        width = ", ".join(str(w) for w in sorted(widths))
        pins = ", ".join(f"`{p.strip()}`" for p in key.split(","))
        direction = {"input": "in", "output": "out"}[directions.pop()]
        lines.append(f"| {pins} | {direction} | {width} | {LOGIC_PINS[key]} |")
    return lines


def literal(text, where):
    text = text.strip().replace("_", "")
    if text in ("'0", "0"):
        return 0
    match = re.fullmatch(r"(\d+)'([bdh])([0-9a-fA-F]+)", text)
    if not match:
        raise DatasheetError(f"{where}: value '{text}' not understood")
    return int(match[3], {"b": 2, "d": 10, "h": 16}[match[2]])


def declarations(text, enums):
    """Packed widths of the logic and enum-typed names declared in a body: {name: [dims]}."""
    widths = {}
    pattern = r"^\s*(?:(?:input|output)\s+)?(logic|\w+_t)\s*((?:\[\d+:\d+\])*)\s*(\w+)\s*[;,]"
    for kind, ranges, name in re.findall(pattern, text, re.M):
        dims = [int(a) - int(b) + 1 for a, b in re.findall(r"\[(\d+):(\d+)\]", ranges)]
        if kind == "logic":
            widths[name] = dims or [1]
        elif kind in enums:
            widths[name] = [enums[kind]]
        else:
            widths[name] = kind
    return widths


def register_map(regs_path, pkg_path):
    regs, pkg = read(regs_path), read(pkg_path)
    where = str(regs_path)
    addresses = {m[1]: int(m[2], 16) for m in
                 re.finditer(r"localparam\s+logic\s*\[7:0\]\s+A_(\w+)\s*=\s*8'h([0-9a-fA-F]+);", regs)}
    if not addresses:
        raise DatasheetError(f"{where}: no A_ register addresses")

    # reset values: the first reset branch that assigns each target
    resets = {}
    for block in re.findall(r"if \(!prst_n\) begin(.*?)\n\s*end else", regs, re.S):
        for target, value in re.findall(r"^\s*([\w.]+)\s*<=\s*([^;]+);", block, re.M):
            resets.setdefault(target, value)
    if "shown" not in resets or literal(resets["shown"], where) != 0:
        raise DatasheetError(f"{where}: the status snapshot 'shown' is not reset to 0")

    # writes
    write_case = re.search(r"end else if \(write && !locked\)\s*case \(paddr\)(.*?)endcase", regs, re.S)
    if not write_case:
        raise DatasheetError(f"{where}: no write decode")
    writes = {}
    for match in re.finditer(r"A_(\w+):\s*(begin(.*?)\bend\b|[^;]+;)", write_case[1], re.S):
        body = match[3] if match[3] is not None else match[2]
        fields = []
        for target, source in re.findall(r"([\w.]+)\s*<=\s*([^;]+);", body):
            bits = re.fullmatch(r"pwdata(?:\[(\d+)(?::(\d+))?\])?", source.strip())
            if bits:
                high = int(bits[1]) if bits[1] else 31
                low = int(bits[2]) if bits[2] else (high if bits[1] else 0)
                fields.append((high, low, target))
            elif source.strip() == "unpack_codes(pwdata)":
                fields.append((30, 0, target))
            else:
                raise DatasheetError(f"{where}: write of {target} from '{source}' not understood")
        writes[match[1]] = fields
    strobe = re.search(r"assign\s+(\w+)_write\s*=\s*write && paddr == A_(\w+) && pwdata\[(\d+)\];",
                       regs)
    if strobe:
        writes.setdefault(strobe[2], []).append((int(strobe[3]), int(strobe[3]), strobe[1] + "*"))

    read_only = re.search(r"pwrite && \(paddr >= A_(\w+)", regs)
    locked = re.search(r"locked\s*=\s*paddr >= A_(\w+) && paddr <= A_(\w+)", regs)
    if not read_only or not locked or \
            not {read_only[1], locked[1], locked[2]} <= set(addresses):
        raise DatasheetError(f"{where}: read-only or parameter address range not found")

    # reads, for the read-only registers
    enums = {name: int(a) - int(b) + 1 for a, b, name in
             re.findall(r"enum\s+logic\s*\[(\d+):(\d+)\]\s*\{.*?\}\s*(\w+);", pkg, re.S)}
    structs = {name: declarations(body, enums) for body, name in
               re.findall(r"struct packed \{(.*?)\}\s*(\w+);", pkg, re.S)}
    names = declarations(regs, enums)
    read_case = re.search(r"if \(read\)\s*case \(paddr\)(.*?)endcase", regs, re.S)
    if not read_case:
        raise DatasheetError(f"{where}: no read decode")
    reads = {m[1]: m[2] for m in re.finditer(r"A_(\w+):\s*prdata\s*=\s*([^;]+);", read_case[1], re.S)}

    def width(term):
        term = term.strip()
        if re.fullmatch(r"\d+'[bdh][0-9a-fA-F_]+", term):
            return int(term.split("'")[0])
        match = re.fullmatch(r"(\w+)(?:\.(\w+))?((?:\[\d+(?::\d+)?\])*)", term)
        if not match:
            raise DatasheetError(f"{where}: read term '{term}' not understood")
        base, field, index = match[1], match[2], match[3]
        dims = names.get(base)
        if field:
            dims = structs.get(dims, {}).get(field) if isinstance(dims, str) else None
        if not isinstance(dims, list):
            raise DatasheetError(f"{where}: width of '{term}' unknown")
        dims = list(dims)
        for a, b in re.findall(r"\[(\d+)(?::(\d+))?\]", index):
            if not dims:
                raise DatasheetError(f"{where}: '{term}' indexes past its dimensions")
            dims[0] = int(a) - int(b) + 1 if b else None
            if dims[0] is None:
                dims.pop(0)
        return math.prod(dims) if dims else 1

    def read_fields(expr):
        expr = expr.strip()
        if not (expr.startswith("{") and expr.endswith("}")):
            terms = [expr]
        else:
            terms = [t for t in re.split(r",(?![^{]*\})", expr[1:-1])]
        fields, position = [], 32
        for term in terms:
            term = " ".join(term.split())
            repeat = re.fullmatch(r"\{(\d+)\{(.*)\}\}", term)
            size = int(repeat[1]) * width(repeat[2]) if repeat else width(term)
            position -= size
            if not re.fullmatch(r"\d+'[bdh]0+", term):
                name = re.sub(r"^shown\.|_shown$|_word$", "", (repeat[2] if repeat else term))
                name = re.sub(r"\[\d+\]$", "", name) + " sign" if repeat else name
                fields.append((position + size - 1, position, name))
        if position != 0:
            raise DatasheetError(f"{where}: read data '{expr}' is {32 - position} bits, not 32")
        return fields

    table = []
    for name, address in sorted(addresses.items(), key=lambda item: item[1]):
        if name not in reads:
            raise DatasheetError(f"{where}: A_{name} is never read")
        if address >= addresses[read_only[1]]:
            if name in writes:
                raise DatasheetError(f"{where}: A_{name} is written, yet in the read-only range")
            fields, access, reset = read_fields(reads[name]), "RO", 0
        else:
            if name not in writes:
                raise DatasheetError(f"{where}: A_{name} is never written")
            fields, reset = sorted(writes[name], reverse=True), 0
            for high, low, target in fields:
                if target.endswith("*"):
                    continue
                if target not in resets:
                    raise DatasheetError(f"{where}: {target} has no reset value")
                value = literal(resets[target], where)
                if value >> (high - low + 1):
                    raise DatasheetError(f"{where}: {target}'s reset does not fit [{high}:{low}]")
                reset |= value << low
            access = "RW, P" if addresses[locked[1]] <= address <= addresses[locked[2]] else "RW"
        table.append((address, name, access, fields, reset))
    return table


def field_text(high, low, target):
    name = re.sub(r"^params\.|_reg$", "", target)
    if name.endswith("*"):
        return f"[{low}] {name[:-1]} (write 1, reads 0)"
    if high - low == 30 or name in ("override_cp", "override_cm", "trim_cp", "trim_cm",
                                    "codes_cp", "codes_cm"):
        return f"{name}, four 7-bit codes, code k in [8k+6:8k]"
    bits = f"[{high}]" if high == low else f"[{high}:{low}]"
    return f"{bits} {name}"


def register_lines(root):
    table = register_map(Path(root) / "rtl/rx_regs.sv", Path(root) / "rtl/rx_pkg.sv")
    lines = ["| address | name | access | fields | reset |", "|---|---|---|---|---|"]
    for address, name, access, fields, reset in table:
        text = "; ".join(field_text(*f) for f in fields)
        lines.append(f"| 0x{address:02X} | {name} | {access} | {text} | 0x{reset:08X} |")
    return lines


def state_lines(root):
    path = Path(root) / "rtl/rx_pkg.sv"
    match = re.search(r"enum\s+logic\s*\[\d+:\d+\]\s*\{(.*?)\}\s*state_t;", read(path), re.S)
    if not match:
        raise DatasheetError(f"{path}: no state_t")
    states = [(int(code), name) for name, code in re.findall(r"ST_(\w+)\s*=\s*\d+'d(\d+)", match[1])]
    names = [name for _, name in states]
    if sorted(names) != sorted(STATES):
        raise DatasheetError(f"{path}: states {', '.join(names)} differ from make_datasheet.STATES")
    lines = ["| code | state | what happens | next |", "|---|---|---|---|"]
    for code, name in sorted(states):
        what, after = STATES[name]
        lines.append(f"| {code} | {name} | {what} | {after} |")
    return lines


# ---- the layout block

def layout_lines(tables):
    figures = dict((f, number(v, f"{tables}/slicer_pair/figures.csv"))
                   for f, v in read_csv(tables / "slicer_pair/figures.csv", ["figure", "value"]))
    checks = {c: (s, t) for c, _, s, t in read_csv(tables / "slicer_pair/checks.csv",
                                                   ["check", "item", "status", "text"])}
    for key in ("slicer_pair.area_um2", "slicer_pair.wiring_fF"):
        if key not in figures:
            raise DatasheetError(f"{tables}/slicer_pair/figures.csv: no {key}")
    for key in ("drc", "lvs", "pex"):
        if key not in checks:
            raise DatasheetError(f"{tables}/slicer_pair/checks.csv: no {key}")
    return ["| figure | value |", "|---|---|",
            f"| Area (um^2) | {figures['slicer_pair.area_um2']:,.0f} |",
            f"| Wiring capacitance in the extraction (fF) | {figures['slicer_pair.wiring_fF']:,.0f} |",
            f"| DRC | {checks['drc'][0]}: {checks['drc'][1]} |",
            f"| LVS | {checks['lvs'][0]}: {checks['lvs'][1]} |",
            f"| Extraction | {checks['pex'][0]}: {checks['pex'][1]} |"]


def fault_lines(tables, config):
    rows = [r for r in read_csv(tables / f"{config}/checks.csv", ["check", "item", "status", "text"])
            if r[0] == "faults"]
    return [f"| {config} | `{item}` | {status}: {text} |" for _, item, status, text in rows]


# ---- template

def run_name(tables):
    line = (read(tables / "README").splitlines() or [""])[0]
    if not line.startswith(RUN_LINE) or not line[len(RUN_LINE):].strip():
        raise DatasheetError(f"{tables}/README: first line must be '{RUN_LINE}<command and commit>'")
    return line[len(RUN_LINE):].strip()


def fill(template, parts, root):
    out = []
    for line in template.splitlines():
        if line.startswith("<!--"):
            continue
        slot = re.fullmatch(r"\[\[(drift|requires) (\S+)\]\]", line.strip())
        if slot:
            present = (Path(root) / slot[2]).exists()
            if slot[1] == "requires" and not present:
                raise DatasheetError(f"the datasheet needs {slot[2]}, which is missing")
            if slot[1] == "drift" and present:
                raise DatasheetError(f"{slot[2]} exists: write what it shows in place of the "
                                     f"[[drift ...]] line of doc/datasheet.in.md and mark it "
                                     f"[[requires {slot[2]}]]")
            if slot[1] == "drift":
                out.append(parts["drift_missing"].format(path=slot[2]))
            continue
        block = re.fullmatch(r"\{\{(\w+)\}\}", line.strip())
        if block:
            if block[1] not in parts or isinstance(parts[block[1]], str):
                raise DatasheetError(f"doc/datasheet.in.md: unknown block {{{{{block[1]}}}}}")
            out += parts[block[1]]
            continue
        for key in re.findall(r"\{\{(\w+)\}\}", line):
            if key not in parts or not isinstance(parts[key], str):
                raise DatasheetError(f"doc/datasheet.in.md: unknown field {{{{{key}}}}}")
            line = line.replace(f"{{{{{key}}}}}", parts[key])
        out.append(line)
    return out


def build(root=ROOT, tables=None, template=None):
    root = Path(root)
    tables = Path(tables) if tables else root / "runs/signoff"
    run = run_name(tables)
    commit = re.search(r"\b([0-9a-f]{7,40})\b", run)
    corners, vdd, corner_lines = corner_table(root)

    parts = {"run": run, "commit": commit[1] if commit else run, "corners": corner_lines,
             "pins_lane": lane_pin_lines(root), "pins_logic": logic_pin_lines(root),
             "registers": register_lines(root), "states": state_lines(root),
             "drift_missing": ("The drift run has not been recorded yet (`{path}`), so tracking "
                               "in DONE is shown here only by the logic bench's drift case.")}
    for config in ROWS:
        rows = results(config, read_table(tables / config / "table.md"),
                       read_values(tables / config / "values.csv"),
                       spec_rows(CONFIGS[config], root), corners)
        parts[f"results_{config}"] = results_lines(rows, corners)
        parts[f"open_{config}"] = [f"- {r['label']}: {r['status']}." for r in rows
                                   if r["status"] != "met"] or ["- none"]
    lane_csv = tables / "anirx/lane.csv"
    parts["lane_figures"] = lane_lines(lane_csv, corners)
    parts["lane_figures"].insert(5, supply_current_line(lane_csv, corners, vdd))
    lane19 = {f: number(v, f"{tables}/anirx/lane19.csv") for f, c, v in
              read_csv(tables / "anirx/lane19.csv", ["figure", "corner", "value"]) if c == "tt"}
    if set(lane19) != set(LANE19_FIGURES):
        raise DatasheetError(f"{tables}/anirx/lane19.csv: needs {', '.join(LANE19_FIGURES)} at tt")
    parts["lane19_eye"] = " / ".join(fmt(lane19[f], d) for f, d in LANE19_FIGURES.items())
    parts["layout"] = layout_lines(tables)
    parts["faults"] = ["| configuration | fault | result |", "|---|---|---|"] + \
        fault_lines(tables, "anirx") + fault_lines(tables, "slicer_pair")

    body = fill(read(Path(template) if template else root / "doc/datasheet.in.md"), parts, root)
    head = (f"<!-- Generated by doc/make_datasheet.py from doc/datasheet.in.md and the sign-off "
            f"run '{run}' (runs/signoff). Do not edit; run make datasheet. -->")
    return "\n".join([head] + body).rstrip() + "\n"


# ---- taking a run's tables

def csv_text(rows):
    return "".join(",".join(f'"{c}"' if ("," in c or '"' in c) else c for c in row) + "\n"
                   for row in rows)


def take(source, run, root=ROOT):
    """Copy a sign-off run's tables, figures, checks and plots from its build/signoff folder.
    Everything is read first, so a missing or garbled input leaves runs/signoff as it was."""
    source, root = Path(source), Path(root)
    tables = root / "runs/signoff"
    files = {tables / "README": f"{RUN_LINE}{run}\n"}
    for config in ROWS:
        folder, spec = tables / config, source / config / "spec"
        read_table(spec / "table.md")
        read_values(spec / "values.csv")
        files[folder / "table.md"] = read(spec / "table.md")
        files[folder / "values.csv"] = read(spec / "values.csv")
        try:
            report = json.loads(read(source / config / "report.json"))
            figures = [["figure", "value"]] + [[k, f"{v:.8g}"] for k, v in report["figures"].items()
                                               if not k.startswith("spec.")]
            checks = [["check", "item", "status", "text"], ["verdict", config, report["verdict"], ""]]
            checks += [[check, item["name"], item["status"], item["text"]]
                       for check, result in report["checks"].items() if check != "spec"
                       for item in result["items"]]
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{source / config / 'report.json'}: garbled ({error})") from None
        files[folder / "figures.csv"] = csv_text(figures)
        files[folder / "checks.csv"] = csv_text(checks)

    corners, _, _ = corner_table(root)
    lane = [["figure", "corner", "value"]]
    for corner in corners:
        for bench in ("lane", "model"):
            path = source / "anirx/spec" / bench / corner / "command.log"
            found = dict(re.findall(r"^(\w+) = (\S+)$", read(path), re.M))
            for figure in LANE_FIGURES:
                if (figure in LANE_BENCH_FIGURES) != (bench == "lane"):
                    continue
                if figure not in found:
                    raise DatasheetError(f"{path}: no {figure}")
                number(found[figure], f"{path}:{figure}")
                lane.append([figure, corner, found[figure]])
    files[tables / "anirx/lane.csv"] = csv_text(lane)
    path = source / "anirx/spec/lane19/tt/command.log"
    found = dict(re.findall(r"^(\w+) = (\S+)$", read(path), re.M))
    lane19 = [["figure", "corner", "value"]]
    for figure in LANE19_FIGURES:
        if figure not in found:
            raise DatasheetError(f"{path}: no {figure}")
        number(found[figure], f"{path}:{figure}")
        lane19.append([figure, "tt", found[figure]])
    files[tables / "anirx/lane19.csv"] = csv_text(lane19)

    plots = {}
    for target, origin in PLOTS.items():
        try:
            plots[root / target] = (source / origin).read_bytes()
        except OSError as error:
            raise DatasheetError(f"{source / origin}: cannot read ({error.strerror})") from None

    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    for path, data in plots.items():
        path.write_bytes(data)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet.md"))
    parser.add_argument("--tables", help="folder of the committed tables (runs/signoff)")
    parser.add_argument("--take", metavar="DIR", help="first copy a run's tables from DIR, "
                        "the build/signoff folder of that run")
    parser.add_argument("--run", help="with --take: the run's command and commit")
    args = parser.parse_args(argv)
    try:
        if args.take:
            if not args.run:
                raise DatasheetError("--take needs --run, the command and commit of that run")
            take(args.take, args.run)
        text = build(tables=args.tables)
    except DatasheetError as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"make_datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
