#!/usr/bin/env python3
"""Loop logic bench: cocotb cases around the model in Icarus and Verilator, and the reset test.

The cases run once for each corner's committed parameter set in model/params.
By hand, run `python3 benches/logic.py` from the repository root. While
designing, --corner, --sim and --cases narrow the run, and LOGIC_PARAMS_DIR
points it at another folder of parameter sets.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "tests" / "logic"
sys.path[:0] = [str(LOGIC), str(ROOT)]

import cocotb_tools.runner as runner  # noqa: E402

RTL = ["feedback_counter", "band_search", "fine_search", "loop_filter", "dsm", "lock_detector",
       "factor_switch", "pll_regs", "startup_sequencer", "pll_ctrl"]
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in RTL] + [LOGIC / "logic_top.sv"]
CORNERS = ("typical", "slow", "fast")
SIMULATORS = ("icarus", "verilator")

# The cold starts cost about 150 us of simulated time each, so Icarus skips them
COLD_STARTS = {"icarus": 0, "verilator": 2}

# One compile job, as the bench shares the machine
runner.MAX_PARALLEL_BUILD_JOBS = 1


class BenchError(RuntimeError):
    pass


def build(simulator, folder):
    sim = runner.get_runner(simulator)
    arguments = ["--x-initial-edge", "-Wno-fatal"] if simulator == "verilator" else []
    try:
        sim.build(sources=SOURCES, hdl_toplevel="logic_top", build_dir=folder,
                  timescale=("1ns", "1ps"), build_args=arguments, always=True,
                  log_file=folder / "build.log")
    except Exception as error:
        raise BenchError(f"{simulator} build failed: {error}") from None
    return sim


def run_cases(sim, simulator, corner, folder, cases):
    params = ROOT / "model" / "params" / f"{corner}.toml"
    if os.environ.get("LOGIC_PARAMS_DIR"):
        params = Path(os.environ["LOGIC_PARAMS_DIR"]) / f"{corner}.toml"
    if not params.is_file():
        raise BenchError(f"no parameter set {params}")
    results = folder / f"results_{corner}.xml"
    results.unlink(missing_ok=True)
    environment = {"LOGIC_PARAMS": str(params.resolve()),
                   "LOGIC_COLD_STARTS": str(COLD_STARTS[simulator]),
                   "PYTHONHASHSEED": "0"}
    try:
        sim.test(test_module="logic_cases", hdl_toplevel="logic_top", build_dir=folder,
                 test_dir=folder, results_xml=results.name, extra_env=environment,
                 testcase=cases, seed=1, log_file=folder / f"run_{corner}.log")
    except Exception as error:
        raise BenchError(f"{simulator} run at {corner} failed: {error}") from None
    return read_results(results)


def read_results(path):
    """Cases run, cases failed and the failed names from a cocotb results file."""
    if not Path(path).is_file():
        raise BenchError(f"no results file {path}")
    try:
        total, failed = runner.get_results(Path(path))
        cases = ElementTree.parse(path).getroot().iter("testcase")
    except Exception as error:
        raise BenchError(f"unreadable results file {path}: {error}") from None
    names, skipped = [], 0
    for case in cases:
        if case.find("skipped") is not None:
            skipped += 1
        elif case.find("failure") is not None or case.find("error") is not None:
            names.append(case.get("name"))
    if len(names) != failed:
        raise BenchError(f"{path}: {failed} failures counted but {len(names)} named")
    return total - skipped, failed, names


def cpu_seconds(start, children):
    """CPU of this process and its children since process_time() and os.times() gave start and children."""
    now = os.times()
    return (time.process_time() - start) + (now.children_user - children.children_user) \
        + (now.children_system - children.children_system)


def reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "tb_reset.vvp"
    sources = [str(path) for path in SOURCES[:-1]] + [str(ROOT / "tests" / "rtl" / "tb_reset.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests" / "rtl"), "-s", "tb_reset",
                            "-o", str(binary)] + sources,
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"reset test build failed: {built.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    found = re.search(r"^reset_unknown_outputs = (\d+)$", ran.stdout, re.MULTILINE)
    if ran.returncode != 0 or found is None:
        raise BenchError(f"reset test did not finish: {ran.stdout[-500:]} {ran.stderr[-500:]}")
    return int(found.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=CORNERS, action="append")
    parser.add_argument("--sim", choices=SIMULATORS, action="append")
    parser.add_argument("--cases", nargs="*", help="cocotb test names (default: all)")
    args = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    start = time.process_time()
    children = os.times()

    cases = failures = 0
    missed = []
    for simulator in args.sim or SIMULATORS:
        folder = (work / simulator).resolve()
        sim = build(simulator, folder)
        for corner in args.corner or CORNERS:
            total, failed, names = run_cases(sim, simulator, corner, folder, args.cases)
            cases += total
            failures += failed
            missed += [f"{simulator} {corner} {name}" for name in names]
    unknown = reset_test(work / "reset")

    for name in missed:
        print(f"# missed: {name}")
    cpu = cpu_seconds(start, children)
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
