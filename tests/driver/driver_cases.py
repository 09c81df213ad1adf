"""Driver cases: the C driver through ctypes, its bus reaching the RTL in closed loop around the model."""

import ctypes
import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.task import bridge, resume

from model.params import load
from plant import RATIOS, Plant
from policy import read_trace, run_policy

STATUS = 0x04
LOCK_WINDOW_PS = 10.0

# Cycles held at a factor after the driver reports lock, all of them judged by phase
HOLD_CYCLES = 128

# Reference cycles from one policy tick to the next, and the window judged after a relock
TICK_CYCLES = 16
RELOCK_WINDOW = 64

# Result codes of the driver
OK, UNREACHABLE = 0, 2

CORNERS = os.environ.get("DRIVER_CORNERS", "typical,slow,fast").split(",")
PARAMS = {corner: load(Path(os.environ["DRIVER_PARAMS_DIR"]) / f"{corner}.toml") for corner in CORNERS}
FIGURES = Path(os.environ["DRIVER_FIGURES"])
TRACE = os.environ["DRIVER_TRACE"]

# Driver structures
READ = ctypes.CFUNCTYPE(ctypes.c_uint32, ctypes.c_void_p, ctypes.c_uint32)
WRITE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)
WAIT = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)


class Bus(ctypes.Structure):
    _fields_ = [("read32", READ), ("write32", WRITE), ("wait_cycles", WAIT),
                ("context", ctypes.c_void_p)]


class Limits(ctypes.Structure):
    _fields_ = [("poll_cycles", ctypes.c_uint32), ("cal_polls", ctypes.c_uint32),
                ("lock_polls", ctypes.c_uint32)]


class Pll(ctypes.Structure):
    _fields_ = [("bus", Bus), ("limits", Limits), ("ctrl", ctypes.c_uint32),
                ("status", ctypes.c_uint32), ("polls", ctypes.c_uint32), ("factor", ctypes.c_uint)]


class Policy(ctypes.Structure):
    _fields_ = [("target_khz", ctypes.c_uint32), ("occupancy", ctypes.c_uint32),
                ("factor", ctypes.c_uint), ("started", ctypes.c_int)]


LIBRARY = ctypes.CDLL(os.environ["DRIVER_LIBRARY"])
LIBRARY.pll_result_name.restype = ctypes.c_char_p
LIBRARY.pll_init.argtypes = [ctypes.POINTER(Pll), ctypes.POINTER(Bus), ctypes.POINTER(Limits)]
LIBRARY.pll_bring_up.argtypes = [ctypes.POINTER(Pll), ctypes.c_uint]
LIBRARY.pll_select_factor.argtypes = [ctypes.POINTER(Pll), ctypes.c_uint]
LIBRARY.pll_policy_init.argtypes = [ctypes.POINTER(Policy), ctypes.c_uint]
LIBRARY.pll_tick.argtypes = [ctypes.POINTER(Pll), ctypes.POINTER(Policy), ctypes.c_uint32,
                             ctypes.POINTER(ctypes.c_uint)]


def result_name(result):
    return LIBRARY.pll_result_name(result).decode()


class Driver:
    """The driver on a plant's bus. Each call runs in a thread, and its bus
    callbacks wait on the plant's own bus coroutines."""

    def __init__(self, plant):
        self.plant = plant
        self.faults = []
        read = resume(plant.read)
        write = resume(plant.write)
        wait = resume(plant.cycles)

        # ctypes drops an exception raised in a callback, so it is kept here
        def read32(context, offset):
            try:
                return read(offset)
            except BaseException as error:
                self.faults.append(f"read {offset:#x}: {error!r}")
                return 0

        def write32(context, offset, value):
            try:
                write(offset, value)
            except BaseException as error:
                self.faults.append(f"write {offset:#x}: {error!r}")

        def wait_cycles(context, cycles):
            try:
                wait(cycles)
            except BaseException as error:
                self.faults.append(f"wait {cycles}: {error!r}")

        self.callbacks = (READ(read32), WRITE(write32), WAIT(wait_cycles))
        self.bus = Bus(*self.callbacks, None)
        self.pll = Pll()
        result = LIBRARY.pll_init(ctypes.byref(self.pll), ctypes.byref(self.bus), None)
        assert result == OK, f"pll_init: {result_name(result)}"

    async def call(self, function, *args):
        def blocking():
            return function(*args)

        result = await bridge(blocking)()
        assert not self.faults, "; ".join(self.faults)
        return result

    async def bring_up(self, n):
        return await self.call(LIBRARY.pll_bring_up, ctypes.byref(self.pll), n)

    async def select(self, n):
        return await self.call(LIBRARY.pll_select_factor, ctypes.byref(self.pll), n)

    async def tick(self, policy, occupancy):
        requested = ctypes.c_uint(0)
        result = await self.call(LIBRARY.pll_tick, ctypes.byref(self.pll), ctypes.byref(policy),
                                 occupancy, ctypes.byref(requested))
        return result, requested.value


def record(key, value):
    figures = json.loads(FIGURES.read_text()) if FIGURES.is_file() else {}
    figures[key] = value
    FIGURES.write_text(json.dumps(figures, indent=1))


async def start(dut, params, seed, scale=1.0):
    dut.rst_n.value = 0
    plant = Plant(dut, params, seed=seed, scale=scale)
    plant.task = cocotb.start_soon(plant.run())
    await plant.cycles(3)
    dut.rst_n.value = 1
    await plant.cycles(2)
    return plant


def within_window(errors):
    errors = np.asarray(errors, dtype=float)
    return errors.size > 0 and bool(np.all(np.abs(errors) <= LOCK_WINDOW_PS))


async def judge_lock(plant, n, cycles):
    """Faults of a loop that the driver reported locked at N, over the next cycles."""
    await plant.cycles(cycles)
    faults = []
    errors = plant.phase_errors[-cycles:]
    worst = float(np.max(np.abs(np.asarray(errors, dtype=float))))
    cocotb.log.info(f"N = {n}: worst phase error {worst:.1f} ps over {cycles} cycles")
    if not within_window(errors):
        faults.append(f"N = {n}: phase error up to {worst:.1f} ps in the last {cycles} cycles")
    if 2 * plant.p + plant.s != n:
        faults.append(f"N = {n}: the divider runs at {2 * plant.p + plant.s}")
    status = await plant.read(STATUS)
    if not status & 1 or status >> 1 & 1 or RATIOS[status >> 11 & 7] != n:
        faults.append(f"N = {n}: STATUS {status:#010x} after the hold")
    return faults


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def factors_locked(dut, corner):
    """From reset to lock at N = 16, then each factor in turn, judged by the plant's phase."""
    plant = await start(dut, PARAMS[corner], seed=51)
    driver = Driver(plant)
    locked = []
    record(f"locked_{corner}", locked)

    result = await driver.bring_up(16)
    cocotb.log.info(f"bring-up at N = 16: {result_name(result)} after {plant.cycle} cycles")
    assert result == OK, f"bring-up: {result_name(result)}"

    faults = []
    for n in RATIOS:
        begin = plant.cycle
        result = await driver.select(n)
        if result != OK:
            faults.append(f"N = {n}: {result_name(result)}")
            continue
        cocotb.log.info(f"N = {n}: locked {plant.cycle - begin} cycles after the request")
        found = await judge_lock(plant, n, HOLD_CYCLES)
        faults += found
        if not found:
            locked.append(n)
            record(f"locked_{corner}", locked)
    assert not faults, "; ".join(faults)


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def saturation_reported(dut, corner):
    """Bands cut below 4.0 GHz: bring-up at N = 16 reports the unreachable factor from cal_error."""
    reference = Plant(dut, PARAMS[corner])
    scale = 3.9e9 / reference.dco.frequency(0, 255)
    plant = await start(dut, PARAMS[corner], seed=52, scale=scale)
    driver = Driver(plant)
    record(f"saturation_{corner}", 0)

    result = await driver.bring_up(16)
    status = driver.pll.status
    errors = status >> 4 & 0x3F
    cocotb.log.info(f"bring-up at N = 16: {result_name(result)}, cal_error mask {errors:06b}")
    assert result == UNREACHABLE, f"bring-up at N = 16 gave {result_name(result)}"
    assert errors == 0b100000, f"cal_error mask {errors:06b}, expected N = 16 alone"
    record(f"saturation_{corner}", 1)

    # The reachable factors still come up
    result = await driver.select(14)
    assert result == OK, f"N = 14 after the failed bring-up: {result_name(result)}"
    faults = await judge_lock(plant, 14, HOLD_CYCLES)
    assert not faults, "; ".join(faults)


@cocotb.test()
async def policy_trace(dut):
    """The occupancy trace through the driver's tick in closed loop, against the rule in Python."""
    corner = CORNERS[0]
    occupancies = read_trace(TRACE)
    expected = run_policy(8, occupancies)
    plant = await start(dut, PARAMS[corner], seed=53)
    driver = Driver(plant)
    record("policy_requests", [])

    result = await driver.bring_up(8)
    assert result == OK, f"bring-up at N = 8: {result_name(result)}"
    policy = Policy()
    LIBRARY.pll_policy_init(ctypes.byref(policy), 8)

    faults = []
    requests = []
    for tick, (occupancy, (target, request)) in enumerate(zip(occupancies, expected)):
        result, requested = await driver.tick(policy, occupancy)
        if requested:
            requests.append([tick, requested])
            record("policy_requests", requests)
        if policy.target_khz != target or requested != request:
            faults.append(f"tick {tick}: target {policy.target_khz} kHz and request {requested}, "
                          f"expected {target} kHz and {request}")
        if result != OK:
            faults.append(f"tick {tick}: N = {requested}: {result_name(result)}")
        elif requested:
            faults += await judge_lock(plant, requested, RELOCK_WINDOW)
        await plant.cycles(TICK_CYCLES)
    cocotb.log.info(f"requests {requests}")
    assert not faults, "; ".join(faults[:6])
