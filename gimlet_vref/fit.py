import argparse
import math
import os
import sys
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
COMMAND = "python -m gimlet_vref.fit"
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
             "source_v": 0.23, "vsb": (0.0, 0.2, 0.4), "vds_fit_min": 0.0},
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
             "source_v": 0.3, "vsb": (0.0, 0.2, 0.4), "vds_fit_min": 0.0},
            {"name": "sg13_lv_pmos", "model": "sg13_lv_pmos", "polarity": "p",
             "w": 5.0, "lengths": (1.0, 2.0, 4.0, 8.0), "plot_length": 2.0, "vgs": (-0.3, 0.8),
             "source_v": 0.2, "vsb": (0.0, 0.2, 0.4), "vds_fit_min": 0.2},
        ],
    },
}
VGS_STEP = 0.005
VDS_STEP = 0.02


class FitError(Exception):
    pass


def plan(kit):
    kits.check(kit)
    if kit not in PLANS:
        raise FitError(f"no sweep plan for kit {kit!r}")
    return PLANS[kit]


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


def window(data, specific, vds_min=0.0):
    """Points whose forward current lies inside IS/1000 to IS/10 at their temperature.

    The forward current is ID / (1 - exp(-VDS/UT)). Near VDS = 0 the drain current alone
    would admit points whose source end is already in moderate inversion.
    """
    specific_at = np.array([specific[float(t)] for t in data["temp_k"]])
    inside = (data["vds"] > max(vds_min, 1e-6)) & (data["id"] > leakage_floor(data))
    with np.errstate(divide="ignore", invalid="ignore"):
        forward = data["id"] / -np.expm1(-data["vds"] / thermal_voltage(data["temp_k"]))
    return (inside & (forward >= WINDOW[0] * specific_at) & (forward <= WINDOW[1] * specific_at))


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
            results.append({"device": device, "length": length, "fit": result, "tied": tied,
                            "data": points, "specific": specific})
        for length in device.get("left_out", ()):
            label = f"{kit} {device['name']} W/L = {device['w']:g}/{length:g} um"
            points = data[(device["name"], length)]
            result = fit(points, anchors(points), label, vds_min=device["vds_fit_min"])
            left_out.append((device, length, result["worst_residual"]))
    return results, left_out


# Output

def number(value):
    return f"{value:.6g}"


def fits_toml(kit, results, left_out=()):
    kit_plan = plan(kit)
    lines = [f"# Generated by `make fit` ({COMMAND} {kit}); do not edit.",
             f'kit = "{kit}"',
             f'model = "{MODEL}"',
             f"t0_k = {T0}",
             f"temperatures_c = [{', '.join(f'{t:g}' for t in TEMPERATURES_C)}]",
             f"window_id_over_is = [{WINDOW[0]:g}, {WINDOW[1]:g}]",
             f"bound = {kit_plan['bound']:g}",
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
            ""]
    for device, length, worst in left_out:
        lines += ["[[left_out]]", f'name = "{device["name"]}"', f"l_um = {length:g}",
                  f"worst_residual = {number(worst)}", ""]
    return "\n".join(lines)


def load(kit, path):
    import tomllib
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the weak-inversion model to single-device sweeps")
    parser.add_argument("kit")
    parser.add_argument("--out", default="fits", help="folder of KIT.toml")
    parser.add_argument("--doc", help="folder of the study page and its plots (none when omitted)")
    parser.add_argument("--folder", default="build/fit", help="run folders")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    try:
        results, left_out = fit_kit(args.kit, args.folder, args.workers)
    except (FitError, kits.KitError, spice.SpiceError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    out = Path(args.out) / f"{args.kit}.toml"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(fits_toml(args.kit, results, left_out))
    print(out)
    if args.doc:
        from gimlet_vref import fit_doc
        for path in fit_doc.write(args.kit, results, left_out, Path(args.doc)):
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
