import math
import multiprocessing
import os
import re
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from glass_ear.bench import open_spice
from glass_ear.ngspice import NgspiceError
from glass_ear.noise_optimum import F0, FINGER_WIDTH_UM, I_DRAIN, OMEGA0, InputNetwork, SizingError, gate_resistance

# NOISE REFERENCE
T0 = 290.0
BOLTZMANN = 1.380649e-23

# DEVICE
LENGTH_UM = 0.15
SWEEP_FINGERS = (15, 20, 25, 30, 40, 50, 60, 75, 90, 110, 130, 150, 175, 200)
REFERENCE_FINGERS = 60
CASCODE_HEADROOM = 0.34  # Vcas above M1's gate, about 0.3 V on M1's drain
LOAD_RESISTANCE = 200.0

CORNERS = {
    "tt": {"temp": 27.0, "vdd": 1.8},
    "ss": {"temp": 85.0, "vdd": 1.62},
    "ff": {"temp": -40.0, "vdd": 1.98},
}


# KIT AND DECKS

NFET = "sky130_fd_pr__nfet_01v8"


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SizingError(f"model library {path} not found")
    return path


def poly_sheet_resistance(library, corner="nom"):
    """sw_rp1 of the kit's resistor parameters, the sheet resistance of sky130_fd_pr__res_generic_po."""
    path = library.parent / "continuous" / f"parameters_res_{corner}.spice"
    text = path.read_text() if path.is_file() else ""
    match = re.search(r"^\.param\s+sw_rp1\s*=\s*\{\s*([-+.\deE]+)\s*\+\s*corner_factor\s*\*\s*([-+.\deE]+)\s*\}",
                      text, re.MULTILINE)
    if not match:
        raise SizingError(f"sw_rp1 not found in {path}")
    return float(match[1]) + float(match[2])  # corner_factor is 1 in every corner section


def model_bin(library, finger_um=FINGER_WIDTH_UM, length_um=LENGTH_UM):
    """The nshort_model bin of nfet_01v8 that a finger falls in, with its width range in um."""
    text = (library.parent / "continuous" / "models_fet.spice").read_text()
    start = text.find(f".subckt  {NFET} ")
    end = text.find(f".ends {NFET}", start)
    if start < 0 or end < 0:
        raise SizingError(f"{NFET} not found in the kit's models_fet.spice")
    for block in re.split(r"(?=^\.model )", text[start:end], flags=re.MULTILINE)[1:]:
        name = block.split()[1]
        limits = {key: float(value) * 1e6 for key, value in re.findall(r"\b([lw]m(?:in|ax))\s*=\s*(\S+)", block)}
        if len(limits) == 4 and limits["lmin"] <= length_um < limits["lmax"] and \
                limits["wmin"] <= finger_um < limits["wmax"]:
            return name, limits["wmin"], limits["wmax"]
    raise SizingError(f"no bin of {NFET} holds {finger_um} um fingers at L = {length_um} um")


def nfet(name, drain, gate, source, bulk, fingers, finger_um=FINGER_WIDTH_UM):
    """Junction areas and perimeters as the kit's xschem symbols give them, in um."""
    width = fingers * finger_um
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"x{name} {drain} {gate} {source} {bulk} {NFET} w={width:g} l={LENGTH_UM:g} nf={fingers} "
            f"ad={drains * finger_um * 0.29:g} as={sources * finger_um * 0.29:g} "
            f"pd={2 * drains * (finger_um + 0.29):g} ps={2 * sources * (finger_um + 0.29):g}")


def deck_header(title, library, corner):
    settings = CORNERS[corner]
    return [f"* {title}", f".lib {library} {corner}", f".temp {settings['temp']:g}", ".options sparse",
            f"vdd vdd 0 {settings['vdd']:g}"]


def bias_cell(tag, fingers):
    """M2 on M1's drain, both held at I_DRAIN: the current source feeds M2's drain and a choke ties
    that node to M1's gate. An LC copy of it sets Vcas, so M1's drain sits near 0.3 V at any width."""
    return [
        f"ibias_{tag} vdd out_{tag} {I_DRAIN:g}",
        f"lbias_{tag} out_{tag} gdc_{tag} 1",
        f"lfilter_{tag} out_{tag} f_{tag} 1",
        f"cfilter_{tag} f_{tag} 0 1",
        f"ecas_{tag} e_{tag} 0 f_{tag} 0 1",
        f"vcas_{tag} cas_{tag} e_{tag} {CASCODE_HEADROOM:g}",
        nfet(f"m2_{tag}", f"out_{tag}", f"cas_{tag}", f"d1_{tag}", f"vss_{tag}", fingers),
        f"rload_{tag} out_{tag} lo_{tag} {LOAD_RESISTANCE:g} noisy=0",
        f"cload_{tag} lo_{tag} 0 1",
    ]


# SIMULATOR

ANALYSES = ("op", "ac", "noise", "dc")
HSA_NOTE = "Compatibility modes selected: hs a"
ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
    r"could not find a valid modelname|undefined parameter|unable to open|singular matrix|"
    r"no such vector|no such device|is not a valid .* line|too (few|many) parameters", re.IGNORECASE)
VALUE_LINE = re.compile(r"^(\S+) = (\S+)\s*$")


def parse_values(log, run):
    values = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line.strip())
        if not match:
            continue
        if match[1] in values:
            raise SizingError(f"ngspice {run}: {match[1]} printed twice")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise SizingError(f"ngspice {run}: {match[1]} = {match[2]} is not a number") from None
    return values


def check_log(lines, run):
    """The driver's lines of one deck, each with its stdout or stderr tag."""
    text = [line.split(" ", 1)[1] if " " in line else "" for line in lines]
    if not any(HSA_NOTE in line for line in text):
        raise SizingError(f"ngspice {run}: hsa mode not set, so the bins would follow the total width")
    bad = [line for line in text if ERROR_LINE.search(line)]
    if bad:
        raise SizingError(f"ngspice {run}: {bad[0].strip()}")


def real_samples(values, name, run):
    values = np.asarray(values)
    if values.ndim != 1 or len(values) == 0:
        raise SizingError(f"ngspice {run}: {name} is not a vector of samples")
    if np.iscomplexobj(values):
        raise SizingError(f"ngspice {run}: {name} is complex")
    if not np.all(np.isfinite(values)):
        raise SizingError(f"ngspice {run}: {name} holds a non-finite sample")
    return values.astype(float)


def play(spice, deck, name, samples=()):
    """Loads the deck's circuit and runs its control lines one by one. Returns the printed lines and
    the named let vectors, each read from the plot it was made in."""
    split, end = deck.index(".control"), deck.index(".endc")
    spice.load(deck[:split] + [".end"])
    plots = {spice.current_plot()}
    made, printed = {}, []
    for line in deck[split + 1:end]:
        word = line.split()[0]
        output = spice.command(line)
        if word in ANALYSES:
            plot = spice.current_plot()
            if plot in plots:
                raise SizingError(f"ngspice {name}: '{line}' made no plot")
            plots.add(plot)
        elif word == "let":
            vector = line[len(word):].split("=")[0].strip()
            if vector in made:
                raise SizingError(f"ngspice {name}: {vector} is made twice")
            made[vector] = spice.current_plot()
        elif word == "print":
            printed += output
    missing = [vector for vector in samples if vector not in made]
    if missing:
        raise SizingError(f"ngspice {name}: {', '.join(missing)} never made")
    return printed, {vector: spice.vector(f"{made[vector]}.{vector}") for vector in samples}


def simulate(deck, name, folder, samples):
    with open(folder / f"{name}.log", "w") as log:
        spice = open_spice(log)
        printed, vectors = play(spice, deck, name, samples)
        return spice.lines, printed, vectors


def run_ngspice(deck, name, folder, samples=()):
    """Printed values and the named let vectors of one deck, run in a process of its own."""
    # Each further circuit in one libngspice loads the kit more slowly than the last (5 s, then
    # 15, 21 and 37 s for one deck), so every deck gets a fresh process.
    context = multiprocessing.get_context("spawn")
    try:
        with ProcessPoolExecutor(max_workers=1, mp_context=context) as pool:
            job = pool.submit(simulate, deck, name, folder.resolve(), samples)
            lines, printed, vectors = job.result()
    except (NgspiceError, OSError) as error:
        raise SizingError(f"ngspice {name}: {error}") from None
    except BrokenProcessPool:
        raise SizingError(f"ngspice {name}: the simulator process died, see {folder / name}.log") from None
    check_log(lines, name)
    return parse_values("\n".join(printed), name), {key: real_samples(vectors[key], key, name) for key in samples}


def take(values, key, run):
    if key not in values:
        raise SizingError(f"ngspice {run}: {key} missing from the log")
    value = values[key]
    if not math.isfinite(value):
        raise SizingError(f"ngspice {run}: {key} = {value}")
    return value


# DEVICE RUNS

@dataclass(frozen=True)
class OperatingPoint:
    fingers: int
    v_gs: float
    v_ds: float
    g_m: float
    g_mb: float
    g_ds: float
    c_gs: float  # intrinsic
    c_gs_total: float
    c_gd: float  # with overlap
    c_gb: float
    c_gso: float
    c_sb: float
    drain_gain: complex

    @property
    def width(self):
        return self.fingers * FINGER_WIDTH_UM * 1e-6


OP_KEYS = ("gm", "gmbs", "gds", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo", "csb", "capbs", "vgs", "vds")


def operating_point_deck(library, corner, fingers_list, sweep=False):
    """M1 at 2.5 mA for each finger count, source grounded and gate driven for the drain gain.
    With sweep, also the DC sweep for equation (32) and the drain noise for gamma."""
    deck = deck_header("glass-ear sizing: M1 operating points at 2.5 mA", library, corner)
    for fingers in fingers_list:
        tag = f"w{fingers}"
        deck += bias_cell(tag, fingers)
        deck += [nfet(f"m1_{tag}", f"d1_{tag}", f"g_{tag}", "0", "0", fingers),
                 f"vss_{tag} vss_{tag} 0 0",
                 f"rgate_{tag} gdc_{tag} g_{tag} 0.001",
                 f"vac_{tag} a_{tag} 0 dc 0 ac 1",
                 f"cac_{tag} a_{tag} g_{tag} 1"]
    if sweep:
        reference = f"w{REFERENCE_FINGERS}"
        deck += ["vdsweep dsw 0 0.3", "vgsweep gsw 0 0.8",
                 nfet("msweep", "dsw", "gsw", "0", "0", REFERENCE_FINGERS),
                 f"egamma ge 0 f_{reference} 0 1",
                 "vgamma gg ge dc 0 ac 1",
                 "vdgamma dgm 0 0.3",
                 nfet("mgamma", "dgm", "gg", "0", "0", REFERENCE_FINGERS),
                 "hgamma hout 0 vdgamma 1",
                 "vdzero dz 0 0",
                 nfet("mzero", "dz", "ge", "0", "0", REFERENCE_FINGERS)]
    deck += [".control", "set num_threads=1", "op"]
    for fingers in fingers_list:
        tag = f"w{fingers}"
        deck += [f"let {tag}_{key} = @m.xm1_{tag}.m{NFET}[{key}]" for key in OP_KEYS]
        deck.append("print " + " ".join(f"{tag}_{key}" for key in OP_KEYS))
    if sweep:
        deck += [f"let gd0 = @m.xmzero.m{NFET}[gds]", f"let id_gamma = @m.xmgamma.m{NFET}[id]",
                 "print gd0 id_gamma",
                 f"noise v(hout) vgamma lin 1 {F0:.6g} {F0:.6g} 1",
                 f"let thermal_gamma = onoise.m.xmgamma.m{NFET}.id", "print thermal_gamma",
                 "dc vgsweep 0.5 1.8 0.005", "let sweep_vgs = v(gsw)", "let sweep_id = -i(vdsweep)"]
    deck += [f"ac lin 1 {F0:.6g} {F0:.6g}"]
    for fingers in fingers_list:
        tag = f"w{fingers}"
        deck += [f"let {tag}_gain_re = real(v(d1_{tag})/v(g_{tag}))",
                 f"let {tag}_gain_im = imag(v(d1_{tag})/v(g_{tag}))",
                 f"print {tag}_gain_re {tag}_gain_im"]
    deck += [".endc", ".end"]
    return deck


def operating_points(values, fingers_list, run):
    points = {}
    for fingers in fingers_list:
        tag = f"w{fingers}"
        v = {key: take(values, f"{tag}_{key}", run) for key in OP_KEYS}
        c_gs = -v["cgs"]  # the model prints its transcapacitances negative
        point = OperatingPoint(
            fingers=fingers, v_gs=v["vgs"], v_ds=v["vds"], g_m=v["gm"], g_mb=v["gmbs"], g_ds=v["gds"],
            c_gs=c_gs, c_gs_total=c_gs + v["cgso"], c_gd=-v["cgd"] + v["cgdo"], c_gb=-v["cgb"] + v["cgbo"],
            c_gso=v["cgso"], c_sb=v["capbs"] - v["csb"],
            drain_gain=complex(take(values, f"{tag}_gain_re", run), take(values, f"{tag}_gain_im", run)))
        if point.g_m <= 0 or point.c_gs <= 0 or point.c_gd <= 0:
            raise SizingError(f"ngspice {run}: {tag} has gm {point.g_m}, Cgs {point.c_gs}, Cgd {point.c_gd}")
        points[fingers] = point
    return points


def interpolated_point(points, width):
    """An operating point between swept widths, linear in log width."""
    ordered = sorted(points.values(), key=lambda p: p.width)
    x = np.log([p.width for p in ordered])
    if not x[0] <= math.log(width) <= x[-1]:
        raise SizingError(f"width {width * 1e6:.0f} um lies outside the swept widths")

    def at(values):
        return float(np.interp(math.log(width), x, values))

    fields = {name: at([getattr(p, name) for p in ordered]) for name in
              ("v_gs", "v_ds", "g_m", "g_mb", "g_ds", "c_gs", "c_gs_total", "c_gd", "c_gb", "c_gso", "c_sb")}
    gain = complex(at([p.drain_gain.real for p in ordered]), at([p.drain_gain.imag for p in ordered]))
    return OperatingPoint(fingers=max(1, round(width / (FINGER_WIDTH_UM * 1e-6))), drain_gain=gain, **fields)


def gate_resistance_for(fingers, sheet):
    width = fingers * FINGER_WIDTH_UM * 1e-6
    return gate_resistance(sheet, width, fingers, LENGTH_UM * 1e-6)


# NOISE RUNS

@dataclass(frozen=True)
class NoiseCase:
    tag: str
    point: OperatingPoint
    net: InputNetwork


@dataclass(frozen=True)
class NoiseResult:
    case: NoiseCase
    noise_factor: float
    m1_share: float  # F - 1 due to M1 alone
    s11: complex
    q_l: float

    @property
    def nf_db(self):
        return 10 * math.log10(self.noise_factor)


def noise_deck(library, cases, model_name=None):
    """The input network of each case around M1 at 2.5 mA. With a model name, the noise runs
    with tnoimod = 0, the kit's thermal noise without its induced gate noise."""
    deck = deck_header("glass-ear sizing: NF of the input stage at 2.5 mA", library, "tt")
    # ngspice 45 adds tnom to a resistor's temp parameter, so temp=16.85 gives 317 K. A dtemp
    # against the circuit temperature gives 290 K, which each run checks.
    source_dtemp = T0 - (CORNERS["tt"]["temp"] + 273.15)
    for case in cases:
        tag, net, point = case.tag, case.net, case.point
        bank = net.c_t - point.c_gs_total
        if bank <= 0:
            raise SizingError(f"{tag}: Ct {net.c_t:.3e} is below M1's own Cgs {point.c_gs_total:.3e}")
        deck += [
            f"vsrc_{tag} src_{tag} 0 dc 0 ac 1",
            f"rs_{tag} src_{tag} port_{tag} {net.r_s:g} dtemp={source_dtemp:.4f}",
            f"cblock_{tag} port_{tag} a_{tag} {net.c_block:.6e}",
            f"lg_{tag} a_{tag} b_{tag} {net.l_g:.6e}",
            f"rlg_{tag} b_{tag} g_{tag} {OMEGA0 * net.l_g / net.q_g:.6e}",
            f"cpad_{tag} g_{tag} 0 {net.c_pad:.6e}",
            f"cplates_{tag} g_{tag} 0 {net.c_plates:.6e}",
            f"cbank_{tag} g_{tag} s_{tag} {bank:.6e}",
            f"rg_{tag} g_{tag} gi_{tag} {net.r_g:.6e}",
            f"rgate_{tag} gdc_{tag} gi_{tag} 0.001",
            nfet(f"m1_{tag}", f"d1_{tag}", f"gi_{tag}", f"s_{tag}", f"vss_{tag}", point.fingers),
            f"ls_{tag} s_{tag} c_{tag} {net.l_s:.6e}",
            f"rls_{tag} c_{tag} vss_{tag} {OMEGA0 * net.l_s / net.q_s:.6e}",
            f"lbond_{tag} vss_{tag} 0 {net.l_bond:.6e}",
        ] + bias_cell(tag, point.fingers)
    deck += [".control", "set num_threads=1"]
    if model_name:
        deck += [f"altermod x{device}_{case.tag}:{model_name} tnoimod=0" for case in cases for device in ("m1", "m2")]
    deck += ["op", f"ac lin 1 {F0:.6g} {F0:.6g}"]
    for case in cases:
        tag = case.tag
        deck += [f"let {tag}_zin = v(port_{tag})/(-i(vsrc_{tag}))",
                 f"let {tag}_zin_re = real({tag}_zin)", f"let {tag}_zin_im = imag({tag}_zin)",
                 f"let {tag}_gain = mag(v(out_{tag}))",
                 f"let {tag}_q_l = mag(v(g_{tag})-v(s_{tag}))/mag(v(port_{tag}))",
                 f"print {tag}_zin_re {tag}_zin_im {tag}_gain {tag}_q_l"]
    for case in cases:
        tag = case.tag
        deck += [f"noise v(out_{tag}) vsrc_{tag} lin 1 {F0:.6g} {F0:.6g} 1",
                 f"let {tag}_total = onoise_spectrum", f"let {tag}_input = inoise_spectrum",
                 f"let {tag}_source = onoise_rs_{tag}", f"let {tag}_m1 = onoise.m.xm1_{tag}.m{NFET}",
                 f"print {tag}_total {tag}_input {tag}_source {tag}_m1"]
    deck += [".endc", ".end"]
    return deck


def noise_results(values, cases, run):
    results = []
    for case in cases:
        tag = case.tag
        get = {key: take(values, f"{tag}_{key}", run)
               for key in ("zin_re", "zin_im", "gain", "q_l", "total", "input", "source", "m1")}
        source_psd = get["source"] ** 2
        temperature = source_psd / (4 * BOLTZMANN * case.net.r_s * get["gain"] ** 2)
        if abs(temperature - T0) > 0.1:
            raise SizingError(f"ngspice {run}: {tag} source resistor is at {temperature:.2f} K, not {T0:g} K")
        factor = get["total"] ** 2 / source_psd
        from_input = get["input"] ** 2 / (4 * BOLTZMANN * T0 * case.net.r_s)
        if abs(factor / from_input - 1) > 1e-3:
            raise SizingError(f"ngspice {run}: {tag} NF from output and from input noise disagree")
        z_in = complex(get["zin_re"], get["zin_im"])
        results.append(NoiseResult(case=case, noise_factor=factor, m1_share=get["m1"] ** 2 / source_psd,
                                   s11=(z_in - case.net.r_s) / (z_in + case.net.r_s), q_l=get["q_l"]))
    return results

