import numpy as np
import pytest
from scipy import signal

from model.dco import DCO
from model.figures import corner_frequency, integrated_rms
from model.loop import GEAR0, T_REF, Gains, Noise, flicker_sequence, preset_run
from model.params import load
from model.service import FACTORS, Calibration, Service, corrected_target

SMALL = __import__("pathlib").Path(__file__).parent / "cases" / "model_params_small.toml"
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
                                                   np.array([30]), np.array([160 * LSB]), offset)
    assert band.tolist() == [80] and integral.tolist() == [120 * LSB] and moves.tolist() == [0]
    # 20 LSB is over the 2 LSB that gear 1 takes, 1 LSB is not
    assert gear.tolist() == [0]
    _, _, _, gear = corrected_target(cal, np.array([5]), np.array([0]), np.array([30]),
                                     np.array([150 * LSB + LSB // 2]), offset)
    assert gear.tolist() == [1]
    # a hop to the slower band with I up by the offset is no drift at all
    band, integral, moves, gear = corrected_target(cal, np.array([5]), np.array([0]),
                                                   np.array([31]), np.array([(150 + 150) * LSB]),
                                                   offset)
    assert integral.tolist() == [100 * LSB] and gear.tolist() == [1]
    # 70 LSB down at N = 16 puts N = 8 at 100 - 140 = -40 LSB, below the low rail,
    # so the target moves to the slower band with I up by the offset
    band, integral, moves, gear = corrected_target(cal, np.array([5]), np.array([0]),
                                                   np.array([30]), np.array([80 * LSB]), offset)
    assert band.tolist() == [81] and integral.tolist() == [(100 - 140 + 150) * LSB]
    assert moves.tolist() == [1] and gear.tolist() == [0]
    # 9 to 8 uses the rounded reciprocal of the sequencer
    band, integral, _, _ = corrected_target(cal, np.array([1]), np.array([0]),
                                            np.array([70]), np.array([(110 + 8) * LSB]), offset)
    assert integral[0] == 100 * LSB + ((8 * LSB * 9 * 8192) >> 16)


def test_corner_frequency_and_band_rms():
    assert corner_frequency(np.array([1.0, 2.0, 4.0]), np.array([1.0, 0.9, 0.5])) == \
        pytest.approx(2 * 2 ** ((0.9 - 2 ** -0.5) / 0.4))
    frequencies = np.linspace(0, 125e6, 2001)
    assert integrated_rms(frequencies, np.full(2001, 1e-30)) == \
        pytest.approx(np.sqrt(1e-30 * (100e6 - 100e3)), rel=0.01)
