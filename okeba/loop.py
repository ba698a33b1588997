import os

import numpy as np

from okeba import raw
from okeba.measure import MeasureError

MODES = ("dm", "cm")
VECTORS = ("v(outp)", "v(outn)", "v(outp_l)", "v(outn_l)", "i(vprbp)", "i(vprbn)")

# the same six in the chain, where the stage's probes sit on its mid nets
STAGE_VECTORS = ("v(midp)", "v(midn)", "v(midp_l)", "v(midn_l)", "i(vprbmp)", "i(vprbmn)")


def run_file(mode, injection, suffix=""):
    """Raw file name of one probe run, injection being "v" or "i"."""
    return f"loop_{mode}_{injection}{suffix}.raw"


def half(plot, mode, positive, negative):
    """Half-circuit quantity of one mode from the p and n vectors."""
    if mode == "dm":
        return (plot[positive] - plot[negative]) / 2
    if mode == "cm":
        return (plot[positive] + plot[negative]) / 2
    raise ValueError(f"mode must be 'dm' or 'cm', not {mode!r}")


def tian(vx, vy, current):
    """Loop gain from the voltage-run Vx, Vy and the current-run probe current."""
    # Tv = -Vx/Vy and Ti = (1 - I)/I give T = (Tv Ti - 1)/(Tv + Ti + 2), after Middlebrook,
    # "Measurement of loop gain in feedback systems" (Int. J. Electronics, 1975), and Tian et al.,
    # "Striving for small-signal stability" (IEEE Circuits and Devices Magazine, 2001). It is
    # multiplied out here so that it stays finite for an ideal driver (I = 0) or an open load (Vy = 0).
    vx, vy, current = (np.asarray(value, dtype=complex) for value in (vx, vy, current))
    denominator = vy * (1 + current) - vx * current
    if np.any(denominator == 0):
        raise MeasureError("loop gain is undefined (zero denominator)")
    return (-vx * (1 - current) - current * vy) / denominator


def _read_run(folder, mode, injection, suffix, vectors=VECTORS):
    path = os.path.join(folder, run_file(mode, injection, suffix))
    plot = raw.read_ac(path)
    missing = [name for name in ("frequency",) + tuple(vectors) if name not in plot]
    if missing:
        raise MeasureError(f"{path}: vectors not saved: {', '.join(missing)}")
    return plot


def _check_probe(plot, mode, expected, vectors=VECTORS):
    # the probe voltages tell which alter settings were active in a run
    drive_p, drive_n, load_p, load_n = vectors[:4]
    probe_p = plot[drive_p] - plot[load_p]
    probe_n = plot[drive_n] - plot[load_n]
    sign = -1 if mode == "dm" else 1
    drive = (probe_p + sign * probe_n) / 2
    leak = (probe_p - sign * probe_n) / 2
    size = 1e-6 + 1e-9 * np.max(np.abs(plot[drive_p]) + np.abs(plot[drive_n]))
    if np.max(np.abs(drive - expected)) > size or np.max(np.abs(leak)) > size:
        kind = "voltage" if expected else "current"
        raise MeasureError(f"{plot.path}: probe voltages do not match the {mode.upper()} {kind} run")


def loop_gain(folder, mode, suffix="", vectors=VECTORS):
    """Frequency and loop gain T of one mode from its two probe runs in folder.

    A bench that probes the loop at several points writes one set of four files a point, each
    name ending in its own suffix (loop_dm_v_-50.raw for suffix "_-50"). vectors names the driven
    outputs, their loads and the two probe currents, in the order of VECTORS.
    """
    # Every other AC source of the testbench must stay at ac 0, because the probe currents and
    # voltages are taken as the whole response to the one probe that is switched on.
    if len(vectors) != len(VECTORS):
        raise ValueError(f"vectors must name {len(VECTORS)} vectors, not {len(vectors)}")
    voltage_run = _read_run(folder, mode, "v", suffix, vectors)
    current_run = _read_run(folder, mode, "i", suffix, vectors)
    freq = voltage_run["frequency"]
    if freq.shape != current_run["frequency"].shape or not np.allclose(
            freq, current_run["frequency"], rtol=1e-9, atol=0):
        raise MeasureError(f"{mode.upper()} voltage and current runs have different sweeps")
    _check_probe(voltage_run, mode, 1.0, vectors)
    _check_probe(current_run, mode, 0.0, vectors)

    drive_p, drive_n, load_p, load_n, probe_p, probe_n = vectors
    vx = half(voltage_run, mode, drive_p, drive_n)
    vy = half(voltage_run, mode, load_p, load_n)
    current = half(current_run, mode, probe_p, probe_n)
    return freq, tian(vx, vy, current)
