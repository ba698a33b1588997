import math
import os
import shutil
import subprocess
import sys

import pytest

import numpy as np

from conftest import CASES, ROOT, STARTUP_FILES, run_post, run_with_params, write_tran_raw

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
GAIN = 4 / (1 + 5e-4)            # closed-loop gain with the OTA gain of 1e4
CORNER = 1e6 * (1 + 5e-4) / (1 + 1e-4)


def db(value):
    return 20 * math.log10(value)


# KNOWN ANSWERS
def test_dc(amp_run):
    status, figures, errors = run_post("dc", amp_run)
    assert status == 0, errors
    assert list(figures) == ["vos_mv", "vocm_err_mv", "idd_ua", "gain_dc_db"]
    assert figures["vos_mv"] == pytest.approx(-1.0, abs=0.01)
    assert figures["vocm_err_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(100.0, rel=1e-3)
    assert figures["gain_dc_db"] == pytest.approx(db(GAIN), abs=0.01)


def test_ac(amp_run):
    status, figures, errors = run_post("ac", amp_run)
    assert status == 0, errors
    assert figures["f3db_mhz"] == pytest.approx(CORNER / 1e6, rel=0.01)
    assert figures["gain_lf_db"] == pytest.approx(db(GAIN), abs=0.01)
    assert figures["a0_db"] == pytest.approx(80.0, abs=0.05)


def test_noise(amp_run):
    status, figures, errors = run_post("noise", amp_run)
    assert status == 0, errors
    # input-referred noise of Rin = 10k and Rf = 40k in both halves
    density = math.sqrt(8 * BOLTZMANN * KELVIN * 10e3 * (1 + 10e3 / 40e3))
    response = GAIN / abs(1 + 1j * 100e3 / CORNER)
    assert figures["vn_in_nv"] == pytest.approx(density * 1e9, rel=0.01)
    assert figures["vn_out_nv"] == pytest.approx(density * response * 1e9, rel=0.01)


def test_noise_spot_on_a_falling_density(rc_noise_run):
    # 10 kOhm behind a 50 kHz pole, read through a flat gain of 2
    status, figures, errors = run_post("noise", rc_noise_run)
    assert status == 0, errors
    pole = 1 / (2 * math.pi * 10e3 * 318.31e-12)
    density = math.sqrt(4 * BOLTZMANN * KELVIN * 10e3) / abs(1 + 1j * 100e3 / pole)
    assert figures["vn_out_nv"] == pytest.approx(density * 1e9, rel=0.01)
    assert figures["vn_in_nv"] == pytest.approx(density / 2 * 1e9, rel=0.01)


def test_tran(amp_run):
    status, figures, errors = run_post("tran", amp_run)
    assert status == 0, errors
    gain = GAIN / abs(1 + 1j * 100e3 / CORNER)
    assert figures["gain_db"] == pytest.approx(db(gain), abs=0.05)
    assert figures["vod_ppd_v"] == pytest.approx(0.2 * gain, rel=0.005)
    assert figures["hd3_dbc"] < -80


def test_tran_tells_the_third_harmonic_from_the_second(tmp_path):
    # A gain of -4 with HD2 at -50 dBc and HD3 at -70 dBc, on an uneven time step as ngspice writes it.
    tone = 100e3
    steps = np.random.default_rng(7).uniform(2e-9, 8e-9, 12000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    phase = 2 * np.pi * tone * time
    source = 0.05 * np.sin(phase)
    output = (-0.2 * np.sin(phase) + 0.2 * 10 ** (-50 / 20) * np.cos(2 * phase)
              + 0.2 * 10 ** (-70 / 20) * np.sin(3 * phase + 0.4))
    write_tran_raw(tmp_path / "tran.raw", time, {"v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2,
                                                 "v(srcp)": 0.6 + source / 2, "v(srcn)": 0.6 - source / 2})
    status, figures, errors = run_post("tran", tmp_path)
    assert status == 0, errors
    assert figures["hd3_dbc"] == pytest.approx(-70, abs=0.1)
    assert figures["gain_db"] == pytest.approx(db(4), abs=0.01)
    assert figures["vod_ppd_v"] == pytest.approx(0.4, rel=1e-3)


# The common mode settles at VDD/2 + 3 mV through a lag of 0.2 us rising and 0.5 us falling.
RAMP_SETTLE = (0.557 * 2 / 1.2) * 10 + 0.2
LOW_SETTLE = 0.2 * math.log(0.603 / 0.043)
HIGH_SETTLE = 0.5 * math.log(0.597 / 0.037)


def test_startup(amp_run):
    status, figures, errors = run_post("startup", amp_run)
    assert status == 0, errors
    assert list(figures) == ["t_settle_us", "t_settle_low_us", "t_settle_high_us"]
    # on the 10 us ramp the common mode enters the 40 mV band one lag after VDD/2 + 3 mV reaches 0.56 V
    assert figures["t_settle_us"] == pytest.approx(RAMP_SETTLE, abs=0.02)
    assert figures["t_settle_low_us"] == pytest.approx(LOW_SETTLE, abs=0.01)
    assert figures["t_settle_high_us"] == pytest.approx(HIGH_SETTLE, abs=0.01)


def test_startup_runs_keep_their_files(amp_run, tmp_path):
    shutil.copy(amp_run / "startup.raw", tmp_path / "startup.raw")
    shutil.copy(amp_run / "startup_low.raw", tmp_path / "startup_high.raw")
    shutil.copy(amp_run / "startup_high.raw", tmp_path / "startup_low.raw")
    status, figures, errors = run_post("startup", tmp_path)
    assert status == 0, errors
    assert figures["t_settle_low_us"] == pytest.approx(HIGH_SETTLE, abs=0.01)
    assert figures["t_settle_high_us"] == pytest.approx(LOW_SETTLE, abs=0.01)


def test_latched_output_fails(tmp_path):
    run_with_params(CASES / "amp_startup.sp", tmp_path, STARTUP_FILES, latch=1)
    status, figures, errors = run_post("startup", tmp_path)
    assert status != 0
    assert "t_settle_high_us" not in figures
    assert figures["t_settle_low_us"] == pytest.approx(LOW_SETTLE, abs=0.01)
    assert "startup_high.raw" in errors and "outside tolerance" in errors


@pytest.mark.parametrize("broken, figure", [("startup_low.raw", "t_settle_low_us"),
                                            ("startup_high.raw", "t_settle_high_us"),
                                            ("startup.raw", "t_settle_us")])
def test_broken_startup_run_fails_alone(amp_run, tmp_path, broken, figure):
    for name in STARTUP_FILES:
        shutil.copy(amp_run / name, tmp_path / name)
    blob = (tmp_path / broken).read_bytes()
    (tmp_path / broken).write_bytes(blob[:len(blob) * 2 // 3])
    status, figures, errors = run_post("startup", tmp_path)
    assert status != 0 and "truncated" in errors
    assert set(figures) == {"t_settle_us", "t_settle_low_us", "t_settle_high_us"} - {figure}

    (tmp_path / broken).unlink()
    status, figures, errors = run_post("startup", tmp_path)
    assert status != 0 and "cannot read" in errors
    assert figure not in figures


# SWAPPED OUTPUTS
def swap_outputs(source, target):
    blob = source.read_bytes()
    split = blob.index(b"Binary:\n")
    header = (blob[:split].replace(b"v(outp)", b"v(tmp_)").replace(b"v(outn)", b"v(outp)")
              .replace(b"v(tmp_)", b"v(outn)"))
    assert header != blob[:split]
    target.write_bytes(header + blob[split:])


@pytest.mark.parametrize("bench", ["dc", "ac", "tran"])
def test_swapped_outputs_fail(amp_run, tmp_path, bench):
    swap_outputs(amp_run / f"{bench}.raw", tmp_path / f"{bench}.raw")
    status, figures, errors = run_post(bench, tmp_path)
    assert status != 0
    assert figures == {}
    assert "swapped" in errors


# BROKEN RUNS
@pytest.mark.parametrize("bench", ["dc", "ac", "noise", "loop", "tran", "startup", "icmr"])
def test_missing_raw_file_fails(tmp_path, bench):
    status, figures, errors = run_post(bench, tmp_path)
    assert status != 0 and figures == {}
    assert "cannot read" in errors


def test_truncated_raw_file_fails(amp_run, tmp_path):
    blob = (amp_run / "ac.raw").read_bytes()
    (tmp_path / "ac.raw").write_bytes(blob[:len(blob) // 2])
    status, figures, errors = run_post("ac", tmp_path)
    assert status != 0 and figures == {}
    assert "truncated" in errors


def test_missing_vector_fails(amp_run, tmp_path):
    blob = (amp_run / "startup.raw").read_bytes()
    (tmp_path / "startup.raw").write_bytes(blob.replace(b"v(vdd)", b"v(vcc)", 1))
    status, figures, errors = run_post("startup", tmp_path)
    assert status != 0 and figures == {}
    assert "v(vdd)" in errors


def test_run_folder_must_exist(tmp_path):
    status, figures, errors = run_post("dc", tmp_path / "nowhere")
    assert status != 0 and figures == {}


def test_unsettled_dc_fails(amp_run, tmp_path):
    shutil.copy(amp_run / "tran.raw", tmp_path / "dc.raw")
    status, figures, _ = run_post("dc", tmp_path)
    assert status != 0 and figures == {}


def test_run_folder_from_environment(amp_run):
    environment = dict(os.environ, SIGNOFF_DIR=str(amp_run))
    result = subprocess.run([sys.executable, "-m", "okeba.post", "startup"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("t_settle_us = ")
