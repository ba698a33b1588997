import math

import numpy as np
import pytest

from okeba.measure import (MeasureError, f3db, fourier, interp_loglog, inverting_gain, lf_gain,
                           settle_time, worst)

FREQ = np.logspace(1, 9, 161)


def single_pole(gain, corner, freq=FREQ):
    return gain / (1 + 1j * freq / corner)


# FREQUENCY RESPONSE
@pytest.mark.parametrize("corner", [1e6, 2e6, 0.5e6, 37e3])
def test_f3db_single_pole(corner):
    assert f3db(FREQ, single_pole(-4, corner)) == pytest.approx(corner, rel=0.01)


def test_f3db_needs_a_fall_and_a_decade():
    with pytest.raises(MeasureError, match="never falls"):
        f3db(FREQ, np.full(FREQ.size, 4.0))
    late = np.logspace(5.5, 9, 100)
    with pytest.raises(MeasureError, match="decade"):
        f3db(late, single_pole(4, 1e6, late))


def test_inverting_gain_and_sign():
    assert inverting_gain(FREQ, single_pole(-4, 1e6)) == pytest.approx(4, rel=1e-6)
    with pytest.raises(MeasureError, match="swapped"):
        inverting_gain(FREQ, single_pole(4, 1e6))


def test_lf_gain_at_a_frequency():
    response = single_pole(1e4, 100.0)
    assert lf_gain(FREQ, response, at=10.0) == pytest.approx(abs(response[0]))
    assert lf_gain(FREQ, response, at=1e3) == pytest.approx(abs(response[40]))
    with pytest.raises(MeasureError, match="above"):
        lf_gain(FREQ[5:], response[5:], at=10.0)


def test_interp_loglog():
    freq = np.array([1e4, 1e6])
    assert interp_loglog(freq, np.array([1.0, 100.0]), 1e5) == pytest.approx(10.0)
    with pytest.raises(MeasureError, match="outside"):
        interp_loglog(freq, np.array([1.0, 100.0]), 2e6)


# WORST OF
def test_worst_in_both_orders():
    assert worst([1.5, 3.0]) == worst([3.0, 1.5]) == 1.5
    assert worst([1.5, 3.0], "max") == worst([3.0, 1.5], "max") == 3.0
    assert worst([-2.0, 7.0, 0.5]) == -2.0
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, math.nan])


# FOURIER
def test_fourier_second_and_third_harmonic():
    f0 = 100e3
    rng = np.random.default_rng(1)
    steps = rng.uniform(2e-9, 8e-9, 12000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    amplitude = 0.4
    signal = (amplitude * np.cos(2 * np.pi * f0 * time + 0.3)
              + amplitude * 1e-2 * np.cos(4 * np.pi * f0 * time + 0.7)
              + amplitude * 1e-3 * np.cos(6 * np.pi * f0 * time - 1.1) + 0.6)
    harmonics = fourier(time, signal, f0, periods=2, harmonics=3)
    assert 20 * math.log10(abs(harmonics[0]) / amplitude) == pytest.approx(0, abs=0.05)
    assert 20 * math.log10(abs(harmonics[1] / harmonics[0])) == pytest.approx(-40, abs=0.05)
    assert 20 * math.log10(abs(harmonics[2] / harmonics[0])) == pytest.approx(-60, abs=0.05)
    assert np.angle(harmonics[0]) == pytest.approx(0.3, abs=0.01)
    assert np.angle(harmonics[1]) == pytest.approx(0.7, abs=0.01)
    assert np.angle(harmonics[2]) == pytest.approx(-1.1, abs=0.01)


def test_fourier_short_record():
    time = np.linspace(0, 15e-6, 3000)
    with pytest.raises(MeasureError, match="shorter"):
        fourier(time, np.sin(2 * np.pi * 100e3 * time), 100e3, periods=2)


# SETTLING
TIME = np.linspace(0, 20e-6, 20001)


def test_settle_time_exponential():
    tau = 1e-6
    vod = 0.1 * (1 - np.exp(-TIME / tau))
    vocm_err = -0.3 * np.exp(-TIME / 0.5e-6)
    expected = tau * math.log(0.1 / 0.005)
    assert settle_time(TIME, vocm_err, vod) == pytest.approx(expected, rel=0.01)


def test_settle_time_common_mode_last():
    vod = 0.1 * (1 - np.exp(-TIME / 0.2e-6))
    vocm_err = 0.3 * np.exp(-TIME / 2e-6)
    expected = 2e-6 * math.log(0.3 / 0.040)
    assert settle_time(TIME, vocm_err, vod) == pytest.approx(expected, rel=0.01)


def test_settle_time_oscillation_at_end():
    vod = 0.1 * (1 - np.exp(-TIME / 1e-6)) + 0.002 * np.sin(2 * np.pi * 5e6 * TIME)
    with pytest.raises(MeasureError, match="no final value"):
        settle_time(TIME, np.zeros_like(TIME), vod)


def test_settle_time_inside_final_window():
    vod = np.where(TIME < 18.5e-6, 0.05, 0.0)
    with pytest.raises(MeasureError):
        settle_time(TIME, np.zeros_like(TIME), vod)
    vod = np.where(TIME < 17e-6, 0.05, 0.0)
    assert settle_time(TIME, np.zeros_like(TIME), vod) == pytest.approx(17e-6, abs=2e-9)
