"""Lock, phase error, limit-cycle jitter and power of the closed loop."""

from dataclasses import dataclass

import numpy as np

from .edges import _edges, _waveform, peak_to_peak, tie
from .errors import MeasurementError

PS = 1e-12


def phase_errors(ref_edges, fb_edges):
    """Nearest feedback edge minus each reference edge, in seconds.

    Positive means the feedback is late (DCO slow). A reference edge with no
    feedback edge within half a reference period gets NaN, so a missing edge
    leaves the pairing of the others intact.
    """
    ref = _edges(ref_edges, 2, "reference")
    fb = _edges(fb_edges, 1, "feedback")

    # pairing needs a steady reference
    intervals = np.diff(ref)
    period = np.median(intervals)
    if np.any(np.abs(intervals - period) > 0.25 * period):
        raise MeasurementError("reference period varies by more than 25%, edges cannot be paired")

    # nearest feedback edge
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    late = fb[after] - ref
    early = fb[before] - ref
    pick_early = np.abs(early) < np.abs(late)
    errors = np.where(pick_early, early, late)
    partner = np.where(pick_early, before, after)

    # half-cycle limit
    valid = np.abs(errors) < period / 2
    if not np.any(valid):
        raise MeasurementError("no feedback edge lies within half a cycle of any reference edge")
    if np.unique(partner[valid]).size != np.count_nonzero(valid):
        raise MeasurementError("one feedback edge pairs with two reference edges")
    return np.where(valid, errors, np.nan)


def cycle_counts(ref_edges, dco_edges, offset=0.0):
    """DCO rising edges in each reference cycle [ref_k + offset, ref_k+1 + offset)."""
    ref = _edges(ref_edges, 2, "reference") + offset
    dco = _edges(dco_edges, 0, "DCO")
    return np.diff(np.searchsorted(dco, ref, side="left"))


def reversals(decisions):
    """Sign changes in a sequence of decisions, given as +1/-1 or 1/0."""
    values = np.asarray(decisions, dtype=float).ravel()
    if values.size and np.any(values < 0):
        if not np.all(np.isin(values, (-1, 1))):
            raise MeasurementError("decisions must be all +1/-1 or all 1/0")
    elif not np.all(np.isin(values, (0, 1))):
        raise MeasurementError("decisions must be all +1/-1 or all 1/0")
    signs = values > 0
    return int(np.count_nonzero(signs[1:] != signs[:-1]))


@dataclass
class LockReport:
    locked: int
    static_phase_error_ps: float
    static_phase_error_abs_ps: float
    worst_phase_error_ps: float
    dj_pp_ps: float
    reversals_before_window: int | None
    window_start: float
    window_end: float
    count_offset_ps: float
    phase_errors_ps: np.ndarray
    cycle_counts: np.ndarray
    spine_tie_ps: np.ndarray


def _count_offset(dco, start, stop, dco_period):
    """Shift, in (-dco_period, 0], that puts count boundaries midway between DCO edges."""
    inside = dco[(dco >= start) & (dco < stop)]
    if inside.size == 0:
        return 0.0
    angle = np.angle(np.mean(np.exp(2j * np.pi * (inside - start) / dco_period)))
    centre = angle / (2 * np.pi) * dco_period
    return (centre + dco_period / 2) % dco_period - dco_period


def lock_report(ref_edges, fb_edges, spine_edges, dco_edges, n_ratio, *, t_stop,
                window=16, tolerance_ps=10.0, decisions=None, settle_from=None,
                min_reversals=2):
    """Lock figures over the last `window` reference cycles that end by t_stop.

    t_stop is the stop time the bench asked for. A run whose reference edges end
    a cycle or more before it was cut short and raises.

    The DCO cycles of each reference cycle are counted between boundaries moved
    back to fall midway between DCO edges. In lock a DCO edge can sit right on a
    reference edge, and plain boundaries would then read 15 and 17 in turn.

    decisions holds one sampled detector decision per reference edge. Reversals
    are counted from settle_from (seconds) to the window start, and a loop with
    fewer than min_reversals is not locked. Pass min_reversals=0 to skip that
    check when no decisions were recorded.
    """
    ref = _edges(ref_edges, window + 1, "reference")
    if n_ratio < 1 or window < 1:
        raise MeasurementError("n_ratio and window must be positive")
    ref_period = np.median(np.diff(ref))

    # window against the requested stop
    last = np.searchsorted(ref, t_stop, side="right") - 1
    if last < 0 or ref[last] <= t_stop - ref_period:
        end = ref[last] if last >= 0 else ref[0]
        raise MeasurementError(
            f"reference edges end at {end * 1e9:.3f} ns, a cycle or more before the "
            f"stop time {t_stop * 1e9:.3f} ns; the run was cut short")
    first = last - window
    if first < 0:
        raise MeasurementError(f"only {last} reference cycles before the stop time, need {window}")
    window_ref = ref[first:last + 1]
    start, end = window_ref[0], window_ref[-1]

    # phase error
    errors = phase_errors(ref[:last + 1], fb_edges)[first:last]
    if np.all(np.isnan(errors)):
        raise MeasurementError("no feedback edge pairs with a reference edge in the window")
    errors_ps = errors / PS
    finite = errors_ps[np.isfinite(errors_ps)]
    static = float(np.mean(finite))
    worst = float(finite[np.argmax(np.abs(finite))])

    # DCO cycles per reference cycle
    dco = _edges(dco_edges, 0, "DCO")
    dco_period = np.mean(np.diff(window_ref)) / n_ratio
    offset = _count_offset(dco, start, end, dco_period)
    counts = cycle_counts(window_ref, dco, offset)

    # spine jitter
    spine = _edges(spine_edges, 0, "spine")
    spine = spine[(spine >= start) & (spine < end)]
    if spine.size < 2:
        raise MeasurementError(f"{spine.size} spine edges in the window, need at least 2")
    spine_tie = tie(spine, dco_period) / PS
    dj = peak_to_peak(spine_tie)

    # decision reversals
    if decisions is None:
        if min_reversals > 0:
            raise MeasurementError("decisions are needed to check reversals before the window")
        turns = None
    else:
        decisions = np.asarray(decisions, dtype=float)
        if decisions.size != np.asarray(ref_edges).size:
            raise MeasurementError(
                f"{decisions.size} decisions for {np.asarray(ref_edges).size} reference edges")
        begin = 0 if settle_from is None else int(np.searchsorted(ref, settle_from, side="left"))
        if begin > first:
            raise MeasurementError("settle_from lies inside or after the window")
        turns = reversals(decisions[begin:first])

    # verdict
    locked = (np.all(counts == n_ratio)
              and np.all(np.isfinite(errors_ps))
              and np.all(np.abs(errors_ps) <= tolerance_ps + 1e-9)
              and (turns is None or turns >= min_reversals))

    return LockReport(
        locked=int(locked),
        static_phase_error_ps=static,
        static_phase_error_abs_ps=abs(static),
        worst_phase_error_ps=worst,
        dj_pp_ps=dj,
        reversals_before_window=turns,
        window_start=float(start),
        window_end=float(end),
        count_offset_ps=float(offset / PS),
        phase_errors_ps=errors_ps,
        cycle_counts=counts,
        spine_tie_ps=spine_tie,
    )


def mean_power_mw(time, current, vdd, t_start, t_stop):
    """Mean of vdd * |current| over [t_start, t_stop], in mW."""
    time, current = _waveform(time, current)
    if not t_start < t_stop:
        raise MeasurementError(f"power interval {t_start:g} to {t_stop:g} s is empty")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasurementError(
            f"power interval {t_start:g} to {t_stop:g} s is outside the data "
            f"({time[0]:g} to {time[-1]:g} s)")

    # interval with interpolated ends
    inside = (time > t_start) & (time < t_stop)
    t = np.concatenate(([t_start], time[inside], [t_stop]))
    i = np.concatenate(([np.interp(t_start, time, current)], current[inside],
                        [np.interp(t_stop, time, current)]))

    power = vdd * np.abs(i)
    energy = np.sum((power[1:] + power[:-1]) / 2 * np.diff(t))
    return float(energy / (t_stop - t_start) * 1e3)


def running_mean(values, length):
    """Means of every run of `length` consecutive values."""
    data = np.asarray(values, dtype=float).ravel()
    if data.size < length:
        raise MeasurementError(f"{data.size} values are fewer than one run of {length}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError("a phase error is missing or not finite")
    sums = np.cumsum(np.concatenate([[0.0], data]))
    return (sums[length:] - sums[:-length]) / length


def model_agreement_pct(measured, modelled, initial_error, length=8):
    """Largest gap between the running means of two phase-error records.

    Both records start at the same reference edge. The gap is a share of the
    initial error, in percent, and is taken over the cycles that both cover.
    """
    if initial_error == 0 or not np.isfinite(initial_error):
        raise MeasurementError("the initial phase error must be finite and non-zero")
    measured = np.asarray(measured, dtype=float).ravel()
    modelled = np.asarray(modelled, dtype=float).ravel()
    cycles = min(measured.size, modelled.size)
    if cycles < 2 * length:
        raise MeasurementError(f"only {cycles} common cycles, fewer than {2 * length}")
    gap = running_mean(measured[:cycles], length) - running_mean(modelled[:cycles], length)
    return float(np.max(np.abs(gap)) / abs(initial_error) * 100)
