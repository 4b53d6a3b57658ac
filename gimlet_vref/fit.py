import math
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from gimlet_vref import kits, spice

K_OVER_Q = 8.617333e-5
T0 = 300.15
TEMPERATURES_C = (-20.0, 0.0, 27.0, 50.0, 85.0)
WINDOW = (1e-3, 1e-1)
EKV_IC1 = 1.0 - math.exp(-1.0)
# The core fit covers the inversion levels of the core's devices; its bound is tighter than Eq. 2's
CORE_WINDOW = (3e-3, 0.3)
CORE_BOUND = 0.3
CORE_NAMES = ("n", "n_vsb", "nb", "nb2", "vth_v", "sigma")
CORE_MODEL = ("ID = IS (F(xf) - F(xr)), F(x) = ln(1 + exp(x / 2))^2, "
              "xf = (VGS - Vth + sigma VDS - (nb - 1) VSB - nb2 VSB^2) / ((n + n_vsb VSB) UT), xr = xf - VDS / UT, "
              "n, n_vsb, nb, nb2, Vth and sigma at each temperature, nb2 = 0 where the plan's body term is linear, "
              "IS = IS0 (T / T0)^(2 + gamma) of the Eq. 2 fit")
CORE_BODY = ("linear", "quadratic")
COMMAND = "python -m gimlet_vref.fit_command"
MODEL = ("ID = IS exp((VGS - Vth + sigma VDS) / (n UT)) exp(-VSB (nb - 1) / (n UT)) (1 - exp(-VDS / UT)), "
         "IS = IS0 (T / T0)^(2 + gamma), Vth = Vth0 + alpha (T - T0)")

# Sweep plans. vds_max is vdd_hi less the source voltage that the device sees in the core.
# The bound is on the worst absolute residual of ln(ID) inside the window, about 12 mV of VGS.
# pMOS loads and cascodes are fitted from VDS = 0.2 V up, because they never sit below it in use.
# Lengths under left_out are swept and fitted for the study page only. Their residuals are over
# the bound, so they stay out of the fits file and do not stop the run.
PLANS = {
    "sky130": {
        "vdd_hi": 1.8,
        "bound": 0.35,
        "devices": [
            {"name": "nfet_01v8_lvt", "model": "sky130_fd_pr__nfet_01v8_lvt", "polarity": "n",
             "w": 10.0, "lengths": (0.5, 1.0, 2.0, 4.0), "plot_length": 1.0, "vgs": (-0.2, 0.9),
             "source_v": 0.23, "vsb": (0.0, 0.2, 0.4), "vds_fit_min": 0.0,
             "core_vds": (0.1, 0.8), "core_body": "quadratic"},
            {"name": "pfet_01v8_lvt", "model": "sky130_fd_pr__pfet_01v8_lvt", "polarity": "p",
             "w": 5.0, "lengths": (1.0, 2.0, 4.0), "left_out": (0.35, 0.5, 8.0), "plot_length": 2.0,
             "vgs": (-0.4, 1.0),
             "source_v": 0.2, "vsb": (0.0, 0.2, 0.4), "vds_fit_min": 0.2},
            # the core's cascode, with its source near 0.65 V
            {"name": "nfet_03v3_nvt", "model": "sky130_fd_pr__nfet_03v3_nvt", "polarity": "n",
             "w": 10.0, "lengths": (0.8,), "left_out": (0.5, 0.6), "plot_length": 0.8, "vgs": (-0.8, 0.6),
             "source_v": 0.65, "vsb": (0.4, 0.6, 0.8), "vds_fit_min": 0.2},
        ],
    },
    "sg13g2": {
        "vdd_hi": 1.5,
        "bound": 0.35,
        "devices": [
            {"name": "sg13_lv_nmos", "model": "sg13_lv_nmos", "polarity": "n",
             "w": 10.0, "lengths": (1.0, 2.0, 4.0, 8.0), "plot_length": 4.0, "vgs": (-0.3, 0.7),
             "source_v": 0.3, "vsb": (0.0, 0.2, 0.4), "vds_fit_min": 0.0,
             "core_vds": (0.1, 0.8), "core_body": "linear"},
            {"name": "sg13_lv_pmos", "model": "sg13_lv_pmos", "polarity": "p",
             "w": 5.0, "lengths": (1.0, 2.0, 4.0, 8.0), "plot_length": 2.0, "vgs": (-0.3, 0.8),
             "source_v": 0.2, "vsb": (0.0, 0.2, 0.4), "vds_fit_min": 0.2},
        ],
    },
}
VGS_STEP = 0.005
VDS_STEP = 0.02

# Resistor plans, swept at the tt corner with 0.1 V across each resistor and its body at 0 V.
# The bound is on the worst relative error of R(l, T) over every length and temperature.
# SKY130 gives about 3e-6, from the field dependence of the xhigh_po body at 5 um, and
# SG13G2 about 2e-8.
RESISTOR_TEMPERATURES_C = tuple(float(t) for t in range(-20, 90, 5))
RESISTOR_V = 0.1
RESISTOR_PLANS = {
    "sky130": {
        "bound": 2e-5,
        "resistors": [
            # the width is part of the cell name and takes no parameter
            {"name": "res_xhigh_po_0p69", "model": "sky130_fd_pr__res_xhigh_po_0p69", "w": 0.69,
             "w_param": False, "lengths": (5.0, 10.0, 20.0, 29.5, 50.0, 75.0, 100.0)},
            {"name": "res_xhigh_po_1p41", "model": "sky130_fd_pr__res_xhigh_po_1p41", "w": 1.41,
             "w_param": False, "lengths": (10.0, 20.0, 30.0, 40.0, 60.0, 80.0, 100.0, 120.0)},
        ],
        "note": "ngspice applies no temperature coefficient to the body of these resistors, because its "
                "value is an expression of the voltage across it (skywater-pdk issue 169). Their tc1 and "
                "tc2 are therefore close to zero here, while the model card gives the body a tc1 of "
                "-2.47e-3 /K. The end term holds the two heads less the 0.0592 um that the model takes "
                "off the drawn length, so it is small and its temperature coefficients are large.",
    },
    "sg13g2": {
        "bound": 1e-6,
        "resistors": [
            {"name": "rppd", "model": "rppd", "w": 0.5, "w_param": True,
             "lengths": (10.0, 20.0, 50.0, 100.0, 200.0, 300.0, 400.0)},
        ],
    },
}
RESISTOR_NAMES = ("r_per_um_ohm", "end_ohm", "tc1", "tc2", "end_tc1", "end_tc2")

# Monte Carlo matching runs, gimlet_vref.matching
MATCHING_MIN_SAMPLES = 200
MATCHING_KEYS = {"mos": ("avt_mv_um", "abeta_pct_um"), "resistor": ("ar_pct_um",)}


class FitError(Exception):
    pass


def plan(kit):
    kits.check(kit)
    if kit not in PLANS:
        raise FitError(f"no sweep plan for kit {kit!r}")
    return PLANS[kit]


def resistor_plan(kit):
    kits.check(kit)
    if kit not in RESISTOR_PLANS:
        raise FitError(f"no resistor plan for kit {kit!r}")
    return RESISTOR_PLANS[kit]


def thermal_voltage(temp_k):
    return K_OVER_Q * np.asarray(temp_k, dtype=float)


def swept_lengths(device):
    return tuple(device["lengths"]) + tuple(device.get("left_out", ()))


def vds_max(kit, device):
    return round(plan(kit)["vdd_hi"] - device["source_v"], 3)


# Sweeps

def instance(index_l, index_b):
    return f"{index_l}{index_b}"


def sweep_deck(kit, device, temp_c):
    """Every length and VSB step of one device at one temperature, VGS swept inside VDS."""
    sign = 1 if device["polarity"] == "n" else -1
    low, high = device["vgs"]
    top = vds_max(kit, device)
    lines = [f"* fit sweep: {device['name']} at {temp_c:g} C",
             *kits.model_lines(kit),
             f".temp {temp_c:g}",
             "vg g 0 dc 0",
             "vd d 0 dc 0"]
    for index_b, vsb in enumerate(device["vsb"]):
        lines.append(f"vb{index_b} b{index_b} 0 dc {-sign * vsb:g}")
    saved = []
    for index_l, length in enumerate(swept_lengths(device)):
        for index_b in range(len(device["vsb"])):
            tag = instance(index_l, index_b)
            lines += [f"vm{tag} d d{tag} 0",
                      f"X{tag} d{tag} g 0 b{index_b} {device['model']} "
                      f"w={kits.size(kit, device['w'])} l={kits.size(kit, length)}"]
            saved.append(f"i(vm{tag})")
    if sign > 0:
        sweep = f"dc vg {low:g} {high:g} {VGS_STEP:g} vd 0 {top:g} {VDS_STEP:g}"
    else:
        sweep = f"dc vg {-low:g} {-high:g} {-VGS_STEP:g} vd 0 {-top:g} {-VDS_STEP:g}"
    lines += [".control", "set num_threads=1", sweep,
              f"write sweep.raw v(g) v(d) {' '.join(saved)}", ".endc", ".end", ""]
    return "\n".join(lines)


def sweep_points(traces, device, index_l, index_b, temp_c):
    """Drain current magnitude against VGS, VDS and VSB for one instance of a sweep."""
    sign = 1.0 if device["polarity"] == "n" else -1.0
    key = f"i(vm{instance(index_l, index_b)})"
    for needed in ("v(g)", "v(d)", key):
        if needed not in traces:
            raise FitError(f"{device['name']}: the sweep has no trace {needed}")
    vgs = sign * np.real(traces["v(g)"])
    vds = sign * np.real(traces["v(d)"])
    current = sign * np.real(traces[key])
    count = len(vgs)
    return {"temp_k": np.full(count, temp_c + 273.15), "vgs": vgs, "vds": vds,
            "vsb": np.full(count, device["vsb"][index_b]), "id": current}


def run_sweeps(kit, folder, workers=None):
    """One ngspice run a device and temperature, shared over the cores."""
    jobs = [(device, temp_c) for device in plan(kit)["devices"] for temp_c in TEMPERATURES_C]

    def one(job):
        device, temp_c = job
        where = Path(folder) / kit / device["name"] / f"t{temp_c:+g}"
        return spice.run(sweep_deck(kit, device, temp_c), where, "sweep", kit=kit)

    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        results = list(pool.map(one, jobs))
    data = {}
    for (device, temp_c), traces in zip(jobs, results):
        for index_l, length in enumerate(swept_lengths(device)):
            for index_b in range(len(device["vsb"])):
                points = sweep_points(traces, device, index_l, index_b, temp_c)
                data.setdefault((device["name"], length), []).append(points)
    return {key: join(parts) for key, parts in data.items()}


def join(parts):
    return {name: np.concatenate([part[name] for part in parts]) for name in parts[0]}


# Specific current from gm/ID

def specific_current(vgs, current, temp_k):
    """IS and the weak-inversion slope factor from one saturated sweep at VSB = 0.

    n is the least ID / (gm UT) on the sweep. IS is the current at which gm n UT / ID
    falls to (1 - exp(-1)), the inversion coefficient of one in the EKV charge model.
    """
    order = np.argsort(vgs)
    vgs, current = np.asarray(vgs)[order], np.asarray(current)[order]
    if len(vgs) < 10 or not np.all(np.isfinite(current)):
        raise FitError("the saturated sweep is too short or holds non-finite currents")
    floor = 10.0 * abs(current[0])
    gm = np.gradient(current, vgs)
    usable = (current > floor) & (gm > 0)
    if usable.sum() < 10:
        raise FitError("the saturated sweep has too few points above its leakage floor")
    slope = np.full(len(vgs), np.inf)
    slope[usable] = current[usable] / (gm[usable] * thermal_voltage(temp_k))
    start = int(np.argmin(slope))
    n_min = slope[start]
    if not 1.0 < n_min < 3.0:
        raise FitError(f"the weak-inversion slope factor {n_min:.3f} is outside 1 to 3")
    ratio = n_min / slope
    above = np.nonzero(ratio[start:] <= EKV_IC1)[0]
    if len(above) == 0:
        raise FitError("the sweep never reaches an inversion coefficient of one")
    k = start + above[0]
    fraction = (ratio[k - 1] - EKV_IC1) / (ratio[k - 1] - ratio[k])
    log_is = math.log(current[k - 1]) + fraction * (math.log(current[k]) - math.log(current[k - 1]))
    return math.exp(log_is), n_min


def anchors(data):
    """IS at every temperature from the saturated sweep at the least VSB and the top VDS."""
    result = {}
    vds_top = np.max(data["vds"])
    vsb_low = np.min(data["vsb"])
    for temp_k in np.unique(data["temp_k"]):
        pick = ((data["temp_k"] == temp_k) & (data["vsb"] == vsb_low)
                & np.isclose(data["vds"], vds_top, atol=1e-6))
        result[float(temp_k)] = specific_current(data["vgs"][pick], data["id"][pick], temp_k)[0]
    return result


# Model and fit

NAMES = ("n", "nb", "vth0_v", "alpha_v_per_k", "log_is0", "gamma", "sigma")


def log_current(params, temp_k, vgs, vds, vsb):
    n, nb, vth0, alpha, log_is0, gamma, sigma = params
    ut = thermal_voltage(temp_k)
    vth = vth0 + alpha * (temp_k - T0)
    with np.errstate(divide="ignore"):
        return (log_is0 + (2.0 + gamma) * np.log(temp_k / T0)
                + (vgs - vth + sigma * vds) / (n * ut)
                - vsb * (nb - 1.0) / (n * ut)
                + np.log(-np.expm1(-vds / ut)))


def leakage_floor(data):
    """Ten times the current at the bottom of each VGS sweep, so that no leakage-dominated point is fitted."""
    floor = np.zeros(len(data["id"]))
    keys = np.stack([data["temp_k"], data["vsb"], np.round(data["vds"], 6)], axis=1)
    _, group = np.unique(keys, axis=0, return_inverse=True)
    group = group.ravel()
    for index in np.unique(group):
        members = np.nonzero(group == index)[0]
        bottom = members[np.argmin(data["vgs"][members])]
        floor[members] = 10.0 * abs(data["id"][bottom])
    return floor


def window(data, specific, vds_min=0.0, bounds=WINDOW):
    """Points whose forward current lies inside bounds (IS/1000 to IS/10 by default) at their temperature.

    The forward current is ID / (1 - exp(-VDS/UT)). Near VDS = 0 the drain current alone
    would admit points whose source end is already in moderate inversion.
    """
    specific_at = np.array([specific[float(t)] for t in data["temp_k"]])
    inside = (data["vds"] > max(vds_min, 1e-6)) & (data["id"] > leakage_floor(data))
    with np.errstate(divide="ignore", invalid="ignore"):
        forward = data["id"] / -np.expm1(-data["vds"] / thermal_voltage(data["temp_k"]))
    return (inside & (forward >= bounds[0] * specific_at) & (forward <= bounds[1] * specific_at))


def fit(data, specific, label="device", tied=False, vds_min=0.0):
    """Least squares on ln(ID) inside the window, with ln IS(T) from gm/ID as anchors.

    In weak inversion IS0, Vth0 and alpha trade against each other one for one, so
    the anchors pin IS(T) and with it the meaning of Vth as the EKV threshold.
    """
    for name in ("temp_k", "vgs", "vds", "vsb", "id"):
        if name not in data:
            raise FitError(f"{label}: the data has no {name}")
        if not np.all(np.isfinite(data[name])):
            raise FitError(f"{label}: {name} holds non-finite values")
    inside = window(data, specific, vds_min)
    temps = sorted(specific)
    counts = [int(np.sum(inside & (data["temp_k"] == t))) for t in temps]
    if min(counts) < 20:
        raise FitError(f"{label}: too few points inside the window at some temperature ({counts})")
    temp_k, vgs, vds, vsb = (data[name][inside] for name in ("temp_k", "vgs", "vds", "vsb"))
    measured = np.log(data["id"][inside])
    anchor_t = np.array(temps)
    anchor_log = np.log([specific[t] for t in temps])
    weight = math.sqrt(len(measured) / len(temps))

    def full(free):
        return np.insert(free, 1, free[0]) if tied else free

    def residuals(free):
        params = full(free)
        model = log_current(params, temp_k, vgs, vds, vsb)
        anchor = params[4] + (2.0 + params[5]) * np.log(anchor_t / T0)
        return np.concatenate([model - measured, weight * (anchor - anchor_log)])

    # analytic start from the anchor at T0 and the middle of the window
    log_is0 = float(np.interp(T0, anchor_t, anchor_log))
    near = np.abs(temp_k - T0) < 1.0
    if not near.any():
        raise FitError(f"{label}: no points at 27 C")
    middle = np.argmin(np.abs(measured[near] - (log_is0 + math.log(0.01))))
    ut0 = K_OVER_Q * T0
    vth_start = vgs[near][middle] + 1.3 * ut0 * math.log(100.0)
    start = np.array([1.3, 1.2, vth_start, -1e-3, log_is0, -1.5, 0.01])
    lower = np.array([1.0, 1.0, -1.0, -5e-3, log_is0 - 5.0, -4.0, -0.2])
    upper = np.array([3.0, 3.0, 1.5, 5e-3, log_is0 + 5.0, 4.0, 0.3])
    keep = [0, 2, 3, 4, 5, 6] if tied else list(range(7))
    solution = least_squares(residuals, start[keep], bounds=(lower[keep], upper[keep]), x_scale="jac",
                             xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=2000)
    if not solution.success:
        raise FitError(f"{label}: least squares did not converge ({solution.message})")
    params = full(solution.x)
    if np.any(np.isclose(params, lower, rtol=0, atol=1e-9)) or np.any(np.isclose(params, upper, rtol=0, atol=1e-9)):
        raise FitError(f"{label}: a parameter stopped on its bound ({dict(zip(NAMES, params))})")
    error = log_current(params, temp_k, vgs, vds, vsb) - measured
    return {
        **dict(zip(NAMES, (float(value) for value in params))),
        "worst_residual": float(np.max(np.abs(error))),
        "rms_residual": float(np.sqrt(np.mean(error ** 2))),
        "points": int(len(measured)),
        "vgs_window": (float(vgs.min()), float(vgs.max())),
        "vds_window": (float(vds.min()), float(vds.max())),
        "specific_current": [specific[t] for t in temps],
    }


def check_residual(label, result, bound):
    if not result["worst_residual"] <= bound:
        raise FitError(f"{label}: worst ln(ID) residual {result['worst_residual']:.4f} is over its bound {bound:g}")


# Core fit: Eq. 2 carried into moderate inversion, one parameter set a temperature

def log_interpolation(x):
    """ln of ln^2(1 + exp(x/2)), the EKV interpolation, which tends to x in weak inversion."""
    return 2.0 * np.log(np.logaddexp(0.0, np.asarray(x, dtype=float) / 2.0))


def core_log_current(params, log_is, temp_k, vgs, vds, vsb, reverse=True):
    """ln ID = ln IS + ln(F(xf) - F(xr)), the EKV form whose weak-inversion limit is Eq. 2.

    xf = (VGS - Vth + sigma VDS - (nb - 1) VSB - nb2 VSB^2) / ((n + n_vsb VSB) UT) and xr = xf - VDS / UT.
    Without the reverse term the factor (1 - exp(-VDS/UT)) of Eq. 2 is left out.
    """
    n, n_vsb, nb, nb2, vth, sigma = params
    ut = thermal_voltage(temp_k)
    forward = (vgs - vth + sigma * vds - (nb - 1.0) * vsb - nb2 * vsb ** 2) / ((n + n_vsb * vsb) * ut)
    value = log_is + log_interpolation(forward)
    if reverse:
        with np.errstate(divide="ignore", invalid="ignore"):
            value = value + np.log(-np.expm1(log_interpolation(forward - vds / ut) - log_interpolation(forward)))
    return value


def smooth_specific(start, temps_k):
    """IS at each temperature from the Eq. 2 fit, IS0 (T / T0)^(2 + gamma).

    The gm/ID anchors scatter a few per cent about this line from one temperature to the next
    (about +4 % at 27 C and -4 % at -20 and 85 C for nfet_01v8_lvt at L = 4 um). A core fit pinned
    to them carries that scatter into n; with them the SKY130 solver's VREF was about half as curved
    against temperature as ngspice's (docs/study/curvature.md).
    """
    return {float(t): math.exp(start["log_is0"] + (2.0 + start["gamma"]) * math.log(t / T0)) for t in temps_k}


def fit_core(data, specific, start, label="device", vds_min=0.0, vds_max=math.inf, body="linear"):
    """n, its slope with VSB, nb, nb2, Vth and sigma at each temperature, inside the core window.

    The core runs its input devices near IS/30 and their N-unit copies lower still, where the
    single exponential of Eq. 2 with temperature-free n and nb misses the PTAT voltage by a few
    per cent. start is the Eq. 2 fit, whose values at each temperature begin the search.
    specific holds IS at each temperature (smooth_specific). Only points with VDS from vds_min to
    vds_max enter. With body "linear" nb2 stays 0; with "quadratic" the body term bends with VSB.
    """
    if body not in CORE_BODY:
        raise FitError(f"{label}: body term {body!r} is neither linear nor quadratic")
    inside = window(data, specific, vds_min, CORE_WINDOW) & (data["vds"] <= vds_max + 1e-9)
    columns = {name: [] for name in CORE_NAMES}
    free = [0, 1, 2, 3, 4, 5] if body == "quadratic" else [0, 1, 2, 4, 5]
    worst = 0.0
    points = 0
    for temp_k in sorted(specific):
        pick = inside & (data["temp_k"] == temp_k)
        if pick.sum() < 20:
            raise FitError(f"{label}: {int(pick.sum())} points inside the core window at {temp_k - 273.15:g} C")
        vgs, vds, vsb = data["vgs"][pick], data["vds"][pick], data["vsb"][pick]
        measured = np.log(data["id"][pick])
        log_is = math.log(specific[temp_k])
        vth = start["vth0_v"] + start["alpha_v_per_k"] * (temp_k - T0)
        guess = np.array([start["n"], 0.0, start["nb"], 0.0, vth, start["sigma"]])
        lower = np.array([1.0, -1.0, 1.0, -0.5, vth - 0.3, -0.2])
        upper = np.array([3.0, 1.0, 3.0, 0.5, vth + 0.3, 0.3])

        def full(values):
            params = np.zeros(len(CORE_NAMES))
            params[free] = values
            return params

        solution = least_squares(
            lambda values: core_log_current(full(values), log_is, temp_k, vgs, vds, vsb) - measured,
            np.clip(guess[free], lower[free] + 1e-6, upper[free] - 1e-6), bounds=(lower[free], upper[free]),
            x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=2000)
        if not solution.success:
            raise FitError(f"{label}: core fit at {temp_k - 273.15:g} C did not converge ({solution.message})")
        if np.any(np.isclose(solution.x, lower[free], rtol=0, atol=1e-9)) or np.any(
                np.isclose(solution.x, upper[free], rtol=0, atol=1e-9)):
            raise FitError(f"{label}: core fit at {temp_k - 273.15:g} C stopped on a bound ({solution.x})")
        for name, value in zip(CORE_NAMES, full(solution.x)):
            columns[name].append(float(value))
        worst = max(worst, float(np.max(np.abs(solution.fun))))
        points += int(pick.sum())
    return {**columns, "specific_current": [specific[t] for t in sorted(specific)], "worst_residual": worst,
            "points": points}


def check_core_residual(label, core, bound=CORE_BOUND):
    if not core["worst_residual"] <= bound:
        raise FitError(f"{label}: worst ln(ID) residual of the core fit {core['worst_residual']:.4f} "
                       f"is over its bound {bound:g}")


def fit_kit(kit, folder, workers=None):
    """Every device and length of a kit, each with the fit of Eq. 2 with nb tied to n beside it.

    The left-out lengths come back as a second list of (device, length, worst residual).
    """
    kit_plan = plan(kit)
    data = run_sweeps(kit, folder, workers)
    results = []
    left_out = []
    for device in kit_plan["devices"]:
        for length in device["lengths"]:
            label = f"{kit} {device['name']} W/L = {device['w']:g}/{length:g} um"
            points = data[(device["name"], length)]
            specific = anchors(points)
            result = fit(points, specific, label, vds_min=device["vds_fit_min"])
            check_residual(label, result, kit_plan["bound"])
            tied = fit(points, specific, label, tied=True, vds_min=device["vds_fit_min"])
            low, high = device.get("core_vds", (device["vds_fit_min"], math.inf))
            core = fit_core(points, smooth_specific(result, specific), result, label, vds_min=low, vds_max=high,
                            body=device.get("core_body", "linear"))
            check_core_residual(label, core)
            results.append({"device": device, "length": length, "fit": result, "tied": tied, "core": core,
                            "data": points, "specific": specific})
        for length in device.get("left_out", ()):
            label = f"{kit} {device['name']} W/L = {device['w']:g}/{length:g} um"
            points = data[(device["name"], length)]
            result = fit(points, anchors(points), label, vds_min=device["vds_fit_min"])
            left_out.append((device, length, result["worst_residual"]))
    return results, left_out


# Resistors

def resistor_deck(kit, resistor):
    """Every length of one resistor, swept over temperature in a single DC sweep."""
    low, high = RESISTOR_TEMPERATURES_C[0], RESISTOR_TEMPERATURES_C[-1]
    step = RESISTOR_TEMPERATURES_C[1] - low
    width = f"w={kits.size(kit, resistor['w'])} " if resistor["w_param"] else ""
    lines = [f"* resistor sweep: {resistor['name']} from {low:g} to {high:g} C",
             *kits.model_lines(kit, "tt")]
    for index, length in enumerate(resistor["lengths"]):
        lines += [f"va{index} a{index} 0 dc {RESISTOR_V:g}",
                  f"X{index} a{index} 0 0 {resistor['model']} {width}l={kits.size(kit, length)}"]
    saved = " ".join(f"i(va{index})" for index in range(len(resistor["lengths"])))
    lines += [".control", "set num_threads=1", f"dc temp {low:g} {high:g} {step:g}",
              f"write sweep.raw {saved}", ".endc", ".end", ""]
    return "\n".join(lines)


def resistor_points(traces, resistor):
    """Resistance against length and temperature from the sweep of one resistor."""
    if "temp-sweep" not in traces:
        raise FitError(f"{resistor['name']}: the sweep has no trace temp-sweep")
    temp_c = np.real(traces["temp-sweep"])
    if len(temp_c) != len(RESISTOR_TEMPERATURES_C) or not np.allclose(temp_c, RESISTOR_TEMPERATURES_C,
                                                                       rtol=0, atol=1e-6):
        raise FitError(f"{resistor['name']}: the sweep ran at {temp_c.tolist()} C")
    parts = []
    for index, length in enumerate(resistor["lengths"]):
        key = f"i(va{index})"
        if key not in traces:
            raise FitError(f"{resistor['name']}: the sweep has no trace {key}")
        # the source current flows out of its positive node, into the resistor
        ohms = RESISTOR_V / -np.real(traces[key])
        parts.append({"temp_k": np.asarray(RESISTOR_TEMPERATURES_C) + 273.15,
                      "length_um": np.full(len(temp_c), length), "ohms": ohms})
    return join(parts)


def run_resistors(kit, folder, workers=None):
    """One ngspice run a resistor, each over every temperature."""
    resistors = resistor_plan(kit)["resistors"]

    def one(resistor):
        where = Path(folder) / kit / resistor["name"]
        return spice.run(resistor_deck(kit, resistor), where, "sweep", kit=kit)

    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        results = list(pool.map(one, resistors))
    return {resistor["name"]: resistor_points(traces, resistor) for resistor, traces in zip(resistors, results)}


def quadratic_tc(delta, values, label):
    """Value at T0 and its first and second temperature coefficients."""
    second, first, value = np.polyfit(delta, values, 2)
    if value == 0 or not math.isfinite(value):
        raise FitError(f"{label} is {value:g} at T0, so it has no temperature coefficients")
    return float(value), float(first / value), float(second / value)


def fit_resistor(data, label="resistor"):
    """R = r_per_um(T) l + r_end(T), a straight line in l at every temperature, then quadratics in T.

    Every line is weighted by 1/R, so that the short lengths keep a small relative error.
    """
    for name in ("temp_k", "length_um", "ohms"):
        if name not in data:
            raise FitError(f"{label}: the data has no {name}")
        if not np.all(np.isfinite(data[name])):
            raise FitError(f"{label}: {name} holds non-finite values")
    if not np.all(data["ohms"] > 0):
        raise FitError(f"{label}: a resistance is not positive")
    temps = np.unique(data["temp_k"])
    if len(temps) < 3:
        raise FitError(f"{label}: {len(temps)} temperatures are too few for a quadratic")
    per_um, end = [], []
    for temp_k in temps:
        pick = data["temp_k"] == temp_k
        lengths, ohms = data["length_um"][pick], data["ohms"][pick]
        if len(np.unique(lengths)) < 3:
            raise FitError(f"{label}: fewer than three lengths at {temp_k - 273.15:g} C")
        matrix = np.stack([lengths, np.ones(len(lengths))], axis=1) / ohms[:, None]
        (slope, intercept), *_ = np.linalg.lstsq(matrix, np.ones(len(lengths)), rcond=None)
        per_um.append(slope)
        end.append(intercept)
    delta = temps - T0
    r_per_um, tc1, tc2 = quadratic_tc(delta, per_um, f"{label}: the resistance per um")
    end_ohm, end_tc1, end_tc2 = quadratic_tc(delta, end, f"{label}: the end resistance")
    result = dict(zip(RESISTOR_NAMES, (r_per_um, end_ohm, tc1, tc2, end_tc1, end_tc2)))
    model = resistance(result, data["length_um"], data["temp_k"])
    return {
        **result,
        "worst_relative_error": float(np.max(np.abs(model / data["ohms"] - 1.0))),
        "lengths_um": [float(value) for value in np.unique(data["length_um"])],
        "temperatures_c": [float(value) for value in np.round(temps - 273.15, 6)],
    }


def check_relative_error(label, result, bound):
    if not result["worst_relative_error"] <= bound:
        raise FitError(f"{label}: worst relative error {result['worst_relative_error']:.3g} "
                       f"is over its bound {bound:g}")


def fit_resistors(kit, folder, workers=None):
    kit_plan = resistor_plan(kit)
    data = run_resistors(kit, folder, workers)
    results = []
    for resistor in kit_plan["resistors"]:
        label = f"{kit} {resistor['name']} W = {resistor['w']:g} um"
        result = fit_resistor(data[resistor["name"]], label)
        check_relative_error(label, result, kit_plan["bound"])
        results.append({"resistor": resistor, "fit": result, "data": data[resistor["name"]]})
    return results


# Output

def number(value):
    return f"{value:.6g}"


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (list, tuple)):
        return f"[{', '.join(toml_value(item) for item in value)}]"
    if isinstance(value, int):
        return str(value)
    return number(value)


def fits_toml(kit, results, left_out=(), resistors=(), matching=()):
    kit_plan = plan(kit)
    lines = [f"# Generated by `make fit` ({COMMAND} {kit}); do not edit.",
             f'kit = "{kit}"',
             f'model = "{MODEL}"',
             f"t0_k = {T0}",
             f"temperatures_c = [{', '.join(f'{t:g}' for t in TEMPERATURES_C)}]",
             f"window_id_over_is = [{WINDOW[0]:g}, {WINDOW[1]:g}]",
             f"bound = {kit_plan['bound']:g}",
             f'core_model = "{CORE_MODEL}"',
             f"core_window_id_over_is = [{CORE_WINDOW[0]:g}, {CORE_WINDOW[1]:g}]",
             f"core_bound = {CORE_BOUND:g}",
             ""]
    for entry in results:
        device, result = entry["device"], entry["fit"]
        lines += [
            "[[device]]",
            f'name = "{device["name"]}"',
            f'model = "{device["model"]}"',
            f'polarity = "{device["polarity"]}"',
            f"w_um = {device['w']:g}",
            f"l_um = {entry['length']:g}",
            f"n = {number(result['n'])}",
            f"nb = {number(result['nb'])}",
            f"vth0_v = {number(result['vth0_v'])}",
            f"alpha_v_per_k = {number(result['alpha_v_per_k'])}",
            f"is0_a = {number(math.exp(result['log_is0']))}",
            f"gamma = {number(result['gamma'])}",
            f"sigma = {number(result['sigma'])}",
            f"worst_residual = {number(result['worst_residual'])}",
            f"rms_residual = {number(result['rms_residual'])}",
            f"worst_residual_nb_tied = {number(entry['tied']['worst_residual'])}",
            f"points = {result['points']}",
            f"vgs_window_v = [{number(result['vgs_window'][0])}, {number(result['vgs_window'][1])}]",
            f"vds_window_v = [{number(result['vds_window'][0])}, {number(result['vds_window'][1])}]",
            f"vsb_v = [{', '.join(f'{v:g}' for v in device['vsb'])}]",
            f"specific_current_a = [{', '.join(number(v) for v in result['specific_current'])}]",
            f'core_body = "{device.get("core_body", "linear")}"',
            f"core_vds_v = [{', '.join(f'{v:g}' for v in device.get('core_vds', (device['vds_fit_min'], vds_max(kit, device))))}]",
            f"core_specific_current_a = [{', '.join(number(v) for v in entry['core']['specific_current'])}]",
            *(f"core_{name} = [{', '.join(number(v) for v in entry['core'][name])}]" for name in CORE_NAMES),
            f"core_worst_residual = {number(entry['core']['worst_residual'])}",
            ""]
    for device, length, worst in left_out:
        lines += ["[[left_out]]", f'name = "{device["name"]}"', f"l_um = {length:g}",
                  f"worst_residual = {number(worst)}", ""]
    for entry in resistors:
        resistor, result = entry["resistor"], entry["fit"]
        lines += ["[[resistor]]",
                  f'name = "{resistor["name"]}"',
                  f'model = "{resistor["model"]}"',
                  f"w_um = {resistor['w']:g}",
                  *(f"{key} = {number(result[key])}" for key in RESISTOR_NAMES),
                  f"worst_relative_error = {number(result['worst_relative_error'])}",
                  f"lengths_um = [{', '.join(f'{v:g}' for v in result['lengths_um'])}]",
                  f"temperatures_c = [{', '.join(f'{v:g}' for v in result['temperatures_c'])}]",
                  ""]
    for entry in matching:
        lines += ["[[matching]]", *(f"{key} = {toml_value(value)}" for key, value in entry.items()), ""]
    return "\n".join(lines)


def load(kit, path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no fits for kit {kit!r} at {path}; run make fit")
    try:
        fits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{path}: {error}") from error
    if fits.get("kit") != kit:
        raise FitError(f"{path}: kit is {fits.get('kit')!r}, expected {kit!r}")
    return fits


def device_fit(fits, name, length):
    for entry in fits.get("device", []):
        if entry.get("name") == name and math.isclose(entry.get("l_um", -1), length):
            missing = [key for key in ("n", "nb", "vth0_v", "alpha_v_per_k", "is0_a", "gamma", "sigma")
                       if key not in entry]
            if missing:
                raise FitError(f"fit of {name} L = {length:g} um lacks {', '.join(missing)}")
            return entry
    raise FitError(f"no fit of {name} at L = {length:g} um")


def resistor_fit(fits, name):
    for entry in fits.get("resistor", []):
        if entry.get("name") == name:
            keys = ("w_um", *RESISTOR_NAMES)
            missing = [key for key in keys if key not in entry]
            if missing:
                raise FitError(f"fit of resistor {name} lacks {', '.join(missing)}")
            garbled = [key for key in keys
                       if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float))
                       or not math.isfinite(entry[key])]
            if garbled:
                raise FitError(f"fit of resistor {name}: {', '.join(garbled)} is not a finite number")
            return entry
    raise FitError(f"no fit of resistor {name}")


def plain_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def matching_fit(fits, name):
    """The [[matching]] table of one device or resistor, its coefficients checked."""
    for entry in fits.get("matching", []):
        if entry.get("name") != name:
            continue
        kind = entry.get("kind")
        if kind not in MATCHING_KEYS:
            raise FitError(f"matching of {name}: kind {kind!r} is neither mos nor resistor")
        keys = ("samples", "seed", *MATCHING_KEYS[kind])
        missing = [key for key in keys if key not in entry]
        if missing:
            raise FitError(f"matching of {name} lacks {', '.join(missing)}")
        garbled = [key for key in keys if not plain_number(entry[key]) or entry[key] < 0]
        if garbled:
            raise FitError(f"matching of {name}: {', '.join(garbled)} is not a finite number of at least zero")
        areas = entry.get("areas_um2", [1.0])
        if not isinstance(areas, list) or not areas or not all(plain_number(area) and area > 0 for area in areas):
            raise FitError(f"matching of {name}: areas_um2 is not a list of positive numbers")
        if not isinstance(entry["samples"], int) or entry["samples"] < MATCHING_MIN_SAMPLES:
            raise FitError(f"matching of {name}: {entry['samples']} samples are under the minimum "
                           f"{MATCHING_MIN_SAMPLES}")
        return entry
    raise FitError(f"no matching of {name}; run make fit")


def resistor_terms(entry, temp_k):
    """Ohms per um and the end resistance at temp_k."""
    delta = np.asarray(temp_k, dtype=float) - T0
    per_um = entry["r_per_um_ohm"] * (1.0 + entry["tc1"] * delta + entry["tc2"] * delta ** 2)
    end = entry["end_ohm"] * (1.0 + entry["end_tc1"] * delta + entry["end_tc2"] * delta ** 2)
    return per_um, end


def resistance(entry, length_um, temp_k):
    per_um, end = resistor_terms(entry, temp_k)
    return per_um * np.asarray(length_um, dtype=float) + end


def segment_length(entry, ohms, temp_k):
    """Length in um that gives ohms at temp_k."""
    per_um, end = resistor_terms(entry, temp_k)
    with np.errstate(divide="ignore", invalid="ignore"):
        length = (np.asarray(ohms, dtype=float) - end) / per_um
    if not np.all(np.isfinite(length) & (length > 0)):
        raise FitError(f"{entry.get('name', 'resistor')}: no positive length gives {ohms} ohm at {temp_k} K")
    return length
