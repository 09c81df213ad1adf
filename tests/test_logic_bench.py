"""Results reading of the logic bench."""

import importlib.util
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LOGIC = ROOT / "tests" / "logic"


def bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_failure_and_skip_counted():
    module = bench()
    cases, failed, names = module.read_results(CASES / "logic_results_mixed.xml")
    assert (cases, failed, names) == (2, 1, ["stranded_two_percent"])


def test_missing_results_fail():
    module = bench()
    with pytest.raises(module.BenchError):
        module.read_results(CASES / "no_such_results.xml")


def test_truncated_results_fail():
    module = bench()
    with pytest.raises(module.BenchError):
        module.read_results(CASES / "logic_results_truncated.xml")


def test_uncounted_failure_fails(tmp_path):
    # A failed case that the suite's own count leaves out is not taken on trust
    module = bench()
    text = (CASES / "logic_results_mixed.xml").read_text().replace('failures="1"', 'failures="0"')
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(module.BenchError):
        module.read_results(path)


# Helpers of the cases
def logic_cases():
    os.environ.setdefault("LOGIC_PARAMS", str(ROOT / "model" / "params" / "typical.toml"))
    for path in (str(LOGIC), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    import logic_cases
    return logic_cases


def test_held_spans():
    cases = logic_cases()
    assert cases.held_spans([1, 1, 0, 0, 1, 0, 1]) == [(2, 3), (5, 5)]
    assert cases.held_spans([0, 1, 1, 0]) == [(0, 0), (3, 3)]
    assert cases.held_spans([1, 1, 1]) == []

