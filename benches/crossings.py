#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the supply, temperature and passive ranges."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spicerun  # noqa: E402
from dco import BANDS, FACTORS_HZ  # noqa: E402
from measure import MeasurementError  # noqa: E402

BUILD = ROOT / "build" / "crossings"
CONFIG = ROOT / "signoff" / "bbpll.toml"
WORKERS = 3
SPARE = 0.1
LAST_BAND = BANDS - 1
SPINE_DECK = "benches/blocks/spine_driver.sp"

CROSSINGS = [
    {"name": "ss_cold", "process": "ss", "vdd": 0.665, "temp": 0, "cscale": 1.2, "rscale": 1.2},
    {"name": "ff_hot_low", "process": "ff", "vdd": 0.665, "temp": 105, "cscale": 0.8, "rscale": 0.8},
    {"name": "ss_passives_low", "process": "ss", "vdd": 0.665, "temp": 105, "cscale": 0.8,
     "rscale": 0.8},
    {"name": "ff_passives_high", "process": "ff", "vdd": 0.735, "temp": 0, "cscale": 1.2,
     "rscale": 1.2},
]
WIRE = 1.0


@dataclass
class Bench:
    name: str
    command: list
    cells: list
    shown: list                 # (figure, label, scale)


# Every bench runs with one ngspice process at a time, so WORKERS benches at
# once keep to WORKERS processes.
BENCHES = [
    Bench("divider", ["benches/divider.py", "--jobs", "1"], None,
          [("factors_correct", "factors divided correctly", 1),
           ("fb_half_min_pct", "fb's shorter half (%)", 1),
           ("fb_share_model_gap_pct", "gap of fb's high share to the model's (%)", 1),
           ("dco_fastest_ghz", "DCO's fastest setting (GHz)", 1),
           ("reset_release_correct", "first fb edge N cycles after release", 1)]),
    Bench("dco", ["benches/dco.py", "--only", "startup,ends", "--jobs", "1"], None,
          [("starts", "DCO starts", 1),
           ("factors_within_ends", "factors between the end bands' reach", 1),
           ("startup_ns", "start after en (ns)", 1),
           ("band0_top_ghz", "band 0 top (GHz)", 1),
           ("band127_bottom_ghz", "band 127 bottom (GHz)", 1),
           ("top_margin_pct", "4.0 GHz inside band 0's reach by (%)", 1),
           ("bottom_margin_pct", "2.0 GHz inside band 127's reach by (%)", 1),
           ("held_apart_pct", "a1, b1 apart while held (% of vdd)", 1)]),
    Bench("detector", ["benches/detector.py", "--nominal"], None,
          [("offset_nominal_ps", "offset without mismatch (ps)", 1)]),
    Bench("spine", ["benches/crossings.py", "--deck", SPINE_DECK],
          [cell for cell in spicerun.LEAF_CELLS + ["pll_core"]
           if (ROOT / "circuits" / f"{cell}.sp").exists()],
          [("delay_rise", "delay, rising (ps)", 1e12), ("delay_fall", "delay, falling (ps)", 1e12),
           ("out_rise", "spine rise 20-80% (ps)", 1e12), ("out_fall", "spine fall 80-20% (ps)", 1e12),
           ("duty_pct", "spine duty (%)", 1), ("power_mw", "power (mW)", 1)]),
]


@dataclass
class Run:
    crossing: str
    bench: str
    exit: int = None
    cpu_s: float = 0.0
    values: dict = field(default_factory=dict)
    error: str = ""


# headers and netlists

def header_text(crossing):
    params = {"cscale": crossing["cscale"], "rscale": crossing["rscale"], "wire": WIRE}
    return spicerun.header_text(crossing["name"], crossing["process"], crossing["vdd"],
                                crossing["temp"], params)


def bench_cells(name):
    """Cells of a signoff bench, as its configuration lists them."""
    with open(CONFIG, "rb") as handle:
        benches = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    if name not in benches or "cell" not in benches[name]:
        raise MeasurementError(f"{CONFIG.name} has no bench {name} with cells")
    return benches[name]["cell"]


def environment(crossing, run_dir):
    """What signoff gives a command bench, for one crossing."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update({"SIGNOFF_CORNER": crossing["name"], "SIGNOFF_PROCESS": crossing["process"],
                "SIGNOFF_VDD": str(crossing["vdd"]), "SIGNOFF_TEMP": str(crossing["temp"]),
                "SIGNOFF_SEED": "1", "SIGNOFF_CSCALE": str(crossing["cscale"]),
                "SIGNOFF_RSCALE": str(crossing["rscale"]), "SIGNOFF_WIRE": str(WIRE),
                "SIGNOFF_DIR": str(run_dir), "SIGNOFF_HEADER": str(run_dir / "header.sp"),
                "SIGNOFF_NETLIST": str(run_dir / "cells.sp"), "OPENBLAS_NUM_THREADS": "1"})
    return env


# runs

def error_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    flagged = [line for line in lines if re.search(r"failed|error|Traceback", line, re.I)]
    if flagged:
        return flagged[-1]
    return lines[-1] if lines else "no output"


def run_bench(crossing, bench):
    run = Run(crossing["name"], bench.name)
    run_dir = BUILD / crossing["name"] / bench.name
    try:
        if run_dir.exists():
            shutil.rmtree(run_dir)
        run_dir.mkdir(parents=True)
        (run_dir / "header.sp").write_text(header_text(crossing))
        spicerun.write_netlist(run_dir / "cells.sp", bench.cells or bench_cells(bench.name))
        log = run_dir / "command.log"
        with open(log, "w") as out:
            process = subprocess.Popen([sys.executable, *bench.command], cwd=ROOT,
                                       env=environment(crossing, run_dir),
                                       stdout=out, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        run.exit = process.returncode
        run.cpu_s = usage.ru_utime + usage.ru_stime
        text = log.read_text(errors="replace")
        run.values = spicerun.printed_values(text)
        if run.exit != 0:
            run.error = error_line(text)
    except (OSError, MeasurementError) as error:
        run.error = f"could not run: {error}"
    return run


# figures

def figure(values, name):
    value = values.get(name)
    if value is None:
        raise MeasurementError(f"no {name}")
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"{name} = {value} is not a positive frequency")
    return value


def end_reach(values, factors_ghz=None, spare=SPARE):
    """Factors between what bands 0 and 127 reach with spare of their fine range to each side.

    Bands between them are taken to overlap, which these runs do not measure.
    """
    factors_ghz = factors_ghz or [f / 1e9 for f in FACTORS_HZ]
    ends = {}
    for band in (0, LAST_BAND):
        low = figure(values, f"band{band}_bottom_ghz")
        high = figure(values, f"band{band}_top_ghz")
        if not low < high:
            raise MeasurementError(f"band {band} has no fine range ({low} to {high} GHz)")
        ends[band] = (low, high)
    highest = ends[0][1] - spare * (ends[0][1] - ends[0][0])
    lowest = ends[LAST_BAND][0] + spare * (ends[LAST_BAND][1] - ends[LAST_BAND][0])
    return {"factors_within_ends": sum(1 for f in factors_ghz if lowest <= f <= highest),
            "reach_top_ghz": highest, "reach_bottom_ghz": lowest,
            "top_margin_pct": 100 * (highest / max(factors_ghz) - 1),
            "bottom_margin_pct": 100 * (1 - lowest / min(factors_ghz))}


def deck_figures(deck):
    """Names that a deck measures or prints."""
    names = []
    for line in Path(deck).read_text().splitlines():
        measured = re.match(r"\s*\.?meas(?:ure)?\s+\w+\s+(\w+)", line, re.I)
        if measured:
            names.append(measured.group(1).lower())
        printed = re.match(r"\s*print\s+(.+)", line, re.I)
        if printed:
            names += [word.lower() for word in printed.group(1).split()]
    if not names:
        raise MeasurementError(f"{deck} measures and prints nothing")
    return names


def figures_of(run, bench):
    """A run's figures with the end bands' reach for the dco bench. A figure that the
    table shows and the run did not give makes the run a failure."""
    values = dict(run.values)
    try:
        if run.bench == "dco":
            values.update(end_reach(run.values))
        absent = [name for name, _, _ in bench.shown if name not in values]
        if absent:
            raise MeasurementError(f"no {', '.join(absent)}")
    except MeasurementError as error:
        if not run.error:
            run.error = f"figures incomplete: {error}"
    return values


# report

def tree_state():
    def git(*args):
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return done.stdout if done.returncode == 0 else "unknown"
    changed = [line[3:] for line in git("status", "--porcelain").splitlines() if line.strip()]
    return git("rev-parse", "--short", "HEAD").strip(), changed


def table(records):
    lines = [("crossing", "bench", "figure", "value")]
    for crossing, bench, run, values in records:
        status = "ran" if run.exit == 0 and not run.error else f"failed: {run.error}"
        lines.append((crossing["name"], bench.name, "run", status))
        for name, label, scale in bench.shown:
            value = values.get(name)
            lines.append((crossing["name"], bench.name, label,
                          "-" if value is None else f"{value * scale:.4g}"))
    widths = [max(len(line[k]) for line in lines) for k in range(3)]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line[:3], widths))
                     + "  " + line[3] for line in lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", help="run a block deck on $SIGNOFF_HEADER and $SIGNOFF_NETLIST")
    parser.add_argument("--crossing", action="append",
                        choices=[c["name"] for c in CROSSINGS], help="only this crossing")
    parser.add_argument("--bench", action="append",
                        choices=[b.name for b in BENCHES], help="only this bench")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args()
    if args.deck:
        return run_deck(args.deck)

    crossings = [c for c in CROSSINGS if not args.crossing or c["name"] in args.crossing]
    benches = [b for b in BENCHES if not args.bench or b.name in args.bench]
    BUILD.mkdir(parents=True, exist_ok=True)
    commit, changed = tree_state()
    started = time.time()

    # runs, the costliest bench first
    pairs = [(crossing, bench) for bench in benches for crossing in crossings]
    with ThreadPoolExecutor(args.workers) as pool:
        runs = list(pool.map(lambda pair: run_bench(*pair), pairs))

    records = [(crossing, bench, run, figures_of(run, bench))
               for (crossing, bench), run in zip(pairs, runs)]
    cpu = sum(run.cpu_s for run in runs)
    wall = time.time() - started

    # results file and table
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"# make crossings, {stamp}, commit {commit}"
             + (f" with changes in {' '.join(changed)}" if changed else "") + ", schematic",
             f"# {cpu / 60:.1f} CPU minutes in {wall / 60:.1f} minutes, {args.workers} at a time"]
    for crossing in crossings:
        lines.append(f"# {crossing['name']}: {crossing['process']} {crossing['vdd']} V "
                     f"{crossing['temp']} C cscale {crossing['cscale']} "
                     f"rscale {crossing['rscale']} wire {WIRE:g}")
    for crossing, bench, run, values in records:
        prefix = f"{crossing['name']}.{bench.name}"
        lines.append(f"{prefix}.exit = {run.exit}")
        lines.append(f"{prefix}.run_cpu_s = {run.cpu_s:.1f}")
        if run.error:
            lines.append(f"{prefix}.error: {run.error}")
        lines += [f"{prefix}.{name} = {value:.6g}" for name, value in values.items()]
    report = table(records)
    (BUILD / "results.txt").write_text("\n".join(lines) + "\n\n" + report + "\n")
    print(report)
    print(f"crossings: {cpu / 60:.1f} CPU minutes in {wall / 60:.1f} minutes, "
          f"results in {BUILD.relative_to(ROOT) / 'results.txt'}")

    # The figures are held to the specification by reading them; a miss becomes a
    # row of the project's own configuration, which signoff judges.
    failed = [f"{c['name']} {b.name}" for c, b, run, _ in records if run.exit != 0 or run.error]
    if failed:
        print(f"crossings: failed at {', '.join(failed)}")
        return 1
    return 0


def run_deck(deck):
    """A block deck in $SIGNOFF_DIR with signoff's header and netlist, its figures printed."""
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        sources = {"header.sp": os.environ["SIGNOFF_HEADER"],
                   "cells.sp": os.environ["SIGNOFF_NETLIST"]}
    except KeyError as error:
        print(f"deck run needs ${error.args[0]}", file=sys.stderr)
        return 1
    try:
        spicerun.prepare(run_dir)

        # the block decks include header.sp and cells.sp from their run folder
        for name, source in sources.items():
            if Path(source).resolve() != (run_dir / name).resolve():
                shutil.copyfile(source, run_dir / name)
        text = spicerun.run(ROOT / deck, run_dir)
        expected = deck_figures(ROOT / deck)
    except (OSError, spicerun.SimulationError, MeasurementError) as error:
        print(f"deck run failed: {error}", file=sys.stderr)
        return 1
    values = spicerun.printed_values(text)
    for name, value in values.items():
        print(f"{name} = {value:g}")
    absent = [name for name in expected if name not in {key.lower() for key in values}]
    if absent:
        print(f"deck run failed: {deck} printed no {', '.join(absent)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
