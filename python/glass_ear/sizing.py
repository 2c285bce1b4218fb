import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from glass_ear.noise_optimum import (
    DELTA_OVER_GAMMA,
    FINGER_WIDTH_UM,
    I_DRAIN,
    DeviceModel,
    InputNetwork,
    Optimum,
    SizingError,
    VelocitySaturation,
    best_c_t,
    c_t_optimum,
    fit_velocity_saturation,
    solve_match,
    width_optimum,
)
from glass_ear.sizing_report import render
from glass_ear.sizing_runs import (
    BOLTZMANN,
    CORNERS,
    LENGTH_UM,
    REFERENCE_FINGERS,
    SWEEP_FINGERS,
    NoiseCase,
    NoiseResult,
    gate_resistance_for,
    interpolated_point,
    model_bin,
    model_library,
    noise_deck,
    noise_results,
    operating_point_deck,
    operating_points,
    poly_sheet_resistance,
    run_ngspice,
    take,
)

CT_SWEEP_FACTORS = (0.6, 0.7, 0.8, 0.9, 1.0, 1.15, 1.3, 1.5, 1.75, 2.0)


# SWEEPS

def network_for(point, sheet, **elements):
    return InputNetwork(g_m=point.g_m, c_gs=point.c_gs_total, r_g=gate_resistance_for(point.fingers, sheet),
                        c_gd=point.c_gd, drain_gain=point.drain_gain, c_gb=point.c_gb, c_sb=point.c_sb,
                        g_mb=point.g_mb, g_ds=point.g_ds, **elements)


def width_cases(points, c_t, sheet):
    cases, skipped = [], []
    for fingers, point in sorted(points.items()):
        if point.c_gs_total >= 0.95 * c_t:
            skipped.append(fingers)
            continue
        net = solve_match(network_for(point, sheet, c_t=c_t), unknowns=("l_g", "l_s"))
        cases.append(NoiseCase(f"w{fingers}", point, net))
    return cases, skipped


def c_t_cases(point, c_t_design, sheet):
    cases = []
    for factor in CT_SWEEP_FACTORS:
        c_t = factor * c_t_design
        if c_t > 1.05 * point.c_gs_total:
            net = solve_match(network_for(point, sheet, c_t=c_t), unknowns=("l_g", "l_s"))
            cases.append(NoiseCase(f"ct{round(factor * 100)}", point, net))
    return cases


def design_point(points, device, sheet, delta, iterations=30):
    """The gate-noise optimum for the Ct that its own match needs with Lg = 20 nH. Ct falls as the
    device grows, because its Miller and gate-bulk load on the gate grow with it."""
    w_min = min(p.width for p in points.values())
    width = points[REFERENCE_FINGERS].width
    for _ in range(iterations):
        c_t = solve_match(network_for(interpolated_point(points, width), sheet)).c_t
        optimum = width_optimum(device, c_t, delta, sheet, w_min)
        if optimum.at_limit:
            raise SizingError(f"design point: the gate-noise optimum lies at a width limit ({optimum.value:.3e} m)")
        if abs(optimum.value / width - 1) < 1e-4:
            return optimum, c_t
        width = optimum.value
    raise SizingError("design point: width and Ct did not settle")


def simulated_minimum(samples, nf_db):
    """Parabola on log scale through the lowest sample and its neighbours; None at an end."""
    best = int(np.argmin(nf_db))
    if best in (0, len(nf_db) - 1):
        return None
    x = np.log(samples[best - 1:best + 2])
    a, b, _ = np.polyfit(x, nf_db[best - 1:best + 2], 2)
    return float(math.exp(-b / (2 * a))) if a > 0 else None


def verdict(samples, nf_db, gate, plain):
    """'gate' or 'plain' for the prediction the simulated sweep follows, None when it cannot be told.
    A prediction at its limit has no minimum inside the sweep, only a falling end."""
    best = int(np.argmin(nf_db))
    interior = 0 < best < len(samples) - 1
    if plain.at_limit and not gate.at_limit:
        if interior:
            return "gate"
        plain_end = len(samples) - 1 if plain.value >= samples[-1] else 0 if plain.value <= samples[0] else None
        return "plain" if best == plain_end else None
    if interior and not gate.at_limit and not plain.at_limit:
        sim = simulated_minimum(samples, nf_db)
        if sim is not None:
            nearer_gate = abs(math.log(sim / gate.value)) < abs(math.log(sim / plain.value))
            return "gate" if nearer_gate else "plain"
    return None


# STUDY

@dataclass
class Study:
    sheet: float
    bin_name: str
    bin_range: tuple
    fit: VelocitySaturation
    density: tuple
    device: DeviceModel
    alpha_kit: float
    points: dict
    c_t: float
    with_gate: Optimum
    without_gate: Optimum
    width_noise: list
    width_control: list
    skipped: list
    width_verdict: str
    control_end: bool
    fingers: int
    corner_points: dict
    corner_nets: dict
    corner_held: dict
    ct_noise: list
    ct_with_gate: Optimum
    ct_without_gate: Optimum
    ct_verdict: str
    first_noise: NoiseResult
    working_noise: NoiseResult

    @property
    def follows(self):
        if self.width_verdict == self.ct_verdict == "gate" and self.control_end:
            return "gate"
        if self.width_verdict == self.ct_verdict == "plain":
            return "plain"
        return None

    @property
    def width_minimum(self):
        return simulated_minimum(np.array([r.case.point.width for r in self.width_noise]),
                                 np.array([r.nf_db for r in self.width_noise]))

    @property
    def ct_minimum(self):
        return simulated_minimum(np.array([r.case.net.c_t for r in self.ct_noise]),
                                 np.array([r.nf_db for r in self.ct_noise]))


def size(folder):
    folder.mkdir(parents=True, exist_ok=True)
    library = model_library()
    sheet = poly_sheet_resistance(library)
    bin_name, bin_low, bin_high = model_bin(library)
    length = LENGTH_UM * 1e-6

    # device characterisation
    run = "device_tt"
    values, sweep = run_ngspice(operating_point_deck(library, "tt", SWEEP_FINGERS, sweep=True), run, folder,
                                samples=("sweep_vgs", "sweep_id"))
    points = operating_points(values, SWEEP_FINGERS, run)
    reference = points[REFERENCE_FINGERS]
    v_gs, i_d = sweep["sweep_vgs"], sweep["sweep_id"]
    if len(v_gs) != len(i_d) or len(v_gs) < 100:
        raise SizingError(f"ngspice {run}: the DC sweep has {len(v_gs)} gate voltages and {len(i_d)} currents")
    widths = sorted(p.width for p in points.values())
    density = (I_DRAIN / widths[-1], I_DRAIN / widths[0])
    fit = fit_velocity_saturation(v_gs, i_d, reference.width, density)
    g_d0 = take(values, "gd0", run)
    gamma = take(values, "thermal_gamma", run) ** 2 / (4 * BOLTZMANN * (CORNERS["tt"]["temp"] + 273.15) * g_d0)
    device = DeviceModel(fit=fit, c_ox=1.5 * reference.c_gs / (reference.width * length),
                         c_gso=reference.c_gso / reference.width, length=length, gamma=gamma)
    delta = DELTA_OVER_GAMMA * gamma

    # predicted optima at the self-consistent Ct
    with_gate, c_t = design_point(points, device, sheet, delta)
    without_gate = width_optimum(device, c_t, 0.0, sheet, widths[0])

    # width sweep, with the kit's noise model and with tnoimod = 0
    cases, skipped = width_cases(points, c_t, sheet)
    width_noise = noise_results(run_ngspice(noise_deck(library, cases), "width_noise_tt", folder)[0],
                                cases, "width_noise_tt")
    width_control = noise_results(run_ngspice(noise_deck(library, cases, bin_name), "width_noise_tnoimod0", folder)[0],
                                  cases, "width_noise_tnoimod0")
    sweep_widths = np.array([r.case.point.width for r in width_noise])
    width_verdict = verdict(sweep_widths, np.array([r.nf_db for r in width_noise]), with_gate, without_gate)
    control_nf = [r.nf_db for r in width_control]
    control_end = int(np.argmin(control_nf)) == len(control_nf) - 1

    # first cut at every corner
    fingers = max(1, round(with_gate.value / (FINGER_WIDTH_UM * 1e-6)))
    corner_points = {}
    for corner in CORNERS:
        run = f"first_cut_{corner}"
        corner_points[corner] = operating_points(
            run_ngspice(operating_point_deck(library, corner, (fingers,)), run, folder)[0], (fingers,), run)[fingers]
    first = corner_points["tt"]
    corner_nets = {corner: solve_match(network_for(point, sheet)) for corner, point in corner_points.items()}
    net_first = corner_nets["tt"]
    corner_held = {corner: best_c_t(network_for(corner_points[corner], sheet, c_t=net_first.c_t, l_s=net_first.l_s))
                   for corner in ("ss", "ff")}

    # Ct sweep at the first cut, then the first cut and the working 60 x 2 um device at Lg = 20 nH
    ct_cases = c_t_cases(first, net_first.c_t, sheet)
    ct_cases += [NoiseCase("first", first, net_first),
                 NoiseCase("working", reference, solve_match(network_for(reference, sheet)))]
    ct_results = noise_results(run_ngspice(noise_deck(library, ct_cases), "ct_noise_tt", folder)[0], ct_cases,
                               "ct_noise_tt")
    ct_noise, first_noise, working_noise = ct_results[:-2], ct_results[-2], ct_results[-1]
    c_max = max(r.case.net.c_t for r in ct_noise)
    ct_with_gate = c_t_optimum(device, first.width, delta, sheet, c_max)
    ct_without_gate = c_t_optimum(device, first.width, 0.0, sheet, c_max)
    ct_verdict = verdict(np.array([r.case.net.c_t for r in ct_noise]), np.array([r.nf_db for r in ct_noise]),
                         ct_with_gate, ct_without_gate)

    return Study(sheet=sheet, bin_name=bin_name, bin_range=(bin_low, bin_high), fit=fit, density=density,
                 device=device, alpha_kit=reference.g_m / g_d0, points=points, c_t=c_t, with_gate=with_gate,
                 without_gate=without_gate, width_noise=width_noise, width_control=width_control, skipped=skipped,
                 width_verdict=width_verdict, control_end=control_end, fingers=fingers, corner_points=corner_points,
                 corner_nets=corner_nets, corner_held=corner_held, ct_noise=ct_noise, ct_with_gate=ct_with_gate,
                 ct_without_gate=ct_without_gate, ct_verdict=ct_verdict, first_noise=first_noise,
                 working_noise=working_noise)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Input-stage sizing of glass-ear")
    parser.add_argument("--out", type=Path, default=Path("build/sizing"))
    args = parser.parse_args(argv)
    try:
        study = size(args.out)
        (args.out / "report.md").write_text(render(study, args.out))
    except SizingError as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out / 'report.md'}")
    if study.follows is None:
        print("sizing: the sweeps do not tell which prediction the kit follows", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
