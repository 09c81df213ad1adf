#!/usr/bin/env python3
"""Lock transient of a loop run as a small PNG: phase error and fine code per reference cycle."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
import spicerun  # noqa: E402
from measure.rawfile import read_raw, require  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_dir")
    parser.add_argument("png")
    parser.add_argument("--title", default="Closed loop at 4.0 GHz, typical corner (schematic)")
    args = parser.parse_args()

    run_dir = Path(args.run_dir)
    vdd = spicerun.header_params(run_dir / "header.spice" if (run_dir / "header.spice").exists()
                                 else run_dir / "header.sp")["vdd"]
    record = np.loadtxt(run_dir / "phase_error_ps.txt", ndmin=2)
    if record.shape[1] != 3 or record.shape[0] < 2:
        raise SystemExit(f"{run_dir / 'phase_error_ps.txt'} is not a loop record")
    ref, errors, modelled = record[:, 0], record[:, 1], record[:, 2]
    _, data = read_raw(run_dir / "loop_closed.raw")
    require(data, ["time"] + [f"v(fine{bit})" for bit in range(8)])
    codes = loop.code_at(data, ref + loop.T_REF / 2, vdd)
    cycles = np.arange(len(ref))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    top.plot(cycles, errors, "o-", markersize=3, label="schematic")
    top.plot(cycles, modelled, "-", color="tab:orange", label="model, same start, the run's own period curve")
    top.legend(fontsize=7)
    top.axhline(0, color="grey", linewidth=0.5)
    top.axhspan(-10, 10, color="tab:green", alpha=0.08)
    top.set_ylabel("phase error (ps)")
    top.set_title(args.title, fontsize=9)
    bottom.step(cycles, codes, where="post")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
