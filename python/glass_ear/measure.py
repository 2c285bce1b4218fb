import math

import numpy as np

BOLTZMANN = 1.380649e-23  # J/K
MIN_WINDOW_POINTS = 3  # samples inside the last tenth of a reading window
MIN_GRID_POINTS = 64  # resampled points a cycle
MIN_SOURCE_POINTS = 16  # transient samples a cycle, from the largest step in the window
BAND_SLACK = 1e-9  # relative, for log sweeps that land a hair off their end points


# INPUT CHECKS

def _vector(name, values, kind=float, minimum=1):
    try:
        array = np.asarray(values, dtype=kind)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a numeric vector") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, fewer than {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def _same_length(**arrays):
    sizes = {name: array.size for name, array in arrays.items()}
    if len(set(sizes.values())) != 1:
        raise ValueError(f"vector lengths differ: {sizes}")


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _positive(name, values):
    array = _vector(name, np.atleast_1d(values))
    if np.any(array <= 0):
        raise ValueError(f"{name} holds a zero or negative value")
    return array


def _shape_like(values, result):
    return float(result[0]) if np.ndim(values) == 0 else result


def _time_axis(time):
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")


def _band(freq, fmin, fmax):
    fmin = _scalar("fmin", fmin)
    fmax = _scalar("fmax", fmax)
    if not fmin < fmax:
        raise ValueError(f"band {fmin} to {fmax} Hz is empty")
    slack = BAND_SLACK * max(abs(fmin), abs(fmax))
    if freq.min() > fmin + slack or freq.max() < fmax - slack:
        raise ValueError(f"sweep {freq.min()} to {freq.max()} Hz does not cover the band {fmin} to {fmax} Hz")
    mask = (freq >= fmin - slack) & (freq <= fmax + slack)
    if not np.any(mask):
        raise ValueError(f"no point from {fmin} to {fmax} Hz")
    return mask


# DECIBELS

def db20(x):
    return _shape_like(x, 20 * np.log10(_positive("db20 input", x)))


def db10(x):
    return _shape_like(x, 10 * np.log10(_positive("db10 input", x)))


# SETTLED CURRENT

def window_reading(time, current, t_start, t_end):
    """Mean over the last tenth of [t_start, t_end], and the drift across that tenth.

    The drift is twice the difference between the means of the tenth's two
    halves, against the tenth's mean: a slope over the whole tenth that a
    trapezoidal transient's step-to-step ringing does not move.
    """
    time = _vector("time", time, minimum=2)
    current = _vector("current", current, minimum=2)
    _same_length(time=time, current=current)
    _time_axis(time)
    t_start = _scalar("t_start", t_start)
    t_end = _scalar("t_end", t_end)
    if not t_start < t_end:
        raise ValueError(f"window {t_start} to {t_end} s is empty")
    if t_start < time[0] or t_end > time[-1]:
        raise ValueError(f"window {t_start} to {t_end} s lies outside the run, {time[0]} to {time[-1]} s")

    t_tenth = t_end - (t_end - t_start) / 10
    t_half = (t_tenth + t_end) / 2
    if np.count_nonzero((time >= t_tenth) & (time <= t_end)) < MIN_WINDOW_POINTS:
        raise ValueError(f"fewer than {MIN_WINDOW_POINTS} samples from {t_tenth} to {t_end} s")

    mean = _time_mean(time, current, t_tenth, t_end)
    first = _time_mean(time, current, t_tenth, t_half)
    second = _time_mean(time, current, t_half, t_end)
    if mean == 0:
        raise ValueError(f"current averages to zero over {t_tenth} to {t_end} s, so its drift is undefined")
    drift = float(2 * abs(second - first) / abs(mean))
    return mean, drift


def settling_time(time, values, final, tolerance):
    """First time after which values stay within tolerance of final, relative, crossing interpolated."""
    time = _vector("time", time, minimum=2)
    values = _vector("values", values, minimum=2)
    _same_length(time=time, values=values)
    _time_axis(time)
    final = _scalar("final", final)
    tolerance = _scalar("tolerance", tolerance)
    if final == 0 or not 0 < tolerance < 1:
        raise ValueError(f"a final value of {final} with a tolerance of {tolerance} sets no band")

    error = np.abs(values - final) - tolerance * abs(final)
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        raise ValueError("the values start inside the band, so no settling is seen")
    last = outside[-1]
    if last == len(time) - 1:
        raise ValueError(f"the values are still outside the band at {time[-1]} s")
    share = error[last] / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]))


def _time_mean(time, values, t_from, t_to):
    inside = (time > t_from) & (time < t_to)
    edge = np.interp([t_from, t_to], time, values)
    t = np.concatenate(([t_from], time[inside], [t_to]))
    v = np.concatenate(([edge[0]], values[inside], [edge[1]]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t_to - t_from))


# NOISE FIGURE

def nf_db(output_noise_psd, source_noise_psd):
    """Both PSDs in V^2/Hz at the output."""
    total = _positive("output noise PSD", output_noise_psd)
    source = _positive("source noise PSD", source_noise_psd)
    if total.size != source.size and 1 not in (total.size, source.size):
        raise ValueError(f"noise PSD lengths differ: {total.size} and {source.size}")

    # Output noise below the source's own share means swapped or wrong inputs, and
    # its negative NF would pass any upper limit.
    ratio = total / source
    if np.any(ratio < 1):
        raise ValueError("output noise is below the source's own contribution")
    result = 10 * np.log10(ratio)
    if np.ndim(output_noise_psd) == 0 and np.ndim(source_noise_psd) == 0:
        return float(result[0])
    return result


def nf_from_gain(output_noise_psd, gain_magnitude, rs=50, t0=290):
    """gain_magnitude is from the source EMF to the output."""
    gain = np.abs(_vector("gain", np.atleast_1d(gain_magnitude), kind=complex))
    if np.any(gain == 0):
        raise ValueError("gain is zero")
    rs = _scalar("rs", rs)
    t0 = _scalar("t0", t0)
    if rs <= 0 or t0 <= 0:
        raise ValueError("rs and t0 must be positive")
    source = 4 * BOLTZMANN * t0 * rs * gain**2
    if np.ndim(gain_magnitude) == 0:
        source = float(source[0])
    return nf_db(output_noise_psd, source)


# STABILITY

def rollett(s11, s12, s21, s22):
    s11 = _vector("s11", s11, kind=complex)
    s12 = _vector("s12", s12, kind=complex)
    s21 = _vector("s21", s21, kind=complex)
    s22 = _vector("s22", s22, kind=complex)
    _same_length(s11=s11, s12=s12, s21=s21, s22=s22)
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise ValueError("S12 S21 is zero, so K is undefined")
    delta = np.abs(s11 * s22 - s12 * s21)
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta**2) / (2 * loop)
    return k, delta


def stability_extremes(freq, k, delta, fmin, fmax):
    freq = _vector("freq", freq)
    k = _vector("k", k)
    delta = _vector("delta", delta)
    _same_length(freq=freq, k=k, delta=delta)
    mask = _band(freq, fmin, fmax)
    return float(k[mask].min()), float(delta[mask].max())


def worst_in_band(freq, values, fmin, fmax):
    freq = _vector("freq", freq)
    values = _vector("values", values)
    _same_length(freq=freq, values=values)
    return float(values[_band(freq, fmin, fmax)].max())


# CAPACITANCE

def capacitance(current, drive, freq):
    """Capacitance that carries a complex current for a complex drive across it at freq; the current
    is taken into the held end, so a capacitor reads positive."""
    try:
        current, drive = complex(current), complex(drive)
    except (TypeError, ValueError):
        raise ValueError("current and drive must be numbers") from None
    freq = _scalar("freq", freq)
    if not (np.isfinite(current) and np.isfinite(drive)) or drive == 0 or freq <= 0:
        raise ValueError("capacitance needs a finite current, a drive and a positive frequency")
    value = (current / drive).imag / (2 * math.pi * freq)
    if value <= 0:
        raise ValueError(f"the admittance reads {value:.3e} F, not a capacitance")
    return value


def least_point(x, values):
    """Abscissa of the least value on a grid, refused where the least lies at an end of it, since
    the minimum may then lie beyond the grid. Of equal values the lower abscissa is taken."""
    x = _vector("x", x, minimum=3)
    values = _vector("values", values, minimum=3)
    _same_length(x=x, values=values)
    if np.any(np.diff(x) <= 0):
        raise ValueError("x is not strictly increasing")
    index = int(np.argmin(values))
    if index in (0, x.size - 1):
        raise ValueError(f"the least value lies at the grid's end, x = {x[index]:.6g}")
    return float(x[index]), float(values[index])


# TONE

def _resampled(time, v, t_start, duration, shortest, count):
    """v on count even points from t_start over duration, once the run is known to cover it finely enough."""
    time = _vector("time", time, minimum=2)
    v = _vector("v", v, minimum=2)
    _same_length(time=time, v=v)
    _time_axis(time)
    t_stop = t_start + duration
    if t_start < time[0] or t_stop > time[-1] + shortest * 1e-6:
        raise ValueError(f"window {t_start} to {t_stop} s lies outside the run, {time[0]} to {time[-1]} s")
    first = max(np.searchsorted(time, t_start, side="right") - 1, 0)
    last = min(np.searchsorted(time, t_stop, side="left"), time.size - 1)
    if np.max(np.diff(time[first:last + 1])) > shortest / MIN_SOURCE_POINTS:
        raise ValueError(f"time step in the window exceeds a {MIN_SOURCE_POINTS}th of the shortest period")
    grid = t_start + np.arange(count) * (duration / count)
    return grid, np.interp(grid, time, v)


def tone_amplitude(time, v, freq, t_start, cycles, points_per_cycle=MIN_GRID_POINTS):
    """Peak amplitude and phase of v at freq, phase that of a cosine at t = 0."""
    freq = _scalar("freq", freq)
    t_start = _scalar("t_start", t_start)
    if freq <= 0:
        raise ValueError("freq must be positive")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a whole number of at least 1, got {cycles!r}")
    if isinstance(points_per_cycle, bool) or not isinstance(points_per_cycle, (int, np.integer)):
        raise ValueError("points_per_cycle must be a whole number")
    if points_per_cycle < MIN_GRID_POINTS:
        raise ValueError(f"points_per_cycle {points_per_cycle} is below {MIN_GRID_POINTS}")

    count = cycles * points_per_cycle
    grid, samples = _resampled(time, v, t_start, cycles / freq, 1 / freq, count)
    bin_value = 2 / count * np.sum(samples * np.exp(-2j * np.pi * freq * grid))
    return float(abs(bin_value)), float(np.angle(bin_value))


def tone_gain_db(out_amp, in_amp):
    out_amp = _scalar("out_amp", out_amp)
    in_amp = _scalar("in_amp", in_amp)
    if out_amp <= 0 or in_amp <= 0:
        raise ValueError("tone amplitudes must be positive")
    return 20 * math.log10(out_amp / in_amp)


# TWO TONES

def line_amplitudes(time, v, freqs, t_start, duration, points_per_cycle=MIN_GRID_POINTS):
    """Peak amplitude of v at each of freqs, from one DFT over a window that holds whole cycles of all."""
    freqs = _positive("freqs", freqs)
    t_start = _scalar("t_start", t_start)
    duration = _scalar("duration", duration)
    if duration <= 0:
        raise ValueError("duration must be positive")
    cycles = freqs * duration
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-6 * cycles):
        raise ValueError(f"the window of {duration} s holds no whole number of cycles of every line")

    count = int(np.ceil(points_per_cycle * freqs.max() * duration))
    grid, samples = _resampled(time, v, t_start, duration, 1 / freqs.max(), count)
    return [float(abs(2 / count * np.sum(samples * np.exp(-2j * np.pi * f * grid)))) for f in freqs]


def intercepts(level_dbm, fund_low, fund_high, im3_low, im3_high):
    """Input intercepts in dBm of the lower pair (f1, 2 f1 - f2) and the upper pair (f2, 2 f2 - f1).

    level_dbm is the available power of each tone at the port, and the amplitudes
    are those of the four lines at one node.
    """
    level = _scalar("level_dbm", level_dbm)
    amplitudes = _positive("line amplitudes", [fund_low, fund_high, im3_low, im3_high])
    lower = level + (db20(amplitudes[0]) - db20(amplitudes[2])) / 2
    upper = level + (db20(amplitudes[1]) - db20(amplitudes[3])) / 2
    return float(lower), float(upper)


def im3_slope(level_a, im3_a, level_b, im3_b):
    """Rise of an IM3 line in dB for each dB of input between two levels."""
    level_a = _scalar("level_a", level_a)
    level_b = _scalar("level_b", level_b)
    if level_a == level_b:
        raise ValueError("the two levels are equal")
    return float((db20(_scalar("im3_b", im3_b)) - db20(_scalar("im3_a", im3_a))) / (level_b - level_a))
