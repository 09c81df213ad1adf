from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure.overlap import (fine_steps, held_apart, largest_step, overlaps, reach,
                             reachable_count, read_table, settled_period, smallest,
                             startup_delay, window_frequency, write_table)

CASES = Path(__file__).parent / "cases"
GHZ = 1e9


def table_of(ranges):
    """{band: {0: low, 255: high}} from (low, high) pairs in GHz."""
    return {band: {0: low * GHZ, 255: high * GHZ} for band, (low, high) in enumerate(ranges)}


# overlap

def test_overlap_of_equal_spans():
    # 0.5 GHz shared out of 1.5 GHz
    table = table_of([(5.0, 6.5), (4.0, 5.5), (3.0, 4.5)])
    assert overlaps(table) == pytest.approx([100 / 3, 100 / 3])


def test_overlap_takes_the_smaller_span_in_either_order():
    wide_first = table_of([(5.0, 7.0), (4.5, 5.5)])
    wide_second = table_of([(5.0, 6.0), (4.0, 5.5)])
    assert overlaps(wide_first) == pytest.approx([50.0])
    assert overlaps(wide_second) == pytest.approx([50.0])


def test_gap_between_bands_is_negative():
    table = table_of([(5.0, 6.0), (4.0, 4.8)])
    assert overlaps(table) == pytest.approx([-25.0])


def test_codes_in_either_frequency_order_give_the_same_overlap():
    rising = {0: {0: 5.0e9, 255: 6.5e9}, 1: {0: 4.0e9, 255: 5.5e9}}
    falling = {0: {0: 6.5e9, 255: 5.0e9}, 1: {0: 5.5e9, 255: 4.0e9}}
    assert overlaps(rising) == pytest.approx(overlaps(falling))


def test_smallest_overlap_found_in_both_orders():
    first = table_of([(5.0, 6.0), (4.5, 5.2), (3.5, 4.8)])
    last = table_of([(5.8, 7.0), (4.5, 6.1), (3.5, 4.8)])
    low, where = smallest(overlaps(first))
    assert where == 0 and low == pytest.approx(100 * 0.2 / 0.7)
    low, where = smallest(overlaps(last))
    assert where == 1 and low == pytest.approx(100 * 0.3 / 1.3)
    low, where = smallest([40.0, 12.0, 30.0], ["a", "b", "c"])
    assert (low, where) == (12.0, "b")


# reach with spare

def test_reach_needs_ten_percent_to_spare():
    table = table_of([(3.8, 4.8), (3.2, 4.2)])
    assert reach(table, 4.0 * GHZ) == [0, 1]
    assert reach(table, 4.75 * GHZ) == []
    assert reach(table, 4.65 * GHZ) == [0]
    assert reach(table, 3.25 * GHZ) == []


def test_reachable_count():
    table = table_of([(3.8, 4.8), (3.2, 4.2), (2.6, 3.6)])
    targets = [g * GHZ for g in (2.0, 3.0, 4.0, 4.5)]
    assert reachable_count(table, targets) == 3


# fine steps

def test_fine_step_sign_and_size():
    points = {(0, 127): 6.0e9, (0, 128): 6.0018e9, (5, 0): 2.0e9, (5, 1): 1.9996e9}
    steps = fine_steps(points)
    assert steps[(0, 127)] == pytest.approx(0.03)
    assert steps[(5, 0)] == pytest.approx(-0.02)


def test_largest_step_by_magnitude_in_both_orders():
    assert largest_step({(0, 1): 0.02, (0, 3): -0.04}) == (pytest.approx(0.04), (0, 3))
    assert largest_step({(0, 1): -0.04, (0, 3): 0.02}) == (pytest.approx(0.04), (0, 1))


def test_no_adjacent_codes_fail():
    with pytest.raises(MeasurementError):
        fine_steps({(0, 0): 6e9, (0, 2): 6.1e9})


# table files

def test_table_round_trip(tmp_path):
    table = table_of([(5.0, 6.5), (4.0, 5.5)])
    table[0][128] = 5.7e9
    write_table(tmp_path / "table.csv", table)
    again = read_table(tmp_path / "table.csv")
    assert sorted(again) == [0, 1]
    for band in table:
        assert again[band] == pytest.approx(table[band], rel=1e-8)


def test_truncated_table_fails():
    with pytest.raises(MeasurementError, match="lacks fine codes"):
        read_table(CASES / "band_table_truncated.csv")


def test_garbled_table_fails():
    with pytest.raises(MeasurementError, match="garbled"):
        read_table(CASES / "band_table_garbled.csv")


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "none.csv")


def test_missing_band_fails():
    table = table_of([(5.0, 6.5), (4.0, 5.5), (3.0, 4.5)])
    del table[1]
    with pytest.raises(MeasurementError, match="missing"):
        overlaps(table)


def test_bad_frequency_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("band,fine,f_hz\n0,0,6e9\n0,255,nan\n1,0,5e9\n1,255,6e9\n")
    with pytest.raises(MeasurementError):
        read_table(path)


# staircase timing

PS = 1e-12


def families_of(period, phase, count=20):
    """Edges of outp and outn, rising and falling, of an ideal differential clock."""
    rises = phase + period * np.arange(count)
    return [rises, rises + period / 2, rises + period / 2, rises]


def test_window_frequency_known_answer():
    families = families_of(200 * PS, 13 * PS)
    freq, first, last = window_frequency(families, 100 * PS, 100 * PS + 1.5 * 200 * PS, 1)
    assert freq == pytest.approx(5e9, rel=1e-9)
    assert 100 * PS <= first < last < 400 * PS


def test_window_frequency_uses_only_its_window():
    slow = families_of(400 * PS, 0.0, 10)
    fast = families_of(200 * PS, 4000 * PS, 10)
    families = [np.concatenate([a, b]) for a, b in zip(slow, fast)]
    freq, _, _ = window_frequency(families, 4000 * PS, 5000 * PS, 2)
    assert freq == pytest.approx(5e9, rel=1e-9)
    freq, _, _ = window_frequency(families, 0.0, 3000 * PS, 2)
    assert freq == pytest.approx(2.5e9, rel=1e-9)


def test_window_frequency_too_few_periods_fails():
    with pytest.raises(MeasurementError, match="need 2"):
        window_frequency(families_of(200 * PS, 0.0), 50 * PS, 350 * PS, 2)


# start-up

def started_clock(period, start, enable, stop, vdd=0.7, step=1 * PS, in_phase=False):
    """outp and outn held apart until enable, then square waves from start on."""
    time = np.arange(0.0, stop, step)
    phase = np.clip((time - start) / period, 0.0, None)
    wave = np.where(np.sin(2 * np.pi * phase + np.pi / 2) > 0, vdd, 0.0)
    outp = np.where(time < start, vdd, wave)
    outn = outp if in_phase else vdd - outp
    # 10 ps edges
    kernel = np.ones(10) / 10
    return time, np.convolve(outp, kernel, "same"), np.convolve(outn, kernel, "same")


def test_startup_delay_known_answer():
    time, outp, outn = started_clock(250 * PS, 700 * PS, 300 * PS, 3000 * PS)
    delay = startup_delay(time, outp, outn, 0.7, 300 * PS, 250 * PS)
    # first swing is the fall a quarter period after the start
    assert delay == pytest.approx(700 * PS + 62.5 * PS - 300 * PS, abs=6 * PS)


def test_startup_later_start_gives_longer_delay():
    early = started_clock(250 * PS, 500 * PS, 300 * PS, 3000 * PS)
    late = started_clock(250 * PS, 1500 * PS, 300 * PS, 3000 * PS)
    first = startup_delay(*early, 0.7, 300 * PS, 250 * PS)
    second = startup_delay(*late, 0.7, 300 * PS, 250 * PS)
    assert second - first == pytest.approx(1000 * PS, abs=2 * PS)


def test_no_start_in_phase_or_truncated():
    time, outp, outn = started_clock(250 * PS, 700 * PS, 300 * PS, 3000 * PS, in_phase=True)
    assert startup_delay(time, outp, outn, 0.7, 300 * PS, 250 * PS) is None
    time, outp, outn = started_clock(250 * PS, 700 * PS, 300 * PS, 900 * PS)
    assert startup_delay(time, outp, outn, 0.7, 300 * PS, 250 * PS) is None


def test_wrong_period_is_no_start():
    time, outp, outn = started_clock(250 * PS, 700 * PS, 300 * PS, 3000 * PS)
    assert startup_delay(time, outp, outn, 0.7, 300 * PS, 500 * PS) is None


def test_start_needs_the_sides_held_apart():
    time, outp, outn = started_clock(250 * PS, 700 * PS, 300 * PS, 3000 * PS)
    delay = startup_delay(time, outp, outn, 0.7, 300 * PS, 250 * PS, held=(outp, outn))
    assert delay == pytest.approx(700 * PS + 62.5 * PS - 300 * PS, abs=6 * PS)

    # both sides at mid-supply until the enable, as while the supply settles
    loose = np.where(time < 300 * PS, 0.35, outn)
    assert startup_delay(time, outp, outn, 0.7, 300 * PS, 250 * PS, held=(outp, loose)) is None


def test_held_apart_known_answer():
    time = np.arange(0.0, 1000 * PS, 1 * PS)
    side_a = np.full(time.size, 0.60)
    side_b = np.where(time < 950 * PS, 0.05, 0.30)
    apart, gap = held_apart(time, side_a, side_b, 0.7, 900 * PS)
    assert apart and gap == pytest.approx(0.55, abs=1e-9)
    # the gap is a magnitude, so the sides may come in either order
    assert held_apart(time, side_b, side_a, 0.7, 900 * PS) == (True, pytest.approx(0.55))
    # after the enable the sides close in, which the span must not see
    assert held_apart(time, side_a, side_b, 0.7, 990 * PS)[1] == pytest.approx(0.30)


def test_held_apart_takes_the_smallest_gap_in_the_span():
    time = np.arange(0.0, 1000 * PS, 1 * PS)
    side_a = np.full(time.size, 0.60)
    dip_late = np.where((time > 880 * PS) & (time < 890 * PS), 0.20, 0.05)
    dip_early = np.where((time > 860 * PS) & (time < 870 * PS), 0.20, 0.05)
    for side_b in (dip_late, dip_early):
        apart, gap = held_apart(time, side_a, side_b, 0.7, 900 * PS)
        assert not apart and gap == pytest.approx(0.40, abs=1e-9)


def test_held_apart_share_of_the_supply():
    time = np.arange(0.0, 1000 * PS, 1 * PS)
    # 0.45 V is 64% of 0.7 V and 75% of 0.6 V
    side_a, side_b = np.full(time.size, 0.45), np.zeros(time.size)
    assert held_apart(time, side_a, side_b, 0.7, 900 * PS) == (False, pytest.approx(0.45))
    assert held_apart(time, side_a, side_b, 0.6, 900 * PS) == (True, pytest.approx(0.45))
    assert held_apart(time, side_a, side_b, 0.7, 900 * PS, share=0.6)[0]


def test_held_apart_bad_input_fails():
    time = np.arange(0.0, 1000 * PS, 1 * PS)
    side = np.full(time.size, 0.6)
    with pytest.raises(MeasurementError, match="cover"):
        held_apart(time, side, 0 * side, 0.7, 1200 * PS)
    with pytest.raises(MeasurementError, match="cover"):
        held_apart(time[500:], side[500:], 0 * side[500:], 0.7, 520 * PS)
    with pytest.raises(MeasurementError, match="match"):
        held_apart(time, side[:-1], side[:-1], 0.7, 900 * PS)
    garbled = side.copy()
    garbled[880] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        held_apart(time, garbled, 0 * side, 0.7, 900 * PS)


def test_settled_period():
    time, outp, _ = started_clock(250 * PS, 700 * PS, 300 * PS, 3000 * PS)
    assert settled_period(time, outp, 0.7, 300 * PS) == pytest.approx(250 * PS, abs=1 * PS)
    assert settled_period(time[:900], outp[:900], 0.7, 300 * PS) is None
