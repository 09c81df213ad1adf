#!/usr/bin/env python3
"""Block measurements for the loop model at one corner, then the model's figures."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# The root goes first, because this file's own name would hide the model package.
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spicerun  # noqa: E402
from measure import MeasurementError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.rawfile import read_raw, require  # noqa: E402
from model import figures, noise  # noqa: E402
from model import params as model_params  # noqa: E402
from model.dco import DCO  # noqa: E402
from model.loop import Noise  # noqa: E402
from model.service import calibrate  # noqa: E402

T_REF = 4e-9
FACTORS = (8, 9, 10, 12, 14, 16)
T_RAMP = 0.2e-9
T_ENABLE = 0.3e-9
T_LEAD = 0.7e-9                 # ring start before the first setting
CODE_EDGE = 20e-12
STEPS_PER_CYCLE = 50            # frequency runs
LONGEST_STEP = 12e-12           # 20 ps steps stopped on "timestep too small" at the enable
START_STEP = 4e-12              # long steps through the ramp and the ring's start fail
DRIFT_VDD = (0.665, 0.735)
DRIFT_TEMP = (0.0, 105.0)


def junction(nfin):
    area = f"{nfin * 1.188e-15:.6g}"
    perimeter = f"{(nfin * 54 + 88) * 1e-9:.6g}"
    return f"aseo={area} adeo={area} pseo={perimeter} pdeo={perimeter}"


class Corner:
    """Header, netlist and run folders of one corner."""

    def __init__(self, name, header, netlist, run_dir, workers=2):
        self.name = name
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.run_dir = Path(run_dir)
        self.params = spicerun.header_params(self.header)
        self.vdd = self.params["vdd"]
        match = re.search(r"^\s*\.temp\s+(\S+)", self.header.read_text(), re.M | re.I)
        if not match:
            raise spicerun.SimulationError(f"{self.header} sets no .temp")
        self.temp = float(match.group(1))
        match = re.search(r"7nm_(\w\w)\.pm", self.header.read_text())
        self.process = match.group(1).lower() if match else os.environ.get("SIGNOFF_PROCESS", "")
        self.band_bits = dco_band_bits(self.netlist)
        read_ports(self.netlist)
        self.workers = [spicerun.prepare(self.run_dir / f"worker{k}") for k in range(workers)]

    def shifted_header(self, folder, vdd=None, temp=None):
        """A copy of the header at another supply or temperature."""
        text = self.header.read_text()
        if temp is not None:
            text = re.sub(r"^\s*\.temp\s+\S+", f".temp {temp:g}", text, flags=re.M | re.I)
        if vdd is not None:
            text = re.sub(r"^\s*\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text,
                          flags=re.M | re.I)
        name = f"header_{'v%g' % vdd if vdd else ''}{'t%g' % temp if temp is not None else ''}.sp"
        path = Path(folder) / name
        path.write_text(text)
        return path

    def run(self, deck, folder):
        return spicerun.run(deck, folder)


def dco_band_bits(netlist):
    match = re.search(r"^\s*\.subckt\s+dco\s+(.*)$", Path(netlist).read_text(), re.M | re.I)
    if not match:
        raise spicerun.SimulationError(f"{netlist} holds no dco subcircuit")
    ports = match.group(1).split()
    return sum(1 for port in ports if re.fullmatch(r"band\d+", port, re.I))


# DCO staircases

def bit_sources(name, bits, values, starts):
    """PWL sources for a code bus; a high bit rises with the supply ramp."""
    return spicerun.code_bus(name, bits, values, starts, CODE_EDGE, ramp=T_RAMP)


PORTS = {}


def instance(name, cell, connections):
    """An instance line that connects a leaf cell's ports by name."""
    ports = PORTS.get(cell)
    if ports is None:
        raise spicerun.SimulationError(f"ports of {cell} not read from the netlist")
    missing = [port for port in ports if port not in connections]
    if missing:
        raise spicerun.SimulationError(f"{cell} has ports {missing} that the bench does not drive")
    return f"{name} {' '.join(connections[port] for port in ports)} {cell}"


def read_ports(netlist):
    for match in re.finditer(r"^\s*\.subckt\s+(\w+)\s+(.*)$", Path(netlist).read_text(), re.M | re.I):
        PORTS[match.group(1).lower()] = [port.lower() for port in match.group(2).split()]


def dco_with_loads(band_bits):
    """The DCO with the first stages of the spine driver, the dummy and the
    prescaler on its outputs, their own next gates lumped into capacitors.

    With the whole spine driver and prescaler here, steps longer than 2 ps stopped
    on "timestep too small"; the lumped gates keep every edge slow enough for a
    fiftieth of a period.
    """
    bands = " ".join(f"band{bit}" for bit in reversed(range(band_bits)))
    fines = " ".join(f"fine{bit}" for bit in reversed(range(8)))
    return [
        f"Xdco vdd 0 en {bands} {fines} outp outn dco",
        f"Nspn spine1 outp 0 0 nmos_rvt l=20n nfin=4 {junction(4)}",
        f"Nspp spine1 outp vload vload pmos_rvt l=20n nfin=4 {junction(4)}",
        f"Ndmn dummy outn 0 0 nmos_rvt l=20n nfin=4 {junction(4)}",
        f"Ndmp dummy outn vload vload pmos_rvt l=20n nfin=4 {junction(4)}",
        f"Nckn prescaler_ckb outn 0 0 nmos_rvt l=20n nfin=2 {junction(2)}",
        f"Nckp prescaler_ckb outn vload vload pmos_rvt l=20n nfin=2 {junction(2)}",
        "Cspine1 spine1 0 {1.5f*cscale}",
        "Cdummy dummy 0 {0.5f*cscale}",
        "Cprescaler_ckb prescaler_ckb 0 {1f*cscale}",
        "Cwoutp outp 0 {0.15f*wire*cscale}",
        "Cwoutn outn 0 {0.15f*wire*cscale}",
        "Cwspine1 spine1 0 {0.15f*wire*cscale}",
        "Cwdummy dummy 0 {0.15f*wire*cscale}",
        "Cwprescaler_ckb prescaler_ckb 0 {0.15f*wire*cscale}",
    ]


def supply_and_enable(max_step=None):
    """Supply ramp, enable after it, and breakpoints that hold the step through the start."""
    lines = [".options method=trap rshunt=1e12",
             f"Vdd vdd 0 pwl(0 0 {T_RAMP:.6g} {{vdd}})",
             f"Vload vload 0 pwl(0 0 {T_RAMP:.6g} {{vdd}})"]
    if max_step is not None and max_step > START_STEP:
        pace = " ".join(f"{t:.4g} 0" for t in np.arange(0.0, T_LEAD, START_STEP))
        lines += [f"Vpace pace 0 pwl({pace})", "Rpace pace 0 1k"]
    return lines + [
            f"Ven en_src 0 pwl(0 0 {T_ENABLE:.6g} 0 {T_ENABLE + CODE_EDGE:.6g} {{vdd}})",
            "Ren en_src en {1k*rscale}"]


def staircase(corner, folder, name, settings, guesses, header=None, cycles=3.6, step=None):
    """DCO period at each (band, fine) setting of one transient.

    Each setting is held for `cycles` guessed periods and timed from one period
    after its codes change, or two after a change of band, which moves the
    ring's swing as well. guesses are the expected periods (s). A run that stops
    on "timestep too small" is run again with half the step.
    """
    guesses = np.asarray(guesses, dtype=float)
    bands = [band for band, _ in settings]
    moved = np.array([True] + [a != b for a, b in zip(bands[:-1], bands[1:])])
    settle = np.where(moved, 2.0, 1.0) * guesses
    dwells = np.maximum((cycles + moved) * guesses, 0.4e-9)
    starts = T_LEAD + np.concatenate([[0.0], np.cumsum(dwells)[:-1]])
    stop = T_LEAD + float(np.sum(dwells))
    if step is None:
        step = min(float(guesses.min()) / STEPS_PER_CYCLE, LONGEST_STEP)
    lines = [f"DCO periods ({name})", f".include {header or corner.header}",
             f".include {corner.netlist}"]
    lines += supply_and_enable(step)
    lines += bit_sources("band", corner.band_bits, [b for b, _ in settings], starts)
    lines += bit_sources("fine", 8, [f for _, f in settings], starts)
    lines += dco_with_loads(corner.band_bits)
    lines += [f".tran {step / 2:.4g} {stop:.6g} 0 {step:.4g} uic",
              ".control", "set filetype=binary", "run",
              f"write {name}.raw v(outp)", "echo SIM_END", ".endc", ".end"]
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    try:
        corner.run(deck, folder)
    except spicerun.SimulationError:
        log = (Path(folder) / f"{name}.log").read_text(errors="replace").lower()
        if "timestep too small" not in log or step < 1e-12:
            raise
        return staircase(corner, folder, name, settings, guesses, header, cycles, step / 2)

    _, data = read_raw(Path(folder) / f"{name}.raw")
    outp, = require(data, ["v(outp)"])
    edges = crossings(data["time"], outp, corner.vdd / 2, "rise")
    periods = []
    for setting, start, dwell, wait in zip(settings, starts, dwells, settle):
        settled = start + wait
        inside = edges[(edges >= settled) & (edges < start + dwell - 5e-12)]
        if inside.size < 3:
            raise MeasurementError(f"{name}: setting {setting} gave {inside.size} edges "
                                   f"in {dwell * 2e9 / 3:.2f} ns")
        periods.append((inside[-1] - inside[0]) / (inside.size - 1))
    return np.array(periods)


def parallel(corner, jobs):
    """jobs: list of callables taking a worker folder. Results in order."""
    free = list(corner.workers)

    def task(job):
        folder = free.pop()
        try:
            return job(folder)
        finally:
            free.append(folder)

    with ThreadPoolExecutor(max_workers=len(corner.workers)) as pool:
        return list(pool.map(task, jobs))


def chunks(items, count):
    size = max(1, math.ceil(len(items) / count))
    return [items[k:k + size] for k in range(0, len(items), size)]


def retried(run, tries=3):
    """run(scale) with the dwells scaled up after a setting gave too few edges."""
    for attempt in range(tries):
        try:
            return run(1.6 ** attempt)
        except MeasurementError:
            if attempt == tries - 1:
                raise


def band_table(corner, bands, coarse_periods=None, group_size=18):
    """Periods at fine 0, 128 and 255 in the given bands, in parallel staircases.

    Small staircases keep a retry with longer dwells cheap.
    """
    bands = sorted(set(int(b) for b in bands))
    if coarse_periods is None:
        coarse_periods = lambda band: 1 / 3e9
    # A transient's step is set by its fastest setting, so similar periods go together.
    settings = [(b, f) for b in sorted(bands, key=coarse_periods) for f in (0, 128, 255)]
    groups = chunks(settings, max(len(corner.workers), math.ceil(len(settings) / group_size)))
    jobs = []
    for index, group in enumerate(groups):
        guesses = [coarse_periods(b) * (1.08 if f == 0 else 1.04) for b, f in group]
        jobs.append(lambda folder, g=group, q=guesses, k=index:
                    retried(lambda scale: staircase(corner, folder, f"table{k}", g,
                                                    np.array(q) * scale)))
    found = {}
    for group, periods in zip(groups, parallel(corner, jobs)):
        found.update(dict(zip(group, periods)))
    return (np.array(bands),
            np.array([found[(b, 0)] for b in bands]),
            np.array([found[(b, 128)] for b in bands]),
            np.array([found[(b, 255)] for b in bands]))


def coarse_bands(corner, tries=3):
    """Mid-scale periods at a few bands spread over the bank, as a guess for the rest.

    The guesses only set the dwells, so a probe with too few edges is run again
    with dwells twice as long.
    """
    top = (1 << corner.band_bits) - 1
    probe = [0, (top + 1) // 4, (top + 1) // 2, 3 * (top + 1) // 4]
    guesses = np.array([1 / (4.5e9 * 0.2 ** (b / top)) for b in probe])
    half = len(probe) // 2
    for attempt in range(tries):
        jobs = [lambda folder, g=guesses: staircase(corner, folder, "coarse0",
                                                    [(b, 128) for b in probe[:half]], g[:half]),
                lambda folder, g=guesses: staircase(corner, folder, "coarse1",
                                                    [(b, 128) for b in probe[half:]], g[half:])]
        try:
            periods = np.concatenate(parallel(corner, jobs))
            break
        except MeasurementError:
            if attempt == tries - 1:
                raise
            guesses = 2 * guesses
    # The period of a capacitor bank is close to linear in its code.
    slope = (periods[-1] - periods[-2]) / (probe[-1] - probe[-2])

    def guess(band):
        if band <= probe[-1]:
            return float(np.interp(band, probe, periods))
        return float(periods[-1] + slope * (band - probe[-1]))
    return probe, periods, guess


def drift(corner, bands, periods_now):
    """Frequency ratios at the far ends of supply and temperature, fine at mid-scale.

    The corner's own point is run again in the same way, so that every ratio
    comes from runs at one time step.
    """
    vdd_points = sorted(set([corner.vdd, *DRIFT_VDD]))
    temp_points = sorted(set([corner.temp, *DRIFT_TEMP]))
    cases = [("n", None)]
    cases += [("v", v) for v in vdd_points if v != corner.vdd]
    cases += [("t", t) for t in temp_points if t != corner.temp]
    # The far corner of supply and temperature runs up to a fifth slower.
    guesses = np.array([periods_now(b) * 1.25 for b in bands])

    def job(case, index):
        kind, value = case

        def run(folder):
            header = corner.shifted_header(folder, vdd=value if kind == "v" else None,
                                           temp=value if kind == "t" else None)
            return retried(lambda scale: staircase(corner, folder, f"drift{index}",
                                                   [(b, 128) for b in bands], guesses * scale,
                                                   header=header))
        return run

    results = parallel(corner, [job(case, k) for k, case in enumerate(cases)])
    nominal = results[0]
    vdd_ratio = np.ones((len(bands), len(vdd_points)))
    temp_ratio = np.ones((len(bands), len(temp_points)))
    for (kind, value), periods in zip(cases[1:], results[1:]):
        ratio = nominal / periods
        if kind == "v":
            vdd_ratio[:, vdd_points.index(value)] = ratio
        else:
            temp_ratio[:, temp_points.index(value)] = ratio
    return np.array(vdd_points), vdd_ratio, np.array(temp_points), temp_ratio



# DCO noise: ISF from charge kicks, device noise from .noise at bias points

ISF_STEP = 2e-12                # 125 steps a cycle at 4.0 GHz
ISF_KICKS = 16
ISF_SPACING = 2                 # cycles from one kick to the next
KICK_SHARE = 0.02               # kick charge as a share of one node's swing charge
BIAS_POINTS = 16
RING_NODES = 8                  # four pseudo-differential stages


def code_levels(band_bits, band, fine, ramp=True):
    """Fixed codes through 1k, high bits rising with the supply ramp unless ramp is False."""
    high = f"pwl(0 0 {T_RAMP:.6g} {{vdd}})" if ramp else "{vdd}"
    lines = []
    for name, bits, value in (("band", band_bits, band), ("fine", 8, fine)):
        for bit in range(bits):
            level = high if (value >> bit) & 1 else "0"
            lines += [f"V{name}{bit} {name}{bit}_src 0 {level}",
                      f"R{name}{bit} {name}{bit}_src {name}{bit} {{1k*rscale}}"]
    return lines


def ring_run(corner, folder, name, band, fine, stop, kicks=(), save_all=False):
    """The DCO at one setting from a supply ramp, with optional charge kicks into outp.

    kicks are (time, charge) pairs, each a 2 ps triangle of current.
    """
    lines = [f"DCO ring run ({name})", f".include {corner.header}", f".include {corner.netlist}"]
    lines += supply_and_enable(ISF_STEP)
    lines += code_levels(corner.band_bits, band, fine)
    lines += dco_with_loads(corner.band_bits)
    if kicks:
        points = ["0 0"]
        for when, charge in kicks:
            peak = charge / 1e-12
            points += [f"{when - 1e-12:.6g} 0", f"{when:.6g} {peak:.6g}", f"{when + 1e-12:.6g} 0"]
        lines.append(f"Ikick 0 outp pwl({' '.join(points)})")
    saved = "all" if save_all else "v(outp) i(vdd)"
    lines += [f".tran {ISF_STEP / 2:.4g} {stop:.6g} 0 {ISF_STEP:.4g} uic",
              ".control", "set filetype=binary", "run", f"write {name}.raw {saved}",
              "echo SIM_END", ".endc", ".end"]
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    corner.run(deck, folder)
    _, data = read_raw(Path(folder) / f"{name}.raw")
    return data


def ring_nodes(data, vdd, start):
    """DCO nodes that swing over most of the supply after start: the ring itself."""
    late = data["time"] >= start
    nodes = []
    for name, values in data.items():
        bare = name[2:-1] if name.startswith("v(") else name
        if not (bare.startswith("xdco.") or bare in ("outp", "outn")):
            continue
        if "#" in bare:
            continue
        swing = values[late].max() - values[late].min()
        if swing > 0.5 * vdd:
            nodes.append((bare, values))
    if len(nodes) < 4:
        raise MeasurementError(f"only {len(nodes)} DCO nodes swing, the ring is not running")
    return nodes


def probe_subcircuit(netlist, inner):
    """A copy of the dco subcircuit whose given inner nodes are ports too."""
    text = Path(netlist).read_text()
    match = re.search(r"^\s*\.subckt\s+dco\s+(.*?)$(.*?)^\s*\.ends", text, re.M | re.S | re.I)
    if not match:
        raise spicerun.SimulationError("no dco subcircuit to copy")
    ports = match.group(1).split()
    body = match.group(2)
    return "\n".join([f".subckt dco_probe {' '.join(ports + inner)}", body.strip(), ".ends dco_probe"])


def bias_noise(corner, folder, band, fine, nodes, times, period, edge):
    """Device noise currents into outp with the ring held at each bias point.

    Every ring node is held at its transient value through a noiseless 1 ohm
    resistor, so the noise voltage on outp reads as its short-circuit noise
    current in A/sqrt(Hz). The 1 Gohm shunts let the operating point converge
    on the first Newton run; with 1 Tohm it fell back to gmin and source
    stepping and a transient op, 20 s a point, for the same noise.
    """
    inner = [name.split(".", 1)[1] for name, _ in nodes if name.startswith("xdco.")]
    ports = {name: (name if not name.startswith("xdco.") else "r_" + name.split(".", 1)[1])
             for name, _ in nodes}
    bands = " ".join(f"band{bit}" for bit in reversed(range(corner.band_bits)))
    fines = " ".join(f"fine{bit}" for bit in reversed(range(8)))
    lines = [f"DCO device noise at bias points", f".include {corner.header}",
             f".include {corner.netlist}", probe_subcircuit(corner.netlist, inner),
             ".options rshunt=1e9 sparse", "Vdd vdd 0 {vdd}", "Vload vload 0 {vdd}",
             "Ven en 0 {vdd}"]
    lines += code_levels(corner.band_bits, band, fine, ramp=False)
    lines.append(f"Xdco vdd 0 en {bands} {fines} outp outn "
                 + " ".join(ports[f"xdco.{name}"] for name in inner) + " dco_probe")
    lines += dco_with_loads(corner.band_bits)[1:]
    phases = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    instants = edge + phases * period
    levels = {name: np.interp(instants, times, values) for name, values in nodes}
    for name, node in ports.items():
        ac = " ac 1" if name == "outp" else ""
        lines.append(f"Vf_{node} f_{node} 0 dc {levels[name][0]:.6g}{ac}")
        lines.append(f"Rf_{node} {node} f_{node} 1 noisy=0")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index in range(BIAS_POINTS):
        for name, node in ports.items():
            lines.append(f"alter vf_{node} dc={levels[name][index]:.6g}")
        lines += ["noise v(outp) vf_outp dec 1 1e4 1e9 1", "setplot noise1",
                  f"wrdata bias{index}.txt all", "destroy all"]
    lines += ["echo SIM_END", ".endc", ".end"]
    deck = Path(folder) / "dco_noise.sp"
    deck.write_text("\n".join(lines) + "\n")
    corner.run(deck, folder)

    white, flicker = [], []
    names = None
    for index in range(BIAS_POINTS):
        devices = noise.device_noise(noise.read_wrdata(Path(folder) / f"bias{index}.txt"),
                                     white_at=1e9, flicker_at=1e4)
        if names is None:
            names = sorted(devices)
        elif sorted(devices) != names:
            raise MeasurementError("bias points list different devices")
        white.append([devices[name][0] for name in names])
        flicker.append([devices[name][1] for name in names])
    return phases, np.array(white).T, np.array(flicker).T


def dco_noise(corner, band, fine, guess):
    """ISF of outp and device noise at one setting, as white and flicker FM coefficients."""
    folder = corner.workers[0]
    settle = T_LEAD + 0.8e-9
    reference = ring_run(corner, folder, "isf_reference", band, fine,
                         settle + 9 * guess, save_all=True)
    outp, current = require(reference, ["v(outp)", "i(vdd)"])
    edges = crossings(reference["time"], outp, corner.vdd / 2, "rise")
    edges = edges[edges > settle]
    if edges.size < 5:
        raise MeasurementError(f"isf reference gave {edges.size} edges")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    window = (reference["time"] >= edges[0]) & (reference["time"] <= edges[-1])
    supply = -np.trapezoid(current[window], reference["time"][window]) / (edges[-1] - edges[0])
    nodes = ring_nodes(reference, corner.vdd, edges[0])

    # kicks, each one ISF_SPACING cycles after the last, at phases across the cycle
    swing_charge = supply * period / RING_NODES
    charge = KICK_SHARE * swing_charge
    first = edges[-1] + period
    kick_phases = (np.arange(ISF_KICKS) + 0.5) / ISF_KICKS
    kick_times = first + (np.arange(ISF_KICKS) * ISF_SPACING + kick_phases) * period
    stop = kick_times[-1] + (ISF_SPACING + 0.5) * period

    def kicked(folder):
        data = ring_run(corner, folder, "isf_kicked", band, fine, stop,
                        kicks=[(t, charge) for t in kick_times])
        outp, = require(data, ["v(outp)"])
        return crossings(data["time"], outp, corner.vdd / 2, "rise")

    def biased(folder):
        return bias_noise(corner, folder, band, fine, nodes, reference["time"], period,
                          edges[-2])

    kicked_edges, (bias_phases, white, flicker) = parallel(corner, [kicked, biased])
    isf_phases, isf = noise.isf_from_edges(kicked_edges, period, kick_times, charge,
                                           after=ISF_SPACING)
    white_fm, flicker_fm = noise.frequency_noise(isf_phases, isf, bias_phases, white, flicker,
                                                 nodes=RING_NODES)
    return {"period": period, "supply_a": supply, "nodes": len(nodes), "charge": charge,
            "isf_phases": isf_phases, "isf": isf, "white_fm": white_fm,
            "flicker_fm": flicker_fm}


# Detector: offset without mismatch, and noise of the sampler

# Steps over 1 ps at the clock edges stop on "timestep too small" at the ref node,
# so breakpoints hold the step there and through the ramp, and it may grow between.
DETECTOR_STEP = 10e-12
DETECTOR_PERIOD = 2e-9
DETECTOR_CYCLES = 9
SAMPLER_NODES = ("fb_true", "fb_comp", "clock", "early_b", "late_b")


def pace(edges, before=20e-12, after=80e-12, step=1e-12, ramp=1.2e-9):
    """A PWL source whose breakpoints hold the time step near the given edges."""
    points = set(np.round(np.arange(0.0, ramp, 2 * step), 15))
    for edge in edges:
        points.update(np.round(np.arange(edge - before, edge + after, step), 15))
    times = sorted(t for t in points if t >= 0)
    return [f"Vpace pace 0 pwl({' '.join(f'{t:.6g} 0' for t in times)})", "Rpace pace 0 1k"]


def detector_run(corner, folder, name, delays, save=()):
    """The detector with fb displaced by delays[k] (s) at reference edge k + 1.

    Returns the early level sampled late in each cycle, and the waveforms.
    """
    period = DETECTOR_PERIOD
    first = 1e-9
    edge = 20e-12
    ref = f"pulse(0 {{vdd}} {first:.6g} {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})"
    points = ["0 0"]
    for k, delay in enumerate(delays):
        rise = first + (k + 1) * period + delay
        fall = rise + period / 2
        points += [f"{rise:.9g} 0", f"{rise + edge:.9g} {{vdd}}",
                   f"{fall:.9g} {{vdd}}", f"{fall + edge:.9g} 0"]
    stop = first + (len(delays) + 1.95) * period
    edges = first + np.arange(0, len(delays) + 2, 0.5) * period
    lines = [f"Detector decisions ({name})", f".include {corner.header}", f".include {corner.netlist}",
             ".options method=trap rshunt=1e12",
             f"Vdd vdd 0 pwl(0 0 {T_RAMP:.6g} {{vdd}})",
             f"Vref ref_src 0 {ref}", "Rref ref_src ref {200*rscale}",
             f"Vfb fb_src 0 pwl({' '.join(points)})", "Rfb fb_src fb {200*rscale}",
             "Cwref ref 0 {0.15f*wire*cscale}", "Cwfb fb 0 {0.15f*wire*cscale}",
             "Xdut vdd 0 ref fb early bbpd",
             f"Nlon early_load early 0 0 nmos_rvt l=20n nfin=2 {junction(2)}",
             f"Nlop early_load early vdd vdd pmos_rvt l=20n nfin=2 {junction(2)}",
             "Cwearly early 0 {0.15f*wire*cscale}", "Cwload early_load 0 {0.15f*wire*cscale}"]
    lines += pace(edges)
    lines += [f".tran 0.5p {stop:.6g} 0 {DETECTOR_STEP:.4g} uic",
              ".control", "set filetype=binary", "run",
              f"write {name}.raw v(early) v(ref) {' '.join(save)}",
              "echo SIM_END", ".endc", ".end"]
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    corner.run(deck, folder)
    _, data = read_raw(Path(folder) / f"{name}.raw")
    early, = require(data, ["v(early)"])
    # retimed on the falling edge, read just before the next rising edge
    instants = first + (np.arange(len(delays)) + 1.95) * period
    levels = np.interp(instants, data["time"], early) > corner.vdd / 2
    return levels, data, first


def flip(delays, levels):
    """Midpoint between the last early decision and the first late one of a sweep."""
    delays = np.asarray(delays)
    levels = np.asarray(levels, dtype=bool)
    order = np.argsort(delays)
    delays, levels = delays[order], levels[order]
    if not levels[0] or levels[-1]:
        raise MeasurementError("the detector does not flip inside the sweep")
    last_early = np.flatnonzero(levels)[-1]
    first_late = np.flatnonzero(~levels)[0]
    if first_late < last_early:
        raise MeasurementError("the detector flips more than once inside a sweep")
    return 0.5 * (delays[last_early] + delays[first_late])


def detector_offset(corner):
    """Flip point after early decisions (rising sweep) and after late ones (falling
    sweep), in 1.5 ps steps; the offset is their mean."""
    delays = np.linspace(-6e-12, 6e-12, DETECTOR_CYCLES)

    def sweep(name, values):
        return lambda folder: detector_run(corner, folder, name, values)[0]

    up, down = parallel(corner, [sweep("offset_up", delays), sweep("offset_down", delays[::-1])])
    after_early = flip(delays, up)
    after_late = flip(delays[::-1], down)
    return 0.5 * (after_early + after_late), after_early, after_late


def probe_copy(netlist, cell, inner):
    text = Path(netlist).read_text()
    match = re.search(rf"^\s*\.subckt\s+{cell}\s+(.*?)$(.*?)^\s*\.ends", text, re.M | re.S | re.I)
    if not match:
        raise spicerun.SimulationError(f"no {cell} subcircuit to copy")
    ports = match.group(1).split()
    return "\n".join([f".subckt {cell}_probe {' '.join(ports + list(inner))}",
                      match.group(2).strip(), f".ends {cell}_probe"])


def detector_noise(corner, offset, points=6):
    """rms timing noise of the sampler at balance (s).

    The sampler is held at bias points across its integration window, from the
    transient at balance: the clock and both outputs through noiseless 1 ohm
    resistors, the inputs from sources that move them in opposite directions.
    At each point .noise gives the output noise current S_i and, from the input
    noise, the differential transconductance g. The decision integrates the
    current over the window, so the timing noise is sqrt(sum(S_i dt) / 2) over
    (input slope * sum(g dt)).
    """
    folder = corner.workers[0]
    saved = [f"v(xdut.{node})" for node in SAMPLER_NODES]
    delays = np.full(3, offset)
    _, data, first = detector_run(corner, folder, "balanced", delays, save=saved)
    vectors = dict(zip(SAMPLER_NODES, require(data, saved)))
    time_axis = data["time"]
    half = corner.vdd / 2

    # last balanced cycle: clock rise, integration window and input slope
    start = first + 3 * DETECTOR_PERIOD - 0.3e-9
    clock_rise = crossings(time_axis, vectors["clock"], half, "rise")
    clock_rise = clock_rise[clock_rise > start][0]
    # Integration ends as the outputs' common mode has fallen by about a PMOS
    # threshold and the latch takes over.
    common = 0.5 * (vectors["early_b"] + vectors["late_b"])
    falls = crossings(time_axis, common, 0.7 * corner.vdd, "fall")
    falls = falls[(falls > clock_rise) & (falls < clock_rise + 0.5 * DETECTOR_PERIOD)]
    if falls.size == 0:
        raise MeasurementError("the sampler outputs never fell at balance")
    integration = falls[0] - clock_rise
    difference = vectors["fb_true"] - vectors["fb_comp"]
    slope = np.gradient(difference, time_axis)
    instants = clock_rise + (np.arange(points) + 0.5) / points * integration
    slope = abs(float(np.mean(np.interp(instants, time_axis, slope))))
    levels = {node: np.interp(instants, time_axis, values) for node, values in vectors.items()}

    inner = ["fb_true", "fb_comp", "clock", "early_b", "late_b"]
    lines = ["Sampler noise across the integration window", f".include {corner.header}",
             f".include {corner.netlist}", probe_copy(corner.netlist, "bbpd", inner),
             ".options rshunt=1e9 sparse", "Vdd vdd 0 {vdd}", "Vref ref 0 {vdd}", "Vfb fb 0 {vdd}",
             "Xdut vdd 0 ref fb early r_fb_true r_fb_comp r_clock r_early_b r_late_b bbpd_probe",
             f"Nlon early_load early 0 0 nmos_rvt l=20n nfin=2 {junction(2)}",
             f"Nlop early_load early vdd vdd pmos_rvt l=20n nfin=2 {junction(2)}",
             f"Vin in 0 dc {levels['fb_true'][0]:.6g} ac 1",
             "Rin in r_fb_true 1 noisy=0",
             "Ecomp comp_a 0 in 0 -1",
             f"Vcomp comp comp_a dc {levels['fb_true'][0] + levels['fb_comp'][0]:.6g}",
             "Rcomp comp r_fb_comp 1 noisy=0"]
    for node in ("clock", "early_b", "late_b"):
        lines += [f"Vf_{node} f_{node} 0 dc {levels[node][0]:.6g}",
                  f"Rf_{node} r_{node} f_{node} 1 noisy=0"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index in range(points):
        lines.append(f"alter vin dc={levels['fb_true'][index]:.6g}")
        lines.append(f"alter vcomp dc={levels['fb_true'][index] + levels['fb_comp'][index]:.6g}")
        for node in ("clock", "early_b", "late_b"):
            lines.append(f"alter vf_{node} dc={levels[node][index]:.6g}")
        lines += ["noise v(r_early_b, r_late_b) vin lin 1 1e9 1e9", "setplot noise1",
                  f"wrdata sampler{index}.txt inoise_spectrum onoise_spectrum", "destroy all"]
    lines += ["echo SIM_END", ".endc", ".end"]
    deck = Path(folder) / "sampler_noise.sp"
    deck.write_text("\n".join(lines) + "\n")
    corner.run(deck, folder)

    current = []
    transconductance = []
    for index in range(points):
        columns = noise.read_wrdata(Path(folder) / f"sampler{index}.txt")
        if "inoise_spectrum" not in columns or "onoise_spectrum" not in columns:
            raise MeasurementError("sampler noise run gave no input or output noise")
        output = columns["onoise_spectrum"][0]
        referred = columns["inoise_spectrum"][0]
        current.append(output ** 2)
        # vin moves the difference of the inputs by two volts
        transconductance.append(output / referred / 2)
    step = integration / points
    charge_noise = math.sqrt(0.5 * sum(current) * step)
    signal = slope * sum(transconductance) * step
    return charge_noise / signal, {"integration_s": integration, "slope_v_per_s": slope,
                                   "sampler_gm_a_per_v": max(transconductance)}


def factor_bands(bands, periods128):
    """The measured band nearest each factor's frequency at mid-scale fine."""
    return {n: int(bands[np.argmin(np.abs(periods128 - T_REF / n))]) for n in FACTORS}


def slice_bands(corner, guess, spread=1):
    """Bands around each factor's estimated band, from the coarse probe."""
    top = (1 << corner.band_bits) - 1
    every = np.arange(top + 1)
    periods = np.array([guess(b) for b in every])
    chosen = set()
    for n in FACTORS:
        centre = int(np.argmin(np.abs(periods - T_REF / n)))
        chosen.update(range(max(0, centre - spread), min(top, centre + spread) + 1))
    return sorted(chosen)


def measure_blocks(corner, full_table=False):
    """Everything the model needs from the transistors at this corner."""
    stages = {}
    clock = cpu_seconds()

    def stage(name):
        nonlocal clock
        now = cpu_seconds()
        stages[name] = now - clock
        clock = now

    probe, _, guess = coarse_bands(corner)
    top = (1 << corner.band_bits) - 1
    wanted = list(range(top + 1)) if full_table else slice_bands(corner, guess)
    bands, p0, p128, p255 = band_table(corner, wanted, guess)
    stage("band_table")

    near = factor_bands(bands, p128)
    drift_bands = sorted({near[16], near[8]})
    measured = dict(zip(bands.tolist(), p128))
    vdd_points, vdd_ratio, temp_points, temp_ratio = drift(
        corner, drift_bands, lambda band: measured.get(band, guess(band)))
    stage("drift")

    # DCO noise at the setting nearest 4.0 GHz
    target = T_REF / 16
    band = near[16]
    index = int(np.flatnonzero(bands == band)[0])
    codes = np.array([0.0, 128.0, 255.0])
    curve = np.array([p0[index], p128[index], p255[index]])
    fine = int(np.clip(round(np.interp(-target, -curve, codes)), 0, 255))
    dco = dco_noise(corner, band, fine, target)
    stage("dco_noise")

    offset, after_early, after_late = detector_offset(corner)
    detector_sigma, detector_details = detector_noise(corner, offset)
    stage("detector")

    steps = 100 * (p0 / p255 - 1) / 255
    params = model_params.ParameterSet(
        corner=corner.name, process=corner.process, vdd=corner.vdd, temp=corner.temp,
        cscale=corner.params.get("cscale", 1.0), wire=corner.params.get("wire", 1.0),
        bands=bands, period_fine0_s=p0, period_fine128_s=p128, period_fine255_s=p255,
        drift_bands=np.array(drift_bands), vdd_points=vdd_points, vdd_ratio=vdd_ratio,
        temp_points=temp_points, temp_ratio=temp_ratio, detector_offset_s=offset,
        detector_noise_s=detector_sigma, white_fm=dco["white_fm"], flicker_fm=dco["flicker_fm"],
        fine_step_max_pct=float(steps.max()), time_step_s=float(min(p255) / STEPS_PER_CYCLE),
        notes=[] if full_table else
        ["band table slice: bands between the measured ones are interpolated in log period"])
    details = {"stages": stages, "dco": dco, "noise_band": band, "noise_fine": fine,
               "detector_after_early_s": after_early, "detector_after_late_s": after_late,
               **detector_details}
    return params, details


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_model(params, gains, relock_phases=20):
    """The model's figures at this corner, as (name, value) pairs."""
    jitter = figures.jitter(params, gains)
    bandwidth, _, _ = figures.bandwidth(params, gains)
    # one calibration, noiseless as in the relock run, for the relock and the supply steps
    calibration = calibrate(DCO(params), gains, Noise(seed=21), params.detector_offset_s)
    relock = figures.relock(params, gains, phases=relock_phases, calibration=calibration)
    step = figures.supply_step(params, gains, offset=calibration.offset)
    return [
        ("relock_max_ns", relock.worst_s * 1e9),
        ("relock_same_max_ns", relock.same_s * 1e9),
        ("relock_drift_max_ns", relock.drift_s * 1e9),
        ("relock_failed_lanes", relock.failures),
        ("supply_step_mv", step.held_mv),
        ("supply_step_swing_ps", step.swing_s * 1e12),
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

    params, details = measure_blocks(corner, full_table=bool(args.extract))
    for name, seconds in details["stages"].items():
        print(f"cpu_{name}_s = {seconds:.1f}")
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
