"""Calibration, factor changes and band hops, with the timing of the RTL.

This follows rtl/startup_sequencer.sv, rtl/factor_switch.sv, rtl/lock_detector.sv
and rtl/loop_filter.sv in service mode. A change or a hop freezes the filter,
crosses into the feedback domain, switches codes and modulus on one feedback
edge, and hands the loop back on the second falling reference edge after it.
"""

from dataclasses import dataclass

import numpy as np

from .feedback import TAKE_EDGES
from .loop import FRACTION, NEVER, T_REF, TRACKING, Lanes, saturate

FACTORS = (8, 9, 10, 12, 14, 16)
W = 128
LEAD = 2                        # edges from a restart to the first window
SUM_WINDOW = 64
SUM_LIMIT = 16
REVERSALS = 8
MIN_DWELL = 64
TIMEOUT = 2048
# Updates without reaching a new gear after which a loop whose windows are exact
# and whose decisions reverse is taken as following a supply slope: it may then
# advance and complete without the balance of the sum. The slowest advance of
# the relock, the supply steps and the noise runs comes at about 600.
FOLLOW = 1024
RAIL_LOW = 32 * FRACTION
RAIL_HIGH = 224 * FRACTION
CLOSE_GEAR = 0
RELOCK_GEAR = 1
HOP_GEAR = 1                    # a hop restarts no slower than this gear
COARSE = 2 * FRACTION           # corrections beyond this relock from gear 0 (QUIET)
OFFSET_DEFAULT = 0x87 * FRACTION
OFFSET_WINDOW = (16 * FRACTION, 240 * FRACTION)
REFINE_CYCLES = 256
RECIPROCAL = {8: 8192, 9: 7282, 10: 6554, 12: 5461, 14: 4681, 16: 4096}

# Open run after a coarse correction: the filter holds the landed code and the
# sequencer times the first feedback edge that the falling-edge count misses or
# gains, which comes when the phase has run half a reference period away.
OPEN_LIMIT = 80                 # reference cycles without a slip: the code is near enough
OPEN_LEAD = 3                   # cycles from the switching feedback edge to the run's start
# from the count that shows the slip to the release, one more for each band that
# the correction moves: the count's two edges to the sequencer, four of the
# multiplier, the move, hold, close, release
CLOSE_EDGES = 10

# reference edges from the request to the toggle into the feedback domain
# DRIFT, SCALE, four of the multiplier, CORRECT, four more for the open run's
# scale, NORMALIZE, request register
CHANGE_LATENCY = 13
HOP_LATENCY = 2                 # HOP, request register
PRESENT_EDGE = 3                # two synchronisers, then P and S presented
FEEDBACK_EDGES = PRESENT_EDGE + TAKE_EDGES      # the counters' load edge


@dataclass
class Calibration:
    band: np.ndarray            # per factor
    integral: np.ndarray        # per factor, 2^-16 LSB
    offset: int                 # band-hop offset, 2^-16 LSB
    cycles: np.ndarray          # reference cycles each factor took to lock


def corrected_target(cal, active, target, band_now, integral_now):
    """Band, I and gear for the target factor after the drift seen at the active one.

    Integer arithmetic as the sequencer's DRIFT, SCALE, CORRECT and NORMALIZE
    states; active and target are indices into FACTORS. The stored codes are in
    the LSB of calibration, so the hops since calibration and the target's
    normalisation count whole bands at the band step measured at calibration,
    cal.offset, not at the offset refined since. A correction over 2 LSB, or one
    that moves bands, restarts the filter in gear 0 after an open run, any other
    in gear 1. Returns band, I, the number of whole bands NORMALIZE moved, and
    the gear.
    """
    active = np.asarray(active)
    target = np.asarray(target)
    step = cal.offset
    n_active = np.asarray(FACTORS)[active]
    reciprocal = np.array([RECIPROCAL[n] for n in FACTORS])[target]
    band_change = np.asarray(band_now, dtype=np.int64) - cal.band[active]
    drift = np.asarray(integral_now, dtype=np.int64) - cal.integral[active] - band_change * step
    correction = (drift * n_active * reciprocal) >> 16
    band, integral, moves = normalized(cal.band[target], cal.integral[target] + correction, step)
    coarse = (np.abs(correction) > COARSE) | (moves > 0)
    return band, integral, moves, np.where(coarse, CLOSE_GEAR, RELOCK_GEAR)


def normalized(band, integral, step):
    """I brought back between the hop rails with whole bands of the given step."""
    band = np.array(band, dtype=np.int64, copy=True)
    integral = np.array(integral, dtype=np.int64, copy=True)
    moves = np.zeros_like(band)
    for _ in range(256):
        high = (integral >= RAIL_HIGH) & (band != 0)
        low = (integral < RAIL_LOW) & (band != 127) & ~high
        if not (high.any() or low.any()):
            break
        band = band - high + low
        integral = integral - high * step + low * step
        moves += high | low
    return band, integral, moves


def slip_scale(cal):
    """LSB (2^-16) of code error per reference cycle of the phase's run to half a
    period, at each factor: C_N = 8 D / N, with D = T_ref / 16 in calibration
    LSB from the stored codes of factors 8 and 16.

    A code e LSB off moves the feedback phase by N s e a reference cycle (s the
    LSB's period), so it reaches T_ref / 2 after j = T_ref / (2 N s e) cycles and
    e = 8 D / (N j). None while factor 8 or 16 has no stored codes.
    """
    low, high = FACTORS.index(8), FACTORS.index(16)
    if cal.integral[low] is None or cal.integral[high] is None:
        return None
    d = (int(cal.band[low]) - int(cal.band[high])) * int(cal.offset) \
        - (int(cal.integral[low]) - int(cal.integral[high]))
    return {n: (8 * d * RECIPROCAL[n]) >> 16 for n in FACTORS}


# 2^16 / (j + OPEN_LEAD - 1/2) for a slip seen j cycles into the open run
RUN_RECIPROCAL = np.array([0] + [int(round(FRACTION / (j + OPEN_LEAD - 0.5)))
                                 for j in range(1, OPEN_LIMIT + 1)], dtype=np.int64)


class Service(Lanes):
    """Lanes with the lock detector, gears on the detector, and switches."""

    def __init__(self, dco, factors, band, integral, gear, gains, noise, cycles,
                 detector_offset_s=0.0, phase_error_s=0.0, vdd=None, temp=None,
                 offset=OFFSET_DEFAULT):
        factors = np.asarray(factors)
        self.dco = dco
        lanes = factors.size
        # copies, so that a supply step can move one lane
        self.vdd = (None if vdd is None
                    else np.broadcast_to(np.asarray(vdd, float), (lanes,)).copy())
        self.temp = (None if temp is None
                     else np.broadcast_to(np.asarray(temp, float), (lanes,)).copy())

        codes = np.arange(256.0)[None, :]
        # lanes that ran in a band not measured at their supply and temperature
        self.unmeasured = np.zeros(lanes, dtype=bool)

        def oscillator(band_code, index):
            vdd_now = None if self.vdd is None else self.vdd[index]
            temp_now = None if self.temp is None else self.temp[index]
            self.unmeasured[index] |= ~dco.measured(band_code, vdd_now, temp_now)
            return dco.period(np.asarray(band_code)[:, None], codes,
                              None if vdd_now is None else vdd_now[:, None],
                              None if temp_now is None else temp_now[:, None])

        super().__init__(oscillator, np.asarray(FACTORS)[factors], band, integral, gear, gains,
                         noise, cycles, detector_offset_s, phase_error_s)
        shape = (lanes,)
        self.factor = factors.copy()
        self.dwell = np.zeros(shape, dtype=np.int64)
        self.history = np.zeros((lanes, SUM_WINDOW), dtype=np.int8)
        self.filled = np.zeros(shape, dtype=np.int64)
        # the first edge is the first update after the release
        self.lead = np.full(shape, LEAD, dtype=np.int64)
        self.window_phase = np.zeros(shape, dtype=np.int64)
        self.window_start = self.edges + (self.phase >= self.modulus / 2)
        self.windows = np.zeros(shape, dtype=np.int64)
        self.exact = np.zeros((lanes, 2), dtype=bool)
        self.miscounts = np.zeros(shape, dtype=np.int64)
        self.slips = np.zeros(shape, dtype=np.int64)          # miscounted windows in any gear
        self.timeouts = np.zeros(shape, dtype=np.int64)
        self.no_band = np.zeros(shape, dtype=bool)
        # the filter's time-out flag, and this edge's miscount and pinned code
        self.timed_out = np.zeros(shape, dtype=bool)
        self.miscounted = np.zeros(shape, dtype=bool)
        self.pinned = np.zeros(shape, dtype=bool)
        # the sequencer's lock flag in service, and the edges on which it raises LOL
        self.locked = np.zeros(shape, dtype=bool)
        self.lol = np.zeros(shape, dtype=np.int64)
        # step-up: decisions of one sign in a row, the last decision, arming
        self.run = np.zeros(shape, dtype=np.int64)
        self.last = np.zeros(shape, dtype=bool)
        self.armed = np.ones(shape, dtype=bool)
        self.step_ups = np.zeros(shape, dtype=np.int64)
        self.run_full = np.maximum.reduce([
            self.run_limit,
            np.where(self.run_long == NEVER, 0, self.run_long),
            np.where(self.run_long_gear1 == NEVER, 0, self.run_long_gear1)])
        # gear time-out: the gear last reached since a load, and its count
        self.reached = self.gear.copy()
        self.stall = np.zeros(shape, dtype=np.int64)
        # The detector presents late while the divider is held, and the
        # first update after the release uses it.
        self.decision[:] = False
        self.has_decision[:] = True
        self.running = np.ones(shape, dtype=bool)
        self.offset = np.full(shape, offset, dtype=np.int64)
        self.hops = np.zeros(shape, dtype=np.int64)
        self.hop_enable = np.zeros(shape, dtype=bool)
        self.refine_left = np.zeros(shape, dtype=np.int64)
        self.refine_start = np.zeros(shape, dtype=np.int64)
        self.refine_up = np.zeros(shape, dtype=bool)
        self.refine_trend = np.zeros(shape, dtype=np.int64)
        # trend of I over the last whole block of REFINE_CYCLES updates since a load
        self.trend = np.zeros(shape, dtype=np.int64)
        self.trend_valid = np.zeros(shape, dtype=bool)
        self.trend_mark = np.zeros(shape, dtype=np.int64)
        self.trend_timer = np.zeros(shape, dtype=np.int64)
        self.mark_pending = np.ones(shape, dtype=bool)

        # switch in progress: reference edges to the toggle, then feedback edges
        self.pending = np.zeros(shape, dtype=bool)
        self.toggle_at = np.zeros(shape, dtype=np.int64)
        self.freeze_at = np.zeros(shape, dtype=np.int64)
        self.edges_seen = np.zeros(shape, dtype=np.int64)
        self.switched = np.zeros(shape, dtype=bool)
        self.load_at = np.full(shape, -1, dtype=np.int64)
        self.target = np.zeros((lanes, 4), dtype=np.int64)   # factor, band, I, gear
        self.target_hop = np.zeros(shape, dtype=bool)
        self.target_carry = np.zeros(shape, dtype=bool)
        self.target_up = np.zeros(shape, dtype=bool)
        self.switch_edge_time = np.zeros(shape)
        self.time = 0.0
        # open run after a coarse correction: its scale (2^-16 LSB a cycle), the
        # band step of the normalisation, and the count's baseline
        self.target_scale = np.zeros(shape, dtype=np.int64)
        self.target_step = np.zeros(shape, dtype=np.int64)
        self.opening = np.zeros(shape, dtype=bool)
        self.open_base = np.zeros(shape, dtype=np.int64)
        self.open_k = np.zeros(shape, dtype=np.int64)
        self.close_at = np.full(shape, -1, dtype=np.int64)
        self.close_code = np.zeros((lanes, 2), dtype=np.int64)     # band, I
        self.open_runs = np.full(shape, -1, dtype=np.int64)       # cycles to the slip, 0 for none
        self.landed = np.zeros((lanes, 2), dtype=np.int64)        # band, I at the close
        self.closed_now = np.zeros(0, dtype=np.int64)

    @property
    def freq_lock(self):
        return (self.windows == 2) & self.exact.all(axis=1)

    @property
    def reversals(self):
        """Sign changes between neighbouring decisions among the last 64."""
        return np.count_nonzero(self.history[:, 1:] != self.history[:, :-1], axis=1)

    @property
    def reversing(self):
        return (self.filled >= SUM_WINDOW) & (self.reversals >= REVERSALS)

    @property
    def balanced(self):
        total = self.history.sum(axis=1)
        return self.reversing & (np.abs(total) <= SUM_LIMIT)

    @property
    def following(self):
        """No new gear for FOLLOW updates, as a loop held in a faster gear by a slope."""
        return self.stall >= FOLLOW

    @property
    def may_advance(self):
        return self.freq_lock & (self.balanced | (self.following & self.reversing))

    @property
    def settled(self):
        """The sequencer's lock: balanced in tracking, or following in any gear but 0."""
        return self.freq_lock & (((self.gear == TRACKING) & self.balanced)
                                 | ((self.gear != 0) & self.following & self.reversing))

    def request(self, lanes, edge, factor, band, integral, gear, latency, hop=False, up=False,
                carry=False, scale=0, step=0, runs=False):
        """Start a switch on the given lanes, seen by the sequencer at reference edge `edge`.

        The filter has run on that edge and is frozen from the next one, or with
        runs (a factor change) from the request register's edge, since it keeps
        running through the sequencer's arithmetic. hop marks a hop in lock,
        which refines the offset; carry marks any band hop, whose load keeps the
        step-up's run of decisions.
        """
        lanes = np.asarray(lanes)
        self.pending[lanes] = True
        self.toggle_at[lanes] = edge + latency
        self.freeze_at[lanes] = edge + latency
        if not runs:
            self.running[lanes] = False
        self.edges_seen[lanes] = 0
        self.switched[lanes] = False
        self.target[lanes, 0] = factor
        self.target[lanes, 1] = band
        self.target[lanes, 2] = integral
        self.target[lanes, 3] = gear
        self.target_hop[lanes] = hop
        self.target_up[lanes] = up
        self.target_carry[lanes] = carry
        # only a band hop keeps the lock flag
        if not carry:
            self.locked[lanes] = False
        # a scale turns on the open run after the load
        self.target_scale[lanes] = scale
        self.target_step[lanes] = step

    def step(self, hops=True):
        """One reference edge and the cycle after it. Returns the phase error at the edge."""
        freezing = self.pending & self.running & (self.k >= self.freeze_at)
        if freezing.any():
            self.running[freezing] = False
        error = self.phase_error()
        early = self.decide(error)

        # Everything below reads the registers as they were before this edge:
        # the lock detector's windows and history, I, the gear.
        lock = self.may_advance
        settled = self.settled
        freq_lock = self.freq_lock
        in_lock = (self.gear == TRACKING) & freq_lock
        timed_out = self.timed_out.copy()
        in_service = self.running & ~self.pending & ~self.opening & (self.close_at < 0)
        self.pinned[:] = False
        gear = self.gear.copy()
        before = self.integral.copy()
        rails = self._rails(before, gear, in_lock) if hops else None

        # loads at the edge after the acknowledgement's second falling-edge sample
        loading = self.switched & (self.load_at == self.k)
        if loading.any():
            self._load(np.flatnonzero(loading))
            running = self.running & ~loading
        else:
            running = self.running.copy()

        if self.opening.any() or (self.close_at >= 0).any():
            running = self._open_run(running)

        # filter, gears and decisions on the edges where the loop runs; the
        # filter uses the gear it had before this edge
        self.filter(running)
        self._gears(running, lock)
        self._decisions(running)
        self.decision = early
        self.has_decision[:] = True
        if self.closed_now.size:
            # the detector presents late while the divider is held
            self.decision[self.closed_now] = False
            self.closed_now = self.closed_now[:0]
        self._windows(gear)

        # A hop seen on this edge still lets the filter update here, and the
        # load later overwrites that update.
        if rails is not None:
            self._hops(*rails)
        self._refine(running, before)
        self._trend(running, before)
        self._lock_flag(in_service, freq_lock, settled, timed_out)

        # the next cycle, switching at the fourth feedback edge after the toggle
        if not self.pending.any():
            self.advance()
            self.time += T_REF
            return error
        before = self.edges.copy()
        armed = self.pending & ~self.switched & (self.k >= self.toggle_at)
        # Two feedback edges can fall in one reference cycle while the phase runs
        # through a slip, so a lane one edge short switches at the second of them.
        waiting = np.flatnonzero(armed & (self.edges_seen >= FEEDBACK_EDGES - 2))
        switch = None
        if waiting.size:
            target = self.target[waiting]
            switch = (waiting, np.asarray(FACTORS)[target[:, 0]], target[:, 1],
                      np.clip(saturate(target[:, 2]) >> 16, 0, 255),
                      FEEDBACK_EDGES - 1 - self.edges_seen[waiting])
        start_time = self.time
        switched = self.advance(switch)
        self.time = start_time + T_REF
        new_edges = self.edges - before
        counted = armed & ~switched
        self.edges_seen = np.where(counted, np.minimum(self.edges_seen + new_edges,
                                                       FEEDBACK_EDGES - 1), self.edges_seen)
        if switched.any():
            lanes = np.flatnonzero(switched)
            self.switched[lanes] = True
            self.factor[lanes] = self.target[lanes, 0]
            # The acknowledgement is sampled on the next two falling edges and
            # taken on the rising edge after them.
            late = self.switch_fraction[lanes] >= 0.5
            self.load_at[lanes] = self.k + 1 + late
        return error

    def _restart(self, lanes, band, code, gear, carry=None):
        """Codes and gear loaded, with the filter and the lock detector restarted.

        Every load arms the step-up. Only a hop (carry) keeps the run of
        decisions, so a pull-in that runs into a rail keeps its count. Any
        refinement of the offset is cancelled and the trend starts again.
        """
        self.integral[lanes] = code
        self.band[lanes] = band
        self.refresh(lanes)
        self.gear[lanes] = gear
        self.reached[lanes] = gear
        self.dwell[lanes] = 0
        self.stall[lanes] = 0
        # the modulator keeps the loaded code's fraction
        self.residue[lanes] = code & 0xFFFF
        self.fine[lanes] = code >> 16
        self.history[lanes] = 0
        self.filled[lanes] = 0
        self.armed[lanes] = True
        fresh = lanes if carry is None else lanes[~carry]
        self.run[fresh] = 0
        self.last[fresh] = False
        self.refine_left[lanes] = 0
        self.trend_valid[lanes] = False
        self.trend_timer[lanes] = 0
        self.mark_pending[lanes] = True

    def _load(self, lanes):
        target = self.target[lanes]
        code = saturate(target[:, 2])
        carry = self.target_carry[lanes]
        # a hop in lock starts a refinement with the trend before it
        hopping = self.target_hop[lanes]
        hop = lanes[hopping]
        trend = np.where(self.trend_valid[hop], self.trend[hop], 0)
        self._restart(lanes, target[:, 1], code, target[:, 3], carry)
        self.refine_left[hop] = REFINE_CYCLES
        self.refine_start[hop] = code[hopping]
        self.refine_up[hop] = self.target_up[hop]
        self.refine_trend[hop] = trend
        self.pending[lanes] = False
        self.switched[lanes] = False
        self.running[lanes] = True
        self.has_decision[lanes] = False
        change = lanes[~carry]
        self.landed[change, 0] = self.band[change]
        self.landed[change, 1] = self.integral[change]
        # a coarse correction holds the filter for the open run
        opening = lanes[self.target_scale[lanes] > 0]
        if opening.size:
            self.running[opening] = False
            self.opening[opening] = True
            self.open_k[opening] = self.k
            ahead = (self.modulus[opening] - self.phase[opening]) * self.period(opening)
            self.open_base[opening] = self.edges[opening] + (ahead <= T_REF / 2)

    def _open_run(self, running):
        """The open run's count and the close that ends it, on this edge.

        The filter holds the landed code while the falling-edge count of
        feedback edges keeps pace with the reference; the first edge it misses
        or gains shows that the phase has run half a reference period, after j
        cycles, and the code moves by scale / (j + OPEN_LEAD - 1/2) towards the
        target. The count is the one that the sequencer sees two edges later.
        The corrected code is loaded in gear 0 one edge before the release, on
        which the DCO and the counters restart together, as at calibration.
        close_at holds the release's edge.
        """
        # The count is taken exactly half a reference period after this edge,
        # since far from lock half a feedback period is a cycle off.
        ahead = (self.modulus - self.phase) * self.period()
        counted = self.edges + (ahead <= T_REF / 2)
        # the detector still runs on the load's own edge
        held = (self.opening & (self.open_k != self.k)) | (self.close_at >= 0)
        closing = np.flatnonzero(self.close_at == self.k + 1)
        if closing.size:
            self._close(closing)
        releasing = np.flatnonzero(self.close_at == self.k)
        self.closed_now = releasing
        if releasing.size:
            self.phase[releasing] = 0.0
            self.close_at[releasing] = -1
            self.running[releasing] = True
        lanes = np.flatnonzero(self.opening)
        if lanes.size:
            elapsed = self.k - self.open_k[lanes]
            slip = counted[lanes] - self.open_base[lanes] - elapsed
            done = (slip != 0) | (elapsed >= OPEN_LIMIT)
            lanes, slip, elapsed = lanes[done], slip[done], elapsed[done]
            if lanes.size:
                run = np.clip(elapsed, 1, OPEN_LIMIT)
                move = (self.target_scale[lanes] * RUN_RECIPROCAL[run]) >> 16
                move = np.where(slip > 0, -move, np.where(slip < 0, move, 0))
                band, integral, moves = normalized(self.band[lanes],
                                                   self.integral[lanes] + move,
                                                   self.target_step[lanes])
                self.close_code[lanes, 0] = band
                self.close_code[lanes, 1] = saturate(integral)
                self.open_runs[lanes] = np.where(slip != 0, elapsed, 0)
                self.opening[lanes] = False
                self.close_at[lanes] = self.k + CLOSE_EDGES + moves
        # The windows are held while the loop is open and start afresh at the
        # release, keeping the record of exact windows. An edge of the inactive
        # detector leaves the lead at LEAD, and _windows takes one off it here.
        self.lead[held] = LEAD + 1
        self.window_phase[held] = 0
        return running & ~held

    def _close(self, lanes):
        """Corrected codes loaded in gear 0 while the DCO and the counters are held."""
        self.landed[lanes] = self.close_code[lanes]
        self._restart(lanes, self.close_code[lanes, 0], self.close_code[lanes, 1], CLOSE_GEAR)

    def _gears(self, running, lock):
        # run of one-sided decisions among the filter's updates, saturating
        decision = self.decision
        reversal = running & (self.run > 0) & (decision != self.last)
        run = np.where(reversal | (self.run == 0), 1, np.minimum(self.run + 1, self.run_full))

        # a step-up wins over an advance on the same edge
        # a gear not yet armed steps up on a long run, a longer one in gear 1,
        # whose pull-in after gear 0 can run one-sided for about 50 decisions
        unarmed = np.where(self.gear == 1, self.run_long_gear1, self.run_long)
        up = running & (self.gear > 0) & (run >= np.where(self.armed, self.run_limit, unarmed))
        advance = running & (self.gear != TRACKING) & (self.dwell >= MIN_DWELL - 1) & lock & ~up
        gear = self.gear - up + advance

        # A reversal at update n of a gear entered by an advance arms the
        # step-up only from n = arm_delay + 1 on; update 1 has dwell 0.
        # Tracking is armed as soon as it is entered: a bias left by gear 2 that
        # tracking can't hold shows up as a one-sided run, and waiting for a
        # reversal let the phase run past 10 ps with the corner's noise.
        arms = reversal & (self.dwell >= self.arm_delay)
        fresh = up | (advance & (gear == TRACKING))
        self.armed = np.where(fresh, True, np.where(advance, False, self.armed | arms))
        self.run = np.where(running, np.where(up, 0, run), self.run)
        self.last = np.where(running, decision, self.last)
        self.step_ups += up

        changed = up | advance
        self.dwell = np.where(changed, 0, np.where(running, np.minimum(self.dwell + 1, TIMEOUT),
                                                   self.dwell))

        # The time-out restarts at a load, at a step-up out of tracking and at
        # an advance into a gear not reached since the last load.
        reached = np.where(up & (self.gear == TRACKING), gear,
                           np.where(advance & (gear > self.reached), gear, self.reached))
        self.stall = np.where(reached != self.reached, 0,
                              np.where(running, np.minimum(self.stall + 1, TIMEOUT), self.stall))
        self.reached = reached
        self.gear = gear
        self.timeouts += running & (gear != TRACKING) & (self.stall == TIMEOUT)
        self.timed_out = (gear != TRACKING) & (self.stall == TIMEOUT)

    def _lock_flag(self, in_service, freq_lock, settled, timed_out):
        """The sequencer's lock flag and LOL, from the registers before this edge.

        In service a miscount or a pinned code with no band left raises LOL, and
        so does a time-out before the loop has locked, as a relock that fails. A
        time-out while locked, with every window exact, is a loop held in a
        faster gear by a supply slope. A band hop keeps the flag while the
        windows are exact; any other switch clears it.
        """
        lost = in_service & (self.miscounted | self.pinned | (timed_out & ~self.locked))
        self.lol += lost
        service = ~lost & freq_lock & (settled | self.locked)
        switching = self.locked & self.target_carry & freq_lock
        self.locked = np.where(in_service, service, switching)

    def _decisions(self, running):
        # the decision the filter used on this edge
        value = np.where(self.decision, -1, 1).astype(np.int8)
        if running.all():
            self.history[:, 1:] = self.history[:, :-1]
            self.history[:, 0] = value
            self.filled = np.minimum(self.filled + 1, SUM_WINDOW)
            return
        rows = np.flatnonzero(running)
        if rows.size:
            self.history[rows] = np.roll(self.history[rows], 1, axis=1)
            self.history[rows, 0] = value[rows]
            self.filled[rows] = np.minimum(self.filled[rows] + 1, SUM_WINDOW)

    def _windows(self, gear):
        """Windows of W cycles, bounded on falling edges, half a cycle from a
        locked feedback edge, so an edge is counted with its nearest reference edge.

        After a restart the first window starts LEAD edges in, and a window's
        result is registered on the edge that ends it, so the filter sees it
        on the next edge. gear is the gear before this edge, which arms the
        miscount.
        """
        counted = self.edges + (self.phase >= self.modulus / 2)
        self.miscounted = np.zeros(self.lanes, dtype=bool)
        leading = self.lead > 0
        if leading.any():
            self.window_start = np.where(leading, counted, self.window_start)
            self.lead = np.where(leading, self.lead - 1, self.lead)
        ended = ~leading & (self.window_phase == W - 1)
        self.window_phase = np.where(leading, self.window_phase, (self.window_phase + 1) % W)
        if ended.any():
            exact = counted - self.window_start == W
            self.miscounted = ended & (gear != 0) & ~exact
            self.miscounts += self.miscounted
            self.slips += ended & ~exact
            self.exact[ended] = np.column_stack([self.exact[ended, 1], exact[ended]])
            self.windows[ended] = np.minimum(self.windows[ended] + 1, 2)
            self.window_start[ended] = counted[ended]

    def _rails(self, integral, gear, in_lock):
        """Hop requests from I and the gear before this edge, as the sequencer sees them."""
        whole = integral >> 16
        near = (whole < 32) | (whole >= 224)
        if not near.any():
            return None
        enabled = self.running & ~self.pending & near
        up = enabled & (whole < 32) & (self.band != 127)
        down = enabled & (whole >= 224) & (self.band != 0)
        self.pinned = enabled & (((whole == 0) & (self.band == 127))
                                 | ((whole == 255) & (self.band == 0)))
        self.no_band |= self.pinned
        return up, down, integral, gear, in_lock

    def _hops(self, up, down, integral, gear, in_lock):
        # Hops are taken in any gear in service, so a relock that runs into a
        # rail moves on to the next band; only a hop in lock refines the offset.
        for lanes, sign in ((np.flatnonzero(up), 1), (np.flatnonzero(down), -1)):
            if lanes.size == 0:
                continue
            self.hops[lanes] += 1
            self.request(lanes, self.k, self.factor[lanes], self.band[lanes] + sign,
                         integral[lanes] + sign * self.offset[lanes],
                         np.minimum(gear[lanes], HOP_GEAR), HOP_LATENCY,
                         hop=in_lock[lanes], up=sign > 0, carry=True)

    def _refine(self, running, integral):
        """After REFINE_CYCLES updates the offset takes the change of I less the trend."""
        active = running & (self.refine_left > 0)
        if not active.any():
            return
        self.refine_left = np.where(active, self.refine_left - 1, self.refine_left)
        finished = active & (self.refine_left == 0)
        if finished.any():
            change = (integral[finished] - self.refine_start[finished]
                      - self.refine_trend[finished])
            refined = np.where(self.refine_up[finished], self.offset[finished] + change,
                               self.offset[finished] - change)
            self.offset[finished] = np.clip(refined, 0, (1 << 24) - 1)

    def _trend(self, running, integral):
        """Change of I over each whole block of REFINE_CYCLES updates since a load."""
        if running.all() and not self.mark_pending.any():
            closing = self.trend_timer == REFINE_CYCLES - 1
            self.trend_timer += 1
            if closing.any():
                self.trend[closing] = integral[closing] - self.trend_mark[closing]
                self.trend_valid |= closing
                self.trend_mark[closing] = integral[closing]
                self.trend_timer[closing] = 0
            return
        marking = running & self.mark_pending
        self.trend_mark = np.where(marking, integral, self.trend_mark)
        self.mark_pending &= ~marking
        counting = running & ~marking
        closing = counting & (self.trend_timer == REFINE_CYCLES - 1)
        self.trend = np.where(closing, integral - self.trend_mark, self.trend)
        self.trend_valid |= closing
        self.trend_mark = np.where(closing, integral, self.trend_mark)
        self.trend_timer = np.where(closing, 0,
                                    np.where(counting, self.trend_timer + 1, self.trend_timer))


def settle(loop, cycles):
    """Run until every lane has locked, as Service.settled has it, or failed.

    A lane fails, as the sequencer's lock does, on a miscount or a gear
    time-out, and also when its I pins at either end of the fine range. Returns
    the edge of each lane's lock, -1 for a failure or no lock within cycles.
    """
    locked_at = np.full(loop.lanes, -1)
    failed = np.zeros(loop.lanes, dtype=bool)
    for _ in range(cycles):
        loop.step(hops=False)
        whole = loop.integral >> 16
        failed |= (locked_at < 0) & ((loop.miscounts > 0) | (loop.timeouts > 0)
                                     | (whole == 0) | (whole == 255))
        good = loop.settled & (locked_at < 0) & ~failed
        locked_at[good] = loop.k
        if np.all((locked_at >= 0) | failed):
            break
    return locked_at


def search_fine(dco, band, frequency):
    """The fine search's result: the code under the target's, 0 or 255 beyond the band."""
    fine = dco.fine_for(band, frequency)
    if fine is None:
        return 0 if frequency < dco.frequency(band, 0) else 255
    return int(fine)


def close_codes(dco, frequency):
    """Band and fine code the sequencer closes the loop from.

    A fine result outside the hop rails is searched once more in the
    neighbouring band on that side, if there is one, and the result nearer
    mid-scale is kept, the first on a tie.
    """
    band = dco.band_for(frequency)
    fine = search_fine(dco, band, frequency)
    low = fine < RAIL_LOW >> 16 and band != 127
    high = fine >= RAIL_HIGH >> 16 and band != 0
    if low or high:
        other = band + 1 if low else band - 1
        second = search_fine(dco, other, frequency)
        if abs(second - 128) < abs(fine - 128):
            return other, second
    return band, fine


def calibrate(dco, gains, noise, detector_offset_s=0.0, cycles=3000, offset_cycles=8192):
    """Band and I of every factor, and the band-hop offset, as the sequencer stores them.

    The band is the one whose mid-scale frequency is nearest, as the band search
    keeps the nearer of two counted bands, and the loop closes in gear 0 from
    the fine search's code, with the rail rule of close_codes. After each
    factor's lock, while the offset is not measured, the loop moves to the
    neighbouring band on the side where I sits with I moved by the default
    offset; if that I lies in [16, 240) LSB and the loop locks there, the offset
    is the change of I, else the next factor is tried and with none the default
    stays.
    """
    targets = np.array(FACTORS) / T_REF
    bands, fines = np.array([close_codes(dco, f) for f in targets]).T
    loop = Service(dco, np.arange(len(FACTORS)), bands, np.array(fines) << 16, CLOSE_GEAR,
                   gains, noise, cycles, detector_offset_s)
    locked_at = settle(loop, cycles)
    if np.any(locked_at < 0):
        raise RuntimeError(f"calibration did not lock: factors "
                           f"{[FACTORS[k] for k in np.flatnonzero(locked_at < 0)]}")
    # I as stored on the locking edge
    integral = loop.integral.copy()

    offset = OFFSET_DEFAULT
    for index in range(len(FACTORS)):
        up = bands[index] != 127 and (integral[index] < (128 << 16) or bands[index] == 0)
        start = integral[index] + (OFFSET_DEFAULT if up else -OFFSET_DEFAULT)
        if not OFFSET_WINDOW[0] <= start < OFFSET_WINDOW[1]:
            continue
        neighbour = bands[index] + (1 if up else -1)
        second = Service(dco, np.array([index]), neighbour, int(start), CLOSE_GEAR, gains, noise,
                         offset_cycles, detector_offset_s)
        if settle(second, offset_cycles)[0] < 0:
            continue
        change = int(second.integral[0] - integral[index])
        offset = int(np.clip(change if up else -change, 0, (1 << 24) - 1))
        break
    return Calibration(bands, integral, offset, locked_at)
