"""Report reading of the flow script."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def flow():
    spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Route violations

def test_clean_route_counts_last_iteration(tmp_path):
    module = flow()
    report = tmp_path / "drc.rpt"
    report.write_text("")
    assert module.read_violations(CASES / "flow_route_clean.log", report) == 0


def test_dirty_route_counted():
    module = flow()
    assert module.read_violations(CASES / "flow_route_dirty.log", CASES / "flow_route_dirty_drc.rpt") == 3


def test_report_that_disagrees_with_log_fails(tmp_path):
    # An empty report beside a log that ends on 3 violations is not read as clean
    module = flow()
    report = tmp_path / "drc.rpt"
    report.write_text("")
    with pytest.raises(module.FlowError):
        module.read_violations(CASES / "flow_route_dirty.log", report)


def test_missing_route_report_fails():
    module = flow()
    with pytest.raises(module.FlowError):
        module.read_violations(CASES / "flow_route_clean.log", CASES / "no_such_drc.rpt")


def test_garbled_route_count_fails():
    module = flow()
    with pytest.raises(module.FlowError):
        module.read_violations(CASES / "flow_route_garbled.log", CASES / "flow_route_dirty_drc.rpt")


def test_unfinished_route_fails(tmp_path):
    module = flow()
    report = tmp_path / "drc.rpt"
    report.write_text("")
    with pytest.raises(module.FlowError):
        module.read_violations(CASES / "flow_route_unfinished.log", report)


# Slack

def test_slack_in_ns():
    module = flow()
    slack = module.read_slack((CASES / "flow_slack_slow.txt").read_text())
    assert slack["setup"] == pytest.approx(0.0123062, abs=1e-6)
    assert slack["hold"] == pytest.approx(0.0506966, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    module = flow()
    slack = module.read_slack((CASES / "flow_slack_negative.txt").read_text())
    assert slack["setup"] == pytest.approx(-0.1206226, abs=1e-6)
    assert slack["hold"] == pytest.approx(-0.0031, abs=1e-6)


@pytest.mark.parametrize("case", ["flow_slack_no_hold.txt", "flow_slack_garbled.txt",
                                  "flow_slack_unconstrained.txt", "flow_slack_unannotated.txt",
                                  "flow_slack_setup_warnings.txt"])
def test_bad_timing_output_fails(case):
    module = flow()
    with pytest.raises(module.FlowError):
        module.read_slack((CASES / case).read_text())


def test_timing_output_of_another_stage_fails():
    module = flow()
    text = (CASES / "flow_slack_slow.txt").read_text()
    assert module.read_slack(text.replace("stage = final", "stage = place"), "place")["setup"] > 0
    with pytest.raises(module.FlowError, match="stage"):
        module.read_slack(text, "place")
    with pytest.raises(module.FlowError, match="stage"):
        module.read_slack(text.replace("stage = final\n", ""))


def test_empty_timing_output_fails():
    module = flow()
    with pytest.raises(module.FlowError):
        module.read_slack("")


# Cells and Liberty lists

def test_cells_less_fill_and_tap():
    module = flow()
    cells, area = module.read_cells(CASES / "flow_final_report.log")
    assert cells == 33054 - 16984 - 644
    assert area == pytest.approx(1804.0)


def test_final_report_without_area_fails(tmp_path):
    module = flow()
    path = tmp_path / "6_report.log"
    path.write_text((CASES / "flow_final_report.log").read_text().replace("Design area", "Area"))
    with pytest.raises(module.FlowError):
        module.read_cells(path)


def test_garbled_cell_row_fails(tmp_path):
    module = flow()
    path = tmp_path / "6_report.log"
    path.write_text((CASES / "flow_final_report.log").read_text().replace("1127", "11x7"))
    with pytest.raises(module.FlowError):
        module.read_cells(path)


def test_liberty_lists_by_corner():
    module = flow()
    text = (CASES / "flow_libraries.log").read_text()
    assert module.read_printed(text, "SLOW_LIB_FILES") == ["/kit/lib/AO_SS.lib.gz", "/kit/lib/SEQ_SS.lib"]
    assert module.read_printed(text, "FAST_LIB_FILES") == ["/kit/lib/AO_FF.lib.gz", "/kit/lib/SEQ_FF.lib"]
    with pytest.raises(module.FlowError):
        module.read_printed(text, "TYPICAL_LIB_FILES")
