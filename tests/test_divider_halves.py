import sys
from pathlib import Path

import pytest

from measure import MeasurementError
from strict import approx

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402

NS = 1e-9
# fb at each factor as the counts give it, in ring periods of 1 ns
COUNTED = {8: (4, 4), 9: (5, 4), 10: (5, 5), 12: (6, 6), 14: (7, 7), 16: (8, 8)}


def test_halves_of_the_first_whole_period():
    rises = [0.2 * NS, 1.0 * NS, 2.0 * NS, 3.0 * NS]
    falls = [0.7 * NS, 1.4 * NS, 2.4 * NS]
    high, low = divider.fb_halves(rises, falls, 0.5 * NS, 5 * NS)
    assert (high, low) == approx((0.4 * NS, 0.6 * NS))


def test_halves_refuse_missing_and_garbled_edges():
    assert divider.fb_halves([1.0 * NS], [1.4 * NS], 0.5 * NS, 5 * NS) is None
    assert divider.fb_halves([1.0 * NS, 2.0 * NS], [1.4 * NS], 0.5 * NS, 1.9 * NS) is None
    with pytest.raises(MeasurementError):
        divider.fb_halves([1.0 * NS, 2.0 * NS], [], 0.5 * NS, 5 * NS)
    with pytest.raises(MeasurementError):
        divider.fb_halves([1.0 * NS, 2.0 * NS], [1.3 * NS, 1.6 * NS], 0.5 * NS, 5 * NS)


def test_share_figures_of_the_counts():
    halves = {n: (high * NS, low * NS) for n, (high, low) in COUNTED.items()}
    assert divider.share_figures(halves) == approx((400 / 9, 0.0), abs=1e-9)


def test_share_figures_pick_the_worst_in_either_order():
    # N = 10 high 4.3 of 10 gives the smallest half, N = 9 high 4.3 of 9 the largest gap
    halves = {n: (high * NS, low * NS) for n, (high, low) in COUNTED.items()}
    halves[10] = (4.3 * NS, 5.7 * NS)
    halves[9] = (4.3 * NS, 4.7 * NS)
    halves[12] = (6.1 * NS, 5.9 * NS)
    for order in (list(halves), list(halves)[::-1]):
        smallest, gap = divider.share_figures({n: halves[n] for n in order})
        assert smallest == approx(43.0)
        assert gap == approx(100 * (5 / 9 - 4.3 / 9))
    # then a low half shorter than any high one
    halves[12] = (7.5 * NS, 4.5 * NS)
    for order in (list(halves), list(halves)[::-1]):
        assert divider.share_figures({n: halves[n] for n in order}) == approx((37.5, 12.5))


def test_share_figures_catch_swapped_halves():
    halves = {n: (high * NS, low * NS) for n, (high, low) in COUNTED.items()}
    halves[9] = (4 * NS, 5 * NS)
    assert divider.share_figures(halves)[1] == approx(100 / 9)


def test_share_figures_refuse_missing_and_garbled_factors():
    halves = {n: (high * NS, low * NS) for n, (high, low) in COUNTED.items()}
    with pytest.raises(MeasurementError):
        divider.share_figures({n: value for n, value in halves.items() if n != 16})
    with pytest.raises(MeasurementError):
        divider.share_figures(halves | {11: (5 * NS, 6 * NS)})
    for bad in ((float("nan"), 4 * NS), (4 * NS, 0.0), (-1 * NS, 4 * NS)):
        with pytest.raises(MeasurementError):
            divider.share_figures(halves | {8: bad})
