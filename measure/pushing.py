"""DCO pushing from the supply pin, from the cycle frequency of the running ring."""

import numpy as np

from .edges import _waveform, crossings
from .errors import MeasurementError

TRANSFER_LIMIT = 0.1
TONE_LIMIT = 1 / 3
MIN_WINDOW_CYCLES = 2
MIN_TONE_CYCLES = 16


def cycle_frequency(times, wave, threshold):
    """Mid-time and frequency of every cycle between consecutive rising crossings."""
    edges = crossings(times, wave, threshold, "rise", min_count=2)
    lengths = np.diff(edges)
    return (edges[:-1] + edges[1:]) / 2, 1 / lengths


def cycle_average_gain(frequency, oscillation):
    """Gain of the one-cycle average that every cycle-frequency sample is.

    A sample is the mean instantaneous frequency over its own cycle, centred on
    its mid-time, so a modulation at `frequency` reads sinc(frequency / oscillation)
    of its size and keeps its phase.
    """
    return np.sinc(np.asarray(frequency, dtype=float) / oscillation)


def _series(times, frequencies):
    times, frequencies = _waveform(times, frequencies)
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasurementError("cycle frequencies must be finite and positive")
    return times, frequencies


def _window(times, window, what):
    start, stop = window
    if not start < stop:
        raise MeasurementError(f"{what} window {start:g} to {stop:g} s is empty")
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < MIN_WINDOW_CYCLES:
        raise MeasurementError(
            f"{np.count_nonzero(inside)} cycles in the {what} window, "
            f"need at least {MIN_WINDOW_CYCLES}")
    return inside


def mean_frequency(times, frequencies, window, what="averaging"):
    """Cycles per second over the cycles whose mid-times lie in window.

    This is the cycle count over the time they span, not the plain mean of the
    samples, so a window reads what a counter would.
    """
    times, frequencies = _series(times, frequencies)
    inside = _window(times, window, what)
    return float(np.count_nonzero(inside) / np.sum(1 / frequencies[inside]))


def _check_step(step_time, step_volts, before, after):
    if step_volts == 0 or not np.isfinite(step_volts):
        raise MeasurementError(f"supply step must be finite and non-zero, not {step_volts!r}")
    if before[1] > step_time or after[0] < step_time:
        raise MeasurementError(
            f"settled windows must lie either side of the step at {step_time * 1e9:.3f} ns")


def step_response(times, frequencies, *, step_time, step_volts, before, after):
    """Pushing in %/V from the settled frequency on each side of a supply step.

    before and after are (start, stop) windows in seconds, and step_volts is the
    signed size of the step at the pin.
    """
    _check_step(step_time, step_volts, before, after)
    initial = mean_frequency(times, frequencies, before, "before")
    final = mean_frequency(times, frequencies, after, "after")
    return (final - initial) / initial / step_volts * 100


def step_transfer(times, frequencies, analysis, *, step_time, step_volts, before, after,
                  edge=0.0):
    """Pushing magnitude in %/V at each analysis frequency, from a step response.

    The differences of consecutive cycle frequencies are the derivative of the
    step response, and their transform, divided by the step's own transform,
    gives the transfer. The sum runs from the start of the before window to the
    end of the after window, so the response must have settled by then. At zero
    frequency it is the step_response figure.

    edge is the whole time of the step's linear ramp at the pin (the rise time
    of a PULSE or PWL source).
    """
    times, frequencies = _series(times, frequencies)
    _check_step(step_time, step_volts, before, after)
    if edge < 0:
        raise MeasurementError(f"step edge must not be negative, not {edge!r}")
    analysis = np.atleast_1d(np.asarray(analysis, dtype=float))

    # baseline, and cycles in both windows
    initial = mean_frequency(times, frequencies, before, "before")
    mean_frequency(times, frequencies, after, "after")
    if np.any(analysis <= 0) or np.any(analysis > TRANSFER_LIMIT * initial):
        raise MeasurementError(
            f"analysis frequencies must lie above zero and up to "
            f"{TRANSFER_LIMIT * initial / 1e6:.1f} MHz ({TRANSFER_LIMIT:g} of the DCO)")

    # response from the baseline on
    span = (times >= before[0]) & (times <= after[1])
    t = times[span]
    rise = np.diff(frequencies[span])
    boundaries = (t[:-1] + t[1:]) / 2

    # transform of the derivative
    spectrum = np.exp(-2j * np.pi * np.outer(analysis, boundaries)) @ rise

    # The difference is a derivative only to within a second sinc(f / f_osc), on
    # top of the cycle average. Both are divided out, which is exact for a rail
    # whose response above half the DCO frequency is small. A rail that passes
    # the step's edge straight through folds back and reads high, by 1.7% at a
    # tenth of the DCO for a 100 ps edge at 4 GHz and by up to 1/sinc^2 (3.4%)
    # for an ideal step.
    gain = cycle_average_gain(analysis, initial) ** 2 * np.abs(np.sinc(analysis * edge))
    return np.abs(spectrum) / gain / initial / abs(step_volts) * 100


def tone_pushing(times, frequencies, tone, amplitude, *, start, stop):
    """Pushing in %/V at a supply tone of the given peak amplitude at the pin.

    A sinusoid at the tone frequency, with an offset and a slope for the slow
    drift, is fitted to the cycles of the whole tone periods from start that fit
    before stop.
    """
    times, frequencies = _series(times, frequencies)
    if not tone > 0 or amplitude == 0 or not np.isfinite(amplitude):
        raise MeasurementError("the tone needs a positive frequency and a non-zero amplitude")
    whole = np.floor((stop - start) * tone + 1e-9)
    if whole < 1:
        raise MeasurementError(
            f"{(stop - start) * 1e9:.3f} ns holds no whole period of {tone / 1e6:g} MHz")
    end = start + whole / tone

    # samples over whole periods
    inside = (times >= start) & (times < end)
    count = np.count_nonzero(inside)
    if count < MIN_TONE_CYCLES:
        raise MeasurementError(f"{count} cycles over the tone, need at least {MIN_TONE_CYCLES}")
    t = times[inside]
    f = frequencies[inside]
    oscillation = count / np.sum(1 / f)
    if tone > TONE_LIMIT * oscillation:
        raise MeasurementError(
            f"a {tone / 1e6:g} MHz tone is above a third of the DCO at "
            f"{oscillation / 1e9:.3f} GHz, too few cycles a period for the fit")

    # least-squares fit
    angle = 2 * np.pi * tone * (t - start)
    basis = np.column_stack([np.ones_like(t), (t - t.mean()) / (end - start),
                             np.cos(angle), np.sin(angle)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, f, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("the cycles do not resolve the tone")
    swing = np.hypot(coefficients[2], coefficients[3]) / cycle_average_gain(tone, oscillation)
    return float(swing / oscillation / abs(amplitude) * 100)
