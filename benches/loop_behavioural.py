#!/usr/bin/env python3
"""Settling run of the loop with a behavioural DCO, divider and detector.

The logic is the same d_cosim library as in the transistor loop. The DCO's
period is t0 (1 + kband band) (1 - kfine (fine - 128)), so the preset follows
from the parameters and needs no open-loop runs.
"""

import argparse
import sys
from pathlib import Path

import loop
import spicerun
from measure import MeasurementError


def preset_for(t0, kband, kfine, target):
    best = None
    for band in range(64):
        code = 128 + (1 - target / (t0 * (1 + kband * band))) / kfine
        if 0 <= code <= 255 and (best is None or abs(code - 128) < abs(best[1] - 128)):
            best = (band, code)
    if best is None:
        raise MeasurementError("no band of the behavioural DCO reaches the target")
    return best


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(loop.ROOT / "build" / "loop_behavioural"))
    parser.add_argument("--corner", default="typical")
    # defaults fitted to the transistor DCO at typical: band 0 at 5.72 GHz with
    # fine 128, 4.0 GHz in band 9, and a fine LSB of 0.047 ps there
    parser.add_argument("--t0", type=float, default=174.8e-12)
    parser.add_argument("--kband", type=float, default=0.0493)
    parser.add_argument("--kfine", type=float, default=1.89e-4)
    parser.add_argument("--offset-lsb", type=float, default=0.0)
    parser.add_argument("--gears", default="", help="schedule such as 0:16,1:32,2:32,3:30")
    parser.add_argument("--initial-ps", type=float, default=loop.INITIAL_ERROR * 1e12)
    args = parser.parse_args()

    loop.INITIAL_ERROR = args.initial_ps * 1e-12
    run_dir = spicerun.prepare(Path(args.out).resolve())
    header = run_dir / "header.sp"
    spicerun.write_header(header, args.corner)
    with open(header, "a") as handle:
        handle.write(".options reltol=1e-6\n")
    vdd = spicerun.header_params(header)["vdd"]

    # DCO parameters into the subcircuit defaults
    model = loop.BEHAVIOURAL_CORE.read_text().replace(
        "params: t0=172.4p kband=0.045 kfine=2.5e-4",
        f"params: t0={args.t0:.6g} kband={args.kband:.6g} kfine={args.kfine:.6g}")
    local_model = run_dir / "pll_core_behavioural.sp"
    local_model.write_text(model)
    loop.BEHAVIOURAL_CORE = local_model

    band, code = preset_for(args.t0, args.kband, args.kfine, loop.T_REF / loop.N_RATIO)
    lsb_period = args.t0 * (1 + args.kband * band) * args.kfine
    print(f"preset_band = {band}")
    print(f"preset_fine = {code + args.offset_lsb:.4f}")
    for line in loop.run_loop(run_dir, header, None, vdd, band, code + args.offset_lsb,
                              lsb_period, loop.parse_schedule(args.gears)):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, MeasurementError) as error:
        print(f"behavioural loop failed: {error}", file=sys.stderr)
        sys.exit(1)
