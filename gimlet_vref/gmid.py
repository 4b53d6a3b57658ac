"""gm/ID look-up tables of single devices from ngspice sweeps, read in the manner of pygmid's look_up."""
import argparse
import json
import math
import os
import sys
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

import numpy as np

from gimlet_vref import kits, spice

PROCESSES = ("tt", "ss", "ff")
TEMPERATURES_C = (-20.0, 27.0, 85.0)
SIGNOFF = (("tt", 27.0), ("ss", -20.0), ("ff", 85.0))
SWITCH_WIDTH_UM = 1.0
VGS_STEP = 0.01
VDS_STEP = 0.1
NODE_STEP = 0.01
DROP_V = 1e-3
AC_HZ = 1e6
OUTPUTS = ("GM_ID", "ID_W", "GM_GDS", "CGG_W", "VGS", "VTH")
# BSIM4's cgg leaves out the overlap and fringe capacitances, so CGG_W reads about 5 % low on a
# 1/2 um nfet_01v8 near threshold. The switch capacitances come from an AC run for that reason.
PARAMETERS = ("id", "gm", "gds", "cgg", "vth")
ARRAYS = ("id_w", "gm_w", "gds_w", "cgg_w", "vth")
# A query this little past a swept end counts as on it, which absorbs rounding in the caller's figures
TOLERANCE = 1e-9
FORMAT = 2
COMMAND = "python -m gimlet_vref.gmid"

# VGS, VDS and VSB are magnitudes for the pMOS. The native device's source sits near 0.6 to 0.8 V
# in the core and it conducts below VGS = 0, so its sweep starts at -0.6 V.
# ID/W at one width does not carry over on SKY130: at a fixed ID/W, VGS moves by 10 to 30 mV across
# these widths. VDS ends at 1.85 V, the first 0.1 V step from 0.05 V past 1.8 V.
# nfet_01v8_lvt reaches 80 um, the widest core unit that the spread sizing may pick (its w_max).
PLANS = {
    "sky130": {
        "vds": (0.05, 1.85),
        "devices": [
            {"name": "nfet_01v8", "model": "sky130_fd_pr__nfet_01v8", "polarity": "n",
             "widths": (0.42, 1.0, 3.0), "lengths": (1.0, 2.0, 4.0), "vsb": (0.0,), "vgs": (0.0, 1.2)},
            {"name": "nfet_01v8_lvt", "model": "sky130_fd_pr__nfet_01v8_lvt", "polarity": "n",
             "widths": (1.0, 4.0, 45.0, 80.0), "lengths": (1.0, 2.0, 4.0), "vsb": (0.0, 0.3), "vgs": (0.0, 1.2)},
            {"name": "pfet_01v8_lvt", "model": "sky130_fd_pr__pfet_01v8_lvt", "polarity": "p",
             "widths": (1.0, 2.0, 4.0, 8.0), "lengths": (1.0, 2.0, 4.0), "vsb": (0.0,), "vgs": (0.0, 1.2)},
            {"name": "nfet_03v3_nvt", "model": "sky130_fd_pr__nfet_03v3_nvt", "polarity": "n",
             "widths": (0.42, 1.0, 4.2, 10.0), "lengths": (0.5, 0.6, 0.8), "vsb": (0.45, 0.6, 0.75, 0.9),
             "vgs": (-0.6, 1.2)},
        ],
        "vdd_lo": 1.0,
        "switches": [
            {"name": "nfet_01v8_lvt", "model": "sky130_fd_pr__nfet_01v8_lvt", "polarity": "n", "l": 0.35},
            {"name": "pfet_01v8_lvt", "model": "sky130_fd_pr__pfet_01v8_lvt", "polarity": "p", "l": 0.35},
        ],
        "capacitor": {"name": "cap_mim_m3_1", "model": "sky130_fd_pr__cap_mim_m3_1", "sides": (10.0, 40.0)},
    },
}


class GmidError(Exception):
    pass


def plan(kit):
    try:
        kits.check(kit)
    except kits.KitError as error:
        raise GmidError(str(error)) from error
    if kit not in PLANS:
        raise GmidError(f"no gm/ID plan for kit {kit!r}")
    return PLANS[kit]


def grid(low, high, step):
    count = int(round((high - low) / step)) + 1
    return np.round(low + step * np.arange(count), 9)


def vgs_grid(device):
    return grid(*device["vgs"], VGS_STEP)


def vds_grid(kit):
    return grid(*plan(kit)["vds"], VDS_STEP)


def node_grid(kit):
    return grid(0.0, plan(kit)["vdd_lo"], NODE_STEP)


def conditions():
    return [(process, temp_c) for process in PROCESSES for temp_c in TEMPERATURES_C]


def condition(process, temp_c):
    """The plan's own (process, temperature) for a query, or an error."""
    try:
        temp = float(temp_c)
    except (TypeError, ValueError):
        temp = math.nan
    for known in TEMPERATURES_C:
        if process in PROCESSES and math.isclose(temp, known, abs_tol=1e-6):
            return process, known
    raise GmidError(f"no condition {process!r} at {temp_c} C; conditions are "
                    f"{', '.join(PROCESSES)} at {', '.join(f'{t:g}' for t in TEMPERATURES_C)} C")


def label(name, process, temp_c):
    return f"{name}.{process}.t{temp_c:+g}"


def plan_record(kit):
    """Everything a table set depends on, as it is written into the index."""
    kit_plan = plan(kit)
    record = {"kit": kit, "switch_width_um": SWITCH_WIDTH_UM, "vgs_step_v": VGS_STEP, "vds_step_v": VDS_STEP,
              "node_step_v": NODE_STEP, "drop_v": DROP_V, "ac_hz": AC_HZ,
              "conditions": conditions(), "signoff": list(SIGNOFF), **kit_plan}
    return json.loads(json.dumps(record))


# Interpolation

def number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise GmidError(f"{what} = {value!r} is not a number") from error
    if not math.isfinite(value):
        raise GmidError(f"{what} = {value} is not a finite number")
    return value


def bracket(axis, value, what, unit, log=False):
    """Neighbouring indices on axis and their weights, in log of the axis with log; an error outside it."""
    value = number(value, what)
    if value < axis[0] - TOLERANCE or value > axis[-1] + TOLERANCE:
        raise GmidError(f"{what} = {value:g} {unit} is outside the swept range "
                        f"{axis[0]:g} to {axis[-1]:g} {unit}")
    if len(axis) == 1:
        return [(0, 1.0)]
    value = min(max(value, axis[0]), axis[-1])
    k = min(max(int(np.searchsorted(axis, value, side="right")) - 1, 0), len(axis) - 2)
    if log:
        fraction = math.log(value / axis[k]) / math.log(axis[k + 1] / axis[k])
    else:
        fraction = (value - axis[k]) / (axis[k + 1] - axis[k])
    return [(k, 1.0 - fraction), (k + 1, fraction)]


def axis_array(values, what):
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or len(axis) == 0 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
        raise GmidError(f"{what} axis is not a rising list of finite numbers")
    return axis


def first_crossing(axis, curve, target, what):
    """Axis value where curve first meets target, read from the start of the curve."""
    offset = curve - target
    exact = np.nonzero(offset == 0)[0]
    passes = np.nonzero(offset[:-1] * offset[1:] < 0)[0]
    if len(exact) and (not len(passes) or exact[0] <= passes[0]):
        return float(axis[exact[0]])
    if not len(passes):
        raise GmidError(f"{what}: the sweep never reaches {target:g}")
    k = passes[0]
    fraction = offset[k] / (offset[k] - offset[k + 1])
    return float(axis[k] + fraction * (axis[k + 1] - axis[k]))


class Table:
    """One device at one condition on the grid (W, L, VSB, VDS, VGS), per um of each instance's width."""

    def __init__(self, name, widths, lengths, vsb, vds, vgs, id_w, gm_w, gds_w, cgg_w, vth):
        self.name = name
        self.widths = axis_array(widths, f"{name}: W")
        if self.widths[0] <= 0:
            raise GmidError(f"{name}: W axis starts at {self.widths[0]:g} um, not above zero")
        self.lengths = axis_array(lengths, f"{name}: L")
        self.vsb = axis_array(vsb, f"{name}: VSB")
        self.vds = axis_array(vds, f"{name}: VDS")
        self.vgs = axis_array(vgs, f"{name}: VGS")
        shape = (len(self.widths), len(self.lengths), len(self.vsb), len(self.vds), len(self.vgs))
        self.arrays = {}
        for key, values in zip(ARRAYS, (id_w, gm_w, gds_w, cgg_w, vth)):
            array = np.asarray(values, dtype=float)
            if array.shape != shape:
                raise GmidError(f"{name}: {key} has shape {array.shape}, the axes give {shape}")
            if not np.all(np.isfinite(array)):
                raise GmidError(f"{name}: {key} holds NaN or inf")
            self.arrays[key] = array
        for key in ("id_w", "gds_w"):
            if np.any(self.arrays[key] <= 0):
                raise GmidError(f"{name}: {key} is zero or negative at some point of the sweep")
        self.values = {"ID_W": np.log(self.arrays["id_w"]),
                       "GM_ID": self.arrays["gm_w"] / self.arrays["id_w"],
                       "GM_GDS": self.arrays["gm_w"] / self.arrays["gds_w"],
                       "CGG_W": self.arrays["cgg_w"],
                       "VTH": self.arrays["vth"]}

    def curve(self, out, l, vds, vsb, w):
        """out along the VGS axis at l, vds, vsb and w, ID_W as its logarithm."""
        result = np.zeros(len(self.vgs))
        brackets = (bracket(self.widths, w, "W", "um", log=True), bracket(self.lengths, l, "L", "um"),
                    bracket(self.vsb, vsb, "VSB", "V"), bracket(self.vds, vds, "VDS", "V"))
        for corner in product(*brackets):
            weight = math.prod(weight for _, weight in corner)
            if weight:
                result += weight * self.values[out][tuple(index for index, _ in corner)]
        return result

    def look_up(self, out, l, vds, vsb=0.0, *, w, vgs=None, gm_id=None, id_w=None):
        if out not in OUTPUTS:
            raise GmidError(f"unknown output {out!r}; outputs are {', '.join(OUTPUTS)}")
        given = [name for name, value in (("vgs", vgs), ("gm_id", gm_id), ("id_w", id_w)) if value is not None]
        if len(given) != 1:
            raise GmidError(f"give exactly one of vgs, gm_id and id_w, not {given or 'none'}")
        where = f"{self.name} at W = {w} um, L = {l} um, VDS = {vds} V, VSB = {vsb} V"
        if vgs is not None:
            bracket(self.vgs, vgs, "VGS", "V")
            vgs = min(max(number(vgs, "VGS"), self.vgs[0]), self.vgs[-1])
        elif id_w is not None:
            vgs = self.vgs_at_current(number(id_w, "ID/W"), l, vds, vsb, w, where)
        else:
            vgs = self.vgs_at_gm_id(number(gm_id, "gm/ID"), l, vds, vsb, w, where)
        if out == "VGS":
            return float(vgs)
        value = float(np.interp(vgs, self.vgs, self.curve(out, l, vds, vsb, w)))
        return math.exp(value) if out == "ID_W" else value

    def vgs_at_current(self, id_w, l, vds, vsb, w, where):
        curve = self.curve("ID_W", l, vds, vsb, w)
        if np.any(np.diff(curve) <= 0):
            bad = self.vgs[1:][np.diff(curve) <= 0][0]
            raise GmidError(f"{where}: ID/W does not rise with VGS at {bad:g} V")
        low, high = math.exp(curve[0]), math.exp(curve[-1])
        if not id_w > 0 or not low <= id_w <= high:
            raise GmidError(f"{where}: ID/W = {id_w:g} A/um is outside the swept {low:g} to {high:g} A/um")
        return first_crossing(self.vgs, curve, math.log(id_w), f"{where}: ln ID/W")

    def vgs_at_gm_id(self, gm_id, l, vds, vsb, w, where):
        # gm/ID falls with VGS only above its peak; below it, where leakage sets the current, it falls
        # again. The search starts at the peak, so the root is the one in weak-to-strong inversion.
        curve = self.curve("GM_ID", l, vds, vsb, w)
        peak = int(np.argmax(curve))
        branch = curve[peak:]
        if not branch.min() <= gm_id <= branch[0]:
            raise GmidError(f"{where}: gm/ID = {gm_id:g} /V is outside the swept {branch.min():g} to "
                            f"{branch[0]:g} /V above the peak at VGS = {self.vgs[peak]:g} V")
        return first_crossing(self.vgs[peak:], branch, gm_id, f"{where}: gm/ID")

    def save(self, path):
        np.savez_compressed(path, widths=self.widths, lengths=self.lengths, vsb=self.vsb, vds=self.vds,
                            vgs=self.vgs, **self.arrays)


class SwitchTable:
    """On-conductance and gate capacitances of a switch against its node voltage, per um of width."""

    def __init__(self, name, node_v, conductance, overlap, cgg_on):
        self.name = name
        self.node_v = axis_array(node_v, f"{name}: node voltage")
        self.arrays = {}
        for key, values in (("conductance", conductance), ("overlap", overlap), ("cgg_on", cgg_on)):
            array = np.asarray(values, dtype=float)
            if array.shape != self.node_v.shape:
                raise GmidError(f"{name}: {key} has shape {array.shape}, the node axis {self.node_v.shape}")
            if not np.all(np.isfinite(array)) or np.any(array <= 0):
                raise GmidError(f"{name}: {key} is not finite and positive at every node voltage")
            self.arrays[key] = array

    def at(self, key, node_v, log=False):
        bracket(self.node_v, node_v, f"{self.name}: node voltage", "V")
        node_v = min(max(float(node_v), self.node_v[0]), self.node_v[-1])
        values = self.arrays[key]
        if log:
            return math.exp(float(np.interp(node_v, self.node_v, np.log(values))))
        return float(np.interp(node_v, self.node_v, values))

    def conductance(self, node_v):
        """S per um, read in log between node voltages."""
        return self.at("conductance", node_v, log=True)

    def overlap(self, node_v):
        """Gate-drain capacitance of the device turned off, F per um."""
        return self.at("overlap", node_v)

    def cgg_on(self, node_v):
        return self.at("cgg_on", node_v)

    def save(self, path):
        np.savez_compressed(path, node_v=self.node_v, **self.arrays)


class Capacitor:
    """C = per_um2 (w + dw) (l + dw), from square capacitors of two or more sides."""

    def __init__(self, name, sides, capacitance):
        self.name = name
        self.sides = axis_array(sides, f"{name}: side")
        self.measured = np.asarray(capacitance, dtype=float)
        if len(self.sides) < 2 or self.measured.shape != self.sides.shape:
            raise GmidError(f"{name}: needs one capacitance for each of two or more sides")
        if not np.all(np.isfinite(self.measured)) or np.any(self.measured <= 0):
            raise GmidError(f"{name}: capacitance is not finite and positive")
        slope, offset = np.polyfit(self.sides, np.sqrt(self.measured), 1)
        if not slope > 0:
            raise GmidError(f"{name}: capacitance does not grow with the side")
        self.per_um2 = float(slope ** 2)
        self.dw_um = float(offset / slope)

    def capacitance(self, w, l):
        return self.per_um2 * (number(w, "w") + self.dw_um) * (number(l, "l") + self.dw_um)

    def square(self, capacitance):
        """Drawn side in um of a square capacitor of this capacitance, and its area in um2."""
        capacitance = number(capacitance, "capacitance")
        side = math.sqrt(capacitance / self.per_um2) - self.dw_um if capacitance > 0 else 0.0
        if not side > 0:
            raise GmidError(f"{self.name}: no square side gives {capacitance:g} F")
        return side, side * side

    def save(self, path):
        np.savez_compressed(path, sides=self.sides, capacitance=self.measured)


# Decks

def volts(value):
    return f"{value + 0.0:g}"


def probe(tag, model):
    return f"@m.x{tag}.m{model}"


def instance(index_w, index_l, index_b):
    return f"w{index_w}l{index_l}b{index_b}"


def device_deck(kit, device, process, temp_c):
    """Every width, length and VSB step of one device at one condition, VGS swept inside VDS."""
    sign = 1 if device["polarity"] == "n" else -1
    low, high = device["vgs"]
    vds_low, vds_high = plan(kit)["vds"]
    lines = [f"* gm/ID sweep: {device['name']} at {process}, {temp_c:g} C",
             *kits.model_lines(kit, process),
             f".temp {temp_c:g}",
             "vg g 0 dc 0",
             "vd d 0 dc 0"]
    for index_b, vsb in enumerate(device["vsb"]):
        lines.append(f"vb{index_b} b{index_b} 0 dc {volts(-sign * vsb)}")
    saved = ["v(g)", "v(d)"]
    steps = product(enumerate(device["widths"]), enumerate(device["lengths"]), range(len(device["vsb"])))
    for (index_w, width), (index_l, length), index_b in steps:
        tag = instance(index_w, index_l, index_b)
        lines.append(f"X{tag} d g 0 b{index_b} {device['model']} "
                     f"w={kits.size(kit, width)} l={kits.size(kit, length)}")
        saved += [f"{probe(tag, device['model'])}[{name}]" for name in PARAMETERS]
    sweep = " ".join(["dc vg", *(volts(sign * value) for value in (low, high, VGS_STEP)),
                      "vd", *(volts(sign * value) for value in (vds_low, vds_high, VDS_STEP))])
    lines += [".control", "set num_threads=1", f"save {' '.join(saved)}", sweep, "write sweep.raw",
              ".endc", ".end", ""]
    return "\n".join(lines)


def switch_tag(state, index):
    return f"{state}{index}"


def switch_deck(kit, switch, process, temp_c):
    """An on and an off instance of the switch at every node voltage, each on its own sources.

    The operating point gives the on-current through the 1 mV drop. BSIM4's own cgd and cgg leave
    the overlap out, so an AC run drives every gate on its own source instead: the gate current of
    an on instance gives its Cgg and the drain current of an off instance its gate-drain capacitance.
    """
    kit_plan = plan(kit)
    vdd = kit_plan["vdd_lo"]
    lines = [f"* switch sweep: {switch['name']} at {process}, {temp_c:g} C",
             *kits.model_lines(kit, process),
             f".temp {temp_c:g}",
             f"vhi hi 0 dc {vdd:g}"]
    saved = []
    gate_on, gate_off, body = (vdd, 0.0, "0") if switch["polarity"] == "n" else (0.0, vdd, "hi")
    size = f"w={kits.size(kit, SWITCH_WIDTH_UM)} l={kits.size(kit, switch['l'])}"
    for index, node in enumerate(node_grid(kit)):
        for state, gate in (("on", gate_on), ("off", gate_off)):
            tag = switch_tag(state, index)
            lines += [f"vg{tag} g{tag} 0 dc {gate:g} ac 1",
                      f"vd{tag} d{tag} 0 dc {node + DROP_V:.6g}",
                      f"vs{tag} s{tag} 0 dc {node:.6g}",
                      f"X{tag} d{tag} g{tag} s{tag} {body} {switch['model']} {size}"]
        on, off = switch_tag("on", index), switch_tag("off", index)
        saved.append(f"save {probe(on, switch['model'])}[id] i(vg{on}) i(vd{off})")
    lines += [".control", "set num_threads=1", *saved, "op", "write switch_op.raw",
              f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", "write switch_ac.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def capacitor_deck(kit, process, temp_c):
    capacitor = plan(kit)["capacitor"]
    lines = [f"* capacitor sweep at {process}, {temp_c:g} C",
             *kits.model_lines(kit, process),
             f".temp {temp_c:g}"]
    for index, side in enumerate(capacitor["sides"]):
        lines += [f"vc{index} c{index} 0 dc 0 ac 1",
                  f"Xc{index} c{index} 0 {capacitor['model']} w={kits.size(kit, side)} l={kits.size(kit, side)}"]
    saved = " ".join(f"i(vc{index})" for index in range(len(capacitor["sides"])))
    lines += [".control", "set num_threads=1", f"save {saved}", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
              "write capacitor.raw", ".endc", ".end", ""]
    return "\n".join(lines)


# Reading

def bare(name):
    """A trace name without the i( ) or v( ) that ngspice puts around some device parameters."""
    name = name.lower()
    if name[:3] in ("i(@", "v(@") and name.endswith(")"):
        return name[2:-1]
    return name


def named(traces):
    return {bare(name): wave for name, wave in traces.items()}


def read(path):
    try:
        return named(spice.read_raw(path))
    except spice.SpiceError as error:
        raise GmidError(str(error)) from error


def column(traces, key, count, what):
    if bare(key) not in traces:
        raise GmidError(f"{what}: the raw file has no trace {key}")
    wave = np.asarray(traces[bare(key)])
    if len(wave) != count:
        raise GmidError(f"{what}: trace {key} has {len(wave)} points, the plan {count}")
    if not np.all(np.isfinite(wave)):
        raise GmidError(f"{what}: trace {key} holds NaN or inf")
    return wave


def check_points(wave, expected, what):
    if not np.allclose(wave, expected, rtol=0, atol=1e-6):
        raise GmidError(f"{what}: the swept points are not the plan's")


def device_table(traces, kit, device, process, temp_c):
    what = f"{device['name']} at {process}, {temp_c:g} C"
    traces = named(traces)
    sign = 1.0 if device["polarity"] == "n" else -1.0
    vgs, vds = vgs_grid(device), vds_grid(kit)
    count = len(vgs) * len(vds)
    check_points(sign * np.real(column(traces, "v(g)", count, what)), np.tile(vgs, len(vds)), f"{what} VGS")
    check_points(sign * np.real(column(traces, "v(d)", count, what)), np.repeat(vds, len(vgs)), f"{what} VDS")
    shape = (len(device["widths"]), len(device["lengths"]), len(device["vsb"]), len(vds), len(vgs))
    arrays = {name: np.empty(shape) for name in PARAMETERS}
    for index in np.ndindex(*shape[:3]):
        tag = probe(instance(*index), device["model"])
        for name in PARAMETERS:
            wave = np.real(column(traces, f"{tag}[{name}]", count, what))
            arrays[name][index] = wave.reshape(len(vds), len(vgs))
    # BSIM4 reports these in the device's own polarity, so they are positive for the pMOS as well
    if np.any(arrays["id"] <= 0):
        raise GmidError(f"{what}: the drain current is zero or of the wrong sign at some point of the sweep")
    width = np.reshape(device["widths"], (-1, 1, 1, 1, 1))
    return Table(what, device["widths"], device["lengths"], device["vsb"], vds, vgs,
                 arrays["id"] / width, arrays["gm"] / width, arrays["gds"] / width,
                 arrays["cgg"] / width, arrays["vth"])


def switch_table(op, ac, kit, switch, process, temp_c):
    """Conductance, off overlap and on Cgg per um; magnitudes, whatever sign BSIM4 gives them."""
    op, ac = named(op), named(ac)
    what = f"switch {switch['name']} at {process}, {temp_c:g} C"
    nodes = node_grid(kit)
    omega = 2 * math.pi * AC_HZ
    current, overlap, cgg = (np.empty(len(nodes)) for _ in range(3))
    for index in range(len(nodes)):
        on, off = switch_tag("on", index), switch_tag("off", index)
        current[index] = abs(np.real(column(op, f"{probe(on, switch['model'])}[id]", 1, what)[0]))
        cgg[index] = abs(np.imag(column(ac, f"i(vg{on})", 1, what)[0])) / omega
        overlap[index] = abs(np.imag(column(ac, f"i(vd{off})", 1, what)[0])) / omega
    if np.any(current == 0):
        raise GmidError(f"{what}: zero on-current at some node voltage")
    return SwitchTable(what, nodes, current / DROP_V / SWITCH_WIDTH_UM, overlap / SWITCH_WIDTH_UM,
                       cgg / SWITCH_WIDTH_UM)


def capacitor_table(traces, kit, process, temp_c):
    capacitor = plan(kit)["capacitor"]
    what = f"{capacitor['name']} at {process}, {temp_c:g} C"
    traces = named(traces)
    omega = 2 * math.pi * AC_HZ
    measured = [abs(np.imag(column(traces, f"i(vc{index})", 1, what)[0])) / omega
                for index in range(len(capacitor["sides"]))]
    return Capacitor(what, capacitor["sides"], measured)


# Runs

def jobs(kit):
    kit_plan = plan(kit)
    result = []
    for process, temp_c in conditions():
        result += [("device", device, process, temp_c) for device in kit_plan["devices"]]
        result += [("switch", switch, process, temp_c) for switch in kit_plan["switches"]]
        result.append(("capacitor", kit_plan["capacitor"], process, temp_c))
    return result


def job_label(job):
    kind, item, process, temp_c = job
    return label(f"switch_{item['name']}" if kind == "switch" else item["name"], process, temp_c)


def table_labels(kit):
    return [job_label(job) for job in jobs(kit)]


def run_job(kit, job, folder):
    """One ngspice run in its own folder, read into its table."""
    kind, item, process, temp_c = job
    where = Path(folder) / "runs" / job_label(job)
    try:
        if kind == "device":
            traces = spice.run(device_deck(kit, item, process, temp_c), where, "sweep", kit=kit)
            return device_table(traces, kit, item, process, temp_c)
        if kind == "switch":
            op, ac = spice.run(switch_deck(kit, item, process, temp_c), where, "switch", kit=kit,
                               raws=["switch_op.raw", "switch_ac.raw"])
            return switch_table(op, ac, kit, item, process, temp_c)
        traces = spice.run(capacitor_deck(kit, process, temp_c), where, "capacitor", kit=kit)
        return capacitor_table(traces, kit, process, temp_c)
    except (spice.SpiceError, kits.KitError) as error:
        raise GmidError(str(error)) from error


def build(kit, folder, workers=None):
    """Run every sweep of the kit's plan, write its tables and index into folder/kit and load them."""
    todo = jobs(kit)
    out = Path(folder) / kit
    (out / "index.json").unlink(missing_ok=True)
    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        tables = list(pool.map(lambda job: run_job(kit, job, out), todo))
    write(kit, folder, {job_label(job): table for job, table in zip(todo, tables)})
    return load(kit, folder)


def write(kit, folder, tables):
    """Tables keyed by their labels, and the index that names them and the plan they follow."""
    labels = table_labels(kit)
    if sorted(tables) != sorted(labels):
        raise GmidError(f"kit {kit!r}: the tables to write are not the plan's")
    out = Path(folder) / kit
    out.mkdir(parents=True, exist_ok=True)
    for name in labels:
        tables[name].save(out / f"{name}.npz")
    index = {"format": FORMAT, "command": f"{COMMAND} {kit}", "plan": plan_record(kit),
             "tables": {name: f"{name}.npz" for name in labels}}
    (out / "index.json").write_text(json.dumps(index, indent=1) + "\n")


# Loading

class Tables:
    def __init__(self, kit, devices, switches, capacitors):
        self.kit = kit
        self.devices = devices
        self.switches = switches
        self.capacitors = capacitors

    @staticmethod
    def pick(group, what, name, process, temp_c):
        names = sorted({entry[0] for entry in group})
        if name not in names:
            raise GmidError(f"no {what} {name!r}; {what}s are {', '.join(names)}")
        return group[(name, *condition(process, temp_c))]

    def device(self, name, process, temp_c):
        return self.pick(self.devices, "device", name, process, temp_c)

    def switch(self, name, process, temp_c):
        return self.pick(self.switches, "switch", name, process, temp_c)

    def capacitor(self, process, temp_c):
        return self.capacitors[condition(process, temp_c)]


def read_npz(path, keys):
    if not path.is_file():
        raise GmidError(f"table file {path} is missing; run {COMMAND}")
    try:
        with np.load(path) as data:
            missing = [key for key in keys if key not in data.files]
            if missing:
                raise GmidError(f"table file {path} lacks {', '.join(missing)}")
            return {key: np.array(data[key]) for key in keys}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise GmidError(f"table file {path} is unreadable: {error}") from error


def check_axis(values, expected, path, what):
    if np.shape(values) != np.shape(expected) or not np.allclose(values, expected, rtol=0, atol=1e-9):
        raise GmidError(f"table file {path}: its {what} axis is not the plan's")


def load(kit, folder):
    plan(kit)
    out = Path(folder) / kit
    path = out / "index.json"
    if not path.is_file():
        raise GmidError(f"no gm/ID index for kit {kit!r} at {path}; run {COMMAND} {kit}")
    try:
        index = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise GmidError(f"{path}: {error}") from error
    if not isinstance(index, dict) or index.get("format") != FORMAT or index.get("plan") != plan_record(kit):
        raise GmidError(f"{path} does not match the plan of kit {kit!r}; run {COMMAND} {kit}")
    expected = {name: f"{name}.npz" for name in table_labels(kit)}
    if index.get("tables") != expected:
        raise GmidError(f"{path} does not list the plan's tables; run {COMMAND} {kit}")
    devices, switches, capacitors = {}, {}, {}
    for job in jobs(kit):
        kind, item, process, temp_c = job
        path = out / expected[job_label(job)]
        title = f"{item['name']} at {process}, {temp_c:g} C"
        if kind == "device":
            axes = ("widths", "lengths", "vsb", "vds", "vgs")
            data = read_npz(path, (*axes, *ARRAYS))
            planned = (item["widths"], item["lengths"], item["vsb"], vds_grid(kit), vgs_grid(item))
            for key, axis in zip(axes, planned):
                check_axis(data[key], axis, path, key)
            devices[(item["name"], process, temp_c)] = Table(
                title, *(data[key] for key in axes), *(data[key] for key in ARRAYS))
        elif kind == "switch":
            data = read_npz(path, ("node_v", "conductance", "overlap", "cgg_on"))
            check_axis(data["node_v"], node_grid(kit), path, "node voltage")
            switches[(item["name"], process, temp_c)] = SwitchTable(
                f"switch {title}", data["node_v"], data["conductance"], data["overlap"], data["cgg_on"])
        else:
            data = read_npz(path, ("sides", "capacitance"))
            check_axis(data["sides"], item["sides"], path, "side")
            capacitors[(process, temp_c)] = Capacitor(title, data["sides"], data["capacitance"])
    return Tables(kit, devices, switches, capacitors)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of single devices from ngspice sweeps")
    parser.add_argument("kit")
    parser.add_argument("--out", default="build/gmid", help="folder of KIT/index.json, its tables and runs")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        build(args.kit, args.out, args.workers)
    except GmidError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    print(f"{Path(args.out) / args.kit / 'index.json'}: {len(jobs(args.kit))} ngspice runs "
          f"in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
