#!/usr/bin/env python3
"""Divider ratios, one deck a factor, run in parallel through spicerun.py."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from spicerun import corner_table  # noqa: E402

TEMPLATE = Path(__file__).with_suffix(".sp")
FACTORS = [(4, 0), (4, 1), (5, 0), (6, 0), (7, 0), (8, 0)]
SWALLOW_VARIANTS = [(4, 2), (4, 3), (6, 1), (6, 3)]
TOP_GHZ = {"typical": 6.0, "slow": 5.0, "fast": 7.5}

# Power-up states forced on the flop outputs (uic), beyond the all-zero start.
# The fb flop output is named fbq and the prescaler state q1, q2.
STARTS = {
    "zero": {},
    "high": {"xpgm.c2": 1, "xpgm.c1": 1, "xpgm.c0": 1,
             "xswc.c1": 1, "xswc.c0": 1, "xpre.q1": 1, "xpre.q2": 1, "xpgm.fbq": 1},
    "above": {"xpgm.c2": 0, "xpgm.c1": 1, "xpgm.c0": 0,
              "xswc.c1": 0, "xswc.c0": 1, "xpre.q1": 0, "xpre.q2": 1, "xpgm.fbq": 0},
}


def write_deck(path, ghz, p, s, start, vdd):
    text = TEMPLATE.read_text()
    text = re.sub(r"^\.param fclk=\S+", f".param fclk={ghz}g", text, flags=re.M)
    text = re.sub(r"^compose plist values .*$", f"compose plist values {p} 0", text, flags=re.M)
    text = re.sub(r"^compose slist values .*$", f"compose slist values {s} 0", text, flags=re.M)
    nodes = STARTS[start]
    if nodes:
        line = ".ic " + " ".join(f"v({node})={vdd * level:g}" for node, level in nodes.items())
        text = text.replace("\n.options", f"\n{line}\n\n.options", 1)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def run_case(args, ghz, p, s, start):
    tag = f"{ghz:g}g_{p}_{s}_{start}"
    run_dir = ROOT / "build" / "blocks" / "divider_ratios" / args.corner / tag
    deck = run_dir / f"divider_{tag.replace('.', 'p')}.sp"
    vdd = corner_table()[args.corner]["vdd"]
    write_deck(deck, ghz, p, s, start, vdd)
    command = [sys.executable, str(ROOT / "benches" / "spicerun.py"), str(deck),
               "--corner", args.corner, "--out", str(run_dir)]
    if args.wire:
        command += ["--wire", str(args.wire)]
    log = run_dir / "driver.out"
    run_dir.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as out:
        proc = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    values = {"cpu_s": usage.ru_utime + usage.ru_stime}
    text = log.read_text()
    for line in text.splitlines():
        match = re.match(r"(\w+) = (\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if os.waitstatus_to_exitcode(status) != 0:
        print(text.strip(), file=sys.stderr)
    return ghz, p, s, start, values


def main():
    parser = argparse.ArgumentParser(description="divider ratios at one corner")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--ghz", type=float, nargs="+",
                        help="input frequencies (default: the DCO top of the corner)")
    parser.add_argument("--start", nargs="+", default=["zero"], choices=sorted(STARTS))
    parser.add_argument("--swallow", action="store_true", help="also N = 11, 13, 15 and 10 by S = 2")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--wire", type=float)
    args = parser.parse_args()

    frequencies = args.ghz or [TOP_GHZ[args.corner]]
    factors = FACTORS + (SWALLOW_VARIANTS if args.swallow else [])
    cases = [(g, p, s, st) for g in frequencies for st in args.start for p, s in factors]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda case: run_case(args, *case), cases))

    for ghz in frequencies:
        for start in args.start:
            suffix = f"_{ghz:g}ghz_{start}".replace(".", "p")
            correct = 0
            for g, p, s, st, values in results:
                if g != ghz or st != start:
                    continue
                count = values.get(f"n_{p}_{s}", -1)
                if (p, s) in FACTORS and count == 2 * p + s:
                    correct += 1
                print(f"n_{p}_{s}{suffix} = {count:g}")
                for key in ("duty_pct", "clk_to_out_ps", "clk_to_fb_ps", "power_mw", "cpu_s"):
                    name = "cpu_s" if key == "cpu_s" else f"{key}_{p}_{s}"
                    if name in values:
                        print(f"{key}_{p}_{s}{suffix} = {values[name]:.4g}")
            print(f"factors_correct{suffix} = {correct}")
    top = TOP_GHZ[args.corner]
    if top in frequencies and "zero" in args.start:
        print(f"factors_correct = {sum(1 for g, p, s, st, v in results if g == top and st == 'zero' and (p, s) in FACTORS and v.get(f'n_{p}_{s}') == 2 * p + s)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
