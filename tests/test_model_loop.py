import numpy as np
import pytest
from scipy import signal

from model.dco import DCO
from model.figures import corner_frequency, integrated_rms
from model.loop import GEAR0, T_REF, Gains, Noise, flicker_sequence, preset_run
from model.params import load
from model.service import (CLOSE_GEAR, FACTORS, OPEN_LIMIT, RUN_RECIPROCAL, TRACKING, Calibration,
                           Service, corrected_target, slip_scale)

SMALL = __import__("pathlib").Path(__file__).parent / "cases" / "model_params_small.toml"


@pytest.fixture(scope="module")
def params():
    return load(SMALL)
LSB = 65536


def linear_periods(lsb_ps=0.025, code=128.0, n=16):
    """DCO period falling by lsb_ps per fine code, exact for N x period = 4 ns at `code`."""
    base = T_REF / n
    return lambda fine: base - lsb_ps * 1e-12 * (np.asarray(fine, dtype=float) - code)


def test_gain_units():
    assert Gains(0.5).units()[3].tolist() == [32768, 64]
    assert Gains(0.125).units()[3].tolist() == [8192, 4]
    assert Gains(0.5).units()[0].tolist() == [int(GEAR0[0] * LSB), int(GEAR0[1] * LSB)]
    assert Gains(0.5, gear0=(40, 2.5)).units()[0].tolist() == [40 * LSB, 5 * LSB // 2]
    assert Gains(0.5).units()[1:3].tolist() == [[4 * LSB, LSB // 16], [LSB, LSB // 256]]
    with pytest.raises(ValueError):
        Gains(1 / 32).units()


def test_preset_run_latency_and_sign():
    # at the exact code the first decision acts only from the second edge on
    errors = preset_run(linear_periods(), 0.0, 10, 128.0, 2, [40], 0.5, 1 / 1024, 20e-12, 6)
    assert errors[0] == pytest.approx(20e-12)
    assert errors[1] == pytest.approx(20e-12, abs=1e-15)
    # fb late, so the code rises and the next cycle is 16 x 1 LSB x 0.025 ps shorter
    assert errors[2] == pytest.approx(20e-12 - 16 * 0.025e-12, abs=1e-14)
    late = preset_run(linear_periods(), 0.0, 10, 128.0, 2, [40], 0.5, 1 / 1024, -20e-12, 6)
    assert late[2] == pytest.approx(-20e-12 + 16 * 0.025e-12, abs=1e-14)


def test_preset_run_settles_to_the_offset():
    errors = preset_run(linear_periods(), 2e-12, 10, 127.3, 2, [60], 0.5, 1 / 1024, 30e-12, 400)
    assert abs(np.mean(errors[-64:]) - 2e-12) < 1.5e-12
    assert np.max(np.abs(errors[-64:])) < 6e-12


def test_flicker_sequence_slope_and_level():
    rng = np.random.default_rng(3)
    sequence = flicker_sequence(rng, 8, 1 << 15, 1e-10)
    frequencies, density = signal.welch(sequence, fs=1 / T_REF, nperseg=1 << 12, axis=-1)
    density = density.mean(axis=0)
    band = (frequencies > 3e5) & (frequencies < 3e7)
    slope = np.polyfit(np.log(frequencies[band]), np.log(density[band]), 1)[0]
    assert slope == pytest.approx(-1.0, abs=0.15)
    near = np.argmin(np.abs(frequencies - 1e6))
    assert density[near] == pytest.approx(1e-10 / frequencies[near], rel=0.4)


def test_codes_and_modulus_change_on_one_feedback_edge():
    params = load(SMALL)
    dco = DCO(params)
    cal_band = np.array([dco.band_for(n / T_REF) for n in FACTORS])
    cal_integral = np.array([int(round(dco.fine_for(b, n / T_REF) * LSB))
                             for b, n in zip(cal_band, FACTORS)])
    loop = Service(dco, np.array([5]), cal_band[5], cal_integral[5], 3, Gains(0.5), Noise(), 200)
    loop.windows[:] = 2
    loop.exact[:] = True
    for _ in range(20):
        loop.step()
    loop.request(np.array([0]), loop.k - 1, 0, cal_band[0], cal_integral[0], 1, 5)
    errors = []
    changes = []
    for _ in range(40):
        before = (loop.modulus[0], loop.band[0])
        errors.append(loop.step()[0])
        after = (loop.modulus[0], loop.band[0])
        if after != before:
            changes.append((before, after))
    # one change, in which the modulus and the band moved together
    assert changes == [((16, cal_band[5]), (8, cal_band[0]))]
    # so the first feedback period after it is 4 ns, and the phase never jumps
    assert np.max(np.abs(errors)) < 10e-12
    assert loop.miscounts[0] == 0


def test_drift_correction_scales_and_counts_hops():
    offset = 150 * LSB
    cal = Calibration(band=np.array([80, 70, 62, 50, 40, 30]),
                      integral=np.array([100, 110, 120, 130, 140, 150]) * LSB,
                      offset=offset, cycles=np.zeros(6))
    # 10 LSB of drift at N = 16 is 20 LSB at N = 8
    band, integral, moves, gear = corrected_target(cal, np.array([5]), np.array([0]),
                                                   np.array([30]), np.array([160 * LSB]))
    assert band.tolist() == [80] and integral.tolist() == [120 * LSB] and moves.tolist() == [0]
    # 20 LSB is over the 2 LSB that gear 1 takes, 1 LSB is not
    assert gear.tolist() == [0]
    _, _, _, gear = corrected_target(cal, np.array([5]), np.array([0]), np.array([30]),
                                     np.array([150 * LSB + LSB // 2]))
    assert gear.tolist() == [1]
    # a hop to the slower band with I up by the offset is no drift at all
    band, integral, moves, gear = corrected_target(cal, np.array([5]), np.array([0]),
                                                   np.array([31]), np.array([(150 + 150) * LSB]))
    assert integral.tolist() == [100 * LSB] and gear.tolist() == [1]
    # 70 LSB down at N = 16 puts N = 8 at 100 - 140 = -40 LSB, below the low rail,
    # so the target moves to the slower band with I up by the offset
    band, integral, moves, gear = corrected_target(cal, np.array([5]), np.array([0]),
                                                   np.array([30]), np.array([80 * LSB]))
    assert band.tolist() == [81] and integral.tolist() == [(100 - 140 + 150) * LSB]
    assert moves.tolist() == [1] and gear.tolist() == [0]
    # 9 to 8 uses the rounded reciprocal of the sequencer
    band, integral, _, _ = corrected_target(cal, np.array([1]), np.array([0]),
                                            np.array([70]), np.array([(110 + 8) * LSB]))
    assert integral[0] == 100 * LSB + ((8 * LSB * 9 * 8192) >> 16)


def test_drift_counts_hops_at_the_calibration_band_step():
    # The band step is 150 LSB at calibration; a hop in service that the lock
    # detector refined to 120 LSB still counts 150 against the stored codes.
    cal = Calibration(band=np.array([80, 70, 62, 50, 40, 30]),
                      integral=np.array([100, 110, 120, 130, 140, 150]) * LSB,
                      offset=150 * LSB, cycles=np.zeros(6))
    band, integral, moves, gear = corrected_target(cal, np.array([5]), np.array([0]),
                                                   np.array([31]), np.array([(150 + 120) * LSB]))
    # drift -30 LSB at N = 16, -60 at N = 8, then one band up at 150 LSB
    assert band.tolist() == [80] and integral.tolist() == [40 * LSB]
    assert moves.tolist() == [0] and gear.tolist() == [0]


def test_slip_scale_from_the_stored_codes_of_8_and_16():
    cal = Calibration(band=np.array([80, 70, 62, 50, 40, 30]),
                      integral=np.array([100, 110, 120, 130, 140, 150]) * LSB,
                      offset=150 * LSB, cycles=np.zeros(6))
    # D = 50 bands of 150 LSB less (100 - 150) LSB = 7550 LSB, T_ref / 16 in LSB
    scale = slip_scale(cal)
    assert scale[8] == 7550 * LSB
    assert scale[16] == 3775 * LSB
    assert scale[9] == (8 * 7550 * LSB * 7282) >> 16


def test_run_reciprocals():
    assert RUN_RECIPROCAL[0] == 0
    assert RUN_RECIPROCAL[1] == round(65536 / 3.5)
    assert RUN_RECIPROCAL[OPEN_LIMIT] == round(65536 / (OPEN_LIMIT + 2.5))
    assert np.all(np.diff(RUN_RECIPROCAL[1:]) < 0)


def open_run_lane(dco, factor, error_lsb, scale, cycles=200):
    """A lane switched to factor at its true code moved by error_lsb, with an open run."""
    n = FACTORS[factor]
    band = dco.band_for(n / T_REF)
    code = int(round(dco.fine_for(band, n / T_REF) * LSB))
    loop = Service(dco, np.array([factor]), band, code, TRACKING, Gains(), Noise(), cycles, 0.0,
                   0.0)
    loop.request(np.array([0]), loop.k - 1, factor, band, code + int(error_lsb * LSB), CLOSE_GEAR,
                 1, scale=scale, step=100 * LSB)
    errors = np.array([loop.step() for _ in range(cycles)])
    return loop, band, code, errors


def test_open_run_times_the_slip_and_corrects_the_code(params):
    dco = DCO(params)
    factor = FACTORS.index(8)
    # the scale that this table gives: T_ref / (2 N s) LSB for one cycle to the slip
    band = dco.band_for(8 / T_REF)
    step = dco.period(band, 127.5) - dco.period(band, 128.5)
    scale = int(round(T_REF / (2 * 8 * step) * LSB))
    for error in (-100, -80, 80, 100):
        loop, band, code, errors = open_run_lane(dco, factor, error, scale)
        assert loop.open_runs[0] > 0, error
        # the phase runs N (P - T_ref / N) a cycle and slips at half a period
        miss = dco.period(band, code / LSB + error) - T_REF / 8
        expected = T_REF / (2 * 8 * abs(miss))
        assert loop.open_runs[0] == pytest.approx(expected, abs=3), error
        landed_band, landed = loop.landed[0]
        assert landed_band == band
        assert abs(landed - code) < 0.25 * abs(error) * LSB, error
        assert loop.gear[0] != CLOSE_GEAR or loop.running[0]
    # a code a few LSB off runs the whole open run without a slip and keeps its code
    loop, band, code, errors = open_run_lane(dco, factor, 3, scale)
    assert loop.open_runs[0] == 0
    assert loop.landed[0].tolist() == [band, code + 3 * LSB]


def test_open_run_closes_with_the_phase_aligned(params):
    dco = DCO(params)
    factor = FACTORS.index(8)
    loop, band, code, errors = open_run_lane(dco, factor, 150, 4000 * LSB, cycles=400)
    # the open run slips, then the release puts the feedback edge back on the reference
    slipped = np.flatnonzero(np.abs(errors) > 1e-9)
    assert slipped.size
    after = slipped[-1] + 1
    assert np.all(np.abs(errors[after:after + 20]) < 1e-9)
    assert loop.miscounts[0] == 0


def test_corner_frequency_and_band_rms():
    assert corner_frequency(np.array([1.0, 2.0, 4.0]), np.array([1.0, 0.9, 0.5])) == \
        pytest.approx(2 * 2 ** ((0.9 - 2 ** -0.5) / 0.4))
    frequencies = np.linspace(0, 125e6, 2001)
    assert integrated_rms(frequencies, np.full(2001, 1e-30)) == \
        pytest.approx(np.sqrt(1e-30 * (100e6 - 100e3)), rel=0.01)


def test_switch_waits_for_the_second_of_two_edges_in_a_cycle():
    # feedback period 0.45 T_ref, so two feedback edges fall in the next cycle
    period = 0.45 * T_REF / 8
    oscillator = lambda band, lanes: np.full((np.size(lanes), 256), period)
    from model.loop import Lanes
    loop = Lanes(oscillator, 8, 0, 128 * LSB, 3, Gains(), Noise(), 4)
    switched = loop.advance(([0], [16], [0], [128], [1]))
    assert switched[0]
    assert loop.modulus[0] == 16 and loop.edges[0] == 2
    # the switch is on the second edge, at 0.9 T_ref
    assert loop.switch_fraction[0] == pytest.approx(0.9)
    # without the skip it is on the first
    loop = Lanes(oscillator, 8, 0, 128 * LSB, 3, Gains(), Noise(), 4)
    loop.advance(([0], [16], [0], [128]))
    assert loop.edges[0] == 1 and loop.switch_fraction[0] == pytest.approx(0.45)
