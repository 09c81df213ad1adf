from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import figures
from model.loop import Gains
from model.params import load

SMALL = Path(__file__).parent / "cases" / "model_params_small.toml"


@pytest.fixture(scope="module")
def params():
    return load(SMALL)


def test_gentle_slopes_hold_and_a_steep_one_slips(params):
    # 1e5 mV/ms moves the code by about 6 LSB a cycle, three times gear 0's alpha
    slopes = (3, 1e5, 0)
    result = figures.supply_slope(params, Gains(), slopes=slopes, cycles=600, settle=512,
                                  draws=2)
    assert result.held[[0, 2]].all()
    assert not result.held[1].any() and result.slipped[1].all()
    assert result.held_mv_per_ms == 3
    assert result.held_mv_per_ms == figures.largest_held(slopes, result.held.all(axis=1))
    gentler = result.slopes <= result.held_mv_per_ms
    assert result.held[gentler].all()

    # phase and peak-to-peak of the held slopes only, the tracking limit cycle
    assert result.phase_s == pytest.approx(result.peaks_s[gentler].max())
    assert result.dj_s == pytest.approx(result.spans_s[gentler].max())
    assert 0 < result.phase_s < 10e-12
    assert result.phase_s < result.dj_s < 20e-12


def test_nothing_held_gives_zero_and_no_phase(params):
    result = figures.supply_slope(params, Gains(), slopes=(1e5,), cycles=300, settle=512,
                                  draws=1)
    assert result.held_mv_per_ms == 0
    assert np.isnan(result.phase_s) and np.isnan(result.dj_s)


def test_a_ramp_across_a_rail_hops_at_both_signs(params):
    # 1000 mV/ms moves I by about 185 LSB over 3,000 cycles here
    result = figures.supply_slope(params, Gains(), slopes=(1000,), cycles=3000, settle=512,
                                  draws=1)
    assert (result.hops >= 1).all()


def test_losses_read_the_model_own_count_where_it_keeps_one():
    loop = SimpleNamespace(miscounts=np.array([0, 1, 0]), timeouts=np.array([0, 0, 2]),
                           no_band=np.array([True, False, False]))
    assert figures.losses(loop).tolist() == [1, 1, 2]
    loop.lol = np.array([0, 1, 0])
    assert figures.losses(loop).tolist() == [0, 1, 0]
