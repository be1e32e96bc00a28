from __future__ import annotations

import math

import numpy as np

from .waveform import MeasureError, check_record

PADDING = 8
LEAST_GRID = 2 ** 14


def rising_edges(time: np.ndarray, value: np.ndarray, level: float) -> np.ndarray:
    """The times at which the waveform rises through the level, interpolated linearly between samples."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    check_record(time, value, "waveform")
    below = value < level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    start, rise = time[index], value[index + 1] - value[index]
    return start + (level - value[index]) / rise * (time[index + 1] - start)


def measured_edges(time: np.ndarray, value: np.ndarray, level: float, settle: int, periods: int) -> np.ndarray:
    """The rising edges that bound the measured periods, after the settling ones."""
    if settle < 0 or periods < 1:
        raise MeasureError(f"cannot measure {periods} periods after {settle} settling periods")
    edges = rising_edges(time, value, level)
    if len(edges) == 0:
        raise MeasureError(f"the waveform never rises through {level:g} V "
                           f"(it spans {np.min(value):g} to {np.max(value):g} V)")
    needed = settle + periods + 1
    if len(edges) < needed:
        raise MeasureError(f"the record holds {len(edges)} rising edges, and {settle} settling and {periods} "
                           f"measured periods need {needed}")
    return edges[settle:needed]


def count_frequency(time: np.ndarray, value: np.ndarray, level: float, settle: int, periods: int) -> float:
    """Frequency in Hz from whole periods between rising edges, after the settling periods."""
    edges = measured_edges(time, value, level, settle, periods)
    return periods / (edges[-1] - edges[0])


def fft_frequency(time: np.ndarray, value: np.ndarray, level: float, settle: int, periods: int) -> float:
    """Frequency in Hz of the spectrum's peak, over the record from the first measured edge to its end.

    The settling periods are left out as the count leaves them out, and the tail past the last counted
    edge is kept, so that the figure rests on no edge but the first. The record is resampled onto a
    uniform grid, its mean removed, Hann windowed, zero padded and fitted by a parabola on log magnitude
    through the peak bin and its neighbours.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    start = measured_edges(time, value, level, settle, periods)[0]
    span = time[-1] - start
    inside = int(np.count_nonzero(time > start))

    # a grid coarser than the record moves each edge by up to half a step
    points = 2 ** math.ceil(math.log2(max(inside, LEAST_GRID)))
    grid = start + span * np.arange(points) / points
    samples = np.interp(grid, time, value)

    # The mean is taken under the window, so that no DC is left for the window to spread onto a peak
    # only four bins away. On the test square waves a plain mean moved the figure by up to 0.02 %.
    window = np.hanning(points)
    samples = (samples - np.sum(samples * window) / np.sum(window)) * window
    magnitude = np.abs(np.fft.rfft(samples, PADDING * points))
    peak = int(np.argmax(magnitude[1:-1])) + 1
    if peak < PADDING:
        raise MeasureError(f"the spectrum peaks at {peak / PADDING:g} cycles of the record, "
                           f"too near DC to measure")
    return (peak + peak_offset(magnitude[peak - 1:peak + 2])) / (PADDING * span)


def peak_offset(magnitudes) -> float:
    """Where a peak lies, in bins from the middle one of three magnitudes, by a parabola through their
    logarithms, which is exact for a Gaussian peak."""
    below, top, above = (float(magnitude) for magnitude in magnitudes)
    if min(below, top, above) <= 0 or not (top >= below and top >= above):
        raise MeasureError(f"magnitudes {below:g}, {top:g} and {above:g} hold no peak to fit")
    below, top, above = np.log([below, top, above])
    curvature = below - 2 * top + above
    if curvature == 0:
        raise MeasureError("three equal magnitudes hold no peak to fit")
    return 0.5 * (below - above) / curvature


def difference_pct(count: float, fft: float) -> float:
    """The FFT frequency's difference from the count's, in percent of the count's."""
    if not (math.isfinite(count) and math.isfinite(fft)) or count <= 0:
        raise MeasureError(f"cannot compare frequencies of {count:g} and {fft:g} Hz")
    return 100.0 * (fft - count) / count


def greatest_difference_pct(counts, ffts) -> float:
    """The difference of greatest magnitude over the steps, as a magnitude, in percent."""
    if len(counts) != len(ffts) or not len(counts):
        raise MeasureError(f"{len(counts)} counted and {len(ffts)} FFT frequencies")
    return max(abs(difference_pct(count, fft)) for count, fft in zip(counts, ffts))


def transfer_line(inputs, frequencies) -> tuple[float, float]:
    """Slope and intercept of the least-squares line of frequency against input voltage."""
    inputs, frequencies = np.asarray(inputs, dtype=float), np.asarray(frequencies, dtype=float)
    if inputs.ndim != 1 or inputs.shape != frequencies.shape:
        raise MeasureError(f"{inputs.size} inputs against {frequencies.size} frequencies")
    if len(inputs) < 2:
        raise MeasureError(f"{len(inputs)} step makes no line; at least 2 are needed")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("an input or a frequency is not a finite number")
    if len(np.unique(inputs)) != len(inputs):
        raise MeasureError("two steps share one input voltage")
    slope, intercept = np.polyfit(inputs, frequencies, 1)
    return float(slope), float(intercept)


def slope(inputs, frequencies) -> float:
    """The least-squares slope of frequency against input, in Hz/V."""
    return transfer_line(inputs, frequencies)[0]


def nonlinearity_pct(inputs, frequencies) -> float:
    """The greatest deviation of a step from the least-squares line, in percent of the line's span from
    the lowest to the highest input."""
    if len(inputs) < 3:
        raise MeasureError(f"a line through {len(inputs)} steps shows no nonlinearity; at least 3 are needed")
    gain, intercept = transfer_line(inputs, frequencies)
    inputs, frequencies = np.asarray(inputs, dtype=float), np.asarray(frequencies, dtype=float)
    span = gain * (np.max(inputs) - np.min(inputs))
    if abs(span) <= 1e-9 * np.max(np.abs(frequencies)):
        raise MeasureError("the line is flat, so it has no span to take a deviation against")
    deviation = frequencies - (gain * inputs + intercept)
    return float(100.0 * np.max(np.abs(deviation)) / abs(span))
