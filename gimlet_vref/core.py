"""Kirchhoff solver of the Kuijk core on the fitted device model.

Two networks of "A Low-Power CMOS Bandgap Voltage Reference for Supply Voltages Down to 0.5 V"
are solved with an ideal amplifier (V1 = V2): the plain diode-connected core of Figure 1b and the
modified core of Figure 3a with a cascode in each drain. Every temperature is solved by continuation
from 27 C. A sweep with temperatures that have no valid solution raises SolverError, which names the
device and voltage at fault and keeps the temperatures that were solved.
"""
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import root

from gimlet_vref import fit
from gimlet_vref.fit import thermal_voltage

T0 = fit.T0
T0_C = T0 - 273.15
RANGES = {"paper": (0.0, 80.0), "spec": (-20.0, 85.0)}
UNITS = range(2, 9)
SATURATION_UT = 4.0
STEP_C = 1.0
RESIDUAL = 1e-9
RATIO_TOLERANCE = 0.005
MAX_RT_UNITS = 8
LENGTH_GRID_UM = 0.05
PREFIX = "sky130_fd_pr__"


class SolverError(Exception):
    """A core with no operating point. A sweep that failed part way leaves its solved part in partial."""

    def __init__(self, message, partial=None):
        super().__init__(message)
        self.partial = partial


def kelvin(temp_c):
    return temp_c + 273.15


# Devices and networks

class Device:
    """One nMOS unit of the core fit: n, n_vsb, nb, nb2, Vth, sigma and ln IS at each fitted temperature.

    Between the fitted temperatures each follows the polynomial in T of degree up to four through them
    (with the five fitted temperatures, the quartic that passes through every one).
    """

    def __init__(self, label, temps_k, table, w_ratio=1.0):
        self.label = label
        self.temps_k = np.asarray(temps_k, float)
        self.table = np.asarray(table, float)
        if self.table.shape != (len(self.temps_k), 7) or not np.all(np.isfinite(self.table)):
            raise SolverError(f"{label}: the core fit needs n, n_vsb, nb, nb2, Vth, sigma and IS at each temperature")
        self.table[:, 6] += math.log(w_ratio)
        degree = min(4, len(self.temps_k) - 1)
        self.coefficients = [np.polyfit(self.temps_k - T0, self.table[:, column], degree) for column in range(7)]
        self.cache = {}

    def at(self, temp_k):
        # the root finder asks for the same temperature many times over
        key = float(temp_k)
        if key not in self.cache:
            self.cache[key] = [float(np.polyval(coefficients, key - T0)) for coefficients in self.coefficients]
        return self.cache[key]

    @property
    def n(self):
        return self.at(T0)[0]

    @property
    def nb(self):
        return self.at(T0)[2]

    def log_current(self, temp_k, vgs, vds, vsb, vds_term=True):
        """ln ID of one unit, with the reverse term (Eq. 2's 1 - exp(-VDS/UT)) only when vds_term is set."""
        if vds <= 0:
            return math.nan
        *params, log_is = self.at(temp_k)
        return float(fit.core_log_current(params, log_is, temp_k, vgs, vds, vsb, reverse=vds_term))

    def gm_over_id(self, temp_k, vgs, vds, vsb, step=1e-5):
        """gm / ID from the model, by a central difference in VGS."""
        return (self.log_current(temp_k, vgs + step, vds, vsb)
                - self.log_current(temp_k, vgs - step, vds, vsb)) / (2 * step)

    def gmb_over_gm(self, temp_k, vgs, vds, vsb, step=1e-5):
        """gmb / gm: the gate and source held, the body lowered, so VSB rises while VGS and VDS stay."""
        gmb = -(self.log_current(temp_k, vgs, vds, vsb + step)
                - self.log_current(temp_k, vgs, vds, vsb - step)) / (2 * step)
        return gmb / self.gm_over_id(temp_k, vgs, vds, vsb)


def device(fits, model, w, l):
    name = model.removeprefix(PREFIX)
    try:
        entry = fit.device_fit(fits, name, l)
    except fit.FitError as error:
        raise SolverError(str(error)) from error
    if entry.get("polarity", "n") != "n":
        raise SolverError(f"{name} is not an nMOS device")
    try:
        temps = [kelvin(float(t)) for t in fits["temperatures_c"]]
        columns = [entry[f"core_{key}"] for key in fit.CORE_NAMES]
        columns.append([math.log(value) for value in entry["core_specific_current_a"]])
        table = np.array(columns, float).T
        ratio = w / float(entry["w_um"])
    except (KeyError, TypeError, ValueError) as error:
        raise SolverError(f"fit of {name} L = {l:g} um lacks its core fit or holds a value that is not a number "
                          f"({error})") from error
    if table.shape[0] != len(temps):
        raise SolverError(f"fit of {name} L = {l:g} um has {table.shape[0]} core rows for {len(temps)} temperatures")
    return Device(f"{name} {w:g}/{l:g}", temps, table, ratio)


def with_sigma(dev, sigma, vds=None):
    """A copy of dev whose sigma is the given value at every temperature.

    With vds, Vth moves by the change of sigma times vds, so the copy carries the same current as dev
    at that VDS and only the slope against VDS differs: the tangent at the bias where sigma was taken.
    """
    table = dev.table.copy()
    if vds is not None:
        table[:, 4] += (sigma - table[:, 5]) * vds
    table[:, 5] = sigma
    return Device(f"{dev.label} at sigma {sigma:.4g}", dev.temps_k, table)


@dataclass
class Core:
    kind: str
    units: int
    input: Device
    r: object
    rt: object
    vdd: float = 1.2
    cascode: Device | None = None
    gate_shift: float = 0.0
    mismatch: dict = field(default_factory=dict)
    # M1, M2, C1 or C2 as its own device (keys m1, m2, c1, c2); the others stay input or cascode
    devices: dict = field(default_factory=dict)


def resistors(core, temp_k):
    """R1, R2 and RT at one temperature with the sample's errors."""
    error = core.mismatch
    r = core.r(temp_k)
    return (r * (1 + error.get("r1", 0.0)), r * (1 + error.get("r2", 0.0)),
            core.rt(temp_k) * (1 + error.get("rt", 0.0)))


def resistor_tc(entry, length_um):
    """R(T) / R(T0) of one segment of the fitted resistor."""
    reference = fit.resistance(entry, length_um, T0)
    return lambda temp_k: fit.resistance(entry, length_um, temp_k) / reference


def scaled(value_at_t0, tc):
    return lambda temp_k: value_at_t0 * tc(temp_k)


# Kirchhoff equations, in ln(current) so that every line has the same scale

def modified_equations(core, temp_k, vds_term):
    error = core.mismatch
    dvth1, dvth2 = error.get("m1_vth", 0.0), error.get("m2_vth", 0.0)
    dvth_c1, dvth_c2 = error.get("c1_vth", 0.0), error.get("c2_vth", 0.0)
    beta1 = math.log1p(error.get("m1_beta", 0.0))
    beta2 = math.log1p(error.get("m2_beta", 0.0)) + math.log(core.units)
    m1, m2 = (core.devices.get(name, core.input) for name in ("m1", "m2"))
    c1, c2 = (core.devices.get(name, core.cascode) for name in ("c1", "c2"))

    def equations(x):
        vref, log_i = x[0], x[1]
        r1, r2, rt = resistors(core, temp_k)
        v1 = math.exp(log_i) * r1

        # the amplifier holds V2 = V1, so R2 sets the second branch's current
        log_i2 = math.log(v1 / r2)
        vs2 = v1 + v1 / r2 * rt
        if core.cascode is None:
            d1 = d2 = core.vdd
        else:
            d1, d2 = x[2], x[3]
        lines = [m1.log_current(temp_k, vref - v1 - dvth1, d1 - v1, v1, vds_term) + beta1 - log_i,
                 m2.log_current(temp_k, vref - vs2 - dvth2, d2 - vs2, vs2, vds_term) + beta2 - log_i2]
        if core.cascode is not None:
            gate = vref + core.gate_shift
            lines += [c1.log_current(temp_k, gate - d1 - dvth_c1, core.vdd - d1, d1, vds_term) - log_i,
                      c2.log_current(temp_k, gate - d2 - dvth_c2, core.vdd - d2, d2, vds_term)
                      + math.log(core.units) - log_i2]
        return np.array(lines)
    return equations


def plain_equations(core, temp_k, vds_term):
    def equations(x):
        vgs1, log_i = x
        current = math.exp(log_i)
        vgs2 = vgs1 - current * core.rt(temp_k)
        return np.array([core.input.log_current(temp_k, vgs1, vgs1, 0.0, vds_term) - log_i,
                         core.input.log_current(temp_k, vgs2, vgs2, 0.0, vds_term)
                         + math.log(core.units) - log_i])
    return equations


def invert_vgs(dev, temp_k, log_i, vds, vsb):
    """VGS of a saturated device at current exp(log_i) in weak inversion, without the VDS factor."""
    n, n_vsb, nb, nb2, vth, sigma, log_is = dev.at(temp_k)
    ut = thermal_voltage(temp_k)
    return vth + (n + n_vsb * vsb) * ut * (log_i - log_is) + (nb - 1.0) * vsb + nb2 * vsb ** 2 - sigma * vds


def analytic_start(core, temp_k):
    """Start from the saturated, DIBL-free closed form: PTAT current from Eq. 3 or Eq. 6."""
    ut = thermal_voltage(temp_k)
    dev = core.input
    if core.kind == "plain":
        log_i = math.log(dev.n * ut * math.log(core.units) / core.rt(temp_k))
        vgs1 = invert_vgs(dev, temp_k, log_i, 0.3, 0.0)
        return np.array([vgs1, log_i])
    log_i = math.log(dev.n / dev.nb * ut * math.log(core.units) / core.rt(temp_k))
    v1 = math.exp(log_i) * core.r(temp_k)
    vref = v1 + invert_vgs(dev, temp_k, log_i, 0.3, v1)
    if core.cascode is None:
        return np.array([vref, log_i])
    cas = core.cascode
    nb, sigma = cas.at(temp_k)[2], cas.at(temp_k)[5]
    gate = vref + core.gate_shift
    drains = []
    for log_unit in (log_i, log_i - math.log(core.units)):
        base = invert_vgs(cas, temp_k, log_unit, 0.0, 0.0)
        vgs = (base + (nb - 1.0) * gate - sigma * (core.vdd - gate)) / (nb + sigma)
        drains.append(gate - vgs)
    return np.array([vref, log_i, *drains])


def operating_point(core, temp_k, x):
    """Node voltages and headroom of a solution vector."""
    ut = thermal_voltage(temp_k)
    if core.kind == "plain":
        vgs1, log_i = x
        current = math.exp(log_i)
        vgs2 = vgs1 - current * core.rt(temp_k)
        vref = vgs1 + current * core.r(temp_k)
        point = {"vref": vref, "current": current, "v1": vgs1, "v2": vgs1, "vgs1": vgs1, "vgs2": vgs2,
                 "vds1": vgs1, "vds2": vgs2, "vs2": 0.0, "d1": vgs1, "d2": vgs2,
                 "cascode_vds": math.inf}
    else:
        vref, log_i = x[0], x[1]
        current = math.exp(log_i)
        r1, r2, rt = resistors(core, temp_k)
        v1 = current * r1
        vs2 = v1 + v1 / r2 * rt
        d1, d2 = (core.vdd, core.vdd) if core.cascode is None else (x[2], x[3])
        point = {"vref": vref, "current": current, "v1": v1, "v2": v1, "vgs1": vref - v1, "vgs2": vref - vs2,
                 "vds1": d1 - v1, "vds2": d2 - vs2, "vs2": vs2, "d1": d1, "d2": d2,
                 "cascode_vds": math.inf if core.cascode is None else core.vdd - max(d1, d2)}
    point["temp_c"] = temp_k - 273.15
    point["ut"] = ut
    point["flag"] = bool(min(point["vds1"], point["vds2"]) < SATURATION_UT * ut)
    return point


def cutoff(core, point, floor=0.0, label="under zero"):
    """The device with the least VDS at or below floor, as a phrase, or None.

    The plain core's devices are diode-connected, so their VGS is named along with VDS there.
    """
    cascode = "C1" if point["d1"] >= point["d2"] else "C2"
    devices = [("M1", "VDS1", point["vds1"]), ("M2", "VDS2", point["vds2"]), (cascode, "VDS", point["cascode_vds"])]
    low = [entry for entry in devices if not entry[2] > floor]
    if not low:
        return None
    # a NaN is not above the floor, and it sorts first
    device, quantity, vds = min(low, key=lambda entry: -math.inf if math.isnan(entry[2]) else entry[2])
    if core.kind == "plain" and device in ("M1", "M2"):
        quantity = f"VGS{quantity[-1]} = {quantity}"
    return f"{device} has {quantity} = {vds:.4g} V, {label}"


def validity(core, point):
    """Why a converged vector is not an operating point, or None."""
    if not (0.0 < point["vref"] <= core.vdd):
        return f"VREF = {point['vref']:.4g} V lies outside 0 to VDD = {core.vdd:g} V"
    if not point["current"] > 0.0:
        return f"no branch current (I = {point['current']:.4g} A)"
    return cutoff(core, point)


def stall(core, point, residual, message):
    """Why the root finder stopped short: its message, the residual and the device at fault at its last vector."""
    if np.all(np.isfinite(residual)):
        size = f"{np.max(np.abs(residual)):.3g}"
        state = cutoff(core, point, SATURATION_UT * point["ut"], f"under {SATURATION_UT:g} UT")
    else:
        size = "not finite"
        state = cutoff(core, point) or validity(core, point)
    cause = f"no convergence ({message}), residual {size} at the last vector"
    return f"{cause}, where {state}" if state else cause


def solve_point(core, temp_k, start=None, vds_term=True):
    equations = (plain_equations if core.kind == "plain" else modified_equations)(core, temp_k, vds_term)
    x0 = analytic_start(core, temp_k) if start is None else np.asarray(start, float)
    with np.errstate(all="ignore"):
        result = root(equations, x0, method="hybr", options={"xtol": 1e-13, "maxfev": 4000})
        residual = equations(result.x)
        point = operating_point(core, temp_k, result.x)
    where = f"{core.kind} core at {temp_k - 273.15:.1f} C: no valid solution"
    if not np.all(np.isfinite(residual)) or np.max(np.abs(residual)) > RESIDUAL:
        raise SolverError(f"{where}, {stall(core, point, residual, ' '.join(result.message.split()))}")
    reason = validity(core, point)
    if reason:
        raise SolverError(f"{where}, {reason}")
    point["x"] = result.x
    return point


@dataclass
class Sweep:
    temp_c: np.ndarray
    points: list
    # (first C, last C, cause at the first one the continuation reached) of each run of failed temperatures
    failed: list = field(default_factory=list)

    def __getitem__(self, name):
        return np.array([point[name] for point in self.points])

    def at(self, temp_c):
        index = int(np.argmin(np.abs(self.temp_c - temp_c)))
        if abs(self.temp_c[index] - temp_c) > 1e-9:
            raise SolverError(f"the sweep has no point at {temp_c:g} C")
        return self.points[index]

    def flagged(self):
        return [float(t) for t, point in zip(self.temp_c, self.points) if point["flag"]]

    def describe(self, kind):
        parts = [f"{kind} core solved from {self.temp_c[0]:g} to {self.temp_c[-1]:g} C"]
        for low, high, cause in self.failed:
            span = f"at {low:g} C" if low == high else f"from {low:g} to {high:g} C"
            parts.append(f"no solution {span}: {cause}")
        return "; ".join(parts)


def sweep(core, low_c, high_c, vds_term=True, step=STEP_C, partial=False):
    """Continuation in temperature from 27 C outward, both ways.

    A temperature with no solution is passed over, and the next one starts from the last solved point,
    so every temperature of the range is tried. Any failure raises SolverError with the solved part in
    its partial, or with partial set the Sweep comes back with its failed ranges. A core with no solution
    at 27 C has nothing to continue from and always raises.
    """
    if not low_c <= T0_C <= high_c:
        raise SolverError(f"the range {low_c:g} to {high_c:g} C does not hold 27 C")
    up = np.arange(T0_C, high_c + step / 2, step)
    down = np.arange(T0_C - step, low_c - step / 2, -step)
    first = solve_point(core, T0, vds_term=vds_term)
    solved = {float(T0_C): first}
    failed = []
    for temps in (up[1:], down):
        previous = first["x"]
        run = None
        for temp_c in temps:
            try:
                point = solve_point(core, kelvin(temp_c), previous, vds_term)
            except SolverError as error:
                if run is None:
                    run = [float(temp_c), float(temp_c), str(error)]
                    failed.append(run)
                run[1] = float(temp_c)
                continue
            run = None
            solved[float(temp_c)] = point
            previous = point["x"]
    order = sorted(solved)
    result = Sweep(np.array(order), [solved[t] for t in order],
                   sorted((min(low, high), max(low, high), cause) for low, high, cause in failed))
    if result.failed and not partial:
        raise SolverError(result.describe(core.kind), result)
    return result


# Figures of a solved core

def extremum(temp_c, vref):
    """Temperature of the TC null, the extremum of VREF, refined by a parabola over five points each side.

    The global maximum is taken when it lies inside the range, else the global minimum. When both lie
    inside, the one nearer 27 C is the null. Global extrema keep the last-digit noise of a simulated
    curve from posing as a null. A monotonic curve has its null beyond one end, and the end where VREF
    is flatter is returned.
    """
    temp_c = np.asarray(temp_c, float)
    vref = np.asarray(vref, float)
    if len(temp_c) < 3 or len(temp_c) != len(vref) or not np.all(np.isfinite(vref)):
        raise SolverError("a TC null needs at least three finite points")
    if np.any(np.diff(temp_c) <= 0):
        raise SolverError("temperatures of a TC null must rise")
    inner = [index for index in (int(np.argmax(vref)), int(np.argmin(vref))) if 0 < index < len(vref) - 1]
    if not inner:
        first = abs(vref[1] - vref[0]) / (temp_c[1] - temp_c[0])
        last = abs(vref[-1] - vref[-2]) / (temp_c[-1] - temp_c[-2])
        return float(temp_c[0] if first <= last else temp_c[-1])
    index = min(inner, key=lambda i: abs(temp_c[i] - T0_C))
    low, high = max(0, index - 5), min(len(vref), index + 6)
    t = temp_c[low:high] - temp_c[index]
    a, b, _ = np.polyfit(t, vref[low:high], 2)
    vertex = -b / (2 * a) if a != 0 else 0.0
    return float(temp_c[index] + np.clip(vertex, t[0], t[-1]))


def box_tc_ppm(temp_c, vref):
    vref = np.asarray(vref, float)
    temp_c = np.asarray(temp_c, float)
    at_t0 = float(np.interp(T0_C, temp_c, vref))
    return float((vref.max() - vref.min()) / (at_t0 * (temp_c[-1] - temp_c[0])) * 1e6)


def slope_g(core, vds_term=True):
    """G(T0) of Eq. 4, dVGS1/dT along the solved bias at 27 C."""
    result = sweep(core, T0_C - 1.0, T0_C + 1.0, vds_term)
    return float((result.points[2]["vgs1"] - result.points[0]["vgs1"]) / 2.0)


def beta_eq11(core, point):
    """(v1 - v2) / vref from Eq. 11 with the solved gm of M1 and M2 and n = 1 + gmb/gm of M1."""
    temp_k = kelvin(point["temp_c"])
    dev = core.input
    gm1 = point["current"] * dev.gm_over_id(temp_k, point["vgs1"], point["vds1"], point["v1"])
    gm2 = point["current"] * dev.gm_over_id(temp_k, point["vgs2"], point["vds2"], point["vs2"])
    n = 1 + dev.gmb_over_gm(temp_k, point["vgs1"], point["vds1"], point["v1"])
    r, rt = core.r(temp_k), core.rt(temp_k)
    return (gm1 * r - gm2 * r + gm1 * gm2 * r * rt * n) / ((1 + gm1 * n * r) * (1 + gm2 * n * (r + rt)))


def beta_eq12(g_slope, n, units):
    x = -g_slope / fit.K_OVER_Q
    return (x / n) / (1 + x) * math.log(units) / (1 + x + math.log(units))


def line_sensitivity(core, vdd_lo, vdd_hi, points=5, vds_term=True):
    """(max - min) of VREF over the supply span, divided by the span, at 27 C (V/V)."""
    values = []
    start = None
    for vdd in np.linspace(vdd_lo, vdd_hi, points):
        moved = Core(**{**core.__dict__, "vdd": float(vdd)})
        point = solve_point(moved, T0, start, vds_term)
        start = point["x"]
        values.append(point["vref"])
    return (max(values) - min(values)) / (vdd_hi - vdd_lo)


def summary(core, vdd_lo=None, vdd_hi=None):
    """Solved figures of one core over both ranges, with and without the VDS term."""
    figures = {}
    for vds_term in (True, False):
        tag = "vds" if vds_term else "ideal"
        for name, (low, high) in RANGES.items():
            result = sweep(core, low, high, vds_term)
            vref = result["vref"]
            null_c = extremum(result.temp_c, vref)
            figures[f"{tag}_{name}"] = {
                "sweep": result,
                "null_c": null_c,
                "null_inside": low < null_c < high,
                "tc_ppm": box_tc_ppm(result.temp_c, vref),
                "flagged_c": result.flagged(),
                "vref_max": float(vref.max()),
                "vref_min": float(vref.min()),
            }
    point = figures["vds_spec"]["sweep"].at(T0_C)
    figures["point"] = point
    if core.kind == "modified":
        figures["g_v_per_k"] = slope_g(core)
        figures["beta11"] = beta_eq11(core, point)
        figures["beta12"] = beta_eq12(figures["g_v_per_k"], core.input.n, core.units)
        if vdd_lo is not None:
            figures["line_v_per_v"] = line_sensitivity(core, vdd_lo, vdd_hi)
    return figures


# RT and R of a core

def build_core(kind, units, input_device, cascode, gate_shift, rt0, r0, tc, vdd):
    return Core(kind, units, input_device, scaled(r0, tc), scaled(rt0, tc), vdd,
                cascode if kind == "modified" else None, gate_shift)


def size_core(kind, units, input_device, cascode, gate_shift, tc, current, vdd, vds_term):
    """RT for the branch current at 27 C and R for a zero first derivative of VREF there."""
    ut0 = thermal_voltage(T0)
    factor = input_device.n if kind == "plain" else input_device.n / input_device.nb
    rt_start = factor * ut0 * math.log(units) / current

    def residual(x):
        rt0, r0 = math.exp(x[0]), math.exp(x[1])
        core = build_core(kind, units, input_device, cascode, gate_shift, rt0, r0, tc, vdd)
        try:
            result = sweep(core, T0_C - 1.0, T0_C + 1.0, vds_term)
        except SolverError as error:
            raise SolverError(f"at RT = {rt0:.4g} ohm and R = {r0:.4g} ohm, {error}") from error
        centre = result.points[1]
        slope = (result.points[2]["vref"] - result.points[0]["vref"]) / 2.0
        return np.array([math.log(centre["current"] / current), slope / 1e-4])

    # starts, keeping why each one failed
    best = None
    causes = []
    for ratio in (5.0, 3.0, 8.0, 12.0):
        try:
            result = root(residual, np.log([rt_start, ratio * rt_start]), method="hybr",
                          options={"xtol": 1e-12, "maxfev": 400})
        except SolverError as error:
            causes.append(f"from R = {ratio:g} RT, {error}")
            continue
        if result.success and np.max(np.abs(result.fun)) < 1e-7:
            best = result
            break
        causes.append(f"from R = {ratio:g} RT, residual {np.max(np.abs(result.fun)):.3g} "
                      f"({' '.join(result.message.split())})")
    if best is None:
        raise SolverError(f"{kind} core, N = {units}: no RT and R give {current * 1e6:.3g} uA "
                          f"and a TC null at 27 C ({'; '.join(causes)})")
    rt0, r0 = np.exp(best.x)
    return float(rt0), float(r0)


def quantize(rt0, r0, entry, rt_units=None):
    """Whole segments for RT and R, the fewest RT segments whose R/RT lies within 0.5 %, and their length.

    With rt_units, that count of RT segments and the nearest whole count for R.
    """
    ratio = r0 / rt0
    choices = []
    for rt_units in ([rt_units] if rt_units else range(1, MAX_RT_UNITS + 1)):
        r_units = max(1, round(ratio * rt_units))
        choices.append((abs(r_units / rt_units / ratio - 1), rt_units, r_units))
    good = [choice for choice in choices if choice[0] <= RATIO_TOLERANCE]
    error, rt_units, r_units = good[0] if good else min(choices)
    length = fit.segment_length(entry, rt0 / rt_units, T0)
    length = round(length / LENGTH_GRID_UM) * LENGTH_GRID_UM
    if length <= 0:
        raise SolverError(f"segment length {length:g} um for RT = {rt0:.4g} ohm")
    return {"rt_units": rt_units, "r_units": r_units, "l": round(length, 3), "ratio_error": error}


def segmented_core(kind, units, input_device, cascode, gate_shift, entry, segments, vdd):
    unit = lambda temp_k: fit.resistance(entry, segments["l"], temp_k)
    return Core(kind, units, input_device, lambda t: segments["r_units"] * unit(t),
                lambda t: segments["rt_units"] * unit(t), vdd,
                cascode if kind == "modified" else None, gate_shift)
