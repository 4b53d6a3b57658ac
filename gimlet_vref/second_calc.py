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


class CompareError(Exception):
    pass


def bench_values(path, corner=CORNER):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no bench values at {path}; run signoff first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise CompareError(f"{path}: header {reader.fieldnames} lacks row, where, value, netlist")
        for line, record in enumerate(reader, start=2):
            if record["where"] != corner:
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise CompareError(f"{path}:{line}: value {record['value']!r} of {record['row']} is not a number")
            if not math.isfinite(value):
                raise CompareError(f"{path}:{line}: value of {record['row']} is {value}")
            if record["row"] in values:
                raise CompareError(f"{path}:{line}: {record['row']} at {corner} appears twice")
            values[record["row"]] = (value, record["netlist"])
    return values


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="the solver's sizing in the design file against the core bench at tt")
    parser.add_argument("kit")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    args = parser.parse_args(argv)
    try:
        core = designs.load(args.kit)["core"]
        rows = compare(core, bench_values(args.values))
    except (designs.DesignError, CompareError, OSError) as error:
        print(f"second calculation: {error}", file=sys.stderr)
        return 1
    for key, solved, bench, unit, netlist, error, ok in rows:
        print(f"{key:<18} solver {solved:.4g} {unit}  bench {bench:.4g} {unit} ({netlist})  "
              f"{error * 100:+.2f} %  {'ok' if ok else f'over {TOLERANCE * 100:g} %'}")
    return 0 if all(row[-1] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
