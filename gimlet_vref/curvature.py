"""Curvature of VREF at 27 C: the solver's against a hand calculation from the fitted parameters."""
import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from gimlet_vref import core as solver
from gimlet_vref import core_sizing, fit, kits
from gimlet_vref import design as designs

T0 = solver.T0
T0_C = solver.T0_C
K = fit.K_OVER_Q
UV = 1e6
WINDOW_C = 5.0
STEP_K = 1.0
ROUNDS = 10
# Any row inside 1.4 leaves its bound when either figure doubles or halves, because 1.4^2 < 2
BOUND = 1.4
PARTS = ("threshold", "t_ln_t", "resistor", "slope_factor", "body", "ptat", "inversion")


class CurvatureError(Exception):
    pass


# Solver

def solver_curvature(sweep):
    """d2VREF/dT2 at 27 C (V/K^2): twice the leading coefficient of a least-squares parabola over 27 +- 5 C.

    The solver converges each point to 1e-9 in ln ID, a few 10 pV in VREF, which moves the parabola's
    curvature by a few 1e-12 V/K^2 over its 11 points, against curvatures near 1e-6 V/K^2. The window is
    kept narrow because the quartic term of VREF also enters the parabola, and it grows with the square
    of the window.
    """
    if sweep is None:
        raise CurvatureError("no solved sweep")
    try:
        temps = np.asarray(sweep.temp_c, float)
        vref = np.asarray(sweep["vref"], float)
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        raise CurvatureError(f"the sweep holds no temperatures and VREF ({error})") from error
    inside = np.abs(temps - T0_C) <= WINDOW_C + 1e-9
    steps = np.round(temps[inside] - T0_C, 9)
    wanted = np.arange(-WINDOW_C, WINDOW_C + 0.5)
    if len(temps) != len(vref) or sorted(steps) != list(wanted):
        raise CurvatureError(f"the sweep lacks the 1 C points from {T0_C - WINDOW_C:g} to {T0_C + WINDOW_C:g} C")
    if not np.all(np.isfinite(vref[inside])):
        raise CurvatureError(f"VREF is not finite between {T0_C - WINDOW_C:g} and {T0_C + WINDOW_C:g} C")
    return float(2.0 * np.polyfit(temps[inside] - T0_C, vref[inside], 2)[0])


# Hand calculation

@dataclass
class Jet:
    """A value and its first and second derivatives in T at 27 C, carried through the product and chain rules."""
    value: float
    slope: float = 0.0
    curve: float = 0.0

    def __add__(self, other):
        other = lift(other)
        return Jet(self.value + other.value, self.slope + other.slope, self.curve + other.curve)

    __radd__ = __add__

    def __neg__(self):
        return Jet(-self.value, -self.slope, -self.curve)

    def __sub__(self, other):
        return self + -lift(other)

    def __mul__(self, other):
        other = lift(other)
        return Jet(self.value * other.value, self.slope * other.value + self.value * other.slope,
                   self.curve * other.value + 2 * self.slope * other.slope + self.value * other.curve)

    __rmul__ = __mul__

    def __truediv__(self, other):
        other = lift(other)
        inverse = Jet(1 / other.value, -other.slope / other.value ** 2,
                      2 * other.slope ** 2 / other.value ** 3 - other.curve / other.value ** 2)
        return self * inverse


def lift(value):
    return value if isinstance(value, Jet) else Jet(float(value))


def log(jet):
    return Jet(math.log(jet.value), jet.slope / jet.value, jet.curve / jet.value - (jet.slope / jet.value) ** 2)


def sqrt(jet):
    root = math.sqrt(jet.value)
    return Jet(root, jet.slope / (2 * root), jet.curve / (2 * root) - jet.slope ** 2 / (4 * root ** 3))


def exp(jet):
    grow = math.exp(jet.value)
    return Jet(grow, grow * jet.slope, grow * (jet.curve + jet.slope ** 2))


def expm1(jet):
    grow = math.exp(jet.value)
    return Jet(math.expm1(jet.value), grow * jet.slope, grow * (jet.curve + jet.slope ** 2))


def read(function):
    """Values of a function of T at 27 C and 27 +- 1 C, as jets by central differences."""
    low, mid, high = (np.atleast_1d(function(T0 + shift)) for shift in (-STEP_K, 0.0, STEP_K))
    return [Jet(float(m), float(h - l) / (2 * STEP_K), float(h - 2 * m + l) / STEP_K ** 2)
            for l, m, h in zip(low, mid, high)]


def weak_x(i):
    return log(i)


def ekv_x(i):
    return 2 * log(expm1(sqrt(i)))


def branch(core, x):
    """VREF and its pieces at the fixed point of the dV equation, with x(i) the gate drive in units of n UT."""
    n, n_vsb, nb, nb2, vth, sigma, log_is = read(core.input.at)
    rt, r = read(lambda temp_k: [core.rt(temp_k), core.r(temp_k)])
    ut = Jet(K * T0, K)
    units = core.units
    log_n = math.log(units)

    # Eq. 6 to start, then dV back into itself
    dv = n * ut * log_n / nb
    for _ in range(ROUNDS):
        v1 = dv * r / rt
        vs2 = v1 + dv
        i = dv / rt / exp(log_is)
        dv = ut * ((n + n_vsb * v1) * x(i) - (n + n_vsb * vs2) * x(i / units)) / (nb + nb2 * (v1 + vs2))

    v1 = dv * r / rt
    i = dv / rt / exp(log_is)
    n1 = n + n_vsb * v1
    body = (nb - 1) * v1 + nb2 * v1 * v1
    drive = n1 * ut * x(i)
    return {"vref": v1 + vth + body + drive, "vth": vth, "v1": v1, "dv": dv, "i": i, "n1": n1, "body": body,
            "drive": drive, "log_is": log_is, "rt": rt}


def hand_curvature(core):
    """d2VREF/dT2 at 27 C (V/K^2) from the fitted parameters, without solving the network.

    The gates share VREF and the amplifier holds V2 = V1, so with I = dV / RT, i = I / IS and VS2 = V1 + dV:

        VREF = VGS1 + V1,   V1 = (R / RT) dV
        VGS1 = Vth + (nb - 1) V1 + nb2 V1^2 + n1 UT x(i),          n1 = n + n_vsb V1
        VGS2 = Vth + (nb - 1) VS2 + nb2 VS2^2 + n2 UT x(i / N),    n2 = n + n_vsb VS2
        dV = VGS1 - VGS2 = UT (n1 x(i) - n2 x(i / N)) / (nb + nb2 (V1 + VS2))

    x(i) inverts the fit's forward term, x = 2 ln(exp(sqrt(i)) - 1), which is ln i in weak inversion. There,
    with n_vsb = nb2 = 0, dV = n UT ln N / nb (Eq. 6). DIBL (sigma VDS) and the reverse term of the fit are
    left out, because the cascodes hold VDS1 and VDS2 nearly still and many UT above zero. dV sits on both
    sides through V1 and i, so it is substituted back ROUNDS times, starting from Eq. 6.

    Every parameter p of the fit and RT enter as p, p' and p'' at 27 C by central differences of
    Device.at and core.rt over 1 K. UT = kT/q, so UT'' = 0. The parts are taken in weak inversion (x = ln i):

        threshold     Vth''
        ptat          V1'' = (R/RT) dV'', in Eq. 6 (R/RT) ln N (k/q) (2 m' + T m''), m = n/nb
        body          ((nb - 1) V1 + nb2 V1^2)''
        t_ln_t        n1 (k/q) (1/T - 2 (ln IS)' - T (ln IS)''), which is -(1 + gamma) n1 k / (q T) for
                      IS = IS0 (T/T0)^(2 + gamma): the T ln T term of n UT ln(I/IS) with I ~ T
        resistor      -n1 (k/q) (2 (ln RT)' + T (ln RT)''), from I ~ 1/RT
        slope_factor  the rest of (n1 UT ln i)'', n1'' UT ln i + 2 n1' (UT ln i)' + n1 (k/q) (2 (ln m)' + T (ln m)'')
                      with m = dV / UT
        inversion     the full x(i) less the weak-inversion total

    The identity behind t_ln_t is (UT ln i)'' = (k/q) (2 (ln i)' + T (ln i)''), ln i = ln T + ln(m k/q) - ln RT - ln IS.
    The parts add up to the total.
    """
    if core.kind != "modified":
        raise CurvatureError(f"the hand calculation takes the modified core, not the {core.kind} one")
    if core.mismatch:
        raise CurvatureError("the hand calculation takes the nominal core, without mismatch")
    try:
        weak = branch(core, weak_x)
        full = branch(core, ekv_x)
    except (ValueError, ZeroDivisionError, OverflowError) as error:
        raise CurvatureError(f"the fitted parameters give no weak-inversion branch at 27 C ({error})") from error

    n1, rt, log_is = weak["n1"], weak["rt"], weak["log_is"]
    t_ln_t = n1.value * K * (1 / T0 - 2 * log_is.slope - T0 * log_is.curve)
    resistor = -n1.value * K * (2 * log(rt).slope + T0 * log(rt).curve)
    parts = {"threshold": weak["vth"].curve,
             "t_ln_t": t_ln_t,
             "resistor": resistor,
             "slope_factor": weak["drive"].curve - t_ln_t - resistor,
             "body": weak["body"].curve,
             "ptat": weak["v1"].curve,
             "inversion": full["vref"].curve - weak["vref"].curve}
    total = full["vref"].curve
    if not all(math.isfinite(value) for value in (total, *parts.values())):
        raise CurvatureError("the hand calculation is not finite")
    return {"total": total, "weak_inversion": weak["vref"].curve, "parts": parts,
            "vref": full["vref"].value, "dv": full["dv"].value, "i": full["i"].value}


# Comparison

def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CurvatureError(f"the {what} curvature is {value!r}, not a finite number")
    return float(value)


def row(kit, solver_uv, hand_uv):
    """A study row of two curvatures in uV/K^2: met when both share a sign and their ratio lies within BOUND."""
    solver_uv = number(solver_uv, "solver's")
    hand_uv = number(hand_uv, "hand")
    if solver_uv == 0 or hand_uv == 0:
        raise CurvatureError(f"{kit}: a zero curvature has no sign to compare (solver {solver_uv:g}, "
                             f"hand {hand_uv:g} uV/K2)")
    ratio = solver_uv / hand_uv
    return {"kit": kit, "core": "modified", "figure": "curvature", "solver": solver_uv, "spice": hand_uv,
            "second": "hand calculation", "difference": ratio, "bound": BOUND,
            "met": bool(1 / BOUND <= ratio <= BOUND)}


def compare(kit, core, sweep):
    return row(kit, solver_curvature(sweep) * UV, hand_curvature(core)["total"] * UV)


# Committed design

def committed_core(kit, root=designs.ROOT):
    """The modified core of designs/KIT.toml on fits/KIT.toml, with the supply of the kit's targets."""
    model = core_sizing.Kit(kit, root=root)
    core = designs.load(kit, root)["core"]
    targets = model.targets["core"]
    for table, keys in (("cascode", ("model", "w", "l", "gate")), ("resistor", ("model", "w"))):
        for key in keys:
            if core[table][key] != targets[table][key]:
                raise CurvatureError(f"designs/{kit}.toml has core.{table}.{key} = {core[table][key]!r}, its "
                                     f"targets {targets[table][key]!r}; run make size")
    shift = core["cascode"].get("gate_shift_v", 0.0)
    if shift != model.gate_shift:
        raise CurvatureError(f"designs/{kit}.toml shifts the cascode gates by {shift!r} V, its targets by "
                             f"{model.gate_shift!r} V; run make size")
    if "r1_l" in core["resistor"]:
        raise CurvatureError(f"designs/{kit}.toml trims R1 (r1_l), and the solver's core has R1 = R2")
    model.choose(core["n"], float(core["input"]["w"]), float(core["input"]["l"]))
    segments = {key: core["resistor"][key] for key in ("rt_units", "r_units", "l")}
    return model.segmented("modified", segments)


def kit_figures(kit, root=designs.ROOT):
    core = committed_core(kit, root)
    sweep = solver.sweep(core, *solver.RANGES["spec"])
    return compare(kit, core, sweep), hand_curvature(core)


def main(argv=None):
    parser = argparse.ArgumentParser(description="curvature of VREF at 27 C, the solver against a hand calculation")
    parser.add_argument("kits", nargs="+")
    args = parser.parse_args(argv)
    missed = False
    for kit in args.kits:
        try:
            result, hand = kit_figures(kit)
        except (CurvatureError, solver.SolverError, kits.KitError, designs.DesignError, fit.FitError) as error:
            print(f"curvature: {kit}: {error}", file=sys.stderr)
            return 1
        state = "met" if result["met"] else "MISSED"
        print(f"{kit:7} d2VREF/dT2 at 27 C: solver {result['solver']:.4f}, hand {result['spice']:.4f} uV/K2, "
              f"ratio {result['difference']:.3f} within {1 / BOUND:.3f} to {BOUND:g}  {state}")
        parts = ", ".join(f"{name} {hand['parts'][name] * UV:+.4f}" for name in PARTS)
        print(f"{'':7} hand parts (uV/K2): {parts}; weak inversion alone {hand['weak_inversion'] * UV:+.4f}")
        missed |= not result["met"]
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
