import pytest

from glass_ear import model
from glass_ear.bench import BenchError

W0 = model.OMEGA0
VALUES = {"ls": (1.6e-9, 1.98), "ld": (13e-9, 16.1)}


# NETLIST VALUES

@pytest.mark.parametrize("text, value", [("1.6n", 1.6e-9), ("100f", 1e-13), ("2k", 2e3), ("18.4", 18.4),
                                         ("1meg", 1e6), ("3e-3", 3e-3)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "n", "1.6x", "1..6n"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(BenchError):
        model.spice_number(text)


def test_inductor_loss_from_q():
    inductance, loss = model.inductor("xls source VSS inductor l=1.6n q=8\n", "xls")
    assert inductance == pytest.approx(1.6e-9)
    assert loss == pytest.approx(W0 * 1.6e-9 / 8)


@pytest.mark.parametrize("text", ["xls source VSS inductor l=1.6n\n", "",
                                  "xls a b inductor l=1n q=8\nxls c d inductor l=1n q=8\n"])
def test_inductor_without_its_values_fails(text):
    with pytest.raises(BenchError):
        model.inductor(text, "xls")


# BLOCK PARAMETERS

def test_input_parameters_recover_ct_and_cg0():
    ct, gm, cg0 = 255e-15, 29.6e-3, 197e-15
    admittance = 1j * W0 * cg0 + 1 / model.series_branch(ct, gm, *VALUES["ls"])
    found, vgs_per_gate = model.input_parameters(admittance, gm, VALUES)
    assert found["ct"] == pytest.approx(ct, rel=1e-6)
    assert found["cg0"] == pytest.approx(cg0, rel=1e-6)
    assert abs(vgs_per_gate) == pytest.approx(abs(1 / (1j * W0 * ct) / model.series_branch(ct, gm, *VALUES["ls"])))


def test_input_parameters_refuse_a_conductance_out_of_reach():
    with pytest.raises(BenchError):
        model.input_parameters(1.0 + 0.004j, 29.6e-3, VALUES)


def test_tank_parameters_recover_rq_and_cd():
    gm, rq, cd = 29.6e-3, 580.0, 0.91e-12
    ld, rld = VALUES["ld"]
    tank = 1 / (1 / (1j * W0 * ld + rld) + 1 / rq + 1j * W0 * cd)
    found = model.tank_parameters(-gm * tank, gm, VALUES)
    assert found["rq"] == pytest.approx(rq, rel=1e-9)
    assert found["cd"] == pytest.approx(cd, rel=1e-9)
    with pytest.raises(BenchError):
        model.tank_parameters(gm * tank, gm, VALUES)


def follower_ratio(af, ro, co, load):
    source = af / (1 + 1j * W0 * ro * co)
    impedance = ro / (1 + 1j * W0 * ro * co)
    return source / (1 + impedance * load)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_follower_parameters_from_two_loads(order):
    af, ro, co = 0.89, 43.5, 0.29e-12
    loads = [model.load_admittance(2e3, 300e-15), model.load_admittance(2e3, 600e-15)]
    loads = [loads[index] for index in order]
    found = model.follower_parameters([follower_ratio(af, ro, co, load) for load in loads], loads)
    assert found["af"] == pytest.approx(af, rel=1e-9)
    assert found["ro"] == pytest.approx(ro, rel=1e-9)
    assert found["co"] == pytest.approx(co, rel=1e-9)


def test_follower_with_no_output_resistance_fails():
    loads = [model.load_admittance(2e3, 300e-15), model.load_admittance(2e3, 600e-15)]
    ratios = [follower_ratio(0.89, -43.5, 0.29e-12, load) for load in loads]
    with pytest.raises(BenchError):
        model.follower_parameters(ratios, loads)


# MODEL DECK

def test_model_lines_swap_the_top_level():
    body = [".param temp_c=27", ".subckt lna RFIN OUT", "m1 a b c d nfet", ".ends lna", "xdut rfin out lna"]
    corner = {"temp": 85.0, "vdd": 1.62, "iref": 18e-6, "lines": [".lib kit.lib.spice ss", ".param vdd=1.8"]}
    lines = model.model_lines("* title", body, corner, {"gm": 0.03})
    assert "m1 a b c d nfet" not in lines
    assert any(line.startswith("nlna RFIN OUT EN VSS") for line in lines)
    assert ".param temp_c=85" in lines
    assert ".param lna_gm=0.03" in lines

    # The kit comes first, for the board's reference mirror. The corner's values come after the
    # corner's lines, because ngspice keeps the last definition of a parameter.
    assert lines[:3] == ["* title", ".lib kit.lib.spice ss", ".param vdd=1.8"]
    assert lines.index(".param vdd=1.62 iref=1.8e-05") > lines.index(".param vdd=1.8")


def test_model_lines_need_the_end_of_the_top_level():
    with pytest.raises(BenchError):
        model.model_lines("* title", [".subckt lna RFIN OUT", "m1 a b c d nfet"],
                          {"temp": 27.0, "vdd": 1.8, "iref": 20e-6, "lines": []}, {})
