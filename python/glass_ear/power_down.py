import argparse
import json
import sys
from pathlib import Path

import numpy as np

from glass_ear import bench, measure, trim
from glass_ear.bench import BenchError, need, only, supply_current

DECK = bench.ROOT / "benches" / "power_down.sp"
RETURNS_V = (0.0, 1.0)
OFF_SPAN = 2e-6
STEP = 10e-9
OFF_DRIFT = 10e-9  # A, 1 % of the row, since a relative drift of nanoamps is solver noise

# EN rises 1 us into the wake run. The settled window comes 12 us after the
# edge, about 25 time constants of M1's gate.
EN_RISE = 1e-6
WAKE_DELAY = 3e-6
SETTLED_DELAY = 12e-6
WINDOW_CYCLES = 48
READ_CYCLES = 32
TONE_RECOVERY = 200e-9
SETTLE_TOLERANCE = 0.05
SETTLED_SPAN = 2e-6
PROBE_DELAYS = (0.25e-6, 0.5e-6, 1e-6, 1.5e-6, 2e-6, 2.5e-6, 3e-6)
PD_SOURCES = ("vsupply", "vsupply_rf", "viref")


def windows():
    length = WINDOW_CYCLES / bench.F0
    return tuple((EN_RISE + delay, EN_RISE + delay + length) for delay in (WAKE_DELAY, SETTLED_DELAY))


# POWER-DOWN CURRENT

def off_currents(circuit, codes, mixer_return):
    """Current drawn from VDD and VDD_RF and into IREF with EN low, settled, in A each."""
    circuit.hold_steady(*codes)
    circuit.hold("ven", 0.0)
    circuit.spice.command(f"alter vmixer_return dc = {mixer_return:g}")
    tran = only(circuit.analysis(f"tran {STEP:g} {OFF_SPAN:g} 0 {STEP:g}"), "tran")
    check_off_state(tran, circuit.vdd)
    time = np.real(need(tran, "time"))
    currents = {}
    for source in PD_SOURCES:
        drawn = supply_current(tran, source) if source != "viref" else np.real(need(tran, "i(viref)"))
        mean, drift = measure.window_reading(time, drawn, OFF_SPAN / 2, OFF_SPAN)
        if drift * abs(mean) > OFF_DRIFT:
            raise BenchError(f"the power-down current from {source} still drifts by {1e9 * drift * abs(mean):.3g} nA")
        currents[source] = mean
    return currents


def check_off_state(tran, vdd):
    """A near-zero current counts only with VDD and VDD_RF up and EN low throughout."""
    for node in ("vdd", "vdd_rf"):
        level = np.real(need(tran, f"v({node})"))
        if np.max(np.abs(level - vdd)) > 0.02 * vdd:
            raise BenchError(f"{node.upper()} leaves {vdd:g} V by {np.max(np.abs(level - vdd)):.3g} V in the power-down run")
    enable = np.real(need(tran, "v(en)"))
    if np.max(np.abs(enable)) > 0.05 * vdd:
        raise BenchError(f"EN reaches {np.max(np.abs(enable)):.3g} V in the power-down run")


def off_figures(readings):
    """The off current of each load return in nA, each supply's counted whichever way it flows, and the worse."""
    if set(readings) != set(RETURNS_V):
        raise BenchError(f"power-down readings for returns {sorted(readings)}, not {list(RETURNS_V)}")
    figures = {}
    for mixer_return, currents in readings.items():
        if set(currents) != set(PD_SOURCES):
            raise BenchError(f"power-down reading at {mixer_return:g} V lacks {set(PD_SOURCES) - set(currents)}")
        tag = "gnd" if mixer_return == 0 else "1v"
        figures[f"pd_current_{tag}_na"] = 1e9 * sum(abs(value) for value in currents.values())
    figures["pd_current_na"] = max(figures.values())
    return figures


# WAKE-UP

def wake_run(circuit, codes):
    circuit.hold_steady(*codes)
    edge = EN_RISE + bench.EDGE
    circuit.spice.command(f"alter @ven[pwl] = [ 0 0 {EN_RISE:.9g} 0 {edge:.9g} {circuit.vdd:g} ]")
    circuit.spice.command("alter vmixer_return dc = 0")
    stop = windows()[-1][1]
    return only(circuit.analysis(f"tran {STEP:g} {stop:.9g} 0 {STEP:g}"), "tran")


def wake_figures(tran):
    time = np.real(need(tran, "time"))
    current = supply_current(tran, "vsupply_rf")
    gate = np.real(need(tran, "v(rfin)"))
    out = np.real(need(tran, "v(out)"))
    (wake_start, wake_stop), (settled_start, settled_stop) = windows()
    if time[-1] < settled_stop - 1e-12:
        raise BenchError("the wake run stops before its settled window ends")

    quiet_end = settled_start - TONE_RECOVERY
    settled, drift = measure.window_reading(time, current, quiet_end - SETTLED_SPAN, quiet_end)
    if drift > float(trim.DRIFT_LIMIT):
        raise BenchError(f"the cascode current still drifts by {drift:.2e} before the settled window")

    # The tone's own rectified current is no part of the wake-up, so each window
    # and a short recovery after it are left out of the settling
    quiet = (time >= EN_RISE) & (time <= quiet_end)
    for start, stop in windows():
        quiet &= ~((time >= start) & (time <= stop + TONE_RECOVERY))
    wake = measure.settling_time(time[quiet], current[quiet], settled, SETTLE_TOLERANCE) - EN_RISE

    amplitudes = []
    for start, stop in windows():
        read = stop - READ_CYCLES / bench.F0
        amplitudes.append([measure.tone_amplitude(time, wave, bench.F0, read, READ_CYCLES)[0] for wave in (out, gate)])
    (out_wake, gate_wake), (out_settled, gate_settled) = amplitudes

    probes = []
    for delay in PROBE_DELAYS:
        at = EN_RISE + delay
        probes.append(f"wake_probe t_us={1e6 * delay:g} gate_v={np.interp(at, time, gate):.4f} "
                      f"icas_ma={1e3 * np.interp(at, time, current):.4f}")
    grid = np.arange(EN_RISE - 0.5e-6, settled_start, STEP)
    record = {"time_us": list(1e6 * (grid - EN_RISE)), "gate_v": list(np.interp(grid, time, gate)),
              "icas_ma": list(1e3 * np.interp(grid, time, current)), "settled_ma": 1e3 * settled,
              "wake_us": 1e6 * wake, "tolerance": SETTLE_TOLERANCE,
              "tone_windows_us": [[1e6 * (start - EN_RISE), 1e6 * (stop - EN_RISE)] for start, stop in windows()]}
    figures = {
        "wake_us": 1e6 * wake,
        "wake_gain_db": measure.db20(out_wake) - measure.db20(out_settled),
        "wake_tone_gain_db": measure.tone_gain_db(out_wake, gate_wake),
        "settled_tone_gain_db": measure.tone_gain_db(out_settled, gate_settled),
        "icas_settled_ma": 1e3 * settled,
    }
    return figures, probes, record


# MAIN

def run(codes=None, log=None, folder=None):
    title, body, control = bench.read_deck(DECK)
    body = [bench.tone_source(line, windows()) if line.startswith("vsource") else line for line in body]
    corner = bench.corner_from_environment()
    bench.print_views(corner)
    spice = bench.open_spice(log)
    bench.load(spice, bench.compose(title, body, corner), corner["netlist_text"])
    circuit = bench.Circuit(spice, corner["vdd"])

    def out(lines):
        for line in lines:
            print(line, flush=True)

    # The trim runs with EN high and the tone muted, which also drops the
    # tone's breakpoints; reset brings them back and keeps the mismatch draw.
    spice.command("alter @vsource[pwl] = [ 0 0 1 0 ]")
    if codes is None:
        bias_pick, cap_pick = bench.run_trim(circuit, out)
        codes = (bias_pick.code, cap_pick.code)
    else:
        out([f"bias_code = {codes[0]}", f"cap_code = {codes[1]}"])
    bench.reset(spice)
    for line in control:
        spice.command(line)

    readings = {}
    for mixer_return in RETURNS_V:
        readings[mixer_return] = off_currents(circuit, codes, mixer_return)
        out([f"pd_reading return_v={mixer_return:g} " + " ".join(
            f"{source}_na={1e9 * value:.4f}" for source, value in readings[mixer_return].items())])
    figures = off_figures(readings)

    wake, probes, record = wake_figures(wake_run(circuit, codes))
    out(probes)
    if folder is not None:
        record.update(corner=corner["name"], views=corner["views"], bias_code=codes[0], cap_code=codes[1])
        (Path(folder) / "wake.json").write_text(json.dumps(record))
    figures.update(wake)
    out([f"{key} = {value:.6g}" for key, value in figures.items()])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glass_ear.power_down")
    parser.add_argument("--codes", help="BIAS,CAP: skip the trim and hold these codes")
    args = parser.parse_args(argv)
    return bench.run_logged("power_down", lambda log, folder: run(bench.parse_codes(args.codes), log, folder))


if __name__ == "__main__":
    sys.exit(main())
