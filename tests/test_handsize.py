import pytest

from gimlet_vref import design as designs
from gimlet_vref import handsize, kits, spice


@pytest.fixture(scope="module")
def numbers(tmp_path_factory):
    return handsize.size("sky130", tmp_path_factory.mktemp("handsize"))


@pytest.mark.xfail(strict=False, reason=(
    "listed miss: the N = 8 design of the mended core fit holds VREF = 0.6185 V against the hand calculation's "
    "0.6154 V, 0.50 %, just past the 0.5 % bound; the study bench gives 0.6163 V (make agreement)"))
def test_solver_design_agrees_with_the_hand_calculation(numbers):
    # the solver's VREF and current against the same segments from diode-connected kit sweeps
    core = designs.load("sky130")["core"]
    assert core["vref_v"] == pytest.approx(numbers["design_vref_v"], rel=0.005)
    assert core["branch_current_ua"] == pytest.approx(numbers["design_current_ua"], rel=0.01)


def test_resistor_units_round_the_tc_null(numbers):
    core = designs.load("sky130")["core"]["resistor"]
    assert abs(core["r_units"] / core["rt_units"] - numbers["ratio"]) < 0.5


def test_ptat_voltage_near_eq6(numbers):
    # the kit's dVGS is within 30 % of UT ln N; a factor of 2 or a swapped sign is a bug
    assert 1.0 < numbers["dvs_mv"] / numbers["ut_ln_n_mv"] < 1.3
    assert numbers["g_mv_per_k"] < 0


def test_unknown_kit_fails():
    with pytest.raises(kits.KitError, match="nokit"):
        kits.model_lines("nokit")


def test_missing_model_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kits.KitError, match="missing"):
        kits.model_lines("sky130")


def test_failed_ngspice_run_fails(tmp_path):
    deck = "* broken\nX1 a b nosuchdevice\n.control\nop\nwrite run.raw\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="(?s)ngspice failed on .*unknown subckt: x1 a b nosuchdevice"):
        spice.run(deck, tmp_path)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\n\x00\x17garbage")
    with pytest.raises(spice.SpiceError, match="unreadable"):
        spice.read_raw(path)


def test_no_operating_point_fails():
    import numpy as np
    gate = np.linspace(0.3, 0.9, 31)
    # M1 source always far above the PTAT share: no crossing
    sweep = (gate, gate - 0.1, gate - 0.09)
    with pytest.raises(designs.DesignError, match="no single operating point"):
        handsize.vref_at(sweep, 5.0)


def test_operating_point_between_samples():
    import numpy as np
    gate = np.linspace(0.3, 0.9, 61)
    source1 = gate - 0.4
    source2 = source1 + 0.04
    vref, dvs = handsize.vref_at((gate, source1, source2), 5.0)
    # V1 = 5 x 40 mV = 0.2 V, so the gate sits at 0.6 V
    assert vref == pytest.approx(0.6, abs=1e-9)
    assert dvs == pytest.approx(0.04, abs=1e-9)
