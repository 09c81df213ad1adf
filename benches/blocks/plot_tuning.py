#!/usr/bin/env python3
"""Tuning curves from a DCO sweep table (band, fine, f_hz) as a small PNG."""

import argparse
import csv
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("png")
    parser.add_argument("--title", default="DCO tuning, typical corner (schematic)")
    args = parser.parse_args()

    bands = defaultdict(dict)
    with open(args.table) as handle:
        for row in csv.DictReader(handle):
            bands[int(row["band"])][int(row["fine"])] = float(row["f_hz"]) / 1e9

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for band in sorted(bands):
        codes = sorted(bands[band])
        axis.plot([band] * 2, [bands[band][codes[0]], bands[band][codes[-1]]],
                  color="tab:blue", linewidth=3, solid_capstyle="butt")
    for target in (2.0, 2.25, 2.5, 3.0, 3.5, 4.0):
        axis.axhline(target, color="grey", linewidth=0.5, linestyle=":")
    axis.set_xlabel("band code (fine 0 to 255 as a bar)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
