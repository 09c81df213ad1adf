"""Threshold crossings and timing error of edge trains, all in seconds."""

import numpy as np

from .errors import MeasurementError


def _waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError(f"time {time.shape} and values {values.shape} do not match")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two samples")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    return time, values


def _edges(edges, needed, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasurementError(f"{what} must be a flat list of edge times")
    if edges.size < needed:
        raise MeasurementError(f"{what}: {edges.size} edges, need at least {needed}")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{what}: edge times must be finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{what}: edge times must increase")
    return edges


def crossings(time, values, level, direction="rise", hysteresis=0.0, min_count=1):
    """Times where values cross level, linearly interpolated between samples.

    With a hysteresis above zero, a crossing counts only once the signal has been
    beyond level by that much on the far side since the last counted crossing.
    """
    time, values = _waveform(time, values)
    if direction == "fall":
        values = -values
        level = -level
    elif direction != "rise":
        raise MeasurementError(f"direction must be 'rise' or 'fall', not {direction!r}")

    # candidate samples
    below = values < level
    index = np.flatnonzero(below[:-1] & ~below[1:])

    # arming
    if hysteresis > 0 and index.size:
        armed = np.flatnonzero(values < level - hysteresis)
        kept = []
        last = -1
        for i in index:
            position = np.searchsorted(armed, i, side="right") - 1
            if position >= 0 and armed[position] > last:
                kept.append(i)
                last = i
        index = np.array(kept, dtype=int)

    # interpolation
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    edges = t0 + (level - v0) / (v1 - v0) * (t1 - t0)

    if edges.size < min_count:
        raise MeasurementError(
            f"{edges.size} {direction} crossings of {abs(level):g}, need at least {min_count}")
    return edges


def periods(edges):
    """Intervals between consecutive edges."""
    return np.diff(_edges(edges, 2, "periods"))


def tie(edges, period):
    """Time interval error of consecutive edges against an ideal clock.

    The ideal clock has the given period and the phase that fits the edges in the
    least-squares sense. For a fixed period that is the mean offset, so the result
    has zero mean. Edges must be consecutive, because a missed edge is read as a
    whole period of error.
    """
    edges = _edges(edges, 2, "tie")
    if not period > 0:
        raise MeasurementError(f"ideal period must be positive, not {period!r}")
    offsets = edges - period * np.arange(edges.size)
    return offsets - offsets.mean()


def peak_to_peak(values):
    """Largest value minus smallest."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasurementError(f"peak-to-peak of {values.size} values, need at least 2")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("peak-to-peak of values that are not finite")
    return float(values.max() - values.min())


def sample_levels(time, values, instants, level):
    """+1 where the waveform is above level at each instant, -1 elsewhere."""
    time, values = _waveform(time, values)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("sampling instants lie outside the waveform")
    return np.where(np.interp(instants, time, values) > level, 1, -1)
