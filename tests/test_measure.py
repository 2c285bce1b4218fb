import math

import numpy as np
import pytest

from glass_ear.measure import (
    capacitance,
    db10,
    db20,
    im3_slope,
    intercepts,
    least_point,
    line_amplitudes,
    nf_db,
    nf_from_gain,
    rollett,
    stability_extremes,
    tone_amplitude,
    tone_gain_db,
    window_reading,
    worst_in_band,
)

F_L1 = 1.57542e9


# DECIBELS

def test_db_helpers():
    assert db20(10) == pytest.approx(20.0)
    assert db10(10) == pytest.approx(10.0)
    assert db20(0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert np.allclose(db10([1, 100]), [0, 20])


@pytest.mark.parametrize("value", [0, -1, [1, 0], float("nan"), float("inf"), "x"])
def test_db_refused(value):
    with pytest.raises(ValueError):
        db20(value)
    with pytest.raises(ValueError):
        db10(value)


# SETTLED CURRENT

def settle_grid(t_end, count):
    # steps grow along the run, as a transient's do once the edges are past
    steps = np.geomspace(1, 20, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * t_end / time[-1]


def test_window_exponential_settling():
    i_final, step, tau = 2.5e-3, 0.3, 200e-9
    time = settle_grid(1e-6, 4000)
    current = i_final * (1 - step * np.exp(-time / tau))
    mean, drift = window_reading(time, current, 0.0, 1e-6)

    # hand numbers, with the last tenth from 0.9 us to 1.0 us in halves of 50 ns
    first = i_final * (1 - step * tau * (math.exp(-4.5) - math.exp(-4.75)) / 50e-9)
    second = i_final * (1 - step * tau * (math.exp(-4.75) - math.exp(-5.0)) / 50e-9)
    tail = step * tau * (math.exp(-4.5) - math.exp(-5.0)) / 100e-9
    assert drift == pytest.approx(2 * (second - first) / (i_final * (1 - tail)), rel=1e-5)
    assert drift == pytest.approx(1.30796e-3, rel=1e-4)
    assert mean == pytest.approx(i_final * (1 - tail), rel=1e-7)
    assert mean == pytest.approx(2.493443e-3, rel=1e-6)


def test_window_is_time_weighted():
    time = np.array([0.0, 0.5, 0.9, 0.91, 0.92, 0.93, 1.0])
    current = np.array([1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 3.0])
    mean, drift = window_reading(time, current, 0.0, 1.0)
    assert mean == pytest.approx(1.7, rel=1e-12)

    # the ramp from 0.93 to 1.0 crosses the half at 0.95, where it reads 1 + 2 (2/7)
    at_half = 1 + 2 * 0.02 / 0.07
    first = (0.03 * 1 + 0.02 * (1 + at_half) / 2) / 0.05
    second = (at_half + 3) / 2
    assert drift == pytest.approx(2 * (second - first) / 1.7, rel=1e-12)


def test_window_edges_interpolated():
    time = np.array([0.0, 0.5, 1.08, 1.12, 1.15, 1.19, 1.3])
    current = 2 + time
    mean, drift = window_reading(time, current, 0.2, 1.2)
    assert mean == pytest.approx(2 + 1.15, rel=1e-12)
    assert drift == pytest.approx(2 * 0.05 / 3.15, rel=1e-12)


def test_window_ringing_is_not_drift():
    # a settled current that alternates from step to step, as trapezoidal ringing does
    time = np.linspace(0, 1e-6, 1001)
    current = 2.5e-3 * (1 + 7e-4 * (-1) ** np.arange(1001))
    mean, drift = window_reading(time, current, 0.0, 1e-6)
    assert mean == pytest.approx(2.5e-3, rel=1e-5)
    assert drift < 1e-4


def test_window_supply_sign_kept():
    time = np.linspace(0, 1e-6, 101)
    mean, drift = window_reading(time, np.full(101, -2.5e-3), 0.0, 1e-6)
    assert mean == pytest.approx(-2.5e-3)
    assert drift == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize(
    "time, current, t_start, t_end",
    [
        ([0, 1, 2, 3], [1, 1, 1], 0, 3),
        ([0, 1, 1, 3], [1, 1, 1, 1], 0, 3),
        ([0, 2, 1, 3], [1, 1, 1, 1], 0, 3),
        (np.linspace(0, 1, 101), np.r_[np.ones(100), np.nan], 0, 1),
        (np.linspace(0, 1, 101), np.ones(101), 0, 1.5),
        (np.linspace(0, 1, 101), np.ones(101), -0.1, 1),
        (np.linspace(0, 1, 101), np.ones(101), 0.5, 0.5),
        (np.linspace(0, 1, 11), np.ones(11), 0, 1),
        (np.linspace(0, 1, 101), np.r_[np.ones(90), np.zeros(11)], 0, 1),
        (np.linspace(0, 1, 101), ["a"] * 101, 0, 1),
        ([], [], 0, 1),
    ],
)
def test_window_refused(time, current, t_start, t_end):
    with pytest.raises(ValueError):
        window_reading(time, current, t_start, t_end)


# NOISE FIGURE

def test_nf_db():
    assert nf_db(2e-17, 1e-17) == pytest.approx(3.0103, abs=1e-4)
    assert nf_db(1e-17, 1e-17) == 0
    assert np.allclose(nf_db([2e-17, 4e-17], [1e-17, 1e-17]), [3.0103, 6.0206], atol=1e-4)


def test_nf_from_gain():
    # 4 k T0 R of a 50 ohm resistor at 290 K is 8.0078e-19 V^2/Hz
    source_at_output = 8.0078e-19 * 4.0**2
    assert nf_from_gain(source_at_output * 10**0.2, 4.0) == pytest.approx(2.0, abs=1e-4)
    assert nf_from_gain(source_at_output * 10**0.2, 4.0j) == pytest.approx(2.0, abs=1e-4)
    assert nf_from_gain(source_at_output * 10**0.2, 2.0) == pytest.approx(2.0 + 6.0206, abs=1e-4)
    assert nf_from_gain(source_at_output * 10**0.2 * 300 / 290, 4.0, t0=300) == pytest.approx(2.0, abs=1e-4)


@pytest.mark.parametrize(
    "total, source",
    [(1e-17, 2e-17), (0, 1e-17), (1e-17, 0), (-1e-17, 1e-18), (float("nan"), 1e-18), ([1e-17, 2e-17], [1e-18] * 3)],
)
def test_nf_refused(total, source):
    with pytest.raises(ValueError):
        nf_db(total, source)


def test_nf_from_gain_refused():
    with pytest.raises(ValueError):
        nf_from_gain(1e-17, 0)
    with pytest.raises(ValueError):
        nf_from_gain(1e-17, 4.0, rs=0)


# STABILITY

def test_rollett_matched_attenuator():
    # 6 dB matched pad: K = (1 + 0.25^2) / (2 * 0.25) = 2.125
    k, delta = rollett([0], [0.5], [0.5], [0])
    assert k[0] == pytest.approx(2.125, rel=1e-12)
    assert delta[0] == pytest.approx(0.25, rel=1e-12)


def test_rollett_hand_cases():
    # second: delta = 0.25 - 0.3, K = (1 - 0.25 - 0.25 + 0.0025) / 0.6
    # third: K above 1 but |delta| = 2
    k, delta = rollett([0, 0.5j, 0], [0.5, 0.1, 0.5], [0.5, 3, 4], [0, -0.5j, 0])
    assert np.allclose(k, [2.125, 0.8375, 1.25], rtol=1e-12)
    assert np.allclose(delta, [0.25, 0.05, 2.0], rtol=1e-12)
    assert k[1] < 1


@pytest.mark.parametrize(
    "s11, s12, s21, s22",
    [
        ([0], [0], [0.5], [0]),
        ([0, 0], [0.5], [0.5], [0]),
        ([np.nan], [0.5], [0.5], [0]),
        ([], [], [], []),
        ([[0]], [[0.5]], [[0.5]], [[0]]),
    ],
)
def test_rollett_refused(s11, s12, s21, s22):
    with pytest.raises(ValueError):
        rollett(s11, s12, s21, s22)


@pytest.mark.parametrize(
    "k, delta, answer",
    [
        ([3.0, 1.2, 1.05, 2.0, 0.5], [0.1, 0.3, 0.2, 0.25, 1.5], (1.05, 0.3)),
        ([3.0, 1.05, 1.2, 2.0, 0.5], [0.1, 0.2, 0.3, 0.25, 1.5], (1.05, 0.3)),
        ([1.01, 1.2, 1.05, 2.0, 0.5], [0.1, 0.3, 0.2, 0.35, 1.5], (1.01, 0.35)),
    ],
)
def test_stability_extremes(k, delta, answer):
    freq = [0.1e9, 1e9, 5e9, 10e9, 12e9]
    assert stability_extremes(freq, k, delta, 0.1e9, 10e9) == pytest.approx(answer)


def test_stability_log_sweep_end():
    freq = np.geomspace(0.1e9, 10e9, 201)
    freq[-1] *= 1 - 1e-12
    k = np.linspace(2, 1.5, 201)
    assert stability_extremes(freq, k, np.full(201, 0.4), 0.1e9, 10e9) == pytest.approx((1.5, 0.4))


def test_stability_short_sweep_refused():
    with pytest.raises(ValueError, match="cover"):
        stability_extremes([0.1e9, 1e9, 5e9], [2, 2, 2], [0.1, 0.1, 0.1], 0.1e9, 10e9)


# WORST IN BAND

@pytest.mark.parametrize(
    "values, answer",
    [
        ([-3.0, -12.0, -11.0, -14.0, -2.0], -11.0),
        ([-3.0, -14.0, -11.0, -12.0, -2.0], -11.0),
        ([-3.0, -9.5, -11.0, -14.0, -2.0], -9.5),
        ([-3.0, -14.0, -11.0, -9.5, -2.0], -9.5),
    ],
)
def test_worst_in_band(values, answer):
    freq = [1.560e9, 1.565e9, 1.575e9, 1.585e9, 1.590e9]
    assert worst_in_band(freq, values, 1.565e9, 1.585e9) == answer


@pytest.mark.parametrize(
    "freq, values",
    [
        ([1.560e9, 1.590e9], [-20.0, -20.0]),
        ([1.570e9, 1.575e9, 1.590e9], [-20.0, -20.0, -20.0]),
        ([1.560e9, 1.575e9, 1.580e9], [-20.0, -20.0, -20.0]),
        ([1.560e9, 1.575e9, 1.590e9], [-20.0, -20.0]),
        ([1.560e9, 1.575e9, 1.590e9], [-20.0, float("nan"), -20.0]),
        ([1.560e9, 1.575e9, 1.590e9], ["-20", "bad", "-20"]),
        ([], []),
    ],
)
def test_worst_in_band_refused(freq, values):
    with pytest.raises(ValueError):
        worst_in_band(freq, values, 1.565e9, 1.585e9)


def test_worst_in_band_reversed_band_refused():
    with pytest.raises(ValueError):
        worst_in_band([1.56e9, 1.59e9], [-20.0, -20.0], 1.585e9, 1.565e9)



# CAPACITANCE

def test_capacitance_of_a_known_current():
    omega = 2 * math.pi * F_L1
    assert capacitance(1j * omega * 250e-15 * 0.5, 0.5, F_L1) == pytest.approx(250e-15)
    assert capacitance(3e-6 + 1j * omega * 250e-15, 1.0, F_L1) == pytest.approx(250e-15)
    assert capacitance(1j * omega * 250e-15, 1.0, 2 * F_L1) == pytest.approx(125e-15)


@pytest.mark.parametrize("current, drive, freq", [
    (-1j * 2e-3, 1.0, F_L1),
    (2e-3, 1.0, F_L1),
    (1j * 2e-3, 0.0, F_L1),
    (1j * 2e-3, 1.0, 0.0),
    (complex("nan"), 1.0, F_L1),
    ("bad", 1.0, F_L1),
])
def test_capacitance_refused(current, drive, freq):
    with pytest.raises(ValueError):
        capacitance(current, drive, freq)


def test_least_point_in_both_orders():
    x = [1.0, 2.0, 3.0, 4.0, 5.0]
    assert least_point(x, [-10.0, -14.0, -12.0, -11.0, -9.0]) == (2.0, -14.0)
    assert least_point(x, [-9.0, -11.0, -12.0, -14.0, -10.0]) == (4.0, -14.0)
    assert least_point(x, [-9.0, -14.0, -14.0, -11.0, -10.0]) == (2.0, -14.0)


@pytest.mark.parametrize("x, values", [
    ([1.0, 2.0, 3.0], [-14.0, -12.0, -10.0]),
    ([1.0, 2.0, 3.0], [-10.0, -12.0, -14.0]),
    ([1.0, 3.0, 2.0], [-10.0, -14.0, -12.0]),
    ([1.0, 2.0, 3.0], [-10.0, float("nan"), -12.0]),
    ([1.0, 2.0, 3.0], [-10.0, -14.0]),
    ([1.0, 2.0], [-10.0, -14.0]),
    ([1.0, 2.0, 3.0], ["-10", "bad", "-12"]),
])
def test_least_point_refused(x, values):
    with pytest.raises(ValueError):
        least_point(x, values)


# TONE

def uneven_grid(t_stop, per_cycle, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, int(t_stop * F_L1 * per_cycle) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * (t_stop / time[-1])


def tone(time, amplitude, phase):
    omega = 2 * np.pi * F_L1
    return 0.9 + amplitude * np.cos(omega * time + phase) + 0.4 * amplitude * np.cos(2 * omega * time + 1.1)


def test_tone_on_aligned_grid():
    # the transient already sits on the resampling grid, so the answer is exact
    t_start = 30 / F_L1
    time = np.arange(0, 64 * 50) / (64 * F_L1)
    amplitude, phase = tone_amplitude(time, tone(time, 0.0123, 0.7), F_L1, t_start, 10)
    assert amplitude == pytest.approx(0.0123, rel=1e-9)
    assert phase == pytest.approx(0.7, abs=1e-9)


def test_tone_on_uneven_grid():
    time = uneven_grid(40e-9, 200)
    amplitude, phase = tone_amplitude(time, tone(time, 0.0123, -2.0), F_L1, 21.3e-9, 20)
    assert amplitude == pytest.approx(0.0123, rel=2e-4)
    assert phase == pytest.approx(-2.0, abs=1e-3)


def test_tone_sine_phase():
    time = np.arange(0, 64 * 20) / (64 * F_L1)
    amplitude, phase = tone_amplitude(time, 0.5 * np.sin(2 * np.pi * F_L1 * time), F_L1, 0.0, 8)
    assert amplitude == pytest.approx(0.5, rel=1e-9)
    assert phase == pytest.approx(-np.pi / 2, abs=1e-9)


def test_tone_rejects_offset_and_harmonic():
    time = np.arange(0, 64 * 20) / (64 * F_L1)
    v = 1.2 + 0.3 * np.cos(4 * np.pi * F_L1 * time) + 0.1 * np.cos(6 * np.pi * F_L1 * time)
    amplitude, _ = tone_amplitude(time, v, F_L1, 2 / F_L1, 12)
    assert amplitude < 1e-12


def test_tone_gain():
    time = uneven_grid(40e-9, 200)
    v_in = tone(time, 0.01, 0.3)
    v_out = tone(time, 0.05, 1.9)
    gain = tone_gain_db(
        tone_amplitude(time, v_out, F_L1, 21.3e-9, 20)[0],
        tone_amplitude(time, v_in, F_L1, 21.3e-9, 20)[0],
    )
    assert gain == pytest.approx(13.9794, abs=1e-3)
    assert tone_gain_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert tone_gain_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("out_amp, in_amp", [(0, 1), (1, 0), (-1, 1), (float("nan"), 1)])
def test_tone_gain_refused(out_amp, in_amp):
    with pytest.raises(ValueError):
        tone_gain_db(out_amp, in_amp)


@pytest.mark.parametrize(
    "change",
    [
        {"cycles": 0},
        {"cycles": 2.5},
        {"cycles": 40},
        {"t_start": -1e-9},
        {"freq": 0},
        {"points_per_cycle": 32},
        {"coarse": True},
        {"v": "short"},
        {"v": "nan"},
    ],
)
def test_tone_refused(change):
    time = uneven_grid(40e-9, 200) if not change.get("coarse") else uneven_grid(40e-9, 10)
    v = tone(time, 0.01, 0.0)
    if change.get("v") == "short":
        v = v[:-1]
    if change.get("v") == "nan":
        v[len(v) // 2] = np.nan
    arguments = {"freq": F_L1, "t_start": 21.3e-9, "cycles": 20}
    arguments.update({key: value for key, value in change.items() if key in ("cycles", "t_start", "freq", "points_per_cycle")})
    with pytest.raises(ValueError):
        tone_amplitude(time, v, **arguments)


# TWO TONES

F1, F2 = 1.575e9, 1.580e9
LINES = (F1, F2, 2 * F1 - F2, 2 * F2 - F1)
BEAT = 200e-9


def two_tones(time, fund, im3_low, im3_high):
    phases = (0.3, -1.1, 2.0, 0.4)
    amplitudes = (fund, fund, im3_low, im3_high)
    v = 0.9 + 0.02 * np.cos(2 * np.pi * 2 * F1 * time)
    for freq, amplitude, phase in zip(LINES, amplitudes, phases):
        v = v + amplitude * np.cos(2 * np.pi * freq * time + phase)
    return v


def beat_grid(step=6.25e-12, settle=50e-9):
    return np.arange(0, int(round((settle + BEAT) / step)) + 1) * step


def read_intercepts(level, fund, im3_low, im3_high):
    time = beat_grid()
    lines = line_amplitudes(time, two_tones(time, fund, im3_low, im3_high), LINES, time[-1] - BEAT, BEAT)
    return intercepts(level, *lines)


def test_two_tone_known_ratio():
    # IM3 60 dB under each tone puts the intercept 30 dB above the level
    lower, upper = read_intercepts(-40.0, 0.1, 1e-4, 1e-4)
    assert lower == pytest.approx(-10.0, abs=0.1)
    assert upper == pytest.approx(-10.0, abs=0.1)


def test_two_tone_im3_doubled_moves_three_db():
    base = read_intercepts(-36.0, 0.05, 2e-4, 2e-4)
    doubled = read_intercepts(-36.0, 0.05, 4e-4, 4e-4)
    assert base[0] - doubled[0] == pytest.approx(10 * math.log10(2), abs=0.02)
    assert base[1] - doubled[1] == pytest.approx(10 * math.log10(2), abs=0.02)


@pytest.mark.parametrize("im3_low, im3_high", [(1e-4, 4e-4), (4e-4, 1e-4)])
def test_two_tone_lines_kept_apart(im3_low, im3_high):
    # the lower pair reads the lower line and the upper pair the upper, whichever is larger
    lower, upper = read_intercepts(-40.0, 0.1, im3_low, im3_high)
    assert lower == pytest.approx(-40 + db20(0.1 / im3_low) / 2, abs=0.1)
    assert upper == pytest.approx(-40 + db20(0.1 / im3_high) / 2, abs=0.1)


def test_im3_slope():
    assert im3_slope(-40, 1e-4, -36, 1e-4 * 10 ** (12 / 20)) == pytest.approx(3.0)
    assert im3_slope(-36, 2e-4, -40, 1e-4) == pytest.approx(db20(2) / 4)


@pytest.mark.parametrize("fault", ["nan", "short", "empty", "window", "coarse", "not_whole", "backwards"])
def test_two_tone_garbled_waveform_refused(fault):
    time = beat_grid()
    v = two_tones(time, 0.1, 1e-4, 1e-4)
    t_start, duration = time[-1] - BEAT, BEAT
    if fault == "nan":
        v[len(v) - 100] = np.nan
    if fault == "short":
        v = v[:-1]
    if fault == "empty":
        time, v = np.array([]), np.array([])
    if fault == "window":
        t_start = time[-1] - BEAT / 2
    if fault == "coarse":
        time = beat_grid(step=50e-12)
        v = two_tones(time, 0.1, 1e-4, 1e-4)
    if fault == "not_whole":
        duration = BEAT * 0.99
    if fault == "backwards":
        time = time[::-1].copy()
    with pytest.raises(ValueError):
        line_amplitudes(time, v, LINES, t_start, duration)


@pytest.mark.parametrize("lines", [(0.1, 0.1, 0.0, 1e-4), (0.1, 0.1, 1e-4, float("nan")), (-0.1, 0.1, 1e-4, 1e-4)])
def test_intercepts_missing_line_refused(lines):
    with pytest.raises(ValueError):
        intercepts(-40.0, *lines)
