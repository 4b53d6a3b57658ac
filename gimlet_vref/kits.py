import os
import shutil
from pathlib import Path


class KitError(Exception):
    pass


KITS = {
    "sky130": {
        "libraries": {
            "tt": [("sky130A/libs.tech/combined/sky130.lib.spice", "tt")],
            "ss": [("sky130A/libs.tech/combined/sky130.lib.spice", "ss")],
            "ff": [("sky130A/libs.tech/combined/sky130.lib.spice", "ff")],
        },
        "length_unit": "",
        "env": {},
        "spiceinit": None,
    },
    "sg13g2": {
        "libraries": {
            corner: [(f"ihp-sg13g2/libs.tech/ngspice/models/{name}", section)
                     for name, section in (("cornerMOSlv.lib", f"mos_{corner}"),
                                           ("cornerRES.lib", resistor),
                                           ("cornerCAP.lib", capacitor))]
            for corner, resistor, capacitor in (("tt", "res_typ", "cap_typ"),
                                                ("ss", "res_wcs", "cap_wcs"),
                                                ("ff", "res_bcs", "cap_bcs"))
        },
        "length_unit": "u",
        "env": {"PDK": "ihp-sg13g2"},
        "spiceinit": "ihp-sg13g2/libs.tech/ngspice/.spiceinit",
    },
}


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def check(kit):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}; known: {', '.join(sorted(KITS))}")
    return KITS[kit]


def model_lines(kit, corner="tt"):
    spec = check(kit)
    if corner not in spec["libraries"]:
        raise KitError(f"kit {kit!r}: no corner {corner!r}")
    lines = []
    for relative, section in spec["libraries"][corner]:
        library = pdk_root() / relative
        if not library.is_file():
            raise KitError(f"kit {kit!r}: model library {library} is missing")
        lines.append(f".lib {library} {section}")
    return lines


def size(kit, value_um):
    """A width or length in um as the kit's device lines take it."""
    return f"{value_um:g}{check(kit)['length_unit']}"


def prepare(kit, folder):
    """Environment for an ngspice run of this kit in folder, with the kit's .spiceinit copied there."""
    spec = check(kit)
    env = {"PDK_ROOT": str(pdk_root()), **spec["env"]}
    if spec["spiceinit"]:
        source = pdk_root() / spec["spiceinit"]
        if not source.is_file():
            raise KitError(f"kit {kit!r}: {source} is missing")
        shutil.copy(source, Path(folder) / ".spiceinit")
    return env
