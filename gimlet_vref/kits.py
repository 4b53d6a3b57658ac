import os
from pathlib import Path


class KitError(Exception):
    pass


KITS = {
    "sky130": {
        "library": "sky130A/libs.tech/combined/sky130.lib.spice",
        "corners": {"tt": "tt", "ss": "ss", "ff": "ff"},
    },
}


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def model_lines(kit, corner="tt"):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}; known: {', '.join(sorted(KITS))}")
    spec = KITS[kit]
    library = pdk_root() / spec["library"]
    if not library.is_file():
        raise KitError(f"kit {kit!r}: model library {library} is missing")
    if corner not in spec["corners"]:
        raise KitError(f"kit {kit!r}: no corner {corner!r}")
    return [f".lib {library} {spec['corners'][corner]}"]
