import re
import shutil

import pytest

from gimlet_vref import core_sizing, kits
from gimlet_vref import design as designs
from gimlet_vref.core import SolverError


# Targets and fits

def test_unknown_kit_is_an_error():
    with pytest.raises(kits.KitError):
        core_sizing.load_targets("nokit")


def test_missing_targets_is_an_error(tmp_path):
    with pytest.raises(SolverError, match="no targets"):
        core_sizing.load_targets("sky130", tmp_path)


@pytest.mark.parametrize("text, match", [
    ('kit = "sky130"\n[core]\nn = 4\n', "missing"),
    ('kit = "sky130"\n[core\n', "designs"),
])
def test_garbled_targets_are_an_error(tmp_path, text, match):
    (tmp_path / "designs").mkdir()
    (tmp_path / "designs" / "sky130.targets.toml").write_text(text)
    with pytest.raises(SolverError, match=match):
        core_sizing.load_targets("sky130", tmp_path)


def test_garbled_fits_file_is_an_error(tmp_path):
    (tmp_path / "designs").mkdir()
    (tmp_path / "fits").mkdir()
    root = designs.ROOT
    shutil.copy(root / "designs" / "sky130.targets.toml", tmp_path / "designs")
    text = (root / "fits" / "sky130.toml").read_text().replace("core_sigma = [0.00", "core_sigma = [\"many\", 0.00")
    (tmp_path / "fits" / "sky130.toml").write_text(text)
    with pytest.raises(SolverError, match="not a number"):
        core_sizing.Kit("sky130", root=tmp_path)


def test_fits_file_without_the_device_is_an_error(tmp_path):
    (tmp_path / "designs").mkdir()
    (tmp_path / "fits").mkdir()
    root = designs.ROOT
    shutil.copy(root / "designs" / "sky130.targets.toml", tmp_path / "designs")
    text = (root / "fits" / "sky130.toml").read_text().replace('l_um = 4\n', 'l_um = 4.5\n', 1)
    (tmp_path / "fits" / "sky130.toml").write_text(text)
    with pytest.raises(SolverError, match="no fit of nfet_01v8_lvt"):
        core_sizing.Kit("sky130", root=tmp_path)


# Sizing errors

def test_sizing_error_carries_its_cause(tmp_path):
    # at 0.05 V no RT and R leave any device of the core on
    (tmp_path / "designs").mkdir()
    (tmp_path / "fits").mkdir()
    root = designs.ROOT
    text = (root / "designs" / "sg13g2.targets.toml").read_text().replace("vdd_v = 1.2", "vdd_v = 0.05")
    assert "vdd_v = 0.05" in text
    (tmp_path / "designs" / "sg13g2.targets.toml").write_text(text)
    shutil.copy(root / "fits" / "sg13g2.toml", tmp_path / "fits")
    with pytest.raises(SolverError) as caught:
        core_sizing.size_kit("sg13g2", root=tmp_path)
    message = str(caught.value)
    assert message.startswith("modified core, N = 2: no RT and R give 0.25 uA and a TC null at 27 C (from R = 5 RT, ")
    assert re.search(r"from R = 12 RT, at RT = [0-9.e+]+ ohm and R = [0-9.e+]+ ohm, modified core at 27\.0 C: "
                     r"no valid solution, .*, where (M[12]|C[12]) has VDS\d? = -0\.\d+ V, under zero\)$", message)
