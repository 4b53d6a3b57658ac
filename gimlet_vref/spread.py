"""Mismatch spread of VREF on the solved modified core, and the pick of N and the unit for an aimed spread."""
import math

from gimlet_vref import core as solver
from gimlet_vref import fit
from gimlet_vref.layout import core as layout

LAID_OUT = ("sky130",)

# A sample's mismatch is a threshold shift (V) or a current-factor error of M1 and M2, a threshold shift
# of each cascode, and the relative error of each resistor; the modified core alone takes it.
SPREAD_BOUND = 0.005
IC_MAX = 0.1
GAIN_STEPS = {"m1_vth": 1e-3, "m2_vth": 1e-3, "m1_beta": 1e-2, "m2_beta": 1e-2, "c1_vth": 1e-3, "c2_vth": 1e-3,
              "r1": 1e-3, "r2": 1e-3, "rt": 1e-3}
RESISTOR_TERMS = ("r1", "r2", "rt")
CONTRIBUTOR_NAMES = {"m1_vth": "M1 threshold", "m2_vth": "M2 threshold", "m1_beta": "M1 current factor",
                     "m2_beta": "M2 current factor", "c1_vth": "C1 threshold", "c2_vth": "C2 threshold",
                     "r1": "R1", "r2": "R2", "rt": "RT"}


# Offset gains and sigmas

def offset_gains(core, start=None):
    """dVREF/d(each mismatch term) of the modified core at 27 C, by central differences of the solved core."""
    base = solver.solve_point(core, solver.T0, start)
    gains = {}
    for key, step in GAIN_STEPS.items():
        values = []
        for sign in (1, -1):
            shifted = solver.Core(**{**core.__dict__, "mismatch": {key: sign * step}})
            values.append(solver.solve_point(shifted, solver.T0, base["x"])["vref"])
        gains[key] = (values[0] - values[1]) / (2 * step)
    return gains, base


def matching(fits, input_model, cascode_model, resistor_model):
    """Pelgrom coefficients of the input device, the cascode and the resistor, pair convention:
    sigma(difference of two equal devices) = A / sqrt(W L)."""
    try:
        mos = fit.matching_fit(fits, input_model.removeprefix(solver.PREFIX))
        cascode = fit.matching_fit(fits, cascode_model.removeprefix(solver.PREFIX))
        res = fit.matching_fit(fits, resistor_model.removeprefix(solver.PREFIX))
        coefficients = {"avt_v_um": float(mos["avt_mv_um"]) * 1e-3,
                        "abeta_um": float(mos["abeta_pct_um"]) * 1e-2,
                        "avt_cascode_v_um": float(cascode["avt_mv_um"]) * 1e-3,
                        "ar_um": float(res["ar_pct_um"]) * 1e-2}
    except fit.FitError as error:
        raise solver.SolverError(str(error)) from error
    except (KeyError, TypeError, ValueError) as error:
        raise solver.SolverError(f"matching coefficients: {error}") from error
    for name, value in coefficients.items():
        if not math.isfinite(value) or value < 0:
            raise solver.SolverError(f"matching coefficient {name} = {value!r} is not a finite, non-negative number")
    return coefficients


def single_sigma(coefficient, area_um2):
    """Sigma of one device from a pair coefficient."""
    if not area_um2 > 0:
        raise solver.SolverError(f"a device area of {area_um2!r} um2 has no mismatch")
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
        raise solver.SolverError(f"offset gains of {sorted(gains)} do not match sigmas of {sorted(sigmas)}")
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
        area_r = width * float(fit.segment_length(entry, r_ohm, solver.T0))
        area_rt = width * float(fit.segment_length(entry, rt_ohm, solver.T0))
    return {"r1": area_r, "r2": area_r, "rt": area_rt}


def cascode_area(model):
    cascode = model.targets["core"]["cascode"]
    return float(cascode["w"]) * float(cascode["l"])


def inversion_coefficient(point, dev):
    """ID / IS of M1 at 27 C, IS being the fitted specific current of the unit."""
    return point["current"] / math.exp(dev.at(solver.T0)[6])


# N and the unit for the aimed spread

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
    try:
        return layout.area_um2(design_dict(model, units, w, l, segments))
    except layout.LayoutError as error:
        raise solver.SolverError(f"N = {units}, W/L = {w:g}/{l:g}: {error}") from error


def unit_spread(model, units, w, l, coefficients):
    """Size RT and R for one N and unit, and predict its spread on continuous resistors."""
    dev = solver.device(model.fits, model.targets["core"]["input"]["model"], w, l)
    rt0, r0 = solver.size_core("modified", units, dev, model.cascode, model.gate_shift, model.tc, model.current,
                               model.vdd, True)
    network = solver.build_core("modified", units, dev, model.cascode, model.gate_shift, rt0, r0, model.tc,
                                model.vdd)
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
    for units in solver.UNITS:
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
        raise solver.SolverError(f"no N from 2 to 8 meets {float(core['spread']['sigma_pct']):g} % within "
                                 f"{budget:g} um2 ({reasons})")
    best = min(placed, key=lambda row: (row["area"], row["n"], row["l"]))
    return {"rows": rows, "best": best, "coefficients": coefficients}


def place(model, units, w, l, rt0, r0):
    """Whole segments for RT and R: of the roundings within the ratio tolerance, or else of those nearest the
    solved ratio, the one of least cell area."""
    roundings = [solver.quantize(rt0, r0, model.resistor, rt_units)
                 for rt_units in range(1, solver.MAX_RT_UNITS + 1)]
    nearest = min(segments["ratio_error"] for segments in roundings)
    choices = [segments for segments in roundings
               if segments["ratio_error"] <= max(solver.RATIO_TOLERANCE, nearest * (1 + 1e-9))]
    scored = [(cell_area(model, units, w, l, segments), segments) for segments in choices]
    if any(area is None for area, _ in scored):
        return choices[0], None
    area, segments = min(scored, key=lambda item: (item[0], item[1]["rt_units"]))
    return segments, area

