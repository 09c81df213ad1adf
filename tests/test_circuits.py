"""Netlist rules of the leaf circuits, and the measurements of their block benches."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["dco", "prescaler23", "swallow_counter", "program_counter", "bbpd", "spine_driver",
          "dco_supply"]
WIRE = re.compile(r"\{\s*0\.15f\s*\*\s*wire\s*\*\s*cscale\s*\}")


def cards(path):
    """Logical lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and lines:
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    return lines


def subcircuit(name):
    body = cards(ROOT / "circuits" / f"{name}.sp")
    start = next(i for i, line in enumerate(body) if line.lower().startswith(f".subckt {name} "))
    end = next(i for i, line in enumerate(body) if line.lower().startswith(".ends") and i > start)
    ports = body[start].split()[2:]
    return ports, body[start + 1:end]


def nets_of(card):
    fields = card.split()
    kind = fields[0][0].upper()
    if kind == "N":
        return fields[1:5]
    if kind in "CR":
        return fields[1:3]
    if kind == "X":
        return [f for f in fields[1:-1] if "=" not in f]
    return []


@pytest.mark.parametrize("name", LEAVES)
def test_every_internal_net_has_its_wire_load(name):
    ports, body = subcircuit(name)
    nets = {net for card in body for net in nets_of(card)}
    internal = nets - set(ports) - {"0", "vdd", "vss"}
    loaded = {card.split()[1] for card in body
              if card[0].upper() == "C" and WIRE.search(card)}
    assert internal, f"{name} has no internal nets"
    missing = sorted(internal - loaded)
    assert not missing, f"{name}: internal nets without a wire load: {missing}"


@pytest.mark.parametrize("name", LEAVES)
def test_devices_are_kit_transistors(name):
    _, body = subcircuit(name)
    for card in body:
        if card[0].upper() == "N":
            model = card.split()[5]
            assert re.fullmatch(r"[np]mos_(rvt|lvt|slvt)", model), card


@pytest.mark.parametrize("name", LEAVES + ["pll_core"])
def test_no_multiplier_on_own_subcircuits(name):
    for card in cards(ROOT / "circuits" / f"{name}.sp"):
        if card[0].upper() == "X":
            assert not re.search(r"\bm\s*=", card, re.I), card


def junction_areas(nfin):
    area = nfin * 1.188e-15
    perimeter = (nfin * 54 + 88) * 1e-9
    return {"aseo": area, "adeo": area, "pseo": perimeter, "pdeo": perimeter}


@pytest.mark.parametrize("name", LEAVES + ["pll_core"])
def test_every_device_has_its_junction_areas(name):
    _, body = subcircuit(name)
    devices = [card for card in body if card[0].upper() == "N"]
    assert devices, f"{name} has no devices"
    for card in devices:
        values = dict(field.lower().split("=", 1) for field in card.split()[6:] if "=" in field)
        expected = junction_areas(int(values["nfin"]))
        for key, value in expected.items():
            assert key in values, f"{name}: {key} missing on {card}"
            assert float(values[key]) == pytest.approx(value, rel=1e-6, abs=0), f"{name}: {key} on {card}"


def test_ideal_capacitors_scale_with_cscale():
    for name in LEAVES + ["pll_core"]:
        for card in cards(ROOT / "circuits" / f"{name}.sp"):
            if card[0].upper() == "C":
                assert "cscale" in card, card


def test_missing_wire_load_is_seen(tmp_path, monkeypatch):
    text = (ROOT / "circuits" / "spine_driver.sp").read_text()
    cut = "\n".join(line for line in text.splitlines()
                    if not (line.startswith("C") and WIRE.search(line)))
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "spine_driver.sp").write_text(cut)
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    with pytest.raises(AssertionError):
        test_every_internal_net_has_its_wire_load("spine_driver")


def test_wrong_junction_area_is_seen(tmp_path, monkeypatch):
    text = (ROOT / "circuits" / "spine_driver.sp").read_text()
    planted = text.replace("aseo=4.752e-15", "aseo=4.752e-14", 1)
    assert planted != text
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "spine_driver.sp").write_text(planted)
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    with pytest.raises(AssertionError):
        test_every_device_has_its_junction_areas("spine_driver")


def test_missing_junction_area_is_seen(tmp_path, monkeypatch):
    text = (ROOT / "circuits" / "bbpd.sp").read_text()
    planted = text.replace(" pdeo=", " ", 1)
    assert planted != text
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "bbpd.sp").write_text(planted)
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    with pytest.raises(AssertionError):
        test_every_device_has_its_junction_areas("bbpd")


# block-bench measurements

sys.path.append(str(ROOT / "benches"))
import detector  # noqa: E402
import divider  # noqa: E402
from measure import MeasurementError  # noqa: E402


def divided_edges(p, s, t_release, period=150e-12, cycles=None, delay_clock=40e-12, delay_fb=30e-12,
                  periods=4):
    """Ring, prescaler and fb edges of an ideal divider that starts on the first ring edge after t_release."""
    n = 2 * p + s
    dco = np.arange(0, (periods + 2) * n + 20) * period
    first = int(np.searchsorted(dco, t_release, side="right"))
    lengths = cycles or ([3] * s + [2] * (p - s))
    ends, position = [], first - 1
    for _ in range(periods):
        for length in lengths:
            position += length
            ends.append(position)
    pclk = dco[ends] + delay_clock
    fb = pclk[len(lengths) - 1::len(lengths)] + delay_fb
    return dco, pclk, fb


@pytest.mark.parametrize("p, s", [(4, 0), (4, 1), (8, 0)])
def test_divider_counts_of_a_correct_divider(p, s):
    n = 2 * p + s
    dco, pclk, fb = divided_edges(p, s, t_release=1.0e-9 + 40e-12)
    release, periods = divider.factor_counts(dco, pclk, fb, 1.0e-9 + 40e-12, 1e-6, edges=4)
    assert periods == [n, n, n]
    assert n - 1 < release <= n
    assert divider.release_correct(release, n)


def test_divider_counts_catch_a_miscount_and_a_late_start():
    dco, pclk, fb = divided_edges(4, 0, 1.0e-9, cycles=[3, 2, 2, 2])
    release, periods = divider.factor_counts(dco, pclk, fb, 1.0e-9, 1e-6, edges=3)
    assert periods == [9, 9]
    assert not divider.release_correct(release, 8)

    # one ring edge too many before the first fb edge
    dco, pclk, fb = divided_edges(4, 0, 1.0e-9 + 150e-12)
    release, periods = divider.factor_counts(dco, pclk, fb, 1.0e-9 - 1e-12, 1e-6, edges=3)
    assert periods == [8, 8]
    assert release > 8.25 and not divider.release_correct(release, 8)


def test_divider_counts_refuse_missing_and_garbled_edges():
    dco, pclk, fb = divided_edges(4, 0, 1.0e-9)
    assert divider.factor_counts(dco, pclk, fb[:2], 1.0e-9, 1e-6, edges=3) is None
    assert divider.factor_counts(dco, pclk, fb, 1.0e-9, fb[2] - 1e-12, edges=3) is None
    with pytest.raises(MeasurementError):
        divider.launch_indices(dco, pclk + 10e-9, fb)
    with pytest.raises(MeasurementError):
        divider.launch_indices(dco + 10e-9, pclk, fb)


def test_detector_statistics_known_values_in_both_orders():
    values = [1.0, -3.0, 2.0, 0.0]
    for order in (values, values[::-1]):
        mean, three_sigma, worst = detector.offset_statistics(order)
        assert mean == pytest.approx(0.0)
        assert three_sigma == pytest.approx(3 * np.std(values, ddof=1))
        assert worst == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        detector.offset_statistics([1.0, 2.0])
    with pytest.raises(MeasurementError):
        detector.offset_statistics([1.0, float("nan"), 2.0])


def test_detector_mismatch_draws():
    cell = ["* x", ".subckt bbpd vdd vss ref fb early",
            "Na out in vss vss nmos_rvt l=20n nfin=2  $ two",
            "Nb out in vdd vdd pmos_rvt l=20n nfin=8", ".ends bbpd"]
    lines, shifts = detector.with_mismatch(cell, 2026)
    again, same = detector.with_mismatch(cell, 2026)
    _, other = detector.with_mismatch(cell, 2027)
    assert lines == again and np.array_equal(shifts, same) and not np.array_equal(shifts, other)
    assert all("delvtrand=" in line for line in lines if line.startswith("N"))
    assert lines[2].endswith("$ two")
    assert detector.sigma_volts(2) == pytest.approx(0.020)
    assert detector.sigma_volts(8) == pytest.approx(0.010)
    assert detector.with_mismatch(cell, None)[0] == cell
    with pytest.raises(MeasurementError):
        detector.with_mismatch(["Nc out in vss vss nmos_rvt l=20n"], 1)


def test_detector_cell_must_be_there(tmp_path):
    (tmp_path / "cells.sp").write_text(".subckt dco vdd vss\n.ends dco\n")
    with pytest.raises(MeasurementError):
        detector.detector_cell(tmp_path / "cells.sp")
    (tmp_path / "cells.sp").write_text(".subckt bbpd vdd vss ref fb early\nNa a b c d nmos_rvt nfin=1\n")
    with pytest.raises(MeasurementError):
        detector.detector_cell(tmp_path / "cells.sp")


class FakeDetector(detector.Detector):
    """Calls fb early below a source delay, with the pins 16 ps behind the source."""

    def __init__(self, flip_at, sign=1):
        self.flip_at, self.sign, self.runs = flip_at, sign, 0

    def decide(self, delay):
        self.runs += 1
        return self.sign * (delay - self.flip_at) < 0, delay + 16e-12


def test_detector_bisection_finds_a_known_flip():
    for flip_at in (-3.3e-12, 2.7e-12):
        fake = FakeDetector(flip_at)
        pin, source = fake.bracketed_flip(0.0, 10e-12, 7)
        assert source == pytest.approx(flip_at, abs=0.16e-12)
        assert pin == pytest.approx(flip_at + 16e-12, abs=0.16e-12)


def test_detector_bisection_refuses_a_swapped_sign():
    with pytest.raises(MeasurementError):
        FakeDetector(1e-12, sign=-1).bracketed_flip(0.0, 10e-12, 7)
