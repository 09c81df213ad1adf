#!/usr/bin/env python3
"""Offset, delay, resolution time and power of the bang-bang detector at one corner."""

import argparse
import json
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicerun  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
STEP_PS = 0.25
SPAN_PS = 16.0
WIDE_DELAYS_PS = [-1400, -500, -20, 20, 500, 1400]


def deck_text(td_ps, prior):
    text = DECK.read_text()
    text = re.sub(r"^\.param td=.*$", f".param td={td_ps:.4f}p", text, flags=re.M)
    text = re.sub(r"^\.param prior=.*$", f".param prior={prior}", text, flags=re.M)
    return text


class Bench:
    def __init__(self, corner, run_dir, wire=None):
        self.corner = corner
        self.run_dir = spicerun.prepare(run_dir)
        overrides = {"wire": wire} if wire else {}
        spicerun.write_header(self.run_dir / "header.sp", corner, overrides)
        spicerun.write_netlist(self.run_dir / "cells.sp", ["bbpd"])
        self.vdd = spicerun.header_params(self.run_dir / "header.sp")["vdd"]
        self.cpu_seconds = 0.0
        self.runs = 0

    def point(self, td_ps, prior=0):
        deck = self.run_dir / "bbpd_point.sp"
        deck.write_text(deck_text(td_ps, prior))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        text = spicerun.run(deck, self.run_dir)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds += (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        self.runs += 1
        values = spicerun.printed_values(text)
        values["early"] = values["early_level"] > self.vdd / 2
        return values

    def flip_point(self, prior):
        """Bisect the fb delay at which early goes from 1 (fb ahead) to 0."""
        low, high = -SPAN_PS, SPAN_PS
        if not self.point(low, prior)["early"] or self.point(high, prior)["early"]:
            raise spicerun.SimulationError(f"no flip inside +-{SPAN_PS} ps")
        while high - low > STEP_PS:
            middle = 0.5 * (low + high)
            if self.point(middle, prior)["early"]:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def resolution_ps(values):
    times = [values[k] for k in ("resolved_early", "resolved_late") if k in values]
    if not times:
        return float("inf")
    return (min(times) - values["ref_rise"]) * 1e12


def characterise(corner, run_dir, wire=None):
    bench = Bench(corner, run_dir, wire)
    results = {}

    # flip point after a late and after an early decision
    results["offset_ps"] = bench.flip_point(prior=0)
    results["offset_after_early_ps"] = bench.flip_point(prior=1)
    offset = results["offset_ps"]
    balanced = bench.point(offset)
    results["offset_at_pins_ps"] = (balanced["fb_rise"] - balanced["ref_rise"]) * 1e12

    # resolution near the flip point
    for distance in (1.0, 0.2):
        worst = 0.0
        for sign in (-1, 1):
            worst = max(worst, resolution_ps(bench.point(offset + sign * distance)))
        label = f"{distance:g}".replace(".", "p")
        results[f"resolve_ps_at_{label}ps"] = worst

    # clock-to-early and supply power with early toggling
    rising = bench.point(offset - 20, prior=0)
    falling = bench.point(offset + 20, prior=1)
    results["clock_to_early_rise_ps"] = (rising["early_edge"] - rising["ref_fall"]) * 1e12
    results["clock_to_early_fall_ps"] = (falling["early_edge"] - falling["ref_fall"]) * 1e12
    results["power_uw"] = -rising["supply_current"] * bench.vdd * 1e6
    results["fb_slope_mv_per_ps"] = min(0.2 * bench.vdd / rising[k] * 1e-9
                                        for k in ("fb_true_rise", "fb_comp_fall"))

    # sign over the whole lock range
    wrong = 0
    for td in WIDE_DELAYS_PS:
        if bench.point(td, prior=int(td > 0))["early"] != (td < offset):
            wrong += 1
    results["wide_sign_errors"] = wrong

    results["runs"] = bench.runs
    results["cpu_seconds"] = bench.cpu_seconds
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--wire", type=float)
    parser.add_argument("--out", help="run folder (default build/blocks/bbpd_offset/CORNER)")
    args = parser.parse_args()
    run_dir = Path(args.out or spicerun.ROOT / "build" / "blocks" / "bbpd_offset" / args.corner)
    try:
        results = characterise(args.corner, run_dir, args.wire)
    except spicerun.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    (run_dir / "bbpd_offset.json").write_text(json.dumps(results, indent=2) + "\n")
    for name, value in results.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
