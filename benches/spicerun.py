#!/usr/bin/env python3
"""Run folders and ngspice runs for the benches.

Under signoff the header and the cell netlist come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. While designing, `python3 benches/spicerun.py DECK --corner
typical` writes the same two files itself from the locked corner table and the
circuits in circuits/, so a block deck runs the same way in both cases.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bbpll.limits.toml"
LEAF_CELLS = ["dco", "prescaler23", "swallow_counter", "program_counter",
              "bbpd", "spine_driver"]


class SimulationError(RuntimeError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def corner_table():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def write_header(path, corner_name, overrides=None):
    """A header like signoff's for one corner of the locked table."""
    corner = corner_table()[corner_name]
    params = dict(corner.get("params", {}))
    params.update(overrides or {})
    model = pdk_root() / "asap7" / "models" / "ngspice" / f"7nm_{corner['process'].upper()}.pm"
    lines = [f"* {corner_name}", f".include {model}", ".option seed=1",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def write_netlist(path, cells=LEAF_CELLS):
    parts = [f"* leaf cells: {' '.join(cells)}"]
    for cell in cells:
        parts.append((ROOT / "circuits" / f"{cell}.sp").read_text())
    Path(path).write_text("\n".join(parts) + "\n")


def prepare(run_dir):
    """One run folder a worker: the kit's compact model and one thread."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.exists():
        raise SimulationError(f"missing compact model {osdi}")
    (run_dir / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")
    return run_dir


def header_params(header):
    """The .param values of a header, as floats."""
    values = {}
    for line in Path(header).read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)", line, re.I)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def run(deck, run_dir, end_marker="SIM_END", timeout=None):
    """Run ngspice in batch mode and insist that the deck printed its end marker.

    ASAP7 can abort a transient with exit code 0, so every deck echoes a marker
    after its last analysis and a run without it is a failure.
    """
    run_dir = Path(run_dir)
    log = run_dir / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())], cwd=run_dir,
                              stdout=out, stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise SimulationError(f"ngspice exited {proc.returncode} on {deck}, see {log}")
    if end_marker not in text:
        raise SimulationError(f"{deck} stopped before its end, see {log}")
    for bad in ("timestep too small", "simulation(s) aborted", "Error on line",
                "Error during"):
        if bad.lower() in text.lower():
            raise SimulationError(f"{deck}: '{bad}' in {log}")
    return text


def printed_values(text):
    """name = number lines of an ngspice log."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def main():
    parser = argparse.ArgumentParser(description="run one block deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--out", help="run folder (default build/blocks/DECK/CORNER)")
    args = parser.parse_args()

    deck = Path(args.deck)
    overrides = {"wire": args.wire} if args.wire else {}
    run_dir = Path(args.out or ROOT / "build" / "blocks" / deck.stem / args.corner)
    prepare(run_dir)
    write_header(run_dir / "header.sp", args.corner, overrides)
    write_netlist(run_dir / "cells.sp",
                  [c for c in LEAF_CELLS + ["pll_core"] if (ROOT / "circuits" / f"{c}.sp").exists()])
    try:
        text = run(deck, run_dir)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in printed_values(text).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
