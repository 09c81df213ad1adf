"""DCO and detector noise from the impulse sensitivity and device noise.

ngspice's devices are silent in transient, so the DCO's noise is estimated
from two simulations: charge kicks in one transient give the timing shift per
unit charge against the phase of the cycle (the ISF, here in s/C), and `.noise`
at bias points of the cycle gives each device's noise current into the node.
"""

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


def frequency_noise(isf_phases, isf, bias_phases, white, flicker, nodes=8, grid=720):
    """White and flicker FM coefficients of the DCO, S_y(f) = white_fm + flicker_fm / f.

    isf in s/C at isf_phases. white and flicker are arrays (devices by bias
    points) of one node's device noise, A^2/Hz and A^2. The ring's `nodes` nodes
    are taken alike, each with its own independent devices. A device's flicker
    noise is one slow source whose strength follows the bias, so it enters
    through the mean of isf * sqrt(K) over the cycle, and white noise through
    the mean of isf^2 * S.
    """
    white = np.atleast_2d(np.asarray(white, dtype=float))
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    if white.shape != flicker.shape or white.shape[1] != np.size(bias_phases):
        raise MeasurementError("noise tables do not match the bias points")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasurementError("negative noise density")
    phase = (np.arange(grid) + 0.5) / grid
    h = periodic(isf_phases, isf, phase)
    white_fm = 0.0
    flicker_fm = 0.0
    for white_row, flicker_row in zip(white, flicker):
        density = periodic(bias_phases, white_row, phase)
        strength = np.sqrt(periodic(bias_phases, flicker_row, phase))
        white_fm += np.mean(h ** 2 * density)
        flicker_fm += np.mean(h * strength) ** 2
    return nodes * white_fm, nodes * flicker_fm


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
