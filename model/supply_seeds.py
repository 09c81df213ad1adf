"""Supply steps over many noise seeds at every corner, to show the margin of the held step."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import figures
from .dco import DCO
from .loop import Gains, Noise
from .params import load
from .service import calibrate

SEEDS = tuple(range(1, 11))


def one_corner(task):
    """Slipped lanes of each step and sign, summed over the seeds, and the held
    step of each seed."""
    path, seeds = task
    params = load(path)
    gains = Gains()
    calibration = calibrate(DCO(params), gains, Noise(seed=21), params.detector_offset_s)
    slipped = np.zeros((len(figures.SUPPLY_STEPS_MV), 2), dtype=int)
    held_mv = []
    for seed in seeds:
        step = figures.supply_step(params, gains, seed=seed, offset=calibration.offset)
        slipped += ~step.held
        held_mv.append(step.held_mv)
    return params.corner, slipped, held_mv


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", help="parameter sets, one a corner")
    parser.add_argument("--seeds", type=int, nargs="+", default=SEEDS)
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args()

    tasks = [(path, list(args.seeds)) for path in args.params]
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(one_corner, tasks))

    gains = Gains()
    lanes = 2 * len(args.seeds)
    print(f"Model supply steps, gear 0 ({gains.gear0[0]:g}, {gains.gear0[1]:g}) LSB, R "
          f"{gains.step_up}, arm delay {gains.arm_delay}, unarmed step-up after "
          f"{gains.step_up_long or 'never'} ({gains.step_up_long_gear1} in gear 1), seeds {', '.join(map(str, args.seeds))}; "
          f"{', '.join(args.params)}")
    print(f"Each cell: slipped lanes of {lanes} (both signs, every seed) at that step.")
    print()
    steps = " | ".join(f"{step:g} mV" for step in figures.SUPPLY_STEPS_MV)
    print(f"| corner | {steps} | held step by seed (mV) |")
    print("|---|" + "---|" * len(figures.SUPPLY_STEPS_MV) + "---|")
    for corner, slipped, held_mv in results:
        cells = " | ".join(str(count) for count in slipped.sum(axis=1))
        print(f"| {corner} | {cells} | {', '.join(f'{value:g}' for value in held_mv)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
