import numpy as np
import pytest

from glass_ear import bench, measure, power_down

F0 = bench.F0
SETTLED_MA = 2.5


# SETTLING TIME

def exponential(delay, tau, stop=10e-6, step=5e-9):
    time = np.arange(0, stop, step)
    values = np.where(time > delay, 1 - np.exp(-(time - delay) / tau), 0.0)
    return time, values


def test_settling_time_of_an_exponential():
    time, values = exponential(0.2e-6, 0.5e-6)
    expected = 0.2e-6 + 0.5e-6 * np.log(1 / 0.05)
    assert measure.settling_time(time, values, 1.0, 0.05) == pytest.approx(expected, abs=2e-9)


def test_settling_time_follows_the_tolerance():
    time, values = exponential(0.2e-6, 0.5e-6)
    wide = measure.settling_time(time, values, 1.0, 0.1)
    assert wide == pytest.approx(0.2e-6 + 0.5e-6 * np.log(10), abs=2e-9)
    assert wide < measure.settling_time(time, values, 1.0, 0.05)


def test_settling_time_counts_a_late_excursion():
    time, values = exponential(0.2e-6, 0.5e-6)
    values[(time > 4e-6) & (time < 4.1e-6)] = 0.8
    assert measure.settling_time(time, values, 1.0, 0.05) == pytest.approx(4.1e-6, abs=6e-9)


def test_settling_time_from_above():
    time, values = exponential(0.2e-6, 0.5e-6)
    assert measure.settling_time(time, 2 - values, 1.0, 0.05) == pytest.approx(
        measure.settling_time(time, values, 1.0, 0.05), abs=1e-12)


@pytest.mark.parametrize("case", ["never", "inside", "nan", "length", "zero"])
def test_settling_time_refuses(case):
    time, values = exponential(0.2e-6, 0.5e-6)
    final, tolerance = 1.0, 0.05
    if case == "never":
        values = values * 0.5
    elif case == "inside":
        values = np.ones_like(values)
    elif case == "nan":
        values[10] = np.nan
    elif case == "length":
        values = values[:-1]
    else:
        final = 0.0
    with pytest.raises(ValueError):
        measure.settling_time(time, values, final, tolerance)


# POWER-DOWN CURRENT

def reading(vdd, vdd_rf, iref):
    return {"vsupply": vdd, "vsupply_rf": vdd_rf, "viref": iref}


@pytest.mark.parametrize("worse", [0.0, 1.0])
def test_off_current_takes_the_worse_return(worse):
    small, large = reading(1e-9, 0.5e-9, 0.1e-9), reading(300e-9, 0.5e-9, 0.1e-9)
    readings = {0.0: large if worse == 0 else small, 1.0: large if worse == 1 else small}
    figures = power_down.off_figures(readings)
    assert figures["pd_current_na"] == pytest.approx(300.6)
    assert figures["pd_current_gnd_na" if worse == 0 else "pd_current_1v_na"] == pytest.approx(300.6)
    assert figures["pd_current_1v_na" if worse == 0 else "pd_current_gnd_na"] == pytest.approx(1.6)


def test_off_current_counts_a_current_either_way():
    figures = power_down.off_figures({0.0: reading(-400e-9, 0, 0), 1.0: reading(0, 0, 100e-9)})
    assert figures["pd_current_na"] == pytest.approx(400)


@pytest.mark.parametrize("readings", [
    {0.0: reading(1e-9, 1e-9, 1e-9)},
    {0.0: reading(1e-9, 1e-9, 1e-9), 1.0: {"vsupply": 1e-9, "vsupply_rf": 1e-9}},
])
def test_off_current_needs_every_reading(readings):
    with pytest.raises(bench.BenchError):
        power_down.off_figures(readings)


# WAKE-UP

def wake_run(tau=0.4e-6, out_wake=0.1, out_settled=0.1, gate_tone=0.01, spike=False, stop_early=False):
    """A wake transient: the current rises exponentially after EN, and a tone fills each window."""
    windows = power_down.windows()
    coarse = np.arange(0, windows[-1][1], power_down.STEP)
    fine = [np.linspace(start, stop, 64 * power_down.WINDOW_CYCLES + 1) for start, stop in windows]
    time = np.unique(np.concatenate([coarse] + fine + [[windows[-1][1]]]))
    if stop_early:
        time = time[time < windows[-1][0]]
    after = time - power_down.EN_RISE - 0.3e-6
    current = np.where(after > 0, SETTLED_MA * 1e-3 * (1 - np.exp(-after / tau)), 0.0)
    out = np.full_like(time, 0.8)
    gate = np.full_like(time, 0.84)
    for (start, stop), amplitude in zip(windows, (out_wake, out_settled)):
        inside = (time >= start) & (time <= stop)
        out[inside] += amplitude * np.sin(2 * np.pi * F0 * (time[inside] - start))
        gate[inside] += gate_tone * np.sin(2 * np.pi * F0 * (time[inside] - start))
        if spike:
            current[inside] *= 1.2
    return {"time": time, "vsupply_rf#branch": -current, "out": out, "rfin": gate}


def test_wake_time_of_a_known_rise():
    figures, probes, record = power_down.wake_figures(wake_run())
    assert figures["wake_us"] == pytest.approx(0.3 + 0.4 * np.log(20), abs=0.01)
    assert figures["icas_settled_ma"] == pytest.approx(SETTLED_MA, rel=1e-6)
    assert len(probes) == len(power_down.PROBE_DELAYS)
    assert record["wake_us"] == figures["wake_us"]


def test_wake_time_follows_the_time_constant():
    slow = power_down.wake_figures(wake_run(tau=0.8e-6))[0]["wake_us"]
    assert slow == pytest.approx(0.3 + 0.8 * np.log(20), abs=0.01)


def test_wake_leaves_the_tone_windows_out():
    figures = power_down.wake_figures(wake_run(spike=True))[0]
    assert figures["wake_us"] == pytest.approx(0.3 + 0.4 * np.log(20), abs=0.01)


@pytest.mark.parametrize("wake, settled", [(0.1, 0.05), (0.05, 0.1)])
def test_wake_gain_in_both_orders(wake, settled):
    figures = power_down.wake_figures(wake_run(out_wake=wake, out_settled=settled))[0]
    assert figures["wake_gain_db"] == pytest.approx(20 * np.log10(wake / settled), abs=1e-3)
    assert figures["settled_tone_gain_db"] == pytest.approx(20 * np.log10(settled / 0.01), abs=1e-3)


def test_wake_refuses_a_current_still_rising():
    with pytest.raises(bench.BenchError):
        power_down.wake_figures(wake_run(tau=4e-6))


def test_wake_refuses_a_short_run():
    with pytest.raises(bench.BenchError):
        power_down.wake_figures(wake_run(stop_early=True))


def test_wake_needs_the_gate():
    vectors = wake_run()
    del vectors["rfin"]
    with pytest.raises(bench.BenchError):
        power_down.wake_figures(vectors)


# TONE WINDOWS

def test_tone_source_in_two_windows():
    windows = power_down.windows()
    line = bench.tone_source("vsource src 0 dc 0 ac 1 pwl(0 0 1u 0)", windows)
    numbers = [float(word) for word in line[line.index("pwl(") + 4:-1].split()]
    times, values = numbers[0::2], numbers[1::2]
    assert np.all(np.diff(times) > 0)
    assert times[0] == 0 and values[0] == 0
    for start, _ in windows:
        assert values[times.index(pytest.approx(start, abs=1e-15))] == 0
    assert len(times) == 1 + 2 * (1 + power_down.WINDOW_CYCLES * bench.TONE_POINTS)
    assert max(values) == pytest.approx(bench.TONE_EMF, rel=1e-3)


# OFF STATE

def off_run(vdd=1.8, rail=1.8, enable=0.0):
    time = np.linspace(0, power_down.OFF_SPAN, 201)
    return {"time": time, "vdd": np.full_like(time, rail), "vdd_rf": np.full_like(time, vdd), "en": np.full_like(time, enable)}


def test_off_state_accepted():
    power_down.check_off_state(off_run(), 1.8)


@pytest.mark.parametrize("case", [{"rail": 0.0}, {"rail": 1.7}, {"enable": 1.8}, {"enable": 0.2}])
def test_off_state_refused(case):
    with pytest.raises(bench.BenchError):
        power_down.check_off_state(off_run(**case), 1.8)


def test_off_state_needs_the_supplies():
    vectors = off_run()
    del vectors["vdd_rf"]
    with pytest.raises(bench.BenchError):
        power_down.check_off_state(vectors, 1.8)
