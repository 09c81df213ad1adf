import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from model.feedback import TAKE_EDGES, moduli
from strict import approx

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402

NS = 1e-9


def test_counters_take_the_factor_one_edge_after_it_is_presented():
    assert TAKE_EDGES == 1
    assert moduli(16, [8, None, 9, None]) == [16, 8, 8, 9]
    assert moduli(9, [None, 14, 10, None]) == [9, 9, 14, 10]
    assert moduli(12, [None, None]) == [12, 12]


def test_change_run_expects_old_then_new_modulus():
    assert divider.change_periods() == [8, 16, 8, 9, 14, 10]


def test_state_machines_xor_to_each_presented_code():
    early, late = divider.machine_states((8, 0), [(4, 0), (8, 0), (4, 1)])
    codes = [[a ^ b for a, b in zip(x, y)] for x, y in zip(early, late)]
    assert codes == [divider.code_bits(8, 0), divider.code_bits(4, 0),
                     divider.code_bits(8, 0), divider.code_bits(4, 1)]
    # the early machine makes the first and third change, the late one the second
    assert early[1] != early[0] and late[1] == late[0]
    assert early[2] == early[1] and late[2] != late[1]
    assert early[3] != early[2] and late[3] == late[2]


def test_code_bits_order():
    assert divider.code_bits(9, 2) == [1, 0, 0, 1, 1, 0]


def edge_train(counts, start=0.5 * NS):
    """Ring edges every ns, pclk on every other one, fb rising after the given
    ring counts, each edge a little after the one that launches it."""
    total = sum(counts) + 4
    ring = start + np.arange(total) * NS
    pclk = ring[::2] + 0.05 * NS
    launched = np.cumsum([2] + list(counts))
    fb = ring[launched] + 0.08 * NS
    return ring, pclk, fb


def test_change_counts_of_a_known_train():
    ring, pclk, fb = edge_train([16, 12, 8])
    assert divider.change_counts(ring, pclk, fb, 0.0, 3) == [16, 12, 8]
    # in the other order, and one period past the run
    ring, pclk, fb = edge_train([8, 12, 16])
    assert divider.change_counts(ring, pclk, fb, 0.0, 4) == [8, 12, 16, None]


def test_change_counts_of_a_truncated_run():
    ring, pclk, fb = edge_train([16, 12, 8])
    assert divider.change_counts(ring, pclk, fb[:1], 0.0, 3) == [None, None, None]
    with pytest.raises(MeasurementError):
        divider.change_counts(ring, pclk[pclk > 30 * NS], fb, 0.0, 3)


def test_presentation_delays_name_the_edge_and_the_delay():
    rises = [1.0 * NS, 5.0 * NS, 9.0 * NS]
    edges, delays = divider.presentation_delays(rises, [9.3 * NS, 1.06 * NS, 5.06 * NS])
    assert edges == [0, 1, 2]
    assert delays == approx([0.06 * NS, 0.06 * NS, 0.3 * NS])
    with pytest.raises(MeasurementError):
        divider.presentation_delays(rises, [0.5 * NS])
