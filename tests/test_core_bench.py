import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "core.sp"
STANDIN = ROOT / "tests" / "cases" / "core_standin.spice"
LINE = re.compile(r"^(\w+) = (\S+)$")


def run_bench(tmp_path, base=0.6, line=1e-3, tc1=0.0, tc2=0.0, vdd=1.2):
    # the same parameters and cell inclusion that signoff puts ahead of the deck
    body = BENCH.read_text().split("\n", 1)[1]
    body = body.replace("xdut VDD 0 VREF V1 V2 vref_core",
                        f"xdut VDD 0 VREF V1 V2 vref_core base={base} line={line} tc1={tc1} tc2={tc2}")
    deck = "\n".join([
        "* core bench against a stand-in",
        f".param vdd={vdd} vdd_lo=1.0 vdd_nom=1.2 vdd_hi=1.8",
        ".temp 27",
        f".include {STANDIN}",
        body])
    (tmp_path / "bench.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for text in result.stdout.splitlines():
        match = LINE.match(text.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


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
