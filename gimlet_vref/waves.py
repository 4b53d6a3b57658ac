"""Figures of the block benches, computed from the waveforms that ngspice writes with wrdata."""
import math
from pathlib import Path

import numpy as np

# a window may overhang the record by rounding in the deck's own arithmetic
TIME_TOLERANCE_S = 1e-12
SAMPLES_PER_CYCLE = 16


class WaveError(Exception):
    pass


def read(path, names):
    names = list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise WaveError(f"the vectors {names} must be named once each, and none of them 'time'")
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no waveform file {path}")

    # rows of numbers
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue
        try:
            row = [float(token) for token in tokens]
        except ValueError as error:
            raise WaveError(f"{path.name} line {number}: {error}") from error
        if rows and len(row) != len(rows[0]):
            raise WaveError(f"{path.name} line {number} has {len(row)} columns, the first row {len(rows[0])}")
        rows.append(row)
    if not rows:
        raise WaveError(f"{path.name} holds no samples")
    table = np.array(rows)
    if table.shape[1] != 2 * len(names):
        raise WaveError(f"{path.name} has {table.shape[1]} columns, not a scale and a value for each of "
                        f"{len(names)} vectors")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path.name} holds a value that is not finite")

    # one shared scale
    time = table[:, 0]
    for index, name in enumerate(names):
        if not np.array_equal(table[:, 2 * index], time):
            raise WaveError(f"{path.name}: the scale of {name} differs from that of {names[0]}")
    # ngspice writes a breakpoint's time twice; the later sample is the one after the step
    steps = np.diff(time)
    if np.any(steps < 0):
        raise WaveError(f"{path.name}: the times fall")
    kept = np.append(steps > 0, True)
    waves = {"time": time[kept]}
    waves.update({name: table[kept, 2 * index + 1] for index, name in enumerate(names)})
    return waves


def _samples(time, values):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise WaveError(f"a waveform needs at least two times and as many values, not {time.shape} and {values.shape}")
    if np.any(np.diff(time) <= 0):
        raise WaveError("the times of a waveform must rise strictly")
    return time, values


def _window(time, values, start, stop):
    """The samples inside [start, stop], with both ends interpolated onto the window's edges."""
    if not stop > start:
        raise WaveError(f"the window from {start:.9g} to {stop:.9g} s is empty")
    if start < time[0] - TIME_TOLERANCE_S or stop > time[-1] + TIME_TOLERANCE_S:
        raise WaveError(f"the window from {start:.9g} to {stop:.9g} s is not inside the record, "
                        f"{time[0]:.9g} to {time[-1]:.9g} s")
    start, stop = max(start, time[0]), min(stop, time[-1])
    if not stop > start:
        raise WaveError(f"the window from {start:.9g} to {stop:.9g} s is empty")
    inner = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inner], [stop]])
    ends = np.interp([start, stop], time, values)
    return times, np.concatenate([[ends[0]], values[inner], [ends[1]]])


def _trapezoid(times, values):
    return np.sum(np.diff(times) * (values[1:] + values[:-1])) / 2


def mean(time, values, start, stop):
    times, inside = _window(*_samples(time, values), start, stop)
    return float(_trapezoid(times, inside) / (times[-1] - times[0]))


def settled(time, values, end, period, span):
    if not period > 0 or span < 1:
        raise WaveError(f"a period of {period:g} s and a span of {span} periods give no drift")
    time, values = _samples(time, values)
    earliest = end - (span + 1) * period
    if earliest < time[0] - TIME_TOLERANCE_S:
        raise WaveError(f"the record starts at {time[0]:.9g} s, after {earliest:.9g} s, where the drift over "
                        f"{span} periods must begin")
    value = mean(time, values, end - period, end)
    earlier = mean(time, values, earliest, end - span * period)
    return value, abs(value - earlier)


def start_time(time, values, target, band=0.01, start=0.0):
    """Time from start to the last entry into target +- band * target, 0.0 if the waveform never leaves it."""
    if not target > 0 or not math.isfinite(target):
        raise WaveError(f"a start-up target of {target:g} V")
    if not band > 0:
        raise WaveError(f"a settling band of {band:g}")
    time, values = _samples(time, values)
    after = time >= start
    if not np.any(after):
        raise WaveError(f"the record ends at {time[-1]:.9g} s, before the start at {start:.9g} s")
    time, values = time[after], values[after]
    half_width = band * target
    inside = np.abs(values - target) <= half_width
    if not inside[-1]:
        raise WaveError(f"the waveform ends at {values[-1]:.9g} V, outside {target:.9g} V +- {half_width:.3g} V")
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return 0.0

    # last entry into the band
    last = outside[-1]
    edge = target + half_width if values[last] > target else target - half_width
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def component(time, values, frequency, start, cycles):
    """Peak amplitude of the frequency's component over whole cycles from start.

    A drift of D volts over one cycle reads as about D / pi, so a bench subtracts a run without the sine
    before it asks for the component.
    """
    if not frequency > 0 or not math.isfinite(frequency):
        raise WaveError(f"a frequency of {frequency:g} Hz")
    if cycles < 1 or cycles != int(cycles):
        raise WaveError(f"{cycles} cycles; the window must hold one or more whole cycles")
    time, values = _samples(time, values)
    stop = start + cycles / frequency
    times, inside = _window(time, values, start, stop)
    count = np.count_nonzero((time >= times[0]) & (time <= times[-1]))
    if count < SAMPLES_PER_CYCLE * cycles:
        raise WaveError(f"{count} samples over {cycles} cycles at {frequency:g} Hz, under "
                        f"{SAMPLES_PER_CYCLE} a cycle")

    # Fourier coefficient over the window
    phase = np.exp(-2j * np.pi * frequency * (times - start))
    return float(abs(2 / (stop - start) * _trapezoid(times, inside * phase)))


def psrr_db(input_amplitude, output_amplitude):
    for amplitude in (input_amplitude, output_amplitude):
        if not amplitude > 0 or not math.isfinite(amplitude):
            raise WaveError(f"a ripple amplitude of {amplitude:g} V gives no PSRR")
    return 20 * math.log10(input_amplitude / output_amplitude)


def level_pct(value, reference):
    if not math.isfinite(value):
        raise WaveError(f"a settled level of {value:g} V")
    if not reference > 0 or not math.isfinite(reference):
        raise WaveError(f"a reference level of {reference:g} V")
    return 100 * abs(value - reference) / reference
