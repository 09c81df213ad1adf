#!/usr/bin/env python3
"""Rejection, loop gain, noise, DC error and settling of the DCO supply regulator at one corner."""

import argparse
import json
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicerun  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
CELL = spicerun.ROOT / "circuits" / "dco_supply.sp"
K = 0.76

# mean current of the ring at the 4.0 GHz code
RING_CURRENT = {"typical": 2.2e-3, "slow": 1.6e-3, "fast": 3.3e-3}


def opened_cell(text):
    """The cell with its amplifier's feedback gate moved from rail to a new port, sense."""
    lines = []
    moved = 0
    for line in text.splitlines():
        fields = line.split()
        if line.lower().startswith(".subckt dco_supply "):
            line = line.replace("dco_supply", "dco_supply_open", 1) + " sense"
        elif fields and fields[0][0] in "Nn" and len(fields) > 5 and fields[2] == "rail":
            fields[2] = "sense"
            line = " ".join(fields)
            moved += 1
        lines.append(line)
    if moved != 1:
        raise spicerun.SimulationError(f"expected one device gated by rail in {CELL}, found {moved}")
    return "\n".join(lines) + "\n"


def deck_text(ring_current):
    text = DECK.read_text()
    return re.sub(r"^\.param ring_current=.*$", f".param ring_current={ring_current:g}",
                  text, flags=re.M)


def columns(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < 2 * count:
        raise spicerun.SimulationError(f"{path} is short or garbled")
    return data


def worst_rejection(path, low=1e4, high=1e9):
    data = columns(path, 1)
    freq = data[:, 0]
    gain = np.abs(data[:, 1] + 1j * data[:, 2])
    band = (freq >= low) & (freq <= high)
    index = np.argmax(gain[band])
    return 20 * np.log10(gain[band][index]), freq[band][index]


def loop_figures(path):
    """DC gain, unity-gain frequency and phase margin of T = -v(rail)/v(sense)."""
    data = columns(path, 2)
    freq = data[:, 0]
    loop = -(data[:, 1] + 1j * data[:, 2]) / (data[:, 4] + 1j * data[:, 5])
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    below = np.nonzero(gain_db < 0)[0]
    if gain_db[0] <= 0 or not len(below):
        raise spicerun.SimulationError("loop gain never crosses 0 dB")
    i = below[0]
    share = gain_db[i - 1] / (gain_db[i - 1] - gain_db[i])
    unity = 10 ** (np.log10(freq[i - 1]) + share * (np.log10(freq[i]) - np.log10(freq[i - 1])))
    phase_at_unity = phase[i - 1] + share * (phase[i] - phase[i - 1])
    negative = loop[0].real > 0
    margin = 180 + phase_at_unity if negative else 0.0
    return gain_db[0], unity, margin, negative


def settle_time(path, target, share=0.01):
    data = columns(path, 1)
    time, rail = data[:, 0], data[:, 1]
    outside = np.nonzero(np.abs(rail - target) > share * target)[0]
    if not len(outside):
        return 0.0
    return time[min(outside[-1] + 1, len(time) - 1)]


def characterise(corner, run_dir):
    run_dir = spicerun.prepare(run_dir)
    header = run_dir / "header.sp"
    spicerun.write_header(header, corner)
    spicerun.write_netlist(run_dir / "cells.sp", ["dco_supply"])
    (run_dir / "supply_open.sp").write_text(opened_cell(CELL.read_text()))
    params = spicerun.header_params(header)
    vdd = params["vdd"]
    deck = run_dir / "dco_supply_run.sp"
    deck.write_text(deck_text(RING_CURRENT[corner]))
    deck_params = dict(re.findall(r"^\.param (\w+)=([-0-9.e]+[a-z]*)\s*$", deck.read_text(), re.M))
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}

    def param(name):
        value = deck_params[name]
        return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = spicerun.run(deck, run_dir)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = spicerun.printed_values(text)

    results = {}
    results["psrr_worst_db"], results["psrr_worst_hz"] = worst_rejection(run_dir / "ac_run.txt")
    (results["loop_gain_dc_db"], unity, results["phase_margin_deg"],
     negative) = loop_figures(run_dir / "ac_open.txt")
    results["unity_gain_mhz"] = unity / 1e6
    results["loop_negative"] = int(negative)

    # DC error and output resistance
    results["rail_error_held_mv"] = 1e3 * (values["rail_held"] - K * vdd)
    results["rail_error_running_mv"] = 1e3 * (values["rail_run"] - K * vdd)
    results["output_resistance_mv_per_ma"] = ((values["rail_run"] - values["rail_more"])
                                              / (values["more_load"] - values["run_load"]))
    results["quiescent_ua"] = 1e6 * (values["supply_held"] - values["held_load"])
    results["noise_1mhz_nv"] = 1e9 * values["noise_1mhz"]
    results["noise_10mhz_nv"] = 1e9 * values["noise_10mhz"]

    # bring-up, against the running rail at DC
    start = columns(run_dir / "tran_start.txt", 2)
    opening = np.argmin(np.abs(start[:, 0] - param("bypass_open")))
    results["reference_error_at_open_mv"] = 1e3 * (start[opening, 3] - K * vdd)
    off = np.nonzero(np.abs(start[:opening, 3] - K * vdd) > 0.01 * K * vdd)[0]
    results["reference_settle_us"] = 1e6 * start[off[-1] + 1, 0] if len(off) else 0.0
    results["rail_settle_us"] = 1e6 * settle_time(run_dir / "tran_start.txt", values["rail_run"])

    # supply step from 0.735 V to 0.665 V
    step = columns(run_dir / "tran_step.txt", 2)
    time, supply, rail = step[:, 0], step[:, 1], step[:, 3]
    after_step = time > param("step_at")
    held_before = rail[np.argmin(np.abs(time - (param("step_at") - 10e-9)))]
    results["headroom_mv"] = 1e3 * np.min(supply[after_step] - rail[after_step])
    results["step_droop_mv"] = 1e3 * (held_before - np.min(rail[after_step]))

    results["cpu_seconds"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", choices=sorted(RING_CURRENT))
    parser.add_argument("--out", help="run folder (default build/blocks/dco_supply/CORNER)")
    args = parser.parse_args()
    run_dir = Path(args.out or spicerun.ROOT / "build" / "blocks" / "dco_supply" / args.corner)
    try:
        results = characterise(args.corner, run_dir)
    except (spicerun.SimulationError, KeyError, OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    (run_dir / "dco_supply.json").write_text(json.dumps(results, indent=2) + "\n")
    for name, value in results.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
