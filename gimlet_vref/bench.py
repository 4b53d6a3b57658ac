"""Runs a block bench for signoff: the run's start point and counts go ahead of the deck, the figures come from its waves."""
import argparse
import fcntl
import hashlib
import math
import os
import re
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

from gimlet_vref import design as designs
from gimlet_vref import spice
from gimlet_vref import waves

BENCHES = ("settle", "temp", "supply", "line", "startup", "release", "psrr")
# benches that ramp VDD from 0 V; the others are clocked runs of benches/settle.sp from the closed-loop point
RAMPED = ("line", "startup", "release")
SUPPLIES = ("vdd_lo", "vdd_nom", "vdd_hi")
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
# the nodes' first guess for the operating points of the deck, each from one predicted node
OP_PARAMS = {"op_vref": "vref", "op_v1": "v1", "op_v2": "v2", "op_d1": "d1", "op_d2": "d2", "op_s2": "s2",
             "op_trip": "trip", "op_x2": "x2", "op_zf": "zf", "op_bp": "bp", "op_nb": "nb", "op_fd": "fd"}
FIGURE = re.compile(r"^(\w+) = (\S+)$")
FORM_VARIABLE = "GIMLET_BENCH_FORM"
FORMS = ("short", "long")
TEMP_POINTS = (-20.0, 0.0, 27.0, 50.0, 85.0)
TEMP_SPAN_C = 105.0

# the decay is read from two-period differences, which the loop's alternating mode barely reaches,
# and only where they stand this far above the run's numerical floor
DECAY_FLOOR_V = 0.5e-6
DECAY_POINTS = 4
CLOCK_EDGE_S = 5e-9
# ngspice's CPU seconds of the runs that this bench ran itself, for the stage summary of .ci/run
CPU_FILE = "cpu_seconds.txt"
DRIFT_SPAN = 4
STEP_S = 1e-6
# a period took about 150 time points at tt with the trapezoidal rule; a run that needs far more has gone wrong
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

# Short forms. A settle or hold lasts until the residual that the loop's measured time constant
# predicts from its start is under a tenth of the drift goal; the drift is then read over the last
# DRIFT_SPAN + 1 periods. The time constant and the starts come from designs/KIT.loop.toml.
DRIFT_GOAL_V = 50e-6
RESIDUAL_V = DRIFT_GOAL_V / 10
# the length takes the time constant that make loop measured at the point as it is
TAU_MARGIN = 1.0
# Residual at the start of a clocked run from the closed-loop point: the one make loop measured at the
# point, with a margin and a floor. A Monte Carlo sample starts from its own ideal-amplifier point and
# the nominal landing, and its integrator's mismatch moves its landing; the worst of the 30 samples
# started 2.35 mV out in make long (docs/review.md, R23).
START_MARGIN = 1.5
START_FLOOR_V = 0.1e-3
# a run that starts too far out goes on from its end state at most this many times less one
CONTINUATIONS = 4
# make loop's first pass, before a start has been measured
START_RESIDUAL_V = 0.5e-3
SAMPLE_START_RESIDUAL_V = 3e-3
# A/V of the bench source that holds a sample's VREF in its operating points
SAMPLE_CLOSE_GAIN = 10
# the measured starts of the ramped holds are doubled for their lengths
HOLD_START_MARGIN = 2.0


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
    form = env.get(FORM_VARIABLE) or "short"
    if form not in FORMS:
        raise BenchError(f"{FORM_VARIABLE}={form!r}; it must be one of {', '.join(FORMS)}")
    where = {"dir": Path(env["SIGNOFF_DIR"]), "header": Path(env["SIGNOFF_HEADER"]),
             "netlist": Path(env["SIGNOFF_NETLIST"]), "corner": env["SIGNOFF_CORNER"], "temp": temp, "vdd": vdd,
             "sample": bool(env.get("SIGNOFF_SEED")), "form": form}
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
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(vdds))) or np.any(np.diff(temps) <= 0) \
            or np.any(np.diff(vdds) <= 0):
        raise BenchError(f"the operating point at {corner!r}: temperatures and supplies must be finite and rise")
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


# Loop file: the measured time constant and landing at each point the benches run, and the hold starts

LOOP_KEYS = ("start_mv", "startup_mv", "release_mv", "hold_mv", "points")
# a sine on VDD under this share of its amplitude is no psrr run
SINE_FOUND = 0.5


def loop_path(kit, root=designs.ROOT):
    return Path(root) / "designs" / f"{kit}.loop.toml"


def load_loop(kit, corner, root=designs.ROOT):
    """The corner's measured points as {(temp, vdd): (tau in periods, landing in V)} and the hold starts."""
    path = loop_path(kit, root)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing; the short forms need it (make loop)")
    where = f"{path.name} at corner {corner!r}"
    try:
        table = tomllib.loads(path.read_text())[corner]
        loop = {key: table[key] for key in LOOP_KEYS}
        starts = [float(loop[key]) for key in ("start_mv", "startup_mv", "release_mv", "hold_mv")]
        rows = np.asarray(loop["points"], float)
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{where} is incomplete or garbled ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != 5 or len(rows) == 0 or not np.all(np.isfinite(rows)):
        raise BenchError(f"{where}: points must be rows of temperature, supply, tau_periods, landing_mv and start_mv")
    if not np.all(rows[:, 2] > 0) or not np.all(rows[:, 4] > 0):
        raise BenchError(f"{where}: every tau_periods and start_mv must be positive")
    if not all(value > 0 and math.isfinite(value) for value in starts):
        raise BenchError(f"{where}: start_mv, startup_mv, release_mv and hold_mv must be positive")
    points = {}
    for temp, vdd, tau, landing, start in rows:
        key = (round(float(temp), 6), round(float(vdd), 6))
        if key in points:
            raise BenchError(f"{where}: the point {temp:g} C, {vdd:g} V is listed twice")
        points[key] = (float(tau), float(landing) * 1e-3, float(start) * 1e-3)
    return {"points": points, "starts": dict(zip(RAMPED, (value * 1e-3 for value in starts[:3]))),
            "hold": starts[3] * 1e-3}


def loop_point(loop, temp, vdd, corner):
    """The measured time constant, landing and start residual at (temp, vdd) in periods and volts; the short
    forms run only where measured."""
    key = (round(float(temp), 6), round(float(vdd), 6))
    if key not in loop["points"]:
        raise BenchError(f"the loop at {corner!r} was not measured at {temp:g} C, {vdd:g} V; run make loop")
    return loop["points"][key]


def settle_count(tau_periods, start_v):
    """Periods until the residual from start_v is under RESIDUAL_V, and the drift's span and one more."""
    if not tau_periods > 0 or not start_v > 0:
        raise BenchError(f"a settle from {start_v:g} V with a time constant of {tau_periods:g} periods")
    return DRIFT_SPAN + 1 + max(0, math.ceil(tau_periods * math.log(start_v / RESIDUAL_V)))


def start_bound(run, loop, temp, vdd):
    """The residual that a clocked run of the short form may start with: the start measured at its point
    by make loop with a margin, or a sample's bound."""
    if run["sample"]:
        return SAMPLE_START_RESIDUAL_V
    return max(START_MARGIN * loop_point(loop, temp, vdd, run["corner"])[2], START_FLOOR_V)


def clocked_periods(design, run, loop, temp, vdd):
    """Settle periods of a clocked run at (temp, vdd) from the closed-loop point in the run's form."""
    if run["form"] == "long":
        return clock(design, run["corner"])["periods"]
    start = start_bound(run, loop, temp, vdd)
    return settle_count(TAU_MARGIN * loop_point(loop, temp, vdd, run["corner"])[0], start)


def line_supplies(corner):
    low, nominal, high = corner["vdd_lo"], corner["vdd_nom"], corner["vdd_hi"]
    return [low, nominal, *[nominal + share * (high - nominal) for share in LINE_BETWEEN], high]


def tau_at_supply(loop, temp, vdd, corner):
    """The measured time constant at temp and vdd, or the slower of the measured supplies around vdd."""
    supplies = sorted(point_vdd for point_temp, point_vdd in loop["points"] if math.isclose(point_temp, temp))
    if not supplies or not supplies[0] - 1e-9 <= vdd <= supplies[-1] + 1e-9:
        raise BenchError(f"the loop at {corner!r} was not measured around {temp:g} C, {vdd:g} V; run make loop")
    below = max(point for point in supplies if point <= vdd + 1e-9)
    above = min(point for point in supplies if point >= vdd - 1e-9)
    return max(loop_point(loop, temp, below, corner)[0], loop_point(loop, temp, above, corner)[0])


def hold_count(design, run, loop, bench, level, first):
    """Periods of one hold of a ramped run at supply level in the run's form: the first after the start-up
    allowance from the bench's own measured start, a later one from the largest measured step."""
    if run["form"] == "long":
        return clock(design, run["corner"])["periods"]
    tau = TAU_MARGIN * tau_at_supply(loop, run["temp"], level, run["corner"])
    start = loop["starts"][bench] if first else loop["hold"]
    return settle_count(tau, HOLD_START_MARGIN * start)


def ramp_levels(run, bench):
    if bench == "line":
        return line_supplies(run)
    if bench == "startup":
        return [run["vdd"]]
    return [run["vdd_lo"]]


def holds(design, run, bench, loop=None):
    """The supply's ramp and holds of a ramped bench: (level, end of hold) pairs and the pwl points."""
    clk = clock(design, run["corner"])
    period = clk["period"]
    ramp, start = startup_timing(design)
    missing = [key for key in SUPPLIES if key not in run]
    if missing:
        raise BenchError(f"signoff's environment lacks the corner's {', '.join(missing)}")
    levels = ramp_levels(run, bench)
    first = hold_count(design, run, loop, bench, levels[0], True)
    points = [(0.0, 0.0), (ramp, levels[0])]
    end = ramp + (RELEASE_AFTER_PERIODS if bench == "release" else 0) * period + (start + first) * period
    plan = [(levels[0], end)]
    for level in levels[1:]:
        points += [(end, plan[-1][0]), (end + LEVEL_RAMP_PERIODS * period, level)]
        end += (LEVEL_RAMP_PERIODS + hold_count(design, run, loop, bench, level, False)) * period
        plan.append((level, end))
    return plan, points


def ramped_params(design, run, bench, loop):
    clk = clock(design, run["corner"])
    plan, points = holds(design, run, bench, loop)
    ramp, _ = startup_timing(design)
    return "\n".join([f"* run parameters from designs/{design['kit']}.toml at {run['corner']}, written by gimlet_vref.bench",
                      f".param clk_period = {clk['period']:.9g}",
                      f".param clk_delay = {clk['period'] / 4:.9g}",
                      f".param clk_edge = {CLOCK_EDGE_S:.9g}",
                      f".param clk_high = {clk['duty'] * clk['period'] - CLOCK_EDGE_S:.9g}",
                      f".param tstep = {STEP_S:.9g}",
                      f".param run_stop = {plan[-1][1]:.9g}",
                      f".param hold_end = {ramp + RELEASE_AFTER_PERIODS * clk['period']:.9g}",
                      f"* VDD from 0 V over {ramp * 1e6:g} us, then held",
                      "vsup VDD 0 pwl(" + " ".join(f"{time:.9g} {level:.9g}" for time, level in points) + ")"])


def start_params(state=None):
    """The deck's start: the predicted closed-loop point, or a state of every .ic node in volts."""
    if state is not None:
        missing = [node for node in START_NODES if node not in state]
        if missing:
            raise BenchError(f"a start state without {', '.join(missing)}")
        return [f".param ic_{node} = {state[node]:.9g}" for node in START_NODES]
    shifts = {"vref": " + landing", "zf": " + landing / follower_gain"}
    return [f".param ic_{node} = {{{predicted}{shifts.get(node, '')}}}" for node, predicted in START_NODES.items()]


def clocked_params(design, corner, temp, vdd, periods, total, sine, landing, sample=False, state=None):
    try:
        follower_gain = float(design["integrator"]["follower_gain"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the design file lacks the follower's gain ({error}); run make size") from error
    """Parameters of benches/settle.sp: the first guess, the clock, the counts, the sine and the landing."""
    coefficients, temps = polynomials(design, corner, vdd)
    clk = clock(design, corner)
    if not temps[0] - 1e-9 <= temp <= temps[-1] + 1e-9:
        raise BenchError(f"the operating point is predicted from {temps[0]:g} to {temps[-1]:g} C, not at {temp:g} C")
    lines = [f"* run parameters from designs/{design['kit']}.toml at {corner}, written by gimlet_vref.bench",
             f".param ictemp = {temp:g}"]
    lines += [f".param {name} = {{{expression(values)}}}" for name, values in coefficients.items()]
    lines += [f".param clk_period = {clk['period']:.9g}",
              f".param clk_delay = {clk['period'] / 4:.9g}",
              f".param clk_edge = {CLOCK_EDGE_S:.9g}",
              f".param clk_high = {clk['duty'] * clk['period'] - CLOCK_EDGE_S:.9g}",
              f".param tstep = {STEP_S:.9g}",
              f".param run_stop = {total * clk['period']:.9g}",
              f".param points_max = {POINTS_PER_PERIOD * total}",
              f".param sine_hz = {SINE_HZ:g}",
              f".param sine_amplitude = {SINE_VPK if sine else 0:g}",
              f".param sine_start = {periods * clk['period']:.9g}",
              f".param landing = {landing:.9g}",
              f".param follower_gain = {follower_gain:.9g}",
              f".param sample_start = {int(sample and state is None)}",
              f".param close_gain = {SAMPLE_CLOSE_GAIN if sample and state is None else 0:g}"]
    return "\n".join(lines + start_params(state))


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


def decay_periods(means):
    """The loop's time constant in periods, from the period means.

    Two-period differences m[k+2] - m[k] fall as r^k on the slow mode. The fit takes the latest run of
    at least DECAY_POINTS of them that share one sign and stand above the floor, so that a wiggle of a
    few tenths of a uV at the very end is passed over, and gives -1 / ln r.
    """
    means = np.asarray(means, float)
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


def period_means(time, values, period, count):
    try:
        return np.array([waves.mean(time, values, index * period, (index + 1) * period) for index in range(count)])
    except waves.WaveError as error:
        raise BenchError(str(error)) from error


def start_residual(means):
    """How far the run starts from where it ends. The first period holds the integrator's kick from the
    start point, so the second period is read."""
    return abs(means[1] - means[-1])


# Clocked runs, shared between the benches of one signoff run

CLOCKED_WAVES = ("vref", "vdd", "idd", "d1", "d2", "v1", "s2", "zf", "x2", "v2", "vr", "x1", "y1", "vinv", "cta", "ctb",
                 "chx", "csl", "bp", "nb", "fd")
# the nodes of the deck's .ic, and the predicted node that each starts from
START_NODES = {"vref": "op_vref", "zf": "op_zf", "x2": "op_x2", "v1": "op_v1", "v2": "op_v2", "vr": "op_v1",
               "d1": "op_d1", "d2": "op_d2", "s2": "op_s2", "x1": "op_trip", "y1": "op_trip", "vinv": "op_trip",
               "cta": "op_x2", "ctb": "op_trip", "chx": "op_trip", "csl": "op_v2", "bp": "op_bp", "nb": "op_nb",
               "fd": "op_fd"}


def normal_header(text, temp):
    """The corner's header with its comments dropped and the run's temperature, so that equal runs match."""
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    kept = [line for line in lines if not line.lower().startswith(".temp")]
    if len(kept) != len(lines) - 1:
        raise BenchError("the header must set the temperature once with .temp")
    return "\n".join(kept + [f".temp {temp:g}"]) + "\n"


def normal_netlist(text):
    """The netlist without its comment lines, which name the bench that signoff wrote it for."""
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*")) + "\n"


def shared_folder(run_dir):
    spec = Path(run_dir).parent.parent
    if spec.name != "spec":
        raise BenchError(f"the run folder {run_dir} does not sit in signoff's spec/BENCH/RUN layout")
    return spec.parent / "shared_runs"


def clocked_run(kit, design, run, temp, vdd, periods, total, sine, landing, root=designs.ROOT, state=None):
    """One clocked run of benches/settle.sp, which any bench of this signoff run asking for it shares.

    The run folder is named by a hash of the whole deck, header and netlist included, and a lock file
    lets the first bench run it while any other waits and then reads its wave. Returns the wave and the
    CPU seconds spent here (zero when another bench ran it).
    """
    header = normal_header(run["header"].read_text(), temp)
    netlist = normal_netlist(run["netlist"].read_text())
    body = (Path(root) / "benches" / "settle.sp").read_text()
    params = clocked_params(design, run["corner"], temp, vdd, periods, total, sine, landing, run.get("sample", False),
                            state)
    deck = deck_text(body, "header.spice", "cells.spice", params)
    key = hashlib.sha256("\0".join([header, netlist, deck]).encode()).hexdigest()[:20]
    shared = shared_folder(run["dir"])
    shared.mkdir(parents=True, exist_ok=True)
    folder = shared / key
    seconds = 0.0
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = folder / "done"
        if not done.is_file():
            folder.mkdir(exist_ok=True)
            (folder / "header.spice").write_text(header)
            (folder / "cells.spice").write_text(netlist)
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            try:
                spice.run(deck, folder, "settle", kit=kit, raws=[])
            except spice.SpiceError as error:
                raise BenchError(str(error)) from error
            finally:
                after = resource.getrusage(resource.RUSAGE_CHILDREN)
                seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            done.write_text(f"{run['dir']}\n")
    try:
        wave = waves.read(folder / "wave.txt", CLOCKED_WAVES)
    except waves.WaveError as error:
        raise BenchError(f"the clocked run in {folder}: {error}") from error
    check_points(wave["time"], total)
    return wave, seconds


def point_plan(design, run, loop, temp, vdd, bench):
    """Settle periods, total periods and sine of the clocked run at (temp, vdd) of this corner or sample.

    At a corner's own point the settle run goes on into the psrr sine, so that the settle and psrr
    benches share it, and the temp bench's pass at 1.2 V and 27 C is the supply run. The temp bench
    never runs on into the sine, because the R1 fault's sign-off runs that bench alone. The long form
    runs the psrr bench's quiet twin apart.
    """
    periods = clocked_periods(design, run, loop, temp, vdd)
    cycles = round(SINE_CYCLES / SINE_HZ / clock(design, run["corner"])["period"])
    own = not run["sample"] and math.isclose(temp, run["corner_temp"]) and math.isclose(vdd, run["corner_vdd"])
    if bench == "quiet":
        return periods, periods + cycles, False
    if own and bench in ("settle", "psrr"):
        return periods, periods + cycles, True
    return periods, periods, False


def landing_of(run, loop, temp, vdd):
    return 0.0 if run["form"] == "long" else loop_point(loop, temp, vdd, run["corner"])[1]


def state_at(wave, time):
    """Every .ic node's voltage at time, for a run that goes on from there."""
    return {node: float(np.interp(time, wave["time"], wave[node])) for node in START_NODES}


def remaining(means, tau):
    """The residual left at the end of a decaying run, from the change over its last DRIFT_SPAN periods."""
    return abs(means[-1] - means[-1 - DRIFT_SPAN]) / math.expm1(DRIFT_SPAN / tau)


def clocked(kit, design, run, loop, temp, vdd, bench="settle", root=designs.ROOT):
    """A clocked run at (temp, vdd), its period means over the settle periods and the CPU seconds spent.

    A short form that starts further out than its length allows (a fault, a netlist the loop file was
    not measured on) goes on from the state at the end of its settle periods, for as long as the
    residual left there needs, so that no figure is read early. Its figures come from that second run.
    """
    periods, total, sine = point_plan(design, run, loop, temp, vdd, bench)
    landing = landing_of(run, loop, temp, vdd)
    wave, seconds = clocked_run(kit, design, run, temp, vdd, periods, total, sine, landing, root)
    period = clock(design, run["corner"])["period"]
    means = period_means(wave["time"], wave["vref"], period, periods)
    bound = start_bound(run, loop, temp, vdd) if run["form"] == "short" else math.inf
    first_start, first_means = start_residual(means), means
    extended = False
    for _ in range(CONTINUATIONS):
        if start_residual(means) <= bound:
            break
        extended = True
        tau = TAU_MARGIN * loop_point(loop, temp, vdd, run["corner"])[0]
        bound = max(START_MARGIN * remaining(means, tau), START_FLOOR_V)
        state = state_at(wave, periods * period)
        total, periods = total - periods + settle_count(tau, bound), settle_count(tau, bound)
        wave, more = clocked_run(kit, design, run, temp, vdd, periods, total, sine, landing, root, state)
        seconds += more
        means = period_means(wave["time"], wave["vref"], period, periods)
    else:
        raise BenchError(f"the run at {temp:g} C, {vdd:g} V still started {start_residual(means) * 1e6:.0f} uV from its "
                         f"settled value after {CONTINUATIONS - 1} continuations, more than the {bound * 1e6:.0f} uV "
                         f"that its length was set for")
    return {"wave": wave, "means": means, "periods": periods, "period": period, "extended": extended,
            "start": first_start, "first_means": first_means,
            "predicted": predicted_vref(design, run["corner"], temp, vdd)}, seconds


def settled_figures(result):
    means = result["means"]
    return {"vref_v": float(means[-1]), "drift_uv": abs(means[-1] - means[-1 - DRIFT_SPAN]) * 1e6}


def headroom(result):
    wave, end = result["wave"], result["periods"] * result["period"]
    at = {name: float(np.interp(end, wave["time"], wave[name])) for name in ("vdd", "d1", "d2", "v1", "s2")}
    vref = float(np.interp(end, wave["time"], wave["vref"]))
    return {"casc_vds_mv": min(at["vdd"] - at["d1"], at["vdd"] - at["d2"]) * 1e3,
            "input_vds_mv": min(at["d1"] - at["v1"], at["d2"] - at["s2"]) * 1e3,
            "end_vref_v": vref}


def settle_figures(result):
    figures = settled_figures(result)
    figures.update({key: value for key, value in headroom(result).items() if key != "end_vref_v"})
    # make loop reads the landing of the long form and the start of the short form
    figures["landing_mv"] = (figures["vref_v"] - result["predicted"]) * 1e3
    # the start of the first run, which make loop records, even where the run went on from its end
    figures["start_mv"] = result.get("start", start_residual(result["means"])) * 1e3
    figures["extended"] = float(result.get("extended", False))
    # the first run decays from the start, while a run that went on from its end has little left to show
    figures["decay_periods"] = decay_periods(result.get("first_means", result["means"]))
    return figures


def supply_figures(result):
    wave, period, periods = result["wave"], result["period"], result["periods"]
    end = periods * period
    try:
        idd = waves.mean(wave["time"], wave["idd"], end - DRIFT_SPAN * period, end)
    except waves.WaveError as error:
        raise BenchError(str(error)) from error
    means = result["means"]
    return {"idd_ua": -idd * 1e6, "drift_uv": abs(means[-1] - means[-DRIFT_SPAN]) * 1e6}


def temp_figures(values, drifts):
    vrefs = [values[temp] for temp in TEMP_POINTS]
    figures = {"tc_ppm": (max(vrefs) - min(vrefs)) / (values[27.0] * TEMP_SPAN_C) * 1e6,
               "drift_uv": max(drifts)}
    names = {-20.0: "m20", 0.0: "0", 27.0: "27", 50.0: "50", 85.0: "85"}
    figures.update({f"vref_{names[temp]}_v": values[temp] for temp in TEMP_POINTS})
    return figures


def psrr_from(sine_result, quiet_wave=None):
    """The 1 kHz component of VREF less its quiet twin, against that of VDD.

    The short form's twin is the last settled period before the sine, repeated; the long form passes
    the twin's own run.
    """
    wave, period, periods = sine_result["wave"], sine_result["period"], sine_result["periods"]
    start = periods * period
    time = wave["time"]
    try:
        if quiet_wave is None:
            folded = start - period + np.mod(time - start, period)
            quiet = np.interp(folded, time, wave["vref"])
        else:
            if abs(quiet_wave["time"][-1] - time[-1]) > waves.TIME_TOLERANCE_S:
                raise BenchError("the runs with and without the sine end at different times")
            quiet = np.interp(time, quiet_wave["time"], quiet_wave["vref"])
        output = waves.component(time, wave["vref"] - quiet, SINE_HZ, start, SINE_CYCLES)
        source = waves.component(time, wave["vdd"], SINE_HZ, start, SINE_CYCLES)
        if source < SINE_FOUND * SINE_VPK:
            raise BenchError(f"VDD carries {source * 1e3:.3g} mV at {SINE_HZ:g} Hz, not the {SINE_VPK * 1e3:g} mV sine")
        return {"psrr_db": waves.psrr_db(source, output), "vref_1k_uv": output * 1e6, "vdd_1k_mv": source * 1e3}
    except waves.WaveError as error:
        raise BenchError(f"the psrr run: {error}") from error


def run_clocked(bench, kit, design, where, loop, root=designs.ROOT):
    """Figures of a clocked bench and the CPU seconds of the runs it ran itself."""
    seconds = 0.0
    if bench == "temp":
        values, drifts = {}, []
        for temp in TEMP_POINTS:
            result, spent = clocked(kit, design, where, loop, temp, where["vdd"], bench, root)
            seconds += spent
            settled = settled_figures(result)
            values[temp] = settled["vref_v"]
            drifts.append(settled["drift_uv"])
        return temp_figures(values, drifts), seconds
    result, seconds = clocked(kit, design, where, loop, where["temp"], where["vdd"], bench, root)
    if bench == "settle":
        return settle_figures(result), seconds
    if bench == "supply":
        return supply_figures(result), seconds
    quiet_wave = None
    if where["form"] == "long":
        quiet, spent = clocked(kit, design, where, loop, where["temp"], where["vdd"], "quiet", root)
        quiet_wave, seconds = quiet["wave"], seconds + spent
    figures = psrr_from(result, quiet_wave)
    figures["drift_uv"] = settled_figures(result)["drift_uv"]
    return figures, seconds


# Ramped runs

def ramped_figures(bench, design, run, folder, loop=None):
    """Settled VREF at the end of every hold, its drift, and its level against the predicted operating point."""
    plan, _ = holds(design, run, bench, loop)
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
            figures.update(hold_starts(wave, plan, period, design, bench))
        else:
            figures["vref_v"] = settled[-1][0]
            figures["start_mv"] = hold_starts(wave, plan, period, design, bench)["start_mv"]
        # the release run's figure is its level alone, so a block that never settles still prints it
        if bench == "startup":
            figures["t_start_us"] = waves.start_time(wave["time"], wave["vref"], figures["vref_v"], SETTLED_BAND) * 1e6
    except waves.WaveError as error:
        raise BenchError(f"the {bench} run: {error}") from error
    return figures


def hold_starts(wave, plan, period, design, bench="line"):
    """How far each hold starts from its settled value: after the start-up allowance, and after a step.

    make loop reads these from the long forms of the ramped benches to set the short forms' holds.
    """
    ramp, start = startup_timing(design)
    release = RELEASE_AFTER_PERIODS if bench == "release" else 0
    begins = [ramp + (release + start) * period] + [end + LEVEL_RAMP_PERIODS * period for _, end in plan[:-1]]
    offsets = []
    for begin, (_, end) in zip(begins, plan):
        first = waves.mean(wave["time"], wave["vref"], begin + period, begin + 2 * period)
        last = waves.mean(wave["time"], wave["vref"], end - period, end)
        offsets.append(abs(first - last))
    starts = {"start_mv": offsets[0] * 1e3}
    if len(offsets) > 1:
        starts["hold_mv"] = max(offsets[1:]) * 1e3
    return starts


# Entry

def run(bench, kit, env, root=designs.ROOT):
    if bench not in BENCHES:
        raise BenchError(f"no bench {bench!r}; known: {', '.join(BENCHES)}")
    where = environment(env)
    design = designs.load(kit, root)
    where.update(corner_point(kit, where["corner"], root))
    loop = load_loop(kit, where["corner"], root) if where["form"] == "short" else None
    if bench in RAMPED:
        body = (Path(root) / "benches" / f"{bench}.sp").read_text()
        deck = deck_text(body, where["header"], where["netlist"], ramped_params(design, where, bench, loop))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            spice.run(deck, where["dir"], bench, kit=kit, raws=[])
        except spice.SpiceError as error:
            raise BenchError(str(error)) from error
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        (where["dir"] / CPU_FILE).write_text(f"{seconds:.2f}\n")
        return ramped_figures(bench, design, where, where["dir"], loop)
    where["dir"].mkdir(parents=True, exist_ok=True)
    figures, seconds = run_clocked(bench, kit, design, where, loop, root)
    (where["dir"] / CPU_FILE).write_text(f"{seconds:.2f}\n")
    return figures


def corner_point(kit, corner, root=designs.ROOT):
    """The corner's own supply and temperature from the configuration's limits file."""
    path = Path(root) / "signoff" / f"vref_{kit}.limits.toml"
    try:
        corners = {entry["name"]: entry for entry in tomllib.loads(path.read_text())["corner"]}
        entry = corners[corner]
        return {"corner_temp": float(entry["temp"]), "corner_vdd": float(entry["vdd"])}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path.name} gives no supply and temperature for corner {corner!r} ({error})") from error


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
