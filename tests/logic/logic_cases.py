"""Loop logic cases in closed loop around the model's DCO and detector."""

import itertools
import os

import cocotb
import numpy as np

from model.params import load
from plant import RATIOS, REF_PERIOD_PS, Plant

CTRL, STATUS, CODES, GAINS, CAL = 0x00, 0x04, 0x08, 0x0C, 0x10
F_REF = 250e6
W = 128
LSB = 1 << 16
RELOCK_CYCLES = 500
LOCK_WINDOW_PS = 10.0

# alpha of gears 0 to 2 in 2^-16 LSB, tracking takes its own from GAINS
ALPHA = (0x10000, 0x1000, 0x100)

PARAMS = load(os.environ["LOGIC_PARAMS"])
COLD_STARTS = int(os.environ.get("LOGIC_COLD_STARTS", "2"))


# Register words
def ctrl_word(enable=1, factor=0, recalibrate=0, preset=0, gear=0, skip_cal=0):
    return enable | factor << 1 | recalibrate << 4 | preset << 5 | gear << 6 | skip_cal << 8


def gains_word(beta, alpha, length):
    return beta | alpha << 11 | length << 24


def cal_word(index, band=0, code=0, store=1):
    return band | (code >> 8) << 7 | index << 23 | store << 31


# Exact codes from the model
EXACT = {}


def exact_codes(plant, factor, vdd=None, temp=None):
    """Band and I (2^-16 LSB) that put the factor's frequency nearest mid-scale."""
    key = (factor, vdd, temp, plant.scale)
    if key not in EXACT:
        EXACT[key] = solve_codes(plant, factor, vdd, temp)
    return EXACT[key]


def solve_codes(plant, factor, vdd, temp):
    target = RATIOS[factor] * F_REF
    best = None
    for band in range(plant.dco.band_count):
        fine = plant.dco.fine_for(band, target / plant.scale, vdd, temp)
        if fine is not None and (best is None or abs(fine - 128) < abs(best[1] - 128)):
            best = (band, fine)
    assert best is not None, f"factor {factor} is out of the table"
    return best[0], int(round(best[1] * LSB))


def true_offset(plant, factor):
    """I step between the factor's band and the next slower one, in 2^-16 LSB."""
    return band_offset(plant, exact_codes(plant, factor)[0])


def band_offset(plant, band):
    """I step from band to band + 1 at a frequency that both reach, in 2^-16 LSB."""
    lower = min(band, plant.dco.band_count - 2)
    shared = plant.dco.frequency(lower + 1, 240.0)
    fine = plant.dco.fine_for(lower, shared)
    assert fine is not None, f"bands {lower} and {lower + 1} do not overlap"
    return int(round((240.0 - fine) * LSB))


async def start(dut, seed=1, ref_start_ps=1000, scale=1.0):
    dut.rst_n.value = 0
    plant = Plant(dut, PARAMS, seed=seed, ref_start_ps=ref_start_ps, scale=scale)
    plant.task = cocotb.start_soon(plant.run())
    await plant.cycles(3)
    dut.rst_n.value = 1
    await plant.cycles(2)
    return plant


async def load_codes(plant, factors=range(6), offset=None):
    for factor in factors:
        band, code = exact_codes(plant, factor)
        await plant.write(CAL, cal_word(factor, band, code))
    await plant.write(CAL, cal_word(6, 0, offset if offset is not None else true_offset(plant, 5)))


async def wait_for(plant, condition, limit, step=16):
    """Cycles until condition() holds, checked every step cycles, or None."""
    waited = 0
    while waited <= limit:
        if condition():
            return waited
        await plant.cycles(step)
        waited += step
    return None


async def relock_cycles(plant, start, hold=150):
    """Cycles from start until the phase error stays within 10 ps for hold cycles, or None."""
    while True:
        errors = plant.phase_errors[start:]
        settled = settled_at(errors)
        if settled is not None and len(errors) - settled >= hold:
            return settled
        if len(errors) > RELOCK_CYCLES + hold:
            return None
        await plant.cycles(25)


def settled_at(errors, window_ps=LOCK_WINDOW_PS):
    """Index from which every phase error stays within the window, or None."""
    outside = np.flatnonzero(np.abs(np.asarray(errors)) > window_ps)
    if outside.size == 0:
        return 0
    if outside[-1] == len(errors) - 1:
        return None
    return int(outside[-1]) + 1


class Watch:
    """Per-cycle samples of a few outputs."""

    def __init__(self, plant, names):
        self.names = names
        self.rows = []
        self.plant = plant
        plant.watchers.append(self)

    def __call__(self, plant):
        dut = plant.dut
        self.rows.append([plant.cycle] + [int(getattr(dut, name).value)
                                          for name in self.names])

    def stop(self):
        self.plant.watchers.remove(self)

    def column(self, name):
        index = self.names.index(name) + 1
        return np.array([row[index] for row in self.rows])


def eulerian_pairs():
    """Factor sequence that makes each of the 30 ordered changes once."""
    edges = {a: [b for b in range(6) if b != a] for a in range(6)}
    stack, path = [0], []
    while stack:
        node = stack[-1]
        if edges[node]:
            stack.append(edges[node].pop())
        else:
            path.append(stack.pop())
    return path[::-1]


# Cases
@cocotb.test()
async def preset_sequence_and_alpha(dut):
    """Preset timing from the CTRL write, and I moving by exactly alpha in every gear (R5)."""
    plant = await start(dut, seed=11)
    factor = 5

    # The detector is replaced by a pattern of unequal runs, so every gear sees
    # both signs whatever the loop would do
    plant.forced_decisions = itertools.cycle((0, 0, 1, 0, 1, 1, 1))
    band, code = exact_codes(plant, factor)
    beta, alpha, length = 128, 64, 40
    await plant.write(CODES, band | code << 7)
    await plant.write(GAINS, gains_word(beta, alpha, length))

    watch = Watch(plant, ["view", "integ", "gear", "decision"])
    write_cycle = await plant.write(CTRL, ctrl_word(factor=factor, preset=1, gear=0))
    await plant.cycles(4 * length + 40)
    watch.stop()

    cycles = np.array([row[0] for row in watch.rows])
    view = watch.column("view")
    dco_en = (view >> 21) & 1
    div_rst = (view >> 22) & 1
    release = cycles[np.argmax(dco_en == 1)]
    released = cycles[np.argmax(div_rst == 0)]
    assert release == released, f"dco_en rose at cycle {release}, div_rst fell at {released}"
    assert release - write_cycle == 2, f"release {release - write_cycle} edges after the write"

    integ = watch.column("integ").astype(np.int64)
    gear = watch.column("gear")
    decision = watch.column("decision")
    first = int(np.argmax(cycles == release + 1))
    assert integ[first - 1] == code, "I is not the preset before the first update"
    wrong = 0
    seen = set()
    for k in range(first, len(integ)):
        step = (alpha if gear[k - 1] == 3 else ALPHA[gear[k - 1]])
        expected = integ[k - 1] + (-step if decision[k] else step)
        if integ[k] != expected:
            wrong += 1
        seen.add((int(gear[k - 1]), int(decision[k])))
    assert wrong == 0, f"{wrong} updates moved I by other than alpha"
    missing = {(g, d) for g in range(4) for d in (0, 1)} - seen
    assert not missing, f"gear and decision pairs never seen: {sorted(missing)}"
    assert gear[-1] == 3, "timed gears did not reach tracking"


@cocotb.test()
async def stranded_two_percent(dut):
    """A loop held 2% off frequency raises LOL within two windows and never locks (R4)."""
    plant = await start(dut, seed=12)
    factor = 3
    band, code = exact_codes(plant, factor)
    plant.set_scale(1.02)
    await plant.write(CODES, band | code << 7)
    await plant.write(GAINS, gains_word(128, 64, 16))
    watch = Watch(plant, ["lol", "locked"])
    await plant.write(CTRL, ctrl_word(factor=factor, preset=1, gear=2))
    await plant.cycles(2 * W + 40)
    watch.stop()
    lol = watch.column("lol")
    assert lol[-1] == 1, "no LOL within two windows"
    assert watch.column("locked").max() == 0, "locked rose at 2% error"


@cocotb.test()
async def forced_slip(dut):
    """One missing feedback edge in lock raises LOL within two windows and drops lock (R4)."""
    plant = await start(dut, seed=13)
    factor = 3
    await load_codes(plant)
    await plant.write(CTRL, ctrl_word(factor=factor, skip_cal=1))
    waited = await wait_for(plant, lambda: dut.locked.value == 1, 3000)
    assert waited is not None, "no lock from the stored codes"
    await plant.cycles(64)
    assert dut.lol.value == 0, "LOL before the slip"

    plant.slip_pending = True
    watch = Watch(plant, ["lol", "locked"])
    await plant.cycles(2 * W + 8)
    watch.stop()
    lol = watch.column("lol")
    locked = watch.column("locked")
    assert lol[-1] == 1, "no LOL within two windows of the slip"
    raised = int(np.argmax(lol == 1))
    assert locked[raised:].max() == 0, "locked stayed up after LOL"


@cocotb.test()
async def dither_at_rising_edge(dut):
    """Feedback edges 2 ps either side of the rising reference edge give no miscount (S4)."""
    plant = await start(dut, seed=14)
    factor = 5
    band, code = exact_codes(plant, factor)
    await plant.write(CODES, band | code << 7)
    await plant.write(GAINS, gains_word(128, 64, 8))
    await plant.write(CTRL, ctrl_word(factor=factor, preset=1, gear=1))
    await plant.cycles(40)
    plant.start_dither(2.0)
    await plant.cycles(4 * W)
    status = await plant.read(STATUS)
    assert dut.lol.value == 0, "a window miscounted under dither"
    assert status >> 24 & 1, "frequency lock lost under dither"


@cocotb.test()
async def factor_changes(dut):
    """Every ordered factor change: modulus and codes on the same edge (R1), relock in 2 us."""
    plant = await start(dut, seed=15)
    await load_codes(plant)
    codes = [exact_codes(plant, factor) for factor in range(6)]
    sequence = eulerian_pairs()
    await plant.write(CTRL, ctrl_word(factor=sequence[0], skip_cal=1))
    assert await wait_for(plant, lambda: dut.locked.value == 1, 3000) is not None, "no first lock"

    failures = []
    slowest = 0
    for active, target in zip(sequence, sequence[1:]):
        plant.fb_log = []
        start_error = len(plant.phase_errors)
        await plant.write(CTRL, ctrl_word(factor=target, skip_cal=1))
        await plant.cycles(24)
        log = plant.fb_log
        plant.fb_log = None
        moduli = [row[1] for row in log]
        name = f"{RATIOS[active]}->{RATIOS[target]}"
        if RATIOS[target] not in moduli:
            failures.append(f"{name}: modulus never changed")
            continue
        edge = moduli.index(RATIOS[target])
        band, code = codes[target]
        before = log[edge - 1]
        after = log[edge]
        # The target's codes carry the drift seen since calibration, a few LSB at most here
        moved = after[4] == band and abs(after[5] - (code >> 16)) <= 8
        stayed = before[4] == codes[active][0] and abs(before[5] - (codes[active][1] >> 16)) <= 8
        if not (moved and stayed):
            failures.append(f"{name}: codes {before[4:]} then {after[4:]} around the load edge")
        period = log[edge + 1][0] - after[0] if edge + 1 < len(log) else None
        if period is None or abs(period - REF_PERIOD_PS) > 20:
            failures.append(f"{name}: first period after the change {period} ps")
        settled = await relock_cycles(plant, start_error)
        slowest = max(slowest, settled if settled is not None else 10 ** 6)
        if settled is None or settled > RELOCK_CYCLES:
            failures.append(f"{name}: relock at cycle {settled}")
    cocotb.log.info(f"slowest relock {slowest * REF_PERIOD_PS / 1e3:.0f} ns")
    assert not failures, "; ".join(failures)
    assert dut.lol.value == 0, "LOL during the factor changes"


@cocotb.test()
async def drift_then_change(dut):
    """Factor change within 2 us after supply and temperature moved since calibration (S1)."""
    plant = await start(dut, seed=16)
    # The widest changes, 16 to 8 and back, under every drift case
    conditions = [(0.665, None), (0.735, None), (None, 0.0), (None, 105.0),
                  (0.665, 0.0), (0.665, 105.0), (0.735, 0.0), (0.735, 105.0)]
    cases = [(condition, pair) for condition in conditions for pair in ((5, 0), (0, 5))]
    failures = []
    slowest = 0
    for (vdd, temp), (active, target) in cases:
        name = f"vdd {vdd} temp {temp} {RATIOS[active]}->{RATIOS[target]}"
        await plant.write(CTRL, ctrl_word(enable=0))
        plant.set_conditions(None, None)
        await load_codes(plant)
        plant.set_conditions(vdd, temp)

        # The loop comes up at the drifted codes, then the stored ones go back to calibration
        band, code = exact_codes(plant, active, vdd, temp)
        await plant.write(CAL, cal_word(active, band, code))
        await plant.write(CTRL, ctrl_word(factor=active, skip_cal=1))
        if await wait_for(plant, lambda: dut.locked.value == 1, 3000) is None:
            failures.append(f"{name}: no lock at the active factor")
            continue
        await plant.cycles(64)
        plant.set_conditions(None, None)
        band, code = exact_codes(plant, active)
        plant.set_conditions(vdd, temp)
        await plant.write(CAL, cal_word(active, band, code))

        start_error = len(plant.phase_errors)
        await plant.write(CTRL, ctrl_word(factor=target, skip_cal=1))
        settled = await relock_cycles(plant, start_error)
        slowest = max(slowest, settled if settled is not None else 10 ** 6)
        if settled is None or settled > RELOCK_CYCLES:
            failures.append(f"{name}: relock at cycle {settled}")
        if dut.lol.value != 0:
            failures.append(f"{name}: LOL")
    cocotb.log.info(f"slowest relock {slowest * REF_PERIOD_PS / 1e3:.0f} ns")
    assert not failures, "; ".join(failures)


@cocotb.test()
async def drift_held_by_hops(dut):
    """Temperature swept over 0 to 105 C in lock is held by band hops without LOL (S2)."""
    plant = await start(dut, seed=17)
    factor = 5
    plant.set_conditions(None, 0.0)
    codes = []
    for index in range(6):
        codes.append(exact_codes(plant, index, None, 0.0))
    plant.set_conditions(None, None)
    await load_codes(plant)
    band, code = codes[factor]
    await plant.write(CAL, cal_word(factor, band, code))
    # The sweep is compressed about a thousand times, so tracking takes a fast
    # integrator (beta 5.5 LSB, alpha 0.118 LSB) and the sweep holds I's slew
    # under 40% of alpha.
    beta, alpha = 1408, 7744
    plant.set_conditions(None, 105.0)
    hot_band, hot_code = exact_codes(plant, factor, None, 105.0)
    plant.set_conditions(None, None)
    span = abs((hot_code - code) - (hot_band - band) * true_offset(plant, factor)) / LSB
    steps = 240
    step_cycles = max(50, int(np.ceil(span / (0.4 * alpha / LSB) / steps)))
    await plant.write(GAINS, gains_word(beta, alpha, 32))
    plant.set_conditions(None, 0.0)
    await plant.write(CTRL, ctrl_word(factor=factor, skip_cal=1))
    tracking = await wait_for(plant, lambda: dut.locked.value == 1 and dut.gear.value == 3, 3000)
    assert tracking is not None, "no lock in the tracking gear"

    for step in range(1, steps + 1):
        plant.set_conditions(None, 105.0 * step / steps)
        await plant.cycles(step_cycles)
        assert dut.lol.value == 0, f"LOL at {105.0 * step / steps:.1f} C"
    await plant.cycles(1000)
    status = await plant.read(STATUS)
    hops = status >> 16 & 0xFF
    cocotb.log.info(f"{hops} band hops across 0 to 105 C")
    assert hops >= 1, "no band hop across the temperature range"
    assert dut.lol.value == 0, "LOL after the sweep"
    assert dut.locked.value == 1, "not locked after the sweep"


async def cold_start(dut, seed, ref_start_ps, scale, factor):
    plant = await start(dut, seed=seed, ref_start_ps=ref_start_ps, scale=scale)
    closings = {"together": 0, "apart": 0, "last": (0, 1)}

    # Each start of the DCO should release the counters on the same edge
    def closing(plant):
        dco_en, div_rst = closings["last"]
        if plant.dco_en and not dco_en:
            closings["together" if dco_en == 0 and div_rst and not plant.div_rst else "apart"] += 1
        closings["last"] = (plant.dco_en, plant.div_rst)

    plant.watchers.append(closing)
    await plant.write(CTRL, ctrl_word(factor=factor))
    waited = await wait_for(plant, lambda: dut.cal_done.value == 1, 45000, step=256)
    return plant, closings, waited


def midway_scale(plant, factor):
    """DCO scale that puts the factor midway between two bands at mid-scale."""
    target = RATIOS[factor] * F_REF
    bands = np.arange(plant.dco.band_count)
    f = plant.dco.frequency(bands, np.full(bands.size, 128.0))
    index = int(np.argmin(np.abs(f - target)))
    index = min(index, bands.size - 2)
    return target / np.sqrt(f[index] * f[index + 1])


@cocotb.test(skip=COLD_STARTS == 0)
async def cold_start_all_factors(dut):
    """Cold start of all six factors from several start phases, factors midway between bands (S6, R3)."""
    failures = []
    reference = Plant(dut, PARAMS)
    for run in range(COLD_STARTS):
        factor = (5, 0, 3)[run % 3]
        scale = midway_scale(reference, factor)
        if run:
            plant.task.cancel()
        plant, closings, waited = await cold_start(dut, 20 + run, 1000 + 1337 * run, scale, factor)
        name = f"start {run}"
        if waited is None:
            failures.append(f"{name}: calibration did not finish")
            continue
        cal_cycles = plant.cycle
        if dut.cal_error.value != 0:
            failures.append(f"{name}: cal_error")
        if await wait_for(plant, lambda: dut.locked.value == 1, 2000) is None:
            failures.append(f"{name}: no lock at the selected factor")
        await plant.cycles(200)
        if settled_at(plant.phase_errors[-64:]) != 0:
            failures.append(f"{name}: phase error outside 10 ps in lock")
        for index in range(6):
            await plant.write(CAL, cal_word(index, store=0))
            word = await plant.read(CAL)
            band, code = word & 0x7F, (word >> 7 & 0xFFFF) << 8
            target = RATIOS[index] * F_REF
            f = plant.dco_hz(band, min(code / LSB, 255.0))
            if abs(f / target - 1) > 0.001:
                failures.append(f"{name}: factor {RATIOS[index]} stored at {f / 1e9:.4f} GHz")
        await plant.write(CAL, cal_word(6, store=0))
        word = await plant.read(CAL)
        # The offset is measured at one factor, so it is held to the spread over
        # every band pair from the fastest factor's band to the slowest's
        offset = (word >> 7 & 0xFFFF) / 256
        bands = [exact_codes(plant, index)[0] for index in range(6)]
        expected = [band_offset(plant, band) / LSB
                    for band in range(max(min(bands) - 1, 0), max(bands) + 1)]
        if not word >> 26 & 1 or not min(expected) - 4 <= offset <= max(expected) + 4:
            failures.append(f"{name}: band-hop offset {offset:.1f} LSB against "
                            f"{min(expected):.1f} to {max(expected):.1f}")
        # The search starts the DCO once with the counters held
        if closings["together"] < 7 or closings["apart"] > 1:
            failures.append(f"{name}: {closings['together']} closings on one edge, "
                            f"{closings['apart']} DCO starts apart from the release")
        cocotb.log.info(f"{name}: calibration took {cal_cycles * REF_PERIOD_PS / 1e6:.1f} us")
    assert not failures, "; ".join(failures)


@cocotb.test(skip=COLD_STARTS == 0)
async def unreachable_factor(dut):
    """Bands that cannot reach 4.0 GHz give cal_error for N = 16 and no lock (R2)."""
    reference = Plant(dut, PARAMS)
    scale = 3.9e9 / reference.dco.frequency(0, 255)
    plant, _, waited = await cold_start(dut, 30, 1500, scale, 5)
    watch = Watch(plant, ["locked"])
    await plant.cycles(500)
    watch.stop()
    assert waited is not None, "calibration did not finish"
    status = await plant.read(STATUS)
    errors = status >> 4 & 0x3F
    assert errors == 0b100000, f"cal_error mask {errors:06b}, expected N = 16 alone"
    assert watch.column("locked").max() == 0, "locked at an unreachable factor"
