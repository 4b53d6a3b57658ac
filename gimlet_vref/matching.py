"""Pelgrom coefficients of the core's devices from fixed-seed Monte Carlo runs in ngspice.

Every coefficient uses Pelgrom's pair convention: sigma of the difference of two equal devices
is A / sqrt(W L), so A is sqrt(2) sqrt(W L) times the sample sigma of one device.
"""
import math
from functools import partial
from pathlib import Path

import numpy as np

from gimlet_vref import kits, spice
from gimlet_vref.fit import MATCHING_MIN_SAMPLES, FitError

SAMPLES = 200
SEED = 7

# One copy of a MOS runs at these two currents. The G source of every copy gives
# CURRENTS_A[0] * 10^v(ctl), so the sweep runs in decades.
CURRENTS_A = (1e-7, 1e-4)
DECADE_STEP = 0.05
# At the default reltol the step from the low to the high current leaves up to 0.5 mV of VGS
# error, more than the sigma of the largest device, so the tolerances are tightened.
TOLERANCES = ".option reltol=1e-6 vntol=1e-10 abstol=1e-16"

# A servo on the gate holds every drain at DRAIN_V. In a diode connection VDS would follow VGS,
# and DIBL would take 1 to 4 % off the threshold shift and move a part of it into the current factor.
DRAIN_V = 0.9
SERVO_GAIN = 1e4
RESISTOR_V = 0.1

# A coefficient more than CARD_BOUND off its model-card figure stops the run. Over 400 or more
# samples the sampling error of a sigma is under 4 %, and a lost sqrt(2) is 29 % off.
CARD_BOUND = 0.15

# The card has no current-factor term. The current-factor error found here follows the threshold
# shift, through the threshold term of the mobility, so only the part that does not follow it,
# Abeta sqrt(1 - rho^2), is held against the card's zero.
OWN_ABETA_CEILING_PCT_UM = 0.1

# Model-card figures in the pair convention, sqrt(2) times the card's single-device constant
PLANS = {
    "sky130": {
        "mos": [
            # sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456 mV um
            {"name": "nfet_01v8_lvt", "model": "sky130_fd_pr__nfet_01v8_lvt",
             "sizes": ((10.0, 1.0), (20.0, 2.0), (40.0, 4.0)),
             "card_avt_mv_um": math.sqrt(2.0) * 5.456},
            # 1.37 (0.026 10 / W + 0.974) sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat, 6.0 mV um, at W = 10 um;
            # the width factor is 0.98 at 40 um. The models stop at L = 0.9 um, so the area grows by W.
            {"name": "nfet_03v3_nvt", "model": "sky130_fd_pr__nfet_03v3_nvt",
             "sizes": ((10.0, 0.8), (40.0, 0.8)),
             "card_avt_mv_um": math.sqrt(2.0) * 1.37 * 6.0},
        ],
        # sw_mm_sky130_fd_pr__res_xhigh_po = 4.64 % um, the body alone
        "resistors": [
            {"name": "res_xhigh_po_0p69", "model": "sky130_fd_pr__res_xhigh_po_0p69", "w": 0.69,
             "lengths": (20.0, 80.0), "card_ar_pct_um": math.sqrt(2.0) * 4.64},
            {"name": "res_xhigh_po_1p41", "model": "sky130_fd_pr__res_xhigh_po_1p41", "w": 1.41,
             "lengths": (20.0, 80.0), "card_ar_pct_um": math.sqrt(2.0) * 4.64},
        ],
    },
}


def plan(kit):
    kits.check(kit)
    if kit not in PLANS:
        raise FitError(f"no matching plan for kit {kit!r}")
    return PLANS[kit]


def library_lines(kit, mismatch):
    """The tt models, or the tt_mm section, which differs from tt only in MC_MM_SWITCH = 1."""
    lines = kits.model_lines(kit, "tt")
    if mismatch:
        lines = [line + "_mm" for line in lines]
    return lines


# Decks

def mos_tag(device_index, size_index, copy):
    return f"m{device_index}_{size_index}_{copy}"


def resistor_tag(resistor_index, length_index, copy):
    return f"r{resistor_index}_{length_index}_{copy}"


def levels():
    return 0.0, round(math.log10(CURRENTS_A[1] / CURRENTS_A[0]), 9)


def deck(kit, copies, mismatch, gates=None):
    """copies of every geometry. With mismatch each copy draws its own errors, else the sweep is
    fine enough around each current for the nominal dVGS/dln(ID).

    gates, the nominal VGS of each device and size at the low current, start the operating point.
    Without them the servos take some 700 Newton iterations there, which is most of the run.
    """
    kit_plan = plan(kit)
    low, high = levels()
    title = "mismatch samples" if mismatch else "nominal"
    lines = [f"* matching: {title}, {copies} copies a geometry", *library_lines(kit, mismatch),
             f".option seed={SEED}", TOLERANCES, ".temp 27",
             "vctl ctl 0 dc 0",
             f"vdrain drain 0 dc {DRAIN_V:g}",
             f"blevel level 0 v = exp(v(ctl) * {math.log(10.0):.15g})"]
    saved = ["v(ctl)"]
    for device_index, device in enumerate(kit_plan["mos"]):
        for size_index, (width, length) in enumerate(device["sizes"]):
            for copy in range(copies):
                tag = mos_tag(device_index, size_index, copy)
                lines += [f"gfeed{tag} 0 d{tag} level 0 {CURRENTS_A[0]:g}",
                          f"eservo{tag} g{tag} 0 d{tag} drain {SERVO_GAIN:g}",
                          f"X{tag} d{tag} g{tag} 0 0 {device['model']} "
                          f"w={kits.size(kit, width)} l={kits.size(kit, length)}"]
                if gates:
                    lines.append(f".nodeset v(d{tag})={DRAIN_V:g} v(g{tag})={gates[device_index, size_index]:.6g}")
                saved.append(f"v(g{tag})")
    for resistor_index, resistor in enumerate(kit_plan["resistors"]):
        for length_index, length in enumerate(resistor["lengths"]):
            for copy in range(copies):
                tag = resistor_tag(resistor_index, length_index, copy)
                lines += [f"v{tag} a{tag} 0 dc {RESISTOR_V:g}",
                          f"X{tag} a{tag} 0 0 {resistor['model']} l={kits.size(kit, length)}"]
                saved.append(f"i(v{tag})")

    # ngspice refuses a long write line, so the traces are named in .save lines instead
    lines += [f".save {' '.join(saved[start:start + 20])}" for start in range(0, len(saved), 20)]
    if mismatch:
        sweep = f"dc vctl {low:g} {high:g} {high - low:g}"
    else:
        sweep = f"dc vctl {low - DECADE_STEP:g} {high + DECADE_STEP:g} {DECADE_STEP:g}"
    lines += [".control", "set num_threads=1", sweep, "write sweep.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def run(kit, folder, samples=SAMPLES):
    """The nominal deck, one copy a geometry, then the mismatch deck, started from the nominal gates."""
    if samples < MATCHING_MIN_SAMPLES:
        raise FitError(f"{kit} matching: {samples} samples a geometry are under the minimum {MATCHING_MIN_SAMPLES}")
    where = Path(folder) / kit / "matching"
    nominal = spice.run(deck(kit, 1, False), where / "nominal", "sweep", kit=kit)
    index = sweep_index(nominal, levels()[0], f"{kit} matching")
    gates = {(device_index, size_index): trace(nominal, f"v(g{mos_tag(device_index, size_index, 0)})",
                                               f"{kit} matching")[index]
             for device_index, device in enumerate(plan(kit)["mos"]) for size_index in range(len(device["sizes"]))}
    sampled = spice.run(deck(kit, samples, True, gates), where / "samples", "sweep", kit=kit)
    return nominal, sampled


# Reading the runs

trace = partial(spice.trace, error=FitError)


def sweep_index(traces, value, label):
    control = trace(traces, "v(ctl)", label)
    found = np.nonzero(np.abs(control - value) < 1e-6)[0]
    if len(found) != 1:
        raise FitError(f"{label}: the sweep has no single point at v(ctl) = {value:g}")
    return int(found[0])


def nominal_gate(traces, key, label):
    """Nominal VGS at both currents and its slope dVGS/dln(ID) there, by central difference."""
    vgs = trace(traces, key, label)
    values, slopes = [], []
    for level in levels():
        below, at, above = (sweep_index(traces, level + step, label) for step in (-DECADE_STEP, 0.0, DECADE_STEP))
        values.append(vgs[at])
        slopes.append((vgs[above] - vgs[below]) / (2.0 * DECADE_STEP * math.log(10.0)))
    return np.array(values), np.array(slopes)


def sampled_gates(traces, keys, label):
    """VGS of every copy at both currents, one row a copy."""
    indices = [sweep_index(traces, level, label) for level in levels()]
    return np.array([trace(traces, key, label)[indices] for key in keys])


def resistance(traces, key, label):
    # the source current flows out of its positive node, into the resistor
    return RESISTOR_V / -trace(traces, key, label)[0]


# Extraction

def check_samples(values, label):
    values = np.asarray(values, dtype=float)
    if len(values) < MATCHING_MIN_SAMPLES:
        raise FitError(f"{label}: {len(values)} samples are under the minimum {MATCHING_MIN_SAMPLES}")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{label}: a sample is not finite")
    return values


def separate(shift, slope):
    """dVth and dbeta/beta of every copy from its VGS shifts at the two currents.

    At a fixed current VGS moves by dVth - S dbeta/beta, where S is the nominal dVGS/dln(ID)
    at that current. shift has one row a copy and one column a current.
    """
    shift = np.asarray(shift, dtype=float)
    if slope[1] - slope[0] <= 0:
        raise FitError(f"dVGS/dln(ID) does not grow from the low to the high current ({slope[0]:.4g}, {slope[1]:.4g} V)")
    beta = -(shift[:, 1] - shift[:, 0]) / (slope[1] - slope[0])
    return shift[:, 0] + slope[0] * beta, beta


def pelgrom(errors, area_um2, label):
    """A in the pair convention, in the unit of errors times um."""
    errors = check_samples(errors, label)
    return math.sqrt(2.0) * float(np.std(errors, ddof=1)) * math.sqrt(area_um2)


def pooled(values):
    """Root mean square of the coefficients of the geometries, which hold equal sample counts."""
    return float(np.sqrt(np.mean(np.square(values))))


def check_card(label, measured, card, bound=CARD_BOUND):
    if not abs(measured / card - 1.0) <= bound:
        raise FitError(f"{label}: {measured:.4g} is more than {bound * 100:g} % off the model card's {card:.4g}")


def check_ceiling(label, measured, ceiling=OWN_ABETA_CEILING_PCT_UM):
    if not measured <= ceiling:
        raise FitError(f"{label}: {measured:.4g} is over its ceiling {ceiling:g}, "
                       "while the model card has no current-factor term")


def mos_coefficients(shifts, slopes, areas, label):
    """AVT (mV um) and Abeta (% um) from the VGS shifts and nominal slopes of each geometry.

    rho is the correlation of dbeta/beta with dVth over every copy, and beta_per_vth the slope
    of dbeta/beta on dVth, both with each copy scaled by sqrt(W L).
    """
    avt, abeta, scaled = [], [], []
    for shift, slope, area in zip(shifts, slopes, areas):
        vth, beta = separate(shift, slope)
        where = f"{label} at {area:g} um2"
        avt.append(pelgrom(vth, area, where) * 1e3)
        abeta.append(pelgrom(beta, area, where) * 100.0)
        scaled.append(np.stack([vth, beta]) * math.sqrt(area))
    covariance = np.cov(np.concatenate(scaled, axis=1))
    rho = float(covariance[0, 1] / math.sqrt(covariance[0, 0] * covariance[1, 1]))
    return {"avt_mv_um": pooled(avt), "abeta_pct_um": pooled(abeta),
            "avt_mv_um_by_area": avt, "abeta_pct_um_by_area": abeta,
            "vth_beta_correlation": rho, "beta_per_vth_per_v": float(covariance[0, 1] / covariance[0, 0]),
            "own_abeta_pct_um": pooled(abeta) * math.sqrt(max(0.0, 1.0 - rho ** 2))}


def resistor_coefficients(errors, areas, label):
    """AR (% um) from the relative resistance errors of each geometry."""
    by_area = [pelgrom(error, area, f"{label} at {area:g} um2") * 100.0 for error, area in zip(errors, areas)]
    return {"ar_pct_um": pooled(by_area), "ar_pct_um_by_area": by_area}


def measure(kit, folder, samples=SAMPLES):
    """Every coefficient of the kit's plan, each checked against its model-card figure."""
    kit_plan = plan(kit)
    nominal, sampled = run(kit, folder, samples)
    results = []
    for device_index, device in enumerate(kit_plan["mos"]):
        label = f"{kit} {device['name']} matching"
        shifts, slopes = [], []
        for size_index in range(len(device["sizes"])):
            values, slope = nominal_gate(nominal, f"v(g{mos_tag(device_index, size_index, 0)})", label)
            keys = [f"v(g{mos_tag(device_index, size_index, copy)})" for copy in range(samples)]
            shifts.append(sampled_gates(sampled, keys, label) - values)
            slopes.append(slope)
        areas = [width * length for width, length in device["sizes"]]
        result = mos_coefficients(shifts, slopes, areas, label)
        check_card(f"{label}, AVT", result["avt_mv_um"], device["card_avt_mv_um"])
        check_ceiling(f"{label}, Abeta apart from the threshold", result["own_abeta_pct_um"])
        results.append({"name": device["name"], "kind": "mos", "model": device["model"], "samples": samples,
                        "seed": SEED, "w_um": [size[0] for size in device["sizes"]],
                        "l_um": [size[1] for size in device["sizes"]], "areas_um2": areas,
                        "currents_a": list(CURRENTS_A), **result, "card_avt_mv_um": device["card_avt_mv_um"],
                        "card_bound": CARD_BOUND, "own_abeta_ceiling_pct_um": OWN_ABETA_CEILING_PCT_UM})
    for resistor_index, resistor in enumerate(kit_plan["resistors"]):
        label = f"{kit} {resistor['name']} matching"
        errors = []
        for length_index in range(len(resistor["lengths"])):
            ohms = resistance(nominal, f"i(v{resistor_tag(resistor_index, length_index, 0)})", label)
            copies = [resistance(sampled, f"i(v{resistor_tag(resistor_index, length_index, copy)})", label)
                      for copy in range(samples)]
            errors.append(np.array(copies) / ohms - 1.0)
        areas = [resistor["w"] * length for length in resistor["lengths"]]
        result = resistor_coefficients(errors, areas, label)
        check_card(f"{label}, AR", result["ar_pct_um"], resistor["card_ar_pct_um"])
        results.append({"name": resistor["name"], "kind": "resistor", "model": resistor["model"],
                        "samples": samples, "seed": SEED, "w_um": resistor["w"],
                        "lengths_um": list(resistor["lengths"]), "areas_um2": areas, **result,
                        "card_ar_pct_um": resistor["card_ar_pct_um"], "card_bound": CARD_BOUND})
    return results
