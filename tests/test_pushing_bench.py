import re
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure.edges import crossings
from strict import approx

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))
import pushing  # noqa: E402

NS = 1e-9
PS = 1e-12


class FakeCorner:
    header = Path("header.sp")
    netlist = Path("cells.sp")
    vdd = 0.7
    band_bits = 7


def supply_value(expression, time):
    """Evaluate a B source's expression at one time."""
    text = expression.replace("time", repr(float(time)))
    return eval(text, {"min": min, "max": max, "sin": np.sin})


# code search

def linear_periods(first, slope, calls):
    def period_at(code):
        calls.append(code)
        return first + slope * code
    return period_at


def test_bracket_search_straddles_the_target():
    calls = []
    period_at = linear_periods(1 / 5.8e9, 6.3e-13, calls)
    low, high = pushing.bracket_search(0, 127, period_at)
    goal = 1 / pushing.TARGET
    assert high == low + 1
    assert period_at(low) < goal <= period_at(high)
    assert len(set(calls)) <= 6


def test_bracket_search_on_a_falling_period():
    calls = []
    period_at = linear_periods(1 / 3.8e9, -8.0e-14, calls)
    low, high = pushing.bracket_search(0, 255, period_at)
    goal = 1 / pushing.TARGET
    assert high == low + 1
    assert period_at(low) > goal >= period_at(high)


def test_bracket_search_bisects_a_bent_curve():
    calls = []

    def period_at(code):
        calls.append(code)
        return 1 / 6e9 + 1e-9 * (code / 127) ** 6

    low, high = pushing.bracket_search(0, 127, period_at)
    assert period_at(low) < 1 / pushing.TARGET <= period_at(high)
    assert len(set(calls)) <= 12


def test_bracket_search_needs_both_sides():
    with pytest.raises(MeasurementError, match="not either side"):
        pushing.bracket_search(0, 127, lambda code: 1 / 5e9 + 1e-13 * code)


# edges

def test_rising_edges_beat_a_straight_line():
    frequency = 3.9e9
    time = np.arange(0, 20 * NS, 1 / frequency / 50)
    values = 0.25 + 0.22 * np.tanh(3 * np.sin(2 * np.pi * frequency * time + 0.3))
    exact = (np.arange(1, 79) - 0.3 / (2 * np.pi)) / frequency
    edges = pushing.rising_edges(time, values, 0.25)
    rough = crossings(time, values, 0.25, "rise")
    assert edges.size == rough.size == exact.size
    assert np.max(np.abs(edges - exact)) < 0.25 * np.max(np.abs(rough - exact))
    assert np.max(np.abs(edges - exact)) < 5e-3 * PS


def test_ring_cycles_give_mid_times_and_frequencies():
    frequency = 4.1e9
    time = np.arange(0, 5 * NS, 1 / frequency / 50)
    data = {"time": time, "v(outp)": 0.25 + 0.2 * np.sin(2 * np.pi * frequency * time)}
    times, frequencies = pushing.ring_cycles(data, 0.25)
    assert frequencies == approx(np.full(frequencies.size, frequency), rel=1e-5)
    assert np.diff(times) == approx(np.full(times.size - 1, 1 / frequency), rel=1e-5)


# supply and tones

def test_tones_are_gated_at_zero_crossings_and_keep_apart():
    for fine in pushing.TONES:
        plan, end = pushing.tone_plan(fine)
        assert plan[0][1] == approx(pushing.T_STEP + pushing.T_AFTER)
        assert end == approx(plan[-1][3])
        expression = pushing.supply_expression(0.7, plan)
        for (tone, onset, start, stop), following in zip(plan, plan[1:] + [None]):
            assert start - onset == approx(pushing.TONE_LEAD)
            assert ((stop - start) * tone) == approx(round((stop - start) * tone))
            if following is not None:
                assert following[1] >= stop
                gated = following[1]
                assert supply_value(expression, gated - 1e-15) == approx(
                    0.7 + pushing.STEP_VOLTS, abs=1e-5)


def test_supply_steps_once_by_its_size():
    expression = pushing.supply_expression(0.7, [])
    assert supply_value(expression, pushing.T_STEP - 1 * PS) == approx(0.7)
    middle = supply_value(expression, pushing.T_STEP + pushing.STEP_EDGE / 2)
    assert middle == approx(0.7 + pushing.STEP_VOLTS / 2)
    assert supply_value(expression, 1e-6) == approx(0.7 + pushing.STEP_VOLTS)


# decks

def test_step_points_hold_each_level():
    points = pushing.step_points(1 * NS, [(2 * NS, 0.5), (1 * NS, 0.505), (1 * NS, 0.505)])
    assert points[0] == (1 * NS, 0.5)
    assert points[1] == (3 * NS, 0.5)
    assert points[2] == (3 * NS + pushing.STEP_EDGE, 0.505)
    assert points[-1][0] == approx(5 * NS)


def test_code_lines_drive_from_the_pin():
    lines = pushing.code_lines(FakeCorner(), band=13, fine=170)
    band = {int(m.group(1)): m.group(2) for line in lines
            if (m := re.match(r"Rband(\d) (\w+) band\1 ", line))}
    fine = {int(m.group(1)): m.group(2) for line in lines
            if (m := re.match(r"Rfine(\d) (\w+) fine\1 ", line))}
    assert sum(1 << bit for bit, source in band.items() if source == "vdd") == 13
    assert sum(1 << bit for bit, source in fine.items() if source == "vdd") == 170
    assert set(band.values()) | set(fine.values()) == {"vdd", "0"}


def test_regulated_deck_starts_from_the_snapshot():
    snapshot = {"xdco.a1": 0.1, "outp": 0.4, "vdd": 0.7, "rail": 0.53, "pace": 0.0,
                "en_src": 0.7}
    text = pushing.regulated_deck(FakeCorner(), "run", 13, 0, snapshot,
                                  pushing.rail.ic_lines({"ref": 0.532}, "supply"),
                                  0.5311, 20 * NS, 5 * PS)
    assert ".ic v(xdco.a1)=0.1" in text
    assert ".ic v(outp)=0.4" in text
    assert ".ic v(xsupply.ref)=0.532" in text
    assert ".ic v(rail)=0.5311" in text
    for node in ("vdd", "pace", "en_src"):
        assert f".ic v({node})=" not in text
    assert "Xsupply vdd 0 0 rail dco_supply" in text
    assert "Xdco rail 0 en " in text
    assert re.search(r"^\.tran .*uic", text, re.M) is None


def test_snapshot_leaves_out_currents_and_device_nodes():
    data = {"time": np.array([0.0, 1.0]), "v(xdco.a1)": np.array([0.0, 0.2]),
            "i(vrail)": np.array([0.0, -1e-3]), "xdco.nm1an#body": np.array([0.0, 0.1])}
    assert pushing.snapshot_nodes(data) == {"xdco.a1": 0.2}
    with pytest.raises(MeasurementError):
        pushing.snapshot_nodes({"time": np.array([0.0, 1.0]), "v(outp)": np.array([0.0, 1.0])})


def test_loads_are_the_dco_bench_loads_on_vdd():
    lines = pushing.dco_lines(FakeCorner(), "rail")
    assert lines[0].startswith("Xdco rail 0 en band6 ")
    assert not any(re.search(r"\bvload\b", line) for line in lines)
    devices = [line for line in lines if line.startswith("N")]
    assert devices and all(" vdd vdd " in line or " 0 0 " in line for line in devices)
