"""What one clock period of the SKY130 vref_top schematic costs ngspice, and what each option and cell adds."""
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gimlet_vref import bench, kits, spice, waves
from gimlet_vref import design as designs

COMMAND = "make period-cost"
KIT = "sky130"
CORNER = "tt"
VDD = 1.2
TEMP_C = 27.0
PERIODS = 20
WORKERS = 4
CELLS = ("vref_core", "vref_clockgen", "vref_integrator", "vref_startup", "vref_top")
DECK = "benches/period_cost.sp"
FOLDER = Path("build/period_cost")
NAME = "period_cost"
WAVE = "wave.txt"
OPTIONS = ".option reltol=5e-5 method=gear"
EDGE_S = 5e-9
STEP_S = 1e-6

# rusage lines of the log, each read once
FIELDS = {"iterations": "Transient iterations", "timepoints": "Transient timepoints",
          "accepted": "Accepted timepoints", "rejected": "Rejected timepoints",
          "analysis_s": "Transient analysis time", "load_s": "Transient load time"}
COUNTS = ("iterations", "timepoints", "accepted", "rejected")
POINTS = re.compile(r'^"?time points: (\S+?)"?$')


class CostError(Exception):
    pass


# Netlist changes of the cell-share variants

def without_instance(text, instance):
    lines = text.splitlines()
    kept = [line for line in lines if line.split()[:1] != [instance]]
    if len(kept) != len(lines) - 1:
        raise CostError(f"the netlist holds {len(lines) - len(kept)} instances {instance}, not one")
    return "\n".join(kept) + "\n"


def chains(text, pattern):
    """Instances named PREFIX_k, grouped by prefix in netlist order, as {prefix: [(line number, fields)]}."""
    found = {}
    for number, line in enumerate(text.splitlines()):
        fields = line.split()
        match = re.fullmatch(pattern, fields[0]) if fields else None
        if match:
            found.setdefault(match[1], []).append((number, fields))
    return found


def first_of_stack(text, prefix):
    """The stack PREFIX_0 .. PREFIX_n left as PREFIX_0 alone, its drain moved to the stack's top drain."""
    stacks = chains(text, rf"({re.escape(prefix)})_\d+")
    if prefix not in stacks or len(stacks[prefix]) < 2:
        raise CostError(f"the netlist holds no stack {prefix}_0, {prefix}_1, ...")
    stack = stacks[prefix]
    for (_, lower), (_, upper) in zip(stack, stack[1:]):
        if upper[3] != lower[1]:
            raise CostError(f"{upper[0]} does not stand on {lower[0]} (source {upper[3]}, drain below {lower[1]})")
    lines = text.splitlines()
    first_line, first = stack[0]
    lines[first_line] = " ".join([first[0], stack[-1][1][1], *first[2:]])
    dropped = {number for number, _ in stack[1:]}
    return "\n".join(line for number, line in enumerate(lines) if number not in dropped) + "\n"


def merged_resistors(text):
    """Every series string of resistor segments as one resistor of the summed length."""
    strings = {prefix: segments for prefix, segments in chains(text, r"X(\w+?)_\d+").items()
               if len(segments[0][1]) > 4 and "__res_" in segments[0][1][4]}
    if not strings:
        raise CostError("the netlist holds no resistor string")
    lines = text.splitlines()
    dropped = set()
    lengths = {}
    for prefix, segments in strings.items():
        total = 0.0
        for (_, lower), (_, upper) in zip(segments, segments[1:]):
            if upper[1] != lower[2]:
                raise CostError(f"{upper[0]} does not follow {lower[0]} in series")
        for _, fields in segments:
            sizes = [field for field in fields[5:] if field.startswith("l=")]
            if len(sizes) != 1:
                raise CostError(f"{fields[0]} has no single length")
            total += float(sizes[0][2:])
        first_line, first = segments[0]
        rest = [field for field in first[5:] if not field.startswith("l=")]
        lines[first_line] = " ".join([f"X{prefix}", first[1], segments[-1][1][2], *first[3:5], *rest, f"l={total:g}"])
        dropped |= {number for number, _ in segments[1:]}
        lengths[prefix] = total
    return "\n".join(line for number, line in enumerate(lines) if number not in dropped) + "\n", lengths


def no_startup(text):
    return without_instance(text, "xstart")


def short_stacks(text):
    return first_of_stack(first_of_stack(text, "XM5"), "XMB")


def one_resistor(text):
    return merged_resistors(text)[0]


# Variants: the deck's options, the clock edge and print step, and the netlist changes

def variant(name, about, options=OPTIONS, edge=EDGE_S, step=STEP_S, cell=None, change=None, share=False):
    return {"name": name, "about": about, "options": options, "edge": edge, "step": step,
            "cell": cell, "change": change, "share": share}


VARIANTS = [
    variant("baseline", "gear, reltol 5e-5, edge 5 ns, step 1 us"),
    variant("trap", "trap, reltol 5e-5", options=".option reltol=5e-5 method=trap"),
    variant("gear_1e-4", "gear, reltol 1e-4", options=".option reltol=1e-4 method=gear"),
    variant("trap_1e-4", "trap, reltol 1e-4", options=".option reltol=1e-4 method=trap"),
    variant("edge_2ns", "clock edge 2 ns", edge=2e-9),
    variant("edge_20ns", "clock edge 20 ns", edge=20e-9),
    variant("step_0.1us", "print step 0.1 us", step=0.1e-6),
    variant("step_10us", "print step 10 us", step=10e-6),
    variant("no_startup", "start-up cell left out", cell="vref_top",
            change=no_startup, share=True),
    variant("short_stacks", "M5 and MB stacks as one device each", cell="vref_startup",
            change=short_stacks, share=True),
    variant("one_resistor", "core strings as one resistor each", cell="vref_core",
            change=one_resistor, share=True),
]


# Deck

def params_lines(design, periods, edge, step):
    coefficients, temps = bench.polynomials(design, CORNER, VDD)
    if not temps[0] <= TEMP_C <= temps[-1]:
        raise CostError(f"the operating point is predicted from {temps[0]:g} to {temps[-1]:g} C, not at {TEMP_C:g} C")
    clock = bench.clock(design, CORNER)
    period = clock["period"]
    high = clock["duty"] * period - edge
    if not high > 0:
        raise CostError(f"a clock edge of {edge:g} s leaves no high phase")
    lines = [f"* run parameters from designs/{KIT}.toml at {CORNER}, written by gimlet_vref.period_cost",
             f".param vdd = {VDD:g}", f".param ictemp = {TEMP_C:g}", f".temp {TEMP_C:g}"]
    lines += [f".param {name} = {{{bench.expression(values)}}}" for name, values in coefficients.items()]
    lines += [f".param clk_period = {period:.9g}", f".param clk_delay = {period / 4:.9g}",
              f".param clk_edge = {edge:.9g}", f".param clk_high = {high:.9g}",
              f".param periods = {periods}", f".param tstep = {step:.9g}"]
    missing = [name for name in bench.OP_PARAMS if name not in coefficients]
    if missing:
        raise CostError(f"the operating point lacks {', '.join(missing)}")
    return lines, period


def deck_text(body, header, includes, params, options):
    title, _, rest = body.partition("\n")
    if not title.startswith("*"):
        raise CostError(f"{DECK} must begin with its title line")
    if rest.count(OPTIONS) != 1:
        raise CostError(f"{DECK} must hold the line {OPTIONS!r} once")
    rest = rest.replace(OPTIONS, options)
    return "\n".join([title, *header, *[f".include {path}" for path in includes], *params, rest])


# Figures from a run

def rusage(text):
    found = {}
    for line in text.splitlines():
        label, equals, value = line.partition("=")
        label = label.strip()
        for key, name in FIELDS.items():
            if equals and label in (name, name + " (seconds)"):
                if key in found:
                    raise CostError(f"the log prints {name!r} twice")
                try:
                    number = float(value)
                except ValueError as error:
                    raise CostError(f"unparsed rusage line {line.strip()!r}") from error
                if not math.isfinite(number) or number < 0:
                    raise CostError(f"rusage line {line.strip()!r} is not a count or a time")
                if key in COUNTS and number != int(number):
                    raise CostError(f"rusage line {line.strip()!r} is not a whole count")
                found[key] = number
    missing = [FIELDS[key] for key in FIELDS if key not in found]
    if missing:
        raise CostError(f"the log lacks the rusage lines {', '.join(missing)}")
    if found["timepoints"] == 0 or found["analysis_s"] == 0:
        raise CostError("the log reports no transient time points or no analysis time")
    return found


def printed_points(text):
    found = [match for match in (POINTS.match(line.strip()) for line in text.splitlines()) if match]
    if len(found) != 1:
        raise CostError(f"the log prints {len(found)} lines of time points, not one")
    try:
        return int(found[0][1])
    except ValueError as error:
        raise CostError(f"unparsed time points {found[0][1]!r}") from error


def period_means(time, values, period, periods):
    """Mean of the wave over each whole period from t = 0."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not period > 0 or periods < 1:
        raise CostError(f"{periods} periods of {period:g} s")
    if time.size < 2 or time[0] > waves.TIME_TOLERANCE_S or time[-1] < periods * period - waves.TIME_TOLERANCE_S:
        span = f"{time[0]:.9g} to {time[-1]:.9g} s" if time.size else "empty"
        raise CostError(f"the wave ({span}) does not hold {periods} periods of {period:g} s")
    try:
        return np.array([waves.mean(time, values, index * period, (index + 1) * period) for index in range(periods)])
    except waves.WaveError as error:
        raise CostError(str(error)) from error


def figures(counts, means, periods):
    return {"points": counts["accepted"] / periods,
            "iterations": counts["iterations"] / counts["timepoints"],
            "rejected": counts["rejected"] / counts["timepoints"],
            "cpu_s": counts["analysis_s"] / periods,
            "load": counts["load_s"] / counts["analysis_s"],
            "vref": float(means[-1]), "means": means}


# Runs

def run_variant(spec, folder, periods, root):
    """One variant in its own folder: figures, or the variant's name and what went wrong."""
    root = Path(root)
    folder = Path(folder).resolve() / spec["name"]
    try:
        design = designs.load(KIT, root)
        folder.mkdir(parents=True, exist_ok=True)
        includes = []
        for cell in CELLS:
            source = root / "cells" / KIT / f"{cell}.spice"
            if spec["cell"] == cell:
                copy = folder / source.name
                copy.write_text(spec["change"](source.read_text()))
                includes.append(copy)
            else:
                includes.append(source.resolve())
        params, period = params_lines(design, periods, spec["edge"], spec["step"])
        header = kits.corner_lines(KIT, CORNER)
        deck = deck_text((root / DECK).read_text(), header, includes, params, spec["options"])
        (folder / WAVE).unlink(missing_ok=True)
        spice.run(deck, folder, NAME, kit=KIT, raws=[])
        log = (folder / f"{NAME}.log").read_text()
        counts = rusage(log)
        if printed_points(log) != counts["accepted"]:
            raise CostError(f"length(time) is {printed_points(log)}, rusage reports {counts['accepted']:g} accepted points")
        wave = waves.read(folder / WAVE, ("vref",))
        return spec["name"], figures(counts, period_means(wave["time"], wave["vref"], period, periods), periods), None
    except (CostError, spice.SpiceError, waves.WaveError, kits.KitError, designs.DesignError,
            bench.BenchError, OSError) as error:
        return spec["name"], None, f"{spec['name']}: {error}"


def run_all(variants, folder, periods, workers, root=designs.ROOT):
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run_variant, spec, folder, periods, root) for spec in variants]
        for job in jobs:
            name, result, failure = job.result()
            if failure:
                failures.append(failure)
            else:
                results[name] = result
    if failures:
        raise CostError("variants failed:\n" + "\n".join(failures))
    return results


# Table

def table(variants, results, periods, lengths):
    base = results["baseline"]
    rows = ["| Variant | Run | Points a period | Iterations a point | Rejected | CPU s a period | Load share "
            "| Share of baseline CPU | Last period VREF (V) | Against baseline (uV) |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for spec in variants:
        row = results[spec["name"]]
        share = f"{(base['cpu_s'] - row['cpu_s']) / base['cpu_s'] * 100:.0f} %" if spec["share"] else ""
        rows.append(f"| {spec['name']} | {spec['about']} | {row['points']:.0f} | {row['iterations']:.2f} "
                    f"| {row['rejected'] * 100:.0f} % | {row['cpu_s']:.3f} | {row['load'] * 100:.0f} % | {share} "
                    f"| {row['vref']:.6f} | {(row['vref'] - base['vref']) * 1e6:+.1f} |")
    merged = ", ".join(f"{prefix} {length:g} um" for prefix, length in lengths.items())
    return "\n".join([f"vref_top schematic at {CORNER}, {VDD:g} V, {TEMP_C:g} C, {periods} periods a run "
                      f"from the predicted operating point (`{COMMAND}`)", "", *rows, "",
                      f"one_resistor strings: {merged}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="cost of one clock period of the SKY130 vref_top schematic")
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    args = parser.parse_args(argv)
    if args.periods < 1 or args.workers < 1:
        print("Error: the periods and workers must be 1 or more", file=sys.stderr)
        return 1
    try:
        _, lengths = merged_resistors((designs.ROOT / "cells" / KIT / "vref_core.spice").read_text())
        results = run_all(VARIANTS, args.folder, args.periods, args.workers)
    except CostError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    text = table(VARIANTS, results, args.periods, lengths)
    args.folder.mkdir(parents=True, exist_ok=True)
    (args.folder / "table.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
