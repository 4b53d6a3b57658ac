import math
import re

import numpy as np
import pytest

from gimlet_vref import core, fit
from gimlet_vref.core import Core, Device, SolverError

T0 = core.T0
T0_C = core.T0_C
UT0 = fit.K_OVER_Q * T0


def synthetic(n=1.35, nb=1.35, vth0=0.45, alpha=-1e-3, is0=1.0, gamma=-1.5, sigma=0.0):
    """A unit deep in weak inversion at 0.1 uA, tabled at three temperatures so that its quadratics are exact there."""
    temps = np.array([T0 - 50, T0, T0 + 50])
    table = [[n, 0.0, nb, 0.0, vth0 + alpha * (t - T0), sigma, math.log(is0) + (2 + gamma) * math.log(t / T0)]
             for t in temps]
    return Device("synthetic", temps, table)


def flat(value):
    return lambda temp_k: value


def modified(dev=None, r=1.0e6, rt=2.0e5, units=4, cascode=None, vdd=1.2, shift=0.0):
    return Core("modified", units, dev or synthetic(), flat(r), flat(rt), vdd, cascode, shift)


# Operating point against the closed form

def test_modified_core_without_vds_term_gives_eq6():
    dev = synthetic(n=1.4, nb=1.2)
    network = modified(dev)
    point = core.solve_point(network, T0, vds_term=False)
    current = 1.4 / 1.2 * UT0 * math.log(4) / 2.0e5
    assert point["current"] == pytest.approx(current, rel=1e-3)
    vgs1 = core.invert_vgs(dev, T0, math.log(current), 0.0, current * 1.0e6)
    assert point["vref"] == pytest.approx(vgs1 + current * 1.0e6, abs=1e-4)


def test_plain_core_without_vds_term_gives_eq3():
    dev = synthetic(n=1.3, nb=1.1, vth0=0.9)
    network = Core("plain", 4, dev, flat(1.0e6), flat(2.0e5))
    point = core.solve_point(network, T0, vds_term=False)
    assert point["current"] == pytest.approx(1.3 * UT0 * math.log(4) / 2.0e5, rel=1e-3)
    assert point["vref"] == pytest.approx(point["vgs1"] + point["current"] * 1.0e6, rel=1e-12)


def test_cascodes_take_the_drains_below_the_supply():
    network = modified(cascode=synthetic(vth0=0.0), vdd=1.2)
    point = core.solve_point(network, T0)
    assert point["vref"] - 0.3 < point["d1"] < 1.2
    assert point["cascode_vds"] > 0.3


def test_vds_term_lowers_the_current_of_a_device_near_saturation():
    dev = synthetic()
    with_term = dev.log_current(T0, -0.2, 2 * UT0, 0.0)
    without = dev.log_current(T0, -0.2, 2 * UT0, 0.0, vds_term=False)
    assert without - with_term == pytest.approx(-math.log(1 - math.exp(-2)), rel=1e-3)


def test_moderate_inversion_needs_more_gate_voltage_than_eq2():
    dev = synthetic(is0=1e-7)
    weak = core.invert_vgs(dev, T0, math.log(3e-8), 0.5, 0.0)
    assert dev.log_current(T0, weak, 0.5, 0.0) < math.log(3e-8) - 0.3


# Saturation flag at 4 UT

@pytest.mark.parametrize("ratio, flagged", [(3.99, True), (4.01, False)])
def test_flag_is_set_just_under_four_ut(ratio, flagged):
    network = Core("plain", 4, synthetic(), flat(1.0e6), flat(2.0e5))
    current = 1e-7
    vgs2 = ratio * UT0
    vgs1 = vgs2 + current * 2.0e5
    point = core.operating_point(network, T0, np.array([vgs1, math.log(current)]))
    assert point["flag"] == flagged


def test_flag_watches_m1_as_well_as_m2():
    network = modified(vdd=1.2)
    x = np.array([0.6, math.log(1e-7)])
    narrow = Core(**{**network.__dict__, "vdd": 0.1 + 3.9 * UT0})
    point = core.operating_point(narrow, T0, x)
    assert point["vds1"] < 4 * UT0 and point["flag"]


# Continuation and errors

def test_sweep_holds_both_ranges_and_27c():
    network = modified()
    for low, high in core.RANGES.values():
        result = core.sweep(network, low, high)
        assert result.temp_c[0] == low and result.temp_c[-1] == high
        assert result.at(27.0)["vref"] == pytest.approx(core.solve_point(network, T0)["vref"], abs=1e-9)


def test_network_with_no_solution_is_an_error():
    # a threshold so low that VGS2 of the plain core must go negative
    network = Core("plain", 8, synthetic(vth0=-0.1), flat(1.0e6), flat(5.0e7))
    with pytest.raises(SolverError, match="no valid solution"):
        core.sweep(network, -20, 85)


def test_range_without_27c_is_an_error():
    with pytest.raises(SolverError, match="does not hold 27 C"):
        core.sweep(modified(), 30, 80)


def test_validity_names_a_vref_above_the_supply():
    network = modified(vdd=0.5)
    point = {"vref": 0.6, "current": 1e-7, "vds1": 0.1, "vds2": 0.1, "cascode_vds": math.inf}
    assert "outside 0 to VDD" in core.validity(network, point)


# Messages of a failed solve

def point(**values):
    """A hand-made operating point with every device on."""
    return {"vref": 0.6, "current": 1e-7, "vds1": 0.3, "vds2": 0.3, "d1": 1.0, "d2": 1.0, "cascode_vds": 0.2,
            **values}


@pytest.mark.parametrize("vref, fault", [(0.5, None), (0.5 + 1e-9, "VREF = 0.5 V lies outside 0 to VDD = 0.5 V"),
                                         (0.0, "VREF = 0 V lies outside 0 to VDD = 0.5 V"), (1e-9, None)])
def test_vref_just_inside_and_past_the_supply(vref, fault):
    assert core.validity(modified(vdd=0.5), point(vref=vref)) == fault


@pytest.mark.parametrize("values, fault", [
    ({"vds1": 0.0}, "M1 has VDS1 = 0 V, under zero"),
    ({"vds1": 1e-9}, None),
    ({"vds2": -0.012}, "M2 has VDS2 = -0.012 V, under zero"),
    ({"vds1": -0.02, "vds2": -0.01}, "M1 has VDS1 = -0.02 V, under zero"),
    ({"vds1": -0.01, "vds2": -0.02}, "M2 has VDS2 = -0.02 V, under zero"),
    ({"vds2": math.nan}, "M2 has VDS2 = nan V, under zero"),
    ({"cascode_vds": -0.003, "d1": 1.203, "d2": 1.1}, "C1 has VDS = -0.003 V, under zero"),
    ({"cascode_vds": -0.003, "d1": 1.1, "d2": 1.203}, "C2 has VDS = -0.003 V, under zero"),
    ({"cascode_vds": -0.03, "vds2": -0.01}, "C1 has VDS = -0.03 V, under zero"),
    ({"current": 0.0}, "no branch current (I = 0 A)"),
])
def test_validity_names_the_device_and_its_voltage(values, fault):
    assert core.validity(modified(cascode=synthetic()), point(**values)) == fault


@pytest.mark.parametrize("values, fault", [({"vds1": -0.02, "vds2": -0.01}, "M1 has VGS1 = VDS1 = -0.02 V"),
                                           ({"vds1": -0.01, "vds2": -0.02}, "M2 has VGS2 = VDS2 = -0.02 V")])
def test_validity_names_the_gate_of_a_diode(values, fault):
    network = Core("plain", 4, synthetic(), flat(1.0e6), flat(2.0e5))
    assert core.validity(network, point(cascode_vds=math.inf, **values)) == f"{fault}, under zero"


@pytest.mark.parametrize("ratio, fault", [(4.01, None), (3.99, f"M2 has VDS2 = {3.99 * UT0:.4g} V, under 4 UT")])
def test_stall_names_a_device_just_under_four_ut(ratio, fault):
    stopped = point(vds2=ratio * UT0, ut=UT0)
    cause = core.stall(modified(), stopped, np.array([0.01, -0.001]), "stopped")
    expected = "no convergence (stopped), residual 0.01 at the last vector"
    assert cause == (f"{expected}, where {fault}" if fault else expected)


def test_solve_names_m2_of_the_modified_core_and_the_temperature():
    with pytest.raises(SolverError) as caught:
        core.solve_point(modified(vdd=0.2), core.kelvin(85.0))
    assert re.fullmatch(r"modified core at 85\.0 C: no valid solution, no convergence \(.+\), residual not finite "
                        r"at the last vector, where M2 has VDS2 = -0\.\d+ V, under zero", str(caught.value))


def test_solve_names_a_diode_gate_under_zero():
    network = Core("plain", 8, synthetic(vth0=-0.1), flat(1.0e6), flat(5.0e7))
    with pytest.raises(SolverError, match=r"^plain core at -20\.0 C: .*, where M2 has VGS2 = VDS2 = -0\.\d+ V, "
                                          r"under zero$"):
        core.solve_point(network, core.kelvin(-20.0))


def test_solve_names_the_cascode_whose_drain_is_above_the_supply():
    network = modified(cascode=synthetic(), shift=1.5)
    with pytest.raises(SolverError, match=r"^modified core at 27\.0 C: .*, where C2 has VDS = -0\.\d+ V, under zero$"):
        core.solve_point(network, T0, vds_term=False)


def test_solve_names_a_converged_vref_over_the_supply():
    with pytest.raises(SolverError, match=r"^modified core at -20\.0 C: no valid solution, VREF = 0\.6\d+ V lies "
                                          r"outside 0 to VDD = 0\.6 V$"):
        core.solve_point(modified(synthetic(vth0=0.9), vdd=0.6), core.kelvin(-20.0))


# A sweep that fails part way

def diode_core(alpha):
    """A plain core whose VGS2 crosses zero inside -20 to 85 C: above 27 C when Vth falls, below it when Vth rises."""
    return Core("plain", 4, synthetic(vth0=0.2, alpha=alpha, is0=1e-5), flat(1.0e6), flat(2.0e5))


def check_partial(result, kind, solved, failed):
    """Solved temperatures from end to end in 1 C steps, and each failed run's cause at the end nearer 27 C."""
    assert list(result.temp_c) == list(np.arange(solved[0], solved[1] + 0.5))
    assert [(low, high) for low, high, _ in result.failed] == failed
    for low, high, cause in result.failed:
        first = high if high < T0_C else low
        assert cause.startswith(f"{kind} core at {first:.1f} C: no valid solution")


def test_sweep_failing_above_keeps_the_cold_side():
    with pytest.raises(SolverError) as caught:
        core.sweep(diode_core(-1e-3), -20, 85, vds_term=False)
    result = caught.value.partial
    last = result.temp_c[-1]
    check_partial(result, "plain", (-20.0, last), [(last + 1, 85.0)])
    # the continuation stops where VGS2 crosses zero, the plain core's failure in the paper
    assert 0.0 < result.points[-1]["vgs2"] < 0.003 and last > T0_C
    assert re.fullmatch(rf"plain core solved from -20 to {last:g} C; no solution from {last + 1:g} to 85 C: "
                        rf"plain core at {last + 1:.1f} C: no valid solution, no convergence \(.+\), residual "
                        r"[0-9.e-]+ at the last vector, where M2 has VGS2 = VDS2 = [0-9.e-]+ V, under 4 UT",
                        str(caught.value))
    returned = core.sweep(diode_core(-1e-3), -20, 85, vds_term=False, partial=True)
    assert list(returned.temp_c) == list(result.temp_c) and returned.failed == result.failed


def test_sweep_failing_below_keeps_the_hot_side():
    result = core.sweep(diode_core(2e-3), -20, 85, vds_term=False, partial=True)
    first = result.temp_c[0]
    check_partial(result, "plain", (first, 85.0), [(-20.0, first - 1)])
    assert 0.0 < result.points[0]["vgs2"] < 0.003 and first < T0_C
    assert "M2 has VGS2 = VDS2" in result.failed[0][2]


def test_sweep_failed_range_is_where_vref_passes_the_supply():
    # without the VDS term and DIBL, VREF does not move with the supply
    whole = core.sweep(modified(synthetic(vth0=0.9), vdd=1.2), -20, 85, vds_term=False)
    over = whole.temp_c[whole["vref"] > 0.62]
    assert len(over) and over[0] == -20.0 and over[-1] < T0_C
    result = core.sweep(modified(synthetic(vth0=0.9), vdd=0.62), -20, 85, vds_term=False, partial=True)
    check_partial(result, "modified", (over[-1] + 1, 85.0), [(-20.0, over[-1])])
    vref = whole.at(over[-1])["vref"]
    assert result.failed[0][2].endswith(f"VREF = {vref:.4g} V lies outside 0 to VDD = 0.62 V")


def test_sweep_failing_on_both_sides():
    result = core.sweep(modified(vdd=0.22), -20, 85, partial=True)
    assert len(result.failed) == 2
    (_, cold_high, cold), (hot_low, _, hot) = result.failed
    check_partial(result, "modified", (cold_high + 1, hot_low - 1), [(-20.0, cold_high), (hot_low, 85.0)])
    assert "VREF = 0.22" in cold and "VREF = -" in hot
    with pytest.raises(SolverError, match=rf"^modified core solved from {cold_high + 1:g} to {hot_low - 1:g} C; "
                                          rf"no solution from -20 to {cold_high:g} C: .*; "
                                          rf"no solution from {hot_low:g} to 85 C: .*outside 0 to VDD = 0\.22 V$"):
        core.sweep(modified(vdd=0.22), -20, 85)


def test_sweep_with_one_failed_temperature():
    temps = core.sweep(modified(synthetic(vth0=0.9), vdd=1.2), 26, 28, vds_term=False)
    vdd = (temps.at(26.0)["vref"] + temps.at(27.0)["vref"]) / 2
    with pytest.raises(SolverError, match=r"^modified core solved from 27 to 28 C; no solution at 26 C: "
                                          r"modified core at 26\.0 C: ") as caught:
        core.sweep(modified(synthetic(vth0=0.9), vdd=vdd), 26, 28, vds_term=False)
    assert list(caught.value.partial.temp_c) == [27.0, 28.0]


def test_sweep_failing_at_27c_keeps_nothing():
    network = Core("plain", 8, synthetic(vth0=-0.1), flat(1.0e6), flat(5.0e7))
    for partial in (False, True):
        with pytest.raises(SolverError, match=r"^plain core at 27\.0 C: no valid solution") as caught:
            core.sweep(network, -20, 85, partial=partial)
        assert caught.value.partial is None


def test_whole_sweep_has_no_failed_range():
    assert core.sweep(modified(), -20, 85, partial=True).failed == []


# TC null: the extremum of VREF

def curve(shape):
    temps = np.arange(-20.0, 86.0)
    return temps, shape(temps)


def test_null_of_a_maximum():
    temps, vref = curve(lambda t: 0.6 - 1e-6 * (t - 31.3) ** 2)
    assert core.extremum(temps, vref) == pytest.approx(31.3, abs=0.05)


def test_null_of_a_minimum():
    temps, vref = curve(lambda t: 0.6 + 1e-6 * (t - 12.6) ** 2)
    assert core.extremum(temps, vref) == pytest.approx(12.6, abs=0.05)


@pytest.mark.parametrize("maximum, minimum, expected", [(10.0, 60.0, 10.0), (60.0, 10.0, 10.0),
                                                        (0.0, 40.0, 40.0), (40.0, 0.0, 40.0)])
def test_null_nearer_27c_when_maximum_and_minimum_are_both_inside(maximum, minimum, expected):
    temps = np.arange(-20.0, 86.0)
    vref = 0.6 + 1e-3 * np.exp(-((temps - maximum) / 8) ** 2) - 1e-3 * np.exp(-((temps - minimum) / 8) ** 2)
    assert core.extremum(temps, vref) == pytest.approx(expected, abs=1.0)


def test_noise_on_a_flat_curve_is_no_null():
    temps = np.arange(-20.0, 86.0)
    noise = 1e-9 * np.where(np.arange(len(temps)) % 2, 1.0, -1.0)
    vref = 0.6 - 1e-6 * (temps - 8.0) ** 2 + noise
    assert core.extremum(temps, vref) == pytest.approx(8.0, abs=0.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_monotonic_curve_takes_the_flatter_end(sign):
    temps, cold_flat = curve(lambda t: 0.6 - sign * 1e-8 * (t + 21) ** 2)
    assert core.extremum(temps, cold_flat) == -20.0
    temps, hot_flat = curve(lambda t: 0.6 - sign * 1e-8 * (86 - t) ** 2)
    assert core.extremum(temps, hot_flat) == 85.0


@pytest.mark.parametrize("temps, vref", [([0.0, 1.0], [0.6, 0.6]), ([0.0, 1.0, 2.0], [0.6, math.nan, 0.6]),
                                         ([2.0, 1.0, 0.0], [0.6, 0.7, 0.6])])
def test_null_of_garbled_curve_is_an_error(temps, vref):
    with pytest.raises(SolverError):
        core.extremum(temps, vref)


def test_box_tc_of_a_known_curve():
    temps = np.arange(-20.0, 86.0)
    vref = 0.6 + 1e-5 * (temps - 27)
    assert core.box_tc_ppm(temps, vref) == pytest.approx(1e-5 * 105 / (0.6 * 105) * 1e6, rel=1e-9)


# Sizing

def test_size_gives_the_current_and_a_zero_slope_at_27c():
    dev = synthetic(n=1.35, nb=1.2, sigma=0.01)
    cascode = synthetic(vth0=-0.05, sigma=0.03)
    tc = lambda temp_k: 1 - 1e-4 * (temp_k - T0)
    rt0, r0 = core.size_core("modified", 4, dev, cascode, 0.0, tc, 2e-7, 1.2, True)
    network = core.build_core("modified", 4, dev, cascode, 0.0, rt0, r0, tc, 1.2)
    result = core.sweep(network, 26, 28)
    assert result.at(27.0)["current"] == pytest.approx(2e-7, rel=1e-6)
    assert abs(result.at(28.0)["vref"] - result.at(26.0)["vref"]) / 2 < 1e-9


def test_size_error_names_the_cause_of_each_start():
    # a gate 1.5 V over VREF puts both cascode drains above the supply
    with pytest.raises(SolverError) as caught:
        core.size_core("modified", 4, synthetic(), synthetic(), 1.5, flat(1.0), 2e-7, 1.2, True)
    message = str(caught.value)
    assert message.startswith("modified core, N = 4: no RT and R give 0.2 uA and a TC null at 27 C (from R = 5 RT, ")
    starts = re.findall(r"from R = (\d+) RT, at RT = [0-9.e+]+ ohm and R = [0-9.e+]+ ohm, modified core at 27\.0 C: "
                        r"no valid solution, no convergence \(.+?\), residual not finite at the last vector, "
                        r"where C2 has VDS = -0\.\d+ V, under zero", message)
    assert starts == ["5", "3", "8", "12"]


def test_size_error_gives_the_residual_where_root_stops_short():
    # a threshold rising 3 mV/K leaves VREF rising at every R, so no R sets a TC null
    with pytest.raises(SolverError) as caught:
        core.size_core("modified", 4, synthetic(vth0=0.9, alpha=3e-3), None, 0.0, flat(1.0), 2e-7, 1.2, False)
    starts = re.findall(r"from R = (\d+) RT, residual ([0-9.e+-]+) \(", str(caught.value))
    assert [ratio for ratio, _ in starts] == ["5", "3", "8", "12"]
    assert all(float(residual) >= 1e-7 for _, residual in starts)


def test_beta_eq11_meets_eq12_under_the_papers_assumptions():
    dev = synthetic(n=1.35, nb=1.35, sigma=0.0)
    tc = lambda temp_k: 1.0
    rt0, r0 = core.size_core("modified", 5, dev, None, 0.0, tc, 2e-7, 1.2, False)
    network = core.build_core("modified", 5, dev, None, 0.0, rt0, r0, tc, 1.2)
    point = core.solve_point(network, T0, vds_term=False)
    result = core.sweep(network, 26, 28, vds_term=False)
    g_slope = (result.points[2]["vgs1"] - result.points[0]["vgs1"]) / 2
    assert core.beta_eq11(network, point) == pytest.approx(core.beta_eq12(g_slope, 1.35, 5), rel=1e-3)


def test_beta_eq12_at_the_papers_numbers():
    # G = -0.6 mV/K with n near 1.4 gives the paper's 0.05 at N = 2 and about 0.13 at N = 8
    assert core.beta_eq12(-0.6e-3, 1.4, 2) == pytest.approx(0.05, abs=0.005)
    assert 0.12 < core.beta_eq12(-0.6e-3, 1.4, 8) < 0.15


def test_line_sensitivity_follows_sigma():
    quiet = modified(synthetic(sigma=0.0), cascode=synthetic(vth0=-0.05, sigma=0.0))
    assert core.line_sensitivity(quiet, 1.0, 1.8) < 1e-7
    leaky = modified(synthetic(sigma=0.02), cascode=synthetic(vth0=-0.05, sigma=0.03))
    assert 1e-5 < core.line_sensitivity(leaky, 1.0, 1.8) < 0.02 * 0.1


def test_quantize_takes_the_fewest_rt_segments_within_half_a_percent(monkeypatch):
    monkeypatch.setattr(core.fit, "segment_length", lambda entry, ohms, temp_k: ohms / 1e3)
    segments = core.quantize(2.0e5, 2.0e5 * 5.33, {})
    assert (segments["rt_units"], segments["r_units"]) == (3, 16)
    assert segments["l"] == pytest.approx(2.0e5 / 3 / 1e3, abs=0.05)


# 16 / 3 comes 0.49 % or 0.51 % off the solved R/RT; past 0.5 % the pick moves to 37 / 7 or 43 / 8
@pytest.mark.parametrize("error, counts", [(0.0049, (3, 16)), (0.0051, (7, 37)),
                                           (-0.0049, (3, 16)), (-0.0051, (8, 43))])
def test_quantize_just_inside_and_past_half_a_percent(monkeypatch, error, counts):
    monkeypatch.setattr(core.fit, "segment_length", lambda entry, ohms, temp_k: ohms / 1e3)
    segments = core.quantize(2.0e5, 2.0e5 * 16 / 3 / (1 + error), {})
    assert (segments["rt_units"], segments["r_units"]) == counts
    if counts == (3, 16):
        assert segments["ratio_error"] == pytest.approx(abs(error), rel=1e-9)


# sigma of one device replaced

def test_with_sigma_leaves_the_device_untouched():
    dev = synthetic(sigma=0.01)
    table = dev.table.copy()
    before = list(dev.at(T0))
    steep = core.with_sigma(dev, 0.03, vds=0.4)
    assert np.array_equal(dev.table, table)
    assert dev.at(T0) == before
    assert [steep.at(t)[5] for t in (T0 - 50, T0, T0 + 30)] == pytest.approx([0.03] * 3, abs=1e-12)


def test_with_sigma_is_a_tangent_at_its_vds():
    dev = synthetic(sigma=0.01)
    steep = core.with_sigma(dev, 0.03, vds=0.4)
    assert steep.log_current(T0, 0.3, 0.4, 0.1) == pytest.approx(dev.log_current(T0, 0.3, 0.4, 0.1), abs=1e-9)
    # 0.1 V past the tangent point the copy sees 0.02 * 0.1 V more of gate drive
    assert steep.log_current(T0, 0.3, 0.5, 0.1) == pytest.approx(dev.log_current(T0, 0.302, 0.5, 0.1), abs=1e-9)
    assert core.with_sigma(dev, 0.03).at(T0)[4] == pytest.approx(dev.at(T0)[4], abs=1e-12)


def test_devices_override_only_the_named_device():
    cascode = synthetic(vth0=-0.05, sigma=0.03)
    network = modified(synthetic(sigma=0.02), cascode=cascode)
    straight = core.line_sensitivity(network, 1.0, 1.8)
    same = Core(**{**network.__dict__, "devices": {"m1": network.input, "c2": cascode}})
    assert core.line_sensitivity(same, 1.0, 1.8) == pytest.approx(straight, rel=1e-9)
    quiet = {"m1": core.with_sigma(network.input, 0.0), "m2": core.with_sigma(network.input, 0.0),
             "c1": core.with_sigma(cascode, 0.0), "c2": core.with_sigma(cascode, 0.0)}
    assert core.line_sensitivity(Core(**{**network.__dict__, "devices": quiet}), 1.0, 1.8) < 1e-7
    assert network.devices == {}
    assert core.line_sensitivity(network, 1.0, 1.8) == straight
