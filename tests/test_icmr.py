import shutil

import numpy as np
import pytest

from conftest import CASES, ICMR_FILES, run_post, run_with_params
from okeba.measure import MeasureError, NotSettled, settle_time, step_gain, working_range

OFFSETS = list(range(-150, 151, 25))


def icmr_figures(folder, **params):
    run_with_params(CASES / "amp_icmr.sp", folder, ICMR_FILES, **params)
    return run_post("icmr", folder)


# WORKING RANGE
def verdicts(failing):
    return [offset not in failing for offset in OFFSETS]


@pytest.mark.parametrize("failing, expected", [
    ({-150, -125, 150}, (100, 125)),
    ({-150, 125, 150}, (125, 100)),
    ({-50, -150, 100}, (25, 75)),
    ({-25, 25}, (0, 0)),
    (set(), (150, 150)),
])
def test_working_range(failing, expected):
    assert working_range(OFFSETS, verdicts(failing)) == expected
    shuffled = OFFSETS[::-1]
    assert working_range(shuffled, [offset not in failing for offset in shuffled]) == expected


def test_working_range_needs_zero():
    with pytest.raises(MeasureError, match="at 0 does not work"):
        working_range(OFFSETS, verdicts({0}))
    with pytest.raises(MeasureError, match="no point at 0"):
        working_range([-25, 25], [True, True])
    with pytest.raises(MeasureError):
        working_range(OFFSETS, verdicts(set())[1:])


# STEP GAIN
TIME = np.linspace(0, 10e-6, 10001)
STEP = np.where(TIME > 5e-6, 0.02, 0.0)


def test_step_gain_known_answer():
    gain, before, after = step_gain(TIME, STEP, 0.3 - 4 * STEP)
    assert gain == pytest.approx(-4, rel=1e-6)
    assert before == pytest.approx((4e-6, 5e-6))
    assert after == pytest.approx((9e-6, 10e-6))
    assert step_gain(TIME, STEP, 2 * STEP)[0] == pytest.approx(2, rel=1e-6)


def test_step_gain_refusals():
    ringing = -4 * STEP + 0.002 * np.sin(2 * np.pi * 3e6 * TIME)
    with pytest.raises(NotSettled, match="not settled"):
        step_gain(TIME, STEP, ringing)
    with pytest.raises(MeasureError, match="no step") as caught:
        step_gain(TIME, np.zeros_like(TIME), -4 * STEP)
    assert not isinstance(caught.value, NotSettled)
    with pytest.raises(MeasureError, match="before the step"):
        step_gain(TIME, STEP + 1e-3, -4 * STEP)


def test_latch_is_not_settled_but_short_record_is_broken():
    stuck = np.full(TIME.size, 0.6)
    with pytest.raises(NotSettled, match="outside tolerance"):
        settle_time(TIME, stuck, np.zeros_like(TIME))
    with pytest.raises(MeasureError) as caught:
        settle_time(TIME[:100], stuck[:100] * 0, np.zeros(100))
    assert not isinstance(caught.value, NotSettled)


# IDEAL STAGE IN NGSPICE
def test_icmr_known_answer(icmr_run):
    status, figures, errors = run_post("icmr", icmr_run)
    assert status == 0, errors
    assert figures == {"icmr_low_mv": 75, "icmr_high_mv": 100, "icmr_mv": 75}
    assert "-100 mV fails" in errors and "+125 mV fails" in errors
    assert "-75 mV fails" not in errors and "+100 mV fails" not in errors


def test_icmr_sides_in_the_other_order(tmp_path):
    status, figures, errors = icmr_figures(tmp_path, low=-100, high=50)
    assert status == 0, errors
    assert figures == {"icmr_low_mv": 100, "icmr_high_mv": 50, "icmr_mv": 50}


@pytest.mark.parametrize("params, high", [
    ({"drop": 0.9}, 150),                  # -0.92 dB
    ({"drop": 0.88}, 100),                 # -1.11 dB
    ({"drop": 1, "shift": "30m"}, 150),    # 33 mV off VDD/2
    ({"drop": 1, "shift": "45m"}, 100),    # 48 mV off VDD/2
    ({"drop": 1, "shift": "-50m"}, 100),
])
def test_icmr_gain_and_common_mode_bands(tmp_path, params, high):
    status, figures, errors = icmr_figures(tmp_path, **params)
    assert status == 0, errors
    assert figures["icmr_high_mv"] == high
    assert figures["icmr_low_mv"] == 75


@pytest.mark.parametrize("params, low, high, reason", [
    ({"weakcm": 75}, 75, 50, "+75 mV fails: pm_cm is 40.8 deg"),
    ({"weakdm": -50}, 25, 100, "-50 mV fails: pm_dm is 38.8 deg"),
    ({"weakdm": 100}, 75, 75, "+100 mV fails: pm_dm is 38.8 deg"),
])
def test_icmr_loop_margin(tmp_path, params, low, high, reason):
    status, figures, errors = icmr_figures(tmp_path, **params)
    assert status == 0, errors
    assert figures == {"icmr_low_mv": low, "icmr_high_mv": high, "icmr_mv": min(low, high)}
    assert reason in errors


def test_icmr_non_inverting_offset_fails(tmp_path):
    # the gain has the right size at +50 mV, so only its sign can reject it
    status, figures, errors = icmr_figures(tmp_path, flip=50)
    assert status == 0, errors
    assert figures == {"icmr_low_mv": 75, "icmr_high_mv": 25, "icmr_mv": 25}
    assert "+50 mV fails: gain is 4, not inverting" in errors


def test_icmr_loop_margin_at_offset_zero(tmp_path):
    status, figures, errors = icmr_figures(tmp_path, weakcm=0)
    assert status != 0 and figures == {}
    assert "fails at offset 0 (pm_cm is 40.8 deg" in errors


def test_icmr_fails_without_offset_zero(tmp_path):
    status, figures, errors = icmr_figures(tmp_path, low=25)
    assert status != 0 and figures == {}
    assert "offset 0" in errors


@pytest.mark.parametrize("name", ["icmr_-25.raw", "icmr_150.raw", "icmr_0.raw"])
def test_icmr_broken_run_fails(icmr_run, tmp_path, name):
    for file in ICMR_FILES:
        shutil.copy(icmr_run / file, tmp_path / file)
    blob = (tmp_path / name).read_bytes()
    (tmp_path / name).write_bytes(blob[:len(blob) // 2])
    status, figures, errors = run_post("icmr", tmp_path)
    assert status != 0 and figures == {}
    assert "truncated" in errors

    (tmp_path / name).unlink()
    status, figures, errors = run_post("icmr", tmp_path)
    assert status != 0 and figures == {}
    assert name in errors and "cannot read" in errors


def test_icmr_missing_loop_run_fails(icmr_run, tmp_path):
    for file in ICMR_FILES:
        shutil.copy(icmr_run / file, tmp_path / file)
    (tmp_path / "loop_cm_i_25.raw").unlink()
    status, figures, errors = run_post("icmr", tmp_path)
    assert status != 0 and figures == {}
    assert "loop_cm_i_25.raw" in errors and "cannot read" in errors


def test_icmr_mixed_up_run_fails(icmr_run, tmp_path):
    for file in ICMR_FILES:
        shutil.copy(icmr_run / file, tmp_path / file)
    shutil.copy(icmr_run / "icmr_50.raw", tmp_path / "icmr_-50.raw")
    status, figures, errors = run_post("icmr", tmp_path)
    assert status != 0 and figures == {}
    assert "icmr_-50.raw" in errors and "source common mode" in errors
