"""Frequency, slope and nonlinearity measured from ngspice waveforms."""

from .frequency import (count_frequency, difference_pct, fft_frequency, greatest_difference_pct, nonlinearity_pct,
                        rising_edges, slope)
from .waveform import MeasureError, Waveform, read_waveform

__all__ = ["MeasureError", "Waveform", "count_frequency", "difference_pct", "fft_frequency",
           "greatest_difference_pct", "nonlinearity_pct", "read_waveform", "rising_edges", "slope"]
