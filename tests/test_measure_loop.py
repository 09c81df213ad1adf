import numpy as np
import pytest

from measure import (MeasurementError, cycle_counts, lock_report, mean_power_mw,
                     phase_errors, reversals)

PS = 1e-12
REF_PERIOD = 4e-9
N = 16
CYCLES = 48
START = 1e-9
T_STOP = CYCLES * REF_PERIOD
WINDOW_FIRST = 31


def loop_edges(phase_ps=5.0, counts=None, dco_start_ps=100.0, spine_tie_ps=None):
    """Edge trains of a loop locked at N, one phase error per reference edge.

    ref edges sit at 1, 5, ... 189 ns, so with a stop time of 192 ns the
    16-cycle window runs from edge 31 (125 ns) to edge 47 (189 ns).
    """
    ref = START + REF_PERIOD * np.arange(CYCLES)
    fb = ref + np.broadcast_to(np.asarray(phase_ps, dtype=float), ref.shape) * PS
    counts = np.full(CYCLES, N) if counts is None else np.asarray(counts)
    dco = np.concatenate([ref[k] + dco_start_ps * PS + REF_PERIOD / counts[k] * np.arange(counts[k])
                          for k in range(CYCLES)])
    spine = dco + 41 * PS
    if spine_tie_ps is not None:
        spine = spine + spine_tie_ps(np.arange(spine.size)) * PS
    decisions = np.where(np.arange(CYCLES) % 2, 1, -1)
    return ref, fb, spine, dco, decisions


def report(ref, fb, spine, dco, decisions, **options):
    return lock_report(ref, fb, spine, dco, N, t_stop=T_STOP, decisions=decisions, **options)


# phase errors

@pytest.mark.parametrize("offset_ps", [5.0, -5.0])
def test_phase_error_sign(offset_ps):
    ref, fb, *_ = loop_edges(offset_ps)
    errors = phase_errors(ref, fb) / PS
    assert np.allclose(errors, offset_ps, atol=1e-6)


def test_phase_errors_with_a_missing_feedback_edge():
    ref, fb, *_ = loop_edges(5.0)
    errors = phase_errors(ref, np.delete(fb, 10)) / PS
    assert np.isnan(errors[10])
    assert np.allclose(np.delete(errors, 10), 5.0, atol=1e-6)


@pytest.mark.parametrize("offset_ps", [-1900.0, 1900.0])
def test_phase_errors_near_half_a_cycle(offset_ps):
    ref, fb, *_ = loop_edges(offset_ps)
    errors = phase_errors(ref, fb) / PS
    assert np.allclose(errors, offset_ps, atol=1e-6)


def test_phase_errors_raise_when_pairing_is_impossible():
    ref, *_ = loop_edges()
    with pytest.raises(MeasurementError):
        phase_errors(ref, [])
    with pytest.raises(MeasurementError):
        phase_errors(ref, [ref[-1] + 1e-6])
    with pytest.raises(MeasurementError):
        phase_errors(ref[:1], ref[:1])
    uneven = np.concatenate([ref[:5], ref[5:] + 1.5e-9])
    with pytest.raises(MeasurementError):
        phase_errors(uneven, uneven)


# cycle counts and reversals

def test_cycle_counts():
    counts = np.full(CYCLES, N)
    counts[5], counts[9] = 17, 15
    ref, _, _, dco, _ = loop_edges(counts=counts)
    measured = cycle_counts(ref, dco)
    assert measured.size == CYCLES - 1
    assert measured[5] == 17 and measured[9] == 15
    assert np.all(np.delete(measured, [5, 9]) == N)


def test_cycle_counts_take_an_edge_on_the_boundary_into_the_later_cycle():
    ref = np.array([0.0, 1.0, 2.0]) * 1e-9
    assert list(cycle_counts(ref, [0.5e-9, 1.0e-9, 1.5e-9])) == [1, 2]


def test_reversals():
    assert reversals([1, 1, -1, -1, 1]) == 2
    assert reversals([1, 0, 0, 1, 0]) == 3
    assert reversals([-1, -1, -1]) == 0
    assert reversals([1]) == 0
    with pytest.raises(MeasurementError):
        reversals([1, 0, -1])
    with pytest.raises(MeasurementError):
        reversals([1, 2])


# lock report

@pytest.mark.parametrize("offset_ps", [5.0, -5.0])
def test_locked_loop_reads_its_static_phase_error(offset_ps):
    result = report(*loop_edges(offset_ps))
    assert result.locked == 1
    assert result.static_phase_error_ps == pytest.approx(offset_ps, abs=1e-6)
    assert result.static_phase_error_abs_ps == pytest.approx(5.0, abs=1e-6)
    assert result.window_start == pytest.approx(START + WINDOW_FIRST * REF_PERIOD)
    assert result.window_end == pytest.approx(START + (WINDOW_FIRST + 16) * REF_PERIOD)
    assert list(result.cycle_counts) == [N] * 16
    assert result.phase_errors_ps.size == 16
    assert result.dj_pp_ps < 1e-3


@pytest.mark.parametrize("cycle", [WINDOW_FIRST, WINDOW_FIRST + 7, CYCLES - 2])
@pytest.mark.parametrize("count", [15, 17])
def test_one_wrong_cycle_count_is_not_locked(cycle, count):
    counts = np.full(CYCLES, N)
    counts[cycle] = count
    result = report(*loop_edges(counts=counts))
    assert result.locked == 0
    assert result.cycle_counts[cycle - WINDOW_FIRST] == count


def test_wrong_count_before_the_window_is_ignored():
    counts = np.full(CYCLES, N)
    counts[WINDOW_FIRST - 1] = 17
    assert report(*loop_edges(counts=counts)).locked == 1


@pytest.mark.parametrize("cycle", [WINDOW_FIRST, CYCLES - 2])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_one_phase_error_beyond_tolerance_is_not_locked(cycle, sign):
    phase = np.full(CYCLES, 0.0)
    phase[cycle] = 10.5 * sign
    assert report(*loop_edges(phase)).locked == 0


@pytest.mark.parametrize("value", [9.5, -9.5, 10.0])
def test_phase_errors_within_tolerance_are_locked(value):
    assert report(*loop_edges(value)).locked == 1


def test_phase_error_outside_the_window_is_ignored():
    phase = np.full(CYCLES, 2.0)
    phase[WINDOW_FIRST - 1] = 50.0
    phase[CYCLES - 1] = 50.0
    result = report(*loop_edges(phase))
    assert result.locked == 1
    assert result.static_phase_error_ps == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("pair, worst", [((3.0, -8.0), -8.0), ((-8.0, 3.0), -8.0),
                                         ((8.0, -3.0), 8.0), ((-3.0, 8.0), 8.0)])
def test_worst_phase_error_in_both_orders(pair, worst):
    phase = np.zeros(CYCLES)
    phase[WINDOW_FIRST + 2], phase[WINDOW_FIRST + 9] = pair
    result = report(*loop_edges(phase))
    assert result.worst_phase_error_ps == pytest.approx(worst, abs=1e-6)
    assert result.static_phase_error_ps == pytest.approx(sum(pair) / 16, abs=1e-6)


def test_missing_feedback_edge_in_the_window_is_not_locked():
    ref, fb, spine, dco, decisions = loop_edges()
    result = report(ref, np.delete(fb, WINDOW_FIRST + 3), spine, dco, decisions)
    assert result.locked == 0
    assert result.static_phase_error_ps == pytest.approx(5.0, abs=1e-6)


def test_sinusoidal_spine_jitter():
    ripple = lambda k: 1.6 * np.sin(2 * np.pi * k / 32)
    result = report(*loop_edges(spine_tie_ps=ripple))
    assert result.dj_pp_ps == pytest.approx(3.2, abs=0.05)
    assert result.locked == 1


def test_triangular_spine_jitter():
    triangle = lambda k: 1.6 * (1 - 4 * np.abs((k / 64) % 1 - 0.5))
    result = report(*loop_edges(spine_tie_ps=triangle))
    assert result.dj_pp_ps == pytest.approx(3.2, abs=0.05)


def test_spine_error_outside_the_window_is_ignored():
    ref, fb, spine, dco, decisions = loop_edges()
    spine = spine.copy()
    spine[100] += 30 * PS
    assert report(ref, fb, spine, dco, decisions).dj_pp_ps < 1e-3


def test_spine_at_a_wrong_frequency_reads_its_ramp():
    ref, fb, spine, dco, decisions = loop_edges()
    step = 0.01 * PS
    spine = spine[0] + np.arange(spine.size) * (REF_PERIOD / N + step)
    result = report(ref, fb, spine, dco, decisions)
    inside = np.count_nonzero((spine >= result.window_start) & (spine < result.window_end))
    assert inside == 256
    assert result.dj_pp_ps == pytest.approx((inside - 1) * 0.01, abs=1e-3)


def test_dco_edges_on_the_reference_edges_do_not_break_lock():
    # Every 16th DCO edge lands 0.5 ps either side of a reference edge in turn.
    ref, fb, _, _, decisions = loop_edges()
    shift = np.where(np.arange(CYCLES) % 2, 0.5, -0.5) * PS
    dco = np.concatenate([ref[k] + shift[k] + REF_PERIOD / N * np.arange(N) for k in range(CYCLES)])
    spine = dco + 41 * PS
    plain = cycle_counts(ref, dco)
    assert set(plain[WINDOW_FIRST:]) == {15, 17}
    result = report(ref, fb, spine, dco, decisions)
    assert result.locked == 1
    assert list(result.cycle_counts) == [N] * 16
    assert result.dj_pp_ps == pytest.approx(1.0, abs=1e-6)


def test_truncated_run_raises():
    ref, fb, spine, dco, decisions = loop_edges()
    stop = T_STOP - 2 * REF_PERIOD
    cut = [edges[edges < stop] for edges in (ref, fb, spine, dco)]
    with pytest.raises(MeasurementError, match="cut short"):
        report(*cut, decisions[:cut[0].size])


def test_too_few_cycles_raise():
    ref, fb, spine, dco, decisions = loop_edges()
    with pytest.raises(MeasurementError):
        report(ref[-10:], fb, spine, dco, decisions[-10:])


def test_loop_without_reversals_is_not_locked():
    ref, fb, spine, dco, _ = loop_edges()
    result = report(ref, fb, spine, dco, np.ones(CYCLES))
    assert result.reversals_before_window == 0
    assert result.locked == 0


def test_reversals_are_counted_from_settle_from():
    ref, fb, spine, dco, _ = loop_edges()
    decisions = np.where(np.arange(CYCLES) < 10, np.where(np.arange(CYCLES) % 2, 1, -1), 1)
    early = report(ref, fb, spine, dco, decisions)
    assert early.reversals_before_window == 9
    assert early.locked == 1
    late = report(ref, fb, spine, dco, decisions, settle_from=ref[12])
    assert late.reversals_before_window == 0
    assert late.locked == 0


def test_reversals_inside_the_window_do_not_count():
    ref, fb, spine, dco, _ = loop_edges()
    decisions = np.where(np.arange(CYCLES) >= WINDOW_FIRST, np.where(np.arange(CYCLES) % 2, 1, -1), 1)
    result = report(ref, fb, spine, dco, decisions)
    assert result.reversals_before_window == 0
    assert result.locked == 0


def test_reversal_minimum():
    ref, fb, spine, dco, _ = loop_edges()
    decisions = np.ones(CYCLES)
    decisions[20] = -1
    assert report(ref, fb, spine, dco, decisions).reversals_before_window == 2
    assert report(ref, fb, spine, dco, decisions).locked == 1
    assert report(ref, fb, spine, dco, decisions, min_reversals=3).locked == 0


def test_decisions_are_required_unless_waived():
    ref, fb, spine, dco, _ = loop_edges()
    with pytest.raises(MeasurementError):
        lock_report(ref, fb, spine, dco, N, t_stop=T_STOP)
    result = lock_report(ref, fb, spine, dco, N, t_stop=T_STOP, min_reversals=0)
    assert result.locked == 1 and result.reversals_before_window is None
    with pytest.raises(MeasurementError):
        lock_report(ref, fb, spine, dco, N, t_stop=T_STOP, decisions=np.ones(5))


def test_wrong_ratio_is_not_locked():
    result = lock_report(*loop_edges()[:4], 8, t_stop=T_STOP, min_reversals=0)
    assert result.locked == 0


# power

def square_current(period=250 * PS, cycles=64, step=1 * PS, edge=2 * PS):
    corners = []
    levels = []
    for k in range(cycles):
        t = k * period
        corners += [t, t + edge, t + period / 2, t + period / 2 + edge]
        levels += [0.5e-3, 1.5e-3, 1.5e-3, 0.5e-3]
    time = np.arange(0.0, cycles * period + step / 2, step)
    return time, np.interp(time, np.array(corners) + edge / 2, levels, period=period)


def test_power_of_dc_plus_square_wave():
    time, current = square_current()
    assert mean_power_mw(time, current, 0.7, 0.0, time[-1]) == pytest.approx(0.70, abs=1e-4)
    assert mean_power_mw(time, -current, 0.7, 0.0, time[-1]) == pytest.approx(0.70, abs=1e-4)
    assert mean_power_mw(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(0.70, abs=1e-4)


def test_power_interpolates_the_interval_ends():
    time = np.array([0.0, 1.0, 2.0]) * 1e-9
    current = np.array([0.0, 2e-3, 2e-3])
    # Over 0.5 to 1.5 ns the current ramps from 1 mA to 2 mA and then holds.
    expected = 0.7 * (0.5 * 1.5 + 0.5 * 2.0) / 1.0
    assert mean_power_mw(time, current, 0.7, 0.5e-9, 1.5e-9) == pytest.approx(expected)


def test_power_interval_must_lie_inside_the_data():
    time, current = square_current(cycles=4)
    with pytest.raises(MeasurementError):
        mean_power_mw(time, current, 0.7, -1e-9, time[-1])
    with pytest.raises(MeasurementError):
        mean_power_mw(time, current, 0.7, 0.0, time[-1] + 1e-12)
    with pytest.raises(MeasurementError):
        mean_power_mw(time, current, 0.7, 0.5e-9, 0.5e-9)
