import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The cascode gates sit at VREF (a native device) or at VCAS, the follower's gate above it
GATES = ("VREF", "VCAS")

# Sections that the integrator sizing adds, with the keys each table needs
DEVICE = ("model", "w", "l")
BLOCK = {
    "clock": ("frequency_khz", "duty_pct", "duty_short_pct", "non_overlap_ns", "delay_l", "nmos", "pmos"),
    "bias": ("replica_segments", "diode_units", "leg_units", "pmos", "nmos"),
    "integrator": ("stage", "units", "caps", "switch"),
    "follower": ("model", "w", "l", "cascode_w", "cascode_l", "sink_units"),
}
STAGE_NAMES = ("A1", "A2", "I3")
CAPACITORS = ("cs", "ct", "ch", "cf", "hold")
SWITCH_NAMES = tuple(f"S{index}" for index in range(1, 9))
STARTUP_DEVICES = ("bias", "input", "switch", "clamp")
STARTUP_PAIRS = ("inverter", "logic")


class DesignError(Exception):
    pass


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0


def count(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 1


def check_device(path, name, part):
    if not isinstance(part, dict) or not isinstance(part.get("model"), str) \
            or not positive(part.get("w")) or not positive(part.get("l")):
        raise DesignError(f"{path}: {name} needs a model and a positive w and l")


def check_block(path, design):
    """The block sections come together: either none (core only) or all of them, complete."""
    present = [name for name in BLOCK if name in design]
    if not present:
        return
    if len(present) != len(BLOCK):
        missing = [name for name in BLOCK if name not in design]
        raise DesignError(f"{path}: the block needs [{'], ['.join(missing)}] as well")
    for name, keys in BLOCK.items():
        missing = [key for key in keys if key not in design[name]]
        if missing:
            raise DesignError(f"{path}: [{name}] needs {', '.join(missing)}")
    clock, bias, integrator, follower = (design[name] for name in BLOCK)
    check_device(path, "clock.nmos", clock["nmos"])
    check_device(path, "clock.pmos", clock["pmos"])
    check_device(path, "bias.pmos", bias["pmos"])
    check_device(path, "bias.nmos", bias["nmos"])
    check_device(path, "integrator.stage", integrator["stage"])
    check_device(path, "follower", follower)
    for key in ("replica_segments", "diode_units", "leg_units"):
        if not count(bias[key]):
            raise DesignError(f"{path}: bias.{key} must be a whole number of at least 1")
    if not count(follower["sink_units"]) or not positive(follower["cascode_w"]) or not positive(follower["cascode_l"]):
        raise DesignError(f"{path}: follower needs sink_units, cascode_w and cascode_l")
    for name in STAGE_NAMES:
        if not count(integrator["units"].get(name)):
            raise DesignError(f"{path}: integrator.units.{name} must be a whole number of at least 1")
    for name in CAPACITORS:
        part = integrator["caps"].get(name)
        if not isinstance(part, dict) or not isinstance(part.get("model"), str) \
                or not positive(part.get("side_um")) or not positive(part.get("pf")):
            raise DesignError(f"{path}: integrator.caps.{name} needs a model, pf and side_um")
    for name in SWITCH_NAMES:
        part = integrator["switch"].get(name)
        if not isinstance(part, dict):
            raise DesignError(f"{path}: integrator.switch.{name} is missing")
        halves = [half for half in ("n", "p") if part.get(f"{half}_w")]
        if not halves:
            raise DesignError(f"{path}: integrator.switch.{name} keeps neither half")
        for half in halves:
            if not isinstance(part.get(f"{half}_model"), str) or not positive(part.get(f"{half}_w")) \
                    or not positive(part.get(f"{half}_l")):
                raise DesignError(f"{path}: integrator.switch.{name} needs {half}_model, {half}_w and {half}_l")
    if not positive(clock["delay_l"]):
        raise DesignError(f"{path}: clock.delay_l must be a positive length")
    if not 0 < clock["duty_short_pct"] <= clock["duty_pct"] < 100 or not positive(clock["frequency_khz"]):
        raise DesignError(f"{path}: clock needs a positive frequency and 0 < duty_short_pct <= duty_pct < 100")


def check_startup(path, design):
    startup = design.get("startup")
    if startup is None:
        return
    if not isinstance(startup, dict):
        raise DesignError(f"{path}: startup must be a table")
    if "integrator" not in design:
        raise DesignError(f"{path}: [startup] needs the block it starts")
    for name in STARTUP_DEVICES:
        check_device(path, f"startup.{name}", startup.get(name))
    for name in STARTUP_PAIRS:
        pair = startup.get(name)
        if not isinstance(pair, dict):
            raise DesignError(f"{path}: startup.{name} needs an nmos and a pmos")
        for half in ("nmos", "pmos"):
            check_device(path, f"startup.{name}.{half}", pair.get(half))
    pump = startup.get("pump")
    if not isinstance(pump, dict) or not isinstance(pump.get("model"), str) or not positive(pump.get("side_um")):
        raise DesignError(f"{path}: startup.pump needs a model and side_um")
    if not count(startup["bias"].get("stack")):
        raise DesignError(f"{path}: startup.bias.stack must be a whole number of at least 1")
    if not positive(startup.get("ramp_us")) or not count(startup.get("start_periods")):
        raise DesignError(f"{path}: [startup] needs a positive ramp_us and a whole start_periods")


def load(kit, root=ROOT):
    path = Path(root) / "designs" / f"{kit}.toml"
    if not path.is_file():
        raise DesignError(f"no design file for kit {kit!r} ({path})")
    return parse(kit, path.read_text(), path)


def parse(kit, text, path):
    try:
        design = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from error
    if design.get("kit") != kit:
        raise DesignError(f"{path}: kit is {design.get('kit')!r}, expected {kit!r}")
    core = design.get("core")
    if not isinstance(core, dict):
        raise DesignError(f"{path}: no [core] table")
    for table, keys in (("input", ("model", "w", "l")),
                        ("cascode", ("model", "w", "l", "gate")),
                        ("resistor", ("model", "w", "l", "rt_units", "r_units"))):
        if not all(key in core.get(table, {}) for key in keys):
            raise DesignError(f"{path}: [core.{table}] needs {', '.join(keys)}")
    if "r1_l" in core["resistor"] and not positive(core["resistor"]["r1_l"]):
        raise DesignError(f"{path}: core.resistor.r1_l, where given, must be a positive length")
    cascode = core["cascode"]
    gate = cascode.get("gate")
    if gate not in GATES:
        raise DesignError(f"{path}: core.cascode.gate must be one of {', '.join(GATES)}, got {gate!r}")
    if gate == "VCAS":
        shift = cascode.get("gate_shift_v")
        if not positive(shift):
            raise DesignError(f"{path}: core.cascode.gate_shift_v, a positive voltage, is needed with gate VCAS")
    elif "gate_shift_v" in cascode:
        raise DesignError(f"{path}: core.cascode.gate_shift_v applies only to gate VCAS")
    n = core.get("n")
    if not isinstance(n, int) or not 2 <= n <= 8 or n % 2:
        raise DesignError(f"{path}: core.n must be an even whole number from 2 to 8, got {n!r}")
    check_block(path, design)
    check_startup(path, design)
    return design
