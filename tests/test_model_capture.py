import numpy as np
import pytest

from model.feedback import COUNTER_SETTINGS, HIGH_SHARE, halves, high_share
from model.loop import FRACTION, T_REF, TRACKING, Gains, Lanes, Noise
from strict import approx


def lanes_after(modulus, fb_edge_s):
    """Lanes whose last feedback edge came fb_edge_s before the reference edge
    (negative: the next one comes that long after it), the DCO at exactly N / T_ref."""
    modulus = np.asarray(modulus)
    oscillator = lambda band, which: np.broadcast_to((T_REF / modulus[which])[:, None],
                                                     (np.size(which), 256))
    return Lanes(oscillator, modulus, 0, 128 * FRACTION, TRACKING, Gains(), Noise(), 4,
                 phase_error_s=-np.asarray(fb_edge_s, dtype=float))


def test_high_share_from_the_counts():
    assert HIGH_SHARE == approx({8: 0.5, 9: 5 / 9, 10: 0.5, 12: 0.5, 14: 0.5, 16: 0.5})
    for n, (p, s) in COUNTER_SETTINGS.items():
        assert sum(halves(p, s)) == n
    # the swallowed cycle lies in the high half, the odd count is split by the latch
    assert halves(4, 1) == (5, 4)
    assert halves(5, 0) == (5, 5)
    assert halves(7, 0) == (7, 7)


def test_capture_window_at_n10():
    loop = lanes_after([10, 10, 10], [0.45 * T_REF, 0.55 * T_REF, -0.48 * T_REF])
    error = loop.phase_error()
    # fb falls T_ref/2 after its edge, so an edge 0.55 T_ref back is seen as the next one late
    assert error == approx([-0.45 * T_REF, 0.45 * T_REF, 0.48 * T_REF])
    assert loop.decide(error).tolist() == [True, False, False]


def test_capture_window_at_n16_and_n9():
    loop = lanes_after([16, 16, 9, 9, 9, 9], [0.45 * T_REF, -0.45 * T_REF, 0.52 * T_REF,
                                              0.57 * T_REF, -0.40 * T_REF, -0.47 * T_REF])
    error = loop.phase_error()
    # at N = 9 fb is high for 5/9 T_ref, so an edge 0.52 T_ref back is still the last
    # one and a next edge 0.47 T_ref away is not seen yet, while 0.57 T_ref back is past it
    assert error == approx([-0.45 * T_REF, 0.45 * T_REF, -0.52 * T_REF, 0.43 * T_REF,
                            0.40 * T_REF, -0.53 * T_REF])
    assert loop.decide(error).tolist() == [True, False, True, False, False, True]


def test_missing_factor_raises():
    with pytest.raises(ValueError):
        high_share(11)
    with pytest.raises(ValueError):
        high_share(np.array([8, 17]))
    loop = lanes_after([8, 11], [0.1 * T_REF, 0.1 * T_REF])
    with pytest.raises(ValueError):
        loop.phase_error()
