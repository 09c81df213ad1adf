"""Results reading of the logic bench."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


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
