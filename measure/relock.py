"""Relock time from a sequence of phase errors."""

import numpy as np

from .errors import MeasurementError


def relock_times(errors, period, tolerance=10e-12, hold=16):
    """For each row of phase errors (s), one a reference edge, the time after the
    first edge from which every later error stays within +-tolerance.

    Row k's result is period * (index of that edge). A row whose errors end
    outside the window, or inside it for fewer than `hold` edges, has not shown
    that it relocked and gives infinity.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[1] == 0:
        raise MeasurementError(f"phase errors must be rows of samples, not shape {errors.shape}")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("phase errors hold NaN or infinity")
    if not period > 0 or not tolerance > 0:
        raise MeasurementError("period and tolerance must be positive")
    if hold < 1:
        raise MeasurementError("hold must be at least one edge")
    outside = np.abs(errors) > tolerance
    count = errors.shape[1]
    # index of the last edge outside, -1 when none is
    last = np.where(outside.any(axis=1), count - 1 - np.argmax(outside[:, ::-1], axis=1), -1)
    first_inside = last + 1
    held = count - first_inside
    return np.where(held >= hold, first_inside * period, np.inf)


def relock_time(errors, period, tolerance=10e-12, hold=16):
    """relock_times for one sequence."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1:
        raise MeasurementError("one sequence of phase errors expected")
    return float(relock_times(errors[None, :], period, tolerance, hold)[0])


def read_phase_errors(path):
    """Phase errors (s) from a text file of 'time error' lines in s, comments with #.

    Times must rise by one steady period, and no error can reach half of it,
    because each is paired with its nearest reference edge. A gap, a garbled or a
    cut line fails.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read phase errors from {path}: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 2:
        raise MeasurementError(f"{path}: need rows of time and error, got shape {table.shape}")
    steps = np.diff(table[:, 0])
    period = float(np.median(steps))
    if not period > 0 or np.any(np.abs(steps - period) > 0.01 * period):
        raise MeasurementError(f"{path}: times do not rise by one steady period")
    if np.any(np.abs(table[:, 1]) >= period / 2):
        raise MeasurementError(f"{path}: a phase error of half a period or more")
    return table[:, 1], period
