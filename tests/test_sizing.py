import math
from dataclasses import replace

import numpy as np
import pytest

from glass_ear import noise_optimum, sizing_runs
from glass_ear.noise_optimum import (
    InputNetwork,
    Optimum,
    SizingError,
    VelocitySaturation,
    alpha,
    effective_q_l,
    fit_velocity_saturation,
    gate_resistance,
    golden_minimum,
    input_impedance,
    noise_factor_40,
    p_0,
    polynomial_p,
    q_l_of_power,
    q_l_optimum_fixed_power,
    solve_match,
    width_for_q_l,
)
from glass_ear.sizing import simulated_minimum, verdict
from glass_ear.sizing_runs import (
    NoiseCase,
    check_log,
    noise_results,
    parse_values,
    poly_sheet_resistance,
    real_samples,
    take,
)

W0 = noise_optimum.OMEGA0


def noise_factor_31(q_l, omega_t, gamma, delta, c, rho, k=1.0):
    """Equations (28) and (31) typed in afresh, with Q_L and omega_T on Ct and the gate noise on
    Cgs = k Ct, as the reference for the module's equation (40)."""
    a = math.sqrt(delta * alpha(rho) ** 2 / (5 * gamma))
    chi = 1 + 2 * c * q_l * k * a + (k * a) ** 2 * (1 + q_l ** 2)
    return 1 + gamma / alpha(rho) * chi / q_l * W0 / omega_t


# EQUATIONS AGAINST THE PAPER'S OWN NUMBERS

def test_equation_50_gives_q_l_near_3_9():
    # Shaeffer and Lee, Section IV-B.2 and Fig. 8: gamma 2.5, delta 5.0, |c| 0.395
    assert q_l_optimum_fixed_power(2.5, 5.0, 0.395) == pytest.approx(3.92, abs=0.02)
    assert q_l_optimum_fixed_power(5.0, 2.5, 0.395) > 6


def test_equation_53_gives_496_um():
    # Shaeffer and Lee, Section V: w0 10 Grad/s, L 0.35 um, Cox 3.84 mF/m2, Rs 50 ohm, Q_L 4.5
    width = width_for_q_l(4.5, 3.84e-3, 0.35e-6, omega0=1e10, r_s=50)
    assert width == pytest.approx(496e-6, abs=2e-6)


def fixed_power_q_l(p_d, gamma=2.5, delta=5.0, c=0.395, p0=1.0):
    def p_of_log_rho(x):
        return polynomial_p(math.exp(x), p_d, p0, gamma, delta, c)

    rho = math.exp(golden_minimum(p_of_log_rho, math.log(1e-5), math.log(3.0), tolerance=1e-10))
    return q_l_of_power(rho, p_d, p0)


def test_fixed_power_minimum_of_41_tends_to_equation_50():
    assert fixed_power_q_l(1e-7) == pytest.approx(q_l_optimum_fixed_power(2.5, 5.0, 0.395), rel=2e-3)


def test_equation_47_underestimates_the_q_l_of_41():
    # Section IV-B.2: the rho << 1 form slightly underestimates the Q_L needed for best noise
    q_l = fixed_power_q_l(1e-3)
    assert 1.0 < q_l / q_l_optimum_fixed_power(2.5, 5.0, 0.395) < 1.2


def test_equation_37_is_q_l_of_the_bare_device():
    cox, vsat, esat, length, vdd, i_d = 8e-3, 1e5, 4.7e6, 0.35e-6, 1.5, 5e-3
    rho = 0.3
    width = i_d * (1 + rho) / (cox * vsat * length * esat * rho ** 2)  # from (32)
    c_gs = 2 / 3 * width * length * cox
    expected = 1 / (W0 * 50 * c_gs)  # (24)
    assert q_l_of_power(rho, vdd * i_d, p_0(vdd, vsat, esat)) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("k", [1.0, 0.4])
def test_equation_40_with_ct_matches_28_and_31(k):
    gamma, delta, c, length, vsat = 1.5, 3.0, 0.395, 0.15e-6, 2e5
    rho, p_d, p0 = 0.2, 4.5e-3, 2.0
    q_l = k * q_l_of_power(rho, p_d, p0)  # Q_L on Ct = Cgs / k
    omega_t = k * 3 * alpha(rho) * rho * vsat / length  # (39) on Ct
    direct = noise_factor_31(q_l, omega_t, gamma, delta, c, rho, k)
    assert noise_factor_40(rho, p_d, p0, gamma, delta, c, length, vsat, k) == pytest.approx(direct, rel=1e-12)


def test_equation_40_without_gate_noise_is_equation_13_on_ct():
    gamma, length, vsat, rho, p_d, p0, k = 1.5, 0.15e-6, 2e5, 0.2, 4.5e-3, 2.0, 0.4
    q_l = k * q_l_of_power(rho, p_d, p0)
    omega_t = k * 3 * alpha(rho) * rho * vsat / length
    expected = 1 + gamma / alpha(rho) / q_l * W0 / omega_t  # chi = 1 in (31)
    assert noise_factor_40(rho, p_d, p0, gamma, 0.0, 0.395, length, vsat, k) == pytest.approx(expected, rel=1e-12)
    assert noise_factor_40(rho, p_d, p0, gamma, 3.0, 0.395, length, vsat, k) > expected


def test_gate_resistance_equation_6():
    one_end = gate_resistance(48.2, 120e-6, 60, 0.15e-6)
    assert one_end == pytest.approx(48.2 * 2 / (3 * 60 * 0.15), rel=1e-12)
    assert gate_resistance(48.2, 120e-6, 60, 0.15e-6, ends=2) == pytest.approx(one_end / 4)


# FIT OF EQUATION (32)

def synthetic_sweep(width=120e-6):
    truth = VelocitySaturation(cox_vsat=900.0, l_esat=0.8, v_t=0.62, rms_error=0, points=0)
    v_gs = np.arange(0.66, 1.4, 0.005)
    return truth, v_gs, truth.drain_current(width, v_gs)


def test_fit_recovers_known_parameters():
    truth, v_gs, i_d = synthetic_sweep()
    fit = fit_velocity_saturation(v_gs, i_d, 120e-6, (5, 150))
    assert fit.cox_vsat == pytest.approx(truth.cox_vsat, rel=1e-4)
    assert fit.l_esat == pytest.approx(truth.l_esat, rel=1e-4)
    assert fit.v_t == pytest.approx(truth.v_t, abs=1e-5)
    assert fit.rms_error < 1e-6


def test_fit_g_m_is_the_slope_of_its_current():
    truth, _, _ = synthetic_sweep()
    width, i_d = 100e-6, 2.5e-3
    v_gs = truth.v_t + truth.overdrive(width, i_d)
    slope = (truth.drain_current(width, v_gs + 1e-6) - truth.drain_current(width, v_gs - 1e-6)) / 2e-6
    assert truth.g_m(width, i_d) == pytest.approx(slope, rel=1e-6)
    assert truth.drain_current(width, v_gs) == pytest.approx(i_d, rel=1e-12)


@pytest.mark.parametrize("garble", ["nan", "length", "order", "range"])
def test_fit_refuses_garbled_sweeps(garble):
    _, v_gs, i_d = synthetic_sweep()
    density = (5, 150)
    if garble == "nan":
        i_d = i_d.copy()
        i_d[40] = np.nan
    elif garble == "length":
        i_d = i_d[:-1]
    elif garble == "order":
        v_gs = v_gs[::-1]
        i_d = i_d[::-1]
    else:
        density = (1e6, 2e6)
    with pytest.raises(SizingError):
        fit_velocity_saturation(v_gs, i_d, 120e-6, density)


def test_fit_that_runs_out_of_iterations_fails():
    _, v_gs, i_d = synthetic_sweep()
    with pytest.raises(SizingError, match="converge"):
        fit_velocity_saturation(v_gs, i_d, 120e-6, (5, 150), iterations=2)


# INPUT NETWORK

def ideal(**elements):
    values = dict(g_m=25e-3, q_g=None, q_s=None, l_bond=0.0, c_block=None, c_pad=0.0, c_plates=0.0)
    values.update(elements)
    return InputNetwork(**values)


def test_ideal_series_network_by_hand():
    g_m, l_g, r_s = 25e-3, 20e-9, 50.0
    net = solve_match(ideal(g_m=g_m, l_g=l_g))
    # Ct = 1/(w0^2 (Lg + Ls)) and Ls = Rs Ct/gm give Ls^2 + Lg Ls - Rs/(gm w0^2) = 0
    l_s = (-l_g + math.sqrt(l_g ** 2 + 4 * r_s / (g_m * W0 ** 2))) / 2
    assert net.l_s == pytest.approx(l_s, rel=1e-7)
    assert net.c_t == pytest.approx(1 / (W0 ** 2 * (l_g + l_s)), rel=1e-7)
    assert net.l_s == pytest.approx(r_s * net.c_t / g_m, rel=1e-7)
    assert effective_q_l(net) == pytest.approx(1 / (W0 * r_s * net.c_t), rel=1e-6)


def test_network_with_pad_by_hand():
    g_m, l_g, r_s, c_pad = 25e-3, 20e-9, 50.0, 100e-15
    net = solve_match(ideal(g_m=g_m, l_g=l_g, c_pad=c_pad))

    # The pad shunts the gate. Ahead of it Zin - jwLg must be Rs - jwLg, so the series branch
    # Z_x = 1/(jwCt) + jwLs + gm Ls/Ct is that impedance with the pad taken off in parallel.
    z_target = r_s - 1j * W0 * l_g
    z_branch = z_target / (1 - 1j * W0 * c_pad * z_target)
    r_x, x_x = z_branch.real, z_branch.imag
    a = W0 ** 2 * r_x / g_m
    c_t = (x_x * W0 + math.sqrt((x_x * W0) ** 2 + 4 * a)) / (2 * a)
    l_s = r_x * c_t / g_m
    assert net.c_t == pytest.approx(c_t, rel=1e-7)
    assert net.l_s == pytest.approx(l_s, rel=1e-7)
    assert net.c_t < 1 / (W0 ** 2 * (l_g + l_s))

    # port to gate-source gain at the match
    v_port = 0.5
    v_gate = v_port - 1j * W0 * l_g * v_port / r_s
    v_ct = v_gate / z_branch / (1j * W0 * c_t)
    assert effective_q_l(net) == pytest.approx(abs(v_ct) / v_port, rel=1e-6)


def test_full_network_matches_and_keeps_bank_positive():
    net = solve_match(InputNetwork(g_m=30e-3, c_gs=130e-15, r_g=2.5, c_gd=42e-15, drain_gain=-1.0 + 0.15j,
                                   c_gb=35e-15, c_sb=60e-15, g_mb=5e-3, g_ds=2e-3))
    assert abs(input_impedance(net) - 50) < 1e-6
    assert net.c_t > net.c_gs
    held = noise_optimum.best_c_t(replace(net, c_t=1.1 * net.c_t))
    assert held.c_t == pytest.approx(net.c_t, rel=1e-4)


def test_solve_for_lg_and_ls_at_fixed_ct():
    base = solve_match(ideal())
    net = solve_match(replace(ideal(), c_t=base.c_t), unknowns=("l_g", "l_s"))
    assert net.l_g == pytest.approx(noise_optimum.L_GATE, rel=1e-6)
    assert net.l_s == pytest.approx(base.l_s, rel=1e-6)


@pytest.mark.parametrize("elements", [dict(g_m=0.0), dict(g_m=float("nan")), dict(c_pad=-1e-15),
                                      dict(l_g="20n")])
def test_garbled_network_fails(elements):
    with pytest.raises(SizingError):
        solve_match(ideal(**elements))


def test_network_without_a_match_fails():
    with pytest.raises(SizingError):
        solve_match(replace(ideal(), c_t=1e-9), unknowns=("l_g", "l_s"))
    with pytest.raises(SizingError):
        solve_match(ideal(), iterations=1)
    with pytest.raises(SizingError):
        solve_match(ideal(), unknowns=("c_t", "c_t"))


def test_match_below_the_device_cgs_fails():
    with pytest.raises(SizingError, match="Cgs"):
        solve_match(ideal(c_gs=2e-12))


# NGSPICE RESULTS

def test_parse_values_is_strict():
    values = parse_values("w60_gm = 2.574046e-02\nnoise done\nw60_vgs = 8.615678e-01\n", "run")
    assert values == {"w60_gm": pytest.approx(0.02574046), "w60_vgs": pytest.approx(0.8615678)}
    with pytest.raises(SizingError, match="twice"):
        parse_values("a = 1\na = 2\n", "run")
    with pytest.raises(SizingError, match="number"):
        parse_values("a = 1.2.3\n", "run")


def test_take_refuses_missing_and_non_finite():
    with pytest.raises(SizingError, match="missing"):
        take({}, "gm", "run")
    with pytest.raises(SizingError):
        take({"gm": float("nan")}, "gm", "run")


HSA = "stdout Note: Compatibility modes selected: hs a"


def test_log_needs_the_hsa_note_and_no_error():
    check_log(["stdout ******", HSA, "stdout No. of Data Rows : 1"], "run")
    with pytest.raises(SizingError, match="hsa"):
        check_log(["stdout Note: No compatibility mode selected!"], "run")
    with pytest.raises(SizingError, match="singular"):
        check_log([HSA, "stderr Warning: singular matrix:  check node d1_w60"], "run")
    with pytest.raises(SizingError, match="aborted"):
        check_log([HSA, "stdout simulation(s) aborted"], "run")


def test_samples_must_be_real_and_finite():
    assert real_samples(np.array([0.5, 0.505]), "sweep_vgs", "run").tolist() == [0.5, 0.505]
    for garbled in (np.array([]), np.array([1.0, np.nan]), np.array([1.0 + 1j]), np.ones((2, 2))):
        with pytest.raises(SizingError):
            real_samples(garbled, "sweep_id", "run")


class ScriptedSpice:
    """Answers a deck's control lines from a script: every analysis but the stuck one makes a plot."""

    def __init__(self, printed=None, vectors=None, stuck=None):
        self.printed = printed or {}
        self.vectors = vectors or {}
        self.stuck = stuck
        self.plot = "const"
        self.count = 0

    def load(self, lines):
        self.netlist = lines

    def command(self, line):
        word = line.split()[0]
        if word in ("op", "ac", "noise", "dc") and word != self.stuck:
            self.count += 1
            self.plot = f"{word}{self.count}"
        return self.printed.get(line, [])

    def current_plot(self):
        return self.plot

    def vector(self, name):
        return self.vectors[name]


DECK = ["* study", "r1 a 0 1k", ".control", "set num_threads=1", "op", "let a = v(a)", "print a",
        "dc v1 0 1 0.5", "let sweep_vgs = v(a)", "ac lin 1 1e9 1e9", "let b = mag(v(a))", "print b",
        ".endc", ".end"]


def test_play_reads_each_vector_from_its_own_plot():
    spice = ScriptedSpice(printed={"print a": ["a = 1.000000e+00"], "print b": ["b = 2.000000e+00"]},
                          vectors={"dc2.sweep_vgs": np.array([0.0, 0.5, 1.0]), "ac3.sweep_vgs": np.zeros(1)})
    printed, vectors = sizing_runs.play(spice, DECK, "run", ("sweep_vgs",))
    assert spice.netlist == ["* study", "r1 a 0 1k", ".end"]
    assert printed == ["a = 1.000000e+00", "b = 2.000000e+00"]
    assert vectors["sweep_vgs"].tolist() == [0.0, 0.5, 1.0]


def test_play_fails_on_a_stale_plot_or_a_missing_vector():
    with pytest.raises(SizingError, match="made no plot"):
        sizing_runs.play(ScriptedSpice(stuck="ac"), DECK, "run")
    with pytest.raises(SizingError, match="never made"):
        sizing_runs.play(ScriptedSpice(), DECK, "run", ("sweep_id",))
    twice = DECK[:6] + ["let a = v(a)"] + DECK[6:]
    with pytest.raises(SizingError, match="twice"):
        sizing_runs.play(ScriptedSpice(), twice, "run")


def test_sheet_resistance_read_from_the_kit_files(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    (tmp_path / "continuous").mkdir()
    (tmp_path / "continuous" / "parameters_res_high.spice").write_text(
        ".param sw_rp1 = {48.2+corner_factor*7.399999999999999} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)\n")
    assert poly_sheet_resistance(library, "high") == pytest.approx(55.6)
    with pytest.raises(SizingError):
        poly_sheet_resistance(library, "nom")


def noise_case():
    point = sizing_runs.OperatingPoint(fingers=60, v_gs=0.86, v_ds=0.3, g_m=25e-3, g_mb=4e-3, g_ds=2e-3, c_gs=66e-15,
                                  c_gs_total=96e-15, c_gd=30e-15, c_gb=24e-15, c_gso=30e-15, c_sb=60e-15,
                                  drain_gain=-1.0)
    return NoiseCase("w60", point, solve_match(InputNetwork(g_m=25e-3)))


def noise_values(temperature, factor=1.3, gain=9.0):
    source = math.sqrt(4 * sizing_runs.BOLTZMANN * temperature * 50) * gain
    total = source * math.sqrt(factor)
    values = {"zin_re": 50.0, "zin_im": 0.0, "gain": gain, "q_l": 4.0, "total": total,
              "input": total / gain * math.sqrt(sizing_runs.T0 / temperature), "source": source, "m1": 0.3 * source}
    return {f"w60_{key}": value for key, value in values.items()}


def test_noise_figure_from_the_source_share():
    result, = noise_results(noise_values(290.0), [noise_case()], "run")
    assert result.noise_factor == pytest.approx(1.3, rel=1e-9)
    assert result.m1_share == pytest.approx(0.09, rel=1e-9)
    assert abs(result.s11) < 1e-12


def test_source_resistor_off_290_k_fails():
    with pytest.raises(SizingError, match="290"):
        noise_results(noise_values(317.0), [noise_case()], "run")


def test_missing_noise_reading_fails():
    values = noise_values(290.0)
    del values["w60_source"]
    with pytest.raises(SizingError, match="missing"):
        noise_results(values, [noise_case()], "run")


def test_noise_deck_sets_the_source_at_290_k_and_the_control():
    deck = "\n".join(sizing_runs.noise_deck("kit.lib", [noise_case()], "nshort_model.32"))
    assert "dtemp=-10.1500" in deck and "temp=16.85" not in deck
    assert "altermod xm1_w60:nshort_model.32 tnoimod=0" in deck
    assert ".options sparse" in deck and "set num_threads=1" in deck


# SWEEP JUDGEMENT

WIDTHS = np.array([40e-6, 80e-6, 160e-6, 320e-6])


def test_simulated_minimum_on_log_width():
    vertex = 120e-6
    nf_db = (np.log(WIDTHS / vertex)) ** 2 + 1.0
    assert simulated_minimum(WIDTHS, nf_db) == pytest.approx(vertex, rel=1e-9)
    assert simulated_minimum(WIDTHS, np.array([1.4, 1.3, 1.2, 1.1])) is None
    assert simulated_minimum(WIDTHS, np.array([1.1, 1.2, 1.3, 1.4])) is None


def test_verdict_with_delta_zero_at_the_wide_limit():
    gate, plain = Optimum(150e-6, 1.3, False), Optimum(400e-6, 1.2, True)
    assert verdict(WIDTHS, np.array([1.5, 1.2, 1.1, 1.15]), gate, plain) == "gate"
    assert verdict(WIDTHS, np.array([1.5, 1.3, 1.2, 1.1]), gate, plain) == "plain"
    assert verdict(WIDTHS, np.array([1.1, 1.2, 1.3, 1.4]), gate, plain) is None


def test_verdict_with_delta_zero_at_the_low_limit():
    gate, plain = Optimum(150e-6, 1.3, False), Optimum(30e-6, 1.2, True)
    assert verdict(WIDTHS, np.array([1.1, 1.2, 1.3, 1.4]), gate, plain) == "plain"
    assert verdict(WIDTHS, np.array([1.4, 1.3, 1.2, 1.1]), gate, plain) is None


def test_verdict_between_two_minima_in_both_orders():
    near_low, near_high = Optimum(70e-6, 1.2, False), Optimum(250e-6, 1.2, False)
    nf_db = (np.log(WIDTHS / 90e-6)) ** 2 + 1.0
    assert verdict(WIDTHS, nf_db, near_low, near_high) == "gate"
    assert verdict(WIDTHS, nf_db, near_high, near_low) == "plain"
