from pathlib import Path

import numpy as np
import pytest

from gimlet_vref import mc_check
from gimlet_vref.mc_check import MonteCarloError

# ngspice log of one core bench sample, taken from a 300-sample run of signoff sim
LOG = (Path(__file__).parent / "cases" / "core_bench_sample.txt").read_text()


def write_samples(folder, values, text=LOG):
    """One run folder a sample, each log the bench's own with its VREF line replaced."""
    for index, value in enumerate(values, start=1):
        run = folder / f"tt_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text.replace("vref_v = 0.632448", f"vref_v = {value}"))
    return folder


def test_the_bench_log_gives_its_vref(tmp_path):
    folder = write_samples(tmp_path, [0.6, 0.61, 0.62])
    assert list(mc_check.sample_values(folder, 3)) == [0.6, 0.61, 0.62]


def test_sigma_over_mean_uses_the_sample_sigma():
    measured = mc_check.statistics(np.array([0.6, 0.62, 0.64]))
    assert measured["sigma"] == pytest.approx(0.02)
    assert measured["fraction"] == pytest.approx(0.02 / 0.62)


@pytest.mark.parametrize("ratio, met", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_prediction_within_a_quarter_of_the_measured_spread(ratio, met):
    measured = {"fraction": 0.004}
    assert mc_check.compare(0.4 * ratio, measured)["met"] == met


@pytest.mark.parametrize("fraction, under", [(0.005, True), (0.00501, False)])
def test_measured_spread_against_half_a_percent(fraction, under):
    assert mc_check.compare(0.4, {"fraction": fraction})["under_bound"] == under


@pytest.mark.parametrize("predicted", [0, -0.4, "0.4", None, True])
def test_garbled_prediction_fails(predicted):
    with pytest.raises(MonteCarloError):
        mc_check.compare(predicted, {"fraction": 0.004})


def test_missing_sample_fails(tmp_path):
    folder = write_samples(tmp_path, [0.6, 0.61])
    with pytest.raises(MonteCarloError, match="1 of 3 samples"):
        mc_check.sample_values(folder, 3)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="no Monte Carlo runs"):
        mc_check.sample_values(tmp_path / "none", 3)


@pytest.mark.parametrize("text, match", [
    (LOG.replace("vref_v = 0.632448\n", ""), "found 0"),
    (LOG.replace("vref_v = 0.632448", "vref_v = 0.63x"), "not a number"),
    (LOG.replace("vref_v = 0.632448", "vref_v = nan"), "vref_v = nan"),
    (LOG + "Error: 2.29737e+200, 2 out of range for ^\n", "out of range"),
    (LOG.replace("vref_v = 0.632448", "vref_v = 0.6\nvref_v = 0.7"), "found 2"),
])
def test_failed_or_garbled_sample_fails(tmp_path, text, match):
    folder = write_samples(tmp_path, [0.6, 0.61], text=LOG)
    (folder / "tt_sample_2" / "run.log").write_text(text)
    with pytest.raises(MonteCarloError, match=match):
        mc_check.sample_values(folder, 2)


def spread_samples(folder, fraction, count=40, mean=0.62):
    """count samples with exactly that sigma/mean, alternating about the mean."""
    pattern = np.array([(-1.0) ** index for index in range(count)])
    pattern /= np.std(pattern, ddof=1)
    return write_samples(folder, [f"{value:.9f}" for value in mean * (1 + fraction * pattern)])


# exit code of make mc: the prediction within 25 % and the spread within 0.5 %
@pytest.mark.parametrize("fraction, ratio, code", [
    (0.00499, 1.0, 0), (0.00501, 1.0, 1),
    (0.004, 1.249, 0), (0.004, 1.251, 1), (0.004, 0.751, 0), (0.004, 0.749, 1)])
def test_exit_code_just_inside_and_past_each_bound(tmp_path, monkeypatch, fraction, ratio, code):
    monkeypatch.setattr(mc_check.designs, "load", lambda kit: {"core": {"sigma_vref_pct": 100 * fraction * ratio}})
    folder = spread_samples(tmp_path, fraction)
    assert mc_check.main(["sky130", str(folder), "--samples", "40"]) == code


def test_synthetic_spread_is_the_one_asked_for(tmp_path):
    values = mc_check.sample_values(spread_samples(tmp_path, 0.0055), 40)
    assert mc_check.statistics(values)["fraction"] == pytest.approx(0.0055, rel=1e-5)


def test_design_without_a_prediction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mc_check.designs, "load", lambda kit: {"core": {}})
    assert mc_check.main(["sky130", str(spread_samples(tmp_path, 0.004)), "--samples", "40"]) == 1


@pytest.mark.parametrize("value", ["0", "-0.62"])
def test_sample_at_or_below_zero_fails(tmp_path, value):
    folder = write_samples(tmp_path, [0.6, value])
    with pytest.raises(MonteCarloError, match=f"vref_v = {float(value)}"):
        mc_check.sample_values(folder, 2)
