import argparse
import math
import sys
from pathlib import Path

import numpy as np

from gimlet_vref import design as designs
from gimlet_vref import kits, spice
from gimlet_vref.fit import K_OVER_Q, T0

DELTA_T = 20.0


def sweep_deck(kit, design, temp_c, current):
    """M1 (one unit) and M2 (n units) diode-connected at the same gate voltage, each fed the branch current."""
    core = design["core"]
    fet = core["input"]
    size = f"w={fet['w']:g} l={fet['l']:g}"
    return "\n".join([
        "* hand sizing: unit and n-unit input devices at one branch current",
        *kits.model_lines(kit),
        f".temp {temp_c:g}",
        "vg g 0 dc 0.5",
        f"X1 g g s1 0 {fet['model']} {size}",
        f"X2 g g s2 0 {fet['model']} {size} m={core['n']}",
        f"i1 s1 0 dc {current:.6e}",
        f"i2 s2 0 dc {current:.6e}",
        ".control",
        "set num_threads=1",
        "dc vg 0.3 0.9 0.002",
        "write hand.raw v(g) v(s1) v(s2)",
        ".endc",
        ".end", ""])


def resistor_deck(kit, design, temp_c):
    res = design["core"]["resistor"]
    return "\n".join([
        "* hand sizing: one resistor unit segment",
        *kits.model_lines(kit),
        f".temp {temp_c:g}",
        "vr a 0 dc 0.1",
        f"X1 a 0 0 {res['model']} l={res['l']:g}",
        ".control",
        "set num_threads=1",
        "op",
        "write hand.raw i(vr)",
        ".endc",
        ".end", ""])


def unit_resistance(kit, design, temp_c, folder):
    traces = spice.run(resistor_deck(kit, design, temp_c), folder, "hand", kit=kit)
    return 0.1 / abs(float(np.real(traces["i(vr)"][0])))


def device_sweep(kit, design, temp_c, current, folder):
    traces = spice.run(sweep_deck(kit, design, temp_c, current), folder, "hand", kit=kit)
    gate = np.real(traces["v(g)"])
    return gate, np.real(traces["v(s1)"]), np.real(traces["v(s2)"])


def vref_at(sweep, ratio):
    """Gate voltage at which the M1 source sits at ratio times the PTAT voltage (V1 = R I, I RT = dVS)."""
    gate, source1, source2 = sweep
    error = source1 - ratio * (source2 - source1)
    index = np.nonzero(np.diff(np.sign(error)))[0]
    if len(index) != 1:
        raise designs.DesignError(f"no single operating point for R/RT = {ratio:.3f}")
    i = index[0]
    fraction = error[i] / (error[i] - error[i + 1])
    vref = gate[i] + fraction * (gate[i + 1] - gate[i])
    return vref, np.interp(vref, gate, source2 - source1)


def size(kit, folder, design=None):
    design = design or designs.load(kit)
    core = design["core"]
    n = core["n"]
    current = core["target_current_ua"] * 1e-6
    folder = Path(folder)
    temps = [T0 - 273.15 - DELTA_T, T0 - 273.15, T0 - 273.15 + DELTA_T]

    # Unit resistor and its temperature ratio
    r_unit = {t: unit_resistance(kit, design, t, folder / f"res_{t:g}") for t in temps}

    # PTAT current follows dVS / RT(T)
    sweeps = {}
    for t in temps:
        scale = ((t + 273.15) / T0) * r_unit[temps[1]] / r_unit[t]
        sweeps[t] = device_sweep(kit, design, t, current * scale, folder / f"dev_{t:g}")

    # Section 2.3: R / RT nulls the slope of VGS1 against that of the PTAT voltage
    ratio = 4.0
    for _ in range(20):
        points = [vref_at(sweeps[t], ratio) for t in temps]
        vgs = [vref - ratio * dvs for vref, dvs in points]
        g_slope = (vgs[2] - vgs[0]) / (2 * DELTA_T)
        ptat_slope = (points[2][1] - points[0][1]) / (2 * DELTA_T)
        new_ratio = -g_slope / ptat_slope
        if abs(new_ratio - ratio) < 1e-4:
            ratio = new_ratio
            break
        ratio = new_ratio
    else:
        raise designs.DesignError(f"the TC null did not converge (R/RT last {ratio:.4f})")
    vref0, dvs0 = vref_at(sweeps[temps[1]], ratio)
    rt = dvs0 / current
    r = ratio * rt
    ideal_ratio = -g_slope / (K_OVER_Q * math.log(n))
    res = core["resistor"]
    return {
        "n": n,
        "current_ua": current * 1e6,
        "ut_ln_n_mv": K_OVER_Q * T0 * math.log(n) * 1e3,
        "dvs_mv": dvs0 * 1e3,
        "g_mv_per_k": g_slope * 1e3,
        "ratio": ratio,
        "ratio_eq": ideal_ratio,
        "rt_kohm": rt / 1e3,
        "r_kohm": r / 1e3,
        "r_unit_kohm": r_unit[temps[1]] / 1e3,
        "rt_units_exact": rt / r_unit[temps[1]],
        "r_units_exact": r / r_unit[temps[1]],
        "vref_v": vref0,
        "vref_eq5_v": vref0 - ratio * dvs0 - g_slope * T0,
        "design_rt_units": res["rt_units"],
        "design_r_units": res["r_units"],
        "design_ratio": res["r_units"] / res["rt_units"],
        "design_current_ua": dvs0 / (res["rt_units"] * r_unit[temps[1]]) * 1e6,
        "design_vref_v": vref_at(sweeps[temps[1]], res["r_units"] / res["rt_units"])[0],
    }


def report(numbers):
    rows = [
        ("N", f"{numbers['n']}"),
        ("target branch current", f"{numbers['current_ua']:.3f} uA"),
        ("UT ln N at 27 C (Eq. 6)", f"{numbers['ut_ln_n_mv']:.2f} mV"),
        ("kit dVGS at the target current", f"{numbers['dvs_mv']:.2f} mV"),
        ("G(T0) of VGS1", f"{numbers['g_mv_per_k']:.3f} mV/K"),
        ("R/RT for the TC null (kit dVGS slope)", f"{numbers['ratio']:.3f}"),
        ("R/RT from Section 2.3, -G q/(k ln N)", f"{numbers['ratio_eq']:.3f}"),
        ("RT", f"{numbers['rt_kohm']:.1f} kOhm ({numbers['rt_units_exact']:.2f} units)"),
        ("R", f"{numbers['r_kohm']:.1f} kOhm ({numbers['r_units_exact']:.2f} units)"),
        ("unit segment at 27 C", f"{numbers['r_unit_kohm']:.2f} kOhm"),
        ("VREF(T0) at the null", f"{numbers['vref_v']:.4f} V"),
        ("VREF(T0) from Eq. 5, VGS1 - G T0", f"{numbers['vref_eq5_v']:.4f} V"),
        ("design file: RT and R in units", f"{numbers['design_rt_units']} and {numbers['design_r_units']} (R/RT = {numbers['design_ratio']:.3f})"),
        ("design file: branch current", f"{numbers['design_current_ua']:.4f} uA"),
        ("design file: VREF(T0)", f"{numbers['design_vref_v']:.4f} V"),
    ]
    width = max(len(name) for name, _ in rows)
    return "\n".join(f"{name:<{width}}  {value}" for name, value in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand sizing of the modified Kuijk core")
    parser.add_argument("kit")
    parser.add_argument("--folder", default="build/handsize")
    args = parser.parse_args(argv)
    try:
        print(report(size(args.kit, Path(args.folder) / args.kit)))
    except (designs.DesignError, kits.KitError, spice.SpiceError) as error:
        print(f"handsize: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
