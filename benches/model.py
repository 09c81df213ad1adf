#!/usr/bin/env python3
"""Block measurements for the loop model at one corner, then the model's figures."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import threading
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

import detector as detector_bench  # noqa: E402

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


def dco_with_loads(band_bits, probe=False):
    """The DCO with the first stages of the spine driver, the dummy and the
    prescaler on its outputs, their own next gates lumped into capacitors.

    With the whole spine driver and prescaler here, steps longer than 2 ps stopped
    on "timestep too small"; the lumped gates keep every edge slow enough for a
    fiftieth of a period. With probe, the DCO is the copy whose rails are ports.
    """
    bands = " ".join(f"band{bit}" for bit in reversed(range(band_bits)))
    fines = " ".join(f"fine{bit}" for bit in reversed(range(8)))
    cell = f"{' '.join(RAILS)} dco_probe" if probe else "dco"
    return [
        f"Xdco vdd 0 en {bands} {fines} outp outn {cell}",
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


# A timed window of 2.6 guesses holds three rising edges only about seven times in
# ten, so a staircase of a dozen settings at the plain guesses nearly always
# fails once. Staircases start with dwells and step 1.6 times as long.
FIRST_SCALE = 1.6


RETRIES = {"count": 0}
RETRY_LOCK = threading.Lock()


def retried(run, tries=3):
    """run(scale) with the dwells scaled up after a setting gave too few edges."""
    for attempt in range(tries):
        try:
            return run(FIRST_SCALE * 1.6 ** attempt)
        except MeasurementError:
            if attempt == tries - 1:
                raise
            with RETRY_LOCK:
                RETRIES["count"] += 1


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
# Sixteen kicks and bias points a cycle left the white FM 0.4 dB low at typical
# against 32, because the ISF and the noise both peak at the edges.
ISF_KICKS = 32
ISF_SPACING = 2                 # cycles from one kick to the next
KICK_SHARE = 0.02               # kick charge as a share of one node's swing charge
KICK_LIMIT = 0.05               # of the supply for a kicked node's step, of a cycle for the shift
RAIL_KICKS = 8
# A rail holds far more charge than a ring node, and a kick of a ring node's
# size moved the edges by only 85 fs at typical, against a period that wanders
# by 4 fs a cycle, so the rails take four times the charge (a 12 mV step).
RAIL_KICK_SCALE = 4
BIAS_POINTS = 32
RING_NODES = 8                  # four pseudo-differential stages
RAILS = ("vdd_ring", "vss_ring")
NOISE_AT = 1e9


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


def ring_run(corner, folder, name, band, fine, stop, node="outp", kicks=(), save_all=False):
    """The DCO at one setting from a supply ramp, its rails brought out as ports,
    with optional charge kicks into one node.

    kicks are (time, charge) pairs, each a 2 ps triangle of current. save_all
    keeps every named node of the DCO rather than every vector, whose raw file
    took 5 s to read.
    """
    lines = [f"DCO ring run ({name})", f".include {corner.header}", f".include {corner.netlist}",
             probe_subcircuit(corner.netlist, list(RAILS))]
    lines += supply_and_enable(ISF_STEP)
    lines += code_levels(corner.band_bits, band, fine)
    lines += dco_with_loads(corner.band_bits, probe=True)
    if kicks:
        points = ["0 0"]
        for when, charge in kicks:
            peak = charge / 1e-12
            points += [f"{when - 1e-12:.6g} 0", f"{when:.6g} {peak:.6g}", f"{when + 1e-12:.6g} 0"]
        lines.append(f"Ikick 0 {node} pwl({' '.join(points)})")
    saved = [f"v({node})" for node in ("outp", *RAILS)] + ["i(vdd)"]
    if save_all:
        inner = [f"v(xdco.{node})" for node in dco_inner_nodes(corner.netlist)]
        saved = inner + ["v(outn)"] + saved
    saved = " ".join(saved)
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


def dco_elements(netlist):
    """Devices and capacitors of the dco subcircuit: name -> (kind, nodes), lower case.

    A device's nodes are drain, gate, source and bulk; a capacitor's its two ends.
    """
    text = Path(netlist).read_text()
    match = re.search(r"^\s*\.subckt\s+dco\s+.*?$(.*?)^\s*\.ends", text, re.M | re.S | re.I)
    if not match:
        raise spicerun.SimulationError("no dco subcircuit to read")
    elements = {}
    for line in match.group(1).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0] in "*.+":
            continue
        kind = words[0][0].lower()
        count = {"n": 4, "c": 2, "r": 2}.get(kind)
        if count is None:
            raise MeasurementError(f"dco element of unknown kind: {line.strip()}")
        if len(words) < count + 1:
            raise MeasurementError(f"dco element with too few nodes: {line.strip()}")
        elements[words[0].lower()] = (kind, [node.lower() for node in words[1:count + 1]])
    return elements


def dco_inner_nodes(netlist):
    """Named nodes inside the dco subcircuit that are not its ports."""
    match = re.search(r"^\s*\.subckt\s+dco\s+(.*)$", Path(netlist).read_text(), re.M | re.I)
    if not match:
        raise spicerun.SimulationError("no dco subcircuit to read")
    ports = {port.lower() for port in match.group(1).split()}
    nodes = {node for _, terminals in dco_elements(netlist).values() for node in terminals}
    return sorted(nodes - ports - set(RAILS))


def noise_owners(elements, ring, stops):
    """The ring node whose noise each device carries, or None for a device shared by all.

    A device belongs to the ring nodes that its channel reaches through other
    channels and capacitors without crossing a ring node, a rail or a supply, so
    a bank switch belongs to the node of its capacitor. A device that reaches
    two ring nodes is not one node's and stops the count.
    """
    links = {}
    for kind, nodes in elements.values():
        ends = (nodes[0], nodes[2]) if kind == "n" else tuple(nodes)
        for a, b in (ends, ends[::-1]):
            links.setdefault(a, set()).add(b)
    owners = {}
    for name, (kind, nodes) in elements.items():
        if kind != "n":
            continue
        reached = set()
        seen = set()
        todo = [nodes[0], nodes[2]]
        while todo:
            node = todo.pop()
            if node in seen:
                continue
            seen.add(node)
            if node in ring:
                reached.add(node)
            elif node not in stops:
                todo.extend(links.get(node, ()))
        if len(reached) > 1:
            raise MeasurementError(f"dco device {name} reaches ring nodes {sorted(reached)}")
        owners[name] = reached.pop() if reached else None
    return owners


def bias_noise(corner, folder, band, fine, nodes, rails, times, period, edge):
    """Device noise currents into outp and into each rail with the ring held at
    each bias point.

    Every ring node and both rails are held at their transient values through
    noiseless 1 ohm resistors, so the noise voltage across a hold reads as the
    short-circuit noise current into that node in A/sqrt(Hz). Returns the bias
    phases and, for each output node, device -> (white, flicker) rows over the
    bias points.

    The 1 Gohm shunts let the operating point converge; with 1 Tohm it fell
    back to gmin and source stepping and a transient op, 20 s a point, for the
    same noise. gmin stepping is skipped because the fine bank's varactors make
    the first Newton run singular at every point and source stepping then
    reaches the same point three times faster. The bank's flicker noise is
    1/f (the kit sets no other exponent), so one frequency gives both parts.
    """
    inner = [name.split(".", 1)[1] for name, _ in nodes if name.startswith("xdco.")]
    ports = {name: (name if not name.startswith("xdco.") else "r_" + name.split(".", 1)[1])
             for name, _ in nodes}
    ports.update({rail: f"r_{rail}" for rail in RAILS})
    bands = " ".join(f"band{bit}" for bit in reversed(range(corner.band_bits)))
    fines = " ".join(f"fine{bit}" for bit in reversed(range(8)))
    lines = ["DCO device noise at bias points", f".include {corner.header}",
             f".include {corner.netlist}", probe_subcircuit(corner.netlist, inner + list(RAILS)),
             ".options rshunt=1e9 sparse gminsteps=0 itl1=400", "Vdd vdd 0 {vdd}",
             "Vload vload 0 {vdd}", "Ven en 0 {vdd}"]
    lines += code_levels(corner.band_bits, band, fine, ramp=False)
    lines.append(f"Xdco vdd 0 en {bands} {fines} outp outn "
                 + " ".join(ports[f"xdco.{name}"] for name in inner)
                 + " " + " ".join(ports[rail] for rail in RAILS) + " dco_probe")
    lines += dco_with_loads(corner.band_bits)[1:]
    phases = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    instants = edge + phases * period
    levels = {name: np.interp(instants, times, values) for name, values in nodes}
    for rail, values in rails.items():
        levels[rail] = np.interp(instants, times, values)
    for name, node in ports.items():
        ac = " ac 1" if name == "outp" else ""
        lines.append(f"Vf_{node} f_{node} 0 dc {levels[name][0]:.6g}{ac}")
        lines.append(f"Rf_{node} {node} f_{node} 1 noisy=0")
    outputs = {"outp": "outp", **{rail: ports[rail] for rail in RAILS}}
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index in range(BIAS_POINTS):
        for name, node in ports.items():
            lines.append(f"alter vf_{node} dc={levels[name][index]:.6g}")
        for label, node in outputs.items():
            lines += [f"noise v({node}) vf_outp lin 1 {NOISE_AT:g} {NOISE_AT:g} 1",
                      "setplot noise1", f"wrdata bias{index}_{label}.txt all", "destroy all"]
    lines += ["echo SIM_END", ".endc", ".end"]
    deck = Path(folder) / "dco_noise.sp"
    deck.write_text("\n".join(lines) + "\n")
    corner.run(deck, folder)

    tables = {}
    for label in outputs:
        rows = []
        for index in range(BIAS_POINTS):
            rows.append(noise.device_noise(
                noise.read_wrdata(Path(folder) / f"bias{index}_{label}.txt"),
                white_at=NOISE_AT, flicker_at=NOISE_AT))
        names = sorted(rows[0])
        if any(sorted(row) != names for row in rows):
            raise MeasurementError("bias points list different devices")
        tables[label] = {name: (np.array([row[name][0] for row in rows]),
                                np.array([row[name][1] for row in rows])) for name in names}
    if len({tuple(sorted(table)) for table in tables.values()}) != 1:
        raise MeasurementError("the noise outputs list different devices")
    return phases, tables


def kick_size(times, values, kick_times, period):
    """Largest step of a kicked node across its kicks (V), less the same stretch a cycle earlier."""
    steps = []
    for when in kick_times:
        now = np.interp([when - 1e-12, when + 1.5e-12], times, values)
        before = np.interp([when - period - 1e-12, when - period + 1.5e-12], times, values)
        steps.append(abs((now[1] - now[0]) - (before[1] - before[0])))
    return float(max(steps))


def node_lags(data, ring, vdd, edge, period):
    """Share of a cycle by which each ring node's rising edge follows outp's."""
    lags = {}
    for node in ring:
        values = data.get("v(outp)" if node == "outp" else
                          "v(outn)" if node == "outn" else f"v(xdco.{node})")
        if values is None:
            raise MeasurementError(f"ring node {node} was not saved")
        rises = crossings(data["time"], values, vdd / 2, "rise")
        rises = rises[rises >= edge - 0.01 * period]
        if rises.size == 0:
            raise MeasurementError(f"ring node {node} never rises after {edge:.4g} s")
        lags[node] = float(((rises[0] - edge) / period) % 1)
    return lags


def dco_noise(corner, band, fine, guess):
    """ISFs of outp and both rails and device noise at one setting, as white and flicker FM.

    Ring devices are counted at outp once for each of the eight ring nodes, and
    shared devices (header, footer, their gate drivers) once, each with the ISFs
    of the held nodes that its current enters.
    """
    folder = corner.workers[0]
    settle = T_LEAD + 0.8e-9
    reference = ring_run(corner, folder, "isf_reference", band, fine,
                         settle + 9 * guess, save_all=True)
    outp, current = require(reference, ["v(outp)", "i(vdd)"])
    rails = dict(zip(RAILS, require(reference, [f"v({rail})" for rail in RAILS])))
    edges = crossings(reference["time"], outp, corner.vdd / 2, "rise")
    edges = edges[edges > settle]
    if edges.size < 5:
        raise MeasurementError(f"isf reference gave {edges.size} edges")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    window = (reference["time"] >= edges[0]) & (reference["time"] <= edges[-1])
    supply = -np.trapezoid(current[window], reference["time"][window]) / (edges[-1] - edges[0])
    nodes = ring_nodes(reference, corner.vdd, edges[0])

    # ring nodes: those that swing and reach a rail through a channel
    elements = dco_elements(corner.netlist)
    swinging = {name.split(".", 1)[-1] for name, _ in nodes}
    ring = {node for kind, terminals in elements.values() if kind == "n"
            for node, other in ((terminals[0], terminals[2]), (terminals[2], terminals[0]))
            if node in swinging and other in RAILS}
    if len(ring) != RING_NODES or "outp" not in ring:
        raise MeasurementError(f"found ring nodes {sorted(ring)}, expected {RING_NODES} with outp")
    lags = node_lags(reference, ring, corner.vdd, edges[-3], period)

    # Kicks, each ISF_SPACING cycles after the last, at phases across the cycle.
    # The period has settled to a few fs a cycle two cycles after `settle`.
    swing_charge = supply * period / RING_NODES
    charge = KICK_SHARE * swing_charge
    first = edges[1] + period
    kick_phases = {"outp": (np.arange(ISF_KICKS) + 0.5) / ISF_KICKS}
    # The rails' ISF is nearly flat, so fewer kicks do; they alternate between
    # the two halves of each eighth of a cycle, where the ring's edges fall.
    count = np.arange(RAIL_KICKS)
    kick_phases.update({rail: (2 * count + count % 2 + 0.5) / (2 * RAIL_KICKS) for rail in RAILS})
    charges = {"outp": charge, **{rail: RAIL_KICK_SCALE * charge for rail in RAILS}}
    kick_times = {node: first + (np.arange(phases.size) * ISF_SPACING + phases) * period
                  for node, phases in kick_phases.items()}

    def kicked(node):
        def run(folder):
            times = kick_times[node]
            stop = times[-1] + (ISF_SPACING + 0.5) * period
            data = ring_run(corner, folder, f"isf_kicked_{node}", band, fine, stop, node=node,
                            kicks=[(t, charges[node]) for t in times])
            outp, = require(data, ["v(outp)"])
            edges = crossings(data["time"], outp, corner.vdd / 2, "rise")
            kicked_node, = require(data, [f"v({node})"])
            return edges, kick_size(data["time"], kicked_node, times, period)
        return run

    def biased(folder):
        return bias_noise(corner, folder, band, fine, nodes, rails, reference["time"], period,
                          edges[-2])

    kick_nodes = ("outp",) + RAILS
    *runs, (bias_phases, tables) = parallel(corner, [kicked(node) for node in kick_nodes]
                                            + [biased])
    isfs = {}
    steps = {}
    for node, (kicked_edges, step) in zip(kick_nodes, runs):
        isfs[node] = noise.isf_from_edges(kicked_edges, period, kick_times[node], charges[node],
                                          after=ISF_SPACING)
        steps[node] = step
        # A kick must move its node by a few percent of the supply at most, as a
        # ring node's kick of 2% of its swing charge does, and the next edges by a
        # small part of a cycle.
        if step > KICK_LIMIT * corner.vdd:
            raise MeasurementError(f"a kick moved {node} by {step * 1e3:.1f} mV, "
                                   "too far for a linear response")
        if np.max(np.abs(isfs[node][1])) * charges[node] > KICK_LIMIT * period:
            raise MeasurementError(f"a kick into {node} moved the edges by more than "
                                   f"{KICK_LIMIT:.0%} of a cycle")

    result = count_noise(elements, ring, lags, isfs, bias_phases, tables)
    power = supply * corner.vdd
    return {"period": period, "supply_a": supply, "power_w": power, "nodes": len(nodes),
            "charges": charges, "isfs": isfs, "kick_step_v": steps, "lags": lags, **result}


def count_noise(elements, ring, lags, isfs, bias_phases, tables):
    """White and flicker FM of the DCO, coherently, with the white FM's shares.

    A device whose channel carries one ring node's noise is counted at outp,
    once for each ring node's lag: the same device at another node sees outp's
    ISF moved by that node's lag against the rails. Its current enters the ring
    node and leaves the rail it connects to. Every other device is counted
    once, and its current's direction at the held nodes is taken as the worse
    of the two. Devices of other ring nodes are the copies already counted at
    outp. We assume the eight ring nodes are alike, not that the rails' ISF
    repeats every eighth of a cycle, so the rails' ISF is read at each node's
    own lag; `rail_isf_spread` says how far the rails are from that symmetry.
    The hold devices of stage 1 are off while the ring runs, have no copy at
    outp and are left out.
    """
    owners = noise_owners(elements, ring, set(RAILS) | {"vdd", "vss"})
    shares = {"ring": [0.0, 0.0], **{rail: [0.0, 0.0] for rail in RAILS}}
    devices = sorted(tables["outp"])
    counted = 0
    for device in devices:
        local = device.split(".", 2)[-1] if device.startswith("n.xdco.") else None
        owner = owners.get(local) if local else None
        if local is not None and local not in owners:
            raise MeasurementError(f"noise data names {device}, which is not in the dco netlist")
        if owner is not None and owner != "outp":
            continue
        white = {node: tables[node][device][0] for node in tables}
        flicker = {node: tables[node][device][1] for node in tables}
        if owner == "outp":
            _, terminals = elements[local]
            rails = {terminals[0], terminals[2]} & set(RAILS)
            signs = {node: (1 if node == "outp" else -1 if node in rails else 0) for node in tables}
            keep = [node for node, sign in signs.items() if sign]
            white_fm, flicker_fm = noise.coherent_fm(
                isfs, bias_phases, {node: white[node] for node in keep},
                {node: flicker[node] for node in keep}, signs={node: signs[node] for node in keep},
                lags=sorted(lags.values()), own="outp")
            group = "ring"
        else:
            white_fm, flicker_fm = noise.coherent_fm(isfs, bias_phases, white, flicker)
            reach = {node: float(np.sum(white[node])) for node in tables}
            group = max(reach, key=reach.get)
            group = group if group in RAILS else "ring"
        shares[group][0] += white_fm
        shares[group][1] += flicker_fm
        counted += 1
    white_fm = sum(value[0] for value in shares.values())
    flicker_fm = sum(value[1] for value in shares.values())
    if not white_fm > 0:
        raise MeasurementError("the DCO's devices gave no white noise")

    # the rails' ISF across the eight lags, against its own rms
    spread = 0.0
    grid = (np.arange(720) + 0.5) / 720
    for rail in RAILS:
        phases, values = isfs[rail]
        moved = np.array([noise.periodic(phases, values, (grid + lag) % 1)
                          for lag in lags.values()])
        spread = max(spread, float(np.sqrt(np.mean(moved.var(axis=0)) / np.mean(moved ** 2))))
    return {"white_fm": white_fm, "flicker_fm": flicker_fm, "devices": counted,
            "white_share": {group: value[0] / white_fm for group, value in shares.items()},
            "flicker_by_group": {group: value[1] for group, value in shares.items()},
            "rail_isf_spread": spread}


# The ideal ring's bound takes long-channel channel noise (gamma = 2/3). The
# kit's own gamma comes from one device at a typical ring bias.
GAMMA_FINS = 10
GAMMA_GATE_V = 0.5
GAMMA_DRAIN_V = 0.35


def channel_gamma(corner, folder):
    """S_id / (4 k T g_m) of one nmos_rvt at the corner's models and temperature."""
    lines = ["Channel noise of one nmos_rvt", f".include {corner.header}",
             f"Vg g 0 dc {GAMMA_GATE_V:g} ac 1", f"Vd supply 0 dc {GAMMA_DRAIN_V:g}",
             "Rd supply d 1 noisy=0",
             f"Nmeasured d g 0 0 nmos_rvt l=20n nfin={GAMMA_FINS}",
             ".control", "op", "let gm = @nmeasured[gm]", "print gm",
             f"noise v(d) vg lin 1 {NOISE_AT:g} {NOISE_AT:g} 1", "setplot noise1",
             "let sid = onoise_spectrum ^ 2", "print sid", "echo SIM_END", ".endc", ".end"]
    deck = Path(folder) / "channel_gamma.sp"
    deck.write_text("\n".join(lines) + "\n")
    values = spicerun.printed_values(corner.run(deck, folder))
    if "gm" not in values or "sid" not in values:
        raise MeasurementError(f"{deck} printed no gm or no noise")
    if not values["gm"] > 0:
        raise MeasurementError(f"{deck}: g_m {values['gm']!r} is not positive")
    # the 1 ohm hold makes the drain's noise voltage read as its current
    kelvin = corner.temp + noise.ZERO_CELSIUS
    return values["sid"] / (4 * noise.BOLTZMANN * kelvin * values["gm"])


# Detector: offset without mismatch, and noise of the sampler

# Steps over 1 ps at the clock edges stop on "timestep too small" at the ref node,
# so breakpoints hold the step there and through the ramp, and it may grow between.
DETECTOR_STEP = 10e-12
DETECTOR_PERIOD = 2e-9
SAMPLER_NODES = ("fb_true", "fb_comp", "clock", "early_b", "late_b")
# fb reaches the detector through the program counter's last two stages, as in
# the loop and the detector bench, which puts the flip near -20 ps at the source.
FLIP_CENTRE = -20e-12
FLIP_SPAN = 40e-12
FLIP_STEPS = 10                 # 80 ps / 2^10 = 0.078 ps bracket
PRIOR_DELAY = 40e-12            # fb displacement of the prior decision from the centre
DECISION_READ = 0.75            # of a period after the test edge, past the retiming fall
DECISION_PERIOD = 0.5e-9        # the sampler resets within a few tens of ps
DECISION_FIRST = 0.3e-9
# Edges that set the sampling instant: output, input, and the share of a
# shift that reaches the decision (None: the sampler inputs' own slopes decide).
TIMING_EDGES = (("ref_b", "ref", 1.0), ("clock", "ref_b", 1.0),
                ("fb_delay_b", "fb", 1.0), ("fb_delayed", "fb_delay_b", 1.0),
                ("fb_b", "fb_delayed", "fb_true"), ("fb_true", "fb_b", "fb_true"),
                ("fb_pass", "fb_delayed", "fb_comp"), ("fb_comp", "fb_pass", "fb_comp"))
EDGE_POINTS = 4


def pace(edges, before=20e-12, after=80e-12, step=1e-12, ramp=1.2e-9):
    """A PWL source whose breakpoints hold the time step near the given edges."""
    points = set(np.round(np.arange(0.0, ramp, 2 * step), 15))
    for edge in edges:
        points.update(np.round(np.arange(edge - before, edge + after, step), 15))
    times = sorted(t for t in points if t >= 0)
    return [f"Vpace pace 0 pwl({' '.join(f'{t:.6g} 0' for t in times)})", "Rpace pace 0 1k"]


def detector_run(corner, folder, name, delays, save=(), start=1, read=0.95, tail=1.0,
                 period=DETECTOR_PERIOD, first=1e-9, max_step=None):
    """The detector with fb displaced by delays[k] (s) at reference edge k + start.

    Returns the early level sampled `read` of a period after each of those
    edges, and the waveforms, which run `tail` of a period past the last read.
    Without max_step, breakpoints hold the step near the edges and it grows to
    DETECTOR_STEP between them; a short run is cheaper at max_step throughout.
    """
    edge = 20e-12
    ref = f"pulse(0 {{vdd}} {first:.6g} {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})"
    points = ["0 0"]
    for k, delay in enumerate(delays):
        rise = first + (k + start) * period + delay
        fall = rise + period / 2
        points += [f"{rise:.9g} 0", f"{rise + edge:.9g} {{vdd}}",
                   f"{fall:.9g} {{vdd}}", f"{fall + edge:.9g} 0"]
    stop = first + (len(delays) - 1 + start + read + tail) * period
    edges = first + np.arange(0, len(delays) + 2, 0.5) * period
    lines = [f"Detector decisions ({name})", f".include {corner.header}", f".include {corner.netlist}",
             ".options method=trap rshunt=1e12",
             f"Vdd vdd 0 pwl(0 0 {T_RAMP:.6g} {{vdd}})",
             f"Vref ref_src 0 {ref}", "Rref ref_src ref {200*rscale}",
             f"Vfb fb_src 0 pwl({' '.join(points)})", *detector_bench.feedback_stages(),
             "Cwref ref 0 {0.15f*wire*cscale}",
             "Xdut vdd 0 ref fb early bbpd",
             f"Nlon early_load early 0 0 nmos_rvt l=20n nfin=2 {junction(2)}",
             f"Nlop early_load early vdd vdd pmos_rvt l=20n nfin=2 {junction(2)}",
             "Cwearly early 0 {0.15f*wire*cscale}", "Cwload early_load 0 {0.15f*wire*cscale}"]
    if max_step is None:
        lines += pace(edges)
    lines += [f".tran 0.5p {stop:.6g} 0 {max_step or f'{DETECTOR_STEP:.4g}'} uic",
              ".control", "set filetype=binary", "run",
              f"write {name}.raw v(early) v(ref) v(fb) {' '.join(save)}",
              "echo SIM_END", ".endc", ".end"]
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    corner.run(deck, folder)
    _, data = read_raw(Path(folder) / f"{name}.raw")
    early, = require(data, ["v(early)"])
    # retimed on the falling edge, read just before the next rising edge
    instants = first + (np.arange(len(delays)) + start + read) * period
    levels = np.interp(instants, data["time"], early) > corner.vdd / 2
    return levels, data, first


class FlipSearch(detector_bench.Detector):
    """Decisions of the detector bench's bisection, each a test edge after a set prior one.

    Every run has a prior decision on the first reference edge and the test on
    the next, read after the test edge's retiming, so the state that the prior
    decision leaves is the one the flip point is found after. A run that stops
    on a time step too small is run again at the detector bench's next step.
    """

    def __init__(self, corner, folder, prior):
        self.corner = corner
        self.run_dir = folder
        self.prior = prior
        self.runs = 0
        self.retries = 0

    def decide(self, delay):
        for attempt, max_step in enumerate(detector_bench.MAX_STEPS):
            self.runs += 1
            try:
                levels, data, first = detector_run(
                    self.corner, self.run_dir, "flip", [self.prior, delay], start=0,
                    read=DECISION_READ, tail=0.05, period=DECISION_PERIOD,
                    first=DECISION_FIRST, max_step=max_step)
                break
            except spicerun.SimulationError:
                if attempt == len(detector_bench.MAX_STEPS) - 1:
                    raise
                self.retries += 1
        if levels[0] != (self.prior < FLIP_CENTRE):
            raise MeasurementError(f"the prior decision at {self.prior * 1e12:+.0f} ps "
                                   "came out the wrong way")
        return bool(levels[1]), pin_delay(data, self.corner.vdd, first + DECISION_PERIOD)


def pin_delay(data, vdd, reference_edge):
    """fb's rise at the detector's pin less ref's, at the given reference edge."""
    ref = crossings(data["time"], require(data, ["v(ref)"])[0], vdd / 2, "rise")
    fb = crossings(data["time"], require(data, ["v(fb)"])[0], vdd / 2, "rise")
    if ref.size == 0 or fb.size == 0:
        raise MeasurementError("ref or fb never rose in a decision run")
    ref_edge = ref[np.argmin(np.abs(ref - reference_edge))]
    fb_edge = fb[np.argmin(np.abs(fb - ref_edge))]
    if abs(fb_edge - ref_edge) > DECISION_PERIOD / 4:
        raise MeasurementError("no fb edge near the tested reference edge")
    return float(fb_edge - ref_edge)


def detector_offset(corner):
    """Flip point at the pins after an early and after a late decision, each
    bisected to under 0.1 ps; the offset is their mean. Also returns the
    source delay at the flip, which the noise run is balanced at."""

    def search(prior):
        def run(folder):
            finder = FlipSearch(corner, folder, prior)
            pin, source = finder.bracketed_flip(FLIP_CENTRE, FLIP_SPAN, FLIP_STEPS)
            return pin, source, finder.runs
        return run

    (after_early, early_source, early_runs), (after_late, late_source, late_runs) = parallel(
        corner, [search(FLIP_CENTRE - PRIOR_DELAY), search(FLIP_CENTRE + PRIOR_DELAY)])
    return (0.5 * (after_early + after_late), after_early, after_late, early_runs + late_runs,
            0.5 * (early_source + late_source))


def probe_copy(netlist, cell, inner):
    text = Path(netlist).read_text()
    match = re.search(rf"^\s*\.subckt\s+{cell}\s+(.*?)$(.*?)^\s*\.ends", text, re.M | re.S | re.I)
    if not match:
        raise spicerun.SimulationError(f"no {cell} subcircuit to copy")
    ports = match.group(1).split()
    return "\n".join([f".subckt {cell}_probe {' '.join(ports + list(inner))}",
                      match.group(2).strip(), f".ends {cell}_probe"])


def detector_noise(corner, balance, points=6):
    """rms timing noise of the sampler at balance and of the edges that set
    its sampling instant (s), each alone.

    The sampler is held at bias points across its integration window, from the
    transient at balance: the clock and both outputs through noiseless 1 ohm
    resistors, the inputs from sources that move them in opposite directions.
    At each point .noise gives the output noise current S_i and, from the input
    noise, the differential transconductance g. The decision integrates the
    current over the window, so the timing noise is sqrt(sum(S_i dt) / 2) over
    (input slope * sum(g dt)).
    """
    folder = corner.workers[0]
    edge_nodes = {name for edge in TIMING_EDGES for name in edge[:2]} - {"ref", "fb"}
    saved = [f"v(xdut.{node})" for node in SAMPLER_NODES]
    saved += [f"v(xdut.{node})" for node in sorted(edge_nodes - set(SAMPLER_NODES))]
    delays = np.full(3, balance)
    _, data, first = detector_run(corner, folder, "balanced", delays, save=saved)
    vectors = dict(zip(SAMPLER_NODES, require(data, saved[:len(SAMPLER_NODES)])))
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
    buffers, edges = edge_noise(corner, folder, data, first + 3 * DETECTOR_PERIOD)
    return charge_noise / signal, buffers, {
        "integration_s": integration, "slope_v_per_s": slope,
        "sampler_gm_a_per_v": max(transconductance), "edges": edges}


def edge_noise(corner, folder, data, reference_edge):
    """rms timing noise of the buffer and delay edges at one balanced reference edge (s).

    Each edge's output is held at bias points from where it leaves its rail by
    a tenth of the supply to its mid-supply crossing, with every other node of
    the path held too. .noise gives the noise current S_i into the output and,
    at 1 GHz and 1 THz, its admittance, whose rise gives the node's capacitance
    C. The charge sqrt(sum(S_i dt) / 2) collected over the edge moves the
    crossing by that over C times the slope. A shift of one sampler input
    moves the decision by its share of the two inputs' slopes. The edges are
    added in power.
    """
    time_axis = data["time"]
    half = corner.vdd / 2
    names = sorted({name for edge in TIMING_EDGES for name in edge[:2]})
    waves = {}
    for name in names:
        waves[name], = require(data, [f"v({name})" if name in ("ref", "fb") else f"v(xdut.{name})"])
    held = [name for name in names if name not in ("ref", "fb")] + ["early_b", "late_b"]
    for name in ("early_b", "late_b"):
        waves[name], = require(data, [f"v(xdut.{name})"])

    # each output's crossing, slope and window at this edge
    crossing, slope, instants = {}, {}, {}
    for output, _, _ in TIMING_EDGES:
        values = waves[output]
        found = []
        for direction in ("rise", "fall"):
            times = crossings(time_axis, values, half, direction)
            times = times[np.abs(times - reference_edge) < 0.3e-9]
            found += [(when, direction) for when in times]
        if len(found) != 1:
            raise MeasurementError(f"{output} crosses mid-supply {len(found)} times "
                                   "at the balanced edge")
        when, direction = found[0]
        level = 0.1 * corner.vdd if direction == "rise" else 0.9 * corner.vdd
        starts = crossings(time_axis, values, level, direction)
        starts = starts[(starts < when) & (starts > when - 0.3e-9)]
        if starts.size == 0:
            raise MeasurementError(f"{output} has no start of its edge before {when:.4g} s")
        crossing[output] = when
        slope[output] = abs(float(np.interp(when, time_axis, np.gradient(values, time_axis))))
        instants[output] = starts[-1] + (np.arange(EDGE_POINTS) + 0.5) / EDGE_POINTS * (
            when - starts[-1])

    inner = " ".join(f"r_{name}" for name in held)
    lines = ["Buffer and delay edges that set the sampling instant", f".include {corner.header}",
             f".include {corner.netlist}", probe_copy(corner.netlist, "bbpd", held),
             ".options rshunt=1e9 sparse", "Vdd vdd 0 {vdd}", "Vref ref 0 0", "Vfb fb 0 0",
             f"Xdut vdd 0 ref fb early {inner} bbpd_probe",
             f"Nlon early_load early 0 0 nmos_rvt l=20n nfin=2 {junction(2)}",
             f"Nlop early_load early vdd vdd pmos_rvt l=20n nfin=2 {junction(2)}"]
    for name in held:
        lines += [f"Vf_{name} f_{name} 0 dc 0 ac 1", f"Rf_{name} r_{name} f_{name} 1 noisy=0"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for number, (output, _, _) in enumerate(TIMING_EDGES):
        for index, when in enumerate(instants[output]):
            for name in names + ["early_b", "late_b"]:
                source = f"v{name}" if name in ("ref", "fb") else f"vf_{name}"
                lines.append(f"alter {source} dc={np.interp(when, time_axis, waves[name]):.6g}")
            lines += [f"noise v(r_{output}, f_{output}) vf_{output} lin 2 1e9 1e12",
                      "setplot noise1",
                      f"wrdata edge{number}_{index}.txt inoise_spectrum onoise_spectrum",
                      "destroy all"]
    lines += ["echo SIM_END", ".endc", ".end"]
    deck = Path(folder) / "edge_noise.sp"
    deck.write_text("\n".join(lines) + "\n")
    corner.run(deck, folder)

    sides = {name: slope[name] / (slope["fb_true"] + slope["fb_comp"])
             for name in ("fb_true", "fb_comp")}
    total = 0.0
    edges = {}
    for number, (output, _, share) in enumerate(TIMING_EDGES):
        current, capacitance = [], []
        for index in range(EDGE_POINTS):
            columns = noise.read_wrdata(Path(folder) / f"edge{number}_{index}.txt")
            if "inoise_spectrum" not in columns or "onoise_spectrum" not in columns:
                raise MeasurementError(f"edge noise run of {output} gave no noise")
            out, referred = columns["onoise_spectrum"], columns["inoise_spectrum"]
            if out.size != 2:
                raise MeasurementError(f"edge noise run of {output} lacks its two frequencies")
            admittance = out / referred
            current.append(out[0] ** 2)
            capacitance.append(math.sqrt(max(admittance[1] ** 2 - admittance[0] ** 2, 0.0))
                               / (2 * math.pi * 1e12))
        capacitance = float(np.mean(capacitance))
        if not capacitance > 0:
            raise MeasurementError(f"no capacitance found at {output}")
        step = (instants[output][1] - instants[output][0])
        charge = math.sqrt(0.5 * sum(current) * step)
        weight = sides[share] if isinstance(share, str) else share
        sigma = weight * charge / (capacitance * slope[output])
        edges[output] = {"sigma_s": sigma, "capacitance_f": capacitance,
                         "slope_v_per_s": slope[output], "window_s": step * EDGE_POINTS}
        total += sigma ** 2
    return math.sqrt(total), edges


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


# The first pass takes its bands from the drift ratios, a later one from the rows measured.
DRIFT_TABLE_PASSES = 3
DRIFT_TABLE_MARGIN = 1.05       # on the modelled period, for the dwells
# Staircases start at FIRST_SCALE; the drift table dwells three guesses, which
# leaves about 3.3 periods to time in each setting.
DRIFT_TABLE_CYCLES = 3.0


def relock_bands(params, gains, lanes=True):
    """Bands that relock needs at each drift case and that are not yet measured there.

    A relock lane runs in the band where its factors sit after a slow drift
    from calibration, or one either side after a correction or a hop. With
    lanes, the bands that the noiseless relock run found unmeasured are added,
    which catches a correction that lands two bands away.
    """
    dco = DCO(params)
    calibration = calibrate(dco, gains, Noise(seed=21), params.detector_offset_s)
    nominal = (params.vdd, params.temp)
    cases = figures.drift_cases(params)
    wanted = {case: set() for case in cases}
    for vdd, temp in cases:
        for factor in range(len(FACTORS)):
            state = figures.drifted_state(dco, calibration, factor, vdd, temp, nominal)
            # a drift past the last band is a failing lane of its own
            if state is None:
                continue
            near = np.arange(state[0] - 1, state[0] + 2)
            near = near[(near >= 0) & (near < dco.band_count)]
            missing = near[~dco.measured(near, np.full(near.size, vdd), np.full(near.size, temp))]
            wanted[vdd, temp].update(missing.tolist())
    if lanes:
        result = figures.relock(params, gains, calibration=calibration)
        if result.loop is not None:
            for vdd, temp, band in result.loop.dco.missed:
                case = next((case for case in cases
                             if abs(case[0] - vdd) <= model_params.MATCH
                             and abs(case[1] - temp) <= model_params.MATCH), None)
                if case is not None:
                    wanted[case].add(band)
    return {point: sorted(bands) for point, bands in wanted.items() if bands}


def drift_table(corner, wanted, dco, label="relock", group_size=18):
    """Rows of vdd, temp, band and the periods at fine 0, 128 and 255, from
    staircases on headers moved to each point.

    The dwells come from the model's period at the point, and settings of
    similar period share a transient, as in band_table.
    """
    jobs = []
    for number, ((vdd, temp), bands) in enumerate(sorted(wanted.items())):
        own_vdd = abs(vdd - corner.vdd) <= model_params.MATCH
        own_temp = abs(temp - corner.temp) <= model_params.MATCH
        settings = [(band, fine)
                    for band in sorted(bands, key=lambda band: dco.period(band, 128, vdd, temp))
                    for fine in (0, 128, 255)]
        for index, group in enumerate(chunks(settings, math.ceil(len(settings) / group_size))):
            guesses = np.array([dco.period(band, fine, vdd, temp) for band, fine in group])

            def job(folder, point=(vdd, temp), group=group, guesses=guesses,
                    name=f"{label}_{number}_{index}", own=(own_vdd, own_temp)):
                header = None
                if not all(own):
                    header = corner.shifted_header(folder, vdd=None if own[0] else point[0],
                                                   temp=None if own[1] else point[1])
                periods = retried(lambda scale: staircase(
                    corner, folder, name, group,
                    guesses * DRIFT_TABLE_MARGIN * scale, header=header,
                    cycles=DRIFT_TABLE_CYCLES))
                return {(*point, *setting): period for setting, period in zip(group, periods)}
            jobs.append(job)

    found = {}
    for result in parallel(corner, jobs):
        found.update(result)
    rows = []
    for (vdd, temp), bands in sorted(wanted.items()):
        for band in bands:
            rows.append([vdd, temp, band] + [found[vdd, temp, band, fine] for fine in (0, 128, 255)])
    return rows


def measure_blocks(corner, gains, full_table=False):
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

    offset, after_early, after_late, flip_runs, balance = detector_offset(corner)
    sampler_sigma, buffer_sigma, detector_details = detector_noise(corner, balance)
    detector_sigma = math.hypot(sampler_sigma, buffer_sigma)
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

    # bands of the relock lanes at each drift case, until the check finds none missing
    rows = []
    passes = 0
    wanted = relock_bands(params, gains, lanes=False)
    while wanted and passes < DRIFT_TABLE_PASSES:
        rows += drift_table(corner, wanted, DCO(params), f"relock{passes}")
        params.drift_periods = np.array(rows)
        params.check()
        passes += 1
        wanted = relock_bands(params, gains)
    stage("drift_table")

    details = {"stages": stages, "dco": dco, "noise_band": band, "noise_fine": fine,
               "drift_table_rows": len(rows), "drift_table_passes": passes,
               "drift_table_missing": sum(len(bands) for bands in wanted.values()),
               "detector_after_early_s": after_early, "detector_after_late_s": after_late,
               "detector_flip_runs": flip_runs, "detector_sampler_s": sampler_sigma,
               "detector_buffer_s": buffer_sigma, **detector_details}
    return params, details


def block_figures(corner, details):
    """The DCO's noise against the ideal ring, the detector's noise by part and the
    drift table's rows and passes."""
    dco = details["dco"]
    white, flicker, power = dco["white_fm"], dco["flicker_fm"], dco["power_w"]
    bound = noise.ring_bound(power, corner.temp)
    level = noise.phase_noise_dbc(white, flicker, 1e6, figures.F_OUT)
    figures_out = [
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
    print(f"staircase_retries = {RETRIES['count']}")
    for name, value in block_figures(corner, details):
        print(f"{name} = {value:.6g}")
    print(f"nmos_channel_gamma = {channel_gamma(corner, corner.workers[0]):.4g}")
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
