"""Runs a block bench for signoff: the predicted operating point and the run's counts go ahead of the deck."""
import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from gimlet_vref import design as designs
from gimlet_vref import spice
from gimlet_vref import waves

BENCHES = ("settle", "temp", "supply", "line", "startup", "release", "psrr")
# benches that ramp VDD from 0 V and write their waveform for the figures here
RAMPED = ("line", "startup", "release")
SUPPLIES = ("vdd_lo", "vdd_nom", "vdd_hi")
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
# initial conditions of the decks, each from one predicted node
OP_PARAMS = {"op_vref": "vref", "op_v1": "v1", "op_v2": "v2", "op_d1": "d1", "op_d2": "d2", "op_s2": "s2",
             "op_trip": "trip", "op_x2": "x2", "op_zf": "zf", "op_bp": "bp", "op_nb": "nb", "op_fd": "fd"}
FIGURE = re.compile(r"^(\w+) = (\S+)$")
# ngspice quotes an echo that expands a vector, so the quotes are optional
MEANS = re.compile(r'^"?period means less the last, uV: ([^"]*)"?$')
# the decay is read from two-period differences, which the loop's alternating mode barely reaches,
# and only where they stand this far above the run's numerical floor
DECAY_FLOOR_V = 0.5e-6
DECAY_POINTS = 4
CLOCK_EDGE_S = 5e-9
# ngspice's CPU seconds of the run, for the stage summary of .ci/run
CPU_FILE = "cpu_seconds.txt"
DRIFT_SPAN = 4
STEP_S = 1e-6
# a period took about 210 time points at tt; a run that needs far more has gone wrong
POINTS_PER_PERIOD = 300
# the line bench's two supplies between vdd_nom and vdd_hi, and the ramp from one hold to the next
LINE_BETWEEN = (1 / 3, 2 / 3)
LEVEL_RAMP_PERIODS = 1
# VDD has settled at vdd_lo this many periods after the ramp, when the release bench lets go
RELEASE_AFTER_PERIODS = 3
SETTLED_BAND = 0.01
SINE_HZ = 1e3
SINE_VPK = 10e-3
SINE_CYCLES = 1


class BenchError(Exception):
    pass


def environment(env):
    missing = [key for key in ENVIRONMENT if not env.get(key)]
    if missing:
        raise BenchError(f"signoff's environment lacks {', '.join(missing)}")
    try:
        temp, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
    except ValueError as error:
        raise BenchError(f"unreadable temperature or supply in the environment ({error})") from error
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[key]).is_file():
            raise BenchError(f"{key} names {env[key]}, which does not exist")
    where = {"dir": Path(env["SIGNOFF_DIR"]), "header": Path(env["SIGNOFF_HEADER"]),
             "netlist": Path(env["SIGNOFF_NETLIST"]), "corner": env["SIGNOFF_CORNER"], "temp": temp, "vdd": vdd}
    for key in SUPPLIES:
        try:
            where[key] = float(env[f"SIGNOFF_{key.upper()}"])
        except (KeyError, ValueError):
            pass
    return where


def op_table(design, corner):
    table = design.get("op", {}).get(corner)
    if not isinstance(table, dict):
        raise BenchError(f"the design file predicts no operating point at corner {corner!r}; run make size")
    try:
        temps = np.asarray(table["temps"], float)
        vdds = np.asarray(table["vdds"], float)
        values = {key: np.asarray(table[key], float) for key in OP_PARAMS.values()}
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the operating point at {corner!r} is incomplete or garbled ({error})") from error
    shape = (len(temps), len(vdds))
    for key, array in values.items():
        if array.shape != shape or not np.all(np.isfinite(array)):
            raise BenchError(f"the operating point at {corner!r}: {key} is not a {shape[0]} x {shape[1]} table")
    if np.any(np.diff(temps) <= 0) or np.any(np.diff(vdds) <= 0):
        raise BenchError(f"the operating point at {corner!r}: temperatures and supplies must rise")
    return temps, vdds, values


def at_supply(vdds, rows, vdd, corner):
    """Each temperature's values at vdd, linear between the predicted supplies; never beyond them."""
    if not vdds[0] - 1e-9 <= vdd <= vdds[-1] + 1e-9:
        raise BenchError(f"the operating point at {corner!r} is predicted from {vdds[0]:g} to {vdds[-1]:g} V, "
                         f"not at {vdd:g} V")
    return np.array([np.interp(vdd, vdds, row) for row in rows])


def polynomials(design, corner, vdd):
    """Each node as a polynomial in (T - 27 C) through the predicted temperatures, at the run's supply."""
    temps, vdds, values = op_table(design, corner)
    centred = temps - 27.0
    return {name: np.polyfit(centred, at_supply(vdds, values[key], vdd, corner), len(temps) - 1)
            for name, key in OP_PARAMS.items()}, temps


def expression(coefficients):
    """Horner's form in (ictemp - 27); ngspice's ^ takes the magnitude of a negative base, so no powers."""
    text = f"{coefficients[0]:.9g}"
    for value in coefficients[1:]:
        text = f"{value:.9g} + (ictemp - 27) * ({text})"
    return text


def clock(design, corner):
    """CLK of the run: the ss_cold runs use the short duty (design review R13), the others the nominal."""
    try:
        period = 1e-3 / float(design["clock"]["frequency_khz"])
        duty = design["clock"]["duty_short_pct" if corner == "ss_cold" else "duty_pct"] / 100
        periods = int(design["integrator"]["settle_periods"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the design file lacks the clock or the settle length ({error}); run make size") from error
    if periods <= DRIFT_SPAN + 1:
        raise BenchError(f"a settle run of {periods} periods leaves no room for the drift over {DRIFT_SPAN}")
    return {"period": period, "duty": duty, "periods": periods}


def startup_timing(design):
    try:
        ramp = float(design["startup"]["ramp_us"]) * 1e-6
        start = int(design["startup"]["start_periods"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the design file lacks the start-up's ramp or start length ({error}); run make size") from error
    return ramp, start


def line_supplies(corner):
    low, nominal, high = corner["vdd_lo"], corner["vdd_nom"], corner["vdd_hi"]
    return [low, nominal, *[nominal + share * (high - nominal) for share in LINE_BETWEEN], high]


def holds(design, run, bench):
    """The supply's ramp and holds of a ramped bench: (level, end of hold) pairs and the pwl points."""
    clk = clock(design, run["corner"])
    period, settle = clk["period"], clk["periods"]
    ramp, start = startup_timing(design)
    missing = [key for key in SUPPLIES if key not in run]
    if missing:
        raise BenchError(f"signoff's environment lacks the corner's {', '.join(missing)}")
    if bench == "line":
        levels = line_supplies(run)
    elif bench == "startup":
        levels = [run["vdd"]]
    else:
        levels = [run["vdd_lo"]]
    points = [(0.0, 0.0), (ramp, levels[0])]
    end = ramp + (RELEASE_AFTER_PERIODS if bench == "release" else 0) * period + (start + settle) * period
    plan = [(levels[0], end)]
    for level in levels[1:]:
        points += [(end, plan[-1][0]), (end + LEVEL_RAMP_PERIODS * period, level)]
        end += (LEVEL_RAMP_PERIODS + settle) * period
        plan.append((level, end))
    return plan, points


def params_text(design, run, bench):
    coefficients, temps = polynomials(design, run["corner"], run["vdd"])
    clk = clock(design, run["corner"])
    if bench != "temp" and not temps[0] - 1e-9 <= run["temp"] <= temps[-1] + 1e-9:
        raise BenchError(f"the operating point is predicted from {temps[0]:g} to {temps[-1]:g} C, not at {run['temp']:g} C")
    lines = [f"* run parameters from designs/{design['kit']}.toml at {run['corner']}, written by gimlet_vref.bench",
             f".param ictemp = {run['temp']:g}"]
    lines += [f".param {name} = {{{expression(values)}}}" for name, values in coefficients.items()]
    lines += [f".param clk_period = {clk['period']:.9g}",
              f".param clk_delay = {clk['period'] / 4:.9g}",
              f".param clk_edge = {CLOCK_EDGE_S:.9g}",
              f".param clk_high = {clk['duty'] * clk['period'] - CLOCK_EDGE_S:.9g}",
              f".param periods = {clk['periods']}",
              f".param drift_span = {DRIFT_SPAN}",
              f".param tstep = {STEP_S:.9g}",
              f".param points_max = {POINTS_PER_PERIOD * clk['periods']}"]
    if bench in RAMPED:
        plan, points = holds(design, run, bench)
        ramp, _ = startup_timing(design)
        lines += [f".param run_stop = {plan[-1][1]:.9g}",
                  f".param hold_end = {ramp + RELEASE_AFTER_PERIODS * clk['period']:.9g}",
                  f"* VDD from 0 V over {ramp * 1e6:g} us, then held",
                  "vsup VDD 0 pwl(" + " ".join(f"{time:.9g} {level:.9g}" for time, level in points) + ")"]
    if bench == "psrr":
        start = clk["periods"] * clk["period"]
        lines += [f".param sine_start = {start:.9g}",
                  f".param sine_hz = {SINE_HZ:g}",
                  ".param sine_amplitude = 0",
                  f".param sine_vpk = {SINE_VPK:g}",
                  f".param run_stop = {start + SINE_CYCLES / SINE_HZ:.9g}"]
    return "\n".join(lines)


def deck_text(body, header, netlist, params):
    """The bench's title line first, then the header, the netlist, the run's parameters and the bench."""
    title, _, rest = body.partition("\n")
    if not title.startswith("*"):
        raise BenchError("a bench deck must begin with its title line")
    return "\n".join([title, f".include {header}", f".include {netlist}", params, rest])


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match[2])
            except ValueError as error:
                raise BenchError(f"unparsed figure line {line.strip()!r}") from error
            if not math.isfinite(value):
                raise BenchError(f"figure {match[1]} is {match[2]}")
            found[match[1]] = value
    return found


def period_means(text):
    lines = [MEANS.match(line.strip()) for line in text.splitlines()]
    found = [match for match in lines if match]
    if len(found) != 1:
        raise BenchError(f"the settle run printed {len(found)} lines of period means, not one")
    try:
        values = np.array([float(value) for value in found[0][1].split()]) * 1e-6
    except ValueError as error:
        raise BenchError(f"unparsed period means {found[0][1][:80]!r}") from error
    if values.size < DECAY_POINTS + 3 or not np.all(np.isfinite(values)):
        raise BenchError(f"the settle run gave {values.size} period means, too few to read a decay from")
    return values


def decay_periods(means):
    """The loop's time constant in periods, from the tail of the period means.

    Two-period differences m[k+2] - m[k] fall as r^k on the slow mode. The fit takes the latest run of
    at least DECAY_POINTS of them that share one sign and stand above the floor, so that a wiggle of a
    few tenths of a uV at the very end is passed over, and gives -1 / ln r.
    """
    steps = means[2:] - means[:-2]
    runs, current = [], []
    for index, step in enumerate(steps):
        if abs(step) > DECAY_FLOOR_V and (not current or np.sign(step) == np.sign(steps[current[-1]])):
            current.append(index)
            continue
        if current:
            runs.append(current)
        current = [index] if abs(step) > DECAY_FLOOR_V else []
    if current:
        runs.append(current)
    long_enough = [run for run in runs if len(run) >= DECAY_POINTS]
    if not long_enough:
        longest = max((len(run) for run in runs), default=0)
        raise BenchError(f"no run of {DECAY_POINTS} two-period differences of one sign above "
                         f"{DECAY_FLOOR_V * 1e6:g} uV (the longest has {longest}); no decay to read")
    picked = np.array(long_enough[-1])
    slope = np.polyfit(picked, np.log(np.abs(steps[picked])), 1)[0]
    if not slope < 0:
        raise BenchError(f"the period means do not decay (log slope {slope:.3f} a period)")
    return -1.0 / slope


def predicted_vref(design, corner, temp, vdd):
    coefficients, _ = polynomials(design, corner, vdd)
    return float(np.polyval(coefficients["op_vref"], temp - 27.0))


def check_points(time, periods):
    bound = POINTS_PER_PERIOD * periods
    if len(time) > bound:
        raise BenchError(f"the run took {len(time)} time points, over its bound of {bound}")


def ramped_figures(bench, design, run, folder):
    """Settled VREF at the end of every hold, its drift, and its level against the predicted operating point."""
    plan, _ = holds(design, run, bench)
    clk = clock(design, run["corner"])
    period = clk["period"]
    try:
        wave = waves.read(folder / "wave.txt", ("vref", "vdd"))
        check_points(wave["time"], plan[-1][1] / period)
        settled = [waves.settled(wave["time"], wave["vref"], end, period, DRIFT_SPAN) for _, end in plan]
        levels = [waves.level_pct(value, predicted_vref(design, run["corner"], run["temp"], vdd))
                  for (vdd, _), (value, _) in zip(plan, settled)]
        figures = {"drift_uv": max(drift for _, drift in settled) * 1e6, "level_pct": max(levels)}
        if bench == "line":
            values = {vdd: value for (vdd, _), (value, _) in zip(plan, settled)}
            low, nominal = values[run["vdd_lo"]], values[run["vdd_nom"]]
            figures["vref_dev_pct"] = waves.level_pct(low, nominal)
            figures["line_mv_per_v"] = (max(values.values()) - min(values.values())) / (run["vdd_hi"] - run["vdd_lo"]) * 1e3
            figures.update({f"vref_{index}_v": value for index, value in enumerate(values.values())})
        else:
            figures["vref_v"] = settled[-1][0]
        # the release run's figure is its level alone, so a block that never settles still prints it
        if bench == "startup":
            figures["t_start_us"] = waves.start_time(wave["time"], wave["vref"], figures["vref_v"], SETTLED_BAND) * 1e6
    except waves.WaveError as error:
        raise BenchError(f"the {bench} run: {error}") from error
    return figures


def psrr_figures(design, run, folder):
    """The 1 kHz component of VREF with the sine less the run without it, against that of VDD."""
    clk = clock(design, run["corner"])
    start = clk["periods"] * clk["period"]
    try:
        quiet = waves.read(folder / "quiet.txt", ("vref", "vdd"))
        sine = waves.read(folder / "sine.txt", ("vref", "vdd"))
        total = (start + SINE_CYCLES / SINE_HZ) / clk["period"]
        check_points(quiet["time"], total)
        check_points(sine["time"], total)
        if abs(quiet["time"][-1] - sine["time"][-1]) > waves.TIME_TOLERANCE_S:
            raise BenchError("the runs with and without the sine end at different times")
        difference = sine["vref"] - np.interp(sine["time"], quiet["time"], quiet["vref"])
        output = waves.component(sine["time"], difference, SINE_HZ, start, SINE_CYCLES)
        source = waves.component(sine["time"], sine["vdd"], SINE_HZ, start, SINE_CYCLES)
        _, drift = waves.settled(quiet["time"], quiet["vref"], quiet["time"][-1], clk["period"], DRIFT_SPAN)
        return {"psrr_db": waves.psrr_db(source, output), "vref_1k_uv": output * 1e6, "vdd_1k_mv": source * 1e3,
                "drift_uv": drift * 1e6}
    except waves.WaveError as error:
        raise BenchError(f"the psrr run: {error}") from error


def run(bench, kit, env, root=designs.ROOT):
    if bench not in BENCHES:
        raise BenchError(f"no bench {bench!r}; known: {', '.join(BENCHES)}")
    where = environment(env)
    design = designs.load(kit, root)
    body = (Path(root) / "benches" / f"{bench}.sp").read_text()
    deck = deck_text(body, where["header"], where["netlist"], params_text(design, where, bench))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        spice.run(deck, where["dir"], bench, kit=kit, raws=[])
    except spice.SpiceError as error:
        raise BenchError(str(error)) from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (where["dir"] / CPU_FILE).write_text(f"{seconds:.2f}\n")
    if bench in RAMPED:
        return ramped_figures(bench, design, where, where["dir"])
    if bench == "psrr":
        return psrr_figures(design, where, where["dir"])
    log = (where["dir"] / f"{bench}.log").read_text()
    figures = figures_of(log)
    if not figures:
        raise BenchError(f"the {bench} bench printed no figure; see {where['dir'] / (bench + '.log')}")
    if bench == "settle":
        figures["decay_periods"] = decay_periods(period_means(log))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="run one block bench under signoff")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--kit", required=True)
    args = parser.parse_args(argv)
    try:
        figures = run(args.bench, args.kit, os.environ)
    except (BenchError, designs.DesignError) as error:
        print(f"Error: {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
