import math
import shutil

import numpy as np
import pytest

from conftest import CASES, LOOP_FILES, run_deck, run_post
from okeba.loop import tian
from okeba.measure import MeasureError, gain_margin, phase_margin, return_difference

DM = (1000.0, 1e3, 2e6, 20e6)     # T0, poles of tests/cases/loop_ideal.sp
CM = (300.0, 3e3, 8e6, 40e6)
TWO_POLE = (1000.0, 1e3, 2e6)


def poles(freq, gain, *corners):
    response = gain * np.ones_like(np.asarray(freq, dtype=complex))
    for corner in corners:
        response = response / (1 + 1j * np.asarray(freq) / corner)
    return response


def two_pole(freq, gain, first, second):
    return poles(freq, gain, first, second)


def bisect(inside, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if inside(middle):
            low = middle
        else:
            high = middle
    return low


def analytic_margin(gain, *corners):
    crossing = bisect(lambda f: abs(poles(f, gain, *corners)) > 1, corners[0], 1e10)
    return crossing, 180 + math.degrees(np.angle(poles(crossing, gain, *corners)))


def analytic_gain_margin(gain, *corners):
    # the phase of a pole chain falls monotonically, so -180 deg is passed once
    def phase(f):
        return -sum(math.degrees(math.atan(f / corner)) for corner in corners)
    critical = bisect(lambda f: phase(f) > -180, corners[0], 1e12)
    return critical, -20 * math.log10(abs(poles(critical, gain, *corners)))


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
    crossings, (crossing, margin) = phase_margin(freq, two_pole(freq, *TWO_POLE))
    expected_crossing, expected_margin = analytic_margin(*TWO_POLE)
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
        phase_margin(freq, -two_pole(freq, *TWO_POLE))
    with pytest.raises(MeasureError, match="no loop gain"):
        phase_margin(freq, two_pole(freq, 0.5, 1e3, 2e6))
    with pytest.raises(MeasureError, match="does not cross"):
        phase_margin(freq[:100], two_pole(freq[:100], *TWO_POLE))


# GAIN MARGIN
def test_gain_margin_three_equal_poles():
    # T0 / (1 + jf/p)^3 reaches -180 deg at f = sqrt(3) p, where |T| = T0 / 8
    freq = np.logspace(2, 10, 801)
    crossings, (critical, margin) = gain_margin(freq, poles(freq, 2.0, 1e6, 1e6, 1e6))
    assert len(crossings) == 1
    assert critical == pytest.approx(math.sqrt(3) * 1e6, rel=0.002)
    assert margin == pytest.approx(20 * math.log10(8 / 2.0), abs=0.01)


def test_gain_margin_unstable_loop_is_negative():
    freq = np.logspace(2, 10, 801)
    _, (_, margin) = gain_margin(freq, poles(freq, 16.0, 1e6, 1e6, 1e6))
    assert margin == pytest.approx(-20 * math.log10(2), abs=0.01)


def critical_pair(first_margin, second_margin):
    # the phase passes -180 deg at 1 MHz (down), 3.2 MHz (up) and 10 MHz (down again), and |T|
    # falls as a power of f, so first_margin holds at 1 MHz and second_margin at 10 MHz
    freq = np.logspace(3, 9, 601)
    x = np.log10(freq)
    phase = np.interp(x, [3, 5.9, 6.1, 6.4, 6.6, 6.9, 7.1, 9],
                      [-10, -170, -190, -190, -170, -170, -190, -260])
    level = np.interp(x, [3, 6, 7, 9], [40, -first_margin, -second_margin, -80])
    return freq, 10 ** (level / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins, at", [((8.0, 14.0), 1e6), ((14.0, 8.0), 1e7)])
def test_worst_of_several_phase_crossings(margins, at):
    crossings, (critical, margin) = gain_margin(*critical_pair(*margins))
    assert len(crossings) == 3
    assert [crossings[0][1], crossings[-1][1]] == pytest.approx(margins, abs=0.05)
    assert margin == pytest.approx(8.0, abs=0.05)
    assert critical == pytest.approx(at, rel=0.01)


def test_gain_margin_of_a_phase_that_turns_back():
    # with the first pole far below, the phase of T0 (1 + jf/z) / ((1 + jf/p1) (1 + jf/p2)) is
    # -90 - atan(f/p2) + atan(f/z), nearest -180 deg at f = sqrt(p2 z) (-168.6 deg for z = 100 p2)
    freq = np.logspace(-2, 10, 1201)
    p1, p2, zero = 1.0, 1e6, 1e8
    loop_gain = 1e6 * (1 + 1j * freq / zero) / ((1 + 1j * freq / p1) * (1 + 1j * freq / p2))
    crossings, (nearest, margin) = gain_margin(freq, loop_gain)
    at = math.sqrt(p2 * zero)
    assert crossings == []
    assert nearest == pytest.approx(at, rel=0.03)
    expected = -20 * math.log10(abs(1e6 * (1 + 1j * at / zero) / ((1 + 1j * at / p1) * (1 + 1j * at / p2))))
    assert margin == pytest.approx(expected, abs=0.05)

    # cut off at 1 MHz, before the phase turns, the margin is read at the end of the sweep,
    # where |T| is 1/sqrt(2)
    crossings, (end, margin) = gain_margin(freq[:801], loop_gain[:801])
    assert crossings == []
    assert end == pytest.approx(1e6)
    assert margin == pytest.approx(10 * math.log10(2), abs=0.01)


def test_gain_margin_refuses_a_rising_loop_gain_at_the_sweep_end():
    # the phase heads for -180 deg to the end while |T| turns up over the last decade
    freq = np.logspace(3, 9, 601)
    x = np.log10(freq)
    phase = np.interp(x, [3, 6, 9], [-10, -120, -175])
    level = np.interp(x, [3, 6, 8, 9], [40, 0, -30, -20])
    loop_gain = 10 ** (level / 20) * np.exp(1j * np.radians(phase))
    with pytest.raises(MeasureError, match="never reaches -180"):
        gain_margin(freq, loop_gain)
    # the same loop with |T| still falling is read at the end
    level = np.interp(x, [3, 6, 9], [40, 0, -60])
    _, (end, margin) = gain_margin(freq, 10 ** (level / 20) * np.exp(1j * np.radians(phase)))
    assert end == pytest.approx(1e9)
    assert margin == pytest.approx(60.0, abs=0.01)


def test_gain_margin_refusals():
    freq = np.logspace(1, 9, 401)
    with pytest.raises(MeasureError, match="positive"):
        gain_margin(freq, -poles(freq, 1000.0, 1e3, 2e6, 2e7))


# LEAST RETURN DIFFERENCE
@pytest.mark.parametrize("gain", [1.0, 4.0])
def test_return_difference_integrator_and_pole(gain):
    # T = K / (jw (1 + jw)) with w in units of the pole: |1 + T|^2 = ((K - x)^2 + x) / (x^2 + x)
    # with x = w^2 is least where 2 x^2 - 2 K x - K = 0. The integrator sits at 1e-5 of the pole
    # so that the loop gain starts positive real.
    pole = 1e6
    freq = np.logspace(-1, 9, 2001)
    loop_gain = gain / ((1e-5 + 1j * freq / pole) * (1 + 1j * freq / pole))
    x = (gain + math.sqrt(gain ** 2 + 2 * gain)) / 2
    least = math.sqrt(((gain - x) ** 2 + x) / (x ** 2 + x))
    at, distance = return_difference(freq, loop_gain)
    assert distance == pytest.approx(least, rel=2e-3)
    assert at == pytest.approx(math.sqrt(x) * pole, rel=0.02)


def test_return_difference_refuses_a_minimum_at_the_sweep_end():
    freq = np.logspace(1, 6, 201)
    with pytest.raises(MeasureError, match="end of the sweep"):
        return_difference(freq, poles(freq, 1000.0, 1e3, 2e6, 2e7))


# IDEAL LOOP IN NGSPICE
def test_ideal_loop_margins(loop_run):
    status, figures, errors = run_post("loop", loop_run)
    assert status == 0, errors
    for mode, (gain, *corners) in (("dm", DM), ("cm", CM)):
        crossing, margin = analytic_margin(gain, *corners)
        assert figures[f"pm_{mode}_deg"] == pytest.approx(margin, abs=1.0)
        assert figures[f"ugf_{mode}_mhz"] == pytest.approx(crossing / 1e6, rel=0.02)
        assert figures[f"t0_{mode}_db"] == pytest.approx(20 * math.log10(gain), abs=0.05)

        critical, margin_db = analytic_gain_margin(gain, *corners)
        assert figures[f"gain_margin_{mode}_db"] == pytest.approx(margin_db, abs=0.1)
        assert figures[f"f180_{mode}_mhz"] == pytest.approx(critical / 1e6, rel=0.02)

        # least |1 + T| of the pole chain on a fine grid
        freq = np.logspace(1, 9, 400001)
        distance = np.abs(1 + poles(freq, gain, *corners))
        assert figures[f"return_min_{mode}"] == pytest.approx(distance.min(), rel=0.005)
        assert figures[f"f_return_min_{mode}_mhz"] == pytest.approx(
            freq[distance.argmin()] / 1e6, rel=0.05)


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
