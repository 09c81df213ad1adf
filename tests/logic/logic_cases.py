"""Loop logic cases in closed loop around the model's DCO and detector."""

import functools
import itertools
import os

import cocotb
import numpy as np

from model.loop import Gains, Noise
from model.params import load
from model.service import CHANGE_LATENCY, TIMEOUT, calibrate
from plant import FACTORS, RATIOS, REF_PERIOD_PS, Plant

CTRL, STATUS, CODES, GAINS, CAL = 0x00, 0x04, 0x08, 0x0C, 0x10
F_REF = 250e6
W = 128
LSB = 1 << 16
RELOCK_CYCLES = 500
LOCK_WINDOW_PS = 10.0
RAIL_LOW = 32
DEFAULT_OFFSET = 0x87 << 16

# Drift sweep: LSB a step, cycles held after each step, and the limit on the
# return to tracking
SWEEP_STEP_LSB = 16.0
SWEEP_SETTLE = 64
SWEEP_RETURN = 3000
SWEEP_STEPS = 24

# A coarse change after the far end of supply and temperature, and the limit on
# its relock through the open run
FAR_END = (0.735, 105.0)
OPEN_RELOCK_CYCLES = 375

# Supply step in lock, and the cycles allowed for the phase to come back
SUPPLY_STEP_V = 0.003
SUPPLY_SETTLE = 4000

# Supply slopes in lock: a load-step droop of 10 mV that comes on over 10 us
# and recovers over 100 us, and the 100 mV/ms that the recovery is, run for
# 10 us before a change. The supply moves every RAMP_EVERY cycles, in steps of
# 64 uV on the droop's onset and 6.4 uV at 100 mV/ms.
SLOPE_V_PER_S = 100.0
DROOP_V = 0.010
DROOP_FALL_CYCLES = 2500
DROOP_RISE_CYCLES = 25000
SLOPE_LEAD_CYCLES = 2500
RAMP_EVERY = 16

# A truly stuck loop raises LOL within these cycles
STUCK_LIMIT = 4000

# Fine codes near the low hop rail: where the factor change lands, a step that
# gear 2 takes, and a last step under tracking's beta that crosses the rail
RAIL_START = 32.6
RAIL_APPROACH = 32.1
RAIL_CROSSING = 31.95

# Cycles from the factor change to the disable, which lands it after P has
# moved and before the loop copies the held codes: two after the sequencer's
# request reaches the feedback domain
DISABLE_DELAY = CHANGE_LATENCY + 2

# alpha of gears 1 and 2 in 2^-16 LSB, gear 0 takes its own from the
# controller's parameter and tracking from GAINS
ALPHA = {1: 0x1000, 2: 0x100}

PARAMS = load(os.environ["LOGIC_PARAMS"])
COLD_STARTS = int(os.environ.get("LOGIC_COLD_STARTS", "2"))
# Icarus runs at about half Verilator's speed, so the cases of 100 us or more
# run only where the bench asks for cold starts
LONG_RUNS = COLD_STARTS > 0


# Register words
def ctrl_word(enable=1, factor=0, recalibrate=0, preset=0, gear=0, skip_cal=0):
    return enable | factor << 1 | recalibrate << 4 | preset << 5 | gear << 6 | skip_cal << 8


def cal_word(index, band=0, code=0, store=1):
    return band | (code >> 8) << 7 | index << 23 | store << 31


async def set_gear_length(plant, length):
    """Writes the timed gear length, and the tracking gains back as they are."""
    word = await plant.read(GAINS)
    await plant.write(GAINS, word & 0xFF_FFFF | length << 24)
    return word & 0x7FF, word >> 11 & 0x1FFF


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


async def load_codes(plant, factors=range(6), offset=None, vdd=None, temp=None):
    for factor in factors:
        band, code = exact_codes(plant, factor, vdd, temp)
        await plant.write(CAL, cal_word(factor, band, code))
    await plant.write(CAL, cal_word(6, 0, offset if offset is not None else true_offset(plant, 5)))


async def store_calibration(plant, factors=range(6)):
    """Stores the model's noiseless calibration at the plant's conditions: the
    given factors' codes and the band-hop offset."""
    found = calibrate(plant.dco, Gains(), Noise(), plant.params.detector_offset_s)
    for index in factors:
        await plant.write(CAL, cal_word(index, int(found.band[index]), int(found.integral[index])))
    await plant.write(CAL, cal_word(6, 0, found.offset))
    return found


def sweep_steps(plant, factor, start, end, step_lsb=SWEEP_STEP_LSB):
    """Steps of a move of (vdd, temp) from start to end, each moving the factor's
    exact code by at most step_lsb with whole bands at the true band step."""
    band, code = exact_codes(plant, factor, *start)
    far_band, far_code = exact_codes(plant, factor, *end)
    span = abs((far_code - code) - (far_band - band) * true_offset(plant, factor)) / LSB
    return max(SWEEP_STEPS, int(np.ceil(span / step_lsb)))


def held_spans(dco_en):
    """(first, last) indices of each run of samples with the DCO held."""
    held = np.flatnonzero(np.asarray(dco_en) == 0)
    if held.size == 0:
        return []
    breaks = np.flatnonzero(np.diff(held) > 1)
    firsts = np.concatenate([held[:1], held[breaks + 1]])
    lasts = np.concatenate([held[breaks], held[-1:]])
    return list(zip(firsts.tolist(), lasts.tolist()))


async def wait_for(plant, condition, limit, step=16):
    """Cycles until condition() holds, checked every step cycles, or None."""
    waited = 0
    while waited <= limit:
        if condition():
            return waited
        await plant.cycles(step)
        waited += step
    return None


async def wait_tracking(plant, limit):
    dut = plant.dut
    return await wait_for(plant, lambda: dut.locked.value == 1 and dut.gear.value == 3, limit,
                          step=8)


async def wait_settled(plant, limit):
    """Cycles until the loop is in tracking and its decisions have reversed there, or None."""
    dut = plant.dut
    seen = {"last": None, "reversed": False}

    def reversal(plant):
        decision = int(dut.decision.value) if dut.gear.value == 3 else None
        if decision is not None and seen["last"] is not None and decision != seen["last"]:
            seen["reversed"] = True
        seen["last"] = decision

    plant.watchers.append(reversal)
    waited = await wait_for(plant, lambda: seen["reversed"] and dut.locked.value == 1
                            and dut.gear.value == 3, limit, step=8)
    plant.watchers.remove(reversal)
    return waited


async def relock_cycles(plant, start, hold=150, limit=RELOCK_CYCLES):
    """Cycles from start until the phase error stays within 10 ps for hold cycles, or None."""
    while True:
        errors = plant.phase_errors[start:]
        settled = settled_at(errors)
        if settled is not None and len(errors) - settled >= hold:
            return settled
        if len(errors) > limit + hold:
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
    """Per-cycle samples of a few outputs, or of inner signals by dotted names,
    after each falling edge or, with rising, as each rising edge takes them."""

    def __init__(self, plant, names, rising=False):
        self.names = names
        self.rows = []
        self.plant = plant
        self.hooks = plant.rise_watchers if rising else plant.watchers
        self.hooks.append(self)

    def __call__(self, plant):
        dut = plant.dut
        values = [functools.reduce(getattr, name.split("."), dut).value for name in self.names]
        self.rows.append([plant.cycle] + [int(value) for value in values])

    def stop(self):
        self.hooks.remove(self)

    def column(self, name):
        index = self.names.index(name) + 1
        return np.array([row[index] for row in self.rows])


class SupplyRamp:
    """Moves the plant's supply at a fixed rate (V/s) from the present cycle on,
    every RAMP_EVERY cycles as a rising edge is taken."""

    def __init__(self, plant, rate):
        self.plant = plant
        self.rate = rate
        self.first = plant.cycle
        self.start = plant.vdd if plant.vdd is not None else plant.params.vdd
        plant.rise_watchers.append(self)

    def __call__(self, plant):
        if (plant.cycle - self.first) % RAMP_EVERY == 0:
            elapsed = (plant.cycle - self.first) * REF_PERIOD_PS * 1e-12
            plant.set_conditions(self.start + self.rate * elapsed, plant.temp)

    def stop(self):
        self.plant.rise_watchers.remove(self)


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
    length = 40
    await plant.write(CODES, band | code << 7)
    _, alpha = await set_gear_length(plant, length)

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
    alphas = {0: int(dut.ctrl.GEAR0_ALPHA.value), **ALPHA, 3: alpha}
    wrong = 0
    seen = set()
    for k in range(first, len(integ)):
        step = alphas[gear[k - 1]]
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
    await set_gear_length(plant, 16)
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
    await set_gear_length(plant, 8)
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
    plant.set_conditions(None, 105.0)
    hot_band, hot_code = exact_codes(plant, factor, None, 105.0)
    plant.set_conditions(None, None)
    span = abs((hot_code - code) - (hot_band - band) * true_offset(plant, factor)) / LSB
    plant.set_conditions(None, 0.0)
    await plant.write(CTRL, ctrl_word(factor=factor, skip_cal=1))
    assert await wait_tracking(plant, 3000) is not None, "no lock in the tracking gear"

    # The sweep is compressed about a thousand times, far past what the tracking
    # integrator can follow, so it moves in steps and holds still from each step
    # until the loop is back in tracking.
    steps = max(24, int(np.ceil(span / SWEEP_STEP_LSB)))
    for step in range(1, steps + 1):
        temp = 105.0 * step / steps
        plant.set_conditions(None, temp)
        await plant.cycles(SWEEP_SETTLE)
        back = await wait_tracking(plant, SWEEP_RETURN)
        assert dut.lol.value == 0, f"LOL at {temp:.1f} C"
        assert back is not None, f"not back in tracking within {SWEEP_RETURN} cycles at {temp:.1f} C"
    await plant.cycles(500)
    status = await plant.read(STATUS)
    hops = status >> 16 & 0xFF
    cocotb.log.info(f"{hops} band hops across 0 to 105 C in {steps} steps of {span / steps:.1f} LSB, "
                    f"{plant.cycle} cycles")
    assert hops >= 1, "no band hop across the temperature range"
    assert dut.lol.value == 0, "LOL after the sweep"
    assert dut.locked.value == 1, "not locked after the sweep"


@cocotb.test()
async def open_run_after_far_drift(dut):
    """16 to 8 after a sweep to 0.735 V and 105 C: open run and relock within 1.5 us (E1)."""
    plant = await start(dut, seed=18)
    active, target = 5, 0
    nominal = (PARAMS.vdd, PARAMS.temp)
    await store_calibration(plant)
    await plant.write(CTRL, ctrl_word(factor=active, skip_cal=1))
    assert await wait_tracking(plant, 3000) is not None, "no lock in the tracking gear"

    # Steps that the loop follows back to tracking, as in the drift sweep, with
    # hops wherever the sweep moves N = 16 to another band
    steps = sweep_steps(plant, active, nominal, FAR_END)
    # A hop is due only where the far end puts the stored band's code past a rail
    home = exact_codes(plant, active, *nominal)[0]
    far = plant.dco.fine_for(home, RATIOS[active] * F_REF / plant.scale, *FAR_END)
    crossing = far is None or not 32 <= far < 224
    for step in range(1, steps + 1):
        conditions = tuple(a + step / steps * (b - a) for a, b in zip(nominal, FAR_END))
        plant.set_conditions(*conditions)
        await plant.cycles(SWEEP_SETTLE)
        back = await wait_tracking(plant, SWEEP_RETURN)
        assert dut.lol.value == 0, f"LOL at {conditions[0]:.3f} V and {conditions[1]:.1f} C"
        assert back is not None, f"not back in tracking after sweep step {step} of {steps}"
    assert await wait_settled(plant, SWEEP_RETURN) is not None, "tracking never reversed"
    hops = (await plant.read(STATUS)) >> 16 & 0xFF
    assert hops or not crossing, "no band hop in a sweep across bands"

    # The change, with the detector's miscount taken as each edge takes it
    watch = Watch(plant, ["view", "lol"])
    windows = Watch(plant, ["ctrl.miscount"], rising=True)
    start_error = len(plant.phase_errors)
    await plant.write(CTRL, ctrl_word(factor=target, skip_cal=1))
    settled = await relock_cycles(plant, start_error, limit=OPEN_RELOCK_CYCLES)
    back = await wait_tracking(plant, 3000)
    watch.stop()
    windows.stop()

    held = held_spans(watch.column("view") >> 21 & 1)
    cocotb.log.info(f"{hops} hops in {steps} steps, DCO held at {held} after the change, "
                    f"relock after {settled} cycles")
    failures = []
    if not held:
        failures.append("no close after the change, so no open run")
    if settled is None or settled > OPEN_RELOCK_CYCLES:
        failures.append(f"relock at cycle {settled}")
    if watch.column("lol").max():
        failures.append("LOL after the change")
    if windows.column("ctrl.miscount").max():
        failures.append("a window miscounted after the change")
    if back is None:
        failures.append("not back in tracking")
    assert not failures, "; ".join(failures)


@cocotb.test()
async def coarse_change_without_factor_16(dut):
    """With factor 16 never stored a coarse change closes in gear 0 at once, with no open run."""
    plant = await start(dut, seed=19)
    active, target = 4, 0

    # Codes stored for N = 8 to 14 alone, as after a calibration that could not reach 16
    await load_codes(plant, factors=range(5))
    plant.set_conditions(*FAR_END)
    band, code = exact_codes(plant, active, *FAR_END)
    await plant.write(CAL, cal_word(active, band, code))
    await plant.write(CAL, cal_word(5, store=0))
    stored = await plant.read(CAL)
    assert not stored >> 26 & 1, "factor 16 is stored"
    await plant.write(CTRL, ctrl_word(factor=active, skip_cal=1))
    assert await wait_for(plant, lambda: dut.locked.value == 1, 3000) is not None, \
        "no lock at the active factor"
    await plant.cycles(64)
    band, code = exact_codes(plant, active)
    await plant.write(CAL, cal_word(active, band, code))

    # The filter runs through the sequencer's arithmetic and is frozen from the
    # request register, so I first moves again at the load
    watch = Watch(plant, ["view", "gear", "integ", "lol", "ctrl.filter_run"])
    start_error = len(plant.phase_errors)
    written = await plant.write(CTRL, ctrl_word(factor=target, skip_cal=1))
    settled = await relock_cycles(plant, start_error)
    watch.stop()

    cycles = np.array([row[0] for row in watch.rows])
    integ = watch.column("integ")
    taken = int(np.flatnonzero(cycles == written + 1)[0])
    running = watch.column("ctrl.filter_run")
    frozen = int(np.flatnonzero(running[taken:] == 0)[0]) + taken
    moved = np.flatnonzero(integ[frozen + 1:] != integ[frozen]) + frozen + 1
    assert moved.size, "the change never loaded the filter"
    load = int(moved[0])
    gear = watch.column("gear")
    failures = []
    if gear[load] != 0:
        failures.append(f"loaded in gear {gear[load]}, so the correction was not coarse")
    if not watch.column("ctrl.filter_run")[load]:
        failures.append("the filter held the code after the load")
    if held_spans(watch.column("view") >> 21 & 1):
        failures.append("the DCO was held after the change")
    if settled is None or settled > RELOCK_CYCLES:
        failures.append(f"relock at cycle {settled}")
    if watch.column("lol").max():
        failures.append("LOL after the change")
    assert not failures, "; ".join(failures)


# Service on the shipped gains
def scale_for(plant, factor, band, fine):
    """DCO scale that locks the factor at the given fine code in band."""
    return RATIOS[factor] * F_REF / float(plant.dco.frequency(band, fine))


async def enter_service(plant, factor, band, code, offset):
    """Starts the loop at one factor from the given codes, with the other factors exact."""
    await load_codes(plant, offset=offset)
    await plant.write(CAL, cal_word(factor, band, code))
    await plant.write(CTRL, ctrl_word(factor=factor, skip_cal=1))


async def hop_from_tracking(plant, offset_band, name):
    """Brings I to the low hop rail in tracking and checks the hop that follows."""
    dut = plant.dut
    factor, before = 5, 0
    band = min(exact_codes(plant, factor)[0], plant.dco.band_count - 2)
    offset = band_offset(plant, offset_band)
    true = band_offset(plant, band)

    # A change from an exact factor relocks from gear 1, whose swing in I is a
    # fraction of an LSB, so I reaches the rail without a hop on the way
    plant.set_scale(scale_for(plant, factor, band, RAIL_START))
    await load_codes(plant, offset=offset)
    await plant.write(CAL, cal_word(factor, band, int(round(RAIL_START * LSB))))
    await plant.write(CTRL, ctrl_word(factor=before, skip_cal=1))
    if await wait_tracking(plant, 3000) is None:
        return [f"{name}: no lock in tracking at N = {RATIOS[before]}"]
    await plant.write(CTRL, ctrl_word(factor=factor, skip_cal=1))
    await plant.cycles(SWEEP_SETTLE)
    if await wait_tracking(plant, 3000) is None:
        return [f"{name}: no lock in tracking after the change"]
    plant.set_scale(scale_for(plant, factor, band, RAIL_APPROACH))
    await plant.cycles(SWEEP_SETTLE)
    if await wait_tracking(plant, 3000) is None:
        return [f"{name}: not back in tracking at fine code {RAIL_APPROACH}"]
    await plant.cycles(SWEEP_SETTLE)
    if (await plant.read(STATUS)) >> 16 & 0xFF:
        return [f"{name}: a hop before the rail"]

    # A last step smaller than beta, which tracking follows, takes I across the rail
    watch = Watch(plant, ["view", "gear", "locked", "lol", "integ"])
    plant.set_scale(scale_for(plant, factor, band, RAIL_CROSSING))
    hopped = await wait_for(plant, lambda: plant.band != band, 6000)
    if hopped is None:
        watch.stop()
        return [f"{name}: no hop within 6000 cycles"]
    await plant.cycles(2000)
    start_error = len(plant.phase_errors)
    await plant.cycles(64)
    watch.stop()

    failures = []
    bands = watch.column("view") & 0x7F
    gear = watch.column("gear")
    first = int(np.argmax(bands != band))
    loaded = first + int(np.argmax(gear[first:] != gear[first]))
    integ = watch.column("integ")
    landing = plant.dco.fine_for(band + 1, RATIOS[factor] * F_REF / plant.scale)
    cocotb.log.info(f"{name}: offset {offset / LSB:.1f} LSB against {true / LSB:.1f}, landed "
                    f"{integ[loaded] / LSB - landing:+.1f} LSB from the new band's code")
    if gear[first] != 3 or gear[loaded] != 1:
        failures.append(f"{name}: gear {gear[first]} at the hop and {gear[loaded]} after it")
    if watch.column("lol").max():
        failures.append(f"{name}: LOL after the hop")
    if watch.column("locked")[first:].min() == 0:
        failures.append(f"{name}: locked dropped across the hop")
    if not (dut.locked.value == 1 and dut.gear.value == 3):
        failures.append(f"{name}: not back in tracking 2000 cycles after the hop")
    if settled_at(plant.phase_errors[start_error:]) != 0:
        failures.append(f"{name}: phase error outside 10 ps after the hop")
    return failures


@cocotb.test()
async def hop_in_tracking(dut):
    """A hop in tracking restarts in gear 1 and holds lock, with the true offset and another band's (C6)."""
    failures = []
    for run, name in enumerate(("true offset", "offset of N = 8's band")):
        plant = await start(dut, seed=40 + run)
        band = min(exact_codes(plant, 5)[0], plant.dco.band_count - 2)
        offset_band = band if run == 0 else exact_codes(plant, 0)[0]
        failures += await hop_from_tracking(plant, offset_band, name)
        plant.task.cancel()
    assert not failures, "; ".join(failures)


@cocotb.test()
async def hop_during_pull_in(dut):
    """A hop in a gear-0 pull-in stays in gear 0, relocks and leaves the offset alone (D2)."""
    plant = await start(dut, seed=42)
    factor = 5
    band = min(exact_codes(plant, factor)[0], plant.dco.band_count - 2)
    offset = true_offset(plant, factor)

    # Locks 12 LSB under the hop rail, from a code 40 LSB above it
    plant.set_scale(scale_for(plant, factor, band, RAIL_LOW - 12))
    watch = Watch(plant, ["view", "gear", "lol"])
    await enter_service(plant, factor, band, (RAIL_LOW + 28) * LSB, offset)
    tracking = await wait_tracking(plant, 4000)
    watch.stop()
    await plant.write(CAL, cal_word(6, store=0))
    word = await plant.read(CAL)

    bands = watch.column("view") & 0x7F
    gear = watch.column("gear")
    moved = np.flatnonzero(bands[1:] != bands[:-1]) + 1
    released = int(np.argmax((watch.column("view") >> 22 & 1) == 0))
    hops = [k for k in moved if k > released]
    assert hops, "no hop during the pull-in"
    first = hops[0]
    assert gear[first - 1] == 0 and gear[first:first + 8].max() == 0, \
        f"gear {gear[first - 1]} before the hop and {gear[first:first + 8].max()} after it"
    assert watch.column("lol").max() == 0, "LOL during the pull-in"
    assert tracking is not None, "no lock in tracking after the hop"
    kept = (word >> 7 & 0xFFFF) << 8
    assert kept == (offset >> 8) << 8, \
        f"band-hop offset moved from {offset / LSB:.1f} to {kept / LSB:.1f} LSB"


@cocotb.test()
async def supply_step(dut):
    """Supply steps of +3 mV and -3 mV in lock at 4.0 GHz, held without LOL or a slip (C10)."""
    plant = await start(dut, seed=43)
    factor = 5
    await load_codes(plant)
    await plant.write(CTRL, ctrl_word(factor=factor, skip_cal=1))
    assert await wait_tracking(plant, 3000) is not None, "no lock in tracking"

    # Each step comes once tracking's decisions have reversed, as they do in a
    # settled lock. Right after an advance tracking can run one-sided for a long
    # time with the step-up disarmed, which the drift sweep meets.
    nominal = plant.params.vdd
    steps = (("+3 mV", nominal + SUPPLY_STEP_V), ("-3 mV back to nominal", nominal),
             ("-3 mV", nominal - SUPPLY_STEP_V))
    # Between two falling edges in lock there is one feedback edge a cycle, so
    # the count over the step shows a slip even where gear 0 leaves the
    # detector's miscount disarmed.
    failures = []
    for name, vdd in steps:
        if await wait_settled(plant, SUPPLY_SETTLE) is None:
            failures.append(f"{name}: tracking never reversed before the step")
            break
        start_error = len(plant.phase_errors)
        start_cycle = plant.cycle
        plant.fb_log = []
        plant.set_conditions(vdd, None)
        settled = await relock_cycles(plant, start_error, limit=SUPPLY_SETTLE)
        back = await wait_tracking(plant, 3000)
        slips = len(plant.fb_log) - (plant.cycle - start_cycle)
        plant.fb_log = None
        errors = np.asarray(plant.phase_errors[start_error:])
        peak = float(np.max(np.abs(errors[np.isfinite(errors)])))
        cocotb.log.info(f"{name}: phase peak {peak:.0f} ps, within 10 ps after {settled} cycles")
        if dut.lol.value != 0:
            failures.append(f"{name}: LOL")
            break
        if slips:
            failures.append(f"{name}: {slips:+d} feedback edges against the reference, peak {peak:.0f} ps")
        if settled is None:
            failures.append(f"{name}: phase not within 10 ps in {SUPPLY_SETTLE} cycles")
        if back is None:
            failures.append(f"{name}: not back in tracking")
            break
    assert not failures, "; ".join(failures)


async def lock_at_16(dut, seed):
    plant = await start(dut, seed=seed)
    await load_codes(plant)
    await plant.write(CTRL, ctrl_word(factor=5, skip_cal=1))
    assert await wait_settled(plant, 3000) is not None, "no lock in tracking"
    return plant


@cocotb.test(skip=not LONG_RUNS)
async def droop_in_lock(dut):
    """A 10 mV droop over 10 us that recovers linearly over 100 us, held in lock at 4.0 GHz (E3)."""
    plant = await lock_at_16(dut, 48)
    nominal = plant.params.vdd
    # LOL is sticky and any miscounted window shows in the count of feedback
    # edges, so only a drop of the lock flag needs watching on every edge
    dropped = []

    def drop(plant):
        if not dut.locked.value:
            dropped.append(plant.cycle)

    plant.watchers.append(drop)
    plant.fb_log = []
    start_cycle = plant.cycle
    start_error = len(plant.phase_errors)

    ramp = SupplyRamp(plant, -DROOP_V / (DROOP_FALL_CYCLES * REF_PERIOD_PS * 1e-12))
    await plant.cycles(DROOP_FALL_CYCLES)
    ramp.stop()
    plant.set_conditions(nominal - DROOP_V, None)
    ramp = SupplyRamp(plant, DROOP_V / (DROOP_RISE_CYCLES * REF_PERIOD_PS * 1e-12))
    await plant.cycles(DROOP_RISE_CYCLES)
    ramp.stop()
    plant.set_conditions(nominal, None)
    slips = len(plant.fb_log) - (plant.cycle - start_cycle)
    plant.fb_log = None
    plant.watchers.remove(drop)
    back = await wait_tracking(plant, 3000)

    errors = np.asarray(plant.phase_errors[start_error:])
    hops = (await plant.read(STATUS)) >> 16 & 0xFF
    cocotb.log.info(f"phase peak {np.max(np.abs(errors[np.isfinite(errors)])):.0f} ps, {hops} hops")
    failures = []
    if dut.lol.value:
        failures.append("LOL")
    if slips:
        failures.append(f"{slips:+d} feedback edges against the reference")
    if dropped:
        failures.append(f"locked dropped at cycle {dropped[0] - start_cycle}")
    if back is None:
        failures.append("not back in tracking after the droop")
    assert not failures, "; ".join(failures)


@cocotb.test()
async def change_during_slope(dut):
    """Changes from 16 to 8 on a falling and back on a rising 100 mV/ms slope relock without LOL (F4)."""
    plant = await lock_at_16(dut, 49)
    failures = []
    for target, sign in ((0, -1), (5, 1)):
        name = f"N = {RATIOS[target]} on a {'rising' if sign > 0 else 'falling'} slope"
        ramp = SupplyRamp(plant, sign * SLOPE_V_PER_S)
        await plant.cycles(SLOPE_LEAD_CYCLES)
        await plant.write(CTRL, ctrl_word(factor=target, skip_cal=1))
        await plant.cycles(4)
        if dut.locked.value:
            failures.append(f"{name}: still locked after the change")
        waited = await wait_for(plant, lambda: dut.locked.value == 1, TIMEOUT, step=8)
        cocotb.log.info(f"{name}: locked {waited} cycles after the change, gear {int(dut.gear.value)}")
        ramp.stop()
        if waited is None:
            failures.append(f"{name}: no lock within {TIMEOUT} cycles")
    plant.set_conditions(plant.vdd, None)
    back = await wait_tracking(plant, 3000)
    if dut.lol.value:
        failures.append("LOL")
    if back is None:
        failures.append("not back in tracking once the slope stopped")
    assert not failures, "; ".join(failures)


@cocotb.test(skip=not LONG_RUNS)
async def recalibration_during_slope(dut):
    """A recalibration during a 100 mV/ms slope completes without cal_error and locks (F4)."""
    plant = await lock_at_16(dut, 50)
    # towards the middle of the supply range
    ramp = SupplyRamp(plant, SLOPE_V_PER_S if plant.params.vdd < 0.7 else -SLOPE_V_PER_S)
    start_cycle = plant.cycle
    await plant.write(CTRL, ctrl_word(factor=5, recalibrate=1, skip_cal=1))
    taken = await wait_for(plant, lambda: dut.cal_done.value == 0, 200, step=1)
    assert taken is not None, "the recalibration was not taken"
    done = await wait_for(plant, lambda: dut.cal_done.value == 1, 60000, step=256)
    finished = plant.cycle
    locked = await wait_for(plant, lambda: dut.locked.value == 1, TIMEOUT, step=8)
    ramp.stop()
    status = await plant.read(STATUS)
    cocotb.log.info(f"calibration took {(finished - start_cycle) * REF_PERIOD_PS / 1e6:.1f} us, "
                    f"supply {1e3 * (plant.vdd - plant.params.vdd):+.1f} mV at the end")
    failures = []
    if done is None:
        failures.append("calibration did not finish")
    if status >> 4 & 0x3F:
        failures.append(f"cal_error mask {status >> 4 & 0x3F:06b}")
    if locked is None:
        failures.append("no lock at the selected factor")
    if dut.lol.value:
        failures.append("LOL")
    assert not failures, "; ".join(failures)


# Stuck loops, which must still raise LOL
@cocotb.test()
async def stuck_detector(dut):
    """A detector that holds one decision in lock raises LOL (E3)."""
    plant = await lock_at_16(dut, 51)
    start_cycle = plant.cycle
    plant.forced_decisions = itertools.repeat(0)
    raised = await wait_for(plant, lambda: dut.lol.value == 1, STUCK_LIMIT, step=4)
    plant.forced_decisions = None
    cocotb.log.info(f"LOL {plant.cycle - start_cycle} cycles after the decision stuck at late")
    assert raised is not None, f"no LOL within {STUCK_LIMIT} cycles"


@cocotb.test()
async def stopped_dco(dut):
    """A DCO that stops in lock raises LOL (E3)."""
    plant = await lock_at_16(dut, 52)
    start_cycle = plant.cycle
    plant.set_scale(0.0)
    raised = await wait_for(plant, lambda: dut.lol.value == 1, STUCK_LIMIT, step=4)
    cocotb.log.info(f"LOL {plant.cycle - start_cycle} cycles after the DCO stopped")
    assert raised is not None, f"no LOL within {STUCK_LIMIT} cycles"


@cocotb.test()
async def fine_code_pinned_in_band_0(dut):
    """A drift that pins the fine code at 255 in band 0 raises LOL without a miscount (E3)."""
    plant = await start(dut, seed=53)
    factor = 5
    fine = 215.0
    plant.set_scale(scale_for(plant, factor, 0, fine))
    await enter_service(plant, factor, 0, int(round(fine * LSB)), true_offset(plant, factor))
    assert await wait_settled(plant, 4000) is not None, "no lock in tracking in band 0"

    # The DCO slows until band 0 falls 0.3% short, slowly enough for gear 1 to follow
    first = plant.scale
    last = scale_for(plant, factor, 0, 255.0) * 0.997
    steps = STUCK_LIMIT // (2 * RAMP_EVERY)
    watch = Watch(plant, ["lol", "view", "integ"])
    windows = Watch(plant, ["ctrl.miscount"], rising=True)
    raised = None
    for step in range(1, steps + 1):
        plant.set_scale(first + step / steps * (last - first))
        await plant.cycles(RAMP_EVERY)
        if dut.lol.value:
            raised = step
            break
    if raised is None:
        raised = await wait_for(plant, lambda: dut.lol.value == 1, STUCK_LIMIT // 2, step=4)
    watch.stop()
    windows.stop()
    assert raised is not None, "no LOL with the fine code pinned in band 0"
    lol = watch.column("lol")
    at = int(np.argmax(lol == 1))
    band = watch.column("view")[at - 1] & 0x7F
    whole = watch.column("integ")[at - 1] >> 16
    cocotb.log.info(f"LOL at band {band}, fine {whole}")
    assert band == 0 and whole == 255, f"LOL at band {band} and fine {whole}"
    assert not windows.column("ctrl.miscount").max(), "a window miscounted before the LOL"


@cocotb.test()
async def disable_mid_switch(dut):
    """After a disable in mid-switch the next start runs the requested factor cleanly (C8)."""
    plant = await start(dut, seed=44)
    active, target = 5, 0
    await load_codes(plant)
    await plant.write(CTRL, ctrl_word(factor=active, skip_cal=1))
    assert await wait_tracking(plant, 3000) is not None, "no lock in tracking"

    switch_busy = []
    plant.watchers.append(lambda plant: switch_busy.append(int(plant.dut.ctrl.switcher.busy.value)))
    watch = Watch(plant, ["view"])
    await plant.write(CTRL, ctrl_word(factor=target, skip_cal=1))
    await plant.cycles(DISABLE_DELAY)
    await plant.write(CTRL, ctrl_word(enable=0, factor=target, skip_cal=1))
    await plant.cycles(4)
    view = watch.column("view")
    held = int(np.argmax(view >> 22 & 1))
    p_target, s_target = FACTORS[target]
    presented = (view[held - 1] >> 15 & 0xF) == p_target
    in_flight = switch_busy[len(switch_busy) - len(view) + held - 1]
    assert presented and in_flight, \
        f"the disable did not land in mid-switch (P presented {presented}, switch busy {in_flight})"

    watch.rows.clear()
    await plant.write(CTRL, ctrl_word(factor=target, skip_cal=1))
    locked = await wait_tracking(plant, 3000)
    watch.stop()
    view = watch.column("view")
    running = view[(view >> 22 & 1) == 0]
    band = exact_codes(plant, target)[0]
    strays = [(row >> 15 & 0xF, row >> 19 & 3, row & 0x7F) for row in running
              if (row >> 15 & 0xF, row >> 19 & 3) != (p_target, s_target)]
    assert not strays, f"P, S and band {strays[:3]} after the restart at N = {RATIOS[target]}"
    assert (running[:64] & 0x7F == band).all(), "the restart did not start in the target's band"
    assert dut.lol.value == 0, "LOL after the restart"
    assert locked is not None, "no lock in tracking after the restart"


@cocotb.test()
async def recalibration_while_busy(dut):
    """A recalibration written during a change is taken after it, and a disable clears it (C15)."""
    plant = await start(dut, seed=45)
    await load_codes(plant)
    await plant.write(CTRL, ctrl_word(factor=5, skip_cal=1))
    assert await wait_tracking(plant, 3000) is not None, "no lock in tracking"

    # Written while the change runs, taken once it is done
    watch = Watch(plant, ["view", "cal_done"])
    await plant.write(CTRL, ctrl_word(factor=3, skip_cal=1))
    await plant.write(CTRL, ctrl_word(factor=3, recalibrate=1, skip_cal=1))
    status = await plant.read(STATUS)
    assert status >> 26 & 1 and status >> 10 & 1, f"not pending while busy, STATUS {status:08x}"
    taken = await wait_for(plant, lambda: dut.cal_done.value == 0, 200, step=1)
    watch.stop()
    assert taken is not None, "the recalibration was lost"
    view = watch.column("view")
    cal_done = watch.column("cal_done")
    changed = np.flatnonzero((view >> 15 & 0xF) == FACTORS[3][0])
    assert changed.size and changed[0] < np.argmax(cal_done == 0), "taken before the change completed"
    status = await plant.read(STATUS)
    assert not status >> 26 & 1, "still pending after it was taken"

    # Written during the calibration, cleared by a disable
    await plant.write(CTRL, ctrl_word(factor=3, recalibrate=1, skip_cal=1))
    status = await plant.read(STATUS)
    assert status >> 26 & 1, "not pending during the calibration"
    await plant.write(CTRL, ctrl_word(enable=0, factor=3, skip_cal=1))
    status = await plant.read(STATUS)
    assert not status >> 26 & 1, "a disable left it pending"

    # The next start goes to service and stays there
    await load_codes(plant)
    watch = Watch(plant, ["cal_done"])
    await plant.write(CTRL, ctrl_word(factor=3, skip_cal=1))
    locked = await wait_tracking(plant, 3000)
    watch.stop()
    assert watch.column("cal_done")[4:].min() == 1, "a recalibration after the restart"
    assert locked is not None, "no lock in tracking after the restart"


@cocotb.test()
async def step_up_in_gear_0(dut):
    """R one-sided decisions in a gear-0 pull-in leave the loop in gear 0."""
    plant = await start(dut, seed=46)
    factor = 5
    band, code = exact_codes(plant, factor)
    stale = code + (60 if code < 128 * LSB else -60) * LSB
    watch = Watch(plant, ["view", "gear", "decision", "lol"])
    await enter_service(plant, factor, band, stale, true_offset(plant, factor))
    tracking = await wait_tracking(plant, 4000)
    watch.stop()

    gear = watch.column("gear")
    decision = watch.column("decision")
    running = (watch.column("view") >> 22 & 1) == 0
    run = int(dut.ctrl.STEP_UP_RUN.value)
    longest, length, wrong = 0, 0, []
    for k in range(1, len(gear)):
        if not running[k] or gear[k - 1] != 0:
            length = 0
            continue
        length = length + 1 if decision[k] == decision[k - 1] else 1
        longest = max(longest, length)
        if length >= run and gear[k] not in (0, 1):
            wrong.append(int(gear[k]))
    assert longest >= run, f"longest run in gear 0 was {longest} decisions"
    assert not wrong, f"gear {wrong[0]} after a run of R in gear 0"
    assert watch.column("lol").max() == 0, "LOL during the pull-in"
    assert tracking is not None, "no lock in tracking"
    cocotb.log.info(f"longest run in gear 0: {longest} decisions")



async def cold_start(dut, seed, ref_start_ps, scale, factor, modulus_scales=None):
    plant = await start(dut, seed=seed, ref_start_ps=ref_start_ps, scale=scale)
    if modulus_scales:
        plant.set_modulus_scales(modulus_scales)
    closings = {"together": 0, "apart": 0, "last": (0, 1)}
    rail = {"held": plant.rail_bypass, "running": 0, "closed": 0, "busy": 0}

    # Each start of the DCO should release the counters on the same edge
    def closing(plant):
        dco_en, div_rst = closings["last"]
        if plant.dco_en and not dco_en:
            closings["together" if dco_en == 0 and div_rst and not plant.div_rst else "apart"] += 1
        closings["last"] = (plant.dco_en, plant.div_rst)

    # The regulator's bypass, held from reset until it opens for good
    def bypass(plant):
        if plant.rail_bypass:
            rail["running"] += plant.dco_en
            rail["closed"] += rail["last"] == 0
            rail["busy"] += not plant.div_rst or int(plant.dut.ctrl.band_start.value)
        rail["last"] = plant.rail_bypass

    rail["last"] = plant.rail_bypass
    plant.watchers += [closing, bypass]
    await plant.write(CTRL, ctrl_word(factor=factor))
    waited = await wait_for(plant, lambda: dut.cal_done.value == 1, 45000, step=256)
    return plant, closings, rail, waited


def rail_faults(plant, rail):
    """What the start did wrong with the regulator's bypass, as messages."""
    settle = int(plant.dut.ctrl.sequencer.RAIL_SETTLE.value)
    faults = []
    if not rail["held"]:
        faults.append("bypass open after reset")
    if rail["running"] != settle - 1:
        faults.append(f"DCO ran {rail['running']} cycles on the bypassed rail, not {settle - 1}")
    if rail["closed"] or plant.rail_bypass:
        faults.append(f"bypass closed {rail['closed']} times after opening, now {plant.rail_bypass}")
    if rail["busy"]:
        faults.append(f"{rail['busy']} cycles of search or running counters on the bypassed rail")
    return faults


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
        plant, closings, rail, waited = await cold_start(dut, 20 + run, 1000 + 1337 * run, scale,
                                                         factor)
        name = f"start {run}"
        failures += [f"{name}: {fault}" for fault in rail_faults(plant, rail)]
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
        # The DCO starts once with the counters held, on the bypassed rail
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
    plant, _, _, waited = await cold_start(dut, 30, 1500, scale, 5)
    watch = Watch(plant, ["locked"])
    await plant.cycles(500)
    watch.stop()
    assert waited is not None, "calibration did not finish"
    status = await plant.read(STATUS)
    errors = status >> 4 & 0x3F
    assert errors == 0b100000, f"cal_error mask {errors:06b}, expected N = 16 alone"
    assert watch.column("locked").max() == 0, "locked at an unreachable factor"


@cocotb.test(skip=COLD_STARTS == 0)
async def cold_start_band_centres(dut):
    """Cold start with every factor at a band centre keeps the default band-hop offset (D1)."""
    reference = Plant(dut, PARAMS)
    scales = {}
    for index in range(6):
        target = RATIOS[index] * F_REF
        band = reference.dco.band_for(target, 128)
        scales[RATIOS[index]] = target / float(reference.dco.frequency(band, 128.0))
    factor = 5
    plant, _, rail, waited = await cold_start(dut, 47, 1700, 1.0, factor, scales)
    assert waited is not None, "calibration did not finish"
    failures = rail_faults(plant, rail)
    if dut.cal_error.value != 0:
        failures.append("cal_error")
    for index in range(6):
        await plant.write(CAL, cal_word(index, store=0))
        word = await plant.read(CAL)
        band, code = word & 0x7F, (word >> 7 & 0xFFFF) << 8
        f = plant.dco_hz(band, min(code / LSB, 255.0)) * scales[RATIOS[index]]
        if abs(f / (RATIOS[index] * F_REF) - 1) > 0.001:
            failures.append(f"factor {RATIOS[index]} stored at {f / 1e9:.4f} GHz")
    await plant.write(CAL, cal_word(6, store=0))
    word = await plant.read(CAL)
    if word >> 26 & 1 or (word >> 7 & 0xFFFF) << 8 != DEFAULT_OFFSET:
        failures.append(f"band-hop offset {(word >> 7 & 0xFFFF) / 256:.1f} LSB, measured "
                        f"{word >> 26 & 1}, against the default {DEFAULT_OFFSET / LSB:.0f}")
    if await wait_tracking(plant, 3000) is None:
        failures.append("no lock in tracking at the selected factor")
    await plant.cycles(64)
    if settled_at(plant.phase_errors[-64:]) != 0:
        failures.append("phase error outside 10 ps in lock")
    cocotb.log.info(f"calibration took {plant.cycle * REF_PERIOD_PS / 1e6:.1f} us")
    assert not failures, "; ".join(failures)
