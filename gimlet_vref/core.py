"""Kirchhoff solver of the Kuijk core on the fitted device model, and the sizing built on it.

Two networks of "A Low-Power CMOS Bandgap Voltage Reference for Supply Voltages Down to 0.5 V"
are solved with an ideal amplifier (V1 = V2): the plain diode-connected core of Figure 1b and the
modified core of Figure 3a with a cascode in each drain. Every temperature is solved by continuation
from 27 C, and a temperature with no valid solution stops the run with SolverError.
"""
import argparse
import math
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import root

from gimlet_vref import design as designs
from gimlet_vref import fit, kits

K_OVER_Q = fit.K_OVER_Q
T0 = fit.T0
T0_C = T0 - 273.15
COMMAND = "python -m gimlet_vref.core"
RANGES = {"paper": (0.0, 80.0), "spec": (-20.0, 85.0)}
UNITS = range(2, 9)
SATURATION_UT = 4.0
STEP_C = 1.0
RESIDUAL = 1e-9
RATIO_TOLERANCE = 0.005
MAX_RT_UNITS = 8
LENGTH_GRID_UM = 0.05
PAPER_BETA = (0.05, 0.15)
PREFIX = "sky130_fd_pr__"
LAID_OUT = ("sky130",)

# Mismatch sizing. A sample's mismatch is a threshold shift (V) or a current-factor error of M1 and M2,
# a threshold shift of each cascode, and the relative error of each resistor; the modified core alone
# takes it.
SPREAD_BOUND = 0.005
IC_MAX = 0.1
GAIN_STEPS = {"m1_vth": 1e-3, "m2_vth": 1e-3, "m1_beta": 1e-2, "m2_beta": 1e-2, "c1_vth": 1e-3, "c2_vth": 1e-3,
              "r1": 1e-3, "r2": 1e-3, "rt": 1e-3}
RESISTOR_TERMS = ("r1", "r2", "rt")
CONTRIBUTOR_NAMES = {"m1_vth": "M1 threshold", "m2_vth": "M2 threshold", "m1_beta": "M1 current factor",
                     "m2_beta": "M2 current factor", "c1_vth": "C1 threshold", "c2_vth": "C2 threshold",
                     "r1": "R1", "r2": "R2", "rt": "RT"}


class SolverError(Exception):
    pass


def thermal_voltage(temp_k):
    return K_OVER_Q * temp_k


def kelvin(temp_c):
    return temp_c + 273.15


# Devices and networks

class Device:
    """One nMOS unit of the core fit: n, n_vsb, nb, Vth, sigma and ln IS at each fitted temperature.

    Between the fitted temperatures each is a quadratic in T, the least-squares one through them.
    """

    def __init__(self, label, temps_k, table, w_ratio=1.0):
        self.label = label
        self.temps_k = np.asarray(temps_k, float)
        self.table = np.asarray(table, float)
        if self.table.shape != (len(self.temps_k), 6) or not np.all(np.isfinite(self.table)):
            raise SolverError(f"{label}: the core fit needs n, n_vsb, nb, Vth, sigma and IS at each temperature")
        self.table[:, 5] += math.log(w_ratio)
        degree = min(4, len(self.temps_k) - 1)
        self.coefficients = [np.polyfit(self.temps_k - T0, self.table[:, column], degree) for column in range(6)]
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
        columns.append([math.log(value) for value in entry["specific_current_a"]])
        table = np.array(columns, float).T
        ratio = w / float(entry["w_um"])
    except (KeyError, TypeError, ValueError) as error:
        raise SolverError(f"fit of {name} L = {l:g} um lacks its core fit or holds a value that is not a number "
                          f"({error})") from error
    if table.shape[0] != len(temps):
        raise SolverError(f"fit of {name} L = {l:g} um has {table.shape[0]} core rows for {len(temps)} temperatures")
    return Device(f"{name} {w:g}/{l:g}", temps, table, ratio)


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
        lines = [core.input.log_current(temp_k, vref - v1 - dvth1, d1 - v1, v1, vds_term) + beta1 - log_i,
                 core.input.log_current(temp_k, vref - vs2 - dvth2, d2 - vs2, vs2, vds_term) + beta2 - log_i2]
        if core.cascode is not None:
            gate = vref + core.gate_shift
            lines += [core.cascode.log_current(temp_k, gate - d1 - dvth_c1, core.vdd - d1, d1, vds_term) - log_i,
                      core.cascode.log_current(temp_k, gate - d2 - dvth_c2, core.vdd - d2, d2, vds_term)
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
    n, n_vsb, nb, vth, sigma, log_is = dev.at(temp_k)
    ut = thermal_voltage(temp_k)
    return vth + (n + n_vsb * vsb) * ut * (log_i - log_is) + (nb - 1.0) * vsb - sigma * vds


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
    nb, sigma = cas.at(temp_k)[2], cas.at(temp_k)[4]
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


def validity(core, point):
    """Why a converged vector is not an operating point, or None."""
    if not (0.0 < point["vref"] <= core.vdd):
        return f"VREF = {point['vref']:.4g} V lies outside 0 to VDD"
    if not point["current"] > 0.0:
        return "no branch current"
    for name in ("vds1", "vds2", "cascode_vds"):
        if not point[name] > 0.0:
            return f"{name} = {point[name]:.4g} V"
    return None


def solve_point(core, temp_k, start=None, vds_term=True):
    equations = (plain_equations if core.kind == "plain" else modified_equations)(core, temp_k, vds_term)
    x0 = analytic_start(core, temp_k) if start is None else np.asarray(start, float)
    with np.errstate(all="ignore"):
        result = root(equations, x0, method="hybr", options={"xtol": 1e-13, "maxfev": 4000})
        residual = equations(result.x)
    where = f"{core.kind} core at {temp_k - 273.15:.1f} C"
    if not np.all(np.isfinite(residual)) or np.max(np.abs(residual)) > RESIDUAL:
        raise SolverError(f"{where}: no valid solution ({result.message.strip()})")
    point = operating_point(core, temp_k, result.x)
    reason = validity(core, point)
    if reason:
        raise SolverError(f"{where}: no valid solution ({reason})")
    point["x"] = result.x
    return point


@dataclass
class Sweep:
    temp_c: np.ndarray
    points: list

    def __getitem__(self, name):
        return np.array([point[name] for point in self.points])

    def at(self, temp_c):
        index = int(np.argmin(np.abs(self.temp_c - temp_c)))
        if abs(self.temp_c[index] - temp_c) > 1e-9:
            raise SolverError(f"the sweep has no point at {temp_c:g} C")
        return self.points[index]

    def flagged(self):
        return [float(t) for t, point in zip(self.temp_c, self.points) if point["flag"]]


def sweep(core, low_c, high_c, vds_term=True, step=STEP_C):
    """Continuation in temperature from 27 C outward, both ways."""
    if not low_c <= T0_C <= high_c:
        raise SolverError(f"the range {low_c:g} to {high_c:g} C does not hold 27 C")
    up = np.arange(T0_C, high_c + step / 2, step)
    down = np.arange(T0_C - step, low_c - step / 2, -step)
    first = solve_point(core, T0, vds_term=vds_term)
    solved = {float(T0_C): first}
    for temps in (up[1:], down):
        previous = first["x"]
        for temp_c in temps:
            point = solve_point(core, kelvin(temp_c), previous, vds_term)
            solved[float(temp_c)] = point
            previous = point["x"]
    order = sorted(solved)
    return Sweep(np.array(order), [solved[t] for t in order])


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
    x = -g_slope / K_OVER_Q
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


# Sizing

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
        result = sweep(core, T0_C - 1.0, T0_C + 1.0, vds_term)
        centre = result.points[1]
        slope = (result.points[2]["vref"] - result.points[0]["vref"]) / 2.0
        return np.array([math.log(centre["current"] / current), slope / 1e-4])

    best = None
    for ratio in (5.0, 3.0, 8.0, 12.0):
        try:
            result = root(residual, np.log([rt_start, ratio * rt_start]), method="hybr",
                          options={"xtol": 1e-12, "maxfev": 400})
        except SolverError:
            continue
        if result.success and np.max(np.abs(result.fun)) < 1e-7:
            best = result
            break
    if best is None:
        raise SolverError(f"{kind} core, N = {units}: no RT and R give {current * 1e6:.3g} uA "
                          f"and a TC null at 27 C")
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


# Mismatch

def offset_gains(core, start=None):
    """dVREF/d(each mismatch term) of the modified core at 27 C, by central differences of the solved core."""
    base = solve_point(core, T0, start)
    gains = {}
    for key, step in GAIN_STEPS.items():
        values = []
        for sign in (1, -1):
            shifted = Core(**{**core.__dict__, "mismatch": {key: sign * step}})
            values.append(solve_point(shifted, T0, base["x"])["vref"])
        gains[key] = (values[0] - values[1]) / (2 * step)
    return gains, base


def matching(fits, input_model, cascode_model, resistor_model):
    """Pelgrom coefficients of the input device, the cascode and the resistor, pair convention:
    sigma(difference of two equal devices) = A / sqrt(W L)."""
    try:
        mos = fit.matching_fit(fits, input_model.removeprefix(PREFIX))
        cascode = fit.matching_fit(fits, cascode_model.removeprefix(PREFIX))
        res = fit.matching_fit(fits, resistor_model.removeprefix(PREFIX))
        coefficients = {"avt_v_um": float(mos["avt_mv_um"]) * 1e-3,
                        "abeta_um": float(mos["abeta_pct_um"]) * 1e-2,
                        "avt_cascode_v_um": float(cascode["avt_mv_um"]) * 1e-3,
                        "ar_um": float(res["ar_pct_um"]) * 1e-2}
    except fit.FitError as error:
        raise SolverError(str(error)) from error
    except (KeyError, TypeError, ValueError) as error:
        raise SolverError(f"matching coefficients: {error}") from error
    for name, value in coefficients.items():
        if not math.isfinite(value) or value < 0:
            raise SolverError(f"matching coefficient {name} = {value!r} is not a finite, non-negative number")
    return coefficients


def single_sigma(coefficient, area_um2):
    """Sigma of one device from a pair coefficient."""
    if not area_um2 > 0:
        raise SolverError(f"a device area of {area_um2!r} um2 has no mismatch")
    return coefficient / math.sqrt(2 * area_um2)


def parameter_sigmas(coefficients, units, w, l, cascode_area, resistor_areas):
    """Sigma of each mismatch term: M1 and C1 are one unit, M2 and C2 are N units, each resistor its drawn body area."""
    unit = w * l
    sigmas = {"m1_vth": single_sigma(coefficients["avt_v_um"], unit),
              "m2_vth": single_sigma(coefficients["avt_v_um"], units * unit),
              "m1_beta": single_sigma(coefficients["abeta_um"], unit),
              "m2_beta": single_sigma(coefficients["abeta_um"], units * unit),
              "c1_vth": single_sigma(coefficients["avt_cascode_v_um"], cascode_area),
              "c2_vth": single_sigma(coefficients["avt_cascode_v_um"], units * cascode_area)}
    for name in RESISTOR_TERMS:
        sigmas[name] = single_sigma(coefficients["ar_um"], resistor_areas[name])
    return sigmas


def spread(gains, sigmas, vref):
    """Each term's share of sigma(VREF), largest first, and the total as a fraction of VREF."""
    if set(gains) != set(sigmas):
        raise SolverError(f"offset gains of {sorted(gains)} do not match sigmas of {sorted(sigmas)}")
    parts = [{"name": name, "gain": gains[name], "sigma": sigmas[name], "volts": abs(gains[name] * sigmas[name])}
             for name in gains]
    parts.sort(key=lambda part: part["volts"], reverse=True)
    total = math.sqrt(sum(part["volts"] ** 2 for part in parts))
    return {"parts": parts, "sigma_v": total, "fraction": total / vref}


def resistor_areas(entry, width, r_ohm, rt_ohm, segments=None):
    """Drawn body area of R1, R2 and RT: whole segments, or one continuous length before rounding."""
    if segments is not None:
        per_segment = width * segments["l"]
        area_r, area_rt = segments["r_units"] * per_segment, segments["rt_units"] * per_segment
    else:
        area_r = width * float(fit.segment_length(entry, r_ohm, T0))
        area_rt = width * float(fit.segment_length(entry, rt_ohm, T0))
    return {"r1": area_r, "r2": area_r, "rt": area_rt}


def cascode_area(model):
    cascode = model.targets["core"]["cascode"]
    return float(cascode["w"]) * float(cascode["l"])


def inversion_coefficient(point, dev):
    """ID / IS of M1 at 27 C, IS being the fitted specific current of the unit."""
    return point["current"] / math.exp(dev.at(T0)[5])


def design_dict(model, units, w, l, segments):
    core = model.targets["core"]
    return {"kit": model.kit,
            "core": {"n": units,
                     "input": {**core["input"], "w": w, "l": l},
                     "cascode": dict(core["cascode"]),
                     "resistor": {**core["resistor"], "l": segments["l"], "rt_units": segments["rt_units"],
                                  "r_units": segments["r_units"]}}}


def cell_area(model, units, w, l, segments):
    """Area of the drawn core cell, or None for a kit without a layout."""
    if model.kit not in LAID_OUT:
        return None
    from gimlet_vref.layout import core as layout
    try:
        return layout.area_um2(design_dict(model, units, w, l, segments))
    except layout.LayoutError as error:
        raise SolverError(f"N = {units}, W/L = {w:g}/{l:g}: {error}") from error


def unit_spread(model, units, w, l, coefficients):
    """Size RT and R for one N and unit, and predict its spread on continuous resistors."""
    dev = device(model.fits, model.targets["core"]["input"]["model"], w, l)
    rt0, r0 = size_core("modified", units, dev, model.cascode, model.gate_shift, model.tc, model.current,
                        model.vdd, True)
    network = build_core("modified", units, dev, model.cascode, model.gate_shift, rt0, r0, model.tc, model.vdd)
    gains, point = offset_gains(network)
    width = float(model.targets["core"]["resistor"]["w"])
    sigmas = parameter_sigmas(coefficients, units, w, l, cascode_area(model),
                              resistor_areas(model.resistor, width, r0, rt0))
    return {"rt_ohm": rt0, "r_ohm": r0, "point": point, "device": dev,
            "spread": spread(gains, sigmas, point["vref"])}


def grid_up(value, step):
    return math.ceil(value / step - 1e-9) * step


def size_unit(model, units, length, coefficients):
    """The narrowest unit of one length that meets the aimed spread at N, or the reason there is none.

    The resistors' share does not depend on W. The first W takes every device term as falling with
    1/sqrt(W), though the cascodes' terms stay, so it errs low, and grid steps up from it find the
    narrowest that meets the aim.
    """
    spread_targets = model.targets["core"]["spread"]
    aim = float(spread_targets["sigma_pct"]) / 100
    w_min, w_max, w_step = (float(spread_targets[key]) for key in ("w_min", "w_max", "w_step"))
    first = unit_spread(model, units, w_min, length, coefficients)
    need = aim * first["point"]["vref"]
    parts = first["spread"]["parts"]
    resistors = math.sqrt(sum(part["volts"] ** 2 for part in parts if part["name"] in RESISTOR_TERMS))
    devices = math.sqrt(sum(part["volts"] ** 2 for part in parts if part["name"] not in RESISTOR_TERMS))
    row = {"n": units, "l": length, "resistor_fraction": resistors / first["point"]["vref"]}
    if resistors >= need:
        return {**row, "w": None, "reason": f"the resistors alone give {resistors / need * aim * 100:.3f} %"}
    width = max(w_min, grid_up(w_min * devices ** 2 / (need ** 2 - resistors ** 2), w_step))
    while width <= w_max + 1e-9:
        result = first if width == w_min else unit_spread(model, units, width, length, coefficients)
        if result["spread"]["fraction"] <= aim:
            ic = inversion_coefficient(result["point"], result["device"])
            row.update({"w": width, "result": result, "ic": ic, "fraction": result["spread"]["fraction"]})
            if ic > IC_MAX:
                return {**row, "reason": f"inversion coefficient {ic:.3f} over {IC_MAX:g}"}
            return {**row, "reason": None}
        width = round(width + w_step, 6)
    return {**row, "w": None, "reason": f"W over {w_max:g} um"}


def size_for_spread(model):
    """Every N from 2 to 8 and every candidate length; the placed design of least area that meets the spread."""
    core = model.targets["core"]
    coefficients = matching(model.fits, core["input"]["model"], core["cascode"]["model"], core["resistor"]["model"])
    budget = float(core["spread"]["area_um2"])
    rows = []
    for units in UNITS:
        for length in core["spread"]["lengths"]:
            row = size_unit(model, units, float(length), coefficients)
            if row["reason"] is None and units % 2:
                row["reason"] = "odd N has no common-centroid row"
            elif row["reason"] is None:
                result = row["result"]
                segments, area = place(model, units, row["w"], row["l"], result["rt_ohm"], result["r_ohm"])
                row.update({"segments": segments, "area": area})
                if area is None:
                    row["reason"] = "no layout for this kit"
                elif area > budget:
                    row["reason"] = f"area over {budget:g} um2"
            rows.append(row)
    placed = [row for row in rows if row["reason"] is None]
    if not placed:
        reasons = "; ".join(f"N = {row['n']}, L = {row['l']:g}: {row['reason']}" for row in rows)
        raise SolverError(f"no N from 2 to 8 meets {float(core['spread']['sigma_pct']):g} % within "
                          f"{budget:g} um2 ({reasons})")
    best = min(placed, key=lambda row: (row["area"], row["n"], row["l"]))
    return {"rows": rows, "best": best, "coefficients": coefficients}


def place(model, units, w, l, rt0, r0):
    """Whole segments for RT and R: of the roundings within the ratio tolerance, or else of those nearest the
    solved ratio, the one of least cell area."""
    roundings = [quantize(rt0, r0, model.resistor, rt_units) for rt_units in range(1, MAX_RT_UNITS + 1)]
    nearest = min(segments["ratio_error"] for segments in roundings)
    choices = [segments for segments in roundings
               if segments["ratio_error"] <= max(RATIO_TOLERANCE, nearest * (1 + 1e-9))]
    scored = [(cell_area(model, units, w, l, segments), segments) for segments in choices]
    if any(area is None for area, _ in scored):
        return choices[0], None
    area, segments = min(scored, key=lambda item: (item[0], item[1]["rt_units"]))
    return segments, area


# Targets and fits of a kit

def load_targets(kit, root=designs.ROOT):
    kits.check(kit)
    path = Path(root) / "designs" / f"{kit}.targets.toml"
    if not path.is_file():
        raise SolverError(f"no targets for kit {kit!r} at {path}")
    try:
        targets = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SolverError(f"{path}: {error}") from error
    core = targets.get("core", {})
    picked = "spread" in core
    if picked:
        check_spread_targets(path, core)
    try:
        current = float(core["branch_current_ua"]) * 1e-6
        vdd = float(core["vdd_v"])
        str(core["input"]["model"])
        if not picked:
            units = core["n"]
            float(core["input"]["w"]), float(core["input"]["l"])
        float(core["cascode"]["w"]), float(core["cascode"]["l"]), str(core["cascode"]["model"])
        str(core["resistor"]["model"]), float(core["resistor"]["w"])
        gate = core["cascode"]["gate"]
    except (KeyError, TypeError, ValueError) as error:
        raise SolverError(f"{path}: a target is missing or not a number ({error})") from error
    if not picked and (not isinstance(units, int) or units not in UNITS):
        raise SolverError(f"{path}: core.n must be a whole number from 2 to 8, got {units!r}")
    if targets.get("kit") != kit:
        raise SolverError(f"{path}: kit is {targets.get('kit')!r}, expected {kit!r}")
    if not current > 0 or not vdd > 0:
        raise SolverError(f"{path}: branch current and supply must be positive")
    if gate not in ("VREF", "VCAS"):
        raise SolverError(f"{path}: cascode gate must be VREF or VCAS, got {gate!r}")
    if gate == "VCAS" and "gate_shift_v" not in core["cascode"]:
        raise SolverError(f"{path}: a cascode gate at VCAS needs gate_shift_v")
    return targets


def check_spread_targets(path, core):
    spread = core["spread"]
    try:
        aim = float(spread["sigma_pct"]) / 100
        budget = float(spread["area_um2"])
        lengths = [float(length) for length in spread["lengths"]]
        w_min, w_max, w_step = (float(spread[key]) for key in ("w_min", "w_max", "w_step"))
    except (KeyError, TypeError, ValueError) as error:
        raise SolverError(f"{path}: [core.spread] needs sigma_pct, area_um2, lengths, w_min, w_max and w_step "
                          f"as numbers ({error})") from error
    if "n" in core or "w" in core.get("input", {}) or "l" in core.get("input", {}):
        raise SolverError(f"{path}: with [core.spread] the sizing picks N, W and L, so the targets must not set them")
    if not 0 < aim <= SPREAD_BOUND:
        raise SolverError(f"{path}: core.spread.sigma_pct must lie above 0 and at most {SPREAD_BOUND * 100:g}, "
                          f"got {aim * 100:g}")
    if not budget > 0 or not lengths or min(lengths) <= 0 or not 0 < w_min <= w_max or not w_step > 0:
        raise SolverError(f"{path}: core.spread needs a positive area, lengths and 0 < w_min <= w_max, w_step > 0")


class Kit:
    """Fitted devices and resistor of one kit at its targets."""

    def __init__(self, kit, fits_path=None, root=designs.ROOT):
        self.kit = kit
        self.targets = load_targets(kit, root)
        core = self.targets["core"]
        try:
            self.fits = fit.load(kit, fits_path or Path(root) / "fits" / f"{kit}.toml")
        except fit.FitError as error:
            raise SolverError(str(error)) from error
        if "spread" in core:
            # the unit is picked later; every candidate length must have its fit now
            self.input = None
            for length in core["spread"]["lengths"]:
                device(self.fits, core["input"]["model"], float(core["spread"]["w_min"]), float(length))
        else:
            self.input = device(self.fits, core["input"]["model"], core["input"]["w"], core["input"]["l"])
        self.cascode = device(self.fits, core["cascode"]["model"], core["cascode"]["w"], core["cascode"]["l"])
        try:
            self.resistor = fit.resistor_fit(self.fits, core["resistor"]["model"].removeprefix(PREFIX))
        except fit.FitError as error:
            raise SolverError(str(error)) from error
        self.gate_shift = float(core["cascode"].get("gate_shift_v", 0.0)) if core["cascode"]["gate"] == "VCAS" else 0.0
        self.current = float(core["branch_current_ua"]) * 1e-6
        self.vdd = float(core["vdd_v"])
        self.units = core.get("n")
        try:
            self.tc = resistor_tc(self.resistor, 50.0)
        except fit.FitError as error:
            raise SolverError(str(error)) from error

    def size(self, kind, units=None, vds_term=None):
        """Continuous RT and R. The plain core is sized in the ideal case of Figure 1b, without the VDS term."""
        units = units or self.units
        if vds_term is None:
            vds_term = kind == "modified"
        return size_core(kind, units, self.input, self.cascode, self.gate_shift, self.tc,
                         self.current, self.vdd, vds_term)

    def core(self, kind, units=None, sized=None):
        units = units or self.units
        rt0, r0 = sized or self.size(kind, units)
        return build_core(kind, units, self.input, self.cascode, self.gate_shift, rt0, r0, self.tc, self.vdd)

    def segmented(self, kind, segments, units=None):
        return segmented_core(kind, units or self.units, self.input, self.cascode, self.gate_shift,
                              self.resistor, segments, self.vdd)

    def choose(self, units, w, l):
        """Take N and the unit W and L that the spread sizing picked."""
        core = self.targets["core"]
        core["n"] = units
        core["input"]["w"] = w
        core["input"]["l"] = l
        self.units = units
        self.input = device(self.fits, core["input"]["model"], w, l)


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


def size_kit(kit, fits_path=None, root=designs.ROOT):
    """The design of a kit from its targets: the table for N from 2 to 8 and the segmented core at its N.

    With a [core.spread] table the sizing first picks N and the unit W and L for the aimed spread.
    """
    started = time.perf_counter()
    model = Kit(kit, fits_path, root)
    matched = None
    if "spread" in model.targets["core"]:
        matched = size_for_spread(model)
        best = matched["best"]
        model.choose(best["n"], best["w"], best["l"])
    table = []
    for units in UNITS:
        rt0, r0 = model.size("modified", units)
        core = model.core("modified", units, (rt0, r0))
        point = solve_point(core, T0)
        g_slope = slope_g(core)
        table.append({"n": units, "rt_ohm": rt0, "r_ohm": r0, "ratio": r0 / rt0, "vref": point["vref"],
                      "current": point["current"], "beta11": beta_eq11(core, point),
                      "beta12": beta_eq12(g_slope, core.input.n, units), "g_v_per_k": g_slope})
    chosen = next(row for row in table if row["n"] == model.units)
    if matched:
        segments = matched["best"]["segments"]
    else:
        segments = quantize(chosen["rt_ohm"], chosen["r_ohm"], model.resistor)
    final = model.segmented("modified", segments)
    figures = summary(final)
    sizing = {"kit": kit, "model": model, "table": table, "chosen": chosen, "segments": segments,
              "core": final, "figures": figures}
    if matched:
        core = model.targets["core"]
        gains, point = offset_gains(final)
        width = float(core["resistor"]["w"])
        sigmas = parameter_sigmas(matched["coefficients"], model.units, core["input"]["w"], core["input"]["l"],
                                  cascode_area(model), resistor_areas(model.resistor, width, None, None, segments))
        sizing.update({"matched": matched, "spread": spread(gains, sigmas, point["vref"]),
                       "ic": inversion_coefficient(point, model.input), "area": matched["best"]["area"]})
    sizing["seconds"] = time.perf_counter() - started
    return sizing


# Output

def design_toml(sizing):
    model = sizing["model"]
    core = model.targets["core"]
    figures = sizing["figures"]
    point = figures["point"]
    segments = sizing["segments"]
    kit = sizing["kit"]
    cascode = core["cascode"]
    lines = [f"# Generated by `make size` ({COMMAND} {kit}) from designs/{kit}.targets.toml and fits/{kit}.toml; do not edit.",
             f'kit = "{kit}"',
             "",
             "[core]",
             f"n = {model.units}",
             f"target_current_ua = {core['branch_current_ua']:g}",
             f"branch_current_ua = {point['current'] * 1e6:.4f}",
             f"vref_v = {point['vref']:.4f}",
             f"tc_null_c = {figures['vds_spec']['null_c']:.1f}"]
    if "spread" in sizing:
        lines += [f"sigma_vref_pct = {sizing['spread']['fraction'] * 100:.3f}",
                  f"inversion_coefficient = {sizing['ic']:.4f}",
                  f"area_um2 = {sizing['area']:.0f}"]
    lines += ["",
             "[core.input]",
             f'model = "{core["input"]["model"]}"',
             f"w = {float(core['input']['w']):g}",
             f"l = {float(core['input']['l']):g}",
             "",
             "[core.cascode]",
             f'model = "{cascode["model"]}"',
             f"w = {float(cascode['w']):g}",
             f"l = {float(cascode['l']):g}",
             f'gate = "{cascode["gate"]}"']
    if cascode["gate"] == "VCAS":
        lines.append(f"gate_shift_v = {float(cascode['gate_shift_v']):g}")
    lines += ["",
              "[core.resistor]",
              f'model = "{core["resistor"]["model"]}"',
              f"w = {float(core['resistor']['w']):g}",
              f"l = {segments['l']:g}",
              f"rt_units = {segments['rt_units']}",
              f"r_units = {segments['r_units']}",
              ""]
    return "\n".join(lines)


def report(sizing):
    figures = sizing["figures"]
    point = figures["point"]
    segments = sizing["segments"]
    lines = [f"{sizing['kit']}: modified core sized at {sizing['model'].current * 1e6:g} uA a branch, "
             f"TC null at 27 C, in {sizing['seconds']:.2f} s",
             "",
             f"{'N':>2} {'RT kohm':>9} {'R kohm':>9} {'R/RT':>6} {'VREF V':>8} {'beta 11':>8} {'beta 12':>8}  paper"]
    for row in sizing["table"]:
        lines.append(f"{row['n']:>2} {row['rt_ohm'] / 1e3:>9.1f} {row['r_ohm'] / 1e3:>9.1f} {row['ratio']:>6.3f} "
                     f"{row['vref']:>8.4f} {row['beta11']:>8.4f} {row['beta12']:>8.4f}  "
                     f"{PAPER_BETA[0]:g} to {PAPER_BETA[1]:g}")
    lines += ["",
              f"segments: RT = {segments['rt_units']} and R = {segments['r_units']} of l = {segments['l']:g} um "
              f"(R/RT off by {segments['ratio_error'] * 100:.2f} %)",
              f"segmented core at 27 C: VREF = {point['vref']:.4f} V, I = {point['current'] * 1e6:.4f} uA, "
              f"TC null {figures['vds_spec']['null_c']:.1f} C, "
              f"box TC {figures['vds_spec']['tc_ppm']:.1f} ppm/C over -20 to 85 C",
              f"M1 and M2 below {SATURATION_UT:g} UT at: "
              f"{', '.join(f'{t:g}' for t in figures['vds_spec']['flagged_c']) or 'no temperature'}"]
    if "spread" in sizing:
        lines += ["", *spread_report(sizing)]
    return "\n".join(lines)


def tradeoff_rows(matched):
    """The trade-off table: N and L against the unit, the predicted spread and the cell area."""
    rows = []
    for row in matched["rows"]:
        unit = f"{row['w']:g}/{row['l']:g}" if row.get("w") else f"-/{row['l']:g}"
        area_unit = f"{row['w'] * row['l']:g}" if row.get("w") else "-"
        fraction = f"{row['fraction'] * 100:.3f}" if "fraction" in row else "-"
        ic = f"{row['ic']:.3f}" if "ic" in row else "-"
        area = f"{row['area']:.0f}" if row.get("area") is not None else "-"
        chosen = row is matched["best"]
        rows.append((row["n"], unit, area_unit, ic, f"{row['resistor_fraction'] * 100:.3f}", fraction, area,
                     "chosen" if chosen else (row["reason"] or "")))
    return rows


TRADEOFF_HEADER = ("N", "unit W/L (um)", "unit area (um2)", "IC of M1", "resistors (%)", "sigma/mean (%)",
                   "cell area (um2)", "note")


def spread_report(sizing):
    matched = sizing["matched"]
    core = sizing["model"].targets["core"]
    coefficients = matched["coefficients"]
    spread_targets = core["spread"]
    lines = [f"mismatch: AVT {coefficients['avt_v_um'] * 1e3:.2f} mV um, Abeta {coefficients['abeta_um'] * 100:.3f} "
             f"%um, cascode AVT {coefficients['avt_cascode_v_um'] * 1e3:.2f} mV um, "
             f"AR {coefficients['ar_um'] * 100:.2f} %um (pair); aim {float(spread_targets['sigma_pct']):g} % "
             f"sigma/mean, bound {SPREAD_BOUND * 100:g} %, cell area at most {float(spread_targets['area_um2']):g} um2",
             "",
             "  ".join(TRADEOFF_HEADER)]
    lines += ["  ".join(str(cell) for cell in row) for row in tradeoff_rows(matched)]
    result = sizing["spread"]
    lines += ["",
              f"chosen: N = {core['n']}, unit {core['input']['w']:g}/{core['input']['l']:g} um, "
              f"inversion coefficient {sizing['ic']:.3f}, cell area {sizing['area']:.0f} um2",
              f"predicted sigma(VREF) {result['sigma_v'] * 1e3:.3f} mV, {result['fraction'] * 100:.3f} % of VREF:"]
    for part in result["parts"]:
        unit = "mV" if part["name"].endswith("_vth") else "%"
        scale = 1e3 if unit == "mV" else 100
        lines.append(f"  {CONTRIBUTOR_NAMES[part['name']]:<18} sigma {part['sigma'] * scale:7.4f} {unit:<2} "
                     f"gain {part['gain']:8.3f}  {part['volts'] * 1e3:.3f} mV")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="size the modified Kuijk core from the fitted model")
    parser.add_argument("kit")
    parser.add_argument("--out", help="folder of the design file (default designs/)")
    parser.add_argument("--fits", help="fits file (default fits/KIT.toml)")
    args = parser.parse_args(argv)
    try:
        sizing = size_kit(args.kit, args.fits)
    except (SolverError, kits.KitError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    print(report(sizing))
    out = Path(args.out or designs.ROOT / "designs") / f"{args.kit}.toml"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(design_toml(sizing))
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
