import numpy as np
import pytest

from model import figures
from model.loop import Gains
from model.params import load
from strict import approx


SMALL = __import__("pathlib").Path(__file__).parent / "cases" / "model_params_small.toml"


@pytest.fixture(scope="module")
def params():
    return load(SMALL)


def test_drift_cases_cover_each_end_alone_and_together(params):
    cases = figures.drift_cases(params)
    assert cases[0] == (0.7, 25.0)
    assert len(cases) == 9
    assert (0.665, 105.0) in cases and (0.735, 0.0) in cases and (0.7, 0.0) in cases
    # at the slow corner the supply and temperature already sit at one end
    params.vdd, params.temp = 0.665, 105.0
    try:
        slow = figures.drift_cases(params)
    finally:
        params.vdd, params.temp = 0.7, 25.0
    assert slow[0] == (0.665, 105.0) and len(slow) == 4


def test_relock_at_the_same_conditions(params):
    result = figures.relock(params, Gains(0.5), phases=2, cases=[(params.vdd, params.temp)])
    assert result.failures == 0
    assert len(result.lanes) == 30 * 2
    assert 0 <= result.worst_s < 0.5e-6
    assert result.same_s == result.worst_s and np.isnan(result.drift_s)


def test_relock_fails_when_the_bands_run_out(params):
    # at 0.3 V the bank tops out below 4.0 GHz, so every change from N = 16 fails
    result = figures.relock(params, Gains(0.5), phases=1, cases=[(0.3, params.temp)])
    assert result.failures >= 5
    assert result.worst_s >= 2e-6
    assert result.drift_s == result.worst_s and np.isnan(result.same_s)


def test_split_worst_by_conditions():
    nominal = (0.7, 25.0)
    lanes = [(0, 0, 1, 0, 0.7, 25.0), (1, 0, 1, 0, 0.665, 25.0), (0, 1, 0, 0, 0.7, 25.0),
             (2, 1, 0, 0, 0.7, 105.0)]
    times = np.array([3e-7, 1.2e-6, 4e-7, 9e-7])
    assert figures.split_worst(lanes, times, nominal, 2.5e-6) == (4e-7, 1.2e-6)
    assert figures.split_worst(lanes[::-1], times[::-1], nominal, 2.5e-6) == (4e-7, 1.2e-6)
    # a failure counts as the whole window
    times[0] = np.inf
    assert figures.split_worst(lanes, times, nominal, 2.5e-6) == (2.5e-6, 1.2e-6)


def test_jitter_grows_with_the_dco_noise(params):
    quiet = figures.jitter(params, Gains(0.5), cycles=1 << 14, settle=1024)
    params.white_fm *= 4
    noisy = figures.jitter(params, Gains(0.5), cycles=1 << 14, settle=1024)
    params.white_fm /= 4
    assert noisy.rms_s["dco_white"] > 1.5 * quiet.rms_s["dco_white"]
    assert quiet.rms_s["dither"] < quiet.rms_s["total"]
    # same seed, same noiseless lane
    assert noisy.rms_s["dither"] == approx(quiet.rms_s["dither"])


def test_tracking_step_and_walk(params):
    # 16 cycles x beta x one fine step of about 0.0094% of 250 ps
    step = figures.tracking_step(params, Gains(0.5))
    assert step == approx(16 * 0.5 * 250e-12 * 0.024 / 256, rel=0.1)
    assert figures.dco_walk(params) == approx(np.sqrt(1e-16 / 2 * 4e-9))


def test_landing_error_in_fine_lsb(params):
    dco = figures.DCO(params)
    band = dco.band_for(8 / figures.T_REF)
    code = dco.fine_for(band, 8 / figures.T_REF)
    lsb = figures.FRACTION
    at = figures.landing_error(dco, np.array([band]), np.array([int(round(code * lsb))]),
                               np.array([8]), None, None)
    assert abs(at[0]) < 0.01
    # a higher code is faster, so the landing is that many LSB too fast
    fast = figures.landing_error(dco, np.array([band, band]),
                                 np.array([int(round((code + 20) * lsb)),
                                           int(round((code - 20) * lsb))]),
                                 np.array([8, 8]), None, None)
    assert fast[0] == approx(-20, abs=0.5) and fast[1] == approx(20, abs=0.5)


def test_relock_records_the_landing(params):
    result = figures.relock(params, Gains(0.5), phases=1, cases=[(params.vdd, params.temp)])
    worst = figures.landing_by_factor(result)
    assert sorted(worst) == list(figures.FACTORS)
    # from stored codes at the same conditions every landing is within a few LSB
    assert max(worst.values()) < 3
    assert result.unmeasured == 0


def test_pull_in_shrinks_with_a_weaker_gear_0(params):
    wide = figures.pull_in(params, Gains(), phases=2, top=200)
    narrow = figures.pull_in(params, Gains(gear0=(8.0, 0.5)), phases=2, top=200)
    assert set(wide) == set(figures.FACTORS)
    assert all(value % figures.PULL_IN_STEP == 0 for value in wide.values())
    assert all(narrow[n] < wide[n] for n in figures.FACTORS)


def test_drift_path_ends_on_the_measured_periods():
    drift = load(SMALL.parent / "model_params_drift.toml")
    dco = figures.DCO(drift)
    path = figures.DriftPath(dco, (drift.vdd, drift.temp), (0.735, 25.0))
    bands = np.array([40, 41, 60])
    fine = np.array([0.0, 128.0, 255.0])
    # the calibration point, the measured rows at the case, and the ratios where
    # the case has no row
    assert np.allclose(path.period(bands, fine, 0.0), dco.period_nominal(bands, fine))
    assert np.allclose(path.period(bands, fine, 1.0), dco.period(bands, fine, 0.735, 25.0))
    assert path.period(40, 0.0, 1.0) == approx(2.64e-10)
    # halfway the gap between the ratios and the row is half closed
    ratios = lambda vdd: dco.period_nominal(40, 0.0) / dco.drift_ratio(40, vdd, 25.0)
    gap = 2.64e-10 / ratios(0.735) - 1
    assert path.period(40, 0.0, 0.5) == approx(ratios(0.7175) * (1 + gap / 2))
