import cmath
import math
import shutil

import numpy as np
import pytest

from conftest import CASES, run_deck, run_post, run_with_params
from okeba import loop
from okeba.measure import MeasureError, furthest, image_rejection

CHAIN_LOOP_FILES = [f"loop_{mode}_{injection}_{position}.raw" for position in ("stage", "biquad")
                    for mode in ("dm", "cm") for injection in ("v", "i")]
PAIR_IRR_FILES = ["pair_irr.raw", "pair_crosstalk.raw"]

# T0 and poles of tests/cases/pair_loop.sp
CHAIN_LOOPS = {("dm", "stage"): (1000.0, 1e3, 2e6, 20e6),
               ("cm", "stage"): (300.0, 3e3, 8e6, 40e6),
               ("dm", "biquad"): (2000.0, 500.0, 3e6, 10e6),
               ("cm", "biquad"): (600.0, 2e3, 5e6, 30e6)}


def poles(freq, gain, *corners):
    response = gain * np.ones_like(np.asarray(freq, dtype=complex))
    for corner in corners:
        response = response / (1 + 1j * np.asarray(freq) / corner)
    return response


def fine_grid(gain, *corners):
    freq = np.logspace(1, 9, 400001)
    return freq, poles(freq, gain, *corners)


@pytest.fixture(scope="module")
def chain_loop_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain_loop")
    run_deck(CASES / "pair_loop.sp", folder, CHAIN_LOOP_FILES)
    return folder


@pytest.fixture(scope="module")
def pair_dc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair_dc")
    run_deck(CASES / "pair_dc.sp", folder, ["pair_dc.raw"])
    return folder


@pytest.fixture(scope="module")
def pair_irr_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair_irr")
    run_deck(CASES / "pair_irr.sp", folder, PAIR_IRR_FILES)
    return folder


@pytest.fixture(scope="module")
def chain_tran_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain_tran")
    run_deck(CASES / "pair_tran.sp", folder, ["chain_tran.raw"])
    return folder


# CHAIN LOOP
def test_chain_loop_margins(chain_loop_run):
    status, figures, errors = run_post("chain_loop", chain_loop_run)
    assert status == 0, errors
    assert len(figures) == 28
    for (mode, position), (gain, *corners) in CHAIN_LOOPS.items():
        name = f"{mode}_{position}"
        freq, loop_gain = fine_grid(gain, *corners)
        phase = np.degrees(np.unwrap(np.angle(loop_gain)))

        crossing = int(np.argmin(np.abs(np.abs(loop_gain) - 1)))
        assert figures[f"pm_{name}_deg"] == pytest.approx(180 + phase[crossing], abs=1.0)
        assert figures[f"ugf_{name}_mhz"] == pytest.approx(freq[crossing] / 1e6, rel=0.02)
        assert figures[f"t0_{name}_db"] == pytest.approx(20 * math.log10(gain), abs=0.05)

        critical = int(np.argmin(np.abs(phase + 180)))
        assert figures[f"gain_margin_{name}_db"] == pytest.approx(
            -20 * math.log10(abs(loop_gain[critical])), abs=0.1)
        assert figures[f"f180_{name}_mhz"] == pytest.approx(freq[critical] / 1e6, rel=0.02)

        distance = np.abs(1 + loop_gain)
        assert figures[f"return_min_{name}"] == pytest.approx(distance.min(), rel=0.005)


def test_chain_loop_reads_each_probe_from_its_own_nets(chain_loop_run, tmp_path):
    # the stage's files with the biquad's vector names are refused, not read as the biquad
    for name in CHAIN_LOOP_FILES:
        shutil.copy(chain_loop_run / name, tmp_path / name)
    for injection in ("v", "i"):
        shutil.copy(chain_loop_run / f"loop_dm_{injection}_biquad.raw",
                    tmp_path / f"loop_dm_{injection}_stage.raw")
    status, figures, errors = run_post("chain_loop", tmp_path)
    assert status != 0
    assert "v(midp)" in errors
    assert not any(name.endswith("dm_stage_deg") for name in figures)
    assert "pm_dm_biquad_deg" in figures


def test_loop_gain_takes_six_vector_names(chain_loop_run):
    with pytest.raises(ValueError, match="6 vectors"):
        loop.loop_gain(chain_loop_run, "dm", "_stage", loop.STAGE_VECTORS[:4])


def test_swapped_stage_outputs_fail_its_dm_loop(tmp_path):
    deck = (CASES / "pair_loop.sp").read_text()
    for old, new in (("rsop midpd midp", "rsop midpd midn"), ("rson midnd midn", "rson midnd midp")):
        assert old in deck
        deck = deck.replace(old, new)
    (tmp_path / "swapped.sp").write_text(deck)
    run_deck(tmp_path / "swapped.sp", tmp_path, CHAIN_LOOP_FILES)
    status, figures, errors = run_post("chain_loop", tmp_path)
    assert status != 0 and "positive" in errors
    assert not any(name.endswith("dm_stage_deg") for name in figures)
    assert figures["pm_dm_biquad_deg"] > 0


# PAIR DC
@pytest.mark.parametrize("values, expected", [((5.0, -12.0), -12.0), ((-12.0, 5.0), -12.0),
                                              ((20.0, -12.0), 20.0), ((-12.0, 20.0), 20.0),
                                              ((12.0, -12.0), 12.0), ((-12.0, 12.0), 12.0)])
def test_furthest_keeps_the_sign_in_either_order(values, expected):
    assert furthest(values) == expected


def test_furthest_from_a_centre_and_refusals():
    assert furthest([0.59, 0.64, 0.57], centre=0.6) == 0.64
    with pytest.raises(MeasureError):
        furthest([])
    with pytest.raises(MeasureError):
        furthest([1.0, math.nan])


def test_pair_dc(pair_dc_run):
    status, figures, errors = run_post("pair_dc", pair_dc_run)
    assert status == 0, errors
    assert figures["vocm_err_i_mv"] == pytest.approx(5.0, abs=1e-3)
    assert figures["vocm_err_q_mv"] == pytest.approx(-12.0, abs=1e-3)
    assert figures["vocm_err_mv"] == pytest.approx(-12.0, abs=1e-3)
    assert figures["idd_ma"] == pytest.approx(1.2, rel=1e-4)


@pytest.mark.parametrize("offsets, expected", [((-12, 5), -12.0), ((20, -12), 20.0), ((-12, 20), 20.0)])
def test_pair_dc_picks_the_channel_furthest_from_half_supply(tmp_path, offsets, expected):
    run_with_params(CASES / "pair_dc.sp", tmp_path, ["pair_dc.raw"],
                    offi=f"{offsets[0]}m", offq=f"{offsets[1]}m")
    status, figures, errors = run_post("pair_dc", tmp_path)
    assert status == 0, errors
    assert figures["vocm_err_mv"] == pytest.approx(expected, abs=1e-3)


def test_pair_dc_refuses_an_unsettled_output(tmp_path):
    run_with_params(CASES / "pair_dc.sp", tmp_path, ["pair_dc.raw"], ripple="2m")
    status, figures, errors = run_post("pair_dc", tmp_path)
    assert status != 0 and figures == {}
    assert "Q common mode output moves" in errors


# IMAGE REJECTION
def test_image_rejection_hand_worked():
    # g = 1.01 and phi = 0.5 deg = 0.0087266 rad: cos phi = 0.99996192 and 2 g cos phi = 2.0199231,
    # g^2 = 1.0201, so the ratio is (1 + 2.0199231 + 1.0201) / (1 - 2.0199231 + 1.0201)
    # = 4.0400231 / 0.00017692 = 22836, and IRR = 10 log10(22836) = 43.586 dB
    ratio = 1.01 * cmath.exp(1j * math.radians(0.5))
    assert image_rejection(ratio) == pytest.approx(43.586, abs=0.002)
    assert image_rejection(ratio.conjugate()) == pytest.approx(43.586, abs=0.002)


@pytest.mark.parametrize("error, phase", [(1e-3, 0.0), (0.0, 1e-3), (3e-3, -2e-3), (-5e-3, 4e-3)])
def test_image_rejection_small_error_form(error, phase):
    # abs(1 - r)^2 is eps^2 + phi^2 to second order, so 4/(eps^2 + phi^2) holds to about eps
    expected = 10 * math.log10(4 / (error ** 2 + phase ** 2))
    assert image_rejection((1 + error) * cmath.exp(1j * phase)) == pytest.approx(expected, abs=0.05)


def test_image_rejection_of_crossed_outputs_is_negative():
    ratio = 1.01 * cmath.exp(1j * math.radians(0.5))
    assert image_rejection(-ratio) == pytest.approx(-43.586, abs=0.002)


def test_image_rejection_refusals():
    with pytest.raises(MeasureError, match="unbounded"):
        image_rejection(1.0)
    with pytest.raises(MeasureError, match="zero"):
        image_rejection([1.01, 0.0])
    with pytest.raises(MeasureError):
        image_rejection(complex(math.nan, 0))


def expected_rejection(freq, gq, fi, fq, coupling=0.0):
    ratio = (gq + coupling / 4) * (1 + 1j * freq / fi) / (1 + 1j * freq / fq)
    gain, phase = np.abs(ratio), np.angle(ratio)
    return 10 * np.log10((1 + 2 * gain * np.cos(phase) + gain ** 2)
                         / (1 - 2 * gain * np.cos(phase) + gain ** 2)), ratio


def test_pair_irr(pair_irr_run):
    status, figures, errors = run_post("pair_irr", pair_irr_run)
    assert status == 0, errors
    freq = np.logspace(5, 6, 1001)
    rejection, ratio = expected_rejection(freq, 1.005, 1e6, 1.02e6, 1e-3)
    # the worst point is at 1 MHz, and the sweep goes on to 10 MHz where it is worse still
    assert figures["irr_db"] == pytest.approx(rejection.min(), abs=0.01)
    assert figures["f_irr_min_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert figures["gain_error_1m_pct"] == pytest.approx((abs(ratio[-1]) - 1) * 100, abs=1e-3)
    assert figures["phase_error_1m_deg"] == pytest.approx(math.degrees(np.angle(ratio[-1])), abs=1e-3)

    for label, at in (("100k", 1e5), ("1m", 1e6)):
        coupling = 1e-3 / abs(1 + 1j * at / 1.02e6)
        assert figures[f"crosstalk_{label}_db"] == pytest.approx(20 * math.log10(coupling), abs=0.01)


def test_pair_irr_worst_at_the_low_end(tmp_path):
    # a 5% gain error that the Q pole takes out towards 1 MHz; the sweep starts at 10 kHz, where
    # the rejection is lower still
    run_with_params(CASES / "pair_irr.sp", tmp_path, PAIR_IRR_FILES, gq="1.05", fq="0.952381meg")
    status, figures, errors = run_post("pair_irr", tmp_path)
    assert status == 0, errors
    rejection, _ = expected_rejection(np.logspace(5, 6, 1001), 1.05, 1e6, 0.952381e6, 1e-3)
    assert figures["irr_db"] == pytest.approx(rejection.min(), abs=0.01)
    assert figures["f_irr_min_mhz"] == pytest.approx(0.1, rel=1e-3)


def test_pair_irr_crossed_q_outputs_fail_the_row(tmp_path):
    run_with_params(CASES / "pair_irr.sp", tmp_path, PAIR_IRR_FILES, gq="-1.005")
    status, figures, errors = run_post("pair_irr", tmp_path)
    assert status == 0, errors
    assert figures["irr_db"] < -30


def test_pair_crosstalk_refuses_a_driven_q_input(pair_irr_run, tmp_path):
    shutil.copy(pair_irr_run / "pair_irr.raw", tmp_path / "pair_irr.raw")
    shutil.copy(pair_irr_run / "pair_irr.raw", tmp_path / "pair_crosstalk.raw")
    status, figures, errors = run_post("pair_irr", tmp_path)
    assert status != 0 and "not held" in errors
    assert "irr_db" in figures and "crosstalk_1m_db" not in figures


def test_pair_irr_refuses_a_short_sweep(pair_irr_run, tmp_path):
    deck = (CASES / "pair_irr.sp").read_text().replace("ac dec 100 10k 10meg", "ac dec 100 10k 500k")
    (tmp_path / "short.sp").write_text(deck)
    run_deck(tmp_path / "short.sp", tmp_path, PAIR_IRR_FILES)
    status, figures, errors = run_post("pair_irr", tmp_path)
    assert status != 0 and figures == {}
    assert "does not cover" in errors


# CHAIN TRAN
def cubic(peak, c=0.02):
    fundamental = peak - 3 * c * peak ** 3 / 4
    return fundamental, c * peak ** 3 / 4


def test_chain_tran(chain_tran_run):
    status, figures, errors = run_post("chain_tran", chain_tran_run)
    assert status == 0, errors
    fundamental, third = cubic(0.25)
    assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(third / fundamental), abs=0.05)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(fundamental / 0.0625), abs=0.01)
    assert figures["vod_ppd_v"] == pytest.approx(2 * fundamental, rel=1e-3)


def test_chain_tran_refuses_an_inverting_channel(tmp_path):
    run_with_params(CASES / "pair_tran.sp", tmp_path, ["chain_tran.raw"], sign="-1")
    status, figures, errors = run_post("chain_tran", tmp_path)
    assert status != 0 and figures == {}
    assert "swapped" in errors


# BROKEN RUNS
@pytest.mark.parametrize("bench, run, broken", [
    ("chain_loop", "chain_loop_run", "loop_cm_i_biquad.raw"),
    ("pair_dc", "pair_dc_run", "pair_dc.raw"),
    ("pair_irr", "pair_irr_run", "pair_irr.raw"),
    ("pair_irr", "pair_irr_run", "pair_crosstalk.raw"),
    ("chain_tran", "chain_tran_run", "chain_tran.raw")])
def test_truncated_raw_file_fails(request, tmp_path, bench, run, broken):
    folder = request.getfixturevalue(run)
    for path in folder.iterdir():
        if path.suffix == ".raw":
            shutil.copy(path, tmp_path / path.name)
    blob = (tmp_path / broken).read_bytes()
    (tmp_path / broken).write_bytes(blob[:len(blob) * 2 // 3])
    status, _, errors = run_post(bench, tmp_path)
    assert status != 0 and "truncated" in errors


@pytest.mark.parametrize("bench", ["chain_loop", "pair_dc", "pair_irr", "chain_tran"])
def test_missing_raw_file_fails(tmp_path, bench):
    status, figures, errors = run_post(bench, tmp_path)
    assert status != 0 and figures == {}
    assert "cannot read" in errors
