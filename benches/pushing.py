#!/usr/bin/env python3
"""DCO pushing from the vdd pin, with the ring running behind its regulator."""

import argparse
import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import rail  # noqa: E402
import spicerun  # noqa: E402
import dco as dco_bench  # noqa: E402
from block_runs import dco_band_bits, parallel  # noqa: E402
from measure import MeasurementError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.pushing import (TRANSFER_LIMIT, mean_frequency, step_response,  # noqa: E402
                             step_transfer, tone_pushing)
from measure.rawfile import read_raw, require  # noqa: E402

TARGET = 4.0e9
FINE_BITS = 8
FINE_TOP = (1 << FINE_BITS) - 1
FINE_MID = 1 << (FINE_BITS - 1)
WORKERS = 2

# start of every ideal-rail run
T_RAMP = 0.2e-9
T_ENABLE = 0.3e-9
T_LEAD = 0.7e-9
CODE_EDGE = 20e-12
START_STEP = 4e-12              # longer steps through the ring's start fail
STEPS_PER_CYCLE = 50
LONGEST_STEP = 12e-12

# ideal-rail segments
SEARCH_CYCLES = 6
SEGMENT_CYCLES = 8
SKIPPED_CYCLES = 2              # after a rail or pin step, before timing
RAIL_DELTA = 5e-3               # rail moved either way for the ring's own pushing
PIN_DELTA = 20e-3               # pin moved with the rail held, for what bypasses the rail

# run behind the regulator
STEP_VOLTS = 10e-3
STEP_EDGE = 100e-12
T_QUIET = 4e-9                  # from the snapshot to the first timed cycle
T_STEP = 10e-9
T_AFTER = 40e-9                 # step to the first tone
SETTLED_WINDOW = 20e-9          # last part before the first tone, for the step's DC value
TONE_VOLTS = 10e-3
TONE_LEAD = 10e-9

# Tones after the step, each over whole periods. Fine 0 takes the slow tone,
# fine 255 the two fast ones, so both runs cost about the same.
TONES = {0: [(10e6, 1)], FINE_TOP: [(100e6, 3), (1e9, 10)]}

# band from 10 kHz to 1 GHz, and where the step takes over from the .ac
BAND = (1e4, 1e9)
SPLIT = 5e6
OVERLAP = (2e6, 20e6)
AC_POINTS = 20                  # a decade

# nodes of the ideal-rail runs that sources drive, or that the regulated run lacks
SOURCE_NODES = {"vdd", "rail", "pace", "en_src"}


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    run_dir: Path
    vdd: float = 0.0
    band_bits: int = 0
    workers: list = field(default_factory=list)

    def __post_init__(self):
        self.vdd = spicerun.header_params(self.header)["vdd"]
        self.band_bits = dco_band_bits(self.netlist)
        self.workers = [spicerun.prepare(self.run_dir / f"worker{k}") for k in range(WORKERS)]


# decks

def code_lines(corner, band, fine):
    """Code inputs at the pin's level through 1k, as the logic on vdd drives them."""
    lines = []
    for name, bits, value in (("band", corner.band_bits, band), ("fine", FINE_BITS, fine)):
        for bit in range(bits):
            source = "vdd" if (value >> bit) & 1 else "0"
            lines.append(f"R{name}{bit} {source} {name}{bit} {{1k*rscale}}")
    return lines


def dco_lines(corner, pin):
    """The DCO on its pin with the dco bench's loads, their supply on vdd."""
    bands = " ".join(f"band{bit}" for bit in reversed(range(corner.band_bits)))
    fines = " ".join(f"fine{bit}" for bit in reversed(range(FINE_BITS)))
    loads = re.sub(r"\bvload\b", "vdd", dco_bench.LOADS)
    return [f"Xdco {pin} 0 en {bands} {fines} outp outn dco"] + loads.strip().splitlines()


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def step_points(start, segments, edge=STEP_EDGE):
    """PWL corners of a level that holds each (duration, level) in turn from start."""
    points = []
    time = start
    for duration, level in segments:
        if points and level != points[-1][1]:
            points.append((time + edge, level))
        elif not points:
            points.append((time, level))
        time += duration
        points.append((time, level))
    return points


def ideal_deck(corner, name, band, fine, rail_volts, segments, stop, step, save_all=False):
    """The DCO's pin on an ideal rail, everything else on the pin's own vdd.

    segments are (duration, rail, pin) from T_LEAD on.
    """
    rail_points = [(0.0, 0.0)] + step_points(T_LEAD, [(d, r) for d, r, _ in segments])
    rail_points.insert(1, (T_RAMP, rail_volts))
    pin_points = [(0.0, 0.0), (T_RAMP, corner.vdd)] + step_points(
        T_LEAD, [(d, p) for d, _, p in segments])
    lines = [f"DCO on an ideal rail ({name})", f".include {corner.header}",
             f".include {corner.netlist}", ".options method=trap rshunt=1e12",
             f"Vpin vdd 0 {pwl(pin_points)}", f"Vrail rail 0 {pwl(rail_points)}"]
    if step > START_STEP:
        lines += [f"Vpace pace 0 {pwl([(t, 0.0) for t in np.arange(0.0, T_LEAD, START_STEP)])}",
                  "Rpace pace 0 1k"]
    lines += [f"Ben en_src 0 v=v(vdd)*min(max((time-{T_ENABLE:.4g})/{CODE_EDGE:.4g},0),1)",
              "Ren en_src en {1k*rscale}"]
    lines += code_lines(corner, band, fine)
    lines += dco_lines(corner, "rail")
    saved = "" if save_all else " v(outp) i(vrail)"
    lines += [f".tran {step / 2:.4g} {stop:.6g} 0 {step:.4g} uic",
              ".control", "set filetype=binary", "run", f"write {name}.raw{saved}",
              "echo SIM_END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def supply_expression(vdd, tones):
    """The pin: vdd, the step, and tones gated off at a zero crossing."""
    terms = [f"{vdd:g}",
             f"{STEP_VOLTS:g}*min(max((time-{T_STEP:.6g})/{STEP_EDGE:.4g},0),1)"]
    for tone, onset, _, stop in tones:
        end = onset + np.ceil((stop - onset) * tone - 1e-9) / tone
        terms.append(f"{TONE_VOLTS:g}*sin({2 * np.pi * tone:.10g}*(time-{onset:.10g}))"
                     f"*(time>={onset:.10g})*(time<{end:.10g})")
    return " + ".join(terms)


def tone_plan(fine):
    """(tone, onset, fit start, fit stop) after the step, and the run's end.

    Each tone runs TONE_LEAD before its fit, which covers whole periods, and
    is gated off at a zero crossing before the next one starts.
    """
    plan = []
    onset = T_STEP + T_AFTER
    for tone, periods in TONES.get(fine, []):
        start = onset + TONE_LEAD
        stop = start + periods / tone
        plan.append((tone, onset, start, stop))
        onset += np.ceil((stop - onset) * tone - 1e-9) / tone
    return plan, (plan[-1][3] if plan else onset)


def regulated_deck(corner, name, band, fine, snapshot, supply_lines, rail_volts, stop, step):
    """The DCO behind its regulator, started from a snapshot of the running ring.

    The run starts from an operating point with every named node held at its
    initial condition, not with uic. With uic the devices' own inner nodes
    start at 0 V, and the jolt at the first step moved the reference by
    0.4 mV through the amplifier's gate capacitance and rang the rail for
    15 ns. Held this way, the rail settles within 4 ns and the ring's
    frequency stays within 1 ppm.
    """
    tones, _ = tone_plan(fine)
    lines = [f"DCO behind its regulator ({name})", f".include {corner.header}",
             f".include {corner.netlist}", ".options method=trap rshunt=1e12",
             f"Bsupply vdd 0 v={supply_expression(corner.vdd, tones)}",
             "Xsupply vdd 0 0 rail dco_supply",
             "Ben en_src 0 v=v(vdd)", "Ren en_src en {1k*rscale}"]
    lines += code_lines(corner, band, fine)
    lines += dco_lines(corner, "rail")
    lines += supply_lines
    lines.append(f".ic v(rail)={rail_volts:.6g}")
    lines += [f".ic v({node})={value:.6g}" for node, value in sorted(snapshot.items())
              if node not in SOURCE_NODES]
    lines += [f".tran {step / 2:.4g} {stop:.6g} 0 {step:.4g}",
              ".control", "set filetype=binary", "run",
              f"write {name}.raw v(outp) v(rail) v(vdd)", "echo SIM_END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def small_signal_deck(corner, current, conductance, rail_volts):
    """Regulator .ac and .noise with the running DCO as a noiseless linear load.

    The load is the ring's mean current and its slope against the rail, both
    measured on the running ring on an ideal rail.
    """
    return "\n".join([
        "Regulator transfer and noise with the running DCO's mean load",
        f".include {corner.header}", f".include {corner.netlist}",
        "Vsupply vdd 0 dc {vdd} ac 1",
        "Xsupply vdd 0 0 rail dco_supply",
        f"Bload rail 0 i={current:.6g}+{conductance:.6g}*(v(rail)-{rail_volts:.6g})",
        ".options sparse",
        ".control", "op", "let rail_op = v(rail)", "print rail_op",
        f"ac dec {AC_POINTS} {BAND[0] / 10:g} {2 * BAND[1]:g}", "wrdata ac_rail.txt v(rail)",
        "noise v(rail) vsupply dec 1 1e6 1e7", "setplot noise1",
        "let noise_1mhz = onoise_spectrum[0]", "let noise_10mhz = onoise_spectrum[1]",
        "print noise_1mhz noise_10mhz", "echo SIM_END", ".endc", ".end"]) + "\n"


# runs

def node_name(vector):
    name = vector.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def snapshot_nodes(data):
    """Every node voltage at the run's last point, the devices' own inner nodes left out."""
    nodes = {}
    for vector, values in data.items():
        name = node_name(vector)
        if name == "time" or name.startswith("i(") or "#" in name:
            continue
        nodes[name] = float(values[-1])
    if not any(name.startswith("xdco.") for name in nodes):
        raise MeasurementError("the snapshot holds no node of the DCO")
    return nodes


def run_deck(text, folder, name):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    spicerun.run(deck, folder)
    _, data = read_raw(Path(folder) / f"{name}.raw")
    return data


def rising_edges(time, values, level):
    """Rising crossings of level, each placed on the cubic through the four
    nearest points.

    At 50 points a cycle a straight line between two points scattered single
    periods by 9 ppm in a regulated run at typical, and the cubic by 3 ppm.
    """
    rough = crossings(time, values, level, "rise", min_count=2)
    index = np.searchsorted(time, rough) - 1
    edges = rough.copy()
    for k, i in enumerate(index):
        if i < 1 or i + 2 >= time.size:
            continue
        t = time[i - 1:i + 3] - time[i]
        v = values[i - 1:i + 3] - level
        roots = np.roots(np.polyfit(t, v, 3))
        roots = roots[np.abs(roots.imag) < 1e-9 * t[2]].real
        roots = roots[(roots >= 0) & (roots <= t[2])]
        if roots.size:
            edges[k] = time[i] + roots[np.argmin(np.abs(roots - (rough[k] - time[i])))]
    return edges


def ring_cycles(data, threshold, node="v(outp)"):
    """Mid-time and frequency of every cycle."""
    outp, = require(data, [node])
    edges = rising_edges(data["time"], outp, threshold)
    return (edges[:-1] + edges[1:]) / 2, 1 / np.diff(edges)


def cycle_current(data, window):
    """Mean current drawn from the ideal rail over whole cycles inside window."""
    current, = require(data, ["i(vrail)"])
    time = data["time"]
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("too few points to average the rail current")
    return float(-np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def whole_cycles(edges, start, stop):
    """First and last rising edge between start and stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasurementError(f"fewer than two cycles between {start:.4g} and {stop:.4g} s")
    return inside[0], inside[-1]


def step_size(period):
    return min(period / STEPS_PER_CYCLE, LONGEST_STEP)


def guess_period(corner, band):
    """A rough period for a band, used only to size the runs."""
    top = (1 << corner.band_bits) - 1
    return 1 / (6.0e9 * 0.25 ** (band / top))


def frequency_at(corner, folder, rail_volts, band, fine, period=None, tries=3):
    """Settled frequency of one setting on an ideal rail, from a few cycles.

    period sets the run's length and time step, a rough one from the band if
    not given. Trap integration moves the frequency with the step, so settings
    that are compared are run at one step.
    """
    period = period or guess_period(corner, band)
    for attempt in range(tries):
        settle = T_LEAD + 0.5e-9 + SKIPPED_CYCLES * period
        stop = settle + SEARCH_CYCLES * period
        step = step_size(period)
        name = f"search_b{band}_f{fine}"
        data = run_deck(ideal_deck(corner, name, band, fine, rail_volts,
                                   [(stop - T_LEAD, rail_volts, corner.vdd)], stop, step),
                        folder, name)
        try:
            times, frequencies = ring_cycles(data, rail_volts / 2)
            return mean_frequency(times, frequencies, (settle, stop), f"band {band} fine {fine}")
        except MeasurementError:
            if attempt == tries - 1:
                raise
            period *= 2


def bracket_search(low, high, period_at):
    """Adjacent codes whose periods straddle the target's, by interpolation.

    The period is close to linear in either code, since each adds capacitance
    to the ring. period_at(low) must lie on one side of 1/TARGET and
    period_at(high) on the other. A step that does not halve the bracket is
    followed by a plain bisection.
    """
    goal = 1 / TARGET
    side = period_at(low) < goal
    if (period_at(high) < goal) == side:
        raise MeasurementError(f"codes {low} and {high} run at {1 / period_at(low) / 1e9:.4f} "
                               f"and {1 / period_at(high) / 1e9:.4f} GHz, not either side "
                               f"of {TARGET / 1e9:g} GHz")
    halve = False
    while high - low > 1:
        if halve:
            middle = (low + high) // 2
        else:
            share = (goal - period_at(low)) / (period_at(high) - period_at(low))
            middle = int(min(max(round(low + share * (high - low)), low + 1), high - 1))
        width = high - low
        if (period_at(middle) < goal) == side:
            low = middle
        else:
            high = middle
        halve = not halve and 2 * (high - low) > width
    return low, high


def find_band(corner, folder, rail_volts, measured):
    """Band whose mid-code frequency lies nearest the target. Band 0 is the fastest."""
    top = (1 << corner.band_bits) - 1

    def period_at(band):
        if (band, FINE_MID) not in measured:
            measured[(band, FINE_MID)] = frequency_at(corner, folder, rail_volts, band, FINE_MID)
        return 1 / measured[(band, FINE_MID)]

    low, high = bracket_search(0, top, period_at)
    return min((low, high), key=lambda band: abs(measured[(band, FINE_MID)] - TARGET))


def find_fine(corner, folder, rail_volts, band, ends, measured, period):
    """Fine code nearest the target in a band, every run at one time step."""
    if not min(ends) <= TARGET <= max(ends):
        raise MeasurementError(f"band {band} spans {min(ends) / 1e9:.4f} to "
                               f"{max(ends) / 1e9:.4f} GHz, not the target")
    measured[(band, 0)], measured[(band, FINE_TOP)] = ends

    def period_at(fine):
        if (band, fine) not in measured:
            measured[(band, fine)] = frequency_at(corner, folder, rail_volts, band, fine,
                                                  period)
        return 1 / measured[(band, fine)]

    low, high = bracket_search(0, FINE_TOP, period_at)
    return min((low, high), key=lambda fine: abs(measured[(band, fine)] - TARGET))


def rail_response(corner, folder, rail_volts, band, fine, period):
    """The ring's own pushing from its rail, what reaches it past the rail, its mean
    current and the current's slope, and a snapshot of every node.

    One run holds the rail at its value, a few mV above and below it, then moves
    the pin with the rail held, and ends back at the start for the snapshot.
    """
    dwell = SEGMENT_CYCLES * period
    vdd = corner.vdd
    segments = [(0.5e-9 + dwell, rail_volts, vdd), (dwell, rail_volts + RAIL_DELTA, vdd),
                (dwell, rail_volts - RAIL_DELTA, vdd), (dwell, rail_volts, vdd + PIN_DELTA),
                (dwell, rail_volts, vdd)]
    stop = T_LEAD + sum(duration for duration, _, _ in segments)
    name = f"rail_b{band}_f{fine}"
    data = run_deck(ideal_deck(corner, name, band, fine, rail_volts, segments, stop,
                               step_size(period), save_all=True), folder, name)
    times, frequencies = ring_cycles(data, rail_volts / 2)
    edges = times - 0.5 / frequencies

    ends = T_LEAD + np.cumsum([duration for duration, _, _ in segments])
    starts = np.concatenate([[T_LEAD + 0.5e-9], ends[:-1]]) + SKIPPED_CYCLES * period
    readings = []
    for start, end in zip(starts, ends):
        # the last cycle must end before the next level's ramp starts
        end = end - 0.6 * period
        low, high = whole_cycles(edges, start, end)
        readings.append((mean_frequency(times, frequencies, (start, end), "segment"),
                         cycle_current(data, (low, high))))
    (base, current), (up, current_up), (down, current_down), (pin, _), (last, _) = readings
    settled = (base + last) / 2
    return {
        "frequency": settled,
        "rail": rail_volts,
        "rail_pushing": (up - down) / (2 * RAIL_DELTA) / settled * 100,
        "direct_pushing": (pin - settled) / PIN_DELTA / settled * 100,
        "current": current,
        "conductance": (current_up - current_down) / (2 * RAIL_DELTA),
        "drift_pct": (last - base) / settled * 100,
        "snapshot": snapshot_nodes(data),
    }


def small_signal(corner, folder, setting, response, rail_volts):
    """Pushing from the pin below a few MHz, and the rail's noise, from .ac and .noise."""
    name = f"ac_b{setting[0]}_f{setting[1]}"
    folder = Path(folder) / name
    spicerun.prepare(folder)
    deck = folder / "small_signal.sp"
    deck.write_text(small_signal_deck(corner, response["current"], response["conductance"],
                                      rail_volts))
    values = spicerun.printed_values(spicerun.run(deck, folder))
    data = np.loadtxt(folder / "ac_rail.txt", ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < 3:
        raise MeasurementError(f"{folder / 'ac_rail.txt'} is short or garbled")
    for key in ("noise_1mhz", "noise_10mhz", "rail_op"):
        if key not in values:
            raise MeasurementError(f"{deck} printed no {key}")
    transfer = data[:, 1] + 1j * data[:, 2]
    pushing = np.abs(response["rail_pushing"] * transfer + response["direct_pushing"])
    return {"frequency": data[:, 0], "transfer": transfer, "pushing": pushing,
            "noise_1mhz": values["noise_1mhz"], "noise_10mhz": values["noise_10mhz"],
            "rail_op": values["rail_op"]}


def regulated_run(corner, folder, setting, response, supply_nodes, rail_volts):
    """Step and tones at the pin with the ring running behind the regulator."""
    band, fine = setting
    tones, stop = tone_plan(fine)

    # The time grid must hold exactly 50 steps a cycle of the regulated ring.
    # The trap error of an edge follows its place on the grid, and with a
    # grid that crept round the cycle single periods scattered by 30 ppm or
    # wobbled by 3 ppm near 260 MHz, against a step response of about 100 ppm.
    # Locked to the grid, the edges keep their error and the periods lose it.
    shift = response["rail_pushing"] / 100 * (rail_volts - response["rail"])
    period = 1 / (response["frequency"] * (1 + shift))
    stop = max(stop, T_STEP + T_AFTER) + 2 * period
    name = f"regulated_b{band}_f{fine}"
    data = run_deck(regulated_deck(corner, name, band, fine, response["snapshot"],
                                   rail.ic_lines(supply_nodes, "supply"), rail_volts, stop,
                                   step_size(period)),
                    folder, name)
    if data["time"][-1] < stop - step_size(period):
        raise MeasurementError(f"{name} stopped at {data['time'][-1]:.4g} s")
    rail_wave, = require(data, ["v(rail)"])
    times, frequencies = ring_cycles(data, float(np.median(rail_wave)) / 2)
    return {"times": times, "frequencies": frequencies, "tones": tones}


def step_figures(run, analysis):
    times, frequencies = run["times"], run["frequencies"]
    before = (T_QUIET, T_STEP - 0.2e-9)
    after = (T_STEP + T_AFTER - SETTLED_WINDOW, T_STEP + T_AFTER)
    dc = step_response(times, frequencies, step_time=T_STEP, step_volts=STEP_VOLTS,
                       before=before, after=after)
    initial = mean_frequency(times, frequencies, before, "before")
    usable = analysis[analysis <= TRANSFER_LIMIT * initial]
    transfer = step_transfer(times, frequencies, usable, step_time=T_STEP,
                             step_volts=STEP_VOLTS, before=before, after=after, edge=STEP_EDGE)
    return dc, usable, transfer


def tone_figures(run):
    return [(tone, tone_pushing(run["times"], run["frequencies"], tone, TONE_VOLTS,
                                start=start, stop=stop))
            for tone, _, start, stop in run["tones"]]


def interpolate_log(frequency, values, at):
    return np.interp(np.log10(at), np.log10(frequency), values)


# bench

def measure(corner):
    results = {}
    rail_volts = rail.static_rail(corner.header, corner.netlist, corner.name,
                                  corner.run_dir / "rail")
    results["rail_static_v"] = rail_volts

    # the 4.0 GHz code
    measured = {}
    band = find_band(corner, corner.workers[0], rail_volts, measured)
    middle = 1 / measured[(band, FINE_MID)]
    ends = parallel(corner, [lambda folder, code=code: frequency_at(corner, folder, rail_volts,
                                                                      band, code, middle)
                             for code in (0, FINE_TOP)])
    fine = find_fine(corner, corner.workers[0], rail_volts, band, ends, measured, middle)
    results["code_band"] = band
    results["code_fine"] = fine
    results["code_ghz"] = measured[(band, fine)] / 1e9

    # the ring's own pushing and load, each setting at its own time step
    settings = [(band, 0), (band, fine), (band, FINE_TOP)]
    responses = dict(zip(settings, parallel(corner, [
        lambda folder, s=setting: rail_response(corner, folder, rail_volts, *s, 1 / measured[s])
        for setting in settings])))

    # below a few MHz
    small = {s: small_signal(corner, corner.run_dir, s, responses[s], rail_volts)
             for s in settings}

    # the running ring behind the regulator
    stepped = [(band, 0), (band, FINE_TOP)]
    settled = {}
    for setting in stepped:
        settled[setting] = rail.settled(corner.header, corner.netlist,
                                        responses[setting]["current"],
                                        corner.run_dir / f"settled_f{setting[1]}")
    runs = dict(zip(stepped, parallel(corner, [
        lambda folder, s=setting: regulated_run(corner, folder, s, responses[s], settled[s][1],
                                                settled[s][0])
        for setting in stepped])))

    # combine
    analysis = np.logspace(np.log10(OVERLAP[0]), np.log10(BAND[1]), 61)
    worst = (0.0, 0.0, None)
    agreement = 0.0
    for setting in settings:
        response = responses[setting]
        label = f"f{setting[1]}"
        ac = small[setting]
        # the .ac over the band, or where no step of this setting reaches
        band_ac = (ac["frequency"] >= BAND[0]) & (ac["frequency"] <= BAND[1])
        if setting in runs:
            reach = TRANSFER_LIMIT * response["frequency"]
            band_ac &= (ac["frequency"] <= SPLIT) | (ac["frequency"] > reach)
        if not np.any(band_ac):
            raise MeasurementError("the .ac holds no point in its band")
        results[f"ghz_{label}"] = response["frequency"] / 1e9
        results[f"current_ma_{label}"] = response["current"] * 1e3
        results[f"load_ms_{label}"] = response["conductance"] * 1e3
        results[f"rail_pushing_pct_per_v_{label}"] = response["rail_pushing"]
        results[f"direct_pushing_pct_per_v_{label}"] = response["direct_pushing"]
        results[f"ideal_drift_pct_{label}"] = response["drift_pct"]
        for at in (1e4, 1e5, 1e6, 1e7, 1e8):
            results[f"ac_pct_per_v_{label}_{at:.0e}".replace("+0", "")] = \
                interpolate_log(ac["frequency"], ac["pushing"], at)
        index = np.argmax(np.where(band_ac, ac["pushing"], -np.inf))
        candidates = [(ac["pushing"][index], ac["frequency"][index], setting)]

        if setting in runs:
            run = runs[setting]
            dc, usable, transfer = step_figures(run, analysis)
            results[f"step_dc_pct_per_v_{label}"] = dc
            beyond = usable >= SPLIT
            index = np.argmax(np.where(beyond, transfer, -np.inf))
            candidates.append((transfer[index], usable[index], setting))
            results[f"step_peak_pct_per_v_{label}"] = transfer[index]
            results[f"step_peak_mhz_{label}"] = usable[index] / 1e6
            for at in (1e7, 1e8):
                results[f"step_pct_per_v_{label}_{at:.0e}".replace("+0", "")] = \
                    interpolate_log(usable, transfer, at)
            overlap = (usable >= OVERLAP[0]) & (usable <= OVERLAP[1])
            modelled = interpolate_log(ac["frequency"], ac["pushing"], usable[overlap])
            gap = np.max(np.abs(20 * np.log10(transfer[overlap] / modelled)))
            results[f"step_ac_gap_db_{label}"] = gap
            agreement = max(agreement, gap)
            for tone, value in tone_figures(run):
                results[f"tone_pct_per_v_{label}_{tone / 1e6:g}mhz"] = value
                candidates.append((value, tone, setting))
                if tone <= usable[-1]:
                    from_step = interpolate_log(usable, transfer, tone)
                    results[f"tone_step_gap_db_{label}_{tone / 1e6:g}mhz"] = \
                        20 * np.log10(value / from_step)
            drift_window = (T_QUIET, T_STEP - 0.2e-9)
            half = (drift_window[0] + drift_window[1]) / 2
            first = mean_frequency(run["times"], run["frequencies"], (drift_window[0], half))
            second = mean_frequency(run["times"], run["frequencies"], (half, drift_window[1]))
            results[f"regulated_drift_pct_{label}"] = (second - first) / first * 100
        for candidate in candidates:
            if candidate[0] > worst[0]:
                worst = candidate

    ac = small[(band, fine)]
    results["step_ac_gap_db"] = agreement
    results["noise_1mhz_nv"] = ac["noise_1mhz"] * 1e9
    results["noise_10mhz_nv"] = ac["noise_10mhz"] * 1e9
    results["pushing_pin_pct_per_v"] = worst[0]
    results["worst_hz"] = worst[1]
    results["worst_fine"] = worst[2][1]
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None, choices=sorted(rail.RING_CURRENT),
                        help="corner for a run by hand (under signoff, $SIGNOFF_CORNER)")
    args = parser.parse_args()
    name = args.corner or os.environ.get("SIGNOFF_CORNER", "typical")
    run_dir, header, netlist = spicerun.views("pushing", name, None, ["dco", "dco_supply"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        results = measure(Corner(name, Path(header), Path(netlist), Path(run_dir)))
    except (spicerun.SimulationError, MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"pushing bench failed: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    results["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
