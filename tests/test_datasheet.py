import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import make_datasheet as ds  # noqa: E402

CASES = Path(__file__).parent / "cases" / "datasheet"
CORNERS = ["tt", "ss", "ss_hot", "ss_cold"]
KNOWN = {
    "eye": ("Eye (mV)", "schematic, extracted slicer pair", "lane", 0),
    "offset": ("Offset (mV)", "schematic", "trim", 1),
    "margin": ("Margin (mV)", "model", "model", 1),
    "slack": ("Slack (ns)", "routed logic", "flow", 3),
    "spread": ("Sigma (mV)", "schematic", "trim", 1),
}


def case_results(table=CASES / "table.md", values=CASES / "values.csv", known=KNOWN):
    abouts = ds.spec_rows("rows.toml", CASES)
    return ds.results("small", ds.read_table(table), ds.read_values(values), abouts, CORNERS,
                      known)


def write_case(tmp_path, table=None, values=None):
    for name, text in (("table.md", table), ("values.csv", values)):
        (tmp_path / name).write_text(text if text is not None else (CASES / name).read_text())
    return tmp_path / "table.md", tmp_path / "values.csv"


def test_known_table_gives_expected_lines():
    lines = ds.results_lines(case_results(), CORNERS)
    assert lines == [
        "| figure | limit | tt | ss | ss_hot | ss_cold | status | source (bench) |",
        "|---|---|---|---|---|---|---|---|",
        "| Eye (mV) | at least 40 |  |  | 245 | 219 | met | schematic, extracted slicer pair (`lane`) |",
        "| Offset (mV) | at most 12 | 1.5 to 13.5 (not met) (3 samples) |  |  |  | not met | schematic (`trim`) |",
        "| Margin (mV) | at least 0 | 104.2 | -3.0 (not met) |  |  | not met | model (`model`) |",
        "| Slack (ns) | at least 0 |  |  |  |  | not measured | routed logic (`flow`) |",
        "| Sigma (mV) | no limit | 11.3 (sigma of 3 samples) |  |  |  | reported (stretch) | schematic (`trim`) |",
    ]


def test_limits_mark_values_outside_in_either_direction():
    cells = ds.corner_cells("x", [("tt", 5.0, ""), ("ss", 15.0, "")], CORNERS, None, 12, 1)
    assert cells == {"tt": "5.0", "ss": "15.0 (not met)"}
    cells = ds.corner_cells("x", [("tt", 15.0, ""), ("ss", 5.0, "")], CORNERS, 12, None, 1)
    assert cells == {"tt": "15.0", "ss": "5.0 (not met)"}
    assert ds.parse_limit("at least 16, at most 16.5", "x") == (16.0, 16.5)


def test_samples_give_their_range_in_any_order():
    for order in ([9.5, 1.5, 4.0], [1.5, 4.0, 9.5]):
        measured = [(f"tt sample {i}", v, "mV") for i, v in enumerate(order)]
        assert ds.corner_cells("x", measured, CORNERS, None, 12, 1) == \
            {"tt": "1.5 to 9.5 (3 samples)"}


def test_unknown_row_fails(tmp_path):
    text = (CASES / "table.md").read_text() + \
        "| A row no configuration has | at most 1 | 0 | | tt | 0 | 0 | met |\n"
    table, values = write_case(tmp_path, table=text)
    with pytest.raises(ds.DatasheetError, match="is not a \\[\\[spec\\]\\]"):
        case_results(table, values)


def test_row_without_a_source_fails():
    known = {k: v for k, v in KNOWN.items() if k != "margin"}
    with pytest.raises(ds.DatasheetError, match="margin has no source"):
        case_results(known=known)


def test_missing_expected_row_fails(tmp_path):
    text = "".join(line for line in (CASES / "table.md").read_text().splitlines(True)
                   if not line.startswith("| Voltage margin"))
    values = "".join(line for line in (CASES / "values.csv").read_text().splitlines(True)
                     if not line.startswith("margin,"))
    table, values = write_case(tmp_path, table=text, values=values)
    with pytest.raises(ds.DatasheetError, match="lacks margin"):
        case_results(table, values)


def test_measured_row_without_values_fails(tmp_path):
    values = "".join(line for line in (CASES / "values.csv").read_text().splitlines(True)
                     if not line.startswith("eye,"))
    table, values = write_case(tmp_path, values=values)
    with pytest.raises(ds.DatasheetError, match="eye: met on the schematic, yet"):
        case_results(table, values)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ds.DatasheetError, match="cannot read"):
        ds.read_table(tmp_path / "table.md")
    with pytest.raises(ds.DatasheetError, match="cannot read"):
        ds.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("| Row |", "| Name |"), "not a sign-off table"),
    (lambda t: t.replace("| mV | ss_cold |", "| ss_cold |", 1), "expected 8 cells"),
    (lambda t: t.replace("met on the schematic |", "passed |", 1), "unknown status"),
    (lambda t: "", "not a sign-off table"),
])
def test_garbled_table_fails(tmp_path, edit, message):
    table, _ = write_case(tmp_path, table=edit((CASES / "table.md").read_text()))
    with pytest.raises(ds.DatasheetError, match=message):
        ds.read_table(table)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("245.343", "n/a"), "is not a number"),
    (lambda t: t.replace("245.343", "nan"), "is not finite"),
    (lambda t: t.replace("row,where", "name,where"), "header"),
    (lambda t: t.replace(",mV,schematic\n", ",mV\n", 1), "expected 5 fields"),
])
def test_garbled_values_fail(tmp_path, edit, message):
    _, values = write_case(tmp_path, values=edit((CASES / "values.csv").read_text()))
    with pytest.raises(ds.DatasheetError, match=message):
        ds.read_values(values)


def test_value_at_an_unknown_corner_fails(tmp_path):
    text = (CASES / "values.csv").read_text().replace("eye,ss_hot", "eye,fs_hot")
    table, values = write_case(tmp_path, values=text)
    with pytest.raises(ds.DatasheetError, match="which is no corner"):
        case_results(table, values)


def test_register_map_of_a_small_file():
    table = ds.register_map(CASES / "regs.sv", CASES / "pkg.sv")
    assert table == [
        (0x00, "CTRL", "RW", [(1, 1, "run"), (0, 0, "start*")], 0x2),
        (0x04, "BOOST", "RW", [(2, 0, "boost")], 0),
        (0x08, "TRIM", "RW, P", [(21, 16, "params.limit"), (3, 0, "params.count")], 0x3F0005),
        (0x10, "STATUS", "RO", [(31, 28, "level sign"), (27, 12, "level"), (8, 8, "start_pending"),
                                (7, 4, "trim[2]"), (3, 0, "state")], 0),
    ]
    assert ds.field_text(0, 0, "start*") == "[0] start (write 1, reads 0)"
    assert ds.field_text(21, 16, "params.limit") == "[21:16] limit"


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("3'd0, start_pending", "4'd0, start_pending"), "33 bits, not 32"),
    (lambda t: t.replace("      params.limit     <= 6'h3f;\n", ""), "params.limit has no reset"),
    (lambda t: t.replace("A_BOOST:  prdata", "A_NONE:  prdata"), "A_BOOST is never read"),
    (lambda t: t.replace("localparam", "parameter"), "no A_ register addresses"),
    (lambda t: t.replace("shown.level, 3'd0", "shown.depth, 3'd0"), "width of 'shown.depth'"),
])
def test_garbled_register_file_fails(tmp_path, edit, message):
    regs = tmp_path / "regs.sv"
    regs.write_text(edit((CASES / "regs.sv").read_text()))
    with pytest.raises(ds.DatasheetError, match=message):
        ds.register_map(regs, CASES / "pkg.sv")


def test_drift_slot(tmp_path):
    parts = {"drift_missing": "No drift run yet ({path})."}
    assert ds.fill("a\n[[drift runs/drift.txt]]\nb", parts, tmp_path) == \
        ["a", "No drift run yet (runs/drift.txt).", "b"]
    with pytest.raises(ds.DatasheetError, match="needs runs/drift.txt"):
        ds.fill("[[requires runs/drift.txt]]", parts, tmp_path)

    (tmp_path / "runs").mkdir()
    (tmp_path / "runs/drift.txt").write_text("drift\n")
    with pytest.raises(ds.DatasheetError, match="runs/drift.txt exists"):
        ds.fill("[[drift runs/drift.txt]]", parts, tmp_path)
    assert ds.fill("[[requires runs/drift.txt]]\nTracks.", parts, tmp_path) == ["Tracks."]


def test_unknown_template_field_fails(tmp_path):
    with pytest.raises(ds.DatasheetError, match="unknown field"):
        ds.fill("from {{nothing}}", {}, tmp_path)


def test_main_fails_plainly_on_missing_tables(tmp_path, capsys):
    assert ds.main(["--tables", str(tmp_path), "--out", str(tmp_path / "out.md")]) == 1
    assert "README: cannot read" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


def test_take_leaves_tables_alone_when_the_run_is_incomplete(tmp_path):
    run = tmp_path / "signoff"
    (run / "anirx/spec").mkdir(parents=True)
    shutil.copy(CASES / "table.md", run / "anirx/spec/table.md")
    with pytest.raises(ds.DatasheetError, match="cannot read"):
        ds.take(run, "a run", root=tmp_path)
    assert not (tmp_path / "runs").exists()
