"""Figures reading of the driver bench."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def bench():
    spec = importlib.util.spec_from_file_location("driver_bench", ROOT / "benches" / "driver.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_factors_locked_at_every_corner():
    module = bench()
    figures = CASES / "driver_figures_mixed.json"
    assert module.read_figures(figures, ["typical", "slow", "fast"]) == (5, 2, 3)
    assert module.read_figures(figures, ["fast", "typical"]) == (6, 2, 3)
    assert module.read_figures(figures, ["slow", "typical"]) == (5, 1, 3)


def test_missing_figures_fail():
    module = bench()
    with pytest.raises(module.BenchError):
        module.read_figures(CASES / "no_such_figures.json", ["typical"])


def test_garbled_figures_fail(tmp_path):
    module = bench()
    path = tmp_path / "figures.json"
    path.write_text((CASES / "driver_figures_mixed.json").read_text()[:-20])
    with pytest.raises(module.BenchError):
        module.read_figures(path, ["typical"])


@pytest.mark.parametrize("change", [
    {"locked_slow": None},
    {"locked_slow": [8, 11]},
    {"saturation_fast": 2},
    {"saturation_fast": None},
    {"policy_requests": None},
])
def test_incomplete_figures_fail(tmp_path, change):
    module = bench()
    figures = json.loads((CASES / "driver_figures_mixed.json").read_text())
    for key, value in change.items():
        if value is None:
            del figures[key]
        else:
            figures[key] = value
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(figures))
    with pytest.raises(module.BenchError):
        module.read_figures(path, ["typical", "slow", "fast"])
