import math

import numpy as np

from glass_ear.noise_optimum import (
    C_CORRELATION,
    DELTA_OVER_GAMMA,
    FINGER_WIDTH_UM,
    I_DRAIN,
    OMEGA0,
    R_SOURCE,
    VDD,
    alpha,
    effective_q_l,
    p_0,
    predicted_f,
    q_l_of_power,
    q_l_optimum_fixed_power,
    reflection,
    width_for_q_l,
)
from glass_ear.sizing_runs import CORNERS, LENGTH_UM, REFERENCE_FINGERS, SWEEP_FINGERS, gate_resistance_for

# CAPACITOR BANK
BANK_STEPS = 15
BANK_SPAN = 0.20
UNIT_OVERSIZE = 1.25


def db(value):
    return 20 * math.log10(abs(value))


def nf(noise_factor):
    return 10 * math.log10(noise_factor)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def write_csv(path, header, rows):
    path.write_text("\n".join([",".join(header)] + [",".join(str(cell) for cell in row) for row in rows]) + "\n")


def render(study, folder):
    s = study
    device, fit, sheet = s.device, s.fit, s.sheet
    delta = DELTA_OVER_GAMMA * device.gamma
    reference = s.points[REFERENCE_FINGERS]
    first = s.corner_points["tt"]
    net_first = s.corner_nets["tt"]
    out = ["# Input-stage sizing", ""]
    out += ["M1 is sized by the fixed-power optimum of Shaeffer and Lee, A 1.5-V, 1.5-GHz CMOS Low Noise Amplifier, "
            "Section IV, equations (40) and (41), taken at the total gate-source capacitance Ct = Cgs + C_bank. "
            "Q_L and omega_T use Ct, while the induced gate noise stays tied to M1's own intrinsic Cgs, which "
            "scales the gate-noise terms by k = Cgs/Ct. The figures come from ngspice runs of nfet_01v8 at "
            f"L = {LENGTH_UM} um and 2.5 mA (tt, 27 C unless named), with ngspice in its hsa mode so that the bins "
            "follow the finger width as in the benches.", ""]

    # device fit
    out += ["## Device fit", ""]
    out += [f"Equation (32) was fitted to a DC sweep of {REFERENCE_FINGERS} x {FINGER_WIDTH_UM:g} um at Vds = 0.3 V, "
            f"over the current densities of the width sweep ({s.density[0]:.1f} to {s.density[1]:.1f} A/m, "
            f"{fit.points} points).", ""]
    rho = fit.rho(reference.width, I_DRAIN)
    out += table(("Quantity", "Value"), [
        ("Cox vsat", f"{fit.cox_vsat:.4g} A/(V m)"),
        ("L Esat", f"{fit.l_esat:.3g} V"),
        ("Vt of the fit", f"{fit.v_t:.3f} V"),
        ("rms error in Id", f"{100 * fit.rms_error:.2f} %"),
        ("Cox from the intrinsic Cgs as (2/3) W L Cox", f"{device.c_ox * 1e3:.3g} mF/m2"),
        ("vsat, Esat", f"{device.v_sat:.3g} m/s, {device.e_sat:.3g} V/m"),
        ("rho, alpha at 120 um", f"{rho:.3f}, {alpha(rho):.3f} (kit gm/gd0 {s.alpha_kit:.3f})"),
        ("gamma, thermal drain noise over 4kT gd0 at 120 um", f"{device.gamma:.3f}"),
        ("delta, abs(c) taken with gate noise", f"{delta:.3f}, {C_CORRELATION}"),
        ("poly sheet resistance, sw_rp1 (res nom)", f"{sheet:g} ohm/sq"),
    ])
    out += ["", "The sweep stays in moderate inversion, so L Esat comes out large and rho small. The fit's gm at "
            "2.5 mA against the simulated gm:", ""]
    out += table(("W (um)", "gm fit (mS)", "gm sim. (mS)"),
                 [(f"{p.width * 1e6:.0f}", f"{fit.g_m(p.width, I_DRAIN) * 1e3:.1f}", f"{p.g_m * 1e3:.1f}")
                  for f, p in sorted(s.points.items())
                  if f in (SWEEP_FINGERS[0], REFERENCE_FINGERS, SWEEP_FINGERS[-1])])
    out += ["", "The kit's model has rgatemod = 0, so the gate resistance of equation (6) is added for fingers "
            f"contacted at one end, {gate_resistance_for(REFERENCE_FINGERS, sheet):.2f} ohm for 60 x 2 um.", ""]

    # predictions
    out += ["## Predicted optima", ""]
    out += [f"At 2.5 mA equation (40) runs over width at a fixed Ct of {s.c_t * 1e15:.0f} fF, with Rg/Rs and the "
            "losses of Lg and Ls added as in equation (29). That Ct is the one the optimum device itself needs "
            "for a match with Lg = 20 nH, found by iteration. The widest device is the one whose own Cgs fills Ct.",
            ""]
    rows = []
    for name, optimum in (("with gate noise", s.with_gate), ("delta = 0", s.without_gate)):
        rows.append((name, f"{optimum.value * 1e6:.0f} um", f"{nf(optimum.noise_factor):.2f} dB",
                     "at the width limit, no bank" if optimum.at_limit else "minimum"))
    out += table(("Prediction", "Width", "NF", "Kind"), rows)
    rho_opt = fit.rho(s.with_gate.value, I_DRAIN)
    bare = q_l_of_power(rho_opt, VDD * I_DRAIN, p_0(VDD, device.v_sat, device.e_sat))
    q_l_paper = q_l_optimum_fixed_power(1.0, DELTA_OVER_GAMMA, C_CORRELATION)
    out += ["", f"Equation (50) gives Q_L = {q_l_paper:.2f} "
            "for the paper's own fixed-power optimum with these gate-noise figures. The gate-noise optimum "
            f"here has 1/(w0 Rs Ct) = {1 / (OMEGA0 * R_SOURCE * s.c_t):.2f}, where the bare device would have "
            f"Q_L = {bare:.1f} by equation (37). Without a bank, equation (53) would need "
            f"{width_for_q_l(q_l_paper, device.c_ox, device.length) * 1e6:.0f} um for the Q_L of equation (50).", ""]

    # width sweep
    out += ["## Simulated sweeps", ""]
    out += ["The study deck holds M1 and an equal nfet_01v8 cascode at exactly 2.5 mA into a noiseless 200 ohm "
            "load. It has the 50 ohm source at 290 K, the 20 pF block, Lg (Q 30), the pad and plates, Ct made up "
            "by an ideal bank capacitor, Rg of equation (6), Ls (Q 8) and the 0.2 nH bond wire. Lg and Ls are "
            "solved again at every point so that the input stays matched. The solve keeps M1's own Cgs, Cgd "
            "and Cgb behind Rg, with its gm, gmb, gds and the simulated drain gain, so S11 in the deck stays "
            "below -30 dB. NF is the total output noise over "
            "the part due to the source resistor. The tnoimod = 0 column is the same deck with the kit's "
            "induced gate noise removed.", ""]
    rows, csv_rows = [], []
    for result, control in zip(s.width_noise, s.width_control):
        point, net = result.case.point, result.case.net
        gate = nf(predicted_f(device, point.width, s.c_t, delta, sheet))
        plain = nf(predicted_f(device, point.width, s.c_t, 0.0, sheet))
        csv_rows.append((f"{point.width * 1e6:.0f}", point.fingers, f"{point.g_m * 1e3:.3f}",
                         f"{point.c_gs_total * 1e15:.1f}", f"{net.l_g * 1e9:.3f}", f"{net.l_s * 1e9:.4f}",
                         f"{db(result.s11):.2f}", f"{result.q_l:.3f}", f"{result.m1_share:.4f}", f"{gate:.3f}",
                         f"{plain:.3f}", f"{result.nf_db:.3f}", f"{control.nf_db:.3f}"))
        rows.append(csv_rows[-1][:2] + (f"{point.g_m * 1e3:.1f}", f"{point.c_gs_total * 1e15:.0f}",
                                        f"{net.l_g * 1e9:.2f}", f"{net.l_s * 1e9:.3f}", f"{db(result.s11):.0f}",
                                        f"{result.q_l:.2f}", f"{result.m1_share:.3f}", f"{gate:.2f}",
                                        f"{plain:.2f}", f"{result.nf_db:.2f}", f"{control.nf_db:.2f}"))
    header = ("W (um)", "fingers", "gm (mS)", "Cgs (fF)", "Lg (nH)", "Ls (nH)", "S11 (dB)", "Q_L", "M1 F-1",
              "NF gate (dB)", "NF delta=0 (dB)", "NF sim. (dB)", "NF tnoimod=0 (dB)")
    write_csv(folder / "width_sweep.csv", header, csv_rows)
    out += table(header, rows)
    if s.skipped:
        out += ["", "Widths of " + ", ".join(f"{f * FINGER_WIDTH_UM:g}" for f in s.skipped) +
                " um are left out because their own Cgs fills Ct."]
    out += ["", f"The Ct sweep holds the first cut ({first.width * 1e6:.0f} um). Q_L (Ct) is 1/(w0 Rs Ct), "
            "Q_L (port) the simulated gain from the port to the gate-source voltage.", ""]
    rows = []
    for result in s.ct_noise:
        net = result.case.net
        rows.append((f"{net.c_t * 1e15:.0f}", f"{1 / (OMEGA0 * R_SOURCE * net.c_t):.2f}", f"{result.q_l:.2f}",
                     f"{net.l_g * 1e9:.2f}", f"{net.l_s * 1e9:.3f}", f"{db(result.s11):.0f}",
                     f"{nf(predicted_f(device, first.width, net.c_t, delta, sheet)):.2f}",
                     f"{nf(predicted_f(device, first.width, net.c_t, 0.0, sheet)):.2f}", f"{result.nf_db:.2f}"))
    header = ("Ct (fF)", "Q_L (Ct)", "Q_L (port)", "Lg (nH)", "Ls (nH)", "S11 (dB)", "NF gate (dB)",
              "NF delta=0 (dB)", "NF sim. (dB)")
    write_csv(folder / "ct_sweep.csv", header, rows)
    out += table(header, rows)
    out += [""]

    # verdict
    out += ["## Which prediction the kit follows", ""]
    widths = np.array([r.case.point.width for r in s.width_noise])
    nf_sim = np.array([r.nf_db for r in s.width_noise])
    best = int(np.argmin(nf_sim))
    minimum = s.width_minimum
    where = f"near {minimum * 1e6:.0f} um" if minimum else f"at the end of the sweep, {widths[best] * 1e6:.0f} um"
    control = np.array([r.nf_db for r in s.width_control])
    c_values = np.array([r.case.net.c_t for r in s.ct_noise])
    c_nf = np.array([r.nf_db for r in s.ct_noise])
    c_minimum = s.ct_minimum
    c_where = f"near {c_minimum * 1e15:.0f} fF" if c_minimum else f"at {c_values[int(np.argmin(c_nf))] * 1e15:.0f} fF"
    out += [f"- Width sweep: the simulated NF is lowest {where} ({nf_sim[best]:.2f} dB at the nearest sample) "
            f"and rises by {nf_sim[-1] - nf_sim[best]:.2f} dB up to {widths[-1] * 1e6:.0f} um. The gate-noise "
            f"prediction puts the optimum at {s.with_gate.value * 1e6:.0f} um. The delta = 0 prediction has no "
            f"minimum and keeps falling up to {s.without_gate.value * 1e6:.0f} um, where M1 alone fills Ct.",
            f"- Control: with tnoimod = 0 the same deck is lowest at "
            f"{widths[int(np.argmin(control))] * 1e6:.0f} um ({control.min():.2f} dB)"
            + (f", the widest device, and falls by {control[best] - control[-1]:.2f} dB beyond "
               f"{widths[best] * 1e6:.0f} um, as delta = 0 predicts." if s.control_end else ", inside the sweep."),
            f"- Ct sweep at {first.width * 1e6:.0f} um: the simulated NF is lowest {c_where}. The gate-noise "
            f"prediction puts it at {s.ct_with_gate.value * 1e15:.0f} fF, the delta = 0 prediction at the "
            f"smallest Ct, {s.ct_without_gate.value * 1e15:.0f} fF.", ""]
    close = [r.case.point.width for r in s.width_noise
             if abs(nf(predicted_f(device, r.case.point.width, s.c_t, delta, sheet)) - r.nf_db) <= 0.1]
    agreement = (f"Equation (40) with the losses is within 0.1 dB of the simulated NF from {min(close) * 1e6:.0f} to "
                 f"{max(close) * 1e6:.0f} um." if close else "Equation (40) misses the simulated NF by more than "
                 "0.1 dB at every width.")
    gate_nf = np.array([nf(predicted_f(device, w, s.c_t, delta, sheet)) for w in widths])
    plain_nf = np.array([nf(predicted_f(device, w, s.c_t, 0.0, sheet)) for w in widths])
    levels = (f"Over the sweep the simulated NF lies {np.mean(np.abs(gate_nf - nf_sim)):.2f} dB from the "
              f"gate-noise prediction on average and {np.mean(np.abs(plain_nf - nf_sim)):.2f} dB from the "
              f"delta = 0 prediction, while the tnoimod = 0 control lies {np.mean(np.abs(plain_nf - control)):.2f} dB "
              "from the delta = 0 prediction.")
    if s.follows == "gate":
        out += ["The kit's noise model (BSIM4 with tnoimod = 1) follows the prediction with induced gate noise. "
                "Its minimum in width comes from the gate noise, since the same network without it keeps "
                f"improving with width. {agreement} {levels}"
                + (" The simulated minimum sits at a wider device and is shallower than predicted, as an induced "
                   "gate noise weaker than delta = 2 gamma would give." if minimum and minimum > s.with_gate.value
                   else ""), ""]
    elif s.follows == "plain":
        out += ["The kit's noise model follows the prediction with delta = 0.", ""]
    else:
        out += [f"Undecided: the width sweep says {s.width_verdict}, the Ct sweep {s.ct_verdict}, and the "
                f"control {'falls to the widest device' if s.control_end else 'has a minimum of its own'}.", ""]

    # first cut
    out += ["## First cut", ""]
    bank_mid = net_first.c_t - first.c_gs_total
    step = 2 * BANK_SPAN * net_first.c_t / BANK_STEPS
    low, high = s.bin_range
    out += table(("Item", "Value"), [
        ("M1 total width", f"{first.width * 1e6:.0f} um"),
        ("fingers", f"{s.fingers} x {FINGER_WIDTH_UM:g} um, L = {LENGTH_UM} um "
                    f"(bin {s.bin_name}, {low:g} to {high:g} um)"),
        ("Vgs, Vds", f"{first.v_gs:.3f} V, {first.v_ds:.3f} V"),
        ("Cgs intrinsic, with overlap", f"{first.c_gs * 1e15:.1f} fF, {first.c_gs_total * 1e15:.1f} fF"),
        ("Cgd with overlap, drain gain, Miller load", f"{first.c_gd * 1e15:.1f} fF, {abs(first.drain_gain):.2f}, "
                                                      f"{first.c_gd * (1 - first.drain_gain).real * 1e15:.0f} fF"),
        ("Cgb", f"{first.c_gb * 1e15:.1f} fF"),
        ("gm at 2.5 mA", f"{first.g_m * 1e3:.2f} mS"),
        ("Rg, equation (6)", f"{net_first.r_g:.2f} ohm"),
        ("Ct at tt", f"{net_first.c_t * 1e15:.0f} fF"),
        ("Ls on chip, without the 0.2 nH bond", f"{net_first.l_s * 1e9:.3f} nH"),
        ("Q_L, port to gate-source", f"{effective_q_l(net_first):.2f} (1/(w0 Rs Ct) is "
                                     f"{1 / (OMEGA0 * R_SOURCE * net_first.c_t):.2f})"),
        ("simulated S11, NF", f"{db(s.first_noise.s11):.1f} dB, {s.first_noise.nf_db:.2f} dB"),
        ("bank at mid code", f"{bank_mid * 1e15:.0f} fF"),
        ("bank step for +-20 % of Ct in 15 steps", f"{step * 1e15:.2f} fF effective, "
                                                   f"{UNIT_OVERSIZE * step * 1e15:.1f} fF drawn unit"),
        ("Ct at codes 0 and 15", f"{(net_first.c_t - 7.5 * step) * 1e15:.0f} fF, "
                                 f"{(net_first.c_t + 7.5 * step) * 1e15:.0f} fF"),
    ])
    working = s.working_noise
    out += ["", "The bank rows are this first cut's, centred on its Ct. The drawn bank's unit is held by the capbank "
            "configuration's step row, and the ct_floor and ct_top rows judge its reach about the Ct that the drawn "
            "match takes, so the typical pick no longer sits at the mid code.",
            "", "Q_L is |V(gate) - V(source)| / |V(port)|, because the voltage across Ct is what M1 turns into "
            "current and what its gate noise develops across. For the ideal series network it equals "
            "1/(w0 Rs Ct).", "",
            f"The working 60 x 2 um device, matched the same way (Ct {working.case.net.c_t * 1e15:.0f} fF, "
            f"Ls {working.case.net.l_s * 1e9:.3f} nH), gives {working.nf_db:.2f} dB. The first cut is "
            f"{100 * (first.width / reference.width - 1):+.0f} % in width and changes NF by "
            f"{s.first_noise.nf_db - working.nf_db:+.2f} dB.", ""]

    # corners
    out += ["## Corners", ""]
    out += ["The first cut is simulated at 2.5 mA, the trimmed current, at each corner. The full solve gives the "
            "Ct and Ls that each corner would want. The held columns keep Ls at its tt value and set Ct alone, "
            "as the trim does.", ""]
    rows = []
    for corner, settings in CORNERS.items():
        point, net = s.corner_points[corner], s.corner_nets[corner]
        held = s.corner_held.get(corner)
        rows.append((f"{corner} ({settings['vdd']:g} V, {settings['temp']:g} C)", f"{point.g_m * 1e3:.2f}",
                     f"{point.c_gs_total * 1e15:.0f}", f"{net.c_t * 1e15:.0f}", f"{net.l_s * 1e9:.3f}",
                     f"{effective_q_l(net):.2f}",
                     f"{held.c_t * 1e15:.0f}" if held else "-", f"{db(reflection(held)):.1f}" if held else "-"))
    out += table(("Corner", "gm (mS)", "Cgs (fF)", "Ct (fF)", "Ls (nH)", "Q_L", "Ct, Ls held (fF)",
                  "S11, Ls held (dB)"), rows)
    out += [""]
    return "\n".join(out)

