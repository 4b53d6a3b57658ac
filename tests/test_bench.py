import math
import re
from pathlib import Path

import numpy as np
import pytest

from gimlet_vref import bench
from gimlet_vref import design as designs
from gimlet_vref import spice
from gimlet_vref.bench import BenchError

TEMPS = [-20.0, 0.0, 27.0, 50.0, 85.0]
VDDS = [1.0, 1.2, 1.8]
PERIOD = 10e-6
LOOP_ROOT = Path(__file__).parent / "cases" / "loop"


def op_design(corner="tt", shift=0.0):
    """A design whose predicted nodes are known functions of temperature and supply."""
    table = {"temps": TEMPS, "vdds": VDDS}
    for index, key in enumerate(bench.OP_PARAMS.values()):
        table[key] = [[0.1 * index + 1e-3 * temp + 0.01 * vdd + shift for vdd in VDDS] for temp in TEMPS]
    return {"kit": "sky130", "op": {corner: table},
            "clock": {"frequency_khz": 100, "duty_pct": 50, "duty_short_pct": 40},
            "integrator": {"settle_periods": 22, "follower_gain": 0.8}, "core": {"sigma_vref_pct": 0.5}}


def evaluate(expression, temp):
    return eval(expression.replace("ictemp", f"({temp})"))


def params_of(text):
    return dict(re.findall(r"^\.param (\w+) = (.+)$", text, re.M))


def good_loop(corner="tt"):
    return bench.load_loop("sky130", corner, LOOP_ROOT)


# Predicted operating point

def test_polynomials_pass_through_every_predicted_temperature():
    design = op_design()
    coefficients, _ = bench.polynomials(design, "tt", 1.2)
    for name, key in bench.OP_PARAMS.items():
        index = list(bench.OP_PARAMS).index(name)
        for temp in TEMPS:
            expected = 0.1 * index + 1e-3 * temp + 0.012
            assert evaluate(bench.expression(coefficients[name]), temp) == pytest.approx(expected, abs=1e-9), name


def test_expression_holds_for_negative_temperatures():
    # ngspice's ^ takes the magnitude of a negative base, so the expression must not use it
    coefficients = np.polyfit(np.array(TEMPS) - 27, [1.0, 2.0, 3.0, 4.0, 8.0], 4)
    text = bench.expression(coefficients)
    assert "^" not in text and "**" not in text
    assert evaluate(text, -20.0) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("vdd, expected", [(1.0, 0.01), (1.5, 0.015), (1.8, 0.018)])
def test_supply_is_interpolated_between_predictions(vdd, expected):
    coefficients, _ = bench.polynomials(op_design(), "tt", vdd)
    assert evaluate(bench.expression(coefficients["op_vref"]), 27.0) == pytest.approx(0.027 + expected, abs=1e-9)


@pytest.mark.parametrize("vdd", [0.99, 1.81])
def test_supply_just_outside_the_predictions_fails(vdd):
    with pytest.raises(BenchError, match="predicted from 1 to 1.8 V"):
        bench.polynomials(op_design(), "tt", vdd)


def test_unknown_corner_fails():
    with pytest.raises(BenchError, match="no operating point at corner 'ss_cold'"):
        bench.op_table(op_design(), "ss_cold")


def test_garbled_operating_point_fails():
    design = op_design()
    design["op"]["tt"]["zf"][2] = [0.5, "x", 0.5]
    with pytest.raises(BenchError, match="garbled"):
        bench.op_table(design, "tt")


def test_missing_temperature_row_fails():
    design = op_design()
    del design["op"]["tt"]["zf"][2]
    with pytest.raises(BenchError, match="zf is not a 5 x 3 table"):
        bench.op_table(design, "tt")


def test_temperatures_out_of_order_fail():
    design = op_design()
    design["op"]["tt"]["temps"] = [-20.0, 27.0, 0.0, 50.0, 85.0]
    with pytest.raises(BenchError, match="must be finite and rise"):
        bench.op_table(design, "tt")


def test_a_nan_predicted_temperature_fails():
    design = op_design()
    design["op"]["tt"]["temps"] = [-20.0, 0.0, math.nan, 50.0, 85.0]
    with pytest.raises(BenchError):
        bench.op_table(design, "tt")


@pytest.mark.parametrize("temp", [-20.5, 85.5])
def test_run_temperature_just_outside_fails(temp):
    with pytest.raises(BenchError, match="not at"):
        bench.clocked_params(op_design(), "tt", temp, 1.2, 18, 18, False, 0.0)


# Clock and counts

def test_ss_cold_runs_at_the_short_duty():
    design = op_design()
    assert bench.clock(design, "ss_cold")["duty"] == pytest.approx(0.40)
    assert bench.clock(design, "tt")["duty"] == pytest.approx(0.50)
    assert bench.clock(design, "ff_hot")["duty"] == pytest.approx(0.50)


@pytest.mark.parametrize("sine", [False, True])
def test_clocked_params_state_the_counts_the_sine_and_the_landing(sine):
    params = params_of(bench.clocked_params(op_design(), "tt", -20.0, 1.2, 18, 118, sine, 2.5e-3))
    assert float(params["ictemp"]) == -20.0
    assert float(params["clk_period"]) == pytest.approx(PERIOD)
    assert float(params["clk_high"]) == pytest.approx(0.5 * PERIOD - bench.CLOCK_EDGE_S)
    assert float(params["run_stop"]) == pytest.approx(118 * PERIOD)
    assert float(params["points_max"]) == 118 * bench.POINTS_PER_PERIOD
    assert float(params["sine_start"]) == pytest.approx(18 * PERIOD)
    assert float(params["sine_amplitude"]) == (bench.SINE_VPK if sine else 0.0)
    assert float(params["landing"]) == pytest.approx(2.5e-3)


def test_too_short_a_settle_run_fails():
    design = op_design()
    design["integrator"]["settle_periods"] = bench.DRIFT_SPAN + 1
    with pytest.raises(BenchError, match="no room for the drift"):
        bench.clock(design, "tt")


def test_design_without_clock_fails():
    design = op_design()
    del design["clock"]
    with pytest.raises(BenchError, match="lacks the clock"):
        bench.clock(design, "tt")


def test_settle_count_steps_by_one_across_a_residual_boundary():
    # 2 * ln(start / RESIDUAL_V) is exactly 3 at the boundary
    boundary = bench.RESIDUAL_V * math.exp(1.5)
    under = bench.settle_count(2.0, boundary * (1 - 1e-9))
    over = bench.settle_count(2.0, boundary * (1 + 1e-9))
    assert under == bench.DRIFT_SPAN + 1 + 3
    assert over == under + 1


def test_settle_count_from_under_the_residual_is_the_drift_span_alone():
    assert bench.settle_count(2.0, bench.RESIDUAL_V / 2) == bench.DRIFT_SPAN + 1


@pytest.mark.parametrize("tau, start", [(0.0, 1e-3), (-2.0, 1e-3), (2.0, 0.0), (2.0, -1e-3), (math.nan, 1e-3)])
def test_settle_count_of_a_non_positive_input_fails(tau, start):
    with pytest.raises(BenchError, match="time constant"):
        bench.settle_count(tau, start)


SHORT_RUN = {"corner": "tt", "form": "short", "sample": False}


def test_clocked_periods_of_the_short_form_come_from_the_loop_table():
    # 1.5 times the measured 0.2 mV start with 2.0 periods: 5 + ceil(2.0 ln 60) = 14; 2.5 periods at 1.8 V:
    # 5 + ceil(2.5 ln 60) = 16; at -20 C the 0.05 mV start is under the 0.1 mV floor: 5 + ceil(2.0 ln 20) = 11
    assert bench.clocked_periods(op_design(), SHORT_RUN, good_loop(), 27.0, 1.2) == 14
    assert bench.clocked_periods(op_design(), SHORT_RUN, good_loop(), 27.0, 1.8) == 16
    assert bench.clocked_periods(op_design(), SHORT_RUN, good_loop(), -20.0, 1.2) == 11


def test_a_sample_starts_further_out_and_runs_longer():
    # from 3 mV: 5 + ceil(2.0 ln 600) = 18
    run = {**SHORT_RUN, "sample": True}
    assert bench.start_bound(run, good_loop(), 27.0, 1.2) == bench.SAMPLE_START_RESIDUAL_V == 3e-3
    assert bench.clocked_periods(op_design(), run, good_loop(), 27.0, 1.2) == 18


def test_a_sample_runs_its_own_operating_points_first():
    params = params_of(bench.clocked_params(op_design(), "tt", 27.0, 1.2, 18, 18, False, 0.0, sample=True))
    assert float(params["sample_start"]) == 1 and float(params["close_gain"]) == bench.SAMPLE_CLOSE_GAIN
    params = params_of(bench.clocked_params(op_design(), "tt", 27.0, 1.2, 18, 18, False, 0.0))
    assert float(params["sample_start"]) == 0 and float(params["close_gain"]) == 0


def test_a_point_that_was_not_measured_fails():
    with pytest.raises(BenchError, match="not measured at 27 C, 1.4 V.*make loop"):
        bench.clocked_periods(op_design(), SHORT_RUN, good_loop(), 27.0, 1.4)


def test_clocked_periods_of_the_long_form_are_the_settle_periods():
    for sample in (False, True):
        run = {**SHORT_RUN, "form": "long", "sample": sample}
        assert bench.clocked_periods(op_design(), run, None, 27.0, 1.2) == 22


@pytest.mark.parametrize("level, first, expected", [
    # the first hold from the doubled 3 mV start at 2.0 periods: 5 + ceil(2.0 ln 1200) = 20
    (1.0, True, 20),
    # later holds from the doubled 1 mV step: 2.0 periods at 1.2 V, 5 + ceil(2.0 ln 400) = 17; between
    # 1.2 and 1.8 V the slower of the two, 2.5 periods: 5 + ceil(2.5 ln 400) = 20
    (1.2, False, 17), (1.4, False, 20), (1.8, False, 20)])
def test_hold_counts_of_the_short_form_from_the_doubled_starts(level, first, expected):
    run = {**SHORT_RUN, "temp": 27.0}
    assert bench.hold_count(op_design(), run, good_loop(), "line", level, first) == expected


@pytest.mark.parametrize("vdd, expected", [(1.0, 2.0), (1.1, 2.0), (1.5, 2.5), (1.8, 2.5)])
def test_tau_at_a_supply_is_the_slower_of_the_measured_ones_around_it(vdd, expected):
    assert bench.tau_at_supply(good_loop(), 27.0, vdd, "tt") == expected


@pytest.mark.parametrize("temp, vdd", [(27.0, 0.99), (27.0, 1.81), (10.0, 1.2)])
def test_tau_at_a_supply_outside_the_measured_ones_fails(temp, vdd):
    with pytest.raises(BenchError, match="not measured around"):
        bench.tau_at_supply(good_loop(), temp, vdd, "tt")


def test_hold_counts_of_the_long_form_are_the_settle_periods():
    for first in (True, False):
        assert bench.hold_count(op_design(), {**SHORT_RUN, "form": "long"}, None, "line", 1.2, first) == 22


# Loop file

def loop_variant(tmp_path, old, new):
    text = (LOOP_ROOT / "designs" / "sky130.loop.toml").read_text()
    assert old in text
    (tmp_path / "designs").mkdir(exist_ok=True)
    (tmp_path / "designs" / "sky130.loop.toml").write_text(text.replace(old, new, 1))
    return tmp_path


def test_loop_file_is_read():
    loop = good_loop()
    assert loop["starts"] == {"line": pytest.approx(3e-3), "startup": pytest.approx(3e-3), "release": pytest.approx(3e-3)}
    assert loop["hold"] == pytest.approx(1e-3)
    assert len(loop["points"]) == 7
    assert loop["points"][(27.0, 1.8)] == (2.5, pytest.approx(3.87e-3), pytest.approx(0.2e-3))
    assert bench.loop_point(loop, -20.0, 1.2, "tt") == (2.0, pytest.approx(2.2e-3), pytest.approx(0.05e-3))
    assert bench.loop_point(good_loop("ss_cold"), -20.0, 1.0, "ss_cold")[0] == 3.5


def test_missing_loop_file_fails(tmp_path):
    with pytest.raises(BenchError, match="sky130.loop.toml is missing.*make loop"):
        bench.load_loop("sky130", "tt", tmp_path)


def test_loop_file_without_the_corner_fails():
    with pytest.raises(BenchError, match="at corner 'ff_hot' is incomplete or garbled"):
        bench.load_loop("sky130", "ff_hot", LOOP_ROOT)


@pytest.mark.parametrize("key", bench.LOOP_KEYS)
def test_loop_file_without_a_key_fails(tmp_path, key):
    text = (LOOP_ROOT / "designs" / "sky130.loop.toml").read_text()
    start = text.index(f"{key} = ", text.index("[tt]"))
    end = text.index("]]", start) + 2 if key == "points" else text.index("\n", start)
    root = loop_variant(tmp_path, text[start:end + 1], "")
    with pytest.raises(BenchError, match=f"incomplete or garbled .*{key}"):
        bench.load_loop("sky130", "tt", root)


def test_garbled_loop_file_fails(tmp_path):
    root = loop_variant(tmp_path, "[27, 1.2, 2.000, 2.6700, 0.2000]", "[27, 1.2, 2.000 periods, 2.6700, 0.2000]")
    with pytest.raises(BenchError, match="incomplete or garbled"):
        bench.load_loop("sky130", "tt", root)


@pytest.mark.parametrize("row", ["[27, 1.2, 2.000, 2.67]", "[27, 1.2, 2.000, 2.67, 0.2, 1.0]",
                                 "[27, 1.2, nan, 2.67, 0.2]", "[27, 1.2, 2.000, inf, 0.2]", "[27, 1.2, 2.0, 2.67, nan]",
                                 "27"])
def test_a_garbled_point_fails(tmp_path, row):
    root = loop_variant(tmp_path, "[27, 1.2, 2.000, 2.6700, 0.2000]", row)
    with pytest.raises(BenchError, match="rows of temperature, supply|incomplete or garbled"):
        bench.load_loop("sky130", "tt", root)


def test_no_points_fail(tmp_path):
    text = (LOOP_ROOT / "designs" / "sky130.loop.toml").read_text()
    start = text.index("points = [", text.index("[tt]"))
    end = text.index("]]", start) + 2
    (tmp_path / "designs").mkdir()
    (tmp_path / "designs" / "sky130.loop.toml").write_text(text[:start] + "points = []" + text[end:])
    with pytest.raises(BenchError, match="rows of temperature, supply"):
        bench.load_loop("sky130", "tt", tmp_path)


def test_a_point_listed_twice_fails(tmp_path):
    root = loop_variant(tmp_path, "[0, 1.2, 2.000, 2.4000, 0.2000]", "[27, 1.2, 2.000, 2.4000, 0.2000]")
    with pytest.raises(BenchError, match="listed twice"):
        bench.load_loop("sky130", "tt", root)


@pytest.mark.parametrize("row", ["[27, 1.2, 0.000, 2.6700, 0.2000]", "[27, 1.2, -2.000, 2.6700, 0.2000]",
                                 "[27, 1.2, 2.000, 2.6700, 0.0000]", "[27, 1.2, 2.000, 2.6700, -0.1]"])
def test_non_positive_tau_or_start_fails(tmp_path, row):
    root = loop_variant(tmp_path, "[27, 1.2, 2.000, 2.6700, 0.2000]", row)
    with pytest.raises(BenchError, match="must be positive"):
        bench.load_loop("sky130", "tt", root)


@pytest.mark.parametrize("key", ["start_mv", "hold_mv"])
def test_non_positive_hold_start_fails(tmp_path, key):
    text = (LOOP_ROOT / "designs" / "sky130.loop.toml").read_text()
    line = re.search(rf"^{key} = .*$", text, re.M)[0]
    root = loop_variant(tmp_path, line, f"{key} = 0.0000")
    with pytest.raises(BenchError, match="must be positive"):
        bench.load_loop("sky130", "tt", root)


# Environment and decks

def environment(tmp_path, **changes):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27",
           "SIGNOFF_VDD": "1.2"}
    env.update(changes)
    return env


def test_environment_is_read(tmp_path):
    run = bench.environment(environment(tmp_path))
    assert run["corner"] == "tt" and run["temp"] == 27.0 and run["vdd"] == 1.2
    assert run["form"] == "short" and run["sample"] is False


@pytest.mark.parametrize("key", bench.ENVIRONMENT)
def test_missing_environment_fails(tmp_path, key):
    env = environment(tmp_path)
    del env[key]
    with pytest.raises(BenchError, match=key):
        bench.environment(env)


def test_missing_netlist_fails(tmp_path):
    env = environment(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    with pytest.raises(BenchError, match="does not exist"):
        bench.environment(env)


def test_garbled_supply_fails(tmp_path):
    with pytest.raises(BenchError, match="unreadable"):
        bench.environment(environment(tmp_path, SIGNOFF_VDD="one volt"))


@pytest.mark.parametrize("form", ["short", "long"])
def test_bench_form_is_read(tmp_path, form):
    assert bench.environment(environment(tmp_path, GIMLET_BENCH_FORM=form))["form"] == form


def test_empty_bench_form_is_the_short_form(tmp_path):
    assert bench.environment(environment(tmp_path, GIMLET_BENCH_FORM=""))["form"] == "short"


@pytest.mark.parametrize("form", ["Long", "medium", "long "])
def test_garbled_bench_form_fails(tmp_path, form):
    with pytest.raises(BenchError, match="GIMLET_BENCH_FORM"):
        bench.environment(environment(tmp_path, GIMLET_BENCH_FORM=form))


@pytest.mark.parametrize("seed, sample", [("", False), ("30001", True)])
def test_seed_makes_a_sample(tmp_path, seed, sample):
    assert bench.environment(environment(tmp_path, SIGNOFF_SEED=seed))["sample"] is sample


def test_deck_keeps_the_title_line_first():
    text = bench.deck_text("* title\nvsup VDD 0 1\n", "/h.spice", "/c.spice", ".param a = 1")
    assert text.splitlines()[:4] == ["* title", ".include /h.spice", ".include /c.spice", ".param a = 1"]


def test_deck_without_title_fails():
    with pytest.raises(BenchError, match="title line"):
        bench.deck_text("vsup VDD 0 1\n", "/h.spice", "/c.spice", "")


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(BenchError, match="no bench 'ripple'"):
        bench.run("ripple", "sky130", environment(tmp_path))


def settle_deck():
    return (designs.ROOT / "benches" / "settle.sp").read_text()


def test_committed_settle_deck_starts_every_node_the_bench_writes():
    text = settle_deck()
    assert text.startswith("* vref_top")
    starts = "\n".join(line for line in text.splitlines() if line.lower().startswith(".ic"))
    assert set(re.findall(r"\{ic_(\w+)\}", starts)) == set(bench.START_NODES)
    # every predicted node is the start of some node
    assert set(bench.START_NODES.values()) == set(bench.OP_PARAMS)


def test_committed_settle_deck_and_its_parameters_match():
    text = settle_deck()
    params = bench.clocked_params(op_design(), "tt", 27.0, 1.2, 18, 118, True, 0.0)
    read = {name for source in (text, "\n".join(line for line in params.splitlines() if "ic_" in line))
            for expression in re.findall(r"\{([^}]*)\}", source) for name in re.findall(r"[a-z_]\w*", expression)}
    own = set(re.findall(r"^\.param (\w+)", text, re.M))
    written = set(params_of(params))
    # vdd comes from signoff's header; ictemp is read by the op_* expressions
    assert read <= written | own | {"vdd"}
    assert written - {"ictemp"} <= read


# Figures printed by ngspice

def test_figures_are_parsed():
    text = "noise\nvref_v = 0.623\ndrift_uv = 14.1\ntime points: 3000\n"
    assert bench.figures_of(text) == {"vref_v": 0.623, "drift_uv": 14.1}


@pytest.mark.parametrize("line", ["vref_v = zero", "vref_v = nan", "drift_uv = inf"])
def test_garbled_figure_fails(line):
    with pytest.raises(BenchError):
        bench.figures_of(line + "\n")


# Loop decay

def means_with(ratio, count=22, amplitude=5e-4, alternating=0.0):
    index = np.arange(count)
    return 0.623 - amplitude * ratio ** index + alternating * (-0.5) ** index


@pytest.mark.parametrize("ratio", [0.5, 0.69, 0.8])
def test_decay_gives_the_time_constant_back(ratio):
    assert bench.decay_periods(means_with(ratio)) == pytest.approx(-1 / math.log(ratio), rel=1e-6)


def test_decay_sees_through_an_alternating_mode():
    means = means_with(0.73, amplitude=3e-3, alternating=1e-3)
    assert bench.decay_periods(means) == pytest.approx(-1 / math.log(0.73), rel=0.05)


def test_settled_run_has_no_decay_to_read():
    with pytest.raises(BenchError, match="no decay to read"):
        bench.decay_periods(np.full(22, 0.623))


def test_growing_run_fails():
    with pytest.raises(BenchError, match="do not decay"):
        bench.decay_periods(means_with(1.2, amplitude=1e-5))


# Period means and the start check

def test_period_means_from_the_wave():
    time = np.linspace(0.0, 6 * PERIOD, 601)
    values = 0.6 + 1e-3 * np.floor(time / PERIOD) + 2e-4 * np.sin(2 * np.pi * time / PERIOD)
    means = bench.period_means(time, values, PERIOD, 6)
    assert means == pytest.approx(0.6 + 1e-3 * np.arange(6), abs=2e-5)


def test_period_means_beyond_the_wave_fail():
    time = np.linspace(0.0, 6 * PERIOD, 601)
    with pytest.raises(BenchError, match="not inside the record"):
        bench.period_means(time, np.full_like(time, 0.6), PERIOD, 7)


def start_means(second, third=0.0, first=5e-3):
    means = np.full(18, 0.62)
    means[0] += first
    means[1] += second
    means[2] += third
    return means


@pytest.mark.parametrize("sign", [1, -1])
def test_start_residual_is_the_second_period_in_both_signs(sign):
    assert bench.start_residual(start_means(sign * 0.4e-3)) == pytest.approx(0.4e-3)


def test_start_residual_reads_the_second_period():
    # the first holds the integrator's kick, and the third is past the point read
    assert bench.start_residual(start_means(0.0, third=5e-3, first=50e-3)) == 0.0


# Clocked figures from made-up waves

def clocked_result(vref, periods, after=0, **columns):
    """A clocked run of periods settle periods and after more, from functions of time, and its period means."""
    time = np.linspace(0.0, (periods + after) * PERIOD, (periods + after) * 100 + 1)
    wave = {"time": time, "vref": vref(time)}
    defaults = {"vdd": 1.2, "idd": -2e-6, "d1": 0.9, "d2": 0.9, "v1": 0.3, "s2": 0.35,
                **{node: 0.5 for node in bench.CLOCKED_WAVES[7:]}}
    for name, value in {**defaults, **columns}.items():
        wave[name] = value(time) if callable(value) else np.full_like(time, value)
    return {"wave": wave, "means": bench.period_means(time, wave["vref"], PERIOD, periods),
            "periods": periods, "period": PERIOD, "predicted": 0.6195}


def decaying(ratio, amplitude=1e-3):
    return lambda time: 0.62 - amplitude * ratio ** (time / PERIOD)


def test_settled_figures_over_the_drift_span():
    # a ramp of 10 uV a period
    result = clocked_result(lambda time: 0.62 + 10e-6 * time / PERIOD, 20)
    figures = bench.settled_figures(result)
    assert figures["vref_v"] == pytest.approx(0.62 + 195e-6, abs=1e-12)
    assert figures["drift_uv"] == pytest.approx(bench.DRIFT_SPAN * 10.0, rel=1e-6)


def test_settle_figures_of_a_decaying_run():
    result = clocked_result(decaying(0.7), 20, d1=0.95, d2=0.9, v1=0.3, s2=0.35)
    figures = bench.settle_figures(result)
    assert figures["decay_periods"] == pytest.approx(-1 / math.log(0.7), rel=1e-4)
    assert figures["landing_mv"] == pytest.approx((figures["vref_v"] - 0.6195) * 1e3)
    assert figures["casc_vds_mv"] == pytest.approx(250.0)
    assert figures["input_vds_mv"] == pytest.approx(550.0)
    assert "end_vref_v" not in figures


def test_settle_prints_the_start_and_whether_the_run_was_extended():
    result = clocked_result(decaying(0.7), 20)
    figures = bench.settle_figures({**result, "extended": True})
    assert figures["extended"] == 1.0
    assert figures["start_mv"] == pytest.approx(abs(result["means"][1] - result["means"][-1]) * 1e3)


@pytest.mark.parametrize("columns", [{"d1": 1.05, "d2": 0.9}, {"d1": 0.9, "d2": 1.05}])
def test_headroom_picks_the_least_cascode_drop_in_both_orders(columns):
    figures = bench.headroom(clocked_result(lambda time: np.full_like(time, 0.62), 20, **columns))
    assert figures["casc_vds_mv"] == pytest.approx(150.0)


@pytest.mark.parametrize("columns", [{"v1": 0.5}, {"s2": 0.5}])
def test_headroom_picks_the_least_input_drop_in_both_orders(columns):
    figures = bench.headroom(clocked_result(lambda time: np.full_like(time, 0.62), 20, **columns))
    assert figures["input_vds_mv"] == pytest.approx(400.0)


def test_headroom_is_read_at_the_end_of_the_settle_periods():
    # the wave runs on 100 periods into the sine, where the drains move
    result = clocked_result(lambda time: np.where(time > 20 * PERIOD, 0.7, 0.62), 20, after=100,
                            d1=lambda time: np.where(time > 20 * PERIOD, 1.15, 0.9))
    figures = bench.headroom(result)
    assert figures["casc_vds_mv"] == pytest.approx(300.0)
    assert figures["end_vref_v"] == pytest.approx(0.62)


def test_supply_figures_over_the_last_four_settle_periods():
    # the current falls by 0.05 uA a period, and jumps half a period into the sine
    idd = lambda time: np.where(time > 20.5 * PERIOD, -9e-6, -(1e-6 + 0.05e-6 * time / PERIOD))
    vref = lambda time: 0.62 + 10e-6 * time / PERIOD
    figures = bench.supply_figures(clocked_result(vref, 20, after=100, idd=idd))
    assert figures["idd_ua"] == pytest.approx(1.0 + 0.05 * 18, rel=1e-9)
    # across the four periods that the current is averaged over: three steps of 10 uV
    assert figures["drift_uv"] == pytest.approx(30.0, rel=1e-6)


def temp_values(rising):
    vrefs = [0.600, 0.601, 0.602, 0.603, 0.610]
    return dict(zip(bench.TEMP_POINTS, vrefs if rising else vrefs[::-1]))


@pytest.mark.parametrize("rising", [True, False])
def test_temp_figures_pick_the_extremes_in_both_orders(rising):
    values = temp_values(rising)
    figures = bench.temp_figures(values, [3.0, 1.0, 2.0, 9.0, 4.0][:: 1 if rising else -1])
    assert figures["tc_ppm"] == pytest.approx(0.010 / (values[27.0] * bench.TEMP_SPAN_C) * 1e6)
    assert figures["drift_uv"] == 9.0
    assert figures["vref_m20_v"] == values[-20.0] and figures["vref_85_v"] == values[85.0]


def test_temp_figures_with_the_extreme_inside_the_range():
    values = dict(zip(bench.TEMP_POINTS, [0.600, 0.605, 0.602, 0.601, 0.603]))
    figures = bench.temp_figures(values, [1.0] * 5)
    assert figures["tc_ppm"] == pytest.approx(0.005 / (0.602 * bench.TEMP_SPAN_C) * 1e6)


# PSRR from the waves

SETTLE = 12
CYCLES = round(bench.SINE_CYCLES / bench.SINE_HZ / PERIOD)


def ripple(time):
    """A clock ripple, periodic in the clock period, continuous and kinked."""
    phase = np.mod(time / PERIOD, 1.0)
    return 0.8e-3 * np.abs(phase - 0.5) + 0.1e-3 * np.sin(6 * np.pi * phase)


def sine(time):
    start = SETTLE * PERIOD
    return np.where(time >= start, np.sin(2 * np.pi * bench.SINE_HZ * (time - start)), 0.0)


def uneven_time(stop, seed=5):
    """Steps from 0.2 to 1.8 times their mean, as ngspice's own are uneven."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, round(stop / PERIOD) * 60) * PERIOD / 60
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def psrr_result(amplitude, after=CYCLES):
    time = uneven_time((SETTLE + after) * PERIOD)
    wave = {"time": time, "vref": 0.62 + ripple(time) + amplitude * sine(time),
            "vdd": 1.2 + bench.SINE_VPK * sine(time)}
    return {"wave": wave, "period": PERIOD, "periods": SETTLE}


# On the uneven steps the ripple leaves about 0.2 dB at 80 dB without the folded twin
@pytest.mark.parametrize("amplitude, expected", [(0.1e-3, 40.0), (0.05e-3, 46.02), (1e-6, 80.0)])
def test_psrr_of_the_short_form_against_the_folded_twin(amplitude, expected):
    figures = bench.psrr_from(psrr_result(amplitude))
    assert figures["psrr_db"] == pytest.approx(expected, abs=0.05)
    assert figures["vdd_1k_mv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["vref_1k_uv"] == pytest.approx(amplitude * 1e6, rel=6e-3)


def quiet_wave(drift, end_shift=0.0, count=9001):
    stop = (SETTLE + CYCLES) * PERIOD
    time = np.linspace(0.0, stop + end_shift, count)
    return {"time": time, "vref": 0.62 + 0.4e-3 * np.sin(2 * np.pi * time / PERIOD) + drift * time / stop}


def long_result(amplitude, drift):
    stop = (SETTLE + CYCLES) * PERIOD
    vref = lambda time: 0.62 + 0.4e-3 * np.sin(2 * np.pi * time / PERIOD) + drift * time / stop + amplitude * sine(time)
    return clocked_result(vref, SETTLE, after=CYCLES, vdd=lambda time: 1.2 + bench.SINE_VPK * sine(time))


@pytest.mark.parametrize("amplitude, expected", [(0.1e-3, 40.0), (0.05e-3, 46.02)])
def test_psrr_of_the_long_form_against_its_quiet_run(amplitude, expected):
    # the drift of 0.3 mV over the run reads as about 85 uV at 1 kHz, so 40 dB would read 57 dB without the quiet run
    figures = bench.psrr_from(long_result(amplitude, 0.3e-3), quiet_wave(0.3e-3))
    assert figures["psrr_db"] == pytest.approx(expected, abs=0.05)
    assert figures["vdd_1k_mv"] == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("end_shift", [1e-6, -1e-6])
def test_psrr_runs_that_end_apart_fail(end_shift):
    with pytest.raises(BenchError, match="different times"):
        bench.psrr_from(long_result(0.1e-3, 0.3e-3), quiet_wave(0.3e-3, end_shift))


def test_psrr_of_a_run_without_the_sine_period_fails():
    # a run planned without the sine stops at the end of its settle periods
    with pytest.raises(BenchError, match="the psrr run: .*not inside the record"):
        bench.psrr_from(psrr_result(0.1e-3, after=0))


def test_psrr_of_a_run_whose_sine_was_off_fails():
    result = clocked_result(lambda time: 0.62 + 0.4e-3 * np.sin(2 * np.pi * time / PERIOD), SETTLE, after=CYCLES)
    with pytest.raises(BenchError, match="not the 10 mV sine"):
        bench.psrr_from(result)


# Shared clocked runs

HEADER = """* tt
.lib "/pdk/sky130.lib.spice" tt
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.2
.param vdd_lo=1.0
"""


def test_header_drops_its_comments_and_takes_the_run_temperature():
    text = bench.normal_header(HEADER, -20.0)
    assert text.splitlines() == ['.lib "/pdk/sky130.lib.spice" tt', ".option seed=1 reltol=1e-4",
                                 ".param vdd=1.2", ".param vdd_lo=1.0", ".temp -20"]


def test_headers_apart_only_in_comments_and_temperature_match():
    other = "* tt vdd=1.2\n\n" + HEADER.replace(".temp 27", "* from the corner\n.TEMP 85")
    assert bench.normal_header(other, 27.0) == bench.normal_header(HEADER, 27.0)
    assert bench.normal_header(other, 27.0) != bench.normal_header(HEADER, 50.0)


@pytest.mark.parametrize("text", [HEADER.replace(".temp 27\n", ""), HEADER + ".temp 85\n"])
def test_header_without_one_temperature_fails(text):
    with pytest.raises(BenchError, match=r"temperature once with \.temp"):
        bench.normal_header(text, 27.0)


def test_shared_folder_sits_beside_spec(tmp_path):
    assert bench.shared_folder(tmp_path / "out" / "spec" / "settle" / "tt") == tmp_path / "out" / "shared_runs"


@pytest.mark.parametrize("parts", [("out", "settle", "tt"), ("out", "spec", "tt"),
                                   ("out", "spec", "settle", "tt", "extra"), ("spec",)])
def test_shared_folder_outside_the_layout_fails(tmp_path, parts):
    with pytest.raises(BenchError, match="spec/BENCH/RUN"):
        bench.shared_folder(tmp_path.joinpath(*parts))


class FakeSpice:
    """Stands in for ngspice: writes a wave of the run's length that settles from kick volts with ratio."""

    def __init__(self, points_per_period=100, printed="", fail=False, kick=0.0, ratio=0.7):
        self.folders = []
        self.points_per_period = points_per_period
        self.printed = printed
        self.fail = fail
        self.kick = kick
        self.ratio = ratio

    def __call__(self, deck, folder, name, kit=None, raws=None):
        self.folders.append(Path(folder))
        if self.fail:
            raise spice.SpiceError("ngspice failed")
        params = params_of(deck)
        stop = float(params["run_stop"])
        # a run that goes on from a state starts where the last one ended
        kick = 0.0 if "{" not in params["ic_vref"] else self.kick
        time = np.linspace(0.0, stop, round(stop / PERIOD) * self.points_per_period + 1)
        values = [0.62, 1.2, -2e-6, 0.9, 0.9, 0.3, 0.35] + [0.5] * (len(bench.CLOCKED_WAVES) - 7)
        rows = []
        for t in time:
            values[0] = 0.62 + kick * self.ratio ** (t / PERIOD)
            rows.append(" ".join(f"{t:.12g} {value:.12g}" for value in values))
        Path(folder, "wave.txt").write_text("\n".join(rows) + "\n")
        Path(folder, f"{name}.log").write_text(self.printed)
        return []


def shared_run(tmp_path, bench_name="settle", header=HEADER):
    folder = tmp_path / "out" / "spec" / bench_name / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(".subckt vref_top VDD VSS CLK VREF\n.ends\n")
    return {"dir": folder, "header": folder / "header.spice", "netlist": folder / "cells.spice", "corner": "tt"}


def test_benches_of_one_signoff_run_share_a_clocked_run(tmp_path, monkeypatch):
    fake = FakeSpice()
    monkeypatch.setattr(bench.spice, "run", fake)
    first, _ = bench.clocked_run("sky130", op_design(), shared_run(tmp_path), 27.0, 1.2, 18, 118, True, 0.0)
    again, seconds = bench.clocked_run("sky130", op_design(), shared_run(tmp_path, "psrr", "* tt\n\n" + HEADER),
                                       27.0, 1.2, 18, 118, True, 0.0)
    assert len(fake.folders) == 1 and seconds == 0.0
    assert fake.folders[0].parent == tmp_path / "out" / "shared_runs"
    assert np.array_equal(first["time"], again["time"])
    assert (fake.folders[0] / "header.spice").read_text().endswith(".temp 27\n")


@pytest.mark.parametrize("change", [{"temp": 50.0}, {"sine": False}, {"landing": 1e-3}, {"header": "vdd=1.0"}])
def test_a_clocked_run_of_another_deck_is_not_shared(tmp_path, monkeypatch, change):
    fake = FakeSpice()
    monkeypatch.setattr(bench.spice, "run", fake)
    bench.clocked_run("sky130", op_design(), shared_run(tmp_path), 27.0, 1.2, 18, 118, True, 0.0)
    plan = {"temp": 27.0, "sine": True, "landing": 0.0, **change}
    header = HEADER.replace("vdd=1.2", change["header"]) if "header" in change else HEADER
    bench.clocked_run("sky130", op_design(), shared_run(tmp_path, "temp", header), plan["temp"], 1.2, 18, 118,
                      plan["sine"], plan["landing"])
    assert len(fake.folders) == 2 and fake.folders[0] != fake.folders[1]


def test_a_failed_clocked_run_fails_and_is_run_again(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.spice, "run", FakeSpice(fail=True))
    with pytest.raises(BenchError, match="ngspice failed"):
        bench.clocked_run("sky130", op_design(), shared_run(tmp_path), 27.0, 1.2, 18, 18, False, 0.0)
    fake = FakeSpice()
    monkeypatch.setattr(bench.spice, "run", fake)
    bench.clocked_run("sky130", op_design(), shared_run(tmp_path, "psrr"), 27.0, 1.2, 18, 18, False, 0.0)
    assert len(fake.folders) == 1


def test_a_clocked_run_over_its_time_points_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.spice, "run", FakeSpice(points_per_period=bench.POINTS_PER_PERIOD + 1))
    with pytest.raises(BenchError, match="time points"):
        bench.clocked_run("sky130", op_design(), shared_run(tmp_path), 27.0, 1.2, 18, 18, False, 0.0)


def plan_run(**changes):
    return {"corner": "tt", "form": "short", "sample": False, "corner_temp": 27.0, "corner_vdd": 1.2, **changes}


@pytest.mark.parametrize("bench_name", ["settle", "psrr"])
def test_the_corner_own_point_runs_on_into_the_sine(bench_name):
    assert bench.point_plan(op_design(), plan_run(), good_loop(), 27.0, 1.2, bench_name) == (14, 114, True)


@pytest.mark.parametrize("bench_name", ["supply", "temp"])
def test_the_temp_and_supply_benches_stop_before_the_sine(bench_name):
    assert bench.point_plan(op_design(), plan_run(), good_loop(), 27.0, 1.2, bench_name) == (14, 14, False)


@pytest.mark.parametrize("changes, temp, vdd", [({"sample": True}, 27.0, 1.2), ({}, 50.0, 1.2), ({}, 27.0, 1.0),
                                                ({"corner_temp": -20.0, "corner_vdd": 1.0}, 27.0, 1.2)])
def test_a_sample_or_another_point_stops_before_the_sine(changes, temp, vdd):
    periods, total, sine = bench.point_plan(op_design(), plan_run(**changes), good_loop(), temp, vdd, "settle")
    assert total == periods and not sine


@pytest.mark.parametrize("changes", [{}, {"form": "long"}, {"sample": True}])
def test_the_quiet_twin_never_has_the_sine(changes):
    periods, total, sine = bench.point_plan(op_design(), plan_run(**changes), good_loop(), 27.0, 1.2, "quiet")
    assert total == periods + 100 and not sine


def test_long_form_plan_runs_the_settle_periods():
    assert bench.point_plan(op_design(), plan_run(form="long"), None, 27.0, 1.2, "psrr") == (22, 122, True)


def test_landing_of_the_long_form_is_zero():
    assert bench.landing_of(plan_run(form="long"), None, 0.0, 1.4) == 0.0
    assert bench.landing_of(plan_run(), good_loop(), 0.0, 1.2) == pytest.approx(2.4e-3)


@pytest.mark.parametrize("corner, temp, vdd", [("tt", 27.0, 1.2), ("ss_cold", -20.0, 1.0), ("ff_hot", 85.0, 1.8)])
def test_corner_point_from_the_limits_file(corner, temp, vdd):
    assert bench.corner_point("sky130", corner) == {"corner_temp": temp, "corner_vdd": vdd}


def test_corner_point_of_a_missing_corner_fails():
    with pytest.raises(BenchError, match="vref_sky130.limits.toml gives no supply and temperature for corner 'sf'"):
        bench.corner_point("sky130", "sf")


def test_corner_point_without_a_limits_file_fails():
    with pytest.raises(BenchError, match="vref_nokit.limits.toml"):
        bench.corner_point("nokit", "tt")


def test_corner_point_without_a_supply_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "vref_sky130.limits.toml").write_text('[[corner]]\nname = "tt"\ntemp = 27\n')
    with pytest.raises(BenchError, match="corner 'tt'"):
        bench.corner_point("sky130", "tt", tmp_path)


# Ramped benches

def ramped_design(corner="tt"):
    return {**op_design(corner), "startup": {"ramp_us": 20, "start_periods": 10}}


RUN = {"corner": "tt", "temp": 27.0, "vdd": 1.2, "vdd_lo": 1.0, "vdd_nom": 1.2, "vdd_hi": 1.8, "form": "long",
       "sample": False}


def test_line_holds_at_five_rising_supplies():
    plan, points = bench.holds(ramped_design(), RUN, "line")
    assert [level for level, _ in plan] == pytest.approx([1.0, 1.2, 1.4, 1.6, 1.8])
    assert points[0] == (0.0, 0.0) and points[1] == (pytest.approx(20e-6), 1.0)
    assert plan[0][1] == pytest.approx(20e-6 + (10 + 22) * 10e-6)
    ends = [end for _, end in plan]
    assert all(later - earlier == pytest.approx(23 * 10e-6) for earlier, later in zip(ends, ends[1:]))


def test_short_form_holds_from_the_loop_table():
    plan, _ = bench.holds(ramped_design(), {**RUN, "form": "short"}, "line", good_loop())
    assert plan[0][1] == pytest.approx(20e-6 + (10 + 20) * 10e-6)
    ends = [end for _, end in plan]
    steps = [later - earlier for earlier, later in zip(ends, ends[1:])]
    assert steps == pytest.approx([(1 + count) * 10e-6 for count in (17, 20, 20, 20)])


def test_release_lets_go_after_the_supply_has_settled():
    plan, points = bench.holds(ramped_design(), RUN, "release")
    assert plan == [(1.0, pytest.approx(20e-6 + (3 + 10 + 22) * 10e-6))]
    params = params_of(bench.ramped_params(ramped_design(), RUN, "release", None))
    assert float(params["hold_end"]) == pytest.approx(5e-05)
    assert float(params["run_stop"]) == pytest.approx(plan[-1][1])


def test_startup_ramps_to_the_corner_supply():
    plan, _ = bench.holds(ramped_design(), {**RUN, "vdd": 1.8}, "startup")
    assert [level for level, _ in plan] == [1.8]


def test_ramped_bench_without_the_corner_supplies_fails():
    run = {key: value for key, value in RUN.items() if key != "vdd_hi"}
    with pytest.raises(BenchError, match="vdd_hi"):
        bench.holds(ramped_design(), run, "line")


def test_design_without_the_startup_timing_fails():
    with pytest.raises(BenchError, match="ramp or start length"):
        bench.holds(op_design(), RUN, "line")


def write_wave(path, time, *columns):
    path.write_text("\n".join(" ".join(f"{t:.12g} {value:.12g}" for value in row)
                              for t, row in zip(time, zip(*columns))) + "\n")


def line_wave(tmp_path, levels, offsets=None):
    """A line run whose VREF sits at one value a hold, offset over the first 2.5 periods of each hold."""
    plan, _ = bench.holds(ramped_design(), RUN, "line")
    time = np.linspace(0.0, plan[-1][1], 16001)
    vref = np.zeros_like(time)
    vdd = np.zeros_like(time)
    offsets = offsets or [0.0] * len(plan)
    begins = [20e-6 + 10 * PERIOD] + [end + PERIOD for _, end in plan[:-1]]
    # each hold's value runs on into the ramp to the next, so no window straddles a step
    start = -1.0
    for (level, end), begin, value, offset in zip(plan, begins, levels, offsets):
        later = time > start
        vref[later] = value
        vdd[later] = level
        vref[later & (time >= begin) & (time < begin + 2.5 * PERIOD)] += offset
        start = end + 5e-6
    write_wave(tmp_path / "wave.txt", time, vref, vdd)


def test_line_figures_from_the_settled_holds(tmp_path):
    predicted = bench.predicted_vref(ramped_design(), "tt", 27.0, 1.2)
    levels = [predicted + offset for offset in (0.0, 0.001, 0.0005, -0.0005, 0.002)]
    line_wave(tmp_path, levels)
    figures = bench.ramped_figures("line", ramped_design(), RUN, tmp_path)
    assert figures["vref_dev_pct"] == pytest.approx(100 * 0.001 / levels[1], rel=1e-6)
    assert figures["line_mv_per_v"] == pytest.approx(2.5 / 0.8, rel=1e-6)
    assert figures["drift_uv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["start_mv"] == pytest.approx(0.0, abs=1e-9) and figures["hold_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("offsets, hold", [([3e-3, 0.8e-3, 0.2e-3, -0.1e-3, 0.3e-3], 0.8),
                                           ([3e-3, 0.3e-3, -0.1e-3, 0.2e-3, -0.8e-3], 0.8)])
def test_line_run_prints_the_hold_starts_in_both_orders(tmp_path, offsets, hold):
    predicted = bench.predicted_vref(ramped_design(), "tt", 27.0, 1.2)
    line_wave(tmp_path, [predicted] * 5, offsets)
    figures = bench.ramped_figures("line", ramped_design(), RUN, tmp_path)
    assert figures["start_mv"] == pytest.approx(3.0, rel=1e-6)
    assert figures["hold_mv"] == pytest.approx(hold, rel=1e-6)


@pytest.mark.parametrize("stuck", [0.05, 0.4])
def test_line_level_of_a_stuck_reference_is_far_over_one_percent(tmp_path, stuck):
    line_wave(tmp_path, [stuck] * 5)
    assert bench.ramped_figures("line", ramped_design(), RUN, tmp_path)["level_pct"] > 30


def test_line_level_picks_the_worst_hold_in_both_orders(tmp_path):
    vdds = [1.0, 1.2, 1.4, 1.6, 1.8]
    predicted = [bench.predicted_vref(ramped_design(), "tt", 27.0, vdd) for vdd in vdds]
    for worst in (0, 4):
        levels = list(predicted)
        levels[worst] *= 1.02
        line_wave(tmp_path, levels)
        assert bench.ramped_figures("line", ramped_design(), RUN, tmp_path)["level_pct"] == pytest.approx(2.0, rel=1e-3)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(BenchError, match="no waveform file"):
        bench.ramped_figures("line", ramped_design(), RUN, tmp_path)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("0 0.6 0 1.0\n1e-6 x 1e-6 1.0\n")
    with pytest.raises(BenchError, match="line 2"):
        bench.ramped_figures("startup", ramped_design(), RUN, tmp_path)


def test_startup_time_from_the_ramp(tmp_path):
    plan, _ = bench.holds(ramped_design(), RUN, "startup")
    time = np.linspace(0.0, plan[-1][1], 8001)
    vref = np.where(time < 100e-6, 0.3, 0.62)
    write_wave(tmp_path / "wave.txt", time, vref, np.full_like(time, 1.2))
    figures = bench.ramped_figures("startup", ramped_design(), RUN, tmp_path)
    assert figures["t_start_us"] == pytest.approx(100.0, abs=0.05)
    assert figures["vref_v"] == pytest.approx(0.62)


def test_release_that_never_settles_still_prints_its_level(tmp_path):
    plan, _ = bench.holds(ramped_design(), RUN, "release")
    time = np.linspace(0.0, plan[-1][1], 8001)
    vref = 0.44 + 0.05 * np.sin(2 * np.pi * time / 37e-6)
    write_wave(tmp_path / "wave.txt", time, vref, np.full_like(time, 1.0))
    figures = bench.ramped_figures("release", ramped_design(), RUN, tmp_path)
    assert figures["level_pct"] > 20 and "t_start_us" not in figures


def test_startup_that_never_settles_fails(tmp_path):
    plan, _ = bench.holds(ramped_design(), RUN, "startup")
    time = np.linspace(0.0, plan[-1][1], 8001)
    vref = 0.44 + 0.05 * np.sin(2 * np.pi * time / 37e-6)
    write_wave(tmp_path / "wave.txt", time, vref, np.full_like(time, 1.2))
    with pytest.raises(BenchError, match="outside"):
        bench.ramped_figures("startup", ramped_design(), RUN, tmp_path)


def test_run_over_its_time_points_fails(tmp_path):
    plan, _ = bench.holds(ramped_design(), RUN, "startup")
    count = bench.POINTS_PER_PERIOD * round(plan[-1][1] / 10e-6) + 10
    time = np.linspace(0.0, plan[-1][1], count)
    write_wave(tmp_path / "wave.txt", time, np.full_like(time, 0.62), np.full_like(time, 1.2))
    with pytest.raises(BenchError, match="time points"):
        bench.ramped_figures("startup", ramped_design(), RUN, tmp_path)


def test_netlists_that_differ_in_their_comments_only_share_a_run(tmp_path, monkeypatch):
    fake = FakeSpice()
    monkeypatch.setattr(bench.spice, "run", fake)
    for name in ("settle", "supply"):
        run = shared_run(tmp_path, name)
        run["netlist"].write_text(f"* The cells of bench {name}\n.subckt vref_top VDD VSS CLK VREF\n.ends\n")
        bench.clocked_run("sky130", op_design(), run, 27.0, 1.2, 18, 118, True, 0.0)
    assert len(fake.folders) == 1
    assert "bench" not in (fake.folders[0] / "cells.spice").read_text()


def loop_run(tmp_path, **changes):
    run = shared_run(tmp_path)
    run.update({"form": "short", "sample": False, "corner_temp": 27.0, "corner_vdd": 1.2, **changes})
    return run


@pytest.mark.parametrize("kick, extended", [(0.25e-3, False), (5e-3, True)])
def test_a_short_run_that_starts_too_far_out_runs_again_at_the_long_length(tmp_path, monkeypatch, kick, extended):
    fake = FakeSpice(kick=kick / 0.7)
    monkeypatch.setattr(bench.spice, "run", fake)
    result, _ = bench.clocked("sky130", op_design(), loop_run(tmp_path), good_loop(), 50.0, 1.2, root=LOOP_ROOT.parent.parent.parent)
    assert result["extended"] == extended
    # an extended run goes on from the first run's end, where 1.5 times the residual left is under the 0.1 mV
    # floor: 5 + ceil(2.0 ln 20) = 11
    assert result["periods"] == (11 if extended else 14) and len(fake.folders) == (2 if extended else 1)
    assert bench.start_residual(result["means"]) < 1e-6 or not extended


def test_a_run_that_never_settles_fails_after_its_continuations(tmp_path, monkeypatch):
    class Stubborn(FakeSpice):
        def __call__(self, deck, folder, name, kit=None, raws=None):
            return super().__call__(deck.replace(".param ic_vref = ", ".param ic_vref = {"), folder, name, kit, raws)

    monkeypatch.setattr(bench.spice, "run", Stubborn(kick=5e-3 / 0.7))
    with pytest.raises(BenchError, match="after 3 continuations"):
        bench.clocked("sky130", op_design(), loop_run(tmp_path), good_loop(), 50.0, 1.2, root=LOOP_ROOT.parent.parent.parent)


def test_the_state_of_a_run_holds_every_start_node():
    result = clocked_result(lambda time: 0.62 + 0 * time, 20, zf=lambda time: 0.5 + time)
    state = bench.state_at(result["wave"], 10 * PERIOD)
    assert set(state) == set(bench.START_NODES) and state["zf"] == pytest.approx(0.5 + 10 * PERIOD)
    lines = bench.start_params(state)
    assert ".param ic_zf = 0.5001" in lines
    del state["csl"]
    with pytest.raises(BenchError, match="without csl"):
        bench.start_params(state)


@pytest.mark.parametrize("ratio", [0.5, 0.8])
def test_the_residual_left_follows_from_the_last_change(ratio):
    tau = -1 / math.log(ratio)
    means = 0.62 + 1e-3 * ratio ** np.arange(20)
    assert bench.remaining(means, tau) == pytest.approx(1e-3 * ratio ** 19, rel=1e-9)


def test_the_long_form_never_goes_on_and_needs_no_loop_table(tmp_path, monkeypatch):
    fake = FakeSpice(kick=5e-3 / 0.7)
    monkeypatch.setattr(bench.spice, "run", fake)
    run = loop_run(tmp_path, form="long")
    result, _ = bench.clocked("sky130", op_design(), run, None, 50.0, 1.2, root=LOOP_ROOT.parent.parent.parent)
    assert not result["extended"] and result["periods"] == 22 and len(fake.folders) == 1


def test_a_run_that_went_on_prints_the_start_of_its_first_run(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.spice, "run", FakeSpice(kick=5e-3 / 0.7))
    result, _ = bench.clocked("sky130", op_design(), loop_run(tmp_path), good_loop(), 50.0, 1.2,
                              root=LOOP_ROOT.parent.parent.parent)
    assert result["extended"] and bench.settle_figures(result)["start_mv"] > 1.0
