import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from strict import approx

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

PS = 1e-12
NS = 1e-9


# third reversal

def test_third_reversal_known_answer():
    decisions = [1, 1, 0, 0, 1, 1, 0, 0, 0]
    assert loop.third_reversal(decisions, 0) == 6
    assert loop.third_reversal([1 - d for d in decisions], 0) == 6


def test_third_reversal_counts_from_begin():
    decisions = [1, 0, 1, 0, 0, 1, 1, 0, 1]
    assert loop.third_reversal(decisions, 0) == 3
    assert loop.third_reversal(decisions, 3) == 8
    assert loop.third_reversal(decisions, 6) is None


# the run's own period curve

def synthetic_run(codes, lsb=0.05 * PS, at_100=250 * PS):
    """Reference edges, DCO edges and fine lines of a run holding codes[k] in cycle k."""
    ref = 10 * NS + 4 * NS * np.arange(len(codes) + 1)
    dco = []
    for start, code in zip(ref[:-1], codes):
        period = at_100 - lsb * (code - 100)
        dco.extend(start + 0.01 * NS + period * np.arange(16))
    time, held = [0.0], [codes[0]]
    for start, before, code in zip(ref, [codes[0]] + list(codes), codes):
        time += [start + 0.05 * NS, start + 0.051 * NS]
        held += [before, code]
    time.append(ref[-1] + NS)
    held.append(codes[-1])
    time, held = np.array(time), np.array(held)
    data = {"time": time}
    for bit in range(8):
        data[f"v(fine{bit})"] = 0.7 * ((held.astype(int) >> bit) & 1)
    return data, ref, np.array(dco)


def test_period_curve_known_answer():
    codes = [99, 100, 101, 100, 102, 99, 101, 100]
    data, ref, dco = synthetic_run(codes)
    curve, lsb = loop.run_period_curve(data, ref, dco, 0, 0.7)
    assert lsb == approx(0.05 * PS, rel=1e-3)
    assert curve(100) == approx(250 * PS, rel=1e-6)
    assert curve(102) == approx(249.9 * PS, rel=1e-6)


def test_period_curve_of_one_code_fails():
    data, ref, dco = synthetic_run([100] * 6)
    with pytest.raises(MeasurementError, match="one fine code"):
        loop.run_period_curve(data, ref, dco, 0, 0.7)


def test_period_rising_with_code_fails():
    data, ref, dco = synthetic_run([99, 100, 101, 100], lsb=-0.05 * PS)
    with pytest.raises(MeasurementError, match="rises"):
        loop.run_period_curve(data, ref, dco, 0, 0.7)


def test_period_curve_with_missing_edges_fails():
    data, ref, dco = synthetic_run([99, 100, 101, 100])
    with pytest.raises(MeasurementError, match="DCO edges"):
        loop.run_period_curve(data, ref, dco[dco < ref[2]], 0, 0.7)


# reference and bus

def test_setup_edges_then_reference_period():
    edges = loop.reference_edges(10, step=1 * NS)
    setup = np.diff(edges[:loop.RELEASE_EDGE])
    assert setup == approx(np.full(loop.RELEASE_EDGE - 1, loop.SETUP_PERIOD))
    assert edges[loop.RELEASE_EDGE] - edges[loop.RELEASE_EDGE - 1] == approx(loop.T_REF)
    stretched = np.diff(edges[loop.RELEASE_EDGE:loop.FIRST_DECISION_EDGE + 1])
    assert stretched == approx(np.full(loop.STRETCHED, loop.T_REF + 0.5 * NS))
    assert edges[-1] - edges[-2] == approx(loop.T_REF)


def test_reference_source_is_monotonic_and_half_high():
    edges = loop.reference_edges(9)
    line = loop.reference_source(edges)[0]
    values = line.split("pwl(")[1].rstrip(")").split()
    times = np.array([float(t) for t in values[0::2]])
    assert np.all(np.diff(times) > 0)
    falls = times[4::4]
    assert falls[0] - edges[0] == approx(loop.SETUP_PERIOD / 2 + 10 * PS)


def test_bus_words_come_in_order_before_their_edges(tmp_path):
    path, _ = loop.bus_program(tmp_path, [(0x8, 1), (0xC, 2), (0x0, 3)])
    times = [float(line.split()[0]) for line in path.read_text().splitlines()]
    assert np.all(np.diff(times) > 0)
    assert times[1] == approx(loop.T_RESET)
    edges = loop.reference_edges(5)
    assert times[2:5] == approx(edges[1:4] - loop.SETUP_PERIOD / 2)


def test_too_many_writes_fail(tmp_path):
    with pytest.raises(MeasurementError, match="before the release"):
        loop.bus_program(tmp_path, [(0x8, 1)] * 4)


# plan of the run on transistors

def test_plan_steps_past_the_limit_cycle():
    lsb, code, offset = 0.0457 * PS, 87.85, 1.5 * PS
    codes = np.arange(0, 256, 8.0)
    preset = loop.Preset(13, code, lsb, codes, 250 * PS - (codes - code) * lsb,
                         np.array([1 * NS, 5 * NS]))
    step, cycle, length, cycles = loop.plan_transistor_run(preset, offset)
    assert cycle > 0
    assert step >= loop.STEP_MIN
    assert step >= loop.STEP_LIMIT_CYCLES * cycle / 2 * (1 - 1e-9)

    # the nominal model run reverses three times in tracking before the measured cycles
    pull = length - loop.STRETCHED
    errors = loop.model_response(preset.period_of_code, offset, preset, loop.PULL_GEAR, pull,
                                 offset + step, cycles, decision=False)
    third = loop.third_reversal((errors < offset).astype(int), pull)
    assert third is not None
    assert third + 2 + loop.MEASURED_MIN <= cycles


# reversal counter in the deck

def test_stop_comes_ten_edges_after_the_third_tracking_reversal(tmp_path):
    # decisions in force at edges 1 ns + 4 ns k, tracking after edge 5: the bench
    # counts reversals at edges 7, 9 and 12, so the flag rises on edge 23
    in_force = [0] * 7 + [1, 1, 0, 0, 0] + [1] * 18
    rows = [f"0 {in_force[0]}s 0s 0s"]
    for k in range(len(in_force) - 1):
        tracking = int(k >= 5)
        rows.append(f"{1e-9 + 4e-9 * k + 50e-12:.6e} {in_force[k + 1]}s {tracking}s {tracking}s")
    (tmp_path / "source.txt").write_text("\n".join(rows) + "\n")
    lines = ["Reversal counter", "Vref ref 0 pulse(0 1 1n 10p 10p 2n 4n)",
             ".model adc adc_bridge in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p",
             "Aref [ref] [d_ref] adc", '.model source d_source input_file="source.txt"',
             "Asource [d_early d_gear0 d_gear1] source", *loop.reversal_stop(10),
             ".tran 1p 150n 0 20p", ".control", "stop when v(stop_flag) > 0.5", "run",
             "let stopped = time[length(time) - 1]", "print stopped", "echo SIM_END",
             ".endc", ".end"]
    deck = tmp_path / "counter.sp"
    deck.write_text("\n".join(lines) + "\n")
    text = loop.spicerun.run(deck, tmp_path)
    stopped = float(text.split("stopped =")[1].split()[0])
    assert stopped == approx(1e-9 + 4e-9 * 23, abs=20e-12)


# d_cosim node lists

def test_cosim_nodes_match_the_wrapper():
    text = (Path(__file__).resolve().parent.parent / "rtl" / "pll_ctrl_cosim.sv").read_text()
    din, dout = loop.cosim_nodes()
    assert f"input  logic [{len(din) - 1}:0] din" in text
    assert f"output logic [{len(dout) - 1}:0] dout" in text
    assert dout[21:23] == ["d_dco_en", "d_div_rst"]
    assert dout[53:] == ["d_decision", "d_rail_bypass"]
    assert len(set(din)) == len(din) and len(set(dout)) == len(dout)


# the core on its regulated rail

SUPPLY = (0.532, {"gate": 0.517, "ref": 0.532, "ref_raw": 0.532, "tail": 0.337})


def test_core_pins_follow_the_subcircuit():
    text = (Path(__file__).resolve().parent.parent / "circuits" / "pll_core.sp").read_text()
    header = text.split(".subckt pll_core", 1)[1].split("\n*", 1)[0]
    ports = " ".join(line.lstrip("+") for line in header.splitlines()).split()
    instance = loop.core_lines(SUPPLY)[0].split()
    assert instance[-1] == "pll_core"
    nodes = instance[1:-1]
    assert len(nodes) == len(ports)
    assert nodes[ports.index("bypass")] == "bypass"
    assert nodes[ports.index("vdd")] == "vdd"


def test_regulator_starts_settled_inside_the_core():
    lines = loop.core_lines(SUPPLY)[1:]
    assert ".ic v(xcore.rail)=0.532" in lines
    assert ".ic v(xcore.xsupply.gate)=0.517" in lines
    assert all(line.startswith(".ic v(xcore.") for line in lines)
    assert len(lines) == 1 + len(SUPPLY[1])


def test_logic_drives_the_bypass(tmp_path):
    codes = np.arange(0, 256, 8.0)
    preset = loop.Preset(13, 87.85, 0.0457 * PS, codes, 250 * PS - (codes - 87.85) * 0.0457 * PS,
                         np.array([1 * NS, 5 * NS]))
    edges = loop.reference_edges(12)
    deck = tmp_path / "closed.sp"
    loop.closed_loop_deck(deck, "header.sp", "cells.sp", preset, edges, edges[-1],
                          loop.core_lines(SUPPLY), [])
    text = deck.read_text()
    assert "Abypass [d_rail_bypass] [bypass_drv] to_analog" in text
    assert "Rbypass bypass_drv bypass" in text


def test_release_run_releases_on_the_closed_runs_release_edge():
    assert loop.T_RELEASE == approx(loop.reference_edges(loop.RELEASE_EDGE + 1)[loop.RELEASE_EDGE])
