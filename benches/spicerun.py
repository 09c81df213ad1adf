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


def header_text(name, process, vdd, temp, params):
    """A header like signoff's: the kit's models for the process, temperature and params."""
    model = pdk_root() / "asap7" / "models" / "ngspice" / f"7nm_{process.upper()}.pm"
    lines = [f"* {name}", f".include {model}", ".option seed=1", f".temp {temp}",
             f".param vdd={vdd}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def write_header(path, corner_name, overrides=None):
    """A header like signoff's for one corner of the locked table."""
    corner = corner_table()[corner_name]
    params = dict(corner.get("params", {}))
    params.update(overrides or {})
    Path(path).write_text(header_text(corner_name, corner["process"], corner["vdd"],
                                      corner["temp"], params))


def write_netlist(path, cells=LEAF_CELLS):
    parts = [f"* leaf cells: {' '.join(cells)}"]
    for cell in cells:
        parts.append((ROOT / "circuits" / f"{cell}.sp").read_text())
    Path(path).write_text("\n".join(parts) + "\n")


def views(bench, corner_name, wire=None, cells=LEAF_CELLS):
    """Run folder, header and cell netlist of a bench.

    Under signoff all three are signoff's. For a run by hand the folder is
    $SIGNOFF_DIR or build/BENCH/CORNER[_wireW], and the header and the netlist
    of the named cells are written into it.
    """
    if "SIGNOFF_HEADER" in os.environ:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]))
    suffix = f"_wire{wire:g}" if wire else ""
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / bench / f"{corner_name}{suffix}")
    run_dir.mkdir(parents=True, exist_ok=True)
    header = run_dir / "header.sp"
    netlist = run_dir / "cells.sp"
    write_header(header, corner_name, {"wire": wire} if wire else None)
    write_netlist(netlist, cells)
    return run_dir, header, netlist


def code_bus(name, bits, values, starts, edge=20e-12, ramp=None, digits=6):
    """PWL sources for a code bus taking values[k] from starts[k], through 1k each.

    Each bit moves in `edge`. With ramp, a bit that starts high rises with the
    supply ramp of that length instead of standing at vdd from time zero.
    """
    lines = []
    for bit in range(bits):
        points = [(0.0, (values[0] >> bit) & 1)]
        for start, value in zip(starts[1:], values[1:]):
            level = (value >> bit) & 1
            if level != points[-1][1]:
                points.append((start, points[-1][1]))
                points.append((start + edge, level))
        if ramp is not None and points[0][1]:
            points[0] = (ramp, 1)
            points.insert(0, (0.0, 0))
        pwl = " ".join(f"{t:.{digits}g} {'{vdd}' if v else '0'}" for t, v in points)
        lines.append(f"V{name}{bit} {name}{bit}_src 0 pwl({pwl})")
        lines.append(f"R{name}{bit} {name}{bit}_src {name}{bit} {{1k*rscale}}")
    return lines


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
                "Error during", "no such node"):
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
