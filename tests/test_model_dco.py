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
