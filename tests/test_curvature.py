import math

import numpy as np
import pytest

from gimlet_vref import core, curvature, fit
from gimlet_vref.core import Core, Device
from gimlet_vref.curvature import BOUND, UV, CurvatureError

T0 = core.T0
K = fit.K_OVER_Q


def synthetic(n=1.35, n_slope=0.0, nb=1.25, vth_curve=1e-6, gamma=-1.5):
    """A unit deep in weak inversion near 0.2 uA, tabled at five temperatures.

    Vth and ln IS are quadratics in T, which the Device's quartic takes exactly: Vth'' = vth_curve, and
    ln IS follows IS0 (T/T0)^(2 + gamma) to second order, so (ln IS)' = (2 + gamma)/T0 and
    (ln IS)'' = -(2 + gamma)/T0^2 at 27 C.
    """
    temps = T0 + np.array([-50.0, -25.0, 0.0, 25.0, 50.0])
    power = 2 + gamma
    table = [[n + n_slope * (t - T0), 0.0, nb, 0.0, 0.45 - 1e-3 * (t - T0) + vth_curve / 2 * (t - T0) ** 2, 0.0,
              power / T0 * (t - T0) - power / (2 * T0 ** 2) * (t - T0) ** 2]
             for t in temps]
    return Device("synthetic", temps, table)


def network(dev, units=4, r=1.0e6, rt=2.0e5):
    return Core("modified", units, dev, lambda temp_k: r, lambda temp_k: rt, 1.2)


def solved(network):
    return curvature.solver_curvature(core.sweep(network, 17.0, 37.0))


# Hand calculation against the closed form and the solver

def test_temperature_free_n_leaves_the_threshold_and_t_ln_t_terms():
    dev = synthetic(vth_curve=1e-6, gamma=-1.5)
    hand = curvature.hand_curvature(network(dev))
    t_ln_t = -(1 - 1.5) * 1.35 * K / T0
    assert hand["parts"]["threshold"] == pytest.approx(1e-6, rel=1e-6)
    assert hand["parts"]["t_ln_t"] == pytest.approx(t_ln_t, rel=1e-6)
    for name in ("resistor", "slope_factor", "body", "ptat"):
        assert abs(hand["parts"][name]) < 1e-6 * abs(t_ln_t)
    # IS of 1 A holds i near 2e-7, where the fit's forward term is ln i
    assert abs(hand["parts"]["inversion"]) < 1e-2 * abs(t_ln_t)
    assert hand["total"] == pytest.approx(1e-6 + t_ln_t, rel=1e-3)
    assert sum(hand["parts"].values()) == pytest.approx(hand["total"], rel=1e-12)


def test_solver_agrees_with_the_closed_form():
    dev = synthetic(vth_curve=1e-6, gamma=-1.5)
    network_ = network(dev)
    assert solved(network_) == pytest.approx(1e-6 - (1 - 1.5) * 1.35 * K / T0, rel=5e-4)
    assert solved(network_) == pytest.approx(curvature.hand_curvature(network_)["total"], rel=1e-4)


def test_ptat_term_of_a_linear_n():
    # dV = n UT ln N / nb with n = n0 + s (T - T0), so (R/RT) dV'' = (R/RT) ln N (k/q) 2 s / nb
    dev = synthetic(n_slope=-4e-4, vth_curve=0.0)
    network_ = network(dev)
    hand = curvature.hand_curvature(network_)
    assert hand["parts"]["ptat"] == pytest.approx(5.0 * math.log(4) * K * 2 * -4e-4 / 1.25, rel=1e-6)
    assert solved(network_) == pytest.approx(hand["total"], rel=1e-4)


def test_modified_core_only():
    with pytest.raises(CurvatureError, match="modified"):
        curvature.hand_curvature(Core("plain", 4, synthetic(), lambda t: 1e6, lambda t: 2e5))


# Rows and their bound

@pytest.mark.parametrize("ratio, met", [(BOUND * 0.999, True), (BOUND * 1.001, False),
                                        (1 / BOUND * 1.001, True), (1 / BOUND * 0.999, False)])
def test_bound_either_side(ratio, met):
    result = curvature.row("sky130", -0.6 * ratio, -0.6)
    assert result["met"] is met
    assert result["difference"] == pytest.approx(ratio)
    assert result["second"] == "hand calculation"


def test_a_factor_of_two_fails_both_ways():
    assert not curvature.row("sg13g2", 2.0, 1.0)["met"]
    assert not curvature.row("sg13g2", 1.0, 2.0)["met"]


@pytest.mark.parametrize("solver_uv, hand_uv", [(1.0, -1.0), (-1.0, 1.0)])
def test_opposite_signs_fail(solver_uv, hand_uv):
    assert not curvature.row("sky130", solver_uv, hand_uv)["met"]


@pytest.mark.parametrize("solver_uv, hand_uv", [(math.nan, 1.0), (1.0, math.inf), (None, 1.0), (1.0, "1.0"),
                                                (0.0, 1.0), (1.0, 0.0)])
def test_missing_or_garbled_figures_raise(solver_uv, hand_uv):
    with pytest.raises(CurvatureError):
        curvature.row("sky130", solver_uv, hand_uv)


def test_compare_takes_both_figures_in_microvolts():
    network_ = network(synthetic())
    sweep = core.sweep(network_, 17.0, 37.0)
    result = curvature.compare("nokit", network_, sweep)
    assert result["solver"] == pytest.approx(curvature.solver_curvature(sweep) * UV, rel=1e-12)
    assert result["spice"] == pytest.approx(curvature.hand_curvature(network_)["total"] * UV, rel=1e-12)
    assert result["met"]


# Solver's curvature from a sweep

def parabola(temps, curve=2e-6):
    points = [{"vref": 0.6 + curve / 2 * (t - 27.0) ** 2} for t in temps]
    return core.Sweep(np.asarray(temps, float), points)


def test_parabola_gives_its_curvature():
    assert curvature.solver_curvature(parabola(np.arange(-20.0, 86.0))) == pytest.approx(2e-6, rel=1e-9)


def test_missing_sweep_fails():
    with pytest.raises(CurvatureError, match="no solved sweep"):
        curvature.solver_curvature(None)


def test_sweep_without_the_window_fails():
    with pytest.raises(CurvatureError, match="lacks"):
        curvature.solver_curvature(parabola(np.arange(30.0, 86.0)))


def test_nan_in_the_window_fails():
    sweep = parabola(np.arange(-20.0, 86.0))
    sweep.points[50]["vref"] = math.nan
    with pytest.raises(CurvatureError, match="not finite"):
        curvature.solver_curvature(sweep)


def test_sweep_without_vref_fails():
    sweep = core.Sweep(np.arange(-20.0, 86.0), [{"current": 1e-7} for _ in range(106)])
    with pytest.raises(CurvatureError, match="VREF"):
        curvature.solver_curvature(sweep)


# Committed designs

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_committed_designs_meet_the_bound(kit):
    result, hand = curvature.kit_figures(kit)
    assert result["met"], result
    assert math.copysign(1, result["solver"]) == math.copysign(1, result["spice"])


def test_command_fails_on_a_miss(monkeypatch, capsys):
    monkeypatch.setattr(curvature, "BOUND", 1.0)
    assert curvature.main(["sky130"]) == 1
    assert "MISSED" in capsys.readouterr().out


def test_command_fails_on_an_unknown_kit(capsys):
    assert curvature.main(["nokit"]) == 1
    assert "nokit" in capsys.readouterr().err
