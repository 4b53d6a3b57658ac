import re
import shutil

import pytest

from gimlet_vref import design as designs


def project_copy(tmp_path):
    (tmp_path / "designs").mkdir()
    for kit in ("sky130", "sg13g2"):
        shutil.copy(designs.ROOT / "designs" / f"{kit}.toml", tmp_path / "designs")
    return tmp_path


def edit(root, kit, old, new):
    path = root / "designs" / f"{kit}.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("kit, gate", [("sky130", "VREF"), ("sg13g2", "VCAS")])
def test_designs_load(kit, gate):
    design = designs.load(kit)
    assert design["core"]["n"] % 2 == 0
    assert design["core"]["cascode"]["gate"] == gate


def test_unknown_kit_fails():
    with pytest.raises(designs.DesignError, match="nokit"):
        designs.load("nokit")


def test_garbled_design_fails(tmp_path):
    root = project_copy(tmp_path)
    (root / "designs" / "sky130.toml").write_text("kit = \"sky130\"\n[core\nn = 4\n")
    with pytest.raises(designs.DesignError):
        designs.load("sky130", root)


def set_n(root, n):
    path = root / "designs" / "sky130.toml"
    text, count = re.subn(r"(?m)^n = \d+$", f"n = {n}", path.read_text())
    assert count == 1
    path.write_text(text)


@pytest.mark.parametrize("n", [1, 3, 7, 10])
def test_n_outside_common_centroid_range_fails(tmp_path, n):
    root = project_copy(tmp_path)
    set_n(root, n)
    with pytest.raises(designs.DesignError, match="core.n"):
        designs.load("sky130", root)


@pytest.mark.parametrize("n", [2, 8])
def test_n_at_the_range_ends_loads(tmp_path, n):
    root = project_copy(tmp_path)
    set_n(root, n)
    assert designs.load("sky130", root)["core"]["n"] == n


def test_missing_resistor_key_fails(tmp_path):
    root = project_copy(tmp_path)
    path = root / "designs" / "sky130.toml"
    path.write_text(path.read_text().replace("rt_units", "rt_count"))
    with pytest.raises(designs.DesignError, match="resistor"):
        designs.load("sky130", root)


def test_vcas_gate_without_shift_fails(tmp_path):
    root = project_copy(tmp_path)
    edit(root, "sg13g2", "gate_shift_v = 0.25\n", "")
    with pytest.raises(designs.DesignError, match="gate_shift_v"):
        designs.load("sg13g2", root)


def test_shift_with_vref_gate_fails(tmp_path):
    root = project_copy(tmp_path)
    edit(root, "sky130", 'gate = "VREF"\n', 'gate = "VREF"\ngate_shift_v = 0.25\n')
    with pytest.raises(designs.DesignError, match="gate_shift_v"):
        designs.load("sky130", root)


@pytest.mark.parametrize("line", ['gate = "VDD"\n', ""])
def test_cascode_gate_must_be_named(tmp_path, line):
    root = project_copy(tmp_path)
    edit(root, "sky130", 'gate = "VREF"\n', line)
    with pytest.raises(designs.DesignError, match="cascode"):
        designs.load("sky130", root)
