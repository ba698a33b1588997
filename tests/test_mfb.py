import importlib.util
import math

import numpy as np
import pytest

from conftest import CASES, ROOT, run_deck, run_post, run_with_params
from okeba.measure import MeasureError, biquad_fit
from okeba.post import mfb_counts_q

FREQ = np.logspace(4, 8, 401)
FIGURES = ["f0_mhz", "q", "q_counts", "q_error_pct", "gain_db"]


def low_pass(freq, natural, quality, gain=-1.0):
    s = 1j * freq / natural
    return gain / (1 + s / quality + s * s)


def counts():
    spec = importlib.util.spec_from_file_location("mfb_counts", ROOT / "circuit" / "okeba_mfb.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ideal(c1_units, c2_units, r=15e3, unit=0.91e-12):
    """f0 and Q of the test case's network, with C1 doubled to each X node."""
    c1, c2 = 2 * c1_units * unit, c2_units * unit
    return 1 / (2 * math.pi * r * math.sqrt(c1 * c2)), math.sqrt(c1 / c2) / 3


@pytest.fixture(scope="module")
def mfb_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mfb")
    network = counts()
    run_with_params(CASES / "mfb_ideal.sp", folder, ["mfb.raw"],
                    c1units=network.C1_UNITS, c2units=network.C2_UNITS)
    return folder


# FIT, KNOWN ANSWERS
@pytest.mark.parametrize("natural", [0.5e6, 1e6, 2e6])
@pytest.mark.parametrize("quality", [0.5, 0.97, 2.0])
def test_fit_finds_natural_frequency_and_q(natural, quality):
    found, fitted, gain = biquad_fit(FREQ, low_pass(FREQ, natural, quality))
    assert found == pytest.approx(natural, rel=1e-6)
    assert fitted == pytest.approx(quality, rel=1e-6)
    assert gain == pytest.approx(-1.0, rel=1e-6)


def test_fit_tells_a_factor_of_2_in_frequency_apart():
    single, _, _ = biquad_fit(FREQ, low_pass(FREQ, 1e6, 0.97))
    double, _, _ = biquad_fit(FREQ, low_pass(FREQ, 2e6, 0.97))
    assert double / single == pytest.approx(2.0, rel=1e-6)


def test_fit_tells_a_small_q_error_apart():
    _, nominal, _ = biquad_fit(FREQ, low_pass(FREQ, 1e6, 0.97))
    _, high, _ = biquad_fit(FREQ, low_pass(FREQ, 1e6, 0.97 * 1.02))
    assert high / nominal == pytest.approx(1.02, rel=1e-6)


def test_fit_keeps_the_gain_sign():
    _, _, gain = biquad_fit(FREQ, low_pass(FREQ, 1e6, 0.97, gain=2.0))
    assert gain == pytest.approx(2.0, rel=1e-6)


def test_fit_leaves_a_far_pole_out():
    # a pole at 300 MHz bends the response far above f0, outside the band of the fit
    response = low_pass(FREQ, 1e6, 0.97) / (1 + 1j * FREQ / 300e6)
    natural, quality, _ = biquad_fit(FREQ, response)
    assert natural == pytest.approx(1e6, rel=0.01)
    assert quality == pytest.approx(0.97, rel=0.01)


# FIT, REFUSALS
def test_fit_refuses_a_first_order_response():
    with pytest.raises(MeasureError):
        biquad_fit(FREQ, -1 / (1 + 1j * FREQ / 1e6))


def test_fit_refuses_a_third_order_response():
    response = low_pass(FREQ, 1e6, 0.97) / (1 + 1j * FREQ / 1e6)
    with pytest.raises(MeasureError, match="misses"):
        biquad_fit(FREQ, response)


@pytest.mark.parametrize("start, stop", [(1e4, 2e6), (5e5, 1e8)], ids=["ends low", "starts high"])
def test_fit_refuses_a_short_sweep(start, stop):
    freq = np.logspace(math.log10(start), math.log10(stop), 201)
    with pytest.raises(MeasureError, match="factor of 3"):
        biquad_fit(freq, low_pass(freq, 1e6, 0.97))


def test_fit_refuses_a_zero_point():
    response = low_pass(FREQ, 1e6, 0.97)
    response[10] = 0
    with pytest.raises(MeasureError, match="zero"):
        biquad_fit(FREQ, response)


# Q OF THE COUNTS
def write_counts(path, r1=15, r2=15, r3=15, c1=17, c2=4):
    path.write_text(f"R1_UNITS = {r1}\nR2_UNITS = {r2}\nR3_UNITS = {r3}\nC1_UNITS = {c1}\nC2_UNITS = {c2}\n")
    return path


def test_counts_q_of_a_known_network(tmp_path):
    assert mfb_counts_q(write_counts(tmp_path / "counts.py")) == pytest.approx(0.971825, abs=1e-6)
    assert mfb_counts_q(write_counts(tmp_path / "swap.py", c1=4, c2=17)) == pytest.approx(0.228665, abs=1e-6)


def test_counts_q_refuses_unequal_resistors(tmp_path):
    with pytest.raises(MeasureError, match="differ"):
        mfb_counts_q(write_counts(tmp_path / "counts.py", r3=16))


# POST ON THE TEST CASE
def test_mfb_of_the_ideal_network(mfb_run):
    network = counts()
    natural, quality = ideal(network.C1_UNITS, network.C2_UNITS)
    status, figures, errors = run_post("mfb", mfb_run)
    assert status == 0, errors
    assert list(figures) == FIGURES
    assert figures["f0_mhz"] == pytest.approx(natural / 1e6, rel=1e-3)
    assert figures["q"] == pytest.approx(quality, rel=1e-4)
    assert figures["q_counts"] == pytest.approx(math.sqrt(2 * network.C1_UNITS / network.C2_UNITS) / 3, rel=1e-5)
    assert figures["q_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("c1_step, c2_step", [(-1, 0), (0, 1), (17, -2)],
                         ids=["one C1 unit short", "one C2 unit over", "C1 doubled, C2 halved"])
def test_mfb_catches_a_wrong_q(tmp_path, c1_step, c2_step):
    network = counts()
    c1_units, c2_units = network.C1_UNITS + c1_step, network.C2_UNITS + c2_step
    run_with_params(CASES / "mfb_ideal.sp", tmp_path, ["mfb.raw"], c1units=c1_units, c2units=c2_units)
    status, figures, errors = run_post("mfb", tmp_path)
    assert status == 0, errors
    natural, quality = ideal(c1_units, c2_units)
    expected = (quality / (math.sqrt(2 * network.C1_UNITS / network.C2_UNITS) / 3) - 1) * 100
    assert figures["f0_mhz"] == pytest.approx(natural / 1e6, rel=1e-3)
    assert figures["q_error_pct"] == pytest.approx(expected, abs=0.02)
    assert abs(figures["q_error_pct"]) > 2


def test_mfb_catches_a_factor_of_2_in_frequency(tmp_path):
    run_with_params(CASES / "mfb_ideal.sp", tmp_path, ["mfb.raw"], r="7.5k")
    status, figures, errors = run_post("mfb", tmp_path)
    assert status == 0, errors
    natural, _ = ideal(counts().C1_UNITS, counts().C2_UNITS, r=7.5e3)
    assert figures["f0_mhz"] == pytest.approx(natural / 1e6, rel=1e-3)
    assert figures["q_error_pct"] == pytest.approx(0.0, abs=0.01)


# POST, BROKEN RECORDS
def test_mfb_swapped_outputs_fail(mfb_run, tmp_path):
    text = (mfb_run / "mfb.raw").read_text()
    text = text.replace("v(outp)", "v(hold)").replace("v(outn)", "v(outp)").replace("v(hold)", "v(outn)")
    (tmp_path / "mfb.raw").write_text(text)
    status, figures, errors = run_post("mfb", tmp_path)
    assert status != 0 and figures == {}
    assert "sign swapped" in errors


@pytest.mark.parametrize("share", [0.9, 0.5, 0.1])
def test_mfb_truncated_raw_file_fails(mfb_run, tmp_path, share):
    blob = (mfb_run / "mfb.raw").read_bytes()
    (tmp_path / "mfb.raw").write_bytes(blob[:int(len(blob) * share)])
    status, figures, errors = run_post("mfb", tmp_path)
    assert status != 0 and figures == {}
    assert "truncated" in errors or "header" in errors


def test_mfb_garbled_raw_file_fails(mfb_run, tmp_path):
    lines = (mfb_run / "mfb.raw").read_text().splitlines()
    start = lines.index("Values:")
    lines[start + 40] = lines[start + 40].replace("e", "x", 1)
    (tmp_path / "mfb.raw").write_text("\n".join(lines) + "\n")
    status, figures, errors = run_post("mfb", tmp_path)
    assert status != 0 and figures == {}
    assert errors


def test_mfb_missing_vector_fails(mfb_run, tmp_path):
    blob = (mfb_run / "mfb.raw").read_bytes()
    (tmp_path / "mfb.raw").write_bytes(blob.replace(b"v(inn)", b"v(inx)", 1))
    status, figures, errors = run_post("mfb", tmp_path)
    assert status != 0 and figures == {}
    assert "v(inn)" in errors


def test_mfb_missing_raw_file_fails(tmp_path):
    status, figures, errors = run_post("mfb", tmp_path)
    assert status != 0 and figures == {}
    assert "cannot read" in errors
