#!/usr/bin/env python3
"""Tuning curves from the dco bench's band table as a small PNG."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure.overlap import read_table  # noqa: E402

FACTORS_GHZ = (2.0, 2.25, 2.5, 3.0, 3.5, 4.0)
CODES = {0: "fine 0", 128: "fine 128", 255: "fine 255"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="dco_table.csv written by benches/dco.py")
    parser.add_argument("png")
    parser.add_argument("--title", required=True)
    args = parser.parse_args()

    table = read_table(args.table)
    bands = sorted(table)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for code, label in CODES.items():
        axis.plot(bands, [table[band][code] / 1e9 for band in bands], linewidth=1, label=label)
    for ghz in FACTORS_GHZ:
        axis.axhline(ghz, color="grey", linewidth=0.5, linestyle=":")
        axis.text(bands[-1], ghz, f" {ghz:g}", fontsize=7, va="center", ha="left")
    low = min(min(points.values()) for points in table.values()) / 1e9
    high = max(max(points.values()) for points in table.values()) / 1e9
    axis.set_yscale("log")
    axis.set_ylim(low / 1.05, high * 1.05)
    ticks = [tick for tick in (0.5, 0.7, 1, 1.5, 2, 3, 4, 6, 8)
             if low / 1.05 <= tick <= high * 1.05]
    axis.set_yticks(ticks, [f"{tick:g}" for tick in ticks])
    axis.minorticks_off()
    axis.set_xlim(bands[0], bands[-1])
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(args.title, fontsize=9)
    axis.legend(fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
