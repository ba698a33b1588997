import math

import numpy as np


class MeasureError(ValueError):
    """A measurement cannot be decided from the data it was given."""


class NotSettled(MeasureError):
    """The record is sound, but the circuit never holds a steady final value in it."""


# ARRAY CHECKS
def _vector(values, name, dtype=float):
    array = np.asarray(values, dtype=dtype)
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name}: need a 1-D array of at least 2 points")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: non-finite values")
    return array


def _sweep(freq, response, name="response"):
    freq = _vector(np.real(freq), "frequency")
    response = _vector(response, name, dtype=complex)
    if freq.size != response.size:
        raise MeasureError(f"{name}: {response.size} points against {freq.size} frequencies")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and strictly increasing")
    return freq, response


def _record(time, *signals):
    time = _vector(time, "time")
    arrays = [_vector(signal, "signal") for signal in signals]
    for array in arrays:
        if array.size != time.size:
            raise MeasureError("signal and time differ in length")
    keep = np.concatenate(([True], np.diff(time) > 0))
    if np.any(np.diff(time[keep]) <= 0):
        raise MeasureError("time is not increasing")
    return time[keep], [array[keep] for array in arrays]


# SMALL HELPERS
def worst(values, key="min"):
    """Return the smallest (key="min") or largest (key="max") of values."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick the worst from")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("non-finite value among the candidates")
    if key == "min":
        return min(values)
    if key == "max":
        return max(values)
    raise ValueError(f"key must be 'min' or 'max', not {key!r}")


def db(value):
    """20 log10 of a magnitude, refusing zero."""
    magnitude = abs(complex(value))
    if not math.isfinite(magnitude) or magnitude == 0:
        raise MeasureError(f"cannot take dB of {value}")
    return 20 * math.log10(magnitude)


def interp_loglog(x, y, at):
    """Interpolate positive y at x = at, linear in log x and log y."""
    x = _vector(x, "x")
    y = _vector(y, "y")
    if np.any(x <= 0) or np.any(np.diff(x) <= 0):
        raise MeasureError("x must be positive and strictly increasing")
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{at:g} is outside the sweep {x[0]:g} to {x[-1]:g}")
    if np.any(y <= 0):
        raise MeasureError("log interpolation of a non-positive value")
    return float(np.exp(np.interp(math.log(at), np.log(x), np.log(y))))


# FREQUENCY RESPONSE
def crossing(freq, h, level):
    """First frequency at which |h| falls below level, interpolated in log f and log |h|, or None."""
    freq, h = _sweep(freq, h)
    magnitude = np.abs(h)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        return None
    upper = below[0]
    lower = upper - 1
    if magnitude[upper] <= 0:
        raise MeasureError(f"zero response at {freq[upper]:g} Hz")
    fraction = (math.log(level / magnitude[lower])
                / math.log(magnitude[upper] / magnitude[lower]))
    return math.exp(math.log(freq[lower]) + fraction * math.log(freq[upper] / freq[lower]))


def f3db(freq, h):
    """-3 dB corner of a low-pass response, referred to its lowest-frequency magnitude."""
    freq, h = _sweep(freq, h)
    magnitude = np.abs(h)
    level = magnitude[0] / math.sqrt(2)
    if level <= 0:
        raise MeasureError("zero response at the lowest frequency")
    corner = crossing(freq, h, level)
    if corner is None:
        raise MeasureError(f"response never falls 3 dB below its value at {freq[0]:g} Hz")
    if freq[0] * 10 > corner:
        raise MeasureError(
            f"sweep starts at {freq[0]:g} Hz, less than a decade below the corner {corner:g} Hz")
    return corner


def lf_gain(freq, h, at=None):
    """Magnitude at the lowest point, or at the point nearest `at` if given."""
    freq, h = _sweep(freq, h)
    if at is None:
        return float(abs(h[0]))
    if freq[0] > at * (1 + 1e-9):
        raise MeasureError(f"sweep starts at {freq[0]:g} Hz, above {at:g} Hz")
    if freq[-1] < at:
        raise MeasureError(f"sweep ends at {freq[-1]:g} Hz, below {at:g} Hz")
    index = int(np.argmin(np.abs(np.log(freq / at))))
    return float(abs(h[index]))


def _signed_gain(freq, h, expected, tolerance):
    """Lowest-frequency magnitude of h; raise unless its phase there is within tolerance of expected."""
    freq, h = _sweep(freq, h)
    phase = math.degrees(np.angle(h[0]))
    if abs(expected - abs(phase)) > tolerance:
        raise MeasureError(
            f"phase at {freq[0]:g} Hz is {phase:.1f} deg, not within {tolerance:g} deg "
            f"of {expected:g} (output sign swapped?)")
    return float(abs(h[0]))


def inverting_gain(freq, h, tolerance=30.0):
    """Lowest-frequency magnitude of an inverting stage; raise unless its phase is near 180 degrees."""
    return _signed_gain(freq, h, 180.0, tolerance)


def _loop_phase(freq, loop_gain):
    """Checked sweep of a loop gain T with its phase in degrees, unwrapped from the lowest point."""
    freq, loop_gain = _sweep(freq, loop_gain, "loop gain")
    magnitude = np.abs(loop_gain)
    if magnitude[0] < 1:
        raise MeasureError(f"|T| = {magnitude[0]:.3g} at {freq[0]:g} Hz, no loop gain to judge")
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 45:
        raise MeasureError(
            f"loop gain phase at {freq[0]:g} Hz is {phase[0]:.1f} deg, "
            "the feedback is positive (sign swapped?)")
    return freq, loop_gain, phase


def _level_crossings(x, level, values):
    """Where level changes sign between two points, x and values interpolated linearly there."""
    found = []
    for index in range(x.size - 1):
        if (level[index] >= 0) == (level[index + 1] >= 0):
            continue
        fraction = level[index] / (level[index] - level[index + 1])
        found.append((float(x[index] + fraction * (x[index + 1] - x[index])),
                      float(values[index] + fraction * (values[index + 1] - values[index]))))
    return found


def _crossings(logf, level, values):
    """Where level changes sign between two points, f (from log f) and values interpolated there."""
    return [(float(10 ** at), value) for at, value in _level_crossings(logf, level, values)]


def phase_margin(freq, loop_gain):
    """Phase margin at each 0 dB crossing of the loop gain T, and the worst of them.

    T is taken positive real at low frequency for negative feedback, so the
    margin is 180 + angle(T) with the phase unwrapped from the lowest point.
    Returns (crossings, worst_crossing), each crossing a (frequency, margin_deg) pair.
    """
    freq, loop_gain, phase = _loop_phase(freq, loop_gain)
    crossings = _crossings(np.log10(freq), np.log10(np.abs(loop_gain)), 180.0 + phase)
    if not crossings:
        raise MeasureError("|T| does not cross 0 dB within the sweep")

    margins = [margin for _, margin in crossings]
    return crossings, crossings[margins.index(worst(margins, "min"))]


def gain_margin(freq, loop_gain):
    """Gain margin at each frequency where T reaches -180 deg (mod 360), and the worst of them.

    The margin is -20 log10 |T| there, so a crossing with |T| above 1 gives a negative margin.
    With no crossing the margin is read where the phase comes closest to -180 deg, which
    understates the true (unbounded) one. When that point is the end of the sweep the figure is a
    bound that holds only while |T| keeps falling, so a |T| that is not falling there is undecided.
    Returns (crossings, worst), each crossing a (frequency, margin_db) pair and worst a crossing
    or the closest point.
    """
    freq, loop_gain, phase = _loop_phase(freq, loop_gain)
    margin_db = -20 * np.log10(np.abs(loop_gain))
    lowest = int(np.ceil((np.min(phase) - 180) / 360))
    highest = int(np.floor((np.max(phase) - 180) / 360))
    crossings = []
    for turn in range(lowest, highest + 1):
        crossings += _crossings(np.log10(freq), phase - (180 + 360 * turn), margin_db)
    crossings.sort()
    if crossings:
        margins = [margin for _, margin in crossings]
        return crossings, crossings[margins.index(worst(margins, "min"))]

    # no crossing: the point of the phase nearest -180 deg
    turned = (phase + 180) % 360
    nearest = int(np.argmin(np.minimum(turned, 360 - turned)))
    if nearest == freq.size - 1 and margin_db[-1] <= margin_db[-2]:
        raise MeasureError(
            f"the phase of T never reaches -180 deg within the sweep, and at {freq[-1]:g} Hz "
            f"({phase[-1]:.1f} deg) it still heads for it while |T| is not falling")
    return [], (float(freq[nearest]), float(margin_db[nearest]))


def return_difference(freq, loop_gain):
    """Least |1 + T| over the sweep, the distance of the loop gain from the critical point.

    Returns (frequency, least |1 + T|). A least value at the end of the sweep is undecided.
    """
    freq, loop_gain, _ = _loop_phase(freq, loop_gain)
    distance = np.abs(1 + loop_gain)
    index = int(np.argmin(distance))
    if index == freq.size - 1:
        raise MeasureError(
            f"|1 + T| is least at the end of the sweep ({freq[-1]:g} Hz), extend the sweep")
    return float(freq[index]), float(distance[index])


# TIME WINDOWS
def window(time, signal, start, stop):
    """Samples of a record within [start, stop], with the edges interpolated."""
    time, (signal,) = _record(time, signal)
    span = stop - start
    if span <= 0:
        raise MeasureError("empty window")
    slack = 1e-9 * span
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"window {start:g} to {stop:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than 2 samples in the window {start:g} to {stop:g} s")
    edges = np.interp([start, stop], time, signal)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], signal[inside], [edges[1]])))


def window_mean(time, signal, start, stop):
    """Time-weighted mean of a record over [start, stop]."""
    times, values = window(time, signal, start, stop)
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (stop - start))


def window_pp(time, signal, start, stop):
    """Peak-to-peak of a record over [start, stop]."""
    _, values = window(time, signal, start, stop)
    return float(np.ptp(values))


# WAVEFORMS
def fourier(t, x, f0, periods=2, harmonics=3):
    """Complex amplitudes of harmonics 1..N over the last whole periods of a record.

    The record is resampled onto a uniform grid first. The amplitude is the
    peak value, so x(t) = sum |c_k| cos(2 pi k f0 t + angle(c_k)).
    """
    t, (x,) = _record(t, x)
    if f0 <= 0 or int(periods) != periods or periods < 1 or harmonics < 1:
        raise MeasureError("need f0 > 0, a whole number of periods and at least one harmonic")
    periods = int(periods)
    span = periods / f0
    stop = t[-1]
    start = stop - span
    if start < t[0] - 1e-9 * span:
        raise MeasureError(
            f"record of {t[-1] - t[0]:g} s is shorter than {periods} periods of {f0:g} Hz")
    count = periods * 1024
    grid = start + np.arange(count) * (span / count)
    samples = np.interp(grid, t, x)
    orders = np.arange(1, harmonics + 1)
    kernel = np.exp(-2j * np.pi * np.outer(orders, grid) * f0)
    return kernel @ samples * (2.0 / count)


def settle_time(t, vocm_err, vod, cm_tol=0.040, dm_tol=0.005, final_window=2e-6, final_pp=0.002):
    """Time after which |vocm_err| < cm_tol and |vod - final| < dm_tol for good.

    The final values are the means over the last final_window, and the record
    must be quiet there (peak-to-peak at most final_pp).
    """
    t, (common, differential) = _record(t, vocm_err, vod)
    stop = t[-1]
    start = stop - final_window
    if start <= t[0]:
        raise MeasureError("record is not longer than the final window")
    for name, signal in (("vocm_err", common), ("vod", differential)):
        swing = window_pp(t, signal, start, stop)
        if swing > final_pp:
            raise NotSettled(
                f"{name} moves {swing * 1e3:.3g} mV p-p in the last {final_window:g} s, "
                "no final value")
    final = window_mean(t, differential, start, stop)

    margins = (cm_tol - np.abs(common), dm_tol - np.abs(differential - final))
    outside = (margins[0] < 0) | (margins[1] < 0)
    if not np.any(outside):
        return float(t[0])
    last = int(np.nonzero(outside)[0][-1])
    if last == t.size - 1:
        raise NotSettled("outputs are outside tolerance at the end of the record")

    # interpolate the exit from the band between the last outside sample and the next
    settled = t[last]
    for margin in margins:
        if margin[last] < 0:
            fraction = -margin[last] / (margin[last + 1] - margin[last])
            settled = max(settled, t[last] + fraction * (t[last + 1] - t[last]))
    if settled >= start:
        raise NotSettled(f"settles only at {settled:g} s, inside the final window")
    return float(settled)


def step_gain(t, vid, vod, window=1e-6, quiet=1e-3):
    """Gain from the one step of vid in a record, and the windows around it.

    vod is averaged over `window` just ahead of the step and at the end of the
    record, and must move at most `quiet` peak to peak in both. Returns
    (gain, before, after), each window a (start, stop) pair.
    """
    t, (vid, vod) = _record(t, vid, vod)
    step = vid[-1] - vid[0]
    if abs(step) < 1e-3:
        raise MeasureError("no step of the input found")
    moved = np.nonzero(np.abs(vid - vid[0]) > 0.01 * abs(step))[0]
    step_time = t[moved[0] - 1]
    before = (step_time - window, step_time)
    after = (t[-1] - window, t[-1])
    if after[0] <= step_time:
        raise MeasureError(f"run ends less than {window:g} s after the input step")

    for name, span in (("before the step", before), ("at the end", after)):
        swing = window_pp(t, vod, *span)
        if swing > quiet:
            raise NotSettled(f"vod moves {swing * 1e3:.3g} mV p-p {name}, not settled")

    vid1, vid2 = (window_mean(t, vid, *span) for span in (before, after))
    vod1, vod2 = (window_mean(t, vod, *span) for span in (before, after))
    if abs(vid1) > 1e-6:
        raise MeasureError(f"input is {vid1 * 1e3:.3g} mV before the step, not zero")
    return (vod2 - vod1) / (vid2 - vid1), before, after


def working_range(offsets, works):
    """How far each side of zero the points work without a break.

    offsets must hold 0, and the point at 0 must work. Returns (below, above),
    both as distances from 0: the furthest point on that side such that it and
    every point between it and 0 work, or 0 if its nearest neighbour fails.
    """
    offsets = [float(offset) for offset in offsets]
    works = [bool(flag) for flag in works]
    if len(offsets) != len(works):
        raise MeasureError(f"{len(works)} verdicts for {len(offsets)} points")
    if len(set(offsets)) != len(offsets):
        raise MeasureError("a point is listed twice")
    if not all(math.isfinite(offset) for offset in offsets):
        raise MeasureError("non-finite point")
    verdict = dict(zip(offsets, works))
    if 0.0 not in verdict:
        raise MeasureError("no point at 0")
    if not verdict[0.0]:
        raise MeasureError("the point at 0 does not work, so there is no range")

    reach = []
    for side in (-1, 1):
        furthest = 0.0
        for offset in sorted((value for value in offsets if side * value > 0), key=abs):
            if not verdict[offset]:
                break
            furthest = abs(offset)
        reach.append(furthest)
    return tuple(reach)


# I/Q PAIR
def furthest(values, centre=0.0):
    """The value furthest from centre, with its sign; a tie goes to the higher value."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick the furthest from")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("non-finite value among the candidates")
    return max(values, key=lambda value: (abs(value - centre), value))


def image_rejection(ratio):
    """Image rejection in dB of an I/Q pair from the complex ratio of its two outputs (Q over I).

    With g = abs(ratio) and phi = angle(ratio), IRR = 10 log10((1 + 2 g cos phi + g^2) /
    (1 - 2 g cos phi + g^2)). Accepts an array and returns one figure a point.
    """
    ratio = np.asarray(ratio, dtype=complex)
    if not np.all(np.isfinite(ratio)):
        raise MeasureError("non-finite I/Q ratio")
    if np.any(ratio == 0):
        raise MeasureError("one channel has no output, the I/Q ratio is zero")

    # The two quadratics are abs(1 + ratio)^2 and abs(1 - ratio)^2. They are taken in that form
    # because 1 - 2 g cos phi + g^2 loses most of its digits for a pair that matches well.
    image = np.abs(1 - ratio) ** 2
    if np.any(image == 0):
        raise MeasureError("the channels match exactly, so the image rejection is unbounded")
    return 10 * np.log10(np.abs(1 + ratio) ** 2 / image)


# CHAIN RESPONSE
def noninverting_gain(freq, h, tolerance=30.0):
    """Lowest-frequency magnitude of a non-inverting response; raise unless its phase is near 0."""
    return _signed_gain(freq, h, 0.0, tolerance)


def peaking(freq, h):
    """dB by which the largest magnitude exceeds the lowest-frequency one, 0 when none does."""
    freq, h = _sweep(freq, h)
    magnitude = np.abs(h)
    return max(0.0, db(np.max(magnitude)) - db(magnitude[0]))


def attenuation(freq, h, factor=3.0):
    """dB by which the magnitude at factor times the -3 dB frequency lies below the lowest-frequency one."""
    corner = f3db(freq, h)
    freq, h = _sweep(freq, h)
    return db(h[0]) - db(interp_loglog(freq, np.abs(h), factor * corner))


def butterworth_deviation(freq, h, order=3, span=3.0):
    """Largest difference in dB, up to span times the -3 dB frequency, between h over its
    lowest-frequency magnitude and a Butterworth low-pass of that -3 dB frequency, with its sign."""
    corner = f3db(freq, h)
    freq, h = _sweep(freq, h)
    if freq[-1] < span * corner:
        raise MeasureError(f"sweep ends at {freq[-1]:g} Hz, below {span:g} times {corner:g} Hz")
    # the end of the span is interpolated, so the figure does not depend on where the points fall
    end = span * corner
    inside = freq < end
    points = np.append(freq[inside], end)
    magnitude = np.append(np.abs(h[inside]), interp_loglog(freq, np.abs(h), end))
    ideal = -10 * np.log10(1 + (points / corner) ** (2 * order))
    actual = 20 * np.log10(magnitude / abs(h[0]))
    difference = actual - ideal
    return float(difference[np.argmax(np.abs(difference))])


def second_order(freq, h):
    """Natural frequency and Q of a low-pass pair, h positive at low frequency.

    The natural frequency is where the phase first reaches -90 deg, and Q is the magnitude there
    over the lowest-frequency one, as for an ideal second-order low-pass.
    """
    freq, h = _sweep(freq, h)
    phase = np.degrees(np.unwrap(np.angle(h)))
    if abs(phase[0]) > 30:
        raise MeasureError(f"phase at {freq[0]:g} Hz is {phase[0]:.1f} deg, not near 0")
    found = _crossings(np.log10(freq), phase + 90, np.log10(np.abs(h)))
    if not found:
        raise MeasureError("phase never reaches -90 deg within the sweep")
    natural, log_magnitude = found[0]
    return natural, float(10 ** log_magnitude / abs(h[0]))


# MODEL CHAIN
def crossover(freq, loop_gain):
    """Unity-gain frequency of a loop gain T, where |T| last falls through 1 within the sweep.

    Interpolated in log f and log |T|. T must be a negative-feedback loop gain, as for
    phase_margin, and below 1 at the end of the sweep.
    """
    freq, loop_gain, _ = _loop_phase(freq, loop_gain)
    magnitude = np.abs(loop_gain)
    if magnitude[-1] >= 1:
        raise MeasureError(f"|T| is {magnitude[-1]:.3g} at {freq[-1]:g} Hz, the end of the sweep")
    # |T| starts above 1 and ends below it, so the last crossing is a fall
    frequency, _ = _crossings(np.log10(freq), np.log10(magnitude), magnitude)[-1]
    return frequency


# REJECTION AND SWING
def rejection(freq, gain, leak, at):
    """dB by which the wanted gain exceeds a leak, both as magnitudes interpolated at one frequency."""
    wanted = interp_loglog(freq, np.abs(_vector(gain, "gain", complex)), at)
    unwanted = interp_loglog(freq, np.abs(_vector(leak, "leak", complex)), at)
    return db(wanted / unwanted)


def rise_through(x, y, level):
    """x where y first rises through level, interpolated linearly between the points either side."""
    x = _vector(x, "x")
    y = _vector(y, "y")
    if len(x) != len(y) or len(x) < 2:
        raise MeasureError("rise_through needs two equal vectors of at least two points")
    if y[0] >= level:
        raise MeasureError(f"already at {y[0]:.3g} at the first point, not below {level:g}")
    # y starts below level, so its first change of side is a rise
    found = _level_crossings(x, y - level, y)
    if not found:
        raise MeasureError(f"never reaches {level:g} (at most {np.max(y):.3g})")
    return found[0][0]


def swing_limits(vod_ppd, gain_db, hd3_dbc, hd3_level=-40.0, compression=1.0):
    """Output swing at a third harmonic of hd3_level dBc and at a gain compression, from a level sweep.

    The third harmonic is interpolated against log swing, where it rises about 40 dB a decade, and
    the gain against swing. The gain at the smallest level is the uncompressed one.
    """
    vod_ppd = _vector(vod_ppd, "vod_ppd")
    gain_db = _vector(gain_db, "gain_db")
    hd3_dbc = _vector(hd3_dbc, "hd3_dbc")
    if np.any(np.diff(vod_ppd) <= 0):
        raise MeasureError("output swing does not rise from one level to the next")
    at_hd3 = 10 ** rise_through(np.log10(vod_ppd), hd3_dbc, hd3_level)
    at_compression = rise_through(vod_ppd, gain_db[0] - gain_db, compression)
    return at_hd3, at_compression


# BIAS
def final_mean(time, signal, span, stop, quiet):
    """Mean over the last span of a record that must reach stop and move at most quiet p-p there."""
    time, (signal,) = _record(time, signal)
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"record ends at {time[-1]:g} s, before its stop time {stop:g} s")
    start = time[-1] - span
    swing = window_pp(time, signal, start, time[-1])
    if swing > quiet:
        raise NotSettled(f"moves {swing:.3g} p-p in the last {span:g} s, more than {quiet:g}")
    return window_mean(time, signal, start, time[-1])


# FEEDBACK NETWORK
def step_resistance(drive, current):
    """Resistance seen by a DC sweep: the step of the drive voltage over the step of the current.

    The current is read at the far end, where a source holds the node, so it must rise with the drive.
    """
    drive = _vector(drive, "drive")
    current = _vector(current, "current")
    if drive.size != current.size:
        raise MeasureError(f"{current.size} currents against {drive.size} drive points")
    step = drive[-1] - drive[0]
    flow = current[-1] - current[0]
    if step == 0:
        raise MeasureError("the drive does not move")
    if flow == 0:
        raise MeasureError("no current follows the drive (open path?)")
    resistance = step / flow
    if resistance < 0:
        raise MeasureError(f"current steps by {flow:.4g} A against a drive step of {step:.4g} V "
                           "(sign swapped?)")
    return float(resistance)


def corner_frequency(freq, admittance):
    """Frequency at which the admittance of R parallel to C turns capacitive, its phase crossing 45 deg."""
    freq, admittance = _sweep(freq, admittance, "admittance")
    if np.any(admittance == 0):
        raise MeasureError("admittance is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(admittance)))
    if abs(phase[0]) > 10:
        raise MeasureError(f"admittance phase at {freq[0]:g} Hz is {phase[0]:.1f} deg, not resistive "
                           "(sign swapped?)")
    found = _crossings(np.log10(freq), phase - 45, phase)
    if not found:
        raise MeasureError("admittance phase never reaches 45 deg within the sweep")
    return found[0][0]


def mismatch(first, second):
    """Difference of two values over their mean, in percent."""
    first, second = float(first), float(second)
    if not (math.isfinite(first) and math.isfinite(second)):
        raise MeasureError("non-finite value in a mismatch")
    mean = (first + second) / 2
    if mean == 0:
        raise MeasureError("mismatch of two values with a zero mean")
    return 100 * (first - second) / mean


# BIQUAD NETWORK
def _biquad_terms(freq, h):
    """Least-squares (f0, Q, K) of h = K / (1 + s/(w0 Q) + s^2/w0^2), and the fitted response."""
    # frequencies scaled to the band's middle, to keep the columns alike in size
    reference = math.sqrt(freq[0] * freq[-1])
    s = 1j * freq / reference
    columns = np.column_stack([h, s * h, s * s * h])
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([np.ones(freq.size), np.zeros(freq.size)])
    (constant, linear, square), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if constant == 0 or square == 0 or constant / square <= 0:
        raise MeasureError("response is not a second-order low-pass (no complex pair in the fit)")
    natural = math.sqrt(constant / square)
    quality = constant / (linear * natural)
    if quality <= 0:
        raise MeasureError(f"fitted Q is {quality:.3g}, a pole pair in the right half-plane")
    fitted = 1 / (constant + linear * s + square * s * s)
    return natural * reference, float(quality), float(1 / constant), fitted


def biquad_fit(freq, h, span=3.0, tolerance=0.01):
    """Natural frequency, Q and low-frequency gain K of a second-order low-pass.

    Fits h = K / (1 + s/(w0 Q) + s^2/w0^2) with real coefficients, each point weighted by its
    relative error, over a factor of span either side of the natural frequency. The band is
    refound from each fit until it holds still, which keeps far poles and feedthrough out of
    the figure. Raises if the sweep does not reach the band, or if the fit misses any point in
    it by more than tolerance (a share of |h|).
    """
    freq, h = _sweep(freq, h)
    if np.any(h == 0):
        raise MeasureError("response is zero at some point")

    band = np.ones(freq.size, dtype=bool)
    for _ in range(10):
        natural, quality, gain, fitted = _biquad_terms(freq[band], h[band])
        if freq[0] > natural / span * (1 + 1e-9) or freq[-1] < natural * span * (1 - 1e-9):
            raise MeasureError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz does not reach a factor of "
                               f"{span:g} either side of the natural frequency {natural:g} Hz")
        within = (freq >= natural / span) & (freq <= natural * span)
        if np.count_nonzero(within) < 10:
            raise MeasureError(f"only {np.count_nonzero(within)} points within a factor of {span:g} "
                               f"of the natural frequency {natural:g} Hz")
        if np.array_equal(within, band):
            break
        band = within
    else:
        raise MeasureError("the band of the fit does not settle")

    miss = float(np.max(np.abs(fitted / h[band] - 1)))
    if miss > tolerance:
        raise MeasureError(f"second-order fit misses the response by {miss:.2%}, "
                           f"more than {tolerance:.2%}")
    return natural, quality, gain
