"""Short-form bench figures against their long-form twins at tt; --short and --long each hold DIR/BENCH, a copy of build/signoff/vref_sky130.sim.BENCH."""
import argparse
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CORNER = "tt"
CONFIG = "signoff/vref_sky130.toml"
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
STATISTICS = ("sigma/mean",)


class LongFormError(Exception):
    pass


@dataclass
class Bound:
    value: float
    row: str
    note: str = ""


@dataclass
class Line:
    figure: str
    where: str
    short: float | None
    long: float
    bound: Bound | None

    @property
    def difference(self):
        return None if self.short is None else self.short - self.long

    @property
    def status(self):
        if self.short is None:
            return "missing"
        if self.bound is None:
            return "not gated"
        return "ok" if abs(self.difference) <= self.bound.value else "over"

    @property
    def failed(self):
        return self.status in ("missing", "over")


# Run logs

def natural_key(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def parse_log(log):
    """Figures of one command.log, each line 'name = number'."""
    log = Path(log)
    if not log.is_file():
        raise LongFormError(f"{log}: no log")
    figures = {}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if match is None:
            raise LongFormError(f"{log}, line {number}: not 'name = number': {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise LongFormError(f"{log}, line {number}: {name} {text!r} is not a number") from None
        if not math.isfinite(value):
            raise LongFormError(f"{log}, line {number}: {name} = {text}")
        if name in figures:
            raise LongFormError(f"{log}, line {number}: {name} printed twice")
        figures[name] = value
    if not figures:
        raise LongFormError(f"{log}: the bench printed no figure")
    return figures


def run_folders(folder, bench):
    """The bench's run folders at tt (tt, tt_vdd_1.0, tt_sample_3 and the like) and the names of any others."""
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise LongFormError(f"{runs}: no run folder of the {bench} bench")
    found = sorted((path for path in runs.iterdir() if path.is_dir()), key=lambda path: natural_key(path.name))
    ours = [path for path in found if path.name == CORNER or path.name.startswith(CORNER + "_")]
    if not ours:
        raise LongFormError(f"{runs}: no run at {CORNER}")
    return ours, [path.name for path in found if path not in ours]


def read_figures(folder, bench):
    """{(bench.figure, where): value} over the bench's runs at tt, where being the run folder's name."""
    runs, _ = run_folders(folder, bench)
    figures = {}
    for run in runs:
        for name, value in parse_log(run / "command.log").items():
            figures[(f"{bench}.{name}", run.name)] = value
    return figures


# Rows and bounds

def read_toml(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise LongFormError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise LongFormError(f"{path}: {error}") from None


def load_rows(config):
    """Every [[spec]] row of the configuration and of the files it includes, which are named from the project's root."""
    data = read_toml(config)
    rows = list(data.get("spec", []))
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += read_toml(include).get("spec", [])

    for row in rows:
        name = row.get("name", "?")
        if not isinstance(row.get("figure"), str) or "." not in row["figure"]:
            raise LongFormError(f"{config}: row {name} has no figure BENCH.NAME")
        limits = [key for key in ("min", "max") if key in row]
        if not limits:
            raise LongFormError(f"{config}: row {name} has neither min nor max")
        for key in limits:
            if isinstance(row[key], bool) or not isinstance(row[key], (int, float)):
                raise LongFormError(f"{config}: row {name}: {key} {row[key]!r} is not a number")
    return rows


def row_conditions(row):
    """Run folder names at tt for the row's `at`, keys in alphabetical order as signoff names them."""
    at = row.get("at", {})
    keys = sorted(at)
    choices = [at[key] if isinstance(at[key], list) else [at[key]] for key in keys]
    return [CORNER + "".join(f"_{key}_{value}" for key, value in zip(keys, combination))
            for combination in itertools.product(*choices)]


def margin(row, value):
    sides = []
    if "max" in row:
        sides.append(row["max"] - value)
    if "min" in row:
        sides.append(value - row["min"])
    return min(sides)


def row_bound(row, long_figures, spread_pct=None):
    """A tenth of the row's margin at tt on the long form; zero where the row has none."""
    figure = row["figure"]
    values = []
    for where in row_conditions(row):
        if (figure, where) not in long_figures:
            raise LongFormError(f"row {row['name']} reads {figure} at {where}, which the long form does not print")
        values.append(long_figures[(figure, where)])

    statistic = row.get("statistic")
    if "samples" in row and statistic is not None:
        # One run holds no spread, so the row's margin is taken from the given sigma/mean
        if statistic not in STATISTICS:
            raise LongFormError(f"row {row['name']}: no bound for the statistic {statistic!r} of {figure}")
        if spread_pct is None:
            raise LongFormError(f"{figure} is read by the samples row {row['name']} ({statistic}), "
                                f"whose bound needs the spread of one run: give --spread-pct")
        least = margin(row, spread_pct / 100)
        bound = max(least, 0) / 10 * min(abs(value) for value in values)
        said = f"{row['name']} at {spread_pct:g} % spread"
    else:
        least = min(margin(row, value) for value in values)
        bound = max(least, 0) / 10
        said = row["name"]

    note = ""
    if least <= 0:
        note = (f"{figure}: the margin of row {row['name']} at {CORNER} is {least:.4g}, "
                f"so its bound is zero and the two forms must agree exactly")
    return Bound(bound, said, note)


def bounds(rows, long_figures, spread_pct=None):
    """{figure: Bound}, the least bound of each figure of the long form over the rows that read it."""
    present = {figure for figure, _ in long_figures}
    least = {}
    for row in rows:
        if row["figure"] not in present:
            continue
        bound = row_bound(row, long_figures, spread_pct)
        if row["figure"] not in least or bound.value < least[row["figure"]].value:
            least[row["figure"]] = bound
    return least


# Comparison

def is_sample(where):
    return "_sample_" in where


def compare(short_figures, long_figures, figure_bounds, sample_bounds=None):
    """One line a figure and condition of the long form, and notes of what the short form holds alone.

    A Monte Carlo sample's run is judged by signoff only through the rows with samples, so its figures
    take their bounds from those rows alone.
    """
    sample_bounds = sample_bounds or {}
    order = {figure: index for index, (figure, _) in reversed(list(enumerate(long_figures)))}
    keys = sorted(long_figures, key=lambda key: (order[key[0]], natural_key(key[1])))
    lines = [Line(figure, where, short_figures.get((figure, where)), long_figures[(figure, where)],
                  (sample_bounds if is_sample(where) else figure_bounds).get(figure)) for figure, where in keys]
    notes = [f"{figure} at {where} is printed by the short form only"
             for figure, where in short_figures if (figure, where) not in long_figures]
    return lines, notes


def number(value, digits):
    return "" if value is None else f"{value:.{digits}g}"


def table(lines, notes):
    text = ["| figure | where | short | long | difference | bound | row | result |",
            "|---|---|---:|---:|---:|---:|---|---|"]
    for line in lines:
        bound = "" if line.bound is None else number(line.bound.value, 4)
        row = "" if line.bound is None else line.bound.row
        text.append(f"| {line.figure} | {line.where} | {number(line.short, 9)} | {number(line.long, 9)} "
                    f"| {number(line.difference, 4)} | {bound} | {row} | {line.status} |")

    exact = sorted({line.bound.note for line in lines if line.bound is not None and line.bound.note})
    ungated = sorted({line.figure for line in lines if line.bound is None})
    remarks = exact + notes
    if ungated:
        remarks.append(f"no row reads {', '.join(ungated)}, so they are printed and not gated")
    if remarks:
        text.append("")
        text += [f"Note: {remark}." for remark in remarks]

    failed = [line for line in lines if line.failed]
    text.append("")
    if failed:
        text += [f"FAIL: {line.figure} at {line.where}: "
                 + ("missing from the short form" if line.status == "missing"
                    else f"differs by {line.difference:.4g}, over its bound of {line.bound.value:.4g}")
                 for line in failed]
    else:
        gated = sum(line.bound is not None for line in lines)
        text.append(f"PASS: {len(lines)} figures compared at {CORNER}, {gated} of them gated, each within its bound")
    return "\n".join(text) + "\n", not failed


def benches_of(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise LongFormError(f"{folder}: no such folder")
    benches = sorted(path.name for path in folder.iterdir() if path.is_dir())
    if not benches:
        raise LongFormError(f"{folder}: no bench folder")
    return benches


def run(short, long, config=CONFIG, spread_pct=None):
    """The comparison table and whether every figure is within its bound."""
    short_figures, long_figures, notes = {}, {}, []
    for bench in benches_of(long):
        long_figures.update(read_figures(Path(long) / bench, bench))
        short_figures.update(read_figures(Path(short) / bench, bench))
        for form, folder in (("long", long), ("short", short)):
            _, others = run_folders(Path(folder) / bench, bench)
            if others:
                notes.append(f"{bench}, {form} form: runs {', '.join(others)} are not at {CORNER} and not read")
    for bench in sorted(set(benches_of(short)) - set(benches_of(long))):
        notes.append(f"{bench} is run in the short form only and not compared")

    rows = load_rows(config)
    figure_bounds = bounds(rows, long_figures, spread_pct)
    sample_bounds = bounds([row for row in rows if "samples" in row], long_figures, spread_pct)
    lines, only_short = compare(short_figures, long_figures, figure_bounds, sample_bounds)
    return table(lines, notes + only_short)


def main(argv=None):
    parser = argparse.ArgumentParser(description="short-form bench figures against their long-form twins at tt")
    parser.add_argument("--short", required=True, help="DIR/BENCH, each a copy of build/signoff/vref_sky130.sim.BENCH")
    parser.add_argument("--long", required=True, help="the same for the long form")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--spread-pct", type=float,
                        help="sigma/mean of VREF in %%, for figures of rows with samples")
    parser.add_argument("--out", help="also write the table here")
    args = parser.parse_args(argv)
    if args.spread_pct is not None and not (math.isfinite(args.spread_pct) and args.spread_pct > 0):
        parser.error(f"--spread-pct {args.spread_pct} is not a positive number")

    try:
        text, passed = run(args.short, args.long, args.config, args.spread_pct)
    except LongFormError as error:
        print(f"long form: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
