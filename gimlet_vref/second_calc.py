import argparse
import csv
import math
import sys
from pathlib import Path

from gimlet_vref import design as designs

TOLERANCE = 0.05
CORNER = "tt"

# design file key, bench row, unit
PAIRS = (
    ("vref_v", "core_vref", "V"),
    ("branch_current_ua", "core_ibranch", "uA"),
)

# The block's predictions against its benches at tt: the sizing's total supply current within 10 %, its
# loop time constant from k against the decay of VREF in the settle run within a factor of 1.5, and its
# PSRR estimate against the psrr run within a factor of 2 in the 1 kHz amplitude of VREF.
# design file key in [integrator], bench row, where the row ran, unit, kind, bound
BLOCK = (
    ("supply_ua_tt", "supply_current", "tt temp=27 vdd=1.2", "uA", "relative", 0.10),
    ("loop_tau_periods", "loop_decay", "tt", "periods", "factor", 1.5),
    ("psrr_db_tt", "psrr_1k", "tt", "dB", "decibels", 2.0),
)


# Comparisons that miss their bound and stand as listed misses: printed, and not failing the run. One
# that meets its bound while listed fails, so the list cannot go stale.
LISTED = {
    "psrr_db_tt": ("on the first N = 8 design (45/4 um units) the sizing's open-loop dVREF/dVDD was 1.8 times "
                   "an open-loop ngspice run (docs/review.md, R2)"),
}


class CompareError(Exception):
    pass


def read_values(path):
    """Every row of a signoff run's values.csv, keyed by row and where it ran."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no bench values at {path}; run signoff first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise CompareError(f"{path}: header {reader.fieldnames} lacks row, where, value, netlist")
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise CompareError(f"{path}:{line}: value {record['value']!r} of {record['row']} is not a number")
            if not math.isfinite(value):
                raise CompareError(f"{path}:{line}: value of {record['row']} is {value}")
            key = (record["row"], record["where"])
            if key in values:
                raise CompareError(f"{path}:{line}: {record['row']} at {record['where']} appears twice")
            values[key] = (value, record["netlist"])
    return values


def at_corner(values, corner=CORNER):
    return {row: value for (row, where), value in values.items() if where == corner}


def bench_values(path, corner=CORNER):
    return at_corner(read_values(path), corner)


def compare(core, values, tolerance=TOLERANCE):
    rows = []
    for key, row, unit in PAIRS:
        if key not in core:
            raise CompareError(f"the design file has no core.{key}")
        if row not in values:
            raise CompareError(f"the bench values have no row {row} at {CORNER}")
        solved = float(core[key])
        bench, netlist = values[row]
        if netlist != "layout":
            raise CompareError(f"{row} at {CORNER} comes from the {netlist} netlist, not the extracted layout")
        if bench == 0:
            raise CompareError(f"{row} at {CORNER} is zero")
        error = (solved - bench) / bench
        rows.append((key, solved, bench, unit, netlist, error, abs(error) <= tolerance))
    return rows


def compare_block(integrator, values):
    """The block's predictions against its rows, on whichever netlist signoff ran them."""
    rows = []
    for key, row, where, unit, kind, bound in BLOCK:
        if not isinstance(integrator.get(key), (int, float)) or isinstance(integrator.get(key), bool):
            raise CompareError(f"the design file has no integrator.{key}")
        if (row, where) not in values:
            raise CompareError(f"the bench values have no row {row} at {where}")
        predicted = float(integrator[key])
        bench, netlist = values[(row, where)]
        if not bench > 0 or not predicted > 0:
            raise CompareError(f"{row} at {where} or integrator.{key} is not positive")
        if kind == "relative":
            error = (predicted - bench) / bench
            ok = abs(error) <= bound
        elif kind == "decibels":
            error = 10 ** (abs(predicted - bench) / 20)
            ok = error <= bound
        else:
            error = max(predicted / bench, bench / predicted)
            ok = error <= bound
        rows.append((key, predicted, bench, unit, netlist, kind, error, bound, ok))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="the solver's sizing in the design file against the core bench at tt")
    parser.add_argument("kit")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    args = parser.parse_args(argv)
    try:
        design = designs.load(args.kit)
        values = read_values(args.values)
        rows = compare(design["core"], at_corner(values))
        block = compare_block(design["integrator"], values) if "integrator" in design else []
    except (designs.DesignError, CompareError, OSError) as error:
        print(f"second calculation: {error}", file=sys.stderr)
        return 1
    for key, solved, bench, unit, netlist, error, ok in rows:
        print(f"{key:<18} solver {solved:.4g} {unit}  bench {bench:.4g} {unit} ({netlist})  "
              f"{error * 100:+.2f} %  {'ok' if ok else f'over {TOLERANCE * 100:g} %'}")
    failed = [row for row in rows if not row[-1]]
    for key, predicted, bench, unit, netlist, kind, error, bound, ok in block:
        measure = f"{error * 100:+.2f} %" if kind == "relative" else f"a factor of {error:.2f}"
        limit = f"{bound * 100:g} %" if kind == "relative" else f"a factor of {bound:g}"
        verdict = verdict_of(key, ok, limit)
        print(f"{key:<18} sizing {predicted:.4g} {unit}  bench {bench:.4g} {unit} ({netlist})  {measure}  {verdict}")
        if ok == (key in LISTED):
            failed.append(key)
    return 1 if failed else 0


def verdict_of(key, ok, limit):
    if key in LISTED:
        return f"listed miss: {LISTED[key]}" if not ok else "met, but still listed as a miss; take it off LISTED"
    return "ok" if ok else f"over {limit}"


if __name__ == "__main__":
    sys.exit(main())
