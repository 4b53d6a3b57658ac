from pathlib import Path

import numpy as np
import pytest

from gimlet_vref import kits, period_cost, spice
from gimlet_vref.period_cost import CostError

LOG = Path(__file__).parent / "cases" / "period_cost_rusage.txt"
PERIOD = 10e-6


def log_text():
    return LOG.read_text()


# rusage of a captured log

def test_rusage_of_captured_log():
    counts = period_cost.rusage(log_text())
    assert counts == {"iterations": 19256, "timepoints": 5377, "accepted": 4034, "rejected": 1343,
                      "analysis_s": 12.9813, "load_s": 9.7556}
    assert period_cost.printed_points(log_text()) == 4034


def test_figures_of_captured_log():
    means = np.array([0.6141, 0.6142])
    found = period_cost.figures(period_cost.rusage(log_text()), means, 20)
    assert found["points"] == pytest.approx(4034 / 20)
    assert found["iterations"] == pytest.approx(19256 / 5377)
    assert found["rejected"] == pytest.approx(1343 / 5377)
    assert found["cpu_s"] == pytest.approx(12.9813 / 20)
    assert found["load"] == pytest.approx(9.7556 / 12.9813)
    assert found["vref"] == 0.6142


@pytest.mark.parametrize("field", list(period_cost.FIELDS.values()))
def test_missing_rusage_line_fails(field):
    text = "\n".join(line for line in log_text().splitlines() if not line.startswith(field + " ="))
    with pytest.raises(CostError, match=field):
        period_cost.rusage(text)


@pytest.mark.parametrize("old, new", [("Transient iterations = 19256", "Transient iterations = 19x56"),
                                      ("Transient analysis time = 12.9813", "Transient analysis time = nan"),
                                      ("Transient load time = 9.7556", "Transient load time ="),
                                      ("Rejected timepoints = 1343", "Rejected timepoints = 1343.5"),
                                      ("Accepted timepoints = 4034", "Accepted timepoints = -4034")])
def test_garbled_rusage_number_fails(old, new):
    assert old in log_text()
    with pytest.raises(CostError, match="rusage line"):
        period_cost.rusage(log_text().replace(old, new))


def test_rusage_line_twice_fails():
    with pytest.raises(CostError, match="twice"):
        period_cost.rusage(log_text() + "Transient timepoints = 5377\n")


def test_zero_analysis_time_fails():
    with pytest.raises(CostError, match="no analysis time"):
        period_cost.rusage(log_text().replace("Transient analysis time = 12.9813", "Transient analysis time = 0"))


@pytest.mark.parametrize("text", ["", "time points: 4034\ntime points: 4034\n", "time points: many\n"])
def test_printed_points_not_one_number_fails(text):
    with pytest.raises(CostError, match="time points"):
        period_cost.printed_points(text)


# Period means

# sample times off the period edges, so that every edge is interpolated
TIMES = np.array([0.0, 0.3, 0.9, 1.4, 2.2, 2.5, 3.0]) * PERIOD


@pytest.mark.parametrize("slope", [1e3, -1e3], ids=["rising", "falling"])
def test_period_means_of_a_ramp(slope):
    values = 0.6 + slope * TIMES
    means = period_cost.period_means(TIMES, values, PERIOD, 3)
    assert means == pytest.approx(0.6 + slope * (np.arange(3) + 0.5) * PERIOD, abs=1e-12)
    # the last period's mean, the greatest on the rising ramp and the least on the falling one
    assert period_cost.figures({"iterations": 1, "timepoints": 1, "accepted": 1, "rejected": 0,
                                "analysis_s": 1, "load_s": 1}, means, 3)["vref"] == means[-1]


def test_period_means_of_a_peak():
    # up to 1.5 periods, then down: the middle period holds the greatest mean, the last is neither
    times = np.sort(np.append(TIMES, 1.5 * PERIOD))
    values = np.interp(times, [0.0, 1.5 * PERIOD, 3 * PERIOD], [0.0, 1.5, 0.3])
    means = period_cost.period_means(times, values, PERIOD, 3)
    assert means == pytest.approx([0.5, 1.275, 0.7])


def test_wave_shorter_than_a_period_fails():
    times = np.array([0.0, 0.4, 0.9]) * PERIOD
    with pytest.raises(CostError, match="does not hold 1 periods"):
        period_cost.period_means(times, np.full(3, 0.6), PERIOD, 1)


def test_wave_shorter_than_the_periods_fails():
    with pytest.raises(CostError, match="does not hold 4 periods"):
        period_cost.period_means(TIMES, np.full(TIMES.size, 0.6), PERIOD, 4)


def test_wave_starting_late_fails():
    with pytest.raises(CostError, match="does not hold"):
        period_cost.period_means(TIMES + 0.1 * PERIOD, np.full(TIMES.size, 0.6), PERIOD, 2)


# Netlist changes

STACK = """* stack
XA_0 A_1 VSS VDD VDD pfet w=0.42 l=20
XA_1 A_2 VSS A_1 VDD pfet w=0.42 l=20
XA_2 OUT VSS A_2 VDD pfet w=0.42 l=20
XB OUT IN VSS VSS nfet w=1 l=8
"""

STRING = """* string
XR_0 P R_1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=61.25
XR_1 R_1 R_2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=61.25
XR_2 R_2 VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=61.25
XM_0 D G S VSS nfet w=1 l=1
XM_1 D G S VSS nfet w=1 l=1
"""


def test_stack_keeps_its_first_device_on_the_top_drain():
    lines = period_cost.first_of_stack(STACK, "XA").splitlines()
    assert [line for line in lines if line.startswith("XA")] == ["XA_0 OUT VSS VDD VDD pfet w=0.42 l=20"]
    assert "XB OUT IN VSS VSS nfet w=1 l=8" in lines


def test_broken_stack_fails():
    with pytest.raises(CostError, match="does not stand on"):
        period_cost.first_of_stack(STACK.replace("XA_1 A_2 VSS A_1", "XA_1 A_2 VSS A_9"), "XA")
    with pytest.raises(CostError, match="no stack"):
        period_cost.first_of_stack(STACK, "XZ")


def test_string_becomes_one_resistor_of_the_summed_length():
    text, lengths = period_cost.merged_resistors(STRING)
    lines = text.splitlines()
    assert lengths == {"R": 183.75}
    assert [line for line in lines if line.startswith("XR")] == ["XR P VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=183.75"]
    assert sum(line.startswith("XM_") for line in lines) == 2


def test_broken_string_fails():
    with pytest.raises(CostError, match="does not follow"):
        period_cost.merged_resistors(STRING.replace("XR_1 R_1 R_2", "XR_1 R_9 R_2"))
    with pytest.raises(CostError, match="no resistor string"):
        period_cost.merged_resistors(STACK)


def test_instance_left_out_once():
    assert "XB" not in period_cost.without_instance(STACK, "XB")
    with pytest.raises(CostError, match="0 instances"):
        period_cost.without_instance(STACK, "xstart")


def test_committed_netlists_take_every_change():
    cells = period_cost.designs.ROOT / "cells" / "sky130"
    startup = period_cost.short_stacks((cells / "vref_startup.spice").read_text())
    assert sum(line.startswith(("XM5_", "XMB_")) for line in startup.splitlines()) == 2
    assert "xstart" not in period_cost.no_startup((cells / "vref_top.spice").read_text())
    _, lengths = period_cost.merged_resistors((cells / "vref_core.spice").read_text())
    assert set(lengths) == {"RT", "R1", "R2"}


# Deck and runs

def test_deck_swaps_the_options_line():
    body = (period_cost.designs.ROOT / period_cost.DECK).read_text()
    deck = period_cost.deck_text(body, [".lib x tt"], ["/a/b.spice"], [".param vdd = 1.2"], ".option method=trap")
    assert deck.splitlines()[0] == body.splitlines()[0]
    assert ".option method=trap" in deck and period_cost.OPTIONS not in deck
    with pytest.raises(CostError, match="once"):
        period_cost.deck_text(body.replace(period_cost.OPTIONS, ""), [], [], [], ".option method=trap")


def fake_run(log, wave):
    def run(deck, folder, name, kit=None, raws=None):
        (Path(folder) / f"{name}.log").write_text(log)
        if wave is not None:
            (Path(folder) / period_cost.WAVE).write_text(wave)
        return []
    return run


def ramp_wave(periods, points=50):
    times = np.linspace(0, periods * PERIOD, points * periods + 1)
    return "".join(f" {time:.9e}  {0.6 + 1e3 * time:.9e}\n" for time in times)


@pytest.fixture
def no_kit(monkeypatch):
    monkeypatch.setattr(kits, "corner_lines", lambda *args, **kwargs: [])


def test_run_gives_the_variant_figures(tmp_path, monkeypatch, no_kit):
    monkeypatch.setattr(spice, "run", fake_run(log_text(), ramp_wave(2)))
    results = period_cost.run_all(period_cost.VARIANTS[:2], tmp_path, 2, 2)
    assert set(results) == {"baseline", "trap"}
    assert results["trap"]["vref"] == pytest.approx(0.6 + 1e3 * 1.5 * PERIOD)
    assert results["trap"]["points"] == pytest.approx(4034 / 2)


def test_run_deck_carries_the_variant(tmp_path, monkeypatch, no_kit):
    decks = {}

    def run(deck, folder, name, kit=None, raws=None):
        decks[Path(folder).name] = deck
        return fake_run(log_text(), ramp_wave(2))(deck, folder, name)

    monkeypatch.setattr(spice, "run", run)
    chosen = [spec for spec in period_cost.VARIANTS if spec["name"] in ("trap", "edge_20ns", "no_startup")]
    period_cost.run_all(chosen, tmp_path, 2, 1)
    assert ".option reltol=5e-5 method=trap" in decks["trap"]
    assert ".param clk_edge = 2e-08" in decks["edge_20ns"]
    assert str(tmp_path.resolve() / "no_startup" / "vref_top.spice") in decks["no_startup"]
    assert "xstart" not in (tmp_path / "no_startup" / "vref_top.spice").read_text()


@pytest.mark.parametrize("log, wave, reason", [
    ("time points: 4034\n", "ramp", "lacks the rusage lines"),
    ("", "ramp", "lacks the rusage lines"),
    (None, None, "no waveform file"),
    (None, " 0.0 0.6\n 1e-6 zz\n", "could not convert"),
    (None, "short", "does not hold 2 periods"),
])
def test_failed_run_names_the_variant(tmp_path, monkeypatch, no_kit, log, wave, reason):
    waves = {"ramp": ramp_wave(2), "short": ramp_wave(1)}
    monkeypatch.setattr(spice, "run", fake_run(log_text() if log is None else log, waves.get(wave, wave)))
    with pytest.raises(CostError, match=rf"(?s)gear_1e-4: .*{reason}"):
        period_cost.run_all(period_cost.VARIANTS[2:3], tmp_path, 2, 1)


def test_ngspice_error_names_the_variant(tmp_path, monkeypatch, no_kit):
    def run(*args, **kwargs):
        raise spice.SpiceError("ngspice failed on period_cost.sp")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(CostError, match="baseline: ngspice failed"):
        period_cost.run_all(period_cost.VARIANTS[:1], tmp_path, 2, 1)


def test_points_against_length_of_time_fails(tmp_path, monkeypatch, no_kit):
    log = log_text().replace("time points: 4034", "time points: 4035")
    monkeypatch.setattr(spice, "run", fake_run(log, ramp_wave(2)))
    with pytest.raises(CostError, match="baseline: length\\(time\\) is 4035"):
        period_cost.run_all(period_cost.VARIANTS[:1], tmp_path, 2, 1)


# Table

def test_table_shares_and_differences():
    def row(cpu, vref):
        return {"points": 200, "iterations": 3.6, "rejected": 0.25, "cpu_s": cpu, "load": 0.75, "vref": vref}

    chosen = [period_cost.VARIANTS[0], period_cost.VARIANTS[1], period_cost.VARIANTS[8]]
    results = {"baseline": row(0.8, 0.6), "trap": row(0.6, 0.60003), "no_startup": row(0.5, 0.59999)}
    lines = period_cost.table(chosen, results, 20, {"R1": 735.0}).splitlines()
    trap = next(line for line in lines if line.startswith("| trap "))
    startup = next(line for line in lines if line.startswith("| no_startup "))
    assert trap.split("|")[8].strip() == "" and "+30.0" in trap
    assert startup.split("|")[8].strip() == "38 %" and "-10.0" in startup
    assert lines[-1] == "one_resistor strings: R1 735 um"
