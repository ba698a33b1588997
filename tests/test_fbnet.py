import math
import re
import shutil

import numpy as np
import pytest

from conftest import CASES, ROOT, run_deck, run_post
from okeba.measure import MeasureError, corner_frequency, mismatch, step_resistance

FILES = ["fbnet_in.raw", "fbnet_fb.raw", "fbnet_ac.raw"]


def corner(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance) / 1e6


def run_bench(folder, **values):
    """bench/fbnet.sp itself, on the ideal network of tests/cases with some values changed."""
    network = (CASES / "fbnet_ideal.inc").read_text()
    for name, value in values.items():
        network, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", network)
        assert count == 1, f"fbnet_ideal.inc has no parameter {name}"
    (folder / "network.inc").write_text(network)
    deck = (ROOT / "bench" / "fbnet.sp").read_text()
    deck, count = re.subn(r"^\.include circuit/okeba_fbnet\.spice$", ".param vdd=1.2\n.include network.inc",
                          deck, flags=re.MULTILINE)
    assert count == 1
    (folder / "fbnet.sp").write_text(deck)
    run_deck(folder / "fbnet.sp", folder, FILES)
    return run_post("fbnet", folder)


@pytest.fixture(scope="module")
def fbnet_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fbnet")
    status, figures, errors = run_bench(folder)
    assert status == 0, errors
    return folder, figures


# KNOWN ANSWER
def test_known_network(fbnet_run):
    _, figures = fbnet_run
    # P: 20k / (3k + 2k) = 4 exactly. N: 20.2k / (3.1k + 2k) = 3.9607843, so N is further from 4,
    # and the mismatch is (4 - 3.9607843) / 3.9803922 = 0.98522%.
    assert figures["rin_p_kohm"] == pytest.approx(3.0, rel=1e-6)
    assert figures["rf_p_kohm"] == pytest.approx(20.0, rel=1e-6)
    assert figures["rin_n_kohm"] == pytest.approx(3.1, rel=1e-6)
    assert figures["rf_n_kohm"] == pytest.approx(20.2, rel=1e-6)
    assert figures["ratio_p"] == pytest.approx(4.0, rel=1e-6)
    assert figures["ratio_n"] == pytest.approx(3.9607843, rel=1e-5)
    assert figures["ratio"] == pytest.approx(3.9607843, rel=1e-5)
    assert figures["ratio_mismatch_pct"] == pytest.approx(0.98522, rel=1e-4)
    assert figures["corner_p_mhz"] == pytest.approx(corner(20e3, 7.3e-12), rel=1e-3)
    assert figures["corner_n_mhz"] == pytest.approx(corner(20.2e3, 7e-12), rel=1e-3)


def test_doubled_rf_and_halved_cf_are_seen(tmp_path):
    status, figures, errors = run_bench(tmp_path, rfp="40k", cfn="3.5p")
    assert status == 0, errors
    assert figures["ratio_p"] == pytest.approx(8.0, rel=1e-6)
    assert figures["ratio"] == pytest.approx(8.0, rel=1e-6)
    assert figures["corner_n_mhz"] == pytest.approx(corner(20.2e3, 3.5e-12), rel=1e-3)


# WORST HALF
@pytest.mark.parametrize("values, expected", [
    ({"rfp": "20.3k", "rfn": "20.1k"}, 4.06),
    ({"rfp": "20.1k", "rfn": "20.3k"}, 4.06),
    ({"rfp": "19.8k", "rfn": "20.1k"}, 3.96),
    ({"rfp": "20.1k", "rfn": "19.8k"}, 3.96),
])
def test_the_half_further_from_4_is_picked(tmp_path, values, expected):
    status, figures, errors = run_bench(tmp_path, **{"rinn": "3k", **values})
    assert status == 0, errors
    ratios = [figures["ratio_p"], figures["ratio_n"]]
    assert figures["ratio"] == max(ratios, key=lambda value: abs(value - 4))
    assert figures["ratio"] == pytest.approx(expected, rel=1e-6)


# BROKEN RUNS
def _copy(folder, target):
    for name in FILES:
        shutil.copy(folder / name, target / name)


@pytest.mark.parametrize("broken", FILES)
def test_truncated_raw_file_fails(fbnet_run, tmp_path, broken):
    _copy(fbnet_run[0], tmp_path)
    blob = (tmp_path / broken).read_bytes()
    (tmp_path / broken).write_bytes(blob[:len(blob) * 2 // 3])
    status, figures, errors = run_post("fbnet", tmp_path)
    assert status != 0 and figures == {}
    assert "truncated" in errors


def test_garbled_raw_file_fails(fbnet_run, tmp_path):
    _copy(fbnet_run[0], tmp_path)
    blob = (tmp_path / "fbnet_fb.raw").read_bytes()
    (tmp_path / "fbnet_fb.raw").write_bytes(blob.replace(b"No. Points:", b"No. Pointz:", 1))
    status, figures, errors = run_post("fbnet", tmp_path)
    assert status != 0 and figures == {}


def test_missing_raw_file_fails(tmp_path):
    status, figures, errors = run_post("fbnet", tmp_path)
    assert status != 0 and figures == {}
    assert "cannot read" in errors


# MEASURES
def test_step_resistance_known_answer():
    assert step_resistance([0.6, 0.61], [0.0, 0.01 / 5e3]) == pytest.approx(5e3, rel=1e-9)
    assert step_resistance([0.6, 0.605, 0.61], [1e-6, 1e-6 + 0.5e-6, 1e-6 + 1e-6]) == pytest.approx(1e4, rel=1e-9)


@pytest.mark.parametrize("drive, current, message", [
    ([0.6, 0.61], [0.0, -2e-6], "sign swapped"),
    ([0.6, 0.6], [0.0, 2e-6], "does not move"),
    ([0.6, 0.61], [1e-6, 1e-6], "no current"),
    ([0.6, 0.61], [0.0, 1e-6, 2e-6], "against"),
    ([0.6, math.nan], [0.0, 1e-6], "non-finite"),
])
def test_step_resistance_refuses(drive, current, message):
    with pytest.raises(MeasureError, match=message):
        step_resistance(drive, current)


def test_corner_frequency_of_r_parallel_c():
    freq = np.logspace(4, 8, 201)
    admittance = 1 / 20e3 + 2j * np.pi * freq * 7.3e-12
    assert corner_frequency(freq, admittance) / 1e6 == pytest.approx(corner(20e3, 7.3e-12), rel=1e-3)
    assert corner_frequency(freq, 2 * admittance) / 1e6 == pytest.approx(corner(20e3, 7.3e-12), rel=1e-3)


def test_corner_frequency_refuses_a_swapped_sign_and_a_short_sweep():
    freq = np.logspace(4, 8, 201)
    admittance = 1 / 20e3 + 2j * np.pi * freq * 7.3e-12
    with pytest.raises(MeasureError, match="sign swapped"):
        corner_frequency(freq, -admittance)
    with pytest.raises(MeasureError, match="never reaches"):
        corner_frequency(freq[:50], admittance[:50])


def test_mismatch():
    assert mismatch(4.04, 3.96) == pytest.approx(2.0, rel=1e-9)
    assert mismatch(3.96, 4.04) == pytest.approx(-2.0, rel=1e-9)
    with pytest.raises(MeasureError):
        mismatch(1.0, -1.0)
