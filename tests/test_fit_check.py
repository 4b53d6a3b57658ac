import math
from pathlib import Path

import numpy as np
import pytest

from gimlet_vref import core as solver
from gimlet_vref import design as designs
from gimlet_vref import fit, fit_check, spice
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


# Local sigma at the solved bias

# n, n_vsb, nb, nb2, Vth, sigma of the core model, and its ln IS
CORE_PARAMS = [1.4, 0.02, 1.2, 0.05, 0.45, 0.013]
LOG_IS = math.log(2e-7)


def model_currents(params, vgs, vds, vsb, vds_step=fit_check.LOCAL_VDS_STEP, vgs_step=fit_check.LOCAL_VGS_STEP):
    return {name: math.exp(float(fit.core_log_current(params, LOG_IS, fit.T0, vgs + gate * vgs_step,
                                                       vds + drain * vds_step, vsb)))
            for name, (gate, drain) in fit_check.LOCAL_POINTS.items()}


@pytest.mark.parametrize("sigma", [0.005, 0.013, 0.045])
def test_local_sigma_gives_back_the_model_sigma(sigma):
    # weak inversion, where ln ID is close to linear in VGS and VDS
    params = CORE_PARAMS[:5] + [sigma]
    currents = model_currents(params, 0.2, 0.4, 0.2)
    assert fit_check.local_sigma(currents, fit_check.LOCAL_VDS_STEP, fit_check.LOCAL_VGS_STEP) \
        == pytest.approx(sigma, rel=1e-4)


def test_local_sigma_in_moderate_inversion():
    # the VGS step spans 0.14 of xf there, so the central difference is off by a little
    currents = model_currents(CORE_PARAMS, 0.5, 0.4, 0.0)
    assert fit_check.local_sigma(currents, fit_check.LOCAL_VDS_STEP, fit_check.LOCAL_VGS_STEP) \
        == pytest.approx(0.013, rel=1e-3)


@pytest.mark.parametrize("vds_step, vgs_step", [(0.0, 0.005), (-0.02, 0.005), (0.02, 0.0), (None, 0.005)])
def test_local_sigma_of_a_step_that_is_not_positive_fails(vds_step, vgs_step):
    currents = model_currents(CORE_PARAMS, 0.3, 0.4, 0.2)
    with pytest.raises(CheckError, match="not a positive step"):
        fit_check.local_sigma(currents, vds_step, vgs_step)


@pytest.mark.parametrize("name, value", [("drain_low", 0.0), ("gate_high", -1e-9), ("centre", float("nan")),
                                         ("drain_high", None), ("gate_low", "1e-8")])
def test_local_sigma_of_a_current_that_is_not_positive_fails(name, value):
    currents = model_currents(CORE_PARAMS, 0.3, 0.4, 0.2)
    currents[name] = value
    with pytest.raises(CheckError, match=f"ID at {name}"):
        fit_check.local_sigma(currents, 0.02, 0.005)


def test_local_sigma_of_a_current_falling_with_vgs_fails():
    currents = model_currents(CORE_PARAMS, 0.3, 0.4, 0.2)
    currents["gate_low"], currents["gate_high"] = currents["gate_high"], currents["gate_low"]
    with pytest.raises(CheckError, match="does not rise with VGS"):
        fit_check.local_sigma(currents, 0.02, 0.005)


def core_device(sigma, vth=0.45):
    temps = fit.T0 + np.array([-50.0, 0.0, 50.0])
    row = CORE_PARAMS[:4] + [vth, sigma, LOG_IS]
    return solver.Device("synthetic", temps, [row] * 3)


NETWORK = solver.Core("modified", 4, core_device(0.013), lambda t: 1e6, lambda t: 2e5, 1.2,
                      core_device(0.04, vth=0.0), 0.1)
SOLVED = {"vref": 0.5, "vgs1": 0.35, "vds1": 0.4, "v1": 0.15, "vgs2": 0.3, "vds2": 0.38, "vs2": 0.2,
          "d1": 0.55, "d2": 0.58}
PARTS = {"input": {"model": "sg13_lv_nmos", "w": 10.0, "l": 4.0},
         "cascode": {"model": "sg13_lv_nmos", "w": 10.0, "l": 8.0}}


def test_core_biases_of_each_device():
    biases = fit_check.core_biases(NETWORK, SOLVED)
    assert biases["M1"] == (0.35, 0.4, 0.15)
    assert biases["M2"] == (0.3, 0.38, 0.2)
    assert biases["C1"] == pytest.approx((0.05, 0.65, 0.55))
    assert biases["C2"] == pytest.approx((0.02, 0.62, 0.58))


def test_local_deck_steps_each_device_about_its_bias():
    deck = fit_check.local_deck("sg13g2", {"m1": (PARTS["input"], (0.35, 0.4, 0.15))}, 0.02, 0.005)
    assert ".option reltol=1e-6" in deck
    assert "vb_m1 b_m1 0 dc -0.150000" in deck
    assert "vd_m1_drain_low d_m1_drain_low 0 dc 0.380000" in deck
    assert "vd_m1_drain_high d_m1_drain_high 0 dc 0.420000" in deck
    assert "vg_m1_gate_high g_m1_gate_high 0 dc 0.355000" in deck
    assert "Xm1_centre m_m1_centre g_m1_centre 0 b_m1 sg13_lv_nmos w=10u l=4u" in deck
    assert sum(line.startswith("X") for line in deck.splitlines()) == len(fit_check.LOCAL_POINTS)


def model_run(sigmas, drop=None, value=None):
    """A stand-in for ngspice: each instance's current from the core model at the deck's own source values."""
    def run(deck, folder, name, kit=None, raws=None):
        sources = {}
        for line in deck.splitlines():
            fields = line.split()
            if line.startswith(("vg_", "vd_", "vb_")):
                sources[fields[0]] = float(fields[-1])
        traces = {}
        for device, sigma in sigmas.items():
            params = CORE_PARAMS[:5] + [sigma]
            for point in fit_check.LOCAL_POINTS:
                tag = f"{device}_{point}"
                log_id = fit.core_log_current(params, LOG_IS, fit.T0, sources[f"vg_{tag}"], sources[f"vd_{tag}"],
                                              -sources[f"vb_{device}"])
                traces[f"i(vm_{tag})"] = np.array([math.exp(float(log_id))])
        if drop:
            del traces[drop]
        if value is not None:
            traces["i(vm_m2_gate_low)"] = np.array([value])
        return traces
    return run


SIGMAS = {"m1": 0.011, "m2": 0.012, "c1": 0.03, "c2": 0.035}


def test_local_sigmas_from_the_run(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", model_run(SIGMAS))
    result = fit_check.local_sigmas("sg13g2", NETWORK, SOLVED, PARTS, tmp_path)
    assert {name: entry["local"] for name, entry in result.items()} == pytest.approx(
        {name.upper(): sigma for name, sigma in SIGMAS.items()}, rel=1e-3)
    assert result["M1"]["fitted"] == pytest.approx(0.013)
    assert result["C2"]["fitted"] == pytest.approx(0.04)
    assert result["C1"]["bias"] == pytest.approx((0.05, 0.65, 0.55))


@pytest.mark.parametrize("drop, value, match", [("i(vm_c1_drain_high)", None, "no trace"),
                                                (None, float("nan"), "non-finite"),
                                                (None, 0.0, "M2: ID at gate_low")])
def test_local_sigmas_of_a_missing_or_garbled_run_fail(monkeypatch, tmp_path, drop, value, match):
    monkeypatch.setattr(spice, "run", model_run(SIGMAS, drop, value))
    with pytest.raises(CheckError, match=match):
        fit_check.local_sigmas("sg13g2", NETWORK, SOLVED, PARTS, tmp_path)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "local.raw"
    path.write_text("Title: local\nNo. Variables: 2\nValues:\n garbled\n")
    with pytest.raises(spice.SpiceError):
        spice.read_raw(path)


def test_local_core_with_the_fitted_sigmas_gives_the_straight_line_figure():
    network = solver.Core("modified", 4, core_device(0.013), lambda t: 1e6, lambda t: 2e5, 1.2,
                          core_device(0.04, vth=0.05))
    point = solver.solve_point(network, fit.T0)
    biases = fit_check.core_biases(network, point)
    own = {name: {"bias": bias, "local": 0.013 if name.startswith("M") else 0.04} for name, bias in biases.items()}
    straight = solver.line_sensitivity(network, 1.0, 1.8)
    assert solver.line_sensitivity(fit_check.local_core(network, own), 1.0, 1.8) == pytest.approx(straight, rel=1e-6)
    steeper = {name: dict(entry, local=1.5 * entry["local"]) for name, entry in own.items()}
    assert solver.line_sensitivity(fit_check.local_core(network, steeper), 1.0, 1.8) > 1.2 * straight
    assert network.devices == {}


def test_local_report_on_committed_sg13g2_fits(tmp_path):
    sigmas = fit_check.local_report("sg13g2", None, tmp_path)
    assert list(sigmas) == ["M1", "M2", "C1", "C2"]
    for entry in sigmas.values():
        assert 0.5 < entry["local"] / entry["fitted"] < 2
        assert 1e-8 < entry["current"] < 1e-6
