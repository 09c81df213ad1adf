"""Datasheet figures on a small configuration and run of known values."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import datasheet_figures as figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def rows():
    return figures.load_rows(CASES / "config.toml", ROOT)


def test_rows_include_the_limits_first():
    names = [(row["name"], row["own"]) for row in rows()]
    assert names == [("jitter", False), ("reach", False), ("jitter_2x", False), ("overlap", True)]


def test_margin_sign_follows_the_limit():
    jitter, reach, _, overlap = rows()
    assert figures.margin(jitter, 4.0) == 1.0
    assert figures.margin(jitter, 6.0) == -1.0
    assert figures.margin(reach, 7.0) == 1.0
    assert figures.margin(overlap, 18.0) == -2.0


def test_worst_takes_the_least_margin_in_either_order():
    jitter = rows()[0]
    assert figures.worst(jitter, {"typical": 1.0, "slow": 4.0}) == ("slow", 4.0)
    assert figures.worst(jitter, {"slow": 4.0, "typical": 1.0}) == ("slow", 4.0)
    overlap = rows()[3]
    assert figures.worst(overlap, {"typical": 50.0, "slow": 30.0}) == ("slow", 30.0)
    assert figures.worst(overlap, {"slow": 30.0, "typical": 50.0}) == ("slow", 30.0)


def test_table_has_each_corner_and_the_doubled_twin():
    lines = figures.table(rows(), figures.load_values(CASES / "values.csv"))
    assert len(lines) == 2 + 3
    jitter = lines[2].split(" | ")
    assert jitter[3:7] == ["1", "4", "2", "4.5"]
    assert jitter[7] == "1 ps at slow"
    assert jitter[9] == "model |"
    overlap = lines[4]
    assert overlap.startswith("| overlap (our own) |")
    assert "10 % at slow" in overlap


def test_summary_gives_the_worst_corner():
    lines = figures.summary(rows(), figures.load_values(CASES / "values.csv"))
    assert lines[2] == "| jitter | 4 ps at slow | ≤ 5 ps | model |"
    assert lines[3] == "| reach | 6 at typical | ≥ 6 | schematic |"
    assert lines[4] == "| overlap | 30 % at slow | ≥ 20 % | schematic |"


def test_place_is_named_only_where_corners_differ():
    assert figures.place_text({"typical": 6.0, "slow": 6.0, "fast": 6.0}, "typical") == ""
    assert figures.place_text({"typical": 6.0}, "typical") == ""
    assert figures.place_text({"typical": 6.0, "slow": 7.0}, "typical") == " at typical"


def test_doubled_margins_are_shares_of_the_limit():
    found = figures.doubled_margins(rows(), figures.load_values(CASES / "values.csv"))
    assert found == [("jitter", pytest.approx(20.0), pytest.approx(10.0))]


def test_missing_row_value_fails():
    values = figures.load_values(CASES / "values.csv")
    del values["reach"]
    with pytest.raises(figures.FiguresError, match="reach"):
        figures.table(rows(), values)


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_short.csv", "absent.csv"])
def test_bad_values_file_fails(name):
    with pytest.raises(figures.FiguresError):
        figures.load_values(CASES / name)
