"""DCO, divider and detector around the loop logic, driven from cocotb."""

import math

import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, Timer

from model.dco import DCO
from model.feedback import high_share

REF_PERIOD_PS = 4000
REF_HALF_PS = 2000
START_DELAY_PS = 200.0
NOISE_BATCH = 4096

# (P, S) of each factor index
FACTORS = ((4, 0), (4, 1), (5, 0), (6, 0), (7, 0), (8, 0))
RATIOS = tuple(2 * p + s for p, s in FACTORS)


class Plant:
    """Closes the loop around the RTL.

    The plant owns every clock edge. The DCO's phase is integrated piecewise at
    the codes present between edges, the divider takes its modulus from p and s
    at each feedback edge, and the detector decides on the rising reference
    edge and presents the decision on the falling one, as the retiming flop does.
    Times are in picoseconds. With detector_noise off the detector decides on the
    phase error and its offset alone.
    """

    def __init__(self, dut, params, seed=1, ref_start_ps=1000, scale=1.0, detector_noise=True):
        self.dut = dut
        self.params = params
        self.dco = DCO(params)
        self.rng = np.random.default_rng(seed)
        self.offset_ps = params.detector_offset_s * 1e12
        self.noise_ps = params.detector_noise_s * 1e12 if detector_noise else 0.0
        self.noise = np.zeros(0)
        self.noise_index = 0

        # Conditions and plant faults
        self.scale = scale
        self.modulus_scales = {}
        self.vdd = None
        self.temp = None
        self.cache = {}
        self.slip_pending = False
        self.dither_ps = 0.0
        self.forced_decisions = None

        # Reference
        self.now = int(get_sim_time(unit="ps"))
        self.cycle = 0
        self.ref_rise = self.now + ref_start_ps
        self.ref_fall = None
        self.ref_high = False
        self.last_ref_edge = None
        self.pending_early = 0
        self.early = 0

        # DCO and divider, with to_rise in DCO cycles to the next feedback edge
        self.running = False
        self.start_at = None
        self.t_start = 0.0
        self.t_phase = 0.0
        self.frequency = 0.0
        self.to_rise = None
        self.fb_high = False
        self.last_fb_rise = -math.inf
        self.modulus = 8
        self.previous_modulus = 8
        self.switch_armed = dut.ctrl.switcher.armed
        self.dither_rise = None
        self.dither_queue = None

        # Outputs as last read
        self.band = 64
        self.fine = 128
        self.p = 4
        self.s = 0
        self.dco_en = 0
        self.div_rst = 1
        self.rail_bypass = 1

        # Records
        self.phase_errors = []
        self.fb_log = None
        self.bus_queue = []
        self.bus_active = None
        self.waiter = None
        self.watchers = []
        self.rise_watchers = []
        self.fb_pin = False
        self.fb_pin_time = 0
        self.last_ref_rise = 0.0
        self._update_frequency()

    # Conditions
    def set_conditions(self, vdd=None, temp=None):
        self.vdd = vdd
        self.temp = temp
        self.cache = {}
        self._update_frequency()

    def set_scale(self, scale):
        self.scale = scale
        self.cache = {}
        self._update_frequency()

    def set_modulus_scales(self, scales):
        """Extra DCO scale for each divide ratio N, applied while the divider presents it.

        A made-up DCO for cases that need every factor at a chosen place in its
        band, which one band table cannot give.
        """
        self.modulus_scales = dict(scales)
        self._update_frequency()

    def dco_hz(self, band, fine):
        key = (band, fine)
        value = self.cache.get(key)
        if value is None:
            value = float(self.dco.frequency(band, fine, vdd=self.vdd, temp=self.temp)) * self.scale
            self.cache[key] = value
        return value

    def _update_frequency(self):
        extra = self.modulus_scales.get(2 * self.p + self.s, 1.0)
        self.frequency = self.dco_hz(self.band, self.fine) * extra * 1e-12

    def start_dither(self, dither_ps):
        """Feedback edges after the next one sit dither_ps either side of the rising edges."""
        self.dither_rise = self._next_rise_time()
        self.dither_ps = dither_ps

    # Waiting
    async def cycles(self, count):
        event = Event()
        self.waiter = (self.cycle + count, event)
        await event.wait()

    async def bus(self, kind, address, data=0):
        event = Event()
        transaction = {"kind": kind, "address": address, "data": data, "event": event,
                       "result": None, "cycle": None}
        self.bus_queue.append(transaction)
        await event.wait()
        return transaction["cycle"] if kind == "write" else transaction["result"]

    async def write(self, address, data):
        """Writes, and returns the cycle whose rising edge took the write."""
        return await self.bus("write", address, data)

    async def read(self, address):
        return await self.bus("read", address)

    # Detector
    def _noise_sample(self):
        if self.noise_index >= self.noise.size:
            self.noise = self.rng.standard_normal(NOISE_BATCH) * self.noise_ps
            self.noise_index = 0
        value = self.noise[self.noise_index]
        self.noise_index += 1
        return value

    def _phase_error(self, t_ref):
        """t_fb - t_ref of the feedback edge that the sampler sees, in ps."""
        if self.fb_high:
            return self.last_fb_rise - t_ref
        next_rise = self._next_rise_time()
        if next_rise is None:
            return math.inf
        return next_rise - t_ref

    # Event times
    def _next_rise_time(self):
        if self.dither_ps:
            return self.dither_rise
        if self.to_rise is None or not self.running or self.frequency <= 0:
            return None
        return self.t_phase + self.to_rise / self.frequency

    def _advance(self, t):
        if self.running and not self.dither_ps and t > self.t_phase and self.to_rise is not None:
            self.to_rise -= self.frequency * (t - self.t_phase)
        self.t_phase = max(self.t_phase, t)

    # Edges
    def _fb_rise(self, t):
        modulus = 2 * self.p + self.s
        if self.dither_ps:
            self.dither_rise = self.dither_queue
            self.dither_queue = None
        else:
            self.to_rise += modulus
            if self.slip_pending:
                # One divide cycle of 2N: the edge never comes
                self.slip_pending = False
                return False
        self.modulus = modulus
        self.last_fb_rise = t
        self.fb_high = True
        self.fb_pin = True
        self.fb_pin_time = self.now
        self.dut.fb_clk.value = 1
        if self.fb_log is not None:
            self.fb_log.append([t, modulus, self.band, self.fine, None, None])
        return True

    def _ref_rise(self, t):
        # Signals read here hold their values from before this edge
        for watcher in self.rise_watchers:
            watcher(self)
        self.dut.ref_clk.value = 1
        self.last_ref_edge = t
        self.ref_high = True
        self.last_ref_rise = t
        self.ref_fall = t + REF_HALF_PS
        self.ref_rise += REF_PERIOD_PS
        self.cycle += 1

        # The sampler sees fb high for the program counter's high share of T_ref
        if self.fb_high and t - self.last_fb_rise >= high_share(self.modulus) * REF_PERIOD_PS:
            self.fb_high = False
        error = self._phase_error(t)
        self.phase_errors.append(error)
        sample = self._noise_sample() if self.noise_ps > 0 else 0.0
        self.pending_early = 1 if error + sample < self.offset_ps else 0
        if self.forced_decisions is not None:
            self.pending_early = next(self.forced_decisions)
        if self.dither_ps:
            side = 1.0 if self.rng.random() < 0.5 else -1.0
            following = t + REF_PERIOD_PS + side * self.dither_ps
            if self.dither_rise is None:
                self.dither_rise = following
            else:
                self.dither_queue = following

    def _ref_fall(self, t):
        dut = self.dut
        dut.ref_clk.value = 0
        self.last_ref_edge = t
        self.ref_high = False
        if self.pending_early != self.early:
            self.early = self.pending_early
            dut.early.value = self.early
        self._read_outputs(t, self.last_ref_rise)

        # Bus: a transaction is asserted for one rising edge
        if self.bus_active is not None:
            transaction = self.bus_active
            self.bus_active = None
            if transaction["kind"] == "read":
                transaction["result"] = int(dut.bus_rdata.value)
            transaction["cycle"] = self.cycle
            dut.bus_write.value = 0
            dut.bus_read.value = 0
            transaction["event"].set()
        if self.bus_queue:
            transaction = self.bus_queue.pop(0)
            dut.bus_addr.value = transaction["address"]
            if transaction["kind"] == "write":
                dut.bus_wdata.value = transaction["data"]
                dut.bus_write.value = 1
            else:
                dut.bus_read.value = 1
            self.bus_active = transaction

        for watcher in self.watchers:
            watcher(self)
        if self.waiter is not None and self.cycle >= self.waiter[0]:
            event = self.waiter[1]
            self.waiter = None
            event.set()

    # Outputs
    # Codes move on a rising reference edge and are read on the falling one, or
    # on the switch's load edge and are read at once. The phase since the change
    # is corrected here. A feedback edge that fell between the rising edge and
    # the read was placed at the old codes, but the phase after it is right.
    def _read_outputs(self, t, changed_at):
        view = int(self.dut.view.value)
        band = view & 0x7F
        fine = (view >> 7) & 0xFF
        p = (view >> 15) & 0xF
        s = (view >> 19) & 0x3
        dco_en = (view >> 21) & 1
        div_rst = (view >> 22) & 1
        self.rail_bypass = (view >> 23) & 1
        rescaled = bool(self.modulus_scales) and (p, s) != (self.p, self.s)
        if rescaled and band == self.band and fine == self.fine:
            # P and S alone move on the feedback edge that presents them
            changed_at = max(changed_at, self.last_fb_rise)
        self.p = p
        self.s = s

        if band != self.band or fine != self.fine or rescaled:
            old = self.frequency
            self.band = band
            self.fine = fine
            self._update_frequency()
            if self.running and self.to_rise is not None and not self.dither_ps:
                self.to_rise -= (self.frequency - old) * (t - changed_at)
        if self.fb_log and self.fb_log[-1][4] is None:
            self.fb_log[-1][4] = band
            self.fb_log[-1][5] = fine

        if dco_en != self.dco_en:
            self.dco_en = dco_en
            if dco_en:
                start = self.last_ref_rise + START_DELAY_PS
                if start < t:
                    self.running = True
                    self.t_start = start
                    self.t_phase = start
                    self._advance(t)
                else:
                    self.start_at = start
            else:
                if self.running and self.to_rise is not None:
                    self.to_rise += self.frequency * (t - self.last_ref_rise)
                self.running = False
                self.start_at = None

        if div_rst != self.div_rst:
            self.div_rst = div_rst
            if div_rst:
                self.to_rise = None
                self.fb_high = False
            else:
                # The divider restarts at the present P and S, so its first edge
                # is no change of modulus, whatever the last edge before the hold had
                self.modulus = self.previous_modulus = 2 * self.p + self.s
                self.to_rise = float(2 * self.p + self.s)
                if self.running:
                    self.to_rise -= self.frequency * (t - max(self.last_ref_rise, self.t_start))

    async def run(self):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.fb_clk.value = 0
        dut.early.value = 0
        dut.bus_write.value = 0
        dut.bus_read.value = 0
        dut.bus_addr.value = 0
        dut.bus_wdata.value = 0

        while True:
            # Next event: DCO start, feedback edge or reference edge, in that order on a tie
            t_ref = self.ref_fall if self.ref_high else self.ref_rise
            t_fb = self._next_rise_time() if (not self.div_rst or self.dither_ps) else None
            t, kind = float(t_ref), "ref"
            if t_fb is not None and t_fb <= t:
                t, kind = t_fb, "fb"
            if self.start_at is not None and self.start_at <= t:
                t, kind = self.start_at, "start"

            # A feedback pulse ends on the next event, or halfway to a second edge
            if self.fb_pin and kind == "fb":
                t_low = 0.5 * (self.fb_pin_time + t)
                if int(round(t_low)) > self.fb_pin_time:
                    t, kind = t_low, "fb_low"

            # Edges land on whole picoseconds, the phase stays exact. A feedback
            # edge within half a picosecond of a reference edge is kept on its own
            # side of it, because on the same picosecond the RTL would take it as
            # the earlier of the two, whatever the exact times say.
            drive_at = int(round(t))
            if kind == "fb":
                for edge in (self.last_ref_edge, t_ref):
                    if edge is not None and drive_at == int(round(edge)) and t != edge:
                        drive_at += 1 if t > edge else -1
            drive_at = max(drive_at, self.now)
            if drive_at > self.now:
                await Timer(drive_at - self.now, unit="ps")
                self.now = drive_at
            if self.fb_pin and self.now > self.fb_pin_time:
                dut.fb_clk.value = 0
                self.fb_pin = False

            self._advance(t)
            if kind == "ref":
                if self.ref_high:
                    self._ref_fall(t)
                else:
                    self._ref_rise(t)
            elif kind == "fb":
                # The switch's load edge moves the codes, and a new modulus too,
                # so they are read at once, before the next edge is planned
                loading = int(self.switch_armed.value)
                if self._fb_rise(t) and (loading or self.modulus != self.previous_modulus):
                    await Timer(1, unit="ps")
                    self.now += 1
                    self._advance(self.now)
                    self._read_outputs(self.now, t)
                self.previous_modulus = self.modulus
            elif kind == "start":
                self.running = True
                self.start_at = None
                self.t_start = t
                self.t_phase = t
