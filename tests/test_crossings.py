import math
import sys
from pathlib import Path

import pytest

from measure import MeasurementError
from strict import approx

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402
import spicerun  # noqa: E402

CASES = Path(__file__).parent / "cases"
ENDS = {"band0_bottom_ghz": 4.2, "band0_top_ghz": 4.5,
        "band127_bottom_ghz": 0.7, "band127_top_ghz": 0.71}
BENCHES = {bench.name: bench for bench in crossings.BENCHES}


def ends(**moved):
    return {**ENDS, **moved}


# headers

def test_header_has_the_form_of_a_locked_corner(tmp_path):
    slow = spicerun.corner_table()["slow"]
    point = {"name": "slow", "process": slow["process"], "vdd": slow["vdd"],
             "temp": slow["temp"], "cscale": slow["params"]["cscale"],
             "rscale": slow["params"]["rscale"]}
    spicerun.write_header(tmp_path / "header.sp", "slow")
    assert crossings.header_text(point) == (tmp_path / "header.sp").read_text()


def test_header_of_a_crossing():
    lines = crossings.header_text(crossings.CROSSINGS[0]).splitlines()
    assert lines[0] == "* ss_cold"
    assert lines[1].endswith("/asap7/models/ngspice/7nm_SS.pm")
    assert lines[3:] == [".temp 0", ".param vdd=0.665", ".param cscale=1.2",
                         ".param rscale=1.2", ".param wire=1.0"]


def test_environment_of_a_command_bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_STALE", "1")
    env = crossings.environment(crossings.CROSSINGS[1], tmp_path)
    assert "SIGNOFF_STALE" not in env
    assert (env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], env["SIGNOFF_VDD"],
            env["SIGNOFF_TEMP"], env["SIGNOFF_CSCALE"]) == ("ff_hot_low", "ff", "0.665", "105", "0.8")
    assert env["SIGNOFF_HEADER"] == str(tmp_path / "header.sp")


# reach of the end bands

def test_reach_of_the_end_bands():
    # band 0 reaches 4.5 - 0.03 GHz and band 127 down to 0.7 + 0.001 GHz
    reach = crossings.end_reach(ends())
    assert reach["factors_within_ends"] == 6
    assert reach["reach_top_ghz"] == approx(4.47)
    assert reach["reach_bottom_ghz"] == approx(0.701)
    assert reach["top_margin_pct"] == approx(11.75)
    assert reach["bottom_margin_pct"] == approx(64.95)


def test_the_spare_is_a_tenth_of_the_fine_range():
    # 4.06 - 0.046 = 4.014 GHz holds 4.0, a fifth of the range would not
    assert crossings.end_reach(ends(band0_bottom_ghz=3.6, band0_top_ghz=4.06))["factors_within_ends"] == 6
    # 4.01 - 0.011 GHz misses 4.0, which no spare at all would hold
    reach = crossings.end_reach(ends(band0_bottom_ghz=3.9, band0_top_ghz=4.01))
    assert reach["factors_within_ends"] == 5
    assert reach["top_margin_pct"] == approx(-0.025)


def test_a_slow_bottom_band_loses_the_lowest_factor():
    reach = crossings.end_reach(ends(band127_bottom_ghz=1.98, band127_top_ghz=2.3))
    assert reach["factors_within_ends"] == 5
    assert reach["reach_bottom_ghz"] == approx(2.012)
    assert reach["bottom_margin_pct"] == approx(-0.6)
    assert crossings.end_reach(ends(band127_bottom_ghz=1.95, band127_top_ghz=2.2))["factors_within_ends"] == 6


def test_missing_and_garbled_end_points_fail():
    missing = ends()
    del missing["band127_top_ghz"]
    for values in (missing, ends(band0_top_ghz=math.nan), ends(band0_bottom_ghz=-4.2),
                   ends(band127_bottom_ghz=0.72)):
        with pytest.raises(MeasurementError):
            crossings.end_reach(values)


# figures of a run

def test_dco_run_from_its_log():
    values = spicerun.printed_values((CASES / "crossings_dco_log.txt").read_text())
    run = crossings.Run("ss_cold", "dco", exit=0, values=values)
    figures = crossings.figures_of(run, BENCHES["dco"])
    assert figures["factors_within_ends"] == 6
    assert figures["reach_top_ghz"] == approx(4.47)
    assert figures["startup_ns"] == approx(0.6)
    assert run.error == ""


def test_dco_run_without_its_end_bands_fails():
    run = crossings.Run("ss_cold", "dco", exit=0, values={"starts": 1.0, "startup_ns": 0.6})
    crossings.figures_of(run, BENCHES["dco"])
    assert run.error.startswith("figures incomplete: no band0_bottom_ghz")


def test_a_figure_missing_from_the_table_fails_the_run():
    run = crossings.Run("ff_hot_low", "detector", exit=0, values={"offset_ps": 1.0})
    crossings.figures_of(run, BENCHES["detector"])
    assert run.error == "figures incomplete: no offset_nominal_ps"
    failed = crossings.Run("ff_hot_low", "detector", exit=1, values={},
                           error="detector bench failed: no flip")
    crossings.figures_of(failed, BENCHES["detector"])
    assert failed.error == "detector bench failed: no flip"


# block decks

def test_figures_of_a_deck():
    assert crossings.deck_figures(CASES / "crossings_spine_deck.sp") == [
        "in_rise", "delay_fall", "duty_pct", "power_mw"]


def test_a_deck_that_prints_nothing_fails(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("* nothing\n.end\n")
    with pytest.raises(MeasurementError):
        crossings.deck_figures(deck)


def test_spine_deck_measures_what_the_table_shows():
    names = crossings.deck_figures(crossings.ROOT / crossings.SPINE_DECK)
    assert {name for name, _, _ in BENCHES["spine"].shown} <= set(names)


def test_deck_run_without_signoff_views_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert crossings.run_deck(crossings.SPINE_DECK) == 1


def test_error_line_of_a_failed_bench():
    text = "n_4_0 = 8\ndivider bench failed: 2 releases of rst, 3 expected\ncpu_s = 1\n"
    assert crossings.error_line(text) == "divider bench failed: 2 releases of rst, 3 expected"
    assert crossings.error_line("") == "no output"
