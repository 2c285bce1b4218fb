import argparse
import math
from pathlib import Path

import numpy as np
import pytest

from glass_ear import bench, trim

CORNER = {"name": "hot", "vdd": 1.62, "temp": 85.0, "lines": [".include header.spice"]}


# DECK

def write(tmp_path, text, name="deck.sp"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_deck_split(tmp_path):
    deck = write(tmp_path, "* title\nr1 a 0 1k\n.control\nset num_threads=1\n* note\nop\n.endc\n.end\nignored\n")
    title, body, control = bench.read_deck(deck)
    assert title == "* title"
    assert body == ["r1 a 0 1k"]
    assert control == ["set num_threads=1", "op"]


def test_deck_without_title_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_deck(write(tmp_path, "r1 a 0 1k\n.end\n"))


# VIEWS

CELLS_FILE = """* The cells of bench gain
* cascode, extracted by Magic
.subckt cascode G S D VCAS REP VSS
.ends cascode
* capbank, extracted by Magic
.subckt capbank G S T0 T1 T2 T3 VSS
.ends capbank
* bias
.subckt bias IREF T0 T1 T2 T3 REP VCAS VB4 VDD VSS
.ends bias
* follower
.subckt follower IN OUT VB ENB VDD VSS
.ends follower
* tank
.subckt tank VDD_RF DRAIN VSS
.ends tank
* decap
.subckt decap VDD_RF VDD VSS
.ends decap
"""


def signoff_environment(monkeypatch, tmp_path, text):
    monkeypatch.setenv("SIGNOFF_HEADER", str(write(tmp_path, "* header\n", "header.spice")))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path, text, "cells.spice")))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def test_netlist_views():
    views = bench.netlist_views(CELLS_FILE)
    assert views == {"cascode": "extracted", "capbank": "extracted", "bias": "schematic", "follower": "schematic",
                     "tank": "schematic", "decap": "schematic"}


def extracted(text, *cells):
    for cell in cells:
        text = text.replace(f"* {cell}\n", f"* {cell}, extracted by Magic\n")
    return text


def test_missing_extraction_fails(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, CELLS_FILE)
    with pytest.raises(bench.BenchError, match="bias, follower, tank, decap"):
        bench.corner_from_environment()


@pytest.mark.parametrize("cell", ["bias", "follower", "tank", "decap"])
def test_each_drawn_cell_must_come_extracted(monkeypatch, tmp_path, cell):
    others = [name for name in ("bias", "follower", "tank", "decap") if name != cell]
    signoff_environment(monkeypatch, tmp_path, extracted(CELLS_FILE, *others))
    with pytest.raises(bench.BenchError, match=f"no extracted netlist of {cell} in"):
        bench.corner_from_environment()


def test_extracted_cells_accepted(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, extracted(CELLS_FILE, "bias", "follower", "tank", "decap"))
    corner = bench.corner_from_environment()
    assert set(corner["views"].values()) == {"extracted"}
    assert len(corner["views"]) == 6


EXTRACTED_CASCODE = """* cascode, extracted by Magic
.subckt cascode G S D VCAS REP VSS
X0 net_1 VCAS D VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25
X1 S G mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 mid G S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 mid VCAS D VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25
X4 D VCAS mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25
X5 VSS REP rmid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X6 rmid REP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X7 REP VCAS rmid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25
C0 G VSS 1.8e-14
.ends
"""

PROBE = "let margin = @m.xdut.xcascode.{}.msky130_fd_pr__nfet_01v8[vds]"


def test_probes_follow_the_extraction():
    corner = {"views": {"cascode": "extracted"}, "netlist_text": EXTRACTED_CASCODE}
    lines = [PROBE.format(name) for name in ("xm1", "xm2", "xmb", "xmbc")] + ["op"]
    assert bench.rename_probes(lines, corner) == [PROBE.format(name) for name in ("x2", "x4", "x6", "x7")] + ["op"]


def test_probes_kept_on_the_schematic():
    corner = {"views": {"cascode": "schematic"}}
    assert bench.rename_probes([PROBE.format("xm1")], corner) == [PROBE.format("xm1")]


def test_probe_without_a_device_fails():
    corner = {"views": {"cascode": "extracted"}, "netlist_text": EXTRACTED_CASCODE.replace("X6 rmid REP VSS", "X6 rmid G VSS")}
    with pytest.raises(bench.BenchError, match="xmb"):
        bench.rename_probes([PROBE.format("xmb")], corner)


def test_compose_sets_corner_temperature():
    lines = bench.compose("* t", ["x", ".param temp_c=27", "y"], CORNER)
    assert ".param temp_c=85" in lines
    assert lines[1] == ".include header.spice"
    assert lines[-1] == ".end"


def test_compose_needs_temperature_parameter():
    with pytest.raises(bench.BenchError):
        bench.compose("* t", ["x"], CORNER)


def test_board_has_the_temperature_parameter():
    title, body, control = bench.read_deck(bench.ROOT / "benches" / "nf.sp")
    assert any(line.startswith(".param temp_c=") for line in body)


# TONE

def test_source_emf_of_minus_40_dbm():
    # 0.1 uW available from 50 ohm: EMF amplitude sqrt(8 R P)
    assert bench.source_emf(-40) == pytest.approx(6.3246e-3, rel=1e-4)
    assert bench.source_emf(-34) / bench.source_emf(-40) == pytest.approx(10 ** (6 / 20))


def test_tone_source_vertices():
    line = bench.tone_source("vsource src 0 dc 0 ac 1 pwl(0 0 1u 0)")
    assert line.startswith("vsource src 0 dc 0 ac 1 pwl(0 0 ")
    values = [float(word) for word in line[line.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[1] == pytest.approx(bench.TONE_START)
    assert times[-1] == pytest.approx(bench.TONE_STOP, abs=1 / bench.F0 / bench.TONE_POINTS)
    assert max(levels) == pytest.approx(bench.TONE_EMF, rel=1e-3)
    assert np.diff(times[1:]).max() == pytest.approx(1 / bench.F0 / bench.TONE_POINTS, rel=1e-6)


def test_tone_source_refuses_other_lines():
    with pytest.raises(bench.BenchError):
        bench.tone_source("vother src 0 dc 0")


# COMPRESSION

def test_one_db_point_interpolates():
    levels = [-60, -50, -40, -30]
    assert bench.one_db_point(levels, [20.0, 19.9, 19.5, 18.5]) == pytest.approx(-35.0)


def test_one_db_point_needs_compression():
    with pytest.raises(bench.BenchError):
        bench.one_db_point([-60, -50], [20.0, 19.8])


# READOUTS

def matched_sweep(zin, freq):
    # source EMF 1 V behind 50 ohm into zin: V(port) = zin / (zin + 50)
    return {"frequency": freq, "port": zin / (zin + 50), "src": np.ones_like(freq, dtype=complex)}


def test_s11_readout_known_load():
    freq = np.linspace(1.565e9, 1.585e9, 5)
    # 100 ohm gives |S11| = 1/3 and 150 ohm 1/2, which is the worst
    zin = np.array([100, 100, 55, 100, 150], dtype=complex)
    figures = bench.read_s11([matched_sweep(zin, freq)], CORNER, None)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(100 / 200))
    assert figures["s11_db"] == pytest.approx(-6.0206, abs=1e-4)


def test_s11_readout_worst_in_both_orders():
    freq = np.linspace(1.565e9, 1.585e9, 3)
    for zin in ([55, 60, 100], [100, 60, 55]):
        figures = bench.read_s11([matched_sweep(np.array(zin, dtype=complex), freq)], CORNER, None)
        assert figures["s11_db"] == pytest.approx(20 * math.log10(1 / 3))


def test_kstab_readout_attenuator():
    # a matched 6 dB attenuator: S11 = S22 = 0, S21 = S12 = 1/2, K = (1 + 1/16) / (1/2)
    freq = np.geomspace(0.1e9, 10e9, 9)
    half = np.full(9, 0.5, dtype=complex)
    forward = {"frequency": freq, "port": np.full(9, 0.5, dtype=complex), "p2": half / 2}
    reverse = {"frequency": freq, "port": half / 2, "p2": np.full(9, 0.5, dtype=complex)}
    figures = bench.read_kstab([forward, reverse], CORNER, None)
    assert figures["k_min"] == pytest.approx((1 + 1 / 16) / 0.5)
    assert figures["delta_max"] == pytest.approx(0.25)


def test_kstab_readout_needs_both_sweeps():
    freq = np.geomspace(0.1e9, 10e9, 3)
    one = {"frequency": freq, "port": np.ones(3, dtype=complex), "p2": np.ones(3, dtype=complex)}
    with pytest.raises(bench.BenchError):
        bench.read_kstab([one], CORNER, None)


def test_vector_names():
    vectors = {"out": np.ones(2), "vsupply_rf#branch": np.ones(2)}
    assert bench.need(vectors, "v(out)") is vectors["out"]
    assert bench.need(vectors, "i(vsupply_rf)") is vectors["vsupply_rf#branch"]
    with pytest.raises(bench.BenchError):
        bench.need(vectors, "v(missing)")


def gnss_results(freq, zin, gain, nf):
    """Noise and ac plots of a deck whose NF, RFIN-to-OUT gain and input impedance are known at each point."""
    ac = matched_sweep(zin, freq)
    ac["rfin"] = np.full(freq.size, 0.1, dtype=complex)
    ac["out"] = 0.1 * np.asarray(gain, dtype=complex)
    source_psd = 4 * bench.BOLTZMANN * 290 * 50 * np.abs(ac["out"]) ** 2
    noise = {"frequency": freq.copy(), "onoise_spectrum": np.sqrt(source_psd * 10 ** (np.asarray(nf) / 10))}
    return [noise, ac]


def test_gnss_readout_known_figures():
    freq = np.linspace(1.559e9, 1.610e9, 5)
    zin = np.array([150, 100, 55, 100, 100], dtype=complex)
    figures = bench.read_gnss(gnss_results(freq, zin, [8, 7, 6, 5, 4], [1.5, 1.2, 1.1, 1.3, 1.9]), CORNER, None)
    assert figures["gnss_s11_db"] == pytest.approx(20 * math.log10(100 / 200))
    assert figures["gnss_gain_db"] == pytest.approx(20 * math.log10(4))
    assert figures["gnss_nf_db"] == pytest.approx(1.9)


def test_gnss_readout_worst_in_both_orders():
    freq = np.linspace(1.559e9, 1.610e9, 3)
    for zin, gain, nf in (([55, 60, 100], [7, 6, 5], [1.0, 1.2, 2.0]), ([100, 60, 55], [5, 6, 7], [2.0, 1.2, 1.0])):
        figures = bench.read_gnss(gnss_results(freq, np.array(zin, dtype=complex), gain, nf), CORNER, None)
        assert figures["gnss_s11_db"] == pytest.approx(20 * math.log10(1 / 3))
        assert figures["gnss_gain_db"] == pytest.approx(20 * math.log10(5))
        assert figures["gnss_nf_db"] == pytest.approx(2.0)


@pytest.mark.parametrize("low, high", [(1.565e9, 1.585e9), (1.559e9, 1.585e9), (1.565e9, 1.610e9)])
def test_gnss_readout_needs_the_whole_band(low, high):
    freq = np.linspace(low, high, 3)
    with pytest.raises(ValueError, match="does not cover the band"):
        bench.read_gnss(gnss_results(freq, np.full(3, 55, dtype=complex), [6, 6, 6], [1.2, 1.2, 1.2]), CORNER, None)


def test_gnss_readout_needs_matching_noise_points():
    freq = np.linspace(1.559e9, 1.610e9, 3)
    results = gnss_results(freq, np.full(3, 55, dtype=complex), [6, 6, 6], [1.2, 1.2, 1.2])
    results[0]["frequency"] = np.linspace(1.565e9, 1.585e9, 3)
    with pytest.raises(bench.BenchError, match="different frequencies"):
        bench.read_gnss(results, CORNER, None)
    with pytest.raises(bench.BenchError, match="one noise and one ac"):
        bench.read_gnss(results[1:], CORNER, None)


def test_nf_readout_single_point():
    freq = np.array([1.57542e9])
    figures = bench.read_nf(gnss_results(freq, np.array([55], dtype=complex), [6], [1.48]), CORNER, None)
    assert figures["nf_db"] == pytest.approx(1.48)


# CAP SWEEP

class SweptCircuit:
    """Answers each ac command with a sweep over the points it names, a 55 ohm load at every cap code."""

    def __init__(self):
        self.commands = []

    def hold_codes(self, bias, cap):
        self.commands.append(("hold", bias, cap))

    def analysis(self, line):
        self.commands.append(line)
        words = line.split()
        freq = np.linspace(float(words[3]), float(words[4]), int(words[2]))
        return {"ac1": matched_sweep(np.full(freq.size, 55, dtype=complex), freq)}


@pytest.mark.parametrize("band, command, step", [("l1", "ac lin 5 1.565e+09 1.585e+09", 5e6),
                                                 ("gnss", "ac lin 18 1.559e+09 1.61e+09", 3e6)])
def test_cap_sweep_over_each_band(band, command, step):
    circuit = SweptCircuit()
    lines = bench.cap_sweep(circuit, 7, band)
    assert circuit.commands[:2] == [("hold", 7, 0), command]
    sweeps = trim.read_cap("\n".join(lines), band)
    assert np.allclose(np.diff(sweeps[0].freq), step)
    assert trim.pick_cap("\n".join(lines), band).code == 0


def test_cap_sweep_default_is_l1():
    circuit = SweptCircuit()
    bench.cap_sweep(circuit, 7)
    assert circuit.commands[1] == "ac lin 5 1.565e+09 1.585e+09"
    assert bench.BAND == (1.565e9, 1.585e9)
    assert bench.band_edges("gnss") == (1.559e9, 1.610e9)


def test_cap_sweep_refuses_unknown_band():
    with pytest.raises(trim.TrimError, match="band 'l2'"):
        bench.cap_sweep(SweptCircuit(), 7, "l2")


# STEADY HOLD

class PrintingSpice:
    def __init__(self, printed):
        self.printed = printed
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        return self.printed if text.startswith("print") else []


def test_steady_hold_flattens_every_source():
    spice = PrintingSpice(["@iref[dc] = 2.000000e-05"])
    bench.Circuit(spice, 1.62).hold_steady(6, 9)
    assert "alter @iref[pwl] = [ 0 2e-05 1 2e-05 ]" in spice.commands
    assert "alter @vsupply_rf[pwl] = [ 0 1.62 1 1.62 ]" in spice.commands
    assert "alter @vbias0[pwl] = [ 0 0 1 0 ]" in spice.commands
    assert "alter @vbias1[pwl] = [ 0 1.62 1 1.62 ]" in spice.commands
    assert "alter @vcap3[pwl] = [ 0 1.62 1 1.62 ]" in spice.commands
    assert "alter @vcap1[pwl] = [ 0 0 1 0 ]" in spice.commands


@pytest.mark.parametrize("printed", [[], ["@iref[dc] = ?"], ["@vdd[dc] = 1.8"], ["@iref[dc] = 2e-05", "@iref[dc] = 2e-05"]])
def test_steady_hold_refuses_unread_reference(printed):
    with pytest.raises(bench.BenchError):
        bench.Circuit(PrintingSpice(printed), 1.8).hold_steady(6, 7)


def test_by_hand_takes_the_extraction(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    (tmp_path / "build" / "xschem").mkdir(parents=True)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    for cell in ("cascode", "follower"):
        write(tmp_path / "build" / "xschem", f"* {cell}\n.subckt {cell} A\n.ends\n", f"{cell}.spice")
    write(tmp_path / "build" / "extracted", EXTRACTED_CASCODE, "cascode.spice")
    corner = bench.corner_from_environment()
    assert corner["views"] == {"cascode": "extracted", "follower": "schematic"}
    assert bench.rename_probes([PROBE.format("xm1")], corner) == [PROBE.format("x2")]


# WELL DIODES

WELL_NETLIST = """* top
xdut a b lna
.subckt lna A B
xfollower A B
+ follower
xbias A bias
.ends
.subckt follower IN OUT
XDPW OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=85 perim=44
XDNW VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn
+ area=160 perim=52
XM3 VDD IN OUT OUT sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends
.subckt bias A
.ends
"""


def test_well_diodes_found_below_the_top_level():
    assert bench.well_diode_models(WELL_NETLIST.splitlines()) == [
        "xdut.xfollower.xdpw:diodeint",
        "xdut.xfollower.xdnw:sky130_fd_pr__model__parasitic__diode_ps2dn_diode",
    ]


def test_well_diodes_follow_the_hierarchy():
    lines = WELL_NETLIST.replace("xfollower A B\n+ follower", "xstage A B\n+ follower").splitlines()
    assert bench.well_diode_models(lines)[0] == "xdut.xstage.xdpw:diodeint"


def test_no_well_diodes_without_the_follower():
    lines = [line for line in WELL_NETLIST.splitlines() if "follower" not in line or line.startswith(".subckt")]
    assert bench.well_diode_models(lines) == []


def test_every_load_and_reset_mends_the_diodes():
    class LoadingSpice(PrintingSpice):
        def load(self, lines):
            self.loaded = lines

    spice = LoadingSpice([])
    bench.load(spice, WELL_NETLIST.splitlines())
    bench.reset(spice)
    mends = [command for command in spice.commands if command.startswith("altermod")]
    assert mends == 2 * ["altermod xdut.xfollower.xdpw:diodeint rs=0",
                         "altermod xdut.xfollower.xdnw:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0"]
    assert spice.commands.index("reset") == 2


# TWO-TONE RETURNS

def test_two_tone_return_parsed():
    assert bench.parse_return("1") == 1.0
    assert bench.parse_return("0") == 0.0


@pytest.mark.parametrize("text", ["0.5", "-1", "2"])
def test_two_tone_return_off_the_board_refused(text):
    with pytest.raises(argparse.ArgumentTypeError):
        bench.parse_return(text)


def test_two_tone_return_garbled_refused():
    with pytest.raises(ValueError):
        bench.parse_return("1V")


def test_return_only_for_the_two_tone():
    with pytest.raises(bench.BenchError, match="load return"):
        bench.run("benches/gain.sp", returns=(0.0,))


def test_well_diodes_at_the_top_level_of_the_macro():
    lines = """* top
xdut a b c lna
.subckt lna OUT VDD VSS
xfollower drain OUT vb4 enb VDD VSS follower
xdpw OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=61.30 perim=32.14
xdnw VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=98.65 perim=40.38
.ends
.subckt follower IN OUT VB ENB VDD VSS
.ends
""".splitlines()
    assert bench.well_diode_models(lines) == [
        "xdut.xdpw:diodeint",
        "xdut.xdnw:sky130_fd_pr__model__parasitic__diode_ps2dn_diode",
    ]


@pytest.mark.parametrize("deck", sorted(str(path.relative_to(bench.ROOT)) for path in (bench.ROOT / "benches").glob("*.sp")
                                        if "board.spice" in path.read_text()))
def test_every_board_deck_mends_both_well_diodes(deck):
    _, body, _ = bench.read_deck(bench.ROOT / deck)
    assert bench.well_diode_models(body) == [
        "xdut.xbeside.xwells.xdpw:diodeint",
        "xdut.xbeside.xwells.xdnw:sky130_fd_pr__model__parasitic__diode_ps2dn_diode",
    ]


def test_the_drawn_board_mends_both_well_diodes():
    _, body, _ = bench.read_deck(bench.ROOT / "benches" / "gain.sp")
    assert bench.well_diode_models(bench.drawn_board(body)) == [
        "xdut.xbeside.xwells.xdpw:diodeint",
        "xdut.xbeside.xwells.xdnw:sky130_fd_pr__model__parasitic__diode_ps2dn_diode",
    ]


# THE DRAWN MACRO

CASES = Path(__file__).parent / "cases" / "macro"


def test_heads_beside_each_decoupling_poly():
    text = bench.with_poly_heads((CASES / "six_polys.spice").read_text())
    lines = [line for line in text.splitlines() if "res_generic_po" in line or "poly_heads" in line]
    assert len(lines) == 12
    assert "X10 net_a X10_heads sky130_fd_pr__res_generic_po w=22.5 l=1.73" in lines
    assert "X10_h X10_heads VDD_RF poly_heads w=22.5 contacts=66" in lines
    assert "X15_h X15_heads VDD poly_heads w=30 contacts=88" in lines


def test_heads_come_from_the_top_level():
    top = (bench.ROOT / "spice" / "lna.spice").read_text()
    assert bench.poly_heads(top) == ({22.5: 66, 30.0: 88}, 6)


@pytest.mark.parametrize("text, message", [
    (".subckt decap_heads A B C D\n.ends\n", "no decap_heads"),
    (".subckt decap_heads A B C D\nxrf A C poly_heads w=22.5 m=4\n.ends\n", "unparsed line"),
    (".subckt decap_heads A B C D\nxrf A C other w=22.5 contacts=66\n.ends\n", "unparsed line"),
])
def test_heads_refused_from_a_top_level_without_them(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.poly_heads(text)


@pytest.mark.parametrize("case, message", [("five_polys.spice", "holds 5 generic polys"),
                                           ("unknown_width.spice", "no drawn heads")])
def test_heads_refused_for_another_decoupling(case, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.with_poly_heads((CASES / case).read_text())


def test_drawn_board_swaps_the_one_instance():
    assert bench.drawn_board(["xdut a b lna", "rload b 0 1k"]) == ["xdut a b lna_drawn", "rload b 0 1k"]
    for body in (["rload b 0 1k"], ["xdut a b lna", "xdut c d lna"]):
        with pytest.raises(bench.BenchError, match="expected one xdut"):
            bench.drawn_board(body)


def test_the_macro_is_run_at_fixed_codes():
    with pytest.raises(bench.BenchError, match="fixed codes"):
        bench.run("benches/gain.sp", macro=True)


def test_both_top_levels_and_the_macro_agree_on_their_pins():
    top = (bench.ROOT / "spice" / "lna.spice").read_text()
    macro = (bench.ROOT / "spice" / "glass_ear.spice").read_text()
    ports = {}
    for text in (top, macro):
        for line in text.splitlines():
            words = line.split()
            if words[:1] == [".subckt"]:
                ports[words[1]] = words[2:]
    assert ports["lna"] == ports["lna_drawn"]
    # the macro has the top level's pins with SOURCE and DRAIN before the supplies
    assert ports["glass_ear"] == ports["lna"][:-3] + ["SOURCE", "DRAIN"] + ports["lna"][-3:]


# CAP TRIM RANGE

class InputStage(bench.Circuit):
    """A series-resonant input: 50 ohm, L and the total Ct (floor + code x step + the probe),
    and a held gate that reads the same Ct at each code."""

    def __init__(self, floor, step, inductance, sign=1.0):
        super().__init__(self, 1.8)
        self.floor, self.step, self.inductance, self.sign = floor, step, inductance, sign
        self.held_bits = [0, 0, 0, 0]
        self.probe = 0.0
        self.cap_code = None

    def command(self, text):
        words = text.replace("=", " ").split()
        if words[0] == "alter" and words[1].startswith("vheld_t"):
            self.held_bits[int(words[1][-1])] = round(float(words[-1]) / self.vdd)
        elif words[0] == "alter" and words[1] == "c.xdut.cmatch_probe":
            self.probe = float(words[-1])
        return []

    def hold_codes(self, bias, cap):
        self.cap_code = cap

    def analysis(self, line):
        if line == "op":
            return {"op1": {name: np.array([0.5]) for name in ("rfin", "xdut.source", "xdut.drain", "xdut.vcas",
                                                               "xdut.rep", "vss")}}
        words = line.split()
        freq = np.linspace(float(words[3]), float(words[4]), int(words[2]))
        omega = 2 * np.pi * freq
        if int(words[2]) == 1:
            code = sum(bit << index for index, bit in enumerate(self.held_bits))
            ct = self.floor + code * self.step
            return {"ac1": {"frequency": freq, "vheld_g#branch": self.sign * 1j * omega * ct}}
        ct = self.floor + self.cap_code * self.step + self.probe
        zin = 50 + 1j * (omega * self.inductance - 1 / (omega * ct))
        return {"ac2": matched_sweep(zin, freq)}


def balanced_ct(inductance):
    # the series Ct whose reactance is equal and opposite at the L1 band's edges
    low, high = (2 * np.pi * edge for edge in bench.BAND)
    return 1 / (inductance * low * high)


def test_ct_range_finds_the_match_between_codes():
    inductance = 1 / ((2 * np.pi * 1.575e9) ** 2 * 263e-15)
    stage = InputStage(200e-15, 10e-15, inductance)
    figures = bench.ct_range(stage, stage, (7, 6), lambda lines: None)
    match = balanced_ct(inductance)
    assert figures["ct_match_ff"] == pytest.approx(match * 1e15, abs=0.1)
    assert figures["ct_code0_ff"] == pytest.approx(200.0)
    assert figures["ct_code15_ff"] == pytest.approx(350.0)
    assert figures["floor_ratio"] == pytest.approx(200e-15 / match, rel=5e-4)
    assert figures["top_ratio"] == pytest.approx(350e-15 / match, rel=5e-4)
    assert stage.probe == 0 and stage.cap_code == 6


def test_ct_range_refuses_a_match_below_code_0():
    inductance = 1 / ((2 * np.pi * 1.575e9) ** 2 * 180e-15)
    stage = InputStage(200e-15, 10e-15, inductance)
    with pytest.raises(ValueError, match="grid's end"):
        bench.ct_range(stage, stage, (7, 0), lambda lines: None)


def test_ct_range_refuses_a_gate_that_reads_no_capacitance():
    stage = InputStage(200e-15, 10e-15, 1e-9, sign=-1.0)
    with pytest.raises(ValueError, match="not a capacitance"):
        bench.ct_range(stage, stage, (7, 6), lambda lines: None)


def test_match_probe_goes_inside_the_top_level():
    body = ["xdut a b lna", ".subckt lna RFIN OUT", "xcascode RFIN source", ".ends lna"]
    assert bench.with_match_probe(body)[2] == "cmatch_probe RFIN source 0"
    for body in (["xdut a b lna"], [".subckt lna A", ".ends", ".subckt lna B", ".ends"]):
        with pytest.raises(bench.BenchError, match="one .subckt lna"):
            bench.with_match_probe(body)


def test_match_probe_meets_the_top_level_nets():
    _, body, _ = bench.read_deck(bench.ROOT / "benches" / "ct_range.sp")
    lines = bench.with_match_probe(body)
    top = lines[lines.index(next(line for line in lines if line.lower().startswith(".subckt lna "))):]
    assert any(line.split()[:3] == ["xcascode", "RFIN", "source"] for line in top)
