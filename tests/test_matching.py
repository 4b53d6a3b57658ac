import math
from pathlib import Path

import numpy as np
import pytest

from gimlet_vref import fit, fit_command, matching, spice
from gimlet_vref.fit import FitError

MINIMUM = fit.MATCHING_MIN_SAMPLES
UT = fit.K_OVER_Q * 300.15


def unit_normal(count, seed):
    """count draws scaled to a sample mean of zero and a sample sigma of exactly one."""
    draws = np.random.default_rng(seed).standard_normal(count)
    draws -= draws.mean()
    return draws / np.std(draws, ddof=1)


def ekv_vgs(current, vth=0.35, beta=1.0, n=1.3, specific=4e-6):
    """Gate voltage of an EKV device at current, with its current factor scaled by beta."""
    return vth + 2.0 * n * UT * np.log(np.expm1(np.sqrt(current / (specific * beta))))


# Extraction on synthetic samples

def test_pelgrom_gives_the_stated_coefficient_back():
    errors = 2e-3 * unit_normal(MINIMUM, 1)
    assert matching.pelgrom(errors, 40.0, "synthetic") == pytest.approx(math.sqrt(2.0) * 2e-3 * math.sqrt(40.0),
                                                                      rel=1e-12)


def test_mos_coefficients_give_the_stated_coefficients_back():
    avt, abeta = 7.5e-3, 0.8e-2
    areas = (10.0, 40.0, 160.0)
    slope = np.array([0.035, 0.15])
    shifts = []
    for index, area in enumerate(areas):
        vth = avt / math.sqrt(2.0 * area) * unit_normal(MINIMUM, 10 + index)
        beta = abeta / math.sqrt(2.0 * area) * unit_normal(MINIMUM, 20 + index)
        shifts.append(np.stack([vth - slope[0] * beta, vth - slope[1] * beta], axis=1))
    result = matching.mos_coefficients(shifts, [slope] * 3, areas, "synthetic")
    assert result["avt_mv_um"] == pytest.approx(7.5, rel=1e-12)
    assert result["abeta_pct_um"] == pytest.approx(0.8, rel=1e-12)
    assert result["avt_mv_um_by_area"] == pytest.approx([7.5] * 3, rel=1e-12)
    assert abs(result["vth_beta_correlation"]) < 0.2


def test_resistor_coefficient_gives_the_stated_coefficient_back():
    areas = (28.2, 112.8)
    errors = [0.0656 / math.sqrt(2.0 * area) * unit_normal(MINIMUM, 30 + index) for index, area in enumerate(areas)]
    result = matching.resistor_coefficients(errors, areas, "synthetic")
    assert result["ar_pct_um"] == pytest.approx(6.56, rel=1e-12)


# Threshold and current factor apart, in both orders of size

@pytest.mark.parametrize("sigma_vth, sigma_beta", [(5e-3, 1e-3), (1e-4, 2e-2)])
def test_separate_gives_each_copy_back(sigma_vth, sigma_beta):
    vth = sigma_vth * unit_normal(MINIMUM, 2)
    beta = sigma_beta * unit_normal(MINIMUM, 3)
    slope = np.array([0.034, 0.14])
    shift = np.stack([vth - slope[0] * beta, vth - slope[1] * beta], axis=1)
    found_vth, found_beta = matching.separate(shift, slope)
    assert found_vth == pytest.approx(vth, rel=0, abs=1e-15)
    assert found_beta == pytest.approx(beta, rel=0, abs=1e-13)


@pytest.mark.parametrize("sigma_vth, sigma_beta", [(3e-3, 1e-3), (1e-4, 1e-2)])
def test_separate_on_an_ekv_device(sigma_vth, sigma_beta):
    vth = sigma_vth * unit_normal(MINIMUM, 4)
    beta = sigma_beta * unit_normal(MINIMUM, 5)
    low, high = matching.CURRENTS_A
    step = matching.DECADE_STEP * math.log(10.0)
    slope = np.array([(ekv_vgs(current * math.exp(step)) - ekv_vgs(current * math.exp(-step))) / (2.0 * step)
                      for current in (low, high)])
    shift = np.stack([ekv_vgs(current, 0.35 + vth, 1.0 + beta) - ekv_vgs(current) for current in (low, high)],
                     axis=1)
    found_vth, found_beta = matching.separate(shift, slope)
    assert np.std(found_vth - vth) < 0.01 * max(sigma_vth, slope[0] * sigma_beta)
    assert np.std(found_beta - beta) < 0.02 * sigma_beta + 0.01 * sigma_vth / slope[1]


def test_separate_with_swapped_currents_fails():
    with pytest.raises(FitError, match="does not grow"):
        matching.separate(np.zeros((MINIMUM, 2)), np.array([0.14, 0.034]))


# Bounds

def test_sample_minimum():
    matching.check_samples(np.zeros(MINIMUM), "synthetic")
    with pytest.raises(FitError, match=f"{MINIMUM - 1} samples are under the minimum {MINIMUM}"):
        matching.pelgrom(unit_normal(MINIMUM - 1, 6), 10.0, "synthetic")
    with pytest.raises(FitError, match="under the minimum"):
        matching.run("sky130", "unused", samples=MINIMUM - 1)


@pytest.mark.parametrize("ratio, passes", [(1.1499, True), (1.1501, False), (0.8501, True), (0.8499, False),
                                           (math.sqrt(2.0), False), (1 / math.sqrt(2.0), False), (2.0, False),
                                           (math.nan, False)])
def test_model_card_bound(ratio, passes):
    card = math.sqrt(2.0) * 5.456
    if passes:
        matching.check_card("nfet_01v8_lvt, AVT", card * ratio, card)
    else:
        with pytest.raises(FitError, match="nfet_01v8_lvt, AVT: .* off the model card's 7.716"):
            matching.check_card("nfet_01v8_lvt, AVT", card * ratio, card)


@pytest.mark.parametrize("value, passes", [(0.0999, True), (0.1001, False), (math.nan, False)])
def test_current_factor_ceiling(value, passes):
    if passes:
        matching.check_ceiling("nfet_01v8_lvt, Abeta", value)
    else:
        with pytest.raises(FitError, match="no current-factor term"):
            matching.check_ceiling("nfet_01v8_lvt, Abeta", value)


# Runs read back, without ngspice

PLAN = {"mos": [{"name": "nfet_01v8_lvt", "model": "sky130_fd_pr__nfet_01v8_lvt", "sizes": ((10.0, 1.0),),
                 "card_avt_mv_um": 7.0}],
        "resistors": [{"name": "res_xhigh_po_1p41", "model": "sky130_fd_pr__res_xhigh_po_1p41", "w": 1.41,
                       "lengths": (40.0,), "card_ar_pct_um": 6.5}]}
OHMS = 59000.0


def traces(samples=MINIMUM, avt=7.0e-3, ar=0.065):
    """Nominal and sampled traces of PLAN, as the two decks would write them."""
    low, high = matching.levels()
    step = matching.DECADE_STEP
    control = np.round(np.arange(low - step, high + step + 1e-9, step), 9)
    nominal = {"v(ctl)": control, "v(gm0_0_0)": ekv_vgs(matching.CURRENTS_A[0] * 10.0 ** control),
               "i(vr0_0_0)": np.full(len(control), -matching.RESISTOR_V / OHMS)}
    vth = avt / math.sqrt(2.0 * 10.0) * unit_normal(samples, 7)
    error = ar / math.sqrt(2.0 * 1.41 * 40.0) * unit_normal(samples, 8)
    sampled = {"v(ctl)": np.array([low, high])}
    for copy in range(samples):
        sampled[f"v(gm0_0_{copy})"] = ekv_vgs(np.array(matching.CURRENTS_A), 0.35 + vth[copy])
        sampled[f"i(vr0_0_{copy})"] = np.full(2, -matching.RESISTOR_V / (OHMS * (1.0 + error[copy])))
    return nominal, sampled


def test_measure_reads_both_runs(monkeypatch):
    monkeypatch.setitem(matching.PLANS, "sky130", PLAN)
    monkeypatch.setattr(matching, "run", lambda kit, folder, samples=matching.SAMPLES: traces(samples))
    mos, resistor = matching.measure("sky130", "unused", samples=MINIMUM)
    assert mos["avt_mv_um"] == pytest.approx(7.0, rel=1e-3)
    assert mos["abeta_pct_um"] < 0.01
    assert resistor["ar_pct_um"] == pytest.approx(6.5, rel=1e-12)
    assert (mos["samples"], mos["seed"]) == (MINIMUM, matching.SEED)


@pytest.mark.parametrize("failure", ["missing", "nan"])
def test_failed_sample_stops_the_run(monkeypatch, failure):
    nominal, sampled = traces()
    if failure == "missing":
        del sampled["v(gm0_0_17)"]
    else:
        sampled["i(vr0_0_17)"] = np.array([np.nan, np.nan])
    monkeypatch.setitem(matching.PLANS, "sky130", PLAN)
    monkeypatch.setattr(matching, "run", lambda kit, folder, samples=matching.SAMPLES: (nominal, sampled))
    with pytest.raises(FitError, match="no trace v\\(gm0_0_17\\)" if failure == "missing" else "non-finite"):
        matching.measure("sky130", "unused")


def test_sweep_without_a_level_fails():
    nominal, sampled = traces()
    sampled["v(ctl)"] = np.array([0.0, 2.0])
    with pytest.raises(FitError, match="no single point at v\\(ctl\\) = 3"):
        matching.sampled_gates(sampled, ["v(gm0_0_0)"], "synthetic")


@pytest.mark.parametrize("error", ["ngspice failed on samples/sweep.sp", "unreadable raw file sweep.raw"])
def test_spice_failure_stops_make_fit(monkeypatch, tmp_path, capsys, error):
    def failing(*args, **kwargs):
        raise spice.SpiceError(error)

    monkeypatch.setattr(fit, "fit_kit", lambda kit, folder, workers=None: ([], []))
    monkeypatch.setattr(fit, "fit_resistors", lambda kit, folder, workers=None: [])
    monkeypatch.setattr(matching.spice, "run", failing)
    assert fit_command.main(["sky130", "--out", str(tmp_path)]) == 1
    assert error in capsys.readouterr().err
    assert not (tmp_path / "sky130.toml").exists()


# Decks

def test_decks_switch_mismatch_and_seed():
    nominal = matching.deck("sky130", 1, False).splitlines()
    sampled = matching.deck("sky130", 3, True, {(0, 0): 0.3, (0, 1): 0.3, (0, 2): 0.3, (1, 0): -0.2, (1, 1): -0.2})
    sampled = sampled.splitlines()
    assert any(line.startswith(".lib ") and line.endswith(" tt") for line in nominal)
    assert any(line.startswith(".lib ") and line.endswith(" tt_mm") for line in sampled)
    assert f".option seed={matching.SEED}" in sampled
    assert "X" + matching.mos_tag(1, 1, 2) + " dm1_1_2 gm1_1_2 0 0 sky130_fd_pr__nfet_03v3_nvt w=40 l=0.8" in sampled
    assert "Xr1_1_2 ar1_1_2 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=80" in sampled
    assert ".nodeset v(dm1_0_0)=0.9 v(gm1_0_0)=-0.2" in sampled
    assert "dc vctl 0 3 3" in sampled
    assert "dc vctl -0.05 3.05 0.05" in nominal
    assert all(len(line) < 400 for line in sampled)


def test_unknown_matching_kit_fails():
    with pytest.raises(FitError, match="no matching plan for kit 'sg13g2'"):
        matching.plan("sg13g2")


# Fits file

ENTRY = {"name": "nfet_01v8_lvt", "kind": "mos", "samples": MINIMUM, "seed": 7, "areas_um2": [10.0, 40.0],
         "avt_mv_um": 7.9, "abeta_pct_um": 0.14}


def test_matching_table_round_trip(tmp_path):
    resistor = {"name": "res_xhigh_po_1p41", "kind": "resistor", "samples": MINIMUM, "seed": 7,
                "areas_um2": [28.2, 112.8], "ar_pct_um": 6.47}
    path = tmp_path / "sky130.toml"
    path.write_text(fit.fits_toml("sky130", [], matching=[ENTRY, resistor]))
    fits = fit.load("sky130", path)
    assert fit.matching_fit(fits, "nfet_01v8_lvt") == ENTRY
    assert fit.matching_fit(fits, "res_xhigh_po_1p41")["ar_pct_um"] == 6.47


def test_missing_matching_table_fails():
    with pytest.raises(FitError, match="no matching of nfet_01v8_lvt"):
        fit.matching_fit({"kit": "sky130"}, "nfet_01v8_lvt")
    with pytest.raises(FitError, match="no matching of nfet_03v3_nvt"):
        fit.matching_fit({"kit": "sky130", "matching": [ENTRY]}, "nfet_03v3_nvt")


@pytest.mark.parametrize("key, value, message", [
    ("abeta_pct_um", None, "lacks abeta_pct_um"),
    ("avt_mv_um", "7.9", "avt_mv_um is not a finite number"),
    ("avt_mv_um", True, "avt_mv_um is not a finite number"),
    ("avt_mv_um", math.nan, "avt_mv_um is not a finite number"),
    ("avt_mv_um", math.inf, "avt_mv_um is not a finite number"),
    ("abeta_pct_um", -0.1, "abeta_pct_um is not a finite number of at least zero"),
    ("samples", MINIMUM - 1, f"{MINIMUM - 1} samples are under the minimum {MINIMUM}"),
    ("samples", float(MINIMUM), "samples are under the minimum"),
    ("kind", "bjt", "neither mos nor resistor"),
    ("areas_um2", [], "areas_um2 is not a list"),
    ("areas_um2", [10.0, "40"], "areas_um2 is not a list"),
])
def test_garbled_matching_table_fails(key, value, message):
    entry = dict(ENTRY)
    if value is None:
        del entry[key]
    else:
        entry[key] = value
    with pytest.raises(FitError, match=message):
        fit.matching_fit({"kit": "sky130", "matching": [entry]}, "nfet_01v8_lvt")


def test_table_without_areas_is_read():
    entry = {key: value for key, value in ENTRY.items() if key != "areas_um2"}
    assert fit.matching_fit({"kit": "sky130", "matching": [entry]}, "nfet_01v8_lvt") == entry


def test_resistor_table_needs_its_coefficient():
    entry = {"name": "res_xhigh_po_1p41", "kind": "resistor", "samples": MINIMUM, "seed": 7, "areas_um2": [28.2],
             "avt_mv_um": 7.9}
    with pytest.raises(FitError, match="lacks ar_pct_um"):
        fit.matching_fit({"kit": "sky130", "matching": [entry]}, "res_xhigh_po_1p41")


def test_committed_fits_hold_every_matching_table():
    fits = fit.load("sky130", Path(__file__).parents[1] / "fits" / "sky130.toml")
    for name in ("nfet_01v8_lvt", "nfet_03v3_nvt", "res_xhigh_po_0p69", "res_xhigh_po_1p41"):
        entry = fit.matching_fit(fits, name)
        assert entry["samples"] == matching.SAMPLES
        assert entry["seed"] == matching.SEED
