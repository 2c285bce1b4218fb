import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from glass_ear import bench, fit, measure, trim
from glass_ear.bench import BenchError, need, only
from glass_ear.ngspice import NgspiceError

ROOT = bench.ROOT
DECK = ROOT / "benches" / "model.sp"
OSDI = ROOT / "build" / "model" / "lna.osdi"
WRAPPER = "model/lna.spice"
F0 = bench.F0
GAIN_FREQ = 1.575e9
OMEGA0 = 2 * math.pi * F0
BOLTZMANN = 1.380649e-23

# Fit window by OUT's peak swing, under half the sink's clip level at every corner
OUT_WINDOW_V = (0.17, 0.20, 0.235, 0.265, 0.30)
RETURNS_V = (0.0, 1.0)
STEP = 6.25e-12  # a hundredth of a period, the same for every amplitude
SETTLE = 5e-9
CYCLES = 16  # read, after eight more to settle
SETTLED_DB = 0.003  # the last 8 cycles against the 8 before them

# A second mixer capacitance gives the follower's Thevenin source and impedance
LOAD_EXTRA = 300e-15

NOISE_PROBE = 1e-22  # A^2/Hz
MODEL_STEP = STEP / 4  # gear's own error at a hundredth of a period reaches the fit's 0.01 dB
FIT_AGREEMENT_DB = 0.1  # the model's own compression against the transistors' fit

MODEL_TONES_DBM = bench.TWO_TONE_LEVELS_DBM

# The specification sets IIP3 at typical only, so sign-off runs the compression
# sweep and the model's large-signal runs at tt alone
INTERCEPT_CORNERS = ("tt",)


# NETLIST VALUES

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def element_line(text, name):
    lines = [line.split() for line in text.splitlines() if line.split() and line.split()[0].lower() == name]
    if len(lines) != 1:
        raise BenchError(f"expected one line for {name}, found {len(lines)}")
    return lines[0]


def inductor(text, name):
    """Inductance and series loss at f0 of a lumped inductor instance."""
    words = element_line(text, name)
    values = dict(word.lower().split("=", 1) for word in words if "=" in word)
    if "l" not in values or "q" not in values:
        raise BenchError(f"{name} has no l or q")
    inductance = spice_number(values["l"])
    return inductance, OMEGA0 * inductance / spice_number(values["q"])


def passives():
    top = (ROOT / "spice" / "lna.spice").read_text()
    board = (ROOT / "benches" / "board.spice").read_text()
    return {
        "ls": inductor(top, "xls"),
        "ld": inductor(top, "xld"),
        "lg": inductor(board, "xlg"),
        "cpad": spice_number(element_line(board, "cpad")[3]),
        "cmixer": spice_number(element_line(board, "cmixer")[3]),
        "rmixer": spice_number(element_line(board, "rmixer")[3]),
    }


# BLOCK PARAMETERS

def input_device_gm(spice, netlist_text):
    """M1's transconductance at the operating point, summed over its fingers."""
    fingers, inside = [], False
    for line in netlist_text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == "cascode"
        elif words[0].startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "xm" and len(words) > 4 and words[2] == "g" and "s" in (words[1], words[3]):
            fingers.append(words[0])
    if not fingers:
        raise BenchError("the cascode has no device with its gate on G and a channel end on S")
    total = 0.0
    for finger in fingers:
        printed = spice.command(f"print @m.xdut.xcascode.{finger}.msky130_fd_pr__nfet_01v8[gm]")
        match = re.fullmatch(r"\S+\s*=\s*([-+\d.eE]+)", printed[0].strip()) if len(printed) == 1 else None
        if not match:
            raise BenchError(f"unreadable gm of {finger}: {printed}")
        total += float(match.group(1))
    return total, len(fingers)


def series_branch(ct, gm, ls, rls):
    """Equation (7): Ct in series with Ls, whose current gm vgs adds the real part wT Ls."""
    degeneration = 1j * OMEGA0 * ls + rls
    return degeneration + (1 + gm * degeneration) / (1j * OMEGA0 * ct)


def input_parameters(admittance, gm, values):
    """Ct and the gate's load to ground Cg0 that give the chip's input admittance at f0, with M1's gm and Ls."""
    ls, rls = values["ls"]

    def conductance_error(ct):
        return (1 / series_branch(ct, gm, ls, rls)).real - admittance.real

    # The branch's conductance falls as Ct grows over this span
    low, high = 20e-15, 2e-12
    if conductance_error(low) * conductance_error(high) > 0:
        raise BenchError(f"no Ct from 20 fF to 2 pF gives the input conductance {admittance.real:.3e} S")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if conductance_error(low) * conductance_error(middle) <= 0:
            high = middle
        else:
            low = middle
    ct = math.sqrt(low * high)
    branch = series_branch(ct, gm, ls, rls)
    cg0 = (admittance - 1 / branch).imag / OMEGA0
    if cg0 < 0:
        raise BenchError(f"the input admittance leaves a negative gate load ({cg0:.3e} F)")
    vgs_per_gate = (1 / (1j * OMEGA0 * ct)) / branch
    return {"gm": gm, "ct": ct, "cg0": cg0, "ls": ls, "rls": rls}, vgs_per_gate


def tank_parameters(drain_per_vgs, gm, values):
    """R_q and C of the tank that give the drain voltage per volt of vgs, with Ld as drawn.
    The cascode's lost share of M1's current is folded into them."""
    ld, rld = values["ld"]
    tank = -drain_per_vgs / gm
    shunt = 1 / tank - 1 / (1j * OMEGA0 * ld + rld)
    rq, cd = 1 / shunt.real, shunt.imag / OMEGA0
    if rq <= 0 or cd <= 0:
        raise BenchError(f"the drain reading gives no parallel tank: R {rq:.3e} ohm, C {cd:.3e} F")
    return {"ld": ld, "rld": rld, "rq": rq, "cd": cd}


def follower_parameters(ratios, loads):
    """Source follower as af V(d) behind ro || co, from OUT over the drain at two loads."""
    (first, second), (load_first, load_second) = ratios, loads
    slope = (1 / second - 1 / first) / (load_second - load_first)
    source = 1 / (1 / first - slope * load_first)
    impedance = slope * source
    admittance = 1 / impedance
    ro, co = 1 / admittance.real, admittance.imag / OMEGA0
    if ro <= 0 or co < 0:
        raise BenchError(f"the follower reads no ro || co output: ro {ro:.3e} ohm, co {co:.3e} F")
    af = abs(source * (1 + 1j * OMEGA0 * ro * co))
    return {"af": af, "ro": ro, "co": co}


def load_admittance(resistance, capacitance):
    return 1 / resistance + 1j * OMEGA0 * capacitance


# TRANSISTORS

def small_signal(circuit):
    return only(circuit.analysis(f"ac lin 3 {GAIN_FREQ:.8g} {F0:.8g}"), "ac")


def noise_at_f0(circuit):
    results = circuit.analysis(f"noise v(out) vsource lin 1 {F0:.8g} {F0:.8g}")
    spectra = [vectors for vectors in results.values() if "onoise_spectrum" in vectors]
    if len(spectra) != 1:
        raise BenchError("the noise run gave no output spectrum")
    return float(np.real(spectra[0]["onoise_spectrum"][0])) ** 2


def transistor_figures(spice, circuit, values, netlist_text, out):
    circuit.analysis("op")
    gm, fingers = input_device_gm(spice, netlist_text)
    dc = {name: float(np.real(spice.vector(name))[0]) for name in ("out", "iref", "viref#branch")}

    ac = small_signal(circuit)
    gate = need(ac, "v(rfin)")[-1]
    current_lg = (need(ac, "v(xlg.mid)")[-1] - gate) / values["lg"][1]
    admittance = (current_lg - 1j * OMEGA0 * values["cpad"] * gate) / gate
    inputs, vgs_per_gate = input_parameters(admittance, gm, values)
    drain_per_gate = need(ac, "v(xdut.drain)")[-1] / gate
    tank = tank_parameters(drain_per_gate / vgs_per_gate, gm, values)

    ratios, loads = [], []
    for extra in (0.0, LOAD_EXTRA):
        spice.command(f"alter cmixer = {values['cmixer'] + extra:g}")
        loaded = small_signal(circuit)
        ratios.append(need(loaded, "v(out)")[-1] / need(loaded, "v(xdut.drain)")[-1])
        loads.append(load_admittance(values["rmixer"], values["cmixer"] + extra))
    spice.command(f"alter cmixer = {values['cmixer']:g}")
    follower = follower_parameters(ratios, loads)

    emf_gain = abs(need(ac, "v(out)")[-1] / need(ac, "v(src)")[-1])
    psd = noise_at_f0(circuit)
    figures = {
        "gain_db_transistors": measure.db20(abs(need(ac, "v(out)")[0] / need(ac, "v(rfin)")[0])),
        "nf_db_transistors": measure.nf_from_gain(psd, emf_gain),
        "emf_gain": emf_gain,
        "m1_fingers": fingers,
    }
    parameters = {**inputs, **tank, **follower, "vout": dc["out"], "riref": dc["iref"] / dc["viref#branch"]}
    out([f"parameter {key} = {value:.6g}" for key, value in parameters.items()])
    drain_per_emf = abs(need(ac, "v(xdut.drain)")[-1] / need(ac, "v(src)")[-1])
    return figures, parameters, drain_per_emf


def compression_point(spice, circuit, codes, mixer_return, emf, step=STEP):
    """Complex gain from the source EMF to OUT, and the OUT swing, of one amplitude."""
    circuit.hold_steady(*codes)
    spice.command(f"alter vmixer_return dc = {mixer_return:g}")
    spice.command(f"alter @vsource[sin] = [ 0 {emf:.8g} {F0:.8g} 0 ]")
    spice.command("alter @vtone2[sin] = [ 0 0 1.58e9 0 ]")
    stop = SETTLE + (CYCLES + CYCLES // 2) / F0
    tran = only(circuit.analysis(f"tran {step:g} {stop:.8g} 0 {step:g}"), "tran")
    time = np.real(need(tran, "time"))
    voltage = np.real(need(tran, "v(out)"))
    amplitude, phase = measure.tone_amplitude(time, voltage, F0, time[-1] - CYCLES / F0, CYCLES)
    late, _ = measure.tone_amplitude(time, voltage, F0, time[-1] - CYCLES / 2 / F0, CYCLES // 2)
    early, _ = measure.tone_amplitude(time, voltage, F0, time[-1] - CYCLES / F0, CYCLES // 2)
    moved = abs(measure.db20(late / early))
    if moved > SETTLED_DB:
        raise BenchError(f"OUT's tone still moves {moved:.4f} dB at {1e3 * emf:.3f} mV EMF, return {mixer_return:g} V")

    # The source is a sine, so its phasor is -90 degrees against the cosine's
    gain = amplitude / emf * np.exp(1j * (phase + np.pi / 2))
    return complex(gain), amplitude


def compression_sweep(spice, circuit, codes, emf_gain, out):
    lines = []
    for mixer_return in RETURNS_V:
        for target in OUT_WINDOW_V:
            emf = target / emf_gain
            gain, swing = compression_point(spice, circuit, codes, mixer_return, emf)
            line = (f"compression return_v={mixer_return:g} emf_mv={1e3 * emf:.6f} "
                    f"gain_db={measure.db20(abs(gain)):.6f} phase_deg={math.degrees(np.angle(gain)):.6f} "
                    f"out_peak_mv={1e3 * swing:.3f}")
            lines.append(line)
            out([line])
    return "\n".join(lines)


# MODEL

def model_lines(title, body, corner, parameters):
    """The board with the behavioural lna in place of the transistor top level."""
    # The corner's lines bring the kit, which the board's reference mirror needs
    lines, inside = [title] + corner["lines"], False
    for line in body:
        words = line.lower().split()
        if words[:2] == [".subckt", "lna"]:
            inside = True
            lines += [text for text in (ROOT / WRAPPER).read_text().splitlines() if text.strip()]
            continue
        if inside:
            inside = not words[:1] == [".ends"]
            continue
        if words and words[0].startswith(".param") and "temp_c" in line.lower():
            line = f".param temp_c={corner['temp']:g}"
        lines.append(line)
    if inside:
        raise BenchError("the lna subcircuit has no .ends")
    lines += [f".param vdd={corner['vdd']:g} iref={corner['iref']:g}", f".temp {corner['temp']:g}"]
    lines += [f".param lna_{key}={value:.10g}" for key, value in parameters.items()]
    lines += [".options sparse", ".end"]
    return lines


def model_circuit(spice, title, body, corner, parameters, vdd):
    """The behavioural circuit, on gear at reltol 1e-5, which its few nodes make cheap."""
    spice.load(model_lines(title, body, corner, parameters))
    spice.command("option method=gear reltol=1e-5")
    return bench.Circuit(spice, vdd)


def model_figures(spice, title, body, corner, parameters, codes, transistor):
    """Small-signal gain and noise of the model against the transistors, with the drain noise fitted."""
    fixed = dict(parameters)
    fixed.update({"f0": F0, "c3r": 0.0, "c3i": 0.0})

    # Drain noise density fitted so that the model's noise factor at f0 is the transistors'
    noise = {}
    for density in (0.0, NOISE_PROBE):
        circuit = model_circuit(spice, title, body, corner, {**fixed, "sid": density}, corner["vdd"])
        circuit.hold_codes(*codes)
        noise[density] = noise_at_f0(circuit)
    ac = small_signal(circuit)
    emf_gain = abs(need(ac, "v(out)")[-1] / need(ac, "v(src)")[-1])
    target = 10 ** (transistor["nf_db_transistors"] / 10) * 4 * BOLTZMANN * 290 * 50 * emf_gain**2
    density = NOISE_PROBE * (target - noise[0.0]) / (noise[NOISE_PROBE] - noise[0.0])
    if density <= 0:
        raise BenchError("the model's resistors alone are noisier than the transistors")
    fixed["sid"] = density

    circuit = model_circuit(spice, title, body, corner, fixed, corner["vdd"])
    circuit.hold_codes(*codes)
    ac = small_signal(circuit)
    gain_db = measure.db20(abs(need(ac, "v(out)")[0] / need(ac, "v(rfin)")[0]))
    emf_gain = abs(need(ac, "v(out)")[-1] / need(ac, "v(src)")[-1])
    figures = {
        "gain_db_model": gain_db,
        "gain_error_db": abs(gain_db - transistor["gain_db_transistors"]),
        "nf_db_model": measure.nf_from_gain(noise_at_f0(circuit), emf_gain),
        "sid": density,
    }
    return figures, fixed


def model_intercepts(spice, title, body, corner, fixed, drain_per_emf, codes, sweep, fits, out):
    figures = {}

    # Each load return's c3 in its own model, referred from the source EMF to the drain's swing,
    # with one correction by the ratio that the model's own compression sweep reads
    for mixer_return, cubic in fits.items():
        tag = "gnd" if mixer_return == 0 else "1v"
        inside = cubic.c3 / drain_per_emf ** 2
        emfs = sorted(point.emf for point in fit.read_sweep(sweep, mixer_return))
        for attempt in range(2):
            values = {**fixed, "c3r": inside.real, "c3i": inside.imag}
            circuit = model_circuit(spice, title, body, corner, values, corner["vdd"])
            circuit.hold_codes(*codes)
            points = [fit.Point(emf, compression_point(spice, circuit, codes, mixer_return, emf, MODEL_STEP)[0])
                      for emf in emfs]
            own = fit.fit_cubic(points)
            out([f"model_fit return_v={mixer_return:g} attempt={attempt} c3={own.c3.real:.6g},{own.c3.imag:.6g} "
                 f"iip3_dbm={own.iip3_dbm:.4f}"])
            if attempt == 0:
                inside *= cubic.c3 / own.c3
        figures[f"fit_error_{tag}_db"] = abs(own.iip3_dbm - cubic.iip3_dbm)
        if figures[f"fit_error_{tag}_db"] > FIT_AGREEMENT_DB:
            raise BenchError(f"the model's compression reads IIP3 {own.iip3_dbm:.2f} dBm against the fit's "
                             f"{cubic.iip3_dbm:.2f} dBm, return {mixer_return:g} V")

        tones = bench.two_tone(spice, circuit, codes, lambda lines: out([f"model_{line}" for line in lines]),
                               returns=(mixer_return,), step=MODEL_STEP, levels=MODEL_TONES_DBM)
        figures[f"iip3_{tag}_dbm"] = tones[f"iip3_{tag}_dbm"]
        figures[f"fit_iip3_{tag}_dbm"] = cubic.iip3_dbm
        figures[f"c3_{tag}_real"] = cubic.c3.real
        figures[f"c3_{tag}_imag"] = cubic.c3.imag
        figures[f"law_error_{tag}_db"] = cubic.law_error_db
    figures["iip3_dbm"] = min(figures["iip3_gnd_dbm"], figures["iip3_1v_dbm"])
    return figures


# MAIN

def run(codes=None, log=None, intercept=None):
    title, body, control = bench.read_deck(DECK)
    corner = bench.corner_from_environment()
    bench.print_views(corner)
    print("model view: Verilog-A, build/model/lna.osdi", flush=True)
    if not OSDI.is_file():
        raise BenchError(f"{OSDI.relative_to(ROOT)} is missing; run make model")
    values = passives()

    spice = bench.open_spice(log)
    spice.command(f"osdi {OSDI}")
    bench.load(spice, bench.compose(title, body, corner), corner["netlist_text"])
    circuit = bench.Circuit(spice, corner["vdd"])
    corner["iref"] = circuit.dc_value("iref")

    def out(lines):
        for line in lines:
            print(line, flush=True)

    if codes is None:
        bias_pick, cap_pick = bench.run_trim(circuit, out)
        codes = (bias_pick.code, cap_pick.code)
    else:
        out([f"bias_code = {codes[0]}", f"cap_code = {codes[1]}"])
    circuit.hold_codes(*codes)

    transistor, parameters, drain_per_emf = transistor_figures(spice, circuit, values, corner["netlist_text"], out)
    if intercept is None:
        intercept = corner["name"] in INTERCEPT_CORNERS
    if intercept:
        sweep = compression_sweep(spice, circuit, codes, transistor["emf_gain"], out)
        fits = {mixer_return: fit.fit_cubic(fit.read_sweep(sweep, mixer_return)) for mixer_return in RETURNS_V}
        out([f"fit return_v={mixer_return:g} g0={cubic.g0.real:.8g},{cubic.g0.imag:.8g} "
             f"c3={cubic.c3.real:.8g},{cubic.c3.imag:.8g} law_error_db={cubic.law_error_db:.5f}"
             for mixer_return, cubic in fits.items()])

    model, fixed = model_figures(spice, title, body, corner, parameters, codes, transistor)
    figures = {**transistor, **model}
    if intercept:
        figures.update(model_intercepts(spice, title, body, corner, fixed, drain_per_emf, codes, sweep, fits, out))
    else:
        out([f"intercept: not run at {corner['name']}, where no row needs it (make intercepts runs it)"])
    out([f"{key} = {value:.6g}" for key, value in figures.items()])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glass_ear.model")
    parser.add_argument("--codes", help="BIAS,CAP: skip the trim and hold these codes")
    parser.add_argument("--intercept", action="store_true", help="run the compression sweep and the intercept at any corner")
    args = parser.parse_args(argv)
    codes = tuple(int(value) for value in args.codes.split(",")) if args.codes else None
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        with open(folder / "ngspice.log", "w") as log:
            run(codes, log, args.intercept or None)
    except (BenchError, NgspiceError, trim.TrimError, fit.FitError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
