"""The core sizing of a kit from its targets and fits, its design file and its report."""
import argparse
import sys
import time
import tomllib
from pathlib import Path

from gimlet_vref import core as solver
from gimlet_vref import design as designs
from gimlet_vref import fit, kits, spread

COMMAND = "python -m gimlet_vref.core_sizing"
PAPER_BETA = (0.05, 0.15)


# Targets and fits of a kit

def load_targets(kit, root=designs.ROOT):
    kits.check(kit)
    path = Path(root) / "designs" / f"{kit}.targets.toml"
    if not path.is_file():
        raise solver.SolverError(f"no targets for kit {kit!r} at {path}")
    try:
        targets = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise solver.SolverError(f"{path}: {error}") from error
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
        raise solver.SolverError(f"{path}: a target is missing or not a number ({error})") from error
    if not picked and (not isinstance(units, int) or units not in solver.UNITS):
        raise solver.SolverError(f"{path}: core.n must be a whole number from 2 to 8, got {units!r}")
    if targets.get("kit") != kit:
        raise solver.SolverError(f"{path}: kit is {targets.get('kit')!r}, expected {kit!r}")
    if not current > 0 or not vdd > 0:
        raise solver.SolverError(f"{path}: branch current and supply must be positive")
    if gate not in ("VREF", "VCAS"):
        raise solver.SolverError(f"{path}: cascode gate must be VREF or VCAS, got {gate!r}")
    if gate == "VCAS" and "gate_shift_v" not in core["cascode"]:
        raise solver.SolverError(f"{path}: a cascode gate at VCAS needs gate_shift_v")
    return targets


def check_spread_targets(path, core):
    table = core["spread"]
    try:
        aim = float(table["sigma_pct"]) / 100
        budget = float(table["area_um2"])
        lengths = [float(length) for length in table["lengths"]]
        w_min, w_max, w_step = (float(table[key]) for key in ("w_min", "w_max", "w_step"))
    except (KeyError, TypeError, ValueError) as error:
        raise solver.SolverError(f"{path}: [core.spread] needs sigma_pct, area_um2, lengths, w_min, w_max and "
                                 f"w_step as numbers ({error})") from error
    if "n" in core or "w" in core.get("input", {}) or "l" in core.get("input", {}):
        raise solver.SolverError(f"{path}: with [core.spread] the sizing picks N, W and L, "
                                 "so the targets must not set them")
    if not 0 < aim <= spread.SPREAD_BOUND:
        raise solver.SolverError(f"{path}: core.spread.sigma_pct must lie above 0 and at most "
                                 f"{spread.SPREAD_BOUND * 100:g}, got {aim * 100:g}")
    if not budget > 0 or not lengths or min(lengths) <= 0 or not 0 < w_min <= w_max or not w_step > 0:
        raise solver.SolverError(f"{path}: core.spread needs a positive area, lengths and "
                                 "0 < w_min <= w_max, w_step > 0")


class Kit:
    """Fitted devices and resistor of one kit at its targets."""

    def __init__(self, kit, fits_path=None, root=designs.ROOT):
        self.kit = kit
        self.targets = load_targets(kit, root)
        core = self.targets["core"]
        try:
            self.fits = fit.load(kit, fits_path or Path(root) / "fits" / f"{kit}.toml")
        except fit.FitError as error:
            raise solver.SolverError(str(error)) from error
        if "spread" in core:
            # the unit is picked later; every candidate length must have its fit now
            self.input = None
            for length in core["spread"]["lengths"]:
                solver.device(self.fits, core["input"]["model"], float(core["spread"]["w_min"]), float(length))
        else:
            self.input = solver.device(self.fits, core["input"]["model"], core["input"]["w"], core["input"]["l"])
        self.cascode = solver.device(self.fits, core["cascode"]["model"], core["cascode"]["w"], core["cascode"]["l"])
        try:
            self.resistor = fit.resistor_fit(self.fits, core["resistor"]["model"].removeprefix(solver.PREFIX))
        except fit.FitError as error:
            raise solver.SolverError(str(error)) from error
        self.gate_shift = float(core["cascode"].get("gate_shift_v", 0.0)) if core["cascode"]["gate"] == "VCAS" else 0.0
        self.current = float(core["branch_current_ua"]) * 1e-6
        self.vdd = float(core["vdd_v"])
        self.units = core.get("n")
        try:
            self.tc = solver.resistor_tc(self.resistor, 50.0)
        except fit.FitError as error:
            raise solver.SolverError(str(error)) from error

    def size(self, kind, units=None, vds_term=None):
        """Continuous RT and R. The plain core is sized in the ideal case of Figure 1b, without the VDS term."""
        units = units or self.units
        if vds_term is None:
            vds_term = kind == "modified"
        return solver.size_core(kind, units, self.input, self.cascode, self.gate_shift, self.tc,
                                self.current, self.vdd, vds_term)

    def core(self, kind, units=None, sized=None):
        units = units or self.units
        rt0, r0 = sized or self.size(kind, units)
        return solver.build_core(kind, units, self.input, self.cascode, self.gate_shift, rt0, r0, self.tc, self.vdd)

    def segmented(self, kind, segments, units=None):
        return solver.segmented_core(kind, units or self.units, self.input, self.cascode, self.gate_shift,
                                     self.resistor, segments, self.vdd)

    def choose(self, units, w, l):
        """Take N and the unit W and L that the spread sizing picked."""
        core = self.targets["core"]
        core["n"] = units
        core["input"]["w"] = w
        core["input"]["l"] = l
        self.units = units
        self.input = solver.device(self.fits, core["input"]["model"], w, l)


def size_kit(kit, fits_path=None, root=designs.ROOT):
    """The design of a kit from its targets: the table for N from 2 to 8 and the segmented core at its N.

    With a [core.spread] table the sizing first picks N and the unit W and L for the aimed spread.
    """
    started = time.perf_counter()
    model = Kit(kit, fits_path, root)
    matched = None
    if "spread" in model.targets["core"]:
        matched = spread.size_for_spread(model)
        best = matched["best"]
        model.choose(best["n"], best["w"], best["l"])
    table = []
    for units in solver.UNITS:
        rt0, r0 = model.size("modified", units)
        core = model.core("modified", units, (rt0, r0))
        point = solver.solve_point(core, solver.T0)
        g_slope = solver.slope_g(core)
        table.append({"n": units, "rt_ohm": rt0, "r_ohm": r0, "ratio": r0 / rt0, "vref": point["vref"],
                      "current": point["current"], "beta11": solver.beta_eq11(core, point),
                      "beta12": solver.beta_eq12(g_slope, core.input.n, units), "g_v_per_k": g_slope})
    chosen = next(row for row in table if row["n"] == model.units)
    if matched:
        segments = matched["best"]["segments"]
    else:
        segments = solver.quantize(chosen["rt_ohm"], chosen["r_ohm"], model.resistor)
    final = model.segmented("modified", segments)
    figures = solver.summary(final)
    sizing = {"kit": kit, "model": model, "table": table, "chosen": chosen, "segments": segments,
              "core": final, "figures": figures}
    if matched:
        core = model.targets["core"]
        gains, point = spread.offset_gains(final)
        width = float(core["resistor"]["w"])
        areas = spread.resistor_areas(model.resistor, width, None, None, segments)
        sigmas = spread.parameter_sigmas(matched["coefficients"], model.units, core["input"]["w"], core["input"]["l"],
                                         spread.cascode_area(model), areas)
        sizing.update({"matched": matched, "spread": spread.spread(gains, sigmas, point["vref"]),
                       "ic": spread.inversion_coefficient(point, model.input), "area": matched["best"]["area"]})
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
              f"M1 and M2 below {solver.SATURATION_UT:g} UT at: "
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
             f"sigma/mean, bound {spread.SPREAD_BOUND * 100:g} %, "
             f"cell area at most {float(spread_targets['area_um2']):g} um2",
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
        lines.append(f"  {spread.CONTRIBUTOR_NAMES[part['name']]:<18} sigma {part['sigma'] * scale:7.4f} {unit:<2} "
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
    except (solver.SolverError, kits.KitError) as error:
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
