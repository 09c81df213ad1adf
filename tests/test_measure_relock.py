import math

import numpy as np
import pytest

from measure import MeasurementError
from measure.relock import read_phase_errors, relock_time, relock_times

PS = 1e-12
T_REF = 4e-9
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def decaying(start_ps, rate, cycles=400):
    """A phase error that decays by `rate` a cycle from start_ps."""
    return start_ps * PS * rate ** np.arange(cycles)


def test_known_answer_for_a_decay():
    # 100 ps * 0.98^k first drops to 10 ps after ln(0.1)/ln(0.98) = 113.97 cycles
    errors = decaying(100.0, 0.98)
    assert relock_time(errors, T_REF) == pytest.approx(114 * T_REF)


def test_sign_does_not_matter():
    errors = decaying(100.0, 0.98)
    assert relock_time(-errors, T_REF) == relock_time(errors, T_REF)


def test_tolerance_sets_the_answer():
    errors = decaying(100.0, 0.98)
    # within 20 ps from cycle 80 (100 * 0.98^80 = 19.9 ps)
    assert relock_time(errors, T_REF, tolerance=20 * PS) == pytest.approx(80 * T_REF)


def test_a_late_excursion_moves_the_time():
    errors = decaying(100.0, 0.98)
    errors[300] = 12 * PS
    assert relock_time(errors, T_REF) == pytest.approx(301 * T_REF)
    errors[300] = -12 * PS
    assert relock_time(errors, T_REF) == pytest.approx(301 * T_REF)


def test_inside_from_the_start():
    assert relock_time(np.full(50, 3 * PS), T_REF) == 0.0


def test_never_inside_or_too_short_at_the_end():
    assert math.isinf(relock_time(np.full(50, 30 * PS), T_REF))
    errors = np.full(50, 30 * PS)
    errors[-5:] = 0.0
    assert math.isinf(relock_time(errors, T_REF, hold=16))
    assert relock_time(errors, T_REF, hold=5) == pytest.approx(45 * T_REF)


def test_rows_in_both_orders():
    slow = decaying(100.0, 0.99)
    fast = decaying(100.0, 0.95)
    both = relock_times(np.vstack([slow, fast]), T_REF)
    reverse = relock_times(np.vstack([fast, slow]), T_REF)
    assert both[0] > both[1]
    assert np.array_equal(both, reverse[::-1])
    assert both.max() == pytest.approx(230 * T_REF)   # ln(0.1) / ln(0.99) = 229.1


@pytest.mark.parametrize("bad", [[], [[1.0, np.nan]], np.zeros((2, 3, 4))])
def test_garbled_input_fails(bad):
    with pytest.raises(MeasurementError):
        relock_times(bad, T_REF)


def test_bad_period_fails():
    with pytest.raises(MeasurementError):
        relock_time(np.zeros(10), 0.0)


def test_file_known_answer():
    errors, period = read_phase_errors(CASES / "relock_decay.txt")
    assert period == pytest.approx(T_REF)
    assert relock_time(errors, period) == pytest.approx(114 * T_REF)


@pytest.mark.parametrize("name", ["relock_truncated.txt", "relock_garbled.txt",
                                  "relock_gap.txt", "relock_missing.txt"])
def test_bad_files_fail(name):
    with pytest.raises(MeasurementError):
        read_phase_errors(CASES / name)
