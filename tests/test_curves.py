import json
import math

import numpy as np
import pytest

from glass_ear import bench, curves, trim

FREQ = np.array([1.5e9, 1.575e9, 1.65e9])
KT0_4R = 4 * 1.380649e-23 * 290 * 50  # V^2/Hz of the source at 290 K


def ac_sweep(**nodes):
    vectors = {"frequency": FREQ.astype(complex), "src": np.ones(3, dtype=complex)}
    vectors.update({name: np.asarray(values, dtype=complex) for name, values in nodes.items()})
    return vectors


# NOISE FIGURE

def noise_case(factor):
    gain = np.array([2.0, 4.0, 5.0])
    psd = factor * KT0_4R * gain**2
    noise = {"frequency": FREQ.copy(), "onoise_spectrum": np.sqrt(psd)}
    # RFIN differs from the source EMF, so a gain taken from the wrong node shows
    ac = ac_sweep(out=gain * 1j, rfin=np.full(3, 0.5))
    return noise, ac


def test_nf_curve_known_answer():
    factor = np.array([2.0, 4.0, 1.5])
    freq, nf = curves.nf_curve(*noise_case(factor))
    assert freq == pytest.approx(FREQ)
    assert nf == pytest.approx(10 * np.log10(factor), abs=1e-9)
    assert nf[0] == pytest.approx(3.0103, abs=1e-4)


def test_nf_curve_needs_matching_frequencies():
    noise, ac = noise_case(np.full(3, 2.0))
    noise["frequency"] = FREQ * 1.01
    with pytest.raises(curves.CurvesError):
        curves.nf_curve(noise, ac)


@pytest.mark.parametrize("side, name", [(0, "onoise_spectrum"), (1, "src"), (1, "out")])
def test_nf_curve_missing_vector_fails(side, name):
    pair = noise_case(np.full(3, 2.0))
    del pair[side][name]
    with pytest.raises(bench.BenchError):
        curves.nf_curve(*pair)


def test_nf_curve_below_the_source_fails():
    with pytest.raises(ValueError):
        curves.nf_curve(*noise_case(np.array([2.0, 0.5, 2.0])))


# MATCH AND GAIN

def test_match_and_gain_known_answer():
    s11 = np.array([0.1, -0.01j, 0.5])
    ac = ac_sweep(port=(1 + s11) / 2, out=[5.0, -5.0, 0.5j], rfin=[0.5, 0.5, 0.5])
    freq, s11_db, gain_db = curves.match_and_gain(ac)
    assert freq == pytest.approx(FREQ)
    assert s11_db == pytest.approx([-20.0, -40.0, 20 * math.log10(0.5)], abs=1e-9)
    assert gain_db == pytest.approx([20.0, 20.0, 0.0], abs=1e-9)


def test_match_and_gain_missing_rfin_fails():
    with pytest.raises(bench.BenchError):
        curves.match_and_gain(ac_sweep(port=[0.55, 0.55, 0.55], out=[1, 1, 1]))


# STABILITY

def two_port_case():
    # S11 = S22 = 0, S21 = 2, S12 = 0.1: |Delta| = 0.2 and K = 1.04 / 0.4 = 2.6
    forward = {"frequency": FREQ.copy(), "port": np.full(3, 0.5), "p2": np.full(3, 1.0)}
    reverse = {"frequency": FREQ.copy(), "port": np.full(3, 0.05), "p2": np.full(3, 0.5)}
    return forward, reverse


def test_stability_curve_known_answer():
    freq, k, delta = curves.stability_curve(*two_port_case())
    assert k == pytest.approx([2.6] * 3)
    assert delta == pytest.approx([0.2] * 3)


def test_stability_curve_needs_matching_frequencies():
    forward, reverse = two_port_case()
    reverse["frequency"] = FREQ[::-1].copy()
    with pytest.raises(curves.CurvesError):
        curves.stability_curve(forward, reverse)


# VALUE AT A FREQUENCY

def test_value_at_interpolates():
    assert curves.value_at(FREQ, [1.0, 3.0, -1.0], 1.5375e9) == pytest.approx(2.0)
    assert curves.value_at(FREQ, [1.0, 3.0, -1.0], 1.6125e9) == pytest.approx(1.0)


@pytest.mark.parametrize("where", [1.4e9, 1.7e9])
def test_value_outside_the_sweep_fails(where):
    with pytest.raises(curves.CurvesError):
        curves.value_at(FREQ, [1.0, 2.0, 3.0], where)


def test_value_at_falling_frequencies_fails():
    with pytest.raises(curves.CurvesError):
        curves.value_at(FREQ[::-1], [1.0, 2.0, 3.0], 1.6e9)


# TRIM TABLES

def trim_lines(worst_first):
    lines = [f"bias_reading code={code} icas={2.0e-3 + code * 1e-4:.6e} drift=1.0e-05" for code in trim.CODES]
    for code in trim.CODES:
        edges = (-20.0 - code, -15.0 - code) if worst_first else (-15.0 - code, -20.0 - code)
        for freq, s11 in zip((1.565e9, 1.575e9, 1.585e9), (edges[0], -30.0, edges[1])):
            lines.append(f"cap_reading code={code} freq={freq:.6e} s11_db={s11:.4f}")
    return "\n".join(lines)


@pytest.mark.parametrize("worst_first", [True, False])
def test_trim_tables(worst_first):
    bias_codes, icas, cap_codes, worst = curves.trim_tables(trim_lines(worst_first))
    assert bias_codes == cap_codes == list(range(16))
    assert icas[7] == pytest.approx(2.7e-3)
    assert worst == pytest.approx([-15.0 - code for code in range(16)])


def test_trim_tables_missing_code_fails():
    text = "\n".join(line for line in trim_lines(True).splitlines() if "code=9 " not in line or "bias" not in line)
    with pytest.raises(trim.TrimError):
        curves.trim_tables(text)


# RUN FILE

def record():
    return {
        "corner": "tt", "vdd": 1.8, "temp": 27.0,
        "views": {"cascode": "extracted", "capbank": "extracted", "bias": "extracted", "follower": "schematic"},
        "bias_code": 7, "cap_code": 3, "trim_icas": 2.5e-3, "trim_s11_db": -21.8,
        "bias_codes": list(range(16)), "bias_icas": [2e-3 + code * 1e-4 for code in range(16)],
        "cap_codes": list(range(16)), "cap_worst_db": [-10.0 - code for code in range(16)],
        "freq": FREQ.tolist(), "s11_db": [-5.0, -20.0, -5.0], "gain_db": [15.0, 17.0, 15.0], "nf_db": [1.6, 1.5, 1.6],
        "stability_freq": [1e8, 1e9, 1e10], "k": [3.0, 2.0, 3.0], "delta": [0.6, 0.2, 0.6],
    }


def test_run_file_round_trip(tmp_path):
    path = tmp_path / curves.FILE_NAME
    curves.write(path, record())
    assert curves.read(path) == record()


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(curves.CurvesError, match="missing"):
        curves.read(tmp_path / "nokit.json")


def test_garbled_run_file_fails(tmp_path):
    path = tmp_path / curves.FILE_NAME
    path.write_text('{"corner": "tt", "freq": [1e9, ')
    with pytest.raises(curves.CurvesError, match="not JSON"):
        curves.read(path)


@pytest.mark.parametrize("key", ["nf_db", "cap_code", "views", "stability_freq"])
def test_run_file_without_a_key_fails(tmp_path, key):
    broken = record()
    del broken[key]
    path = tmp_path / curves.FILE_NAME
    path.write_text(json.dumps(broken))
    with pytest.raises(curves.CurvesError, match=key):
        curves.read(path)


@pytest.mark.parametrize("key, value", [
    ("nf_db", [1.6, 1.5]),
    ("k", [3.0, float("nan"), 3.0]),
    ("bias_icas", [2e-3] * 15 + ["2e-3"]),
    ("cap_code", 16),
    ("trim_icas", None),
])
def test_run_file_with_a_bad_value_fails(tmp_path, key, value):
    broken = record()
    broken[key] = value
    path = tmp_path / curves.FILE_NAME
    path.write_text(json.dumps(broken))
    with pytest.raises(curves.CurvesError):
        curves.read(path)
