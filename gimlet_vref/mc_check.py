"""The solver's predicted spread of VREF against a Monte Carlo run of the core bench."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from gimlet_vref import design as designs
from gimlet_vref import spread

TOLERANCE = 0.25
SPREAD_BOUND = spread.SPREAD_BOUND
FIGURE = re.compile(r"^vref_v = (\S+)\s*$")
SAMPLE = re.compile(r"^tt_sample_(\d+)$")


class MonteCarloError(Exception):
    pass


def sample_values(folder, samples):
    """VREF of samples 1 to samples at tt, each read from its run folder's log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MonteCarloError(f"no Monte Carlo runs at {folder}; run make mc")
    found = {int(match.group(1)): path for path in folder.iterdir()
             if path.is_dir() and (match := SAMPLE.match(path.name))}
    missing = [index for index in range(1, samples + 1) if index not in found]
    if missing:
        raise MonteCarloError(f"{folder}: {len(missing)} of {samples} samples have no run folder "
                              f"(first: {missing[0]})")
    values = []
    for index in range(1, samples + 1):
        log = found[index] / "run.log"
        if not log.is_file():
            raise MonteCarloError(f"{log}: no log")
        text = log.read_text(errors="replace")
        errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
        if errors:
            raise MonteCarloError(f"{log}: {errors[0].strip()}")
        figures = [FIGURE.match(line.strip()) for line in text.splitlines() if line.strip().startswith("vref_v =")]
        if len(figures) != 1 or figures[0] is None:
            raise MonteCarloError(f"{log}: expected one line 'vref_v = number', found {len(figures)}")
        try:
            value = float(figures[0].group(1))
        except ValueError:
            raise MonteCarloError(f"{log}: vref_v {figures[0].group(1)!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise MonteCarloError(f"{log}: vref_v = {value}")
        values.append(value)
    return np.array(values)


def statistics(values):
    if len(values) < 2:
        raise MonteCarloError("a spread needs at least two samples")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return {"samples": len(values), "mean": mean, "sigma": sigma, "fraction": sigma / mean}


def compare(predicted_pct, measured, tolerance=TOLERANCE):
    """Predicted sigma/mean (in %) against the measured spread: the ratio and whether it lies within the tolerance."""
    if not isinstance(predicted_pct, (int, float)) or isinstance(predicted_pct, bool) or not predicted_pct > 0:
        raise MonteCarloError(f"the design file's sigma_vref_pct {predicted_pct!r} is not a positive number")
    ratio = predicted_pct / 100 / measured["fraction"]
    return {"ratio": ratio, "met": abs(ratio - 1) <= tolerance,
            "under_bound": measured["fraction"] <= SPREAD_BOUND}


def main(argv=None):
    parser = argparse.ArgumentParser(description="predicted spread of VREF against a Monte Carlo run of the core bench")
    parser.add_argument("kit")
    parser.add_argument("folder", help="the bench's run folders, tt_sample_1 and on")
    parser.add_argument("--samples", type=int, default=300)
    args = parser.parse_args(argv)
    try:
        core = designs.load(args.kit)["core"]
        if "sigma_vref_pct" not in core:
            raise MonteCarloError(f"designs/{args.kit}.toml has no sigma_vref_pct; run make size")
        measured = statistics(sample_values(args.folder, args.samples))
        result = compare(core["sigma_vref_pct"], measured)
    except (designs.DesignError, MonteCarloError, OSError) as error:
        print(f"mc check: {error}", file=sys.stderr)
        return 1
    print(f"{measured['samples']} samples at tt: mean {measured['mean']:.5f} V, sigma {measured['sigma'] * 1e3:.3f} mV, "
          f"sigma/mean {measured['fraction'] * 100:.3f} %  "
          f"{'within' if result['under_bound'] else 'over'} the {SPREAD_BOUND * 100:g} % bound")
    print(f"solver: {core['sigma_vref_pct']:.3f} %, {result['ratio']:.3f} times the measured spread  "
          f"{'ok' if result['met'] else f'outside {TOLERANCE * 100:g} %'}")
    return 0 if result["met"] and result["under_bound"] else 1


if __name__ == "__main__":
    sys.exit(main())
