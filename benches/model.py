#!/usr/bin/env python3
"""Block measurements at one corner, the fitted parameter set and the model's figures."""

import argparse
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# The root goes first, because this file's own name would hide the model package.
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import dco_bands  # noqa: E402
import dco_noise  # noqa: E402
import detector_timing  # noqa: E402
import spicerun  # noqa: E402
from block_runs import Corner  # noqa: E402
from dco_bands import FACTORS, T_REF  # noqa: E402
from measure import MeasurementError  # noqa: E402
from model import figures, noise  # noqa: E402
from model import params as model_params  # noqa: E402
from model.dco import DCO  # noqa: E402
from model.loop import Noise  # noqa: E402
from model.service import calibrate  # noqa: E402


def measure_blocks(corner, gains, full_table=False):
    """Everything the model needs from the transistors at this corner."""
    stages = {}
    clock = cpu_seconds()

    def stage(name):
        nonlocal clock
        now = cpu_seconds()
        stages[name] = now - clock
        clock = now

    _, _, guess = dco_bands.coarse_bands(corner)
    top = (1 << corner.band_bits) - 1
    wanted = list(range(top + 1)) if full_table else dco_bands.slice_bands(corner, guess)
    bands, p0, p128, p255 = dco_bands.band_table(corner, wanted, guess)
    stage("band_table")

    near = dco_bands.factor_bands(bands, p128)
    drift_bands = sorted({near[16], near[8]})
    measured = dict(zip(bands.tolist(), p128))
    vdd_points, vdd_ratio, temp_points, temp_ratio = dco_bands.drift(
        corner, drift_bands, lambda band: measured.get(band, guess(band)))
    stage("drift")

    # DCO noise at the setting nearest 4.0 GHz
    target = T_REF / 16
    band = near[16]
    fine = dco_bands.fine_code(bands, p0, p128, p255, band, target)
    dco = dco_noise.fm_noise(corner, band, fine, target)
    stage("dco_noise")

    offset, after_early, after_late, flip_runs, balance = detector_timing.flip_offset(corner)
    sampler_sigma, buffer_sigma, detector_details = detector_timing.timing_noise(corner, balance)
    detector_sigma = math.hypot(sampler_sigma, buffer_sigma)
    stage("detector")

    steps = 100 * (p0 / p255 - 1) / 255
    rails = rail_points(corner, vdd_points, temp_points)
    notes = ["DCO on an ideal source at the regulator's settled rail: "
             + ", ".join(f"{level:.4f} V at {vdd:g} V and {temp:g} C"
                         for (vdd, temp), level in rails.items())]
    if not full_table:
        notes.append("band table slice: bands between the measured ones are interpolated "
                     "in log period")
    params = model_params.ParameterSet(
        corner=corner.name, process=corner.process, vdd=corner.vdd, temp=corner.temp,
        cscale=corner.params.get("cscale", 1.0), wire=corner.params.get("wire", 1.0),
        bands=bands, period_fine0_s=p0, period_fine128_s=p128, period_fine255_s=p255,
        drift_bands=np.array(drift_bands), vdd_points=vdd_points, vdd_ratio=vdd_ratio,
        temp_points=temp_points, temp_ratio=temp_ratio, detector_offset_s=offset,
        detector_noise_s=detector_sigma, white_fm=dco["white_fm"], flicker_fm=dco["flicker_fm"],
        fine_step_max_pct=float(steps.max()),
        time_step_s=float(min(p255) / dco_bands.STEPS_PER_CYCLE), notes=notes)

    # bands of the relock lanes at each drift case, until the check finds none missing
    rows, passes, missing = dco_bands.relock_rows(corner, params, gains)
    stage("drift_table")

    details = {"stages": stages, "dco": dco, "noise_band": band, "noise_fine": fine,
               "rails": rails,
               "drift_table_rows": len(rows), "drift_table_passes": passes,
               "drift_table_missing": missing,
               "detector_after_early_s": after_early, "detector_after_late_s": after_late,
               "detector_flip_runs": flip_runs, "detector_sampler_s": sampler_sigma,
               "detector_buffer_s": buffer_sigma, **detector_details}
    return params, details


def rail_points(corner, vdd_points, temp_points):
    """Rail of every supply and temperature point that the drift ratios name."""
    points = [(vdd, corner.temp) for vdd in vdd_points]
    points += [(corner.vdd, temp) for temp in temp_points if temp != corner.temp]
    return {(float(vdd), float(temp)): dco_bands.rail_level(corner, vdd, temp)
            for vdd, temp in points}


def block_figures(corner, details):
    """The DCO's noise against the ideal ring, the detector's noise by part and the
    drift table's rows and passes."""
    dco = details["dco"]
    white, flicker, power = dco["white_fm"], dco["flicker_fm"], dco["power_w"]
    bound = noise.ring_bound(power, corner.temp)
    level = noise.phase_noise_dbc(white, flicker, 1e6, figures.F_OUT)
    figures_out = [(f"dco_rail_v_{round(vdd * 1000)}mv_{temp:g}c", level)
                   for (vdd, temp), level in details["rails"].items()]
    figures_out += [
        ("dco_white_fm", white),
        ("dco_flicker_fm", flicker),
        ("dco_power_mw", power * 1e3),
        ("dco_fm_bound", bound),
        ("dco_bound_margin_db", 10 * math.log10(white / bound)),
        ("dco_l1mhz_dbc", level),
        ("dco_fom_db", noise.figure_of_merit(level, 1e6, figures.F_OUT, power)),
    ]
    figures_out += [(f"dco_white_share_{group}", share)
                    for group, share in dco["white_share"].items()]
    figures_out += [
        ("dco_rail_isf_spread", dco["rail_isf_spread"]),
        ("dco_kick_mv", max(dco["kick_step_v"].values()) * 1e3),
        ("detector_sampler_noise_ps", details["detector_sampler_s"] * 1e12),
        ("detector_buffer_noise_ps", details["detector_buffer_s"] * 1e12),
        ("detector_offset_after_early_ps", details["detector_after_early_s"] * 1e12),
        ("detector_offset_after_late_ps", details["detector_after_late_s"] * 1e12),
        ("detector_flip_runs", details["detector_flip_runs"]),
        ("drift_table_rows", details["drift_table_rows"]),
        ("drift_table_passes", details["drift_table_passes"]),
        ("drift_table_missing", details["drift_table_missing"]),
    ]
    return figures_out


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


RELOCK_SEEDS = (1, 2, 3)
# a landing must lie within gear 0's slip-free pull-in at its factor with this margin
LANDING_MARGIN = 1.5


def run_model(params, gains, relock_phases=20):
    """The model's figures at this corner, as (name, value) pairs."""
    jitter = figures.jitter(params, gains)
    bandwidth, _, _ = figures.bandwidth(params, gains)
    # one calibration, noiseless, for the relocks and the supply steps
    calibration = calibrate(DCO(params), gains, Noise(seed=21), params.detector_offset_s)
    quiet = figures.relock(params, gains, phases=relock_phases, calibration=calibration)
    noisy = [figures.relock(params, gains, phases=relock_phases, calibration=calibration,
                            noise=Noise.of(params, seed), seed=seed)
             for seed in RELOCK_SEEDS]
    worst = max(noisy, key=lambda result: result.worst_s)
    step = figures.supply_step(params, gains, offset=calibration.offset)
    slope = figures.supply_slope(params, gains, offset=calibration.offset)

    # landings against gear 0's pull-in at each target factor
    reach = figures.pull_in(params, gains)
    landing = {}
    for result in [quiet, *noisy]:
        for n, error in figures.landing_by_factor(result).items():
            landing[n] = max(landing.get(n, 0.0), error)
    share = max(landing[n] * LANDING_MARGIN / max(reach[n], 1) for n in landing)
    held = slope.held.all(axis=1) & (slope.slopes <= slope.held_mv_per_ms)
    slope_rows = [("supply_slope_mv_per_ms", slope.held_mv_per_ms),
                  ("supply_slope_phase_ps", slope.phase_s * 1e12),
                  ("supply_slope_dj_ps", slope.dj_s * 1e12),
                  ("supply_slope_hops", int(slope.hops[held].max()) if held.any() else 0)]
    for index, rate in enumerate(slope.slopes):
        for column, sign in enumerate(("rise", "fall")):
            slope_rows.append((f"supply_slope_held_{sign}_{rate:g}",
                               int(slope.held[index, column])))
    landing_rows = []
    for n in FACTORS:
        landing_rows += [(f"relock_landing_lsb_n{n}", landing.get(n, float("nan"))),
                         (f"gear0_pull_in_lsb_n{n}", reach[n])]
    return [
        ("relock_max_ns", worst.worst_s * 1e9),
        ("relock_same_max_ns", max(result.same_s for result in noisy) * 1e9),
        ("relock_drift_max_ns", max(result.drift_s for result in noisy) * 1e9),
        ("relock_failed_lanes", max(result.failures for result in noisy)),
        ("relock_unmeasured_lanes", max(result.unmeasured for result in [quiet, *noisy])),
        ("relock_noiseless_max_ns", quiet.worst_s * 1e9),
        ("relock_noiseless_failed_lanes", quiet.failures),
        ("relock_landing_share", share),
        *landing_rows,
        ("supply_step_mv", step.held_mv),
        ("supply_step_swing_ps", step.swing_s * 1e12),
        *slope_rows,
        ("rj_rms_ps", jitter.rms_s["total"] * 1e12),
        ("rj_dco_white_ps", jitter.rms_s["dco_white"] * 1e12),
        ("rj_dco_flicker_ps", jitter.rms_s["dco_flicker"] * 1e12),
        ("rj_detector_ps", jitter.rms_s["detector"] * 1e12),
        ("rj_dither_ps", jitter.rms_s["dither"] * 1e12),
        # an estimate for the datasheet's supply requirement, not a limit of our own
        ("rj_supply_noise_ps", jitter.rms_s["supply"] * 1e12),
        ("tracking_bw_mhz", bandwidth / 1e6),
        ("dco_walk_ps", figures.dco_walk(params) * 1e12),
        ("dco_pushing_pct_per_v", figures.pushing(params) * 100),
        ("tracking_step_ps", figures.tracking_step(params, gains) * 1e12),
        ("fine_step_pct", params.fine_step_max_pct),
        ("detector_offset_ps", params.detector_offset_s * 1e12),
        ("detector_noise_ps", params.detector_noise_s * 1e12),
    ], jitter


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--extract", metavar="TOML",
                        help="measure all 128 bands and write the parameter set as well")
    parser.add_argument("--wire", type=float, help="wire load factor for a run by hand")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--beta", type=float, default=figures.Gains().beta,
                        help="tracking beta in fine LSB (alpha = beta^2 / 256)")
    args = parser.parse_args()
    start = cpu_seconds()

    run_dir, header, netlist = spicerun.views("model", args.corner, args.wire)
    corner = Corner(args.corner, header, netlist, run_dir, args.workers)

    params, details = measure_blocks(corner, figures.Gains(args.beta),
                                     full_table=bool(args.extract))
    for name, seconds in details["stages"].items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"staircase_retries = {dco_bands.RETRIES['count']}")
    for name, value in block_figures(corner, details):
        print(f"{name} = {value:.6g}")
    print(f"nmos_channel_gamma = {dco_noise.channel_gamma(corner, corner.workers[0]):.4g}")
    model_params.dump(params, run_dir / "params.toml", "python3 benches/model.py",
                      f"block measurements in {run_dir}")
    if args.extract:
        model_params.dump(params, args.extract,
                          f"python3 benches/model.py --extract {args.extract} --corner {args.corner}"
                          " (make model-params)",
                          f"schematic, ngspice, {corner.name} corner ({corner.process}, "
                          f"{corner.vdd:g} V, {corner.temp:g} C, cscale "
                          f"{params.cscale:g}, wire {params.wire:g}), circuits at "
                          f"{circuit_versions()}")

    model_start = cpu_seconds()
    results, _ = run_model(params, figures.Gains(args.beta))
    for name, value in results:
        print(f"{name} = {value:.6g}")
    print(f"cpu_model_s = {cpu_seconds() - model_start:.1f}")
    print(f"cpu_s = {cpu_seconds() - start:.1f}")
    # A white FM below the ideal ring's bound means a source was not counted. The
    # check comes last so that the run still prints every figure.
    noise.check_bound(details["dco"]["white_fm"], details["dco"]["power_w"], corner.temp)
    return 0


def circuit_versions():
    """Git blob hashes of the leaf cells, so a parameter file names its circuits."""
    names = []
    for cell in spicerun.LEAF_CELLS:
        path = ROOT / "circuits" / f"{cell}.sp"
        try:
            blob = subprocess.run(["git", "hash-object", str(path)], capture_output=True,
                                  text=True, check=True).stdout.strip()
        except (OSError, subprocess.CalledProcessError):
            blob = "unknown"
        names.append(f"{cell} {blob[:10]}")
    return ", ".join(names)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, MeasurementError, model_params.ParameterError,
            ValueError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
