import numpy as np
import pytest

from measure import MeasurementError, crossings, peak_to_peak, periods, sample_levels, tie

PS = 1e-12
VDD = 0.7


def trapezoid(time, rises, falls, edge=20 * PS, vdd=VDD):
    """Clock whose vdd/2 crossings are exactly the given rise and fall times."""
    corners_t = []
    corners_v = []
    for t, kind in sorted([(t, "rise") for t in rises] + [(t, "fall") for t in falls]):
        low, high = (0.0, vdd) if kind == "rise" else (vdd, 0.0)
        corners_t += [t - edge / 2, t + edge / 2]
        corners_v += [low, high]
    first = 0.0 if corners_v[0] == 0.0 else vdd
    corners_t = [time[0] - 1.0] + corners_t + [time[-1] + 1.0]
    corners_v = [first] + corners_v + [corners_v[-1]]
    return np.interp(time, corners_t, corners_v)


def clock(period, duty, count, start, step=1 * PS, edge=20 * PS):
    rises = start + period * np.arange(count)
    falls = rises + duty * period
    time = np.arange(0.0, start + period * count + 50 * PS, step)
    return time, trapezoid(time, rises, falls, edge), rises, falls


# crossings on sampled clocks

def test_crossings_of_sampled_trapezoid_match_analytic_times():
    time, values, rises, falls = clock(250 * PS, 0.4, 40, 100.37 * PS)
    found_rises = crossings(time, values, VDD / 2, "rise")
    found_falls = crossings(time, values, VDD / 2, "fall")
    assert found_rises.size == 40 and found_falls.size == 40
    assert np.max(np.abs(found_rises - rises)) < 1e-6 * PS
    assert np.max(np.abs(found_falls - falls)) < 1e-6 * PS


def test_crossings_with_uneven_time_steps():
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(0.2, 2.0, 20000)) * PS
    rises = np.array([1000.3, 5000.9, 9000.1]) * PS
    falls = rises + 1234.5 * PS
    values = trapezoid(time, rises, falls)
    assert np.max(np.abs(crossings(time, values, VDD / 2, "rise") - rises)) < 1e-6 * PS
    assert np.max(np.abs(crossings(time, values, VDD / 2, "fall") - falls)) < 1e-6 * PS


def test_crossing_level_is_respected():
    # A 20 ps edge from 0 to vdd crosses vdd/4 5 ps before its midpoint.
    time, values, rises, _ = clock(250 * PS, 0.5, 4, 100 * PS)
    early = crossings(time, values, VDD / 4, "rise")
    assert np.allclose(early - rises, -5 * PS, atol=1e-6 * PS)


def test_falling_edges_differ_from_rising_when_duty_is_not_half():
    time, values, rises, _ = clock(4000 * PS, 0.25, 6, 1000 * PS)
    rise = crossings(time, values, VDD / 2, "rise")
    fall = crossings(time, values, VDD / 2, "fall")
    assert np.allclose(fall - rise, 1000 * PS, atol=1e-6 * PS)
    assert np.allclose(rise, rises, atol=1e-6 * PS)


def test_hysteresis_ignores_ringing_on_an_edge():
    time = np.arange(0.0, 400.0, 1.0) * PS
    corners = np.array([0, 100, 110, 115, 120, 130, 400]) * PS
    levels = [0.0, 0.0, 0.40, 0.30, 0.45, 0.7, 0.7]
    values = np.interp(time, corners, levels)
    assert crossings(time, values, VDD / 2, "rise").size == 2
    single = crossings(time, values, VDD / 2, "rise", hysteresis=0.1)
    assert single.size == 1
    assert single[0] == pytest.approx((100 + 10 * 0.35 / 0.40) * PS, abs=1e-6 * PS)


def test_crossings_raise_on_a_flat_waveform():
    time = np.arange(100) * PS
    with pytest.raises(MeasurementError):
        crossings(time, np.zeros(100), VDD / 2, "rise")
    assert crossings(time, np.zeros(100), VDD / 2, "rise", min_count=0).size == 0


def test_crossings_raise_on_bad_input():
    time = np.arange(100) * PS
    with pytest.raises(MeasurementError):
        crossings(time, np.zeros(99), VDD / 2, "rise")
    with pytest.raises(MeasurementError):
        crossings(time, np.zeros(100), VDD / 2, "up")
    with pytest.raises(MeasurementError):
        crossings(time[::-1], np.zeros(100), VDD / 2, "rise", min_count=0)


# periods

def test_periods_of_a_known_train():
    edges = np.array([0.0, 250.0, 500.5, 749.5]) * PS
    assert np.allclose(periods(edges), np.array([250.0, 250.5, 249.0]) * PS)


def test_periods_raise_with_too_few_or_unordered_edges():
    with pytest.raises(MeasurementError):
        periods([1e-9])
    with pytest.raises(MeasurementError):
        periods([2e-9, 1e-9])


# time interval error

def test_sinusoidal_tie_reads_its_peak_to_peak():
    period = 250 * PS
    k = np.arange(256)
    edges = 1e-9 + k * period + 1.6 * PS * np.sin(2 * np.pi * k / 16)
    error = tie(edges, period)
    assert peak_to_peak(error) / PS == pytest.approx(3.2, abs=0.05)
    assert abs(error.mean()) < 1e-6 * PS


def test_triangular_tie_from_a_sampled_spine():
    period = 250 * PS
    k = np.arange(128)
    triangle = 1.6 * PS * (1 - 4 * np.abs((k / 32) % 1 - 0.5))
    rises = 500 * PS + k * period + triangle
    falls = rises + 0.45 * period
    time = np.arange(0.0, rises[-1] + 300 * PS, 1 * PS)
    values = trapezoid(time, rises, falls)
    edges = crossings(time, values, VDD / 2, "rise")
    assert edges.size == k.size
    assert peak_to_peak(tie(edges, period)) / PS == pytest.approx(3.2, abs=0.05)


def test_spine_at_a_wrong_frequency_gives_a_ramp():
    period = 250 * PS
    step = 0.01 * PS
    count = 256
    k = np.arange(count)
    edges = 2e-9 + k * (period + step)
    error = tie(edges, period)
    assert np.allclose(error, (k - (count - 1) / 2) * step, atol=1e-6 * PS)
    assert peak_to_peak(error) / PS == pytest.approx(2.55, abs=0.01)


def test_tie_raises_with_too_few_edges_or_a_bad_period():
    with pytest.raises(MeasurementError):
        tie([1e-9], 250 * PS)
    with pytest.raises(MeasurementError):
        tie([1e-9, 1.25e-9], 0.0)


def test_peak_to_peak_in_both_orders():
    assert peak_to_peak([1.0, 5.0, -2.0]) == pytest.approx(7.0)
    assert peak_to_peak([-2.0, 5.0, 1.0]) == pytest.approx(7.0)
    assert peak_to_peak([5.0, -2.0]) == pytest.approx(7.0)
    with pytest.raises(MeasurementError):
        peak_to_peak([1.0])
    with pytest.raises(MeasurementError):
        peak_to_peak([1.0, np.nan])


def test_sample_levels():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    values = np.array([0.0, 0.7, 0.7, 0.0])
    assert list(sample_levels(time, values, [0.1e-9, 1.5e-9, 2.9e-9], VDD / 2)) == [-1, 1, -1]
    with pytest.raises(MeasurementError):
        sample_levels(time, values, [4e-9], VDD / 2)
