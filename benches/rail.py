"""Settled operating point of the DCO supply regulator, for the .ic lines of benches that use it."""

import argparse
import re
import sys
from pathlib import Path

import spicerun

DECK = """DCO supply regulator settled at a DC load
.include {header}
.include {netlist}
Vsupply vdd 0 {{vdd}}
Vbypass bypass 0 0
X{instance} vdd 0 bypass rail dco_supply
Iload rail 0 {load:g}
.control
op
print all
echo SIM_END
.endc
.end
"""


def settled(header, netlist, load_current, run_dir, instance="supply"):
    """Rail voltage and the instance's internal node voltages at a DC load current.

    The nodes come back without the instance prefix, so the caller can place them
    under its own instance name with ic_lines().
    """
    run_dir = spicerun.prepare(run_dir)
    deck = run_dir / "rail_op.sp"
    deck.write_text(DECK.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                                instance=instance, load=load_current))
    text = spicerun.run(deck, run_dir)
    prefix = f"x{instance}.".lower()
    nodes = {}
    rail = None
    for line in text.splitlines():
        match = re.match(r"\s*(?:v\()?([\w.#]+)\)?\s*=\s*([-+0-9.eE]+)\s*$", line)
        if not match:
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        if name == "rail":
            rail = value
        elif name.startswith(prefix):
            nodes[name[len(prefix):]] = value
    if rail is None or not nodes:
        raise spicerun.SimulationError(f"no settled rail in {run_dir / 'rail_op.log'}")
    return rail, nodes


def ic_lines(nodes, instance):
    return [f".ic v(x{instance}.{name})={value:.6g}" for name, value in sorted(nodes.items())]


def main():
    parser = argparse.ArgumentParser(description="settle the regulator at one corner and load")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--load", type=float, default=2.2e-3, help="DC load current in A")
    args = parser.parse_args()
    run_dir = spicerun.ROOT / "build" / "rail" / args.corner
    run_dir.mkdir(parents=True, exist_ok=True)
    spicerun.write_header(run_dir / "header.sp", args.corner)
    spicerun.write_netlist(run_dir / "cells.sp", ["dco_supply"])
    try:
        rail, nodes = settled(run_dir / "header.sp", run_dir / "cells.sp", args.load, run_dir)
    except spicerun.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"rail = {rail:g}")
    print("\n".join(ic_lines(nodes, "supply")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
