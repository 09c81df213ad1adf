import numpy as np
import pytest

from model.dco import DCO
from model.figures import setting_for
from model.loop import T_REF, TRACKING, Gains, Noise
from model.params import load
from model.service import (FACTORS, OFFSET_DEFAULT, REVERSALS, SUM_WINDOW, Service, calibrate)

SMALL = __import__("pathlib").Path(__file__).parent / "cases" / "model_params_small.toml"
LSB = 65536
R = 6


@pytest.fixture(scope="module")
def dco():
    return DCO(load(SMALL))


def service(dco, lanes=1, gear=TRACKING, integral=None, cycles=64, gains=None):
    band, exact = setting_for(dco, 16 / T_REF)
    loop = Service(dco, np.full(lanes, FACTORS.index(16)), band,
                   exact if integral is None else integral, gear,
                   gains or Gains(step_up=R), Noise(), cycles)
    return loop


def blocks(sizes):
    """Decisions, newest first, in blocks of alternating sign starting with +1."""
    return np.concatenate([np.full(size, 1 if k % 2 == 0 else -1)
                           for k, size in enumerate(sizes)]).astype(np.int8)


def locked(loop):
    loop.windows[:] = 2
    loop.exact[:] = True
    loop.filled[:] = SUM_WINDOW
    loop.history[:] = blocks([1] * SUM_WINDOW)


def test_balance_needs_eight_reversals(dco):
    loop = service(dco, lanes=4)
    loop.filled[:] = SUM_WINDOW
    # sums 0, +8, -8 and 0 with 7, 8, 9 and 1 reversals
    loop.history[0] = blocks([8] * 8)
    loop.history[1] = blocks([8] * 7 + [4, 4])
    loop.history[2] = blocks([12, 4, 4, 4, 4, 4, 4, 4, 4, 20])
    loop.history[3] = blocks([32, 32])
    assert loop.history.shape[1] == SUM_WINDOW and REVERSALS == 8
    assert loop.history.sum(axis=1).tolist() == [0, 8, -8, 0]
    assert loop.reversals.tolist() == [7, 8, 9, 1]
    assert loop.balanced.tolist() == [False, True, True, False]
    assert loop.reversing.tolist() == [False, True, True, False]
    # the same pattern in reverse order counts alike
    loop.history[:] = loop.history[:, ::-1]
    assert loop.reversals.tolist() == [7, 8, 9, 1]
    # reversals without balance, as under a supply slope
    loop.history[3] = blocks([8, 1] * 7 + [1])
    assert loop.history[3].sum() == 50 and loop.reversals[3] == 14
    assert loop.reversing[3] and not loop.balanced[3]
    # one short of a full window is never balanced
    loop.filled[1] = SUM_WINDOW - 1
    assert not loop.balanced[1]


def test_default_offset_is_the_registers():
    assert OFFSET_DEFAULT == 0x87_0000


def test_hop_restarts_in_gear_one_at_most(dco):
    # I at 20 LSB lies under the low rail, so every lane hops up one band
    loop = service(dco, lanes=4, gear=np.array([0, 1, 2, TRACKING]), integral=20 * LSB,
                   cycles=40)
    assert (loop.offset == OFFSET_DEFAULT).all()
    band = loop.band.copy()
    gears = []
    for _ in range(30):
        loop.step()
        gears.append(loop.gear.copy())
        if (loop.band != band).all() and not loop.pending.any():
            break
    assert (loop.band == band + 1).all() and loop.hops.tolist() == [1, 1, 1, 1]
    assert loop.gear.tolist() == [0, 1, 1, 1]
    assert loop.armed.all()


def test_step_up_after_a_run_with_the_old_gear_on_that_edge(dco):
    loop = service(dco, lanes=2, gear=2)
    loop.step()
    loop.decision[:] = True
    loop.last[:] = True
    loop.run[:] = [R - 1, R - 2]
    before = loop.integral.copy()
    loop.step()
    # the first lane reached R and steps up; its update still used gear 2's alpha
    assert loop.gear.tolist() == [1, 2]
    assert loop.run.tolist() == [0, R - 1]
    assert loop.dwell[0] == 0 and loop.step_ups.tolist() == [1, 0]
    assert (before - loop.integral).tolist() == [LSB // 256, LSB // 256]


def rule(loop, decisions, gear=2, armed=True, run=0, last=True, dwell=10, lock=()):
    """Gear after each of the given decisions, run directly through the gear rule;
    lock lists the updates (from 0) on which the lock detector allows an advance."""
    loop.gear[:] = gear
    loop.armed[:] = armed
    loop.run[:] = run
    loop.last[:] = last
    loop.dwell[:] = dwell
    running = np.ones(loop.lanes, dtype=bool)
    gears = []
    for index, decision in enumerate(decisions):
        loop.decision = np.full(loop.lanes, decision)
        loop._gears(running, np.full(loop.lanes, index in lock))
        gears.append(int(loop.gear[0]))
    return gears


def test_step_up_arming(dco):
    loop = service(dco)
    # armed: R one-sided decisions step up, and R more step up again at once
    assert rule(loop, [True] * (2 * R)) == [2] * (R - 1) + [1] + [1] * (R - 1) + [0]
    # never past gear 0
    assert rule(loop, [False] * (3 * R), gear=0) == [0] * (3 * R)
    # entered by an advance: a long run does nothing until the first reversal
    gears = rule(loop, [True] * (3 * R) + [False] * R, armed=False, run=5)
    assert gears == [2] * (4 * R - 1) + [1]
    assert loop.run[0] == 0
    # a reversal sets the run to 1, so R - 1 more equal decisions are not enough
    assert rule(loop, [False] + [True] * (R - 1), run=R - 1) == [2] * R
    assert loop.run[0] == R - 1


def test_step_up_wins_over_an_advance(dco):
    loop = service(dco, gear=1)
    locked(loop)
    assert loop.freq_lock[0] and loop.balanced[0]
    assert rule(loop, [True], gear=1, run=R - 1, dwell=100, lock=[0]) == [0]
    # the same edge without the run advances
    assert rule(loop, [True], gear=1, run=1, last=False, dwell=100, lock=[0]) == [2]
    assert not loop.armed[0]


def test_load_arms_and_only_a_hop_keeps_the_run(dco):
    loop = service(dco, lanes=2, gear=2)
    loop.armed[:] = False
    loop.run[:] = R - 2
    loop.last[:] = True
    for lane, carry in ((0, True), (1, False)):
        loop.request(np.array([lane]), loop.k, FACTORS.index(16), loop.band[lane],
                     loop.integral[lane], 1, 2, carry=carry)
    loop._load(np.array([0, 1]))
    assert loop.armed.tolist() == [True, True]
    assert loop.run.tolist() == [R - 2, 0] and loop.gear.tolist() == [1, 1]
    running = np.ones(2, dtype=bool)
    loop.decision = np.array([True, True])
    loop._gears(running, ~running)
    assert loop.run.tolist() == [R - 1, 1]
    # one more and the hop's lane steps up
    loop._gears(running, ~running)
    assert loop.gear.tolist() == [0, 1]


def test_offset_measured_at_the_first_factor_that_reaches_its_neighbour(dco):
    cal = calibrate(dco, Gains(), Noise(), 0.5e-12)
    for index, n in enumerate(FACTORS):
        band, integral = cal.band[index], cal.integral[index]
        up = band != 127 and (integral < 128 * LSB or band == 0)
        start = integral + (OFFSET_DEFAULT if up else -OFFSET_DEFAULT)
        if 16 * LSB <= start < 240 * LSB:
            break
    exact = dco.fine_for(band + (1 if up else -1), n / T_REF)
    step = (exact * LSB - integral) * (1 if up else -1)
    # the settled I sits within a few LSB of the exact code in both bands
    assert cal.offset == pytest.approx(step, abs=3 * LSB)
    assert cal.offset != OFFSET_DEFAULT


def test_tracking_is_armed_when_an_advance_enters_it(dco):
    loop = service(dco)
    # gear 2 advances into tracking armed, so R one-sided decisions step it up
    gears = rule(loop, [True] * R, gear=2, armed=False, run=0, dwell=100, lock=[0])
    assert gears == [TRACKING] * (R - 1) + [2]
    # gear 1 advances into gear 2 disarmed, and the same run does not
    gears = rule(loop, [True] * R, gear=1, armed=True, run=0, dwell=100, lock=[0])
    assert gears == [2] * R and not loop.armed[0]


def test_arm_delay_skips_the_reversals_of_the_first_updates(dco):
    loop = service(dco, gains=Gains(step_up=R, arm_delay=2))
    # entered by an advance: a reversal at the gear's second update does not arm it
    gears = rule(loop, [True, False] + [False] * (R + 2), armed=False, run=3, dwell=0)
    assert gears == [2] * (R + 4) and not loop.armed[0]
    # one at its third update does
    gears = rule(loop, [True, True, False] + [False] * (R - 1), armed=False, run=3, dwell=0)
    assert gears == [2] * (R + 1) + [1]


def test_long_run_steps_up_a_gear_not_yet_armed(dco):
    loop = service(dco, gains=Gains(step_up=R, step_up_long=3 * R))
    gears = rule(loop, [True] * (3 * R), armed=False, run=0, dwell=0)
    assert gears == [2] * (3 * R - 1) + [1] and loop.armed[0]
    # without it a gear entered by an advance waits for a reversal
    loop = service(dco, gains=Gains(step_up=R, step_up_long=0))
    assert rule(loop, [True] * (5 * R), armed=False, run=0, dwell=0) == [2] * (5 * R)
