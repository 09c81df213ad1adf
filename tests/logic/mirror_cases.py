"""The model's service loop against the RTL, edge by edge, without noise."""

from pathlib import Path

import numpy as np
import cocotb

from logic_cases import (CAL, CTRL, FAR_END, GAINS, LSB, PARAMS, cal_word, ctrl_word, load_codes,
                         store_calibration, sweep_steps, wait_for)
from model.dco import DCO
from model.loop import Gains, Noise
from model.params import load
from model.service import (CHANGE_LATENCY, CLOSE_GEAR, FACTORS, Calibration, Service,
                           corrected_target, slip_scale)
from plant import RATIOS, REF_PERIOD_PS, START_DELAY_PS, Plant

ACTIVE, TARGET = 0, 1           # factor indices, N = 8 then N = 9
HOLD = 256                      # edges in lock before each event
LOCK_LIMIT = 6000
RAMP_STEP = 8                   # edges between condition steps of a drift
RAMP_SLEW = 0.5                 # drift of the exact code a cycle, in tracking alphas
DRIFT_LSB = 1.5                 # drift at N = 8 before the change
RAIL = 32                       # hop rail, whole LSB
PAST_RAIL_LSB = 1.0
STEP_LSB = 10.0                 # supply step at N = 9, as a move of the exact code
REF_RATE = 1e12 / REF_PERIOD_PS

# Open run: 16 to 8 after the supply and temperature moved with hops, on the
# fast set, whose whole band table drifts the two factors' bands apart the most.
# The sweep's steps stay within what gear 1 holds, so no hop comes in gear 0.
FAST = load(Path(__file__).resolve().parents[2] / "model" / "params" / "fast.toml")
SWEEP_LSB = 5.0
SWEEP_SETTLE = 64

FIELDS = ("I", "gear", "band")


# Comparison
def first_difference(rtl, model):
    """Index of the first row where the two records differ, and what differs there.

    Each record holds one (I, gear, band) row an edge. Returns None when they
    agree on every edge; records of unequal length or garbled rows raise.
    """
    rtl = _rows(rtl, "RTL")
    model = _rows(model, "model")
    if len(rtl) != len(model):
        raise ValueError(f"{len(rtl)} RTL edges against {len(model)} model edges")
    for index, (ours, theirs) in enumerate(zip(rtl, model)):
        if ours != theirs:
            return index, {name: (a, b) for name, a, b in zip(FIELDS, ours, theirs) if a != b}
    return None


def _rows(record, side):
    rows = []
    for index, row in enumerate(record):
        values = tuple(row)
        if len(values) != len(FIELDS) or not all(isinstance(value, (int, np.integer))
                                                  for value in values):
            raise ValueError(f"{side} row {index} is not (I, gear, band): {row!r}")
        rows.append(tuple(int(value) for value in values))
    if not rows:
        raise ValueError(f"no {side} edges")
    return rows


def controller_gains(ctrl, word):
    """The model's Gains from the controller's parameters and its GAINS word.

    Gear 0, the step-up's runs and its arming delay come from the parameters, the
    tracking gear from the word. Raises when the model cannot take a value.
    """
    gear0 = (int(ctrl.GEAR0_BETA.value) / LSB, int(ctrl.GEAR0_ALPHA.value) / LSB)
    run = int(ctrl.STEP_UP_RUN.value)
    delay = int(ctrl.ARM_DELAY.value)
    long_run = int(ctrl.STEP_UP_LONG.value)
    long_gear1 = int(ctrl.STEP_UP_LONG_GEAR1.value)
    # The model reads a long run of 0 as never, where the RTL would step up at once
    if run < 1 or delay < 0 or long_run < 1 or long_gear1 < 1:
        raise ValueError(f"step-up run {run}, arming delay {delay} and long runs {long_run} "
                         f"and {long_gear1} have no like in the model")
    gains = Gains(beta=(word & 0x7FF) / 256, alpha=(word >> 11 & 0x1FFF) / LSB, gear0=gear0,
                  step_up=run, arm_delay=delay, step_up_long=long_run,
                  step_up_long_gear1=long_gear1)
    gains.units()
    return gains


def first_mismatch(first, second):
    """Index of the first unequal element of two sequences, or None."""
    for index, (a, b) in enumerate(zip(first, second)):
        if a != b:
            return index
    return None


# Plant
class MirrorPlant(Plant):
    """The plant without detector noise, with drift applied on rising edges and every edge recorded."""

    def __init__(self, dut, params, **options):
        super().__init__(dut, params, detector_noise=False, **options)
        self.schedule = {}
        self.applied = {}
        self.states = {}
        self.decisions = {}

    def _ref_rise(self, t):
        # state after the previous edge, and the controls of this one
        # Nothing is recorded in reset, because the registers take it on an edge
        # and hold no value before the first one.
        dut = self.dut
        ctrl = dut.ctrl
        if not int(dut.rst_n.value):
            super()._ref_rise(t)
            return
        self.states[self.cycle] = (int(dut.integ.value), int(dut.gear.value), self.band,
                                   self.fine, self.dco_en, int(ctrl.modulator.residue.value),
                                   self.div_rst)
        edge = self.cycle + 1
        conditions = self.schedule.pop(edge, None)
        if conditions is not None:
            self.set_conditions(*conditions)
            self.applied[edge] = conditions
        to_rise = self.to_rise
        super()._ref_rise(t)
        self.decisions[edge] = (self.pending_early, self.phase_errors[-1], to_rise,
                                int(ctrl.filter_run.value), int(ctrl.filter_load.value))


async def start(dut, params=PARAMS):
    dut.rst_n.value = 0
    plant = MirrorPlant(dut, params)
    plant.task = cocotb.start_soon(plant.run())
    await plant.cycles(3)
    dut.rst_n.value = 1
    await plant.cycles(2)
    return plant


def ramp(plant, first, start, end, edges):
    """Conditions moving linearly from start to end over edges, from cycle first on."""
    for step in range(RAMP_STEP, edges + RAMP_STEP, RAMP_STEP):
        share = min(step, edges) / edges
        plant.schedule[first + min(step, edges) - RAMP_STEP] = tuple(
            a + share * (b - a) for a, b in zip(start, end))


def exact_fine(dco, factor, band, vdd, temp):
    fine = dco.fine_for(band, RATIOS[factor] * REF_RATE, vdd, temp)
    assert fine is not None, f"N = {RATIOS[factor]} is outside band {band}"
    return fine


def supply_for(dco, factor, band, fine, vdd, temp):
    """Supply that puts the factor's exact code in band at fine, by bisection."""
    low, high = vdd - 1e-3, vdd + 1e-3
    rising = exact_fine(dco, factor, band, high, temp) > exact_fine(dco, factor, band, low, temp)
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (exact_fine(dco, factor, band, middle, temp) > fine) == rising:
            high = middle
        else:
            low = middle
    vdd = 0.5 * (low + high)
    reached = exact_fine(dco, factor, band, vdd, temp)
    assert abs(reached - fine) < 0.01, f"no supply within 1 mV puts N = {RATIOS[factor]} " \
                                       f"at fine {fine:.2f} in band {band}"
    return vdd


def rail_conditions(dco, factor, vdd, temp, above=8.0, step=0.5):
    """Band, I (2^-16 LSB) and temperature at which the factor sits `above` LSB
    over the low hop rail, at the temperature nearest temp in 0 to 105 C.

    Whether a band holds a factor near its rail at the corner's own temperature
    depends on the band table, so the case moves its temperature instead. The
    8 LSB keep the factor change's pull-in clear of the rail.
    """
    target = RAIL + above
    grid = np.arange(0.0, 105.0 + step / 2, step)
    best = None
    for band in range(dco.band_count):
        codes = [dco.fine_for(band, RATIOS[factor] * REF_RATE, vdd, t) for t in grid]
        for low, high, code_low, code_high in zip(grid, grid[1:], codes, codes[1:]):
            if code_low is None or code_high is None or (code_low - target) * (code_high - target) > 0:
                continue
            for _ in range(40):
                middle = 0.5 * (low + high)
                code = dco.fine_for(band, RATIOS[factor] * REF_RATE, vdd, middle)
                if (code - target) * (code_low - target) > 0:
                    low, code_low = middle, code
                else:
                    high = middle
            found = 0.5 * (low + high)
            if best is None or abs(found - temp) < abs(best[2] - temp):
                best = (band, int(round(target * LSB)), found)
    assert best is not None, f"N = {RATIOS[factor]} comes near the rail in no band from 0 to 105 C"
    return best


async def settle(plant, limit=LOCK_LIMIT, hold=HOLD):
    """Waits for lock in the tracking gear, then hold edges more."""
    dut = plant.dut
    waited = await wait_for(plant, lambda: dut.locked.value == 1 and dut.gear.value == 3, limit)
    if waited is None:
        return None
    await plant.cycles(hold)
    return plant.cycle


# Model
def run_model(params, gains, calibration, start, conditions, changes, steps):
    """Service run from the release state: (I, gear, band) rows, fine codes, decisions, errors.

    start holds factor, band, I, gear, fine, residue, phase (DCO cycles since the
    divider's release), vdd and temp. conditions maps a step to the (vdd, temp)
    it starts with, and changes maps the step of a factor change's last filter
    update to the target factor.
    """
    dco = DCO(params)
    loop = Service(dco, np.array([start["factor"]]), start["band"], start["I"], start["gear"],
                   gains, Noise(), steps + 1, params.detector_offset_s, 0.0, start["vdd"],
                   start["temp"], calibration.offset)
    loop.fine[:] = start["fine"]
    loop.residue[:] = start["residue"]
    loop.phase[:] = start["phase"]
    loop.window_start = loop.edges + (loop.phase >= loop.modulus / 2)
    # The detector presents late while the divider is held, and the first update uses it
    loop.decision[:] = False
    loop.has_decision[:] = True

    rows = [(int(loop.integral[0]), int(loop.gear[0]), int(loop.band[0]))]
    fines = [int(loop.fine[0])]
    decisions = []
    errors = []

    # The plant starts the DCO START_DELAY_PS after a release edge, where the
    # model starts it on the edge, so a close after an open run is moved to match
    open_run = loop._open_run

    def delayed(running):
        running = open_run(running)
        lanes = loop.closed_now
        loop.phase[lanes] = -START_DELAY_PS * 1e-12 / loop.period(lanes)
        return running

    loop._open_run = delayed
    scales = slip_scale(calibration)
    for k in range(steps):
        if k in conditions:
            vdd, temp = conditions[k]
            loop.vdd = np.full(1, vdd)
            loop.temp = np.full(1, temp)
            loop.refresh(loop.everyone)
        errors.append(float(loop.step(hops=True)[0]) * 1e12)
        rows.append((int(loop.integral[0]), int(loop.gear[0]), int(loop.band[0])))
        fines.append(int(loop.fine[0]))
        decisions.append(int(loop.decision[0]))
        if k in changes:
            target = changes[k]
            band, integral, moves, gear = corrected_target(
                calibration, loop.factor, np.array([target]), loop.band, loop.integral)
            coarse = scales is not None and gear[0] == CLOSE_GEAR
            loop.request(np.array([0]), loop.k - 1, target, band[0], integral[0], gear[0],
                         CHANGE_LATENCY + int(moves[0]),
                         scale=scales[FACTORS[target]] if coarse else 0,
                         step=calibration.offset, runs=True)
    return rows, fines, decisions, errors, loop


async def stored_codes(plant):
    """The calibration memory as read back, every factor valid."""
    bands, integrals = [], []
    for index in range(7):
        await plant.write(CAL, cal_word(index, store=0))
        word = await plant.read(CAL)
        assert index == 6 or word >> 26 & 1, f"factor {RATIOS[index]} is not stored"
        bands.append(word & 0x7F)
        integrals.append((word >> 7 & 0xFFFF) << 8)
    return Calibration(np.array(bands[:6]), np.array(integrals[:6], dtype=np.int64),
                       integrals[6], np.zeros(6))


def released_at(plant, written):
    """The first edge after cycle `written` with the DCO and the counters running.

    The DCO also runs before that with the counters held, while the regulator's
    reference settles on its bypass.
    """
    return min(cycle for cycle in plant.states
               if cycle > written and plant.states[cycle][4] and not plant.states[cycle][6])


def rtl_edges(plant, release, last):
    """The recorded edges from the release to last, every one of them present."""
    cycles = range(release, last + 1)
    missing = [cycle for cycle in cycles
               if cycle not in plant.states or cycle not in plant.decisions]
    assert not missing, f"RTL record misses edges {missing[:5]}"
    return cycles


def against_model(plant, params, gains, calibration, stages, release, last, factor, nominal,
                  changes, name):
    """Runs the model from the RTL's own state at the release and compares every edge.

    stages are (cycle, name) pairs for the message, changes maps the cycle of a
    change's last filter update to its target factor. Returns the model's loop
    after the run.
    """
    states = plant.states
    cycles = rtl_edges(plant, release, last)
    rtl = [states[cycle][:3] for cycle in cycles]
    rtl_fines = [states[cycle][3] for cycle in cycles]
    rtl_decisions = [plant.decisions[cycle][0] for cycle in cycles[1:]]
    rtl_errors = [plant.decisions[cycle][1] for cycle in cycles[1:]]

    # The model from the RTL's own state at the release. The DCO starts
    # START_DELAY_PS after the release edge with the divider released, and its
    # codes reach it on the rising edge that sets them, so at the first update
    # (the next rising edge) it has run one period less that delay.
    t_start = REF_PERIOD_PS - START_DELAY_PS
    period = float(plant.dco.period(states[release][2], states[release][3], *nominal)) * 1e12
    phase = t_start / period
    plant_phase = RATIOS[factor] - plant.decisions[release + 1][2]
    assert abs(phase - plant_phase) < 1e-9, \
        f"start phase {phase:.12f} against the plant's {plant_phase:.12f} cycles"
    start_state = {"factor": factor, "band": states[release][2], "I": states[release][0],
                   "gear": states[release][1], "fine": states[release][3],
                   "residue": states[release][5], "phase": phase, "vdd": nominal[0],
                   "temp": nominal[1]}
    conditions = {cycle - release - 1: value for cycle, value in plant.applied.items()}
    steps = {cycle - release - 1: target for cycle, target in changes.items()}
    model, model_fines, model_decisions, model_errors, loop = run_model(
        params, gains, calibration, start_state, conditions, steps, len(rtl) - 1)

    names = [label for _, label in stages]
    marks = [cycle for cycle, _ in stages]
    for cycle, label in stages:
        cocotb.log.info(f"{label}: edge {cycle - release}")
    cocotb.log.info(f"{len(rtl)} edges compared")
    # both records, for a closer look at a difference
    np.savez(f"{name}_record.npz", rtl=np.array(rtl), model=np.array(model),
             rtl_fines=rtl_fines, model_fines=model_fines, rtl_decisions=rtl_decisions,
             model_decisions=model_decisions, rtl_errors=rtl_errors, model_errors=model_errors,
             release=release, stages=marks)
    found = first_difference(rtl, model)
    if found is not None:
        index, fields = found
        stage = names[max(i for i, mark in enumerate(marks) if mark <= release + index or i == 0)]
        what = ", ".join(f"{field} {a} in the RTL, {b} in the model"
                         for field, (a, b) in fields.items())
        fine = first_mismatch(rtl_fines, model_fines)
        decision = first_mismatch(rtl_decisions, model_decisions)
        if decision is None:
            decided = "decisions agree"
        else:
            decided = (f"decisions first differ at edge {decision + 1}, phase error "
                       f"{rtl_errors[decision]:.6f} ps in the RTL's plant and "
                       f"{model_errors[decision]:.6f} ps in the model")
        raise AssertionError(f"edge {index} after the release ({stage}): {what}; fine codes "
                             f"first differ at edge {fine}, {decided}")
    return loop


# Cases
@cocotb.test()
async def mirror_service(dut):
    """Lock, drift and a factor change, a hop at the rail and a supply step, RTL against model."""
    plant = await start(dut)
    dco = plant.dco
    # The target's band near the low rail, at a temperature that puts it there
    rail_band, rail_code, rail_temp = rail_conditions(dco, TARGET, PARAMS.vdd, PARAMS.temp)
    nominal = (PARAMS.vdd, rail_temp)
    plant.set_conditions(*nominal)

    # Stored codes, the target's in the band where it sits near the low rail
    await load_codes(plant, vdd=nominal[0], temp=nominal[1])
    await plant.write(CAL, cal_word(TARGET, rail_band, rail_code))
    calibration = await stored_codes(plant)
    bands = calibration.band
    gains = controller_gains(dut.ctrl, await plant.read(GAINS))
    ramp_edges = lambda lsb: int(np.ceil(lsb / (RAMP_SLEW * gains.alpha) / RAMP_STEP)) * RAMP_STEP

    # Lock at the active factor from its stored codes
    stages = []
    written = await plant.write(CTRL, ctrl_word(factor=ACTIVE, skip_cal=1))
    assert await settle(plant) is not None, f"no lock at N = {RATIOS[ACTIVE]}"

    # Drift of supply and temperature that both slow the DCO, then the change
    active_band = bands[ACTIVE]
    fine_now = exact_fine(dco, ACTIVE, active_band, *nominal)
    drifted_vdd = supply_for(dco, ACTIVE, active_band, fine_now + DRIFT_LSB / 2, *nominal)
    per_degree = exact_fine(dco, ACTIVE, active_band, nominal[0], nominal[1] + 1) - fine_now
    drifted = (drifted_vdd, nominal[1] + DRIFT_LSB / 2 / per_degree)
    edges = ramp_edges(DRIFT_LSB)
    stages.append((plant.cycle + 2, "drift"))
    ramp(plant, plant.cycle + 2, nominal, drifted, edges)
    await plant.cycles(edges + HOLD)
    change = await plant.write(CTRL, ctrl_word(factor=TARGET, skip_cal=1))
    stages.append((change + 1, f"change to N = {RATIOS[TARGET]}"))
    assert await settle(plant) is not None, f"no lock after the change to N = {RATIOS[TARGET]}"

    # Drift on until I runs past the low rail
    fine_now = exact_fine(dco, TARGET, rail_band, *drifted)
    railed = (supply_for(dco, TARGET, rail_band, RAIL - PAST_RAIL_LSB, *drifted), drifted[1])
    edges = ramp_edges(fine_now - RAIL + PAST_RAIL_LSB)
    stages.append((plant.cycle + 2, "drift to the rail"))
    ramp(plant, plant.cycle + 2, drifted, railed, edges)
    await plant.cycles(edges)
    assert await settle(plant) is not None, "no lock after the drift to the rail"

    # Supply step
    hop_band = plant.band
    fine_now = exact_fine(dco, TARGET, hop_band, *railed)
    stepped = (supply_for(dco, TARGET, hop_band, fine_now - STEP_LSB, *railed), railed[1])
    stages.append((plant.cycle + 2, "supply step"))
    plant.schedule[plant.cycle + 2] = stepped
    assert await settle(plant) is not None, "no lock after the supply step"
    last = plant.cycle - 1

    # Scenario reached: the change taken on the edge after the write, a hop, a step-up
    release = released_at(plant, written)
    stages.insert(0, (release, f"release at N = {RATIOS[ACTIVE]}"))
    cycles = rtl_edges(plant, release, last)
    states = plant.states
    run = {cycle: plant.decisions[cycle][3] for cycle in cycles}
    # The loop runs through the sequencer's arithmetic and stops at the request
    # register, CHANGE_LATENCY edges after the one that took the change, more
    # if the normalisation moved bands
    frozen = next(cycle for cycle in cycles if cycle > change and run.get(cycle) == 0)
    assert CHANGE_LATENCY <= frozen - (change + 1) < CHANGE_LATENCY + 8, \
        "the change was not taken on the edge after the write"
    hop_cycles = [cycle for cycle in cycles[1:] if stages[3][0] <= cycle < stages[4][0]
                  and states[cycle][2] != states[cycle - 1][2]]
    assert hop_cycles, "no band hop in the drift to the rail"
    step_ups = [cycle for cycle in cycles[1:] if cycle >= stages[4][0]
                and states[cycle][1] < states[cycle - 1][1] and not plant.decisions[cycle][4]]
    assert step_ups, "no step-up after the supply step"
    cocotb.log.info(f"hops at edges {[c - release for c in hop_cycles]}, step-ups at "
                    f"{[c - release for c in step_ups]}")

    against_model(plant, PARAMS, gains, calibration, stages, release, last, ACTIVE, nominal,
                  {change + 1: TARGET}, "mirror_service")


@cocotb.test()
async def mirror_open_run(dut):
    """16 to 8 after a sweep to 0.735 V and 105 C on the fast set, RTL against model."""
    active, target = FACTORS.index(16), FACTORS.index(8)
    plant = await start(dut, FAST)
    nominal = (FAST.vdd, FAST.temp)
    plant.set_conditions(*nominal)
    gains = controller_gains(dut.ctrl, await plant.read(GAINS))

    # Stored codes from the model's calibration at the corner's own point
    await store_calibration(plant)
    calibration = await stored_codes(plant)

    stages = []
    written = await plant.write(CTRL, ctrl_word(factor=active, skip_cal=1))
    assert await settle(plant) is not None, f"no lock at N = {RATIOS[active]}"

    # The far end of supply and temperature in steps that the loop follows with hops
    steps = sweep_steps(plant, active, nominal, FAR_END, SWEEP_LSB)
    stages.append((plant.cycle + 2, f"sweep to {FAR_END[0]} V and {FAR_END[1]:.0f} C"))
    for step in range(1, steps + 1):
        share = step / steps
        plant.schedule[plant.cycle + 2] = tuple(a + share * (b - a)
                                                for a, b in zip(nominal, FAR_END))
        await plant.cycles(SWEEP_SETTLE)
        assert await settle(plant, hold=0) is not None, \
            f"no lock after sweep step {step} of {steps}"
    await plant.cycles(HOLD)

    # The lock flag drops once the change is taken
    change = await plant.write(CTRL, ctrl_word(factor=target, skip_cal=1))
    stages.append((change + 1, f"change to N = {RATIOS[target]}"))
    await plant.cycles(4)
    assert dut.locked.value == 0, "still locked after the change"
    assert await settle(plant) is not None, f"no lock after the change to N = {RATIOS[target]}"
    last = plant.cycle - 1

    # Scenario reached: hops in the sweep, and an open run whose close held the DCO
    release = released_at(plant, written)
    stages.insert(0, (release, f"release at N = {RATIOS[active]}"))
    cycles = rtl_edges(plant, release, last)
    states = plant.states
    hops = [cycle for cycle in cycles[1:] if stages[1][0] <= cycle < stages[2][0]
            and states[cycle][2] != states[cycle - 1][2]]
    assert hops, "no band hop in the sweep"
    held = [cycle for cycle in cycles if cycle > change and not states[cycle][4]]
    assert held, "no close after the change, so no open run"

    loop = against_model(plant, FAST, gains, calibration, stages, release, last, active, nominal,
                         {change + 1: target}, "mirror_open_run")
    cocotb.log.info(f"{len(hops)} hops in {steps} sweep steps, open run of "
                    f"{int(loop.open_runs[0])} cycles, DCO held at edges "
                    f"{held[0] - release} to {held[-1] - release}, landed in band "
                    f"{int(loop.landed[0, 0])} at {loop.landed[0, 1] / LSB:.1f} LSB")

