import numpy as np
import pytest

from gimlet_vref import bench
from gimlet_vref import design as designs
from gimlet_vref import loop
from gimlet_vref.loop import LoopError

TEMPS = [-20.0, 27.0, 85.0]
VDDS = [1.0, 1.8]


def write_log(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def figures_text(figures):
    return "".join(f"{name} = {value:.9g}\n" for name, value in figures.items())


# Printed figures

def test_printed_figures_are_read(tmp_path):
    log = write_log(tmp_path / "command.log", "vref_v = 0.6213\n\ndecay_periods = 2.45\nstart_mv = -1e-3\n")
    assert loop.printed(log) == {"vref_v": 0.6213, "decay_periods": 2.45, "start_mv": -1e-3}


@pytest.mark.parametrize("line", ["drift_uv: 10", "vref_v = zero", "vref_v = nan", "vref_v = inf", "vref v = 0.62",
                                  "Error: settle: the loop is off its operating point", "= 0.62"])
def test_garbled_printed_line_fails(tmp_path, line):
    log = write_log(tmp_path / "command.log", f"vref_v = 0.6213\n{line}\n")
    with pytest.raises(LoopError, match="line 2: unparsed"):
        loop.printed(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(LoopError, match="no log"):
        loop.printed(tmp_path / "command.log")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_log_fails(tmp_path, text):
    with pytest.raises(LoopError, match="holds no figure"):
        loop.printed(write_log(tmp_path / "command.log", text))


# Settle runs of a corner

def settle_folder(root, corner, names):
    for name in names:
        write_log(root / "spec" / "settle" / name / "command.log", "vref_v = 0.62\n")
    return root


def test_settle_points_from_the_folder_names(tmp_path):
    names = ["tt_temp_-20_vdd_1", "tt_temp_-20_vdd_1.8", "tt_temp_27.5_vdd_1.2", "tt_temp_85_vdd_1.8"]
    points = loop.settle_points(settle_folder(tmp_path, "tt", names), "tt")
    assert set(points) == {(-20.0, 1.0), (-20.0, 1.8), (27.5, 1.2), (85.0, 1.8)}
    assert points[(-20.0, 1.0)] == {"vref_v": 0.62}


def test_settle_points_of_a_corner_with_an_underscore(tmp_path):
    points = loop.settle_points(settle_folder(tmp_path, "ss_cold", ["ss_cold_temp_-20_vdd_1.0"]), "ss_cold")
    assert set(points) == {(-20.0, 1.0)}


@pytest.mark.parametrize("other", ["ff_hot_temp_85_vdd_1.8", "ss_cold_temp_-20_vdd_1", "tt", "tt_vdd_1.0",
                                   "tt_temp_27_vdd_1.2_sample_3"])
def test_settle_folder_of_another_corner_or_run_fails(tmp_path, other):
    settle_folder(tmp_path, "tt", ["tt_temp_27_vdd_1.2", other])
    with pytest.raises(LoopError, match=f"unexpected run folder {other} for corner tt"):
        loop.settle_points(tmp_path, "tt")


def test_settle_folder_of_a_shorter_corner_name_fails(tmp_path):
    settle_folder(tmp_path, "ss", ["ss_cold_temp_-20_vdd_1.0"])
    with pytest.raises(LoopError, match="unexpected run folder"):
        loop.settle_points(tmp_path, "ss")


def test_missing_settle_runs_fail(tmp_path):
    with pytest.raises(LoopError, match="no settle runs"):
        loop.settle_points(tmp_path, "tt")


def test_settle_run_without_its_log_fails(tmp_path):
    (tmp_path / "spec" / "settle" / "tt_temp_27_vdd_1.2").mkdir(parents=True)
    with pytest.raises(LoopError, match="no log"):
        loop.settle_points(tmp_path, "tt")


def ramped_logs(out, corner="tt", line=None, startup=None, release=None):
    line = {"drift_uv": 3.0, "start_mv": 2.5, "hold_mv": 0.8} if line is None else line
    for name, figures, run in (("line", line, corner), ("startup", startup or {"start_mv": 0.02}, corner),
                               ("release", release or {"start_mv": 0.05}, f"{corner}_vdd_1.0")):
        write_log(out / f"{corner}_long_{name}" / "spec" / name / run / "command.log", figures_text(figures))


def test_line_starts_are_read(tmp_path):
    ramped_logs(tmp_path)
    assert loop.line_starts(tmp_path, "tt") == ({"line": 2.5, "startup": 0.02, "release": 0.05}, 0.8)


@pytest.mark.parametrize("missing", ["start_mv", "hold_mv"])
def test_line_run_without_a_start_fails(tmp_path, missing):
    figures = {"drift_uv": 3.0, "start_mv": 2.5, "hold_mv": 0.8}
    del figures[missing]
    ramped_logs(tmp_path, line=figures)
    with pytest.raises(LoopError, match=f"lacks {missing}"):
        loop.line_starts(tmp_path, "tt")


def test_a_missing_startup_run_fails(tmp_path):
    ramped_logs(tmp_path)
    import shutil
    shutil.rmtree(tmp_path / "tt_long_startup")
    with pytest.raises(LoopError, match="0 runs of the startup bench"):
        loop.line_starts(tmp_path, "tt")


# Table of one corner

def points_of(decays=None, offset_mv=0.5):
    """Settle figures at every point; VREF lands offset_mv plus 0.01 mV/C above the ideal-amplifier point."""
    decays = decays or {}
    return {(temp, vdd): {"landing_mv": offset_mv + 0.01 * temp, "decay_periods": decays.get((temp, vdd), 2.0)}
            for temp in TEMPS for vdd in VDDS}


WANTED = [(temp, vdd) for temp in TEMPS for vdd in VDDS]
RAMPED = ({"line": 2.5, "startup": 0.02, "release": 0.05}, 0.8)


def test_the_wanted_points_are_the_temp_sweep_and_the_corner_supplies():
    assert loop.wanted([-20, 0, 27, 50, 85], -20, [1.0, 1.2, 1.8]) == [
        (-20.0, 1.2), (0.0, 1.2), (27.0, 1.2), (50.0, 1.2), (85.0, 1.2), (-20.0, 1.0), (-20.0, 1.8)]


@pytest.mark.parametrize("slowest", [(-20.0, 1.0), (85.0, 1.8), (27.0, 1.0)])
def test_tau_is_kept_at_every_point(slowest):
    entry = loop.corner_entry(points_of({slowest: 3.7, (27.0, 1.8): 2.9}), WANTED, RAMPED)
    taus = {(temp, vdd): tau for temp, vdd, tau, _, _ in entry["points"]}
    assert taus[slowest] == 3.7 and taus[(27.0, 1.8)] == 2.9 and max(taus.values()) == 3.7


@pytest.mark.parametrize("offset_mv", [0.5, -1.5])
def test_landing_is_the_printed_landing_in_mv(offset_mv):
    entry = loop.corner_entry(points_of(offset_mv=offset_mv), WANTED, RAMPED)
    assert all(landing == pytest.approx(offset_mv + 0.01 * temp) for temp, _, _, landing, _ in entry["points"])
    assert entry["start_mv"] == 2.5 and entry["hold_mv"] == 0.8
    assert [(temp, vdd) for temp, vdd, _, _, _ in entry["points"]] == WANTED
    assert all(start == bench.START_RESIDUAL_V * 1e3 for *_, start in entry["points"])


def test_the_short_form_pass_gives_each_point_its_start():
    short = {point: {"start_mv": 0.1 + 0.001 * point[0]} for point in WANTED}
    entry = loop.corner_entry(points_of(), WANTED, RAMPED, short)
    assert [start for *_, start in entry["points"]] == [0.1 + 0.001 * temp for temp, _ in WANTED]
    del short[WANTED[2]]["start_mv"]
    with pytest.raises(LoopError, match="printed no start_mv"):
        loop.corner_entry(points_of(), WANTED, RAMPED, short)


def test_a_missing_point_fails():
    points = points_of()
    del points[(85.0, 1.0)]
    with pytest.raises(LoopError, match="no settle run at 85 C, 1 V"):
        loop.corner_entry(points, WANTED, RAMPED)


@pytest.mark.parametrize("figure", ["landing_mv", "decay_periods"])
def test_a_missing_figure_fails(figure):
    points = points_of()
    del points[(-20.0, 1.8)][figure]
    with pytest.raises(LoopError, match=f"lacks {figure}"):
        loop.corner_entry(points, WANTED, RAMPED)


# Loop file

def test_loop_text_reads_back_through_the_bench(tmp_path):
    entries = {"tt": loop.corner_entry(points_of({(85.0, 1.8): 2.3456}), WANTED, RAMPED),
               "ss_cold": loop.corner_entry(points_of(offset_mv=-0.2), WANTED, ({"line": 4.125, "startup": 0.1, "release": 0.3}, 1.5))}
    # a landing that rounds to -0.0000 must still read
    entries["ss_cold"]["points"][1][3] = -0.00001
    (tmp_path / "designs").mkdir()
    bench.loop_path("sky130", tmp_path).write_text(loop.loop_text("sky130", entries))
    for corner, entry in entries.items():
        table = bench.load_loop("sky130", corner, tmp_path)
        assert table["starts"]["line"] == pytest.approx(entry["start_mv"] * 1e-3)
        assert table["starts"]["release"] == pytest.approx(entry["release_mv"] * 1e-3)
        assert table["hold"] == pytest.approx(entry["hold_mv"] * 1e-3)
        for temp, vdd, tau, landing, start in entry["points"]:
            read_tau, read_landing, read_start = bench.loop_point(table, temp, vdd, corner)
            assert read_start == pytest.approx(start * 1e-3, abs=5e-8)
            assert read_tau == pytest.approx(tau, abs=5e-4)
            assert read_landing == pytest.approx(landing * 1e-3, abs=5e-8)
    tt = bench.load_loop("sky130", "tt", tmp_path)
    assert bench.loop_point(tt, 85.0, 1.8, "tt")[0] == pytest.approx(2.346)


def test_loop_text_begins_with_its_generated_line():
    entry = loop.corner_entry(points_of(), WANTED, RAMPED)
    assert loop.loop_text("sky130", {"tt": entry}).startswith("# Generated by `make loop`")


def reuse_folder(out, design):
    for corner in loop.CORNERS:
        temps, vdds, _ = bench.op_table(design, corner)
        corner_temp = bench.corner_point("sky130", corner)["corner_temp"]
        for label, points in (("temps", [(temp, 1.2) for temp in temps]), ("vdds", [(corner_temp, vdd) for vdd in vdds])):
            for temp, vdd in points:
                figures = {"landing_mv": -2.0, "decay_periods": 2.0 + 1e-3 * temp + 0.1 * vdd}
                name = f"{corner}_temp_{temp:g}_vdd_{vdd:g}"
                write_log(out / f"{corner}_long_settle_{label}" / "spec" / "settle" / name / "command.log",
                          figures_text(figures))
                write_log(out / f"{corner}_short_settle_{label}" / "spec" / "settle" / name / "command.log",
                          figures_text({**figures, "start_mv": 0.3}))
        ramped_logs(out, corner)


def test_make_loop_reads_the_runs_again(tmp_path, monkeypatch):
    written = tmp_path / "root" / "designs" / "sky130.loop.toml"
    written.parent.mkdir(parents=True)
    monkeypatch.setattr(bench, "loop_path", lambda kit, root=None: written)
    reuse_folder(tmp_path / "out", designs.load("sky130"))
    assert loop.main(["sky130", "--out", str(tmp_path / "out"), "--reuse"]) == 0
    for corner in loop.CORNERS:
        table = bench.load_loop("sky130", corner, tmp_path / "root")
        assert len(table["points"]) == 7
        assert bench.loop_point(table, 0.0, 1.2, corner) == (pytest.approx(2.12), pytest.approx(-2e-3), pytest.approx(0.3e-3))


def test_make_loop_without_the_runs_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    written = tmp_path / "sky130.loop.toml"
    monkeypatch.setattr(bench, "loop_path", lambda kit, root=None: written)
    assert loop.main(["sky130", "--out", str(tmp_path / "out"), "--reuse"]) == 1
    assert "no settle runs" in capsys.readouterr().err
    assert not written.exists()
