#!/usr/bin/env python3
"""Divider on the DCO at its fastest setting: every factor, fb's high and low times, the
restart after divrst, and factor changes while the counters run."""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spicerun  # noqa: E402
from measure import MeasurementError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.rawfile import read_raw, require  # noqa: E402
from model.feedback import HIGH_SHARE, moduli  # noqa: E402

# Three runs of about the same length, so a stalled run costs little to repeat.
WORKERS = [[(4, 0), (8, 0)], [(4, 1), (7, 0)], [(5, 0), (6, 0)]]
FB_EDGES = 2                    # the first edge after the release, and one period after it
T_RAMP = 50e-12
T_ENABLE = 100e-12
T_FIRST_RELEASE = 0.45e-9       # the ring has started by then
T_PROBE = 1.0e-9
HOLD = 0.15e-9                  # rst high between factors
CODE_DELAY = 0.03e-9            # P and S change this long after rst rises
EDGE = 20e-12
# Fifty steps a ring period. At typical, 4.2 ps steps stalled within 1 ns and
# 3.5 ps steps at 12 ns, on the ring's enable node.
STEPS_PER_CYCLE = 50
# The kit's model now and then stalls a transient on a time step too small at a
# node driven through a resistor. The same run with a slightly shorter step goes
# through, so a failed run is repeated with these factors on the step.
STEP_RETRIES = [1.0, 0.85, 0.7]
# The change run stalls the same way at fast, at fb's falling edges, in about
# half its trap runs at any step, while gear went through. It only counts ring
# periods, which gear's damping does not move, so it falls back to gear first.
CHANGE_RETRIES = [("trap", 1.0), ("gear", 1.0), ("gear", 0.85), ("trap", 0.7), ("gear", 0.7)]
PERIOD_MARGIN = 1.02            # on the probed ring period, for the windows

# Factor changes while the counters run. From N = 8, the logic presents the next
# factor just after each rising fb edge, alternately 60 ps and 300 ps after it.
CHANGE_START = (4, 0)
CHANGES = [(8, 0), (4, 0), (4, 1), (7, 0), (5, 0)]
PRESENT_DELAYS = (60e-12, 300e-12)
# The state machines that hold the codes are clocked by fb, and their outputs
# reach the lines through a 20 ps ramp and an inverter pair, about this long.
PRESENT_LEAD = 25e-12
CODE_LINES = ("p3", "p2", "p1", "p0", "s1", "s0")


def device(name, drain, gate, source, kind, nfin):
    bulk = "vdd" if kind == "p" else "0"
    area = f"{nfin * 1.188e-15:.6g}"
    perimeter = f"{(nfin * 54 + 88) * 1e-9:.6g}"
    return (f"{name} {drain} {gate} {source} {bulk} {kind}mos_rvt l=20n nfin={nfin} "
            f"aseo={area} adeo={area} pseo={perimeter} pdeo={perimeter}")


def inverter(name, out, inp, nfin):
    return [device(f"N{name}n", out, inp, "0", "n", nfin),
            device(f"N{name}p", out, inp, "vdd", "p", nfin),
            f"Cw{name} {out} 0 {{0.15f*wire*cscale}}"]


def code_source(name, points, resistance):
    """PWL code line with 20 ps edges, ramped up with the supply when it starts high."""
    times = [0.0]
    levels = [0]
    for time, level in points:
        if time <= 0:
            times, levels = [0.0, T_RAMP], [0, level]
            continue
        if level != levels[-1]:
            times += [time, time + EDGE]
            levels += [levels[-1], level]
    pwl = " ".join(f"{t:.6g} {'{vdd}' if v else '0'}" for t, v in zip(times, levels))
    return [f"V{name} {name}_src 0 pwl({pwl})",
            f"R{name} {name}_src {name} {{{resistance}*rscale}}"]


def schedule(factors, period):
    """(p, s, t_assert, t_release, t_end) for each factor in one transient."""
    events = []
    t_assert = 0.0
    for index, (p, s) in enumerate(factors):
        t_release = T_FIRST_RELEASE if index == 0 else t_assert + HOLD
        t_end = t_release + (FB_EDGES * (2 * p + s) + 0.5) * period * PERIOD_MARGIN + 0.12e-9
        events.append((p, s, t_assert, t_release, t_end))
        t_assert = t_end
    return events


def ring_lines(header, netlist, method="trap"):
    """Supply, the DCO at its fastest setting and the ring's loads as in the core."""
    lines = ["Divider on the DCO at its fastest setting",
             f".include {header}", f".include {netlist}",
             f".options method={method}",
             f"Vdd vdd 0 pwl(0 0 {T_RAMP:.6g} {{vdd}})", ""]

    # Ring enable through a driver like the logic's output stage. Through a bare 1k
    # the pin's large hold devices stalled the kit's model on a time step too small.
    lines += code_source("en_in", [(T_ENABLE, 1)], "1k")
    lines += inverter("enable1", "en_mid", "en_in", 2) + inverter("enable2", "en", "en_mid", 16)

    # fastest codes
    for bit in range(7):
        lines += [f"Vband{bit} band{bit}_src 0 0", f"Rband{bit} band{bit}_src band{bit} {{1k*rscale}}"]
    for bit in range(8):
        lines += code_source(f"fine{bit}", [(0, 1)], "1k")
    lines += ["Xdco vdd 0 en band6 band5 band4 band3 band2 band1 band0 "
              "fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 outp outn dco",
              "Cwoutp outp 0 {0.15f*wire*cscale}", "Cwoutn outn 0 {0.15f*wire*cscale}", ""]

    # ring loads as in the core: spine driver input on outp, its dummy on outn
    lines += inverter("spine1", "spine1", "outp", 4) + inverter("spine2", "spine2", "spine1", 12)
    lines += inverter("dummy", "dummy", "outn", 4) + [""]
    return lines


def divider_lines():
    """The divider, loaded by the detector input."""
    lines = ["Xpre vdd 0 outn rst mc pclk prescaler23",
             "Xswallow vdd 0 pclk rst load s1 s0 mc swallow_counter",
             "Xprogram vdd 0 pclk rst p3 p2 p1 p0 load fb program_counter"]
    lines += [f"Cw{net} {net} 0 {{0.15f*wire*cscale}}" for net in ("mc", "pclk", "load", "fb")]
    lines += inverter("detector1", "detector1", "fb", 8) + inverter("detector2", "detector2", "detector1", 8)
    return lines


def write_deck(path, lines, step, stop, signals):
    """The transient, its raw file of the given signals, and the end marker."""
    lines = lines + ["", f".tran {step:.4g} {stop:.6g} 0 {step:.4g} uic",
                     ".control", "set filetype=binary", "run",
                     f"write {Path(path).stem}.raw {signals}",
                     "echo SIM_END", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")


def deck(path, header, netlist, events, stop, step):
    lines = ring_lines(header, netlist)

    # reset on reference-like edges, factors changed while it is high
    reset = [(0, 1)]
    codes = {f"p{bit}": [] for bit in range(4)} | {f"s{bit}": [] for bit in range(2)}
    for index, (p, s, t_assert, t_release, _) in enumerate(events):
        if index:
            reset.append((t_assert, 1))
        reset.append((t_release, 0))
        t_code = 0 if index == 0 else t_assert + CODE_DELAY
        for bit in range(4):
            codes[f"p{bit}"].append((t_code, (p >> bit) & 1))
        for bit in range(2):
            codes[f"s{bit}"].append((t_code, (s >> bit) & 1))
    lines += code_source("rst", reset, "200")
    for name, points in codes.items():
        lines += code_source(name, points, "1k")
    lines += [""]

    lines += divider_lines()
    write_deck(path, lines, step, stop, "v(outn) v(pclk) v(fb) v(rst)")


def run_with_retries(run_dir, name, write, settings):
    """Write and run a deck with each setting in turn until one goes through.

    write(path, setting) writes the deck. Returns the data of the run that went
    through, as a dict, and the number of repeats.
    """
    for attempt, setting in enumerate(settings):
        stem = name if attempt == 0 else f"{name}_retry{attempt}"
        path = Path(run_dir) / f"{stem}.sp"
        write(path, setting)
        try:
            spicerun.run(path, run_dir)
            break
        except spicerun.SimulationError as error:
            if attempt == len(settings) - 1:
                raise
            print(f"{stem}: {error}; repeated with {settings[attempt + 1]}", file=sys.stderr)
    _, data = read_raw(Path(run_dir) / f"{stem}.raw")
    return data, attempt


def simulate(run_dir, name, header, netlist, events, stop, period):
    """Run one deck, repeating it with a shorter step if it stalls; the data and the repeats."""
    base = period / STEPS_PER_CYCLE
    data, attempt = run_with_retries(
        run_dir, name, lambda path, factor: deck(path, header, netlist, events, stop, base * factor),
        STEP_RETRIES)
    return require(data, ["time", "v(outn)", "v(pclk)", "v(fb)", "v(rst)"]), attempt


# counting

def launch_indices(dco, pclk, fb):
    """Index in dco of the ring edge that launched each fb edge.

    Each fb edge is traced to the last pclk edge before it, and that to the last
    ring edge before it. Both delays are under one period of the faster clock,
    which the caller checks through the counts.
    """
    dco, pclk, fb = (np.asarray(x, dtype=float) for x in (dco, pclk, fb))
    clock = np.searchsorted(pclk, fb, side="left") - 1
    if np.any(clock < 0):
        raise MeasurementError("a feedback edge comes before any prescaler edge")
    ring = np.searchsorted(dco, pclk[clock], side="left") - 1
    if np.any(ring < 0):
        raise MeasurementError("a prescaler edge comes before any ring edge")
    return ring


def factor_counts(dco, pclk, fb, t_release, t_end, edges=FB_EDGES):
    """Ring periods from the release to the first fb edge's ring edge, and ring cycles
    in each fb period after it.

    The first figure is a fraction. A divider that starts on the first ring edge
    after the release gives a value in (N - 1, N]. Returns None when fewer than
    `edges` fb edges lie in the window, which is a miscount, not a pass.
    """
    dco = np.asarray(dco, dtype=float)
    fb = np.asarray(fb, dtype=float)
    inside = fb[(fb > t_release) & (fb < t_end)]
    if inside.size < edges:
        return None
    launched = launch_indices(dco, pclk, inside[:edges])
    window = dco[(dco > t_release) & (dco <= dco[launched[-1]])]
    if window.size < 2:
        raise MeasurementError("no ring edges between the release and the last fb edge")
    period = (window[-1] - window[0]) / (window.size - 1)
    return float((dco[launched[0]] - t_release) / period), [int(x) for x in np.diff(launched)]


def release_correct(cycles, n):
    """The first fb edge comes N ring periods after the release.

    A quarter period is allowed past N for the divider's own reset latency: a
    ring edge that comes within it of the release is not yet counted.
    """
    return n - 1 < cycles <= n + 0.25


def fb_halves(rises, falls, t_release, t_end):
    """fb's high and low times over the first whole period after the release.

    The period runs from the first rising fb edge after the release to the next,
    with exactly one falling edge between them. Returns None when fewer than two
    rising edges lie in the window, which the counts report as a miscount.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    inside = rises[(rises > t_release) & (rises < t_end)]
    if inside.size < 2:
        return None
    first, second = inside[:2]
    between = falls[(falls > first) & (falls < second)]
    if between.size != 1:
        raise MeasurementError(f"{between.size} falling fb edges in the period from "
                               f"{first * 1e9:.4f} ns, one expected")
    return float(between[0] - first), float(second - between[0])


def share_figures(halves):
    """Smallest half of the fb period at any factor, and the largest gap between the
    high share and the model's, both in percent of the period.

    halves maps N to fb's (high, low) times in seconds, at every factor of the model.
    """
    if set(halves) != set(HIGH_SHARE):
        raise MeasurementError(f"fb halves at N = {sorted(halves)}, "
                               f"the model has N = {sorted(HIGH_SHARE)}")
    shares = {}
    for n, (high, low) in halves.items():
        if not (np.isfinite(high) and np.isfinite(low) and high > 0 and low > 0):
            raise MeasurementError(f"fb at N = {n} is high {high} s and low {low} s")
        shares[n] = high / (high + low)
    smallest = min(min(share, 1 - share) for share in shares.values())
    gap = max(abs(share - HIGH_SHARE[n]) for n, share in shares.items())
    return 100 * smallest, 100 * gap


def ring_period(data, vdd, start):
    edges = crossings(data[0], data[1], vdd / 2, "rise", hysteresis=0.1 * vdd, min_count=3)
    edges = edges[edges > start]
    if edges.size < 3:
        raise MeasurementError(f"the ring gave {edges.size} edges after {start * 1e9:g} ns")
    return float(np.mean(np.diff(edges)))


def judge(data, vdd, events):
    time, outn, pclk, fb, rst = data
    dco = crossings(time, outn, vdd / 2, "rise", hysteresis=0.1 * vdd)
    clock = crossings(time, pclk, vdd / 2, "rise", hysteresis=0.1 * vdd)
    feedback = crossings(time, fb, vdd / 2, "rise", hysteresis=0.1 * vdd, min_count=0)
    feedback_falls = crossings(time, fb, vdd / 2, "fall", hysteresis=0.1 * vdd, min_count=0)
    releases = crossings(time, rst, vdd / 2, "fall", hysteresis=0.1 * vdd, min_count=len(events))
    if releases.size != len(events):
        raise MeasurementError(f"{releases.size} releases of rst, {len(events)} expected")
    return [(p, s, factor_counts(dco, clock, feedback, t_release, t_end),
             fb_halves(feedback, feedback_falls, t_release, t_end))
            for (p, s, _, _, t_end), t_release in zip(events, releases)]


# factor changes while the counters run

def code_bits(p, s):
    return [(p >> bit) & 1 for bit in (3, 2, 1, 0)] + [(s >> bit) & 1 for bit in (1, 0)]


def machine_states(start, changes):
    """Outputs of the early and late state machines after each rising fb edge.

    The lines carry the two machines' outputs XORed, so a change made by one of
    them moves the lines at its own delay. The early one makes the even changes.
    """
    early = [code_bits(*start)]
    late = [[0] * len(CODE_LINES)]
    before = start
    for index, after in enumerate(changes):
        moved = [a ^ b for a, b in zip(code_bits(*before), code_bits(*after))]
        mover, other = (early, late) if index % 2 == 0 else (late, early)
        mover.append([a ^ b for a, b in zip(mover[-1], moved)])
        other.append(other[-1])
        before = after
    return early, late


def state_file(path, outputs):
    rows = []
    for state, bits in enumerate(outputs):
        following = min(state + 1, len(outputs) - 1)
        rows.append(f"{state} {' '.join(f'{bit}s' for bit in bits)} 0 -> {following}")
    Path(path).write_text("\n".join(rows) + "\n")


def change_deck(path, header, netlist, vdd, stop, step, method):
    lines = ring_lines(header, netlist, method)
    lines += code_source("rst", [(0, 1), (T_FIRST_RELEASE, 0)], "200")

    # code lines from state machines clocked by fb, through the logic's inverter pair
    run_dir = Path(path).parent
    early, late = machine_states(CHANGE_START, CHANGES)
    lines += ["Vzero zero 0 0",
              "Abridge [fb rst zero] [fb_d rst_d zero_d] adc_codes",
              f".model adc_codes adc_bridge(in_low={0.45 * vdd:.4g} in_high={0.55 * vdd:.4g} "
              "rise_delay=1e-12 fall_delay=1e-12)"]
    for name, outputs, delay in (("early", early, PRESENT_DELAYS[0]),
                                 ("late", late, PRESENT_DELAYS[1])):
        state_file(run_dir / f"{name}.txt", outputs)
        lines += [f"A{name} [zero_d] fb_d rst_d [{' '.join(f'{name}_{line}' for line in CODE_LINES)}] "
                  f"{name}_machine",
                  f".model {name}_machine d_state(clk_delay={delay - PRESENT_LEAD:.4g} "
                  f"reset_delay=1e-12 state_file=\"{name}.txt\" reset_state=0)"]
    for line in CODE_LINES:
        lines += [f"Ax{line} [early_{line} late_{line}] {line}_d xor_codes"]
    lines += [".model xor_codes d_xor(rise_delay=1e-12 fall_delay=1e-12)",
              f"Adac [{' '.join(f'{line}_d' for line in CODE_LINES)}] "
              f"[{' '.join(f'{line}_dac' for line in CODE_LINES)}] dac_codes",
              f".model dac_codes dac_bridge(out_low=0 out_high={vdd:.4g} t_rise=20e-12 t_fall=20e-12)"]
    for line in CODE_LINES:
        lines += inverter(f"{line}a", f"{line}_mid", f"{line}_dac", 1)
        lines += inverter(f"{line}b", line, f"{line}_mid", 2)
    lines += [""] + divider_lines()

    signals = " ".join(f"v({net})" for net in ("outn", "pclk", "fb", "rst") + CODE_LINES)
    write_deck(path, lines, step, stop, signals)


def change_periods():
    """The model's modulus of each fb period from the first rising edge after the release."""
    factors = [2 * p + s for p, s in CHANGES]
    return moduli(2 * CHANGE_START[0] + CHANGE_START[1], factors + [None])


def run_changes(run_dir, header, netlist, vdd, period):
    expected = change_periods()
    cycles = 2 * CHANGE_START[0] + CHANGE_START[1] + sum(expected)
    stop = T_FIRST_RELEASE + (cycles + 0.5) * period * PERIOD_MARGIN + 0.12e-9
    base = period / STEPS_PER_CYCLE
    data, attempt = run_with_retries(
        run_dir, "changes",
        lambda path, setting: change_deck(path, header, netlist, vdd, stop, base * setting[1], setting[0]),
        CHANGE_RETRIES)
    names = ["time"] + [f"v({net})" for net in ("outn", "pclk", "fb", "rst") + CODE_LINES]
    return require(data, names), attempt


def presentation_delays(rises, moves):
    """For each move of a code line, in time order, the index of the last rising
    fb edge before it and the time since that edge."""
    rises = np.asarray(rises, dtype=float)
    edges, delays = [], []
    for time in sorted(moves):
        before = np.flatnonzero(rises < time)
        if before.size == 0:
            raise MeasurementError(f"a code line moved at {time * 1e9:.4f} ns, before any fb edge")
        edges.append(int(before[-1]))
        delays.append(float(time - rises[before[-1]]))
    return edges, delays


def change_counts(dco, pclk, fb, t_release, periods):
    """Ring periods in each of the first `periods` fb periods from the first rising
    fb edge after the release. Periods that the run does not reach are None."""
    fb = np.asarray(fb, dtype=float)
    inside = fb[fb > t_release][:periods + 1]
    counts = [int(x) for x in np.diff(launch_indices(dco, pclk, inside))] if inside.size > 1 else []
    return counts + [None] * (periods - len(counts))


def judge_changes(data, vdd):
    """Counts of the change run against the model, and the presentation delays."""
    time, outn, pclk, fb, rst, *codes = data
    dco = crossings(time, outn, vdd / 2, "rise", hysteresis=0.1 * vdd)
    clock = crossings(time, pclk, vdd / 2, "rise", hysteresis=0.1 * vdd)
    rises = crossings(time, fb, vdd / 2, "rise", hysteresis=0.1 * vdd, min_count=0)
    releases = crossings(time, rst, vdd / 2, "fall", hysteresis=0.1 * vdd, min_count=1)
    if releases.size != 1:
        raise MeasurementError(f"{releases.size} releases of rst in the change run, one expected")
    expected = change_periods()
    counts = change_counts(dco, clock, rises, releases[0], len(expected))

    # Every change must reach the lines inside the period it was meant for, or the
    # run tested nothing.
    moves = []
    for line in codes:
        for direction in ("rise", "fall"):
            edges = crossings(time, line, vdd / 2, direction, hysteresis=0.1 * vdd, min_count=0)
            moves += [t for t in edges if t > releases[0]]
    meant = sorted(index for index, (before, after) in enumerate(zip([CHANGE_START] + CHANGES, CHANGES))
                   for x, y in zip(code_bits(*before), code_bits(*after)) if x != y)
    first = np.flatnonzero(np.asarray(rises) > releases[0])
    if first.size == 0:
        raise MeasurementError("no rising fb edge after the release in the change run")
    edges, delays = presentation_delays(rises, moves)
    edges = sorted(edge - int(first[0]) for edge in edges)
    if edges != meant:
        raise MeasurementError(f"code lines moved after fb edges {edges}, {meant} meant")
    if min(delays) < 0.5 * PRESENT_DELAYS[0] or max(delays) > 2 * PRESENT_DELAYS[1]:
        raise MeasurementError(f"code lines moved {min(delays) * 1e12:.0f} to "
                               f"{max(delays) * 1e12:.0f} ps after a rising fb edge")
    return counts, expected, delays


def run_worker(run_dir, header, netlist, factors, period):
    events = schedule(factors, period)
    name = "divider_" + "_".join(f"{p}{s}" for p, s in factors)
    data, retries = simulate(run_dir, name, header, netlist, events, events[-1][4], period)
    return events, data, retries


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--wire", type=float)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args()

    # run folder and views
    run_dir, header, netlist = spicerun.views("divider", args.corner, args.wire, ["dco", "prescaler23", "swallow_counter", "program_counter"])
    vdd = spicerun.header_params(header)["vdd"]

    # ring period with the divider held in reset
    probe_dir = spicerun.prepare(Path(run_dir) / "probe")
    probe = [(4, 0, 0.0, T_PROBE + 1e-9, T_PROBE)]
    data, retries = simulate(probe_dir, "probe", header, netlist, probe, T_PROBE, 1 / 7e9)
    period = ring_period(data, vdd, 0.35e-9)

    # factors, two workers
    folders = [spicerun.prepare(Path(run_dir) / f"worker{k}") for k in range(len(WORKERS))]
    change_dir = spicerun.prepare(Path(run_dir) / "changes")
    with ThreadPoolExecutor(args.jobs) as pool:
        changes = pool.submit(run_changes, change_dir, header, netlist, vdd, period)
        runs = list(pool.map(lambda job: run_worker(job[0], header, netlist, job[1], period),
                             zip(folders, WORKERS)))
        change_data, change_retries = changes.result()

    correct = released = 0
    frequencies = []
    halves = {}
    for events, data, retried in runs:
        retries += retried
        frequencies.append(1 / ring_period(data, vdd, T_FIRST_RELEASE))
        for p, s, counts, times in judge(data, vdd, events):
            n = 2 * p + s
            if times is not None:
                halves[n] = times
                print(f"fb_high_ns_n{n} = {times[0] * 1e9:.5f}")
                print(f"fb_low_ns_n{n} = {times[1] * 1e9:.5f}")
            if counts is None:
                print(f"n_{p}_{s} = -1")
                continue
            release, periods = counts
            correct += all(count == n for count in periods)
            released += release_correct(release, n)
            print(f"n_{p}_{s} = {periods[0] if len(set(periods)) == 1 else -1}")
            print(f"release_periods_{p}_{s} = {release:.3f}")

    # factor changes while the counters run, against the model's divider
    counts, expected, delays = judge_changes(change_data, vdd)
    retries += change_retries
    for index, (count, modulus) in enumerate(zip(counts, expected)):
        print(f"change_period{index + 1} = {-1 if count is None else count}")
        print(f"change_period{index + 1}_model = {modulus}")
    print(f"change_present_min_ps = {min(delays) * 1e12:.1f}")
    print(f"change_present_max_ps = {max(delays) * 1e12:.1f}")
    print(f"change_periods_wrong = {sum(count != modulus for count, modulus in zip(counts, expected))}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"factors_correct = {correct}")
    print(f"reset_release_correct = {released}")
    print(f"dco_fastest_ghz = {np.mean(frequencies) / 1e9:.4f}")
    print(f"retried_runs = {retries}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")

    # The ring runs at its fastest here, so an fb period is N ring periods and not
    # T_ref. We judge shares of that period: the counts give the same share in
    # lock, while a skew between fb's rising and falling edges weighs more here.
    smallest, gap = share_figures(halves)
    print(f"fb_half_min_pct = {smallest:.3f}")
    print(f"fb_share_model_gap_pct = {gap:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, MeasurementError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
