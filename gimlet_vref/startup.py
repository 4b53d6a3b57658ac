"""Start-up sizing: the comparator's threshold against its window at every corner, temperature and supply end."""
import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gimlet_vref import design as designs
from gimlet_vref import integrator, kits, netlist, spice

COMMAND = "python -m gimlet_vref.startup"
TEMPS = (-20.0, 85.0)
SWEEP_STEP_V = 0.001
SWEEP_TOP_V = 0.8
SECTION = "## Start-up"
TARGET_NUMBERS = ("margin_mv", "bias_max_na", "pump_pf", "ramp_us", "start_periods")
TARGET_PARTS = ("bias", "input", "inverter", "logic", "switch", "clamp")
POINT = re.compile(r"^point (\d+) (\S+) (\S+) thr (\S+) feed (\S+) rel (\S+) irel (\S+) standing (\S+) "
                   r"active (\S+)$")


class StartupError(Exception):
    pass


# Inputs

def load_targets(kit, root=designs.ROOT):
    path = Path(root) / "designs" / f"{kit}.targets.toml"
    try:
        targets = tomllib.loads(path.read_text()).get("startup")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StartupError(f"{path}: {error}") from error
    if not isinstance(targets, dict):
        raise StartupError(f"{path}: no [startup] table")
    bad = [key for key in TARGET_NUMBERS if not designs.positive(targets.get(key))]
    missing = [key for key in TARGET_PARTS if not isinstance(targets.get(key), dict)]
    if bad or missing:
        raise StartupError(f"{path}: [startup] needs positive {', '.join(bad) or '-'} and tables "
                           f"{', '.join(missing) or '-'}")
    lengths = targets["input"].get("lengths")
    if not isinstance(lengths, list) or not lengths or not all(designs.positive(value) for value in lengths):
        raise StartupError(f"{path}: startup.input.lengths must list positive lengths")
    if not designs.count(targets["bias"].get("stack")) or not designs.count(targets["start_periods"]):
        raise StartupError(f"{path}: startup.bias.stack and startup.start_periods must be whole numbers of at least 1")
    try:
        for name in ("bias", "switch", "clamp"):
            designs.check_device(path, f"startup.{name}", targets[name])
        designs.check_device(path, "startup.input", {**targets["input"], "l": lengths[0]})
        for name in ("inverter", "logic"):
            for half in ("nmos", "pmos"):
                designs.check_device(path, f"startup.{name}.{half}", targets[name].get(half))
    except designs.DesignError as error:
        raise StartupError(str(error)) from error
    return targets


def block_design(kit, design_root):
    path = Path(design_root) / "designs" / f"{kit}.toml"
    try:
        design = designs.load(kit, design_root)
    except designs.DesignError as error:
        raise StartupError(str(error)) from error
    if "integrator" not in design or "op" not in design:
        raise StartupError(f"{path} holds no sized block; run the integrator sizing first")
    design.pop("startup", None)
    return design


def startup_part(targets, length, cap):
    return {"bias": targets["bias"], "input": {**targets["input"], "l": float(length)},
            "inverter": targets["inverter"], "logic": targets["logic"], "switch": targets["switch"],
            "clamp": targets["clamp"], "pump": cap}


def op_vref(design, corner, temp, vdd):
    table = design["op"].get(corner)
    try:
        row = table["temps"].index(temp)
        column = table["vdds"].index(vdd)
        return float(table["vref"][row][column])
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise StartupError(f"the design file predicts no VREF at {corner}, {temp:g} C and {vdd:g} V") from error


# Window runs

def diode_lines(design, index):
    kit = design["kit"]
    pmos = design["bias"]["pmos"]
    return [f"XPD{index}_{unit} BP{index} BP{index} VDD VDD {pmos['model']} {netlist.sizes(kit, pmos)}"
            for unit in range(design["bias"]["diode_units"])]


def window_deck(kit, design, candidates, corner, vdds):
    """Every candidate's start-up cell on its own supply and its own copy of the mirror diode."""
    lines = [f"* start-up window at {corner['name']}",
             *kits.corner_lines(kit, corner["process"], corner["res"], corner["cap"])]
    for index, part in enumerate(candidates):
        text = netlist.vref_startup({**design, "startup": part})
        lines.append(text.replace("vref_startup", f"vref_startup_{index}"))
    lines += ["vsup VDD 0 dc 1", "vref VREF 0 dc 0", "vp1 P1 0 0", "vp2 P2 0 0", "vzf ZF 0 0",
              "* the replica, its current through vrep", "vss VSS 0 0", "vrep BPX BPY 0",
              *netlist.replica(design, drain="BPY", diode="BPX")]
    for index in range(len(candidates)):
        lines += [f"vsu{index} VSU{index} 0 dc 1", f"vf{index} BP{index} BPF{index} 0",
                  f"xs{index} VSU{index} 0 VREF P1 P2 BPF{index} ZF vref_startup_{index}",
                  *diode_lines(design, index)]
    lines += [".control", "set num_threads=1"]
    for temp in TEMPS:
        for vdd in vdds:
            vop = op_vref(design, corner["name"], temp, vdd)
            lines += [f"option temp={temp:g}", f"alter vsup dc = {vdd:g}",
                      *[f"alter vsu{index} dc = {vdd:g}" for index in range(len(candidates))],
                      f"dc vref 0 {SWEEP_TOP_V:g} {SWEEP_STEP_V:g}",
                      "let irep = i(vrep)"]
            for index in range(len(candidates)):
                lines += [f"meas dc thr when v(xs{index}.SU)={vdd / 2:g} fall=1",
                          f"meas dc feed find i(vf{index}) at=0",
                          "let level = irep * 0 + feed",
                          "meas dc rel when irep=level cross=1",
                          "meas dc irel find irep at=$&thr",
                          f"meas dc standing find i(vsu{index}) at={vop:.5f}",
                          f"meas dc supply find i(vsu{index}) at=0",
                          "let active = -supply + feed",
                          f'echo "point {index} {temp:g} {vdd:g} thr $&thr feed $&feed rel $&rel irel $&irel '
                          f'standing $&standing active $&active"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_window(text, corner, count, vdds):
    rows = {}
    for line in text.splitlines():
        match = POINT.match(line.strip())
        if not match:
            continue
        try:
            index = int(match[1])
            temp, vdd, thr, feed, rel, irel, standing, active = (float(value) for value in match.groups()[1:])
        except ValueError as error:
            raise StartupError(f"start-up window at {corner}: unparsed line {line.strip()!r}") from error
        rows[(index, temp, vdd)] = {"threshold": thr, "feed": feed, "release": rel, "core_at_release": irel,
                                    "standing": -standing, "active": active}
    expected = [(index, temp, vdd) for index in range(count) for temp in TEMPS for vdd in vdds]
    missing = [key for key in expected if key not in rows]
    if missing:
        raise StartupError(f"start-up window at {corner}: no figures for candidate, temperature and supply {missing}")
    for key, row in rows.items():
        if not all(math.isfinite(value) for value in row.values()) or not row["feed"] > 0 \
                or not 0 < row["release"] < row["threshold"] + 1.0:
            raise StartupError(f"start-up window at {corner}, candidate {key[0]}, {key[1]:g} C and {key[2]:g} V: "
                               f"no threshold or release level ({row})")
    return rows


def window_runs(kit, design, candidates, corners, folder, workers=None):
    def one(corner):
        vdds = (corner["vdd_lo"], corner["vdd_hi"])
        where = Path(folder) / "startup" / corner["name"]
        try:
            spice.run(window_deck(kit, design, candidates, corner, vdds), where, "window", kit=kit, raws=[])
        except spice.SpiceError as error:
            raise StartupError(f"start-up window at {corner['name']}: {error}") from error
        return parse_window((where / "window.log").read_text(), corner["name"], len(candidates), vdds)

    with ThreadPoolExecutor(max_workers=workers or len(corners)) as pool:
        results = list(pool.map(one, corners))
    return {corner["name"]: rows for corner, rows in zip(corners, results)}


# Choice

def window_rows(design, runs, corners, index, margin):
    rows = []
    for corner in corners:
        for temp in TEMPS:
            for vdd in (corner["vdd_lo"], corner["vdd_hi"]):
                row = runs[corner["name"]][(index, temp, vdd)]
                vref = op_vref(design, corner["name"], temp, vdd)
                rows.append({**row, "corner": corner["name"], "temp": temp, "vdd": vdd, "vref": vref,
                             "top": vref - margin, "below": row["threshold"] - row["release"],
                             "above": vref - margin - row["threshold"]})
    return rows


def least_room(rows):
    """The point whose threshold comes nearest either edge of its window; ties go to the first listed."""
    return min(rows, key=lambda row: min(row["below"], row["above"]))


def check_window(rows):
    worst = least_room(rows)
    where = f"{worst['corner']}, {worst['temp']:g} C and {worst['vdd']:g} V"
    if worst["below"] <= 0:
        raise StartupError(f"the threshold {worst['threshold']:.3f} V lies under the release level "
                           f"{worst['release']:.3f} V at {where}")
    if worst["above"] <= 0:
        raise StartupError(f"the threshold {worst['threshold']:.3f} V lies above VREF less the margin, "
                           f"{worst['top']:.3f} V, at {where}")
    return worst


def check_bias(rows, limit):
    worst = max(rows, key=lambda row: max(row["standing"], row["feed"]))
    if max(worst["standing"], worst["feed"]) > limit:
        raise StartupError(f"the comparator's bias reaches {max(worst['standing'], worst['feed']) * 1e9:.1f} nA at "
                           f"{worst['corner']}, {worst['temp']:g} C and {worst['vdd']:g} V, over "
                           f"{limit * 1e9:g} nA")
    return worst


def pump_capacitor(kit, targets, design):
    model = design["integrator"]["caps"]["cf"]["model"]
    density = design["integrator"]["caps"]["cf"]["pf"] / design["integrator"]["caps"]["cf"]["side_um"] ** 2
    side = round(math.sqrt(targets["pump_pf"] / density), 2)
    return {"model": model, "pf": float(targets["pump_pf"]), "side_um": side}


def size_startup(kit, root=designs.ROOT, design_root=None, folder=None, workers=None):
    design_root = Path(design_root or root)
    design = block_design(kit, design_root)
    targets = load_targets(kit, root)
    try:
        corners = integrator.load_limits(kit, root)["corners"]
    except integrator.SizingError as error:
        raise StartupError(str(error)) from error
    margin = targets["margin_mv"] * 1e-3
    cap = pump_capacitor(kit, targets, design)
    candidates = [startup_part(targets, length, cap) for length in targets["input"]["lengths"]]
    runs = window_runs(kit, design, candidates, corners, folder or root / "build" / "size" / kit, workers)

    tried = []
    for index, part in enumerate(candidates):
        rows = window_rows(design, runs, corners, index, margin)
        worst = least_room(rows)
        tried.append({"part": part, "rows": rows, "worst": worst, "room": min(worst["below"], worst["above"])})
    best = max(tried, key=lambda entry: entry["room"])
    check_window(best["rows"])
    check_bias(best["rows"], targets["bias_max_na"] * 1e-9)
    return {"kit": kit, "targets": targets, "margin": margin, "part": best["part"], "rows": best["rows"],
            "tried": tried, "corners": corners}


# Output

def design_section(sizing):
    part, targets = sizing["part"], sizing["targets"]

    def table(values):
        return "{" + ", ".join(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value:g}"
                               for key, value in values.items() if key != "lengths") + "}"

    lines = ["[startup]",
             f"margin_mv = {targets['margin_mv']:g}",
             f"ramp_us = {targets['ramp_us']:g}",
             f"start_periods = {targets['start_periods']}",
             f"bias = {table(part['bias'])}",
             f"input = {table(part['input'])}",
             f"switch = {table(part['switch'])}",
             f"clamp = {table(part['clamp'])}",
             f"pump = {table(part['pump'])}",
             f"inverter = {{nmos = {table(part['inverter']['nmos'])}, pmos = {table(part['inverter']['pmos'])}}}",
             f"logic = {{nmos = {table(part['logic']['nmos'])}, pmos = {table(part['logic']['pmos'])}}}",
             ""]
    return "\n".join(lines)


def without_startup(text, marker):
    index = text.find(marker)
    return text if index < 0 else text[:index].rstrip() + "\n"


def na(value):
    return f"{value * 1e9:.1f}"


def report_section(sizing):
    part, rows = sizing["part"], sizing["rows"]
    bias, m6 = part["bias"], part["input"]
    worst = least_room(rows)
    lines = [SECTION, "",
             "The start-up follows Section 3.1 and Figure 7 of \"A Low-Power CMOS Bandgap Voltage Reference for "
             "Supply Voltages Down to 0.5 V\": a comparator of three inverters whose first stage (M5, M6) sets the "
             "threshold, and a charge pump C_SU clocked by the phases. M5 is "
             f"{bias['stack']} fingers of {integrator.short_name(bias['model'])} {bias['w']:g}/{bias['l']:g} um in "
             f"series with their gates at VSS, and M6 is {integrator.short_name(m6['model'])} {m6['w']:g}/{m6['l']:g} "
             "um with its gate on VREF. While VREF is under the threshold, a second copy of M5's bias is mirrored "
             "into the pMOS mirror diode, one load unit of that mirror drives the follower gate, and C_SU, charged to "
             f"VDD in phase 1, is shared onto CF's ZF plate in phase 2 ({part['pump']['pf']:g} pF). Above the "
             "threshold the feed, the load unit and the pump switches are off (design review R12).", "",
             "The release level is the VREF at which the replica carries as much current as the feed gave the "
             "mirror diode, so the integrator's bias does not fall when the comparator lets go. The threshold must "
             f"lie between it and VREF less {sizing['margin'] * 1e3:.0f} mV at every corner, at both temperature "
             "ends and both supply ends (R14). VREF is the design file's predicted operating point. Currents are "
             "from ngspice DC sweeps of the start-up cell with its own copy of the mirror diode.", "",
             "| Corner | Temp (C) | VDD (V) | Release level (V) | Threshold (V) | VREF less margin (V) | "
             "Core current at release (nA) | Bias, released (nA) | Feed (nA) | Start-up supply, active (nA) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['temp']:g} | {row['vdd']:g} | {row['release']:.3f} | "
                     f"{row['threshold']:.3f} | {row['top']:.3f} | {na(row['core_at_release'])} | "
                     f"{na(row['standing'])} | {na(row['feed'])} | {na(row['active'])} |")
    lines += ["", f"The threshold comes nearest its window at {worst['corner']}, {worst['temp']:g} C and "
              f"{worst['vdd']:g} V, {min(worst['below'], worst['above']) * 1e3:.0f} mV inside. Of the lengths of "
              "M6 tried, the sizing takes the one with the most room at its worst point:", "",
              "| M6 W/L (um) | Least room under (mV) | Least room above (mV) | Note |", "|---|---|---|---|"]
    for entry in sizing["tried"]:
        below = min(row["below"] for row in entry["rows"])
        above = min(row["above"] for row in entry["rows"])
        geometry = f"{entry['part']['input']['w']:g}/{entry['part']['input']['l']:g}"
        note = "chosen" if entry["part"] is part else ""
        lines.append(f"| {geometry} | {below * 1e3:.0f} | {above * 1e3:.0f} | {note} |")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="size the start-up around the sized block")
    parser.add_argument("kit")
    parser.add_argument("--designs", help="folder of the design file, rewritten with the start-up (default designs/)")
    parser.add_argument("--doc", help="folder of the sizing report, extended with the start-up (default docs/sizing)")
    parser.add_argument("--folder", help="run folder (default build/size/KIT)")
    args = parser.parse_args(argv)
    design_dir = Path(args.designs or designs.ROOT / "designs")
    doc = Path(args.doc or designs.ROOT / "docs" / "sizing") / f"{args.kit}.md"
    try:
        sizing = size_startup(args.kit, design_root=design_dir.parent, folder=args.folder)
        if not doc.is_file():
            raise StartupError(f"no sizing report {doc}; run the integrator sizing first")
    except (StartupError, kits.KitError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    path = design_dir / f"{args.kit}.toml"
    path.write_text(without_startup(path.read_text(), "[startup]") + "\n" + design_section(sizing))
    doc.write_text(without_startup(doc.read_text(), SECTION) + "\n" + report_section(sizing))
    worst = least_room(sizing["rows"])
    print(f"{args.kit}: start-up threshold {min(worst['below'], worst['above']) * 1e3:.0f} mV inside its window "
          f"at {worst['corner']}, {worst['temp']:g} C and {worst['vdd']:g} V")
    print(path)
    print(doc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
