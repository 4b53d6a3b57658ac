import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "core.sp"
VCAS_BENCH = ROOT / "benches" / "core_vcas.sp"
CASES = ROOT / "tests" / "cases"
STANDIN = CASES / "core_standin.spice"
VCAS_STANDIN = CASES / "core_vcas_standin.spice"
LINE = re.compile(r"^(\w+) = (\S+)$")
FIGURES = {"vref_v", "ibranch_ua", "casc_vds_mv", "input_vds_mv", "line_mv_per_v", "tc_ppm"}


def run_deck(tmp_path, core=STANDIN, base=0.6, line=1e-3, tc1=0.0, tc2=0.0, vdd=1.2, extra="",
             bench=BENCH, vdd_hi=1.8):
    # the same parameters and cell inclusion that signoff puts ahead of the deck
    body = bench.read_text().split("\n", 1)[1]
    body, count = re.subn(r"^xdut .* vref_core$", rf"\g<0> base={base} line={line} tc1={tc1} tc2={tc2} {extra}",
                          body, flags=re.MULTILINE)
    assert count == 1, f"{bench} instantiates vref_core {count} times"
    deck = "\n".join([
        "* core bench against a stand-in",
        f".param vdd={vdd} vdd_lo=1.0 vdd_nom=1.2 vdd_hi={vdd_hi}",
        ".temp 27",
        f".include {core}",
        body])
    (tmp_path / "bench.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


# SG13G2 bench: VCAS is driven 0.25 V above VREF and the stand-ins' drains sit 0.2 V under it
def run_vcas_deck(tmp_path, core=VCAS_STANDIN, base=0.37, **parameters):
    return run_deck(tmp_path, core=core, base=base, bench=VCAS_BENCH, vdd_hi=1.5, **parameters)


def figures_of(log):
    figures = {}
    for text in log.splitlines():
        match = LINE.match(text.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def errors_of(log):
    return [text.strip() for text in log.splitlines() if text.strip().startswith("Error:")]


def run_bench(tmp_path, **parameters):
    log = run_deck(tmp_path, **parameters)
    assert not errors_of(log), log
    return figures_of(log)


def box_tc(base, line, tc1, tc2, vdd):
    values = [base + line * vdd + tc1 * (t - 27) + tc2 * (t - 27) ** 2 for t in range(-20, 86)]
    return (max(values) - min(values)) / (values[47] * 105) * 1e6


@pytest.mark.parametrize("line", [2e-3, -2e-3])
def test_line_sensitivity_either_slope(tmp_path, line):
    figures = run_bench(tmp_path, line=line)
    assert figures["line_mv_per_v"] == pytest.approx(2.0, rel=1e-3)
    assert figures["vref_v"] == pytest.approx(0.6 + line * 1.2, rel=1e-4)


@pytest.mark.parametrize("tc1", [5e-5, -5e-5])
def test_box_tc_either_slope(tmp_path, tc1):
    figures = run_bench(tmp_path, tc1=tc1)
    assert figures["tc_ppm"] == pytest.approx(box_tc(0.6, 1e-3, tc1, 0, 1.2), rel=1e-3)


def test_box_tc_with_curvature_uses_27c(tmp_path):
    # a bow puts the extremum inside the range; 27 C is the reference, not an end point
    figures = run_bench(tmp_path, tc1=1e-5, tc2=-4e-7)
    assert figures["tc_ppm"] == pytest.approx(box_tc(0.6, 1e-3, 1e-5, -4e-7, 1.2), rel=1e-3)


def test_branch_current_and_headroom(tmp_path):
    figures = run_bench(tmp_path, vdd=1.2)
    # stand-in draws 1.2 V / 200k in each drain divider, six microamps in all, halved
    assert figures["ibranch_ua"] == pytest.approx(6.0, rel=1e-3)
    assert figures["casc_vds_mv"] == pytest.approx(600.0, rel=1e-3)
    assert figures["input_vds_mv"] == pytest.approx(600.0 - 0.3 * figures["vref_v"] * 1e3, rel=1e-3)


def test_healthy_core_prints_every_figure(tmp_path):
    log = run_deck(tmp_path)
    assert not errors_of(log)
    assert set(figures_of(log)) == FIGURES


# landings on a rail, where a real amplifier saturates, void the run
def test_open_branch_reports_error_and_no_figures(tmp_path):
    log = run_deck(tmp_path, core=CASES / "core_clamp_open.spice")
    assert errors_of(log)[0].startswith("Error: the core left its operating point in the op analysis")
    assert not figures_of(log)


@pytest.mark.parametrize("kit, runner, step", [
    ("sky130", run_deck, "core_clamp_step.spice"), ("sg13g2", run_vcas_deck, "core_vcas_step.spice")])
def test_one_temperature_on_the_rail_voids_the_run(tmp_path, kit, runner, step):
    # op and supply sweep are healthy; only the -8 C point of the temperature sweep lands
    log = runner(tmp_path, core=CASES / step)
    assert errors_of(log) == [
        "Error: the core left its operating point in the temperature sweep at -8 C,"
        " with VREF within 0.01 V of a rail or V1, V2 outside the supply"]
    assert not figures_of(log)


def test_supply_sweep_landing_names_the_supply(tmp_path):
    # VREF = 1.5 - 0.5 VDD meets VDD at vdd_lo
    log = run_deck(tmp_path, base=1.5, line=-0.5)
    errors = errors_of(log)
    assert len(errors) == 1 and "supply sweep at VDD = 1 V" in errors[0]
    assert not figures_of(log)


def test_landing_below_ground_voids_the_run(tmp_path):
    log = run_deck(tmp_path, base=-0.1)
    assert errors_of(log)
    assert not figures_of(log)


def assert_landed(log, landed):
    """A landing at the op point is one error and no figures; a healthy run prints every figure."""
    if landed:
        assert errors_of(log)[0].startswith("Error: the core left its operating point in the op analysis")
        assert not figures_of(log)
    else:
        assert not errors_of(log), log
        assert set(figures_of(log)) == FIGURES


# each kit's deck, its stand-in with taps that can leave the supply, and that stand-in's VREF
DECKS = {"sky130": (run_deck, CASES / "core_taps_outside.spice", 0.6),
         "sg13g2": (run_vcas_deck, CASES / "core_vcas_taps_outside.spice", 0.37)}


# the 10 mV margin at each rail, 1 mV inside and 1 mV past, with VREF = base + line * VDD
@pytest.mark.parametrize("kit", DECKS)
@pytest.mark.parametrize("base, line, landed", [
    (0.011, 0.0, False), (0.009, 0.0, True),
    (-0.011, 1.0, False), (-0.009, 1.0, True)])
def test_vref_just_inside_and_past_the_rail_margin(tmp_path, kit, base, line, landed):
    log = DECKS[kit][0](tmp_path, base=base, line=line)
    assert_landed(log, landed)


# V1 and V2 at top * VDD + offset: 1 mV inside and past VDD, and inside and past 10 mV below ground
@pytest.mark.parametrize("kit", DECKS)
@pytest.mark.parametrize("top, offset, landed", [
    (1, -0.001, False), (1, 0.001, True),
    (0, -0.009, False), (0, -0.011, True)])
def test_taps_just_inside_and_past_the_supply(tmp_path, kit, top, offset, landed):
    runner, taps, vref = DECKS[kit]
    log = runner(tmp_path, core=taps, line=0.0, extra=f"top={top} offset={offset}")
    assert_landed(log, landed)
    if not landed:
        assert figures_of(log)["vref_v"] == pytest.approx(vref, abs=1e-4)


def test_vcas_bench_prints_every_figure(tmp_path):
    log = run_vcas_deck(tmp_path, line=2e-3, tc1=1e-5, tc2=-4e-7)
    assert_landed(log, False)
    figures = figures_of(log)
    assert figures["vref_v"] == pytest.approx(0.37 + 2e-3 * 1.2, rel=1e-4)
    assert figures["line_mv_per_v"] == pytest.approx(2.0, rel=1e-3)
    assert figures["tc_ppm"] == pytest.approx(box_tc(0.37, 2e-3, 1e-5, -4e-7, 1.2), rel=1e-3)


def test_vcas_follows_vref_into_the_headroom(tmp_path):
    log = run_vcas_deck(tmp_path)
    assert_landed(log, False)
    figures = figures_of(log)
    drain = figures["vref_v"] + 0.05
    assert figures["casc_vds_mv"] == pytest.approx((1.2 - drain) * 1e3, rel=1e-4)
    assert figures["input_vds_mv"] == pytest.approx((drain - 0.3 * figures["vref_v"]) * 1e3, rel=1e-4)
    # both drain resistors carry (VDD - drain) / 100k, halved
    assert figures["ibranch_ua"] == pytest.approx((1.2 - drain) / 100e3 * 1e6, rel=1e-4)


# the step's VREF 1 mV inside and past the 10 mV margin at each rail, at 40 C alone
@pytest.mark.parametrize("peak, landed", [
    (1.189, False), (1.191, True),
    (0.011, False), (0.009, True)])
def test_vcas_step_just_inside_and_past_the_rail_margin(tmp_path, peak, landed):
    log = run_vcas_deck(tmp_path, core=CASES / "core_vcas_step.spice", extra=f"peak={peak} celsius=40")
    if landed:
        assert errors_of(log) == [
            "Error: the core left its operating point in the temperature sweep at 40 C,"
            " with VREF within 0.01 V of a rail or V1, V2 outside the supply"]
        assert not figures_of(log)
    else:
        assert not errors_of(log), log
        assert set(figures_of(log)) == FIGURES


def test_vcas_supply_sweep_landing_names_the_supply(tmp_path):
    # VREF = 1.5 - 0.5 VDD meets VDD at vdd_lo
    log = run_vcas_deck(tmp_path, base=1.5, line=-0.5)
    errors = errors_of(log)
    assert len(errors) == 1 and "supply sweep at VDD = 1 V" in errors[0]
    assert not figures_of(log)
