import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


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
                        ("cascode", ("model", "w", "l")),
                        ("resistor", ("model", "w", "l", "rt_units", "r_units"))):
        if not all(key in core.get(table, {}) for key in keys):
            raise DesignError(f"{path}: [core.{table}] needs {', '.join(keys)}")
    n = core.get("n")
    if not isinstance(n, int) or not 2 <= n <= 8 or n % 2:
        raise DesignError(f"{path}: core.n must be an even whole number from 2 to 8, got {n!r}")
    return design
