"""DCO and detector noise from the impulse sensitivity and device noise.

ngspice's devices are silent in transient, so the DCO's noise is estimated
from two simulations: charge kicks in one transient give the timing shift per
unit charge against the phase of the cycle (the ISF, here in s/C), and `.noise`
at bias points of the cycle gives each device's noise current into the node.
"""

import itertools
from pathlib import Path

import numpy as np

from measure import MeasurementError


def read_wrdata(path):
    """Columns of an ngspice `wrdata` file written with wr_vecnames and wr_singlescale.

    A name that repeats keeps its first column.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data under the names")
    names = lines[0].split()
    try:
        table = np.array([[float(token) for token in line.split()] for line in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: garbled number") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not match the {len(names)} names")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: data holds NaN or infinity")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name.lower(), table[:, index])
    return columns


def device_noise(columns, white_at, flicker_at):
    """Per device: white current density (A^2/Hz) and flicker coefficient K (A^2), S = K/f.

    columns come from read_wrdata of a noise run whose output is the voltage
    across a noiseless 1 ohm resistor, so V^2/Hz reads as A^2/Hz.
    """
    frequency = columns.get("frequency")
    if frequency is None:
        raise MeasurementError("noise data has no frequency column")
    low = int(np.argmin(np.abs(frequency - flicker_at)))
    high = int(np.argmin(np.abs(frequency - white_at)))
    if not np.isclose(frequency[low], flicker_at, rtol=0.01) or \
            not np.isclose(frequency[high], white_at, rtol=0.01):
        raise MeasurementError(f"noise data lacks {flicker_at:g} or {white_at:g} Hz")
    devices = {}
    for name, values in columns.items():
        if not (name.startswith("onoise_") and name.endswith("_1overf")):
            continue
        device = name[len("onoise_"):-len("_1overf")]
        total = columns.get(f"onoise_{device}")
        if total is None:
            raise MeasurementError(f"noise data has no total column for {device}")
        total = total ** 2
        flicker = values ** 2
        devices[device] = (float(total[high] - flicker[high]), float(flicker[low] * frequency[low]))
    if not devices:
        raise MeasurementError("noise data has no device contributions")
    return devices


def isf_from_edges(edges, period, kick_times, kick_charges, after=3):
    """Kick phase (0 to 1 of a cycle) and timing shift per unit charge (s/C).

    edges are the rising edges of the kicked node, period the unkicked period.
    Each kick is judged from the last edge before it to the edge `after` cycles
    later, which must come before the next kick.
    """
    edges = np.asarray(edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    charges = np.broadcast_to(np.asarray(kick_charges, dtype=float), kick_times.shape)
    if edges.size < after + 2 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("too few or unordered edges for the ISF")
    if not period > 0:
        raise MeasurementError("period must be positive")
    if np.any(charges == 0):
        raise MeasurementError("a kick of zero charge")
    phases = []
    shifts = []
    for index, (kick, charge) in enumerate(zip(kick_times, charges)):
        before = np.searchsorted(edges, kick) - 1
        if before < 0 or before + after >= edges.size:
            raise MeasurementError(f"kick {index} at {kick:.4g} s has no edges around it")
        if index + 1 < kick_times.size and edges[before + after] >= kick_times[index + 1]:
            raise MeasurementError(f"kick {index + 1} comes before kick {index} has settled")
        spacing = edges[before + 1] - edges[before]
        if not 0.8 * period < spacing < 1.2 * period:
            raise MeasurementError(f"kick {index}: an edge is missing around it")
        phases.append((kick - edges[before]) / period)
        shifts.append((edges[before + after] - edges[before] - after * period) / charge)
    phases = np.array(phases)
    if np.any(phases < 0) or np.any(phases >= 1.2):
        raise MeasurementError("kick phases outside the cycle")
    order = np.argsort(phases % 1)
    return phases[order] % 1, np.array(shifts)[order]


def periodic(phases, values, grid):
    """Values at grid phases, linear between the samples and wrapping at 1."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    extended = np.concatenate([phases - 1, phases, phases + 1])
    return np.interp(grid, extended, np.tile(values, 3))


BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def coherent_fm(isfs, bias_phases, white, flicker, signs=None, lags=(0.0,), own=None, grid=720):
    """White and flicker FM of one device whose noise current reaches several held nodes.

    isfs maps a node to (phases, ISF in s/C). white and flicker map a node to
    the device's current into it at each bias point, as density (A^2/Hz) and
    flicker coefficient K (A^2). signs gives the current's direction at each
    node (+1 into it); None tries every combination and keeps the worst for
    white and for flicker apart. The device is counted once for each lag, and
    every node but `own` has its ISF read that share of a cycle later, which is
    how the same device at another ring node sees the shared rails.
    """
    nodes = sorted(white)
    if not nodes or sorted(flicker) != nodes:
        raise MeasurementError("white and flicker noise name different nodes")
    missing = [node for node in nodes if node not in isfs]
    if missing:
        raise MeasurementError(f"no ISF for {missing}")
    phase = (np.arange(grid) + 0.5) / grid
    density = {}
    strength = {}
    for node in nodes:
        rows = np.asarray(white[node], dtype=float), np.asarray(flicker[node], dtype=float)
        if any(row.shape != np.shape(bias_phases) for row in rows):
            raise MeasurementError(f"noise at {node} does not match the bias points")
        if np.any(rows[0] < 0) or np.any(rows[1] < 0) or not np.all(np.isfinite(rows)):
            raise MeasurementError(f"negative or missing noise density at {node}")
        density[node] = np.sqrt(periodic(bias_phases, rows[0], phase))
        strength[node] = np.sqrt(periodic(bias_phases, rows[1], phase))
    if signs is None:
        choices = [dict(zip(nodes, (1,) + combo))
                   for combo in itertools.product((1, -1), repeat=len(nodes) - 1)]
    else:
        choices = [{node: signs[node] for node in nodes}]
    best_white = best_flicker = 0.0
    for choice in choices:
        white_fm = flicker_fm = 0.0
        for lag in lags:
            amplitude = np.zeros(grid)
            slow = np.zeros(grid)
            for node in nodes:
                shift = 0.0 if node == own else lag
                phases, values = isfs[node]
                h = choice[node] * periodic(phases, values, (phase + shift) % 1)
                amplitude += h * density[node]
                slow += h * strength[node]
            white_fm += np.mean(amplitude ** 2)
            flicker_fm += np.mean(slow) ** 2
        best_white = max(best_white, white_fm)
        best_flicker = max(best_flicker, flicker_fm)
    return float(best_white), float(best_flicker)


def ring_bound(power, temp_c):
    """The ideal ring oscillator's white FM, S_y = 14.66 kT/P (1/Hz)."""
    if not power > 0:
        raise MeasurementError(f"oscillator power {power!r} W is not positive")
    kelvin = temp_c + ZERO_CELSIUS
    if not kelvin > 0:
        raise MeasurementError(f"temperature {temp_c!r} C is below absolute zero")
    return 14.66 * BOLTZMANN * kelvin / power


def check_bound(white_fm, power, temp_c):
    """Margin of white FM over the ideal ring's bound in dB; below the bound is an error."""
    bound = ring_bound(power, temp_c)
    if not white_fm > 0:
        raise MeasurementError(f"white FM {white_fm!r} is not positive")
    margin = 10 * np.log10(white_fm / bound)
    if white_fm < bound:
        raise MeasurementError(f"white FM {white_fm:.4g}/Hz is {-margin:.2f} dB below the ideal "
                               f"ring's bound {bound:.4g}/Hz at {power * 1e3:.3g} mW, "
                               "so a noise source is missing from the count")
    return float(margin)


def phase_noise_dbc(white_fm, flicker_fm, offset, carrier):
    """L(offset) of a free-running oscillator with S_y = white_fm + flicker_fm / f (dBc/Hz)."""
    density = white_fm + flicker_fm / offset
    return float(10 * np.log10(density / 2 * (carrier / offset) ** 2))


def figure_of_merit(l_dbc, offset, carrier, power):
    """The usual oscillator FoM, L - 20 log(f0 / df) + 10 log(P / 1 mW), in dB."""
    return float(l_dbc - 20 * np.log10(carrier / offset) + 10 * np.log10(power / 1e-3))


def walk_per_cycle(white_fm, interval):
    """rms timing step of white FM over one interval (s)."""
    return float(np.sqrt(white_fm / 2 * interval))


def integrate_band(frequencies, density, low, high):
    """Integral of a one-sided density between low and high, trapezoids on the given points."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequencies >= low) & (frequencies <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points between {low:g} and {high:g} Hz")
    return float(np.trapezoid(density[inside], frequencies[inside]))
