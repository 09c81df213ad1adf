import numpy as np
import pytest

from measure import MeasurementError
from model.noise import (device_noise, frequency_noise, integrate_band, isf_from_edges, periodic,
                         read_wrdata, walk_per_cycle)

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
    assert white == pytest.approx(4e-24, rel=1e-3)
    assert flicker == pytest.approx(4e-20, rel=1e-6)
    assert devices["n.x.b"] == pytest.approx((1e-24, 0.0))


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


def test_frequency_noise_known_answers():
    phases = np.linspace(0, 1, 8, endpoint=False)
    bias = np.linspace(0, 1, 4, endpoint=False)
    white = np.full((1, 4), 3e-24)
    flicker = np.full((1, 4), 5e-19)
    # a flat ISF of 1000 s/C on 8 nodes
    white_fm, flicker_fm = frequency_noise(phases, np.full(8, 1000.0), bias, white, flicker)
    assert white_fm == pytest.approx(8 * 1000.0 ** 2 * 3e-24)
    assert flicker_fm == pytest.approx(8 * 1000.0 ** 2 * 5e-19)
    # an ISF of opposite signs in the two halves cancels flicker but not white noise
    square = np.where(phases < 0.5, 1000.0, -1000.0)
    white_fm, flicker_fm = frequency_noise(phases, square, bias, white, flicker, grid=800)
    assert white_fm == pytest.approx(8 * 1000.0 ** 2 * 3e-24, rel=0.01)
    assert flicker_fm < 1e-3 * 8 * 1000.0 ** 2 * 5e-19
    # two independent devices add in power
    both_white, both_flicker = frequency_noise(phases, np.full(8, 1000.0), bias,
                                               np.vstack([white, white]), np.vstack([flicker, 0 * flicker]))
    assert both_white == pytest.approx(2 * 8 * 1000.0 ** 2 * 3e-24)
    assert both_flicker == pytest.approx(8 * 1000.0 ** 2 * 5e-19)


def test_frequency_noise_rejects_bad_tables():
    with pytest.raises(MeasurementError):
        frequency_noise([0, 0.5], [1, 1], [0, 0.5], [[1e-24]], [[1e-19]])
    with pytest.raises(MeasurementError):
        frequency_noise([0, 0.5], [1, 1], [0, 0.5], [[-1e-24, 1e-24]], [[1e-19, 1e-19]])


def test_walk_and_periodic():
    # white FM of 2e-16: variance grows 1e-16 s^2 a second, so over 4 ns the walk is 0.632 ps
    assert walk_per_cycle(2e-16, 4e-9) == pytest.approx(0.6325e-12, rel=1e-3)
    assert periodic([0.25, 0.75], [1.0, 3.0], [0.0, 0.5, 1.0]).tolist() == [2.0, 2.0, 2.0]


def test_integrate_band():
    frequencies = np.linspace(0, 1e8, 1001)
    assert integrate_band(frequencies, np.full(1001, 2.0), 1e6, 5e7) == pytest.approx(2 * 4.9e7)
    with pytest.raises(MeasurementError):
        integrate_band(frequencies, np.ones(1001), 2e8, 3e8)
