import numpy as np
import pytest

from model.dco import DCO
from model.figures import setting_for
from model.loop import T_REF, TRACKING, Gains, Noise
from model.params import load
from model.service import (CHANGE_LATENCY, CLOSE_EDGES, CLOSE_GEAR, FACTORS, FOLLOW, HOP_LATENCY,
                           LEAD, OFFSET_DEFAULT, OPEN_LIMIT, RUN_RECIPROCAL, SUM_WINDOW, TIMEOUT,
                           W, Calibration, Service, calibrate, close_codes, corrected_target,
                           slip_scale)

SMALL = __import__("pathlib").Path(__file__).parent / "cases" / "model_params_small.toml"
LSB = 65536
R = 6


@pytest.fixture(scope="module")
def dco():
    return DCO(load(SMALL))


def service(dco, lanes=1, gear=TRACKING, integral=None, cycles=600, gains=None, error=0.0):
    band, exact = setting_for(dco, 16 / T_REF)
    return Service(dco, np.full(lanes, FACTORS.index(16)), band,
                   exact if integral is None else integral, gear,
                   gains or Gains(step_up=R), Noise(), cycles, phase_error_s=error)


def balanced(loop):
    loop.filled[:] = SUM_WINDOW
    loop.history[:] = np.where(np.arange(SUM_WINDOW) % 2, 1, -1).astype(np.int8)


# Lock windows
def test_first_window_starts_two_edges_in(dco):
    loop = service(dco)
    ends = []
    for edge in range(1, 2 * W + 4):
        windows = loop.windows[0]
        loop.step(hops=False)
        if loop.windows[0] != windows:
            ends.append(edge)
    # edges 1 and 2 lead, so the windows end on edges 2 + 128 and 2 + 256
    assert ends == [2 + W, 2 + 2 * W]
    assert loop.freq_lock[0] and loop.miscounts[0] == 0


def test_window_result_reaches_the_filter_an_edge_later(dco):
    loop = service(dco, gear=1)
    gears = []
    for _ in range(2 * W + 4):
        balanced(loop)
        loop.step(hops=False)
        gears.append(int(loop.gear[0]))
    # the second window ends on edge 258 and the filter advances on edge 259
    assert gears.index(2) + 1 == 3 + 2 * W


# Balance history
def test_history_holds_the_decision_the_filter_used(dco):
    # feedback 20 ps early, so this edge's decision is early
    loop = service(dco, error=-20e-12)
    loop.step(hops=False)
    # the first update used the late presented at the release
    assert loop.history[0, 0] == 1 and loop.decision[0]
    loop.step(hops=False)
    assert loop.history[0, :2].tolist() == [-1, 1] and loop.filled[0] == 2


# Modulator at a load
def test_load_keeps_the_fraction(dco):
    loop = service(dco, lanes=2, gear=2)
    code = 100 * LSB + 0xC000
    for lane, integral in ((0, code), (1, 100 * LSB)):
        loop.request(np.array([lane]), loop.k, FACTORS.index(16), loop.band[lane], integral, 2, 2)
    loop._load(np.array([0, 1]))
    assert loop.residue.tolist() == [0xC000, 0] and loop.fine.tolist() == [100, 100]
    # the next update carries at once from the kept fraction
    # gear 2 adds 1 LSB for late
    loop.decision[:] = False
    loop.has_decision[:] = True
    loop.filter(np.ones(2, dtype=bool))
    assert loop.fine.tolist() == [102, 101]
    assert loop.residue.tolist() == [0x8000, 0]


# Hops
def test_hop_seen_an_edge_after_the_rail_with_one_more_update(dco):
    alpha = LSB // 16
    start = 32 * LSB + alpha // 2
    loop = service(dco, gear=1, integral=start)
    loop.decision[:] = True
    loop.step()
    # I went below the rail on this edge, but the request needs the registered I
    assert loop.integral[0] == start - alpha and loop.hops[0] == 0 and loop.running[0]
    loop.decision[:] = True
    edge = loop.k
    loop.step()
    # seen on the next edge, where the filter still updates
    assert loop.hops[0] == 1 and not loop.running[0]
    assert loop.integral[0] == start - 2 * alpha
    assert loop.target[0, 2] == start - alpha + OFFSET_DEFAULT
    assert loop.toggle_at[0] == edge + HOP_LATENCY
    # the load overwrites that update
    for _ in range(20):
        loop.step()
        if not loop.pending[0]:
            break
    assert not loop.pending[0] and loop.hops[0] == 1
    assert loop.gear[0] == 1 and loop.band[0] == setting_for(dco, 16 / T_REF)[0] + 1


def test_hop_takes_the_gear_before_a_step_up_on_its_edge(dco):
    alpha = LSB // 256
    loop = service(dco, gear=2, integral=32 * LSB - alpha)
    loop.run[:] = R - 1
    loop.last[:] = True
    loop.decision[:] = True
    loop.step()
    # the filter stepped up on the edge that saw the rail, the request keeps gear 2
    assert loop.hops[0] == 1 and loop.step_ups[0] == 1 and loop.gear[0] == 1
    assert loop.target[0, 3] == 1 and loop.run[0] == 0
    loop.gear[:] = 2
    loop.step_ups[:] = 0
    loop.pending[:] = False
    loop.running[:] = True
    loop.integral[:] = 32 * LSB - alpha
    loop.run[:] = R - 1
    loop.decision[:] = True
    loop.step()
    # both from gear 2: gear 2 restarts in gear 1 after the hop
    assert loop.target[0, 3] == 1


# Step-up run
def test_run_saturates_at_the_longer_limit(dco):
    for long, long_gear1 in ((4 * R, 2 * R), (2 * R, 5 * R)):
        loop = service(dco, gains=Gains(step_up=R, step_up_long=long,
                                        step_up_long_gear1=long_gear1))
        loop.gear[:] = 0
        loop.decision[:] = True
        for _ in range(6 * R):
            loop._gears(np.ones(1, dtype=bool), np.zeros(1, dtype=bool))
        assert loop.run[0] == max(long, long_gear1)
    loop = service(dco, gains=Gains(step_up=R, step_up_long=0, step_up_long_gear1=0))
    loop.gear[:] = 0
    loop.decision[:] = True
    for _ in range(6 * R):
        loop._gears(np.ones(1, dtype=bool), np.zeros(1, dtype=bool))
    assert loop.run[0] == R


def test_long_run_counts_across_the_advance(dco):
    long = 4 * R
    loop = service(dco, gains=Gains(step_up=R, step_up_long=long))
    loop.gear[:] = 1
    loop.dwell[:] = 100
    loop.armed[:] = True
    loop.run[:] = 0
    gears = []
    for index in range(long):
        loop.decision[:] = True
        # the advance comes on the R - 2nd update, before an armed step-up
        loop._gears(np.ones(1, dtype=bool), np.full(1, index == R - 2))
        gears.append(int(loop.gear[0]))
    assert gears == [1] * (R - 2) + [2] * (long - R + 1) + [1]
    assert loop.armed[0] and loop.run[0] == 0



def test_gear_one_waits_for_its_own_long_run(dco):
    long, long_gear1 = 4 * R, 8 * R
    loop = service(dco, gains=Gains(step_up=R, step_up_long=long, step_up_long_gear1=long_gear1))
    loop.gear[:] = 0
    loop.dwell[:] = 100
    loop.run[:] = 0
    gears = []
    for index in range(long_gear1):
        loop.decision[:] = True
        # the advance out of gear 0 comes on the first update, so gear 1 is not armed
        loop._gears(np.ones(1, dtype=bool), np.full(1, index == 0))
        gears.append(int(loop.gear[0]))
    assert gears == [1] * (long_gear1 - 1) + [0]

# Arming delay
def test_arm_delay_counts_updates_from_the_advance(dco):
    loop = service(dco, gains=Gains(step_up=R, arm_delay=2, step_up_long=0))
    # update 0 advances; reversals at updates 1 and 2 do not arm, at 3 one does
    for reversal_at, armed in ((1, False), (2, False), (3, True)):
        decisions = [True] * reversal_at + [False] * (R + 2)
        gears = rule_from_gear_one(loop, decisions)
        assert gears[0] == 2
        assert loop.armed[0] == armed, reversal_at
        assert (1 in gears) == armed


def rule_from_gear_one(loop, decisions):
    loop.gear[:] = 1
    loop.dwell[:] = 100
    loop.armed[:] = True
    loop.run[:] = 3
    loop.last[:] = True
    gears = []
    for index, decision in enumerate(decisions):
        loop.decision[:] = decision
        loop._gears(np.ones(1, dtype=bool), np.full(1, index == 0))
        gears.append(int(loop.gear[0]))
    return gears


def test_default_arm_delay_is_two():
    assert Gains().arm_delay == 2


# Gear time-out
def stall_run(loop, steps, up=(), lock=()):
    """Runs the gear rule; up lists updates that end an R run, lock those that may advance."""
    for index in range(steps):
        if index in up:
            loop.run[:] = R - 1
            loop.last[:] = True
            loop.decision[:] = True
        else:
            loop.decision[:] = ~loop.last
        loop._gears(np.ones(1, dtype=bool), np.full(1, index in lock))


def test_timeout_counts_outside_tracking_across_gears(dco):
    loop = service(dco, gear=1)
    loop.dwell[:] = 100
    # 1 -> 2 is a new gear, 2 -> 1 by a step-up and 1 -> 2 again are not
    stall_run(loop, 500, up=[300], lock=[0, 400])
    assert loop.gear[0] == 2 and loop.reached[0] == 2 and loop.stall[0] == 499
    stall_run(loop, TIMEOUT - 500)
    assert loop.timeouts[0] == 0
    stall_run(loop, 1)
    assert loop.stall[0] == TIMEOUT and loop.timeouts[0] == 1


def test_timeout_restarts_on_a_step_up_out_of_tracking_and_a_load(dco):
    loop = service(dco, gear=TRACKING)
    loop.stall[:] = 1000
    stall_run(loop, 5, up=[2])
    assert loop.gear[0] == 2 and loop.reached[0] == 2 and loop.stall[0] == 2
    # an advance back into tracking is a new gear again
    loop.dwell[:] = 100
    stall_run(loop, 3, lock=[0])
    assert loop.gear[0] == TRACKING and loop.stall[0] == 2
    loop.stall[:] = 700
    loop.request(np.array([0]), loop.k, FACTORS.index(16), loop.band[0], loop.integral[0], 1, 2)
    loop._load(np.array([0]))
    assert loop.stall[0] == 0 and loop.reached[0] == 1


# Lock and LOL under a supply slope
def biased(loop):
    """Exact windows and decisions one in eight early: 15 reversals, a sum of +48."""
    loop.windows[:] = 2
    loop.exact[:] = True
    loop.filled[:] = SUM_WINDOW
    loop.history[:] = np.where(np.arange(SUM_WINDOW) % 8 == 7, -1, 1).astype(np.int8)


def test_a_biased_gear_advances_and_locks_once_following(dco):
    loop = service(dco, lanes=3, gear=np.array([2, 1, 0]))
    biased(loop)
    assert loop.reversing.all() and not loop.balanced.any()
    loop.dwell[:] = 100
    loop.stall[:] = FOLLOW - 1
    assert not loop.may_advance.any() and not loop.settled.any()
    loop.stall[:] = FOLLOW
    assert loop.following.all() and loop.may_advance.all()
    # gear 0 still pulls in, so it advances but does not lock
    assert loop.settled.tolist() == [True, True, False]
    loop._gears(np.ones(3, dtype=bool), loop.may_advance)
    assert loop.gear.tolist() == [TRACKING, 2, 1] and (loop.stall == 0).all()


def test_lock_in_tracking_needs_balance_until_following(dco):
    loop = service(dco, lanes=2)
    biased(loop)
    loop.stall[:] = [FOLLOW - 1, FOLLOW]
    assert loop.settled.tolist() == [False, True]
    balanced(loop)
    assert loop.settled.all()
    # windows that miscount never lock
    loop.exact[:, 1] = False
    assert not loop.settled.any() and not loop.may_advance.any()


def test_time_out_raises_lol_only_before_lock(dco):
    loop = service(dco, lanes=4, gear=2)
    biased(loop)
    loop.locked[:] = [True, False, True, True]
    loop.miscounted[:] = [False, False, True, False]
    loop.pinned[:] = [False, False, False, True]
    timed_out = np.array([True, True, False, False])
    loop._lock_flag(np.ones(4, dtype=bool), loop.freq_lock, loop.settled, timed_out)
    assert loop.lol.tolist() == [0, 1, 1, 1]
    assert loop.locked.tolist() == [True, False, False, False]
    # a band hop keeps the flag while the windows are exact, any other switch clears it
    loop.locked[:] = True
    loop.target_carry[:] = [True, False, True, False]
    freq_lock = np.array([True, True, False, True])
    loop._lock_flag(np.zeros(4, dtype=bool), freq_lock, loop.settled, np.zeros(4, dtype=bool))
    assert loop.locked.tolist() == [True, False, False, False]
    assert loop.lol.tolist() == [0, 1, 1, 1]


def ramp(loop, base, rate, first, last):
    """Edges first to last with the supply moving at rate (V/s); the gear on each."""
    gears = []
    for k in range(first, last):
        loop.vdd[:] = base + rate * k * T_REF
        loop.refresh(loop.everyone)
        loop.step()
        gears.append(loop.gear.copy())
    return np.array(gears)


def test_a_slope_in_lock_raises_no_lol(dco):
    # 30 mV/ms needs a bias of about 0.5 in gear 2 here, so the sum never balances
    band, exact = setting_for(dco, 16 / T_REF)
    loop = Service(dco, np.full(2, FACTORS.index(16)), band, exact, TRACKING, Gains(), Noise(),
                   8000, vdd=np.full(2, 0.7), temp=np.full(2, 25.0))
    biased(loop)
    balanced(loop)
    gears = ramp(loop, 0.7, np.array([30.0, -30.0]), 0, 7000)
    advances = ((gears[1:] == TRACKING) & (gears[:-1] == 2)).sum(axis=0)
    assert (loop.lol == 0).all() and (loop.slips == 0).all() and loop.locked.all()
    assert ((gears == 2).mean(axis=0) > 0.8).all() and (advances >= 3).all()


def test_a_change_during_a_steep_slope_locks(dco):
    # 100 mV/ms is past what gear 2 follows here, so the relock ends in gear 1
    cal = calibrate(dco, Gains(), Noise(), cycles=3000, offset_cycles=3000)
    lanes = FACTORS.index(16), FACTORS.index(8)
    active = np.array([lanes[0], lanes[1], lanes[0], lanes[1]])
    target = np.array([lanes[1], lanes[0], lanes[1], lanes[0]])
    rate = np.array([100.0, 100.0, -100.0, -100.0])
    loop = Service(dco, active, cal.band[active], cal.integral[active], TRACKING, Gains(), Noise(),
                   3000, vdd=np.full(4, 0.7), temp=np.full(4, 25.0), offset=cal.offset)
    balanced(loop)
    loop.windows[:] = 2
    loop.exact[:] = True
    ramp(loop, 0.7, rate, 0, 400)
    band, integral, moves, gear = corrected_target(cal, loop.factor, target, loop.band,
                                                   loop.integral)
    # the drift that the slope left at N = 16 takes the change to 8 through an open run
    scales = slip_scale(cal)
    assert gear.tolist() == [CLOSE_GEAR, 1, CLOSE_GEAR, 1]
    for lane in range(4):
        scale = scales[FACTORS[target[lane]]] if gear[lane] == CLOSE_GEAR else 0
        loop.request(np.array([lane]), loop.k - 1, target[lane], band[lane], integral[lane],
                     gear[lane], CHANGE_LATENCY + moves[lane], scale=scale, step=cal.offset)
    gears = ramp(loop, 0.7, rate, 400, 2800)
    assert (loop.open_runs[[0, 2]] >= 0).all()
    assert loop.locked.all() and (loop.lol == 0).all() and (loop.slips == 0).all()
    assert (gears[-1] != 0).all()


# Rail rule at calibration
class LinearBands:
    """Bands 0..127, band b at fine 0 is at base - 135 b LSB, one fine LSB a unit."""

    band_count = 128

    def __init__(self, nearest):
        self.nearest = nearest

    def frequency(self, band, fine):
        return 1000.0 - 135 * band + fine

    def band_for(self, frequency):
        return self.nearest

    def fine_for(self, band, frequency):
        fine = frequency - self.frequency(band, 0)
        return fine if 0 <= fine <= 255 else None


@pytest.mark.parametrize("band, fine, expected", [
    (40, 20.5, (41, 155)),      # under the low rail, one band up is nearer mid-scale
    (40, 240.5, (39, 105)),     # over the high rail, one band down
    (40, 31.0, (41, 166)),      # 31 is under the rail and 166 lies nearer 128
    (40, 32.0, (40, 32)),       # on the rail no second search
    (40, 223.9, (40, 223)),
    (127, 10.0, (127, 10)),     # no band past either end
    (0, 250.0, (0, 250)),
])
def test_rail_rule(band, fine, expected):
    bands = LinearBands(band)
    assert close_codes(bands, bands.frequency(band, fine)) == expected


def test_rail_rule_keeps_the_nearer_or_the_first(monkeypatch):
    bands = LinearBands(40)
    # a second result further from mid-scale, and one as far, keep the first
    for second, expected in ((0.0, 20), (236.0, 20)):
        monkeypatch.setattr(bands, "fine_for",
                            lambda band, frequency, second=second: 20.3 if band == 40 else second)
        assert close_codes(bands, 0.0) == (40, expected)
    # a target beyond the neighbouring band searches out to its end
    monkeypatch.setattr(bands, "fine_for", lambda band, frequency: 0.0 if band == 40 else None)
    assert close_codes(bands, bands.frequency(41, 0) + 300) == (41, 255)


# Open run after a coarse change
def test_run_reciprocals_known():
    # 2^16 / (j + 2.5), rounded, as the sequencer's table holds them
    assert RUN_RECIPROCAL.size == OPEN_LIMIT + 1 and RUN_RECIPROCAL[0] == 0
    known = {1: 18725, 2: 14564, 3: 11916, 10: 5243, 40: 1542, 79: 804, 80: 794}
    assert {j: int(RUN_RECIPROCAL[j]) for j in known} == known


def test_slip_scale_known_answers():
    # 60 bands of 70 LSB between 8 and 16, and I of 8 30 LSB under I of 16
    cal = Calibration(band=np.array([100, 90, 80, 60, 50, 40]),
                      integral=np.array([90, 100, 110, 120, 130, 120]) * LSB,
                      offset=70 * LSB, cycles=np.zeros(6))
    scale = slip_scale(cal)
    # D = 60 * 70 + 30 = 4230 LSB, a sixteenth of T_ref, and C_N = 8 D / N
    assert scale[8] == 4230 * LSB and scale[16] == 2115 * LSB
    assert scale[12] == 8 * 4230 * 5461 and scale[9] == 8 * 4230 * 7282
    # the band step is the calibration's, whatever the others' codes
    cal.integral[2] = 0
    assert slip_scale(cal)[8] == 4230 * LSB
    cal.integral = np.array([None, 1, 2, 3, 4, 5], dtype=object)
    assert slip_scale(cal) is None


def open_run(dco, error_lsb, cycles=400):
    """A lane at N = 16 switched to its own exact code moved by error_lsb, with an
    open run; the state after each edge."""
    loop = service(dco, cycles=cycles + 2 * W + 10)
    band, exact = loop.band[0], loop.integral[0]
    # two windows in lock first, for a record of exact windows
    for _ in range(2 * W + 4):
        loop.step(hops=False)
    assert loop.freq_lock[0]
    step = dco.period(band, 127.5) - dco.period(band, 128.5)
    scale = int(round(T_REF / (2 * 16 * step) * LSB))
    loop.request(np.array([0]), loop.k, FACTORS.index(16), band, exact + error_lsb * LSB,
                 CLOSE_GEAR, 2, scale=scale, step=100 * LSB)
    rows = []
    for _ in range(cycles):
        loop.step(hops=False)
        rows.append(dict(k=loop.k - 1, pending=bool(loop.pending[0]),
                         opening=bool(loop.opening[0]), close_at=int(loop.close_at[0]),
                         running=bool(loop.running[0]), integral=int(loop.integral[0]),
                         gear=int(loop.gear[0]), decision=bool(loop.decision[0]),
                         lead=int(loop.lead[0]), windows=int(loop.windows[0]),
                         exact=bool(loop.exact[0].all()), run=int(loop.open_runs[0])))
    return loop, exact, rows


def test_open_run_edges_follow_the_sequencer(dco):
    loop, exact, rows = open_run(dco, 90)
    load = next(row for row in rows if not row["pending"])
    # the load holds the landed code, with the filter stopped
    assert load["opening"] and not load["running"] and load["gear"] == CLOSE_GEAR
    assert load["integral"] == exact + 90 * LSB
    seen = next(row for row in rows if row["close_at"] >= 0)
    assert seen["run"] == seen["k"] - load["k"] > 0
    release = seen["close_at"]
    assert release == seen["k"] + CLOSE_EDGES
    by_edge = {row["k"]: row for row in rows}
    # I holds through the open run and takes the corrected code one edge before the release
    assert all(by_edge[k]["integral"] == exact + 90 * LSB for k in range(load["k"], release - 1))
    closed = by_edge[release - 1]["integral"]
    assert closed < exact + 90 * LSB and not by_edge[release - 1]["running"]
    # the release restarts the loop, and the first update after it uses a late
    assert by_edge[release]["running"] and not by_edge[release]["decision"]
    assert by_edge[release]["integral"] == closed
    assert by_edge[release + 1]["integral"] == closed + 2 * LSB
    # the windows start two edges after the release and keep their record
    assert by_edge[release]["lead"] == LEAD and by_edge[release - 1]["lead"] == LEAD
    assert by_edge[release]["windows"] == 2 and by_edge[release]["exact"]
    assert loop.miscounts[0] == 0


def test_open_run_moves_towards_the_code_by_sign(dco):
    landings = {}
    for error in (-90, 90):
        loop, exact, _ = open_run(dco, error)
        assert loop.open_runs[0] > 0, error
        landings[error] = (int(loop.landed[0, 1]) - exact) / LSB
    # a slow code (below the exact one) misses an edge and moves up, a fast one down
    assert 0 > landings[-90] > -90 * 0.5 and 0 < landings[90] < 90 * 0.5


def test_open_run_without_a_slip_keeps_the_code(dco):
    loop, exact, rows = open_run(dco, 1, cycles=OPEN_LIMIT + 40)
    seen = next(row for row in rows if row["close_at"] >= 0)
    load = next(row for row in rows if not row["pending"])
    assert seen["k"] - load["k"] == OPEN_LIMIT and loop.open_runs[0] == 0
    assert loop.landed[0].tolist() == [loop.band[0], exact + LSB]

