from types import SimpleNamespace

import numpy as np

from model import figures
from model.loop import FRACTION, T_REF, TRACKING, Gains, Lanes, Noise
from strict import approx


PERIOD = 250e-12


def test_spectrum_level_of_white_timing_error():
    # white timing error of sigma at 250 MHz: one-sided density 2 sigma^2 T_ref,
    # so 100 kHz to 100 MHz holds sqrt(2 * 4e-9 * 99.9e6) = 0.894 sigma
    sigma = 0.5e-12
    errors = sigma * np.random.default_rng(3).standard_normal((4, 1 << 16))
    frequencies, density = figures.spectrum(errors)
    inside = (frequencies >= figures.JITTER_LOW) & (frequencies <= figures.JITTER_HIGH)
    assert np.mean(density[:, inside]) == approx(2 * sigma ** 2 * T_REF, rel=0.03)
    rms = figures.integrated_rms(frequencies, density)
    assert rms == approx(np.full(4, 0.894 * sigma), rel=0.03)
    # a tone of known amplitude a holds a^2 / 2
    tone = 1e-12 * np.sin(2 * np.pi * 1e6 * T_REF * np.arange(1 << 16))
    frequencies, density = figures.spectrum(tone)
    assert figures.integrated_rms(frequencies, density) == approx(1e-12 / np.sqrt(2),
                                                                         rel=0.02)


def free_running(white_fm, lanes, cycles, seed):
    """Timing step of the DCO over each reference cycle, through the loop's own advance."""
    oscillator = lambda band, which: np.full((np.size(which), 256), PERIOD)
    loop = Lanes(oscillator, 16, 0, 128 * FRACTION, TRACKING, Gains(),
                 Noise(white_fm=white_fm, seed=seed), cycles)
    steps = np.empty((lanes, cycles))
    for k in range(cycles):
        before = loop.edges * loop.modulus + loop.phase
        loop.advance()
        steps[:, k] = (loop.edges * loop.modulus + loop.phase - before) * PERIOD - T_REF
    return steps


def test_walk_per_cycle_of_a_free_running_lane():
    # white FM of 2e-16: sqrt(1e-16 * 4e-9) = 0.632 ps a reference cycle
    white_fm = np.full(16, 2e-16)
    steps = free_running(white_fm, 16, 4000, seed=5)
    assert np.sqrt(np.mean(steps ** 2)) == approx(0.6325e-12, rel=0.02)
    assert abs(np.mean(steps)) < 0.02e-12
    # the figure the bench prints agrees
    assert figures.dco_walk(SimpleNamespace(white_fm=2e-16)) == approx(0.6325e-12, rel=1e-3)
    # and no noise gives no walk
    assert np.all(np.abs(free_running(np.zeros(2), 2, 100, seed=5)) < 1e-18)
