import numpy as np
import pytest

from measure import MeasurementError
from measure.pushing import (cycle_average_gain, cycle_frequency, mean_frequency,
                             step_response, step_transfer, tone_pushing)
from strict import approx

PS = 1e-12
NS = 1e-9
VDD = 0.7
F0 = 4e9

# regulated rail: a small flat share, a peak from the loop, a fast corner
FLAT = 0.5
TERMS = ((8.0, 20 * NS), (-8.0, 0.5 * NS))


def edge_times(excess, count, start=100 * PS, f0=F0):
    """Rising edges of a ring whose phase runs ahead of f0 by excess(t) seconds."""
    target = start + np.arange(count) / f0
    t = target.copy()
    for _ in range(30):
        t = target - excess(t)
    assert np.max(np.abs(t + excess(t) - target)) < 1e-9 * PS
    return t


def square_wave(rises, step=1 * PS, edge=20 * PS):
    """Trapezoid whose vdd/2 crossings are exactly the given rises and the midpoints between."""
    falls = (rises[:-1] + rises[1:]) / 2
    corners_t = np.sort(np.concatenate([rises - edge / 2, rises + edge / 2,
                                        falls - edge / 2, falls + edge / 2]))
    corners_v = np.tile([0.0, VDD, VDD, 0.0], rises.size)[:corners_t.size]
    time = np.arange(rises[0] - 100 * PS, rises[-1] + 50 * PS, step)
    return time, np.interp(time, corners_t, corners_v)


def integrals(t, flat, terms):
    """First and second integrals of a step response flat + sum(c exp(-t/tau)), zero before 0."""
    t = np.maximum(t, 0.0)
    first = flat * t
    second = flat * t ** 2 / 2
    for size, tau in terms:
        decay = 1 - np.exp(-t / tau)
        first = first + size * tau * decay
        second = second + size * tau * (t - tau * decay)
    return first, second


def step_excess(step_time, volts, edge, flat=FLAT, terms=TERMS):
    """Excess phase, in seconds, after a supply step with a linear ramp of length edge."""
    def excess(t):
        if edge == 0:
            return volts * integrals(t - step_time, flat, terms)[0] / 100
        now = integrals(t - step_time, flat, terms)[1]
        late = integrals(t - step_time - edge, flat, terms)[1]
        return volts * (now - late) / edge / 100
    return excess


def transfer(frequency, flat=FLAT, terms=TERMS):
    """Pushing in %/V of the rail whose step response step_excess integrates."""
    s = 2j * np.pi * np.asarray(frequency)
    return np.abs(flat + sum(size * s * tau / (1 + s * tau) for size, tau in terms))


def tone_excess(frequency, volts, pushing, phase=0.3, drift=0.0):
    """Excess phase of a tone of peak `volts` at `pushing` %/V, plus a linear drift.

    drift is the rise of the frequency, as a share of f0, each second.
    """
    omega = 2 * np.pi * frequency
    return lambda t: (pushing / 100 * volts * np.sin(omega * t + phase) / omega
                      + drift * t ** 2 / 2)


def series(rises):
    time, wave = square_wave(rises)
    return cycle_frequency(time, wave, VDD / 2)


# cycle frequency

def test_cycle_frequency_of_a_steady_clock():
    rises = edge_times(lambda t: 0.0 * t, 64, start=173.2 * PS)
    times, frequencies = series(rises)
    assert times.size == 63
    assert np.allclose(frequencies, F0, rtol=1e-9)
    assert np.allclose(times, rises[:-1] + 125 * PS, atol=1e-6 * PS)


def test_cycle_frequency_raises_without_edges():
    time = np.arange(1000) * PS
    with pytest.raises(MeasurementError):
        cycle_frequency(time, np.zeros(1000), VDD / 2)
    with pytest.raises(MeasurementError):
        cycle_frequency(time, np.where(time > 500 * PS, VDD, 0.0), VDD / 2)


def test_cycle_average_gain_at_a_quarter_of_the_dco():
    # sin(pi/4) / (pi/4)
    assert cycle_average_gain(1e9, F0) == approx(0.900316)


def test_mean_frequency_counts_cycles_over_their_span():
    times = np.array([1.0, 2.0, 3.0, 4.0]) * NS
    frequencies = np.array([1.0, 2.0, 1.0, 2.0]) * 1e9
    assert mean_frequency(times, frequencies, (0, 5 * NS)) == approx(4 / 3 * 1e9)
    with pytest.raises(MeasurementError):
        mean_frequency(times, frequencies, (0.5 * NS, 1.5 * NS))


# step response

@pytest.mark.parametrize("volts", [3e-3, -3e-3])
def test_step_on_the_bare_ring(volts):
    # today's ring, 250 %/V with no regulator, and an ideal step
    excess = step_excess(50.3 * NS, volts, 0.0, flat=250.0, terms=())
    times, frequencies = series(edge_times(excess, 400))
    pushing = step_response(times, frequencies, step_time=50.3 * NS, step_volts=volts,
                            before=(10 * NS, 50 * NS), after=(52 * NS, 99 * NS))
    assert pushing == approx(250.0, rel=1e-4)


def test_step_on_the_regulated_rail_settles_to_its_flat_share():
    excess = step_excess(50.3 * NS, 5e-3, 100 * PS)
    times, frequencies = series(edge_times(excess, 1200))
    pushing = step_response(times, frequencies, step_time=50.3 * NS, step_volts=5e-3,
                            before=(10 * NS, 50 * NS), after=(260 * NS, 299 * NS))
    assert pushing == approx(FLAT, rel=1e-3)


def test_step_response_raises_on_bad_windows():
    times, frequencies = series(edge_times(lambda t: 0.0 * t, 400))
    with pytest.raises(MeasurementError):
        step_response(times, frequencies, step_time=50 * NS, step_volts=5e-3,
                      before=(10 * NS, 60 * NS), after=(70 * NS, 90 * NS))
    with pytest.raises(MeasurementError):
        step_response(times, frequencies, step_time=50 * NS, step_volts=0.0,
                      before=(10 * NS, 50 * NS), after=(70 * NS, 90 * NS))
    with pytest.raises(MeasurementError):
        step_response(times, frequencies, step_time=50 * NS, step_volts=5e-3,
                      before=(10 * NS, 50 * NS), after=(200 * NS, 300 * NS))


# step transfer

@pytest.fixture(scope="module")
def regulated_step():
    excess = step_excess(50.3 * NS, 5e-3, 100 * PS)
    return series(edge_times(excess, 1200))


def test_step_transfer_within_two_percent_up_to_a_tenth_of_the_dco(regulated_step):
    times, frequencies = regulated_step
    analysis = np.geomspace(5e6, 0.1 * F0 * 0.999, 25)
    found = step_transfer(times, frequencies, analysis, step_time=50.3 * NS, step_volts=5e-3,
                          before=(10 * NS, 50 * NS), after=(260 * NS, 299 * NS),
                          edge=100 * PS)
    assert np.max(np.abs(found / transfer(analysis) - 1)) < 0.02


def test_step_transfer_of_the_bare_ring_with_a_100_ps_edge():
    # Its rail passes the edge straight through, so the response folds back from
    # above half the DCO frequency and reads 1.7% high at a tenth of it.
    excess = step_excess(50.3 * NS, 3e-3, 100 * PS, flat=250.0, terms=())
    times, frequencies = series(edge_times(excess, 400))
    analysis = np.geomspace(5e6, 0.1 * F0 * 0.999, 25)
    found = step_transfer(times, frequencies, analysis, step_time=50.3 * NS, step_volts=3e-3,
                          before=(10 * NS, 50 * NS), after=(60 * NS, 99 * NS), edge=100 * PS)
    assert np.all(found >= 250.0 * (1 - 1e-4))
    assert np.max(found) < 250.0 * 1.02


def test_step_transfer_at_low_frequency_is_the_step_response(regulated_step):
    times, frequencies = regulated_step
    windows = dict(step_time=50.3 * NS, step_volts=5e-3,
                   before=(10 * NS, 50 * NS), after=(260 * NS, 299 * NS))
    low = step_transfer(times, frequencies, [1e3], edge=100 * PS, **windows)
    assert low[0] == approx(step_response(times, frequencies, **windows), rel=1e-3)


def test_step_transfer_raises_above_a_tenth_of_the_dco(regulated_step):
    times, frequencies = regulated_step
    with pytest.raises(MeasurementError):
        step_transfer(times, frequencies, [1e9], step_time=50.3 * NS, step_volts=5e-3,
                      before=(10 * NS, 50 * NS), after=(260 * NS, 299 * NS))
    with pytest.raises(MeasurementError):
        step_transfer(times, frequencies, [1e8], step_time=50.3 * NS, step_volts=5e-3,
                      before=(10 * NS, 50 * NS), after=(260 * NS, 299 * NS), edge=-1 * PS)


# tones

def test_tone_at_a_quarter_of_the_carrier():
    excess = tone_excess(1e9, 2e-3, 7.5)
    times, frequencies = series(edge_times(excess, 440))
    pushing = tone_pushing(times, frequencies, 1e9, 2e-3, start=5 * NS, stop=105 * NS)
    assert pushing == pytest.approx(7.5, rel=0.02)


@pytest.mark.parametrize("frequency", [10e6, 100e6, 300e6])
def test_tones_over_one_hundred_ns_with_drift(frequency):
    excess = tone_excess(frequency, 2e-3, 4.0, phase=1.1, drift=1e-4 / (100 * NS))
    times, frequencies = series(edge_times(excess, 440))
    pushing = tone_pushing(times, frequencies, frequency, 2e-3, start=5 * NS, stop=105 * NS)
    assert pushing == pytest.approx(4.0, rel=0.02)


def test_tone_raises_when_the_data_cannot_resolve_it():
    times, frequencies = series(edge_times(tone_excess(1e9, 2e-3, 7.5), 440))
    with pytest.raises(MeasurementError):
        tone_pushing(times, frequencies, 10e6, 2e-3, start=5 * NS, stop=95 * NS)
    with pytest.raises(MeasurementError):
        tone_pushing(times, frequencies, 1.5e9, 2e-3, start=5 * NS, stop=105 * NS)
    with pytest.raises(MeasurementError):
        tone_pushing(times, frequencies, 1e9, 2e-3, start=5 * NS, stop=7 * NS)
