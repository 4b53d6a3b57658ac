import shutil
from pathlib import Path

import pytest

from gimlet_vref import long_form
from gimlet_vref.long_form import LongFormError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "long_form"
CONFIG = CASES / "config.toml"
RUN = {"settle": "tt", "temp": "tt_vdd_1.2"}


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A copy of the made-up short and long forms, run from the project's root as signoff does."""
    monkeypatch.chdir(ROOT)
    for form in ("short", "long"):
        shutil.copytree(CASES / form, tmp_path / form)
        # the made-up logs are committed as .txt, since the project commits no .log
        for text in (tmp_path / form).rglob("command.txt"):
            text.rename(text.with_suffix(".log"))
    return tmp_path


def log_of(tree, form, bench, where=None):
    return tree / form / bench / "spec" / bench / (where or RUN[bench]) / "command.log"


def set_figure(tree, form, bench, name, value, where=None):
    log = log_of(tree, form, bench, where)
    lines = [line for line in log.read_text().splitlines() if not line.startswith(f"{name} = ")]
    if value is not None:
        lines.append(f"{name} = {value}")
    log.write_text("\n".join(lines) + "\n")


def compare(tree, spread_pct=0.5, config=CONFIG):
    return long_form.run(tree / "short", tree / "long", config, spread_pct)


def line_of(text, figure, where):
    found = [line for line in text.splitlines() if line.startswith(f"| {figure} | {where} |")]
    assert len(found) == 1, text
    return found[0]


# Run logs

def test_every_run_at_tt_is_read(tree):
    figures = long_form.read_figures(tree / "long" / "settle", "settle")
    assert figures[("settle.drift_uv", "tt")] == 10
    assert figures[("settle.vds_mv", "tt_vdd_1.0")] == 325
    assert len(figures) == 8


def test_garbled_line_fails_naming_the_log(tree):
    log = log_of(tree, "short", "settle")
    shutil.copy(CASES / "garbled.txt", log)
    with pytest.raises(LongFormError, match=f"{log}, line 2: not 'name = number'"):
        compare(tree)


@pytest.mark.parametrize("text", ["drift_uv = fast\n", "drift_uv = nan\n", "drift_uv = 1\ndrift_uv = 2\n"])
def test_unreadable_value_fails(tree, text):
    log = log_of(tree, "long", "settle")
    log.write_text(text)
    with pytest.raises(LongFormError, match=str(log)):
        compare(tree)


def test_missing_log_fails_naming_it(tree):
    log = log_of(tree, "long", "settle", "tt_vdd_1.0")
    log.unlink()
    with pytest.raises(LongFormError, match=f"{log}: no log"):
        compare(tree)


def test_bench_with_no_figure_fails(tree):
    log = log_of(tree, "short", "temp")
    log.write_text("\n")
    with pytest.raises(LongFormError, match=f"{log}: the bench printed no figure"):
        compare(tree)


def test_missing_bench_of_the_short_form_fails(tree):
    shutil.rmtree(tree / "short" / "temp")
    with pytest.raises(LongFormError, match="no run folder of the temp bench"):
        compare(tree)


# Rows and bounds

def test_conditions_are_named_as_signoff_names_its_runs():
    assert long_form.row_conditions({}) == ["tt"]
    assert long_form.row_conditions({"at": {"vdd": 1.2, "temp": 27}}) == ["tt_temp_27_vdd_1.2"]
    assert long_form.row_conditions({"at": {"vdd": [1.0, 1.8]}}) == ["tt_vdd_1.0", "tt_vdd_1.8"]


@pytest.mark.parametrize("row, value, bound", [
    ({"max": 50}, 10, 4),
    ({"min": 125}, 325, 20),
    ({"min": 0.55, "max": 0.70}, 0.68, 0.002),
    ({"min": 0.55, "max": 0.70}, 0.57, 0.002),
])
def test_bound_is_a_tenth_of_the_margin(row, value, bound):
    row = {"name": "row", "figure": "settle.x", **row}
    assert long_form.row_bound(row, {("settle.x", "tt"): value}).value == pytest.approx(bound)


@pytest.mark.parametrize("value", [50, 51])
def test_no_margin_gives_a_zero_bound(value):
    bound = long_form.row_bound({"name": "row", "figure": "settle.x", "max": 50}, {("settle.x", "tt"): value})
    assert bound.value == 0
    assert "must agree exactly" in bound.note


def test_least_bound_of_two_rows_wins_in_both_orders(monkeypatch):
    monkeypatch.chdir(ROOT)
    rows = [row for row in long_form.load_rows(CONFIG) if row["figure"] == "temp.tc_ppm"]
    figures = {("temp.tc_ppm", "tt_vdd_1.2"): 60}
    for order in (rows, rows[::-1]):
        bound = long_form.bounds(order, figures)["temp.tc_ppm"]
        assert (bound.value, bound.row) == (2, "tc_tight")


def test_samples_row_bound_comes_from_the_given_spread():
    row = {"name": "vref_spread", "figure": "settle.vref_v", "samples": 30, "statistic": "sigma/mean", "max": 0.01}
    bound = long_form.row_bound(row, {("settle.vref_v", "tt"): 0.6}, spread_pct=0.5)
    assert bound.value == pytest.approx(0.1 * 0.005 * 0.6)
    assert long_form.row_bound(row, {("settle.vref_v", "tt"): 0.6}, spread_pct=1.2).value == 0


def test_samples_row_without_a_spread_fails(tree):
    with pytest.raises(LongFormError, match="settle.vref_v is read by the samples row vref_spread.*--spread-pct"):
        compare(tree, spread_pct=None)


def test_samples_row_needs_no_spread_when_its_bench_is_not_compared(tree):
    for form in ("short", "long"):
        shutil.rmtree(tree / form / "settle")
    assert compare(tree, spread_pct=None)[1]


def test_unknown_statistic_fails():
    row = {"name": "row", "figure": "settle.x", "samples": 30, "statistic": "3sigma", "max": 0.03}
    with pytest.raises(LongFormError, match="statistic '3sigma'"):
        long_form.row_bound(row, {("settle.x", "tt"): 0.6}, spread_pct=0.5)


def test_row_condition_missing_from_the_long_form_fails():
    row = {"name": "block_vds", "figure": "settle.vds_mv", "min": 125, "at": {"vdd": 1.0}}
    with pytest.raises(LongFormError, match="block_vds reads settle.vds_mv at tt_vdd_1.0"):
        long_form.row_bound(row, {("settle.vds_mv", "tt"): 400})


def test_project_rows_load_with_their_include(monkeypatch):
    monkeypatch.chdir(ROOT)
    rows = {row["name"]: row for row in long_form.load_rows(ROOT / "signoff" / "vref_sky130.toml")}
    assert rows["tc_box"]["figure"] == "temp.tc_ppm"
    assert rows["vref_spread"]["statistic"] == "sigma/mean"
    assert rows["settle_drift"]["max"] == 50


def test_row_without_a_limit_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "loose"\nfigure = "settle.x"\n')
    with pytest.raises(LongFormError, match="row loose has neither min nor max"):
        long_form.load_rows(config)


# Comparison

def test_made_up_forms_agree(tree):
    text, passed = compare(tree)
    assert passed, text
    assert line_of(text, "settle.drift_uv", "tt").endswith("| 1 | 4 | settle_drift | ok |")
    assert line_of(text, "settle.vref_v", "tt_vdd_1.0").endswith("| 0.0003 | vref_spread at 0.5 % spread | ok |")


@pytest.mark.parametrize("bench, name, where, values", [
    ("settle", "drift_uv", "tt", {13.99: "ok", 14.01: "over", 6.01: "ok", 5.99: "over"}),
    ("settle", "vds_mv", "tt_vdd_1.0", {344.99: "ok", 345.01: "over", 305.01: "ok", 304.99: "over"}),
    ("settle", "level_v", "tt", {0.6049: "ok", 0.6051: "over", 0.5951: "ok", 0.5949: "over"}),
    ("temp", "tc_ppm", "tt_vdd_1.2", {61.99: "ok", 62.01: "over", 58.01: "ok", 57.99: "over"}),
])
def test_just_inside_and_just_past_the_bound_in_both_signs(tree, bench, name, where, values):
    for value, status in values.items():
        set_figure(tree, "short", bench, name, value, where)
        text, passed = compare(tree)
        assert line_of(text, f"{bench}.{name}", where).endswith(f"| {status} |")
        assert passed == (status == "ok")
        if status == "over":
            assert f"FAIL: {bench}.{name} at {where}: differs by" in text


def test_zero_margin_asks_for_exact_agreement(tree):
    for form in ("short", "long"):
        set_figure(tree, form, "settle", "drift_uv", 50)
    set_figure(tree, "short", "settle", "drift_uv", 2, "tt_vdd_1.0")
    text, passed = compare(tree)
    assert passed
    assert "settle.drift_uv: the margin of row settle_drift at tt is 0" in text

    set_figure(tree, "short", "settle", "drift_uv", 50.000001)
    text, passed = compare(tree)
    assert not passed
    assert line_of(text, "settle.drift_uv", "tt").endswith("| 0 | settle_drift | over |")


def test_figure_missing_from_the_short_form_fails(tree):
    set_figure(tree, "short", "settle", "vds_mv", None, "tt_vdd_1.0")
    text, passed = compare(tree)
    assert not passed
    assert line_of(text, "settle.vds_mv", "tt_vdd_1.0").endswith("| missing |")
    assert "FAIL: settle.vds_mv at tt_vdd_1.0: missing from the short form" in text


def test_figure_of_the_short_form_alone_is_a_note(tree):
    set_figure(tree, "short", "settle", "extra_mv", 1.5)
    text, passed = compare(tree)
    assert passed
    assert "Note: settle.extra_mv at tt is printed by the short form only." in text


def test_figure_without_a_row_is_printed_and_not_gated(tree):
    set_figure(tree, "short", "temp", "vref_27_v", 0.7)
    text, passed = compare(tree)
    assert passed
    assert line_of(text, "temp.vref_27_v", "tt_vdd_1.2") == \
        "| temp.vref_27_v | tt_vdd_1.2 | 0.7 | 0.614282 | 0.08572 |  |  | not gated |"
    assert "no row reads temp.vref_27_v, so they are printed and not gated" in text


# Command line

def test_command_line_exit_status_and_table(tree, capsys):
    arguments = ["--short", str(tree / "short"), "--long", str(tree / "long"), "--config", str(CONFIG)]
    out = tree / "table.md"
    assert long_form.main(arguments + ["--spread-pct", "0.5", "--out", str(out)]) == 0
    assert out.read_text() == capsys.readouterr().out

    set_figure(tree, "short", "settle", "drift_uv", 14.01)
    assert long_form.main(arguments + ["--spread-pct", "0.5"]) == 1
    assert "FAIL: settle.drift_uv at tt" in capsys.readouterr().out

    assert long_form.main(arguments) == 2
    assert "--spread-pct" in capsys.readouterr().err


def test_a_sample_run_is_gated_only_by_the_rows_with_samples():
    bound = long_form.Bound(0.5, "loop_decay", "")
    spread = long_form.Bound(3e-4, "vref_spread at 0.446 % spread", "")
    long_figures = {("settle.decay_periods", "tt"): 3.2, ("settle.decay_periods", "tt_sample_2"): 2.6,
                    ("settle.vref_v", "tt_sample_2"): 0.6126}
    short_figures = {("settle.decay_periods", "tt"): 3.3, ("settle.decay_periods", "tt_sample_2"): 3.4,
                     ("settle.vref_v", "tt_sample_2"): 0.6126 + 3.1e-4}
    lines, _ = long_form.compare(short_figures, long_figures, {"settle.decay_periods": bound, "settle.vref_v": spread},
                                 {"settle.vref_v": spread})
    status = {(line.figure, line.where): line.status for line in lines}
    assert status[("settle.decay_periods", "tt")] == "ok"
    assert status[("settle.decay_periods", "tt_sample_2")] == "not gated"
    assert status[("settle.vref_v", "tt_sample_2")] == "over"
