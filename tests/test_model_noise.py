import numpy as np
import pytest

from measure import MeasurementError
from model.noise import (check_bound, coherent_fm, device_noise, figure_of_merit, integrate_band,
                         isf_from_edges, periodic, phase_noise_dbc, read_wrdata,
                         ring_bound, walk_per_cycle)
from strict import approx


CASES = __import__("pathlib").Path(__file__).parent / "cases"


def write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{v:.8e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_wrdata_and_device_noise(tmp_path):
    # device a: white 4e-24 A^2/Hz, flicker 4e-20/f; device b: white 1e-24, no flicker
    frequencies = np.array([1e4, 1e5, 1e9])
    a_flicker = np.sqrt(4e-20 / frequencies)
    a_total = np.sqrt(4e-24 + 4e-20 / frequencies)
    b_total = np.full(3, 1e-12)
    names = ["frequency", "frequency", "onoise_n.x.a", "onoise_n.x.a_1overf", "onoise_n.x.a_id",
             "onoise_n.x.b", "onoise_n.x.b_1overf", "onoise_spectrum"]
    rows = np.column_stack([frequencies, frequencies, a_total, a_flicker, a_total, b_total,
                            np.zeros(3), a_total])
    write(tmp_path / "noise.txt", names, rows)
    devices = device_noise(read_wrdata(tmp_path / "noise.txt"), white_at=1e9, flicker_at=1e4)
    assert set(devices) == {"n.x.a", "n.x.b"}
    white, flicker = devices["n.x.a"]
    assert white == approx(4e-24, rel=1e-3)
    assert flicker == approx(4e-20, rel=1e-6)
    assert devices["n.x.b"] == approx((1e-24, 0.0))


def test_wrdata_bad_files(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "none.txt")
    (tmp_path / "short.txt").write_text("frequency onoise_spectrum\n1e4\n")
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text("frequency onoise_spectrum\n1e4 2x-3\n")
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "garbled.txt")
    (tmp_path / "empty.txt").write_text("frequency onoise_spectrum\n")
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "empty.txt")


def test_device_noise_needs_its_frequencies(tmp_path):
    write(tmp_path / "noise.txt", ["frequency", "onoise_a", "onoise_a_1overf"],
          [[1e5, 1e-12, 1e-13], [1e9, 1e-12, 1e-15]])
    with pytest.raises(MeasurementError):
        device_noise(read_wrdata(tmp_path / "noise.txt"), white_at=1e9, flicker_at=1e4)


def kicked_edges(period, kick_times, shifts):
    """Rising edges of a clock that moves by shifts[k] at kick k."""
    edges = period * np.arange(200)
    for time, shift in zip(kick_times, shifts):
        edges[edges > time] += shift
    return edges


def test_isf_known_answer_and_sign():
    period = 250e-12
    phases = (np.arange(12) + 0.5) / 12
    kick_times = (5 + 3 * np.arange(12) + phases) * period
    charge = 1e-18                                     # small, so the phases barely move
    isf = 2000 * np.sin(2 * np.pi * phases)            # s/C
    edges = kicked_edges(period, kick_times, isf * charge)
    found_phases, found = isf_from_edges(edges, period, kick_times, charge)
    assert np.allclose(found_phases, phases, atol=1e-3)
    assert np.allclose(found, isf, rtol=1e-6, atol=1e-3)
    # a negative charge reads the same ISF from mirrored shifts
    edges = kicked_edges(period, kick_times, -isf * charge)
    _, again = isf_from_edges(edges, period, kick_times, -charge)
    assert np.allclose(again, isf, atol=1e-3)


def test_isf_kicks_too_close_or_edges_missing():
    period = 250e-12
    kick_times = np.array([5.5, 6.5]) * period
    edges = period * np.arange(40)
    with pytest.raises(MeasurementError):
        isf_from_edges(edges, period, kick_times, 1e-16)
    kick_times = np.array([5.5, 12.5]) * period
    with pytest.raises(MeasurementError):
        isf_from_edges(np.delete(edges, 6), period, kick_times, 1e-16)
    with pytest.raises(MeasurementError):
        isf_from_edges(edges[:5], period, kick_times, 1e-16)


def test_coherent_count_known_answers():
    phases = (np.arange(64) + 0.5) / 64
    bias = np.linspace(0, 1, 4, endpoint=False)
    white = {"node": np.full(4, 3e-24)}
    flicker = {"node": np.full(4, 5e-19)}
    # a flat ISF of 1000 s/C on 8 nodes
    isfs = {"node": (phases, np.full(64, 1000.0))}
    white_fm, flicker_fm = coherent_fm(isfs, bias, white, flicker, signs={"node": 1},
                                       lags=np.arange(8) / 8, own="node")
    assert white_fm == approx(8 * 1000.0 ** 2 * 3e-24)
    assert flicker_fm == approx(8 * 1000.0 ** 2 * 5e-19)
    # an ISF of opposite signs in the two halves cancels flicker but not white noise
    square = {"node": (phases, np.where(phases < 0.5, 1000.0, -1000.0))}
    white_fm, flicker_fm = coherent_fm(square, bias, white, flicker, signs={"node": 1},
                                       lags=np.arange(8) / 8, own="node", grid=1280)
    assert white_fm == approx(8 * 1000.0 ** 2 * 3e-24, rel=0.03)
    assert flicker_fm < 1e-3 * 8 * 1000.0 ** 2 * 5e-19
    # the white density follows the bias: noise only where the ISF is high
    half = {"node": (phases, np.where(phases < 0.5, 1000.0, 0.0))}
    fine_bias = (np.arange(32) + 0.5) / 32
    for inside, share in ((fine_bias < 0.5, 0.5), (fine_bias >= 0.5, 0.0)):
        gated = {"node": np.where(inside, 3e-24, 0.0)}
        white_fm, _ = coherent_fm(half, fine_bias, gated, {"node": np.zeros(32)}, grid=1280)
        assert white_fm == approx(share * 1000.0 ** 2 * 3e-24, rel=0.05, abs=0.03e-18)


def test_walk_and_periodic():
    # white FM of 2e-16: variance grows 1e-16 s^2 a second, so over 4 ns the walk is 0.632 ps
    assert walk_per_cycle(2e-16, 4e-9) == approx(0.6325e-12, rel=1e-3)
    assert periodic([0.25, 0.75], [1.0, 3.0], [0.0, 0.5, 1.0]).tolist() == [2.0, 2.0, 2.0]


def test_integrate_band():
    frequencies = np.linspace(0, 1e8, 1001)
    assert integrate_band(frequencies, np.full(1001, 2.0), 1e6, 5e7) == approx(2 * 4.9e7)
    with pytest.raises(MeasurementError):
        integrate_band(frequencies, np.ones(1001), 2e8, 3e8)


def flat(value):
    return (np.linspace(0, 1, 8, endpoint=False), np.full(8, value))


def test_coherent_count_of_a_channel_between_two_held_nodes():
    bias = np.linspace(0, 1, 4, endpoint=False)
    isfs = {"node": flat(1000.0), "rail": flat(-3000.0)}
    white = {"node": np.full(4, 3e-24), "rail": np.full(4, 3e-24)}
    flicker = {"node": np.full(4, 5e-19), "rail": np.full(4, 5e-19)}
    # the current enters the node and leaves the rail: (h_node - h_rail) i
    white_fm, flicker_fm = coherent_fm(isfs, bias, white, flicker,
                                       signs={"node": 1, "rail": -1})
    assert white_fm == approx(4000.0 ** 2 * 3e-24)
    assert flicker_fm == approx(4000.0 ** 2 * 5e-19)
    # with the rail's ISF equal to the node's the two ends cancel
    same = {"node": flat(1000.0), "rail": flat(1000.0)}
    assert coherent_fm(same, bias, white, flicker, signs={"node": 1, "rail": -1})[0] == \
        approx(0.0, abs=1e-40)
    # an unknown direction takes the worse of the two
    worst = coherent_fm(same, bias, white, flicker)
    assert worst[0] == approx(2000.0 ** 2 * 3e-24)
    assert worst[1] == approx(2000.0 ** 2 * 5e-19)


def test_coherent_count_of_copies_and_shared_sources():
    bias = np.linspace(0, 1, 4, endpoint=False)
    phases = (np.arange(256) + 0.5) / 256
    isfs = {"node": flat(1000.0), "rail": (phases, 2000.0 * np.sin(2 * np.pi * phases))}
    white = {"node": np.full(4, 3e-24), "rail": np.full(4, 3e-24)}
    flicker = {"node": np.zeros(4), "rail": np.zeros(4)}
    lags = np.arange(8) / 8
    # a device at each of eight nodes counts eight times, the rail read at each
    # lag: (1000 - 2000 sin)^2 averages 1000^2 + 2000^2 / 2
    white_fm, _ = coherent_fm(isfs, bias, white, flicker, signs={"node": 1, "rail": -1},
                              lags=lags, own="node")
    assert white_fm == approx(8 * 3e6 * 3e-24, rel=1e-3)
    # the same device shared by all stages counts once
    once, _ = coherent_fm({"rail": isfs["rail"]}, bias, {"rail": white["rail"]},
                          {"rail": flicker["rail"]})
    assert once == approx(2e6 * 3e-24, rel=1e-3)
    # a slow source on the rail averages out over the sine, on the node it does not
    slow = {"node": np.full(4, 5e-19), "rail": np.full(4, 5e-19)}
    _, flicker_fm = coherent_fm(isfs, bias, white, slow, signs={"node": 1, "rail": -1},
                                lags=lags, own="node")
    assert flicker_fm == approx(8 * 1000.0 ** 2 * 5e-19, rel=1e-3)


def test_coherent_count_rejects_bad_tables():
    bias = np.linspace(0, 1, 4, endpoint=False)
    with pytest.raises(MeasurementError):
        coherent_fm({"node": flat(1.0)}, bias, {"rail": np.ones(4)}, {"rail": np.ones(4)})
    with pytest.raises(MeasurementError):
        coherent_fm({"node": flat(1.0)}, bias, {"node": np.ones(3)}, {"node": np.ones(3)})
    with pytest.raises(MeasurementError):
        coherent_fm({"node": flat(1.0)}, bias, {"node": -np.ones(4)}, {"node": np.ones(4)})


def test_ring_bound_known_answer_and_a_figure_below_it():
    # 14.66 k T / P at 27 C and 2 mW
    assert ring_bound(2e-3, 27.0) == approx(14.66 * 1.380649e-23 * 300.15 / 2e-3)
    assert ring_bound(2e-3, 27.0) == approx(3.0376e-17, rel=1e-4)
    assert ring_bound(1e-3, 27.0) == approx(2 * ring_bound(2e-3, 27.0))
    assert check_bound(2 * 3.0376e-17, 2e-3, 27.0) == approx(3.01, abs=0.01)
    with pytest.raises(MeasurementError):
        check_bound(0.9 * 3.0376e-17, 2e-3, 27.0)
    with pytest.raises(MeasurementError):
        ring_bound(0.0, 27.0)
    with pytest.raises(MeasurementError):
        check_bound(float("nan"), 2e-3, 27.0)


def test_phase_noise_and_figure_of_merit():
    # S_y = 2e-16 white: L(1 MHz) at 4 GHz = 10 log(1e-16 * 4000^2) = -87.96 dBc/Hz
    level = phase_noise_dbc(2e-16, 0.0, 1e6, 4e9)
    assert level == approx(-87.96, abs=0.01)
    # flicker of 2e-10 / f adds as much again at 1 MHz
    assert phase_noise_dbc(2e-16, 2e-10, 1e6, 4e9) == approx(level + 3.01, abs=0.01)
    # -87.96 - 72.04 + 3.01 at 2 mW
    assert figure_of_merit(level, 1e6, 4e9, 2e-3) == approx(-156.99, abs=0.01)
