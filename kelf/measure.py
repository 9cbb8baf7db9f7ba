"""Measurements on simulated waveforms and frequency responses: phase, gain peak, Q and THD."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

POINTS_PER_CYCLE = 256


class MeasurementError(ValueError):
    pass


def read_table(path, columns, rows=2):
    """The numbers of an ngspice wrdata file, checked for their count of columns and rows."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} is garbled: {error}") from None
    if data.shape[0] < rows or data.shape[1] != columns:
        raise MeasurementError(f"{path}: expected {columns} columns and rows of data, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds values that are not finite")
    return data


def read_numbers(path, count):
    """The count numbers of a short text file that a deck writes with echo."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    try:
        numbers = [float(word) for word in path.read_text().split()]
    except ValueError:
        raise MeasurementError(f"{path} is garbled") from None
    if len(numbers) != count:
        raise MeasurementError(f"{path} is garbled: {len(numbers)} numbers where {count} belong")
    return numbers


def folder_parser(description):
    """A post step's arguments: its run folder, from signoff's SIGNOFF_DIR unless given."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    return parser


def run_folder(args):
    if not args.folder:
        sys.exit("error: no run folder (--folder or SIGNOFF_DIR)")
    return Path(args.folder)


def read_wrdata(path, vectors):
    """Columns of an ngspice wrdata file: the scale, then each vector's values."""
    data = read_table(path, 2 * vectors)
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: the scale does not rise")
    return scale, [data[:, 2 * index + 1] for index in range(vectors)]


def average(time, values, start, end):
    """Mean of a piecewise-linear trace from start to end, weighted by time."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or len(time) < 2:
        raise MeasurementError("the trace is missing or not the length of its time vector")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or np.any(np.diff(time) <= 0):
        raise MeasurementError("the trace is garbled")
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError(f"the trace covers {time[0]:.4g} s to {time[-1]:.4g} s, not {start:.4g} s to {end:.4g} s")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    levels = np.interp(points, time, values)
    return float(np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2 / (end - start))


def _window(time, frequency, cycles):
    """A uniform grid over the last whole cycles of a transient."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)):
        raise MeasurementError("the time vector is empty or garbled")
    if frequency <= 0 or cycles < 1:
        raise MeasurementError("frequency and cycle count must be positive")
    span = cycles / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasurementError(f"the waveform covers {time[-1] - time[0]:.3g} s, shorter than {cycles} cycles")
    count = int(cycles * POINTS_PER_CYCLE)
    return time[-1] - span + np.arange(count) * (span / count)


def _tone(time, values, grid, frequency, harmonic=1):
    values = np.asarray(values, dtype=float)
    if values.shape != np.shape(time) or not np.all(np.isfinite(values)):
        raise MeasurementError("the waveform is missing, garbled or not the length of its time vector")
    sampled = np.interp(grid, time, values)
    return 2 * np.mean(sampled * np.exp(-2j * math.pi * harmonic * frequency * grid))


def _fundamental(time, values, grid, frequency):
    """The tone at the fundamental, which must stand clear of rounding on the waveform's level."""
    tone = _tone(time, values, grid, frequency)
    if abs(tone) < 1e-6 * np.max(np.abs(values)) + 1e-12:
        raise MeasurementError("the waveform carries no tone at the fundamental")
    return tone


def phase(time, vin, vout, frequency, cycles=8):
    """Output phase of the inverting band-pass, arg(out/in) + 180 degrees, wrapped to (-180, 180].

    It is positive when the centre frequency lies above the tone.
    """
    grid = _window(time, frequency, cycles)
    source = _fundamental(time, vin, grid, frequency)
    angle = math.degrees(np.angle(_fundamental(time, vout, grid, frequency) / source)) + 180
    return angle - 360 if angle > 180 else angle


def amplitude(time, values, frequency, cycles=8):
    """Peak amplitude of the tone at frequency over the last whole cycles, zero when there is none."""
    grid = _window(time, frequency, cycles)
    return float(abs(_tone(time, values, grid, frequency)))


def thd(time, values, frequency, cycles=8, harmonics=5):
    """Total harmonic distortion of harmonics 2 to HARMONICS against the fundamental, in dBc."""
    grid = _window(time, frequency, cycles)
    fundamental = abs(_fundamental(time, values, grid, frequency))
    rest = [abs(_tone(time, values, grid, frequency, order)) for order in range(2, harmonics + 1)]
    power = sum(value * value for value in rest)
    return 10 * math.log10(max(power, 1e-300) / fundamental**2)


def peak(frequency, magnitude):
    """Centre frequency at the peak of |H| and Q from the -3 dB points of a sampled response."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or len(frequency) < 5:
        raise MeasurementError("the response is missing, too short or garbled")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))) or np.any(magnitude <= 0):
        raise MeasurementError("the response holds values that are not finite or not positive")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequencies do not rise")
    decibels = 20 * np.log10(magnitude)
    top = int(np.argmax(decibels))
    if top in (0, len(frequency) - 1):
        raise MeasurementError("the gain peak lies at the edge of the sweep")

    # parabola through the three points around the largest sample, in log frequency
    x = np.log(frequency[top - 1:top + 2])
    coefficients = np.polyfit(x - x[1], decibels[top - 1:top + 2], 2)
    offset = -coefficients[1] / (2 * coefficients[0])
    centre = float(np.exp(x[1] + offset))
    highest = float(np.polyval(coefficients, offset))

    level = highest - 10 * math.log10(2)
    below = np.nonzero(decibels[:top] < level)[0]
    above = np.nonzero(decibels[top:] < level)[0]
    if not len(below) or not len(above):
        raise MeasurementError("the response does not fall 3 dB on both sides of its peak")
    low, high = below[-1], top + above[0]
    lower = _crossing(frequency, decibels, low, low + 1, level)
    upper = _crossing(frequency, decibels, high - 1, high, level)
    return centre, centre / (upper - lower), highest


def _crossing(frequency, decibels, first, second, level):
    share = (level - decibels[first]) / (decibels[second] - decibels[first])
    return float(np.exp(np.log(frequency[first]) + share * (np.log(frequency[second]) - np.log(frequency[first]))))


def steps(centres):
    """Largest relative step, in percent, between the centre frequencies of adjacent codes."""
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or len(centres) < 2 or not np.all(np.isfinite(centres)) or np.any(centres <= 0):
        raise MeasurementError("the centre frequencies are missing or garbled")
    return float(np.max(np.abs(centres[1:] / centres[:-1] - 1)) * 100)


def worst_landing(landings):
    """Largest |f0/tone - 1| in percent over (tone, f0) pairs, signed as the landing that gives it."""
    pairs = np.asarray(landings, dtype=float)
    if pairs.ndim != 2 or pairs.shape[1] != 2 or not len(pairs) or not np.all(np.isfinite(pairs)) or np.any(pairs <= 0):
        raise MeasurementError("the tones and landings are missing or garbled")
    errors = 100 * (pairs[:, 1] / pairs[:, 0] - 1)
    return float(errors[np.argmax(np.abs(errors))])
