import math
import re
from dataclasses import dataclass

import numpy as np

RS = 50.0
LAW_LIMIT_DB = 0.01
MIN_POINTS = 3

POINT = re.compile(
    r"compression return_v=(?P<ret>[-+.\deE]+) emf_mv=(?P<emf>[-+.\deE]+) "
    r"gain_db=(?P<gain>[-+.\deE]+) phase_deg=(?P<phase>[-+.\deE]+) out_peak_mv=(?P<out>[-+.\deE]+)"
)


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    emf: float  # source EMF amplitude, V
    gain: complex  # OUT over the source EMF


@dataclass(frozen=True)
class Cubic:
    g0: complex
    c3: complex  # 1/V^2 of source EMF
    law_error_db: float
    points: int

    @property
    def iip3_dbm(self):
        return iip3_dbm(self.c3)


def emf_dbm(emf, rs=RS):
    """Available power of a source of EMF amplitude emf."""
    return 10 * math.log10(emf**2 / (8 * rs) / 1e-3)


def iip3_dbm(c3, rs=RS):
    """Input intercept of G(A) = G0 (1 + c3 A^2): the two-tone IM3 lines meet the fundamentals at |c3| A^2 = 1."""
    size = abs(c3)
    if not math.isfinite(size) or size == 0:
        raise FitError(f"no third-order term to take an intercept from (c3 = {c3})")
    return emf_dbm(1 / math.sqrt(size), rs)


# COMPLEX CUBIC

def fit_cubic(points):
    """Least-squares G = G0 + G0 c3 A^2 over complex gains. The A^2 law must hold within 0.01 dB."""
    points = list(points)
    if len(points) < MIN_POINTS:
        raise FitError(f"{len(points)} points, the fit needs at least {MIN_POINTS}")
    emf = np.array([point.emf for point in points], dtype=float)
    gain = np.array([point.gain for point in points], dtype=complex)
    if not (np.all(np.isfinite(emf)) and np.all(np.isfinite(gain))):
        raise FitError("a point is not a number")
    if np.any(emf <= 0) or np.any(gain == 0):
        raise FitError("a point has no amplitude")
    if len(np.unique(emf)) != len(emf):
        raise FitError("two points share one amplitude")

    order = np.argsort(emf)
    emf, gain = emf[order], gain[order]
    square = emf**2
    basis = np.column_stack([np.ones_like(square), square])
    (g0, slope), *_ = np.linalg.lstsq(basis, gain, rcond=None)
    fitted = g0 + slope * square
    law_error = float(np.max(np.abs(20 * np.log10(np.abs(gain) / np.abs(fitted)))))
    if law_error > LAW_LIMIT_DB:
        raise FitError(f"the gain departs {law_error:.4f} dB from the A^2 law, more than {LAW_LIMIT_DB} dB")
    c3 = complex(slope / g0)

    # A change over the window that lies within the law's tolerance gives no intercept
    change = abs(c3) * (square[-1] - square[0])
    if change < 2 * (10 ** (LAW_LIMIT_DB / 20) - 1):
        raise FitError(f"the gain changes by {change:.2e} over the window, too little to read c3")
    return Cubic(complex(g0), c3, law_error, len(points))


# SWEEP LINES

def read_sweep(text, mixer_return):
    """Points of one load return from the compression lines that the model bench prints."""
    points = []
    for line in text.splitlines():
        if not line.startswith("compression "):
            continue
        match = POINT.fullmatch(line.strip())
        if not match:
            raise FitError(f"unreadable compression line: {line}")
        try:
            values = {key: float(value) for key, value in match.groupdict().items()}
        except ValueError:
            raise FitError(f"unreadable compression line: {line}") from None
        if values["ret"] != mixer_return:
            continue
        gain = 10 ** (values["gain"] / 20) * np.exp(1j * np.radians(values["phase"]))
        points.append(Point(values["emf"] * 1e-3, complex(gain)))
    if not points:
        raise FitError(f"no compression points with the load returned to {mixer_return:g} V")
    return points
