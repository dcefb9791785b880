# ============================================================================
# measure.py  waveform measurements for the filter benches
# ============================================================================

import io
import math
import warnings
from fractions import Fraction
from pathlib import Path
from typing import NamedTuple

import numpy as np


class MeasureError(Exception):
    pass


class Tone(NamedTuple):
    amplitude: float
    phase: float


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

class Table:
    """Columns of one wrdata table, the first of which is time."""

    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def time(self):
        return self.data[:, 0]

    def __len__(self):
        return self.data.shape[0]

    def __contains__(self, name):
        return name in self.names

    def __getitem__(self, name):
        if name not in self.names:
            raise MeasureError(f"{self.path}: no column {name} (columns: {' '.join(self.names)})")
        return self.data[:, self.names.index(name)]


def read_table(path, columns=(), min_rows=2):
    """Read a table that ngspice wrote with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    text = path.read_text(errors="replace")
    lines = text.splitlines()
    header = next((index for index, line in enumerate(lines) if line.split()), None)
    if header is None:
        raise MeasureError(f"{path}: empty table")

    names = lines[header].split()
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: the first line is not a header of vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names in {' '.join(names)}")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(io.StringIO(text), skiprows=header + 1, comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.size and (data.shape[1] != len(names) or not np.all(np.isfinite(data))):
        _locate_bad_entry(path, names, lines, header)
    rows = data.shape[0] if data.size else 0

    if rows < min_rows:
        raise MeasureError(f"{path}: {rows} rows, at least {min_rows} needed")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: column {names[0]} goes backwards")

    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {' '.join(missing)} (columns: {' '.join(names)})")
    return Table(path, names, data)


def _locate_bad_entry(path, names, lines, header):
    for number, line in enumerate(lines[header + 1:], header + 2):
        fields = line.split()
        if fields and len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} entries, the header names {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {field!r} in column {name} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {field} in column {name}")
    raise MeasureError(f"{path}: unreadable table")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"time and values differ in shape: {time.shape} and {values.shape}")
    if len(time) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the waveform holds a value that is not finite")
    return time, values


def _window(time, values, start, stop):
    """The points strictly inside (start, stop), with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} s to {stop:g} s is not inside {time[0]:g} s to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return np.concatenate(([start], time[inside], [stop])), np.concatenate(([ends[0]], values[inside], [ends[1]]))


# ----------------------------------------------------------------------------
# Time domain
# ----------------------------------------------------------------------------

def edge_times(time, values, threshold, direction="rise"):
    """Interpolated times at which the waveform crosses threshold in one direction."""
    time, values = _waveform(time, values)
    before, after = values[:-1], values[1:]
    if direction == "rise":
        hits = (before < threshold) & (after >= threshold)
    elif direction == "fall":
        hits = (before > threshold) & (after <= threshold)
    else:
        raise MeasureError(f"direction {direction!r} is neither rise nor fall")
    index = np.flatnonzero(hits)
    step = (time[index + 1] - time[index]) / (values[index + 1] - values[index])
    return time[index] + (threshold - values[index]) * step


def sample(time, values, instants):
    """Linearly interpolated values at the given instants."""
    time, values = _waveform(time, values)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError(f"an instant lies outside the waveform's {time[0]:g} s to {time[-1]:g} s")
    return np.interp(instants, time, values)


def settling_time(time, values, start, window, stop, tolerance, limit, span=50e-9):
    """Time from a phase edge at start until the waveform enters, and then stays
    in, the band of +-tolerance around its settled value, the mean over the last
    span before stop (the clock held after the edge). Returns the time and the
    settled value."""
    time, values = _waveform(time, values)
    if not all(math.isfinite(number) for number in (start, window, stop, tolerance, limit, span)):
        raise MeasureError(f"start {start}, window {window}, stop {stop}, tolerance {tolerance}, "
                           f"limit {limit} and span {span} must be finite")
    if tolerance <= 0 or window <= 0 or span <= 0:
        raise MeasureError(f"tolerance {tolerance:g}, window {window:g} s and span {span:g} s must be positive")
    if start + window > stop - span:
        raise MeasureError(f"the hold to {stop:g} s leaves no settled span after the window {start:g} s + {window:g} s")

    held_time, held_values = _window(time, values, stop - span, stop)
    area = np.sum((held_values[1:] + held_values[:-1]) * np.diff(held_time)) / 2
    final = float(area / span)
    if np.max(np.abs(held_values - final)) > tolerance:
        raise MeasureError(f"the output moves {np.ptp(held_values) * 1e3:.3g} mV over the last {span * 1e9:g} ns "
                           f"of the hold to {stop:g} s, so it has no settled value")

    edge_time, edge_values = _window(time, values, start, stop)
    outside = np.flatnonzero(np.abs(edge_values - final) > tolerance)
    if outside.size == 0:
        return 0.0, final

    # The settled span lies inside the band, so a later point always exists.
    last = outside[-1]
    edge = final + math.copysign(tolerance, edge_values[last] - final)
    slope = (edge_time[last + 1] - edge_time[last]) / (edge_values[last + 1] - edge_values[last])
    settled = edge_time[last] + (edge - edge_values[last]) * slope - start

    # An output outside the band when its window ends must read over the limit,
    # even where the window is shorter than the limit (int2 until the ADC holds).
    if settled > window:
        settled = max(settled, limit + settled - window)
    return float(settled), final


def ripple(time, values, start, stop):
    """Peak-to-peak over the window."""
    time, values = _waveform(time, values)
    _, window_values = _window(time, values, start, stop)
    return float(window_values.max() - window_values.min())


def average(time, values, period, start, periods=None):
    """Trapezoidal mean over a whole number of periods from start (supply current)."""
    time, values = _waveform(time, values)
    if period <= 0:
        raise MeasureError(f"period {period:g} must be positive")
    if periods is None:
        periods = math.floor((time[-1] - start) / period * (1 + 1e-12))
    if periods < 1:
        raise MeasureError(f"less than one period of {period:g} s after {start:g} s")
    stop = start + periods * period
    if stop > time[-1] + 1e-9 * period:
        raise MeasureError(f"{periods} periods from {start:g} s run past the waveform's end at {time[-1]:g} s")
    window_time, window_values = _window(time, values, start, min(stop, time[-1]))
    area = np.sum((window_values[1:] + window_values[:-1]) * np.diff(window_time)) / 2
    return float(area / (periods * period))


# ----------------------------------------------------------------------------
# Sampled sequences
# ----------------------------------------------------------------------------

def whole_periods(count, frequency, sample_rate):
    """The largest number of samples, up to count, that spans whole periods."""
    if sample_rate <= 0 or not 0 < frequency < sample_rate / 2:
        raise MeasureError(f"frequency {frequency:g} Hz is not between 0 and half the sample rate {sample_rate:g} Hz")
    if count < 2:
        raise MeasureError(f"{count} samples are too few for a tone")
    ratio = frequency / sample_rate
    fraction = Fraction(ratio).limit_denominator(max(count, 1))

    # Accept a phase drift of under 1e-7 cycles over the sequence, far below any leakage that matters.
    if abs(float(fraction) - ratio) * count > 1e-7:
        raise MeasureError(f"{count} samples at {sample_rate:g} Hz hold no whole number of periods of {frequency:g} Hz")
    return count // fraction.denominator * fraction.denominator


def dft(sequence, frequency, sample_rate):
    """Amplitude and phase (cosine reference, first sample at zero) of one tone,
    over the leading samples that span whole periods."""
    sequence = np.asarray(sequence, dtype=float)
    length = whole_periods(sequence.size, frequency, sample_rate)
    return _tone(sequence[:length], frequency, sample_rate)


def _tone(sequence, frequency, sample_rate):
    turns = np.arange(sequence.size) * (frequency / sample_rate)
    total = np.sum(sequence * np.exp(-2j * np.pi * turns))
    return Tone(2 * abs(total) / sequence.size, float(np.angle(total)))


def gain_db(output_tone, input_tone):
    """Gain of output over input in dB, each a Tone from dft."""
    if input_tone.amplitude <= 0 or output_tone.amplitude <= 0:
        raise MeasureError(f"no tone to compare: output {output_tone.amplitude:g}, input {input_tone.amplitude:g}")
    return 20 * math.log10(output_tone.amplitude / input_tone.amplitude)


def thd_dbc(sequence, frequency, sample_rate, harmonics=(2, 3, 4, 5)):
    """Total harmonic distortion from the given harmonics, folded into the first Nyquist zone."""
    sequence = np.asarray(sequence, dtype=float)
    length = whole_periods(sequence.size, frequency, sample_rate)
    sequence = sequence[:length]
    fundamental = _tone(sequence, frequency, sample_rate)
    if fundamental.amplitude <= 0:
        raise MeasureError(f"no tone at {frequency:g} Hz")

    power = 0.0
    for harmonic in harmonics:
        folded = abs((harmonic * frequency + sample_rate / 2) % sample_rate - sample_rate / 2)
        if math.isclose(folded, 0, abs_tol=1e-9 * sample_rate) or math.isclose(folded, sample_rate / 2) or math.isclose(folded, frequency):
            raise MeasureError(f"harmonic {harmonic} of {frequency:g} Hz folds onto DC, Nyquist or the fundamental")
        power += _tone(sequence, folded, sample_rate).amplitude ** 2
    if power == 0:
        return -math.inf
    return 10 * math.log10(power / fundamental.amplitude ** 2)
