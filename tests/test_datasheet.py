import pytest

from okeba import datasheet
from okeba.datasheet import DatasheetError

VALUES = """row,where,value,unit,netlist
f3db,tt,0.9898,MHz,schematic
f3db,ss_cold,0.83767,MHz,schematic
f3db,ss_hot,0.80377,MHz,schematic
f3db,ff_cold,1.2386,MHz,schematic
f3db,ff_hot,1.1849,MHz,schematic
offset_sigma,"tt, sigma of 30 samples",0.5063,mV,schematic
supply_current,tt,322.66,uA,schematic
"""

TABLE = """# heading

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop -3 dB frequency | at least 0.75, at most 1.3 | 0.80377 | MHz | ss_hot | 0.80377 | 1.2386 | met on the schematic |
| untrimmed offset | at most 2 | 0.5063 | mV | tt, sigma of 30 samples | 0.5063 | 0.5063 | met on the schematic |

after the table
"""

ROWS = [{"name": "f3db", "figure": "ac.f3db_mhz", "min": 0.75, "max": 1.3, "unit": "MHz",
         "about": "closed-loop -3 dB frequency", "origin": "specification"},
        {"name": "offset_sigma", "figure": "dc.vos_mv", "max": 2.0, "unit": "mV", "samples": 30,
         "statistic": "sigma", "about": "untrimmed offset", "origin": "specification"}]


@pytest.fixture
def values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    return datasheet.read_values(path)


@pytest.fixture
def table(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    return datasheet.read_markdown_table(path, datasheet.TABLE_HEADER)


# INPUTS
def test_read_values_known_answer(values):
    assert [value for _, value, _, _ in values["f3db"]] == [0.9898, 0.83767, 0.80377, 1.2386, 1.1849]
    assert values["offset_sigma"] == [("tt, sigma of 30 samples", 0.5063, "mV", "schematic")]


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("row,where,value,unit\nf3db,tt,1,MHz\n", "header"),
    ("row,where,value,unit,netlist\n", "no values"),
    ("row,where,value,unit,netlist\nf3db,tt,fast,MHz,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nf3db,tt,nan,MHz,schematic\n", "not finite"),
    ("row,where,value,unit,netlist\nf3db,tt,1,MHz\n", "fields")])
def test_read_values_garbled(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path)


def test_read_values_missing_file(tmp_path):
    with pytest.raises(OSError):
        datasheet.read_values(tmp_path / "values.csv")


def test_markdown_table_known_answer(table):
    assert [line["Worst"] for line in table] == ["0.80377", "0.5063"]
    assert table[0]["Where"] == "ss_hot"


@pytest.mark.parametrize("text, message", [
    (TABLE.replace("| Greatest |", "| Most |"), "no table"),
    (TABLE.replace("|---|---|---|---|---|---|---|---|", "| x |"), "separator"),
    (TABLE.replace("| met on the schematic |\n\nafter", "|\n\nafter"), "cells"),
    (TABLE.split("|---|")[0] + "|---|---|---|---|---|---|---|---|\n", "no rows")])
def test_markdown_table_garbled(tmp_path, text, message):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_markdown_table(path, datasheet.TABLE_HEADER)


def test_match_table_checks_order_and_count(table):
    assert [row["name"] for row, _ in datasheet.match_table(ROWS, table)] == ["f3db", "offset_sigma"]
    with pytest.raises(DatasheetError, match="in its place"):
        datasheet.match_table(list(reversed(ROWS)), table)
    with pytest.raises(DatasheetError, match="rows"):
        datasheet.match_table(ROWS[:1], table)


# CELLS
def test_corner_cells_known_answer(values):
    cells = datasheet.corner_cells(ROWS[0], values)
    assert cells == {"tt": "0.9898", "ss_cold": "0.8377", "ss_hot": "0.8038", "ff_cold": "1.239",
                     "ff_hot": "1.185"}
    assert datasheet.corner_cells(ROWS[1], values) == {"tt": "0.5063 (sigma, 30 samples)"}


def test_corner_cells_needs_every_corner_once(values):
    short = {"f3db": values["f3db"][:4]}
    with pytest.raises(DatasheetError, match="expected"):
        datasheet.corner_cells(ROWS[0], short)
    twice = {"f3db": values["f3db"] + values["f3db"][:1]}
    with pytest.raises(DatasheetError, match="two values"):
        datasheet.corner_cells(ROWS[0], twice)
    stray = {"f3db": values["f3db"][:4] + [("sf", 1.0, "MHz", "schematic")]}
    with pytest.raises(DatasheetError, match="no locked corner"):
        datasheet.corner_cells(ROWS[0], stray)
    with pytest.raises(DatasheetError, match="no values"):
        datasheet.corner_cells(ROWS[0], {})


AT_ROW = {"name": "pm_cm_source_cm", "figure": "loop.pm_cm_deg", "min": 55, "unit": "deg",
          "at": {"cm_offset": [-0.05, 0.05]}}


def swept_values(tmp_path, skip=()):
    lines = ["row,where,value,unit,netlist"]
    for index, corner in enumerate(datasheet.CORNERS):
        for offset, value in (("-0.05", 70.0 + index), ("0.05", 60.0 - index)):
            if (corner, offset) not in skip:
                lines.append(f"pm_cm_source_cm,{corner} cm_offset={offset},{value},deg,extracted")
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return datasheet.read_values(path)


def test_row_at_conditions_gives_the_worst(tmp_path):
    cells = datasheet.corner_cells(AT_ROW, swept_values(tmp_path))
    assert cells == {"tt": "60 (cm_offset=0.05)", "ss_cold": "59 (cm_offset=0.05)",
                     "ss_hot": "58 (cm_offset=0.05)", "ff_cold": "57 (cm_offset=0.05)",
                     "ff_hot": "56 (cm_offset=0.05)"}
    upper = dict(AT_ROW, max=65)
    del upper["min"]
    assert datasheet.corner_cells(upper, swept_values(tmp_path))["ff_hot"] == "74 (cm_offset=-0.05)"


def test_row_at_conditions_needs_every_condition(tmp_path):
    with pytest.raises(DatasheetError, match="1 values at ss_hot, expected 2"):
        datasheet.corner_cells(AT_ROW, swept_values(tmp_path, {("ss_hot", "0.05")}))


def test_row_at_named_corners(values):
    row = {"name": "supply_current", "figure": "dc.idd_ua", "max": 350, "unit": "uA", "corners": ["tt"]}
    assert datasheet.corner_cells(row, values) == {"tt": "322.7"}


def test_limit_text_and_view():
    assert datasheet.limit_text(ROWS[0]) == "0.75 to 1.3 MHz"
    assert datasheet.limit_text(ROWS[1]) == "at most 2 mV"
    assert datasheet.limit_text({"min": 55, "unit": "deg"}) == "at least 55 deg"
    assert datasheet.view({"figure": "model.f3db_error_pct"}) == "model"
    assert datasheet.view({"figure": "ac.f3db_mhz"}) == "extracted"


@pytest.mark.parametrize("worst, other", [("0.80377", "1.2386"), ("1.2386", "0.80377")])
def test_readme_names_the_other_end_in_both_orders(table, worst, other):
    line = dict(table[0], Worst=worst, Least="0.80377", Greatest="1.2386")
    block = datasheet.readme_block([(ROWS[0], line)], "abc1234", "SIGNOFF PASS")
    assert f"| {worst} MHz ({other} at the other end) |" in block
    assert "commit abc1234" in block


# LOGS AND SAMPLES
def test_read_figures_known_answer(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("f3db_error_pct = 0.37694\nstray text\nmodel_a0_db = 78.16\n")
    assert datasheet.read_figures(path) == {"f3db_error_pct": 0.37694, "model_a0_db": 78.16}
    path.write_text("nothing here\n")
    with pytest.raises(DatasheetError, match="no figures"):
        datasheet.read_figures(path)
    path.write_text("model_a0_db = big\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_figures(path)


def write_samples(folder, count, skip=None):
    for index in range(1, count + 1):
        if index == skip:
            continue
        sample = folder / f"tt_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(f"vos_mv = {index / 10}\nidd_ua = 320\n")


def test_sample_figures_in_sample_order(tmp_path):
    write_samples(tmp_path, 12)
    assert datasheet.sample_figures(tmp_path, "vos_mv", count=12) == [index / 10 for index in range(1, 13)]


def test_sample_figures_missing_sample_or_figure(tmp_path):
    write_samples(tmp_path / "gap", 5, skip=3)
    with pytest.raises(DatasheetError, match="samples"):
        datasheet.sample_figures(tmp_path / "gap", "vos_mv", count=5)
    write_samples(tmp_path / "full", 5)
    with pytest.raises(DatasheetError, match="has no gain"):
        datasheet.sample_figures(tmp_path / "full", "gain", count=5)


def test_read_stamp(tmp_path):
    path = tmp_path / "commit"
    path.write_text("6d3c0d5\n")
    assert datasheet.read_stamp(path) == "6d3c0d5"
    path.write_text("6d3c0d5-dirty\n")
    assert datasheet.read_stamp(path) == "6d3c0d5-dirty"
    path.write_text("fatal: not a git repository\n")
    with pytest.raises(DatasheetError, match="not a commit"):
        datasheet.read_stamp(path)


def test_update_readme_needs_its_markers(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(f"# x\n\n{datasheet.README_START}\nold\n{datasheet.README_END}\n\ntail\n")
    datasheet.update_readme(path, "new\n")
    text = path.read_text()
    assert "old" not in text and "new" in text and text.endswith("tail\n")
    path.write_text("# x\n")
    with pytest.raises(DatasheetError, match="no results block"):
        datasheet.update_readme(path, "new\n")


# CROSSINGS AND MODEL
CROSSINGS = """# Crossing corners

Figures of the tree at commit 6ad3ea2, from signoff sim.

| {columns} |
|{rule}
| sf | 21.0 | 325 | 0.990 | 79.4 | 12.02 | 21.4 | 78.8 | 87.0 | 0.88 | 0.52 | 0.53 | 150 |

Overload:

| Corner | Recovery (us) | Output during the burst (Vppd) | Output step (V) |
|---|---|---|---|
| tt | 1.20 | 2.23 | -0.249 |
""".format(columns=" | ".join(datasheet.CROSSING_COLUMNS), rule="---|" * len(datasheet.CROSSING_COLUMNS))


def test_crossing_tables_known_answer(tmp_path):
    path = tmp_path / "crossings.md"
    path.write_text(CROSSINGS)
    corners = [{"name": "sf", "process": "sf", "vdd": 1.2, "temp": 27}]
    commit, conditions, figures, overload = datasheet.crossing_tables(path, corners)
    assert commit == "6ad3ea2"
    assert conditions == [["sf", "sf", "1.2", "27", "typical", "10"]]
    assert figures == [["sf", "21.0", "325", "0.990", "79.4", "12.02", "21.4", "78.8", "87.0", "0.88", "0.52",
                        "0.53", "150"]]
    assert overload == [["tt", "1.20", "2.23", "-0.249"]]
    with pytest.raises(DatasheetError, match="not in the crossing configuration"):
        datasheet.crossing_tables(path, [])
    path.write_text(CROSSINGS.replace("at commit 6ad3ea2", "at some commit"))
    with pytest.raises(DatasheetError, match="names no commit"):
        datasheet.crossing_tables(path, corners)


def test_model_table_needs_every_figure_at_every_corner(tmp_path):
    line = "\n".join(f"{name} = 1.5" for name, _, _ in datasheet.MODEL_FIGURES)
    for corner in datasheet.CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(line + "\n")
    rows = datasheet.model_table(tmp_path)
    assert [row[0] for row in rows] == list(datasheet.CORNERS)
    assert rows[0][1] == "1.5"
    (tmp_path / "spec" / "model" / "ff_hot" / "command.log").write_text("model_a0_db = 70\n")
    with pytest.raises(DatasheetError, match="model at ff_hot: no"):
        datasheet.model_table(tmp_path)
