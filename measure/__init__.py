"""Waveform measurements for the loop benches."""

from .errors import MeasurementError
from .rawfile import read_raw, require
from .edges import crossings, periods, tie, peak_to_peak, sample_levels
from .loop import (LockReport, phase_errors, cycle_counts, reversals, lock_report,
                   mean_power_mw)

__all__ = [
    "MeasurementError", "read_raw", "require", "crossings", "periods", "tie",
    "peak_to_peak", "sample_levels", "LockReport", "phase_errors", "cycle_counts",
    "reversals", "lock_report", "mean_power_mw",
]
