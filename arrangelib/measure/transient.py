from __future__ import annotations

import math

import numpy as np

from .frequency import rising_edges
from .waveform import MeasureError, check_record


def falling_edges(time: np.ndarray, value: np.ndarray, level: float) -> np.ndarray:
    """The times at which the waveform falls through the level, interpolated linearly between samples."""
    return rising_edges(time, -np.asarray(value, dtype=float), -level)


def crossings(time: np.ndarray, value: np.ndarray, level: float) -> np.ndarray:
    """The times at which the waveform passes through the level either way, in order."""
    return np.sort(np.concatenate([rising_edges(time, value, level), falling_edges(time, value, level)]))


def release_time(time: np.ndarray, value: np.ndarray, level: float, last: bool = False) -> float:
    """When a preset line lets go: its first fall through the level, or its last one."""
    edges = falling_edges(time, value, level)
    if len(edges) == 0:
        raise MeasureError(f"the preset never falls through {level:g} V "
                           f"(it spans {np.min(value):g} to {np.max(value):g} V)")
    return float(edges[-1] if last else edges[0])


def value_at(time: np.ndarray, value: np.ndarray, moment: float) -> float:
    """The waveform at one moment, interpolated linearly between the samples either side."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    check_record(time, value, "waveform")
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.9g} s lies outside the record, which runs from {time[0]:.9g} "
                           f"to {time[-1]:.9g} s")
    return float(np.interp(moment, time, value))


def average_between(time: np.ndarray, value: np.ndarray, start: float, stop: float) -> float:
    """The mean of the waveform from start to stop, by the trapezoid rule on the record's own points.

    The waveform is interpolated at both ends, so that the span is exactly the one asked for however
    the simulator placed its points.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    check_record(time, value, "waveform")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"cannot average from {start:.9g} to {stop:.9g} s over a record that runs from "
                           f"{time[0]:.9g} to {time[-1]:.9g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[value_at(time, value, start)], value[inside], [value_at(time, value, stop)]])
    area = np.sum(np.diff(points) * (values[1:] + values[:-1])) / 2
    return float(area / (stop - start))


class Unsettled(MeasureError):
    """The run ends before its periods settle, so its length after the ramp is a lower bound."""


def steady_start(edges, period: float, ramp_end: float, run_end: float, least_run: float, tolerance_pct: float,
                 least_periods: int) -> float:
    """The rising edge that starts the first period after the ramp from which every period to the end
    of the run lies within the tolerance of the settled period.

    The run must last at least ``least_run`` past the ramp, its last period must itself be within the
    tolerance, and at least ``least_periods`` whole periods must run from the edge found to the end.
    """
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"a settled period of {period:g} s is no period")
    if run_end - ramp_end < least_run:
        raise MeasureError(f"the run ends {(run_end - ramp_end) * 1e6:.3f} us after the ramp, and settling "
                           f"is judged only on a run of at least {least_run * 1e6:g} us after it")
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= ramp_end]
    if len(edges) < 2:
        raise MeasureError(f"the output {'rises only once' if len(edges) else 'never rises'} after the ramp, "
                           f"so no whole period follows it")
    periods = np.diff(edges)
    within = np.abs(periods / period - 1) <= tolerance_pct / 100
    if not within[-1]:
        off = 100 * (periods[-1] / period - 1)
        raise Unsettled(f"the last period, {periods[-1] * 1e9:.3f} ns, is {off:+.3f} % off the settled "
                           f"{period * 1e9:.3f} ns, so the run never settles within {tolerance_pct:g} %")
    outside = np.flatnonzero(~within)
    first = int(outside[-1]) + 1 if len(outside) else 0
    count = len(periods) - first
    if count < least_periods:
        raise Unsettled(f"{count} whole periods follow the start of settling at {edges[first] * 1e6:.4f} us, "
                           f"and at least {least_periods} are needed")
    return float(edges[first])


def late_frequency(edges, periods: int) -> float:
    """Frequency in Hz over the last whole periods of a run, from its rising edges."""
    edges = np.asarray(edges, dtype=float)
    if periods < 1 or len(edges) < periods + 1:
        raise MeasureError(f"{len(edges)} rising edges hold no {periods} whole periods")
    return periods / (edges[-1] - edges[-1 - periods])


def deviation_pct(value: float, reference: float) -> float:
    """The value's difference from its reference, in percent of the reference's magnitude."""
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        raise MeasureError(f"cannot take {value:g} against a reference of {reference:g} in percent")
    return 100.0 * (value - reference) / abs(reference)
