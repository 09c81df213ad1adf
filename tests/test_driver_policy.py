"""Attack/decay policy written from its rule, and the occupancy trace reader."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tests" / "driver"))

from policy import TraceError, nearest_factor, read_trace, run_policy  # noqa: E402


def test_rise_and_decay_known_answers():
    assert run_policy(8, [0, 171, 342]) == [(2_000_000, 0), (2_140_000, 9), (2_289_800, 0)]
    assert run_policy(12, [4000, 4100]) == [(2_994_900, 0), (2_989_808, 0)]


def test_attack_threshold_either_way():
    # Exactly 1.7 points decays, 1.71 points up or down rises
    assert run_policy(12, [5000, 5170])[1][0] == 2_989_808
    assert run_policy(12, [5000, 5171])[1][0] == 2_994_900 * 107 // 100
    assert run_policy(12, [5000, 4829])[1][0] == 2_994_900 * 107 // 100


def test_clamps():
    assert run_policy(8, [0, 0])[-1] == (2_000_000, 0)
    rows = run_policy(14, [0, 5000, 0, 5000])
    assert [target for target, _ in rows] == [3_494_050, 3_738_633, 4_000_000, 4_000_000]
    assert [request for _, request in rows] == [0, 0, 16, 0]


def test_nearest_at_and_between_factors():
    for n in (8, 9, 10, 12, 14, 16):
        assert nearest_factor(n * 250_000) == n
    for lower, upper in ((8, 9), (9, 10), (10, 12), (12, 14), (14, 16)):
        midpoint = (lower + upper) * 125_000
        assert nearest_factor(midpoint - 1) == lower
        assert nearest_factor(midpoint) == upper
        assert nearest_factor(midpoint + 1) == upper


def test_idle_decay_requests_once():
    rows = run_policy(16, [100] * 40)
    requests = [(tick, request) for tick, (_, request) in enumerate(rows) if request]
    assert requests == [(37, 14)]
    assert rows[37][0] == 3_749_548


def test_committed_trace():
    occupancies = read_trace(CASES / "driver_occupancy_trace.csv")
    assert len(occupancies) == 60
    assert occupancies[:4] == [2000, 2050, 2120, 2400]
    requests = [(tick, request) for tick, (_, request) in enumerate(run_policy(8, occupancies))
                if request]
    assert requests == [(3, 9), (5, 10), (8, 12), (11, 14), (14, 16), (53, 14), (54, 16)]


def test_missing_trace_fails():
    with pytest.raises(TraceError):
        read_trace(CASES / "no_such_trace.csv")


def test_garbled_trace_fails():
    with pytest.raises(TraceError):
        read_trace(CASES / "driver_trace_garbled.csv")


@pytest.mark.parametrize("body", [
    "",
    "tick,occupancy\n0,20.00\n",
    "tick,occupancy_pct\n",
    "tick,occupancy_pct\n0,20.00\n2,21.00\n",
    "tick,occupancy_pct\n0,100.01\n",
    "tick,occupancy_pct\n0,20.005\n",
    "tick,occupancy_pct\n0,-1.00\n",
])
def test_malformed_trace_fails(tmp_path, body):
    path = tmp_path / "trace.csv"
    path.write_text(body)
    with pytest.raises(TraceError):
        read_trace(path)
