import math
import re
from pathlib import Path

import pytest

from gimlet_vref import bench
from gimlet_vref import budget
from gimlet_vref import design as designs
from gimlet_vref.budget import BudgetError

CASES = Path(__file__).parent / "cases" / "budget"
COSTS = CASES / "costs.toml"
# 100 kHz, so the psrr sine's one cycle at 1 kHz is 100 periods, and a 20 us ramp is 2 periods
DESIGN = {"kit": "sky130",
          "clock": {"frequency_khz": 100, "duty_pct": 50, "duty_short_pct": 40},
          "integrator": {"settle_periods": 44, "follower_gain": 0.8},
          "startup": {"ramp_us": 20, "start_periods": 30}}
SINE_PERIODS = 100
RAMP_PERIODS = 2
START_PERIODS = 30
BLOCK_KEYS = {"block": "sky130_extracted", "ripple": "sky130_ripple", "noise": "sky130_noise"}


@pytest.fixture
def case_root(monkeypatch):
    """The design above, and the corners and loop table of tests/cases/budget whatever root is asked for."""
    corner_point, load_loop = bench.corner_point, bench.load_loop
    monkeypatch.setattr(designs, "load", lambda kit, root=None: DESIGN)
    monkeypatch.setattr(bench, "corner_point", lambda kit, corner, root=None: corner_point(kit, corner, CASES))
    monkeypatch.setattr(bench, "load_loop", lambda kit, corner, root=None: load_loop(kit, corner, CASES))


def loops():
    return {corner: bench.load_loop("sky130", corner, CASES) for corner in budget.CORNERS}


def block_rows(monkeypatch, keys=BLOCK_KEYS):
    corner_point = bench.corner_point
    monkeypatch.setattr(bench, "corner_point", lambda kit, corner, root=None: corner_point(kit, corner, CASES))
    return budget.block_runs("sky130", DESIGN, loops(), budget.load_costs(COSTS), keys)


def row(rows, text):
    """(count, periods each, cost key) of the one row whose name begins with text."""
    found = [entry[1:] for entry in rows if entry[0].startswith(text)]
    assert len(found) == 1, f"{len(found)} rows begin with {text!r}"
    return found[0]


def names(rows):
    return [entry[0] for entry in rows]


def settle(tau, start_mv):
    """A short-form settle from make loop's start at the point, with its margin."""
    return bench.settle_count(tau, bench.START_MARGIN * start_mv * 1e-3)


def blocks(text):
    return text.strip().split("\n\n")


def write_costs(tmp_path, text):
    path = tmp_path / "costs.toml"
    path.write_text(text)
    return path


def without_blocks(prefix):
    return "\n\n".join(block for block in blocks(COSTS.read_text()) if not block.startswith(prefix)) + "\n"


def with_serial(stage, seconds):
    text = COSTS.read_text()
    old = re.search(rf"\[serial\.{stage}\]\nvalue = \S+\n", text).group(0)
    return text.replace(old, f"[serial.{stage}]\nvalue = {seconds!r}\n")


# Costs file

def test_good_costs_load():
    costs = budget.load_costs(COSTS)
    assert costs["period"]["sg13g2_ripple"]["value"] == 0.30
    assert costs["serial"]["fits_size_agreement"]["kind"] == "measured"
    assert costs["later"]["dsm_periods_each"] == 128


def test_missing_costs_file_fails(tmp_path):
    path = tmp_path / "costs.toml"
    with pytest.raises(BudgetError, match=re.escape(str(path))):
        budget.load_costs(path)


def test_garbled_costs_file_fails(tmp_path):
    path = write_costs(tmp_path, COSTS.read_text().replace("value = 0.10", "value = 0.10 s"))
    with pytest.raises(BudgetError, match=re.escape(str(path))):
        budget.load_costs(path)


@pytest.mark.parametrize("section", ["[period.", "[serial.", "[later]"])
def test_missing_section_fails(tmp_path, section):
    path = write_costs(tmp_path, without_blocks(section))
    with pytest.raises(BudgetError, match=re.escape(str(path))):
        budget.load_costs(path)


def test_empty_section_fails(tmp_path):
    path = write_costs(tmp_path, without_blocks("[later]") + "\n[later]\n")
    with pytest.raises(BudgetError, match=re.escape(str(path))):
        budget.load_costs(path)


@pytest.mark.parametrize("entry", ["[period.dsm]", "[serial.tests]"])
@pytest.mark.parametrize("field", ["value", "kind", "source"])
def test_entry_without_field_fails(tmp_path, entry, field):
    kept = []
    for block in blocks(COSTS.read_text()):
        if block.startswith(entry):
            block = "\n".join(line for line in block.splitlines() if not line.startswith(f"{field} ="))
        kept.append(block)
    path = write_costs(tmp_path, "\n\n".join(kept) + "\n")
    with pytest.raises(BudgetError, match=re.escape(str(path))):
        budget.load_costs(path)


def test_entry_with_empty_source_fails(tmp_path):
    text = COSTS.read_text().replace('[period.dsm]\nvalue = 0.05\nkind = "estimate"\nsource = "made up for the tests"',
                                     '[period.dsm]\nvalue = 0.05\nkind = "estimate"\nsource = ""')
    path = write_costs(tmp_path, text)
    with pytest.raises(BudgetError, match=re.escape(str(path))):
        budget.load_costs(path)


@pytest.mark.parametrize("kind", ["guess", "Measured", ""])
def test_unknown_kind_fails(tmp_path, kind):
    path = write_costs(tmp_path, COSTS.read_text().replace('value = 0.12\nkind = "estimate"',
                                                           f'value = 0.12\nkind = "{kind}"'))
    with pytest.raises(BudgetError, match=re.escape(str(path))):
        budget.load_costs(path)


@pytest.mark.parametrize("value", ["-0.01", "nan", "inf", '"fast"'])
@pytest.mark.parametrize("entry", ["period.sky130_noise", "serial.builds_checks"])
def test_bad_value_fails(tmp_path, entry, value):
    text = COSTS.read_text()
    old = re.search(rf"\[{re.escape(entry)}\]\nvalue = \S+\n", text).group(0)
    path = write_costs(tmp_path, text.replace(old, f"[{entry}]\nvalue = {value}\n"))
    with pytest.raises(BudgetError, match=re.escape(str(path))):
        budget.load_costs(path)


def test_zero_value_loads(tmp_path):
    path = write_costs(tmp_path, with_serial("install", 0))
    assert budget.load_costs(path)["serial"]["install"]["value"] == 0


# Stage table

def test_stage_cpu_sums_count_periods_and_cost():
    costs = {"period": {"fast": {"value": 0.5}, "slow": {"value": 2.0}}}
    rows = [("first", 2, 10, "fast"), ("second", 3, 7, "slow"), ("third", 1, 4, "fast")]
    lines, cpu = budget.stage_table(rows, costs)
    assert cpu == pytest.approx(2 * 10 * 0.5 + 3 * 7 * 2.0 + 1 * 4 * 0.5)
    assert len(lines) == 2 + len(rows)
    assert "| second | 3 | 7 | 21 | 2 (slow) | 42 |" in lines


def test_row_with_unknown_cost_key_fails():
    costs = {"period": {"fast": {"value": 0.5}}}
    with pytest.raises(BudgetError, match="'slow'"):
        budget.stage_table([("first", 2, 10, "fast"), ("second", 1, 10, "slow")], costs)


# Runs of a reference block

def test_temp_bench_runs_all_five_passes_at_tt(monkeypatch):
    rows = block_rows(monkeypatch)
    # the 27 C pass at 1.2 V (tau 3.0) is the supply run, not the corner run, and the slowest
    assert row(rows, "tt: temp passes") == (5, settle(3.0, 0.2), "sky130_extracted")


@pytest.mark.parametrize("corner, tau", [("ss_cold", 4.0), ("ff_hot", 2.0)])
def test_five_temp_passes_off_the_temp_bench_supply(monkeypatch, corner, tau):
    rows = block_rows(monkeypatch)
    assert row(rows, f"{corner}: temp passes") == (5, settle(tau, 0.2), "sky130_extracted")


def test_corner_at_one_volt_has_no_separate_one_volt_settle(monkeypatch):
    rows = block_rows(monkeypatch)
    assert not any(name.startswith("ss_cold: settle at 1.0 V") for name in names(rows))
    assert row(rows, "tt: settle at 1.0 V") == (1, settle(2.0, 0.2), "sky130_extracted")
    assert row(rows, "ff_hot: settle at 1.0 V") == (1, settle(1.5, 0.2), "sky130_extracted")


@pytest.mark.parametrize("corner, tau, start_mv", [("tt", 3.0, 0.2), ("ss_cold", 3.5, 0.4), ("ff_hot", 2.5, 0.1)])
def test_corner_run_goes_on_into_the_psrr_sine(monkeypatch, corner, tau, start_mv):
    rows = block_rows(monkeypatch)
    assert row(rows, f"{corner}: settle going on") == (1, settle(tau, start_mv) + SINE_PERIODS, "sky130_extracted")


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_ramped_runs_last_as_long_as_their_holds(monkeypatch, corner):
    rows = block_rows(monkeypatch)
    point = bench.corner_point("sky130", corner)
    run = {"corner": corner, "form": "short", "temp": point["corner_temp"], "vdd": point["corner_vdd"],
           "vdd_lo": 1.0, "vdd_nom": 1.2, "vdd_hi": 1.8}
    loop = loops()[corner]
    for name in bench.RAMPED:
        plan, _ = bench.holds(DESIGN, run, name, loop)
        assert row(rows, f"{corner}: {name}") == (1, round(plan[-1][1] / 10e-6), "sky130_extracted")


def test_monte_carlo_row_has_thirty_sample_runs(monkeypatch):
    rows = block_rows(monkeypatch)
    sample = bench.settle_count(3.0, bench.SAMPLE_START_RESIDUAL_V)
    assert row(rows, "tt: settle of each Monte Carlo") == (30, sample, "sky130_extracted")
    assert sample != settle(3.0, 0.2)


def test_ripple_and_noise_rows_take_their_own_keys(monkeypatch):
    rows = block_rows(monkeypatch)
    assert row(rows, "ff_hot: ripple") == (4, settle(2.5, 0.1) + 4 + math.ceil(10 * 2.5), "sky130_ripple")
    assert row(rows, "tt: noise") == (2, 500, "sky130_noise")


def test_keys_without_ripple_or_noise_leave_those_rows_out(monkeypatch):
    full = block_rows(monkeypatch)
    rows = block_rows(monkeypatch, {"block": "sky130_extracted"})
    assert not any("ripple" in name or "noise" in name for name in names(rows))
    assert len(full) - len(rows) == len(budget.CORNERS) + 1


# Total and make budget

def test_total_adds_the_stage_tables_and_serial_parts(case_root):
    costs = budget.load_costs(COSTS)
    loop_table = loops()
    stages = {"vref_sky130": budget.block_runs("sky130", DESIGN, loop_table, costs, BLOCK_KEYS),
              "vref_sg13g2": budget.block_runs("sky130", DESIGN, loop_table, costs,
                                               {"block": "sg13g2_schematic", "ripple": "sg13g2_ripple",
                                                "noise": "sg13g2_schematic"}),
              "dsm_sky130": budget.modulator_runs("sky130", DESIGN, loop_table, costs),
              "dsm_sg13g2": budget.modulator_runs("sky130", DESIGN, loop_table, costs)}
    cpu = sum(budget.stage_table(rows, costs)[1] for rows in stages.values())
    serial = sum(entry["value"] for entry in costs["serial"].values())
    summary, report, total = budget.budget(costs_path=COSTS)
    assert total == pytest.approx((cpu / 2 + serial) / 60)
    assert summary[-1].startswith(f"| total | {total:.1f} |")
    assert all(f"### {stage}" in report for stage in stages)


def test_modulator_settles_then_runs_each_input(case_root):
    rows = budget.modulator_runs("sky130", DESIGN, loops(), budget.load_costs(COSTS))
    assert row(rows, "ss_cold: bitstream") == (1, settle(3.5, 0.4) + 5 * 128, "dsm")


def serial_install_for(total_min):
    """install's serial part that puts the total at total_min with the other costs of the case."""
    _, _, total = budget.budget(costs_path=COSTS)
    return budget.load_costs(COSTS)["serial"]["install"]["value"] + (total_min - total) * 60


@pytest.mark.parametrize("seconds, code", [(-1, 0), (1, 1)])
def test_main_fails_only_over_the_plan(case_root, tmp_path, capsys, seconds, code):
    install = serial_install_for(budget.PLAN_MIN) + seconds
    assert install > 0
    path = write_costs(tmp_path, with_serial("install", install))
    _, _, total = budget.budget(costs_path=path)
    assert total == pytest.approx(budget.PLAN_MIN + seconds / 60)

    assert budget.main(["--costs", str(path)]) == code
    printed = capsys.readouterr()
    assert f"| total | {total:.1f} |" in printed.out
    if code:
        assert f"add up to {total:.2f} min" in printed.err
    else:
        assert printed.err == ""


def test_main_fails_on_a_garbled_costs_file(case_root, tmp_path, capsys):
    path = write_costs(tmp_path, without_blocks("[serial."))
    assert budget.main(["--costs", str(path)]) == 1
    assert str(path) in capsys.readouterr().err


def test_main_fails_on_a_missing_loop_table(monkeypatch, capsys):
    corner_point, load_loop = bench.corner_point, bench.load_loop
    monkeypatch.setattr(designs, "load", lambda kit, root=None: DESIGN)
    monkeypatch.setattr(bench, "corner_point", lambda kit, corner, root=None: corner_point(kit, corner, CASES))
    monkeypatch.setattr(bench, "load_loop", lambda kit, corner, root=None: load_loop(kit, corner, CASES / "signoff"))
    assert budget.main(["--costs", str(COSTS)]) == 1
    assert "sky130.loop.toml is missing" in capsys.readouterr().err


def test_main_fails_on_a_serial_part_missing_for_a_stage(case_root, tmp_path, capsys):
    path = write_costs(tmp_path, without_blocks("[serial.dsm_sg13g2]"))
    assert budget.main(["--costs", str(path)]) == 1
    assert str(path) in capsys.readouterr().err


def test_main_fails_on_a_later_count_missing(case_root, tmp_path, capsys):
    path = write_costs(tmp_path, COSTS.read_text().replace("ripple_tau_count = 10\n", ""))
    assert budget.main(["--costs", str(path)]) == 1
    assert str(path) in capsys.readouterr().err


@pytest.mark.parametrize("corner, tau", [("tt", 3.0), ("ss_cold", 4.0), ("ff_hot", 2.0)])
def test_r1_fault_passes_are_priced_run_twice(monkeypatch, corner, tau):
    rows = block_rows(monkeypatch)
    count, periods, key = row(rows, f"R1 fault, {corner}: temp passes")
    assert count == 5 and key == "sky130_extracted"
    assert periods == settle(tau, 0.2) + DESIGN["integrator"]["settle_periods"]
