import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from glass_ear import bench, measure

ROOT = Path(__file__).resolve().parents[1]
F0 = 1.57542e9
TEMP_K = 300.15  # ngspice's default 27 C
MIXER_C = 300e-15
MIXER_R = 2e3
VDD = 1.8
CORNER_VDDS = (1.62, 1.8, 1.98)
EN_MID = 0.9  # the module's defaults, which the wrapper keeps
EN_WIDTH = 25e-3

PARAMS = {
    "cg0": 60e-15, "ct": 1.1e-12, "ls": 1.5e-9, "rls": 1.8,
    "gm": 36e-3, "c3r": -1.8, "c3i": 1.2, "f0": F0, "sid": 1.5e-22,
    "ld": 13e-9, "rld": 16.0, "rq": 1.4e3, "cd": 0.62e-12,
    "af": 0.82, "ro": 45.0, "co": 40e-15, "vout": 0.95,
}

# Whole periods at f0 on a step of a hundredth of one
STEP = 1 / F0 / 100
SETTLE_CYCLES = 40
READ_CYCLES = 32

TWO_TONES = (1.575e9, 1.580e9)
TWO_TONE_WINDOW = 200e-9  # one beat
TWO_TONE_SETTLE = 20e-9
TWO_TONE_STEP = 1.5625e-12  # the drain quadrature's gear error reads 3 % more IM3 at 6.25 ps


# FIXTURES

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    target = tmp_path_factory.mktemp("model") / "lna.osdi"
    built = subprocess.run(["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(target)],
                           capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stdout + built.stderr
    assert target.is_file() and target.stat().st_size > 0, "openvaf wrote no OSDI file"
    return target


@pytest.fixture(scope="module")
def spice(osdi):
    spice = bench.open_spice()
    spice.command(f"osdi {osdi}")
    return spice


# DECKS

def model_card(params):
    return ".model lna_test glass_ear_lna " + " ".join(f"{name}={value:.10g}" for name, value in params.items())


def simulate(spice, params, source, analysis, sources=("vin rfin 0 dc 0",), enable=f"dc {VDD:g}"):
    lines = ["* glass_ear_lna test", f"{sources[0]} {source}", *sources[1:], f"ven en 0 {enable}",
             "nlna rfin out en 0 lna_test", model_card(params),
             f"cmixer out 0 {MIXER_C:g}", f"rmixer out 0 {MIXER_R:g}",
             ".options method=gear reltol=1e-5", ".end"]
    spice.load(lines)
    try:
        results = bench.Circuit(spice, 0).analysis(analysis)
    finally:
        spice.command("remcirc")
        spice.command("destroy all")
    if len(results) != 1:
        raise AssertionError(f"'{analysis}' made {len(results)} plots")
    return next(iter(results.values()))


def with_params(**changes):
    params = dict(PARAMS)
    params.update(changes)
    return params


# CLOSED FORMS

def enabled(level):
    return 0.5 * (1 + math.tanh((level - EN_MID) / EN_WIDTH))


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def network(params, freq):
    w = 2 * math.pi * freq
    p = params
    degeneration = p["rls"] + 1j * w * p["ls"]
    coil = p["rld"] + 1j * w * p["ld"]
    shunt = parallel(p["rq"], 1 / (1j * w * p["cd"])) if p["cd"] else p["rq"]
    load = 1 / (1j * w * (p["co"] + MIXER_C) + 1 / MIXER_R)
    return {
        "w": w,
        "degeneration": degeneration,
        "coil": coil,
        "shunt": shunt,
        "drain": parallel(coil, shunt),
        "follower": p["af"] * load / (p["ro"] + load),
        "feedback": 1 + (1j * w * p["ct"] + p["gm"]) * degeneration,
        "out": 1 / (1 / p["ro"] + 1j * w * (p["co"] + MIXER_C) + 1 / MIXER_R),
    }


def gain(params, freq):
    """OUT over RFIN; the drain current gm vgs leaves the tank, so the stage inverts."""
    n = network(params, freq)
    return -params["gm"] * n["drain"] * n["follower"] / n["feedback"]


def input_impedance(params, freq):
    n = network(params, freq)
    admittance = 1j * n["w"] * params["cg0"] + 1j * n["w"] * params["ct"] / n["feedback"]
    return 1 / admittance


def output_noise(params, freq):
    """Output noise density in V^2/Hz with RFIN held by an ideal source, drain part and total."""
    n = network(params, freq)
    kt4 = 4 * measure.BOLTZMANN * TEMP_K
    to_out = abs(n["drain"] * n["follower"]) ** 2
    drain = params["sid"] * abs((1 + 1j * n["w"] * params["ct"] * n["degeneration"]) / n["feedback"]) ** 2 * to_out
    rls = kt4 * params["rls"] * abs(params["gm"] / n["feedback"]) ** 2 * to_out
    rld = kt4 * params["rld"] * abs(n["shunt"] / (n["shunt"] + n["coil"]) * n["follower"]) ** 2
    rq = kt4 / params["rq"] * to_out
    mixer = kt4 / MIXER_R * abs(n["out"]) ** 2
    return drain, drain + rls + rld + rq + mixer


def test_closed_forms_by_hand():
    # no degeneration and no tank loss: the tank at resonance is rq alone
    params = with_params(ls=0, rls=0, rld=0, co=0)
    freq = 1 / (2 * math.pi * math.sqrt(params["ld"] * params["cd"]))
    n = network(params, freq)
    assert n["drain"] == pytest.approx(params["rq"], rel=1e-9)
    assert n["feedback"] == 1
    assert gain(params, freq) == pytest.approx(-params["gm"] * params["rq"] * n["follower"], rel=1e-9)
    assert input_impedance(with_params(cg0=0), F0).real == pytest.approx(
        PARAMS["gm"] * PARAMS["ls"] / PARAMS["ct"] + PARAMS["rls"], rel=1e-9)


# LINEAR

def db_and_degrees(ratio):
    return 20 * math.log10(abs(ratio)), math.degrees(cmath.phase(ratio))


@pytest.mark.parametrize("freq", [1.2e9, F0])
@pytest.mark.parametrize("degeneration", [(PARAMS["ls"], PARAMS["rls"]), (0, 0)])
def test_ac_gain(spice, freq, degeneration):
    params = with_params(ls=degeneration[0], rls=degeneration[1])
    ac = simulate(spice, params, "ac 1", f"ac lin 1 {freq:.10g} {freq:.10g}")
    simulated = complex(bench.need(ac, "v(out)")[0] / bench.need(ac, "v(rfin)")[0])
    error_db, error_deg = db_and_degrees(simulated / gain(params, freq))
    assert abs(error_db) < 0.01
    assert abs(error_deg) < 0.1


def test_input_real_part(spice):
    params = with_params(cg0=0)
    ac = simulate(spice, params, "ac 1", f"ac lin 1 {F0:.10g} {F0:.10g}")
    impedance = complex(-1 / bench.need(ac, "i(vin)")[0])
    expected = params["gm"] * params["ls"] / params["ct"] + params["rls"]
    assert impedance.real == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("freq", [1.2e9, F0])
def test_input_impedance_with_gate_load(spice, freq):
    ac = simulate(spice, PARAMS, "ac 1", f"ac lin 1 {freq:.10g} {freq:.10g}")
    impedance = complex(-1 / bench.need(ac, "i(vin)")[0])
    assert abs(impedance / input_impedance(PARAMS, freq) - 1) < 0.01


# ENABLE

def gain_at(spice, params, level, freq=F0):
    ac = simulate(spice, params, "ac 1", f"ac lin 1 {freq:.10g} {freq:.10g}", enable=f"dc {level:g}")
    return complex(bench.need(ac, "v(out)")[0] / bench.need(ac, "v(rfin)")[0])


def test_enable_high_leaves_the_model_as_it_was(spice):
    # The gate is exactly 1 in double at every corner's VDD, so the gain must not move in any digit
    gains = [gain_at(spice, PARAMS, level) for level in CORNER_VDDS]
    assert all(enabled(level) == 1.0 for level in CORNER_VDDS)
    assert gains[0] == gains[1] == gains[2]
    assert abs(gains[1] / gain(PARAMS, F0) - 1) < 1e-9


@pytest.mark.parametrize("level", [EN_MID - EN_WIDTH, EN_MID, EN_MID + EN_WIDTH])
def test_enable_scales_drain_current_and_follower(spice, level):
    on = enabled(level)
    expected = gain(with_params(gm=on * PARAMS["gm"], af=on * PARAMS["af"]), F0)
    assert abs(gain_at(spice, PARAMS, level) / expected - 1) < 1e-6


@pytest.mark.parametrize("level", [0.0, 0.4])
def test_enable_low_has_no_gain(spice, level):
    # The gate is exactly 0 in double below 0.42 V, so OUT must carry nothing at all. A bound
    # of 60 dB under the enabled gain would pass a gate that leaks.
    assert enabled(level) == 0.0
    assert gain_at(spice, PARAMS, level) == 0


def test_enable_low_leaves_the_mixer_load_noise(spice):
    noise = simulate(spice, PARAMS, "ac 1", f"noise v(out) vin lin 1 {F0:.10g} {F0:.10g}", enable="dc 0")
    mixer = 4 * measure.BOLTZMANN * TEMP_K / MIXER_R * abs(network(PARAMS, F0)["out"]) ** 2
    assert float(np.real(bench.need(noise, "onoise_spectrum")[0])) ** 2 == pytest.approx(mixer, rel=1e-3)


def test_enable_edge_in_transient(spice):
    # EN rises over 1 ns after 16 cycles, and the tank has 40 cycles to settle before the read
    params = with_params(c3r=0, c3i=0)
    amplitude = 0.05
    rise = 16 / F0
    stop = rise + 1e-9 + (SETTLE_CYCLES + READ_CYCLES) / F0
    tran = simulate(spice, params, f"sin(0 {amplitude:g} {F0:.10g})", f"tran {STEP:.6e} {stop:.6e} 0 {STEP:.6e}",
                    enable=f"dc 0 pwl(0 0 {rise:.6e} 0 {rise + 1e-9:.6e} {VDD:g})")
    time = np.real(bench.need(tran, "time"))
    out = np.real(bench.need(tran, "v(out)"))
    off, _ = measure.tone_amplitude(time, out, F0, 4 / F0, 8)
    assert off < 1e-9
    amp, phase = measure.tone_amplitude(time, out, F0, time[-1] - READ_CYCLES / F0, READ_CYCLES)
    error_db, error_deg = db_and_degrees(amp * cmath.exp(1j * phase) / fundamental(spice, params, amplitude))
    assert abs(error_db) < 0.01
    assert abs(error_deg) < 0.1


# ONE TONE

def fundamental(spice, params, amplitude):
    stop = (SETTLE_CYCLES + READ_CYCLES) / F0
    tran = simulate(spice, params, f"sin(0 {amplitude:g} {F0:.10g})", f"tran {STEP:.6e} {stop:.6e} 0 {STEP:.6e}")
    time = np.real(bench.need(tran, "time"))
    start = time[-1] - READ_CYCLES / F0
    amp, phase = measure.tone_amplitude(time, np.real(bench.need(tran, "v(out)")), F0, start, READ_CYCLES)
    return amp * cmath.exp(1j * phase)


def drain_referred(c3, params, freq=F0):
    """The model's c3 acts on the drain's swing, which is gm |Z_drain| times vgs."""
    return c3 / abs(params["gm"] * network(params, freq)["drain"]) ** 2


@pytest.mark.parametrize("c3", [complex(-1.8, 1.2), complex(-1.8, -1.2)])
def test_one_tone_follows_complex_c3(spice, c3):
    # with no degeneration vgs is the source's own voltage
    linear = with_params(ls=0, rls=0, c3r=0, c3i=0)
    inside = drain_referred(c3, linear)
    params = with_params(ls=0, rls=0, c3r=inside.real, c3i=inside.imag)
    for amplitude in (0.05, 0.1, 0.2):
        ratio = fundamental(spice, params, amplitude) / fundamental(spice, linear, amplitude)
        error_db, error_deg = db_and_degrees(ratio / (1 + c3 * amplitude**2))
        assert abs(error_db) < 0.01, f"{amplitude} V: {error_db:.4f} dB"
        assert abs(error_deg) < 0.1, f"{amplitude} V: {error_deg:.4f} degrees"


def test_one_tone_linear_matches_ac(spice):
    linear = with_params(ls=0, rls=0, c3r=0, c3i=0)
    # a sine is a cosine 90 degrees late
    expected = gain(linear, F0) * 0.1 * cmath.exp(-0.5j * math.pi)
    error_db, error_deg = db_and_degrees(fundamental(spice, linear, 0.1) / expected)
    assert abs(error_db) < 0.1
    assert abs(error_deg) < 1


# TWO TONES

def test_two_tone_intercept(spice):
    c3 = complex(PARAMS["c3r"], PARAMS["c3i"])
    inside = drain_referred(c3, with_params(ls=0, rls=0))
    params = with_params(ls=0, rls=0, c3r=inside.real, c3i=inside.imag)
    amplitude = 0.06
    low, high = TWO_TONES
    freqs = (low, high, 2 * low - high, 2 * high - low)
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    sources = ("vin rfin tone2 dc 0", f"vtone2 tone2 0 dc 0 sin(0 {amplitude:g} {high:.10g})")
    tran = simulate(spice, params, f"sin(0 {amplitude:g} {low:.10g})",
                    f"tran {TWO_TONE_STEP:g} {stop:.6g} 0 {TWO_TONE_STEP:g}", sources)
    time = np.real(bench.need(tran, "time"))
    lines = measure.line_amplitudes(time, np.real(bench.need(tran, "v(out)")), freqs,
                                    time[-1] - TWO_TONE_WINDOW, TWO_TONE_WINDOW)

    # The cubic acts on the drain's swing, so each IM3 line at OUT is the band-pass cubic of the
    # two drain tones, taken through the follower at the line's own frequency
    drain = {freq: abs(params["gm"] * network(params, freq)["drain"]) * amplitude for freq in (low, high)}
    expected = [abs(inside) * drain[low] ** 2 * drain[high] * abs(network(params, freqs[2])["follower"]),
                abs(inside) * drain[high] ** 2 * drain[low] * abs(network(params, freqs[3])["follower"])]
    for line, value in zip(lines[2:], expected):
        assert abs(measure.db20(line / value)) < 0.1, (lines, expected)

    # At f0 the same cubic has its intercept at |c3| A^2 = 1 in vgs
    at_f0 = abs(inside) * abs(params["gm"] * network(params, F0)["drain"]) ** 2
    assert measure.db20(1 / math.sqrt(at_f0)) == pytest.approx(measure.db20(1 / math.sqrt(abs(c3))), abs=1e-9)


# NOISE

def noise_at_f0(spice, params):
    noise = simulate(spice, params, "ac 1", f"noise v(out) vin lin 1 {F0:.10g} {F0:.10g}")
    return float(np.real(bench.need(noise, "onoise_spectrum")[0])) ** 2


def test_output_noise(spice):
    drain, total = output_noise(PARAMS, F0)
    assert 0.2 < drain / total < 0.8
    assert abs(noise_at_f0(spice, PARAMS) / total - 1) < 0.01


def test_drain_noise_doubles(spice):
    doubled = with_params(sid=2 * PARAMS["sid"])
    single = noise_at_f0(spice, PARAMS)
    double = noise_at_f0(spice, doubled)
    drain, _ = output_noise(PARAMS, F0)
    assert abs(double / output_noise(doubled, F0)[1] - 1) < 0.01
    assert abs((double - single) / drain - 1) < 0.01


# WRAPPER

RIREF = 4.7e3
IREF = 20e-6


def subckt_pins(path):
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "lna"]:
            return words[2:]
    raise AssertionError(f"no .subckt lna in {path}")


def global_params(params, riref=RIREF):
    values = dict(params, riref=riref)
    return [f".param lna_{name}={value:.10g}" for name, value in values.items() if value is not None]


NODES = "rfin out iref en bias0 bias1 bias2 bias3 cap0 cap1 cap2 cap3 vdd_rf vdd vss"


def wrapper_deck(params, riref=RIREF, enable=f"ven en 0 dc {VDD:g}", nodes=NODES):
    return (["* glass_ear_lna wrapper"] + global_params(params, riref)
            + [f".include {ROOT / 'model' / 'lna.spice'}",
               "vin rfin 0 dc 0 ac 1",
               f"iref 0 iref dc {IREF:g}",
               *([enable] if enable else []),
               f"xdut {nodes} lna",
               "vground vss 0 dc 0",
               f"cmixer out 0 {MIXER_C:g}", f"rmixer out 0 {MIXER_R:g}",
               ".end"])


def test_wrapper_pins_match_top_level():
    pins = subckt_pins(ROOT / "model" / "lna.spice")
    assert pins == subckt_pins(ROOT / "spice" / "lna.spice")
    assert pins[:4] == ["RFIN", "OUT", "IREF", "EN"]
    assert len(pins) == 15


def analyses(spice, deck, vdd, lines):
    """One plot of each analysis line, with alter lines run between them; the circuit and its plots are dropped afterwards."""
    spice.load(deck)
    try:
        circuit = bench.Circuit(spice, vdd)
        plots = []
        for line in lines:
            if line.startswith("alter "):
                spice.command(line)
            else:
                plots.append(next(iter(circuit.analysis(line).values())))
        return plots
    finally:
        spice.command("remcirc")
        spice.command("destroy all")


def test_wrapper_runs(spice):
    op, ac = analyses(spice, wrapper_deck(PARAMS), 0, ["op", f"ac lin 1 {F0:.10g} {F0:.10g}"])
    assert float(np.real(bench.need(op, "v(iref)")[0])) == pytest.approx(IREF * RIREF, rel=1e-6)
    assert float(np.real(bench.need(op, "v(out)")[0])) == pytest.approx(
        PARAMS["vout"] * MIXER_R / (PARAMS["ro"] + MIXER_R), rel=1e-6)
    error_db, error_deg = db_and_degrees(complex(bench.need(ac, "v(out)")[0]) / gain(PARAMS, F0))
    assert abs(error_db) < 0.01
    assert abs(error_deg) < 0.1
    impedance = complex(-1 / bench.need(ac, "i(vin)")[0])
    assert abs(impedance / input_impedance(PARAMS, F0) - 1) < 0.001


def test_wrapper_passes_enable(spice):
    ac, = analyses(spice, wrapper_deck(PARAMS, enable="ven en 0 dc 0"), 0, [f"ac lin 1 {F0:.10g} {F0:.10g}"])
    assert complex(bench.need(ac, "v(out)")[0]) == 0


def kit_library():
    """The kit's library line, which the board's reference mirror needs."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"no kit library at {library}")
    return f".lib {library} tt"


def board_deck(params):
    lines = ["* glass_ear_lna on the board", kit_library(), f".param vdd={VDD:g} iref={IREF:g}"] + global_params(params)
    swapped = False
    for line in (ROOT / "benches" / "board.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1].strip("'\"")
            if target == "spice/lna.spice":
                target, swapped = "model/lna.spice", True
            line = f".include {ROOT / target}"
        lines.append(line)
    assert swapped, "the board does not include spice/lna.spice"
    return lines + ["vsource src 0 dc 0 ac 1", ".end"]


def out_over_rfin(ac):
    """The board's ground bond lifts VSS, so both voltages are taken from it."""
    vss = bench.need(ac, "v(vss)")[0]
    return complex((bench.need(ac, "v(out)")[0] - vss) / (bench.need(ac, "v(rfin)")[0] - vss))


def test_wrapper_on_board(spice):
    ac_line = f"ac lin 1 {F0:.10g} {F0:.10g}"
    op, ac, noise, ac_off = analyses(spice, board_deck(PARAMS), VDD, [
        "op", ac_line, f"noise v(out) vsource lin 1 {F0:.10g} {F0:.10g}", "alter ven dc = 0", ac_line])

    # The mirror's output current, not the ideal source's, sets the pin's voltage
    pin = bench.need(op, "v(iref)")[0] - bench.need(op, "v(vss)")[0]
    current = bench.need(op, "i(viref)")[0]
    assert float(np.real(current)) == pytest.approx(IREF, rel=0.05)
    assert float(np.real(pin)) == pytest.approx(float(np.real(current)) * RIREF, rel=1e-6)
    assert float(np.real(bench.need(op, "v(en)")[0])) == pytest.approx(VDD, rel=1e-12)

    error_db, error_deg = db_and_degrees(out_over_rfin(ac) / gain(PARAMS, F0))
    assert abs(error_db) < 0.01
    assert abs(error_deg) < 0.1
    assert float(np.real(bench.need(noise, "onoise_spectrum")[0])) > 0

    # With no drive OUT follows VSS exactly, so what is left is the rounding of the two node
    # voltages, far under 1e-12 of the enabled gain (240 dB)
    assert abs(out_over_rfin(ac_off)) < 1e-12 * abs(out_over_rfin(ac))


# A failed load leaves the shared ngspice waiting for a reset, so each of
# these runs in its own process.
LOAD_AND_RUN = """
import sys
from glass_ear import bench
from glass_ear.ngspice import Ngspice, NgspiceError

spice = bench.open_spice()
try:
    spice.command("osdi " + sys.argv[1])
    spice.load(sys.stdin.read().splitlines())
    spice.command("op")
    print("v(iref) =", spice.vector("iref")[0])
except NgspiceError as error:
    print("\\n".join(spice.lines))
    print(error)
    sys.exit(3)
"""


def load_in_own_process(osdi, lines):
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT / "python"), os.environ.get("PYTHONPATH")])))
    return subprocess.run([sys.executable, "-c", LOAD_AND_RUN, str(osdi)], input="\n".join(lines) + "\n",
                          capture_output=True, text=True, timeout=60, env=environment)


def test_wrapper_complete_loads(osdi):
    run = load_in_own_process(osdi, wrapper_deck(PARAMS))
    assert run.returncode == 0, run.stdout + run.stderr
    reading = re.search(r"v\(iref\) = (\S+)", run.stdout)
    assert reading and float(reading.group(1)) == pytest.approx(IREF * RIREF, rel=1e-6)


def test_wrapper_without_enable_fails(osdi):
    run = load_in_own_process(osdi, wrapper_deck(PARAMS, nodes=NODES.replace(" en ", " ")))
    assert run.returncode == 3, run.stdout + run.stderr
    assert "too few parameters for subcircuit type \"lna\"" in run.stdout.lower()


def test_wrapper_with_enable_unconnected_fails(osdi):
    # The model draws no current from EN, so a floating EN leaves the node with no DC path
    run = load_in_own_process(osdi, wrapper_deck(PARAMS, enable=None))
    assert run.returncode == 3, run.stdout + run.stderr
    assert "singular matrix:  check node en" in run.stdout.lower()


@pytest.mark.parametrize("name", list(PARAMS) + ["riref"])
def test_wrapper_missing_parameter_fails(osdi, name):
    params = dict(PARAMS)
    riref = RIREF
    if name == "riref":
        riref = None
    else:
        params[name] = None
    run = load_in_own_process(osdi, wrapper_deck(params, riref))
    assert run.returncode == 3, run.stdout + run.stderr
    assert f"lna_{name}" in run.stdout.lower()
