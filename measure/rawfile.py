"""Reader for ngspice raw files with real transient data.

The header is checked here; spicelib's RawRead reads the point data.
"""

import warnings
from pathlib import Path

import numpy as np
from spicelib import RawRead

from .errors import MeasurementError

REQUIRED_FIELDS = ("Flags", "No. Variables", "No. Points")


def _header(blob, path):
    fields = {}
    variables = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise MeasurementError(f"{path}: header ends before Binary: or Values:")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if line in ("Binary:", "Values:"):
            return fields, variables, line[:-1].lower(), position

        # variable lines are tab-indented
        if line[:1] in ("\t", " ") and "Variables" in fields:
            variables.append(line.split())
            continue

        key, colon, value = line.partition(":")
        if not colon or not key.strip():
            raise MeasurementError(f"{path}: garbled header line {line!r}")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables" and value.strip():
            variables.append(value.split())


def _count(fields, key, path):
    text = fields[key]
    try:
        value = int(text)
    except ValueError:
        raise MeasurementError(f"{path}: {key} is {text!r}, not a count") from None
    if value < 0:
        raise MeasurementError(f"{path}: {key} is negative")
    return value


def read_raw(path):
    """Names in file order and a dict name -> numpy array, time under "time"."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise MeasurementError(f"cannot read raw file {path}: {error}") from None

    fields, variables, form, start = _header(blob, path)

    # header fields
    for key in REQUIRED_FIELDS:
        if key not in fields:
            raise MeasurementError(f"{path}: header has no {key} field")
    if "Variables" not in fields:
        raise MeasurementError(f"{path}: header has no Variables field")
    flags = fields["Flags"].lower().split()
    if "real" not in flags:
        raise MeasurementError(f"{path}: flags {fields['Flags']!r}, only real data is read")
    count = _count(fields, "No. Variables", path)
    points = _count(fields, "No. Points", path)
    if count < 2:
        raise MeasurementError(f"{path}: {count} variables, need time and one more")
    if points == 0:
        raise MeasurementError(f"{path}: no points")

    # variable table
    if len(variables) != count:
        raise MeasurementError(f"{path}: {len(variables)} variable lines for {count} variables")
    names = []
    for index, entry in enumerate(variables):
        if len(entry) < 3 or entry[0] != str(index):
            raise MeasurementError(f"{path}: garbled variable line {' '.join(entry)!r}")
        names.append(entry[1].lower())
    if names[0] != "time" and variables[0][2].lower() != "time":
        raise MeasurementError(f"{path}: first vector is {names[0]!r}, not time")
    names[0] = "time"
    if len(set(names)) != count:
        raise MeasurementError(f"{path}: repeated vector names")

    # point data, read by spicelib once the header has passed the checks above
    if form == "binary":
        needed = points * count * 8
        if len(blob) - start < needed:
            raise MeasurementError(
                f"{path}: truncated, {(len(blob) - start) // (8 * count)} of {points} points")
    table = _spicelib_table(path, names, points)

    time = table[:, 0].copy()
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: data holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time is not monotonic")
    data = {name: table[:, column].copy() for column, name in enumerate(names)}
    return names, data


def _spicelib_table(path, names, points):
    """The first plot's points as a (points, variables) array, read by spicelib."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            raw = RawRead(str(path), dialect="ngspice", verbose=False)
            read = [name.lower() for name in raw.get_trace_names()]
            columns = [np.asarray(raw.get_trace(name).get_wave(), dtype=float)
                       for name in raw.get_trace_names()]
    except Exception as error:  # spicelib raises its own, KeyError and ValueError
        raise MeasurementError(f"{path}: truncated or unreadable point data "
                               f"({type(error).__name__}: {error})") from None
    if read[1:] != names[1:] or any(column.size != points for column in columns):
        raise MeasurementError(f"{path}: spicelib read {read} with "
                               f"{[column.size for column in columns]} points")
    return np.column_stack(columns)


def _aliases(name):
    name = name.lower()
    yield name
    if name.startswith("v(") and name.endswith(")"):
        yield name[2:-1]
    elif name.startswith("i(") and name.endswith(")"):
        yield name[2:-1] + "#branch"
    elif name.endswith("#branch"):
        yield f"i({name[:-7]})"
    else:
        yield f"v({name})"


def require(data, names):
    """The arrays of the named vectors, in order.

    A node voltage may be asked for as v(a) or a, and a source current as i(vmeas)
    or vmeas#branch, because ngspice versions differ in how they write them.
    """
    if isinstance(names, str):
        names = [names]
    found = []
    missing = []
    for name in names:
        match = next((alias for alias in _aliases(name) if alias in data), None)
        if match is None:
            missing.append(name)
        else:
            found.append(data[match])
    if missing:
        raise MeasurementError(
            f"missing vectors {', '.join(missing)}; the file holds {', '.join(data)}")
    return found
