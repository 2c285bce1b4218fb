import json
import os
import sys
from pathlib import Path

import numpy as np

from glass_ear import bench, measure, trim
from glass_ear.ngspice import NgspiceError

TITLE = "* glass-ear curves of the trimmed core"
DECK = bench.ROOT / "benches" / "kstab.sp"
FILE_NAME = "curves.json"

SWEEP = "lin 241 1.0g 2.2g"  # 5 MHz steps, five of them in band
STABILITY_SWEEP = "dec 40 0.1g 10g"
STABILITY_SPAN = (0.1e9, 10e9)
MATCH_TOLERANCE = 1e-9  # relative, between the noise and ac frequency points

CURVES = ("freq", "s11_db", "gain_db", "nf_db")
STABILITY = ("stability_freq", "k", "delta")
TRIM = ("bias_codes", "bias_icas", "cap_codes", "cap_worst_db")
SCALARS = ("vdd", "temp", "bias_code", "cap_code", "trim_icas", "trim_s11_db")


class CurvesError(ValueError):
    pass


# ARITHMETIC

def same_frequencies(first, second):
    first = np.real(np.asarray(first))
    second = np.real(np.asarray(second))
    if first.shape != second.shape or not np.allclose(first, second, rtol=MATCH_TOLERANCE, atol=0):
        raise CurvesError("the two sweeps do not share their frequency points")
    return first


def match_and_gain(ac):
    """S11 at the port and the voltage gain from RFIN to OUT, both in dB."""
    freq = np.real(bench.need(ac, "frequency"))
    s11 = measure.db20(np.abs(bench.input_reflection(ac)))
    gain = measure.db20(np.abs(bench.need(ac, "v(out)") / bench.need(ac, "v(rfin)")))
    return freq, s11, gain


def nf_curve(noise, ac):
    """NF against frequency from the output noise spectrum (V/sqrt(Hz)) and the gain from the source EMF."""
    freq = same_frequencies(bench.need(noise, "frequency"), bench.need(ac, "frequency"))
    psd = np.real(bench.need(noise, "onoise_spectrum")) ** 2
    gain = np.abs(bench.need(ac, "v(out)") / bench.need(ac, "v(src)"))
    return freq, measure.nf_from_gain(psd, gain)


def stability_curve(forward, reverse):
    freq = same_frequencies(bench.need(forward, "frequency"), bench.need(reverse, "frequency"))
    k, delta = measure.rollett(*bench.two_port(forward, reverse))
    return freq, k, delta


def value_at(freq, values, where):
    """Linear interpolation inside the sweep only, because np.interp holds the end value outside it."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.size < 2 or freq.shape != values.shape:
        raise CurvesError("a curve needs two or more points and one value at each")
    if np.any(np.diff(freq) <= 0):
        raise CurvesError("frequencies do not rise")
    if not freq[0] <= where <= freq[-1]:
        raise CurvesError(f"{where:g} Hz lies outside the sweep, {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(where, freq, values))


def trim_tables(text):
    """Cascode current at every bias code and worst in-band S11 at every cap code, from the trim's lines."""
    bias = trim.read_bias(text)
    cap = trim.read_cap(text)
    codes = list(trim.CODES)
    return codes, [bias[code].icas for code in codes], codes, [cap[code].worst_db for code in codes]


# RUN FILE

def write(path, record):
    check(record)
    path.write_text(json.dumps(record, indent=1) + "\n")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CurvesError(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CurvesError(f"{path} is not JSON: {error}") from None
    try:
        check(record)
    except CurvesError as error:
        raise CurvesError(f"{path}: {error}") from None
    return record


def check(record):
    if not isinstance(record, dict):
        raise CurvesError("the run file holds no record")
    missing = [key for key in ("corner", "views") + SCALARS + CURVES + STABILITY + TRIM if key not in record]
    if missing:
        raise CurvesError(f"no {', '.join(missing)}")
    if not isinstance(record["corner"], str) or not record["corner"]:
        raise CurvesError("the corner has no name")
    if not isinstance(record["views"], dict) or not all(isinstance(view, str) for view in record["views"].values()):
        raise CurvesError("the views are not a table of cell and view")
    for key in SCALARS:
        value = record[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise CurvesError(f"{key} is not a number")
    for key in ("bias_code", "cap_code"):
        if record[key] not in trim.CODES or record[key] != int(record[key]):
            raise CurvesError(f"{key} {record[key]} is not a code from 0 to 15")
    for group in (CURVES, STABILITY, TRIM[:2], TRIM[2:]):
        lengths = set()
        for key in group:
            values = record[key]
            if not isinstance(values, list) or not values:
                raise CurvesError(f"{key} is not a list of numbers")
            if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values):
                raise CurvesError(f"{key} holds a value that is not a number")
            if not np.all(np.isfinite(values)):
                raise CurvesError(f"{key} holds a non-finite value")
            lengths.add(len(values))
        if len(lengths) != 1:
            raise CurvesError(f"{', '.join(group)} differ in length")


# SIMULATION

def run(folder, log):
    corner = bench.corner_from_environment()
    bench.print_views(corner)
    _, body, _ = bench.read_deck(DECK)
    spice = bench.open_spice(log)
    bench.load(spice, bench.compose(TITLE, body, corner), corner["netlist_text"])
    circuit = bench.Circuit(spice, corner["vdd"])
    printed = []

    def out(lines):
        for line in lines:
            print(line, flush=True)
            printed.append(line)

    # TRIM
    # Port 2 stays lifted through the single-port sweeps as well, so that those
    # see the mixer load alone, as the gain, S11 and NF benches do.
    spice.command(f"alter {bench.PORT_RESISTOR} = 1e12")
    bias_pick, cap_pick = bench.run_trim(circuit, out)
    bias_codes, bias_icas, cap_codes, cap_worst = trim_tables("\n".join(printed))

    # MATCH, GAIN AND NOISE
    ac = bench.only(circuit.analysis(f"ac {SWEEP}"), "ac")
    noise = [vectors for vectors in circuit.analysis(f"noise v(out) vsource {SWEEP}").values()
             if "onoise_spectrum" in vectors]
    if len(noise) != 1:
        raise CurvesError(f"expected one noise spectrum, found {len(noise)}")
    freq, s11, gain = match_and_gain(ac)
    _, nf = nf_curve(noise[0], ac)

    # STABILITY
    spice.command(f"alter {bench.PORT_RESISTOR} = 50")
    forward = bench.only(circuit.analysis(f"ac {STABILITY_SWEEP}"), "ac")
    spice.command("alter @vsource[acmag] = 0")
    spice.command("alter @vport2[acmag] = 1")
    reverse = bench.only(circuit.analysis(f"ac {STABILITY_SWEEP}"), "ac")
    stability_freq, k, delta = stability_curve(forward, reverse)
    k_min, delta_max = measure.stability_extremes(stability_freq, k, delta, *STABILITY_SPAN)

    figures = {
        "nf_db": value_at(freq, nf, bench.F0),
        "gain_db": value_at(freq, gain, 1.575e9),
        "s11_db": measure.worst_in_band(freq, s11, *bench.BAND),
        "k_min": k_min,
        "delta_max": delta_max,
    }
    out([f"{key} = {value:.6g}" for key, value in figures.items()])

    record = {
        "corner": corner["name"],
        "vdd": corner["vdd"],
        "temp": corner["temp"],
        "views": corner["views"],
        "bias_code": bias_pick.code,
        "cap_code": cap_pick.code,
        "trim_icas": bias_pick.value,
        "trim_s11_db": cap_pick.value,
        "bias_codes": bias_codes,
        "bias_icas": bias_icas,
        "cap_codes": cap_codes,
        "cap_worst_db": cap_worst,
        "freq": freq.tolist(),
        "s11_db": s11.tolist(),
        "gain_db": gain.tolist(),
        "nf_db": nf.tolist(),
        "stability_freq": stability_freq.tolist(),
        "k": k.tolist(),
        "delta": delta.tolist(),
    }
    write(folder / FILE_NAME, record)
    return record


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", bench.ROOT / "build" / "bench"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        with open(folder / "ngspice.log", "w") as log:
            run(folder, log)
    except (bench.BenchError, NgspiceError, trim.TrimError, ValueError) as error:
        print(f"curves failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
