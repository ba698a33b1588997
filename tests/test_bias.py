import numpy as np
import pytest

from conftest import CASES, run_deck, run_post, run_with_params, write_tran_raw
from okeba.measure import MeasureError, NotSettled, final_mean

BIAS_FIGURES = ["in_ua", "ip_ua", "vbn_v", "vbp_v", "vcn_v", "vcp_v"]


@pytest.fixture(scope="module")
def bias_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    run_deck(CASES / "bias_currents.sp", folder, ["bias.raw"])
    return folder


def bias_record(path, stop=10e-6, isn=12.5e-6, isp=13.2e-6):
    time = np.linspace(0, stop, 201)
    write_tran_raw(path, time, {"v(vbn)": np.full_like(time, 0.3), "v(vbp)": np.full_like(time, 0.8),
                                "v(vcn)": np.full_like(time, 0.75), "v(vcp)": np.full_like(time, 0.35),
                                "i(vsn)": -isn * np.ones_like(time), "i(vsp)": isp * np.ones_like(time)})


# KNOWN ANSWER
def test_bias_currents(bias_run):
    status, figures, errors = run_post("bias", bias_run)
    assert status == 0, errors
    assert list(figures) == BIAS_FIGURES
    assert figures["in_ua"] == pytest.approx(12.5, rel=1e-4)
    assert figures["ip_ua"] == pytest.approx(13.2, rel=1e-4)
    for name, value in (("vbn_v", 0.3), ("vbp_v", 0.8), ("vcn_v", 0.75), ("vcp_v", 0.35)):
        assert figures[name] == pytest.approx(value, abs=1e-6)


def test_doubled_current_reads_double(tmp_path):
    run_with_params(CASES / "bias_currents.sp", tmp_path, ["bias.raw"], isn="25u")
    status, figures, errors = run_post("bias", tmp_path)
    assert status == 0, errors
    assert figures["in_ua"] == pytest.approx(25.0, rel=1e-4)
    assert figures["ip_ua"] == pytest.approx(13.2, rel=1e-4)


# WRONG DIRECTION
@pytest.mark.parametrize("changed", [{"isn": "-12.5u"}, {"isp": "-13.2u"}])
def test_reversed_current_fails(tmp_path, changed):
    run_with_params(CASES / "bias_currents.sp", tmp_path, ["bias.raw"], **changed)
    status, figures, errors = run_post("bias", tmp_path)
    assert status != 0
    assert figures == {}
    assert "not positive" in errors


def test_swapped_loads_fail(bias_run, tmp_path):
    blob = (bias_run / "bias.raw").read_bytes()
    split = blob.index(b"Binary:\n")
    header = blob[:split].replace(b"i(vsn)", b"i(tmp)").replace(b"i(vsp)", b"i(vsn)").replace(b"i(tmp)", b"i(vsp)")
    (tmp_path / "bias.raw").write_bytes(header + blob[split:])
    status, figures, errors = run_post("bias", tmp_path)
    assert status != 0
    assert "not positive" in errors


# UNSETTLED AND SHORT RECORDS
def test_drifting_current_fails(tmp_path):
    run_with_params(CASES / "bias_currents.sp", tmp_path, ["bias.raw"], drift="0.01")
    status, figures, errors = run_post("bias", tmp_path)
    assert status != 0
    assert "in_ua" not in figures
    assert "p-p" in errors


def test_short_record_fails(tmp_path):
    bias_record(tmp_path / "bias.raw", stop=5e-6)
    status, figures, errors = run_post("bias", tmp_path)
    assert status != 0
    assert figures == {}
    assert "before its stop time" in errors


def test_written_record_reads_back(tmp_path):
    bias_record(tmp_path / "bias.raw", isn=7e-6, isp=21e-6)
    status, figures, errors = run_post("bias", tmp_path)
    assert status == 0, errors
    assert figures["in_ua"] == pytest.approx(7.0, rel=1e-6)
    assert figures["ip_ua"] == pytest.approx(21.0, rel=1e-6)


# BROKEN FILES
def test_truncated_raw_fails(bias_run, tmp_path):
    blob = (bias_run / "bias.raw").read_bytes()
    (tmp_path / "bias.raw").write_bytes(blob[:len(blob) * 2 // 3])
    status, figures, errors = run_post("bias", tmp_path)
    assert status != 0
    assert figures == {}
    assert "truncated" in errors


def test_garbled_raw_fails(bias_run, tmp_path):
    blob = (bias_run / "bias.raw").read_bytes()
    (tmp_path / "bias.raw").write_bytes(blob.replace(b"No. Points:", b"No. Pints:", 1))
    status, figures, errors = run_post("bias", tmp_path)
    assert status != 0
    assert figures == {}


def test_missing_raw_fails(tmp_path):
    status, figures, errors = run_post("bias", tmp_path)
    assert status != 0
    assert figures == {}


# FINAL MEAN
def test_final_mean_known_answer():
    time = np.linspace(0, 10e-6, 1001)
    signal = 2.0 + 1e-4 * (time > 9e-6) * (time - 9e-6) / 1e-6
    assert final_mean(time, signal, 1e-6, 10e-6, 2e-4) == pytest.approx(2.0 + 0.5e-4, rel=1e-9)
    assert final_mean(time, 2 * signal, 1e-6, 10e-6, 3e-4) == pytest.approx(4.0 + 1e-4, rel=1e-9)


def test_final_mean_refuses():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(NotSettled):
        final_mean(time, time * 1e3, 1e-6, 10e-6, 1e-4)
    with pytest.raises(MeasureError, match="before its stop time"):
        final_mean(time[:600], np.ones(600), 1e-6, 10e-6, 1e-4)
    with pytest.raises(MeasureError):
        final_mean(time, np.full_like(time, np.nan), 1e-6, 10e-6, 1e-4)
