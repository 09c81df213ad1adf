#!/usr/bin/env python3
"""Timing offset of the bang-bang detector over fixed mismatch seeds."""

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spicerun  # noqa: E402
from measure import MeasurementError  # noqa: E402

SEEDS = 30
FIRST_SEED = 2026
WORKERS = 2
# Threshold shift through BSIM-CMG's DELVTRAND instance parameter, which the
# kit's OSDI model carries. A positive value speeds up NMOS and PMOS alike in
# this build, so the sign is arbitrary for a zero-mean draw.
SIGMA_2FIN = 0.020
SPAN_PS = 10.0                  # search half-width around the nominal flip point
WIDE_SPAN_PS = 30.0
STEPS = 7                       # 20 ps / 2^7 = 0.16 ps bracket
NOMINAL_STEPS = 10

T_RAMP = 50e-12
# A late or an early decision before the test moved the nominal flip point by
# 0.001 ps, so the test edge is the first one after the supply ramp.
T_TEST = 0.15e-9
HIGH = 0.15e-9
EDGE = 20e-12
T_READ = T_TEST + HIGH + 0.1e-9
# The kit's model now and then stalls a transient on a time step too small at a
# node driven through a resistor. The same run with a slightly different step
# goes through, so a decision is retried at the next step of this list.
MAX_STEPS = ["2p", "1.7p", "1.4p"]


def sigma_volts(nfin):
    return SIGMA_2FIN * np.sqrt(2.0 / nfin)


def detector_cell(netlist):
    """The bbpd subcircuit's lines from a netlist file."""
    lines = Path(netlist).read_text().splitlines()
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(".subckt bbpd ")), None)
    if start is None:
        raise MeasurementError(f"{netlist} holds no bbpd subcircuit")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise MeasurementError(f"{netlist}: bbpd has no .ends")
    return lines[start:end + 1]


def with_mismatch(cell, seed):
    """The cell with a threshold shift on every device, drawn in file order from one seed.

    seed None gives the cell unchanged. Returns the lines and the shifts in volts.
    """
    rng = None if seed is None else np.random.default_rng(seed)
    lines, shifts = [], []
    for line in cell:
        if line[:1].upper() == "N" and rng is not None:
            body, bar, comment = line.partition("$")
            match = re.search(r"\bnfin=(\d+)", body)
            if not match:
                raise MeasurementError(f"device without nfin: {line}")
            shift = rng.normal(0.0, sigma_volts(int(match.group(1))))
            shifts.append(shift)
            line = f"{body.rstrip()} delvtrand={shift:.6e}" + (f"  {bar}{comment}" if bar else "")
        lines.append(line)
    return lines, np.array(shifts)


def deck_text(header, cell_file, delay, max_step, vdd_name="{vdd}"):
    """One decision, on the first reference edge, with fb moved by delay."""
    t_fb = T_TEST + delay
    ref = (f"pwl(0 0 {T_TEST:.6g} 0 {T_TEST + EDGE:.6g} {vdd_name} "
           f"{T_TEST + HIGH:.6g} {vdd_name} {T_TEST + HIGH + EDGE:.6g} 0)")
    fb = f"pwl(0 0 {t_fb:.6g} 0 {t_fb + EDGE:.6g} {vdd_name})"
    return "\n".join([
        "Bang-bang detector, one decision at a given fb delay",
        f".include {header}",
        f".include {cell_file}",
        ".options method=trap",
        f"Vdd vdd 0 pwl(0 0 {T_RAMP:.6g} {{vdd}})",
        "",
        "* reference through 200 ohm, as in the loop",
        f"Vref ref_src 0 {ref}",
        "Rref ref_src ref {200*rscale}",
        "Cwref ref 0 {0.15f*wire*cscale}",
        "",
        "* fb through the program counter's output stage",
        f"Vfb fb_src 0 {fb}",
        *feedback_stages(),
        "",
        "Xdut vdd 0 ref fb early bbpd",
        "",
        "* logic input",
        device("Nlogn", "logic", "early", "0", "n", 2),
        device("Nlogp", "logic", "early", "vdd", "p", 2),
        "Cwlogic logic 0 {0.15f*wire*cscale}",
        "",
        ".csparam supply={vdd}",
        f".tran 0.5p {T_READ:.6g} 0 {max_step} uic",
        ".control",
        "run",
        "let half = supply/2",
        f"meas tran early_level find v(early) at={T_READ - 1e-12:.6g}",
        f"meas tran ref_edge when v(ref)=half rise=1",
        # fb can cross half the supply once during the ramp, so the test edge is the last rise
        f"meas tran fb_edge when v(fb)=half rise=last",
        "echo SIM_END",
        ".endc",
        ".end", ""])


def feedback_stages():
    """fb from fb_src through 200 ohm and the program counter's output stage, p0 low as at N = 16."""
    # fbq_late is low at every rising fb edge, and p0 low keeps the hold stack off
    return ["Rfb fb_src fb_in {200*rscale}",
            device("Nfopa", "fb_out_u", "fb_in", "vdd", "p", 2),
            device("Nfopb", "fb_out_b", "0", "fb_out_u", "p", 1),
            device("Nfopc", "fb_out_b", "0", "fb_out_u", "p", 1),
            device("Nfona", "fb_out_b", "fb_in", "0", "n", 1),
            device("Nfonb", "fb_out_b", "0", "fb_out_m", "n", 1),
            device("Nfonc", "fb_out_m", "0", "0", "n", 1),
            device("Nfbon", "fb", "fb_out_b", "0", "n", 3),
            device("Nfbop", "fb", "fb_out_b", "vdd", "p", 3),
            "Cwfb_out_u fb_out_u 0 {0.15f*wire*cscale}",
            "Cwfb_out_b fb_out_b 0 {0.15f*wire*cscale}",
            "Cwfb_out_m fb_out_m 0 {0.15f*wire*cscale}",
            "Cwfb fb 0 {0.15f*wire*cscale}"]


def device(name, drain, gate, source, kind, nfin):
    bulk = "vdd" if kind == "p" else "0"
    area = f"{nfin * 1.188e-15:.6g}"
    perimeter = f"{(nfin * 54 + 88) * 1e-9:.6g}"
    return (f"{name} {drain} {gate} {source} {bulk} {kind}mos_rvt l=20n nfin={nfin} "
            f"aseo={area} adeo={area} pseo={perimeter} pdeo={perimeter}")


class Detector:
    """One worker's run folder and one mismatch draw at a time."""

    def __init__(self, run_dir, header, vdd):
        self.run_dir = spicerun.prepare(Path(run_dir).resolve())
        self.header = Path(header).resolve() if header else None
        self.vdd = vdd
        self.cell_file = self.run_dir / "bbpd_seed.sp"
        self.runs = 0
        self.retries = 0

    def use(self, lines):
        self.cell_file.write_text("\n".join(lines) + "\n")

    def decide(self, delay):
        """True when the detector calls fb early; also the fb-to-ref delay at its pins."""
        deck = self.run_dir / "decision.sp"
        for attempt, max_step in enumerate(MAX_STEPS):
            deck.write_text(deck_text(self.header, self.cell_file, delay, max_step))
            self.runs += 1
            try:
                text = spicerun.run(deck, self.run_dir)
                break
            except spicerun.SimulationError:
                if attempt == len(MAX_STEPS) - 1:
                    raise
                self.retries += 1
        values = spicerun.printed_values(text)
        for name in ("early_level", "ref_edge", "fb_edge"):
            if name not in values:
                raise MeasurementError(f"decision run printed no {name}")
        return values["early_level"] > self.vdd / 2, values["fb_edge"] - values["ref_edge"]

    def flip(self, low, high, steps):
        """Bisect the fb source delay between an early call at low and a late one at high.

        Returns the pin-level fb-to-ref delay at the flip, in seconds, taken midway
        between the last early and the last late run.
        """
        early_pin = late_pin = None
        for _ in range(steps):
            middle = 0.5 * (low + high)
            early, pin = self.decide(middle)
            if early:
                low, early_pin = middle, pin
            else:
                high, late_pin = middle, pin
        for name, value, bound in (("early", early_pin, low), ("late", late_pin, high)):
            if value is None:
                early, pin = self.decide(bound)
                if early != (name == "early"):
                    raise MeasurementError(f"no flip between {low * 1e12:.2f} and {high * 1e12:.2f} ps")
                if name == "early":
                    early_pin = pin
                else:
                    late_pin = pin
        return 0.5 * (early_pin + late_pin), 0.5 * (low + high)

    def bracketed_flip(self, centre, span, steps):
        try:
            return self.flip(centre - span, centre + span, steps)
        except MeasurementError:
            wide = max(WIDE_SPAN_PS * 1e-12, 2 * span)
            return self.flip(centre - wide, centre + wide, steps + 2)


def offset_statistics(offsets):
    """Mean, 3 standard deviations about it, and the largest magnitude, in the input's unit."""
    values = np.asarray(offsets, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise MeasurementError(f"{values.size} offsets, need at least 3")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("an offset is not finite")
    return float(values.mean()), float(3 * values.std(ddof=1)), float(np.abs(values).max())


def run_seeds(run_dir, header, vdd, cell, seeds, centre):
    detector = Detector(run_dir, header, vdd)
    offsets = []
    for seed in seeds:
        lines, _ = with_mismatch(cell, seed)
        detector.use(lines)
        pin, _ = detector.bracketed_flip(centre, SPAN_PS * 1e-12, STEPS)
        offsets.append(pin)
    return offsets, detector.retries


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--wire", type=float)
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--nominal", action="store_true",
                        help="the offset without mismatch alone, no seeds")
    args = parser.parse_args()

    # run folder and views
    run_dir, header, netlist = spicerun.views("detector", args.corner, args.wire, ["bbpd"])
    vdd = spicerun.header_params(header)["vdd"]
    cell = detector_cell(netlist)

    # nominal flip point, which centres every seed's search
    nominal = Detector(Path(run_dir) / "nominal", header, vdd)
    nominal.use(cell)
    nominal_pin, nominal_source = nominal.bracketed_flip(-20e-12, 40e-12, NOMINAL_STEPS)
    if args.nominal:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"offset_nominal_ps = {nominal_pin * 1e12:.3f}")
        print(f"retried_runs = {nominal.retries}")
        print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
        return 0

    # seeds, split over the workers
    seeds = [FIRST_SEED + k for k in range(args.seeds)]
    shares = [seeds[k::WORKERS] for k in range(WORKERS)]
    with ThreadPoolExecutor(WORKERS) as pool:
        parts = list(pool.map(
            lambda k: run_seeds(Path(run_dir) / f"worker{k}", header, vdd, cell, shares[k], nominal_source),
            range(WORKERS)))
    offsets = np.empty(len(seeds))
    for k, (part, _) in enumerate(parts):
        offsets[k::WORKERS] = part
    retries = nominal.retries + sum(count for _, count in parts)
    mean, three_sigma, worst = offset_statistics(offsets * 1e12)
    np.savetxt(Path(run_dir) / "offsets_ps.txt", np.column_stack([seeds, offsets * 1e12]),
               fmt=["%d", "%.4f"], header="seed offset_ps")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"offset_3sigma_ps = {three_sigma:.3f}")
    print(f"offset_mean_ps = {mean:.3f}")
    print(f"offset_max_abs_ps = {worst:.3f}")
    print(f"offset_nominal_ps = {nominal_pin * 1e12:.3f}")
    print(f"seeds = {len(seeds)}")
    print(f"retried_runs = {retries}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, MeasurementError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
