#!/usr/bin/env python3
"""Driver bench: the C driver through ctypes in Verilator, around the model of each corner.

By hand, run `python3 benches/driver.py` from the repository root. While
designing, --corner narrows the parameter sets, and the trace then runs at the
first one given.
"""

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "driver"
sys.path[:0] = [str(CASES), str(ROOT / "tests" / "logic"), str(ROOT / "benches"), str(ROOT)]

import cocotb_tools.runner as runner  # noqa: E402
import logic  # noqa: E402
from logic import BenchError, cpu_seconds, read_results  # noqa: E402

CORNERS = ("typical", "slow", "fast")
FACTORS = (8, 9, 10, 12, 14, 16)
LIBRARY = Path("build") / "driver" / "libpll_driver.so"
TRACE = ROOT / "tests" / "cases" / "driver_occupancy_trace.csv"

runner.MAX_PARALLEL_BUILD_JOBS = 2


def build_library():
    made = subprocess.run(["make", "-s", str(LIBRARY)], cwd=ROOT, capture_output=True, text=True)
    if made.returncode != 0:
        raise BenchError(f"driver library build failed: {made.stdout[-800:]} {made.stderr[-800:]}")
    return (ROOT / LIBRARY).resolve()


def build(folder):
    sim = runner.get_runner("verilator")
    try:
        sim.build(sources=logic.SOURCES, hdl_toplevel="logic_top", build_dir=folder,
                  timescale=("1ns", "1ps"), build_args=["--x-initial-edge", "-Wno-fatal"],
                  always=True, log_file=folder / "build.log")
    except Exception as error:
        raise BenchError(f"verilator build failed: {error}") from None
    return sim


def read_figures(path, corners):
    """Factors locked at every corner, correct saturation reports and policy requests."""
    if not Path(path).is_file():
        raise BenchError(f"no figures file {path}")
    try:
        figures = json.loads(Path(path).read_text())
    except ValueError as error:
        raise BenchError(f"unreadable figures file {path}: {error}") from None
    locked = set(FACTORS)
    for corner in corners:
        found = figures.get(f"locked_{corner}")
        if not isinstance(found, list) or not set(found) <= set(FACTORS):
            raise BenchError(f"{path}: no factors recorded at {corner}")
        locked &= set(found)
    reports = 0
    for corner in corners:
        found = figures.get(f"saturation_{corner}")
        if found not in (0, 1):
            raise BenchError(f"{path}: no saturation report recorded at {corner}")
        reports += found
    requests = figures.get("policy_requests")
    if not isinstance(requests, list):
        raise BenchError(f"{path}: no policy requests recorded")
    return len(locked), reports, len(requests)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=CORNERS, action="append")
    args = parser.parse_args()
    corners = args.corner or list(CORNERS)

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "driver_bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = time.process_time()
    children = os.times()

    library = build_library()
    folder = work / "verilator"
    sim = build(folder)
    results = folder / "results.xml"
    figures = folder / "figures.json"
    results.unlink(missing_ok=True)
    figures.unlink(missing_ok=True)
    environment = {"DRIVER_LIBRARY": str(library),
                   "DRIVER_PARAMS_DIR": str(ROOT / "model" / "params"),
                   "DRIVER_CORNERS": ",".join(corners),
                   "DRIVER_FIGURES": str(figures),
                   "DRIVER_TRACE": str(TRACE),
                   "PYTHONHASHSEED": "0"}
    try:
        sim.test(test_module="driver_cases", hdl_toplevel="logic_top", build_dir=folder,
                 test_dir=folder, results_xml=results.name, extra_env=environment,
                 seed=1, log_file=folder / "run.log")
    except Exception as error:
        raise BenchError(f"verilator run failed: {error}") from None
    cases, failures, missed = read_results(results)
    locked, reports, requests = read_figures(figures, corners)

    for name in missed:
        print(f"# missed: {name}")
    cpu = cpu_seconds(start, children)
    print(f"factors_locked = {locked}")
    print(f"saturation_errors_reported = {reports}")
    print(f"policy_requests = {requests}")
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"driver bench: {error}", file=sys.stderr)
        sys.exit(1)
