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
        # The kit's own start-up file sets ngbehavior=hsa, as signoff's SKY130 runs do. Without it a
        # seed draws another mismatch sample, and the 0.5 um nfet_01v8_lvt moves at 50 and 85 C.
        "spiceinit": "sky130A/libs.tech/ngspice/spinit",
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


# SKY130 corners as signoff composes them: FET parameters, resistor and capacitor sets, then the models
SKY130_COMBINED = "sky130A/libs.tech/combined"
SKY130_RESCAP = {"nom": "typical", "high": "high", "low": "low"}
SKY130_SETS = {"nom": "nom", "high": "high", "low": "low"}


def corner_lines(kit, process, res="nom", cap="nom"):
    """Model lines of one process corner with its resistor and capacitor corners (sky130 only)."""
    check(kit)
    if kit != "sky130":
        raise KitError(f"kit {kit!r}: corners with their own resistor and capacitor sets are drawn for sky130 only")
    if process not in KITS[kit]["libraries"] or res not in SKY130_SETS or cap not in SKY130_SETS:
        raise KitError(f"kit {kit!r}: no corner {process!r} with res {res!r} and cap {cap!r}")
    if res != cap:
        raise KitError(f"kit {kit!r}: the kit draws its resistor and capacitor corners together, got {res!r} and {cap!r}")
    base = pdk_root() / SKY130_COMBINED
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {base}/continuous/parameters_fet_{process}.spice",
             f".include {base}/continuous/parameters_res_{SKY130_SETS[res]}.spice",
             f".include {base}/continuous/parameters_cap_{SKY130_SETS[cap]}.spice"]
    lines += [f".include {base}/continuous/models_{name}.spice"
              for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    rescap = SKY130_RESCAP[res]
    lines += [f".include {base}/corners/{process}.spice",
              f".include {base}/corners/{process}/specialized_cells.spice",
              f".include {base}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {base}/rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    for line in lines:
        if line.startswith(".include") and not Path(line.split(None, 1)[1]).is_file():
            raise KitError(f"kit {kit!r}: model file {line.split(None, 1)[1]} is missing")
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
