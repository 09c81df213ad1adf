"""Gear 0 against the relock run at every corner, for each (beta, alpha) of a grid."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import figures
from .dco import DCO
from .loop import GEAR0, Gains, Noise
from .params import load
from .service import calibrate

BETAS = (24, 32, 40, 48, 56)
ALPHAS = (1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5)
SAME_LIMIT_S = 0.5e-6
DRIFT_LIMIT_S = 1.5e-6


def one_point(task):
    """Failing lanes and worst relocks at one corner; a calibration that does not
    lock fails every lane."""
    path, beta, alpha, step_up, arm_delay, step_up_long = task
    params = load(path)
    gains = Gains(gear0=(beta, alpha), step_up=step_up, arm_delay=arm_delay,
                  step_up_long=step_up_long)
    try:
        calibration = calibrate(DCO(params), gains, Noise(seed=21), params.detector_offset_s)
    except RuntimeError:
        return params.corner, None, np.inf, np.inf
    result = figures.relock(params, gains, calibration=calibration)
    return params.corner, result.failures, result.same_s, result.drift_s


def passes(cells):
    """cells: (failures, same_s, drift_s) of every corner at one point."""
    return all(failures == 0 and same <= SAME_LIMIT_S and drift <= DRIFT_LIMIT_S
               for failures, same, drift in cells)


def cell_text(cell):
    failures, same, drift = cell
    if failures is None:
        return "calibration fails"
    return f"{failures} / {same * 1e9:.0f} / {drift * 1e9:.0f}"


def plateau(betas, alphas, good):
    """Points that pass with both neighbours in beta and in alpha passing too.

    good is betas by alphas. A point on the edge of the grid has an untried
    neighbour, so it is never on the plateau.
    """
    inside = np.zeros_like(good)
    for i in range(1, len(betas) - 1):
        for j in range(1, len(alphas) - 1):
            inside[i, j] = (good[i, j] and good[i - 1, j] and good[i + 1, j]
                            and good[i, j - 1] and good[i, j + 1])
    return inside


def choose(betas, alphas, good, worst_drift):
    """The plateau point whose neighbourhood has the lowest worst drift relock."""
    inside = plateau(betas, alphas, good)
    best, chosen = np.inf, None
    for i, j in zip(*np.nonzero(inside)):
        around = max(worst_drift[i, j], worst_drift[i - 1, j], worst_drift[i + 1, j],
                     worst_drift[i, j - 1], worst_drift[i, j + 1])
        if around < best:
            best, chosen = around, (betas[i], alphas[j])
    return chosen, inside


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", help="parameter sets, one a corner")
    parser.add_argument("--betas", type=float, nargs="+", default=BETAS)
    parser.add_argument("--alphas", type=float, nargs="+", default=ALPHAS)
    parser.add_argument("--step-up", type=int, default=Gains().step_up)
    parser.add_argument("--arm-delay", type=int, default=Gains().arm_delay,
                        help="updates into a gear entered by an advance before a reversal "
                             "arms the step-up")
    parser.add_argument("--step-up-long", type=int, default=Gains().step_up_long,
                        help="run that steps up a gear not yet armed, 0 for never")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args()

    betas, alphas = list(args.betas), list(args.alphas)
    tasks = [(path, beta, alpha, args.step_up, args.arm_delay, args.step_up_long)
             for beta in betas for alpha in alphas for path in args.params]
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(one_point, tasks))

    corners = [load(path).corner for path in args.params]
    cells = {}
    for (path, beta, alpha, *_), (corner, failures, same, drift) in zip(tasks, results):
        cells[beta, alpha, corner] = (failures, same, drift)
    good = np.array([[passes([cells[b, a, c] for c in corners]) for a in alphas] for b in betas])
    worst_drift = np.array([[max(cells[b, a, c][2] for c in corners) for a in alphas]
                            for b in betas])
    chosen, inside = choose(betas, alphas, good, worst_drift)

    print(f"Relock of the model over 30 pairs, 20 phases and the drift cases, tracking beta "
          f"{Gains().beta:g} LSB, step-up after {args.step_up} one-sided decisions, armed after "
          f"an advance by a reversal from update {args.arm_delay + 1} of the gear on"
          + (f" or a run of {args.step_up_long} ({Gains().step_up_long_gear1} in gear 1)"
             if args.step_up_long else "") + ", tracking armed at once; "
          f"{', '.join(args.params)}")
    print("Each corner: failing lanes / worst at the calibration's own conditions (ns) / "
          "worst in the drift cases (ns). A point passes with no failing lane, "
          f"{SAME_LIMIT_S * 1e9:.0f} ns at its own conditions and {DRIFT_LIMIT_S * 1e9:.0f} ns "
          "in the drift cases at every corner; P marks a pass whose four neighbours pass too.")
    print()
    print("| beta0 (LSB) | alpha0 (LSB) | " + " | ".join(corners) + " | pass |")
    print("|---|---|" + "---|" * len(corners) + "---|")
    for i, beta in enumerate(betas):
        for j, alpha in enumerate(alphas):
            row = " | ".join(cell_text(cells[beta, alpha, c]) for c in corners)
            mark = "P" if inside[i, j] else ("yes" if good[i, j] else "no")
            print(f"| {beta:g} | {alpha:g} | {row} | {mark} |")
    print()
    if chosen is None:
        print("no point passes with all four of its neighbours")
        return 1
    print(f"chosen: beta0 = {chosen[0]:g} LSB, alpha0 = {chosen[1]:g} LSB "
          f"(in use: {GEAR0[0]:g}, {GEAR0[1]:g}), the plateau point with the lowest worst "
          "drift relock over itself and its neighbours")
    return 0


if __name__ == "__main__":
    sys.exit(main())
