import argparse
import filecmp
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from okeba import loop, raw
from okeba.measure import (MeasureError, _sweep, _vector, crossing, crossover, db, f3db, interp_loglog,
                           lf_gain, noninverting_gain)
from okeba.post import ac_figures

NOISE_GAIN = 5.0          # 1 + Rf / (Rs + Rin), near the loop's crossover
GAIN_AT = 10.0            # Hz
NOISE_LOW = 1e3           # Hz, flicker point of the noise fit
NOISE_SPOT = 100e3        # Hz, white point of the noise fit and the noise row's frequency
UNIT_NOISE = 1e-9         # V/rtHz, input noise of the calibration run
FIT_PASSES = 3            # dominant pole set again against the zero and second pole
# Zero and second pole, log-spaced at 40 a decade from 1 MHz, with 1e12 Hz standing for none
ZERO_POLE_GRID = np.append(np.logspace(6, 10, 161), 1e12)

MODEL_SOURCE = "model/okeba_ota.va"
MODEL_BUILD = "build/model/okeba_ota.osdi"
MODEL_BUILT_FROM = "build/model/okeba_ota.va"
CORE_DECK = "bench/model/core.sp"
STAGE_DECK = "bench/model/stage.sp"
CHAIN_DECK = "bench/model/chain.sp"
CHAIN_CORES = {"core": "bench/model/transistor_core.spice", "model": "bench/model/ota_core.spice"}
CORE_CELL = "okeba_core"
LEAF_CELLS = ("okeba_bias", "okeba_fbnet", "okeba_mfb")
CHAIN_RUNS = ["op.raw", "chain.raw", "loop_dm_v.raw", "loop_dm_i.raw"]
CHAIN_OP_BAND = 0.1       # V, stage and biquad outputs against VDD/2 before the AC runs count
NGSPICE_FAILED = re.compile(r"^\s*Error\b|simulation\(s\) aborted|Timestep too small", re.M)


class SimulationError(RuntimeError):
    pass


# FIT
def ota_gain(freq, vod, vsum):
    """Loaded gain -vod/vsum of the core half, which is non-inverting from its own input."""
    vsum = np.asarray(vsum, dtype=complex)
    if np.any(vsum == 0):
        raise MeasureError("summing-node voltage is zero at some point, cannot divide by it")
    gain = -np.asarray(vod, dtype=complex) / vsum
    if gain[0].real <= 0:
        raise MeasureError(
            f"OTA gain at {freq[0]:g} Hz is {gain[0]:.3g}, not positive (output sign swapped?)")
    return gain


def ota_response(freq, a0, fp1, fp2, fz=math.inf):
    """Open-circuit gain of okeba_ota: a0 (1 + s/fz) / ((1 + s/fp1) (1 + s/fp2)), s in Hz."""
    s = 1j * np.asarray(freq, dtype=float)
    return a0 * (1 + s / fz) / ((1 + s / fp1) * (1 + s / fp2))


def value_at(freq, values, at):
    """Complex value at frequency at, linear in log f."""
    freq, values = _sweep(freq, values, "values")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    position = math.log(at)
    return complex(np.interp(position, np.log(freq), values.real),
                   np.interp(position, np.log(freq), values.imag))


def solve_runs(first, second):
    """a and b of y = a x1 + b x2 at each frequency, from two runs given as (y, x1, x2)."""
    (y1, u1, w1), (y2, u2, w2) = first, second
    determinant = u1 * w2 - w1 * u2
    scale = np.abs(u1 * w2) + np.abs(w1 * u2)
    if np.any(scale == 0) or np.any(np.abs(determinant) <= 1e-9 * scale):
        raise MeasureError("the two runs are not independent at some frequency")
    return (y1 * w2 - y2 * w1) / determinant, (u1 * y2 - u2 * y1) / determinant


def separate(freq, drive, inject):
    """Intrinsic gain A, output impedance Z and input admittance Y of the OTA from two AC runs.

    Each run is (vod, vsum, iod, isum). iod is the current from the core into outp less that into
    outn, and isum the current into the core's input from sump less that from sumn. Both runs obey
    vod = -A vsum - Z iod and isum = Y vsum + Yr vod, and the drive run has the source on while the
    injection run drives current into the outputs, so the two are independent. Z is the output
    resistance of each side, because iod counts the current of both sides.
    """
    freq = _vector(np.real(freq), "frequency")
    runs = []
    for name, run in (("drive run", drive), ("injection run", inject)):
        if len(run) != 4:
            raise MeasureError(f"{name}: need vod, vsum, iod and isum")
        runs.append([_sweep(freq, vector, name)[1] for vector in run])
    (vod_1, vsum_1, iod_1, isum_1), (vod_2, vsum_2, iod_2, isum_2) = runs
    gain, impedance = solve_runs((vod_1, vsum_1, iod_1), (vod_2, vsum_2, iod_2))
    admittance, _ = solve_runs((isum_1, vsum_1, vod_1), (isum_2, vsum_2, vod_2))
    gain, impedance = -gain, -impedance
    if gain[0].real <= 0:
        raise MeasureError(f"intrinsic gain at {freq[0]:g} Hz is {gain[0]:.3g}, not positive "
                           "(output sign swapped?)")
    return gain, impedance, admittance


def fit_zero_pole(freq, gain, a0, fp1, low, high, grid=ZERO_POLE_GRID):
    """Zero and second pole that bring the model's gain closest to gain between low and high.

    The error is the sum of abs(log(model / gain))^2, which weighs magnitude and phase alike.
    """
    freq, gain = _sweep(freq, gain, "gain")
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 5:
        raise MeasureError(f"fewer than 5 points between {low:g} and {high:g} Hz")
    freq, gain = freq[band], gain[band]
    s = 1j * freq[None, :]
    grid = np.asarray(grid, dtype=float)[:, None]
    dominant = a0 / (1 + s / fp1) / gain[None, :]
    zeros = 1 + s / grid
    poles = 1 / (1 + s / grid)
    cost = np.empty((grid.size, grid.size))
    for row, zero in enumerate(zeros):
        error = np.log(dominant * zero * poles)
        cost[row] = np.sum(np.abs(error) ** 2, axis=1)
    row, column = np.unravel_index(int(np.argmin(cost)), cost.shape)
    return float(grid[row, 0]), float(grid[column, 0])


def fit_ota(freq, drive, inject, noise_gain=NOISE_GAIN):
    """Fitted parameters of okeba_ota from the drive and injection runs of the stage.

    rout and cin are read where abs(A) falls to the noise gain, near the loop's crossover. a0
    makes the model's loaded gain at GAIN_AT equal the transistors', with the load taken as
    vod / iod of the drive run, and fp1 matches abs(A) at the noise gain. The zero and second
    pole are fitted from there to the unity-gain frequency of A, and fp1 is then set again so
    that the model still matches abs(A) at the noise gain.
    """
    freq = _vector(np.real(freq), "frequency")
    gain, impedance, admittance = separate(freq, drive, inject)
    vod, vsum, iod, _ = drive
    loaded = lf_gain(freq, ota_gain(freq, vod, vsum), at=GAIN_AT)
    index = int(np.argmin(np.abs(np.log(freq / GAIN_AT))))
    if iod[index] == 0:
        raise MeasureError(f"no output current at {freq[index]:g} Hz in the drive run")
    load = complex(vod[index] / iod[index])

    at = crossing(freq, gain, noise_gain)
    unity = crossing(freq, gain, 1.0)
    if at is None or unity is None:
        raise MeasureError(f"intrinsic gain does not fall through {noise_gain:g} and 1 inside the sweep")
    rout = value_at(freq, impedance, at).real
    if not rout > 0:
        raise MeasureError(f"output resistance at {at:g} Hz is {rout:.3g} Ohm, not positive "
                           "(current sign swapped?)")
    cin = value_at(freq, admittance / (2j * math.pi * freq), at).real
    if not cin > 0:
        raise MeasureError(f"input capacitance at {at:g} Hz is {cin:.3g} F, not positive "
                           "(input current sign swapped?)")

    a0 = loaded * abs(1 + rout / load)
    level = interp_loglog(freq, np.abs(gain), at)
    fp1 = level * at / a0
    # The band stops at the unity-gain frequency. Above it the core's feedthrough holds abs(A)
    # near 1 while a higher pole turns its phase, which one zero and one pole cannot follow. A
    # band out to three times that frequency missed the chain's crossover by 20% at ff_cold.
    fz, fp2 = fit_zero_pole(freq, gain, a0, fp1, at, unity)

    # The zero and pole move the model's abs(A) at the noise gain, so fp1 is set again and the
    # grid searched again, a fixed number of times.
    for _ in range(FIT_PASSES):
        ratio = a0 * abs(ota_response(at, 1.0, math.inf, fp2, fz)) / level
        if not ratio > 1:
            raise MeasureError(f"the zero at {fz:g} Hz leaves no room for the dominant pole")
        fp1 = at / math.sqrt(ratio ** 2 - 1)
        fz, fp2 = fit_zero_pole(freq, gain, a0, fp1, at, unity)
    return {"a0": a0, "fp1": fp1, "fz": fz, "fp2": fp2, "rout": rout, "cin": cin, "loaded": loaded}


def model_card(fit, vos):
    """Parameters of okeba_ota from a fit, with gmo as the conductance of each output side."""
    return {"a0": fit["a0"], "fp1": fit["fp1"], "fp2": fit["fp2"], "fz": fit["fz"],
            "gmo": 1 / fit["rout"], "cin": fit["cin"], "vos": vos}


def input_offset(vod, vsum, a0):
    """Input offset of the OTA from its output and input at the operating point."""
    return vod / a0 - vsum


def ota_noise(total, quiet, unit, unit_density=UNIT_NOISE):
    """OTA input noise density from three output densities at one frequency.

    total is the transistor stage, quiet the model with a silent OTA and unit the model with
    unit_density of white input noise, so quiet holds the source and resistor noise.
    """
    if not total > quiet:
        raise MeasureError(f"transistor output noise {total:.3g} is not above the resistors' {quiet:.3g}")
    if not unit > quiet:
        raise MeasureError(f"calibration output noise {unit:.3g} is not above the resistors' {quiet:.3g}")
    return unit_density * math.sqrt((total ** 2 - quiet ** 2) / (unit ** 2 - quiet ** 2))


def fit_flicker(low, white, f_low=NOISE_LOW, f_white=NOISE_SPOT):
    """White density and flicker corner of v^2 = vn^2 (1 + fc / f) through two points."""
    if not 0 < f_low < f_white:
        raise MeasureError(f"noise points {f_low:g} and {f_white:g} Hz are not in order")
    if not 0 < white <= low:
        raise MeasureError(f"input noise {low:.3g} at {f_low:g} Hz is below {white:.3g} at {f_white:g} Hz")
    flicker = (low ** 2 - white ** 2) / (1 / f_low - 1 / f_white)
    white_power = white ** 2 - flicker / f_white
    if white_power <= 0:
        raise MeasureError("the noise at the white point is all flicker")
    return math.sqrt(white_power), flicker / white_power


def error_pct(model, core):
    """Unsigned error of the model's figure in percent of the transistors' figure."""
    if core <= 0:
        raise MeasureError(f"transistor figure {core:g} is not positive")
    return 100.0 * abs(model - core) / core


# CHAIN
def chain_operating_point(folder):
    """Refuse a chain whose stage or biquad outputs are not near VDD/2 at the operating point."""
    path = os.path.join(folder, "op.raw")
    plot = raw.read_plot(path)
    half_supply = float(plot["v(supply)"][0].real) / 2
    for name in ("v(midp)", "v(midn)", "v(outp_l)", "v(outn_l)"):
        offset = float(plot[name][0].real) - half_supply
        if not abs(offset) <= CHAIN_OP_BAND:
            raise MeasureError(f"{path}: {name} is {offset * 1e3:.0f} mV from VDD/2, "
                               "not at the chain's operating point")


def chain_f3db(folder):
    """-3 dB frequency of the chain from the differential source to the biquad outputs."""
    plot = raw.read_ac(os.path.join(folder, "chain.raw"))
    freq = plot["frequency"].real
    source = plot["v(srcp)"] - plot["v(srcn)"]
    if np.any(source == 0):
        raise MeasureError("v(srcp) - v(srcn) is zero at some point, cannot divide by it")
    response = (plot["v(outp_l)"] - plot["v(outn_l)"]) / source
    noninverting_gain(freq, response)
    return f3db(freq, response)


def biquad_crossover(folder):
    """Crossover frequency of the biquad's differential loop, from the Tian probe runs."""
    return crossover(*loop.loop_gain(folder, "dm"))


# RUNS
def _folder_link(folder, name, target):
    path = os.path.join(folder, name)
    if not os.path.exists(target):
        raise SimulationError(f"{target} does not exist")
    os.symlink(os.path.abspath(target), path)


def split_netlist(netlist, folder):
    """Write the corner's netlist as the core alone and the other leaves, each in a file of its own.

    The model takes the core's place, so its runs read the same extracted leaves as the core's. The
    files get names of their own, so that the netlist that signoff left in the folder stays as it was.
    """
    try:
        with open(netlist) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read the netlist {netlist} ({error.strerror})") from None
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if current is not None:
                raise SimulationError(f"{netlist}: .subckt {words[1]} inside .subckt {current}")
            current = words[1].lower()
            cells[current] = []
        if current is not None:
            cells[current].append(line)
        if words and words[0].lower() == ".ends":
            current = None
    if current is not None:
        raise SimulationError(f"{netlist}: .subckt {current} has no .ends")
    missing = [name for name in (CORE_CELL,) + LEAF_CELLS if name not in cells]
    if missing:
        raise SimulationError(f"{netlist} holds no {', '.join(missing)}")
    paths = {}
    for name, members in (("cells.spice", (CORE_CELL,)), ("leaves.spice", LEAF_CELLS)):
        paths[name] = os.path.join(folder, f"extracted_{name}")
        with open(paths[name], "w") as handle:
            handle.write(f"* {', '.join(members)} from {netlist}, written by okeba.model\n")
            for member in members:
                handle.write("\n".join(cells[member]) + "\n")
    return paths


def prepare(folder, deck, links):
    if os.path.exists(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    shutil.copyfile(deck, os.path.join(folder, "run.sp"))
    for name, target in links.items():
        _folder_link(folder, name, target)


def run_ngspice(folder, outputs):
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or NGSPICE_FAILED.search(log):
        raise SimulationError(f"ngspice failed in {folder} (see run.log):\n{log[-1500:]}")
    for name in outputs:
        if not os.path.isfile(os.path.join(folder, name)):
            raise SimulationError(f"ngspice wrote no {name} in {folder}")


def write_card(path, parameters, corner):
    card = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    with open(path, "w") as handle:
        handle.write(f"* okeba_ota fitted to the extracted core at {corner} by okeba.model\n"
                     f".model okeba_ota_fit okeba_ota {card}\n")


def _op_point(folder):
    plot = raw.read_plot(os.path.join(folder, "op.raw"))
    return {name: float(plot[name][0].real) for name in ("v(outp)", "v(outn)", "v(sump)", "v(sumn)")}


def core_runs(folder):
    """Frequency and the (vod, vsum, iod, isum) vectors of the drive and injection runs in folder."""
    runs = []
    for name in ("ac.raw", "inject.raw"):
        plot = raw.read_ac(os.path.join(folder, name))
        runs.append((plot["frequency"].real,
                     (plot["v(outp)"] - plot["v(outn)"], plot["v(sump)"] - plot["v(sumn)"],
                      plot["i(ip)"] - plot["i(in)"], plot["i(isp)"] - plot["i(isn)"])))
    (freq, drive), (freq_inject, inject) = runs
    if freq.shape != freq_inject.shape or not np.allclose(freq, freq_inject, rtol=1e-9):
        raise MeasureError(f"{folder}: ac.raw and inject.raw have different frequencies")
    return freq, drive, inject


def _noise(folder):
    plot = raw.read_noise(os.path.join(folder, "noise.raw"))
    return plot["frequency"].real, plot["onoise_spectrum"].real


def closed_loop_f3db(folder):
    """-3 dB frequency of ac.raw in folder, measured as the ac bench measures it."""
    return dict(ac_figures(folder))["f3db_mhz"] * 1e6


def fit_corner(folder, corner, root="."):
    """Fit the model at one corner and return its figures."""
    for path in (MODEL_BUILD, MODEL_BUILT_FROM):
        if not os.path.isfile(os.path.join(root, path)):
            raise SimulationError(f"{path} is missing; make model builds it")
    if not filecmp.cmp(os.path.join(root, MODEL_SOURCE), os.path.join(root, MODEL_BUILT_FROM),
                       shallow=False):
        raise SimulationError(f"{MODEL_BUILD} was built from another {MODEL_SOURCE}; make model rebuilds it")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    netlists = split_netlist(netlist, folder)
    shared = {"header.spice": header,
              "leaves.spice": netlists["leaves.spice"],
              "circuit": os.path.join(root, "circuit"),
              "bench": os.path.join(root, "bench")}

    # EXTRACTED CORE
    core = os.path.join(folder, "core")
    prepare(core, os.path.join(root, CORE_DECK), {**shared, "cells.spice": netlists["cells.spice"]})
    run_ngspice(core, ["op.raw", "ac.raw", "inject.raw", "noise.raw"])
    fit = fit_ota(*core_runs(core))
    point = _op_point(core)
    vos = input_offset(point["v(outn)"] - point["v(outp)"], point["v(sump)"] - point["v(sumn)"],
                       fit["loaded"])
    f3db_core = closed_loop_f3db(core)
    noise_freq, noise_core = _noise(core)

    # NOISE CALIBRATION
    model_links = {**shared, "okeba_ota.osdi": os.path.join(root, MODEL_BUILD)}
    parameters = model_card(fit, vos)
    spots = {}
    for name, density in (("quiet", 0.0), ("unit", UNIT_NOISE)):
        run = os.path.join(folder, name)
        prepare(run, os.path.join(root, STAGE_DECK), model_links)
        write_card(os.path.join(run, "params.spice"), {**parameters, "vn": density, "fc": 0.0}, corner)
        run_ngspice(run, ["ac.raw", "noise.raw"])
        spots[name] = _noise(run)
    density = {}
    for at in (NOISE_LOW, NOISE_SPOT):
        density[at] = ota_noise(interp_loglog(noise_freq, noise_core, at),
                                interp_loglog(*spots["quiet"], at), interp_loglog(*spots["unit"], at))
    vn, fc = fit_flicker(density[NOISE_LOW], density[NOISE_SPOT])

    # FITTED MODEL
    parameters.update(vn=vn, fc=fc)
    write_card(os.path.join(folder, "params.spice"), parameters, corner)
    run = os.path.join(folder, "model")
    prepare(run, os.path.join(root, STAGE_DECK), model_links)
    shutil.copyfile(os.path.join(folder, "params.spice"), os.path.join(run, "params.spice"))
    run_ngspice(run, ["op.raw", "ac.raw", "noise.raw"])
    f3db_model = closed_loop_f3db(run)
    model_noise = interp_loglog(*_noise(run), NOISE_SPOT)
    core_noise = interp_loglog(noise_freq, noise_core, NOISE_SPOT)

    # CHAIN
    # The deck loads the compiled model in both runs, so the transistor run links it as well.
    chain = {}
    for name, links in (("core", {**model_links, "cells.spice": netlists["cells.spice"]}), ("model", model_links)):
        run = os.path.join(folder, f"chain_{name}")
        prepare(run, os.path.join(root, CHAIN_DECK),
                {**links, "core.spice": os.path.join(root, CHAIN_CORES[name])})
        if name == "model":
            shutil.copyfile(os.path.join(folder, "params.spice"), os.path.join(run, "params.spice"))
        run_ngspice(run, CHAIN_RUNS)
        chain_operating_point(run)
        chain[name] = (biquad_crossover(run), chain_f3db(run))
    (crossover_core, chain_f3db_core), (crossover_model, chain_f3db_model) = chain["core"], chain["model"]

    return [("f3db_error_pct", error_pct(f3db_model, f3db_core)),
            ("f3db_model_mhz", f3db_model / 1e6),
            ("f3db_core_mhz", f3db_core / 1e6),
            ("model_a0_db", db(fit["a0"])),
            ("model_fp1_khz", fit["fp1"] / 1e3),
            ("model_fp2_mhz", fit["fp2"] / 1e6),
            ("model_fz_mhz", fit["fz"] / 1e6),
            ("model_rout_ohm", fit["rout"]),
            ("model_cin_pf", fit["cin"] * 1e12),
            ("model_vos_uv", vos * 1e6),
            ("model_vn_nv", vn * 1e9),
            ("model_fc_khz", fc / 1e3),
            ("vn_out_core_nv", core_noise * 1e9),
            ("vn_out_model_nv", model_noise * 1e9),
            ("chain_crossover_error_pct", error_pct(crossover_model, crossover_core)),
            ("chain_crossover_model_mhz", crossover_model / 1e6),
            ("chain_crossover_core_mhz", crossover_core / 1e6),
            ("chain_f3db_error_pct", error_pct(chain_f3db_model, chain_f3db_core)),
            ("chain_f3db_model_mhz", chain_f3db_model / 1e6),
            ("chain_f3db_core_mhz", chain_f3db_core / 1e6)]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m okeba.model",
        description="Fit the Verilog-A OTA to the extracted core at the sign-off corner, run it in "
                    "the feedback network and in the chain against the transistors, and print the "
                    "figures as 'name = number' lines.")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    if not folder:
        print("okeba.model: error: no run folder (give --dir or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures = fit_corner(os.path.abspath(folder), corner)
        lines = []
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}")
            lines.append(f"{name} = {value:.6g}")
    except (MeasureError, SimulationError, raw.RawFileError, OSError) as error:
        print(f"okeba.model: {corner}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
