import numpy as np

from model.gains import choose

BETAS = np.array([0.25, 0.5, 1.0])


def test_lowest_worst_corner_jitter_under_the_limit():
    rms = np.array([[3.0, 1.5, 1.2],       # typical
                    [4.0, 2.0, 1.4]]) * 1e-12
    bandwidths = np.array([[5, 12, 30], [4, 10, 20]]) * 1e6
    # beta 1 is lowest but its typical bandwidth is over 25 MHz
    assert choose(BETAS, rms, bandwidths) == 0.5
    # corners in the other order give the same answer
    assert choose(BETAS, rms[::-1], bandwidths[::-1]) == 0.5


def test_the_worst_corner_decides():
    rms = np.array([[1.0, 2.0, 3.0], [5.0, 2.5, 3.1]]) * 1e-12
    bandwidths = np.full((2, 3), 10e6)
    assert choose(BETAS, rms, bandwidths) == 0.5
    assert choose(BETAS[::-1], rms[:, ::-1], bandwidths) == 0.5


def test_nothing_under_the_limit():
    assert choose(BETAS, np.ones((2, 3)), np.full((2, 3), 30e6)) is None
