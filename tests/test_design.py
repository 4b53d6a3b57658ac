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


# Block sections

def test_sky130_design_carries_the_block():
    design = designs.load("sky130")
    for name in designs.BLOCK:
        assert name in design
    assert set(design["integrator"]["switch"]) == set(designs.SWITCH_NAMES)


def drop_table(root, header):
    path = root / "designs" / "sky130.toml"
    lines = path.read_text().splitlines()
    start = lines.index(header)
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("[")), len(lines))
    path.write_text("\n".join(lines[:start] + lines[end:]) + "\n")


def test_block_without_one_section_fails(tmp_path):
    root = project_copy(tmp_path)
    drop_table(root, "[follower]")
    with pytest.raises(designs.DesignError, match=r"\[follower\]"):
        designs.load("sky130", root)


def test_switch_without_either_half_fails(tmp_path):
    root = project_copy(tmp_path)
    path = root / "designs" / "sky130.toml"
    text = path.read_text()
    block = text[text.index("[integrator.switch.S7]"):]
    block = block[:block.index("\n\n")]
    path.write_text(text.replace(block, "[integrator.switch.S7]"))
    with pytest.raises(designs.DesignError, match="S7 keeps neither half"):
        designs.load("sky130", root)


@pytest.mark.parametrize("old, new, message", [
    ("units = {A1 = ", "units = {A1 = 0, B = ", "A1 must be a whole number"),
    ("duty_short_pct = 40", "duty_short_pct = 60", "duty_short_pct"),
    ("sink_units = 2", "sink_units = 0", "sink_units"),
    ("replica_segments = 5", "replica_segments = 2.5", "replica_segments"),
])
def test_block_values_out_of_range_fail(tmp_path, old, new, message):
    root = project_copy(tmp_path)
    edit(root, "sky130", old, new)
    with pytest.raises(designs.DesignError, match=message):
        designs.load("sky130", root)


@pytest.mark.parametrize("value", ["0", "-30.3"])
def test_r1_length_must_be_positive(tmp_path, value):
    root = project_copy(tmp_path)
    edit(root, "sky130", "[core.resistor]\n", f"[core.resistor]\nr1_l = {value}\n")
    with pytest.raises(designs.DesignError, match="r1_l"):
        designs.load("sky130", root)


def test_core_alone_still_loads(tmp_path):
    # the SG13G2 design has its core only, and a block section on its own is refused
    assert "integrator" not in designs.load("sg13g2")
    root = project_copy(tmp_path)
    path = root / "designs" / "sg13g2.toml"
    path.write_text(path.read_text() + "\n[clock]\nfrequency_khz = 100\n")
    with pytest.raises(designs.DesignError, match="the block needs"):
        designs.load("sg13g2", root)


# Start-up section

def startup_text(root):
    text = (root / "designs" / "sky130.toml").read_text()
    return text[text.index("[startup]"):]


def edit_startup(root, pattern, new):
    """Edit the [startup] section only, so keys of the same name elsewhere stay."""
    path = root / "designs" / "sky130.toml"
    text = path.read_text()
    start = text.index("[startup]")
    section, count = re.subn(pattern, new, text[start:], count=1, flags=re.M)
    assert count == 1, pattern
    path.write_text(text[:start] + section)


def test_sky130_design_carries_the_startup():
    startup = designs.load("sky130")["startup"]
    for name in designs.STARTUP_DEVICES:
        assert isinstance(startup[name]["model"], str), name
    assert startup["bias"]["stack"] >= 1 and startup["pump"]["side_um"] > 0
    assert set(startup["inverter"]) == set(startup["logic"]) == {"nmos", "pmos"}


@pytest.mark.parametrize("name", ["bias", "input", "switch", "clamp", "pump", "inverter", "logic"])
def test_startup_without_one_part_fails(tmp_path, name):
    root = project_copy(tmp_path)
    edit_startup(root, rf"^{name} = .*\n", "")
    with pytest.raises(designs.DesignError, match=f"startup.{name}"):
        designs.load("sky130", root)


@pytest.mark.parametrize("pattern, message", [
    (r"^(inverter = \{)nmos = \{[^}]*\}, ", "startup.inverter.nmos"),
    (r"^(logic = \{nmos = \{[^}]*\}), pmos = \{[^}]*\}", "startup.logic.pmos"),
])
def test_startup_pair_without_one_half_fails(tmp_path, pattern, message):
    root = project_copy(tmp_path)
    edit_startup(root, pattern, r"\1")
    with pytest.raises(designs.DesignError, match=message):
        designs.load("sky130", root)


def test_pump_without_its_side_fails(tmp_path):
    root = project_copy(tmp_path)
    edit_startup(root, r", side_um = [\d.]+", "")
    with pytest.raises(designs.DesignError, match="startup.pump needs a model and side_um"):
        designs.load("sky130", root)


@pytest.mark.parametrize("old, new, ok", [
    (r"stack = \d+", "stack = 1", True),
    (r"stack = \d+", "stack = 0", False),
    (r"stack = \d+", "stack = 1.5", False),
])
def test_startup_bias_stack_must_be_whole(tmp_path, old, new, ok):
    root = project_copy(tmp_path)
    edit_startup(root, old, new)
    if ok:
        assert designs.load("sky130", root)["startup"]["bias"]["stack"] == 1
    else:
        with pytest.raises(designs.DesignError, match="startup.bias.stack"):
            designs.load("sky130", root)


@pytest.mark.parametrize("old, new, ok", [
    (r"^ramp_us = .*\n", "", False),
    (r"^ramp_us = .*$", "ramp_us = 0", False),
    (r"^start_periods = .*$", "start_periods = 1", True),
    (r"^start_periods = .*$", "start_periods = 2.5", False),
    (r"^start_periods = .*$", "start_periods = 0", False),
])
def test_startup_needs_a_ramp_and_whole_periods(tmp_path, old, new, ok):
    root = project_copy(tmp_path)
    edit_startup(root, old, new)
    if ok:
        assert designs.load("sky130", root)["startup"]["start_periods"] == 1
    else:
        with pytest.raises(designs.DesignError, match="ramp_us and a whole start_periods"):
            designs.load("sky130", root)


def test_startup_without_the_block_fails(tmp_path):
    root = project_copy(tmp_path)
    path = root / "designs" / "sg13g2.toml"
    path.write_text(path.read_text() + "\n" + startup_text(root))
    with pytest.raises(designs.DesignError, match=r"\[startup\] needs the block it starts"):
        designs.load("sg13g2", root)


def test_startup_that_is_not_a_table_fails(tmp_path):
    root = project_copy(tmp_path)
    path = root / "designs" / "sky130.toml"
    text = path.read_text()
    text = text[:text.index("[startup]")].replace('kit = "sky130"\n', 'kit = "sky130"\nstartup = "on"\n', 1)
    path.write_text(text)
    with pytest.raises(designs.DesignError, match="startup"):
        designs.load("sky130", root)
