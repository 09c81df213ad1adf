import numpy as np
import pytest

from model.detector import Detector
from model.dco import DCO
from model.params import ParameterError, load

SMALL = __import__("pathlib").Path(__file__).parent / "cases" / "model_params_small.toml"


@pytest.fixture(scope="module")
def params():
    return load(SMALL)


def test_table_points_are_exact(params):
    dco = DCO(params)
    for band in (0, 64, 127):
        assert dco.period(band, 0) == pytest.approx(params.period_fine0_s[band], rel=1e-12)
        assert dco.period(band, 128) == pytest.approx(params.period_fine128_s[band], rel=1e-12)
        assert dco.period(band, 255) == pytest.approx(params.period_fine255_s[band], rel=1e-12)


def test_fine_code_raises_frequency_and_band_lowers_it(params):
    dco = DCO(params)
    f = dco.frequency(40, np.array([10.0, 10.5, 11.0]))
    assert f[0] < f[1] < f[2]
    assert dco.frequency(41, 128) < dco.frequency(40, 128)


def test_vectorised_shapes(params):
    dco = DCO(params)
    f = dco.frequency(np.array([[10], [20]]), np.arange(4.0)[None, :], vdd=0.7, temp=25)
    assert f.shape == (2, 4)


def test_drift_points_are_exact(params):
    dco = DCO(params)
    base = dco.frequency(30, 128)
    assert dco.frequency(30, 128, vdd=0.735) == pytest.approx(1.05 * base)
    assert dco.frequency(90, 128, vdd=0.665) / dco.frequency(90, 128) == pytest.approx(0.94)
    assert dco.frequency(30, 128, temp=105) / base == pytest.approx(0.94)
    # together the ratios multiply
    assert dco.frequency(30, 128, vdd=0.735, temp=0) / base == pytest.approx(1.05 * 1.03)


def test_drift_between_bands_and_outside(params):
    dco = DCO(params)
    ratio = dco.frequency(60, 100, vdd=0.735) / dco.frequency(60, 100)
    assert ratio == pytest.approx(1.055)             # halfway between 1.05 and 1.06
    assert dco.frequency(10, 100, vdd=0.735) / dco.frequency(10, 100) == pytest.approx(1.05)
    # linear past the last point
    assert dco.frequency(30, 128, vdd=0.77) / dco.frequency(30, 128) == pytest.approx(1.10)


def test_codes_outside_the_range_fail(params):
    dco = DCO(params)
    with pytest.raises(ParameterError):
        dco.frequency(128, 0)
    with pytest.raises(ParameterError):
        dco.frequency(0, 255.5)


def test_fine_for_inverts_frequency(params):
    dco = DCO(params)
    target = dco.frequency(50, 77.25)
    assert dco.fine_for(50, target) == pytest.approx(77.25, abs=0.01)
    assert dco.fine_for(50, 2 * target) is None


def test_detector_sign_and_offset(params):
    detector = Detector(params)
    assert detector.offset_s == pytest.approx(0.5e-12)
    early = detector.early(np.array([-1e-12, 0.4e-12, 0.6e-12, 2e-12]))
    assert early.tolist() == [True, True, False, False]
    rng = np.random.default_rng(1)
    decisions = detector.early(np.full(20000, 0.5e-12 + 0.3e-12), rng)
    # one sigma past the offset: early about 16% of the time
    assert decisions.mean() == pytest.approx(0.159, abs=0.01)


# rows measured at other supplies and temperatures

DRIFT = SMALL.parent / "model_params_drift.toml"


@pytest.fixture(scope="module")
def drifted():
    return DCO(load(DRIFT))


def parabola(periods, fine):
    return np.polyval(np.polyfit([0.0, 128.0, 255.0], periods, 2), fine)


def test_measured_at_the_corners_own_point(drifted):
    assert drifted.measured(np.array([10, 12, 13, 25, 42, 43])).tolist() == [
        True, True, False, False, True, False]
    # a row at the corner's own point counts as the nominal table
    assert drifted.measured(20)
    assert drifted.measured(20, vdd=0.7, temp=25.0)
    assert drifted.measured(11, vdd=0.7 + 4e-7, temp=25.0)


def test_measured_elsewhere_needs_its_own_row(drifted):
    assert drifted.measured(40, vdd=0.735, temp=25.0)
    assert drifted.measured(41, vdd=0.735)
    assert drifted.measured(41, vdd=0.735 + 8e-7, temp=25.0 - 8e-7)
    assert not drifted.measured(41, vdd=0.735 + 2e-6)
    # in the nominal table, but not measured at 0.735 V
    assert not drifted.measured(42, vdd=0.735)
    assert not drifted.measured(40, vdd=0.735, temp=0.0)
    assert not drifted.measured(40, vdd=0.665)
    assert drifted.measured(40, vdd=0.665, temp=0.0)
    assert not drifted.measured(40, temp=0.0)


def test_measured_answers_per_lane(drifted):
    band = np.array([40, 41, 42, 42, 40, 40, 20])
    vdd = np.array([0.735, 0.735, 0.735, 0.7, 0.665, 0.665, 0.7])
    temp = np.array([25.0, 25.0, 25.0, 25.0, 0.0, 25.0, 25.0])
    assert drifted.measured(band, vdd, temp).tolist() == [
        True, True, False, True, True, False, True]
    assert drifted.measured(band, vdd=0.735).tolist() == [
        True, True, False, False, True, True, False]
    assert drifted.measured(np.array([-1, 128]), vdd=0.735).tolist() == [False, False]


def test_full_table_is_measured_only_at_its_own_point(params):
    dco = DCO(params)
    assert dco.measured(np.arange(128)).all()
    assert not dco.measured(np.arange(128), vdd=0.735).any()


def test_measured_row_gives_the_period(drifted):
    row = [2.64e-10, 2.61e-10, 2.58e-10]
    for fine, period in zip((0, 128, 255), row):
        assert drifted.period(40, fine, vdd=0.735, temp=25.0) == pytest.approx(period, rel=1e-12)
    assert drifted.period(40, 64.5, vdd=0.735) == pytest.approx(parabola(row, 64.5), rel=1e-12)
    assert drifted.period(40, 128, 0.665, 0.0) == pytest.approx(2.76e-10, rel=1e-12)
    assert drifted.frequency(41, 255, 0.735, 25.0) == pytest.approx(1 / 2.62e-10, rel=1e-12)
    assert drifted.fine_for(41, 1 / 2.65e-10, 0.735, 25.0) == pytest.approx(128, abs=0.01)


def test_ratio_model_where_no_row_matches(drifted):
    # band 42 at 0.735 V: the nominal period over the ratio, flat past drift band 40
    assert drifted.drift_ratio(42, 0.735) == pytest.approx(1.06)
    assert drifted.period(42, 128, 0.735, 25.0) == pytest.approx(2.81e-10 / 1.06, rel=1e-12)
    # band 40 at 0.735 V and 0 C has no row: 1.06 * 1.02
    assert drifted.period(40, 128, 0.735, 0.0) == pytest.approx(2.73e-10 / (1.06 * 1.02),
                                                                 rel=1e-12)
    assert drifted.period(40, 128) == pytest.approx(2.73e-10, rel=1e-12)


def test_own_point_row_joins_the_nominal_table(drifted):
    assert drifted.period(20, 0) == pytest.approx(2.07e-10, rel=1e-12)
    assert drifted.period(20, 255, vdd=0.7, temp=25.0) == pytest.approx(2.03e-10, rel=1e-12)
    # band 25 is filled between bands 20 and 40, a quarter of the way
    assert drifted.period(25, 128) == pytest.approx(2.05e-10 + (2.73e-10 - 2.05e-10) / 4,
                                                    rel=1e-12)


def test_period_per_lane_as_the_service_asks(drifted):
    band = np.array([40, 42, 40, 41])[:, None]
    vdd = np.array([0.735, 0.735, 0.7, 0.735])[:, None]
    temp = np.array([25.0, 25.0, 25.0, 25.0])[:, None]
    codes = np.arange(256.0)[None, :]
    table = drifted.period(band, codes, vdd, temp)
    assert table.shape == (4, 256)
    assert table[0, 128] == pytest.approx(2.61e-10, rel=1e-12)
    assert table[1, 128] == pytest.approx(2.81e-10 / 1.06, rel=1e-12)
    assert table[2, 255] == pytest.approx(2.70e-10, rel=1e-12)
    assert table[3, 0] == pytest.approx(2.68e-10, rel=1e-12)
    assert np.all(np.diff(table, axis=1) < 0)


def test_drift_row_past_the_bank_fails():
    params = load(DRIFT)
    params.drift_periods[0, 2] = 128
    with pytest.raises(ParameterError):
        DCO(params)


def test_unmeasured_answers_are_kept():
    dco = DCO(load(DRIFT))
    dco.measured(np.array([40, 42, 43]), vdd=np.array([0.735, 0.735, 0.7]),
                 temp=np.array([25.0, 25.0, 25.0]))
    dco.measured(np.array([40, 128]), vdd=0.665)
    assert dco.missed == {(0.735, 25.0, 42), (0.7, 25.0, 43), (0.665, 25.0, 40)}
