import math
from pathlib import Path

import numpy as np
import pytest

from gimlet_vref import design as designs
from gimlet_vref import fit, fit_check
from gimlet_vref.fit_check import CheckError

ROOT = Path(__file__).resolve().parent.parent
ENTRY = {"name": "nfet_01v8_lvt", "model": "sky130_fd_pr__nfet_01v8_lvt", "w_um": 10.0, "l_um": 1.0,
         "n": 1.38, "nb": 1.18, "vth0_v": 0.496, "alpha_v_per_k": -0.205e-3, "is0_a": 5.9e-6,
         "gamma": 0.29, "sigma": 0.0113}
CASCODE = {"name": "nfet_03v3_nvt", "sigma": 0.0387, "nb": 1.152}


# Agreement within 10 %

@pytest.mark.parametrize("second, ok", [(1.0 / 1.099, True), (1.0 / 1.101, False),
                                        (1.0 / 0.901, True), (1.0 / 0.899, False)])
def test_agreement_just_inside_and_past_ten_percent(second, ok):
    assert fit_check.agreement("n", 1.0, second)["ok"] is ok


# sigma within 25 %, a looser bound because gds / gm at one point scatters more than n
@pytest.mark.parametrize("error, ok", [(0.24, True), (0.26, False), (-0.24, True), (-0.26, False)])
def test_sigma_just_inside_and_past_a_quarter(error, ok):
    assert fit_check.agreement("sigma", 0.0113 * (1 + error), 0.0113, fit_check.SIGMA_TOLERANCE)["ok"] is ok


@pytest.mark.parametrize("fitted", [2.0 * -0.2e-3, 0.5 * -0.2e-3, 0.2e-3])
def test_factor_of_two_and_sign_error_fail(fitted):
    assert not fit_check.agreement("alpha_v_per_k", fitted, -0.2e-3)["ok"]


@pytest.mark.parametrize("fitted, second", [(float("nan"), 1.0), (1.0, None), (1.0, 0.0), ("1.3", 1.3)])
def test_agreement_of_bad_values_fails(fitted, second):
    with pytest.raises(CheckError):
        fit_check.agreement("n", fitted, second)


# Figures from sweeps

def test_slope_factor():
    ut = fit.K_OVER_Q * fit.T0
    assert fit_check.slope_factor(1e-8, 1e-8 / (1.4 * ut)) == pytest.approx(1.4)
    with pytest.raises(CheckError):
        fit_check.slope_factor(1e-8, 0.0)


def test_vgs_at_interpolates_in_log_current():
    vgs = np.arange(0.2, 0.4, 0.01)
    current = 1e-9 * np.exp((vgs - 0.2) / 0.035)
    assert fit_check.vgs_at(vgs, current, 1e-9 * math.exp(0.0531 / 0.035)) == pytest.approx(0.2531, abs=1e-9)


def test_vgs_at_takes_the_first_crossing():
    vgs = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
    current = np.array([1e-10, 1e-8, 1e-10, 1e-8, 1e-6])
    assert fit_check.vgs_at(vgs, current, 1e-9) == pytest.approx(0.15)


@pytest.mark.parametrize("vgs, current", [
    ([0.1, 0.2, 0.3], [1e-12, 1e-11, 1e-10]),
    ([0.3, 0.2, 0.1], [1e-8, 1e-9, 1e-10]),
    ([0.1], [1e-9]),
    ([0.1, 0.2, 0.3], [1e-8, 1e-7, 1e-6]),
])
def test_vgs_at_of_unusable_sweep_fails(vgs, current):
    with pytest.raises(CheckError):
        fit_check.vgs_at(vgs, current, 1e-9)


def test_model_vgs_inverts_the_fitted_model():
    current = 3e-8
    vgs = fit_check.model_vgs(ENTRY, 320.0, current)
    params = [ENTRY["n"], ENTRY["nb"], ENTRY["vth0_v"], ENTRY["alpha_v_per_k"], math.log(ENTRY["is0_a"]),
              ENTRY["gamma"], ENTRY["sigma"]]
    assert math.exp(fit.log_current(params, 320.0, vgs, fit_check.VDS, 0.0)) == pytest.approx(current)


@pytest.mark.parametrize("alpha", [-0.205e-3, 0.41e-3])
def test_alpha_from_slope_recovers_the_model_alpha(alpha):
    entry = dict(ENTRY, alpha_v_per_k=alpha)
    current = 1e-8
    cold, hot = fit.T0 - fit_check.STEP_K, fit.T0 + fit_check.STEP_K
    slope = (fit_check.model_vgs(entry, hot, current) - fit_check.model_vgs(entry, cold, current)) / (hot - cold)
    assert fit_check.alpha_from_slope(ENTRY, slope, current) == pytest.approx(alpha, rel=1e-9)


def test_missing_trace_fails():
    with pytest.raises(CheckError, match="no trace"):
        fit_check.trace({"v(g)": np.zeros(3)}, "i(vm)", "cold.raw")
    with pytest.raises(CheckError, match="non-finite"):
        fit_check.trace({"i(vm)": np.array([np.nan])}, "i(vm)", "cold.raw")
    with pytest.raises(CheckError, match="empty"):
        fit_check.trace({"i(vm)": np.array([])}, "i(vm)", "cold.raw")


# Line prediction

def test_line_prediction_by_hand():
    # 0.0113 * 0.0387 / (1.152 + 0.0387 + 0.0113) = 0.3639e-3
    assert fit_check.line_prediction(ENTRY, CASCODE) == pytest.approx(0.3639, abs=1e-4)


@pytest.mark.parametrize("input_fit, cascode_fit", [
    (dict(ENTRY, sigma=-0.01), CASCODE), (dict(ENTRY, sigma=0.0), CASCODE),
    (ENTRY, dict(CASCODE, sigma=-0.01)), (ENTRY, dict(CASCODE, sigma=0.0)),
    (ENTRY, dict(CASCODE, nb=0.999))])
def test_line_prediction_of_unusable_dibl_terms_fails(input_fit, cascode_fit):
    with pytest.raises(CheckError, match="not usable"):
        fit_check.line_prediction(input_fit, cascode_fit)


def test_line_prediction_at_nb_of_one():
    # 0.0113 * 0.0387 / (1 + 0.0387 + 0.0113) = 0.4165e-3
    assert fit_check.line_prediction(ENTRY, dict(CASCODE, nb=1.0)) == pytest.approx(0.4165, abs=1e-4)


@pytest.mark.parametrize("predicted, ok", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_within_factor_both_sides(predicted, ok):
    assert fit_check.within_factor(predicted, 1.0)[1] is ok


def test_within_factor_of_zero_measurement_fails():
    with pytest.raises(CheckError):
        fit_check.within_factor(0.4, 0.0)


@pytest.mark.parametrize("ok, listed, passes", [(True, False, True), (False, True, True),
                                                (True, True, False), (False, False, False)])
def test_line_verdict(ok, listed, passes):
    assert fit_check.line_verdict(ok, listed)[0] is passes


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\n\ngimlet:solver:line_sensitivity   not compared yet; the fitted sigma misses\n"
                    "vref_sky130:spec:tc_box  reason\n")
    rows = fit_check.pending_rows(path)
    assert rows["vref_sky130:spec:tc_box"] == "reason"
    assert fit_check.miss_listed(rows)
    assert not fit_check.miss_listed({"gimlet:solver:line_sensitivity": "not compared yet"})
    assert not fit_check.miss_listed({"vref_sky130:spec:tc_box": "the fitted sigma misses"})
    with pytest.raises(CheckError, match="no pending list"):
        fit_check.pending_rows(tmp_path / "none")


def test_pending_key_listed_twice_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("gimlet:solver:line_sensitivity   the fitted sigma misses\n"
                    "gimlet:solver:line_sensitivity   met\n")
    with pytest.raises(CheckError, match="listed twice"):
        fit_check.pending_rows(path)


def values_file(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + (f"core_line,tt,{line},mV/V,layout\n" if line else "")
                    + "core_vref,tt,0.628,V,layout\n")
    return path


def test_line_check_reads_core_line(tmp_path):
    fits = fit.load("sky130", ROOT / "fits" / "sky130.toml")
    core = designs.load("sky130")["core"]
    predicted = fit_check.line_prediction(fit.device_fit(fits, "nfet_01v8_lvt", core["input"]["l"]),
                                          fit.device_fit(fits, "nfet_03v3_nvt", core["cascode"]["l"]))
    pending = tmp_path / "pending"
    pending.write_text("")
    assert fit_check.line_check("sky130", fits, values_file(tmp_path, 1.49 * predicted), pending)
    assert not fit_check.line_check("sky130", fits, values_file(tmp_path, 1.51 * predicted), pending)


@pytest.mark.parametrize("line", [None, "lots"])
def test_line_check_of_missing_or_garbled_row_fails(tmp_path, line):
    fits = fit.load("sky130", ROOT / "fits" / "sky130.toml")
    with pytest.raises((CheckError, fit_check.second_calc.CompareError)):
        fit_check.line_check("sky130", fits, values_file(tmp_path, line), tmp_path / "pending")


def test_unknown_kit_fails():
    assert fit_check.main(["nokit"]) == 1


def test_missing_fits_file_fails(tmp_path):
    assert fit_check.main(["sky130", "--fits", str(tmp_path / "none.toml")]) == 1


def test_device_checks_on_committed_sky130_fits(tmp_path):
    fits = fit.load("sky130", ROOT / "fits" / "sky130.toml")
    entry, result = fit_check.device_checks("sky130", fits, tmp_path)
    assert entry["l_um"] == 1.0
    assert [check["name"] for check in result["checks"]] == ["n", "alpha_v_per_k", "sigma"]
    assert all(check["ok"] for check in result["checks"])
    assert result["slope"] < 0
