"""Frequency, slope, nonlinearity, start-up and supply figures measured from ngspice waveforms."""

from .environment import mid_supply, run_folder, switch
from .frequency import (count_frequency, difference_pct, fft_frequency, greatest_difference_pct, measured_edges,
                        nonlinearity_pct, rising_edges, slope)
from .transient import (average_between, crossings, deviation_pct, falling_edges, late_frequency, release_time,
                        steady_start, Unsettled, value_at)
from .waveform import MeasureError, Waveform, read_waveform, read_waveforms

__all__ = ["MeasureError", "Unsettled", "Waveform", "average_between", "count_frequency", "crossings", "deviation_pct",
           "difference_pct", "falling_edges", "fft_frequency", "greatest_difference_pct", "late_frequency",
           "measured_edges", "mid_supply", "nonlinearity_pct", "read_waveform", "read_waveforms", "release_time",
           "rising_edges", "run_folder", "slope", "steady_start", "switch", "value_at"]
