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


def test_markdown_table_escaped_pipe(tmp_path):
    # signoff escapes the pipes of a row's description
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit |\n|---|---|\n| least \\|1 + T\\| of the loop | at least 0.5 |\n")
    assert datasheet.read_markdown_table(path, ["Row", "Limit"]) == [
        {"Row": "least |1 + T| of the loop", "Limit": "at least 0.5"}]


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
def test_row_lines_known_answer(values):
    assert datasheet.row_lines(ROWS[0], values["f3db"]) == [
        ("", {"tt": "0.9898", "ss_cold": "0.8377", "ss_hot": "0.8038", "ff_cold": "1.239", "ff_hot": "1.185"})]
    assert datasheet.row_lines(ROWS[1], values["offset_sigma"]) == [
        ("", {"tt": "0.5063 (sigma of 30 samples)", "ss_cold": "", "ss_hot": "", "ff_cold": "", "ff_hot": ""})]


def test_row_lines_needs_every_corner_once(values):
    with pytest.raises(DatasheetError, match="expected"):
        datasheet.row_lines(ROWS[0], values["f3db"][:4])
    with pytest.raises(DatasheetError, match="two values"):
        datasheet.row_lines(ROWS[0], values["f3db"] + values["f3db"][:1])
    stray = values["f3db"][:4] + [("sf", 1.0, "MHz", "schematic")]
    with pytest.raises(DatasheetError, match="no locked corner"):
        datasheet.row_lines(ROWS[0], stray)
    with pytest.raises(DatasheetError, match="no values"):
        datasheet.row_lines(ROWS[0], [])


def test_row_at_named_corners_shows_the_other_corners_in_parentheses(values):
    row = {"name": "supply_current", "figure": "dc.idd_ua", "max": 350, "unit": "uA", "corners": ["tt"]}
    bench = {"ss_cold": 127.3, "ss_hot": 180.2, "ff_cold": 620.4}

    def measured(place, figure):
        assert figure == "idd_ua"
        return f"({bench[place]:.4g})" if place in bench else "not run"

    assert datasheet.row_lines(row, values["supply_current"], measured) == [
        ("", {"tt": "322.7", "ss_cold": "(127.3)", "ss_hot": "(180.2)", "ff_cold": "(620.4)", "ff_hot": "not run"})]


MISMATCH = {"name": "output_cm_mismatch", "figure": "dc.vocm_err_mv", "samples": 5, "min": -40, "max": 40,
            "unit": "mV"}
SAMPLED = [-5.2, 1.5461, -10.129, 0.25, -2.0]


@pytest.mark.parametrize("order", [SAMPLED, SAMPLED[::-1], sorted(SAMPLED), sorted(SAMPLED, reverse=True)])
def test_sampled_row_range_in_every_order(order):
    entries = [(f"tt sample {index}", value, "mV", "schematic") for index, value in enumerate(order, start=1)]
    lines = datasheet.row_lines(MISMATCH, entries)
    assert len(lines) == 1 and lines[0][1]["tt"] == "-10.13 to 1.546 (5 samples)"


def test_sampled_row_needs_every_sample():
    entries = [(f"tt sample {index}", value, "mV", "schematic") for index, value in enumerate(SAMPLED, start=1)]
    with pytest.raises(DatasheetError, match="samples \\[1, 2, 3, 4\\] at tt"):
        datasheet.row_lines(MISMATCH, entries[:4])
    with pytest.raises(DatasheetError, match="two values"):
        datasheet.row_lines(MISMATCH, entries[:4] + entries[:1])
    with pytest.raises(DatasheetError, match="no sample"):
        datasheet.row_lines(MISMATCH, entries[:4] + [("tt", 1.0, "mV", "schematic")])
    with pytest.raises(DatasheetError, match="not the sigma of 30 samples"):
        datasheet.row_lines(ROWS[1], [("tt, sigma of 29 samples", 0.5, "mV", "schematic")])


AT_ROW = {"name": "pm_dm_source_cm", "figure": "loop.pm_dm_deg", "min": 55, "unit": "deg",
          "at": {"cm_offset": [-0.05, 0.05]}, "origin": "project"}


def test_row_at_conditions_gives_a_line_a_condition():
    entries = [(f"{corner} cm_offset={offset}", 60 + index + (0.5 if offset > 0 else 0), "deg", "schematic")
               for index, corner in enumerate(datasheet.CORNERS) for offset in (-0.05, 0.05)]
    lines = datasheet.row_lines(AT_ROW, entries)
    assert [condition for condition, _ in lines] == ["cm_offset=-0.05", "cm_offset=0.05"]
    assert lines[0][1] == {"tt": "60", "ss_cold": "61", "ss_hot": "62", "ff_cold": "63", "ff_hot": "64"}
    assert lines[1][1]["ff_hot"] == "64.5"
    with pytest.raises(DatasheetError, match="at cm_offset=0.05: values at"):
        datasheet.row_lines(AT_ROW, entries[:-1])
    with pytest.raises(DatasheetError, match="does not set"):
        datasheet.row_lines(AT_ROW, entries + [("tt cm_offset=0.1", 60, "deg", "schematic")])


@pytest.mark.parametrize("where, place", [("tt", ("tt", "", None)),
                                          ("ss_cold cm_offset=-0.05", ("ss_cold", "cm_offset=-0.05", None)),
                                          ("tt sample 29", ("tt", "", 29)),
                                          ("tt cm_offset=0.05 sample 3", ("tt", "cm_offset=0.05", 3))])
def test_parse_place(where, place):
    assert datasheet.parse_place(where) == place


@pytest.mark.parametrize("where", ["", "sf", "tt sample x", "tt cm_offset"])
def test_parse_place_garbled(where):
    with pytest.raises(DatasheetError):
        datasheet.parse_place(where)


def test_limit_text_and_view_label():
    assert datasheet.limit_text(ROWS[0]) == "0.75 to 1.3 MHz"
    assert datasheet.limit_text(ROWS[1]) == "at most 2 mV"
    assert datasheet.limit_text({"min": 55, "unit": "deg"}) == "at least 55 deg"
    assert datasheet.view_label("model", ["okeba_core"], []) == "model"
    assert datasheet.view_label("ac", ["okeba_core"], ["okeba_bias", "okeba_fbnet"]) == "extracted core"
    assert datasheet.view_label("ac", [], ["okeba_bias", "okeba_core", "okeba_fbnet"]) == "schematic"


def test_every_cell_extracted_is_labelled_extracted():
    cells = ["okeba_bias", "okeba_core", "okeba_fbnet", "okeba_mfb"]
    assert datasheet.view_label("chain_ac", cells, []) == "extracted"
    assert datasheet.view_label("chain_ac", ["okeba_iq"], []) == "extracted"
    assert datasheet.view_label("ac", ["okeba_core", "okeba_bias"], ["okeba_fbnet"]) == "extracted core and bias"
    assert datasheet.view_label("model", cells, []) == "model"
    legend = datasheet.view_legend("extracted", "chain_ac", cells, [], dict.fromkeys(cells, "c"))
    assert legend == ("*extracted*: every cell of the bench from its own layout, capacitance only "
                      "(okeba_bias, okeba_core, okeba_fbnet and okeba_mfb)")
    mixed = datasheet.view_legend("extracted core and bias", "ac", ["okeba_core", "okeba_bias"], ["okeba_fbnet"],
                                  {"okeba_core": "c", "okeba_bias": "rc"})
    assert mixed == ("*extracted core and bias*: okeba_core from its layout (capacitance only); okeba_bias from "
                     "its layout (resistance and capacitance), inside okeba_fbnet from their schematics")
    with pytest.raises(DatasheetError, match="cannot name"):
        datasheet.view_legend("extracted", "ac", cells, [], {"okeba_core": "c"})


def test_parasitics_from_the_library_or_the_cell(tmp_path):
    config = tmp_path / "pair.toml"
    config.write_text('[library]\ncells = ["okeba_iq"]\nparasitics = "c"\n')
    assert datasheet.config_parasitics(config) == {"okeba_iq": "c"}
    config.write_text('[library]\ncells = ["a", "b"]\nparasitics = "c"\n[[cell]]\nname = "b"\nparasitics = "rc"\n')
    assert datasheet.config_parasitics(config) == {"a": "c", "b": "rc"}
    assert datasheet.config_parasitics("signoff/okeba_iq.toml") == {"okeba_iq": "c"}


@pytest.mark.parametrize("worst, other", [("0.80377", "1.2386"), ("1.2386", "0.80377")])
def test_readme_names_the_other_end_in_both_orders(table, worst, other):
    line = dict(table[0], Worst=worst, Least="0.80377", Greatest="1.2386")
    run = datasheet.Run("signoff/okeba.toml", "build/signoff/okeba", {"verdict": "pass"}, "abc1234")
    block = datasheet.readme_block([(run, [(ROWS[0], line)], {"ac": "extracted core"})])
    assert f"| {worst} MHz ({other} at the other end) | ss_hot | extracted core |" in block
    assert "`signoff run signoff/okeba.toml` at commit abc1234, which ended SIGNOFF PASS" in block


# RUN FOLDERS
CORE_NETLIST = "* okeba_core, extracted by Magic\n.subckt okeba_core a b\nC0 a b 1f\n.ends okeba_core\n"
BIAS_NETLIST = "* okeba_bias\n.subckt okeba_bias a b\nR0 a b 1k\n.ends okeba_bias\n"


def make_run(folder, logs, netlists=(CORE_NETLIST, BIAS_NETLIST), simulated=None, verdict="pass"):
    """A run folder of signoff/okeba.toml with a post log for each bench and place of logs."""
    (folder / "netlists").mkdir(parents=True)
    (folder / "netlists" / "okeba_core.spice").write_text(netlists[0])
    (folder / "netlists" / "okeba_bias.schematic.spice").write_text(netlists[1])
    for (bench, place), text in logs.items():
        run = folder / "spec" / bench / place
        run.mkdir(parents=True)
        (run / "post.log").write_text(text)
        (run / "cells.spice").write_text("* The cells of bench x\n" + "\n".join(simulated or netlists))
    (folder / "report.json").write_text(f'{{"name": "okeba", "verdict": "{verdict}", "version": "1.0"}}')
    (folder / "commit").write_text("abc1234\n")
    return datasheet.load_run("signoff/okeba.toml", str(folder))


def test_load_run_needs_a_run(tmp_path):
    with pytest.raises(DatasheetError, match="make signoff first"):
        datasheet.load_run("signoff/okeba.toml", str(tmp_path))
    (tmp_path / "report.json").write_text('{"name": "okeba_core", "verdict": "pass"}')
    with pytest.raises(DatasheetError, match="not of signoff/okeba.toml"):
        datasheet.load_run("signoff/okeba.toml", str(tmp_path))


def test_bench_view_from_the_simulated_netlist(tmp_path):
    run = make_run(tmp_path / "mixed", {("dc", "tt"): "idd_ua = 300\n", ("dc", "ss_cold"): "idd_ua = 120\n"})
    assert datasheet.bench_view(run, "dc") == (("okeba_core",), ("okeba_bias",))
    plain = make_run(tmp_path / "plain", {("dc", "tt"): "idd_ua = 300\n"}, simulated=[BIAS_NETLIST])
    assert datasheet.bench_view(plain, "dc") == ((), ("okeba_bias",))
    (tmp_path / "plain" / "spec" / "dc" / "tt" / "cells.spice").write_text("* nothing\n")
    with pytest.raises(DatasheetError, match="holds none"):
        datasheet.bench_view(plain, "dc")


CURRENTS = [322.7, 127.3, 180.2, 620.4, 560.1]


@pytest.mark.parametrize("currents, corner", [(CURRENTS, "ff_cold"), (CURRENTS[::-1], "ss_cold"),
                                              (sorted(CURRENTS), "ff_hot"), (sorted(CURRENTS)[::-1], "tt")])
def test_largest_current_in_every_order(tmp_path, currents, corner):
    run = make_run(tmp_path, {("dc", name): f"idd_ua = {value}\n" for name, value in zip(datasheet.CORNERS, currents)})
    assert datasheet.largest(run, "dc", "idd_ua") == (620.4, corner)


def test_bench_figure_at_an_unjudged_corner(tmp_path):
    run = make_run(tmp_path, {("dc", name): f"idd_ua = {value}\n" for name, value in zip(datasheet.CORNERS, CURRENTS)})
    assert datasheet.bench_figure(run, "dc")("ss_hot", "idd_ua") == "(180.2)"
    assert datasheet.bench_figure(run, "dc")("ss_hot cm_offset=0.05", "idd_ua") == "not run"
    assert datasheet.bench_figure(run, "dc")("ss_hot", "vos_mv") == "no figure"


def test_largest_needs_every_corner(tmp_path):
    run = make_run(tmp_path, {("dc", name): f"idd_ua = {value}\n" for name, value in zip(datasheet.CORNERS[:4], CURRENTS)})
    with pytest.raises(DatasheetError, match="no idd_ua at ff_hot"):
        datasheet.largest(run, "dc", "idd_ua")


def bench_table_of(tmp_path, logs, config_text):
    run = make_run(tmp_path, logs)
    config = tmp_path / "okeba.toml"
    config.write_text(config_text)
    return datasheet.bench_table(run, config)


def test_bench_table_every_figure_and_condition(tmp_path):
    logs = {("loop", corner): f"pm_dm_deg = {60 + index}\npm_cm_deg = 70\n"
            for index, corner in enumerate(datasheet.CORNERS)}
    logs[("loop", "tt_cm_offset_-0.05")] = "pm_dm_deg = 58\npm_cm_deg = 66\n"
    lines = bench_table_of(tmp_path, logs, '[[bench]]\nname = "loop"\ndeck = "bench/loop.sp"\n'
                           '[[spec]]\nname = "pm_dm"\nfigure = "loop.pm_dm_deg"\nmin = 55\n'
                           'at = {cm_offset = [-0.05]}\n')
    assert lines[0] == ["loop.pm_dm_deg", "60", "61", "62", "63", "64", "", "extracted core"]
    assert lines[1][0] == "loop.pm_cm_deg"
    assert lines[2] == ["loop.pm_dm_deg at cm_offset=-0.05", "58"] + ["not run"] * 4 + ["", "extracted core"]


OFFSETS = [0.31, -0.84, 1.27, 0.05]


@pytest.mark.parametrize("order", [OFFSETS, OFFSETS[::-1], sorted(OFFSETS), sorted(OFFSETS, reverse=True)])
def test_bench_table_spread_over_the_samples(tmp_path, order):
    logs = {("dc", "tt"): "vos_mv = 0.02\nidd_ua = 322.7\n"}
    for index, value in enumerate(order, start=1):
        logs[("dc", f"tt_sample_{index}")] = f"vos_mv = {value}\nidd_ua = {330 - 10 * value:.1f}\n"
    lines = bench_table_of(tmp_path, logs, '[[bench]]\nname = "dc"\ndeck = "bench/dc.sp"\n'
                           '[[spec]]\nname = "offset_sigma"\nfigure = "dc.vos_mv"\nmax = 2\nsamples = 4\n'
                           'statistic = "sigma"\n')
    assert lines == [["dc.vos_mv", "0.02"] + ["not run"] * 4 + ["-0.84 to 1.27", "extracted core"],
                     ["dc.idd_ua", "322.7"] + ["not run"] * 4 + ["317.3 to 338.4", "extracted core"]]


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


# NETLISTS
LEVEL = """* Level netlist
.subckt top vdd vss in out
XB vdd vss bias bias_cell
XC vdd vss bias sum out core_cell   ; the core
XF in sum out vss half w=1u l=2u
+ b=0
XG in sum out vss half w=1u l=2u
.ends top
"""


def test_device_counts_known_answer(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(LEVEL)
    assert datasheet.device_counts(path, "top") == {"bias_cell": 1, "core_cell": 1, "half": 2}
    path.write_text(LEVEL.replace(".ends top", ""))
    with pytest.raises(DatasheetError, match="no complete .subckt top"):
        datasheet.device_counts(path, "top")


def test_feedback_network_of_the_tree_is_read():
    counts = datasheet.device_counts(*datasheet.FEEDBACK_NETLIST)
    assert counts == {"rppd": 46, "cap_cmim": 16}
    assert datasheet.feedback_text(counts, datasheet.FEEDBACK_NETLIST[0]).startswith("23 rppd units")
    with pytest.raises(DatasheetError, match="alone"):
        datasheet.feedback_text(dict(counts, rhigh=1), datasheet.FEEDBACK_NETLIST[0])
    with pytest.raises(DatasheetError, match="equal halves"):
        datasheet.feedback_text(dict(counts, cap_cmim=15), datasheet.FEEDBACK_NETLIST[0])


def test_input_range_names_the_end_of_the_sweep():
    entries = [(corner, 150.0, "mV", "schematic") for corner in datasheet.CORNERS]
    assert datasheet.input_range_text(entries) == (
        "VDD/2, and at least 150 mV each side at every locked corner, the end of the icmr sweep")
    short = [(corner, 75.0 if corner == "ss_cold" else 150.0, "mV", "schematic") for corner in datasheet.CORNERS]
    assert datasheet.input_range_text(short) == "VDD/2, and 75 mV each side at ss_cold, the least over the locked corners"
    with pytest.raises(DatasheetError, match="expected one at each"):
        datasheet.input_range_text(entries[:4])
    with pytest.raises(DatasheetError, match="expected one at each"):
        datasheet.input_range_text(entries + entries[:1])


# CROSSINGS AND MODEL
CROSSINGS = """# Crossing corners

Figures of the tree at commit 6ad3ea2, from signoff sim. The cells that signoff simulated from their
schematic are okeba_bias, okeba_fbnet, and every other cell is its extraction.

| {columns} |
|{rule}
| sf | 21.0 | 325 | 0.990 | 79.4 | 12.02 | 21.4 | 78.8 | 87.0 | 17.9 | 25.3 | 0.82 | 0.89 | 0.88 | 0.52 | 0.53 | 150 |

Overload:

| Corner | Recovery (us) | Output during the burst (Vppd) | Output step (V) |
|---|---|---|---|
| tt | 1.20 | 2.23 | -0.249 |
""".format(columns=" | ".join(datasheet.CROSSING_COLUMNS), rule="---|" * len(datasheet.CROSSING_COLUMNS))


def test_crossing_tables_known_answer(tmp_path):
    path = tmp_path / "crossings.md"
    path.write_text(CROSSINGS)
    corners = [{"name": "sf", "process": "sf", "vdd": 1.2, "temp": 27}]
    commit, view, conditions, figures, overload = datasheet.crossing_tables(path, corners)
    assert commit == "6ad3ea2" and view == "extracted core"
    assert conditions == [["sf", "sf", "1.2", "27", "typical", "10"]]
    assert figures == [["sf", "21.0", "325", "0.990", "79.4", "12.02", "21.4", "78.8", "87.0", "17.9", "25.3",
                        "0.82", "0.89", "0.88", "0.52", "0.53", "150"]]
    assert overload == [["tt", "1.20", "2.23", "-0.249"]]
    with pytest.raises(DatasheetError, match="not in the crossing configuration"):
        datasheet.crossing_tables(path, [])
    path.write_text(CROSSINGS.replace("at commit 6ad3ea2", "at some commit"))
    with pytest.raises(DatasheetError, match="names no commit"):
        datasheet.crossing_tables(path, corners)
    path.write_text(CROSSINGS.replace("are okeba_bias, okeba_fbnet", "are okeba_bias, okeba_core, okeba_fbnet"))
    assert datasheet.crossing_tables(path, corners)[1] == "schematic"
    path.write_text(CROSSINGS.replace("every other cell is its extraction", "the rest are extracted"))
    with pytest.raises(DatasheetError, match="which cells"):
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


# I/Q PAIR
def test_butterworth3_known_answer():
    import numpy as np
    freq = np.array([1e3, 1e6, 3e6])
    response = datasheet.butterworth3(freq, 4.0, 1e6)
    assert abs(response[0]) == pytest.approx(4.0, rel=1e-5)
    # -3.01 dB at its corner and 28.6 dB down at three times the corner
    assert 20 * np.log10(abs(response[1]) / 4.0) == pytest.approx(-3.0103, abs=1e-3)
    assert 20 * np.log10(abs(response[2]) / 4.0) == pytest.approx(-28.63, abs=0.01)
    assert 20 * np.log10(abs(datasheet.butterworth3(freq, 4.0, 2e6)[1]) / 4.0) == pytest.approx(-0.0672, abs=1e-3)


def test_pair_table_needs_every_corner(tmp_path):
    every_figure = datasheet.PAIR_FIGURES + datasheet.ASSEMBLY_FIGURES
    figures = {bench: "" for _, bench, _ in every_figure}
    for _, bench, name in every_figure:
        figures[bench] += f"{name} = 1.5\n"
    run = make_run(tmp_path / "full", {(bench, corner): text for bench, text in figures.items()
                                       for corner in datasheet.CORNERS})
    lines = datasheet.pair_table(run)
    assert len(lines) == len(datasheet.PAIR_FIGURES)
    assert all(line[1:] == ["1.5"] * len(datasheet.CORNERS) + ["extracted core"] for line in lines)
    every = make_run(tmp_path / "every", {(bench, corner): text for bench, text in figures.items()
                                          for corner in datasheet.CORNERS}, simulated=[CORE_NETLIST])
    assert datasheet.pair_table(every, datasheet.ASSEMBLY_FIGURES)[0][-1] == "extracted"
    short = make_run(tmp_path / "short", {(bench, corner): text for bench, text in figures.items()
                                          for corner in datasheet.CORNERS if corner != "ss_hot"})
    with pytest.raises(DatasheetError, match="at ss_hot"):
        datasheet.pair_table(short)


def test_mfb_text_reads_the_unit_counts(tmp_path):
    netlist = tmp_path / "mfb.spice"
    netlist.write_text(".subckt okeba_mfb inp inn sump sumn outp outn vss\n"
                       + "".join(f"XR{index}P{unit} a b vss rppd w=2u l=7u b=0\nXR{index}N{unit} a b vss rppd w=2u l=7u b=0\n"
                                 for index in (1, 2, 3) for unit in (1, 2, 3))
                       + "XC2P1 a b cap_cmim w=20u l=20u\nXC2N1 a b cap_cmim w=20u l=20u\n"
                       + "".join(f"XC1X{unit} a b cap_cmim w=20u l=20u\n" for unit in (1, 2, 3, 4, 5))
                       + "XCLX1 a b cap_cmim w=20u l=20u\n"
                       + ".ends okeba_mfb\n")
    text = datasheet.mfb_text(str(netlist))
    assert "R1 3, R3 3, R2 3, C2 1 units on each half, C1 5 units between the X nodes and CL 1 units" in " ".join(text.split())
    assert "rppd (w=2u l=7u)" in " ".join(text.split())
    lopsided = tmp_path / "lopsided.spice"
    lopsided.write_text(netlist.read_text().replace("XR2N3 a b vss rppd w=2u l=7u b=0\n", ""))
    with pytest.raises(DatasheetError, match="no R2 of equal units on both halves"):
        datasheet.mfb_text(str(lopsided))
    netlist.write_text(netlist.read_text().replace("XC1X", "XC9X"))
    with pytest.raises(DatasheetError, match="no C1 or CL between"):
        datasheet.mfb_text(str(netlist))


@pytest.mark.parametrize("order", [1, -1])
def test_sample_text_ranges_in_both_orders(order):
    irr = [44.0, 52.0, 61.5, 47.0][::order]
    text = " ".join(datasheet.sample_text(irr, [-130.0, -120.0][::order], [-110.0, -105.0][::order],
                                          "extracted core").split())
    assert "44.0 to 61.5 dB with a median of 49.5 dB" in text
    assert "-130 to -120 dB at 100 kHz and -110 to -105 dB at 1 MHz" in text


# REJECTION, SWING, OFFSET AND NOISE
@pytest.mark.parametrize("numbers, middle", [([3.0, 1.0, 2.0], 2.0), ([4.0, 1.0, 3.0, 2.0], 2.5),
                                             ([1.0, 2.0, 3.0, 4.0], 2.5), ([7.5], 7.5)])
def test_median_known_answer(numbers, middle):
    assert datasheet.median(numbers) == middle
    assert datasheet.median(numbers[::-1]) == middle


def test_median_of_nothing():
    with pytest.raises(DatasheetError, match="no numbers"):
        datasheet.median([])


CORNER_ROW = {"name": "offset_sigma_corners", "figure": "dc.vos_mv", "samples": 30, "statistic": "sigma",
              "max": 2.0, "unit": "mV", "corners": ["ss_cold", "ss_hot", "ff_cold", "ff_hot"]}
CORNER_SIGMA = [(f"{corner}, sigma of 30 samples", value, "mV", "configured")
                for corner, value in zip(CORNER_ROW["corners"], [0.42, 0.43, 0.60, 0.58])]


def test_corner_values_known_answer(values):
    assert datasheet.corner_values(ROWS[0], values["f3db"]) == {
        "tt": 0.9898, "ss_cold": 0.83767, "ss_hot": 0.80377, "ff_cold": 1.2386, "ff_hot": 1.1849}
    assert datasheet.corner_values(ROWS[1], values["offset_sigma"]) == {"tt": 0.5063}
    assert datasheet.corner_values(CORNER_ROW, CORNER_SIGMA) == {
        "ss_cold": 0.42, "ss_hot": 0.43, "ff_cold": 0.60, "ff_hot": 0.58}


def test_corner_values_missing_or_doubled(values):
    with pytest.raises(DatasheetError, match="expected"):
        datasheet.corner_values(ROWS[0], values["f3db"][1:])
    with pytest.raises(DatasheetError, match="two values at tt"):
        datasheet.corner_values(ROWS[0], values["f3db"] + values["f3db"][:1])
    with pytest.raises(DatasheetError, match="expected"):
        datasheet.corner_values(CORNER_ROW, CORNER_SIGMA[:3])
    with pytest.raises(DatasheetError, match="not the sigma of 30 samples"):
        datasheet.corner_values(CORNER_ROW, [("ss_cold, sigma of 29 samples", 0.4, "mV", "configured")])
    with pytest.raises(DatasheetError, match="not a plain corner"):
        datasheet.corner_values(ROWS[0], [("tt sample 1", 1.0, "MHz", "configured")])


SAMPLE_ROW = {"name": "cmrr_100k", "figure": "rejection.cmrr_100k_db", "samples": 4, "min": 45, "unit": "dB"}


def test_sample_values_in_sample_order():
    order = [(3, 70.0), (1, 52.2), (4, 61.0), (2, 64.0)]
    entries = [(f"tt sample {index}", value, "dB", "configured") for index, value in order]
    assert datasheet.sample_values(SAMPLE_ROW, entries) == [52.2, 64.0, 70.0, 61.0]
    with pytest.raises(DatasheetError, match="samples \\[1, 2, 3\\]"):
        datasheet.sample_values(SAMPLE_ROW, [entry for entry in entries if entry[0] != "tt sample 4"])
    with pytest.raises(DatasheetError, match="two values"):
        datasheet.sample_values(SAMPLE_ROW, entries + entries[:1])
    with pytest.raises(DatasheetError, match="not a mismatch sample at tt"):
        datasheet.sample_values(SAMPLE_ROW, entries + [("ss_cold sample 5", 60.0, "dB", "configured")])


CMRR_SAMPLES = [52.2, 71.0, 60.5, 64.25, 58.0, 90.0]


def rejection_case(tmp_path, samples=CMRR_SAMPLES, drop=None, log_drop=None):
    """A run with the rejection bench at every corner, and the rows and values of its table."""
    count = len(samples)
    rows, values = {}, {}
    for _, name in datasheet.REJECTION_SAMPLED:
        rows[name] = {"name": name, "figure": f"rejection.{name}_db", "samples": count, "min": 45, "unit": "dB"}
        values[name] = [(f"tt sample {index}", value, "dB", "configured") for index, value in enumerate(samples, 1)]
    for index, (_, name) in enumerate(datasheet.REJECTION_CORNERS + [datasheet.NOISE_ROW]):
        bench = "swing" if name.startswith("swing") else "noise" if name == "noise" else "rejection"
        rows[name] = {"name": name, "figure": f"{bench}.{name}", "min": 1, "unit": "x"}
        values[name] = [(corner, 10.0 * index + number, "x", "configured")
                        for number, corner in enumerate(datasheet.CORNERS)]
    rows["offset_sigma"] = dict(ROWS[1], samples=count)
    values["offset_sigma"] = [(f"tt, sigma of {count} samples", 0.495, "mV", "configured")]
    rows["offset_sigma_corners"] = dict(CORNER_ROW, samples=count)
    values["offset_sigma_corners"] = [(where.replace("30", str(count)), value, unit, netlist)
                                      for where, value, unit, netlist in CORNER_SIGMA]
    if drop:
        values[drop] = values[drop][1:]
    log = "".join(f"{name}_db = {90 + number}\n" for number, (_, name) in enumerate(datasheet.REJECTION_SAMPLED))
    logs = {("rejection", corner): log for corner in datasheet.CORNERS if corner != log_drop}
    run = make_run(tmp_path, logs, simulated=[CORE_NETLIST])
    labels = {"rejection": "extracted", "swing": "extracted", "noise": "extracted", "dc": "extracted core"}
    return run, rows, values, labels


@pytest.mark.parametrize("order", [CMRR_SAMPLES, CMRR_SAMPLES[::-1], sorted(CMRR_SAMPLES),
                                   sorted(CMRR_SAMPLES, reverse=True)])
def test_rejection_table_known_answer(tmp_path, order):
    lines = datasheet.rejection_table(*rejection_case(tmp_path, order))
    assert lines[0] == ["CMRR at 100 kHz (dB), 6 mismatch samples at tt", "52.2 least, 62.38 median",
                        "not run", "not run", "not run", "not run", "extracted", "okeba, cmrr_100k"]
    assert lines[1] == ["CMRR at 100 kHz (dB), no mismatch (the drawing's own asymmetry)",
                        "90", "90", "90", "90", "90", "extracted", "okeba, rejection bench"]
    assert lines[7][0].startswith("Differential PSRR at 1 MHz") and lines[7][1:6] == ["93"] * 5
    psrr_cm = [line for line in lines if line[0].startswith("Common-mode PSRR at 1 MHz")]
    assert psrr_cm == [["Common-mode PSRR at 1 MHz (dB)", "10", "11", "12", "13", "14", "extracted",
                        "okeba, psrr_cm_1m"]]
    assert lines[-1] == ["Offset sigma, 6 mismatch samples at each corner (mV)", "0.495", "0.42", "0.43", "0.6",
                         "0.58", "extracted core", "okeba, offset_sigma (tt) and offset_sigma_corners"]
    assert lines[-2][0] == "Noise at 100 kHz (nV/rtHz)" and lines[-2][1] == "40"
    assert len(lines) == 2 * len(datasheet.REJECTION_SAMPLED) + len(datasheet.REJECTION_CORNERS) + 2


@pytest.mark.parametrize("drop, message", [("swing_hd3", "swing_hd3: values at"),
                                           ("offset_sigma_corners", "offset_sigma_corners: values at"),
                                           ("offset_sigma", "no values of offset_sigma"),
                                           ("psrr_dm_1m", "samples \\[2, 3, 4, 5, 6\\]")])
def test_rejection_table_missing_figure(tmp_path, drop, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.rejection_table(*rejection_case(tmp_path, drop=drop))


def test_rejection_table_missing_row_or_bench_run(tmp_path):
    run, rows, values, labels = rejection_case(tmp_path / "row")
    del rows["psrr_cm_100k"]
    with pytest.raises(DatasheetError, match="has no row psrr_cm_100k"):
        datasheet.rejection_table(run, rows, values, labels)
    run, rows, values, labels = rejection_case(tmp_path / "values")
    values["noise"] = []
    with pytest.raises(DatasheetError, match="no values of noise"):
        datasheet.rejection_table(run, rows, values, labels)
    with pytest.raises(DatasheetError, match="gave no cmrr_100k_db at ff_cold"):
        datasheet.rejection_table(*rejection_case(tmp_path / "bench", log_drop="ff_cold"))


def write_noise_raw(path, freq, density, gain=4.0):
    """A noise spectrum as an ascii raw file in the form that ngspice writes after setplot noise1."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["Title: written by the tests", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", "No. Variables: 3", f"No. Points: {len(freq)}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3", "\t1\tinoise_spectrum\tunknown", "\t2\tonoise_spectrum\tunknown",
             "Values:"]
    for index, (at, value) in enumerate(zip(freq, density)):
        lines += [f" {index}\t{at:.9e}", f"\t{value:.9e}", f"\t{value * gain:.9e}"]
    path.write_text("\n".join(lines) + "\n")
    return path


FREQ = [1e3, 1e4, 1e5, 1e6]


def noise_run(folder, corner="tt"):
    write_noise_raw(folder / "spec" / "noise" / corner / "noise.raw", FREQ, [80e-9, 30e-9, 21e-9, 20e-9])
    write_noise_raw(folder / "spec" / "model" / corner / "model" / "noise.raw", [1e2] + FREQ,
                    [250e-9, 79e-9, 31e-9, 21.5e-9, 20.2e-9])
    return folder


def test_noise_curves_known_answer(tmp_path):
    curves = datasheet.noise_curves(str(noise_run(tmp_path)), "tt")
    freq, density = curves["transistors"]
    assert list(freq) == FREQ and density[2] == pytest.approx(21e-9, rel=1e-6)
    freq, density = curves["model"]
    assert freq[0] == 1e2 and density[3] == pytest.approx(21.5e-9, rel=1e-6)


def test_noise_curves_need_both_runs(tmp_path):
    from okeba import raw
    folder = noise_run(tmp_path)
    with pytest.raises(raw.RawFileError, match="cannot read"):
        datasheet.noise_curves(str(folder), "ss_cold")
    (folder / "spec" / "model" / "tt" / "model" / "noise.raw").unlink()
    with pytest.raises(raw.RawFileError, match="cannot read"):
        datasheet.noise_curves(str(folder), "tt")


def test_noise_curves_garbled_or_empty(tmp_path):
    from okeba import raw
    folder = noise_run(tmp_path)
    path = folder / "spec" / "noise" / "tt" / "noise.raw"
    text = path.read_text()
    path.write_text(text[:len(text) * 2 // 3])
    with pytest.raises(raw.RawFileError):
        datasheet.noise_curves(str(folder), "tt")
    write_noise_raw(path, FREQ, [80e-9, 30e-9, 0.0, 20e-9])
    with pytest.raises(DatasheetError, match="no positive noise density"):
        datasheet.noise_curves(str(folder), "tt")


def test_plot_noise_writes_a_picture(tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder = tmp_path / "run"
    for corner in datasheet.PLOT_CORNERS:
        noise_run(folder, corner)
    datasheet.plot_noise(plt, str(folder), ("extracted", "model"), tmp_path / "noise.png")
    assert (tmp_path / "noise.png").stat().st_size > 1000
    plt.close("all")


# LAYOUT
LEF = "tests/cases/datasheet_pair.lef"


def test_lef_pins_known_answer():
    assert datasheet.lef_pins(LEF, "pair") == [("ip", "Metal4", "left"), ("oip", "Metal3", "right"),
                                               ("vdd", "TopMetal1", "top"),
                                               ("vss", "TopMetal1", "2.5 um inside the bottom edge")]


@pytest.mark.parametrize("old, new, message", [
    ("MACRO pair", "MACRO other", "no MACRO pair"),
    ("  SIZE 100.000 BY 50.000 ;\n", "", "has no SIZE"),
    ("END pair\n", "", "has no END"),
    ("        RECT 0.000 40.000 1.000 40.500 ;\n", "", "pin ip has no layer or no RECT"),
    ("RECT 2.000 5.000 6.000 50.000", "RECT 2.000 5.000 6.000 50.5", "outside the macro"),
    ("RECT 0.000 40.000 1.000 40.500", "RECT 0.000 40.000 1.000 wide", "not a number")])
def test_lef_pins_garbled(tmp_path, old, new, message):
    text = open(LEF).read()
    assert old in text
    path = tmp_path / "pair.lef"
    path.write_text(text.replace(old, new))
    with pytest.raises(DatasheetError, match=message):
        datasheet.lef_pins(path, "pair")


@pytest.mark.parametrize("rect, edge", [([0, 5, 1, 6], "left"), ([99, 5, 100, 6], "right"),
                                        ([10, 0, 11, 1], "bottom"), ([10, 49, 11, 50], "top"),
                                        ([0, 0, 1, 1], "left and bottom"), ([3, 20, 4, 21], "3 um inside the left edge"),
                                        ([50, 20, 96, 21], "4 um inside the right edge")])
def test_pin_edge(rect, edge):
    assert datasheet.pin_edge(rect, (100, 50)) == edge


def test_check_input_by_its_digest(tmp_path):
    import hashlib
    path = tmp_path / "pair.lef"
    path.write_text("MACRO pair\n")
    digest = hashlib.sha256(b"MACRO pair\n").hexdigest()
    run = datasheet.Run("signoff/okeba_iq.toml", "build/signoff/okeba_iq", {"verdict": "pass",
                        "inputs": {str(path): digest}}, "abc1234")
    datasheet.check_input(run, str(path))
    path.write_text("MACRO pair \n")
    with pytest.raises(DatasheetError, match="not the file that signoff run signoff/okeba_iq.toml read"):
        datasheet.check_input(run, str(path))
    with pytest.raises(DatasheetError, match="lists no input"):
        datasheet.check_input(run, str(tmp_path / "other.lef"))


def test_layout_table_known_answer():
    runs = []
    for cell, area, wiring in (("okeba_core", 16546.77, 686.79), ("okeba_iq", 320394.28, 6857.81)):
        runs.append((cell, datasheet.Run(f"signoff/{cell}.toml", f"build/signoff/{cell}",
                                         {"verdict": "pass", "figures": {f"{cell}.area_um2": area,
                                                                         f"{cell}.wiring_fF": wiring}},
                                         "8a62e03")))
    assert datasheet.layout_table(runs) == [
        ["okeba_core", "16547", "687", "``signoff run signoff/okeba_core.toml``", "8a62e03", "SIGNOFF PASS"],
        ["okeba_iq", "320394", "6858", "``signoff run signoff/okeba_iq.toml``", "8a62e03", "SIGNOFF PASS"]]
    del runs[1][1].report["figures"]["okeba_iq.wiring_fF"]
    with pytest.raises(DatasheetError, match="has no figure okeba_iq.wiring_fF"):
        datasheet.layout_table(runs)


def test_layout_runs_of_the_tree_are_read(tmp_path):
    with pytest.raises(DatasheetError, match="no report.json"):
        datasheet.load_run("signoff/okeba_iq.toml", str(tmp_path / "okeba_iq"))


def test_legend_lines_name_every_cell_of_a_label(tmp_path):
    run = make_run(tmp_path, {("dc", "tt"): "idd_ua = 300\n"})
    views = {"dc": (("okeba_core",), ("okeba_bias",)), "chain_ac": (("okeba_core", "okeba_mfb"), ()),
             "ac": (("okeba_core", "okeba_bias"), ()), "model": (("okeba_core",), ())}
    lines = datasheet.legend_lines(datasheet.Run("signoff/okeba.toml", run.folder, run.report, run.stamp), views)
    assert lines[1] == ("*extracted*: every cell of the bench from its own layout, capacitance only "
                        "(okeba_core, okeba_mfb and okeba_bias), in ``signoff run signoff/okeba.toml``")
    assert len(lines) == 3 and lines[0].startswith("*extracted core*: okeba_core from its layout")


def test_offset_sigma_needs_every_corner_between_its_rows(tmp_path):
    run, rows, values, labels = rejection_case(tmp_path / "short")
    rows["offset_sigma_corners"]["corners"] = ["ss_cold", "ss_hot", "ff_cold"]
    values["offset_sigma_corners"] = values["offset_sigma_corners"][:3]
    with pytest.raises(DatasheetError, match="offset sigma has no value at ff_hot"):
        datasheet.rejection_table(run, rows, values, labels)
    run, rows, values, labels = rejection_case(tmp_path / "twice")
    rows["offset_sigma_corners"]["corners"] = list(datasheet.CORNERS)
    values["offset_sigma_corners"].append(("tt, sigma of 6 samples", 0.5, "mV", "configured"))
    with pytest.raises(DatasheetError, match="offset sigma at tt comes from two rows"):
        datasheet.rejection_table(run, rows, values, labels)


def test_model_legend_names_the_leaves_around_it():
    cells = ["okeba_core", "okeba_bias", "okeba_fbnet", "okeba_mfb"]
    legend = datasheet.view_legend("model", "model", cells, [], {})
    assert "fitted at each corner to the extracted core" in legend
    assert "among okeba_bias, okeba_fbnet, okeba_mfb as extracted" in legend
    alone = datasheet.view_legend("model", "model", ["okeba_core"], ["okeba_fbnet"], {})
    assert "in the schematic feedback network" in alone
