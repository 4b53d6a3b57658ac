import math
import shutil

import pytest

from gimlet_vref import design as designs
from gimlet_vref import integrator
from gimlet_vref.integrator import SizingError

UT_85 = integrator.ut(85.0)
UT_M20 = integrator.ut(-20.0)


def project_copy(tmp_path):
    for folder in ("designs", "signoff"):
        (tmp_path / folder).mkdir()
    shutil.copy(designs.ROOT / "designs" / "sky130.targets.toml", tmp_path / "designs")
    shutil.copy(designs.ROOT / "designs" / "sky130.toml", tmp_path / "designs")
    shutil.copy(designs.ROOT / "signoff" / "vref_sky130.limits.toml", tmp_path / "signoff")
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# Inputs

def test_limits_give_the_three_corners_in_order():
    limits = integrator.load_limits("sky130")
    assert [corner["name"] for corner in limits["corners"]] == ["tt", "ss_cold", "ff_hot"]
    ss = limits["corners"][1]
    assert (ss["process"], ss["temp"], ss["vdd"], ss["res"], ss["vdd_lo"]) == ("ss", -20.0, 1.0, "high", 1.0)
    assert limits["rows"]["line_regulation"]["max"] == 3.0


def test_missing_limits_fail(tmp_path):
    with pytest.raises(SizingError, match="no limits file"):
        integrator.load_limits("sky130", tmp_path)


def test_limits_without_a_corner_fail(tmp_path):
    root = project_copy(tmp_path)
    edit(root / "signoff" / "vref_sky130.limits.toml", 'name = "ff_hot"', 'name = "ff_warm"')
    with pytest.raises(SizingError, match="no corner ff_hot"):
        integrator.load_limits("sky130", root)


def test_garbled_limits_fail(tmp_path):
    root = project_copy(tmp_path)
    (root / "signoff" / "vref_sky130.limits.toml").write_text("[[corner]\nname = 1\n")
    with pytest.raises(SizingError):
        integrator.load_limits("sky130", root)


def test_targets_of_a_kit_without_a_block_fail():
    with pytest.raises(SizingError, match=r"no \[block\] table"):
        integrator.load_targets("sg13g2")


@pytest.mark.parametrize("value, ok", [("0.99", True), ("1.0", False)])
def test_loop_gain_aim_just_under_one(tmp_path, value, ok):
    root = project_copy(tmp_path)
    edit(root / "designs" / "sky130.targets.toml", "loop_gain = 0.32", f"loop_gain = {value}")
    if ok:
        assert integrator.load_targets("sky130", root)["loop_gain"] == float(value)
    else:
        with pytest.raises(SizingError, match="loop_gain must lie under 1"):
            integrator.load_targets("sky130", root)


@pytest.mark.parametrize("old, new, message", [
    ("clock_khz = 100", "clock_khz = 0", "clock_khz"),
    ("kt_c_uv = 220", 'kt_c_uv = "220"', "kt_c_uv"),
    ("duty_short_pct = 40", "duty_short_pct = 55", "duty_short_pct"),
    ("delay_lengths = ", "delays = ", r"\[block.logic\] needs delay_lengths"),
])
def test_garbled_targets_fail(tmp_path, old, new, message):
    root = project_copy(tmp_path)
    edit(root / "designs" / "sky130.targets.toml", old, new)
    with pytest.raises(SizingError, match=message):
        integrator.load_targets("sky130", root)


# Core operating points

CORNER = {"name": "tt"}


def point_line(temp, vdd, vref=0.62, v1=0.24, idd=-0.44e-6, d1=0.62, d2=0.63, s2=0.28):
    return f"point {temp:g} {vdd:g} vref {vref} v1 {v1} v2 {v1} idd {idd} d1 {d1} d2 {d2} s2 {s2}"


def test_points_are_parsed():
    text = "\n".join(point_line(temp, vdd) for temp in (27.0,) for vdd in (1.0, 1.2))
    points = integrator.parse_points(text, CORNER, (27.0,), (1.0, 1.2))
    point = points[(27.0, 1.2)]
    assert point["ibranch"] == pytest.approx(0.22e-6)
    assert point["casc_vds"] == pytest.approx(1.2 - 0.63)
    assert point["input_vds"] == pytest.approx(min(0.62 - 0.24, 0.63 - 0.28))


def test_missing_point_fails():
    with pytest.raises(SizingError, match="no figures"):
        integrator.parse_points(point_line(27, 1.0), CORNER, (27.0,), (1.0, 1.2))


def test_unparsed_point_fails():
    with pytest.raises(SizingError, match="unparsed"):
        integrator.parse_points(point_line(27, 1.2, vref="zero"), CORNER, (27.0,), (1.2,))


@pytest.mark.parametrize("changes", [{"vref": 1.2}, {"idd": 0.1e-6}, {"vref": "nan"}])
def test_point_off_its_operating_point_fails(changes):
    with pytest.raises(SizingError, match="no operating point"):
        integrator.parse_points(point_line(27, 1.2, **changes), CORNER, (27.0,), (1.2,))


def test_core_text_leaves_out_an_earlier_block():
    text = (designs.ROOT / "designs" / "sky130.toml").read_text()
    kept = "\n".join(integrator.core_text(text))
    assert "[core.resistor]" in kept and "[clock]" not in kept and "[op." not in kept
    assert integrator.core_text("\n".join(integrator.core_text(text))) == integrator.core_text(text)


def test_design_text_names_both_steps():
    first = integrator.DESIGN_HEADER.format(core="python -m gimlet_vref.core_sizing", command=integrator.COMMAND,
                                            kit="sky130")
    assert (designs.ROOT / "designs" / "sky130.toml").read_text().splitlines()[0] == first


def test_missing_core_design_fails(tmp_path):
    with pytest.raises(SizingError, match="run the core sizing first"):
        integrator.core_design("sky130", tmp_path)


# Stop rules, each just inside and just past

def core_points(casc, inputs):
    """Core points at vdd_lo of two corners at every temperature; casc and inputs give VDS by corner."""
    return {name: {(float(temp), 1.0): {"casc_vds": casc[name], "input_vds": inputs[name]}
                   for temp in integrator.OP_TEMPS} for name in casc}


CORNERS = [{"name": "tt", "vdd_lo": 1.0}, {"name": "ss_cold", "vdd_lo": 1.0}]


def test_core_headroom_just_over_four_ut_passes():
    floor = 4 * UT_85
    worst = integrator.check_core_headroom(core_points({"tt": 0.5, "ss_cold": floor * 1.001},
                                                       {"tt": 0.4, "ss_cold": 0.4}), CORNERS)
    assert worst["corner"] == "ss_cold" and worst["label"] == "cascode" and worst["temp"] == 85.0


@pytest.mark.parametrize("first, second", [(0.999, 2.0), (2.0, 0.999)])
def test_core_headroom_just_under_four_ut_fails_at_either_corner(first, second):
    floor = 4 * UT_85
    points = core_points({"tt": 0.5, "ss_cold": 0.5}, {"tt": floor * first, "ss_cold": floor * second})
    bad = "tt" if first < 1 else "ss_cold"
    with pytest.raises(SizingError, match=f"core device has .* at {bad}, 85 C and vdd_lo, under 4 UT"):
        integrator.check_core_headroom(points, CORNERS)


def test_no_core_points_fail():
    with pytest.raises(SizingError, match="no core operating point"):
        integrator.check_core_headroom({}, [])


@pytest.mark.parametrize("k, ok", [(0.999, True), (1.0, False), (1.2, False)])
def test_loop_gain_must_stay_under_one(k, ok):
    if ok:
        integrator.check_loop_gain(k, "at tt")
    else:
        with pytest.raises(SizingError, match="is not under 1"):
            integrator.check_loop_gain(k, "at tt")


@pytest.mark.parametrize("total, ok", [(3.0e-6, True), (3.001e-6, False)])
def test_supply_current_at_ff_against_the_row(total, ok):
    if ok:
        integrator.check_supply(total, 3e-6, "ff")
    else:
        with pytest.raises(SizingError, match="over the 3 uA row"):
            integrator.check_supply(total, 3e-6, "ff")


def follower_point(**changes):
    point = {"temp": -20.0, "vdd": 1.0, "zf": 0.6, "follower_vds": 0.2, "cascode_vds": 0.2}
    point.update(changes)
    return point


def test_follower_within_reach_passes():
    margin = integrator.check_follower_point(follower_point(zf=1.0 - 4 * UT_M20 * 1.001), "ss_cold")
    assert margin == pytest.approx(0.2 / (4 * UT_M20))


def test_follower_gate_just_out_of_reach_fails():
    with pytest.raises(SizingError, match="an output swing the follower cannot reach"):
        integrator.check_follower_point(follower_point(zf=1.0 - 4 * UT_M20 * 0.999), "ss_cold")


@pytest.mark.parametrize("key", ["follower_vds", "cascode_vds"])
def test_follower_devices_just_under_four_ut_fail(key):
    with pytest.raises(SizingError, match="under 4 UT"):
        integrator.check_follower_point(follower_point(**{key: 4 * UT_M20 * 0.999}), "ss_cold")


@pytest.mark.parametrize("width, ok", [(1.0, True), (1.001, False)])
def test_switch_window_just_empty_fails(width, ok):
    if ok:
        integrator.check_window("S3", "p", width, 1.0, 0.55, 1.0)
    else:
        with pytest.raises(SizingError, match="empty switch window for S3"):
            integrator.check_window("S3", "p", width, 1.0, 0.55, 1.0)


# Worst picks, in both orders

@pytest.mark.parametrize("taus, slowest", [((2.0, 3.1), "ss_cold"), ((3.1, 2.0), "tt")])
def test_slowest_loop_in_either_order(taus, slowest):
    loops = {name: {"corner": name, "tau_periods": tau} for name, tau in zip(("tt", "ss_cold"), taus)}
    assert integrator.slowest_loop(loops)["corner"] == slowest


def test_no_loop_fails():
    with pytest.raises(SizingError, match="no loop gain"):
        integrator.slowest_loop({})


@pytest.mark.parametrize("values", [(1.1, 4.2, 2.0), (4.2, 1.1, 2.0), (2.0, 4.2, 1.1)])
def test_non_overlap_span_in_any_order(values):
    figures = {str(index): {"non_overlap_ns": value} for index, value in enumerate(values)}
    assert integrator.non_overlap_span(figures) == (1.1, 4.2)


def test_no_clock_run_fails():
    with pytest.raises(SizingError, match="no clock generator run"):
        integrator.non_overlap_span({})


def test_clock_current_needs_its_run():
    figures = {"a": {"corner": "tt", "temp": 27.0, "vdd": 1.2, "clock_ua": 0.012}}
    assert integrator.clock_current(figures, "tt", 27.0, 1.2) == pytest.approx(12e-9)
    with pytest.raises(SizingError, match="no clock generator run at ff_hot"):
        integrator.clock_current(figures, "ff_hot", 27.0, 1.2)


# Switches against fake tables

class Half:
    def __init__(self, conductance, overlap, cgg_on):
        self.values = (conductance, overlap, cgg_on)

    def conductance(self, node_v):
        return self.values[0]

    def overlap(self, node_v):
        return self.values[1]

    def cgg_on(self, node_v):
        return self.values[2]


class Tables:
    def __init__(self, n, p):
        self.halves = {"nfet_01v8_lvt": n, "pfet_01v8_lvt": p}

    def switch(self, name, process, temp_c):
        return self.halves[name]


BLOCK = {"switch": {"n_model": "sky130_fd_pr__nfet_01v8_lvt", "p_model": "sky130_fd_pr__pfet_01v8_lvt",
                    "l": 0.35, "w_min": 0.42, "w_grid": 0.02},
         "switch_taus": 10, "injection_share": 0.5, "dummy_ratio": 1.5}
CAPS = {"cs": 3.0, "ct": 0.7, "ch": 0.35, "cf": 0.7, "hold": 1.4}
POINT = {"v1": 0.21, "v2": 0.21, "trip": 0.55, "vdd": 1.0}
CORNER_SS = {"name": "ss_cold", "process": "ss", "temp": -20.0}
GAINS = integrator.injection_gains(CAPS, 0.128, 0.7, 0.8, 0.25)


def test_switch_loads_count_the_series_pair_on_ct():
    loads = integrator.switch_loads(CAPS)
    assert loads["S3"] == (pytest.approx(0.7e-12), 2) and loads["S1"] == (pytest.approx(3e-12), 1)
    assert loads["S7"] == (pytest.approx(0.35e-12), 1)


def test_injection_gains_follow_their_paths():
    assert GAINS["S3"] == GAINS["S7"] == pytest.approx(0.25 / (3e-12 * 0.128))
    assert GAINS["S5"] == pytest.approx(0.25 * 0.7 * 0.8 / (0.7e-12 * 0.128))


def test_pmos_conducts_and_the_nmos_half_drops_at_the_trip_point():
    tables = Tables(n=Half(1e-9, 2e-16, 2e-15), p=Half(5e-6, 2e-17, 1e-15))
    rows = integrator.size_switches(tables, BLOCK, CORNER_SS, POINT, CAPS, 3.97e-6, GAINS, 3e-3)
    for name in ("S3", "S4", "S5", "S6", "S7", "S8"):
        assert rows[name]["conducting"] == "p" and "n_w" not in rows[name]["part"], name
    for name in ("S1", "S2"):
        assert {rows[name]["part"].get("n_w"), rows[name]["part"].get("p_w")} >= {0.42}, name
        assert "n_w" in rows[name]["part"] and "p_w" in rows[name]["part"], name
    # 10 time constants of 0.7 pF through two switches in 3.97 us
    need = 10 * 2 * 0.7e-12 / 3.97e-6
    assert rows["S3"]["width"] == pytest.approx(math.ceil(need / 5e-6 / 0.02 - 1e-9) * 0.02)
    for name in ("S3", "S5", "S7"):
        assert rows[name]["part"]["dummy_w"] == pytest.approx(
            math.ceil(1.5 * rows[name]["width"] / 0.02 - 1e-9) * 0.02), name
    assert all("dummy_w" not in rows[name]["part"] for name in ("S1", "S2", "S4", "S6", "S8"))


def test_weak_pmos_empties_the_window():
    # a pMOS conducting this little needs more width than its overlap charge allows
    tables = Tables(n=Half(1e-9, 2e-16, 2e-15), p=Half(5e-9, 2e-15, 1e-15))
    with pytest.raises(SizingError, match="empty switch window for S3"):
        integrator.size_switches(tables, BLOCK, CORNER_SS, POINT, CAPS, 3.97e-6, GAINS, 3e-3)


def test_capacitor_side_is_rounded_up():
    class Mim:
        def square(self, capacitance):
            return 18.551, 344.1
    cap = integrator.capacitor(Mim(), 0.7, "sky130_fd_pr__cap_mim_m3_1")
    assert cap["side_um"] == 18.56
    assert cap["area_um2"] == pytest.approx((18.56 + 2 * integrator.CAPACITOR_MARGIN_UM) ** 2)


def test_table_temperature_outside_the_sweeps_fails():
    look = integrator.Lookup(tables=None, process="tt")
    with pytest.raises(SizingError, match="outside the tables"):
        look.value("sky130_fd_pr__nfet_01v8", "VGS", 90.0, l=1.0, vds=0.5, w=1.0, id_w=1e-8)


def test_committed_design_holds_the_report_figures():
    design = designs.load("sky130")
    report = (designs.ROOT / "docs" / "sizing" / "sky130.md").read_text()
    block = design["integrator"]
    assert f"{block['k']:.3f} at tt" in report
    assert f"two periods more, {block['settle_periods']} periods" in report
    assert block["k"] < 1 and block["settle_periods"] >= 10 * integrator.SETTLE_MARGIN * block["loop_tau_periods"]


@pytest.mark.parametrize("tau, periods", [(1.0, 17), (1.91, 31), (2.0, 32)])
def test_settle_length_covers_ten_stretched_time_constants(tau, periods):
    assert integrator.settle_length(tau) == periods


@pytest.mark.parametrize("tau", [0.0, -1.0, math.inf])
def test_settle_length_needs_a_finite_time_constant(tau):
    with pytest.raises(SizingError, match="no finite loop time constant"):
        integrator.settle_length(tau)
