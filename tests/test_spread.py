import math
import shutil

import numpy as np
import pytest

from gimlet_vref import core, core_sizing, fit, spread
from gimlet_vref import design as designs
from gimlet_vref.core import Core, Device, SolverError

T0 = core.T0
UT0 = fit.K_OVER_Q * T0


def synthetic(n=1.4, nb=1.2, vth0=0.45):
    """A weak-inversion unit without DIBL or a VSB slope, so that the offset gains have a closed form."""
    temps = np.array([T0 - 50, T0, T0 + 50])
    table = [[n, 0.0, nb, 0.0, vth0 - 1e-3 * (t - T0), 0.0, 0.5 * math.log(t / T0)] for t in temps]
    return Device("synthetic", temps, table)


def flat(value):
    return lambda temp_k: value


# Offset gains against the closed form of the weak-inversion core
#
# With I = (n UT ln N + dVth1 - dVth2) / (nb RT) and VREF = nb R I + n UT ln(I / IS) + Vth + dVth1:
#   dVREF/dVth1 = 1 + R/RT + 1/ln N, dVREF/dVth2 = -(R/RT + 1/ln N)
#   dVREF/d ln RT = -(nb R I + n UT)
#   dVREF/d ln R2 = (nb R I + n UT)(1 + 1/ln N), dVREF/d ln R1 = -nb R I / ln N - n UT (1 + 1/ln N)
#   a current-factor error e acts as a threshold shift of -n UT e

@pytest.mark.parametrize("units", [4, 8])
def test_offset_gains_follow_the_closed_form(units):
    n, nb, r, rt = 1.4, 1.2, 1.0e6, 2.0e5
    network = Core("modified", units, synthetic(n, nb), flat(r), flat(rt), 1.2)
    gains, point = spread.offset_gains(network)
    ln_n = math.log(units)
    ptat = nb * r * point["current"]
    nut = n * UT0
    expected = {"m1_vth": 1 + r / rt + 1 / ln_n,
                "m2_vth": -(r / rt + 1 / ln_n),
                "rt": -(ptat + nut),
                "r2": (ptat + nut) * (1 + 1 / ln_n),
                "r1": -ptat / ln_n - nut * (1 + 1 / ln_n)}
    expected["m1_beta"] = -nut * expected["m1_vth"]
    expected["m2_beta"] = -nut * expected["m2_vth"]
    for name, value in expected.items():
        assert gains[name] == pytest.approx(value, rel=5e-4), name


def test_mismatch_moves_the_second_branch_only_where_it_should():
    network = Core("modified", 4, synthetic(), flat(1.0e6), flat(2.0e5), 1.2)
    base = core.solve_point(network, T0)
    shifted = core.solve_point(Core(**{**network.__dict__, "mismatch": {"r2": 0.01}}), T0, base["x"])
    assert shifted["v1"] == pytest.approx(shifted["current"] * 1.0e6, rel=1e-12)
    # V2 = V1 and I2 = V1 / R2, so S2 sits I2 RT above it
    assert shifted["vs2"] == pytest.approx(shifted["v1"] * (1 + 2.0e5 / 1.01e6), rel=1e-12)


# Sigmas and their sum

def test_pair_coefficient_gives_the_single_device_sigma():
    assert spread.single_sigma(7.72e-3, 10.0) == pytest.approx(7.72e-3 / math.sqrt(20.0))


@pytest.mark.parametrize("area", [0.0, -1.0])
def test_device_without_area_is_refused(area):
    with pytest.raises(SolverError):
        spread.single_sigma(7.72e-3, area)


def test_m2_has_n_units_and_each_resistor_its_body_area():
    coefficients = {"avt_v_um": 8e-3, "abeta_um": 1e-2, "avt_cascode_v_um": 1.1e-2, "ar_um": 6e-2}
    areas = {"r1": 100.0, "r2": 400.0, "rt": 25.0}
    sigmas = spread.parameter_sigmas(coefficients, 8, 40.0, 4.0, 8.0, areas)
    assert sigmas["m2_vth"] == pytest.approx(sigmas["m1_vth"] / math.sqrt(8))
    assert sigmas["m1_beta"] == pytest.approx(1e-2 / math.sqrt(2 * 160.0))
    assert sigmas["c1_vth"] == pytest.approx(1.1e-2 / math.sqrt(16.0))
    assert sigmas["c2_vth"] == pytest.approx(sigmas["c1_vth"] / math.sqrt(8))
    assert sigmas["r2"] == pytest.approx(sigmas["r1"] / 2)
    assert sigmas["rt"] == pytest.approx(6e-2 / math.sqrt(50.0))


@pytest.mark.parametrize("first, second", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_contributors_are_ranked_by_their_share_in_either_order(first, second):
    gains = {"m1_vth": 2.0, "rt": -0.5}
    sigmas = {"m1_vth": first, "rt": second * 4}
    result = spread.spread(gains, sigmas, 0.6)
    volts = [part["volts"] for part in result["parts"]]
    assert volts == sorted(volts, reverse=True)
    assert result["parts"][0]["name"] == ("m1_vth" if first > second else "rt")
    assert result["sigma_v"] == pytest.approx(math.hypot(2 * first, 2 * second))
    assert result["fraction"] == pytest.approx(result["sigma_v"] / 0.6)


def test_gains_and_sigmas_of_different_terms_are_refused():
    with pytest.raises(SolverError):
        spread.spread({"m1_vth": 1.0}, {"rt": 1e-3}, 0.6)


# Coefficients from the fits file

def fits_with(matching):
    return {"kit": "sky130", "matching": matching}


MOS = {"name": "nfet_01v8_lvt", "kind": "mos", "samples": 400, "seed": 1, "avt_mv_um": 7.7, "abeta_pct_um": 0.1}
NVT = {"name": "nfet_03v3_nvt", "kind": "mos", "samples": 400, "seed": 1, "avt_mv_um": 10.7, "abeta_pct_um": 0.6}
RES = {"name": "res_xhigh_po_1p41", "kind": "resistor", "samples": 400, "seed": 1, "ar_pct_um": 6.5}
MODELS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_03v3_nvt", "sky130_fd_pr__res_xhigh_po_1p41")


def test_coefficients_are_read_in_si_units():
    coefficients = spread.matching(fits_with([MOS, NVT, RES]), *MODELS)
    assert coefficients == pytest.approx({"avt_v_um": 7.7e-3, "abeta_um": 1e-3, "avt_cascode_v_um": 10.7e-3,
                                          "ar_um": 6.5e-2})


@pytest.mark.parametrize("tables", [
    [MOS, NVT],
    [NVT, RES],
    [MOS, RES],
    [{**MOS, "avt_mv_um": "seven"}, NVT, RES],
    [{**MOS, "avt_mv_um": float("nan")}, NVT, RES],
    [MOS, NVT, {**RES, "ar_pct_um": -1.0}],
    [{key: value for key, value in MOS.items() if key != "abeta_pct_um"}, NVT, RES],
    [MOS, {**NVT, "samples": 10}, RES],
])
def test_missing_or_garbled_coefficients_fail(tables):
    with pytest.raises(SolverError):
        spread.matching(fits_with(tables), *MODELS)


# Targets of the spread sizing

SPREAD = """kit = "sky130"

[core]
branch_current_ua = 0.22
vdd_v = 1.2

[core.spread]
sigma_pct = {sigma}
area_um2 = 7500
lengths = [2.0, 4.0]
w_min = 10.0
w_max = 60.0
w_step = 1.0

[core.input]
model = "sky130_fd_pr__nfet_01v8_lvt"
{extra}
[core.cascode]
model = "sky130_fd_pr__nfet_03v3_nvt"
w = 10.0
l = 0.8
gate = "VREF"

[core.resistor]
model = "sky130_fd_pr__res_xhigh_po_1p41"
w = 1.41
"""


def write_targets(tmp_path, sigma=0.4, extra=""):
    (tmp_path / "designs").mkdir(parents=True, exist_ok=True)
    (tmp_path / "designs" / "sky130.targets.toml").write_text(SPREAD.format(sigma=sigma, extra=extra))


@pytest.mark.parametrize("sigma, good", [(0.5, True), (0.5001, False), (0.0, False)])
def test_aimed_spread_may_not_exceed_the_bound(tmp_path, sigma, good):
    write_targets(tmp_path, sigma)
    if good:
        assert core_sizing.load_targets("sky130", tmp_path)["core"]["spread"]["sigma_pct"] == sigma
    else:
        with pytest.raises(SolverError, match="sigma_pct"):
            core_sizing.load_targets("sky130", tmp_path)


def test_spread_targets_leave_n_w_and_l_to_the_sizing(tmp_path):
    write_targets(tmp_path, extra="w = 10.0\n")
    with pytest.raises(SolverError, match="picks N, W and L"):
        core_sizing.load_targets("sky130", tmp_path)


def test_garbled_spread_table_fails(tmp_path):
    write_targets(tmp_path)
    path = tmp_path / "designs" / "sky130.targets.toml"
    path.write_text(path.read_text().replace("w_step = 1.0", 'w_step = "one"'))
    with pytest.raises(SolverError, match="w_step"):
        core_sizing.load_targets("sky130", tmp_path)


# The search on the committed fits, with fixed coefficients and a stand-in area

class Model:
    """A Kit on the committed fits with targets written here, so the bounds can be moved."""

    def __init__(self, tmp_path, sigma=0.45, area=7500.0, w_max=60.0):
        write_targets(tmp_path, sigma)
        path = tmp_path / "designs" / "sky130.targets.toml"
        text = path.read_text().replace("area_um2 = 7500", f"area_um2 = {area}")
        path.write_text(text.replace("w_max = 60.0", f"w_max = {w_max}"))
        (tmp_path / "fits").mkdir(parents=True, exist_ok=True)
        shutil.copy(designs.ROOT / "fits" / "sky130.toml", tmp_path / "fits" / "sky130.toml")
        self.kit = core_sizing.Kit("sky130", root=tmp_path)


COEFFICIENTS = {"avt_v_um": 7.72e-3, "abeta_um": 0.0, "avt_cascode_v_um": 11.6e-3, "ar_um": 6.56e-2}


@pytest.fixture
def stand_in_area(monkeypatch):
    monkeypatch.setattr(spread, "cell_area", lambda model, units, w, l, segments: 100.0 * units + w * l)
    monkeypatch.setattr(spread, "matching", lambda fits, *models: COEFFICIENTS)


def test_narrowest_unit_meets_the_aim_and_one_step_less_does_not(tmp_path, stand_in_area):
    model = Model(tmp_path).kit
    row = spread.size_unit(model, 8, 4.0, COEFFICIENTS)
    assert row["reason"] is None and row["fraction"] <= 0.0045
    narrower = spread.unit_spread(model, 8, row["w"] - 1.0, 4.0, COEFFICIENTS)
    assert narrower["spread"]["fraction"] > 0.0045


def test_unit_over_w_max_is_refused(tmp_path, stand_in_area):
    model = Model(tmp_path).kit
    row = spread.size_unit(model, 8, 4.0, COEFFICIENTS)
    tight = Model(tmp_path / "tight", w_max=row["w"] - 1.0).kit
    assert spread.size_unit(tight, 8, 4.0, COEFFICIENTS)["reason"].startswith("W over")


def test_resistor_floor_over_the_aim_is_reported(tmp_path, stand_in_area):
    model = Model(tmp_path, sigma=0.1).kit
    assert "resistors alone" in spread.size_unit(model, 2, 4.0, COEFFICIENTS)["reason"]


@pytest.mark.parametrize("ic_max, good", [(0.2, True), (0.01, False)])
def test_inversion_coefficient_bound(tmp_path, stand_in_area, monkeypatch, ic_max, good):
    monkeypatch.setattr(spread, "IC_MAX", ic_max)
    row = spread.size_unit(Model(tmp_path).kit, 8, 4.0, COEFFICIENTS)
    assert (row["reason"] is None) == good


def test_least_area_is_chosen_and_an_area_just_under_it_stops_the_sizing(tmp_path, stand_in_area):
    result = spread.size_for_spread(Model(tmp_path).kit)
    placed = [row for row in result["rows"] if row["reason"] is None]
    assert result["best"]["area"] == min(row["area"] for row in placed)
    assert all(row["reason"] for row in result["rows"] if row["n"] % 2)
    best = result["best"]["area"]
    assert spread.size_for_spread(Model(tmp_path / "at", area=best).kit)["best"]["area"] == best
    with pytest.raises(SolverError, match="no N from 2 to 8"):
        spread.size_for_spread(Model(tmp_path / "under", area=best - 1.0).kit)


def test_rounding_keeps_the_ratio_before_the_area(tmp_path, monkeypatch):
    model = Model(tmp_path).kit
    monkeypatch.setattr(spread, "cell_area", lambda model, units, w, l, segments: 1000.0 + segments["rt_units"])

    # R/RT = 25/6: only six RT segments come within 0.5 %, though one segment draws the least area
    segments, area = spread.place(model, 8, 45.0, 4.0, 240000.0, 1.0e6)
    assert (segments["rt_units"], segments["r_units"], area) == (6, 25, 1006.0)

    # R/RT = 5.06: no count comes within 0.5 %, every count is 1.2 % off, and the least area wins
    monkeypatch.setattr(spread, "cell_area",
                        lambda model, units, w, l, segments: 1000.0 + abs(segments["rt_units"] - 3))
    segments, area = spread.place(model, 6, 67.0, 4.0, 2.0e5, 1.012e6)
    assert (segments["rt_units"], area) == (3, 1000.0)


@pytest.mark.parametrize("error, rt_units", [(0.0049, 3), (0.0051, 7), (-0.0049, 3), (-0.0051, 8)])
def test_rounding_just_inside_and_past_half_a_percent(tmp_path, monkeypatch, error, rt_units):
    # the fewest RT segments draw the least area, so the pick is the fewest within 0.5 %
    model = Model(tmp_path).kit
    monkeypatch.setattr(spread, "cell_area", lambda model, units, w, l, segments: 1000.0 + segments["rt_units"])
    segments, area = spread.place(model, 8, 45.0, 4.0, 2.0e5, 2.0e5 * 16 / 3 / (1 + error))
    assert (segments["rt_units"], area) == (rt_units, 1000.0 + rt_units)
