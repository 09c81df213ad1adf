#!/usr/bin/env python3
"""Tuning curves of the ring DCO on transistors, several ngspice runs at once."""

import argparse
import csv
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
BAND_BITS = 7
FINE_BITS = 8
START_CYCLE = 3
LAST_CYCLE = 11

DECK_HEAD = """DCO tuning points
.include header.sp
.include cells.sp

Vdd vdd 0 {{vdd}}
Vload vddl 0 {{vdd}}
Vhalf half 0 {{vdd/2}}

* enable through a real edge
Ven enable 0 pulse(0 {{vdd}} 20p 20p 20p 1 2)
Ren enable en {{1k*rscale}}

* static code levels
{code_sources}

Xdco vdd 0 en band6 band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 outp outn dco

* spine driver and prescaler inputs
Nlpn loadp outp 0 0 nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Nlpp loadp outp vddl vddl pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Nlnn loadn outn 0 0 nmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Nlnp loadn outn vddl vddl pmos_rvt l=20n nfin=4 aseo=4.752e-15 adeo=4.752e-15 pseo=3.04e-07 pdeo=3.04e-07
Clp loadp 0 {{1f*cscale}}
Cln loadn 0 {{1f*cscale}}

.options method=trap
.control
{runs}
echo SIM_END
.endc
.end
"""

RUN = """alter {alters}
tran 0.5p {tstop:.4g}p 0 1p
meas tran tstart when v(outp)=v(half) rise={start}
meas tran tend when v(outp)=v(half) rise={last}
let freq = {periods}/(tend-tstart)
meas tran isupply avg i(vdd) from=$&tstart to=$&tend
let power = -isupply*{vdd}
echo "f_{band}_{fine} = $&freq"
echo "p_{band}_{fine} = $&power"
destroy all
"""


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def code_levels(band, fine, vdd):
    levels = {f"band{b}": v * vdd for b, v in enumerate(bits(band, BAND_BITS))}
    levels.update({f"fine{b}": v * vdd for b, v in enumerate(bits(fine, FINE_BITS))})
    return levels


def deck_text(points, vdd, period_guess):
    first = code_levels(*points[0], vdd)
    sources = "\n".join(f"V{name} {name} 0 {level:g}" for name, level in first.items())
    runs = []
    for band, fine in points:
        levels = code_levels(band, fine, vdd)
        alters = "\nalter ".join(f"v{name} dc={level:g}" for name, level in levels.items())
        tstop = 60 + (LAST_CYCLE + 1.5) * period_guess(band) * 1e12
        runs.append(RUN.format(alters=alters, tstop=tstop, start=START_CYCLE, last=LAST_CYCLE,
                               periods=LAST_CYCLE - START_CYCLE, band=band, fine=fine, vdd=vdd))
    return DECK_HEAD.format(code_sources=sources, runs="\n".join(runs))


class Worker:
    """One run folder, one ngspice at a time."""

    def __init__(self, run_dir, corner, wire):
        self.run_dir = spicerun.prepare(run_dir)
        overrides = {"wire": wire} if wire else {}
        spicerun.write_header(self.run_dir / "header.sp", corner, overrides)
        spicerun.write_netlist(self.run_dir / "cells.sp", ["dco"])
        self.vdd = spicerun.header_params(self.run_dir / "header.sp")["vdd"]
        self.simulated = 0.0

    def measure(self, name, points, period_guess):
        deck = self.run_dir / f"{name}.sp"
        deck.write_text(deck_text(points, self.vdd, period_guess))
        text = spicerun.run(deck, self.run_dir)
        self.simulated += sum(60e-12 + (LAST_CYCLE + 1.5) * period_guess(b) for b, _ in points)
        values = spicerun.printed_values(text)
        return {(b, f): (values.get(f"f_{b}_{f}"), values.get(f"p_{b}_{f}")) for b, f in points}


def run_points(workers, jobs, period_guess):
    """jobs: list of (name, points). Runs each job on a free worker, retrying slow points."""
    free = list(workers)
    results = {}

    def task(job):
        worker = free.pop()
        try:
            return worker.measure(job[0], job[1], period_guess)
        finally:
            free.append(worker)

    with ThreadPoolExecutor(max_workers=len(workers)) as pool:
        for found in pool.map(task, jobs):
            results.update(found)

    missing = [point for point, (freq, _) in results.items() if freq is None]
    if missing:
        # a band slower than guessed: one more pass with twice the window
        slower = lambda band: 2 * period_guess(band)
        again = run_points(workers, [(f"retry{i}", [p]) for i, p in enumerate(missing)], slower)
        results.update(again)
    return results


def split(points, count):
    return [points[i::count] for i in range(count)]


def main():
    parser = argparse.ArgumentParser(description="DCO frequency over band and fine codes")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--ends", action="store_true",
                        help="band 0 and band 127 end points and fine steps only")
    parser.add_argument("--out", help="folder for the run folders")
    args = parser.parse_args()

    out = Path(args.out or ROOT / "build" / "blocks" / "dco" / args.corner)
    out.mkdir(parents=True, exist_ok=True)
    workers = [Worker(out / f"worker{i}", args.corner, args.wire) for i in range(args.jobs)]
    start = time.time()
    cpu_before = os.times()

    # end points first, they set the simulated window of every other band
    last = (1 << BAND_BITS) - 1
    step_bands = [0, last // 2, last]
    ends = [(0, 255), (last, 0), (0, 0), (last, 255)]
    results = run_points(workers, [(f"ends{i}", [p]) for i, p in enumerate(ends)],
                         lambda band: 1 / 4.0e9 if band == 0 else 1 / 1.0e9)
    fast = 1 / results[(0, 0)][0]
    slow = 1 / results[(last, 0)][0]
    guess = lambda band: 1.1 * (fast + (slow - fast) * band / last)

    steps = [(band, fine) for band in step_bands for fine in (0, 1, 127, 128)]
    if args.ends:
        table_points = []
    else:
        table_points = [(band, fine) for band in range(last + 1) for fine in (0, 128, 255)]
    todo = [p for p in dict.fromkeys(table_points + steps) if p not in results]
    todo.sort(key=lambda p: -p[0])
    jobs = [(f"points{i}", chunk) for i, chunk in enumerate(split(todo, 4 * args.jobs)) if chunk]
    results.update(run_points(workers, jobs, guess))

    freq = {p: v[0] for p, v in results.items()}
    power = {p: v[1] for p, v in results.items()}
    summary = {}
    if table_points:
        table = ROOT / "build" / "blocks" / "dco" / f"{args.corner}_table.csv"
        with open(table, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["band", "fine", "f_hz"])
            for band, fine in table_points:
                writer.writerow([band, fine, f"{freq[(band, fine)]:.6e}"])
        band_steps = [100 * (freq[(b, 128)] - freq[(b + 1, 128)]) / freq[(b, 128)]
                      for b in range(last)]
        overlaps = []
        for b in range(last):
            high = (freq[(b + 1, 0)], freq[(b + 1, 255)])
            low = (freq[(b, 0)], freq[(b, 255)])
            shared = high[1] - low[0]
            span = min(high[1] - high[0], low[1] - low[0])
            overlaps.append(100 * shared / span)
        summary["band_step_max_pct"] = max(band_steps)
        summary["band_step_max_at"] = band_steps.index(max(band_steps))
        summary["band_overlap_min_pct"] = min(overlaps)
        summary["band_overlap_min_at"] = overlaps.index(min(overlaps))
        near = min(table_points, key=lambda p: abs(freq[p] - 4.0e9))
        summary["power_near_4ghz_mw"] = 1e3 * power[near]
        summary["power_near_4ghz_f_ghz"] = freq[near] / 1e9
        summary["power_near_4ghz_band"] = near[0]
        summary["power_near_4ghz_fine"] = near[1]

    for band in (0, last):
        for fine in (0, 255):
            summary[f"f_band{band}_fine{fine}_ghz"] = freq[(band, fine)] / 1e9
    fine_steps = []
    for band in step_bands:
        for low in (0, 127):
            step = 100 * (freq[(band, low + 1)] - freq[(band, low)]) / freq[(band, low)]
            summary[f"fine_step_band{band}_code{low}_pct"] = step
            fine_steps.append(abs(step))
        span = 100 * (freq[(band, 255)] - freq[(band, 0)]) / freq[(band, 0)] \
            if (band, 255) in freq else None
        if span is not None:
            summary[f"fine_range_band{band}_pct"] = span
    summary["fine_step_max_pct"] = max(fine_steps)
    cpu_after = os.times()
    summary["cpu_s"] = (cpu_after.children_user - cpu_before.children_user) + \
        (cpu_after.children_system - cpu_before.children_system)
    summary["simulated_ns"] = 1e9 * sum(w.simulated for w in workers)
    summary["cpu_s_per_ns"] = summary["cpu_s"] / summary["simulated_ns"]
    summary["wall_s"] = time.time() - start
    summary["devices"] = sum(1 for line in (ROOT / "circuits" / "dco.sp").read_text().splitlines()
                             if line.startswith(("N", "n")))

    for name, value in summary.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
