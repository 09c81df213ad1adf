#!/usr/bin/env python3
"""DCO on transistors: every band, fine-code carries, drift and start-up."""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spicerun  # noqa: E402
from measure import MeasurementError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.overlap import (add_point, check_table, fine_range, fine_steps,  # noqa: E402
                             held_apart, largest_step, overlaps, reach, reachable_count,
                             settled_period, smallest, startup_delay, window_frequency,
                             write_table)
from measure.loop import mean_power_mw  # noqa: E402
from measure.rawfile import read_raw, require  # noqa: E402

BAND_BITS = 7
FINE_BITS = 8
BANDS = 1 << BAND_BITS
FINE_TOP = (1 << FINE_BITS) - 1
FINE_MID = 1 << (FINE_BITS - 1)
FACTORS_HZ = [ghz * 1e9 for ghz in (2.0, 2.25, 2.5, 3.0, 3.5, 4.0)]
DRIFT_BAND = 64
SUPPLY_RANGE = (0.665, 0.735)
TEMPERATURE_RANGE = (0.0, 105.0)

STEPS_PER_CYCLE = 50
# The band table runs at 40 steps for the slowest setting of a run, 35 for its
# fastest. Damped trap reads within 0.06% of a converged run there, which is a
# few percent of the smallest fine range, and it keeps the bench near 6 minutes.
TABLE_STEPS_PER_CYCLE = 40
T_RAMP = 0.2e-9
T_ENABLE = 0.3e-9
T_FIRST = 0.5e-9
CODE_EDGE = 20e-12
STARTUP_LIMIT = 2e-9
# The start-up runs raise en 2.6 ns after the ramp, well after the held state
# has settled (under 1 ns). A start timed from an earlier en is only the ring
# settling from the ramp. The held current is the mean over HELD_WINDOW, given
# as times before en.
T_START_ENABLE = T_RAMP + 2.6e-9
HELD_WINDOW = (1.5e-9, 0.1e-9)
# The new code reaches the ring through two inverters and a line driver, so
# timing starts this long after a code edge.
SETTLE = 100e-12
# A band switch that turns off while its ring node is high leaves the plate
# below ground, and the switch conducts until the plate is pumped back. The
# first period after it reads up to 0.7% slow, so where OFF_SETTLE_UNITS or more
# turn off, timing waits OFF_SETTLE_PERIODS.
OFF_SETTLE_PERIODS = 1.2
OFF_SETTLE_UNITS = 4
# After a change of many fine bits the first whole period is 0.04% off, which is
# more than a fine step, so carries wait longer.
CARRY_SETTLE_PERIODS = 2.0
TABLE_PERIODS = 1
# Single periods scatter by about 0.02% from the time grid, as much as half a
# fine step, so the carries of band 0 average seven.
CARRY_PERIODS = {0: 7, BANDS - 1: 2}
DRIFT_PERIODS = 1
# Periods are estimated linearly in the band code from the two start-up runs,
# with the fine range scaling as the period. The dwells allow this margin.
ESTIMATE_MARGIN = 1.03
FINE_RANGE_GUESS = (0.065, 0.09)
GROUP_SPREAD = 1.15
# Long steps fail to converge through the supply ramp and where a band line
# turns its switches on and they discharge their plates. Breakpoints hold the
# step to START_STEP until PACE_END, and restart it after every code edge that
# turns a band bit on.
START_STEP = 4e-12
PACE_END = T_RAMP + 50e-12
EDGE_BREAKS = (25e-12, 50e-12)

LOADS = """* spine driver input on outp, dummy and prescaler inputs on outn
* Their next stages are lumped 20 fF capacitors, which slows their edges to
* about the ring's own. Lighter loads switch in a few ps and stall ngspice at
* the long steps of the slow bands, and 20 fF moves f by under 0.01%.
Nspn spine1 outp 0 0 nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Nspp spine1 outp vload vload pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Ndmn dummy outn 0 0 nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Ndmp dummy outn vload vload pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Nckn prescaler_ckb outn 0 0 nmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07
Nckp prescaler_ckb outn vload vload pmos_rvt l=20n nfin=2 aseo=2.376e-15 adeo=2.376e-15 pseo=1.96e-07 pdeo=1.96e-07
Cspine1 spine1 0 {20f*cscale}
Cdummy dummy 0 {20f*cscale}
Cprescaler_ckb prescaler_ckb 0 {20f*cscale}
Cwoutp outp 0 {0.15f*wire*cscale}
Cwoutn outn 0 {0.15f*wire*cscale}
Cwspine1 spine1 0 {0.15f*wire*cscale}
Cwdummy dummy 0 {0.15f*wire*cscale}
Cwprescaler_ckb prescaler_ckb 0 {0.15f*wire*cscale}
"""


# deck pieces

def code_sources(name, bits, values, starts):
    """PWL sources for a code bus; a high bit rises with the supply ramp."""
    return spicerun.code_bus(name, bits, values, starts, CODE_EDGE, ramp=T_RAMP, digits=7)


def instance():
    bands = " ".join(f"band{bit}" for bit in reversed(range(BAND_BITS)))
    fines = " ".join(f"fine{bit}" for bit in reversed(range(FINE_BITS)))
    return f"Xdco vdd 0 en {bands} {fines} outp outn dco"


def deck_text(title, header, netlist, settings, starts, stop, max_step, enable=T_ENABLE,
              probes=()):
    bands = [band for band, _ in settings]
    turn_on = [start for start, before, after in zip(starts[1:], bands, bands[1:])
               if after & ~before]
    # Trap is damped a little (xmu 0.45). Plain trap rings on the band switches'
    # ps-scale RC at long steps and stalls, and at 50 steps a cycle the damped
    # run lands within 0.05% of plain trap at 100 steps, against 0.2% for plain
    # trap at 50.
    lines = [title, f".include {header}", f".include {netlist}",
             ".options method=trap rshunt=1e12 xmu=0.45",
             "",
             "* supply ramp, enable after it",
             f"Vdd vdd 0 pwl(0 0 {T_RAMP:.6g} {{vdd}})",
             f"Vload vload 0 pwl(0 0 {T_RAMP:.6g} {{vdd}})",
             f"Ven en_source 0 pwl(0 0 {enable:.6g} 0 {enable + CODE_EDGE:.6g} {{vdd}})",
             "Ren en_source en {1k*rscale}",
             "",
             "* codes"]
    lines += code_sources("band", BAND_BITS, [band for band, _ in settings], starts)
    lines += code_sources("fine", FINE_BITS, [fine for _, fine in settings], starts)
    if max_step > START_STEP:
        breaks = list(np.arange(0.0, PACE_END, START_STEP))
        breaks += [start + CODE_EDGE + delay for start in turn_on for delay in EDGE_BREAKS]
        pace = " ".join(f"{t:.8g} 0" for t in breaks)
        lines += ["", "* breakpoints only", f"Vpace pace 0 pwl({pace})", "Rpace pace 0 1k"]
    lines += ["", instance(), "", LOADS,
              f".tran 0.5p {stop:.7g} 0 {max_step:.4g} uic",
              ".control", "set filetype=binary", "run",
              " ".join(["write run.raw v(outp) v(outn) i(vdd)", *probes]),
              "echo SIM_END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def header_at(text, vdd=None, temp=None):
    """The corner header with its supply or temperature moved."""
    if vdd is not None:
        text, count = re.subn(r"(?im)^(\s*\.param\s+vdd\s*=\s*)\S+", rf"\g<1>{vdd:g}", text)
        if count != 1:
            raise MeasurementError("header has no single '.param vdd=' line")
    if temp is not None:
        text, count = re.subn(r"(?im)^(\s*\.temp\s+)\S+", rf"\g<1>{temp:g}", text)
        if count != 1:
            raise MeasurementError("header has no single '.temp' line")
    return text


# runs

@dataclass
class Job:
    """One transient: a staircase of (band, fine) settings, each with its dwell."""
    name: str
    settings: list
    settles: list
    dwells: list
    max_step: float
    periods: int = TABLE_PERIODS
    vdd: float = None
    temp: float = None
    starts: np.ndarray = field(init=False)
    stop: float = field(init=False)

    def __post_init__(self):
        self.starts = T_FIRST + np.concatenate([[0.0], np.cumsum(self.dwells)[:-1]])
        self.stop = T_FIRST + float(np.sum(self.dwells))


@dataclass
class Result:
    freq: dict
    power: dict


class Bench:
    def __init__(self, run_dir, header_text, netlist, vdd, jobs):
        self.run_dir = Path(run_dir)
        self.header_text = header_text
        self.netlist = Path(netlist).resolve()
        self.vdd = vdd
        self.jobs = jobs
        self.points = 0

    def run(self, job):
        folder = spicerun.prepare(self.run_dir / job.name)
        header = folder / "header.sp"
        header.write_text(header_at(self.header_text, job.vdd, job.temp))
        deck = folder / "dco.sp"
        deck.write_text(deck_text(f"DCO staircase {job.name}", header.resolve(), self.netlist,
                                  job.settings, job.starts, job.stop, job.max_step))
        spicerun.run(deck, folder)
        _, data = read_raw(folder / "run.raw")
        require(data, ["time", "v(outp)", "v(outn)", "i(vdd)"])
        self.points += len(data["time"])
        return self.measure(job, data)

    def measure(self, job, data):
        vdd = job.vdd or self.vdd
        time_axis = data["time"]
        if time_axis[-1] < job.stop * 0.999:
            raise MeasurementError(f"{job.name}: waveform ends at {time_axis[-1]:.4g} s")
        families = [crossings(time_axis, data[node], vdd / 2, direction)
                    for node in ("v(outp)", "v(outn)") for direction in ("rise", "fall")]
        freq, power = {}, {}
        for setting, start, settle, dwell in zip(job.settings, job.starts, job.settles,
                                                 job.dwells):
            try:
                freq[setting], first, last = window_frequency(
                    families, start + settle, start + dwell, job.periods)
            except MeasurementError as error:
                raise MeasurementError(f"{job.name}: setting {setting} gave {error}") from None
            window = (time_axis >= first) & (time_axis <= last)
            current = -np.trapezoid(data["i(vdd)"][window], time_axis[window]) / (last - first)
            power[setting] = current * vdd
        return Result(freq, power)

    def run_all(self, jobs):
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return dict(zip([job.name for job in jobs], pool.map(self.run, jobs)))


def staircase(name, settings, period_of, periods, settle_periods=0.0,
              steps=STEPS_PER_CYCLE, **options):
    """A job whose dwells follow the estimated periods.

    Timing starts after SETTLE, and whole periods later where a band bit turns
    off, where settle_periods asks for it, and after the ring's start.
    """
    settles, dwells, estimates = [], [], []
    previous = None
    for band, fine in settings:
        period = ESTIMATE_MARGIN * period_of(band, fine)
        wait = settle_periods
        if previous is None:
            wait = max(wait, 2.0)
        elif (previous & ~band) >= OFF_SETTLE_UNITS:
            wait = max(wait, OFF_SETTLE_PERIODS)
        previous = band
        settles.append(SETTLE + wait * period)
        dwells.append(settles[-1] + (periods + 0.5) * period)
        estimates.append(period_of(band, fine))
    return Job(name, list(settings), settles, dwells, max_step(estimates, steps), periods,
               **options)


def max_step(periods, steps, spread=GROUP_SPREAD):
    """The run's longest period, or its shortest times spread, over steps."""
    return min(max(periods), spread * min(periods)) / steps


# start-up

@dataclass
class Startup:
    delay: float
    period: float
    apart: bool
    gap: float
    held_power: float


def startup(bench, name, setting, longest, step):
    """Held state, start-up delay and settled period of one setting held from time zero.

    The supply ramps with no initial conditions and en rises well after the
    ramp. The delay runs from en to the first of four full differential swings
    of alternating sign; None if there are not four, if they are not spaced by
    about the settled period, or if a1 and b1 were not held apart at en. longest
    bounds the period, for the run's length.
    """
    stop = T_START_ENABLE + STARTUP_LIMIT + 2 * longest
    folder = spicerun.prepare(bench.run_dir / name)
    header = folder / "header.sp"
    header.write_text(bench.header_text)
    deck = folder / "dco.sp"
    deck.write_text(deck_text(f"DCO start-up {name}", header.resolve(), bench.netlist,
                              [setting], [0.0], stop, step, enable=T_START_ENABLE,
                              probes=("v(xdco.a1)", "v(xdco.b1)")))
    spicerun.run(deck, folder)
    _, data = read_raw(folder / "run.raw")
    require(data, ["time", "v(outp)", "v(outn)", "i(vdd)", "v(xdco.a1)", "v(xdco.b1)"])
    bench.points += len(data["time"])
    time_axis = data["time"]
    if time_axis[-1] < stop * 0.999:
        raise MeasurementError(f"{name}: waveform ends at {time_axis[-1]:.4g} s")

    enable = T_START_ENABLE + CODE_EDGE / 2
    held = (data["v(xdco.a1)"], data["v(xdco.b1)"])
    apart, gap = held_apart(time_axis, *held, bench.vdd, enable)
    held_power = 1e-3 * mean_power_mw(time_axis, data["i(vdd)"], bench.vdd,
                                      T_START_ENABLE - HELD_WINDOW[0],
                                      T_START_ENABLE - HELD_WINDOW[1])
    period = settled_period(time_axis, data["v(outp)"], bench.vdd, T_START_ENABLE)
    delay = None
    if period is not None:
        delay = startup_delay(time_axis, data["v(outp)"], data["v(outn)"], bench.vdd,
                              enable, period, held=held)
    return Startup(delay, period, apart, gap, held_power)


# figures

def fine_code_for(points, target):
    """Fine code of one band for a target frequency, from a quadratic in period."""
    codes = sorted(points)
    periods = [1 / points[code] for code in codes]
    fit = np.polyfit(codes, periods, 2)
    fit[-1] -= 1 / target
    roots = [r.real for r in np.roots(fit) if abs(r.imag) < 1e-9 and -1 <= r.real <= FINE_TOP + 1]
    if not roots:
        raise MeasurementError(f"no fine code gives {target / 1e9:.3f} GHz")
    return roots[0]


def figures(table, power, carries, drift, startups, vdd):
    out = {}
    check_table(table)
    out["band0_top_ghz"] = fine_range(table, 0)[1] / 1e9
    out["band127_bottom_ghz"] = fine_range(table, BANDS - 1)[0] / 1e9

    # bands
    shares = overlaps(table)
    low, where = smallest(shares)
    out["band_overlap_min_pct"] = low
    out["band_overlap_min_at"] = where
    carry_pairs = [(1 << k) - 1 for k in range(1, BAND_BITS)]
    for band in carry_pairs:
        out[f"overlap_{band}_{band + 1}_pct"] = shares[band]
    out["carry_overlap_min_pct"] = min(shares[band] for band in carry_pairs)
    steps = [100 * (table[b][FINE_MID] - table[b + 1][FINE_MID]) / table[b + 1][FINE_MID]
             for b in range(BANDS - 1)]
    out["band_step_max_pct"] = max(steps)
    out["band_step_min_pct"] = min(steps)

    # fine code
    fine = fine_steps(carries)
    largest, (band, code) = largest_step(fine)
    out["fine_step_max_pct"] = largest
    out["fine_step_max_band"] = band
    out["fine_step_max_code"] = code
    out["fine_step_min_pct"] = min(fine.values())
    for band in (0, BANDS - 1):
        span = fine_range(table, band)
        out[f"fine_range_band{band}_pct"] = 100 * (span[1] - span[0]) / span[0]

    # factors
    out["factors_reachable"] = reachable_count(table, FACTORS_HZ)
    for target in FACTORS_HZ:
        label = f"{target / 1e6:.0f}mhz"
        bands = reach(table, target)
        if not bands:
            out[f"band_{label}"] = -1
            continue
        # the band that holds the target nearest its middle
        band = min(bands, key=lambda b: abs(sum(fine_range(table, b)) / 2 - target))
        out[f"band_{label}"] = band
        out[f"fine_{label}"] = fine_code_for(table[band], target)

    # power at the setting nearest 4.0 GHz
    nearest = min(power, key=lambda setting: abs(table[setting[0]][setting[1]] - 4.0e9))
    out["dco_power_mw_4ghz"] = 1e3 * power[nearest]
    out["dco_power_band"] = nearest[0]
    out["dco_power_fine"] = nearest[1]

    # drift at the mid band
    middle = table[DRIFT_BAND][FINE_MID]
    out["dfdv_pct_per_v"] = 100 * (drift["vdd_high"] - drift["vdd_low"]) / middle / (
        SUPPLY_RANGE[1] - SUPPLY_RANGE[0])
    out["dfdt_pct_per_c"] = 100 * (drift["temp_high"] - drift["temp_low"]) / middle / (
        TEMPERATURE_RANGE[1] - TEMPERATURE_RANGE[0])

    out.update(startup_figures(startups, vdd))
    return out


def startup_figures(startups, vdd):
    """Start-up, and the held state before it."""
    out = {}
    delays = [run.delay for run in startups.values()]
    started = all(d is not None and d <= STARTUP_LIMIT for d in delays)
    out["starts"] = 1 if started else 0
    if all(d is not None for d in delays):
        out["startup_ns"] = max(delays) * 1e9
    out["held_apart"] = 1 if all(run.apart for run in startups.values()) else 0
    out["held_apart_pct"] = 100 * min(run.gap for run in startups.values()) / vdd
    held_power = max(run.held_power for run in startups.values())
    out["held_power_mw"] = 1e3 * held_power
    out["held_current_ua"] = 1e6 * held_power / vdd
    return out


def end_jobs(period_of):
    """Bands 0 and 127 over their fine codes, in the band table's order."""
    jobs = []
    for band in (0, BANDS - 1):
        codes = (0, FINE_MID, FINE_TOP) if band % 2 == 0 else (FINE_TOP, FINE_MID, 0)
        jobs.append(staircase(f"ends{band}", [(band, fine) for fine in codes], period_of,
                              TABLE_PERIODS, steps=TABLE_STEPS_PER_CYCLE))
    return jobs


def end_figures(results):
    table = {}
    for result in results.values():
        for (band, fine), freq in result.freq.items():
            add_point(table, band, fine, freq)
    out = {}
    for band in (0, BANDS - 1):
        low, high = fine_range(table, band)
        out[f"band{band}_bottom_ghz"] = low / 1e9
        out[f"band{band}_top_ghz"] = high / 1e9
        out[f"fine_range_band{band}_pct"] = 100 * (high - low) / low
    return out


def report(out, bench, cpu_before, wall_before):
    cpu_after = os.times()
    out["cpu_s"] = (cpu_after.children_user - cpu_before.children_user
                    + cpu_after.children_system - cpu_before.children_system)
    out["time_points"] = bench.points
    out["wall_s"] = time.time() - wall_before
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


def parts(text):
    chosen = set(text.split(","))
    if not chosen or not chosen <= {"startup", "ends"}:
        raise argparse.ArgumentTypeError(f"'{text}' is not startup, ends or startup,ends")
    return chosen


def groups_by_period(period_of, spread=GROUP_SPREAD):
    groups, current = [], [0]
    for band in range(1, BANDS):
        if period_of(band, 0) > spread * period_of(current[0], FINE_TOP):
            groups.append(current)
            current = []
        current.append(band)
    groups.append(current)
    return groups


def main():
    parser = argparse.ArgumentParser(
        description="DCO tuning over bands, carries, drift and start-up")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--wire", type=float, help="wire load factor (2 for the stretch rows)")
    parser.add_argument("--cells", help="DCO netlist to use instead of circuits/dco.sp")
    parser.add_argument("--out", help="run folder (default build/dco/CORNER)")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("DCO_JOBS", "2")),
                        help="ngspice runs at once")
    parser.add_argument("--only", type=parts,
                        help="startup, ends or both: the start-up runs, or the fine ranges "
                             "of bands 0 and 127, and nothing else")
    args = parser.parse_args()
    cpu_before = os.times()
    wall_before = time.time()

    # views
    if "SIGNOFF_HEADER" in os.environ and not args.cells:
        header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    else:
        suffix = f"_wire{args.wire:g}" if args.wire else ""
        run_dir = Path(args.out or ROOT / "build" / "dco" / f"{args.corner}{suffix}")
        run_dir.mkdir(parents=True, exist_ok=True)
        spicerun.write_header(run_dir / "header.sp", args.corner,
                              {"wire": args.wire} if args.wire else {})
        header_text = (run_dir / "header.sp").read_text()
        netlist = run_dir / "cells.sp"
        if args.cells:
            netlist.write_text(Path(args.cells).read_text())
        else:
            spicerun.write_netlist(netlist, ["dco"])
    vdd = float(re.search(r"(?im)^\s*\.param\s+vdd\s*=\s*(\S+)", header_text).group(1))
    bench = Bench(run_dir, header_text, netlist, vdd, args.jobs)

    try:
        # start-up at the end settings, which also times the end bands
        ends = {"startup_fast": ((0, FINE_TOP), 0.25e-9, 3e-12),
                "startup_slow": ((BANDS - 1, 0), 2.5e-9, 10e-12)}
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            started = dict(zip(ends, pool.map(lambda item: startup(bench, item[0], *item[1]),
                                              ends.items())))
        if any(run.period is None for run in started.values()):
            print("starts = 0")
            print("dco bench failed: the ring did not oscillate", file=sys.stderr)
            return 1
        # Band 0 at fine 0 is slower than at fine 255 by its fine range. The
        # larger guess sets band 0's period at fine 0 and the smaller one the
        # step down to fine 255, so that both err on the long side.
        fastest = (1 + FINE_RANGE_GUESS[1]) * started["startup_fast"].period
        slowest = started["startup_slow"].period

        def period_of(band, fine):
            slowest_in_band = fastest + (slowest - fastest) * band / (BANDS - 1)
            fine_range = FINE_RANGE_GUESS[0] * fastest / slowest_in_band
            return slowest_in_band / (1 + fine_range * fine / FINE_TOP)

        # short form, for runs outside signoff
        if args.only:
            out = {}
            if "ends" in args.only:
                out.update(end_figures(bench.run_all(end_jobs(period_of))))
            if "startup" in args.only:
                out.update(startup_figures(started, vdd))
            report(out, bench, cpu_before, wall_before)
            return 0

        # band table, carries and drift
        jobs = []
        for index, group in enumerate(groups_by_period(period_of)):
            # fine codes up and down by turns, so that a band changes at a steady fine code
            settings = [(band, fine) for band in group
                        for fine in ((0, FINE_MID, FINE_TOP) if band % 2 == 0
                                     else (FINE_TOP, FINE_MID, 0))]
            jobs.append(staircase(f"table{index}", settings, period_of, TABLE_PERIODS,
                                  steps=TABLE_STEPS_PER_CYCLE))
        for band in (0, BANDS - 1):
            codes = sorted({code for k in range(FINE_BITS) for code in ((1 << k) - 1, 1 << k)})
            settings = [(band, code) for code in codes]
            # the pair 15, 16 stays in one run
            for part, chunk in enumerate((settings[:7], settings[7:])):
                jobs.append(staircase(f"carries{band}_{part}", chunk, period_of,
                                      CARRY_PERIODS[band], CARRY_SETTLE_PERIODS))
        drift_cases = {"vdd_low": dict(vdd=SUPPLY_RANGE[0]), "vdd_high": dict(vdd=SUPPLY_RANGE[1]),
                       "temp_low": dict(temp=TEMPERATURE_RANGE[0]),
                       "temp_high": dict(temp=TEMPERATURE_RANGE[1])}
        for name, moved in drift_cases.items():
            jobs.append(staircase(f"drift_{name}", [(DRIFT_BAND, FINE_MID)],
                                  lambda b, f: 1.3 * period_of(b, f), DRIFT_PERIODS, **moved))
        results = bench.run_all(jobs)
    except (spicerun.SimulationError, MeasurementError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        return 1

    # collect
    table, power, carries = {}, {}, {}
    for name, result in results.items():
        if name.startswith("table"):
            for (band, fine), freq in result.freq.items():
                add_point(table, band, fine, freq)
            power.update(result.power)
        elif name.startswith("carries"):
            carries.update(result.freq)
    drift = {name: results[f"drift_{name}"].freq[(DRIFT_BAND, FINE_MID)] for name in drift_cases}
    write_table(run_dir / "dco_table.csv", table)
    carry_table = {}
    for (band, fine), freq in carries.items():
        add_point(carry_table, band, fine, freq)
    write_table(run_dir / "dco_carries.csv", carry_table)

    try:
        out = figures(table, power, carries, drift, started, vdd)
    except MeasurementError as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        return 1
    report(out, bench, cpu_before, wall_before)
    return 0


if __name__ == "__main__":
    sys.exit(main())
