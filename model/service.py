"""Calibration, factor changes and band hops, with the timing of the RTL.

This follows rtl/startup_sequencer.sv, rtl/factor_switch.sv, rtl/lock_detector.sv
and rtl/loop_filter.sv in service mode. A change or a hop freezes the filter,
crosses into the feedback domain, switches codes and modulus on one feedback
edge, and hands the loop back on the second falling reference edge after it.
"""

from dataclasses import dataclass

import numpy as np

from .loop import FRACTION, T_REF, TRACKING, Lanes, saturate

FACTORS = (8, 9, 10, 12, 14, 16)
W = 128
SUM_WINDOW = 64
SUM_LIMIT = 16
MIN_DWELL = 64
RAIL_LOW = 32 * FRACTION
RAIL_HIGH = 224 * FRACTION
CLOSE_GEAR = 0
RELOCK_GEAR = 1
COARSE = 2 * FRACTION           # corrections beyond this relock from gear 0 (QUIET)
OFFSET_DEFAULT = 0x96 * FRACTION
REFINE_CYCLES = 256
RECIPROCAL = {8: 8192, 9: 7282, 10: 6554, 12: 5461, 14: 4681, 16: 4096}

# reference edges from the request to the toggle into the feedback domain
CHANGE_LATENCY = 5              # DRIFT, SCALE, CORRECT, NORMALIZE, request register
HOP_LATENCY = 2                 # HOP, request register
FEEDBACK_EDGES = 4              # two synchronisers, present P and S, load edge


@dataclass
class Calibration:
    band: np.ndarray            # per factor
    integral: np.ndarray        # per factor, 2^-16 LSB
    offset: int                 # band-hop offset, 2^-16 LSB
    cycles: np.ndarray          # reference cycles each factor took to lock


def corrected_target(cal, active, target, band_now, integral_now, offset):
    """Band, I and gear for the target factor after the drift seen at the active one.

    Integer arithmetic as the sequencer's DRIFT, SCALE, CORRECT and NORMALIZE
    states; active and target are indices into FACTORS. A correction over 2 LSB,
    or one that moves bands, restarts the filter in gear 0, any other in gear 1.
    Returns band, I, the number of whole bands NORMALIZE moved, and the gear.
    """
    active = np.asarray(active)
    target = np.asarray(target)
    n_active = np.asarray(FACTORS)[active]
    reciprocal = np.array([RECIPROCAL[n] for n in FACTORS])[target]
    band_change = np.asarray(band_now, dtype=np.int64) - cal.band[active]
    drift = np.asarray(integral_now, dtype=np.int64) - cal.integral[active] - band_change * offset
    correction = (drift * n_active * reciprocal) >> 16
    band = cal.band[target].astype(np.int64).copy()
    integral = cal.integral[target] + correction
    moves = np.zeros_like(band)
    for _ in range(256):
        high = (integral >= RAIL_HIGH) & (band != 0)
        low = (integral < RAIL_LOW) & (band != 127) & ~high
        if not (high.any() or low.any()):
            break
        band = band - high + low
        integral = integral - high * offset + low * offset
        moves += high | low
    coarse = (np.abs(correction) > COARSE) | (moves > 0)
    return band, integral, moves, np.where(coarse, CLOSE_GEAR, RELOCK_GEAR)


class Service(Lanes):
    """Lanes with the lock detector, gears on the detector, and switches."""

    def __init__(self, dco, factors, band, integral, gear, gains, noise, cycles,
                 detector_offset_s=0.0, phase_error_s=0.0, vdd=None, temp=None,
                 offset=OFFSET_DEFAULT):
        factors = np.asarray(factors)
        self.dco = dco
        lanes = factors.size
        self.vdd = None if vdd is None else np.broadcast_to(np.asarray(vdd, float), (lanes,))
        self.temp = None if temp is None else np.broadcast_to(np.asarray(temp, float), (lanes,))

        codes = np.arange(256.0)[None, :]

        def oscillator(band_code, index):
            vdd_now = None if self.vdd is None else self.vdd[index][:, None]
            temp_now = None if self.temp is None else self.temp[index][:, None]
            return dco.period(np.asarray(band_code)[:, None], codes, vdd_now, temp_now)

        super().__init__(oscillator, np.asarray(FACTORS)[factors], band, integral, gear, gains,
                         noise, cycles, detector_offset_s, phase_error_s)
        shape = (lanes,)
        self.factor = factors.copy()
        self.dwell = np.zeros(shape, dtype=np.int64)
        self.history = np.zeros((lanes, SUM_WINDOW), dtype=np.int8)
        self.filled = np.zeros(shape, dtype=np.int64)
        self.window_phase = np.full(shape, -1, dtype=np.int64)   # reaches 0 on the first edge
        self.window_start = self.edges + (self.phase >= self.modulus / 2)
        self.windows = np.zeros(shape, dtype=np.int64)
        self.exact = np.zeros((lanes, 2), dtype=bool)
        self.miscounts = np.zeros(shape, dtype=np.int64)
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
        self.edges_seen = np.zeros(shape, dtype=np.int64)
        self.switched = np.zeros(shape, dtype=bool)
        self.load_at = np.full(shape, -1, dtype=np.int64)
        self.target = np.zeros((lanes, 4), dtype=np.int64)   # factor, band, I, gear
        self.target_hop = np.zeros(shape, dtype=bool)
        self.target_up = np.zeros(shape, dtype=bool)
        self.switch_edge_time = np.zeros(shape)
        self.time = 0.0

    @property
    def freq_lock(self):
        return (self.windows == 2) & self.exact.all(axis=1)

    @property
    def balanced(self):
        total = self.history.sum(axis=1)
        return (self.filled >= SUM_WINDOW) & (np.abs(total) <= SUM_LIMIT)

    def request(self, lanes, edge, factor, band, integral, gear, latency, hop=False, up=False):
        """Start a switch on the given lanes, seen by the sequencer at reference edge `edge`.

        The filter has run on that edge and is frozen from the next one.
        """
        lanes = np.asarray(lanes)
        self.pending[lanes] = True
        self.running[lanes] = False
        self.toggle_at[lanes] = edge + latency
        self.edges_seen[lanes] = 0
        self.switched[lanes] = False
        self.target[lanes, 0] = factor
        self.target[lanes, 1] = band
        self.target[lanes, 2] = integral
        self.target[lanes, 3] = gear
        self.target_hop[lanes] = hop
        self.target_up[lanes] = up

    def step(self, hops=True):
        """One reference edge and the cycle after it. Returns the phase error at the edge."""
        error = self.phase_error()
        early = self.decide(error)
        self._windows()

        # loads at the edge after the acknowledgement's second falling-edge sample
        loading = self.switched & (self.load_at == self.k)
        if loading.any():
            self._load(np.flatnonzero(loading))

        # filter, gears and decisions on the edges where the loop runs; the
        # filter uses the gear it had before this edge
        running = self.running & ~loading
        before = self.integral.copy()
        self.filter(running)
        self._gears(running)
        self._decisions(running, early)
        self.decision = early
        self.has_decision[:] = True

        # band hops in service; the lock detector sees I as it was before this edge
        if hops:
            self._hops(running)
        self._refine(running, before)
        self._trend(running, before)

        # the next cycle, switching at the fourth feedback edge after the toggle
        before = self.edges.copy()
        armed = self.pending & ~self.switched & (self.k >= self.toggle_at)
        waiting = np.flatnonzero(armed & (self.edges_seen == FEEDBACK_EDGES - 1))
        switch = None
        if waiting.size:
            target = self.target[waiting]
            switch = (waiting, np.asarray(FACTORS)[target[:, 0]], target[:, 1],
                      np.clip(saturate(target[:, 2]) >> 16, 0, 255))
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

    def _load(self, lanes):
        target = self.target[lanes]
        code = saturate(target[:, 2])
        self.integral[lanes] = code
        self.band[lanes] = target[:, 1]
        self.refresh(lanes)
        self.gear[lanes] = target[:, 3]
        self.dwell[lanes] = 0
        self.residue[lanes] = 0
        self.fine[lanes] = np.clip(code >> 16, 0, 255)
        self.history[lanes] = 0
        self.filled[lanes] = 0
        self.pending[lanes] = False
        self.switched[lanes] = False
        self.running[lanes] = True
        self.has_decision[lanes] = False
        # a hop in lock starts a refinement with the trend before it; any
        # other load cancels it; every load restarts the trend
        hop = lanes[self.target_hop[lanes]]
        self.refine_left[hop] = REFINE_CYCLES
        self.refine_start[hop] = code[self.target_hop[lanes]]
        self.refine_up[hop] = self.target_up[hop]
        self.refine_trend[hop] = np.where(self.trend_valid[hop], self.trend[hop], 0)
        self.refine_left[lanes[~self.target_hop[lanes]]] = 0
        self.trend_valid[lanes] = False
        self.trend_timer[lanes] = 0
        self.mark_pending[lanes] = True

    def _gears(self, running):
        advance = self.freq_lock & self.balanced
        done = advance & (self.dwell >= MIN_DWELL - 1)
        step = running & (self.gear != TRACKING) & done
        self.gear = np.where(step, self.gear + 1, self.gear)
        self.dwell = np.where(step, 0, np.where(running, self.dwell + 1, self.dwell))

    def _decisions(self, running, early):
        value = np.where(early, -1, 1).astype(np.int8)
        rows = np.flatnonzero(running)
        if rows.size:
            self.history[rows] = np.roll(self.history[rows], 1, axis=1)
            self.history[rows, 0] = value[rows]
            self.filled[rows] += 1

    def _windows(self):
        # The RTL bounds its windows on falling edges, half a cycle from a locked
        # feedback edge, so an edge is counted with its nearest reference edge.
        counted = self.edges + (self.phase >= self.modulus / 2)
        self.window_phase += 1
        ended = self.window_phase == W
        if ended.any():
            exact = counted - self.window_start == W
            armed = self.gear != 0
            self.miscounts += ended & armed & ~exact
            self.exact[ended] = np.column_stack([self.exact[ended, 1], exact[ended]])
            self.windows[ended] = np.minimum(self.windows[ended] + 1, 2)
            self.window_phase[ended] = 0
            self.window_start[ended] = counted[ended]

    def _hops(self, running):
        # Hops are taken in any gear in service, so a relock that runs into a
        # rail moves on to the next band; only a hop in lock refines the offset.
        enabled = running & ~self.pending
        whole = self.integral >> 16
        up = enabled & (whole < 32) & (self.band != 127)
        down = enabled & (whole >= 224) & (self.band != 0)
        in_lock = (self.gear == TRACKING) & self.freq_lock
        for lanes, sign in ((np.flatnonzero(up), 1), (np.flatnonzero(down), -1)):
            if lanes.size == 0:
                continue
            self.hops[lanes] += 1
            self.request(lanes, self.k, self.factor[lanes], self.band[lanes] + sign,
                         self.integral[lanes] + sign * self.offset[lanes], self.gear[lanes],
                         HOP_LATENCY, hop=in_lock[lanes], up=sign > 0)

    def _refine(self, running, integral):
        """After REFINE_CYCLES updates the offset takes the change of I less the trend."""
        active = running & (self.refine_left > 0)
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
    """Run until every lane has locked (tracking, frequency lock, balanced) or cycles pass."""
    locked_at = np.full(loop.lanes, -1)
    for _ in range(cycles):
        loop.step(hops=False)
        good = (loop.gear == TRACKING) & loop.freq_lock & loop.balanced & (locked_at < 0)
        locked_at[good] = loop.k
        if np.all(locked_at >= 0):
            break
    return locked_at


def calibrate(dco, gains, noise, detector_offset_s=0.0, cycles=3000):
    """Band and I of every factor, and the band-hop offset, as the sequencer stores them.

    The band is the one whose mid-scale frequency is nearest, as the band search
    keeps the nearer of two counted bands, and the loop closes from the fine code
    nearest the target in gear 0. The offset comes from locking the first factor
    again in the neighbouring band, on the side where its I sits.
    """
    targets = np.array(FACTORS) / T_REF
    bands = np.array([dco.band_for(f) for f in targets])
    fines = []
    for band, f in zip(bands, targets):
        fine = dco.fine_for(band, f)
        if fine is None:
            raise ValueError(f"{f / 1e9:.3f} GHz is outside band {band}")
        fines.append(int(fine))
    loop = Service(dco, np.arange(len(FACTORS)), bands, np.array(fines) << 16, CLOSE_GEAR,
                   gains, noise, cycles, detector_offset_s)
    locked_at = settle(loop, cycles)
    if np.any(locked_at < 0):
        raise RuntimeError(f"calibration did not lock: factors "
                           f"{[FACTORS[k] for k in np.flatnonzero(locked_at < 0)]}")
    # I as stored on the locking edge
    integral = loop.integral.copy()

    # Band-hop offset from the first factor whose I, moved by the default offset
    # towards the middle, stays inside the sequencer's window in the neighbouring band
    offset = OFFSET_DEFAULT
    for index in range(len(FACTORS)):
        up = bands[index] != 127 and (integral[index] < (128 << 16) or bands[index] == 0)
        start = integral[index] + (OFFSET_DEFAULT if up else -OFFSET_DEFAULT)
        if not (16 << 16) <= start < (240 << 16):
            continue
        neighbour = bands[index] + (1 if up else -1)
        second = Service(dco, np.array([index]), neighbour, int(start), CLOSE_GEAR, gains, noise,
                         cycles, detector_offset_s)
        if settle(second, cycles)[0] < 0:
            continue
        change = int(second.integral[0] - integral[index])
        offset = change if up else -change
        break
    return Calibration(bands, integral, offset, locked_at)
