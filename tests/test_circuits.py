"""Netlist rules of the leaf circuits: wire loads, device names, no m= on our own subcircuits."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["dco", "prescaler23", "swallow_counter", "program_counter", "bbpd", "spine_driver"]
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
