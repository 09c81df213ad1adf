"""DCO tuning figures: staircase timing, start-up, band overlap, reach and fine steps."""

import csv
import math
from pathlib import Path

import numpy as np

from .edges import crossings
from .errors import MeasurementError

COLUMNS = ["band", "fine", "f_hz"]


def read_table(path, ends=(0, 255)):
    """A band table CSV (band, fine, f_hz) as {band: {fine: f_hz}}.

    Every band from 0 up to the highest must be there with both end codes.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read band table {path}: {error}") from None

    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != COLUMNS:
        raise MeasurementError(f"{path}: first line must be {','.join(COLUMNS)}")
    table = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 3:
            raise MeasurementError(f"{path}:{number}: expected 3 fields, got {row!r}")
        try:
            band, fine, freq = int(row[0]), int(row[1]), float(row[2])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: garbled row {row!r}") from None
        add_point(table, band, fine, freq)
    check_table(table, ends)
    return table


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for band in sorted(table):
            for fine in sorted(table[band]):
                writer.writerow([band, fine, f"{table[band][fine]:.9e}"])


def add_point(table, band, fine, freq):
    if band < 0 or fine < 0:
        raise MeasurementError(f"negative code in band {band}, fine {fine}")
    if not (math.isfinite(freq) and freq > 0):
        raise MeasurementError(f"band {band}, fine {fine}: frequency {freq!r} is not positive")
    if fine in table.setdefault(band, {}):
        raise MeasurementError(f"band {band}, fine {fine} appears twice")
    table[band][fine] = freq


def check_table(table, ends=(0, 255)):
    if len(table) < 2:
        raise MeasurementError(f"a band table needs two bands or more, got {len(table)}")
    missing = [band for band in range(max(table) + 1) if band not in table]
    if missing:
        raise MeasurementError(f"bands missing from the table: {missing[:8]}")
    for band, points in table.items():
        absent = [code for code in ends if code not in points]
        if absent:
            raise MeasurementError(f"band {band} lacks fine codes {absent}")


def fine_range(table, band, ends=(0, 255)):
    """Lowest and highest frequency of a band over its end codes."""
    pair = (table[band][ends[0]], table[band][ends[1]])
    return min(pair), max(pair)


def overlaps(table, ends=(0, 255)):
    """Overlap of each band with the next code, as a percentage of the smaller span.

    Entry b is for bands b and b + 1. A gap between them gives a negative value.
    """
    check_table(table, ends)
    result = []
    for band in range(max(table)):
        low_a, high_a = fine_range(table, band, ends)
        low_b, high_b = fine_range(table, band + 1, ends)
        span = min(high_a - low_a, high_b - low_b)
        if span <= 0:
            raise MeasurementError(f"band {band} or {band + 1} has no fine range")
        shared = min(high_a, high_b) - max(low_a, low_b)
        result.append(100.0 * shared / span)
    return result


def smallest(values, keys=None):
    """Smallest value and its key (its index when no keys are given)."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to pick from")
    keys = list(range(len(values))) if keys is None else list(keys)
    index = min(range(len(values)), key=lambda i: values[i])
    return values[index], keys[index]


def reach(table, target, spare=0.1, ends=(0, 255)):
    """Bands whose fine range holds target with spare x span to spare at each side."""
    check_table(table, ends)
    bands = []
    for band in sorted(table):
        low, high = fine_range(table, band, ends)
        margin = spare * (high - low)
        if low + margin <= target <= high - margin:
            bands.append(band)
    return bands


def reachable_count(table, targets, spare=0.1, ends=(0, 255)):
    return sum(1 for target in targets if reach(table, target, spare, ends))


def fine_steps(points):
    """Relative step in percent of each pair of adjacent fine codes.

    points maps (band, fine) to frequency; the result maps (band, lower code) to
    100 * (f(code + 1) - f(code)) / f(code), for every pair present.
    """
    steps = {}
    for (band, fine), freq in points.items():
        upper = points.get((band, fine + 1))
        if upper is None:
            continue
        if not (freq > 0 and upper > 0):
            raise MeasurementError(f"band {band}, fine {fine}: frequency is not positive")
        steps[(band, fine)] = 100.0 * (upper - freq) / freq
    if not steps:
        raise MeasurementError("no adjacent fine codes among the points")
    return steps


def largest_step(steps):
    """Step of largest magnitude as (percent, (band, lower code))."""
    if not steps:
        raise MeasurementError("no fine steps")
    key = max(steps, key=lambda k: abs(steps[k]))
    return abs(steps[key]), key


# staircase timing and start-up

def window_frequency(families, begin, end, periods):
    """Frequency from several edge families (outp and outn, rise and fall) in a window.

    Returns the frequency and the first and last edge used. At least one family
    must hold the given number of whole periods inside the window.
    """
    spans, counts, first, last = [], [], end, begin
    for edges in families:
        edges = np.asarray(edges, dtype=float)
        inside = edges[(edges >= begin) & (edges < end)]
        if inside.size >= 2:
            spans.append(inside[-1] - inside[0])
            counts.append(inside.size - 1)
            first, last = min(first, inside[0]), max(last, inside[-1])
    if not counts or max(counts) < periods:
        raise MeasurementError(f"{max(counts, default=0)} periods in "
                               f"{(end - begin) * 1e12:.0f} ps, need {periods}")
    return sum(counts) / sum(spans), first, last


def settled_period(time, outp, vdd, after, count=2):
    """Mean of the last count periods of outp's rising edges after a time; None if too few."""
    rises = crossings(time, outp, vdd / 2, "rise", min_count=0)
    rises = rises[rises > after]
    if rises.size < count + 2:
        return None
    return (rises[-1] - rises[-1 - count]) / count


def held_apart(time, side_a, side_b, vdd, enable, share=0.7, span=50e-12):
    """Whether two sides stayed apart by share*vdd over span before enable.

    Returns the verdict and the smallest |side_a - side_b| in that span.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(side_a, dtype=float) - np.asarray(side_b, dtype=float)
    if time.ndim != 1 or time.shape != difference.shape:
        raise MeasurementError(f"time {time.shape} and sides {difference.shape} do not match")
    if time.size < 2 or time[0] > enable - span or time[-1] < enable:
        raise MeasurementError("waveform does not cover the span before enable")
    before = (time >= enable - span) & (time < enable)
    if np.count_nonzero(before) < 2:
        raise MeasurementError("fewer than two samples in the span before enable")
    if not np.all(np.isfinite(difference[before])):
        raise MeasurementError("sides are not finite before enable")
    smallest_gap = float(np.min(np.abs(difference[before])))
    return smallest_gap >= share * vdd, smallest_gap


def startup_delay(time, outp, outn, vdd, enable, period, level=0.6, held=None):
    """Time from enable to the first of four differential swings in opposition.

    A swing is outp - outn passing +level*vdd upwards or -level*vdd downwards.
    The first four swings after enable must alternate in sign, and the first two
    of one sign must be about a period apart. None if the ring did not start so.
    With held, a pair of waveforms, the start also needs that pair apart just
    before enable (held_apart), since a ring that was not held can look started
    while it is still settling from the supply ramp.
    """
    time = np.asarray(time, dtype=float)
    if held is not None and not held_apart(time, *held, vdd, enable)[0]:
        return None
    difference = np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)
    after = time >= enable
    if np.count_nonzero(after) < 2:
        raise MeasurementError("waveform ends before enable")
    ups = crossings(time[after], difference[after], level * vdd, "rise", min_count=0)
    downs = crossings(time[after], difference[after], -level * vdd, "fall", min_count=0)
    swings = sorted([(t, 1) for t in ups] + [(t, -1) for t in downs])
    if len(swings) < 4:
        return None
    signs = [sign for _, sign in swings[:4]]
    if any(a == b for a, b in zip(signs, signs[1:])):
        return None
    same = [t for t, sign in swings[:4] if sign == signs[0]]
    if not 0.7 * period < same[1] - same[0] < 1.4 * period:
        return None
    return swings[0][0] - enable
