"""The solver against ngspice on the same core network, and the study page of a kit."""
import argparse
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from gimlet_vref import core as solver
from gimlet_vref import design as designs
from gimlet_vref import core_sizing, fit_check, kits, spice

COMMAND = "python -m gimlet_vref.study"
VREF_TOLERANCE = 0.03
NULL_TOLERANCE_C = 10.0
BETA_TOLERANCE = 0.15
LINE_FACTOR = 1.5
# our own bound on the box TC, not the specification's
BOX_TOLERANCE = 0.20
# A span of VREF under 1 uV over a range is within ngspice's own tolerance (reltol 1e-6 of a node near
# 0.5 V, vntol 1 uV), so such a curve is taken as a stuck bench and never as a reference of 0 ppm/C.
SPAN_FLOOR_V = 1e-6
SWEEP_C = np.arange(-20.0, 86.0)
GAIN = 1e5
KIT_TITLES = {"sky130": "SKY130", "sg13g2": "SG13G2"}
FIGURE_WORDS = {"vref_27c": "VREF at 27 C", "null_paper": "TC null over 0 to 80 C",
                "null_spec": "TC null over -20 to 85 C", "box_paper": "box TC over 0 to 80 C",
                "box_spec": "box TC over -20 to 85 C"}
TIMING_POINTS = 21


class StudyError(Exception):
    pass


# Supply range

def supply_range(kit, root=designs.ROOT):
    """vdd_lo and vdd_hi from the corners of the kit's locked limits file, which all corners must share."""
    path = Path(root) / "signoff" / f"vref_{kit}.limits.toml"
    try:
        corners = tomllib.loads(path.read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read the supply range of kit {kit!r}: {error}") from error
    ranges = {}
    for corner in corners if isinstance(corners, list) else [corners]:
        name = corner.get("name") if isinstance(corner, dict) else None
        params = corner.get("params") if isinstance(corner, dict) else None
        if not isinstance(params, dict) or "vdd_lo" not in params or "vdd_hi" not in params:
            raise StudyError(f"{path}: corner {name!r} lacks params vdd_lo or vdd_hi")
        low, high = params["vdd_lo"], params["vdd_hi"]
        # bool is a subclass of int
        numbers = all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (low, high))
        if not numbers or not 0 < low < high:
            raise StudyError(f"{path}: corner {name!r} has vdd_lo = {low!r} and vdd_hi = {high!r}, "
                             "not two supplies in rising order")
        ranges[name] = (float(low), float(high))
    if "tt" not in ranges:
        raise StudyError(f"{path}: no tt corner to take the supply range from")
    differing = sorted(str(name) for name, pair in ranges.items() if pair != ranges["tt"])
    if differing:
        raise StudyError(f"{path}: the supply range of {', '.join(differing)} differs from tt's {ranges['tt']}")
    return ranges["tt"]


# The network in ngspice

def resistor_size(kit, res, length):
    """Size field of one segment; a length given as a parameter name stays an expression in um."""
    unit = kits.check(kit)["length_unit"]
    if isinstance(length, str):
        value = f"{{{length}*1e-6}}" if unit == "u" else f"{{{length}}}"
    else:
        value = kits.size(kit, length)
    return f"w={kits.size(kit, res['w'])} l={value}" if unit == "u" else f"l={value}"


def core_lines(kit, layout, kind, r_length=None):
    """Device and resistor lines of one core. R1 and R2 take r_length, a number or a parameter name, when given."""
    units = layout["units"]
    fet, cascode, res = layout["input"], layout["cascode"], layout["resistor"]

    def mos(name, drain, gate, source, dev, multiplier=1):
        line = (f"X{name} {drain} {gate} {source} 0 {dev['model']} "
                f"w={kits.size(kit, dev['w'])} l={kits.size(kit, dev['l'])}")
        return line + (f" m={multiplier}" if multiplier > 1 else "")

    r_length = res["l"] if r_length is None else r_length
    if kind == "plain":
        lines = [mos("M1", "V1", "V1", "0", fet), mos("M2", "D2", "D2", "0", fet, units)]
        pieces = [("R1", "VREF", "V1", res["r_units"], r_length), ("R2", "VREF", "V2", res["r_units"], r_length),
                  ("RT", "V2", "D2", res["rt_units"], res["l"])]
    else:
        gate = "VCAS" if layout["gate_shift"] else "VREF"
        lines = [mos("C1", "VDD", gate, "D1", cascode), mos("C2", "VDD", gate, "D2", cascode, units),
                 mos("M1", "D1", "VREF", "V1", fet), mos("M2", "D2", "VREF", "S2", fet, units)]
        pieces = [("RT", "S2", "V2", res["rt_units"], res["l"]), ("R1", "V1", "0", res["r_units"], r_length),
                  ("R2", "V2", "0", res["r_units"], r_length)]
    chains = {}
    for name, top, bottom, count, length in pieces:
        nodes = [top] + [f"{name}_{index}" for index in range(1, count)] + [bottom]
        size = resistor_size(kit, res, length)
        lines += [f"X{name}_{index} {nodes[index]} {nodes[index + 1]} 0 {res['model']} {size}"
                  for index in range(count)]
        chains[name] = nodes
    return lines, chains


def nodesets(kind, point, chains, gate_shift):
    """Every core node from the solver, chain nodes by division, so that ngspice starts on the solver's branch."""
    values = {"VREF": point["vref"], "V1": point["v1"], "V2": point["v2"], "D2": point["d2"]}
    if kind == "modified":
        values.update({"S2": point["vs2"], "D1": point["d1"], "VREF_A": point["vref"]})
        if gate_shift:
            values["VCAS"] = point["vref"] + gate_shift
    else:
        values["VREF_A"] = point["vref"]
    for name, nodes in chains.items():
        top, bottom = values.get(nodes[0], 0.0), values.get(nodes[-1], 0.0)
        for index, node in enumerate(nodes[1:-1], start=1):
            values[node] = top + (bottom - top) * index / (len(nodes) - 1)
    return values


def bench_deck(kit, layout, kind, point, vdd, supply):
    lines, chains = core_lines(kit, layout, kind)
    sense = "v(V2) - v(V1)" if kind == "modified" else "v(V1) - v(V2)"
    deck = [f"* study bench: {kind} core of {kit} against the solver",
            *kits.model_lines(kit, "tt"),
            ".temp 27",
            "* the default reltol leaves steps of up to 0.4 mV in VREF between 1 C steps, as large as its curvature",
            ".option reltol=1e-6",
            f"vsup VDD 0 dc {vdd:g}",
            *lines,
            "* amplifier stand-in, clamped to 0..VDD, and its AC injection",
            f"bamp VREF_A 0 V = max(0, min(v(VDD), {point['vref']:.6f} + {GAIN:g} * ({sense})))",
            "vinj VREF VREF_A dc 0 ac 1"]
    if kind == "modified" and layout["gate_shift"]:
        deck += ["* follower gate stand-in for the cascode gates",
                 f"bcas VCAS 0 V = min(v(VDD), v(VREF) + {layout['gate_shift']:g})"]
    sets = nodesets(kind, point, chains, layout["gate_shift"])
    deck.append(".nodeset " + " ".join(f"v({node})={value:.6f}" for node, value in sets.items()))
    probes = "v(vref) v(v1) v(v2) v(d2)" + (" v(d1) v(s2)" if kind == "modified" else "")
    deck += [".control",
             "set num_threads=1",
             "op",
             f"write op.raw {probes} i(vsup)",
             "dc temp -20 85 1",
             f"write temp.raw {probes}",
             f"dc vsup {supply[0]:g} {supply[1]:g} 0.02",
             "write vdd.raw v(vref)",
             "ac lin 1 1 1",
             "write ac.raw v(vref) v(v1) v(v2)",
             ".endc",
             ".end", ""]
    return "\n".join(deck)


def layout_of(model, segments):
    core = model.targets["core"]
    return {"units": model.units, "input": core["input"], "cascode": core["cascode"],
            "resistor": {**core["resistor"], **segments}, "gate_shift": model.gate_shift}


def real(trace):
    return np.real(np.asarray(trace))


def run_bench(kit, layout, kind, point, vdd, folder, supplies=None):
    low, high = supplies or supply_range(kit)
    deck = bench_deck(kit, layout, kind, point, vdd, (low, high))
    op, temp, supply, ac = spice.run(deck, folder, "study", kit=kit,
                                     raws=["op.raw", "temp.raw", "vdd.raw", "ac.raw"])
    if "temp-sweep" not in temp and "temp" not in temp:
        raise StudyError(f"{kit} {kind} bench: the raw file of the temperature sweep lacks its temperature trace")
    try:
        temps = real(temp["temp-sweep"]) if "temp-sweep" in temp else real(temp["temp"])
        vref_t = real(temp["v(vref)"])
        spice_point = {name: float(real(op[f"v({name})"])[0]) for name in ("vref", "v1", "v2", "d2")}
        if kind == "modified":
            spice_point.update({name: float(real(op[f"v({name})"])[0]) for name in ("d1", "s2")})
            vds1 = real(temp["v(d1)"]) - real(temp["v(v1)"])
            vds2 = real(temp["v(d2)"]) - real(temp["v(s2)"])
        else:
            vds1 = real(temp["v(v1)"])
            vds2 = real(temp["v(d2)"])
        vref_v = real(supply["v(vref)"])
        vref_ac = complex(np.asarray(ac["v(vref)"])[0])
        beta_ac = (complex(np.asarray(ac["v(v1)"])[0]) - complex(np.asarray(ac["v(v2)"])[0])) / vref_ac
    except KeyError as error:
        raise StudyError(f"{kit} {kind} bench: the raw file lacks {error}") from error
    label = f"{kit} {kind} bench"
    check_sweep(label, temps, vref_t)
    clamped = (vref_t <= 1e-6) | (vref_t >= vdd - 1e-6)
    if np.any(clamped):
        raise StudyError(f"{kit} {kind} bench: VREF sits on the stand-in's clamp at "
                         f"{temps[np.argmax(clamped)]:g} C, so there is no operating point to compare")
    check_span(label, temps, vref_t)
    return {"point": spice_point, "temp_c": np.round(temps, 6), "vref": vref_t, "vds1": vds1, "vds2": vds2,
            "line_v_per_v": float((vref_v.max() - vref_v.min()) / (high - low)),
            "beta_ac": beta_ac.real}


def check_sweep(label, temps, vref):
    if len(temps) != len(vref):
        raise StudyError(f"{label}: the temperature sweep has {len(temps)} temperatures and "
                         f"{len(vref)} VREF points")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(vref))):
        raise StudyError(f"{label}: the temperature sweep holds non-finite temperatures or VREF values")
    if len(temps) != len(SWEEP_C) or not np.allclose(temps, SWEEP_C, rtol=0, atol=1e-6):
        span = f"from {temps[0]:g} to {temps[-1]:g} C" if len(temps) else "with no points"
        raise StudyError(f"{label}: the temperature sweep has {len(temps)} points {span}, "
                         f"not {len(SWEEP_C)} in 1 C steps from -20 to 85 C")


def check_span(label, temps, vref):
    for low, high in solver.RANGES.values():
        _, inside = window(temps, vref, low, high)
        span = float(inside.max() - inside.min())
        if span < SPAN_FLOOR_V:
            raise StudyError(f"{label}: VREF moves by {span * 1e6:.3g} uV over {low:g} to {high:g} C, under "
                             f"{SPAN_FLOOR_V * 1e6:g} uV, so the bench is stuck and gives no box TC")


# Agreement

def window(temp_c, values, low, high):
    inside = (temp_c >= low - 1e-9) & (temp_c <= high + 1e-9)
    return temp_c[inside], np.asarray(values)[inside]


def compare(kit, kind, solved, spiced):
    """Solver against ngspice: VREF at 27 C within 3 %, and over each range the TC null within 10 C and the
    box TC within 20 %."""
    rows = []
    vref_solver = solved["point"]["vref"]
    vref_spice = spiced["point"]["vref"]
    error = vref_solver / vref_spice - 1
    rows.append({"kit": kit, "core": kind, "figure": "vref_27c", "solver": vref_solver, "spice": vref_spice,
                 "difference": error, "bound": VREF_TOLERANCE, "met": abs(error) <= VREF_TOLERANCE})
    for name, (low, high) in solver.RANGES.items():
        temps, vref = window(spiced["temp_c"], spiced["vref"], low, high)
        null_spice = solver.extremum(temps, vref)
        null_solver = solved[f"vds_{name}"]["null_c"]
        difference = null_solver - null_spice
        rows.append({"kit": kit, "core": kind, "figure": f"null_{name}", "solver": null_solver,
                     "spice": null_spice, "difference": difference, "bound": NULL_TOLERANCE_C,
                     "met": abs(difference) <= NULL_TOLERANCE_C})
    for name, (low, high) in solver.RANGES.items():
        box_spice = solver.box_tc_ppm(*window(spiced["temp_c"], spiced["vref"], low, high))
        if not np.isfinite(box_spice) or box_spice <= 0:
            raise StudyError(f"{kit} {kind} bench: the box TC over {low:g} to {high:g} C is {box_spice:g} ppm/C, "
                             "so the bench is stuck")
        box_solver = solved[f"vds_{name}"]["tc_ppm"]
        ratio = box_solver / box_spice
        rows.append({"kit": kit, "core": kind, "figure": f"box_{name}", "solver": box_solver, "spice": box_spice,
                     "difference": ratio - 1, "bound": BOX_TOLERANCE,
                     "met": abs(ratio - 1) <= BOX_TOLERANCE})
    return rows


def compare_beta(kit, solved, spiced):
    ratio = solved["beta11"] / spiced["beta_ac"]
    return {"kit": kit, "core": "modified", "figure": "beta", "solver": solved["beta11"], "spice": spiced["beta_ac"],
            "difference": ratio - 1, "bound": BETA_TOLERANCE, "met": abs(ratio - 1) <= BETA_TOLERANCE}


def line_row(kit, figure, line_v_per_v, spiced):
    """A solver line figure against the bench's DC sweep of VDD, within the factor LINE_FACTOR either way."""
    ratio = line_v_per_v / spiced["line_v_per_v"]
    met = 1 / LINE_FACTOR <= ratio <= LINE_FACTOR
    return {"kit": kit, "core": "modified", "figure": figure, "solver": line_v_per_v,
            "spice": spiced["line_v_per_v"], "difference": ratio, "bound": LINE_FACTOR, "met": met}


def compare_line(kit, solved, spiced):
    return line_row(kit, "line", solved["line_v_per_v"], spiced)


def bound_text(row):
    figure, bound = row["figure"], row["bound"]
    if figure.startswith("line"):
        return f"factor {bound:g}"
    if figure.startswith("null_"):
        return f"within {bound:g} C"
    return f"within {bound * 100:g} %"


def difference_text(row):
    figure, difference = row["figure"], row["difference"]
    if figure.startswith("line"):
        return f"ratio {difference:.3g}"
    if figure.startswith("null_"):
        return f"{difference:+.1f} C"
    return f"{difference * 100:+.1f} %"


def compare_line_local(kit, network, layout, solved, spiced, supplies, folder):
    """The line figure with the sigma of M1, M2, C1 and C2 taken at the solved bias, against the same sweep."""
    try:
        local = fit_check.local_line(kit, network, solved["point"], layout, supplies, folder)["line_v_per_v"]
    except fit_check.CheckError as error:
        raise StudyError(f"{kit} local sigma: {error}") from error
    return line_row(kit, "line_local", local, spiced)


def pending_rows(path):
    try:
        return fit_check.pending_rows(path)
    except fit_check.CheckError as error:
        raise StudyError(str(error)) from error


def listing(row):
    """The pending row that holds a miss of this figure, and the words that its reason must contain."""
    kit, kind, figure = row["kit"], row["core"], row["figure"]
    if figure == "beta":
        return "gimlet:solver:beta", f"{KIT_TITLES[kit]} beta"
    if figure == "line":
        return "gimlet:solver:line_sensitivity", f"{KIT_TITLES[kit]} solver line"
    if figure == "line_local":
        return "gimlet:solver:line_sensitivity", f"{KIT_TITLES[kit]} solver local line"
    return f"gimlet:solver:agreement_{kit}", f"{kind} core's {FIGURE_WORDS[figure]}"


def verdict(rows, pending):
    """Failures: a miss whose pending row does not name it, or a met figure that a pending row still names."""
    failures = []
    for row in rows:
        key, mark = listing(row)
        listed = mark in pending.get(key, "")
        where = f"{row['kit']} {row['core']} core: {row['figure']}"
        if not row["met"] and not listed:
            failures.append(f"{where} solver {row['solver']:.5g} against ngspice {row['spice']:.5g} is outside "
                            f"its bound, and {key} does not name \"{mark}\"")
        if row["met"] and listed:
            failures.append(f"{where} is met, but {key} still names \"{mark}\"")
    return failures


# Speed

def sweep_deck(kit, layout, point, vdd, lengths):
    """One ngspice run that steps the R segment length (so R/RT) and sweeps temperature at each step."""
    lines, chains = core_lines(kit, layout, "modified", "rlen")
    sets = nodesets("modified", point, chains, layout["gate_shift"])
    deck = [f"* study: R/RT sweep of the {kit} core, the ngspice way of finding the TC null",
            *kits.model_lines(kit, "tt"),
            f".param rlen={lengths[0]:g}",
            f"vsup VDD 0 dc {vdd:g}",
            *lines,
            f"bamp VREF 0 V = max(0, min(v(VDD), {point['vref']:.6f} + {GAIN:g} * (v(V2) - v(V1))))"]
    if layout["gate_shift"]:
        deck.append(f"bcas VCAS 0 V = min(v(VDD), v(VREF) + {layout['gate_shift']:g})")
    deck += [".nodeset " + " ".join(f"v({node})={value:.6f}" for node, value in sets.items() if node != "VREF_A"),
             ".control",
             "set num_threads=1",
             f"foreach length {' '.join(f'{length:.4f}' for length in lengths)}",
             "  alterparam rlen = $length",
             "  reset",
             "  dc temp -20 85 1",
             "end",
             "write sweep.raw v(vref)",
             ".endc",
             ".end", ""]
    return "\n".join(deck)


def timing(kit, model, layout, point, folder):
    """Seconds of the solver's sizing at the design's N against one ngspice R/RT sweep of as many steps."""
    started = time.perf_counter()
    model.size("modified")
    solver_seconds = time.perf_counter() - started
    length = layout["resistor"]["l"]
    lengths = np.linspace(0.8 * length, 1.2 * length, TIMING_POINTS)
    started = time.perf_counter()
    spice.run(sweep_deck(kit, layout, point, model.vdd, lengths), folder, "sweep", kit=kit)
    spice_seconds = time.perf_counter() - started
    return {"solver_s": solver_seconds, "spice_s": spice_seconds, "steps": TIMING_POINTS,
            "ratio": spice_seconds / solver_seconds}


# Whole kit

def study_kit(kit, folder, fits_path=None, root=designs.ROOT, timed=True):
    sizing = core_sizing.size_kit(kit, fits_path, root)
    model = sizing["model"]
    low, high = supply_range(kit, root)
    cores = {"modified": (sizing["core"], sizing["segments"])}
    plain_segments = solver.quantize(*model.size("plain"), model.resistor)
    cores["plain"] = (model.segmented("plain", plain_segments), plain_segments)
    results = {"sizing": sizing, "cores": {}}
    rows = []
    for kind, (network, segments) in cores.items():
        # the sizing has solved the modified core already; only its line sensitivity is new here
        if kind == "modified":
            solved = {**sizing["figures"], "line_v_per_v": solver.line_sensitivity(network, low, high)}
        else:
            solved = solver.summary(network)
        layout = layout_of(model, segments)
        spiced = run_bench(kit, layout, kind, solved["point"], model.vdd, Path(folder) / kit / kind,
                           (low, high))
        rows += compare(kit, kind, solved, spiced)
        if kind == "modified":
            rows.append(compare_beta(kit, solved, spiced))
            rows.append(compare_line(kit, solved, spiced))
            rows.append(compare_line_local(kit, network, layout, solved, spiced, (low, high),
                                           Path(folder) / kit / "local_sigma"))
        results["cores"][kind] = {"network": network, "segments": segments, "solved": solved,
                                  "spiced": spiced, "layout": layout}
    results["rows"] = rows
    if not timed:
        return results
    modified = results["cores"]["modified"]
    results["timing"] = timing(kit, model, modified["layout"], modified["solved"]["point"],
                               Path(folder) / kit / "timing")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="the core solver against ngspice, and the study page")
    parser.add_argument("kits", nargs="+")
    parser.add_argument("--folder", default="build/study")
    parser.add_argument("--doc", help="folder of the study page and its plots (none when omitted)")
    parser.add_argument("--check", action="store_true", help="agreement only, without the timing and the page")
    parser.add_argument("--pending", default=str(designs.ROOT / "signoff" / "pending"))
    args = parser.parse_args(argv)
    if args.check and args.doc:
        parser.error("--check writes no page")
    failures = []
    try:
        pending = pending_rows(args.pending)
        for kit in args.kits:
            results = study_kit(kit, args.folder, timed=not args.check)
            for row in results["rows"]:
                state = "met" if row["met"] else "MISSED"
                print(f"{kit:7} {row['core']:8} {row['figure']:12} solver {row['solver']:10.5g} "
                      f"ngspice {row['spice']:10.5g} {difference_text(row):>11} {bound_text(row):12} {state}")
            failures += verdict(results["rows"], pending)
            if args.doc:
                from gimlet_vref import study_doc
                for path in study_doc.write(kit, results, Path(args.doc)):
                    print(path)
    except (StudyError, solver.SolverError, spice.SpiceError, kits.KitError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"study: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
