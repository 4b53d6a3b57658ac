import math
import re

import numpy as np
import pytest

from gimlet_vref import bench
from gimlet_vref import design as designs
from gimlet_vref.bench import BenchError

TEMPS = [-20.0, 0.0, 27.0, 50.0, 85.0]
VDDS = [1.0, 1.2, 1.8]


def op_design(corner="tt", shift=0.0):
    """A design whose predicted nodes are known functions of temperature and supply."""
    table = {"temps": TEMPS, "vdds": VDDS}
    for index, key in enumerate(bench.OP_PARAMS.values()):
        table[key] = [[0.1 * index + 1e-3 * temp + 0.01 * vdd + shift for vdd in VDDS] for temp in TEMPS]
    return {"kit": "sky130", "op": {corner: table},
            "clock": {"frequency_khz": 100, "duty_pct": 50, "duty_short_pct": 40},
            "integrator": {"settle_periods": 22}}


def evaluate(expression, temp):
    return eval(expression.replace("ictemp", f"({temp})"))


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
    with pytest.raises(BenchError, match="must rise"):
        bench.op_table(design, "tt")


@pytest.mark.parametrize("temp", [-20.5, 85.5])
def test_run_temperature_just_outside_fails(temp):
    run = {"corner": "tt", "vdd": 1.2, "temp": temp}
    with pytest.raises(BenchError, match="not at"):
        bench.params_text(op_design(), run, "settle")


# Clock and counts

def test_ss_cold_runs_at_the_short_duty():
    design = op_design()
    assert bench.clock(design, "ss_cold")["duty"] == pytest.approx(0.40)
    assert bench.clock(design, "tt")["duty"] == pytest.approx(0.50)
    assert bench.clock(design, "ff_hot")["duty"] == pytest.approx(0.50)


def test_params_state_the_counts():
    text = bench.params_text(op_design(), {"corner": "tt", "vdd": 1.2, "temp": 27.0}, "settle")
    params = dict(re.findall(r"^\.param (\w+) = (\S+)$", text, re.M))
    assert float(params["periods"]) == 22
    assert float(params["clk_period"]) == pytest.approx(1e-5)
    assert float(params["points_max"]) == 22 * bench.POINTS_PER_PERIOD
    assert float(params["clk_high"]) == pytest.approx(0.5e-5 - bench.CLOCK_EDGE_S)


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


def test_deck_keeps_the_title_line_first():
    text = bench.deck_text("* title\nvsup VDD 0 1\n", "/h.spice", "/c.spice", ".param a = 1")
    assert text.splitlines()[:4] == ["* title", ".include /h.spice", ".include /c.spice", ".param a = 1"]


def test_deck_without_title_fails():
    with pytest.raises(BenchError, match="title line"):
        bench.deck_text("vsup VDD 0 1\n", "/h.spice", "/c.spice", "")


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(BenchError, match="no bench 'ripple'"):
        bench.run("ripple", "sky130", environment(tmp_path))


def test_committed_decks_read_every_predicted_node():
    for name in ("settle", "temp", "supply"):
        text = (designs.ROOT / "benches" / f"{name}.sp").read_text()
        assert text.startswith("* vref_top")
        for param in bench.OP_PARAMS:
            if param != "op_v1":
                assert "{" + param + "}" in text, (name, param)


# Figures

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


def test_period_means_are_parsed_once():
    means = means_with(0.7)
    deviations = (means - means[-1]) * 1e6
    text = '"period means less the last, uV: ' + " ".join(f"{value:.6g}" for value in deviations) + '"\n'
    assert bench.period_means(text) == pytest.approx(means - means[-1], rel=1e-5, abs=1e-12)
    assert bench.period_means(text.replace('"', "")) == pytest.approx(means - means[-1], rel=1e-5, abs=1e-12)
    with pytest.raises(BenchError, match="2 lines"):
        bench.period_means(text + text)
    with pytest.raises(BenchError, match="unparsed"):
        bench.period_means("period means less the last, uV: -3.2 zero\n")
    with pytest.raises(BenchError, match="too few"):
        bench.period_means("period means less the last, uV: -3.2 0\n")


# Ramped benches and the psrr bench

def ramped_design(corner="tt"):
    return {**op_design(corner), "startup": {"ramp_us": 20, "start_periods": 10}}


RUN = {"corner": "tt", "temp": 27.0, "vdd": 1.2, "vdd_lo": 1.0, "vdd_nom": 1.2, "vdd_hi": 1.8}


def test_line_holds_at_five_rising_supplies():
    plan, points = bench.holds(ramped_design(), RUN, "line")
    assert [level for level, _ in plan] == pytest.approx([1.0, 1.2, 1.4, 1.6, 1.8])
    assert points[0] == (0.0, 0.0) and points[1] == (pytest.approx(20e-6), 1.0)
    assert plan[0][1] == pytest.approx(20e-6 + (10 + 22) * 10e-6)
    ends = [end for _, end in plan]
    assert all(later - earlier == pytest.approx(23 * 10e-6) for earlier, later in zip(ends, ends[1:]))


def test_release_lets_go_after_the_supply_has_settled():
    plan, points = bench.holds(ramped_design(), RUN, "release")
    assert plan == [(1.0, pytest.approx(20e-6 + (3 + 10 + 22) * 10e-6))]
    params = bench.params_text(ramped_design(), RUN, "release")
    assert ".param hold_end = 5e-05" in params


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


def line_wave(tmp_path, levels, settle_from=None):
    """A line run whose VREF sits at one value a hold, with its supply alongside."""
    plan, _ = bench.holds(ramped_design(), RUN, "line")
    time = np.linspace(0.0, plan[-1][1], 8001)
    vref = np.zeros_like(time)
    vdd = np.zeros_like(time)
    # each hold's value runs on into the ramp to the next, so no window straddles a step
    start = -1.0
    for (level, end), value in zip(plan, levels):
        later = time > start
        vref[later] = value
        vdd[later] = level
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


def psrr_waves(tmp_path, amplitude, drift=0.0, end_shift=0.0):
    start = 22 * 10e-6
    stop = start + 1e-3
    time = np.linspace(0.0, stop, 12001)
    sine = np.where(time > start, np.sin(2 * np.pi * 1e3 * (time - start)), 0.0)
    quiet_time = np.linspace(0.0, stop + end_shift, 9001)
    quiet = 0.62 + drift * quiet_time / stop
    write_wave(tmp_path / "quiet.txt", quiet_time, quiet, np.full_like(quiet_time, 1.2))
    vref = 0.62 + drift * time / stop + amplitude * sine
    write_wave(tmp_path / "sine.txt", time, vref, 1.2 + 10e-3 * sine)


@pytest.mark.parametrize("amplitude, expected", [(0.1e-3, 40.0), (0.05e-3, 46.02)])
def test_psrr_from_the_difference_of_the_runs(tmp_path, amplitude, expected):
    psrr_waves(tmp_path, amplitude, drift=0.3e-3)
    figures = bench.psrr_figures(op_design(), RUN, tmp_path)
    assert figures["psrr_db"] == pytest.approx(expected, abs=0.05)
    assert figures["vdd_1k_mv"] == pytest.approx(10.0, rel=1e-3)


def test_psrr_runs_that_end_apart_fail(tmp_path):
    psrr_waves(tmp_path, 0.1e-3, end_shift=1e-6)
    with pytest.raises(BenchError, match="different times"):
        bench.psrr_figures(op_design(), RUN, tmp_path)


def test_psrr_without_the_quiet_run_fails(tmp_path):
    psrr_waves(tmp_path, 0.1e-3)
    (tmp_path / "quiet.txt").unlink()
    with pytest.raises(BenchError, match="quiet.txt"):
        bench.psrr_figures(op_design(), RUN, tmp_path)
