"""Attack/decay policy written from its rule, and the occupancy traces that drive it."""

import re
from pathlib import Path

FACTORS = (8, 9, 10, 12, 14, 16)
REF_KHZ = 250_000
TARGET_MIN_KHZ = 2_000_000
TARGET_MAX_KHZ = 4_000_000

# Occupancy in 0.01% of the queue's depth
FULL = 10_000
ATTACK_CHANGE = 170

ROW = re.compile(r"^(\d+),(\d{1,3})\.(\d{2})$")


class TraceError(ValueError):
    pass


def nearest_factor(target_khz):
    """Factor nearest the target, the faster one on a tie."""
    best = None
    for n in FACTORS:
        distance = abs(target_khz - n * REF_KHZ)
        if best is None or distance < best[0] or distance == best[0]:
            best = (distance, n)
    return best[1]


def run_policy(start_factor, occupancies):
    """Target (kHz) and request (N, or 0) after each tick, from the start factor's frequency."""
    target = start_factor * REF_KHZ
    factor = start_factor
    previous = None
    rows = []
    for occupancy in occupancies:
        occupancy = min(occupancy, FULL)
        change = 0 if previous is None else abs(occupancy - previous)
        previous = occupancy
        if change > ATTACK_CHANGE:
            target = target * 107 // 100
        else:
            target = target * 9983 // 10000
        target = min(max(target, TARGET_MIN_KHZ), TARGET_MAX_KHZ)
        nearest = nearest_factor(target)
        request = nearest if nearest != factor else 0
        factor = nearest
        rows.append((target, request))
    return rows


def read_trace(path):
    """Occupancies in 0.01% of depth from a trace of `tick,occupancy_pct` rows."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"no trace {path}")
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines or lines[0] != "tick,occupancy_pct":
        raise TraceError(f"{path}: no header line tick,occupancy_pct")
    occupancies = []
    for number, line in enumerate(lines[1:]):
        found = ROW.match(line)
        if found is None:
            raise TraceError(f"{path}: unreadable row {line!r}")
        tick, whole, hundredths = (int(value) for value in found.groups())
        if tick != number:
            raise TraceError(f"{path}: tick {tick} where {number} was due")
        value = whole * 100 + hundredths
        if value > FULL:
            raise TraceError(f"{path}: occupancy {whole}.{hundredths:02d}% above the depth")
        occupancies.append(value)
    if not occupancies:
        raise TraceError(f"{path}: no ticks")
    return occupancies
