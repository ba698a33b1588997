import math
import shutil

import numpy as np
import pytest

from conftest import CASES, LOOP_FILES, run_deck, run_post
from okeba.loop import tian
from okeba.measure import MeasureError, phase_margin

DM = (1000.0, 1e3, 2e6)     # T0, poles
CM = (300.0, 3e3, 8e6)


def two_pole(freq, gain, first, second):
    return gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def analytic_margin(gain, first, second):
    low, high = first, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(np.angle(two_pole(low, gain, first, second)))


# TIAN FORMULA
@pytest.mark.parametrize("driver", [0.0, 1e3, 47e3])
def test_tian_single_loop_model(driver):
    # driver Thevenin source -a*Vy behind Zd, load Zl, probe Vx - Vy = Vt, injection into x
    a, load = 250.0 * np.exp(-0.7j), 3.3e3 + 2e3j
    denominator = load * (1 + a) + driver
    vx, vy = (a * load + driver) / denominator, -load / denominator
    current = driver / denominator
    assert tian(vx, vy, current) == pytest.approx(a * load / (load + driver), rel=1e-9)


# PHASE MARGIN
def crossing_pair(first_margin, second_margin):
    # |T| in dB is 20 (x - 4)(x - 5) with x = log10 f, so it crosses 0 dB at 10 kHz and 100 kHz
    freq = np.logspace(2, 8, 601)
    x = np.log10(freq)
    magnitude = 10 ** ((x - 4) * (x - 5))
    phase = np.interp(x, [2, 4, 5, 8], [0, first_margin - 180, second_margin - 180,
                                        second_margin - 180])
    return freq, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins, at", [((30.0, 60.0), 1e4), ((60.0, 30.0), 1e5)])
def test_worst_of_two_crossings(margins, at):
    crossings, (crossing, margin) = phase_margin(*crossing_pair(*margins))
    assert [value for _, value in crossings] == pytest.approx(margins, abs=0.5)
    assert margin == pytest.approx(30.0, abs=0.5)
    assert crossing == pytest.approx(at, rel=0.02)


def test_phase_margin_two_pole():
    freq = np.logspace(1, 9, 401)
    crossings, (crossing, margin) = phase_margin(freq, two_pole(freq, *DM))
    expected_crossing, expected_margin = analytic_margin(*DM)
    assert len(crossings) == 1
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_phase_margin_beyond_180():
    freq = np.logspace(1, 7, 301)
    loop_gain = 1000 / (1 + 1j * freq / 1e3) ** 3
    _, (crossing, margin) = phase_margin(freq, loop_gain)
    expected = 180 - 3 * math.degrees(math.atan(math.sqrt(99)))
    assert margin == pytest.approx(expected, abs=0.5)
    assert margin < 0


def test_phase_margin_refusals():
    freq = np.logspace(1, 9, 401)
    with pytest.raises(MeasureError, match="positive"):
        phase_margin(freq, -two_pole(freq, *DM))
    with pytest.raises(MeasureError, match="no loop gain"):
        phase_margin(freq, two_pole(freq, 0.5, 1e3, 2e6))
    with pytest.raises(MeasureError, match="does not cross"):
        phase_margin(freq[:100], two_pole(freq[:100], *DM))


# IDEAL LOOP IN NGSPICE
def test_ideal_loop_margins(loop_run):
    status, figures, errors = run_post("loop", loop_run)
    assert status == 0, errors
    for mode, (gain, first, second) in (("dm", DM), ("cm", CM)):
        crossing, margin = analytic_margin(gain, first, second)
        assert figures[f"pm_{mode}_deg"] == pytest.approx(margin, abs=1.0)
        assert figures[f"ugf_{mode}_mhz"] == pytest.approx(crossing / 1e6, rel=0.02)
        assert figures[f"t0_{mode}_db"] == pytest.approx(20 * math.log10(gain), abs=0.05)


def test_swapped_outputs_fail_the_dm_loop(tmp_path):
    deck = (CASES / "loop_ideal.sp").read_text()
    for old, new in (("rop outpd outp", "rop outpd outn"), ("ron outnd outn", "ron outnd outp")):
        assert old in deck
        deck = deck.replace(old, new)
    (tmp_path / "swapped.sp").write_text(deck)
    run_deck(tmp_path / "swapped.sp", tmp_path, LOOP_FILES)

    status, figures, errors = run_post("loop", tmp_path)
    assert status != 0
    assert "positive" in errors
    assert not any("_dm_" in name for name in figures)
    assert "pm_cm_deg" in figures


def test_mixed_up_runs_fail(loop_run, tmp_path):
    for name in LOOP_FILES:
        shutil.copy(loop_run / name, tmp_path / name)
    shutil.copy(loop_run / "loop_cm_i.raw", tmp_path / "loop_cm_v.raw")
    (tmp_path / "loop_dm_i.raw").unlink()
    status, figures, errors = run_post("loop", tmp_path)
    assert status != 0 and figures == {}
    assert "loop_dm_i.raw" in errors and "CM voltage run" in errors
