import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

# DESIGN TARGETS
F0 = 1.57542e9
OMEGA0 = 2 * math.pi * F0
R_SOURCE = 50.0
T0 = 290.0
BOLTZMANN = 1.380649e-23
I_DRAIN = 2.5e-3
VDD = 1.8

# Gate-noise figures as Shaeffer and Lee use them (Section IV-B, Fig. 8):
# delta/gamma kept at its long-channel ratio of 2, |c| = 0.395.
DELTA_OVER_GAMMA = 2.0
C_CORRELATION = 0.395

# INPUT NETWORK VALUES
L_GATE = 20e-9
Q_GATE = 30.0
Q_SOURCE = 8.0
L_BOND = 0.2e-9
C_BLOCK = 20e-12
C_PAD = 100e-15
C_PLATES = 20e-15

# DEVICE AND BANK
LENGTH_UM = 0.15
FINGER_WIDTH_UM = 2.0  # middle of the 1 to 3 um bin
SWEEP_FINGERS = (15, 20, 25, 30, 40, 50, 60, 75, 90, 110, 130, 150, 175, 200)
REFERENCE_FINGERS = 60
CASCODE_HEADROOM = 0.34  # Vcas above M1's gate, about 0.3 V on M1's drain
LOAD_RESISTANCE = 200.0
BANK_STEPS = 15
BANK_SPAN = 0.20
UNIT_OVERSIZE = 1.25
CT_SWEEP_FACTORS = (0.6, 0.7, 0.8, 0.9, 1.0, 1.15, 1.3, 1.5, 1.75, 2.0)

CORNERS = {
    "tt": {"temp": 27.0, "vdd": 1.8},
    "ss": {"temp": 85.0, "vdd": 1.62},
    "ff": {"temp": -40.0, "vdd": 1.98},
}


class SizingError(RuntimeError):
    pass


# SHAEFFER AND LEE, SECTIONS III AND IV

def alpha(rho):
    return (1 + rho / 2) / (1 + rho) ** 2  # (34)


def p_0(vdd, v_sat, e_sat, omega0=OMEGA0, r_s=R_SOURCE):
    return 1.5 * vdd * v_sat * e_sat / (omega0 * r_s)  # (38)


def q_l_of_power(rho, p_d, p0):
    return p0 / p_d * rho ** 2 / (1 + rho)  # (37)


def polynomial_p(rho, p_d, p0, gamma, delta, c, k=1.0):
    """Equation (41). k = Cgs/Ct scales the terms in Q_L and omega_T from Cgs to Ct;
    k = 1 is the paper's own form. The last term carries P0/PD, the form that reduces to (47)."""
    ratio = delta / (5 * gamma)
    p1 = (1 + rho) ** 6 / k ** 2 + ratio * (1 + rho) ** 2 * (1 + rho / 2) ** 2
    p2 = 2 * c * math.sqrt(ratio) * (1 + rho) ** 3 * (1 + rho / 2) * rho ** 2
    p3 = k ** 2 * ratio * (1 + rho / 2) ** 2 * rho ** 4
    return (p_d / p0 * p1 + p2 + p0 / p_d * p3) / (rho ** 3 * (1 + rho / 2) ** 2 * (1 + rho))


def noise_factor_40(rho, p_d, p0, gamma, delta, c, length, v_sat, k=1.0, omega0=OMEGA0):
    return 1 + gamma * omega0 * length / (3 * v_sat) * polynomial_p(rho, p_d, p0, gamma, delta, c, k)


def q_l_optimum_fixed_power(gamma, delta, c):
    ratio = 5 * gamma / delta
    return c * math.sqrt(ratio) * (1 + math.sqrt(1 + 3 / c ** 2 * (1 + 1 / ratio)))  # (50)


def width_for_q_l(q_l, c_ox, length, omega0=OMEGA0, r_s=R_SOURCE):
    return 1 / (2 / 3 * omega0 * length * c_ox * r_s * q_l)  # (53)


def gate_resistance(sheet, width, fingers, length, ends=1):
    """Equation (6) for gates contacted at one end; both ends divide it by 4."""
    return sheet * width / (3 * fingers ** 2 * length) / (1 if ends == 1 else 4)


# VELOCITY-SATURATION FIT, EQUATION (32)

@dataclass(frozen=True)
class VelocitySaturation:
    cox_vsat: float  # A/(V m)
    l_esat: float  # V
    v_t: float  # V
    rms_error: float
    points: int

    def drain_current(self, width, v_gs):
        v_od = np.asarray(v_gs, dtype=float) - self.v_t
        return width * self.cox_vsat * v_od ** 2 / (v_od + self.l_esat)

    def overdrive(self, width, i_d):
        a = width * self.cox_vsat
        return (i_d + math.sqrt(i_d ** 2 + 4 * a * i_d * self.l_esat)) / (2 * a)

    def rho(self, width, i_d):
        return self.overdrive(width, i_d) / self.l_esat  # (35)

    def g_m(self, width, i_d):
        rho = self.rho(width, i_d)
        return width * self.cox_vsat * rho * (2 + rho) / (1 + rho) ** 2


def fit_velocity_saturation(v_gs, i_d, width, density_range, iterations=200):
    """Least squares in relative current. For a trial (Vt, L Esat) the best Cox vsat is linear,
    so the search runs over two parameters only."""
    v_gs = np.asarray(v_gs, dtype=float)
    i_d = np.asarray(i_d, dtype=float)
    if v_gs.shape != i_d.shape or v_gs.ndim != 1:
        raise SizingError("fit: v_gs and i_d must be vectors of one length")
    if not (np.all(np.isfinite(v_gs)) and np.all(np.isfinite(i_d))):
        raise SizingError("fit: non-finite sample")
    if np.any(np.diff(v_gs) <= 0):
        raise SizingError("fit: v_gs must rise")
    low, high = density_range
    keep = (i_d / width >= low) & (i_d / width <= high)
    x, y = v_gs[keep], i_d[keep]
    if len(x) < 8:
        raise SizingError(f"fit: {len(x)} points in the density range, need 8")

    def residual(params):
        v_t, log_le = params
        v_od = x - v_t
        shape = width * v_od ** 2 / (v_od + math.exp(log_le)) / y
        scale = np.sum(shape) / np.sum(shape ** 2)
        return scale * shape - 1, scale

    params = np.array([x[0] - 0.1, math.log(0.5)])
    r, _ = residual(params)
    cost = r @ r
    damping = 1e-2
    for _ in range(iterations):
        jacobian = np.empty((len(x), 2))
        for j in range(2):
            shifted = params.copy()
            shifted[j] += 1e-7
            jacobian[:, j] = (residual(shifted)[0] - r) / 1e-7
        # stationary when the residual is orthogonal to both Jacobian columns, or nil
        cosine = np.abs(jacobian.T @ r) / (np.linalg.norm(jacobian, axis=0) * math.sqrt(cost) + 1e-300)
        if np.max(cosine) < 1e-6 or cost < 1e-20 * len(x):
            break
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ r)
        trial = params + step
        r_trial = residual(trial)[0] if trial[0] < x[0] - 1e-3 else None
        if r_trial is not None and r_trial @ r_trial < cost:
            params, r, cost = trial, r_trial, r_trial @ r_trial
            damping = max(damping / 10, 1e-9)
        else:
            damping *= 10
            if damping > 1e12:
                raise SizingError(f"fit: equation (32) stalled (stationarity {np.max(cosine):.1e})")
    else:
        raise SizingError("fit: equation (32) did not converge")
    _, cox_vsat = residual(params)
    return VelocitySaturation(cox_vsat=float(cox_vsat), l_esat=math.exp(params[1]), v_t=float(params[0]),
                              rms_error=float(math.sqrt(cost / len(x))), points=len(x))


@dataclass(frozen=True)
class DeviceModel:
    """Equation (32) plus the capacitances the sizing needs, per metre of width."""
    fit: VelocitySaturation
    c_ox: float  # effective, from the intrinsic Cgs as (2/3) W L Cox
    c_gso: float  # overlap, F/m
    length: float
    gamma: float

    @property
    def v_sat(self):
        return self.fit.cox_vsat / self.c_ox

    @property
    def e_sat(self):
        return self.fit.l_esat / self.length

    def c_gs(self, width):
        return 2 / 3 * width * self.length * self.c_ox

    def c_gs_total(self, width):
        return self.c_gs(width) + self.c_gso * width


def predicted_noise_factor(device, width, c_t, delta, i_d=I_DRAIN, vdd=VDD):
    """Equation (40) at a fixed Ct, with k = Cgs(W)/Ct."""
    rho = device.fit.rho(width, i_d)
    k = device.c_gs(width) / c_t
    p0 = p_0(vdd, device.v_sat, device.e_sat)
    return noise_factor_40(rho, vdd * i_d, p0, device.gamma, delta, C_CORRELATION, device.length, device.v_sat, k)


def loss_terms(device, width, c_t, sheet, i_d=I_DRAIN):
    """Rl/Rs and Rg/Rs of equation (29): Lg of 20 nH, Ls sized as Rs Ct/gm, the gate of 2 um fingers."""
    fingers = width / (FINGER_WIDTH_UM * 1e-6)
    l_s = R_SOURCE * c_t / device.fit.g_m(width, i_d)
    r_lg = OMEGA0 * L_GATE / Q_GATE
    r_ls = OMEGA0 * l_s / Q_SOURCE
    r_g = gate_resistance(sheet, width, fingers, device.length)
    return (r_lg + r_ls + r_g) / R_SOURCE


def predicted_f(device, width, c_t, delta, sheet):
    return predicted_noise_factor(device, width, c_t, delta) + loss_terms(device, width, c_t, sheet)


def golden_minimum(function, low, high, tolerance=1e-6, iterations=200):
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = function(c), function(d)
    for _ in range(iterations):
        if abs(b - a) <= tolerance * (abs(a) + abs(b)):
            return (a + b) / 2
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = function(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = function(d)
    raise SizingError("golden-section search did not converge")


@dataclass(frozen=True)
class Optimum:
    value: float  # width in m or Ct in F
    noise_factor: float
    at_limit: bool


def log_minimum(function, low, high, points=401):
    grid = np.linspace(math.log(low), math.log(high), points)
    values = [function(math.exp(x)) for x in grid]
    best = int(np.argmin(values))
    if best in (0, points - 1):
        return Optimum(math.exp(grid[best]), values[best], True)
    x = golden_minimum(lambda v: function(math.exp(v)), grid[best - 1], grid[best + 1])
    return Optimum(math.exp(x), function(math.exp(x)), False)


def width_optimum(device, c_t, delta, sheet, w_min):
    """Best width at fixed current and fixed Ct. The widest device is the one whose own Cgs fills Ct."""
    return log_minimum(lambda w: predicted_f(device, w, c_t, delta, sheet), w_min, c_t / device.c_gs_total(1.0))


def c_t_optimum(device, width, delta, sheet, c_max):
    """Best Ct for a given device. The smallest Ct is the device's own Cgs with an empty bank."""
    return log_minimum(lambda c: predicted_f(device, width, c, delta, sheet), device.c_gs_total(width), c_max)


# INPUT NETWORK

@dataclass(frozen=True)
class InputNetwork:
    """Port, DC block, Lg, pad and plates to ground, Ct from gate to source, gm V(Ct) into the
    source, Ls and the bond wire to ground. M1's own Cgs, Cgd and Cgb sit behind Rg, and the bank
    makes up Ct - Cgs on the gate pin. A q of None is an ideal inductor."""
    g_m: float
    c_t: float = 0.3e-12
    l_s: float = 1e-9  # on chip, without the bond wire
    l_g: float = L_GATE
    q_g: float = Q_GATE
    q_s: float = Q_SOURCE
    l_bond: float = L_BOND
    c_block: float = C_BLOCK  # None for a short
    c_pad: float = C_PAD
    c_plates: float = C_PLATES
    c_gs: float = 0.0  # M1's own, with overlap
    r_g: float = 0.0
    c_gd: float = 0.0
    drain_gain: complex = 0.0  # V(drain)/V(gate) with the source grounded; 0 grounds the drain
    c_gb: float = 0.0
    c_sb: float = 0.0
    g_mb: float = 0.0
    g_ds: float = 0.0
    r_s: float = R_SOURCE


NODES = ("port", "block", "gate", "inner", "source", "bulk", "drain")


def _inductor(inductance, q, omega):
    r = 0.0 if q is None else OMEGA0 * inductance / q  # fixed at its value for Q at F0
    return r + 1j * omega * inductance


def _node_map(net):
    alias = {name: name for name in NODES}
    if net.c_block is None:
        alias["block"] = "port"
    if net.r_g == 0:
        alias["inner"] = "gate"
    if net.l_bond == 0:
        alias["bulk"] = None
    if net.drain_gain == 0:
        alias["drain"] = None
    live = [name for name in NODES if alias[name] == name]
    return {name: (None if alias[name] is None else live.index(alias[name])) for name in NODES}, len(live)


def admittance_matrix(net, omega=OMEGA0):
    index, size = _node_map(net)
    y = np.zeros((size, size), dtype=complex)

    def branch(a, b, admittance):
        i, j = index[a] if a else None, index[b] if b else None
        if i == j:
            return
        if i is not None:
            y[i, i] += admittance
        if j is not None:
            y[j, j] += admittance
        if i is not None and j is not None:
            y[i, j] -= admittance
            y[j, i] -= admittance

    def transconductance(out_plus, out_minus, control_plus, control_minus, g):
        for out, sign_out in ((out_plus, 1), (out_minus, -1)):
            for control, sign_control in ((control_plus, 1), (control_minus, -1)):
                i, j = index[out] if out else None, index[control] if control else None
                if i is not None and j is not None:
                    y[i, j] += sign_out * sign_control * g

    jw = 1j * omega
    if net.c_block is not None:
        branch("port", "block", jw * net.c_block)
    branch("block", "gate", 1 / _inductor(net.l_g, net.q_g, omega))
    branch("gate", None, jw * (net.c_pad + net.c_plates))
    branch("gate", "source", jw * (net.c_t - net.c_gs))
    if net.r_g:
        branch("gate", "inner", 1 / net.r_g)
    branch("inner", "source", jw * net.c_gs)
    branch("inner", "bulk", jw * net.c_gb)
    branch("inner", "drain", jw * net.c_gd)
    branch("source", "bulk", 1 / _inductor(net.l_s, net.q_s, omega) + jw * net.c_sb)
    branch("drain", "source", net.g_ds)
    if net.l_bond:
        branch("bulk", None, 1 / (jw * net.l_bond))
    if net.drain_gain != 0:
        # the cascode's input as seen from M1's drain, from the simulated drain gain
        branch("drain", None, (jw * net.c_gd - net.g_m) / net.drain_gain - jw * net.c_gd - net.g_ds)
    transconductance("drain", "source", "inner", "source", net.g_m)
    transconductance("drain", "source", "bulk", "source", net.g_mb)
    return y, index


def input_impedance(net, omega=OMEGA0):
    y, index = admittance_matrix(net, omega)
    current = np.zeros(len(y), dtype=complex)
    current[index["port"]] = 1
    return complex(np.linalg.solve(y, current)[index["port"]])


def reflection(net, omega=OMEGA0):
    z_in = input_impedance(net, omega)
    return (z_in - net.r_s) / (z_in + net.r_s)


def effective_q_l(net, omega=OMEGA0):
    """|V(gate) - V(source)| / |V(port)|, the port being the node ahead of the DC block."""
    y, index = admittance_matrix(net, omega)
    y[index["port"], index["port"]] += 1 / net.r_s
    current = np.zeros(len(y), dtype=complex)
    current[index["port"]] = 1 / net.r_s
    v = np.linalg.solve(y, current)
    return abs(v[index["gate"]] - v[index["source"]]) / abs(v[index["port"]])


def _check_network(net):
    for name in ("g_m", "c_t", "l_s", "l_g", "r_s"):
        value = getattr(net, name)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SizingError(f"network: {name} = {value!r} must be a positive number")
    for name in ("l_bond", "c_pad", "c_plates", "c_gs", "r_g", "c_gb", "c_gd", "c_sb", "g_mb", "g_ds"):
        value = getattr(net, name)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise SizingError(f"network: {name} = {value!r} must be a number, zero or more")
    if not np.isfinite(complex(net.drain_gain)):
        raise SizingError("network: drain gain is not finite")


def solve_match(net, unknowns=("c_t", "l_s"), tolerance=1e-10, iterations=60):
    """Newton on the logs of two elements until Zin = Rs at F0."""
    _check_network(net)
    names = tuple(unknowns)
    if len(names) != 2 or len(set(names)) != 2 or not set(names) <= {"c_t", "l_s", "l_g"}:
        raise SizingError(f"network: cannot solve for {names}")

    if "c_t" in names:
        c_t = 1 / (OMEGA0 ** 2 * net.l_g)
        net = replace(net, c_t=c_t, l_s=net.r_s * c_t / net.g_m)
    else:
        l_s = net.r_s * net.c_t / net.g_m
        net = replace(net, l_s=l_s, l_g=max(1 / (OMEGA0 ** 2 * net.c_t) - l_s, 1e-12))

    def error(x):
        trial = replace(net, **{name: math.exp(v) for name, v in zip(names, x)})
        z = input_impedance(trial) / trial.r_s - 1
        return np.array([z.real, z.imag])

    x = np.array([math.log(getattr(net, name)) for name in names])
    e = error(x)
    for _ in range(iterations):
        if np.max(np.abs(e)) < tolerance:
            solved = replace(net, **{name: math.exp(v) for name, v in zip(names, x)})
            if solved.c_t < solved.c_gs:
                raise SizingError(f"network: match needs Ct {solved.c_t:.3e} below M1's own Cgs {solved.c_gs:.3e}")
            return solved
        jacobian = np.empty((2, 2))
        for j in range(2):
            shifted = x.copy()
            shifted[j] += 1e-7
            jacobian[:, j] = (error(shifted) - e) / 1e-7
        try:
            step = np.linalg.solve(jacobian, -e)
        except np.linalg.LinAlgError:
            break
        if not np.all(np.isfinite(step)):
            break
        scale = 1.0
        while scale > 1e-4:
            trial = x + scale * np.clip(step, -1, 1)
            e_trial = error(trial)
            if np.all(np.isfinite(e_trial)) and np.max(np.abs(e_trial)) < np.max(np.abs(e)):
                x, e = trial, e_trial
                break
            scale /= 2
        else:
            break
    raise SizingError(f"network: no match for {names} (residual {np.max(np.abs(e)):.2e})")


def best_c_t(net, span=2.0):
    """Ct for the lowest |S11| with every other element held, as the trim would set it."""
    _check_network(net)

    def magnitude(log_c):
        return abs(reflection(replace(net, c_t=math.exp(log_c))))

    centre = math.log(net.c_t)
    log_c = golden_minimum(magnitude, centre - math.log(span), centre + math.log(span), tolerance=1e-9)
    if abs(log_c - centre) > 0.99 * math.log(span):
        raise SizingError("network: best Ct lies at the edge of the search")
    return replace(net, c_t=math.exp(log_c))


# NGSPICE
# NGSPICE

NFET = "sky130_fd_pr__nfet_01v8"
ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
    r"could not find a valid modelname|undefined parameter|unable to open|singular matrix|"
    r"no such vector|no such device|is not a valid .* line|too (few|many) parameters", re.IGNORECASE)
VALUE_LINE = re.compile(r"^(\S+) = (\S+)\s*$")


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


def write_spiceinit(folder):
    # Bins must follow the finger width, as in the benches, so ngspice runs in its hsa mode.
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")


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


def run_ngspice(deck, name, folder):
    deck_path = folder / f"{name}.cir"
    log_path = folder / f"{name}.log"
    deck_path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SizingError(f"ngspice {name}: exit {result.returncode}, see {log_path}")
    if "Compatibility modes selected: hs a" not in log:
        raise SizingError(f"ngspice {name}: hsa mode not set, so the bins would follow the total width")
    bad = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if bad:
        raise SizingError(f"ngspice {name}: {bad[0].strip()}")
    return parse_values(log, name)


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
                 "dc vgsweep 0.5 1.8 0.005", "wrdata sweep.txt -i(vdsweep)"]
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


def network_for(point, sheet, **elements):
    return InputNetwork(g_m=point.g_m, c_gs=point.c_gs_total, r_g=gate_resistance_for(point.fingers, sheet),
                        c_gd=point.c_gd, drain_gain=point.drain_gain, c_gb=point.c_gb, c_sb=point.c_sb,
                        g_mb=point.g_mb, g_ds=point.g_ds, **elements)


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


# SWEEPS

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


def size(folder):
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    library = model_library()
    sheet = poly_sheet_resistance(library)
    bin_name, bin_low, bin_high = model_bin(library)
    length = LENGTH_UM * 1e-6

    # device characterisation
    run = "device_tt"
    values = run_ngspice(operating_point_deck(library, "tt", SWEEP_FINGERS, sweep=True), run, folder)
    points = operating_points(values, SWEEP_FINGERS, run)
    reference = points[REFERENCE_FINGERS]
    sweep = np.loadtxt(folder / "sweep.txt", ndmin=2)
    if sweep.shape[1] != 2 or len(sweep) < 100:
        raise SizingError(f"{run}: sweep.txt is not a two-column sweep")
    widths = sorted(p.width for p in points.values())
    density = (I_DRAIN / widths[-1], I_DRAIN / widths[0])
    fit = fit_velocity_saturation(sweep[:, 0], sweep[:, 1], reference.width, density)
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
    width_noise = noise_results(run_ngspice(noise_deck(library, cases), "width_noise_tt", folder),
                                cases, "width_noise_tt")
    width_control = noise_results(run_ngspice(noise_deck(library, cases, bin_name), "width_noise_tnoimod0", folder),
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
            run_ngspice(operating_point_deck(library, corner, (fingers,)), run, folder), (fingers,), run)[fingers]
    first = corner_points["tt"]
    corner_nets = {corner: solve_match(network_for(point, sheet)) for corner, point in corner_points.items()}
    net_first = corner_nets["tt"]
    corner_held = {corner: best_c_t(network_for(corner_points[corner], sheet, c_t=net_first.c_t, l_s=net_first.l_s))
                   for corner in ("ss", "ff")}

    # Ct sweep at the first cut, then the first cut and the working 60 x 2 um device at Lg = 20 nH
    ct_cases = c_t_cases(first, net_first.c_t, sheet)
    ct_cases += [NoiseCase("first", first, net_first),
                 NoiseCase("working", reference, solve_match(network_for(reference, sheet)))]
    ct_results = noise_results(run_ngspice(noise_deck(library, ct_cases), "ct_noise_tt", folder), ct_cases,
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


# REPORT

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
    minimum = simulated_minimum(widths, nf_sim)
    where = f"near {minimum * 1e6:.0f} um" if minimum else f"at the end of the sweep, {widths[best] * 1e6:.0f} um"
    control = np.array([r.nf_db for r in s.width_control])
    c_values = np.array([r.case.net.c_t for r in s.ct_noise])
    c_nf = np.array([r.nf_db for r in s.ct_noise])
    c_minimum = simulated_minimum(c_values, c_nf)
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
    out += ["", "Q_L is |V(gate) - V(source)| / |V(port)|, because the voltage across Ct is what M1 turns into "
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
