import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation

CODES = range(16)
ICAS_TARGET = 2.5e-3  # A
DRIFT_LIMIT = Decimal("0.001")
EDGE_SLACK = Decimal("1e6")  # Hz
MIN_POINTS = 3

# Each reading holds these until its measurement replaces them. No circuit
# draws -1e99 A or reflects +999 dB, so a reading that still holds one was
# never measured (a failed meas in ngspice keeps the value it had).
GUARD_ICAS = Decimal("-1e99")  # A
GUARD_S11_DB = Decimal("999")

BIAS_PREFIX = "bias_reading"
CAP_PREFIX = "cap_reading"

NUMBER = re.compile(r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?")
CODE = re.compile(r"0|[1-9]\d*")
BIAS_LINE = re.compile(r"bias_reading\s+code=(\S*)\s+(?:(failed)|icas=(\S*)\s+drift=(\S*))")
CAP_LINE = re.compile(r"cap_reading\s+code=(\S*)\s+(?:(failed)|freq=(\S*)\s+s11_db=(\S*))")
ANY_CODE = re.compile(r"code=(\S+)")


class TrimError(ValueError):
    pass


# BANDS

@dataclass(frozen=True)
class Band:
    low: Decimal  # Hz
    high: Decimal  # Hz


BANDS = {
    "l1": Band(Decimal("1.565e9"), Decimal("1.585e9")),
    "gnss": Band(Decimal("1.559e9"), Decimal("1.610e9")),  # BeiDou B1I to GLONASS G1
}
DEFAULT_BAND = "l1"


def named_band(name=DEFAULT_BAND):
    if not isinstance(name, str) or name not in BANDS:
        raise TrimError(f"band {name!r} is not one of {', '.join(BANDS)}")
    return BANDS[name]


# Readings keep the printed decimals beside their floats, so that ties and stale
# values are judged to the last printed digit and not after binary rounding.

@dataclass(frozen=True)
class BiasReading:
    code: int
    icas: float  # A
    drift: float
    icas_printed: Decimal = field(repr=False)


@dataclass(frozen=True)
class CapSweep:
    code: int
    freq: tuple  # Hz, ascending
    s11_db: tuple
    worst_db: float  # highest S11 inside the band
    worst_printed: Decimal = field(repr=False)


@dataclass(frozen=True)
class Pick:
    code: int
    value: float  # A for bias, dB for cap
    at_end: bool
    note: str


# LINE PARSING

def _garbled(kind, number, line, fault):
    found = ANY_CODE.search(line)
    where = f"{kind} code {found.group(1)}" if found else f"{kind} reading"
    return TrimError(f"{where}: garbled line {number} ({fault}): {line!r}")


def _code(kind, number, line, text):
    if not CODE.fullmatch(text):
        raise _garbled(kind, number, line, f"code {text!r} is not a whole number")
    code = int(text)
    if code not in CODES:
        raise _garbled(kind, number, line, f"code {code} is outside 0..15")
    return code


def _number(kind, number, line, name, text):
    if not NUMBER.fullmatch(text):
        raise _garbled(kind, number, line, f"{name} {text!r} is not a number")
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise _garbled(kind, number, line, f"{name} {text!r} is not a number") from None
    if not abs(float(value)) < float("inf"):
        raise _garbled(kind, number, line, f"{name} {text!r} is out of range")
    return value


def _lines(text, prefix):
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith(prefix):
            yield number, line


# BIAS TABLE

def read_bias(text):
    readings = {}
    for number, line in _lines(text, BIAS_PREFIX):
        match = BIAS_LINE.fullmatch(line)
        if not match:
            raise _garbled("bias", number, line, "fields do not match 'code= icas= drift=' or 'code= failed'")
        code = _code("bias", number, line, match.group(1))
        if code in readings:
            raise TrimError(f"bias code {code}: repeated reading on line {number}")
        if match.group(2):
            raise TrimError(f"bias code {code}: reading failed on line {number}")

        icas = _number("bias", number, line, "icas", match.group(3))
        drift = _number("bias", number, line, "drift", match.group(4))
        if icas == GUARD_ICAS:
            raise TrimError(f"bias code {code}: current {match.group(3)} A is the guard value, so it was never measured")
        if icas <= 0:
            raise TrimError(f"bias code {code}: current {match.group(3)} A is not positive")
        if drift < 0:
            raise _garbled("bias", number, line, "drift is negative")
        if drift > DRIFT_LIMIT:
            raise TrimError(f"bias code {code}: current still drifts by {drift} over the last tenth of its hold, above {DRIFT_LIMIT}")
        readings[code] = BiasReading(code, float(icas), float(drift), icas)

    # Two codes may read the same current: a broken DAC does that, and the
    # bias row judges the code picked from it.
    missing = [code for code in CODES if code not in readings]
    if missing:
        raise TrimError(f"bias code {', '.join(map(str, missing))}: missing reading")
    return readings


# CAP TABLE

def read_cap(text, band=DEFAULT_BAND):
    edges = named_band(band)
    points = {}
    for number, line in _lines(text, CAP_PREFIX):
        match = CAP_LINE.fullmatch(line)
        if not match:
            raise _garbled("cap", number, line, "fields do not match 'code= freq= s11_db=' or 'code= failed'")
        code = _code("cap", number, line, match.group(1))
        if match.group(2):
            raise TrimError(f"cap code {code}: reading failed on line {number}")

        freq = _number("cap", number, line, "freq", match.group(3))
        s11 = _number("cap", number, line, "s11_db", match.group(4))
        if s11 == GUARD_S11_DB:
            raise TrimError(f"cap code {code}: S11 at {match.group(3)} Hz is the guard value, so it was never measured")
        if freq <= 0:
            raise _garbled("cap", number, line, "frequency is not positive")
        sweep = points.setdefault(code, {})
        if freq in sweep:
            raise TrimError(f"cap code {code}: repeated reading at {match.group(3)} Hz on line {number}")
        sweep[freq] = s11

    missing = [code for code in CODES if code not in points]
    if missing:
        raise TrimError(f"cap code {', '.join(map(str, missing))}: missing reading")

    sweeps = {}
    for code in CODES:
        freq = tuple(sorted(points[code]))
        s11 = tuple(points[code][f] for f in freq)
        if len(freq) < MIN_POINTS:
            raise TrimError(f"cap code {code}: {len(freq)} frequency points, fewer than {MIN_POINTS}")
        if not edges.low - EDGE_SLACK <= freq[0] <= edges.low:
            raise TrimError(f"cap code {code}: sweep starts at {freq[0]} Hz, not within {EDGE_SLACK} Hz at or below {edges.low} Hz")
        if not edges.high <= freq[-1] <= edges.high + EDGE_SLACK:
            raise TrimError(f"cap code {code}: sweep ends at {freq[-1]} Hz, not within {EDGE_SLACK} Hz at or above {edges.high} Hz")
        in_band = [value for f, value in zip(freq, s11) if edges.low <= f <= edges.high]
        if not in_band:
            raise TrimError(f"cap code {code}: no frequency point from {edges.low} to {edges.high} Hz")
        worst = max(in_band)
        sweeps[code] = CapSweep(code, tuple(map(float, freq)), tuple(map(float, s11)), float(worst), worst)
    return sweeps


# PICKS

def _end_note(kind, code):
    if code == CODES[0]:
        return f"{kind} code {code} is the bottom of the trim range, which is used up at that end"
    if code == CODES[-1]:
        return f"{kind} code {code} is the top of the trim range, which is used up at that end"
    return ""


def _pick(kind, code, value):
    note = _end_note(kind, code)
    return Pick(code, float(value), bool(note), note)


def pick_bias(text, target=ICAS_TARGET):
    """Code whose current is nearest target, compared in the printed decimals."""
    try:
        goal = Decimal(str(target))
    except InvalidOperation:
        raise TrimError(f"bias target {target!r} is not a number") from None
    if not goal.is_finite() or goal <= 0:
        raise TrimError(f"bias target {target!r} is not a positive current")
    readings = read_bias(text)
    best = min(CODES, key=lambda code: (abs(readings[code].icas_printed - goal), code))
    return _pick("bias", best, readings[best].icas)


def pick_cap(text, band=DEFAULT_BAND):
    sweeps = read_cap(text, band)
    best = min(CODES, key=lambda code: (sweeps[code].worst_printed, code))
    return _pick("cap", best, sweeps[best].worst_db)


# RUNNER OUTPUT

def format_picks(bias, cap):
    lines = [
        f"bias_code = {bias.code}",
        f"cap_code = {cap.code}",
        f"trim_icas_ma = {bias.value * 1e3:.6g}",
        f"trim_s11_db = {cap.value:.6g}",
    ]
    lines += [f"trim note: {pick.note}" for pick in (bias, cap) if pick.at_end]
    return lines


def _bits(kind, code):
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise TrimError(f"{kind} code {code!r} is not a whole number in 0..15")
    return tuple((code >> bit) & 1 for bit in range(4))


def code_bits(bias_code, cap_code):
    """Pin levels (0 or 1) of BIAS_TRIM0..3 and CAP_TRIM0..3, bit 0 first."""
    return _bits("bias", bias_code), _bits("cap", cap_code)
