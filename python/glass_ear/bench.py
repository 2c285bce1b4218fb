import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from glass_ear import measure, trim
from glass_ear.ngspice import Ngspice, NgspiceError

ROOT = Path(__file__).resolve().parents[2]
F0 = 1.57542e9
BOLTZMANN = 1.380649e-23

# Gate settling is R_B (C_DC + Ct + Cpad), about 0.41 us with the 20 pF block.
# Each bias code is held for more than eight of those, and the first for longer
# because the 10.9 pF Vcas bypass slews up on 5 uA after power-up.
RAMP = 1e-6
FIRST_HOLD = 12e-6
HOLD = 3.5e-6
EDGE = 1e-9
WALK_STEP = 20e-9  # the readings moved under 3 ppm from 10 ns steps, in 60 % of the time
# Cap sweep points across each band, ends included. The gnss band is 51 MHz wide,
# and 18 points put them 3 MHz apart on whole MHz, no coarser than the L1 sweep's 5 MHz.
CAP_POINTS = {"l1": 5, "gnss": 18}
ANALYSES = ("op", "ac", "noise", "tran", "dc", "sp")

# -40 dBm available from 50 ohm is 6.325 mV of source EMF amplitude
TONE_EMF = 6.325e-3
TONE_START = 10e-6
TONE_STOP = 10.031e-6  # 48 cycles: 16 to settle, 32 to read
TONE_POINTS = 20


class BenchError(RuntimeError):
    pass


def band_edges(name=trim.DEFAULT_BAND):
    edges = trim.named_band(name)
    return float(edges.low), float(edges.high)  # Hz


BAND = band_edges()


# DECK

def expand(path, seen=()):
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1].strip("'\"")
            if target.startswith("build/xschem/"):
                continue
            full = ROOT / target
            if full in seen:
                raise BenchError(f"{path} includes {target} twice")
            lines += expand(full, seen + (full,))
        elif words and words[0].lower() == ".lib":
            continue
        else:
            lines.append(line)
    return lines


def read_deck(path):
    text = Path(path).read_text().splitlines()
    if not text or not text[0].startswith("*"):
        raise BenchError(f"{path} has no title line")
    body, control, inside = [], [], False
    for line in expand(path)[1:]:
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif word == ".end":
            break
        elif inside:
            control.append(line.strip())
        else:
            body.append(line)
    return text[0], body, [line for line in control if line and not line.startswith("*")]


# libngspice reads .spiceinit from its working folder alone, never from SPICE_USERINIT_DIR,
# so the sign-off run's init is given as commands before the circuit loads
SESSION = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa")


def open_spice(log=None):
    spice = Ngspice(log=log)
    for line in SESSION:
        spice.command(line)
    return spice


# Cells with a layout; under signoff each must come as its extraction
DRAWN = ("cascode", "capbank", "bias", "follower", "tank", "decap")


def netlist_views(text):
    """View of each subcircuit in a cells file, from the comment line above its .subckt."""
    lines = text.splitlines()
    views = {}
    for number, line in enumerate(lines):
        found = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if found:
            above = lines[number - 1].lower() if number else ""
            views[found.group(1).lower()] = "extracted" if "extracted" in above else "schematic"
    return views


# Probed devices of the cascode by gate and channel nets, for an extraction's renumbered devices
# (drain, gate, source), so that the probe reads a finger drawn the same way round
CASCODE_PROBES = {
    "xm1": ("mid", "g", "s"),
    "xm2": ("d", "vcas", "mid"),
    "xmb": ("rmid", "rep", "vss"),
    "xmbc": ("rep", "vcas", "rmid"),
}


def extracted_devices(text, cell):
    """First device name of a cell's subcircuit for each drain, gate and source."""
    devices = {}
    inside = False
    for line in text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == cell
        elif words[0].startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "xm" and len(words) > 4:
            devices.setdefault(tuple(words[1:4]), words[0])
    return devices


def rename_probes(lines, corner):
    """Point the deck's probes of the cascode's devices at the extracted devices that stand in their place."""
    if corner["views"].get("cascode") != "extracted":
        return lines
    devices = extracted_devices(corner["netlist_text"], "cascode")
    renamed = []
    for line in lines:
        for name, terminals in CASCODE_PROBES.items():
            token = f"xcascode.{name}."
            if token in line.lower():
                device = devices.get(terminals)
                if device is None:
                    raise BenchError(f"the extracted cascode has no device in place of {name}")
                line = re.sub(re.escape(token), f"xcascode.{device}.", line, flags=re.IGNORECASE)
        renamed.append(line)
    return renamed


# The drawn macro, whose extraction stands in for the leaf cells and the estimates between them
MACRO = "glass_ear"

def poly_heads(top_text):
    """Contacts in each head of the decoupling's series polys by the poly's width in um, and how
    many polys there are, from the top level's decap_heads; the macro has no other generic poly."""
    bodies, _ = subcircuits(top_text.splitlines())
    contacts, count = {}, 0
    for line in bodies.get("decap_heads", []):
        words = line.split()
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        names = [word.lower() for word in words if "=" not in word]
        if names[-1] != "poly_heads" or "contacts" not in values or "w" not in values:
            raise BenchError(f"unparsed line in decap_heads: {line}")
        contacts[float(values["w"])] = int(values["contacts"])
        count += int(values.get("m", "1"))
    if not contacts:
        raise BenchError("the top level has no decap_heads to take the heads from")
    return contacts, count


def with_poly_heads(text, top_text=None):
    """The macro's extraction with both heads of each decoupling poly in series with its body."""
    if top_text is None:
        top_text = (ROOT / "spice" / "lna.spice").read_text()
    head_contacts, polys = poly_heads(top_text)
    lines, found = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x" and "sky130_fd_pr__res_generic_po" in (word.lower() for word in words):
            values = dict(word.split("=", 1) for word in words if "=" in word)
            width = float(values.get("w", "nan"))
            contacts = head_contacts.get(width)
            if contacts is None:
                raise BenchError(f"no drawn heads are known for a generic poly {width:g} um wide: {line}")
            inner = f"{words[0]}_heads"
            lines.append(" ".join([words[0], words[1], inner] + words[3:]))
            lines.append(f"{words[0]}_h {inner} {words[2]} poly_heads w={width:g} contacts={contacts}")
            found += 1
        else:
            lines.append(line)
    if found != polys:
        raise BenchError(f"the macro's extraction holds {found} generic polys, not the decoupling's {polys}")
    return "\n".join(lines) + "\n"


def drawn_board(body):
    """The board's lines with the drawn macro's top level in place of the leaf cells' one."""
    swapped, lines = 0, []
    for line in body:
        words = line.split()
        if words and words[0].lower() == "xdut" and words[-1].lower() == "lna":
            line = " ".join(words[:-1] + ["lna_drawn"])
            swapped += 1
        lines.append(line)
    if swapped != 1:
        raise BenchError(f"expected one xdut instance of lna on the board, found {swapped}")
    return lines


def corner_from_environment(macro=False):
    """The corner's header and cells: under signoff its extractions, by hand the built views."""
    drawn = (MACRO,) if macro else DRAWN
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        text = Path(netlist).read_text()
        views = netlist_views(text)
        missing = [cell for cell in drawn if views.get(cell) != "extracted"]
        if missing:
            raise BenchError(f"no extracted netlist of {', '.join(missing)} in {netlist}")
        cells = [f".include {netlist}"]
        if macro:
            text = with_poly_heads(text)
            cells = text.splitlines()
        return {
            "name": os.environ.get("SIGNOFF_CORNER", "?"),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "lines": [f".include {header}"] + cells,
            "views": views,
            "netlist_text": text,
        }
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("neither SIGNOFF_HEADER nor PDK_ROOT is set")
    kit = [f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt", ".temp 27", ".param vdd=1.8 iref=20e-6"]
    if macro:
        path = ROOT / "build" / "extracted" / f"{MACRO}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing; run make extract")
        text = with_poly_heads(path.read_text())
        return {"name": "tt", "vdd": 1.8, "temp": 27.0, "lines": kit + text.splitlines(),
                "views": {MACRO: "extracted"}, "netlist_text": text}
    cells = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    if not cells:
        raise BenchError("no cell netlists in build/xschem; run make first")
    # By hand, a drawn cell is simulated from signoff's extraction when make extract has written it
    extracted = {path.stem: path for path in (ROOT / "build" / "extracted").glob("*.spice") if path.stem in DRAWN}
    cells = [extracted.get(cell.stem, cell) for cell in cells]
    return {
        "name": "tt",
        "vdd": 1.8,
        "temp": 27.0,
        "lines": kit + [f".include {cell}" for cell in cells],
        "views": {cell.stem: "extracted" if cell.parent.name == "extracted" else "schematic" for cell in cells},
        "netlist_text": "\n".join(cell.read_text() for cell in cells),
    }


def print_views(corner):
    print("view: " + ", ".join(f"{cell} {view}" for cell, view in sorted(corner["views"].items())), flush=True)


def compose(title, body, corner):
    lines = [title] + corner["lines"]
    found = False
    for line in body:
        if re.match(r"\s*\.param\s+temp_c\s*=", line, re.IGNORECASE):
            line = f".param temp_c={corner['temp']:g}"
            found = True
        lines.append(line)
    if not found:
        raise BenchError("the board's temp_c parameter is missing")
    lines += [".options sparse", ".end"]
    return lines


# WELL DIODES
# The kit's parasitic junction cards give rs = 900e-12, which ngspice divides by the
# area in um2 to about 1e-11 ohm. The internal node it makes holds KCL to only a few
# microamps, which a node held by 2 kohm shows as a wandering voltage and a power-down
# current that jumps from step to step. Each card's rs is set to 0 after the load,
# which leaves the junction's charge and current as the kit models them.
WELL_DIODE_MODELS = {
    "sky130_fd_pr__model__parasitic__diode_pw2dn": "diodeint",
    "sky130_fd_pr__model__parasitic__diode_ps2dn": "sky130_fd_pr__model__parasitic__diode_ps2dn_diode",
}


def subcircuits(lines):
    """Body lines of each subcircuit, and the lines outside any, with continuations joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    bodies, top, current = {}, [], None
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current is None:
            top.append(line)
        else:
            bodies[current].append(line)
    return bodies, top


def well_diode_models(lines):
    """Model names, as ngspice calls them, of every kit well diode below the top level."""
    bodies, top = subcircuits(lines)
    found = []

    def walk(body, path):
        for line in body:
            words = [word for word in line.split() if "=" not in word]
            if not words or words[0][0].lower() != "x":
                continue
            cell = words[-1].lower()
            name = f"{path}{words[0].lower()}"
            if cell in WELL_DIODE_MODELS:
                found.append(f"{name}:{WELL_DIODE_MODELS[cell]}")
            elif cell in bodies:
                walk(bodies[cell], f"{name}.")

    walk(top, "")
    return found


def load(spice, lines, netlist_text=""):
    """Loads the circuit and sets every well diode's rs to 0."""
    spice.load(lines)
    spice.well_diodes = well_diode_models(lines + netlist_text.splitlines())
    mend_well_diodes(spice)


def reset(spice):
    """Netlist values back, with the run's mismatch draw, and the well diodes mended again."""
    spice.command("reset")
    mend_well_diodes(spice)


def mend_well_diodes(spice):
    for model in spice.well_diodes:
        spice.command(f"altermod {model} rs=0")


# CIRCUIT CONTROL

class Circuit:
    def __init__(self, spice, vdd):
        self.spice = spice
        self.vdd = vdd

    def levels(self, bits):
        return [self.vdd * bit for bit in bits]

    def code_levels(self, bias, cap):
        bias_bits, cap_bits = trim.code_bits(bias, cap)
        levels = {}
        for prefix, bits in (("vbias", bias_bits), ("vcap", cap_bits)):
            for index, level in enumerate(self.levels(bits)):
                levels[f"{prefix}{index}"] = level
        return levels

    def hold_codes(self, bias, cap):
        for name, level in self.code_levels(bias, cap).items():
            self.spice.command(f"alter {name} dc = {level:g}")
            self.spice.command(f"alter @{name}[pwl] = [ 0 0 {RAMP:g} {level:g} ]")

    def hold_steady(self, bias, cap):
        """Flat supplies, reference, enable and codes from t = 0, so a transient starts powered up."""
        levels = {"vsupply": self.vdd, "vsupply_rf": self.vdd, "vsupply_ref": self.vdd, "ven": self.vdd,
                  "iref": self.dc_value("iref")}
        levels.update(self.code_levels(bias, cap))
        for name, level in levels.items():
            self.hold(name, level)

    def hold(self, source, level):
        self.spice.command(f"alter {source} dc = {level:g}")
        self.spice.command(f"alter @{source}[pwl] = [ 0 {level:g} 1 {level:g} ]")

    def dc_value(self, source):
        printed = self.spice.command(f"print @{source}[dc]")
        match = re.fullmatch(rf"@{source}\[dc\]\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)", printed[0].strip()) if len(printed) == 1 else None
        if not match:
            raise BenchError(f"unreadable DC value of {source}: {printed}")
        return float(match.group(1))

    def analysis(self, line):
        before = set(self.plots())
        self.spice.command(line)
        created = [plot for plot in self.plots() if plot not in before]
        if not created:
            raise BenchError(f"'{line}' made no plot")
        return {plot: self.snapshot(plot) for plot in created}

    def plots(self):
        self.spice.lib.ngSpice_AllPlots.restype = np.ctypeslib.ctypes.POINTER(np.ctypeslib.ctypes.c_char_p)
        array = self.spice.lib.ngSpice_AllPlots()
        names, index = [], 0
        while array[index]:
            names.append(array[index].decode())
            index += 1
        return names

    def snapshot(self, plot):
        ctypes = np.ctypeslib.ctypes
        self.spice.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.spice.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        array = self.spice.lib.ngSpice_AllVecs(plot.encode())
        vectors, index = {}, 0
        while array[index]:
            name = array[index].decode()
            vectors[name.lower()] = self.spice.vector(f"{plot}.{name}")
            index += 1
        return vectors


def only(results, kind):
    plots = [vectors for plot, vectors in results.items() if plot.startswith(kind)]
    if len(plots) != 1:
        raise BenchError(f"expected one {kind} plot, found {len(plots)}")
    return plots[0]


def need(vectors, name):
    key = name.lower()
    voltage = re.fullmatch(r"v\((.+)\)", key)
    current = re.fullmatch(r"i\((.+)\)", key)
    if voltage:
        key = voltage.group(1)
    elif current:
        key = current.group(1) + "#branch"
    if key not in vectors:
        raise BenchError(f"vector {name} is missing")
    return vectors[key]


def supply_current(vectors, source):
    return -np.real(need(vectors, f"i({source})"))


# TRIM

def bias_walk(circuit):
    ends = []
    start = RAMP + FIRST_HOLD
    for code in trim.CODES:
        ends.append(start if code == 0 else start + HOLD * code)
    tstop = ends[-1]
    waves = {index: [] for index in range(4)}
    previous = None
    for code in trim.CODES:
        bits, _ = trim.code_bits(code, 0)
        levels = circuit.levels(bits)
        for index, level in enumerate(levels):
            if code == 0:
                waves[index] += [0.0, 0.0, RAMP, level]
            else:
                begin = ends[code - 1]
                waves[index] += [begin, previous[index], begin + EDGE, level]
        previous = levels
    for index, wave in waves.items():
        points = " ".join(f"{value:.6g}" for value in wave)
        circuit.spice.command(f"alter @vbias{index}[pwl] = [ {points} ]")

    results = circuit.analysis(f"tran {WALK_STEP:g} {tstop:.12g} 0 {WALK_STEP:g}")
    vectors = only(results, "tran")
    time = np.real(need(vectors, "time"))
    current = supply_current(vectors, "vsupply_rf")

    # Every reading starts at the guard value, which the trim refuses if no measurement replaced it
    readings = {code: (float(trim.GUARD_ICAS), 0.0) for code in trim.CODES}
    for code in trim.CODES:
        begin = RAMP if code == 0 else ends[code - 1]
        end = min(ends[code], time[-1]) if ends[code] - time[-1] < EDGE else ends[code]
        try:
            readings[code] = measure.window_reading(time, current, begin, end)
        except ValueError:
            readings[code] = None
    return [f"bias_reading code={code} failed" if reading is None else
            f"bias_reading code={code} icas={reading[0]:.6e} drift={reading[1]:.3e}"
            for code, reading in readings.items()]


def cap_sweep(circuit, bias_code, band=trim.DEFAULT_BAND, points=None):
    low, high = band_edges(band)
    points = CAP_POINTS[band] if points is None else points
    lines = []
    for code in trim.CODES:
        circuit.hold_codes(bias_code, code)

        # Each point starts at the guard value and is replaced by its measurement
        freqs = np.linspace(low, high, points)
        readings = [float(trim.GUARD_S11_DB)] * points
        try:
            results = circuit.analysis(f"ac lin {points} {low:g} {high:g}")
            vectors = only(results, "ac")
            s11 = 2 * need(vectors, "v(port)") / need(vectors, "v(src)") - 1
            swept = np.real(need(vectors, "frequency"))
            if len(swept) != points:
                raise BenchError(f"the cap sweep gave {len(swept)} points, not {points}")
            for index, (freq, value) in enumerate(zip(swept, s11)):
                freqs[index], readings[index] = freq, measure.db20(abs(value))
        except (NgspiceError, BenchError, ValueError):
            lines.append(f"cap_reading code={code} failed")
            continue
        lines += [f"cap_reading code={code} freq={freq:.6e} s11_db={value:.4f}" for freq, value in zip(freqs, readings)]
    return lines


def trim_cap(circuit, out, bias_code, band=trim.DEFAULT_BAND):
    cap_lines = cap_sweep(circuit, bias_code, band)
    out(cap_lines)
    return trim.pick_cap("\n".join(cap_lines), band)


def run_trim(circuit, out, band=trim.DEFAULT_BAND):
    circuit.hold_codes(0, 8)
    bias_lines = bias_walk(circuit)
    out(bias_lines)
    bias_pick = trim.pick_bias("\n".join(bias_lines))
    cap_pick = trim_cap(circuit, out, bias_pick.code, band)
    out(trim.format_picks(bias_pick, cap_pick))
    circuit.hold_codes(bias_pick.code, cap_pick.code)
    return bias_pick, cap_pick


# READOUTS

def noise_figures(results):
    """The ac sweep and the NF at each of its points, from a noise run over the same points."""
    noise = [vectors for vectors in results if "onoise_spectrum" in vectors]
    ac = [vectors for vectors in results if "out" in vectors and "frequency" in vectors]
    if len(noise) != 1 or len(ac) != 1:
        raise BenchError("the deck needs one noise and one ac analysis")
    noise, ac = noise[0], ac[0]
    freq = np.real(need(ac, "frequency"))
    noise_freq = np.real(need(noise, "frequency"))
    if noise_freq.shape != freq.shape or not np.allclose(noise_freq, freq, rtol=1e-9, atol=0):
        raise BenchError("the noise and ac analyses run over different frequencies")
    psd = np.real(need(noise, "onoise_spectrum")) ** 2
    gain = np.abs(need(ac, "v(out)") / need(ac, "v(src)"))
    return ac, measure.nf_from_gain(psd, gain)


def read_nf(results, corner, spice):
    _, nf = noise_figures(results)
    return {"nf_db": float(nf[0])}


def read_gain(results, corner, spice):
    ac = single_ac(results)
    freq = np.real(need(ac, "frequency"))
    gain = np.abs(need(ac, "v(out)") / need(ac, "v(rfin)"))
    return {"gain_db": measure.db20(float(np.interp(1.575e9, freq, gain)))}


def input_reflection(ac):
    return 2 * need(ac, "v(port)") / need(ac, "v(src)") - 1


def two_port(forward, reverse):
    """S11, S12, S21 and S22 from a sweep driven at port 1 and one driven at port 2, each at 1 V EMF."""
    return (2 * need(forward, "v(port)") - 1, 2 * need(reverse, "v(port)"),
            2 * need(forward, "v(p2)"), 2 * need(reverse, "v(p2)") - 1)


def read_s11(results, corner, spice):
    ac = single_ac(results)
    s11 = input_reflection(ac)
    values = [measure.db20(abs(value)) for value in s11]
    return {"s11_db": measure.worst_in_band(np.real(need(ac, "frequency")), values, *BAND)}


def read_gnss(results, corner, spice):
    ac, nf = noise_figures(results)
    freq = np.real(need(ac, "frequency"))
    band = band_edges("gnss")
    s11 = measure.db20(np.abs(input_reflection(ac)))
    gain = measure.db20(np.abs(need(ac, "v(out)") / need(ac, "v(rfin)")))
    return {"gnss_s11_db": measure.worst_in_band(freq, s11, *band),
            "gnss_gain_db": -measure.worst_in_band(freq, -gain, *band),
            "gnss_nf_db": measure.worst_in_band(freq, nf, *band)}


def read_kstab(results, corner, spice):
    sweeps = [vectors for vectors in results if "frequency" in vectors and "p2" in vectors]
    if len(sweeps) != 2:
        raise BenchError("the kstab deck needs two ac sweeps, driven from port 1 and then port 2")
    forward, reverse = sweeps
    k, delta = measure.rollett(*two_port(forward, reverse))
    freq = np.real(need(forward, "frequency"))
    k_min, delta_max = measure.stability_extremes(freq, k, delta, 0.1e9, 10e9)
    return {"k_min": k_min, "delta_max": delta_max}


def single_ac(results):
    ac = [vectors for vectors in results if "frequency" in vectors]
    if len(ac) != 1:
        raise BenchError(f"expected one ac analysis, found {len(ac)}")
    return ac[0]


def single_tran(results):
    tran = [vectors for vectors in results if "time" in vectors]
    if len(tran) != 1:
        raise BenchError(f"expected one transient, found {len(tran)}")
    return tran[0]


def settled(vectors, source, span):
    time = np.real(need(vectors, "time"))
    current = supply_current(vectors, source)
    return measure.window_reading(time, current, time[-1] - span, time[-1])


def read_bias(results, corner, spice):
    tran = single_tran(results)
    icas, drift = settled(tran, "vsupply_rf", HOLD)
    if drift > float(trim.DRIFT_LIMIT):
        raise BenchError(f"the settled cascode current still drifts by {drift:.2e}")
    figures = {"icas_ma": icas * 1e3, "icas_drift": drift}
    op = [vectors for vectors in results if "time" not in vectors and "frequency" not in vectors]
    if len(op) != 1:
        raise BenchError("the bias deck needs one op after its transient")
    icas_op = float(supply_current(op[0], "vsupply_rf")[0])
    figures["icas_op_error_pct"] = 100 * abs(icas_op - icas) / icas
    for device in ("m1", "m2", "mb", "mbc"):
        figures[f"margin_{device}_mv"] = 1e3 * float(np.real(spice.vector(f"margin_{device}"))[0])
    return figures


def read_power(results, corner, spice):
    tran = single_tran(results)
    core, _ = settled(tran, "vsupply_rf", HOLD)
    rest, _ = settled(tran, "vsupply", HOLD)

    # The reference is counted at the supply, as the chip draws it
    reference = -settled(tran, "viref", HOLD)[0]
    return {"power_mw": 1e3 * corner["vdd"] * (core + rest + reference), "icas_ma": 1e3 * core, "ivdd_ma": 1e3 * rest,
            "iref_ua": 1e6 * reference}


def tone_source(line, windows=((TONE_START, TONE_STOP),), points_per_cycle=TONE_POINTS):
    """The deck's vsource as a sampled tone in each window, written into the netlist so that every vertex is a breakpoint."""
    words = line.split()
    if words[:3] != ["vsource", "src", "0"]:
        raise BenchError(f"the tone deck's source line is not 'vsource src 0 ...': {line}")
    period = 1 / F0
    pairs = ["0 0"]
    for start, stop in windows:
        count = int(round((stop - start) / period * points_per_cycle))
        times = start + np.arange(1, count + 1) * period / points_per_cycle
        values = TONE_EMF * np.sin(2 * np.pi * F0 * (times - start))
        pairs.append(f"{start:.12g} 0")
        pairs += [f"{t:.12g} {v:.6g}" for t, v in zip(times, values)]
    return f"vsource src 0 dc 0 ac 1 pwl({' '.join(pairs)})"


def read_tone(results, corner, spice, cycles=32):
    tran = single_tran(results)
    time = np.real(need(tran, "time"))
    if time[-1] < TONE_STOP - 1e-12:
        raise BenchError("the tone deck stops before the tone ends")
    start = time[-1] - cycles / F0
    out, _ = measure.tone_amplitude(time, np.real(need(tran, "v(out)")), F0, start, cycles)
    pin, _ = measure.tone_amplitude(time, np.real(need(tran, "v(rfin)")), F0, start, cycles)
    quiet = time < TONE_START
    quiescent, drift = measure.window_reading(time[quiet], supply_current(tran, "vsupply_rf")[quiet],
                                              TONE_START - HOLD, time[quiet][-1])
    if drift > float(trim.DRIFT_LIMIT):
        raise BenchError(f"the cascode current still drifts by {drift:.2e} when the tone starts")
    return {"tone_gain_db": measure.tone_gain_db(out, pin), "tone_out_mv": 1e3 * out,
            "icas_quiescent_ma": 1e3 * quiescent}


TONE_BENCHES = ("tone",)
PORT_BENCHES = ("kstab",)
BAND_BENCHES = {"gnss": "gnss"}  # bench and the band whose cap code it holds
PORT_RESISTOR = "rport2"


# COMPRESSION

# The sweep runs on past the 1 dB point, into the follower's clipping near -22 dBm
COMPRESSION_LEVELS_DBM = (-50, -45, -40, -36, -33, -30, -28, -26, -24, -22, -20)
COMPRESSION_RETURNS_V = (0.0, 1.0)
COMPRESSION_SETTLE = 20e-9


def source_emf(level_dbm, rs=50.0):
    """EMF amplitude of a source whose available power is level_dbm."""
    return float(np.sqrt(8 * rs * 1e-3 * 10 ** (level_dbm / 10)))


def compression_sweep(spice, circuit, codes, out, cycles=64):
    stop = COMPRESSION_SETTLE + cycles / F0
    figures = {}
    for mixer_return in COMPRESSION_RETURNS_V:
        gains = []
        for level in COMPRESSION_LEVELS_DBM:
            circuit.hold_steady(*codes)
            spice.command(f"alter vmixer_return dc = {mixer_return:g}")
            spice.command(f"alter @vsource[sin] = [ 0 {source_emf(level):.6g} {F0:.8g} 0 ]")
            tran = only(circuit.analysis(f"tran 10p {stop:.6g} 0 10p"), "tran")
            time = np.real(need(tran, "time"))
            start = time[-1] - cycles / F0
            out_amp, out_phase = measure.tone_amplitude(time, np.real(need(tran, "v(out)")), F0, start, cycles)

            # Referred to the source's EMF, a sine of phase -90 degrees as a cosine. At the
            # low levels RFIN swings about 1 mV on 0.83 V, under the solver's tolerance, and
            # a gain taken from it scattered by 0.1 dB.
            gain = measure.tone_gain_db(out_amp, source_emf(level))
            phase = float(np.degrees(np.angle(np.exp(1j * (out_phase + np.pi / 2)))))
            gains.append(gain)
            out([f"wide_sweep return_v={mixer_return:g} port_dbm={level} gain_db={gain:.5f} "
                 f"phase_deg={phase:.4f} out_peak_mv={1e3 * out_amp:.3f}"])
        tag = "gnd" if mixer_return == 0 else "1v"
        figures[f"small_signal_gain_{tag}_db"] = gains[0]
        figures[f"p1db_{tag}_dbm"] = one_db_point(COMPRESSION_LEVELS_DBM, gains)
    return figures


def one_db_point(levels, gains):
    drop = gains[0] - np.asarray(gains)
    above = np.nonzero(drop >= 1.0)[0]
    if len(above) == 0:
        raise BenchError(f"the gain drops only {drop.max():.2f} dB over the sweep")
    k = above[0]
    return float(np.interp(1.0, [drop[k - 1], drop[k]], [levels[k - 1], levels[k]]))


# TWO TONES

# Two tones 10 MHz apart about 1.575 GHz, each level the available power of one
# tone at the port. At -40 and -36 dBm IM3 at OUT lies well above the solver's
# error and OUT stays under half the sink's clip level. At 20 MHz apart the
# IM3 lines differed by 1.4 dB, against 0.4 dB here.
TWO_TONE_FREQS = (1.570e9, 1.580e9)
TWO_TONE_LEVELS_DBM = (-40.0, -36.0)
TWO_TONE_RETURNS_V = (0.0, 1.0)
TWO_TONE_WINDOW = 100e-9  # one beat
TWO_TONE_SETTLE = 20e-9
TWO_TONE_STEP = 6.25e-12  # 32000 steps a beat, 100 a period of the highest line
SLOPE_TOLERANCE = 0.5  # dB/dB about 3
LINE_AGREEMENT_DB = 1.0


def two_tone(spice, circuit, codes, out, returns=TWO_TONE_RETURNS_V, step=TWO_TONE_STEP, levels=TWO_TONE_LEVELS_DBM):
    low, high = TWO_TONE_FREQS
    freqs = (low, high, 2 * low - high, 2 * high - low)
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    figures = {}
    for mixer_return in returns:
        tag = "gnd" if mixer_return == 0 else "1v"
        readings = []
        for level in levels:
            circuit.hold_steady(*codes)
            emf = source_emf(level)
            spice.command(f"alter vmixer_return dc = {mixer_return:g}")
            spice.command(f"alter @vsource[sin] = [ 0 {emf:.6g} {low:.8g} 0 ]")
            spice.command(f"alter @vtone2[sin] = [ 0 {emf:.6g} {high:.8g} 0 ]")
            tran = only(circuit.analysis(f"tran {step:g} {stop:.6g} 0 {step:g}"), "tran")
            time = np.real(need(tran, "time"))
            lines = measure.line_amplitudes(time, np.real(need(tran, "v(out)")), freqs,
                                            time[-1] - TWO_TONE_WINDOW, TWO_TONE_WINDOW)
            out([f"two_tone return_v={mixer_return:g} port_dbm={level:g} "
                 f"fund_mv={1e3 * lines[0]:.4f},{1e3 * lines[1]:.4f} im3_uv={1e6 * lines[2]:.3f},{1e6 * lines[3]:.3f}"])
            apart = abs(measure.db20(lines[2]) - measure.db20(lines[3]))
            if apart > LINE_AGREEMENT_DB:
                raise BenchError(f"the lower and upper IM3 lines differ by {apart:.2f} dB at {level:g} dBm, return {mixer_return:g} V")
            readings.append(lines)

        (level_a, level_b), (first, second) = levels, readings
        for side, index in (("low", 2), ("high", 3)):
            slope = measure.im3_slope(level_a, first[index], level_b, second[index])
            figures[f"im3_slope_{side}_{tag}"] = slope
            if abs(slope - 3) > SLOPE_TOLERANCE:
                raise BenchError(f"the {side} IM3 line rises {slope:.2f} dB/dB, not 3, with the load returned to {mixer_return:g} V")
        figures[f"iip3_{tag}_dbm"] = min(measure.intercepts(level_a, *first))
    figures["iip3_dbm"] = min(figures[key] for key in figures if key.startswith("iip3_"))
    return figures


# CAP TRIM RANGE

# The held copy of the input stage takes the trimmed amplifier's operating point at each node
HELD_NODES = {"vheld_g": "rfin", "vheld_s": "xdut.source", "vheld_d": "xdut.drain",
              "vheld_vcas": "xdut.vcas", "vheld_rep": "xdut.rep", "vheld_vss": "vss"}
HELD_GATE = "vheld_g"

# An ideal capacitor from RFIN to SOURCE inside the top level, swept on top of a code to find the
# Ct that gives the least worst-in-band S11 without the code's quantisation. It is 0 in the trim.
MATCH_PROBE = "cmatch_probe"
MATCH_POINTS = 11  # across the L1 band, 2 MHz apart
COARSE_POINTS = 17  # over two codes' worth of Ct
FINE_POINTS = 21  # over two coarse steps about the coarse least


def with_match_probe(body):
    """The deck's lines with the probe capacitor inside the top level, from its RFIN to its SOURCE."""
    lines, found = [], 0
    for line in body:
        lines.append(line)
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == "lna":
            lines.append(f"{MATCH_PROBE} RFIN source 0")
            found += 1
    if found != 1:
        raise BenchError(f"expected one .subckt lna in the deck, found {found}")
    return lines


def worst_s11_with_probe(circuit, probe_farad, band=trim.DEFAULT_BAND):
    low, high = band_edges(band)
    circuit.spice.command(f"alter c.xdut.{MATCH_PROBE} = {probe_farad:.6e}")
    ac = only(circuit.analysis(f"ac lin {MATCH_POINTS} {low:g} {high:g}"), "ac")
    s11 = measure.db20(np.abs(input_reflection(ac)))
    return measure.worst_in_band(np.real(need(ac, "frequency")), s11, low, high)


def held_gate_ct(circuit, codes):
    """Ct of the held cascode and bank at each cap code, from the held gate's current with S driven."""
    spice = circuit.spice
    op = only(circuit.analysis("op"), "op")
    for source, node in HELD_NODES.items():
        level = float(np.real(need(op, f"v({node})"))[0])
        spice.command(f"alter {source} dc = {level:.9g}")
    values = {}
    for code in codes:
        _, bits = trim.code_bits(0, code)
        for index, level in enumerate(circuit.levels(bits)):
            spice.command(f"alter vheld_t{index} dc = {level:g}")
        ac = only(circuit.analysis(f"ac lin 1 {F0:.8g} {F0:.8g}"), "ac")
        values[code] = measure.capacitance(need(ac, f"i({HELD_GATE})")[0], 1.0, F0)
    return values


def ct_range(spice, circuit, codes, out):
    bias_code, cap_code = codes
    ct = held_gate_ct(circuit, trim.CODES)
    out([f"gate_ct code={code} ct_ff={value * 1e15:.4f}" for code, value in ct.items()])

    # The trim's pick has no better neighbour, so the least lies between the codes on either side
    base = max(cap_code - 1, trim.CODES[0])
    top = min(base + 2, trim.CODES[-1])
    span = (ct[top] - ct[base]) * 2 / (top - base)
    circuit.hold_codes(bias_code, base)
    grid = np.linspace(0.0, span, COARSE_POINTS)
    worst = [worst_s11_with_probe(circuit, value) for value in grid]
    coarse, _ = measure.least_point(grid, worst)
    pitch = grid[1] - grid[0]
    grid = np.linspace(coarse - pitch, coarse + pitch, FINE_POINTS)
    worst = [worst_s11_with_probe(circuit, value) for value in grid]
    probe, least = measure.least_point(grid, worst)
    circuit.spice.command(f"alter c.xdut.{MATCH_PROBE} = 0")
    circuit.hold_codes(bias_code, cap_code)

    match = ct[base] + probe
    return {"ct_code0_ff": ct[trim.CODES[0]] * 1e15, "ct_code15_ff": ct[trim.CODES[-1]] * 1e15,
            "ct_pick_ff": ct[cap_code] * 1e15, "ct_match_ff": match * 1e15, "match_s11_db": least,
            "floor_ratio": ct[trim.CODES[0]] / match, "top_ratio": ct[trim.CODES[-1]] / match,
            "pick_code": cap_code}


SWEEPS = {"compression": compression_sweep, "two_tone": two_tone, "ct_range": ct_range}
READOUTS = {"nf": read_nf, "gain": read_gain, "s11": read_s11, "kstab": read_kstab,
            "bias": read_bias, "power": read_power, "tone": read_tone, "gnss": read_gnss}


# MAIN

def run(deck, codes=None, log=None, returns=None, macro=False):
    name = Path(deck).stem
    if name not in READOUTS and name not in SWEEPS:
        raise BenchError(f"no readout for bench {name}")
    if returns is not None and name != "two_tone":
        raise BenchError(f"bench {name} takes no load return")
    if macro and codes is None:
        raise BenchError("the drawn macro is run at fixed codes")
    title, body, control = read_deck(deck)
    if name in TONE_BENCHES:
        body = [tone_source(line) if line.startswith("vsource") else line for line in body]
    if macro:
        body = drawn_board(body)
    if name == "ct_range":
        body = with_match_probe(body)
    corner = corner_from_environment(macro)
    print_views(corner)
    control = rename_probes(control, corner)
    spice = open_spice(log)
    load(spice, compose(title, body, corner), corner["netlist_text"])
    circuit = Circuit(spice, corner["vdd"])
    printed = []

    def out(lines):
        for line in lines:
            print(line, flush=True)
            printed.append(line)

    # The trim runs silent. Its alter also drops the tone's breakpoints, which
    # would otherwise hold the walk to picosecond steps; reset brings them back
    # with the netlist and keeps the run's mismatch draw.
    if name in TONE_BENCHES:
        spice.command("alter @vsource[pwl] = [ 0 0 1 0 ]")
    bias_pick = None
    if codes is None:
        # The output port is lifted during the trim, so the codes are the ones
        # picked with the mixer load alone, as on the chip.
        if name in PORT_BENCHES:
            spice.command(f"alter {PORT_RESISTOR} = 1e12")
        bias_pick, cap_pick = run_trim(circuit, out)
        codes = (bias_pick.code, cap_pick.code)
        if name in PORT_BENCHES:
            spice.command(f"alter {PORT_RESISTOR} = 50")
        if name in BAND_BENCHES:
            band = BAND_BENCHES[name]
            band_pick = trim_cap(circuit, out, bias_pick.code, band)
            out([f"cap_code_{trim.DEFAULT_BAND} = {cap_pick.code}", f"cap_code_{band} = {band_pick.code}"])
            if band_pick.at_end:
                out([f"trim note: {band_pick.note}"])
            codes = (bias_pick.code, band_pick.code)
        if name not in ("bias", "power", "tone"):
            out([f"icas_quiescent_ma = {bias_pick.value * 1e3:.5g}"])
    else:
        out([f"bias_code = {codes[0]}", f"cap_code = {codes[1]}"])
    if name in TONE_BENCHES:
        reset(spice)
    circuit.hold_codes(*codes)

    if name in SWEEPS:
        for line in control:
            spice.command(line)
        options = {} if returns is None else {"returns": returns}
        figures = SWEEPS[name](spice, circuit, codes, out, **options)
        out([f"{key} = {value:.6g}" for key, value in figures.items()])
        return figures

    results = []
    for line in control:
        word = line.split()[0].lower()
        if word in ANALYSES:
            results += list(circuit.analysis(line).values())
        else:
            for printed_line in spice.command(line):
                print(printed_line, flush=True)
    figures = READOUTS[name](results, corner, spice)
    if bias_pick is not None and "icas_quiescent_ma" in figures:
        moved = abs(figures["icas_quiescent_ma"] * 1e-3 - bias_pick.value) / bias_pick.value
        if moved > 0.01:
            raise BenchError(f"the quiescent current moved {100 * moved:.2f} % from the trim's reading")
    out([f"{key} = {value:.6g}" for key, value in figures.items()])
    return figures


def parse_codes(text):
    """BIAS,CAP from the command line, or None for the trim."""
    return tuple(int(value) for value in text.split(",")) if text else None


def parse_return(text):
    """A mixer load return of the two-tone, as the board gives them."""
    value = float(text)
    if value not in TWO_TONE_RETURNS_V:
        raise argparse.ArgumentTypeError(f"the mixer load returns to {' or '.join(f'{v:g}' for v in TWO_TONE_RETURNS_V)} V, not {text}")
    return value


def run_logged(name, action):
    """Runs action(log, folder) in the run's folder, with a non-zero exit for any failed simulation or reading."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / name))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        with open(folder / "ngspice.log", "w") as log:
            action(log, folder)
    except (BenchError, NgspiceError, trim.TrimError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glass_ear.bench")
    parser.add_argument("deck")
    parser.add_argument("--codes", help="BIAS,CAP: skip the trim and hold these codes")
    parser.add_argument("--return", dest="returns", type=parse_return, action="append",
                        help="the two-tone's mixer load return in V, 0 or 1; both when not given")
    parser.add_argument("--macro", action="store_true",
                        help="the drawn macro's extraction in place of the leaf cells, at the codes given")
    args = parser.parse_args(argv)
    returns = None if args.returns is None else tuple(args.returns)
    return run_logged("bench", lambda log, folder: run(args.deck, parse_codes(args.codes), log, returns, args.macro))


if __name__ == "__main__":
    sys.exit(main())
