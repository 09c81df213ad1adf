"""Settled operating point of the DCO supply regulator: the rail for benches that hold
the DCO on an ideal source, and the .ic lines for benches that run it behind the regulator."""

import argparse
import os
import re
import sys
from pathlib import Path

import spicerun

K = 0.76

# The DCO's mean current at its 4.0 GHz code, the load at which the rail is settled,
# and its current while en holds it (the slvt cell's leakage). Both are from the
# DCO cell drawn for the rail, run by hand on the schematic with its pin on an
# ideal source at the settled rail (dco bench of a655e1d); that cell is not in
# the core yet.
RING_CURRENT = {"typical": 3.67e-3, "slow": 2.46e-3, "fast": 5.54e-3}
HELD_CURRENT = {"typical": 1.82e-3, "slow": 1.20e-3, "fast": 2.74e-3}

# Corners outside the locked table (the crossings) take the current of the
# locked corner of their process. The rail moves by under 2 mV a mA of load
# (the settled rail at the old and new currents above, by hand).
PROCESS_CORNERS = {"tt": "typical", "ss": "slow", "ff": "fast"}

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


def ring_current(corner, process=None):
    """The DCO's current at its 4.0 GHz code at a locked corner, or at a crossing of the
    given process ($SIGNOFF_PROCESS when not given)."""
    if corner in RING_CURRENT:
        return RING_CURRENT[corner]
    process = (process or os.environ.get("SIGNOFF_PROCESS", "")).lower()
    if process not in PROCESS_CORNERS:
        raise spicerun.SimulationError(f"no DCO current for corner {corner} "
                                       f"of process '{process}'")
    return RING_CURRENT[PROCESS_CORNERS[process]]


def static_rail(header, netlist, corner, run_dir, supply=None):
    """The rail that the regulator settles to at the corner's DCO current, for
    benches whose staircases of codes would otherwise measure its transients.

    supply overrides the header's vdd (the drift cases at the supply's ends).
    """
    run_dir = spicerun.prepare(run_dir)
    if supply is not None:
        text = Path(header).read_text()
        text = re.sub(r"^(\s*\.param\s+vdd\s*=\s*)\S+", lambda m: f"{m.group(1)}{supply:g}",
                      text, flags=re.M | re.I)
        header = run_dir / "rail_header.sp"
        header.write_text(text)
    rail, _ = settled(header, netlist, ring_current(corner), run_dir)
    return rail


def ic_lines(nodes, instance):
    return [f".ic v(x{instance}.{name})={value:.6g}" for name, value in sorted(nodes.items())]


def main():
    parser = argparse.ArgumentParser(description="settle the regulator at one corner and load")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--load", type=float, help="DC load current in A (default the corner's RING_CURRENT)")
    args = parser.parse_args()
    run_dir = spicerun.ROOT / "build" / "rail" / args.corner
    run_dir.mkdir(parents=True, exist_ok=True)
    spicerun.write_header(run_dir / "header.sp", args.corner)
    spicerun.write_netlist(run_dir / "cells.sp", ["dco_supply"])
    try:
        load = args.load if args.load is not None else RING_CURRENT[args.corner]
        rail, nodes = settled(run_dir / "header.sp", run_dir / "cells.sp", load, run_dir)
    except spicerun.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"rail = {rail:g}")
    print("\n".join(ic_lines(nodes, "supply")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
