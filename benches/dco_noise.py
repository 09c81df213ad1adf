"""DCO impulse sensitivity and device noise, counted into white and flicker FM."""

import re
from pathlib import Path

import numpy as np

import spicerun
from block_runs import T_RAMP, parallel, probe_copy
from dco_bands import RAILS, T_LEAD, dco_with_loads, rail_level, supply_and_enable
from measure import MeasurementError
from measure.edges import crossings
from measure.rawfile import read_raw, require
from model import noise

ISF_STEP = 2e-12                # 125 steps a cycle at 4.0 GHz
# Sixteen kicks and bias points a cycle left the white FM 0.4 dB low at typical
# against 32, because the ISF and the noise both peak at the edges.
ISF_KICKS = 32
ISF_SPACING = 2                 # cycles from one kick to the next
KICK_SHARE = 0.02               # kick charge as a share of one node's swing charge
KICK_LIMIT = 0.05               # of the rail for a kicked node's step, of a cycle for the shift
RAIL_KICKS = 8
# A rail holds far more charge than a ring node, and a kick of a ring node's
# size moved the edges by only 85 fs at typical, against a period that wanders
# by 4 fs a cycle, so the rails take four times the charge (a 12 mV step).
RAIL_KICK_SCALE = 4
BIAS_POINTS = 32
RING_NODES = 8                  # four pseudo-differential stages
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


def ring_run(corner, folder, name, band, fine, stop, level, node="outp", kicks=(),
             save_all=False):
    """The DCO at one setting from a supply ramp on a rail at `level`, its inner
    rails brought out as ports, with optional charge kicks into one node.

    kicks are (time, charge) pairs, each a 2 ps triangle of current. save_all
    keeps every named node of the DCO rather than every vector, whose raw file
    took 5 s to read.
    """
    lines = [f"DCO ring run ({name})", f".include {corner.header}", f".include {corner.netlist}",
             probe_copy(corner.netlist, "dco", RAILS)]
    lines += supply_and_enable(level, ISF_STEP)
    lines += code_levels(corner.band_bits, band, fine)
    lines += dco_with_loads(corner.band_bits, probe=True)
    if kicks:
        points = ["0 0"]
        for when, charge in kicks:
            peak = charge / 1e-12
            points += [f"{when - 1e-12:.6g} 0", f"{when:.6g} {peak:.6g}", f"{when + 1e-12:.6g} 0"]
        lines.append(f"Ikick 0 {node} pwl({' '.join(points)})")
    saved = [f"v({node})" for node in ("outp", *RAILS)] + ["i(vrail)"]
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


def ring_nodes(data, level, start):
    """DCO nodes that swing over most of the rail after start: the ring itself."""
    late = data["time"] >= start
    nodes = []
    for name, values in data.items():
        bare = name[2:-1] if name.startswith("v(") else name
        if not (bare.startswith("xdco.") or bare in ("outp", "outn")):
            continue
        if "#" in bare:
            continue
        swing = values[late].max() - values[late].min()
        if swing > 0.5 * level:
            nodes.append((bare, values))
    if len(nodes) < 4:
        raise MeasurementError(f"only {len(nodes)} DCO nodes swing, the ring is not running")
    return nodes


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


def bias_noise(corner, folder, band, fine, nodes, rails, times, period, edge, level):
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
             f".include {corner.netlist}", probe_copy(corner.netlist, "dco", inner + list(RAILS)),
             ".options rshunt=1e9 sparse gminsteps=0 itl1=400", f"Vrail rail 0 {level:.6g}",
             "Vload vload 0 {vdd}", "Ven en 0 {vdd}"]
    lines += code_levels(corner.band_bits, band, fine, ramp=False)
    lines.append(f"Xdco rail 0 en {bands} {fines} outp outn "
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


def node_lags(data, ring, level, edge, period):
    """Share of a cycle by which each ring node's rising edge follows outp's."""
    lags = {}
    for node in ring:
        values = data.get("v(outp)" if node == "outp" else
                          "v(outn)" if node == "outn" else f"v(xdco.{node})")
        if values is None:
            raise MeasurementError(f"ring node {node} was not saved")
        rises = crossings(data["time"], values, level / 2, "rise")
        rises = rises[rises >= edge - 0.01 * period]
        if rises.size == 0:
            raise MeasurementError(f"ring node {node} never rises after {edge:.4g} s")
        lags[node] = float(((rises[0] - edge) / period) % 1)
    return lags


def fm_noise(corner, band, fine, guess):
    """ISFs of outp and both rails and device noise at one setting, as white and flicker FM.

    Ring devices are counted at outp once for each of the eight ring nodes, and
    shared devices (header, footer, their gate drivers) once, each with the ISFs
    of the held nodes that its current enters. The DCO's vdd pin is held on the
    regulator's settled rail, and its power is the current from that rail times
    the rail. The regulator's own output noise is not a source here yet.
    """
    folder = corner.workers[0]
    level = rail_level(corner)
    settle = T_LEAD + 0.8e-9
    reference = ring_run(corner, folder, "isf_reference", band, fine,
                         settle + 9 * guess, level, save_all=True)
    outp, current = require(reference, ["v(outp)", "i(vrail)"])
    rails = dict(zip(RAILS, require(reference, [f"v({rail})" for rail in RAILS])))
    edges = crossings(reference["time"], outp, level / 2, "rise")
    edges = edges[edges > settle]
    if edges.size < 5:
        raise MeasurementError(f"isf reference gave {edges.size} edges")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    window = (reference["time"] >= edges[0]) & (reference["time"] <= edges[-1])
    supply = -np.trapezoid(current[window], reference["time"][window]) / (edges[-1] - edges[0])
    nodes = ring_nodes(reference, level, edges[0])

    # ring nodes: those that swing and reach a rail through a channel
    elements = dco_elements(corner.netlist)
    swinging = {name.split(".", 1)[-1] for name, _ in nodes}
    ring = {node for kind, terminals in elements.values() if kind == "n"
            for node, other in ((terminals[0], terminals[2]), (terminals[2], terminals[0]))
            if node in swinging and other in RAILS}
    if len(ring) != RING_NODES or "outp" not in ring:
        raise MeasurementError(f"found ring nodes {sorted(ring)}, expected {RING_NODES} with outp")
    lags = node_lags(reference, ring, level, edges[-3], period)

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
            data = ring_run(corner, folder, f"isf_kicked_{node}", band, fine, stop, level,
                            node=node, kicks=[(t, charges[node]) for t in times])
            outp, = require(data, ["v(outp)"])
            edges = crossings(data["time"], outp, level / 2, "rise")
            kicked_node, = require(data, [f"v({node})"])
            return edges, kick_size(data["time"], kicked_node, times, period)
        return run

    def biased(folder):
        return bias_noise(corner, folder, band, fine, nodes, rails, reference["time"], period,
                          edges[-2], level)

    kick_nodes = ("outp",) + RAILS
    *runs, (bias_phases, tables) = parallel(corner, [kicked(node) for node in kick_nodes]
                                            + [biased])
    isfs = {}
    steps = {}
    for node, (kicked_edges, step) in zip(kick_nodes, runs):
        isfs[node] = noise.isf_from_edges(kicked_edges, period, kick_times[node], charges[node],
                                          after=ISF_SPACING)
        steps[node] = step
        # A kick must move its node by a few percent of the rail at most, as a
        # ring node's kick of 2% of its swing charge does, and the next edges by a
        # small part of a cycle.
        if step > KICK_LIMIT * level:
            raise MeasurementError(f"a kick moved {node} by {step * 1e3:.1f} mV, "
                                   "too far for a linear response")
        if np.max(np.abs(isfs[node][1])) * charges[node] > KICK_LIMIT * period:
            raise MeasurementError(f"a kick into {node} moved the edges by more than "
                                   f"{KICK_LIMIT:.0%} of a cycle")

    result = count_noise(elements, ring, lags, isfs, bias_phases, tables)
    power = supply * level
    return {"period": period, "supply_a": supply, "power_w": power, "rail_v": level,
            "nodes": len(nodes),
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
