"""The CI budget from the bottom up: every run of every configuration, its periods, its cost a period and each stage's minutes on 2 cores."""
import argparse
import math
import sys
import tomllib
from pathlib import Path

from gimlet_vref import bench
from gimlet_vref import design as designs

CORES = 2
LIMIT_MIN = 60.0
PLAN_MIN = 52.0
MC_SAMPLES = 30
TEMP_BENCH_VDD = 1.2
CORNERS = ("tt", "ss_cold", "ff_hot")
RIPPLE_PHASES = 4
STAGES = ("install", "tests", "fits_size_agreement", "builds_checks", "vref_sky130", "vref_sg13g2", "dsm_sky130",
          "dsm_sg13g2")
LATER = ("ripple_quiet_periods", "ripple_tau_count", "noise_periods_each", "dsm_inputs", "dsm_periods_each")


class BudgetError(Exception):
    pass


def load_costs(path):
    """Cost a period of each deck, the stages' serial parts and the later benches' counts, with their sources."""
    try:
        costs = tomllib.loads(Path(path).read_text())
        for section in ("period", "serial", "later"):
            if not isinstance(costs[section], dict) or not costs[section]:
                raise KeyError(section)
        missing = [name for name in STAGES if name not in costs["serial"]]
        missing += [name for name in LATER if name not in costs["later"]]
        if missing:
            raise KeyError(", ".join(missing))
        for name in LATER:
            if not float(costs["later"][name]) > 0:
                raise ValueError(f"{name}: a count of {costs['later'][name]}")
        for name, entry in {**costs["period"], **costs["serial"]}.items():
            value = float(entry["value"])
            if not value >= 0 or not math.isfinite(value) or not entry["source"] or entry["kind"] not in ("measured", "estimate"):
                raise ValueError(f"{name}: a value of {value}, kind {entry['kind']!r}")
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BudgetError(f"{path}: incomplete or garbled ({error})") from error
    return costs


def clocked(design, loop, corner, temp, vdd, sample=False):
    run = {"corner": corner, "form": "short", "sample": sample}
    return bench.clocked_periods(design, run, loop, temp, vdd)


def block_runs(kit, design, loops, costs, keys):
    """(run, count, periods each, cost key) of a reference block's configuration in the short forms.

    keys names the cost a period of the block's clocked runs, of its ripple runs and of its noise runs.
    """
    cost_key = keys["block"]
    period = bench.clock(design, "tt")["period"]
    cycles = round(bench.SINE_CYCLES / bench.SINE_HZ / period)
    rows = []
    for corner in CORNERS:
        point = bench.corner_point(kit, corner)
        own_temp, own_vdd = point["corner_temp"], point["corner_vdd"]
        loop = loops[corner]
        own = clocked(design, loop, corner, own_temp, own_vdd)
        rows.append((f"{corner}: settle going on into the psrr sine", 1, own + cycles, cost_key))
        if not math.isclose(own_vdd, 1.0):
            rows.append((f"{corner}: settle at 1.0 V", 1, clocked(design, loop, corner, own_temp, 1.0), cost_key))
        each = [clocked(design, loop, corner, temp, TEMP_BENCH_VDD) for temp in bench.TEMP_POINTS]
        rows.append((f"{corner}: temp passes (27 C also the supply run)", len(each), max(each), cost_key))
        run = {"corner": corner, "form": "short", "temp": own_temp, "vdd": own_vdd, "vdd_lo": 1.0,
               "vdd_nom": TEMP_BENCH_VDD, "vdd_hi": 1.8}
        for name in bench.RAMPED:
            plan, _ = bench.holds(design, run, name, loop)
            rows.append((f"{corner}: {name}", 1, round(plan[-1][1] / period), cost_key))
        if keys.get("ripple"):
            quiet, settle = costs["later"]["ripple_quiet_periods"], costs["later"]["ripple_tau_count"]
            length = own + quiet + math.ceil(settle * bench.loop_point(loop, own_temp, own_vdd, corner)[0])
            rows.append((f"{corner}: ripple at four phases (later)", RIPPLE_PHASES, length, keys["ripple"]))
    tt = bench.corner_point(kit, "tt")
    rows.append(("tt: settle of each Monte Carlo sample", MC_SAMPLES,
                 clocked(design, loops["tt"], "tt", tt["corner_temp"], tt["corner_vdd"], sample=True), cost_key))
    for corner in CORNERS:
        loop = loops[corner]
        # the fault's VREF starts far from the landing, so each pass goes on from its end; priced at the
        # long form's length for that second run
        each = [clocked(design, loop, corner, temp, TEMP_BENCH_VDD) for temp in bench.TEMP_POINTS]
        longest = max(each) + bench.clock(design, corner)["periods"]
        rows.append((f"R1 fault, {corner}: temp passes, each run twice (at most)", len(each), longest, cost_key))
    if keys.get("noise"):
        rows.append(("tt: noise high band, two seeds (later)", 2, costs["later"]["noise_periods_each"], keys["noise"]))
    return rows


def modulator_runs(kit, design, loops, costs):
    """The bitstream bench of a modulator: at each corner the reference settles, then each input in turn."""
    later = costs["later"]
    rows = []
    for corner in CORNERS:
        point = bench.corner_point(kit, corner)
        settle = clocked(design, loops[corner], corner, point["corner_temp"], point["corner_vdd"])
        length = settle + later["dsm_inputs"] * later["dsm_periods_each"]
        rows.append((f"{corner}: bitstream, {later['dsm_inputs']} inputs in turn (later)", 1, length, "dsm"))
    return rows


def cost_of(costs, key):
    try:
        return float(costs["period"][key]["value"])
    except KeyError as error:
        raise BudgetError(f"no cost a period for {key!r}") from error


def stage_table(rows, costs):
    total_cpu = 0.0
    lines = ["| Run | Runs | Periods each | Periods | s a period | CPU s |", "|---|---|---|---|---|---|"]
    for name, count, periods, key in rows:
        cost = cost_of(costs, key)
        cpu = count * periods * cost
        total_cpu += cpu
        lines.append(f"| {name} | {count} | {periods} | {count * periods} | {cost:.3g} ({key}) | {cpu:.0f} |")
    return lines, total_cpu


# stages of .ci/run in order, with what runs in each
SERIAL_ONLY = ("install", "tests", "fits_size_agreement", "builds_checks")


def budget(kit="sky130", root=designs.ROOT, costs_path=None):
    """The stage table, the run tables and the total in minutes on 2 cores.

    The SG13G2 block and both modulators are not built yet; their runs take the SKY130 design and loop
    table in place of their own, and their costs a period are estimates.
    """
    costs = load_costs(costs_path or Path(root) / "docs" / "budget" / "costs.toml")
    design = designs.load(kit, root)
    loops = {corner: bench.load_loop(kit, corner, root) for corner in CORNERS}
    stages = [
        ("vref_sky130", block_runs(kit, design, loops, costs, {"block": "sky130_extracted", "ripple": "sky130_ripple",
                                                                 "noise": "sky130_noise"})),
        ("vref_sg13g2", block_runs(kit, design, loops, costs, {"block": "sg13g2_schematic", "ripple": "sg13g2_ripple",
                                                                 "noise": "sg13g2_schematic"})),
        ("dsm_sky130", modulator_runs(kit, design, loops, costs)),
        ("dsm_sg13g2", modulator_runs(kit, design, loops, costs)),
    ]
    report, minutes = [], {}
    for stage in SERIAL_ONLY:
        minutes[stage] = float(costs["serial"][stage]["value"]) / 60
    for stage, rows in stages:
        lines, cpu = stage_table(rows, costs)
        serial = float(costs["serial"][stage]["value"])
        minutes[stage] = (cpu / CORES + serial) / 60
        report += [f"### {stage}", "", *lines, "",
                   f"CPU {cpu:.0f} s, {cpu / CORES / 60:.1f} min on {CORES} cores, and a serial part of {serial / 60:.1f} min "
                   f"({costs['serial'][stage]['kind']}): {minutes[stage]:.1f} min.", ""]
    total = sum(minutes.values())
    summary = ["| Stage | Minutes on 2 cores | Serial part from |", "|---|---|---|"]
    for stage, value in minutes.items():
        entry = costs["serial"][stage]
        summary.append(f"| {stage} | {value:.1f} | {entry['source']} ({entry['kind']}) |")
    summary.append(f"| total | {total:.1f} | against {PLAN_MIN:g} of the {LIMIT_MIN:g} min |")
    return summary, report, total


def main(argv=None):
    parser = argparse.ArgumentParser(description="the CI budget from the bottom up")
    parser.add_argument("--costs", help="docs/budget/costs.toml by default")
    parser.add_argument("--out", help="also write the tables here, for docs/budget/table.md")
    args = parser.parse_args(argv)
    try:
        summary, report, total = budget(costs_path=args.costs)
    except (BudgetError, bench.BenchError, designs.DesignError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    text = "\n".join(summary + [""] + report)
    print(text)
    if args.out:
        Path(args.out).write_text(f"<!-- Generated by `make budget` (python -m gimlet_vref.budget) from "
                                  f"docs/budget/costs.toml and designs/sky130.loop.toml; do not edit. -->\n\n{text}")
    if total > PLAN_MIN:
        print(f"budget: the stages add up to {total:.2f} min, over the {PLAN_MIN:g} min of the plan", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
