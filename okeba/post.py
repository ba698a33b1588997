import argparse
import importlib.util
import math
import os
import sys

import numpy as np

from okeba import loop, raw
from okeba.measure import (MeasureError, NotSettled, attenuation, biquad_fit, butterworth_deviation,
                           corner_frequency, db, f3db, final_mean, fourier, furthest, gain_margin,
                           image_rejection, interp_loglog, inverting_gain, lf_gain, mismatch,
                           noninverting_gain, peaking, phase_margin, rejection, return_difference,
                           second_order, settle_time, step_gain, step_resistance, swing_limits,
                           window_mean, window_pp, working_range, worst)

WINDOW = 1e-6            # dc averaging windows
SETTLED_PP = 1e-3        # largest vod ripple in a dc window
NOISE_SPOT = 100e3
TONE = 100e3             # tran input frequency
FINAL_SUPPLY = 2e-6      # startup window for the final VDD
ICMR_OFFSETS = range(-150, 151, 25)   # mV, the loop of bench/icmr.sp
ICMR_CM_BAND = 0.040     # output common mode against VDD/2
ICMR_GAIN_BAND = 1.0     # dB against the gain at offset 0
ICMR_PHASE_MARGIN = 55.0 # deg, pm_dm and pm_cm
RECOVERY_BAND = 1e-3     # overload recovery, share of the output step
OVERLOAD_BURST_MIN = 1e-6


def _plot(folder, name):
    return raw.read_plot(os.path.join(folder, name))


def _nonzero(values, what):
    if np.any(values == 0):
        raise MeasureError(f"{what} is zero at some point, cannot divide by it")
    return values


# DC
def dc_figures(folder):
    plot = _plot(folder, "dc.raw")
    time = plot["time"]
    vid = plot["v(srcp)"] - plot["v(srcn)"]
    vod = plot["v(outp)"] - plot["v(outn)"]
    vocm = (plot["v(outp)"] + plot["v(outn)"]) / 2
    half_supply = plot["v(vdd)"] / 2
    supply_current = plot["i(vdd)"]

    gain, first, _ = step_gain(time, vid, vod, WINDOW, SETTLED_PP)
    if gain >= 0:
        raise MeasureError(f"dc gain is {gain:.3g}, not inverting (output sign swapped?)")
    vod1 = window_mean(time, vod, *first)
    vocm_err = window_mean(time, vocm, *first) - window_mean(time, half_supply, *first)
    idd = -window_mean(time, supply_current, *first)
    if idd <= 0:
        raise MeasureError(f"supply current i(vdd) gives idd = {idd:.3g} A, not positive")

    return [("vos_mv", vod1 / gain * 1e3),
            ("vocm_err_mv", vocm_err * 1e3),
            ("idd_ua", idd * 1e6),
            ("gain_dc_db", db(gain))]


# AC
def ac_figures(folder):
    plot = raw.read_ac(os.path.join(folder, "ac.raw"))
    freq = plot["frequency"]
    vod = plot["v(outp)"] - plot["v(outn)"]
    vsd = _nonzero(plot["v(srcp)"] - plot["v(srcn)"], "v(srcp) - v(srcn)")
    vsum = _nonzero(plot["v(sump)"] - plot["v(sumn)"], "v(sump) - v(sumn)")

    response = vod / vsd
    gain = inverting_gain(freq, response)
    return [("f3db_mhz", f3db(freq, response) / 1e6),
            ("gain_lf_db", db(gain)),
            ("a0_db", db(lf_gain(freq, vod / vsum, at=10.0)))]


# NOISE
def noise_figures(folder):
    plot = raw.read_noise(os.path.join(folder, "noise.raw"))
    freq = plot["frequency"]
    return [("vn_in_nv", interp_loglog(freq, plot["inoise_spectrum"], NOISE_SPOT) * 1e9),
            ("vn_out_nv", interp_loglog(freq, plot["onoise_spectrum"], NOISE_SPOT) * 1e9)]


# LOOP
def _margin_figures(freq, loop_gain, name):
    """Phase margin, gain margin and least abs(1 + T) of one loop, each figure ending in name."""
    _, (crossing, margin) = phase_margin(freq, loop_gain)
    _, (critical, gain_margin_db) = gain_margin(freq, loop_gain)
    closest, distance = return_difference(freq, loop_gain)
    return [(f"pm_{name}_deg", margin),
            (f"ugf_{name}_mhz", crossing / 1e6),
            (f"t0_{name}_db", db(loop_gain[0])),
            (f"gain_margin_{name}_db", gain_margin_db),
            (f"f180_{name}_mhz", critical / 1e6),
            (f"return_min_{name}", distance),
            (f"f_return_min_{name}_mhz", closest / 1e6)]


def _loop_figures(folder, mode):
    return _margin_figures(*loop.loop_gain(folder, mode), mode)


def loop_dm_figures(folder):
    return _loop_figures(folder, "dm")


def loop_cm_figures(folder):
    return _loop_figures(folder, "cm")


# TRAN
def _harmonic_figures(folder, name, inverting):
    """Gain, HD3 and output swing at the 100 kHz tone, with the sign of the gain checked."""
    plot = _plot(folder, name)
    time = plot["time"]
    output = fourier(time, plot["v(outp)"] - plot["v(outn)"], TONE, periods=2, harmonics=3)
    source = fourier(time, plot["v(srcp)"] - plot["v(srcn)"], TONE, periods=2, harmonics=1)
    if abs(source[0]) < 1e-6:
        raise MeasureError(f"{plot.path}: no 100 kHz tone at v(srcp) - v(srcn)")

    ratio = output[0] / source[0]
    phase = math.degrees(np.angle(ratio))
    expected, kind = (180.0, "inverting") if inverting else (0.0, "non-inverting")
    if abs(expected - abs(phase)) > 30.0:
        raise MeasureError(f"{plot.path}: vod/vsd phase at 100 kHz is {phase:.1f} deg, not {kind} "
                           "(output sign swapped?)")
    return [("gain_db", db(ratio)),
            ("hd3_dbc", db(output[2] / output[0])),
            ("vod_ppd_v", 2 * abs(output[0]))]


def tran_figures(folder):
    return _harmonic_figures(folder, "tran.raw", inverting=True)


# STARTUP
OUTPUTS = (("v(outp)", "v(outn)"),)


def _settle_figure(folder, name, figure, outputs=OUTPUTS, since=0.0):
    """Time from since until every output pair has settled, in us."""
    plot = _plot(folder, name)
    time = plot["time"]
    supply = window_mean(time, plot["v(vdd)"], time[-1] - FINAL_SUPPLY, time[-1])
    if supply <= 0:
        raise MeasureError(f"final VDD is {supply:.3g} V, the supply did not come up")
    after = time >= since
    settled = []
    for positive, negative in outputs:
        vocm_err = (plot[positive] + plot[negative]) / 2 - supply / 2
        vod = plot[positive] - plot[negative]
        try:
            settled.append(settle_time(time[after], vocm_err[after], vod[after]))
        except MeasureError as error:
            raise MeasureError(f"{plot.path}: {positive}, {negative}: {error}") from None
    return [(figure, (max(settled) - since) * 1e6)]


def startup_figures(folder):
    return _settle_figure(folder, "startup.raw", "t_settle_us")


def startup_low_figures(folder):
    return _settle_figure(folder, "startup_low.raw", "t_settle_low_us")


def startup_high_figures(folder):
    return _settle_figure(folder, "startup_high.raw", "t_settle_high_us")


# CHAIN STARTUP
CHAIN_RELEASE = 5e-6     # end of the rail hold in bench/chain_startup.sp
CHAIN_OUTPUTS = (("v(xdut.midp)", "v(xdut.midn)"),) + OUTPUTS    # the stage's, then the biquad's


def _chain_settle(folder, name, figure, since=0.0):
    return _settle_figure(folder, name, figure, CHAIN_OUTPUTS, since)


def chain_startup_figures(folder):
    return _chain_settle(folder, "chain_startup.raw", "t_settle_us")


def chain_startup_low_figures(folder):
    return _chain_settle(folder, "chain_startup_low.raw", "t_settle_low_us")


def chain_startup_high_figures(folder):
    return _chain_settle(folder, "chain_startup_high.raw", "t_settle_high_us")


def chain_startup_hold_figures(folder):
    plot = _plot(folder, "chain_startup_hold.raw")
    held = plot["time"][plot["v(hold)"] > 0.5]
    if held.size == 0 or abs(held[-1] - CHAIN_RELEASE) > 0.1e-6:
        raise MeasureError(f"{plot.path}: the rail hold does not end at {CHAIN_RELEASE:g} s")
    return _chain_settle(folder, "chain_startup_hold.raw", "t_release_us", CHAIN_RELEASE)


# CHAIN LOOP
CHAIN_PROBES = {"stage": loop.STAGE_VECTORS, "biquad": loop.VECTORS}


def _chain_loop_figures(folder, mode, position):
    freq, loop_gain = loop.loop_gain(folder, mode, f"_{position}", CHAIN_PROBES[position])
    return _margin_figures(freq, loop_gain, f"{mode}_{position}")


def chain_loop_dm_stage_figures(folder):
    return _chain_loop_figures(folder, "dm", "stage")


def chain_loop_cm_stage_figures(folder):
    return _chain_loop_figures(folder, "cm", "stage")


def chain_loop_dm_biquad_figures(folder):
    return _chain_loop_figures(folder, "dm", "biquad")


def chain_loop_cm_biquad_figures(folder):
    return _chain_loop_figures(folder, "cm", "biquad")


# PAIR DC
PAIR_CHANNELS = {"i": ("v(oip)", "v(oin)"), "q": ("v(oqp)", "v(oqn)")}


def pair_dc_figures(folder):
    plot = _plot(folder, "pair_dc.raw")
    time = plot["time"]
    last = (time[-1] - WINDOW, time[-1])
    half_supply = plot["v(vdd)"] / 2

    figures = []
    for channel, (positive, negative) in PAIR_CHANNELS.items():
        vocm_err = (plot[positive] + plot[negative]) / 2 - half_supply
        vod = plot[positive] - plot[negative]
        for name, signal in (("common mode", vocm_err), ("differential", vod)):
            swing = window_pp(time, signal, *last)
            if swing > SETTLED_PP:
                raise NotSettled(f"{plot.path}: {channel.upper()} {name} output moves "
                                 f"{swing * 1e3:.3g} mV p-p in the last {WINDOW:g} s")
        figures.append((f"vocm_err_{channel}_mv", window_mean(time, vocm_err, *last) * 1e3))

    idd = -window_mean(time, plot["i(vdd)"], *last)
    if idd <= 0:
        raise MeasureError(f"supply current i(vdd) gives idd = {idd:.3g} A, not positive")
    return figures + [("vocm_err_mv", furthest(value for _, value in figures)),
                      ("idd_ma", idd * 1e3)]


# PAIR IMAGE REJECTION
IRR_BAND = (100e3, 1e6)
CROSSTALK_SPOTS = {"100k": 100e3, "1m": 1e6}


def _pair_sweep(folder, name):
    plot = raw.read_ac(os.path.join(folder, name))
    freq = plot["frequency"]
    if freq[0] > IRR_BAND[0] * (1 + 1e-6) or freq[-1] < IRR_BAND[1] * (1 - 1e-6):
        raise MeasureError(f"{plot.path}: sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover "
                           f"{IRR_BAND[0]:g} to {IRR_BAND[1]:g} Hz")
    return plot, freq


def _spot(freq, values, at):
    index = int(np.argmin(np.abs(np.log(freq / at))))
    if abs(freq[index] / at - 1) > 1e-3:
        raise MeasureError(f"no sweep point at {at:g} Hz")
    return values[index]


def pair_irr_figures(folder):
    plot, freq = _pair_sweep(folder, "pair_irr.raw")
    input_i = _nonzero(plot["v(ip)"] - plot["v(in)"], "v(ip) - v(in)")
    input_q = _nonzero(plot["v(qp)"] - plot["v(qn)"], "v(qp) - v(qn)")
    if np.max(np.abs(input_q / input_i - 1)) > 0.1:
        raise MeasureError(f"{plot.path}: the two channels are not driven alike")
    output_i = _nonzero(plot["v(oip)"] - plot["v(oin)"], "v(oip) - v(oin)")
    ratio = (plot["v(oqp)"] - plot["v(oqn)"]) / output_i

    band = (freq >= IRR_BAND[0] * (1 - 1e-6)) & (freq <= IRR_BAND[1] * (1 + 1e-6))
    rejection = image_rejection(ratio[band])
    worst_point = int(np.argmin(rejection))
    return [("irr_db", rejection[worst_point]),
            ("f_irr_min_mhz", freq[band][worst_point] / 1e6),
            ("gain_error_1m_pct", (abs(_spot(freq, ratio, 1e6)) - 1) * 100),
            ("phase_error_1m_deg", math.degrees(np.angle(_spot(freq, ratio, 1e6))))]


def pair_crosstalk_figures(folder):
    plot, freq = _pair_sweep(folder, "pair_crosstalk.raw")
    input_i = _nonzero(plot["v(ip)"] - plot["v(in)"], "v(ip) - v(in)")
    held = np.abs(plot["v(qp)"] - plot["v(qn)"]) / np.abs(input_i)
    if np.max(held) > 1e-3:
        raise MeasureError(f"{plot.path}: the Q input is driven, not held at VDD/2")
    coupling = (plot["v(oqp)"] - plot["v(oqn)"]) / input_i
    return [(f"crosstalk_{label}_db", db(_spot(freq, coupling, at)))
            for label, at in CROSSTALK_SPOTS.items()]


# CHAIN TRAN
def chain_tran_figures(folder):
    # the stage inverts and the biquad inverts again
    return _harmonic_figures(folder, "chain_tran.raw", inverting=False)


# CHAIN RESPONSE
def chain_ac_figures(folder):
    plot = raw.read_ac(os.path.join(folder, "chain_ac.raw"))
    freq = plot["frequency"]
    source = _nonzero(plot["v(srcp)"] - plot["v(srcn)"], "v(srcp) - v(srcn)")
    middle = _nonzero(plot["v(midp)"] - plot["v(midn)"], "v(midp) - v(midn)")
    output = plot["v(outp)"] - plot["v(outn)"]

    response = output / source
    gain = noninverting_gain(freq, response)

    # the stage and the biquad each invert
    inverting_gain(freq, middle / source)
    inverting_gain(freq, output / middle)
    natural, quality = second_order(freq, -output / middle)
    return [("chain_gain_db", db(gain)),
            ("chain_f3db_mhz", f3db(freq, response) / 1e6),
            ("chain_peaking_db", peaking(freq, response)),
            ("chain_attenuation_db", attenuation(freq, response)),
            ("chain_butterworth_db", butterworth_deviation(freq, response)),
            ("stage_f3db_mhz", f3db(freq, middle / source) / 1e6),
            ("biquad_f0_mhz", natural / 1e6),
            ("biquad_q", quality)]


# CHAIN NOISE
def chain_noise_figures(folder):
    plot = raw.read_noise(os.path.join(folder, "chain_noise.raw"))
    freq = plot["frequency"]
    return [("chain_noise_nv", interp_loglog(freq, plot["inoise_spectrum"], NOISE_SPOT) * 1e9),
            ("chain_noise_out_nv", interp_loglog(freq, plot["onoise_spectrum"], NOISE_SPOT) * 1e9)]


def chain_noise_share_figures(folder):
    """The stage's and the biquad's shares of the source-referred noise, which add as squares.

    The stage's share is the noise at its own outputs inside the chain, so it also holds the little
    that the biquad's sources put there.
    """
    chain = raw.read_noise(os.path.join(folder, "chain_noise.raw"))
    stage = raw.read_noise(os.path.join(folder, "chain_noise_stage.raw"))
    total = interp_loglog(chain["frequency"], chain["inoise_spectrum"], NOISE_SPOT)
    own = interp_loglog(stage["frequency"], stage["inoise_spectrum"], NOISE_SPOT)
    if own >= total:
        raise MeasureError(f"the stage alone gives {own * 1e9:.4g} nV/rtHz, not less than the chain's "
                           f"{total * 1e9:.4g}")
    return [("stage_noise_nv", own * 1e9),
            ("biquad_noise_nv", math.sqrt(total ** 2 - own ** 2) * 1e9)]


# OVERLOAD
def overload_figures(folder):
    plot = _plot(folder, "overload.raw")
    time = plot["time"]
    vid = plot["v(srcp)"] - plot["v(srcn)"]
    vod = plot["v(outp)"] - plot["v(outn)"]
    vocm_err = (plot["v(outp)"] + plot["v(outn)"]) / 2 - plot["v(vdd)"] / 2

    # burst and step edges from the source itself
    active = np.nonzero(np.abs(vid - vid[0]) > 1e-4)[0]
    if active.size == 0:
        raise MeasureError(f"{plot.path}: no burst at v(srcp) - v(srcn)")
    start = time[active[0]]
    step = window_mean(time, vid, time[-1] - WINDOW, time[-1])
    if abs(step) < 1e-3:
        raise MeasureError(f"{plot.path}: no step after the burst")
    held = np.abs(vid - step) < 1e-3 * abs(step)
    moving = np.nonzero(~held)[0]
    stop = time[moving[-1] + 1]
    if stop - start < OVERLOAD_BURST_MIN:
        raise MeasureError(f"{plot.path}: burst of {(stop - start) * 1e6:.3g} us, too short")

    before = window_mean(time, vod, start - WINDOW, start)
    final = window_mean(time, vod, time[-1] - WINDOW, time[-1])
    output_step = final - before
    if output_step * step >= 0:
        raise MeasureError(f"{plot.path}: output step {output_step:.3g} V is not inverting")

    after = time >= stop
    try:
        settled = settle_time(time[after], vocm_err[after], vod[after],
                              dm_tol=RECOVERY_BAND * abs(output_step),
                              final_pp=RECOVERY_BAND * abs(output_step))
    except MeasureError as error:
        raise MeasureError(f"{plot.path}: {error}") from None
    return [("t_recover_us", (settled - stop) * 1e6),
            ("vod_burst_pp_v", window_pp(time, vod, start, stop)),
            ("vod_step_v", output_step)]


# INPUT COMMON MODE
def _icmr_run(folder, offset):
    """Gain of the run at one source common-mode offset, or why the stage fails there."""
    plot = _plot(folder, f"icmr_{offset}.raw")
    time = plot["time"]
    half_supply = plot["v(vdd)"] / 2
    vid = plot["v(srcp)"] - plot["v(srcn)"]
    source_cm = (plot["v(srcp)"] + plot["v(srcn)"]) / 2 - half_supply
    vod = plot["v(outp)"] - plot["v(outn)"]
    vocm_err = (plot["v(outp)"] + plot["v(outn)"]) / 2 - half_supply

    try:
        gain, before, _ = step_gain(time, vid, vod, WINDOW, SETTLED_PP)
        applied = window_mean(time, source_cm, *before) * 1e3
        if abs(applied - offset) > 1:
            raise MeasureError(f"source common mode is {applied:.4g} mV off VDD/2, not {offset}")
        start = time <= before[1]
        settle_time(time[start], vocm_err[start], vod[start])
    except NotSettled as error:
        return None, str(error)
    except MeasureError as error:
        raise MeasureError(f"{plot.path}: {error}") from None

    common_mode = window_mean(time, vocm_err, *before)
    if abs(common_mode) > ICMR_CM_BAND:
        return None, f"output common mode is {common_mode * 1e3:.3g} mV off VDD/2"
    if gain >= 0:
        return None, f"gain is {gain:.3g}, not inverting"

    # The loop runs are read only where the transient holds.
    for mode in loop.MODES:
        try:
            freq, loop_gain = loop.loop_gain(folder, mode, f"_{offset}")
            _, (_, margin) = phase_margin(freq, loop_gain)
        except MeasureError as error:
            raise MeasureError(f"{mode.upper()} loop at offset {offset}: {error}") from None
        if margin < ICMR_PHASE_MARGIN:
            return None, f"pm_{mode} is {margin:.1f} deg, under {ICMR_PHASE_MARGIN:g}"
    return gain, ""


def icmr_figures(folder):
    runs = {offset: _icmr_run(folder, offset) for offset in ICMR_OFFSETS}
    reference, reason = runs[0]
    if reference is None:
        raise MeasureError(f"the stage fails at offset 0 ({reason}), so there is no range")

    works = []
    for offset, (gain, reason) in runs.items():
        if gain is not None and abs(db(gain) - db(reference)) > ICMR_GAIN_BAND:
            reason = f"gain is {db(gain):.2f} dB against {db(reference):.2f} dB at offset 0"
        works.append(not reason)
        if reason:
            print(f"okeba.post icmr: offset {offset:+d} mV fails: {reason}", file=sys.stderr)

    below, above = working_range(list(runs), works)
    return [("icmr_low_mv", below),
            ("icmr_high_mv", above),
            ("icmr_mv", worst([below, above], "min"))]


# REJECTION AND SWING
SPOTS = ((100e3, "100k"), (1e6, "1m"))
SWING_LEVELS = ("0.25", "1", "1.5", "1.75", "2", "2.25", "2.5", "2.75", "3", "3.5", "4")


def _rejection_runs(folder):
    """Differential gain of the stage and its three leaks: common mode to vod, supply to vod and to vocm."""
    dm = raw.read_ac(os.path.join(folder, "rejection_dm.raw"))
    cm = raw.read_ac(os.path.join(folder, "rejection_cm.raw"))
    supply = raw.read_ac(os.path.join(folder, "rejection_supply.raw"))
    freq = dm["frequency"]
    for plot in (cm, supply):
        if len(plot["frequency"]) != len(freq) or np.any(plot["frequency"] != freq):
            raise MeasureError(f"{plot.path}: frequencies differ from {dm.path}")
    gain = (dm["v(outp)"] - dm["v(outn)"]) / _nonzero(dm["v(srcp)"] - dm["v(srcn)"], "v(srcp) - v(srcn)")
    inverting_gain(freq, gain)
    common = _nonzero(cm["v(cm)"], "v(cm)")
    ripple = _nonzero(supply["v(vdd)"], "v(vdd)")
    leaks = {"cmrr": (cm["v(outp)"] - cm["v(outn)"]) / common,
             "psrr_dm": (supply["v(outp)"] - supply["v(outn)"]) / ripple,
             "psrr_cm": (supply["v(outp)"] + supply["v(outn)"]) / 2 / ripple}
    return freq, gain, leaks


def rejection_figures(folder):
    freq, gain, leaks = _rejection_runs(folder)
    return [(f"{name}_{tag}_db", rejection(freq, gain, leak, spot))
            for name, leak in leaks.items() for spot, tag in SPOTS]


def swing_figures(folder):
    levels = []
    for level in SWING_LEVELS:
        gain, hd3, vod = (value for _, value in _harmonic_figures(folder, f"swing_{level}.raw", inverting=True))
        levels.append((vod, gain, hd3))
    vod, gain, hd3 = (np.array(column) for column in zip(*levels))
    at_hd3, at_compression = swing_limits(vod, gain, hd3)
    return [("swing_hd3_vppd", at_hd3), ("swing_p1db_vppd", at_compression)]


# FEEDBACK NETWORK
SOURCE_RESISTANCE = 2e3    # okeba_source in bench/fixture.spice
NOMINAL_GAIN = 4.0


def fbnet_figures(folder):
    """Rin, Rf, the gain ratio Rf/(Rin + 2 kOhm) and the Rf Cf corner of each half."""
    inputs = _plot(folder, "fbnet_in.raw")
    feedback = _plot(folder, "fbnet_fb.raw")
    sweep = raw.read_ac(os.path.join(folder, "fbnet_ac.raw"))
    figures, ratios = [], {}
    for half in ("p", "n"):
        rin = step_resistance(inputs[f"v(in{half})"], inputs[f"i(vsum{half})"])
        rf = step_resistance(feedback[f"v(fb{half})"], feedback[f"i(vsum{half})"])
        drive = _nonzero(sweep[f"v(fb{half})"], f"v(fb{half})")
        corner = corner_frequency(sweep["frequency"], sweep[f"i(vsum{half})"] / drive)
        ratios[half] = rf / (rin + SOURCE_RESISTANCE)
        figures += [(f"rin_{half}_kohm", rin / 1e3),
                    (f"rf_{half}_kohm", rf / 1e3),
                    (f"ratio_{half}", ratios[half]),
                    (f"corner_{half}_mhz", corner / 1e6)]
    return figures + [("ratio", furthest(ratios.values(), NOMINAL_GAIN)),
                      ("ratio_mismatch_pct", mismatch(ratios["p"], ratios["n"]))]


# BIAS
# The stop time is that of bench/bias.sp, so that a record cut short fails.
BIAS_STOP = 10e-6
BIAS_QUIET = 1e-9        # A p-p in the last window


def bias_figures(folder):
    plot = _plot(folder, "bias.raw")
    time = plot["time"]

    def settled(name, sign):
        value = final_mean(time, sign * plot[name], WINDOW, BIAS_STOP, BIAS_QUIET)
        if value <= 0:
            raise MeasureError(f"{name} gives {value:.3g} A into its half source, not positive")
        return value

    figures = [("in_ua", settled("i(vsn)", -1) * 1e6),
               ("ip_ua", settled("i(vsp)", 1) * 1e6)]
    for node in ("vbn", "vbp", "vcn", "vcp"):
        figures.append((f"{node}_v", final_mean(time, plot[f"v({node})"], WINDOW, BIAS_STOP, SETTLED_PP)))
    return figures


# BIQUAD NETWORK
# The network alone around an ideal amplifier. Its Q is judged against the one that its unit
# counts set, read from the generator of its schematic, so a change of counts moves both.
MFB_GENERATOR = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "circuit", "okeba_mfb.py")


def mfb_counts_q(path=MFB_GENERATOR):
    """Q = sqrt(2 C1 / C2) / 3 of the network's unit counts, with equal resistors."""
    spec = importlib.util.spec_from_file_location("okeba_mfb_counts", path)
    counts = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(counts)
    if not counts.R1_UNITS == counts.R2_UNITS == counts.R3_UNITS:
        raise MeasureError("R1, R2 and R3 differ in count, so Q is not sqrt(2 C1 / C2) / 3")
    return math.sqrt(2 * counts.C1_UNITS / counts.C2_UNITS) / 3


def mfb_figures(folder):
    plot = raw.read_ac(os.path.join(folder, "mfb.raw"))
    freq = plot["frequency"]
    source = _nonzero(plot["v(inp)"] - plot["v(inn)"], "v(inp) - v(inn)")
    response = (plot["v(outp)"] - plot["v(outn)"]) / source

    inverting_gain(freq, response)
    natural, quality, gain = biquad_fit(freq, response)
    expected = mfb_counts_q()
    return [("f0_mhz", natural / 1e6),
            ("q", quality),
            ("q_counts", expected),
            ("q_error_pct", (quality / expected - 1) * 100),
            ("gain_db", db(abs(gain)))]


BENCHES = {
    "dc": (dc_figures,),
    "ac": (ac_figures,),
    "noise": (noise_figures,),
    "loop": (loop_dm_figures, loop_cm_figures),
    "tran": (tran_figures,),
    "startup": (startup_figures, startup_low_figures, startup_high_figures),
    "icmr": (icmr_figures,),
    "chain_startup": (chain_startup_figures, chain_startup_low_figures,
                      chain_startup_high_figures, chain_startup_hold_figures),
    "chain_loop": (chain_loop_dm_stage_figures, chain_loop_cm_stage_figures,
                   chain_loop_dm_biquad_figures, chain_loop_cm_biquad_figures),
    "pair_dc": (pair_dc_figures,),
    "pair_irr": (pair_irr_figures, pair_crosstalk_figures),
    "chain_tran": (chain_tran_figures,),
    "chain_ac": (chain_ac_figures,),
    "pair_ac": (chain_ac_figures, pair_crosstalk_figures),
    "chain_noise": (chain_noise_figures, chain_noise_share_figures),
    "overload": (overload_figures,),
    "rejection": (rejection_figures,),
    "swing": (swing_figures,),
    "bias": (bias_figures,),
    "mfb": (mfb_figures,),
    "fbnet": (fbnet_figures,),
}


def _lines(figures):
    lines = []
    for name, value in figures:
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        lines.append(f"{name} = {value:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m okeba.post",
        description="Print the figures of one testbench run as 'name = number' lines.")
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("--dir", help="run folder with the raw files (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"okeba.post {args.bench}: error: no run folder (give --dir or set SIGNOFF_DIR)",
              file=sys.stderr)
        return 2
    if not os.path.isdir(folder):
        print(f"okeba.post {args.bench}: error: run folder {folder} does not exist",
              file=sys.stderr)
        return 2

    # A failed group prints nothing on stdout, and the others still report.
    status = 0
    for group in BENCHES[args.bench]:
        try:
            lines = _lines(group(folder))
        except Exception as error:
            label = group.__name__.removesuffix("_figures")
            kind = "" if isinstance(error, ValueError) else f"{type(error).__name__}: "
            print(f"okeba.post {args.bench}: {label} failed: {kind}{error}", file=sys.stderr)
            status = 1
            continue
        for line in lines:
            print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
