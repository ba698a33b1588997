import math
import shutil

import numpy as np
import pytest

from conftest import CASES, run_deck, run_post
from okeba import post
from okeba.measure import MeasureError, rejection, rise_through, swing_limits

REJECTION_FILES = ["rejection_dm.raw", "rejection_cm.raw", "rejection_supply.raw"]
SWING_FILES = [f"swing_{level}.raw" for level in post.SWING_LEVELS]


def cubic_points(cube=5.0, gain=4.0):
    """Output swing at 1% HD3 and at 1 dB compression of vod = -gain vsd + cube vsd^3."""
    # The fundamental is gain A - 3/4 cube A^3 and the third harmonic 1/4 cube A^3.
    product_hd3 = 0.01 * gain / (0.25 + 0.0075)
    product_p1db = (1 - 10 ** (-1 / 20)) * gain / 0.75
    swing = []
    for product in (product_hd3, product_p1db):
        peak = math.sqrt(product / cube)
        swing.append(2 * (gain * peak - 0.75 * cube * peak ** 3))
    return swing


@pytest.fixture(scope="module")
def rejection_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rejection")
    run_deck(CASES / "rejection_ideal.sp", folder, REJECTION_FILES)
    return folder


@pytest.fixture(scope="module")
def swing_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("swing")
    run_deck(CASES / "swing_cubic.sp", folder, SWING_FILES)
    return folder


# REJECTION

def test_rejection_figures_of_the_ideal_stage(rejection_run):
    status, figures, stderr = run_post("rejection", rejection_run)
    assert status == 0, stderr
    high_pass = {spot: abs(1j * spot / 1e7 / (1 + 1j * spot / 1e7)) for spot in (1e5, 1e6)}
    assert figures["cmrr_100k_db"] == pytest.approx(20 * math.log10(4 / (0.1 * high_pass[1e5])), abs=0.01)
    assert figures["cmrr_1m_db"] == pytest.approx(20 * math.log10(4 / (0.1 * high_pass[1e6])), abs=0.01)
    for tag in ("100k", "1m"):
        assert figures[f"psrr_dm_{tag}_db"] == pytest.approx(20 * math.log10(4 / 0.01), abs=0.01)
        assert figures[f"psrr_cm_{tag}_db"] == pytest.approx(20 * math.log10(4 / 0.5), abs=0.01)


def test_rejection_reads_at_the_spot():
    freq = np.logspace(4, 7, 61)
    gain = 4 * np.ones(61, dtype=complex)
    leak = 1e-3 * freq / 1e5
    assert rejection(freq, gain, leak, 1e5) == pytest.approx(20 * math.log10(4000), abs=1e-6)
    assert rejection(freq, gain, leak, 1e6) == pytest.approx(20 * math.log10(400), abs=1e-6)


def test_rejection_of_a_zero_leak_fails():
    freq = np.logspace(4, 7, 61)
    with pytest.raises(MeasureError):
        rejection(freq, 4 * np.ones(61), np.zeros(61), 1e5)


def test_rejection_needs_all_three_runs(rejection_run, tmp_path):
    for name in REJECTION_FILES[:2]:
        shutil.copy(rejection_run / name, tmp_path / name)
    status, figures, stderr = run_post("rejection", tmp_path)
    assert status != 0 and not figures
    assert "rejection_supply.raw" in stderr


def test_rejection_refuses_a_truncated_run(rejection_run, tmp_path):
    for name in REJECTION_FILES:
        shutil.copy(rejection_run / name, tmp_path / name)
    blob = (tmp_path / "rejection_cm.raw").read_bytes()
    (tmp_path / "rejection_cm.raw").write_bytes(blob[: len(blob) // 2])
    status, figures, _ = run_post("rejection", tmp_path)
    assert status != 0 and not figures


# SWING

def test_swing_figures_of_the_cubic_stage(swing_run):
    status, figures, stderr = run_post("swing", swing_run)
    assert status == 0, stderr
    at_hd3, at_p1db = cubic_points()
    assert figures["swing_hd3_vppd"] == pytest.approx(at_hd3, rel=0.01)
    assert figures["swing_p1db_vppd"] == pytest.approx(at_p1db, rel=0.01)


def test_swing_limits_on_a_fine_grid():
    vod = np.linspace(0.25, 3.5, 326)
    hd3 = -80 + 40 * np.log10(vod / 0.25)
    gain = 12 - (vod / 2.6) ** 4
    at_hd3, at_p1db = swing_limits(vod, gain, hd3)
    assert at_hd3 == pytest.approx(2.5, rel=1e-3)
    # 1 dB below the gain at the first point
    target = 2.6 * (1 + (0.25 / 2.6) ** 4) ** 0.25
    assert at_p1db == pytest.approx(target, rel=1e-3)


def test_swing_limits_interpolate_hd3_against_log_swing():
    # HD3 rising 40 dB a decade is a straight line against log swing, so three points place it
    vod = np.array([0.25, 1.0, 4.0])
    hd3 = -80 + 40 * np.log10(vod / 0.25)
    at_hd3, _ = swing_limits(vod, np.array([12.0, 11.9, 10.0]), hd3)
    assert at_hd3 == pytest.approx(2.5, rel=1e-9)


def test_swing_limits_refuse_a_sweep_that_never_distorts():
    vod = np.linspace(0.25, 3, 12)
    with pytest.raises(MeasureError, match="never reaches -40"):
        swing_limits(vod, np.full(12, 12.0), np.full(12, -90.0))


def test_swing_limits_refuse_a_sweep_that_starts_distorted():
    vod = np.linspace(0.25, 3, 12)
    with pytest.raises(MeasureError, match="first point"):
        swing_limits(vod, 12 - vod, np.linspace(-30, 0, 12))


def test_swing_limits_refuse_a_falling_swing():
    vod = np.linspace(3, 0.25, 12)
    with pytest.raises(MeasureError, match="does not rise"):
        swing_limits(vod, np.full(12, 12.0), np.linspace(-90, -20, 12))


@pytest.mark.parametrize("x, y, level, expected", [
    ([0, 1, 2, 3], [0, 1, 2, 3], 1.5, 1.5),
    ([0, 1, 2, 3], [0, 2, 1, 3], 1.5, 0.75),
])
def test_rise_through_takes_the_first_rise(x, y, level, expected):
    assert rise_through(np.array(x, float), np.array(y, float), level) == pytest.approx(expected)


def test_swing_needs_every_level(swing_run, tmp_path):
    for name in SWING_FILES[:-1]:
        shutil.copy(swing_run / name, tmp_path / name)
    status, figures, stderr = run_post("swing", tmp_path)
    assert status != 0 and not figures
    assert SWING_FILES[-1] in stderr
