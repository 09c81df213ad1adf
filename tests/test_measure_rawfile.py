import shutil
import subprocess

import numpy as np
import pytest

from measure import (MeasurementError, crossings, lock_report, mean_power_mw, read_raw,
                     require, sample_levels)

PS = 1e-12
VDD = 0.7


def raw_bytes(names, types, table, form="binary", points=None, title="measure test"):
    """A raw file laid out as ngspice writes it, point-major."""
    table = np.asarray(table, dtype=float)
    points = table.shape[0] if points is None else points
    lines = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, types))]
    if form == "binary":
        lines.append("Binary:")
        return ("\n".join(lines) + "\n").encode() + table.astype("<f8").tobytes()
    lines.append("Values:")
    body = []
    for index, row in enumerate(table):
        body.append(f" {index}\t{row[0]:.16e}\n" + "".join(f"\t{value:.16e}\n" for value in row[1:]))
    return ("\n".join(lines) + "\n" + "\n".join(body) + "\n").encode()


NAMES = ["time", "v(a)", "v(b)", "i(vmeas)"]
TYPES = ["time", "voltage", "voltage", "current"]


def small_table(points=6):
    time = np.arange(points) * 1e-12
    return np.column_stack([time, np.linspace(0, 0.7, points), np.full(points, 0.35),
                            -1e-3 * np.arange(points)])


def write(tmp_path, blob, name="test.raw"):
    path = tmp_path / name
    path.write_bytes(blob)
    return path


# round trips

@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_read_back_a_written_file(tmp_path, form):
    table = small_table()
    names, data = read_raw(write(tmp_path, raw_bytes(NAMES, TYPES, table, form)))
    assert names == NAMES
    assert set(data) == set(NAMES)
    for column, name in enumerate(NAMES):
        assert np.allclose(data[name], table[:, column], rtol=1e-15, atol=0)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_a_second_plot_after_the_first_is_ignored(tmp_path, form):
    first = raw_bytes(NAMES, TYPES, small_table(), form)
    second = raw_bytes(NAMES, TYPES, small_table(9) * 2, form)
    _, data = read_raw(write(tmp_path, first + second))
    assert data["time"].size == 6


def test_time_vector_is_named_time_whatever_its_label(tmp_path):
    names, data = read_raw(write(tmp_path, raw_bytes(["TIME", "v(a)"], ["time", "voltage"],
                                                     small_table()[:, :2])))
    assert names[0] == "time" and "time" in data


def test_repeated_time_points_are_accepted(tmp_path):
    table = small_table()
    table[3, 0] = table[2, 0]
    _, data = read_raw(write(tmp_path, raw_bytes(NAMES, TYPES, table)))
    assert data["time"][3] == data["time"][2]


# broken files

def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("form", ["binary", "ascii"])
@pytest.mark.parametrize("field", ["Flags: real", "No. Variables: 4", "No. Points: 6",
                                   "Variables:", "data"])
def test_missing_header_field_raises(tmp_path, form, field):
    blob = raw_bytes(NAMES, TYPES, small_table(), form)
    if field == "data":
        field = "Binary:" if form == "binary" else "Values:"
    line = b"\n" + field.encode() + b"\n"
    assert line in blob
    with pytest.raises(MeasurementError):
        read_raw(write(tmp_path, blob.replace(line, b"\n", 1)))


@pytest.mark.parametrize("form", ["binary", "ascii"])
@pytest.mark.parametrize("old, new", [
    (b"No. Points: 6", b"No. Points: 6x"),
    (b"No. Points: 6", b"No. Points: -6"),
    (b"No. Variables: 4", b"No. Variables: four"),
    (b"No. Variables: 4", b"No. Variables: 5"),
    (b"No. Variables: 4", b"No. Variables: 3"),
    (b"Flags: real", b"Flags: complex"),
    (b"\t2\tv(b)\tvoltage", b"\t7\tv(b)\tvoltage"),
    (b"\t2\tv(b)\tvoltage", b"\t2\tv(b)"),
    (b"\t0\ttime\ttime", b"\t0\tv(x)\tvoltage"),
    (b"\t2\tv(b)\tvoltage", b"\t2\tv(a)\tvoltage"),
    (b"Plotname: Transient Analysis", b"Plotname Transient Analysis"),
])
def test_garbled_header_raises(tmp_path, form, old, new):
    blob = raw_bytes(NAMES, TYPES, small_table(), form)
    assert old in blob
    with pytest.raises(MeasurementError):
        read_raw(write(tmp_path, blob.replace(old, new, 1)))


@pytest.mark.parametrize("blob", [b"", b"hello world\n", bytes(range(256)) * 4,
                                  b"Title: x\nFlags: real\n"])
def test_not_a_raw_file_raises(tmp_path, blob):
    with pytest.raises(MeasurementError):
        read_raw(write(tmp_path, blob))


def test_garbled_ascii_value_raises(tmp_path):
    blob = raw_bytes(NAMES, TYPES, small_table(), "ascii")
    exponent = blob.index(b"e", blob.index(b"\n 2\t"))
    blob = blob[:exponent] + b"q" + blob[exponent + 1:]
    with pytest.raises(MeasurementError):
        read_raw(write(tmp_path, blob))


def test_ascii_point_index_out_of_order_raises(tmp_path):
    blob = raw_bytes(NAMES, TYPES, small_table(), "ascii")
    blob = blob.replace(b"\n 3\t", b"\n 4\t", 1)
    with pytest.raises(MeasurementError):
        read_raw(write(tmp_path, blob))


@pytest.mark.parametrize("cut", [1, 8, 32, 100])
def test_truncated_binary_raises(tmp_path, cut):
    blob = raw_bytes(NAMES, TYPES, small_table())
    with pytest.raises(MeasurementError, match="truncated"):
        read_raw(write(tmp_path, blob[:-cut]))


def test_truncated_ascii_raises(tmp_path):
    blob = raw_bytes(NAMES, TYPES, small_table(), "ascii")
    cut = blob[:blob.rindex(b"\n 5\t")]
    with pytest.raises(MeasurementError, match="truncated"):
        read_raw(write(tmp_path, cut))


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_header_claiming_more_points_raises(tmp_path, form):
    blob = raw_bytes(NAMES, TYPES, small_table(), form, points=7)
    with pytest.raises(MeasurementError, match="truncated"):
        read_raw(write(tmp_path, blob))


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_zero_points_raise(tmp_path, form):
    blob = raw_bytes(NAMES, TYPES, np.zeros((0, 4)), form)
    with pytest.raises(MeasurementError, match="no points"):
        read_raw(write(tmp_path, blob))


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_time_going_back_raises(tmp_path, form):
    table = small_table()
    table[[2, 3], 0] = table[[3, 2], 0]
    with pytest.raises(MeasurementError, match="monotonic"):
        read_raw(write(tmp_path, raw_bytes(NAMES, TYPES, table, form)))


def test_nan_in_data_raises(tmp_path):
    table = small_table()
    table[4, 2] = np.nan
    with pytest.raises(MeasurementError):
        read_raw(write(tmp_path, raw_bytes(NAMES, TYPES, table)))


# vector look-up

def test_require_returns_vectors_in_order_and_accepts_other_spellings(tmp_path):
    names = ["time", "a", "vmeas#branch"]
    _, data = read_raw(write(tmp_path, raw_bytes(names, ["time", "voltage", "current"],
                                                 small_table()[:, [0, 1, 3]])))
    current, voltage = require(data, ["i(vmeas)", "V(a)"])
    assert np.array_equal(voltage, data["a"])
    assert np.array_equal(current, data["vmeas#branch"])

    _, data = read_raw(write(tmp_path, raw_bytes(NAMES, TYPES, small_table()), "b.raw"))
    (voltage,) = require(data, "a")
    assert np.array_equal(voltage, data["v(a)"])
    assert len(require(data, ["vmeas#branch"])) == 1


def test_require_raises_on_a_missing_vector(tmp_path):
    _, data = read_raw(write(tmp_path, raw_bytes(NAMES, TYPES, small_table())))
    with pytest.raises(MeasurementError, match="v\\(spine\\)"):
        require(data, ["v(a)", "v(spine)"])


# a file written by ngspice

DECK = """raw file probe
v1 a 0 pulse(0 0.7 0.1n 20p 20p 0.2n 0.5n)
r1 a b 1k
c1 b 0 10f
.tran 5p 1n
.control
run
set filetype=binary
write out.raw v(a) v(b)
set filetype=ascii
write out_ascii.raw v(a) v(b)
echo SIM_END
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_file_written_by_ngspice(tmp_path):
    (tmp_path / "probe.cir").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "probe.cir"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert "SIM_END" in run.stdout, run.stdout + run.stderr

    names, binary = read_raw(tmp_path / "out.raw")
    assert names[0] == "time" and len(names) == 3
    time, a, b = require(binary, ["time", "v(a)", "v(b)"])
    assert time[0] == 0.0 and time[-1] == pytest.approx(1e-9)
    assert a.max() == pytest.approx(0.7)
    assert 0.0 < b.max() < 0.7

    # the source's ramps are linear, so interpolated crossings are exact
    assert crossings(time, a, VDD / 2, "rise") == pytest.approx([0.11e-9, 0.61e-9], abs=1e-3 * PS)
    assert crossings(time, a, VDD / 2, "fall") == pytest.approx([0.33e-9, 0.83e-9], abs=1e-3 * PS)

    _, ascii_data = read_raw(tmp_path / "out_ascii.raw")
    for name in names:
        assert np.allclose(ascii_data[name], binary[name], rtol=1e-12, atol=1e-18)


# a whole loop waveform through the file

REF_PERIOD = 4e-9
N = 16
T_STOP = 192e-9


def trapezoid(time, rises, falls, edge=20 * PS):
    events = sorted([(t, 0.0, VDD) for t in rises] + [(t, VDD, 0.0) for t in falls])
    corners = [time[0] - 1.0]
    levels = [events[0][1]]
    for t, low, high in events:
        corners += [t - edge / 2, t + edge / 2]
        levels += [low, high]
    return np.interp(time, corners + [time[-1] + 1.0], levels + [levels[-1]])


def loop_file(path, stop=T_STOP, phase=5 * PS):
    time = np.arange(0.0, stop + 0.5 * PS, 1 * PS)

    # reference and feedback, feedback a quarter-duty pulse
    ref = 1e-9 + REF_PERIOD * np.arange(int(T_STOP / REF_PERIOD))
    ref = ref[ref < stop - 30 * PS]
    fb = ref + phase

    # DCO at 4 GHz and a spine with a triangular TIE of 3.2 ps
    dco = ref[0] + 100 * PS + REF_PERIOD / N * np.arange(ref.size * N)
    k = np.arange(dco.size)
    spine = dco + 41 * PS + 1.6 * PS * (1 - 4 * np.abs((k / 64) % 1 - 0.5))

    # decision high in odd cycles, changing 200 ps after the reference edge
    decision = trapezoid(time, ref[1::2] + 200 * PS, ref[2::2] + 200 * PS)

    # supply current of 1 mA with a 4 GHz square wave of 0.5 mA, drawn from the source
    square = np.where(((time - 0.5 * PS) % (REF_PERIOD / N)) < REF_PERIOD / N / 2, 0.5e-3, -0.5e-3)
    current = -(1e-3 + square)

    table = np.column_stack([
        time,
        trapezoid(time, ref, ref + REF_PERIOD / 2),
        trapezoid(time, fb, fb + REF_PERIOD / 4),
        trapezoid(time, spine, spine + REF_PERIOD / N / 2),
        trapezoid(time, dco, dco + REF_PERIOD / N / 2),
        decision,
        current,
    ])
    names = ["time", "v(ref)", "v(fb)", "v(spine)", "v(outp)", "v(decision)", "i(vmeas)"]
    types = ["time"] + ["voltage"] * 5 + ["current"]
    path.write_bytes(raw_bytes(names, types, table))
    return path


def measure_file(path, fb_direction="rise"):
    _, data = read_raw(path)
    time, ref, fb, spine, dco, decision, current = require(
        data, ["time", "v(ref)", "v(fb)", "v(spine)", "v(outp)", "v(decision)", "i(vmeas)"])
    ref_edges = crossings(time, ref, VDD / 2, "rise")
    decisions = sample_levels(time, decision, ref_edges + REF_PERIOD / 2, VDD / 2)
    report = lock_report(ref_edges, crossings(time, fb, VDD / 2, fb_direction),
                         crossings(time, spine, VDD / 2, "rise"),
                         crossings(time, dco, VDD / 2, "rise"), N, t_stop=T_STOP,
                         decisions=decisions)
    power = mean_power_mw(time, current, VDD, report.window_start, report.window_end)
    return report, power


def test_loop_waveform_measured_from_a_raw_file(tmp_path):
    report, power = measure_file(loop_file(tmp_path / "loop.raw"))
    assert report.locked == 1
    assert report.static_phase_error_ps == pytest.approx(5.0, abs=1e-3)
    assert report.dj_pp_ps == pytest.approx(3.2, abs=0.05)
    assert report.reversals_before_window == 30
    assert list(report.cycle_counts) == [N] * 16
    assert power == pytest.approx(0.70, abs=1e-3)


def test_late_and_early_feedback_through_the_file(tmp_path):
    late, _ = measure_file(loop_file(tmp_path / "late.raw", phase=7 * PS))
    early, _ = measure_file(loop_file(tmp_path / "early.raw", phase=-7 * PS))
    assert late.static_phase_error_ps == pytest.approx(7.0, abs=1e-3)
    assert early.static_phase_error_ps == pytest.approx(-7.0, abs=1e-3)


def test_falling_feedback_edges_read_differently(tmp_path):
    # The feedback pulse is a quarter cycle wide, so its falling edges are 1 ns late.
    report, _ = measure_file(loop_file(tmp_path / "loop.raw"), fb_direction="fall")
    assert report.static_phase_error_ps == pytest.approx(1005.0, abs=1e-3)
    assert report.locked == 0


def test_run_stopping_two_cycles_early_raises(tmp_path):
    path = loop_file(tmp_path / "short.raw", stop=T_STOP - 2 * REF_PERIOD)
    with pytest.raises(MeasurementError, match="cut short"):
        measure_file(path)


def test_truncated_loop_file_raises(tmp_path):
    path = loop_file(tmp_path / "loop.raw")
    blob = path.read_bytes()
    path.write_bytes(blob[:len(blob) * 9 // 10])
    with pytest.raises(MeasurementError, match="truncated"):
        measure_file(path)
