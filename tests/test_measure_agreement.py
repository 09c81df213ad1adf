import numpy as np
import pytest

from measure import MeasurementError
from measure.loop import model_agreement_pct, running_mean

PS = 1e-12


def settling(initial_ps, rate, cycles=60):
    return initial_ps * PS * np.exp(-np.arange(cycles) / rate)


def test_running_mean_known_answer():
    assert np.allclose(running_mean([1, 2, 3, 4, 5], 2), [1.5, 2.5, 3.5, 4.5])


def test_identical_records_agree():
    record = settling(25, 10)
    assert model_agreement_pct(record, record, 25 * PS) == pytest.approx(0.0, abs=1e-9)


def test_constant_offset_is_its_share_of_the_step():
    record = settling(25, 10)
    assert model_agreement_pct(record + 5 * PS, record, 25 * PS) == pytest.approx(20.0)
    # a factor of 2 in the step would read 10 or 40
    assert model_agreement_pct(record + 5 * PS, record, 50 * PS) == pytest.approx(10.0)


def test_largest_gap_is_taken_in_both_orders():
    record = settling(25, 10)
    early_gap = record.copy()
    early_gap[:8] += 4 * PS
    late_gap = record.copy()
    late_gap[-8:] -= 2 * PS
    both = early_gap.copy()
    both[-8:] -= 2 * PS
    assert model_agreement_pct(both, record, 20 * PS) == pytest.approx(20.0)
    assert model_agreement_pct(record, both, 20 * PS) == pytest.approx(20.0)
    assert model_agreement_pct(late_gap, record, 20 * PS) == pytest.approx(10.0)


def test_sign_of_the_gap_does_not_matter_but_the_step_does():
    record = settling(25, 10)
    assert model_agreement_pct(record - 5 * PS, record, -25 * PS) == pytest.approx(20.0)


def test_single_cycle_dither_out_of_step_is_smoothed():
    cycles = np.arange(64)
    dither = np.where(cycles % 2, 2, -2) * PS
    assert model_agreement_pct(dither, -dither, 25 * PS) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bad", [
    lambda r: r[:10],
    lambda r: np.where(np.arange(r.size) == 30, np.nan, r),
])
def test_truncated_or_garbled_records_fail(bad):
    record = settling(25, 10)
    with pytest.raises(MeasurementError):
        model_agreement_pct(bad(record), record, 25 * PS)


def test_zero_step_fails():
    record = settling(25, 10)
    with pytest.raises(MeasurementError):
        model_agreement_pct(record, record, 0.0)
