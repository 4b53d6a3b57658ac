import re
import tomllib

import pytest

from gimlet_vref import design as designs
from gimlet_vref import startup
from gimlet_vref.startup import StartupError

TARGETS = """kit = "sky130"

[startup]
margin_mv = 50
bias_max_na = 50
pump_pf = 0.05
ramp_us = 20
start_periods = 50
bias = {model = "sky130_fd_pr__pfet_01v8_lvt", w = 0.42, l = 20, stack = 40}
input = {model = "sky130_fd_pr__nfet_01v8_lvt", w = 1.0, lengths = [1.0, 2.0, 4.0, 8.0]}
switch = {model = "sky130_fd_pr__pfet_01v8", w = 0.42, l = 1.0}
clamp = {model = "sky130_fd_pr__nfet_01v8", w = 0.42, l = 0.5}

[startup.inverter]
nmos = {model = "sky130_fd_pr__nfet_01v8", w = 0.42, l = 2.0}
pmos = {model = "sky130_fd_pr__pfet_01v8_lvt", w = 0.42, l = 2.0}

[startup.logic]
nmos = {model = "sky130_fd_pr__nfet_01v8_lvt", w = 0.42, l = 0.35}
pmos = {model = "sky130_fd_pr__pfet_01v8_lvt", w = 0.42, l = 1.0}
"""


def targets_root(tmp_path, text=TARGETS, old=None, new=None):
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    (tmp_path / "designs").mkdir()
    (tmp_path / "designs" / "sky130.targets.toml").write_text(text)
    return tmp_path


# Targets

def test_targets_load(tmp_path):
    targets = startup.load_targets("sky130", targets_root(tmp_path))
    assert targets["margin_mv"] == 50 and targets["bias"]["stack"] == 40
    assert targets["input"]["lengths"] == [1.0, 2.0, 4.0, 8.0]
    assert targets["logic"]["pmos"]["l"] == 1.0


def test_committed_targets_load():
    assert startup.load_targets("sky130")["input"]["lengths"]


def test_targets_without_startup_table_fail(tmp_path):
    root = targets_root(tmp_path, 'kit = "sky130"\n\n[core]\nvdd_v = 1.2\n')
    with pytest.raises(StartupError, match=r"no \[startup\] table"):
        startup.load_targets("sky130", root)


@pytest.mark.parametrize("value, ok", [("0.001", True), ("0", False), ("-50", False), ('"50"', False)])
def test_margin_must_be_positive(tmp_path, value, ok):
    root = targets_root(tmp_path, old="margin_mv = 50", new=f"margin_mv = {value}")
    if ok:
        assert startup.load_targets("sky130", root)["margin_mv"] == float(value)
    else:
        with pytest.raises(StartupError, match="positive margin_mv"):
            startup.load_targets("sky130", root)


@pytest.mark.parametrize("key", ["bias_max_na", "pump_pf", "ramp_us", "start_periods"])
def test_missing_target_number_fails(tmp_path, key):
    line = next(line for line in TARGETS.splitlines() if line.startswith(f"{key} = "))
    root = targets_root(tmp_path, old=line + "\n", new="")
    with pytest.raises(StartupError, match=key):
        startup.load_targets("sky130", root)


def test_missing_device_table_fails(tmp_path):
    root = targets_root(tmp_path, old='clamp = {model = "sky130_fd_pr__nfet_01v8", w = 0.42, l = 0.5}\n', new="")
    with pytest.raises(StartupError, match="tables clamp"):
        startup.load_targets("sky130", root)


@pytest.mark.parametrize("lengths", ["[]", "[1.0, 0]", "[-2.0]", '["8"]', "8.0"])
def test_input_lengths_must_list_positive_lengths(tmp_path, lengths):
    root = targets_root(tmp_path, old="lengths = [1.0, 2.0, 4.0, 8.0]", new=f"lengths = {lengths}")
    with pytest.raises(StartupError, match="startup.input.lengths"):
        startup.load_targets("sky130", root)


@pytest.mark.parametrize("stack, ok", [("1", True), ("0", False), ("1.5", False), ("true", False)])
def test_bias_stack_must_be_whole(tmp_path, stack, ok):
    root = targets_root(tmp_path, old="stack = 40", new=f"stack = {stack}")
    if ok:
        assert startup.load_targets("sky130", root)["bias"]["stack"] == 1
    else:
        with pytest.raises(StartupError, match="startup.bias.stack"):
            startup.load_targets("sky130", root)


def test_fractional_start_periods_fail(tmp_path):
    root = targets_root(tmp_path, old="start_periods = 50", new="start_periods = 2.5")
    with pytest.raises(StartupError, match="start_periods"):
        startup.load_targets("sky130", root)


@pytest.mark.parametrize("old, new", [
    ('switch = {model = "sky130_fd_pr__pfet_01v8", w = 0.42, l = 1.0}',
     'switch = {model = "sky130_fd_pr__pfet_01v8", w = 0.42}'),
    ('[startup.inverter]\nnmos = {model = "sky130_fd_pr__nfet_01v8", w = 0.42, l = 2.0}\n', "[startup.inverter]\n"),
])
def test_incomplete_device_fails(tmp_path, old, new):
    root = targets_root(tmp_path, old=old, new=new)
    with pytest.raises(StartupError):
        startup.load_targets("sky130", root)


def test_garbled_targets_fail(tmp_path):
    root = targets_root(tmp_path, old="[startup.logic]", new="[startup.logic")
    with pytest.raises(StartupError, match="sky130.targets.toml"):
        startup.load_targets("sky130", root)


def test_missing_targets_fail(tmp_path):
    root = targets_root(tmp_path)
    with pytest.raises(StartupError, match="nokit.targets.toml"):
        startup.load_targets("nokit", root)


# Window figures

VDDS = (1.0, 1.8)


def window_line(index, temp, vdd, thr=0.45, feed=2e-8, rel=0.3, irel=3e-8, standing=-1e-8, active=4e-8):
    return (f"point {index} {temp:g} {vdd:g} thr {thr} feed {feed} rel {rel} irel {irel} "
            f"standing {standing} active {active}")


def window_text(count=1, changes=None, **figures):
    """The echo lines of a window run; changes maps (index, temp, vdd) to figures of that point only."""
    lines = ["Circuit: start-up window at tt", "Doing analysis at TEMP = -20.000000"]
    for index in range(count):
        for temp in startup.TEMPS:
            for vdd in VDDS:
                point = {**figures, **(changes or {}).get((index, temp, vdd), {})}
                lines.append("  " + window_line(index, temp, vdd, **point))
    return "\n".join(lines) + "\n"


def test_window_lines_are_parsed():
    rows = startup.parse_window(window_text(count=2), "tt", 2, VDDS)
    assert set(rows) == {(index, temp, vdd) for index in (0, 1) for temp in (-20.0, 85.0) for vdd in VDDS}
    row = rows[(1, 85.0, 1.8)]
    assert row["threshold"] == 0.45 and row["release"] == 0.3 and row["feed"] == 2e-8
    assert row["core_at_release"] == 3e-8 and row["active"] == 4e-8


def test_standing_current_comes_out_positive():
    # ngspice gives the current out of the source, so it prints negative
    rows = startup.parse_window(window_text(standing=-1.25e-8), "tt", 1, VDDS)
    assert {row["standing"] for row in rows.values()} == {1.25e-8}


def test_missing_window_line_fails():
    text = window_text().replace(window_line(0, 85.0, 1.8) + "\n", "")
    with pytest.raises(StartupError, match=r"no figures .*\(0, 85.0, 1.8\)"):
        startup.parse_window(text, "tt", 1, VDDS)


def test_missing_candidate_fails():
    with pytest.raises(StartupError, match="no figures"):
        startup.parse_window(window_text(count=1), "tt", 2, VDDS)


@pytest.mark.parametrize("key", ["thr", "feed", "rel", "irel", "standing", "active"])
def test_word_in_place_of_a_figure_fails(key):
    text = window_text(changes={(0, -20.0, 1.0): {key: "failed"}})
    with pytest.raises(StartupError, match="unparsed line"):
        startup.parse_window(text, "tt", 1, VDDS)


@pytest.mark.parametrize("key", ["thr", "feed", "rel", "irel", "standing", "active"])
def test_figure_that_is_not_a_number_fails(key):
    text = window_text(changes={(0, 85.0, 1.0): {key: "nan"}})
    with pytest.raises(StartupError, match="candidate 0, 85 C and 1 V"):
        startup.parse_window(text, "tt", 1, VDDS)


@pytest.mark.parametrize("feed, ok", [(1e-12, True), (0.0, False), (-2e-8, False)])
def test_feed_must_be_positive(feed, ok):
    text = window_text(changes={(0, -20.0, 1.8): {"feed": feed}})
    if ok:
        assert startup.parse_window(text, "tt", 1, VDDS)[(0, -20.0, 1.8)]["feed"] == feed
    else:
        with pytest.raises(StartupError, match="no threshold or release level"):
            startup.parse_window(text, "tt", 1, VDDS)


@pytest.mark.parametrize("release, ok", [(0.001, True), (0.0, False), (-0.3, False), (1.449, True), (1.45, False)])
def test_release_level_must_lie_in_reach(release, ok):
    text = window_text(changes={(0, 85.0, 1.8): {"rel": release}})
    if ok:
        assert startup.parse_window(text, "tt", 1, VDDS)[(0, 85.0, 1.8)]["release"] == release
    else:
        with pytest.raises(StartupError, match="no threshold or release level"):
            startup.parse_window(text, "tt", 1, VDDS)


# Window rows

OP_TEMPS = [-20, 0, 27, 50, 85]
OP_VDDS = [1, 1.2, 1.8]
CORNERS = [{"name": "tt", "vdd_lo": 1.0, "vdd_hi": 1.8}, {"name": "ss_cold", "vdd_lo": 1.0, "vdd_hi": 1.8}]
MARGIN = 0.05
LIMIT = 50e-9


def vref_at(corner, temp, vdd):
    shift = {"tt": 0.0, "ss_cold": 0.012}[corner]
    return 0.62 + shift + 1e-4 * temp - 1e-4 * vdd


def op_design():
    return {"kit": "sky130",
            "op": {corner: {"temps": OP_TEMPS, "vdds": OP_VDDS,
                            "vref": [[vref_at(corner, temp, vdd) for vdd in OP_VDDS] for temp in OP_TEMPS]}
                   for corner in ("tt", "ss_cold")}}


def window_point(threshold=0.45, release=0.3, feed=20e-9, standing=10e-9):
    return {"threshold": threshold, "feed": feed, "release": release, "core_at_release": 30e-9,
            "standing": standing, "active": 40e-9}


def rows_with(changes=None, design=None, corners=CORNERS):
    """Rows of candidate 0; changes maps (corner, temp, vdd) to the figures of that point."""
    runs = {corner["name"]: {(0, temp, vdd): window_point(**(changes or {}).get((corner["name"], temp, vdd), {}))
                             for temp in startup.TEMPS for vdd in (corner["vdd_lo"], corner["vdd_hi"])}
            for corner in corners}
    return startup.window_rows(design or op_design(), runs, corners, 0, MARGIN)


def where(row):
    return row["corner"], row["temp"], row["vdd"]


def test_rows_measure_both_edges_of_the_window():
    rows = rows_with()
    assert [where(row) for row in rows][:4] == [
        ("tt", -20.0, 1.0), ("tt", -20.0, 1.8), ("tt", 85.0, 1.0), ("tt", 85.0, 1.8)]
    assert len(rows) == 8
    row = rows[5]
    assert where(row) == ("ss_cold", -20.0, 1.8)
    assert row["vref"] == pytest.approx(vref_at("ss_cold", -20, 1.8))
    assert row["top"] == pytest.approx(row["vref"] - MARGIN)
    assert row["below"] == pytest.approx(0.45 - 0.3)
    assert row["above"] == pytest.approx(row["vref"] - MARGIN - 0.45)


def test_corner_without_predicted_vref_fails():
    design = op_design()
    del design["op"]["ss_cold"]
    with pytest.raises(StartupError, match="predicts no VREF at ss_cold"):
        rows_with(design=design)


def test_supply_end_without_predicted_vref_fails():
    corners = [{"name": "tt", "vdd_lo": 1.0, "vdd_hi": 1.5}]
    with pytest.raises(StartupError, match="no VREF at tt, -20 C and 1.5 V"):
        rows_with(corners=corners)


def test_garbled_predicted_vref_fails():
    design = op_design()
    design["op"]["tt"]["vref"][4] = ["x", 0.62, 0.62]
    with pytest.raises(StartupError, match="no VREF at tt, 85 C and 1 V"):
        rows_with(design=design)


@pytest.mark.parametrize("step, ok", [(0.001, True), (-0.001, False)])
def test_threshold_against_the_release_level(step, ok):
    point = ("ss_cold", 85.0, 1.0)
    rows = rows_with({point: {"threshold": 0.45, "release": 0.45 - step}})
    if ok:
        assert where(startup.check_window(rows)) == point
    else:
        with pytest.raises(StartupError, match="under the release level .* at ss_cold, 85 C and 1 V"):
            startup.check_window(rows)


@pytest.mark.parametrize("step, ok", [(0.001, True), (-0.001, False)])
def test_threshold_against_vref_less_the_margin(step, ok):
    point = ("tt", -20.0, 1.8)
    top = vref_at(*point) - MARGIN
    rows = rows_with({point: {"threshold": top - step}})
    if ok:
        assert where(startup.check_window(rows)) == point
    else:
        with pytest.raises(StartupError, match="above VREF less the margin, .* at tt, -20 C and 1.8 V"):
            startup.check_window(rows)


def test_threshold_at_the_release_level_fails():
    rows = rows_with({("tt", 85.0, 1.8): {"threshold": 0.3, "release": 0.3}})
    with pytest.raises(StartupError, match="under the release level"):
        startup.check_window(rows)


def room(point, below, above):
    threshold = vref_at(*point) - MARGIN - above
    return {"threshold": threshold, "release": threshold - below}


HOT = ("tt", 85.0, 1.0)
COLD = ("ss_cold", -20.0, 1.8)


@pytest.mark.parametrize("tight, loose", [((0.02, 0.2), (0.03, 0.2)), ((0.2, 0.02), (0.2, 0.03)),
                                          ((0.02, 0.2), (0.2, 0.03)), ((0.2, 0.02), (0.03, 0.2))])
def test_least_room_picks_the_tighter_point_in_either_order(tight, loose):
    for tight_at, loose_at in ((HOT, COLD), (COLD, HOT)):
        rows = rows_with({tight_at: room(tight_at, *tight), loose_at: room(loose_at, *loose)})
        for order in (rows, rows[::-1]):
            worst = startup.least_room(order)
            assert where(worst) == tight_at
            assert min(worst["below"], worst["above"]) == pytest.approx(0.02)


@pytest.mark.parametrize("near, far", [((0.03, 0.02), (0.025, 0.2)), ((0.02, 0.03), (0.2, 0.025))])
def test_least_room_takes_the_nearer_edge_of_each_point(near, far):
    # judged by one edge alone, the far point would be picked
    for near_at, far_at in ((HOT, COLD), (COLD, HOT)):
        rows = rows_with({near_at: room(near_at, *near), far_at: room(far_at, *far)})
        for order in (rows, rows[::-1]):
            assert where(startup.least_room(order)) == near_at


def test_least_room_tie_goes_to_the_first_listed():
    rows = rows_with({HOT: room(HOT, 0.02, 0.2), COLD: room(COLD, 0.2, 0.02)})
    tied = [row for row in rows if where(row) in (HOT, COLD)]
    tied[1]["above"] = tied[0]["below"]
    assert startup.least_room(tied) is tied[0]
    assert startup.least_room(tied[::-1]) is tied[1]


# Bias

def bias_where(row):
    return re.escape(f"{row['corner']}, {row['temp']:g} C and {row['vdd']:g} V")


@pytest.mark.parametrize("figure", ["standing", "feed"])
@pytest.mark.parametrize("position", [0, 7])
@pytest.mark.parametrize("scale, ok", [(0.999, True), (1.001, False)])
def test_bias_against_its_limit(figure, position, scale, ok):
    rows = rows_with()
    rows[position] = {**rows[position], figure: LIMIT * scale}
    if ok:
        assert startup.check_bias(rows, LIMIT) is rows[position]
    else:
        with pytest.raises(StartupError, match=rf"reaches 50\.\d nA at {bias_where(rows[position])}, over 50 nA"):
            startup.check_bias(rows, LIMIT)


@pytest.mark.parametrize("lower, higher", [("standing", "feed"), ("feed", "standing"), ("feed", "feed"),
                                           ("standing", "standing")])
def test_bias_takes_the_larger_current_in_either_order(lower, higher):
    for low_at, high_at in ((1, 6), (6, 1)):
        rows = rows_with()
        rows[low_at] = {**rows[low_at], lower: 40e-9}
        rows[high_at] = {**rows[high_at], higher: 45e-9}
        for order in (rows, rows[::-1]):
            assert startup.check_bias(order, LIMIT) is rows[high_at]
            with pytest.raises(StartupError, match=f"reaches 45.0 nA at {bias_where(rows[high_at])}"):
                startup.check_bias(order, 42e-9)


# Design file section

def sizing(tmp_path, length=8.0):
    targets = startup.load_targets("sky130", targets_root(tmp_path))
    cap = startup.pump_capacitor("sky130", targets, designs.load("sky130"))
    return {"part": startup.startup_part(targets, length, cap), "targets": targets}


def committed_design():
    return (designs.ROOT / "designs" / "sky130.toml").read_text()


def test_without_startup_cuts_from_the_marker():
    text = "kit = \"sky130\"\n\n[core]\nn = 8\n\n[startup]\nramp_us = 20\n"
    assert startup.without_startup(text, "[startup]") == "kit = \"sky130\"\n\n[core]\nn = 8\n"
    assert startup.without_startup(text, "[clock]") == text


def test_section_parses_with_the_chosen_length(tmp_path):
    section = tomllib.loads(startup.design_section(sizing(tmp_path, 4.0)))["startup"]
    assert section["input"] == {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": 1, "l": 4}
    assert section["bias"]["stack"] == 40 and isinstance(section["bias"]["stack"], int)
    assert section["pump"] == {"model": "sky130_fd_pr__cap_mim_m3_1", "pf": 0.05, "side_um": 4.96}
    assert section["start_periods"] == 50 and section["ramp_us"] == 20 and section["margin_mv"] == 50
    assert section["logic"]["pmos"] == {"model": "sky130_fd_pr__pfet_01v8_lvt", "w": 0.42, "l": 1}


def test_design_with_the_new_section_loads(tmp_path):
    text = startup.without_startup(committed_design(), "[startup]") + "\n" + startup.design_section(sizing(tmp_path))
    design = designs.parse("sky130", text, tmp_path / "sky130.toml")
    assert design["startup"]["input"]["l"] == 8
    assert design["startup"]["bias"]["stack"] == 40
    assert design["integrator"] == designs.load("sky130")["integrator"]


def test_writing_the_section_twice_keeps_one(tmp_path):
    section = startup.design_section(sizing(tmp_path))
    bare = startup.without_startup(committed_design(), "[startup]")
    assert "[startup]" not in bare
    once = bare + "\n" + section
    twice = startup.without_startup(once, "[startup]") + "\n" + section
    assert twice == once
    assert twice.count("[startup]") == 1 and twice.count("\nramp_us = ") == 1
