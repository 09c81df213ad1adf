"""Step-up run length against supply steps, random jitter and relock at every corner."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor

from . import figures
from .dco import DCO
from .loop import Gains, Noise
from .params import load
from .service import calibrate

RUNS = (8, 12, 16, 24, 32)


def one_point(task):
    path, run, arm_delay, step_up_long = task
    params = load(path)
    gains = Gains(step_up=run, arm_delay=arm_delay, step_up_long=step_up_long)
    calibration = calibrate(DCO(params), gains, Noise(seed=21), params.detector_offset_s)
    step = figures.supply_step(params, gains, offset=calibration.offset)
    jitter = figures.jitter(params, gains)
    relock = figures.relock(params, gains, calibration=calibration)
    return {"corner": params.corner, "step_mv": step.held_mv, "swing_ps": step.swing_s * 1e12,
            "rj_ps": jitter.rms_s["total"] * 1e12, "supply_ps": jitter.rms_s["supply"] * 1e12,
            "failures": relock.failures, "same_ns": relock.same_s * 1e9,
            "drift_ns": relock.drift_s * 1e9}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", help="parameter sets, one a corner")
    parser.add_argument("--runs", type=int, nargs="+", default=RUNS)
    parser.add_argument("--arm-delay", type=int, default=Gains().arm_delay)
    parser.add_argument("--step-up-long", type=int, default=Gains().step_up_long,
                        help="run that steps up a gear not yet armed, 0 for never")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args()

    tasks = [(path, run, args.arm_delay, args.step_up_long)
             for run in args.runs for path in args.params]
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(one_point, tasks))

    gains = Gains()
    print(f"Model, gear 0 ({gains.gear0[0]:g}, {gains.gear0[1]:g}) LSB, tracking beta "
          f"{gains.beta:g} LSB, arm delay {args.arm_delay}, unarmed step-up after "
          f"{args.step_up_long or 'never'} ({gains.step_up_long_gear1} in gear 1); "
          f"{', '.join(args.params)}")
    print("Supply step: largest held of 0.5 to 10 mV at both signs for 8,000 cycles; swing: "
          "peak phase error after 1 mV. Random jitter 100 kHz to 100 MHz with the corner's "
          "noise, and with 100 uV rms of supply noise added (estimate). Relock: failing lanes / "
          "worst at the calibration's own conditions / worst in the drift cases.")
    print()
    print("| R | corner | supply step (mV) | swing at 1 mV (ps) | rj (ps) | rj with supply "
          "noise (ps) | relock (lanes / ns / ns) |")
    print("|---|---|---|---|---|---|---|")
    for (path, run, *_), item in zip(tasks, results):
        print(f"| {run} | {item['corner']} | {item['step_mv']:g} | {item['swing_ps']:.0f} | "
              f"{item['rj_ps']:.3f} | {item['supply_ps']:.2f} | {item['failures']} / "
              f"{item['same_ns']:.0f} / {item['drift_ns']:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
