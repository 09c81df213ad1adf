"""The model's service loop against the RTL in Icarus, edge by edge."""

import importlib.util
import os
import re
import sys
from pathlib import Path
from xml.etree import ElementTree

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "tests" / "logic"
PARAMS = ROOT / "model" / "params" / "typical.toml"

CASES = ("mirror_service", "mirror_open_run")

# Cases that differ on the tree as it stands, each with its reason
KNOWN_MISSES = {}


class Miss(AssertionError):
    """A case that ran and failed, as against one that could not run."""


def logic_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def logic_path():
    # The runner hands sys.path to the simulator's Python
    for path in (str(LOGIC), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)


def mirror_module():
    os.environ.setdefault("LOGIC_PARAMS", str(PARAMS))
    logic_path()
    import mirror_cases
    return mirror_cases


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    """Failed case names from one Icarus run of the cocotb module."""
    import cocotb_tools.runner as runner

    bench = logic_bench()
    folder = tmp_path_factory.mktemp("mirror")
    logic_path()
    sim = runner.get_runner("icarus")
    sim.build(sources=bench.SOURCES, hdl_toplevel="logic_top", build_dir=folder,
              timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    path = folder / "results.xml"
    # Under pytest the runner exits on any failed case, so the results file
    # tells a listed miss from a run that broke
    try:
        sim.test(test_module="mirror_cases", hdl_toplevel="logic_top", build_dir=folder,
                 test_dir=folder, results_xml=str(path), seed=1, log_file=folder / "run.log",
                 extra_env={"LOGIC_PARAMS": str(PARAMS), "PYTHONHASHSEED": "0"})
    except SystemExit:
        pass
    assert path.is_file(), f"no results file, see {folder / 'run.log'}"
    total, failed = runner.get_results(path)
    cases = {case.get("name"): case for case in ElementTree.parse(path).getroot().iter("testcase")}
    failures = {name for name, case in cases.items()
                if case.find("failure") is not None or case.find("error") is not None}
    assert total == len(cases) and failed == len(failures), \
        f"{path}: {failed} of {total} failed against {len(failures)} of {len(cases)} named"
    return cases, failures, folder


@pytest.mark.parametrize("case", [
    pytest.param(name, marks=pytest.mark.xfail(strict=False, raises=Miss,
                                                reason=KNOWN_MISSES[name]))
    if name in KNOWN_MISSES else name for name in CASES])
def test_mirror(results, case):
    cases, failures, folder = results
    assert case in cases, f"{case} did not run, see {folder / 'run.log'}"
    assert cases[case].find("skipped") is None, f"{case} was skipped"
    if case in failures:
        element = cases[case].find("failure")
        if element is None:
            element = cases[case].find("error")
        raise Miss(f"{case}: {element.get('message')}")


# Gains from the controller
class Parameter:
    def __init__(self, value):
        self.value = value


class Controller:
    def __init__(self, **values):
        for name, value in values.items():
            setattr(self, name, Parameter(value))


DEFAULTS = dict(GEAR0_BETA=0x20_0000, GEAR0_ALPHA=0x02_0000, STEP_UP_RUN=16, ARM_DELAY=2,
                STEP_UP_LONG=64, STEP_UP_LONG_GEAR1=128)
GAINS_WORD = 64 | 16 << 11              # beta 1/4, alpha 1/4096


def test_controller_gains_known():
    mirror = mirror_module()
    gains = mirror.controller_gains(Controller(**DEFAULTS), GAINS_WORD)
    assert tuple(gains.gear0) == (32.0, 2.0)
    assert (gains.beta, gains.alpha) == (0.25, 1 / 4096)
    assert (gains.step_up, gains.arm_delay, gains.step_up_long) == (16, 2, 64)
    assert gains.step_up_long_gear1 == 128
    assert gains.units()[0].tolist() == [0x20_0000, 0x02_0000]


def test_controller_gains_not_swapped():
    mirror = mirror_module()
    values = dict(DEFAULTS, GEAR0_BETA=0x28_0000, GEAR0_ALPHA=0x03_0000, STEP_UP_RUN=12,
                  ARM_DELAY=3, STEP_UP_LONG=96, STEP_UP_LONG_GEAR1=48)
    gains = mirror.controller_gains(Controller(**values), 40 | 9 << 11)
    assert tuple(gains.gear0) == (40.0, 3.0)
    assert (gains.beta, gains.alpha) == (40 / 256, 9 / 65536)
    assert (gains.step_up, gains.arm_delay, gains.step_up_long) == (12, 3, 96)
    assert gains.step_up_long_gear1 == 48


def test_controller_gains_missing_parameter_fails():
    mirror = mirror_module()
    values = dict(DEFAULTS)
    del values["ARM_DELAY"]
    with pytest.raises(AttributeError):
        mirror.controller_gains(Controller(**values), GAINS_WORD)


def test_controller_gains_without_a_like_fail():
    mirror = mirror_module()
    for name, value in (("STEP_UP_LONG", 0), ("STEP_UP_LONG_GEAR1", 0), ("STEP_UP_RUN", 0),
                        ("ARM_DELAY", -1)):
        with pytest.raises(ValueError):
            mirror.controller_gains(Controller(**dict(DEFAULTS, **{name: value})), GAINS_WORD)


# Comparison
def test_equal_records_agree():
    mirror = mirror_module()
    rows = [(0x800000, 0, 57), (0x810000, 1, 57)]
    assert mirror.first_difference(rows, list(rows)) is None


def test_first_difference_named():
    mirror = mirror_module()
    rtl = [(100, 0, 57), (200, 1, 57), (300, 1, 58), (400, 2, 58)]
    model = [(100, 0, 57), (200, 1, 57), (300, 2, 57), (401, 2, 58)]
    assert mirror.first_difference(rtl, model) == (2, {"gear": (1, 2), "band": (58, 57)})
    assert mirror.first_difference(model, rtl) == (2, {"gear": (2, 1), "band": (57, 58)})


def test_one_lsb_fraction_counts():
    mirror = mirror_module()
    assert mirror.first_difference([(5, 3, 40)], [(6, 3, 40)]) == (0, {"I": (5, 6)})


def test_short_record_fails():
    mirror = mirror_module()
    with pytest.raises(ValueError):
        mirror.first_difference([(1, 0, 2), (1, 0, 2)], [(1, 0, 2)])
    with pytest.raises(ValueError):
        mirror.first_difference([], [])


def test_garbled_row_fails():
    mirror = mirror_module()
    with pytest.raises(ValueError):
        mirror.first_difference([(1, 0)], [(1, 0, 2)])
    with pytest.raises(ValueError):
        mirror.first_difference([(1.5, 0, 2)], [(1, 0, 2)])


# Constants that the sequencer holds as the model does
def test_run_reciprocal_table_matches_the_model():
    from model.service import OPEN_LIMIT, RUN_RECIPROCAL
    text = (ROOT / "rtl" / "startup_sequencer.sv").read_text()
    body = re.search(r"function automatic logic \[15:0\] run_reciprocal.*?endfunction", text,
                     re.S).group(0)
    table = {int(j): int(value) for j, value in re.findall(r"(\d+): return 16'd(\d+);", body)}
    assert table == {j: int(RUN_RECIPROCAL[j]) for j in range(1, OPEN_LIMIT + 1)}
    limit = re.search(r"OPEN_LIMIT = 7'd(\d+);", text)
    assert limit and int(limit.group(1)) == OPEN_LIMIT

