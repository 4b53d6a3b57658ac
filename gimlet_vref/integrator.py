"""Sizing of the reference block around its core: replica bias, the CDS integrator of "A Low-Power CMOS
Bandgap Voltage Reference for Supply Voltages Down to 0.5 V" (Section 3, Figure 6), follower, clock and
switches, from the project's gm/ID tables and ngspice operating points of the sized core.
"""
import argparse
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gimlet_vref import core as solver
from gimlet_vref import design as designs
from gimlet_vref import core_sizing, fit, gmid, kits, netlist, spice

COMMAND = "python -m gimlet_vref.integrator"
K_BOLTZMANN = 1.380649e-23
SATURATION_UT = 4.0
LOAD_HEADROOM_UT = 4.0
TABLE_TEMPS = (-20.0, 27.0, 85.0)
OP_TEMPS = (-20.0, 0.0, 27.0, 50.0, 85.0)
INTEGRATING = ("S3", "S5", "S7")
# Switches whose node sits at a stage's trip point keep one half only: the line bench at ff_hot showed
# the nMOS halves of S4, S6 and S8, whose channel charge follows VDD, moving VREF with the supply
AT_TRIP_POINT = ("S3", "S4", "S5", "S6", "S7", "S8")
CORNER_ORDER = ("tt", "ss_cold", "ff_hot")


class SizingError(Exception):
    pass


def ut(temp_c):
    return fit.K_OVER_Q * solver.kelvin(temp_c)


def short_name(model):
    return model.removeprefix(solver.PREFIX)


# Inputs

def load_limits(kit, root=designs.ROOT):
    """Corners and the two rows the sizing holds itself to, from the locked limits file."""
    path = Path(root) / "signoff" / f"vref_{kit}.limits.toml"
    if not path.is_file():
        raise SizingError(f"no limits file for kit {kit!r} at {path}")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from error
    corners = {}
    for entry in limits.get("corner", []):
        try:
            params = entry["params"]
            corners[entry["name"]] = {"name": entry["name"], "process": entry["process"], "vdd": float(entry["vdd"]),
                                      "temp": float(entry["temp"]), "res": entry.get("res", "nom"),
                                      "cap": entry.get("cap", "nom"), "vdd_lo": float(params["vdd_lo"]),
                                      "vdd_nom": float(params["vdd_nom"]), "vdd_hi": float(params["vdd_hi"])}
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"{path}: a corner lacks its process, supply, temperature or params ({error})") from error
    missing = [name for name in CORNER_ORDER if name not in corners]
    if missing:
        raise SizingError(f"{path}: no corner {', '.join(missing)}")
    rows = {entry.get("name"): entry for entry in limits.get("spec", [])}
    for name in ("line_regulation", "supply_current", "noise_rms"):
        if not isinstance(rows.get(name, {}).get("max"), (int, float)):
            raise SizingError(f"{path}: the row {name} has no max")
    return {"corners": [corners[name] for name in CORNER_ORDER], "rows": rows}


TARGET_NUMBERS = ("clock_khz", "duty_pct", "duty_short_pct", "stage_current_ua", "follower_current_ua",
                  "supply_aim_ua", "kt_c_uv", "kt_c_factor", "loop_gain", "switch_taus", "stage_taus",
                  "stage_gain_min", "injection_share", "dummy_ratio", "dummy_residual", "replica_segments",
                  "hold_attenuation", "ripple_mhz", "psrr_margin_db", "non_overlap_min_ns", "non_overlap_max_ns")
TARGET_TABLES = {"stage": ("model", "lengths", "widths"), "load": ("model", "l", "widths"),
                 "bias_nmos": ("model", "w", "l"), "follower": ("model", "l", "widths", "cascode_ratios"),
                 "switch": ("n_model", "p_model", "l", "w_min", "w_grid"), "logic": ("n_model", "p_model", "n_w", "n_l", "p_w", "p_l", "delay_lengths"),
                 "capacitor": ("model", "grid_pf", "hold_min_pf")}


def load_targets(kit, root=designs.ROOT):
    path = Path(root) / "designs" / f"{kit}.targets.toml"
    if not path.is_file():
        raise SizingError(f"no targets for kit {kit!r} at {path}")
    try:
        block = tomllib.loads(path.read_text()).get("block")
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from error
    if not isinstance(block, dict):
        raise SizingError(f"{path}: no [block] table; the block of this kit is not sized yet")
    bad = [key for key in TARGET_NUMBERS
           if isinstance(block.get(key), bool) or not isinstance(block.get(key), (int, float)) or block[key] <= 0]
    if bad:
        raise SizingError(f"{path}: block targets {', '.join(bad)} must be positive numbers")
    for table, keys in TARGET_TABLES.items():
        missing = [key for key in keys if key not in block.get(table, {})]
        if missing:
            raise SizingError(f"{path}: [block.{table}] needs {', '.join(missing)}")
    if not block["duty_short_pct"] <= block["duty_pct"] < 100:
        raise SizingError(f"{path}: duty_short_pct must not exceed duty_pct, and both must lie under 100")
    if not block["loop_gain"] < 1:
        raise SizingError(f"{path}: loop_gain must lie under 1, got {block['loop_gain']:g}")
    return block


# Core operating points from ngspice

CORE_STANDIN = """vsup VDD 0 dc {vdd}
xdut VDD 0 VREF V1 V2 vref_core
* amplifier stand-in, as in benches/core.sp
bamp 0 VREF I = 1e-3 * (0.6 + 1e5 * (v(V2) - v(V1)))
ramp VREF 0 1k
.nodeset v(VREF)=0.62 v(V1)=0.2 v(V2)=0.2
.option reltol=1e-6"""

POINT_LINE = re.compile(r"^point (\S+) (\S+) vref (\S+) v1 (\S+) v2 (\S+) idd (\S+) d1 (\S+) d2 (\S+) s2 (\S+)$")


def core_deck(kit, design, corner, temps, vdds):
    lines = [f"* core operating points at {corner['name']}",
             *kits.corner_lines(kit, corner["process"], corner["res"], corner["cap"]),
             netlist.vref_core(design),
             CORE_STANDIN.replace("{vdd}", f"{vdds[0]:g}"),
             ".control", "set num_threads=1"]
    for temp in temps:
        for vdd in vdds:
            lines += ["reset", f"option temp={temp:g}", f"alter vsup dc = {vdd:g}", "op",
                      f'echo "point {temp:g} {vdd:g} vref $&v(VREF) v1 $&v(V1) v2 $&v(V2) idd $&i(vsup) '
                      f'd1 $&v(xdut.D1) d2 $&v(xdut.D2) s2 $&v(xdut.S2)"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_points(text, corner, temps, vdds):
    points = {}
    for line in text.splitlines():
        match = POINT_LINE.match(line.strip())
        if not match:
            continue
        try:
            temp, vdd, vref, v1, v2, idd, d1, d2, s2 = (float(value) for value in match.groups())
        except ValueError as error:
            raise SizingError(f"core points at {corner['name']}: unparsed line {line.strip()!r}") from error
        points[(temp, vdd)] = {"vref": vref, "v1": v1, "v2": v2, "ibranch": -idd / 2, "vdd": vdd, "temp": temp,
                               "d1": d1, "d2": d2, "s2": s2,
                               "casc_vds": vdd - max(d1, d2), "input_vds": min(d1 - v1, d2 - s2)}
    missing = [(temp, vdd) for temp in temps for vdd in vdds if (float(temp), float(vdd)) not in points]
    if missing:
        raise SizingError(f"core points at {corner['name']}: no figures for {missing}")
    for key, point in points.items():
        if not all(math.isfinite(value) for value in point.values()) or not point["ibranch"] > 0 \
                or not 0 < point["vref"] < point["vdd"]:
            raise SizingError(f"core points at {corner['name']}, {key[0]:g} C and {key[1]:g} V: "
                              f"no operating point (VREF {point['vref']:.4g} V, {point['ibranch'] * 1e6:.4g} uA)")
    return points


def core_points(kit, design, corners, folder, workers=None):
    """The core with an ideal amplifier at every corner, temperature and supply the benches need."""
    jobs = []
    for corner in corners:
        vdds = sorted({corner["vdd_lo"], corner["vdd_nom"], corner["vdd_hi"]})
        jobs.append((corner, OP_TEMPS, vdds))

    def one(job):
        corner, temps, vdds = job
        where = Path(folder) / "core" / corner["name"]
        try:
            spice.run(core_deck(kit, design, corner, temps, vdds), where, "points", kit=kit, raws=[])
        except spice.SpiceError as error:
            raise SizingError(f"core points at {corner['name']}: {error}") from error
        return parse_points((where / "points.log").read_text(), corner, temps, vdds)

    with ThreadPoolExecutor(max_workers=workers or len(jobs)) as pool:
        results = list(pool.map(one, jobs))
    return {corner["name"]: points for corner, points in zip(corners, results)}


# Table look-ups

class Lookup:
    """gm/ID tables of one process, interpolated in temperature between the swept ends and 27 C."""

    def __init__(self, tables, process):
        self.tables = tables
        self.process = process

    def device(self, model, temp_c):
        return self.tables.device(short_name(model), self.process, temp_c)

    def value(self, model, out, temp_c, **query):
        """out at temp_c, quadratic through the three table temperatures."""
        if temp_c in TABLE_TEMPS:
            return float(self.device(model, temp_c).look_up(out, **query))
        if not TABLE_TEMPS[0] <= temp_c <= TABLE_TEMPS[-1]:
            raise SizingError(f"{short_name(model)}: {temp_c:g} C lies outside the tables' "
                              f"{TABLE_TEMPS[0]:g} to {TABLE_TEMPS[-1]:g} C")
        values = [float(self.device(model, temp).look_up(out, **query)) for temp in TABLE_TEMPS]
        return float(np.polyval(np.polyfit(TABLE_TEMPS, values, 2), temp_c))

    def vgs(self, model, temp_c, current, w, l, vds, vsb=0.0):
        return self.value(model, "VGS", temp_c, l=l, vds=vds, vsb=vsb, w=w, id_w=current / w)

    def at(self, model, out, temp_c, current, w, l, vds, vsb=0.0):
        vgs = self.vgs(model, temp_c, current, w, l, vds, vsb)
        return self.value(model, out, temp_c, l=l, vds=vds, vsb=vsb, w=w, vgs=vgs)


def diode_vgs(look, model, temp_c, current, w, l, vsb=0.0):
    """VGS of a diode-connected device, VDS = VGS, by fixed-point iteration."""
    vgs = 0.5
    for _ in range(40):
        updated = look.vgs(model, temp_c, current, w, l, max(vgs, 0.05), vsb)
        if abs(updated - vgs) < 1e-6:
            return updated
        vgs = updated
    raise SizingError(f"{short_name(model)} {w:g}/{l:g} diode at {current * 1e9:.1f} nA: VGS does not converge")


# Block model at one operating condition

def block_point(look, block, sizes, point, temp_c):
    """Predicted bias currents and node voltages of the sized block at one core operating point."""
    vdd = point["vdd"]
    load, nmos, stage, follower = sizes["load"], sizes["bias_nmos"], sizes["stage"], sizes["follower"]
    core_fet = sizes["core_input"]
    units = sizes["diode_units"]

    # replica: M1's copy carries the core current, corrected for its own VDS with gds/ID
    i_core = point["ibranch"]
    vsg = diode_vgs(look, load["model"], temp_c, i_core / units, load["w"], load["l"])
    bp = vdd - vsg
    replica_vds = bp - point["v1"]
    if replica_vds <= 0:
        raise SizingError(f"the replica has no drain-source voltage at {vdd:g} V and {temp_c:g} C "
                          f"(the pMOS diode takes {vsg:.3f} V)")
    vsb = min(max(point["v1"], 0.0), 0.3)
    ratio = look.at(core_fet["model"], "GM_GDS", temp_c, i_core, core_fet["w"], core_fet["l"],
                    max(point["input_vds"], 0.05), vsb)
    gm_id = look.at(core_fet["model"], "GM_ID", temp_c, i_core, core_fet["w"], core_fet["l"],
                    max(point["input_vds"], 0.05), vsb)
    i_ref = i_core * (1 + gm_id / ratio * (replica_vds - point["input_vds"]))
    i_unit = i_ref / units

    def mirrored(vsd):
        """A load unit's current at its own source-drain voltage against the diode's."""
        lam = look.at(load["model"], "GM_ID", temp_c, i_unit, load["w"], load["l"], vsg) \
            / look.at(load["model"], "GM_GDS", temp_c, i_unit, load["w"], load["l"], vsg)
        return i_unit * (1 + lam * (vsd - vsg))

    # stages: a unit is one input finger and one load unit, so each sits at the trip point
    trip = 0.5
    for _ in range(40):
        current = mirrored(vdd - trip)
        updated = look.vgs(stage["model"], temp_c, current, stage["w"], stage["l"], trip)
        if abs(updated - trip) < 1e-6:
            break
        trip = updated
    else:
        raise SizingError(f"the stage trip point does not converge at {vdd:g} V and {temp_c:g} C")
    i_stage = mirrored(vdd - trip)

    # follower and its cascode, the follower drain by iteration
    i_nb = mirrored(vdd - 0.5) * sizes["leg_units"]
    vnb = diode_vgs(look, nmos["model"], temp_c, i_nb, nmos["w"], nmos["l"])
    i_follower = i_nb * sizes["sink_units"]
    vref = point["vref"]
    drain = vref + 0.15
    for _ in range(60):
        vgs_f = look.vgs(follower["model"], temp_c, i_follower, follower["w"], follower["l"],
                         max(drain - vref, 0.05), clamp_vsb(look, follower, vref))
        zf = vref + vgs_f
        vgs_c = look.vgs(follower["model"], temp_c, i_follower, follower["cascode_w"], follower["l"],
                         max(vdd - drain, 0.05), clamp_vsb(look, follower, drain))
        updated = zf - vgs_c
        if abs(updated - drain) < 1e-6:
            break
        drain = 0.5 * (drain + updated)
    else:
        raise SizingError(f"the follower drain does not converge at {vdd:g} V and {temp_c:g} C")
    # A2 drives ZF, so its input settles where its own drain sits
    i_a2 = mirrored(vdd - zf)
    x2 = look.vgs(stage["model"], temp_c, i_a2, stage["w"], stage["l"], max(zf, 0.05))
    return {"vdd": vdd, "temp": temp_c, "vref": vref, "v1": point["v1"], "v2": point["v2"], "i_core": i_core,
            "i_ref": i_ref, "i_unit": i_unit, "i_stage": i_stage, "i_a2": i_a2, "i_nb": i_nb,
            "i_follower": i_follower, "bp": bp, "nb": vnb, "trip": trip, "x2": x2, "zf": zf, "fd": drain,
            "replica_vds": replica_vds, "d1": point["d1"], "d2": point["d2"], "s2": point["s2"],
            "follower_vds": drain - vref, "cascode_vds": vdd - drain, "load_vsd": vdd - max(trip, zf),
            "core_casc_vds": point["casc_vds"], "core_input_vds": point["input_vds"]}


def clamp_vsb(look, follower, vsb):
    """The native's table spans a band of source voltages; a query outside it is an error there."""
    return vsb


# Sizing steps

def pick_load(look_ss, block, corner_ss, point_ss, i_unit_guess):
    """The narrowest pMOS unit that leaves the replica 4 UT more than its saturation at ss_cold and vdd_lo."""
    load = block["load"]
    need = 2 * SATURATION_UT * ut(corner_ss["temp"])
    for w in load["widths"]:
        vsg = diode_vgs(look_ss, load["model"], corner_ss["temp"], i_unit_guess, float(w), float(load["l"]))
        if point_ss["vdd"] - vsg - point_ss["v1"] >= need:
            return {"model": load["model"], "w": float(w), "l": float(load["l"])}
    raise SizingError(f"no pMOS unit of {load['widths']} um leaves the replica {need * 1e3:.0f} mV at ss_cold "
                      f"and {point_ss['vdd']:g} V")


def stage_gain(look, stage, load, bp_point, temp_c):
    """gm / (gds of the input + gds of the load) of one stage unit at the trip point."""
    current, trip, vdd = bp_point["i_stage"], bp_point["trip"], bp_point["vdd"]
    gm = current * look.at(stage["model"], "GM_ID", temp_c, current, stage["w"], stage["l"], trip)
    gds_n = gm / look.at(stage["model"], "GM_GDS", temp_c, current, stage["w"], stage["l"], trip)
    gm_p = current * look.at(load["model"], "GM_ID", temp_c, current, load["w"], load["l"], vdd - trip)
    gds_p = gm_p / look.at(load["model"], "GM_GDS", temp_c, current, load["w"], load["l"], vdd - trip)
    return gm / (gds_n + gds_p), gm


def design_toml_block(sizing):
    """The block sections that follow the core in designs/KIT.toml."""
    s = sizing
    lines = ["", "[clock]",
             f"frequency_khz = {s['clock_khz']:g}",
             f"duty_pct = {s['duty_pct']:g}",
             f"duty_short_pct = {s['duty_short_pct']:g}",
             f"non_overlap_ns = {s['non_overlap_ns']:.1f}",
             f"delay_l = {s['delay_l']:g}",
             f'nmos = {{model = "{s["logic"]["n_model"]}", w = {s["logic"]["n_w"]:g}, l = {s["logic"]["n_l"]:g}}}',
             f'pmos = {{model = "{s["logic"]["p_model"]}", w = {s["logic"]["p_w"]:g}, l = {s["logic"]["p_l"]:g}}}',
             "", "[bias]",
             f"replica_segments = {s['replica_segments']}",
             f"diode_units = {s['diode_units']}",
             f"leg_units = {s['leg_units']}",
             f'pmos = {{model = "{s["load"]["model"]}", w = {s["load"]["w"]:g}, l = {s["load"]["l"]:g}}}',
             f'nmos = {{model = "{s["bias_nmos"]["model"]}", w = {s["bias_nmos"]["w"]:g}, '
             f'l = {s["bias_nmos"]["l"]:g}}}',
             "", "[integrator]",
             f"k = {s['k']:.3f}",
             f"loop_tau_periods = {s['tau_periods']:.2f}",
             f"settle_periods = {s['settle_periods']}",
             f"beta = {s['beta']:.4f}",
             f"follower_gain = {s['follower_gain']:.3f}",
             f"supply_ua_tt = {s['supply']['tt']['total'] * 1e6:.3f}",
             f"supply_ua_ff = {s['supply']['ff_hot']['total'] * 1e6:.3f}",
             f"psrr_db_tt = {s['psrr_db']:.1f}",
             f'stage = {{model = "{s["stage"]["model"]}", w = {s["stage"]["w"]:g}, l = {s["stage"]["l"]:g}}}',
             "units = {" + ", ".join(f"{name} = {count}" for name, count in s["units"].items()) + "}",
             ""]
    for name in designs.CAPACITORS:
        cap = s["caps"][name]
        lines.append(f"[integrator.caps.{name}]")
        lines += [f'model = "{cap["model"]}"', f"pf = {cap['pf']:g}", f"side_um = {cap['side_um']:g}", ""]
    for name, part in s["switches"].items():
        lines.append(f"[integrator.switch.{name}]")
        for half in ("n", "p"):
            if part.get(f"{half}_w"):
                lines += [f'{half}_model = "{part[f"{half}_model"]}"', f"{half}_w = {part[f'{half}_w']:g}",
                          f"{half}_l = {part[f'{half}_l']:g}"]
        if part.get("dummy_w"):
            lines.append(f"dummy_w = {part['dummy_w']:g}")
        lines.append("")
    f = s["follower"]
    lines += ["[follower]", f'model = "{f["model"]}"', f"w = {f['w']:g}", f"l = {f['l']:g}",
              f"cascode_w = {f['cascode_w']:g}", f"cascode_l = {f['l']:g}", f"sink_units = {s['sink_units']}", ""]
    lines += op_toml(s["ops"])
    return "\n".join(lines)


OP_KEYS = ("vref", "v1", "v2", "d1", "d2", "s2", "trip", "x2", "zf", "bp", "nb", "fd")


def op_toml(ops):
    """Predicted node voltages for the benches' initial conditions, a table per corner."""
    lines = []
    for corner, table in ops.items():
        lines += [f"[op.{corner}]", "temps = [" + ", ".join(f"{t:g}" for t in table["temps"]) + "]",
                  "vdds = [" + ", ".join(f"{v:g}" for v in table["vdds"]) + "]"]
        for key in OP_KEYS:
            rows = ", ".join("[" + ", ".join(f"{value:.5f}" for value in row) + "]" for row in table[key])
            lines.append(f"{key} = [{rows}]")
        lines.append("")
    return lines


def core_design(kit, design_root):
    """The core part of the kit's design file; block sections of an earlier run are left out."""
    path = Path(design_root) / "designs" / f"{kit}.toml"
    if not path.is_file():
        raise SizingError(f"no design file for kit {kit!r} at {path}; run the core sizing first")
    return designs.parse(kit, "\n".join(core_text(path.read_text())) + "\n", path)


def gmid_tables(kit, folder, workers=None):
    """The tables of an earlier run when they follow the plan, else a fresh build."""
    try:
        return gmid.load(kit, folder)
    except gmid.GmidError:
        pass
    try:
        return gmid.build(kit, folder, workers)
    except gmid.GmidError as error:
        raise SizingError(f"gm/ID tables: {error}") from error


def core_small_signal(kit, root=designs.ROOT, design_root=None):
    """beta of Eq. 11 and dV1/dVREF of the solved core at 27 C, on the fitted model."""
    model = core_sizing.Kit(kit, root=root)
    design = core_design(kit, design_root or root)
    core = design["core"]
    model.choose(core["n"], float(core["input"]["w"]), float(core["input"]["l"]))
    segments = {key: core["resistor"][key] for key in ("rt_units", "r_units", "l")}
    final = model.segmented("modified", segments)
    point = solver.solve_point(final, solver.T0)
    dev = final.input
    gm1 = point["current"] * dev.gm_over_id(solver.T0, point["vgs1"], point["vds1"], point["v1"])
    n = 1 + dev.gmb_over_gm(solver.T0, point["vgs1"], point["vds1"], point["v1"])
    r1 = final.r(solver.T0)
    return {"beta": solver.beta_eq11(final, point), "v1_gain": gm1 * r1 / (1 + n * gm1 * r1), "point": point}


def follower_gain(look, follower, temp_c, current, vref, vds):
    """dVREF/dZF of the native follower, 1 / (1 + dVGS/dVSB) at its current."""
    step = 0.05
    low = look.vgs(follower["model"], temp_c, current, follower["w"], follower["l"], vds, vref - step)
    high = look.vgs(follower["model"], temp_c, current, follower["w"], follower["l"], vds, vref + step)
    return 1.0 / (1.0 + (high - low) / (2 * step))


def loop_follower_gain(look, follower, core_fet, point, core_point, temp_c):
    """dVREF/dZF with the follower's sink current following VREF through the replica.

    The replica carries more current as VREF rises, d ln I/dVREF = (gm/ID) / (1 + (gm/ID) n V1) with its
    own R1 in the source, and the follower's VGS grows with its sink current, which takes back part of
    every step of ZF. The bias path is ten times faster than a clock period, so it acts at once.
    """
    gain = follower_gain(look, follower, temp_c, point["i_follower"], point["vref"], point["follower_vds"])
    vsb = min(max(core_point["v1"], 0.0), 0.3)
    vds = max(core_point["input_vds"], 0.05)
    gm_id = look.at(core_fet["model"], "GM_ID", temp_c, core_point["ibranch"], core_fet["w"], core_fet["l"], vds, vsb)
    step = 0.05
    low = look.vgs(core_fet["model"], temp_c, core_point["ibranch"], core_fet["w"], core_fet["l"], vds, max(vsb - step, 0.0))
    high = look.vgs(core_fet["model"], temp_c, core_point["ibranch"], core_fet["w"], core_fet["l"], vds, min(vsb + step, 0.3))
    slope = 1 + (high - low) / (min(vsb + step, 0.3) - max(vsb - step, 0.0))
    bias = gm_id / (1 + gm_id * slope * core_point["v1"])
    follower_gm_id = look.at(follower["model"], "GM_ID", temp_c, point["i_follower"], follower["w"], follower["l"],
                             max(point["follower_vds"], 0.05), point["vref"])
    return gain / (1 + gain * bias / follower_gm_id)


def gate_capacitance(look, design, point, temp_c, source_gain):
    """Gates that VREF drives: M1, the N units of M2, the replica and the cascodes.

    Their sources follow VREF (M1's by dV1/dVREF, a cascode's almost fully), so each gate loads VREF
    with only the part of its capacitance that the source does not carry along.
    """
    core = design["core"]
    fet, cascode = core["input"], core["cascode"]
    per_um = look.at(fet["model"], "CGG_W", temp_c, point["ibranch"], fet["w"], fet["l"],
                     max(point["input_vds"], 0.05), min(max(point["v1"], 0.0), 0.3))
    cascode_per_um = look.at(cascode["model"], "CGG_W", temp_c, point["ibranch"], cascode["w"], cascode["l"],
                             max(point["casc_vds"], 0.05), point["vref"] - 0.02)
    cascode_gain = follower_gain(look, {"model": cascode["model"], "w": cascode["w"], "l": cascode["l"]}, temp_c,
                                 point["ibranch"], point["vref"] - 0.02, max(point["casc_vds"], 0.05))
    return (per_um * fet["w"] * (core["n"] + 2) * (1 - source_gain)
            + cascode_per_um * cascode["w"] * (core["n"] + 1) * (1 - cascode_gain))


# MIM spacing kept around each capacitor when its area is counted
CAPACITOR_MARGIN_UM = 1.0


def capacitor(table, pf, model):
    """A square MIM capacitor of pf, its side on a 10 nm grid and its area with the margin around it."""
    side, _ = table.square(pf * 1e-12)
    side = math.ceil(side * 100 - 1e-9) / 100
    return {"model": model, "pf": pf, "side_um": side, "area_um2": (side + 2 * CAPACITOR_MARGIN_UM) ** 2}


def grid_up(value, step):
    return math.ceil(value / step - 1e-9) * step


def settle_time_constants(caps, gm, c_out):
    """Closed-loop time constants of A1 in each phase and A2 during the dump (Section 3's charge transfers)."""
    cs, ct, ch, cf = (caps[name] * 1e-12 for name in ("cs", "ct", "ch", "cf"))
    a1_phase1 = (c_out["Y1"] + ch) * (ct + cs) / (ct * gm["A1"]) + cs / gm["A1"]
    a1_phase2 = c_out["Y1"] * (ch + cs) / (ch * gm["A1"]) + cs / gm["A1"]
    a2_dump = c_out["ZF"] * (cf + ct) / (cf * gm["A2"]) + ct / gm["A2"]
    vinv = ct / gm["I3"]
    return {"A1 phase 1": a1_phase1, "A1 phase 2": a1_phase2, "A2 dump": a2_dump, "VINV": vinv}


# Switches

def switch_nodes(point):
    """The node each switch connects at its operating point."""
    return {"S1": point["v1"], "S2": point["v2"], "S3": point["trip"], "S4": point["trip"], "S5": point["trip"],
            "S6": point["trip"], "S7": point["trip"], "S8": point["trip"]}


def switch_loads(caps):
    """The capacitance each switch must charge, counting the two switches in series with CT."""
    cs, ct, ch = (caps[name] * 1e-12 for name in ("cs", "ct", "ch"))
    return {"S1": (cs, 1), "S2": (cs, 1), "S3": (ct, 2), "S4": (ct, 2), "S5": (ct, 2), "S6": (ct, 2),
            "S7": (ch, 1), "S8": (ch, 1)}


def injection_gains(caps, beta, v1_gain, gain_f, residual):
    """dVREF per coulomb of VDD-proportional charge each integrating switch leaves on its island.

    S3 and S7 leave theirs on X1, so CS carries it to the input at 1/beta. S5's overlap steps ZF
    between the V2 and V1 samples, so it reaches VREF through the core's dV1/dVREF and 1/beta. Each
    has a dummy on its island that takes back all but the residual.
    """
    cs, cf = caps["cs"] * 1e-12, caps["cf"] * 1e-12
    return {"S3": residual / (cs * beta), "S7": residual / (cs * beta),
            "S5": residual * v1_gain * gain_f / (cf * beta)}


def size_switches(tables, block, corner_ss, point_ss, caps, phase_s, gains, line_limit):
    """Each switch at ss_cold and vdd_lo: the settling floor, the injection ceiling and the width between."""
    sw = block["switch"]
    w_min_kit, grid = float(sw["w_min"]), float(sw["w_grid"])
    share = line_limit * block["injection_share"] / len(INTEGRATING)
    nodes = switch_nodes(point_ss)
    loads = switch_loads(caps)
    halves = {"n": tables.switch(short_name(sw["n_model"]), corner_ss["process"], corner_ss["temp"]),
              "p": tables.switch(short_name(sw["p_model"]), corner_ss["process"], corner_ss["temp"])}
    result = {}
    for name, node in nodes.items():
        capacitance, series = loads[name]
        need = block["switch_taus"] * series * capacitance / phase_s
        row = {"node": node, "need_s": need, "windows": {}}
        for half, table in halves.items():
            conductance = table.conductance(node)
            w_low = need / conductance if conductance > 0 else math.inf
            if name in gains:
                # a nMOS channel follows VDD once on; a pMOS one does not, its overlap does
                per_um = table.overlap(node)
                if half == "n":
                    per_um += 0.5 * max(table.cgg_on(0.0) - 2 * table.overlap(0.0), 0.0)
                w_high = share / (per_um * gains[name])
            else:
                w_high = math.inf
            row["windows"][half] = {"conductance_s_per_um": conductance, "w_low": w_low, "w_high": w_high}
        # the half that settles it with the narrowest device conducts; the other joins only where harmless
        conducting = min(row["windows"], key=lambda half: row["windows"][half]["w_low"])
        window = row["windows"][conducting]
        width = max(grid_up(window["w_low"], grid), w_min_kit)
        if name == "S5":
            width = max(width, 2 * w_min_kit)
        check_window(name, conducting, width, window["w_high"], node, point_ss["vdd"])
        part = {f"{conducting}_model": sw[f"{conducting}_model"], f"{conducting}_w": round(width, 3),
                f"{conducting}_l": float(sw["l"])}
        other = "p" if conducting == "n" else "n"
        if name not in AT_TRIP_POINT and row["windows"][other]["w_high"] >= w_min_kit:
            part.update({f"{other}_model": sw[f"{other}_model"], f"{other}_w": w_min_kit, f"{other}_l": float(sw["l"])})
        if name in INTEGRATING:
            part["dummy_w"] = round(grid_up(width * block["dummy_ratio"], grid), 3)
        row.update({"conducting": conducting, "part": part, "width": width,
                    "share_v_per_v": (width * per_um_of(halves[conducting], node, conducting) * gains[name]
                                      if name in gains else 0.0)})
        result[name] = row
    return result


def per_um_of(table, node, half):
    per_um = table.overlap(node)
    if half == "n":
        per_um += 0.5 * max(table.cgg_on(0.0) - 2 * table.overlap(0.0), 0.0)
    return per_um


# Clock generator, simulated with the integrator it drives

CLOCK_LINE = re.compile(r"^(non_overlap_ns|clock_ua) = (\S+)$")


def clock_deck(kit, corner, vdd, design, fclk):
    period = 1 / fclk
    texts = netlist.vref_clockgen(design) + netlist.vref_integrator(design)
    return "\n".join([
        f"* clock generator into the integrator's switches at {corner['name']}",
        *kits.corner_lines(kit, corner["process"], corner["res"], corner["cap"]),
        f".temp {corner['temp']:g}",
        texts,
        f"vclk VDD 0 {vdd:g}", f"vsup VDDI 0 {vdd:g}",
        f"vin CLK 0 pulse(0 {vdd:g} {period / 4:g} 2n 2n {period / 2 - 2e-9:g} {period:g})",
        "xclock VDD 0 CLK P1 P1B P2 P2B vref_clockgen",
        f"xint VDDI 0 V1 V2 P1 P1B P2 P2B BP X2 ZF vref_integrator",
        "v1 V1 0 0.2", "v2 V2 0 0.2", f"vbp BP 0 {vdd - 0.5:g}",
        ".option reltol=1e-4 method=gear",
        ".control", "set num_threads=1",
        f"tran 1n {2 * period + period / 4:g} {period / 4:g}",
        # non-overlap: P2 falling at mid-level to P1 rising, and P1 falling to P2 rising
        f"meas tran p2fall when v(P2)={vdd / 2:g} fall=1",
        f"meas tran p1rise when v(P1)={vdd / 2:g} rise=1",
        f"meas tran p1fall when v(P1)={vdd / 2:g} fall=1",
        f"meas tran p2rise when v(P2)={vdd / 2:g} rise=1",
        f"meas tran charge integ i(vclk) from={period / 4 + period / 8:g} to={period + period / 4 + period / 8:g}",
        "let gap = min(p1rise - p2fall, p2rise - p1fall) * 1e9",
        f"let clock = -charge / {period:g} * 1e6",
        'echo "non_overlap_ns = $&gap"',
        'echo "clock_ua = $&clock"',
        ".endc", ".end", ""])


# the clock generator's runs: the three corners for the non-overlap, and the supply table's conditions
CLOCK_RUNS = (("tt", None, None), ("ss_cold", None, "vdd_lo"), ("ff_hot", None, None), ("ff_hot", 27.0, "vdd_nom"))


def clock_runs(corners):
    by_name = {corner["name"]: corner for corner in corners}
    runs = []
    for name, temp, supply in CLOCK_RUNS:
        corner = by_name[name]
        temp = corner["temp"] if temp is None else temp
        vdd = corner["vdd"] if supply is None else corner[supply]
        runs.append(({**corner, "temp": temp}, vdd, f"{name} {temp:g} C {vdd:g} V"))
    return runs


def clock_figures(kit, design, corners, fclk, folder, workers=None):
    jobs = clock_runs(corners)

    def one(job):
        corner, vdd, label = job
        where = Path(folder) / "clock" / label.replace(" ", "_")
        try:
            spice.run(clock_deck(kit, corner, vdd, design, fclk), where, "clock", kit=kit, raws=[])
        except spice.SpiceError as error:
            raise SizingError(f"clock generator at {label}: {error}") from error
        figures = {}
        for line in (where / "clock.log").read_text().splitlines():
            match = CLOCK_LINE.match(line.strip())
            if match:
                figures[match[1]] = float(match[2])
        if set(figures) != {"non_overlap_ns", "clock_ua"} or not all(math.isfinite(v) for v in figures.values()):
            raise SizingError(f"clock generator at {label}: no non-overlap or current figure")
        if not figures["non_overlap_ns"] > 0:
            raise SizingError(f"clock generator at {label}: the phases overlap ({figures['non_overlap_ns']:.2f} ns)")
        return {**figures, "corner": corner["name"], "temp": corner["temp"], "vdd": vdd}

    with ThreadPoolExecutor(max_workers=workers or len(jobs)) as pool:
        return dict(zip((label for _, _, label in jobs), pool.map(one, jobs)))


def clock_current(figures, corner_name, temp, vdd):
    for entry in figures.values():
        if entry["corner"] == corner_name and math.isclose(entry["temp"], temp) and math.isclose(entry["vdd"], vdd):
            return entry["clock_ua"] * 1e-6
    raise SizingError(f"no clock generator run at {corner_name}, {temp:g} C and {vdd:g} V")


# The sizing

def size_block(kit, root=designs.ROOT, design_root=None, folder=None, workers=None, tables=None):
    """The block around the core of design_root/designs/KIT.toml, with targets, limits and fits from root."""
    started = time.perf_counter()
    design_root = Path(design_root or root)
    design = core_design(kit, design_root)
    limits = load_limits(kit, root)
    block = load_targets(kit, root)
    corners = limits["corners"]
    by_name = {corner["name"]: corner for corner in corners}
    tt, ss, ff = (by_name[name] for name in CORNER_ORDER)
    folder = Path(folder or Path(root) / "build" / "size" / kit)
    if tables is None:
        tables = gmid_tables(kit, folder / "gmid", workers)
    points = core_points(kit, design, corners, folder, workers)
    looks = {corner["name"]: Lookup(tables, corner["process"]) for corner in corners}
    small = core_small_signal(kit, root, design_root)
    beta, v1_gain = small["beta"], small["v1_gain"]
    line_limit = float(limits["rows"]["line_regulation"]["max"]) * 1e-3
    supply_limit = float(limits["rows"]["supply_current"]["max"]) * 1e-6
    fclk = block["clock_khz"] * 1e3
    phase_s = block["duty_short_pct"] / 100 / fclk - block["non_overlap_max_ns"] * 1e-9

    def at(corner, temp, vdd):
        return points[corner["name"]][(float(temp), float(vdd))]

    # R11: every core device and cascode keeps 4 UT at vdd_lo, at every corner and temperature
    core_headroom = check_core_headroom(points, corners)

    # bias: the diode's units set the unit current; the load unit leaves the replica its headroom
    ss_lo = at(ss, ss["temp"], ss["vdd_lo"])
    diode_units = max(1, round(at(tt, 27, tt["vdd"])["ibranch"] / (block["stage_current_ua"] * 1e-6)))
    load = pick_load(looks["ss_cold"], block, ss, ss_lo, ss_lo["ibranch"] / diode_units)
    bias_nmos = {key: block["bias_nmos"][key] for key in ("model", "w", "l")}
    leg_units = 1
    i_unit_tt = at(tt, 27, tt["vdd"])["ibranch"] / diode_units
    sink_units = max(1, round(block["follower_current_ua"] * 1e-6 / (i_unit_tt * leg_units)))
    core_fet = design["core"]["input"]
    sizes = {"load": load, "bias_nmos": bias_nmos, "diode_units": diode_units, "leg_units": leg_units,
             "sink_units": sink_units, "core_input": core_fet}

    # follower: the narrowest native whose gate stays under the A2 load's headroom at ss_cold,
    # and the narrowest cascode that keeps both saturated at vdd_lo everywhere
    stage_block = block["stage"]
    provisional = {"model": stage_block["model"], "w": float(stage_block["widths"][0]),
                   "l": float(stage_block["lengths"][0])}
    follower = None
    reasons = []
    for w in block["follower"]["widths"]:
        for ratio in block["follower"]["cascode_ratios"]:
            trial = {"model": block["follower"]["model"], "w": float(w), "l": float(block["follower"]["l"]),
                     "cascode_w": float(w) * float(ratio)}
            try:
                check_follower(looks, block, {**sizes, "stage": provisional, "follower": trial}, corners, at)
            except (SizingError, gmid.GmidError) as error:
                reasons.append(f"{w:g} x {ratio:g}: {error}")
                continue
            follower = trial
            break
        if follower:
            break
    if follower is None:
        raise SizingError("no follower reaches its gate at ss_cold and 1.0 V with both devices saturated: "
                          + "; ".join(reasons))
    sizes["follower"] = follower

    # capacitors from kT/C and the loop gain
    cap = block["capacitor"]
    tt_point = block_point(looks["tt"], block, {**sizes, "stage": provisional}, at(tt, 27, tt["vdd"]), 27.0)
    gain_f = loop_follower_gain(looks["tt"], follower, sizes["core_input"], tt_point,
                                at(tt, 27, tt["vdd"]), 27.0)
    kt = K_BOLTZMANN * solver.kelvin(27.0)
    cf = grid_up(block["kt_c_factor"] * kt / (2 * beta * (block["kt_c_uv"] * 1e-6) ** 2) * 1e12, cap["grid_pf"])
    cs = grid_up(block["loop_gain"] * cf / (beta * gain_f), cap["grid_pf"])
    ct = cf
    ch = grid_up(cf / 2, cap["grid_pf"])
    gates = gate_capacitance(looks["tt"], design, at(tt, 27, tt["vdd"]), 27.0, v1_gain)
    gm_f = tt_point["i_follower"] * looks["tt"].at(follower["model"], "GM_ID", 27.0, tt_point["i_follower"],
                                                   follower["w"], follower["l"], tt_point["follower_vds"],
                                                   tt_point["vref"])
    pole = block["ripple_mhz"] * 1e6 / block["hold_attenuation"]
    hold = max(cap["hold_min_pf"], grid_up((gm_f / (2 * math.pi * pole) - gates) * 1e12, cap["grid_pf"]))
    caps_pf = {"cs": cs, "ct": ct, "ch": ch, "cf": cf, "hold": hold}
    check_loop_gain(beta * cs / cf * gain_f, "at tt before the transfers are counted")

    # stage input: of the geometries whose gain holds at every corner, the one that centres the trip
    # point between what the pMOS switches need at ss_cold and the load's headroom
    candidates = []
    for length in stage_block["lengths"]:
        for w in stage_block["widths"]:
            stage = {"model": stage_block["model"], "w": float(w), "l": float(length)}
            trial = {**sizes, "stage": stage}
            try:
                result = evaluate_stage(tables, looks, block, trial, corners, at, caps_pf, phase_s, beta, v1_gain,
                                        gain_f, line_limit)
            except (SizingError, gmid.GmidError) as error:
                candidates.append({"stage": stage, "reason": str(error)})
                continue
            candidates.append({"stage": stage, **result})
    usable = [entry for entry in candidates if "reason" not in entry]
    if not usable:
        raise SizingError("no stage input meets its gain, headroom and switch windows: "
                          + "; ".join(f"{c['stage']['w']:g}/{c['stage']['l']:g}: {c['reason']}" for c in candidates))
    best = max(usable, key=lambda entry: (entry["margin"], -entry["stage"]["l"], -entry["stage"]["w"]))
    sizes["stage"] = best["stage"]
    switches = best["switches"]

    # units of each stage from its settling in the short phase at the corner of least current
    units = stage_units(looks, block, sizes, corners, at, caps_pf, phase_s)

    sizing = {"kit": kit, "block": block, "limits": limits, "design": design, "points": points, "sizes": sizes,
              "tables": tables,
              "beta": beta, "v1_gain": v1_gain, "follower_gain": gain_f, "gates_f": gates, "gm_f": gm_f,
              "units": units, "stage": sizes["stage"], "load": load, "bias_nmos": bias_nmos,
              "follower": follower, "diode_units": diode_units, "leg_units": leg_units, "sink_units": sink_units,
              "replica_segments": int(block["replica_segments"]), "logic": block["logic"],
              "clock_khz": block["clock_khz"], "duty_pct": block["duty_pct"],
              "duty_short_pct": block["duty_short_pct"], "candidates": candidates, "switch_rows": switches,
              "switches": {name: row["part"] for name, row in switches.items()}, "phase_s": phase_s}
    mim = tables.capacitor(tt["process"], 27.0)
    sizing["caps"] = {name: capacitor(mim, value, cap["model"]) for name, value in caps_pf.items()}
    sizing["cap_density"] = mim.per_um2

    # clock generator measured with the switches it drives: the shortest delay inverters that keep the
    # phases apart at the fastest corner, within what the switch windows assume at the slowest
    tried = []
    for length in block["logic"]["delay_lengths"]:
        sizing["delay_l"] = float(length)
        block_design = {**design, **designs_block(sizing)}
        figures = clock_figures(kit, block_design, corners, fclk, folder / f"l{length:g}", workers)
        shortest, longest = non_overlap_span(figures)
        tried.append(f"L = {length:g} um: {shortest:.2f} to {longest:.1f} ns")
        if shortest >= block["non_overlap_min_ns"]:
            break
    else:
        raise SizingError(f"no delay inverter keeps {block['non_overlap_min_ns']:g} ns between the phases at every "
                          f"corner ({'; '.join(tried)})")
    if longest > block["non_overlap_max_ns"]:
        raise SizingError(f"the non-overlap time reaches {longest:.1f} ns, over the {block['non_overlap_max_ns']:g} ns "
                          f"that the switch windows assume ({'; '.join(tried)})")
    sizing["clock"] = figures
    sizing["clock_tried"] = tried
    sizing["non_overlap_ns"] = longest
    sizing["non_overlap_min_ns"] = shortest

    # loop gain at each corner's own supply and duty; the slowest corner sets the settle run's length
    settle = settle_report(looks, block, sizes, corners, at, caps_pf, units, phase_s)
    sizing["settling"] = settle
    sizing["loops"] = loop_gains(looks, block, sizes, corners, at, caps_pf, units, beta, sizing["non_overlap_ns"])
    tt_loop = sizing["loops"]["tt"]
    sizing.update({"k": tt_loop["k"], "finite_gain": tt_loop["finite_gain"], "a1_gain": tt_loop["a1_gain"],
                   "follower_gain": tt_loop["follower_gain"], "tau_periods": tt_loop["tau_periods"]})
    for entry in sizing["loops"].values():
        check_loop_gain(entry["k"], f"at {entry['corner']}")
    slowest = slowest_loop(sizing["loops"])
    sizing["tau_worst"] = slowest
    sizing["settle_periods"] = settle_length(slowest["tau_periods"])

    # supply current and the branch table
    sizing["supply"] = {}
    sizing["branches"] = {}
    for corner, temp, vdd in ((tt, 27.0, tt["vdd"]), (ff, 27.0, tt["vdd_nom"]), (ss, ss["temp"], ss["vdd_lo"])):
        look = looks[corner["name"]]
        point = block_point(look, block, sizes, at(corner, temp, vdd), temp)
        branches = branch_currents(point, units, sizes, clock_current(sizing["clock"], corner["name"], temp, vdd))
        key = "tt" if corner is tt else corner["name"]
        sizing["branches"][key] = {"point": point, "branches": branches}
        sizing["supply"][key] = {"total": sum(branches.values()), "vdd": vdd, "temp": temp}
    check_supply(sizing["supply"]["ff_hot"]["total"], supply_limit, f"ff, {tt['vdd_nom']:g} V and 27 C")
    sizing["headroom"] = core_headroom

    # open-loop supply sensitivity, the loop's margin at 1 kHz and the injection path (R2, R13)
    sizing["line"] = supply_sensitivity(looks["tt"], block, sizes, tt, at, switches)
    gain_1k = sizing["k"] * fclk / (2 * math.pi * 1e3)
    sizing["loop_gain_1k"] = gain_1k
    at_1k = sizing["line"]["open_loop"] / gain_1k + sizing["line"]["injection"]
    sizing["psrr_db"] = -20 * math.log10(at_1k)
    psrr_row = float(limits["rows"]["psrr_1k"]["min"])
    if sizing["psrr_db"] < psrr_row + block["psrr_margin_db"]:
        raise SizingError(f"the PSRR estimate at 1 kHz is {sizing['psrr_db']:.1f} dB at {block['clock_khz']:g} kHz, "
                          f"under {psrr_row:g} dB plus the {block['psrr_margin_db']:g} dB margin; raise clock_khz")

    sizing["ops"] = predictions(looks, block, sizes, corners, at)
    sizing["seconds"] = time.perf_counter() - started
    return sizing


def corner_checks(corners):
    """The conditions every stage and the follower must hold: each corner at vdd_lo and its own temperature."""
    return [(corner, corner["temp"], corner["vdd_lo"]) for corner in corners]


def check_follower(looks, block, sizes, corners, at):
    for corner, temp, vdd in corner_checks(corners):
        point = block_point(looks[corner["name"]], block, sizes, at(corner, temp, vdd), temp)
        check_follower_point(point, corner["name"])


# Stop rules of the sizing, each on plain numbers

def check_follower_point(point, corner_name):
    """The follower's gate within reach of A2's load, and the follower and its cascode saturated."""
    temp, vdd = point["temp"], point["vdd"]
    floor = SATURATION_UT * ut(temp)
    headroom = LOAD_HEADROOM_UT * ut(temp)
    if vdd - point["zf"] < headroom:
        raise SizingError(f"an output swing the follower cannot reach: ZF = {point['zf']:.3f} V at {corner_name} "
                          f"and {vdd:g} V leaves the A2 load {1e3 * (vdd - point['zf']):.0f} mV, under "
                          f"{headroom * 1e3:.0f} mV")
    for key, label in (("follower_vds", "follower"), ("cascode_vds", "follower cascode")):
        if point[key] < floor:
            raise SizingError(f"the {label} has {point[key] * 1e3:.0f} mV at {corner_name} and {vdd:g} V, under 4 UT "
                              f"({floor * 1e3:.0f} mV)")
    return min(point["follower_vds"], point["cascode_vds"]) / floor


def check_core_headroom(points, corners):
    """R11: the least VDS of the core's devices and cascodes at vdd_lo over every corner and temperature."""
    worst = None
    for corner in corners:
        for temp in OP_TEMPS:
            point = points[corner["name"]][(float(temp), float(corner["vdd_lo"]))]
            floor = SATURATION_UT * ut(temp)
            for key, label in (("casc_vds", "cascode"), ("input_vds", "core device")):
                margin = point[key] / floor
                if worst is None or margin < worst["margin"]:
                    worst = {"margin": margin, "label": label, "corner": corner["name"], "temp": temp,
                             "vds": point[key], "floor": floor}
    if worst is None:
        raise SizingError("no core operating point at vdd_lo to hold to 4 UT")
    if worst["margin"] < 1:
        raise SizingError(f"a {worst['label']} has {worst['vds'] * 1e3:.0f} mV of VDS at {worst['corner']}, "
                          f"{worst['temp']:g} C and vdd_lo, under 4 UT ({worst['floor'] * 1e3:.0f} mV) (R11)")
    return worst


def check_loop_gain(k, where):
    if not k < 1:
        raise SizingError(f"k = beta CS / CF = {k:.3f} {where} is not under 1, so the loop would overshoot every period")


def check_supply(total, limit, where):
    if total > limit:
        raise SizingError(f"the total supply current at {where} is {total * 1e6:.3f} uA, over the "
                          f"{limit * 1e6:g} uA row")


def check_window(name, conducting, width, w_high, node, vdd):
    if width > w_high:
        raise SizingError(f"empty switch window for {name} at ss_cold and {vdd:g} V (R13): settling needs "
                          f"{width:.2f} um of {conducting}MOS at {node:.3f} V, injection allows {w_high:.2f} um")


# make second-calc holds the measured decay to the predicted time constant within this factor, so a
# settle run lasts ten predicted time constants stretched by it, and two periods more
SETTLE_MARGIN = 1.5


def settle_length(tau_periods):
    if not 0 < tau_periods < math.inf:
        raise SizingError(f"no finite loop time constant ({tau_periods:g} periods) to size the settle run on")
    return math.ceil(10 * SETTLE_MARGIN * tau_periods) + 2


def slowest_loop(loops):
    """The corner with the longest loop time constant; ties go to the first listed."""
    if not loops:
        raise SizingError("no loop gain at any corner")
    return max(loops.values(), key=lambda entry: entry["tau_periods"])


def non_overlap_span(figures):
    if not figures:
        raise SizingError("no clock generator run")
    values = [entry["non_overlap_ns"] for entry in figures.values()]
    return min(values), max(values)


def evaluate_stage(tables, looks, block, sizes, corners, at, caps, phase_s, beta, v1_gain, gain_f, line_limit):
    headroom_margin = math.inf
    gains = {}
    for corner, temp, vdd in corner_checks(corners):
        look = looks[corner["name"]]
        point = block_point(look, block, sizes, at(corner, temp, vdd), temp)
        gain, _ = stage_gain(look, sizes["stage"], sizes["load"], point, temp)
        gains[corner["name"]] = gain
        if gain < block["stage_gain_min"]:
            raise SizingError(f"stage gain {gain:.0f} at {corner['name']} and {vdd:g} V, under "
                              f"{block['stage_gain_min']:g}")
        need = LOAD_HEADROOM_UT * ut(temp)
        if vdd - point["trip"] < need:
            raise SizingError(f"the trip point {point['trip']:.3f} V leaves the load {1e3 * (vdd - point['trip']):.0f} mV "
                              f"at {corner['name']}, under {need * 1e3:.0f} mV")
        headroom_margin = min(headroom_margin, (vdd - point["trip"]) / need)
    ss = next(corner for corner in corners if corner["name"] == "ss_cold")
    point_ss = block_point(looks["ss_cold"], block, sizes, at(ss, ss["temp"], ss["vdd_lo"]), ss["temp"])
    inj = injection_gains(caps, beta, v1_gain, gain_f, block["dummy_residual"])
    switches = size_switches(tables, block, ss, point_ss, caps, phase_s, inj, line_limit)
    window = min(row["windows"][row["conducting"]]["w_high"] / row["width"] for name, row in switches.items()
                 if name in INTEGRATING)
    return {"switches": switches, "gains": gains, "margin": min(window, headroom_margin),
            "window_margin": window, "headroom_margin": headroom_margin, "trip_ss": point_ss["trip"]}


# parasitic drain capacitance taken at each stage output, on top of the gates it drives
OUTPUT_PARASITIC_F = 20e-15


def output_loads(look, sizes, point, temp_c):
    follower = sizes["follower"]
    cgg = look.at(follower["model"], "CGG_W", temp_c, point["i_follower"], follower["w"], follower["l"],
                  max(point["follower_vds"], 0.05), point["vref"])
    cgg_c = look.at(follower["model"], "CGG_W", temp_c, point["i_follower"], follower["cascode_w"], follower["l"],
                    max(point["cascode_vds"], 0.05), point["fd"])
    return {"Y1": OUTPUT_PARASITIC_F, "ZF": OUTPUT_PARASITIC_F + cgg * follower["w"] + cgg_c * follower["cascode_w"]}


def unit_gm(look, sizes, point, temp_c):
    stage = sizes["stage"]
    return point["i_stage"] * look.at(stage["model"], "GM_ID", temp_c, point["i_stage"], stage["w"], stage["l"],
                                       point["trip"])


def stage_units(looks, block, sizes, corners, at, caps, phase_s):
    """The fewest units that settle A1 in both phases, A2 in the dump and VINV within stage_taus."""
    limit = phase_s / block["stage_taus"]
    units = {"A1": 1, "A2": 1, "I3": 1}
    for corner, temp, vdd in corner_checks(corners):
        look = looks[corner["name"]]
        point = block_point(look, block, sizes, at(corner, temp, vdd), temp)
        gm_unit = unit_gm(look, sizes, point, temp)
        loads = output_loads(look, sizes, point, temp)
        for _ in range(64):
            gm = {name: count * gm_unit for name, count in units.items()}
            taus = settle_time_constants(caps, gm, loads)
            slow = [name for name, tau in (("A1", max(taus["A1 phase 1"], taus["A1 phase 2"])),
                                           ("A2", taus["A2 dump"]), ("I3", taus["VINV"])) if tau > limit]
            if not slow:
                break
            for name in slow:
                units[name] += 1
        else:
            raise SizingError(f"no stage of up to 64 units settles within {limit * 1e9:.0f} ns at {corner['name']}")
    return units


def designs_block(sizing):
    """The block sections as the design loader returns them, for the netlist writers."""
    text = "kit = \"x\"\n" + design_toml_block({**sizing, "k": 0.0, "tau_periods": 0.0, "settle_periods": 0, "psrr_db": 0.0,
                                                  "non_overlap_ns": sizing.get("non_overlap_ns", 0.0),
                                                  "delay_l": sizing.get("delay_l", 0.15),
                                                  "supply": {"tt": {"total": 0.0}, "ff_hot": {"total": 0.0}},
                                                  "ops": {}})
    parsed = tomllib.loads(text)
    parsed.pop("kit")
    return parsed


def settle_report(looks, block, sizes, corners, at, caps, units, phase_s):
    """Time constants of each transfer at every corner, and the share of charge each period moves at tt."""
    rows = {}
    for corner, temp, vdd in corner_checks(corners):
        look = looks[corner["name"]]
        point = block_point(look, block, sizes, at(corner, temp, vdd), temp)
        gm_unit = unit_gm(look, sizes, point, temp)
        gm = {name: count * gm_unit for name, count in units.items()}
        rows[corner["name"]] = settle_time_constants(caps, gm, output_loads(look, sizes, point, temp))
    tt = rows["tt"]
    half = 0.5 / (block["clock_khz"] * 1e3)
    transfer = (1 - math.exp(-half / max(tt["A1 phase 1"], tt["A1 phase 2"]))) * (1 - math.exp(-half / tt["A2 dump"]))
    return {"rows": rows, "transfer": transfer, "limit_s": phase_s / block["stage_taus"]}


def loop_gains(looks, block, sizes, corners, at, caps, units, beta, non_overlap_ns):
    """k at each corner's own supply and clock duty, and the loop time constant -1 / ln(1 - k) in periods.

    k is beta CS / CF times the follower's gain in the loop, the share of charge that A1 moves in phase 1
    and A2 in phase 2, and 1 - (CS / CH) / A1 for the step that A1's finite gain leaves on X1.
    """
    fclk = block["clock_khz"] * 1e3
    rows = {}
    for corner in corners:
        temp, vdd = corner["temp"], corner["vdd"]
        look = looks[corner["name"]]
        core_point = at(corner, temp, vdd)
        point = block_point(look, block, sizes, core_point, temp)
        duty = (block["duty_short_pct"] if corner["name"] == "ss_cold" else block["duty_pct"]) / 100
        first = duty / fclk - non_overlap_ns * 1e-9
        second = (1 - duty) / fclk - non_overlap_ns * 1e-9
        gm_unit = unit_gm(look, sizes, point, temp)
        gm = {name: count * gm_unit for name, count in units.items()}
        taus = settle_time_constants(caps, gm, output_loads(look, sizes, point, temp))
        transfer = (1 - math.exp(-first / taus["A1 phase 1"])) * (1 - math.exp(-second / taus["A2 dump"]))
        gain_f = loop_follower_gain(look, sizes["follower"], sizes["core_input"], point, core_point, temp)
        a1_gain, _ = stage_gain(look, sizes["stage"], sizes["load"], point, temp)
        finite = 1 - caps["cs"] / caps["ch"] / a1_gain
        k = beta * caps["cs"] / caps["cf"] * gain_f * transfer * finite
        tau = -1 / math.log(1 - k) if 0 < k < 1 else math.inf
        rows[corner["name"]] = {"corner": corner["name"], "vdd": vdd, "temp": temp, "duty": duty, "k": k,
                                "tau_periods": tau, "follower_gain": gain_f, "transfer": transfer,
                                "finite_gain": finite, "a1_gain": a1_gain}
    return rows


def branch_currents(point, units, sizes, clock_a):
    return {"core": 2 * point["i_core"], "replica": point["i_ref"], "A1": units["A1"] * point["i_stage"],
            "A2": units["A2"] * point["i_a2"], "I3": units["I3"] * point["i_stage"], "nMOS leg": point["i_nb"],
            "follower": point["i_follower"], "clock": clock_a}


def supply_sensitivity(look, block, sizes, tt, at, switches):
    """Open-loop dVREF/dVDD with CF's charge held, and the switches' injection share that the loop cannot see.

    With the loop open, ZF follows A2's trip point and VREF sits one follower VGS under ZF, so VREF moves
    with the trip point less the follower's VGS as the mirrors' currents follow VDD.
    """
    base = at(tt, 27.0, tt["vdd"])
    step = 0.1
    moved = []
    for vdd in (tt["vdd"] - step, tt["vdd"] + step):
        point = block_point(look, block, sizes, {**base, "vdd": vdd}, 27.0)
        moved.append(point["x2"] - (point["zf"] - point["vref"]))
    open_loop = abs(moved[1] - moved[0]) / (2 * step)
    injection = sum(row["share_v_per_v"] for row in switches.values())
    return {"open_loop": open_loop, "injection": injection}


def predictions(looks, block, sizes, corners, at):
    ops = {}
    for corner in corners:
        vdds = sorted({corner["vdd_lo"], corner["vdd_nom"], corner["vdd_hi"]})
        table = {"temps": list(OP_TEMPS), "vdds": vdds, **{key: [] for key in OP_KEYS}}
        for temp in OP_TEMPS:
            rows = {key: [] for key in OP_KEYS}
            for vdd in vdds:
                point = block_point(looks[corner["name"]], block, sizes, at(corner, temp, vdd), temp)
                for key in OP_KEYS:
                    rows[key].append(point[key])
            for key in OP_KEYS:
                table[key].append(rows[key])
        ops[corner["name"]] = table
    return ops


# Output

DESIGN_HEADER = ("# Generated by `make size` ({core} {kit}, then {command} {kit}) from designs/{kit}.targets.toml, "
                 "fits/{kit}.toml, the gm/ID tables and ngspice operating points of the core; do not edit.")


def core_text(text):
    """The core part of a design file, without any block sections an earlier run appended."""
    kept = []
    for line in text.splitlines():
        if re.match(r"^\[(clock|bias|integrator|follower|op)[\].]", line):
            break
        kept.append(line)
    while kept and not kept[-1].strip():
        kept.pop()
    return kept


def design_text(kit, core_lines, sizing):
    lines = [DESIGN_HEADER.format(core=core_sizing.COMMAND, command=COMMAND, kit=kit), *core_lines[1:]]
    return "\n".join(lines) + "\n" + design_toml_block(sizing)


def ua(value):
    return f"{value * 1e6:.3f}"


def report_md(sizing):
    s = sizing
    kit = s["kit"]
    block = s["block"]
    tt_branch, ss_branch, ff_branch = (s["branches"][key] for key in ("tt", "ss_cold", "ff_hot"))
    units, stage, load = s["units"], s["stage"], s["load"]
    follower = s["follower"]
    lines = [f"<!-- Generated by `make size` ({COMMAND} {kit} --doc docs/sizing); do not edit. -->",
             f"# Block sizing on {kit.upper()}",
             "",
             "The block closes the core's loop with the two-stage CDS integrator of \"A Low-Power CMOS Bandgap "
             "Voltage Reference for Supply Voltages Down to 0.5 V\" (Section 3, Figure 6). Every gain stage is an "
             f"{short_name(stage['model'])} input of {stage['w']:g}/{stage['l']:g} um with a "
             f"{short_name(load['model'])} current-source load of {load['w']:g}/{load['l']:g} um, mirrored from a "
             "replica of M1 and R1 whose drain carries the pMOS mirror diode, so no pMOS sits in a core drain "
             "(design review R11). A native follower with its drain cascoded drives VREF and the hold capacitor. "
             f"The clock runs at {s['clock_khz']:g} kHz. The figures below are the sizing's predictions from the "
             "gm/ID tables and ngspice operating points of the core with an ideal amplifier.",
             "",
             "## Branch currents",
             "",
             f"The diode has {s['diode_units']} load units, so each unit carries half the replica's current. "
             "The table gives each branch at ff, 1.2 V and 27 C, where the supply_current row is held, beside "
             "tt and beside ss, 1.0 V and -20 C, where the same mirrors give the least current.",
             "",
             "| Branch | Units | tt, 1.2 V, 27 C (uA) | ff, 1.2 V, 27 C (uA) | ss, 1.0 V, -20 C (uA) |",
             "|---|---|---|---|---|"]
    counts = {"core": "2 branches", "replica": "1", "A1": str(units["A1"]), "A2": str(units["A2"]),
              "I3": str(units["I3"]), "nMOS leg": str(s["leg_units"]), "follower": f"{s['sink_units']} sink units",
              "clock": "clock generator and switch gates"}
    for name in tt_branch["branches"]:
        lines.append(f"| {name} | {counts[name]} | {ua(tt_branch['branches'][name])} | "
                     f"{ua(ff_branch['branches'][name])} | {ua(ss_branch['branches'][name])} |")
    lines.append(f"| total | | {ua(s['supply']['tt']['total'])} | {ua(s['supply']['ff_hot']['total'])} | "
                 f"{ua(s['supply']['ss_cold']['total'])} |")
    lines += ["", f"The supply_current row allows {s['limits']['rows']['supply_current']['max']:g} uA, and the "
              f"plan aims for at most {block['supply_aim_ua']:g} uA at ff.", "",
              "## Stages", "",
              "| Stage | Units | Trip point tt (V) | Trip point ss_cold, 1.0 V (V) | Trip point ff_hot, 1.0 V (V) | "
              "Gain ss_cold, 1.0 V |", "|---|---|---|---|---|---|"]
    chosen = next(entry for entry in s["candidates"] if entry.get("stage") == stage and "reason" not in entry)
    trips = {name: stage_trip(s, name) for name in ("tt", "ss_cold", "ff_hot")}
    for name in ("A1", "A2", "I3"):
        key = "x2" if name == "A2" else "trip"
        lines.append(f"| {name} | {units[name]} | {trips['tt'][key]:.3f} | {trips['ss_cold'][key]:.3f} | "
                     f"{trips['ff_hot'][key]:.3f} | {chosen['gains']['ss_cold']:.0f} |")
    a1, a2 = chosen["gains"]["ss_cold"], chosen["gains"]["ss_cold"]
    lines += ["", f"The integrator's DC gain is of the order of A1^2 A2, {a1 * a1 * a2:.2g} at ss_cold and 1.0 V. "
              "Of the input geometries that hold a gain of "
              f"{block['stage_gain_min']:g} at every corner, the sizing takes the one whose trip point sits "
              "furthest inside both the pMOS switches' need at ss_cold and the load's headroom.", "",
              "| Input W/L (um) | Trip point ss_cold (V) | Margin | Note |", "|---|---|---|---|"]
    for entry in s["candidates"]:
        geometry = f"{entry['stage']['w']:g}/{entry['stage']['l']:g}"
        if "reason" in entry:
            lines.append(f"| {geometry} | | | {entry['reason']} |")
        else:
            note = "chosen" if entry is chosen else ""
            lines.append(f"| {geometry} | {entry['trip_ss']:.3f} | {entry['margin']:.2f} | {note} |")

    lines += ["", "## Loop", "",
              f"beta from Eq. 11 is {s['beta']:.4f}. The follower passes {s['follower_gain']:.3f} of ZF to VREF at tt, "
              "less than its own 1 / n because its sink current follows VREF through the replica. k is beta CS / CF "
              "times that gain, the share of charge that A1 moves in phase 1 and A2 in phase 2, and "
              f"1 - (CS / CH) / A1, {s['finite_gain']:.3f} for A1's gain of {s['a1_gain']:.0f}: {s['k']:.3f} at tt, "
              f"where the loop time constant -1 / ln(1 - k) is {s['tau_periods']:.2f} clock periods. It is longest at "
              f"{s['tau_worst']['corner']}, {s['tau_worst']['tau_periods']:.2f} periods. make second-calc holds the "
              f"settle run's measured decay to the prediction within a factor of {SETTLE_MARGIN:g}, so each settle run "
              f"lasts ten of these stretched by that factor and two periods more, {s['settle_periods']} periods. The "
              f"loop gain at 1 kHz is "
              f"{s['loop_gain_1k']:.1f}.", "",
              "| Corner | Supply (V) | CLK duty | k | Time constant (periods) | Follower gain | Transfer | "
              "1 - (CS / CH) / A1 |", "|---|---|---|---|---|---|---|---|",
              *[f"| {row['corner']} | {row['vdd']:g} | {row['duty'] * 100:.0f} % | {row['k']:.3f} | "
                f"{row['tau_periods']:.2f} | {row['follower_gain']:.3f} | {row['transfer']:.3f} | "
                f"{row['finite_gain']:.3f} |" for row in s["loops"].values()], "",
              "| Figure | Value |", "|---|---|",
              f"| open-loop dVREF/dVDD, CF's charge held | {s['line']['open_loop'] * 1e3:.2f} mV/V |",
              f"| switch injection, which the loop does not suppress | {s['line']['injection'] * 1e3:.2f} mV/V |",
              f"| PSRR estimate at 1 kHz | {s['psrr_db']:.1f} dB |",
              f"| non-overlap time, least and most over the corners | {s['non_overlap_min_ns']:.1f} and "
              f"{s['non_overlap_ns']:.1f} ns |", "",
              f"The first inverter after each NOR of the clock generator is {s['delay_l']:g} um long, the shortest "
              f"of the lengths tried that keeps {block['non_overlap_min_ns']:g} ns between the phases at every "
              f"corner ({'; '.join(s['clock_tried'])}).", ""]
    lines += ["Each transfer's closed-loop time constant, against the "
              f"{s['settling']['limit_s'] * 1e9:.0f} ns that {block['stage_taus']:g} of them may take in the "
              f"{block['duty_short_pct']:g} % phase less the non-overlap time:", "",
              "| Corner, vdd_lo | A1 phase 1 (ns) | A1 phase 2 (ns) | A2 dump (ns) | VINV (ns) |", "|---|---|---|---|---|"]
    for name, row in s["settling"]["rows"].items():
        lines.append(f"| {name} | {row['A1 phase 1'] * 1e9:.0f} | {row['A1 phase 2'] * 1e9:.0f} | "
                     f"{row['A2 dump'] * 1e9:.0f} | {row['VINV'] * 1e9:.0f} |")
    lines += ["", "## Capacitors", "",
              f"CF is set by the kT/C noise m kT / (2 beta CF) at m = {block['kt_c_factor']:g} against "
              f"{block['kt_c_uv']:g} uV, CS by the aim of k = {block['loop_gain']:g}, CT equals CF and CH is half "
              "of it. A larger CH would keep A1's output step in phase 2 smaller, but it loads A1 in phase 1. "
              f"The hold capacitor puts the follower's output pole {block['hold_attenuation']:g} times under the "
              f"{block['ripple_mhz']:g} MHz ripple, with the {s['gates_f'] * 1e12:.2f} pF of gates that VREF already "
              f"drives counted. All are {short_name(s['caps']['cs']['model'])} at "
              f"{s['cap_density'] * 1e15:.2f} fF/um2.", "",
              "| Capacitor | pF | Side (um) | Area with margin (um2) |", "|---|---|---|---|"]
    total = 0.0
    for name in designs.CAPACITORS:
        cap = s["caps"][name]
        total += cap["area_um2"]
        lines.append(f"| {name.upper()} | {cap['pf']:g} | {cap['side_um']:g} | {cap['area_um2']:.0f} |")
    lines += [f"| total | | | {total:.0f} |", "",
              "## Switches", "",
              f"Every switch is sized at ss_cold and 1.0 V at its own node voltage, for {s['block']['switch_taus']:g} "
              f"time constants in the {block['duty_short_pct']:g} % phase less {block['non_overlap_max_ns']:g} ns. "
              "On the islands that carry the integrated charge (S3 and S7 on X1, S5 on X2) the width is also "
              "bounded from above by the VDD-proportional charge each edge leaves there, times 1/beta, so that "
              f"the three together take at most {block['injection_share']:g} of line_regulation. A nMOS half there "
              "would conduct only once VDD is well above the trip point and would inject channel charge that "
              "follows VDD, so its window is empty and the sizing leaves it out. S4, S6 and S8 sit at the trip point "
              "too and are pMOS alone as well, because the line bench at ff_hot found their nMOS halves moving VREF "
              "with the supply. S1 and S2 on the core's nodes are transmission gates, the second half at the least "
              "width.", "",
              "| Switch | Node | V at ss_cold | Needs (uS) | Conducting | W min (um) | W max (um) | nMOS W | pMOS W | "
              "Line share (mV/V) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for name, row in s["switch_rows"].items():
        window = row["windows"][row["conducting"]]
        high = "driven node" if math.isinf(window["w_high"]) else f"{window['w_high']:.2f}"
        part = row["part"]
        node = netlist.SWITCHES[name][0]
        lines.append(f"| {name} | {node} | {row['node']:.3f} | {row['need_s'] * 1e6:.2f} | {row['conducting']}MOS | "
                     f"{window['w_low']:.2f} | {high} | {part.get('n_w', '-')} | {part.get('p_w', '-')} | "
                     f"{row['share_v_per_v'] * 1e3:.2f} |")
    dummies = ", ".join(f"{name} {s['switches'][name]['dummy_w']:g} um" for name in INTEGRATING)
    lines += ["", f"S3, S5 and S7 each carry a dummy {block['dummy_ratio']:g} times their own width on their island "
              f"({dummies}), turned on by the opposite edge; the bound counts {block['dummy_residual']:g} of each "
              "one's overlap charge as left over.", "",
              "## Follower and bias", "",
              f"The follower is {short_name(follower['model'])} {follower['w']:g}/{follower['l']:g} um, its cascode "
              f"{follower['cascode_w']:g}/{follower['l']:g} um with the same gate, so the wider cascode's lower VGS "
              f"leaves the follower its drain-source voltage. Its sink is {s['sink_units']} units of "
              f"{short_name(s['bias_nmos']['model'])} {s['bias_nmos']['w']:g}/{s['bias_nmos']['l']:g} um.", "",
              "| Corner, vdd_lo | ZF (V) | A2 load VSD (mV) | Follower VDS (mV) | Cascode VDS (mV) | Replica VDS (mV) | "
              "Core cascode VDS (mV) | M1, M2 VDS (mV) |", "|---|---|---|---|---|---|---|---|"]
    for name in ("tt", "ss_cold", "ff_hot"):
        point = stage_trip(s, name)
        lines.append(f"| {name} | {point['zf']:.3f} | {point['load_vsd'] * 1e3:.0f} | {point['follower_vds'] * 1e3:.0f} | "
                     f"{point['cascode_vds'] * 1e3:.0f} | {point['replica_vds'] * 1e3:.0f} | "
                     f"{point['core_casc_vds'] * 1e3:.0f} | {point['core_input_vds'] * 1e3:.0f} |")
    lines += ["", "The core figures come from ngspice operating points of vref_core with an ideal amplifier at "
              "vdd_lo; the sizing stops when any of them falls under 4 UT at any corner and temperature "
              "(design review R11).", ""]
    return "\n".join(lines)


def stage_trip(sizing, name):
    corner = next(c for c in sizing["limits"]["corners"] if c["name"] == name)
    point = sizing["points"][name][(corner["temp"], corner["vdd_lo"])]
    look = Lookup(sizing["tables"], corner["process"])
    return block_point(look, sizing["block"], sizing["sizes"], point, corner["temp"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="size the reference block around the sized core")
    parser.add_argument("kit")
    parser.add_argument("--designs", help="folder of the core's design file, rewritten with the block (default designs/)")
    parser.add_argument("--doc", help="folder of the sizing report (default docs/sizing)")
    parser.add_argument("--folder", help="run folder for tables and operating points (default build/size/KIT)")
    args = parser.parse_args(argv)
    design_dir = Path(args.designs or designs.ROOT / "designs")
    try:
        sizing = size_block(args.kit, design_root=design_dir.parent, folder=args.folder)
    except (SizingError, designs.DesignError, kits.KitError, solver.SolverError, gmid.GmidError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    path = design_dir / f"{args.kit}.toml"
    path.write_text(design_text(args.kit, core_text(path.read_text()), sizing))
    doc = Path(args.doc or designs.ROOT / "docs" / "sizing") / f"{args.kit}.md"
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(report_md(sizing))
    print(f"{args.kit}: k = {sizing['k']:.3f}, loop time constant {sizing['tau_periods']:.2f} periods, "
          f"supply {sizing['supply']['tt']['total'] * 1e6:.3f} uA at tt and "
          f"{sizing['supply']['ff_hot']['total'] * 1e6:.3f} uA at ff, in {sizing['seconds']:.0f} s")
    print(path)
    print(doc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
