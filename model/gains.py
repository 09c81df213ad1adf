"""Tracking gains against each corner's measured noise: jitter and bandwidth for each beta."""

import argparse
import sys

import numpy as np

from . import figures
from .params import load

BETAS = (0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 1.0, 1.5, 2.0)
BANDWIDTH_LIMIT = 25e6
TARGET_S = 1.5e-12              # the plan's target at slow; the specification's limit is 5 ps
POWER_FACTORS = (1.5, 2, 3, 4, 6, 8)


def choose(betas, rms, bandwidths):
    """The beta with the lowest worst-corner jitter among those under the bandwidth
    limit at every corner. rms and bandwidths are corners by betas."""
    allowed = np.all(bandwidths < BANDWIDTH_LIMIT, axis=0)
    if not allowed.any():
        return None
    worst = np.where(allowed, rms.max(axis=0), np.inf)
    return betas[int(np.argmin(worst))]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", help="parameter sets, one a corner")
    parser.add_argument("--betas", type=float, nargs="+", default=BETAS)
    args = parser.parse_args()

    betas = np.array(args.betas)
    rms, bandwidths, names = [], [], []
    for path in args.params:
        params = load(path)
        corner_rms, corner_bw = figures.sweep(params, betas)
        rms.append(corner_rms)
        bandwidths.append(corner_bw)
        names.append(params.corner)
        walk = figures.dco_walk(params)
        print(f"{params.corner}: DCO walk {walk * 1e12:.3f} ps a reference cycle "
              f"(model estimate from the ISF and .noise, {path})")
    rms, bandwidths = np.array(rms), np.array(bandwidths)

    print()
    print("| beta (LSB) | alpha (LSB) | tracking step at 4.0 GHz, typical (ps) | "
          + " | ".join(f"rj {name} (ps) | bw {name} (MHz)" for name in names) + " |")
    print("|" + "---|" * (3 + 2 * len(names)))
    first = load(args.params[0])
    for k, beta in enumerate(betas):
        step = figures.tracking_step(first, figures.Gains(beta)) * 1e12
        cells = " | ".join(f"{rms[c, k] * 1e12:.3f} | {bandwidths[c, k] / 1e6:.1f}"
                           for c in range(len(names)))
        print(f"| {beta:g} | {beta ** 2 / 256:.3g} | {step:.3f} | {cells} |")
    chosen = choose(betas, rms, bandwidths)
    print()
    if chosen is None:
        print("no beta keeps the bandwidth under 25 MHz at every corner")
        return 1
    print(f"chosen: beta = {chosen:g} LSB, alpha = {chosen ** 2 / 256:.6g} LSB "
          f"(beta^2 / 256); random jitter is a model estimate from simulated sensitivities "
          f"and device noise")

    # DCO power needed for the target at the worst corner, if it is missed
    worst = int(np.argmax(rms[:, list(betas).index(chosen)]))
    if rms[worst, list(betas).index(chosen)] > TARGET_S:
        params = load(args.params[worst])
        print()
        print(f"{names[worst]}: the DCO's noise scaled by 1/k, as for k times its power at the "
              "same frequency, best beta under the bandwidth limit")
        print("| k | beta (LSB) | rj (ps) | bw (MHz) |")
        print("|---|---|---|---|")
        white, flicker = params.white_fm, params.flicker_fm
        for factor in POWER_FACTORS:
            params.white_fm, params.flicker_fm = white / factor, flicker / factor
            scaled_rms, scaled_bw = figures.sweep(params, betas)
            allowed = scaled_bw < BANDWIDTH_LIMIT
            best = int(np.argmin(np.where(allowed, scaled_rms, np.inf)))
            print(f"| {factor:g} | {betas[best]:g} | {scaled_rms[best] * 1e12:.3f} | "
                  f"{scaled_bw[best] / 1e6:.1f} |")
            if scaled_rms[best] <= TARGET_S:
                break
    return 0


if __name__ == "__main__":
    sys.exit(main())
