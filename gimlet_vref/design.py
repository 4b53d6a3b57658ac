import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The cascode gates sit at VREF (a native device) or at VCAS, the follower's gate above it
GATES = ("VREF", "VCAS")


class DesignError(Exception):
    pass


def load(kit, root=ROOT):
    path = Path(root) / "designs" / f"{kit}.toml"
    if not path.is_file():
        raise DesignError(f"no design file for kit {kit!r} ({path})")
    try:
        design = tomllib.loads(path.read_text())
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
    cascode = core["cascode"]
    gate = cascode.get("gate")
    if gate not in GATES:
        raise DesignError(f"{path}: core.cascode.gate must be one of {', '.join(GATES)}, got {gate!r}")
    if gate == "VCAS":
        shift = cascode.get("gate_shift_v")
        if not isinstance(shift, (int, float)) or isinstance(shift, bool) or shift <= 0:
            raise DesignError(f"{path}: core.cascode.gate_shift_v, a positive voltage, is needed with gate VCAS")
    elif "gate_shift_v" in cascode:
        raise DesignError(f"{path}: core.cascode.gate_shift_v applies only to gate VCAS")
    n = core.get("n")
    if not isinstance(n, int) or not 2 <= n <= 8 or n % 2:
        raise DesignError(f"{path}: core.n must be an even whole number from 2 to 8, got {n!r}")
    return design
