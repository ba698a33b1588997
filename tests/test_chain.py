import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, run_deck, run_post, run_with_params, write_tran_raw
from okeba.measure import (MeasureError, attenuation, butterworth_deviation, image_rejection,
                           noninverting_gain, peaking, second_order)

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
AC_FILES = ["chain_ac.raw"]
NOISE_FILES = ["chain_noise.raw", "chain_noise_stage.raw"]


def db(value):
    return 20 * math.log10(value)


def chain(freq, stage=1e6, natural=1e6, quality=1.0):
    """The test case's chain: -4 with a pole at stage, then -1 with a pair at natural and quality."""
    s = 1j * freq
    return 4 / ((1 + s / stage) * (1 + s / (quality * natural) - (freq / natural) ** 2))


def expected_corner(stage, natural, quality):
    """-3 dB frequency of chain() by bisection in log f, below any rise of the response."""
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(chain(middle, stage, natural, quality)) / 4 > 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    return low


@pytest.fixture(scope="module")
def ac_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain_ac")
    run_deck(CASES / "chain_ac.sp", folder, AC_FILES)
    return folder


@pytest.fixture(scope="module")
def noise_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain_noise")
    run_deck(CASES / "chain_noise.sp", folder, NOISE_FILES)
    return folder


# CHAIN RESPONSE, KNOWN ANSWERS
def test_chain_ac_of_a_butterworth(ac_run):
    status, figures, errors = run_post("chain_ac", ac_run)
    assert status == 0, errors
    assert list(figures) == ["chain_gain_db", "chain_f3db_mhz", "chain_peaking_db",
                             "chain_attenuation_db", "chain_butterworth_db", "stage_f3db_mhz",
                             "biquad_f0_mhz", "biquad_q"]
    assert figures["chain_gain_db"] == pytest.approx(db(4), abs=0.01)
    assert figures["chain_f3db_mhz"] == pytest.approx(1.0, rel=0.005)
    assert figures["chain_peaking_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["chain_attenuation_db"] == pytest.approx(10 * math.log10(1 + 3 ** 6), abs=0.02)
    assert figures["chain_butterworth_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["stage_f3db_mhz"] == pytest.approx(1.0, rel=0.005)
    assert figures["biquad_f0_mhz"] == pytest.approx(1.0, rel=0.005)
    assert figures["biquad_q"] == pytest.approx(1.0, rel=0.005)


@pytest.mark.parametrize("stage, natural, quality", [(2e6, 2e6, 1.0), (0.5e6, 0.5e6, 1.0),
                                                      (1e6, 1e6, 2.0), (1e6, 1e6, 0.25)],
                         ids=["twice the frequency", "half the frequency", "Q of 2", "Q of 0.25"])
def test_chain_ac_follows_the_response(tmp_path, stage, natural, quality):
    run_with_params(CASES / "chain_ac.sp", tmp_path, AC_FILES, fstage=stage, f0=natural, q=quality)
    status, figures, errors = run_post("chain_ac", tmp_path)
    assert status == 0, errors
    corner = expected_corner(stage, natural, quality)
    grid = np.logspace(3, 8, 200001)
    response = np.abs(chain(grid, stage, natural, quality))
    assert figures["chain_f3db_mhz"] == pytest.approx(corner / 1e6, rel=0.005)
    assert figures["chain_peaking_db"] == pytest.approx(max(0.0, db(response.max() / 4)), abs=0.01)
    assert figures["chain_attenuation_db"] == pytest.approx(
        db(4 / abs(chain(3 * corner, stage, natural, quality))), abs=0.02)
    assert figures["stage_f3db_mhz"] == pytest.approx(stage / 1e6, rel=0.005)
    assert figures["biquad_f0_mhz"] == pytest.approx(natural / 1e6, rel=0.005)
    assert figures["biquad_q"] == pytest.approx(quality, rel=0.005)


def test_chain_ac_swapped_outputs_fail(tmp_path):
    run_with_params(CASES / "chain_ac.sp", tmp_path, AC_FILES, sign=-1)
    status, figures, errors = run_post("chain_ac", tmp_path)
    assert status != 0 and figures == {}
    assert "sign swapped" in errors


@pytest.mark.parametrize("share", [0.9, 0.5, 0.1])
def test_chain_ac_truncated_raw_file_fails(ac_run, tmp_path, share):
    blob = (ac_run / "chain_ac.raw").read_bytes()
    (tmp_path / "chain_ac.raw").write_bytes(blob[:int(len(blob) * share)])
    status, figures, errors = run_post("chain_ac", tmp_path)
    assert status != 0 and figures == {}
    assert "truncated" in errors or "header" in errors


def test_chain_ac_missing_raw_file_fails(tmp_path):
    status, figures, errors = run_post("chain_ac", tmp_path)
    assert status != 0 and figures == {}
    assert "cannot read" in errors


def test_chain_ac_missing_vector_fails(ac_run, tmp_path):
    blob = (ac_run / "chain_ac.raw").read_bytes()
    (tmp_path / "chain_ac.raw").write_bytes(blob.replace(b"v(midp)", b"v(mida)", 1))
    status, figures, errors = run_post("chain_ac", tmp_path)
    assert status != 0 and figures == {}
    assert "v(midp)" in errors


# CHAIN RESPONSE, MEASURE FUNCTIONS
FREQ = np.logspace(3, 8, 2001)


def pair(freq, natural, quality):
    s = 1j * freq / natural
    return 1 / (1 + s / quality + s * s)


def test_peaking_of_a_pair():
    # a second-order low-pass of Q = 2 peaks at Q / sqrt(1 - 1/(4 Q^2))
    expected = db(2 / math.sqrt(1 - 1 / 16))
    assert peaking(FREQ, pair(FREQ, 1e6, 2.0)) == pytest.approx(expected, abs=0.01)
    assert peaking(FREQ, -3 * pair(FREQ, 1e6, 2.0)) == pytest.approx(expected, abs=0.01)


def test_peaking_is_zero_without_a_rise():
    assert peaking(FREQ, 1 / (1 + 1j * FREQ / 1e6)) == 0.0


def test_peaking_reads_the_largest_rise_wherever_it_lies():
    flat = np.ones(FREQ.size, dtype=complex)
    early, late = flat.copy(), flat.copy()
    early[100], late[-100] = 1.5, 1.5
    early[-100], late[100] = 1.2, 1.2
    assert peaking(FREQ, early) == pytest.approx(db(1.5))
    assert peaking(FREQ, late) == pytest.approx(db(1.5))


@pytest.mark.parametrize("corner", [0.5e6, 1e6, 2e6])
def test_attenuation_of_one_pole(corner):
    # at three times its corner one pole is down by 10 log10(1 + 9)
    response = 2 / (1 + 1j * FREQ / corner)
    assert attenuation(FREQ, response) == pytest.approx(10.0, abs=0.01)
    assert attenuation(FREQ, response, factor=10) == pytest.approx(10 * math.log10(101), abs=0.01)


def test_attenuation_needs_the_sweep_to_reach_three_corners():
    freq = np.logspace(3, math.log10(2.5e6), 500)
    with pytest.raises(MeasureError, match="outside the sweep"):
        attenuation(freq, 1 / (1 + 1j * freq / 1e6))


def test_butterworth_deviation_of_one_pole():
    # one pole and a third-order Butterworth of the same corner part most at 3 times the corner
    response = 1 / (1 + 1j * FREQ / 1e6)
    expected = -10 * math.log10(10) + 10 * math.log10(1 + 3 ** 6)
    assert butterworth_deviation(FREQ, response) == pytest.approx(expected, abs=0.02)
    assert butterworth_deviation(FREQ, response, order=1) == pytest.approx(0.0, abs=1e-3)


def test_butterworth_deviation_keeps_its_sign():
    butterworth = chain(FREQ) / 4
    assert butterworth_deviation(FREQ, butterworth) == pytest.approx(0.0, abs=1e-3)
    steeper = butterworth / (1 + 1j * FREQ / 3e6)
    assert butterworth_deviation(FREQ, steeper) < -0.3


@pytest.mark.parametrize("natural, quality", [(1e6, 1.0), (2e6, 0.25), (0.5e6, 2.0)])
def test_second_order_of_a_pair(natural, quality):
    found, q = second_order(FREQ, 3 * pair(FREQ, natural, quality))
    assert found == pytest.approx(natural, rel=1e-3)
    assert q == pytest.approx(quality, rel=1e-3)


def test_second_order_refuses_an_inverted_pair():
    with pytest.raises(MeasureError, match="not near 0"):
        second_order(FREQ, -pair(FREQ, 1e6, 1.0))


def test_noninverting_gain_checks_the_sign():
    response = 4 / (1 + 1j * FREQ / 1e6)
    assert noninverting_gain(FREQ, response) == pytest.approx(4.0, rel=1e-6)
    with pytest.raises(MeasureError, match="sign swapped"):
        noninverting_gain(FREQ, -response)


# CHAIN NOISE
def thermal(resistance):
    return math.sqrt(4 * BOLTZMANN * KELVIN * resistance)


def test_chain_noise_known_answer(noise_run):
    status, figures, errors = run_post("chain_noise", noise_run)
    assert status == 0, errors
    # 10 kOhm behind its 50 kHz pole, so the stage's share falls by sqrt(5) at 100 kHz
    stage = thermal(10e3) / abs(1 + 1j * 100e3 / 50e3) / 2
    biquad = thermal(3e3) / 2
    total = math.hypot(stage, biquad)
    assert list(figures) == ["chain_noise_nv", "chain_noise_out_nv", "stage_noise_nv", "biquad_noise_nv"]
    assert figures["chain_noise_nv"] == pytest.approx(total * 1e9, rel=0.01)
    assert figures["chain_noise_out_nv"] == pytest.approx(2 * total * 1e9, rel=0.01)
    assert figures["stage_noise_nv"] == pytest.approx(stage * 1e9, rel=0.01)
    assert figures["biquad_noise_nv"] == pytest.approx(biquad * 1e9, rel=0.01)


@pytest.mark.parametrize("name", NOISE_FILES)
@pytest.mark.parametrize("share", [0.9, 0.5])
def test_chain_noise_truncated_raw_file_fails(noise_run, tmp_path, name, share):
    for other in NOISE_FILES:
        shutil.copy(noise_run / other, tmp_path / other)
    blob = (noise_run / name).read_bytes()
    (tmp_path / name).write_bytes(blob[:int(len(blob) * share)])
    status, figures, errors = run_post("chain_noise", tmp_path)
    assert status != 0
    assert "stage_noise_nv" not in figures and "biquad_noise_nv" not in figures
    if name == "chain_noise.raw":
        assert "chain_noise_nv" not in figures


def test_chain_noise_without_the_stage_run_keeps_the_chain_figure(noise_run, tmp_path):
    shutil.copy(noise_run / "chain_noise.raw", tmp_path / "chain_noise.raw")
    status, figures, errors = run_post("chain_noise", tmp_path)
    assert status != 0 and "cannot read" in errors
    assert set(figures) == {"chain_noise_nv", "chain_noise_out_nv"}


def test_chain_noise_stage_above_the_chain_fails(noise_run, tmp_path):
    # the two runs swapped: the stage alone cannot be noisier than the whole chain
    shutil.copy(noise_run / "chain_noise.raw", tmp_path / "chain_noise_stage.raw")
    shutil.copy(noise_run / "chain_noise_stage.raw", tmp_path / "chain_noise.raw")
    status, figures, errors = run_post("chain_noise", tmp_path)
    assert status != 0 and "not less than the chain" in errors
    assert "biquad_noise_nv" not in figures


# BIQUAD NETWORK
def units(text, pattern):
    return len(re.findall(pattern, text, re.MULTILINE))


def test_network_is_the_generated_one():
    result = subprocess.run([sys.executable, str(ROOT / "circuit" / "okeba_mfb.py")], capture_output=True,
                            text=True, check=True)
    assert result.stdout == (ROOT / "circuit" / "okeba_mfb.spice").read_text()


def test_c1_c2_swap_fault_swaps_the_counts(tmp_path):
    patch = ROOT / "tests" / "faults" / "c1_c2_swap.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    (tmp_path / "circuit").mkdir()
    for name in ("okeba_mfb.py", "okeba_mfb.spice"):
        shutil.copy(ROOT / "circuit" / name, tmp_path / "circuit")
    before = (tmp_path / "circuit" / "okeba_mfb.spice").read_text()
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=tmp_path, check=True)
    after = (tmp_path / "circuit" / "okeba_mfb.spice").read_text()

    # the layout draws from the counts, so the patched counts must type out the patched netlist
    typed = subprocess.run([sys.executable, str(tmp_path / "circuit" / "okeba_mfb.py")], capture_output=True,
                           text=True, check=True)
    assert typed.stdout == after

    for half in ("P", "N"):
        assert units(after, rf"^XC2{half}\d+ ") == units(before, r"^XC1X\d+ ")
    assert units(after, r"^XC1X\d+ ") == units(before, r"^XC2P\d+ ")
    assert units(before, r"^XC1X\d+ ") != units(before, r"^XC2P\d+ ")


# CHAIN STARTUP
# Each output pair's vod falls linearly from 100 mV and leaves the 5 mV band at 0.95 of its ramp,
# with the common mode at VDD/2 throughout.
START_TIME = np.linspace(0, 12e-6, 1201)


def ramp_pair(time, length, start=0.0):
    vod = 0.1 * np.clip(1 - (time - start) / length, 0, 1)
    return 0.6 + vod / 2, 0.6 - vod / 2


def write_chain_startup(folder, stage, biquad, start=0.0, names=("chain_startup.raw", "chain_startup_low.raw",
                                                                   "chain_startup_high.raw")):
    vectors = {"v(vdd)": np.full(START_TIME.size, 1.2)}
    vectors["v(xdut.midp)"], vectors["v(xdut.midn)"] = ramp_pair(START_TIME, stage, start)
    vectors["v(outp)"], vectors["v(outn)"] = ramp_pair(START_TIME, biquad, start)
    for name in names:
        write_tran_raw(folder / name, START_TIME, vectors)
    hold = dict(vectors, **{"v(hold)": np.where(START_TIME < 5e-6, 1.0, 0.0)})
    hold["v(xdut.midp)"], hold["v(xdut.midn)"] = ramp_pair(START_TIME, stage, 5e-6)
    hold["v(outp)"], hold["v(outn)"] = ramp_pair(START_TIME, biquad, 5e-6)
    write_tran_raw(folder / "chain_startup_hold.raw", START_TIME, hold)


@pytest.mark.parametrize("stage, biquad", [(2e-6, 4e-6), (4e-6, 2e-6)])
def test_chain_startup_waits_for_the_later_pair_in_either_order(tmp_path, stage, biquad):
    write_chain_startup(tmp_path, stage, biquad)
    status, figures, errors = run_post("chain_startup", tmp_path)
    assert status == 0, errors
    for name in ("t_settle_us", "t_settle_low_us", "t_settle_high_us"):
        assert figures[name] == pytest.approx(3.8, abs=1e-3)
    # counted from the release at 5 us
    assert figures["t_release_us"] == pytest.approx(3.8, abs=1e-3)


def test_chain_startup_refuses_a_hold_that_ends_elsewhere(tmp_path):
    write_chain_startup(tmp_path, 2e-6, 4e-6)
    path = tmp_path / "chain_startup_hold.raw"
    text = path.read_text()
    write_tran_raw(path, START_TIME, {"v(vdd)": np.full(START_TIME.size, 1.2),
                                      **dict(zip(("v(xdut.midp)", "v(xdut.midn)"), ramp_pair(START_TIME, 2e-6, 5e-6))),
                                      **dict(zip(("v(outp)", "v(outn)"), ramp_pair(START_TIME, 4e-6, 5e-6))),
                                      "v(hold)": np.where(START_TIME < 3e-6, 1.0, 0.0)})
    assert path.read_text() != text
    status, figures, errors = run_post("chain_startup", tmp_path)
    assert status != 0 and "t_release_us" not in figures
    assert "does not end at" in errors


@pytest.mark.parametrize("name, figure", [("chain_startup.raw", "t_settle_us"),
                                          ("chain_startup_hold.raw", "t_release_us")])
def test_chain_startup_truncated_or_garbled_raw_fails(tmp_path, name, figure):
    write_chain_startup(tmp_path, 2e-6, 4e-6)
    path = tmp_path / name
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    status, figures, errors = run_post("chain_startup", tmp_path)
    assert status != 0 and figure not in figures and "t_settle_low_us" in figures
    path.write_text(text.replace("v(xdut.midn)", "v(xdut.mida)", 1))
    status, figures, errors = run_post("chain_startup", tmp_path)
    assert status != 0 and figure not in figures
    assert "v(xdut.midn)" in errors


# RPPD MISMATCH NOTE
sys.path.insert(0, str(ROOT / "design"))
import rppd_mismatch  # noqa: E402


def test_rejection_of_a_gain_and_a_phase_error():
    # the note takes its figures from the pair's own measurement
    assert image_rejection(np.array([1.01]))[0] == pytest.approx(db(2.01 / 0.01), abs=1e-6)
    phase = math.radians(0.8)
    assert image_rejection(np.exp(1j * np.array([phase])))[0] == pytest.approx(
        10 * math.log10((1 + math.cos(phase)) / (1 - math.cos(phase))), abs=1e-6)
    assert image_rejection(np.exp(1j * np.array([-phase])))[0] == pytest.approx(43.1, abs=0.1)


def test_chain_model_of_the_note():
    # 15 kOhm, C2 = 3.537 pF and 15.92 pF between the X nodes give f0 = 1 MHz and Q = 1
    values = {"rin": 3e3, "rf": 20e3, "cf": 1 / (2 * math.pi * 1e6 * 20e3),
              "r1": 15e3, "r2": 15e3, "r3": 15e3, "c2": 3.5368e-12, "c1": 15.9155e-12}
    low, natural = rppd_mismatch.chain_response(np.array([1e3, 1e6]), values)
    assert low.real == pytest.approx(4.0, rel=1e-3) and abs(low.imag) < 0.01
    stage = 4 / abs(1 + 1j)
    assert abs(natural) == pytest.approx(stage, rel=1e-3)
