"""Loop gain of the fully differential amplifier from a pair of Tian probes.

The probes break the loop at both OTA outputs. The OTA drives outp and outn,
and everything else (feedback network, load) connects to outp_l and outn_l.
Every probe is zero at DC, so the bias point is not disturbed, and every other
AC source in the testbench must be left at ac 0.

    * LOOP PROBES
    vprbp outp outp_l dc 0 ac 0
    vprbn outn outn_l dc 0 ac 0
    iprbp 0 outp dc 0 ac 0
    iprbn 0 outn dc 0 ac 0

The four runs switch the probe AC values with alter inside one .control block
(the sweep may be changed, but it must be the same in all four runs):

    set filetype=binary
    * DM, voltage injection
    alter @vprbp[acmag] = 1
    alter @vprbn[acmag] = -1
    ac dec 50 10 10g
    write loop_dm_v.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)
    * DM, current injection
    alter @vprbp[acmag] = 0
    alter @vprbn[acmag] = 0
    alter @iprbp[acmag] = 1
    alter @iprbn[acmag] = -1
    ac dec 50 10 10g
    write loop_dm_i.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)
    * CM, voltage injection
    alter @iprbp[acmag] = 0
    alter @iprbn[acmag] = 0
    alter @vprbp[acmag] = 1
    alter @vprbn[acmag] = 1
    ac dec 50 10 10g
    write loop_cm_v.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)
    * CM, current injection
    alter @vprbp[acmag] = 0
    alter @vprbn[acmag] = 0
    alter @iprbp[acmag] = 1
    alter @iprbn[acmag] = 1
    ac dec 50 10 10g
    write loop_cm_i.raw v(outp) v(outn) v(outp_l) v(outn_l) i(vprbp) i(vprbn)

Each mode is reduced to its half circuit, (p - n)/2 for DM and (p + n)/2 for
CM. With the voltage run giving Vx = v(out) and Vy = v(out_l), and the current
run giving I = i(vprb) (the current from out to out_l through the probe), the
voltage and current return ratios are Tv = -Vx/Vy and Ti = (1 - I)/I, and the
loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2), after R. D. Middlebrook,
"Measurement of loop gain in feedback systems" (Int. J. Electronics, 1975),
and M. Tian et al., "Striving for small-signal stability" (IEEE Circuits and
Devices Magazine, 2001). T is large, positive and real at low frequency for
negative feedback.
"""

import os

import numpy as np

from okeba import raw
from okeba.measure import MeasureError

MODES = ("dm", "cm")
VECTORS = ("v(outp)", "v(outn)", "v(outp_l)", "v(outn_l)", "i(vprbp)", "i(vprbn)")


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
    """Loop gain from the voltage-run Vx, Vy and the current-run probe current.

    The form is (Tv Ti - 1)/(Tv + Ti + 2) multiplied out, so it stays finite
    for an ideal driver (current = 0) or an open load (vy = 0 at one point).
    """
    vx, vy, current = (np.asarray(value, dtype=complex) for value in (vx, vy, current))
    denominator = vy * (1 + current) - vx * current
    if np.any(denominator == 0):
        raise MeasureError("loop gain is undefined (zero denominator)")
    return (-vx * (1 - current) - current * vy) / denominator


def _read_run(folder, mode, injection, suffix):
    path = os.path.join(folder, run_file(mode, injection, suffix))
    plot = raw.read_ac(path)
    missing = [name for name in ("frequency",) + VECTORS if name not in plot]
    if missing:
        raise MeasureError(f"{path}: vectors not saved: {', '.join(missing)}")
    return plot


def _check_probe(plot, mode, expected):
    # the probe voltages tell which alter settings were active in a run
    probe_p = plot["v(outp)"] - plot["v(outp_l)"]
    probe_n = plot["v(outn)"] - plot["v(outn_l)"]
    sign = -1 if mode == "dm" else 1
    drive = (probe_p + sign * probe_n) / 2
    leak = (probe_p - sign * probe_n) / 2
    size = 1e-6 + 1e-9 * np.max(np.abs(plot["v(outp)"]) + np.abs(plot["v(outn)"]))
    if np.max(np.abs(drive - expected)) > size or np.max(np.abs(leak)) > size:
        kind = "voltage" if expected else "current"
        raise MeasureError(f"{plot.path}: probe voltages do not match the {mode.upper()} {kind} run")


def loop_gain(folder, mode, suffix=""):
    """Frequency and loop gain T of one mode from its two probe runs in folder.

    A bench that probes the loop at several points writes one set of four files a point,
    each name ending in its own suffix (loop_dm_v_-50.raw for suffix "_-50").
    """
    voltage_run = _read_run(folder, mode, "v", suffix)
    current_run = _read_run(folder, mode, "i", suffix)
    freq = voltage_run["frequency"]
    if freq.shape != current_run["frequency"].shape or not np.allclose(
            freq, current_run["frequency"], rtol=1e-9, atol=0):
        raise MeasureError(f"{mode.upper()} voltage and current runs have different sweeps")
    _check_probe(voltage_run, mode, 1.0)
    _check_probe(current_run, mode, 0.0)

    vx = half(voltage_run, mode, "v(outp)", "v(outn)")
    vy = half(voltage_run, mode, "v(outp_l)", "v(outn_l)")
    current = half(current_run, mode, "i(vprbp)", "i(vprbn)")
    return freq, tian(vx, vy, current)
