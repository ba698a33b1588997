import importlib.util
import math
import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("rules", ROOT / "layout" / "rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV = rules.ACTIV
CONT = rules.CONT
PSD = rules.PSD
NWELL = rules.NWELL


def draw(folder, boxes, name="case.gds"):
    """Write a one-cell GDS from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    for layer, x1, y1, x2, y2 in boxes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = folder / name
    layout.write(str(path))
    return path


def measure(path):
    layout, cell = rules.load(path)
    return rules.run(layout, cell)


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2),
            (CONT, x1 + 0.3, y1 + 0.3, x1 + 0.46, y1 + 0.46)]


# LU.B

def test_n_plus_at_15_um_passes(tmp_path):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, 15, 0, 16, 1)])
    assert measure(path)["LU.b"] == []


def test_n_plus_at_25_um_is_flagged(tmp_path):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, 25, 0, 26, 1)])
    violations = measure(path)["LU.b"]
    assert len(violations) == 1
    assert violations[0].value == pytest.approx(25.0, abs=0.005)
    assert violations[0].x == pytest.approx(26.0, abs=0.05)


def test_reach_is_euclidean(tmp_path):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, 15, 15, 16, 16)])
    violations = measure(path)["LU.b"]
    assert len(violations) == 1
    assert violations[0].value == pytest.approx(15 * math.sqrt(2), abs=0.005)


def test_far_end_of_a_long_strip_is_flagged(tmp_path):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, 10, 0, 30, 1)])
    violations = measure(path)["LU.b"]
    assert len(violations) == 1
    assert violations[0].value == pytest.approx(29.0, abs=0.005)
    assert violations[0].x == pytest.approx(30.0, abs=0.05)


def test_n_plus_inside_nwell_is_not_checked(tmp_path):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, 25, 0, 26, 1), (NWELL, 24, -1, 27, 2)])
    assert measure(path)["LU.b"] == []


def test_n_plus_without_any_tie_is_a_violation(tmp_path):
    path = draw(tmp_path, [(ACTIV, 25, 0, 26, 1)])
    violations = measure(path)["LU.b"]
    assert len(violations) == 1
    assert math.isinf(violations[0].value)
    assert rules.main([str(path)]) == 1


def test_tap_without_contact_is_not_a_tie(tmp_path):
    path = draw(tmp_path, [(ACTIV, 0, 0, 1, 1), (PSD, -0.2, -0.2, 1.2, 1.2),
                           (ACTIV, 5, 0, 6, 1)])
    violations = measure(path)["LU.b"]
    assert len(violations) == 1
    assert math.isinf(violations[0].value)


# SPACE BESIDE A WIDE LINE

def lines(layer, width, length, gap, neighbour=0.2, run=None):
    """A wide line along x and a neighbour above it at the given gap."""
    run = length if run is None else run
    return [(layer, 0, 0, length, width),
            (layer, 0, width + gap, run, width + gap + neighbour)]


M1 = rules.METALS["Metal1"]
M3 = rules.METALS["Metal3"]
TM2 = rules.METALS["TopMetal2"]


@pytest.mark.parametrize("layer, gap, count, name", [
    (M1, 0.20, 1, "M1.e"),
    (M1, 0.25, 0, None),
    (M3, 0.22, 1, "M3.e"),
    (M3, 0.26, 0, None),
])
def test_wide_line_space(tmp_path, layer, gap, count, name):
    path = draw(tmp_path, lines(layer, 1.0, 10, gap, run=2))
    violations = measure(path)["wide-space"]
    assert len(violations) == count
    if count:
        assert violations[0].value == pytest.approx(gap, abs=0.0005)
        assert violations[0].text.startswith(name)
        assert "over a 2.000 um run" in violations[0].text


@pytest.mark.parametrize("gap, count", [(0.5, 1), (0.7, 0)])
def test_very_wide_line_space(tmp_path, gap, count):
    path = draw(tmp_path, lines(M1, 12, 12, gap, neighbour=0.5))
    violations = measure(path)["wide-space"]
    assert len(violations) == count
    if count:
        assert violations[0].value == pytest.approx(gap, abs=0.0005)
        assert violations[0].text.startswith("M1.f")


@pytest.mark.parametrize("gap, count", [(4, 1), (6, 0)])
def test_top_metal2_space(tmp_path, gap, count):
    path = draw(tmp_path, lines(TM2, 6, 60, gap, neighbour=2))
    violations = measure(path)["wide-space"]
    assert len(violations) == count
    if count:
        assert violations[0].value == pytest.approx(gap, abs=0.0005)
        assert violations[0].text.startswith("TM2.bR")


@pytest.mark.parametrize("layer, width, gap", [(M1, 0.3, 0.2), (M3, 0.35, 0.22)])
def test_narrow_lines_are_not_flagged(tmp_path, layer, width, gap):
    path = draw(tmp_path, lines(layer, width, 10, gap, neighbour=width))
    assert measure(path)["wide-space"] == []


def test_short_run_is_not_flagged(tmp_path):
    path = draw(tmp_path, lines(M1, 1.0, 10, 0.2, run=1.0))
    assert measure(path)["wide-space"] == []


def test_gap_between_two_wide_lines_is_flagged_once(tmp_path):
    path = draw(tmp_path, lines(M1, 1.0, 2, 0.2, neighbour=1.0))
    violations = measure(path)["wide-space"]
    assert len(violations) == 1
    assert violations[0].value == pytest.approx(0.2, abs=0.0005)


# COMMAND LINE

def test_clean_layout_exits_zero(tmp_path, capsys):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, 15, 0, 16, 1)] + lines(M1, 1.0, 10, 0.25))
    assert rules.main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "LU.b: 0 violations (N+ outside NWell within 20 um of a substrate tie)",
        "wide-space: 0 violations (space beside a wide Metal1 to Metal5 or TopMetal2 line)",
    ]


def test_script_reports_each_violation(tmp_path):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, 25, 0, 26, 1)] + lines(M3, 1.0, 10, 0.22, run=2))
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    lines_out = result.stdout.splitlines()
    assert lines_out[0].startswith("LU.b: 1 violation ")
    assert re.fullmatch(r"  at \(2[56]\.\d{3}, 0\.\d{3}\) um: 25\.000 um from the nearest substrate tie",
                        lines_out[1])
    assert lines_out[2].startswith("wide-space: 1 violation ")
    assert lines_out[3] == ("  at (1.000, 1.110) um: M3.e Metal3 space 0.220 um over a 2.000 um run, "
                            "minimum 0.24 um")


def test_missing_file_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "does not exist" in capsys.readouterr().err


def test_unreadable_file_fails(tmp_path, capsys):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"this is not a stream file\n" * 8)
    assert rules.main([str(path)]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_file_without_top_cell_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    assert rules.main([str(path)]) == 2
    assert "no top cell" in capsys.readouterr().err


def test_file_without_checked_layers_fails(tmp_path, capsys):
    path = draw(tmp_path, [((63, 0), 0, 0, 1, 1)])
    assert rules.main([str(path)]) == 2
    assert "nothing to check" in capsys.readouterr().err


def test_named_top_cell_must_exist(tmp_path, capsys):
    path = draw(tmp_path, lines(M1, 1.0, 10, 0.25))
    assert rules.main([str(path), "--top", "nocell"]) == 2
    assert "no cell named nocell" in capsys.readouterr().err
