#!/usr/bin/env python3
"""DCO supply regulator at one corner: loop gain, rejection, noise, DC error,
bring-up with the bypass, and the pass device's headroom after a supply step.

The DCO is not in this bench; its load is the stand-in of the decks (a resistor
to a stall voltage while it runs, its measured current while it is held), so the
rejection printed here is the regulator's, not the DCO's pushing from the pin.
Two decks run side by side, one ngspice thread each: op, .ac and .noise in
benches/dco_supply.sp, the transients in benches/dco_supply_tran.sp.
"""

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

import spicerun  # noqa: E402
from rail import HELD_CURRENT, K, RING_CURRENT  # noqa: E402

SMALL_SIGNAL = ROOT / "benches" / "dco_supply.sp"
TRANSIENT = ROOT / "benches" / "dco_supply_tran.sp"
SETTLE_SHARE = 0.01             # the rail is settled within 1% of its running value
REJECTION_BAND = (1e4, 1e9)     # worst rejection taken over this band


def cell_text(netlist, name):
    """One subcircuit's text out of a netlist."""
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", Path(netlist).read_text(),
                      re.S | re.M | re.I)
    if not match:
        raise spicerun.SimulationError(f"no subcircuit {name} in {netlist}")
    return match.group(0)


def opened_cell(text):
    """The regulator with its amplifier's feedback gate moved from rail to a new port, sense."""
    lines = []
    moved = 0
    for line in text.splitlines():
        fields = line.split()
        if re.match(r"\.subckt\s+dco_supply\b", line, re.I):
            line = re.sub(r"dco_supply", "dco_supply_open", line, count=1, flags=re.I) + " sense"
        elif fields and fields[0][0] in "Nn" and len(fields) > 5 and fields[2].lower() == "rail":
            fields[2] = "sense"
            line = " ".join(fields)
            moved += 1
        elif re.match(r"\.ends\b", line, re.I):
            line = ".ends dco_supply_open"
        lines.append(line)
    if moved != 1:
        raise spicerun.SimulationError(f"expected one device gated by rail in dco_supply, found {moved}")
    return "\n".join(lines) + "\n"


def with_currents(path, ring_current, held_current):
    text = path.read_text()
    text = re.sub(r"^\.param ring_current=.*$", f".param ring_current={ring_current:g}", text, flags=re.M)
    return re.sub(r"^\.param held_current=.*$", f".param held_current={held_current:g}", text, flags=re.M)


def deck_params(text):
    """Numeric .param values of a deck (those without expressions)."""
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}
    values = {}
    for name, value in re.findall(r"^\.param (\w+)=([-0-9.e]+[a-z]?)\s*$", text, re.M):
        values[name] = float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
    return values


def columns(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < 2 * count:
        raise spicerun.SimulationError(f"{path} is short or garbled")
    return data


def worst_rejection(path):
    data = columns(path, 1)
    freq = data[:, 0]
    gain = np.abs(data[:, 1] + 1j * data[:, 2])
    band = (freq >= REJECTION_BAND[0]) & (freq <= REJECTION_BAND[1])
    index = np.argmax(gain[band])
    return 20 * np.log10(gain[band][index]), freq[band][index]


def loop_figures(path):
    """DC gain, unity-gain frequency and phase margin of T = -v(rail)/v(sense).

    A loop whose DC gain is positive feedback, or which never reaches 0 dB from
    above, has no margin: it prints 0.
    """
    data = columns(path, 2)
    freq = data[:, 0]
    loop = -(data[:, 1] + 1j * data[:, 2]) / (data[:, 4] + 1j * data[:, 5])
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    negative = loop[0].real > 0
    below = np.nonzero(gain_db < 0)[0]
    if not negative or gain_db[0] <= 0 or not len(below):
        return gain_db[0], 0.0, 0.0, negative
    i = below[0]
    share = gain_db[i - 1] / (gain_db[i - 1] - gain_db[i])
    unity = 10 ** (np.log10(freq[i - 1]) + share * (np.log10(freq[i]) - np.log10(freq[i - 1])))
    phase_at_unity = phase[i - 1] + share * (phase[i] - phase[i - 1])
    # unwrap from a negative-feedback start at 0 degrees
    margin = 180 + (phase_at_unity - phase[0])
    return gain_db[0], unity, margin, negative


def settle_after(time, rail, start, target):
    """Time from start until the rail last leaves SETTLE_SHARE of target; the run's end if it never settles."""
    late = time >= start
    outside = np.nonzero(np.abs(rail[late] - target) > SETTLE_SHARE * target)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == late.sum() - 1:
        return time[-1] - start
    return time[late][last + 1] - start


def characterise(corner, run_dir, header, netlist):
    header_values = spicerun.header_params(header)
    vdd = header_values["vdd"]
    ring_current = RING_CURRENT[corner]
    (run_dir / "supply_open.sp").write_text(opened_cell(cell_text(netlist, "dco_supply")))
    decks = {}
    for source in (SMALL_SIGNAL, TRANSIENT):
        text = with_currents(source, ring_current, HELD_CURRENT[corner])
        text = text.replace(".include header.sp", f".include {header}")
        text = text.replace(".include cells.sp", f".include {netlist}")
        deck = run_dir / source.name
        deck.write_text(text)
        decks[source] = deck
    timing = deck_params(decks[TRANSIENT].read_text())

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {source: pool.submit(spicerun.run, deck, run_dir) for source, deck in decks.items()}
        texts = {source: run.result() for source, run in runs.items()}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = spicerun.printed_values(texts[SMALL_SIGNAL])

    results = {}
    results["psrr_worst_db"], results["psrr_worst_hz"] = worst_rejection(run_dir / "ac_run.txt")
    (results["loop_gain_dc_db"], unity, results["phase_margin_deg"],
     negative) = loop_figures(run_dir / "ac_open.txt")
    results["unity_gain_mhz"] = unity / 1e6
    results["loop_negative"] = int(negative)

    # DC error, output resistance, quiescent current and noise
    results["rail_error_held_mv"] = 1e3 * (values["rail_held"] - K * vdd)
    results["rail_error_running_mv"] = 1e3 * (values["rail_run"] - K * vdd)
    results["output_resistance_ohm"] = ((values["rail_run"] - values["rail_more"])
                                        / (values["more_load"] - values["run_load"]))
    results["quiescent_ua"] = 1e6 * (values["supply_held"] - values["held_load"])
    results["noise_1mhz_nv"] = 1e9 * values["noise_1mhz"]
    results["noise_10mhz_nv"] = 1e9 * values["noise_10mhz"]

    # bring-up: from the enable until the rail stays within 1% of its running
    # value, the bypass's opening 512 reference cycles later included
    start = columns(run_dir / "tran_start.txt", 2)
    time, rail, reference = start[:, 0], start[:, 1], start[:, 3]
    opening = np.searchsorted(time, timing["ring_enable"] + 512 * 4e-9)
    results["reference_error_at_open_mv"] = 1e3 * (reference[opening - 1] - K * vdd)
    results["rail_settle_us"] = 1e6 * settle_after(time, rail, timing["ring_enable"], values["rail_run"])

    # supply step from 0.735 V to 0.665 V with the reference filtered at 0.735 V
    step = columns(run_dir / "tran_step.txt", 2)
    time, supply, rail = step[:, 0], step[:, 1], step[:, 3]
    after_step = time > timing["step_at"]
    held_before = rail[np.searchsorted(time, timing["step_at"] - 10e-9)]
    results["headroom_mv"] = 1e3 * np.min(supply[after_step] - rail[after_step])
    results["step_droop_mv"] = 1e3 * (held_before - np.min(rail[after_step]))

    results["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None, choices=sorted(RING_CURRENT),
                        help="corner for a run by hand (under signoff, $SIGNOFF_CORNER)")
    args = parser.parse_args()
    corner = args.corner or os.environ.get("SIGNOFF_CORNER", "typical")
    if corner not in RING_CURRENT:
        print(f"dco_supply bench: no ring current for corner {corner}", file=sys.stderr)
        return 1
    run_dir, header, netlist = spicerun.views("dco_supply", corner, None, ["dco_supply"])
    run_dir = spicerun.prepare(run_dir)
    try:
        results = characterise(corner, run_dir, header, netlist)
    except (spicerun.SimulationError, KeyError, OSError, ValueError, IndexError) as error:
        print(f"dco_supply bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
