"""Relock on the whole band table at every corner, with and without the corner's noise."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import figures
from .dco import DCO
from .loop import Gains, Noise
from .params import load
from .service import FACTORS, calibrate

SEEDS = (1, 2, 3)
LANDING_MARGIN = 1.5


def one_run(task):
    path, seed, open_run = task
    params = load(path)
    gains = Gains()
    calibration = calibrate(DCO(params), gains, Noise(seed=21), params.detector_offset_s)
    noise = Noise.of(params, seed) if seed else None
    result = figures.relock(params, gains, calibration=calibration, noise=noise,
                            open_run=open_run)
    return (params.corner, seed, result.worst_s, result.same_s, result.drift_s, result.failures,
            result.unmeasured, figures.landing_by_factor(result))


def reach(path):
    params = load(path)
    return params.corner, figures.pull_in(params, Gains())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", help="parameter sets, one a corner")
    parser.add_argument("--arithmetic-only", action="store_true",
                        help="land every change by the drift arithmetic alone, without an open run")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args()

    tasks = [(path, seed, not args.arithmetic_only) for path in args.params
             for seed in (0, *SEEDS)]
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(one_run, tasks))
        pull_in = dict(pool.map(reach, args.params))

    print("corner  seed  worst ns  same ns  drift ns  failing  unmeasured")
    for corner, seed, worst, same, drift, failures, unmeasured, _ in results:
        label = "none" if seed == 0 else str(seed)
        print(f"{corner:8s}{label:>5s}{worst * 1e9:10.0f}{same * 1e9:9.0f}{drift * 1e9:10.0f}"
              f"{failures:9d}{unmeasured:12d}")

    print()
    print("worst landing / gear 0's slip-free pull-in (LSB) by target factor")
    print("corner  " + "".join(f"{f'N = {n}':>14s}" for n in FACTORS) + "   share")
    failed = False
    for corner in dict.fromkeys(result[0] for result in results):
        landing = {}
        for result in results:
            if result[0] == corner:
                for n, error in result[7].items():
                    landing[n] = max(landing.get(n, 0.0), error)
        share = max(landing[n] * LANDING_MARGIN / max(pull_in[corner][n], 1) for n in landing)
        cells = "".join(f"{f'{landing.get(n, np.nan):.0f} / {pull_in[corner][n]}':>14s}"
                        for n in FACTORS)
        print(f"{corner:8s}{cells}{share:8.2f}")
        failed |= share > 1
    failed |= any(result[5] for result in results)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
