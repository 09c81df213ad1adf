"""The loop, one reference cycle a step, on many independent lanes at once.

Each lane is one loop: its DCO phase since the last feedback edge, the filter's
integral path and the modulator's residue, its gear and its divider modulus.
Codes are integers in 2^-16 fine LSB, exactly as the RTL holds them.
"""

from dataclasses import dataclass

import numpy as np

from .feedback import high_share

T_REF = 4e-9
FRACTION = 1 << 16
CODE_MAX = (1 << 24) - 1

# (beta, alpha) in fine LSB of the wide acquisition gear and of gears 1 and 2
GEAR0 = (32.0, 2.0)
RELOCK_GEARS = ((4.0, 1 / 16), (1.0, 1 / 256))
TRACKING = 3

# one-sided decisions in a row that step the filter up a gear, the first
# updates of a gear entered by an advance whose reversals do not arm it, and
# the run that steps up a gear not yet armed
STEP_UP = 16
ARM_DELAY = 2
STEP_UP_LONG = 64
STEP_UP_LONG_GEAR1 = 128        # gear 1's pull-in after gear 0 runs longer
NEVER = 1 << 30                 # a run length never reached


@dataclass
class Gains:
    """Filter settings in fine LSB: the tracking gear, alpha = beta^2 / 256 by
    default, gear 0 and the step-up's run length.

    The default beta of 1/4 gave the lowest random jitter with the tracking
    bandwidth under 25 MHz at every corner in the model's gain sweep.
    """
    beta: float = 0.25
    alpha: float = None
    gear0: tuple = GEAR0
    step_up: int = STEP_UP
    # In a gear entered by an advance, a reversal arms the step-up only from
    # the gear's update arm_delay + 1 on, and a run of step_up_long one-sided
    # decisions steps up unarmed (0 for never).
    arm_delay: int = ARM_DELAY
    step_up_long: int = STEP_UP_LONG
    step_up_long_gear1: int = STEP_UP_LONG_GEAR1

    def __post_init__(self):
        if self.alpha is None:
            self.alpha = self.beta ** 2 / 256

    def units(self):
        """beta and alpha of all four gears in 2^-16 LSB."""
        gears = [tuple(self.gear0), *RELOCK_GEARS, (self.beta, self.alpha)]
        table = np.array([[b * FRACTION, a * FRACTION] for b, a in gears])
        if not np.allclose(table, np.round(table)):
            raise ValueError(f"gains {gears} are not whole multiples of 2^-16 LSB")
        return table.round().astype(np.int64)


@dataclass
class Noise:
    """Noise sources; zero turns a source off."""
    white_fm: float = 0.0          # S_y one-sided, 1/Hz, or one a lane
    flicker_fm: float = 0.0        # S_y = flicker_fm / f
    detector_s: float = 0.0        # rms, s
    seed: int = 1

    @classmethod
    def of(cls, params, seed=1):
        """The corner's own noise."""
        return cls(params.white_fm, params.flicker_fm, params.detector_noise_s, seed)


def flicker_sequence(rng, lanes, cycles, coefficient, period=T_REF):
    """Mean fractional frequency over each reference cycle, S_y(f) = coefficient / f.

    Shaped in the frequency domain over the whole run, so the lowest frequency
    present is 1 / (cycles * period).
    """
    size = 1 << int(np.ceil(np.log2(max(cycles, 2))))
    frequencies = np.fft.rfftfreq(size, period)
    scale = np.zeros_like(frequencies)
    scale[1:] = np.sqrt(coefficient / frequencies[1:] * size / (2 * period))
    spectrum = scale * (rng.standard_normal((lanes, scale.size))
                        + 1j * rng.standard_normal((lanes, scale.size))) / np.sqrt(2)
    return np.fft.irfft(spectrum, size, axis=-1)[:, :cycles]


def saturate(code):
    return np.minimum(np.maximum(code, 0), CODE_MAX)


class Lanes:
    """State of every lane and one reference cycle of the loop.

    oscillator(band, lane_index) returns the DCO period (s) at every fine code
    0..255 of the given bands, one row for each selected lane.
    """

    def __init__(self, oscillator, modulus, band, integral, gear, gains, noise, cycles,
                 detector_offset_s=0.0, phase_error_s=0.0, reference_shift_s=None):
        self.oscillator = oscillator
        sizes = [np.size(item) for item in (modulus, band, integral, gear, phase_error_s,
                                            noise.white_fm, noise.flicker_fm, noise.detector_s)]
        if not isinstance(gains, Gains):
            sizes.append(len(gains))
        if reference_shift_s is not None:
            sizes.append(np.shape(reference_shift_s)[0] if np.ndim(reference_shift_s) == 2 else 1)
        self.lanes = max(sizes)
        shape = (self.lanes,)
        self.modulus = np.broadcast_to(np.asarray(modulus, dtype=np.int64), shape).copy()
        self.band = np.broadcast_to(np.asarray(band, dtype=np.int64), shape).copy()
        self.integral = saturate(np.broadcast_to(np.asarray(integral, dtype=np.int64),
                                                 shape).copy())
        self.gear = np.broadcast_to(np.asarray(gear, dtype=np.int64), shape).copy()
        # one gain table, or one a lane
        if isinstance(gains, Gains):
            self.gains = np.broadcast_to(gains.units(), (self.lanes, 4, 2))
            self.run_limit = np.full(shape, gains.step_up, dtype=np.int64)
            self.arm_delay = np.full(shape, gains.arm_delay, dtype=np.int64)
            self.run_long = np.full(shape, gains.step_up_long or NEVER, dtype=np.int64)
            self.run_long_gear1 = np.full(shape, gains.step_up_long_gear1 or NEVER,
                                          dtype=np.int64)
        else:
            self.gains = np.stack([item.units() for item in gains])
            self.run_limit = np.array([item.step_up for item in gains], dtype=np.int64)
            self.arm_delay = np.array([item.arm_delay for item in gains], dtype=np.int64)
            self.run_long = np.array([item.step_up_long or NEVER for item in gains],
                                     dtype=np.int64)
            self.run_long_gear1 = np.array([item.step_up_long_gear1 or NEVER for item in gains],
                                           dtype=np.int64)
        self.residue = np.zeros(shape, dtype=np.int64)
        self.fine = np.clip(self.integral >> 16, 0, 255)
        self.decision = np.zeros(shape, dtype=bool)     # early, registered for the next edge
        self.has_decision = np.zeros(shape, dtype=bool)
        self.detector_offset = detector_offset_s
        self.everyone = np.arange(self.lanes)

        # Noise is drawn up front, so a lane's noise does not depend on the
        # others. Each coefficient may be one value or one a lane.
        self.rng = np.random.default_rng(noise.seed)
        self.cycles = cycles
        detector = np.broadcast_to(np.asarray(noise.detector_s, dtype=float), shape)
        white = np.broadcast_to(np.asarray(noise.white_fm, dtype=float), shape)
        flicker = np.broadcast_to(np.asarray(noise.flicker_fm, dtype=float), shape)
        self.detector_noise = (detector[:, None] * self.rng.standard_normal((self.lanes, cycles))
                               if detector.any() else None)
        self.white = (np.sqrt(white / 2 * T_REF)[:, None]
                      * self.rng.standard_normal((self.lanes, cycles)) if white.any() else None)
        self.flicker = (np.sqrt(flicker)[:, None]
                        * flicker_sequence(self.rng, self.lanes, cycles, 1.0)
                        if flicker.any() else None)
        self.shift = (np.zeros((self.lanes, cycles + 1)) if reference_shift_s is None
                      else np.broadcast_to(reference_shift_s, (self.lanes, cycles + 1)))
        # fractional frequency from outside the DCO (supply noise), lanes by cycles
        self.modulation = None

        # period of every fine code in each lane's present band
        self.table = np.empty((self.lanes, 256))
        self.refresh(self.everyone)

        # Phase: DCO cycles since the last feedback edge. A lane starting with
        # feedback late by e has that edge e / T ahead of it.
        period = self.period()
        error = np.broadcast_to(np.asarray(phase_error_s, dtype=float), shape)
        self.phase = np.where(error >= 0, self.modulus - error / period, -error / period)
        self.phase = np.mod(self.phase, self.modulus)
        self.edges = np.zeros(shape, dtype=np.int64)    # feedback edges so far
        self.k = 0

    def refresh(self, lanes):
        lanes = np.asarray(lanes)
        if lanes.size:
            self.table[lanes] = self.oscillator(self.band[lanes], lanes)

    def period(self, lanes=None):
        if lanes is None:
            return self.table[self.everyone, self.fine]
        return self.table[lanes, self.fine[lanes]]

    def phase_error(self):
        """t_fb - t_ref at this reference edge, as the detector sees it.

        The detector samples fb's level, so it takes the last feedback edge as
        early while fb is still high, at most t_high before the reference edge,
        and the next one as late from then on.
        """
        high = high_share(self.modulus) * self.modulus
        cycles = np.where(self.phase <= high, -self.phase, self.modulus - self.phase)
        return cycles * self.period()

    def decide(self, error):
        if self.detector_noise is not None:
            error = error + self.detector_noise[:, self.k]
        return error < self.detector_offset

    def filter(self, active):
        """Filter and modulator on this edge for the active lanes, from last edge's decision."""
        gains = self.gains[self.everyone, self.gear]
        sign = 1 - 2 * self.decision.astype(np.int64)
        use = active & self.has_decision
        code = saturate(self.integral + sign * gains[:, 0])
        integral = saturate(self.integral + sign * gains[:, 1])
        if not use.all():
            code = np.where(use, code, self.integral)
            integral = np.where(use, integral, self.integral)
        self.integral = integral
        total = self.residue + (code & 0xFFFF)
        fine = np.minimum((code >> 16) + (total >> 16), 255)
        if active.all():
            self.residue = total & 0xFFFF
            self.fine = fine
        else:
            self.residue = np.where(active, total & 0xFFFF, self.residue)
            self.fine = np.where(active, fine, self.fine)
        return code

    def advance(self, switch=None):
        """Run the DCO to the next reference edge.

        switch, if given, is (lanes, modulus, band, fine) or (lanes, modulus, band,
        fine, skip): at those lanes' next feedback edge in this cycle, or the one
        skip edges after it, the divider takes the new modulus and the DCO the new
        codes, on the same edge. Returns a mask of lanes that switched.
        """
        interval = T_REF + self.shift[:, self.k + 1] - self.shift[:, self.k]
        period = self.period()
        if self.white is not None:
            interval = interval + self.white[:, self.k]
        cycles = interval / period
        if self.flicker is not None:
            cycles = cycles * (1 + self.flicker[:, self.k])
        if self.modulation is not None:
            cycles = cycles * (1 + self.modulation[:, self.k])
        switched = np.zeros(self.lanes, dtype=bool)
        self.switch_fraction = np.zeros(self.lanes)

        if switch is not None:
            lanes, modulus, band, fine, *rest = switch
            lanes = np.asarray(lanes)
            # feedback edges that pass before the switching one
            skip = np.asarray(rest[0]) if rest else np.zeros(lanes.size, dtype=np.int64)
            to_edge = self.modulus[lanes] * (1 + skip) - self.phase[lanes]
            hits = to_edge <= cycles[lanes]
            skip = skip[hits]
            lanes = lanes[hits]
            if lanes.size:
                fraction_left = 1 - to_edge[hits] / cycles[lanes]
                self.switch_fraction[lanes] = 1 - fraction_left
                old_period = self.period(lanes)
                self.modulus[lanes] = np.asarray(modulus)[hits] if np.ndim(modulus) else modulus
                self.band[lanes] = np.asarray(band)[hits] if np.ndim(band) else band
                self.fine[lanes] = np.asarray(fine)[hits] if np.ndim(fine) else fine
                self.refresh(lanes)
                self.edges[lanes] += 1 + skip
                new_period = self.period(lanes)
                self.phase[lanes] = 0.0
                cycles[lanes] = fraction_left * cycles[lanes] * old_period / new_period
                switched[lanes] = True

        self.phase = self.phase + cycles
        wraps = np.floor(self.phase / self.modulus).astype(np.int64)
        self.edges += wraps
        self.phase -= wraps * self.modulus
        self.k += 1
        return switched


def preset_run(period_of_code, detector_offset_s, band, i_start, start_gear, gear_lengths,
               tracking_beta, tracking_alpha, initial_error_s, cycles, n=16, seed=1,
               noise=None, decision=None):
    """Phase error at each reference edge (s) of the preset-mode run of the loop bench.

    period_of_code(fine) gives the DCO period at the preset band for a fine code.
    The loop starts at the first decision with initial_error_s, I at i_start (LSB)
    and the modulator emptied, in start_gear; gear g lasts gear_lengths[g -
    start_gear] reference cycles before the next one, as in preset mode, where
    the gears do not wait for the lock detector. Noiseless unless noise is given.
    With decision (True for early) the first edge's update applies it, as when
    the detector had decided on the edge before.
    """
    gains = Gains(tracking_beta, tracking_alpha)
    periods = np.asarray(period_of_code(np.arange(256.0)), dtype=float)
    oscillator = lambda band_code, lanes: np.broadcast_to(periods, (np.size(lanes), 256))
    integral = int(round(i_start * FRACTION))
    loop = Lanes(oscillator, n, band, integral, start_gear, gains, noise or Noise(seed=seed),
                 cycles, detector_offset_s, initial_error_s)
    if decision is not None:
        loop.decision[:] = decision
        loop.has_decision[:] = True

    # gear schedule
    changes = np.cumsum(gear_lengths)
    errors = np.empty(cycles)
    everyone = np.ones(1, dtype=bool)
    for k in range(cycles):
        error = loop.phase_error()
        errors[k] = error[0]
        loop.filter(everyone)
        gear = start_gear + int(np.searchsorted(changes, k, side="right"))
        loop.gear[:] = min(gear, TRACKING)
        loop.decision = loop.decide(error)
        loop.has_decision[:] = True
        loop.advance()
    return errors
