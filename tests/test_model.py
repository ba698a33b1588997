import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, ROOT, run_deck, run_with_params
from okeba import measure, model, raw, spice
from okeba.measure import MeasureError, interp_loglog

FREQ = np.logspace(1, 9, 161)
MODEL_RUNS = ["op.raw", "ac.raw", "noise.raw"]


def two_pole(a0, fp1, fp2, freq=FREQ):
    return model.ota_response(freq, a0, fp1, fp2)


# SEPARATION
GRID_STEP = 10 ** (1 / 40)
TT_LIKE = {"a0": 9200, "fp1": 3.85e3, "fz": 45e6, "fp2": 67e6}


def synthetic_runs(gain, impedance, admittance, reverse=None, freq=FREQ):
    """Drive and injection runs of an OTA with the given A, Z and Y, in okeba.model's signs."""
    reverse = np.zeros(freq.size) if reverse is None else reverse
    runs = []
    for vsum, iod in ((1e-3 * np.exp(-1j * freq / 3e7), -2e-6 * (1 + 1j * freq / 1e6)),
                      (-4e-5 * (1 + 1j * freq / 5e6), np.full(freq.size, 1.0 + 0.2j))):
        vod = -gain * vsum - impedance * iod
        runs.append((vod, vsum, iod, admittance * vsum + reverse * vod))
    return runs


def impedance_of(rout, freq=FREQ):
    return rout * (1 + 1j * freq / 2e9)


def admittance_of(cin, freq=FREQ):
    return 2j * np.pi * freq * cin + 1e-8


def test_separation_known_answer():
    gain = model.ota_response(FREQ, **TT_LIKE)
    impedance = impedance_of(1480)
    admittance = admittance_of(1.15e-12)
    drive, inject = synthetic_runs(gain, impedance, admittance, reverse=2j * np.pi * FREQ * 1e-15)
    recovered = model.separate(FREQ, drive, inject)
    for value, expected in zip(recovered, (gain, impedance, admittance)):
        assert value == pytest.approx(expected, rel=1e-9, abs=0)
    # the runs in the other order give the same answer
    swapped = model.separate(FREQ, inject, drive)
    for value, expected in zip(swapped, recovered):
        assert value == pytest.approx(expected, rel=1e-9, abs=0)


def test_separation_scales_and_signs():
    gain = model.ota_response(FREQ, **TT_LIKE)
    drive, inject = synthetic_runs(gain, impedance_of(1480), admittance_of(1.15e-12))
    doubled = synthetic_runs(gain, impedance_of(2960), admittance_of(1.15e-12))
    assert model.separate(FREQ, *doubled)[1] == pytest.approx(2 * impedance_of(1480), rel=1e-9)
    assert model.separate(FREQ, *doubled)[0] == pytest.approx(gain, rel=1e-9)
    with pytest.raises(MeasureError, match="sign swapped"):
        model.separate(FREQ, *synthetic_runs(-gain, impedance_of(1480), admittance_of(1.15e-12)))


def test_separation_refuses_runs_that_are_not_independent():
    gain = model.ota_response(FREQ, **TT_LIKE)
    drive, _ = synthetic_runs(gain, impedance_of(1480), admittance_of(1.15e-12))
    with pytest.raises(MeasureError, match="not independent"):
        model.separate(FREQ, drive, tuple(2 * vector for vector in drive))
    with pytest.raises(MeasureError):
        model.separate(FREQ, drive, drive[:3])
    garbled = [vector.copy() for vector in drive]
    garbled[0][40] = np.nan
    with pytest.raises(MeasureError):
        model.separate(FREQ, garbled, drive)


# FIT
def fitted(a0, fp1, fz, fp2, rout=1480.0, cin=1.15e-12, load=20e3, swap_current=False):
    """fit_ota on synthetic runs of an OTA whose output drives load from rout."""
    gain = model.ota_response(FREQ, a0, fp1, fp2, fz)
    drive, inject = synthetic_runs(gain, np.full(FREQ.size, rout, dtype=complex), admittance_of(cin))
    # the drive run's output current is the one that its load takes
    vsum = drive[1]
    iod = -gain * vsum / (rout + load)
    vod = load * iod
    drive = (vod, vsum, iod, admittance_of(cin) * vsum)
    if swap_current:
        drive = (drive[0], drive[1], -drive[2], drive[3])
        inject = (inject[0], inject[1], -inject[2], inject[3])
    return model.fit_ota(FREQ, drive, inject)


def assert_on_grid(value, expected):
    assert expected / GRID_STEP <= value <= expected * GRID_STEP


# A zero just below its pole nearly cancels it, so pairs of the same ratio fit almost equally well
# and the grid need not land next to the true pair. These cases are listed misses, and the next
# test checks their response.
NEAR_CANCEL = "zero and pole nearly cancel, and the grid lands on another pair of about the same ratio"
AMBIGUOUS = [(11200, 3.2e3, 33e6, 38e6), (4700, 5.4e3, math.inf, 1e15)]


@pytest.mark.parametrize("a0, fp1, fz, fp2", [(9200, 3.85e3, 45e6, 67e6), (15000, 3.4e3, 47e6, 100e6),
                                              (3800, 9.3e3, 42e6, 56e6), (5000, 4e3, 10e6, 30e6)]
                         + [pytest.param(*case, marks=pytest.mark.xfail(strict=True, reason=NEAR_CANCEL))
                            for case in AMBIGUOUS])
def test_fit_known_answer(a0, fp1, fz, fp2):
    fit = fitted(a0, fp1, fz, fp2)
    assert fit["a0"] == pytest.approx(a0, rel=1e-3)
    assert fit["loaded"] == pytest.approx(a0 / (1 + 1480 / 20e3), rel=1e-3)
    assert fit["rout"] == pytest.approx(1480, rel=1e-9)
    assert fit["cin"] == pytest.approx(1.15e-12, rel=1e-6, abs=0)
    assert fit["fp1"] == pytest.approx(fp1, rel=0.01)
    if math.isinf(fz):
        assert fit["fz"] >= 1e10
    else:
        assert_on_grid(fit["fz"], fz)
    assert_on_grid(fit["fp2"], fp2)


def test_output_resistance_and_input_capacitance_are_read_at_the_noise_gain():
    gain = model.ota_response(FREQ, **TT_LIKE)
    impedance = 1480 * (1 + FREQ / 1e8) + 0j
    admittance = 2j * np.pi * FREQ * 1.15e-12 * (1 + FREQ / 1e8)
    fit = model.fit_ota(FREQ, *synthetic_runs(gain, impedance, admittance))
    at = model.crossing(FREQ, gain, model.NOISE_GAIN)
    assert 6e6 < at < 9e6
    assert fit["rout"] == pytest.approx(1480 * (1 + at / 1e8), rel=1e-4)
    assert fit["cin"] == pytest.approx(1.15e-12 * (1 + at / 1e8), rel=1e-4, abs=0)


@pytest.mark.parametrize("a0, fp1, fz, fp2", AMBIGUOUS)
def test_fit_of_a_near_cancelling_pair_keeps_the_response(a0, fp1, fz, fp2):
    fit = fitted(a0, fp1, fz, fp2)
    gain = model.ota_response(FREQ, a0, fp1, fp2, fz)
    band = (FREQ >= model.crossing(FREQ, gain, 5.0)) & (FREQ <= model.crossing(FREQ, gain, 1.0))
    response = model.ota_response(FREQ[band], fit["a0"], fit["fp1"], fit["fp2"], fit["fz"])
    assert np.max(np.abs(response / gain[band] - 1)) < 0.02
    assert fit["fp1"] == pytest.approx(fp1, rel=0.01)


def test_fit_catches_a_doubled_dominant_pole():
    fit = fitted(9200, 2 * 3.85e3, 45e6, 67e6)
    assert fit["fp1"] == pytest.approx(2 * 3.85e3, rel=0.01)
    assert fit["fp1"] != pytest.approx(3.85e3, rel=0.1)


def test_fit_refuses_a_swapped_output_current():
    with pytest.raises(MeasureError, match="current sign swapped"):
        fitted(9200, 3.85e3, 45e6, 67e6, swap_current=True)


def test_fit_refuses_a_swapped_input_current():
    gain = model.ota_response(FREQ, **TT_LIKE)
    drive, inject = synthetic_runs(gain, impedance_of(1480), -admittance_of(1.15e-12))
    with pytest.raises(MeasureError, match="input current sign swapped"):
        model.fit_ota(FREQ, drive, inject)


def test_fit_needs_the_gain_to_fall_through_one():
    freq = np.logspace(1, 7, 121)
    gain = model.ota_response(freq, **TT_LIKE)
    runs = synthetic_runs(gain, impedance_of(1480, freq), admittance_of(1.15e-12, freq), freq=freq)
    with pytest.raises(MeasureError, match="does not fall"):
        model.fit_ota(freq, *runs)


def test_zero_pole_grid_in_either_order():
    gain = model.ota_response(FREQ, **TT_LIKE)
    low, high = 7e6, 40e6
    forward = model.fit_zero_pole(FREQ, gain, TT_LIKE["a0"], TT_LIKE["fp1"], low, high)
    backward = model.fit_zero_pole(FREQ, gain, TT_LIKE["a0"], TT_LIKE["fp1"], low, high,
                                   grid=model.ZERO_POLE_GRID[::-1])
    assert forward == backward
    assert_on_grid(forward[0], TT_LIKE["fz"])
    assert_on_grid(forward[1], TT_LIKE["fp2"])


def test_zero_pole_fit_needs_points_in_its_band():
    gain = model.ota_response(FREQ, **TT_LIKE)
    with pytest.raises(MeasureError, match="fewer than 5"):
        model.fit_zero_pole(FREQ, gain, TT_LIKE["a0"], TT_LIKE["fp1"], 7e6, 9e6)


def test_ota_gain_sign():
    gain = two_pole(8000, 5e3, 23e6)
    vsum = np.full(FREQ.size, 1e-3, dtype=complex)
    vod = -gain * vsum
    assert model.ota_gain(FREQ, vod, vsum) == pytest.approx(gain)
    with pytest.raises(MeasureError, match="sign swapped"):
        model.ota_gain(FREQ, -vod, vsum)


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


def test_error_is_unsigned_and_relative_to_the_transistors():
    assert model.error_pct(1.05, 1.0) == pytest.approx(5.0)
    assert model.error_pct(0.95, 1.0) == pytest.approx(5.0)
    assert model.error_pct(1.0, 0.5) == pytest.approx(100.0)
    assert model.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model.error_pct(1.0, 1.1) == pytest.approx(100 / 11)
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


FITTED_CARD = {"fz": "10meg", "fp2": "30meg", "gmo": "833.333u", "cin": "1.2p"}


@pytest.fixture(scope="session")
def model_runs(tmp_path_factory, osdi):
    base = tmp_path_factory.mktemp("model")
    return {"total": model_run(base / "total", osdi),
            "quiet": model_run(base / "quiet", osdi, vn=0, fc=0),
            "unit": model_run(base / "unit", osdi, vn=model.UNIT_NOISE, fc=0),
            "fitted": model_run(base / "fitted", osdi, **FITTED_CARD)}


def test_model_card_comes_back_from_its_own_loop(model_runs):
    fit = model.fit_ota(*model.core_runs(model_runs["fitted"]))
    assert fit["a0"] == pytest.approx(5000, rel=1e-3)
    assert fit["fp1"] == pytest.approx(4e3, rel=0.01)
    assert_on_grid(fit["fz"], 10e6)
    assert_on_grid(fit["fp2"], 30e6)
    assert fit["rout"] == pytest.approx(1200, rel=1e-4)
    assert fit["cin"] == pytest.approx(1.2e-12, rel=1e-3, abs=0)


def test_fitted_card_gives_the_fit_back(model_runs, osdi, tmp_path):
    fit = model.fit_ota(*model.core_runs(model_runs["fitted"]))
    card = model.model_card(fit, 1e-3)
    run = model_run(tmp_path / "again", osdi, **{name: f"{value:.9g}" for name, value in card.items()})
    again = model.fit_ota(*model.core_runs(run))
    for name in ("a0", "fp1", "rout", "cin"):
        assert again[name] == pytest.approx(fit[name], rel=1e-3, abs=0)
    assert (again["fz"], again["fp2"]) == (fit["fz"], fit["fp2"])


def test_model_output_resistance_is_one_over_gmo(model_runs):
    freq, drive, inject = model.core_runs(model_runs["total"])
    gain, impedance, admittance = model.separate(freq, drive, inject)
    assert impedance == pytest.approx(np.full(freq.size, 10.0), rel=1e-4)
    assert gain == pytest.approx(model.ota_response(freq, 5000, 4e3, 20e6), rel=1e-3)
    assert np.max(np.abs(admittance)) < 1e-15


def test_truncated_injection_file_fails(model_runs, tmp_path):
    (tmp_path / "ac.raw").write_bytes((model_runs["fitted"] / "ac.raw").read_bytes())
    blob = (model_runs["fitted"] / "inject.raw").read_bytes()
    (tmp_path / "inject.raw").write_bytes(blob[: len(blob) * 2 // 3])
    with pytest.raises(raw.RawFileError):
        model.core_runs(tmp_path)


def test_runs_of_different_sweeps_fail(model_runs, tmp_path):
    (tmp_path / "ac.raw").write_bytes((model_runs["fitted"] / "ac.raw").read_bytes())
    text = (CASES / "model_loop.sp").read_text().replace("ac dec 20 10 1g", "ac dec 10 10 1g")
    (tmp_path / "sweep.sp").write_text(text)
    os.symlink(model_runs["fitted"] / "okeba_ota.osdi", tmp_path / "okeba_ota.osdi")
    shutil.copy(tmp_path / "ac.raw", tmp_path / "kept.raw")
    run_deck(tmp_path / "sweep.sp", tmp_path, ["inject.raw"])
    shutil.copy(tmp_path / "kept.raw", tmp_path / "ac.raw")
    with pytest.raises(MeasureError, match="different frequencies"):
        model.core_runs(tmp_path)


def test_model_offset_comes_back(model_runs):
    point = model._op_point(model_runs["total"])
    vos = model.input_offset(point["v(outn)"] - point["v(outp)"], point["v(sump)"] - point["v(sumn)"],
                             5000)
    assert vos == pytest.approx(1e-3, rel=0.01)


def test_model_closed_loop_corner(model_runs):
    freq = np.logspace(4, 8, 4001)
    s = 2j * np.pi * freq
    feedback = 20e3 / (1 + s * 20e3 * 7.4e-12)
    ota = model.ota_response(freq, 5000, 4e3, 20e6)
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
    assert "holds no okeba_core, okeba_bias, okeba_fbnet, okeba_mfb" in result.stderr


LEAVES = """* extracted
.subckt okeba_core a b
C1 a b 1f
.ends okeba_core
.subckt okeba_bias a
C1 a 0 2f
.ends okeba_bias
.subckt okeba_fbnet a
C1 a 0 3f
.ends okeba_fbnet
.subckt okeba_mfb a
C1 a 0 4f
.ends okeba_mfb
"""


def test_netlist_splits_into_the_core_and_the_other_leaves(tmp_path):
    # signoff's own netlist of the run folder is the input, and it must stay as it was
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LEAVES)
    paths = model.split_netlist(netlist, tmp_path)
    assert netlist.read_text() == LEAVES
    core = Path(paths["cells.spice"]).read_text()
    leaves = Path(paths["leaves.spice"]).read_text()
    assert ".subckt okeba_core a b" in core and "okeba_bias" not in core.split("\n", 1)[1]
    for name in ("okeba_bias", "okeba_fbnet", "okeba_mfb"):
        assert f".subckt {name} a" in leaves and f".ends {name}" in leaves
    assert ".subckt okeba_core" not in leaves


@pytest.mark.parametrize("text, message", [
    (LEAVES.replace(".ends okeba_mfb\n", ""), "has no .ends"),
    (LEAVES.replace(".ends okeba_core\n", ""), "inside .subckt okeba_core"),
    (LEAVES.replace("okeba_fbnet", "okeba_other"), "holds no okeba_fbnet"),
])
def test_a_broken_netlist_is_refused_before_a_run(tmp_path, text, message):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(text)
    with pytest.raises(model.SimulationError, match=message):
        model.split_netlist(netlist, tmp_path)


def test_command_refuses_a_stale_model(tmp_path):
    root = tmp_path / "root"
    (root / "model").mkdir(parents=True)
    (root / "build" / "model").mkdir(parents=True)
    (root / "model" / "okeba_ota.va").write_text("// edited\n")
    (root / "build" / "model" / "okeba_ota.va").write_text("// built\n")
    (root / model.MODEL_BUILD).write_text("")
    with pytest.raises(model.SimulationError, match="another"):
        model.fit_corner(str(tmp_path / "run"), "tt", root=str(root))


# CORE DECK
def subcircuit(path, name):
    lines = spice.statements(path, title=True)
    start = next(index for index, line in enumerate(lines)
                 if line.lower().split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start:end + 1]


def test_core_deck_holds_the_stage_with_probes():
    """The probed stage of bench/model/core.sp is okeba.spice once its four probes are closed."""
    stage = subcircuit(ROOT / "circuit" / "okeba.spice", "okeba")
    probed = subcircuit(ROOT / model.CORE_DECK, "okeba_probed")
    probes = {"vprbp corep outp dc 0", "vprbn coren outn dc 0",
              "vprbsp sump coresump dc 0", "vprbsn sumn coresumn dc 0"}
    assert probes <= {line.lower() for line in probed}
    closed = {"corep": "outp", "coren": "outn", "coresump": "sump", "coresumn": "sumn"}
    copy = [" ".join(closed.get(word, word) for word in line.lower().split())
            for line in probed[1:-1] if line.lower() not in probes]
    assert sorted(copy) == sorted(line.lower() for line in stage[1:-1])
    assert probed[0].split()[2:] == stage[0].split()[2:]


# CHAIN DECK
def test_chain_deck_assembles_the_channel():
    """Every element of okeba_channel is in bench/model/chain.sp once the loop probes are closed."""
    channel = spice.statements(ROOT / "circuit" / "okeba_channel.spice", title=True)
    assert channel[0].split()[:2] == [".subckt", "okeba_channel"] and channel[-1].startswith(".ends")
    closed = {"vss": "0", "outp_l": "outp", "outn_l": "outn"}
    deck = {" ".join(closed.get(word, word) for word in line.split())
            for line in spice.statements(ROOT / model.CHAIN_DECK, title=True)}
    missing = [line for line in channel[1:-1]
               if " ".join(closed.get(word, word) for word in line.split()) not in deck]
    assert not missing
    assert "vprbp outp outp dc 0 ac 0" in deck and "vprbn outn outn dc 0 ac 0" in deck


# CHAIN MEASUREMENTS
TT_CARD = {"a0": 9185.24, "fp1": 3847.1, "fp2": 66.8344e6, "fz": 44.6684e6,     # tests/cases/model_chain.sp
           "rout": 1 / 1.08673e-3, "cin": 1.15694e-12}
CHAIN_PARTS = {"rs": 2e3, "cs": 1e-12, "rin": 3e3, "rf": 20e3, "cf": 7.28e-12,
               "r1": 15e3, "r2": 15e3, "r3": 15e3, "c1": 16.38e-12, "c2": 3.64e-12,
               "cl": 2.25e-12, "rl": 20e3}


def one_pole_loop(freq, t0, pole):
    return t0 / (1 + 1j * freq / pole)


def test_crossover_known_answer():
    freq = np.logspace(1, 9, 401)
    loop_gain = one_pole_loop(freq, 1e4, 2e3)
    assert measure.crossover(freq, loop_gain) == pytest.approx(2e3 * math.sqrt(1e8 - 1), rel=1e-4)
    assert measure.crossover(freq, 2 * loop_gain) == pytest.approx(4e7, rel=1e-4)
    second = loop_gain / (1 + 1j * freq / 20e6)
    expected = 20e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert measure.crossover(freq, second) == pytest.approx(expected, rel=1e-3)


def test_crossover_takes_the_last_fall_through_0_db():
    freq = np.logspace(1, 9, 401)
    loop_gain = one_pole_loop(freq, 1e4, 2e3)
    bump = 1 + 9 * np.exp(-(np.log10(freq / 1e8) / 0.1) ** 2)
    # |T| falls through 1 at 20 MHz, rises to 2 at 100 MHz and falls for good near 120 MHz
    assert measure.crossing(freq, loop_gain * bump, 1.0) == pytest.approx(2e7, rel=1e-3)
    assert 110e6 < measure.crossover(freq, loop_gain * bump) < 130e6


def test_crossover_refuses_what_it_cannot_decide():
    freq = np.logspace(1, 9, 401)
    loop_gain = one_pole_loop(freq, 1e4, 2e3)
    with pytest.raises(MeasureError, match="positive"):
        measure.crossover(freq, -loop_gain)
    with pytest.raises(MeasureError, match="end of the sweep"):
        measure.crossover(freq[:200], loop_gain[:200])
    with pytest.raises(MeasureError, match="no loop gain"):
        measure.crossover(freq, loop_gain / 1e5)
    garbled = loop_gain.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        measure.crossover(freq, garbled)


def test_noninverting_gain_sign():
    freq = np.logspace(1, 8, 141)
    response = 4 / (1 + 1j * freq / 1e6)
    assert measure.noninverting_gain(freq, response) == pytest.approx(4.0, rel=1e-6)
    with pytest.raises(MeasureError, match="sign swapped"):
        measure.noninverting_gain(freq, -response)


def chain_by_hand(freq, a0, fp1, fp2, fz=math.inf, rout=0.0, cin=0.0, parts=CHAIN_PARTS):
    """DM half circuit of the ideal-passive chain: response and biquad loop gain.

    Each OTA half is -A times its summing node behind rout, with cin from its input to ground.
    The loop gain is the return ratio of the biquad OTA, A vbsum with its source set to 1.
    """
    p = parts
    response, loop_gain = [], []
    for f, gain in zip(freq, model.ota_response(freq, a0, fp1, fp2, fz)):
        s = 2j * math.pi * f
        gf = 1 / p["rf"] + s * p["cf"]
        g1, g2, g3, gc2 = 1 / p["r1"], 1 / p["r2"], 1 / p["r3"], s * p["c2"]
        go = 1 / rout if rout else 1e9
        gin = s * cin
        # unknowns vin, vsum, vmid, vx, vbsum, vout
        nodes = np.array([
            [1 / p["rs"] + s * p["cs"] + 1 / p["rin"], -1 / p["rin"], 0, 0, 0, 0],
            [-1 / p["rin"], 1 / p["rin"] + gf + gin, -gf, 0, 0, 0],
            [0, go * gain - gf, go + gf + g1, -g1, 0, 0],
            [0, 0, -g1, g1 + g2 + g3 + 2 * s * p["c1"], -g3, -g2],
            [0, 0, 0, -g3, g3 + gc2 + gin, -gc2],
            [0, 0, 0, -g2, go * gain - gc2, go + g2 + gc2 + s * p["cl"] + 1 / p["rl"]]])
        vin, vsum, vmid, vx, vbsum, vout = np.linalg.solve(nodes, [1 / p["rs"], 0, 0, 0, 0, 0])
        response.append(vout)
        # the biquad OTA's source is set to 1 and left out of the last row
        broken = nodes.copy()
        broken[5, 4] = -gc2
        loop_gain.append(gain * np.linalg.solve(broken, [0, 0, 0, 0, 0, go])[4])
    return np.array(response), np.array(loop_gain)


def by_hand(card):
    freq = np.logspace(1, 9, 16001)
    response, loop_gain = chain_by_hand(freq, **card)
    corner = freq[np.nonzero(np.abs(response) < abs(response[0]) / math.sqrt(2))[0][0]]
    return corner, measure.crossover(freq, loop_gain)


def test_chain_by_hand_is_a_third_order_low_pass():
    ideal = {"a0": 1e9, "fp1": 1e6, "fp2": 1e15, "rout": 1.0}
    freq = np.array([10.0, 1e5, 1e8])
    response, loop_gain = chain_by_hand(freq, **ideal)
    assert response[0] == pytest.approx(4.0, rel=1e-4)
    assert 1e-6 < abs(response[2]) < 1e-5
    assert loop_gain[0].real == pytest.approx(0.5 * 1e9, rel=1e-3)
    freq = np.logspace(5, 7, 2001)
    response, _ = chain_by_hand(freq, **ideal)
    corner = freq[np.nonzero(np.abs(response) < 4 / math.sqrt(2))[0][0]]
    assert 0.9e6 < corner < 1.05e6


def chain_run(folder, osdi, **params):
    folder.mkdir()
    os.symlink(osdi, folder / "okeba_ota.osdi")
    run_with_params(CASES / "model_chain.sp", folder, model.CHAIN_RUNS, **params)
    return folder


@pytest.fixture(scope="session")
def chain_runs(tmp_path_factory, osdi):
    base = tmp_path_factory.mktemp("chain")
    return {"nominal": chain_run(base / "nominal", osdi),
            "gbw_half": chain_run(base / "gbw_half", osdi, fp1=TT_CARD["fp1"] / 2),
            "offset_30mv": chain_run(base / "offset_30mv", osdi, vos="30m"),
            "offset_50mv": chain_run(base / "offset_50mv", osdi, vos="50m")}


def test_chain_figures_known_answer(chain_runs):
    corner, crossover = by_hand(TT_CARD)
    assert model.chain_f3db(chain_runs["nominal"]) == pytest.approx(corner, rel=0.005)
    assert model.biquad_crossover(chain_runs["nominal"]) == pytest.approx(crossover, rel=0.01)
    assert 15e6 < crossover < 30e6


def test_model_with_half_the_gbw_fails_the_crossover_row(chain_runs):
    corner, crossover = by_hand(TT_CARD)
    assert model.error_pct(model.biquad_crossover(chain_runs["nominal"]), crossover) < 10
    assert model.error_pct(model.biquad_crossover(chain_runs["gbw_half"]), crossover) > 10
    half_corner, half_crossover = by_hand({**TT_CARD, "fp1": TT_CARD["fp1"] / 2})
    assert model.biquad_crossover(chain_runs["gbw_half"]) == pytest.approx(half_crossover, rel=0.01)
    assert model.chain_f3db(chain_runs["gbw_half"]) == pytest.approx(half_corner, rel=0.005)


def test_chain_f3db_refuses_an_inverting_chain(chain_runs, monkeypatch):
    read = raw.read_ac

    def crossed(path):
        plot = read(path)
        plot.data["v(outp_l)"], plot.data["v(outn_l)"] = plot.data["v(outn_l)"], plot.data["v(outp_l)"]
        return plot

    monkeypatch.setattr(model.raw, "read_ac", crossed)
    with pytest.raises(MeasureError, match="sign swapped"):
        model.chain_f3db(chain_runs["nominal"])


def test_chain_operating_point_band(chain_runs):
    # Each OTA's offset appears five times over at the stage outputs, 75 and 125 mV each side.
    model.chain_operating_point(chain_runs["nominal"])
    model.chain_operating_point(chain_runs["offset_30mv"])
    with pytest.raises(MeasureError, match="from VDD/2"):
        model.chain_operating_point(chain_runs["offset_50mv"])


@pytest.mark.parametrize("name, read", [("chain.raw", model.chain_f3db),
                                        ("loop_dm_v.raw", model.biquad_crossover),
                                        ("loop_dm_i.raw", model.biquad_crossover),
                                        ("op.raw", model.chain_operating_point)])
def test_truncated_chain_file_fails(chain_runs, tmp_path, name, read):
    for path in chain_runs["nominal"].iterdir():
        if path.suffix == ".raw":
            blob = path.read_bytes()
            (tmp_path / path.name).write_bytes(blob[: len(blob) * 2 // 3] if path.name == name else blob)
    with pytest.raises(raw.RawFileError):
        read(tmp_path)
