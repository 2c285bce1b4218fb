import math

import numpy as np
import pytest

from glass_ear import fit, measure
from glass_ear.fit import FitError, Point

G0 = 7.2 * np.exp(-1j * 2.1)
C3 = -30.0 + 12.0j  # intercept near -12 dBm from the port
WINDOW = np.linspace(11e-3, 20e-3, 5)


def cubic_points(c3=C3, emf=WINDOW):
    return [Point(float(a), complex(G0 * (1 + c3 * a * a))) for a in emf]


def sweep_line(mixer_return, point):
    gain_db = 20 * math.log10(abs(point.gain))
    phase = math.degrees(np.angle(point.gain))
    return (f"compression return_v={mixer_return:g} emf_mv={1e3 * point.emf:.6f} gain_db={gain_db:.6f} "
            f"phase_deg={phase:.6f} out_peak_mv={1e3 * abs(point.gain) * point.emf:.3f}")


# KNOWN ANSWERS

def test_known_cubic_gives_its_intercept():
    result = fit.fit_cubic(cubic_points())
    expected = 10 * math.log10(1 / abs(C3) / (8 * 50) / 1e-3)
    assert result.iip3_dbm == pytest.approx(expected, abs=0.1)
    assert result.c3 == pytest.approx(C3, rel=1e-6)
    assert result.g0 == pytest.approx(G0, rel=1e-9)


def test_doubled_coefficient_moves_the_intercept_3_db():
    base = fit.fit_cubic(cubic_points()).iip3_dbm
    doubled = fit.fit_cubic(cubic_points(2 * C3)).iip3_dbm
    assert base - doubled == pytest.approx(10 * math.log10(2), abs=0.01)


def test_phase_of_the_coefficient_is_kept():
    result = fit.fit_cubic(cubic_points(np.conj(C3)))
    assert result.c3.imag == pytest.approx(-C3.imag, rel=1e-6)
    assert result.c3.real == pytest.approx(C3.real, rel=1e-6)


def test_memoryless_cubic_in_time_gives_the_textbook_intercept():
    # y = a1 x + a3 x^3 has its input intercept at A^2 = 4 a1 / (3 |a3|)
    a1, a3, freq, cycles = 5.0, -900.0, 1.57542e9, 8
    time = np.linspace(0, cycles / freq, cycles * 200 + 1)
    points = []
    for emf in WINDOW:
        x = emf * np.cos(2 * np.pi * freq * time)
        amplitude, phase = measure.tone_amplitude(time, a1 * x + a3 * x**3, freq, 0.0, cycles)
        points.append(Point(float(emf), complex(amplitude / emf * np.exp(1j * phase))))
    result = fit.fit_cubic(points)
    expected = fit.emf_dbm(math.sqrt(4 * a1 / (3 * abs(a3))))
    assert result.iip3_dbm == pytest.approx(expected, abs=0.1)


# REFUSALS

def test_clipped_curve_is_refused():
    points = []
    for emf in WINDOW:
        out = abs(G0) * emf
        clipped = min(out, 0.12) + 0.2 * max(out - 0.12, 0)
        points.append(Point(float(emf), complex(clipped / emf)))
    with pytest.raises(FitError, match="A\\^2 law"):
        fit.fit_cubic(points)


def test_either_order_gives_the_same_fit():
    points = cubic_points()
    points[1] = Point(points[1].emf, points[1].gain * 1.0002)
    forward = fit.fit_cubic(points)
    backward = fit.fit_cubic(points[::-1])
    shuffled = fit.fit_cubic([points[index] for index in (3, 0, 4, 2, 1)])
    assert backward.c3 == pytest.approx(forward.c3, rel=1e-12)
    assert shuffled.c3 == pytest.approx(forward.c3, rel=1e-12)
    assert backward.law_error_db == pytest.approx(forward.law_error_db, rel=1e-12)


@pytest.mark.parametrize("points", [
    cubic_points()[:2],
    cubic_points()[:2] + [Point(float("nan"), 1 + 0j)],
    cubic_points()[:3] + [Point(0.0, 1 + 0j)],
    cubic_points()[:3] + [cubic_points()[1]],
])
def test_short_or_bad_points_are_refused(points):
    with pytest.raises(FitError):
        fit.fit_cubic(points)


def test_flat_curve_has_no_intercept():
    with pytest.raises(FitError, match="too little"):
        fit.fit_cubic(cubic_points(0j))
    with pytest.raises(FitError):
        fit.iip3_dbm(0j)


# SWEEP LINES

def test_sweep_lines_round_trip_by_return():
    text = "\n".join([sweep_line(0, point) for point in cubic_points()] +
                     [sweep_line(1, point) for point in cubic_points(2 * C3)] + ["other line"])
    ground = fit.fit_cubic(fit.read_sweep(text, 0.0))
    one_volt = fit.fit_cubic(fit.read_sweep(text, 1.0))
    assert ground.c3 == pytest.approx(C3, rel=1e-4)
    assert one_volt.c3 == pytest.approx(2 * C3, rel=1e-4)


def test_garbled_sweep_line_fails():
    lines = [sweep_line(0, point) for point in cubic_points()]
    lines[2] = lines[2].replace("gain_db=", "gain_db=x")
    with pytest.raises(FitError, match="unreadable"):
        fit.read_sweep("\n".join(lines), 0.0)


def test_missing_sweep_fails():
    text = "\n".join(sweep_line(0, point) for point in cubic_points())
    with pytest.raises(FitError, match="no compression points"):
        fit.read_sweep(text, 1.0)
    with pytest.raises(FitError):
        fit.read_sweep("", 0.0)
