"""DCO band table, drift ratios and relock-lane bands for the loop model."""

import math
import threading
from pathlib import Path

import numpy as np

import rail
import spicerun
from block_runs import T_RAMP, chunks, junction, parallel
from measure import MeasurementError
from measure.edges import crossings
from measure.rawfile import read_raw, require
from model import figures
from model import params as model_params
from model.dco import DCO
from model.loop import Noise
from model.service import calibrate

T_REF = 4e-9                    # reference period
FACTORS = (8, 9, 10, 12, 14, 16)  # the loop's division factors
T_ENABLE = 0.3e-9
T_LEAD = 0.7e-9                 # ring start before the first setting
CODE_EDGE = 20e-12
STEPS_PER_CYCLE = 50            # frequency runs
LONGEST_STEP = 12e-12           # 20 ps steps stopped on "timestep too small" at the enable
START_STEP = 4e-12              # long steps through the ramp and the ring's start fail
DRIFT_VDD = (0.665, 0.735)
DRIFT_TEMP = (0.0, 105.0)
RAILS = ("vdd_ring", "vss_ring")  # the ring's own rails, ports of the probe copy


# Settled rails by supply and temperature, one regulator .op each
RAIL_LEVELS = {}
RAIL_LOCK = threading.Lock()


def rail_level(corner, vdd=None, temp=None):
    """The regulator's settled output at the corner's DCO current, at the corner's own
    supply and temperature or at moved ones.

    The DCO's vdd pin sits on an ideal source at this level in every run here,
    because a staircase of codes behind the regulator would time its transients.
    The drift points keep their supply's name, so a ratio measured at 0.735 V is
    per volt at the vdd pin, through the regulator's DC ratio.
    """
    vdd = corner.vdd if vdd is None else float(vdd)
    temp = corner.temp if temp is None else float(temp)
    key = (str(corner.header), str(corner.netlist), round(vdd, 6), round(temp, 6))
    with RAIL_LOCK:
        if key not in RAIL_LEVELS:
            folder = spicerun.prepare(corner.run_dir / f"rail_v{vdd:g}_t{temp:g}")
            header = corner.header
            if abs(temp - corner.temp) > model_params.MATCH:
                header = corner.shifted_header(folder, temp=temp)
            supply = None if abs(vdd - corner.vdd) <= model_params.MATCH else vdd
            RAIL_LEVELS[key] = rail.static_rail(header, corner.netlist, corner.name, folder,
                                                supply=supply)
        return RAIL_LEVELS[key]


def bit_sources(name, bits, values, starts):
    """PWL sources for a code bus; a high bit rises with the supply ramp."""
    return spicerun.code_bus(name, bits, values, starts, CODE_EDGE, ramp=T_RAMP)


def dco_with_loads(band_bits, probe=False):
    """The DCO with the first stages of the spine driver, the dummy and the
    prescaler on its outputs, their own next gates lumped into capacitors. The
    DCO runs from the node `rail`, the loads from `vload` at the supply.

    With the whole spine driver and prescaler here, steps longer than 2 ps stopped
    on "timestep too small"; the lumped gates keep every edge slow enough for a
    fiftieth of a period. With probe, the DCO is the copy whose rails are ports.
    """
    bands = " ".join(f"band{bit}" for bit in reversed(range(band_bits)))
    fines = " ".join(f"fine{bit}" for bit in reversed(range(8)))
    cell = f"{' '.join(RAILS)} dco_probe" if probe else "dco"
    # spine and dummy inputs drawn like the spine driver's first stage
    return [
        f"Xdco rail 0 en {bands} {fines} outp outn {cell}",
        f"Nspn spine1 outp 0 0 nmos_slvt l=20n nfin=4 {junction(4)}",
        f"Nspp spine1 outp vload vload pmos_sram l=20n nfin=4 {junction(4)}",
        f"Ndmn dummy outn 0 0 nmos_slvt l=20n nfin=4 {junction(4)}",
        f"Ndmp dummy outn vload vload pmos_sram l=20n nfin=4 {junction(4)}",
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


def supply_and_enable(level, max_step=None):
    """Supply and rail ramps, enable after them, and breakpoints that hold the step
    through the start.

    The rail is an ideal source at `level` (V), so the regulator's own noise is
    not in any run here.
    """
    lines = [".options method=trap rshunt=1e12",
             f"Vrail rail 0 pwl(0 0 {T_RAMP:.6g} {level:.6g})",
             f"Vload vload 0 pwl(0 0 {T_RAMP:.6g} {{vdd}})"]
    if max_step is not None and max_step > START_STEP:
        pace = " ".join(f"{t:.4g} 0" for t in np.arange(0.0, T_LEAD, START_STEP))
        lines += [f"Vpace pace 0 pwl({pace})", "Rpace pace 0 1k"]
    return lines + [
            f"Ven en_src 0 pwl(0 0 {T_ENABLE:.6g} 0 {T_ENABLE + CODE_EDGE:.6g} {{vdd}})",
            "Ren en_src en {1k*rscale}"]


def staircase(corner, folder, name, settings, guesses, level, header=None, cycles=3.6,
              step=None):
    """DCO period at each (band, fine) setting of one transient, on a rail at `level`.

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
    lines += supply_and_enable(level, step)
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
        return staircase(corner, folder, name, settings, guesses, level, header, cycles,
                         step / 2)

    _, data = read_raw(Path(folder) / f"{name}.raw")
    outp, = require(data, ["v(outp)"])
    edges = crossings(data["time"], outp, level / 2, "rise")
    periods = []
    for setting, start, dwell, wait in zip(settings, starts, dwells, settle):
        settled = start + wait
        inside = edges[(edges >= settled) & (edges < start + dwell - 5e-12)]
        if inside.size < 3:
            raise MeasurementError(f"{name}: setting {setting} gave {inside.size} edges "
                                   f"in {dwell * 2e9 / 3:.2f} ns")
        periods.append((inside[-1] - inside[0]) / (inside.size - 1))
    return np.array(periods)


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
    level = rail_level(corner)
    jobs = []
    for index, group in enumerate(groups):
        guesses = [coarse_periods(b) * (1.08 if f == 0 else 1.04) for b, f in group]
        jobs.append(lambda folder, g=group, q=guesses, k=index:
                    retried(lambda scale: staircase(corner, folder, f"table{k}", g,
                                                    np.array(q) * scale, level)))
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
    level = rail_level(corner)
    for attempt in range(tries):
        jobs = [lambda folder, g=guesses: staircase(corner, folder, "coarse0",
                                                    [(b, 128) for b in probe[:half]], g[:half],
                                                    level),
                lambda folder, g=guesses: staircase(corner, folder, "coarse1",
                                                    [(b, 128) for b in probe[half:]], g[half:],
                                                    level)]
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
    comes from runs at one time step. At each point the DCO sits on the rail
    that the regulator settles to there.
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
        vdd = value if kind == "v" else None
        temp = value if kind == "t" else None
        level = rail_level(corner, vdd, temp)

        def run(folder):
            header = corner.shifted_header(folder, vdd=vdd, temp=temp)
            return retried(lambda scale: staircase(corner, folder, f"drift{index}",
                                                   [(b, 128) for b in bands], guesses * scale,
                                                   level, header=header))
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


def factor_bands(bands, periods128):
    """The measured band nearest each factor's frequency at mid-scale fine."""
    return {n: int(bands[np.argmin(np.abs(periods128 - T_REF / n))]) for n in FACTORS}


def fine_code(bands, p0, p128, p255, band, period):
    """The fine code whose period in the given band is nearest the given one,
    between the band's periods at fine 0, 128 and 255."""
    index = int(np.flatnonzero(bands == band)[0])
    codes = np.array([0.0, 128.0, 255.0])
    curve = np.array([p0[index], p128[index], p255[index]])
    return int(np.clip(round(np.interp(-period, -curve, codes)), 0, 255))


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
    staircases on headers moved to each point and the rail settled there.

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
            level = rail_level(corner, vdd, temp)

            def job(folder, point=(vdd, temp), group=group, guesses=guesses,
                    name=f"{label}_{number}_{index}", own=(own_vdd, own_temp), level=level):
                header = None
                if not all(own):
                    header = corner.shifted_header(folder, vdd=None if own[0] else point[0],
                                                   temp=None if own[1] else point[1])
                periods = retried(lambda scale: staircase(
                    corner, folder, name, group,
                    guesses * DRIFT_TABLE_MARGIN * scale, level, header=header,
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


def relock_rows(corner, params, gains):
    """Drift table rows for the bands of the relock lanes at each drift case,
    measured pass by pass until the model finds none missing.

    Each pass's rows go into params before the next pass looks. Returns the
    rows, the passes and the bands still missing.
    """
    rows = []
    passes = 0
    wanted = relock_bands(params, gains, lanes=False)
    while wanted and passes < DRIFT_TABLE_PASSES:
        rows += drift_table(corner, wanted, DCO(params), f"relock{passes}")
        params.drift_periods = np.array(rows)
        params.check()
        passes += 1
        wanted = relock_bands(params, gains)
    return rows, passes, sum(len(bands) for bands in wanted.values())
