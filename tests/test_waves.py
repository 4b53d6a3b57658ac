import math

import numpy as np
import pytest

from gimlet_vref import waves
from gimlet_vref.waves import WaveError

STEP_S = 1e-6
PERIOD_S = 1e-3


def write(path, rows):
    path.write_text("".join(" " + "  ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))
    return path


def pairs(time, *vectors):
    return [[value for vector in vectors for value in (t, vector[i])] for i, t in enumerate(time)]


def grid(stop=5e-3, step=STEP_S):
    return np.arange(round(stop / step) + 1) * step


def sine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


# Reading wrdata files

def test_read_gives_the_scale_and_each_vector(tmp_path):
    time = np.array([0.0, 1e-6, 2e-6])
    path = write(tmp_path / "run.txt", pairs(time, [1.0, 1.1, 1.2], [0.5, 0.4, 0.3]))
    found = waves.read(path, ["vref", "vdd"])
    assert list(found) == ["time", "vref", "vdd"]
    assert found["time"] == pytest.approx(time)
    assert found["vref"] == pytest.approx([1.0, 1.1, 1.2])
    assert found["vdd"] == pytest.approx([0.5, 0.4, 0.3])


def test_read_of_a_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="no waveform file"):
        waves.read(tmp_path / "absent.txt", ["vref"])


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_read_of_an_empty_file_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(WaveError, match="no samples"):
        waves.read(path, ["vref"])


def test_read_of_a_garbled_token_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 1.2\n 1e-6 1.2x\n")
    with pytest.raises(WaveError, match="line 2"):
        waves.read(path, ["vref"])


def test_read_of_a_short_row_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 1.2 0.0 0.6\n 1e-6 1.2 1e-6\n")
    with pytest.raises(WaveError, match="line 2 has 3 columns"):
        waves.read(path, ["vref", "vdd"])


def test_read_with_columns_for_another_count_of_vectors_fails(tmp_path):
    path = write(tmp_path / "run.txt", pairs([0.0, 1e-6], [1.0, 1.1], [0.5, 0.4]))
    with pytest.raises(WaveError, match="4 columns"):
        waves.read(path, ["vref"])


def test_read_of_a_value_that_is_not_finite_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 1.2\n 1e-6 nan\n")
    with pytest.raises(WaveError, match="not finite"):
        waves.read(path, ["vref"])


def test_read_of_times_that_fall_fails(tmp_path):
    path = write(tmp_path / "run.txt", pairs([0.0, 2e-6, 1e-6], [1.0, 1.1, 1.2]))
    with pytest.raises(WaveError, match="fall"):
        waves.read(path, ["vref"])


def test_read_keeps_the_later_sample_of_a_repeated_time(tmp_path):
    path = write(tmp_path / "run.txt", pairs([0.0, 1e-6, 1e-6, 2e-6], [1.0, 1.1, 1.3, 1.2]))
    wave = waves.read(path, ["vref"])
    assert list(wave["time"]) == [0.0, 1e-6, 2e-6]
    assert list(wave["vref"]) == [1.0, 1.3, 1.2]


def test_read_of_a_mismatched_scale_column_fails(tmp_path):
    rows = pairs([0.0, 1e-6, 2e-6], [1.0, 1.1, 1.2], [0.5, 0.4, 0.3])
    rows[1][2] = 1.5e-6
    path = write(tmp_path / "run.txt", rows)
    with pytest.raises(WaveError, match="scale of vdd"):
        waves.read(path, ["vref", "vdd"])


# Window means

def test_mean_of_a_ramp_is_its_midpoint_between_samples():
    time = grid(1e-5)
    assert waves.mean(time, 2 * time + 1, 2.3e-6, 7.9e-6) == pytest.approx(2 * 5.1e-6 + 1, rel=1e-12)


def test_mean_over_whole_periods_of_a_sine_is_its_level():
    time = grid()
    assert waves.mean(time, 0.6 + sine(time, 1e-3, 1e3), 1e-3, 3e-3) == pytest.approx(0.6, abs=1e-12)


def test_mean_takes_a_window_within_the_rounding_of_the_record():
    time = grid(1e-5)
    assert waves.mean(time, np.ones_like(time), -5e-13, 1e-5 + 5e-13) == pytest.approx(1.0)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-6), (5e-6, 1e-5 + 1e-9)])
def test_mean_of_a_window_just_beyond_the_record_fails(start, stop):
    time = grid(1e-5)
    with pytest.raises(WaveError, match="not inside the record"):
        waves.mean(time, np.ones_like(time), start, stop)


@pytest.mark.parametrize("stop", [5e-6, 4e-6])
def test_mean_of_an_empty_window_fails(stop):
    time = grid(1e-5)
    with pytest.raises(WaveError, match="is empty"):
        waves.mean(time, np.ones_like(time), 5e-6, stop)


# Settled level and drift

@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_settled_drift_of_a_ramp_is_its_change_over_the_span(slope):
    time = grid(1e-2)
    value, drift = waves.settled(time, 1.2 + slope * time, 1e-2, PERIOD_S, 4)
    assert value == pytest.approx(1.2 + slope * 9.5e-3, rel=1e-12)
    assert drift == pytest.approx(0.1 * 4 * PERIOD_S, rel=1e-9)


def test_settled_reaches_back_to_the_first_sample():
    time = grid(5e-3)
    value, drift = waves.settled(time, np.full_like(time, 1.2), 5e-3, PERIOD_S, 4)
    assert value == pytest.approx(1.2) and drift == pytest.approx(0.0, abs=1e-15)


def test_settled_of_a_record_one_step_too_short_fails():
    time = grid(5e-3)[1:]
    with pytest.raises(WaveError, match="drift over 4 periods"):
        waves.settled(time, np.full_like(time, 1.2), 5e-3, PERIOD_S, 4)


def test_settled_past_the_end_of_the_record_fails():
    time = grid(5e-3)
    with pytest.raises(WaveError, match="not inside the record"):
        waves.settled(time, np.full_like(time, 1.2), 5e-3 + 1e-9, PERIOD_S, 3)


# Start-up time

STEPS = np.arange(7.0)


def test_start_time_of_a_waveform_already_in_the_band_is_zero():
    assert waves.start_time(STEPS, np.full(7, 1.005), 1.0) == 0.0


def test_start_time_interpolates_the_entry():
    values = np.array([0.0, 0.5, 0.98, 1.0, 1.0, 1.0, 1.0])
    assert waves.start_time(STEPS, values, 1.0) == pytest.approx(2 + 0.01 / 0.02)


def test_start_time_after_an_overshoot_then_an_undershoot_is_the_last_entry():
    values = np.array([0.0, 1.2, 1.0, 0.96, 1.0, 1.0, 1.0])
    assert waves.start_time(STEPS, values, 1.0) == pytest.approx(3 + 0.03 / 0.04)


def test_start_time_after_an_undershoot_then_an_overshoot_is_the_last_entry():
    values = np.array([0.0, 0.8, 1.0, 1.04, 1.0, 1.0, 1.0])
    assert waves.start_time(STEPS, values, 1.0) == pytest.approx(3 + 0.03 / 0.04)


def test_start_time_counts_from_start():
    values = np.array([0.0, 1.0, 1.0, 0.96, 1.0, 1.0, 1.0])
    assert waves.start_time(STEPS, values, 1.0, start=1.5) == pytest.approx(3.75 - 1.5)


def test_start_time_ignores_samples_before_start():
    values = np.array([0.0, 0.5, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert waves.start_time(STEPS, values, 1.0, start=1.5) == 0.0


@pytest.mark.parametrize("final", [1.0099, 0.9901])
def test_start_time_with_a_final_value_just_inside_the_band_settles(final):
    values = np.array([0.0, 0.5, 0.9, 1.0, 1.0, 1.0, final])
    assert waves.start_time(STEPS, values, 1.0) == pytest.approx(2 + 0.09 / 0.1)


@pytest.mark.parametrize("final", [1.0101, 0.9899])
def test_start_time_with_a_final_value_just_outside_the_band_fails(final):
    values = np.array([0.0, 0.5, 0.9, 1.0, 1.0, 1.0, final])
    with pytest.raises(WaveError, match="outside"):
        waves.start_time(STEPS, values, 1.0)


@pytest.mark.parametrize("target", [0.0, -1.0])
def test_start_time_of_a_target_not_above_zero_fails(target):
    with pytest.raises(WaveError, match="target"):
        waves.start_time(STEPS, np.ones(7), target)


def test_start_time_with_no_sample_after_start_fails():
    with pytest.raises(WaveError, match="before the start"):
        waves.start_time(STEPS, np.ones(7), 1.0, start=6.5)


# Frequency components

def ripple(time):
    return 0.6 + sine(time, 1e-3, 1e3, 0.4) + sine(time, 2e-4, 2e3, 1.1)


def test_component_of_a_sine_on_a_level_with_a_harmonic_is_its_amplitude():
    time = grid()
    assert waves.component(time, ripple(time), 1e3, 1e-3, 3) == pytest.approx(1e-3, rel=1e-3)


def test_component_does_not_depend_on_the_window_phase():
    time = grid()
    assert waves.component(time, ripple(time), 1e3, 1.25e-3, 3) == pytest.approx(1e-3, rel=1e-3)


def test_component_takes_a_window_start_between_samples():
    time = grid()
    assert waves.component(time, ripple(time), 1e3, 1.2345e-3, 3) == pytest.approx(1e-3, rel=1e-3)


def test_component_of_another_frequency_is_about_zero():
    time = grid()
    assert waves.component(time, sine(time, 1e-3, 2e3), 1e3, 1e-3, 2) < 1e-9


def test_component_of_a_linear_drift_is_its_rise_over_pi():
    time = grid()
    drift = 1e-4
    value = waves.component(time, 0.6 + drift * time / PERIOD_S, 1e3, 2e-3, 1)
    assert value == pytest.approx(drift / math.pi, rel=1e-3)


def test_component_of_a_window_just_beyond_the_record_fails():
    time = grid()
    with pytest.raises(WaveError, match="not inside the record"):
        waves.component(time, ripple(time), 1e3, 2e-3 + 1e-9, 3)


@pytest.mark.parametrize("cycles", [0, 0.5, 1.5])
def test_component_needs_whole_cycles(cycles):
    time = grid()
    with pytest.raises(WaveError, match="whole cycles"):
        waves.component(time, ripple(time), 1e3, 1e-3, cycles)


@pytest.mark.parametrize("frequency", [0.0, -1e3])
def test_component_of_a_frequency_not_above_zero_fails(frequency):
    time = grid()
    with pytest.raises(WaveError, match="frequency"):
        waves.component(time, ripple(time), frequency, 1e-3, 1)


def test_component_takes_sixteen_samples_a_cycle():
    time = grid(5e-3, PERIOD_S / 16)
    assert waves.component(time, ripple(time), 1e3, 0.0, 3) == pytest.approx(1e-3, rel=1e-9)


def test_component_with_fifteen_samples_a_cycle_fails():
    time = grid(5e-3, PERIOD_S / 15)
    with pytest.raises(WaveError, match="under 16 a cycle"):
        waves.component(time, ripple(time), 1e3, 0.0, 3)


# Ratios and levels

def test_psrr_of_10_mv_in_and_0_1_mv_out_is_40_db():
    assert waves.psrr_db(10e-3, 0.1e-3) == pytest.approx(40.0)


@pytest.mark.parametrize("amplitudes", [(0.0, 1e-4), (1e-2, 0.0), (-1e-2, 1e-4), (1e-2, math.nan), (math.inf, 1e-4)])
def test_psrr_of_an_amplitude_not_above_zero_or_not_finite_fails(amplitudes):
    with pytest.raises(WaveError, match="no PSRR"):
        waves.psrr_db(*amplitudes)


@pytest.mark.parametrize("value", [1.212, 1.188])
def test_level_is_the_distance_from_the_reference_either_side(value):
    assert waves.level_pct(value, 1.2) == pytest.approx(1.0)


@pytest.mark.parametrize("reference", [0.0, -1.2, math.nan, math.inf])
def test_level_of_a_reference_not_above_zero_or_not_finite_fails(reference):
    with pytest.raises(WaveError, match="reference level"):
        waves.level_pct(1.2, reference)


def test_level_of_a_value_that_is_not_finite_fails():
    with pytest.raises(WaveError, match="settled level"):
        waves.level_pct(float("nan"), 1.2)
