import math
from dataclasses import dataclass, replace

import numpy as np

# DESIGN TARGETS
F0 = 1.57542e9
OMEGA0 = 2 * math.pi * F0
R_SOURCE = 50.0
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

# DEVICE
FINGER_WIDTH_UM = 2.0  # middle of the 1 to 3 um bin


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
