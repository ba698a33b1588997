import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, run_with_params
from okeba import model, raw
from okeba.measure import MeasureError, interp_loglog

FREQ = np.logspace(1, 9, 161)
MODEL_RUNS = ["op.raw", "ac.raw", "noise.raw"]


def two_pole(a0, fp1, fp2, freq=FREQ):
    return model.two_pole(freq, a0, fp1, fp2)


# POLE FIT
@pytest.mark.parametrize("a0, fp1, fp2", [(8000, 5e3, 23e6), (3000, 12e3, 29e6),
                                          (16000, 2.5e3, 46e6), (8000, 5e3, 11.5e6)])
def test_fit_poles_known_answer(a0, fp1, fp2):
    fit = model.fit_poles(FREQ, two_pole(a0, fp1, fp2))
    assert fit == pytest.approx((a0, fp1, fp2), rel=0.01)


def test_fit_poles_second_pole_is_read_at_the_noise_gain():
    gain = two_pole(8000, 5e3, 23e6)
    at = model.crossing(FREQ, gain, model.NOISE_GAIN)
    assert abs(model.two_pole(at, 8000, 5e3, 23e6)) == pytest.approx(model.NOISE_GAIN, rel=0.01)
    assert 6e6 < at < 9e6


def test_ota_gain_sign():
    gain = two_pole(8000, 5e3, 23e6)
    vsum = np.full(FREQ.size, 1e-3, dtype=complex)
    vod = -gain * vsum
    assert model.ota_gain(FREQ, vod, vsum) == pytest.approx(gain)
    with pytest.raises(MeasureError, match="sign swapped"):
        model.ota_gain(FREQ, -vod, vsum)


def test_fit_poles_needs_a_crossing_and_a_second_pole():
    flat = two_pole(8000, 5e3, 1e15, np.logspace(1, 6, 101))
    with pytest.raises(MeasureError, match="does not fall"):
        model.fit_poles(np.logspace(1, 6, 101), flat)
    with pytest.raises(MeasureError, match="second pole"):
        model.fit_poles(FREQ, model.two_pole(FREQ, 8000, 5e3, 1e15))


def test_fit_poles_garbled_input():
    gain = two_pole(8000, 5e3, 23e6)
    gain[40] = np.nan
    with pytest.raises(MeasureError):
        model.fit_poles(FREQ, gain)
    with pytest.raises(MeasureError):
        model.fit_poles(FREQ[:-1], gain)


# OFFSET AND NOISE
def test_input_offset_known_answer():
    a0, vos = 5000.0, 1e-3
    vsum = -1.2e-3
    vod = a0 * (vsum + vos)
    assert model.input_offset(vod, vsum, a0) == pytest.approx(vos)
    assert model.input_offset(-vod, -vsum, a0) == pytest.approx(-vos)


def test_ota_noise_known_answer():
    quiet, gain, vn = 50e-9, 5.0, 10e-9
    total = math.hypot(quiet, gain * vn)
    unit = math.hypot(quiet, gain * model.UNIT_NOISE)
    assert model.ota_noise(total, quiet, unit) == pytest.approx(vn)
    with pytest.raises(MeasureError, match="not above"):
        model.ota_noise(quiet / 2, quiet, unit)
    with pytest.raises(MeasureError, match="calibration"):
        model.ota_noise(total, quiet, quiet)


@pytest.mark.parametrize("vn, fc", [(10e-9, 20e3), (10e-9, 40e3), (5e-9, 92e3)])
def test_fit_flicker_known_answer(vn, fc):
    def density(freq):
        return vn * math.sqrt(1 + fc / freq)
    fit = model.fit_flicker(density(model.NOISE_LOW), density(model.NOISE_SPOT))
    assert fit == pytest.approx((vn, fc), rel=1e-6)


def test_fit_flicker_points_in_both_orders():
    low, white = 30e-9, 10e-9
    assert model.fit_flicker(low, white)[0] < white
    with pytest.raises(MeasureError, match="below"):
        model.fit_flicker(white, low)
    with pytest.raises(MeasureError, match="order"):
        model.fit_flicker(low, white, f_low=1e5, f_white=1e3)
    with pytest.raises(MeasureError, match="all flicker"):
        model.fit_flicker(100e-9, 10e-9, f_low=1e3, f_white=1.001e3)


def test_f3db_error_is_unsigned_and_relative():
    assert model.error_pct(1.05, 1.0) == pytest.approx(5.0)
    assert model.error_pct(0.95, 1.0) == pytest.approx(5.0)
    assert model.error_pct(1.0, 0.5) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        model.error_pct(1.0, 0.0)


# VERILOG-A MODEL IN NGSPICE
@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    path = folder / "okeba_ota.osdi"
    result = subprocess.run(["openvaf", str(ROOT / model.MODEL_SOURCE), "-o", str(path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and path.is_file(), result.stdout + result.stderr
    return path


def model_run(folder, osdi, **params):
    folder.mkdir()
    os.symlink(osdi, folder / "okeba_ota.osdi")
    run_with_params(CASES / "model_loop.sp", folder, MODEL_RUNS, **params)
    return folder


@pytest.fixture(scope="session")
def model_runs(tmp_path_factory, osdi):
    base = tmp_path_factory.mktemp("model")
    return {"total": model_run(base / "total", osdi),
            "quiet": model_run(base / "quiet", osdi, vn=0, fc=0),
            "unit": model_run(base / "unit", osdi, vn=model.UNIT_NOISE, fc=0)}


def test_model_poles_come_back_from_its_own_loop(model_runs):
    plot = raw.read_ac(model_runs["total"] / "ac.raw")
    freq = plot["frequency"].real
    gain = model.ota_gain(freq, plot["v(outp)"] - plot["v(outn)"], plot["v(sump)"] - plot["v(sumn)"])
    assert model.fit_poles(freq, gain) == pytest.approx((5000, 4e3, 20e6), rel=0.02)


def test_model_offset_comes_back(model_runs):
    point = model._op_point(model_runs["total"])
    vos = model.input_offset(point["v(outn)"] - point["v(outp)"], point["v(sump)"] - point["v(sumn)"],
                             5000)
    assert vos == pytest.approx(1e-3, rel=0.01)


def test_model_closed_loop_corner(model_runs):
    freq = np.logspace(4, 8, 4001)
    s = 2j * np.pi * freq
    feedback = 20e3 / (1 + s * 20e3 * 7.4e-12)
    ota = model.two_pole(freq, 5000, 4e3, 20e6)
    response = -(feedback / 5e3) / (1 + (1 + feedback / 5e3) / ota)
    expected = freq[np.nonzero(np.abs(response) < abs(response[0]) / math.sqrt(2))[0][0]]
    assert model.closed_loop_f3db(model_runs["total"]) == pytest.approx(expected, rel=0.005)
    assert 0.85e6 < expected < 1.08e6


def test_model_noise_comes_back(model_runs):
    spectra = {name: model._noise(folder) for name, folder in model_runs.items()}
    density = [model.ota_noise(*(interp_loglog(*spectra[name], at) for name in ("total", "quiet", "unit")))
               for at in (model.NOISE_LOW, model.NOISE_SPOT)]
    assert model.fit_flicker(*density) == pytest.approx((10e-9, 20e3), rel=0.01)


def test_truncated_noise_file_fails(model_runs, tmp_path):
    blob = (model_runs["total"] / "noise.raw").read_bytes()
    (tmp_path / "noise.raw").write_bytes(blob[: len(blob) * 2 // 3])
    with pytest.raises(raw.RawFileError):
        model._noise(tmp_path)


# COMMAND
def run_command(folder, environment):
    return subprocess.run([sys.executable, "-m", "okeba.model", "--dir", str(folder)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_command_without_corner_files_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run_command(tmp_path, environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "okeba.model" in result.stderr


def test_command_with_a_broken_netlist_fails(tmp_path, osdi):
    root = tmp_path / "root"
    (root / "model").mkdir(parents=True)
    (root / "build" / "model").mkdir(parents=True)
    (root / "model" / "okeba_ota.va").write_text((ROOT / model.MODEL_SOURCE).read_text())
    (root / "build" / "model" / "okeba_ota.va").write_text((ROOT / model.MODEL_SOURCE).read_text())
    os.symlink(osdi, root / model.MODEL_BUILD)
    for name in ("circuit", "bench"):
        os.symlink(ROOT / name, root / name)
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no core\n")
    environment = {**os.environ, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    run = tmp_path / "run"
    run.mkdir()
    result = subprocess.run([sys.executable, "-m", "okeba.model", "--dir", str(run)], cwd=root,
                            env={**environment, "PYTHONPATH": str(ROOT)}, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ngspice failed" in result.stderr


def test_command_refuses_a_stale_model(tmp_path):
    root = tmp_path / "root"
    (root / "model").mkdir(parents=True)
    (root / "build" / "model").mkdir(parents=True)
    (root / "model" / "okeba_ota.va").write_text("// edited\n")
    (root / "build" / "model" / "okeba_ota.va").write_text("// built\n")
    (root / model.MODEL_BUILD).write_text("")
    with pytest.raises(model.SimulationError, match="another"):
        model.fit_corner(str(tmp_path / "run"), "tt", root=str(root))
