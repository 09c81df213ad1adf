"""Parameter set of one corner, read from and written to TOML."""

import math
import tomllib
from dataclasses import MISSING, dataclass, field, fields
from pathlib import Path

import numpy as np

ARRAY_FIELDS = ("bands", "period_fine0_s", "period_fine128_s", "period_fine255_s",
                "drift_bands", "vdd_points", "vdd_ratio", "temp_points", "temp_ratio")
DRIFT_COLUMNS = 6              # vdd, temp, band, period at fine 0, 128 and 255
MATCH = 1e-6                    # largest gap in V or C within one point


class ParameterError(ValueError):
    pass


@dataclass
class ParameterSet:
    corner: str
    process: str
    vdd: float
    temp: float
    cscale: float
    wire: float

    # band table: DCO period at fine codes 0, 128 and 255
    bands: np.ndarray
    period_fine0_s: np.ndarray
    period_fine128_s: np.ndarray
    period_fine255_s: np.ndarray

    # drift: frequency ratio to the calibration point, per drift band and point
    drift_bands: np.ndarray
    vdd_points: np.ndarray
    vdd_ratio: np.ndarray
    temp_points: np.ndarray
    temp_ratio: np.ndarray

    # detector, in seconds of phase error at the inputs
    detector_offset_s: float
    detector_noise_s: float

    # DCO frequency noise, S_y(f) = white_fm + flicker_fm / f (one-sided, 1/Hz)
    white_fm: float
    flicker_fm: float

    # periods measured at other supplies and temperatures, a row per point and band
    drift_periods: np.ndarray = field(default_factory=lambda: np.zeros((0, DRIFT_COLUMNS)))

    fine_step_max_pct: float = math.nan
    time_step_s: float = math.nan
    provisional: bool = False
    generator: str = ""
    run: str = ""
    notes: list = field(default_factory=list)

    def __post_init__(self):
        for name in ARRAY_FIELDS:
            setattr(self, name, np.asarray(getattr(self, name), dtype=float))
        self.bands = self.bands.astype(int)
        self.drift_bands = self.drift_bands.astype(int)
        # numpy would read a quoted number as a number, so the rows from a file are
        # checked item by item; a short row makes a ragged list that numpy refuses.
        rows = self.drift_periods
        if isinstance(rows, list) and not all(
                isinstance(row, list) and all(isinstance(item, (int, float))
                                              and not isinstance(item, bool) for item in row)
                for row in rows):
            raise ParameterError("drift_periods holds a row that is not a list of numbers")
        try:
            rows = np.asarray(rows, dtype=float)
        except (TypeError, ValueError):
            raise ParameterError("drift_periods holds a row that is not six numbers") from None
        self.drift_periods = rows.reshape(0, DRIFT_COLUMNS) if rows.size == 0 else rows
        self.check()

    def check(self):
        count = self.bands.size
        if count == 0:
            raise ParameterError("empty band table")
        if np.any(np.diff(self.bands) <= 0):
            raise ParameterError("band codes must increase")
        for name in ("period_fine0_s", "period_fine128_s", "period_fine255_s"):
            values = getattr(self, name)
            if values.shape != (count,):
                raise ParameterError(f"{name} has {values.size} values for {count} bands")
            if not np.all(np.isfinite(values) & (values > 0)):
                raise ParameterError(f"{name} holds a period that is not positive")
        # a higher fine code runs faster
        if np.any(self.period_fine255_s >= self.period_fine0_s):
            raise ParameterError("fine code 255 is not faster than code 0 in every band")
        drift = self.drift_bands.size
        if drift == 0:
            raise ParameterError("no drift band")
        if np.any(np.diff(self.drift_bands) <= 0):
            raise ParameterError("drift bands must increase")
        for points, ratio, what in ((self.vdd_points, self.vdd_ratio, "vdd"),
                                    (self.temp_points, self.temp_ratio, "temp")):
            if points.ndim != 1 or points.size < 2 or np.any(np.diff(points) <= 0):
                raise ParameterError(f"{what}_points must be at least two increasing values")
            if ratio.shape != (drift, points.size):
                raise ParameterError(f"{what}_ratio must be {drift} by {points.size}")
            if not np.all(np.isfinite(ratio) & (ratio > 0)):
                raise ParameterError(f"{what}_ratio holds a value that is not positive")
        self._check_drift_periods()
        for name in ("detector_offset_s", "detector_noise_s", "white_fm", "flicker_fm"):
            if not math.isfinite(getattr(self, name)):
                raise ParameterError(f"{name} is not a number")
        for name in ("detector_noise_s", "white_fm", "flicker_fm"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} is negative")

    def _check_drift_periods(self):
        rows = self.drift_periods
        if rows.ndim != 2 or rows.shape[1] != DRIFT_COLUMNS:
            raise ParameterError("drift_periods must hold rows of six numbers")
        if not np.all(np.isfinite(rows)):
            raise ParameterError("drift_periods holds a value that is not a number")
        vdd, temp, band, slow, _, fast = rows.T
        if np.any(vdd <= 0):
            raise ParameterError("drift_periods holds a supply that is not positive")
        if np.any(band < 0) or np.any(band != np.round(band)):
            raise ParameterError("drift_periods holds a band that is not a whole code")
        if np.any(rows[:, 3:] <= 0):
            raise ParameterError("drift_periods holds a period that is not positive")
        if np.any(fast >= slow):
            raise ParameterError("drift_periods has a band where fine code 255 is not faster "
                                 "than code 0")
        same = ((np.abs(vdd[:, None] - vdd) <= MATCH) & (np.abs(temp[:, None] - temp) <= MATCH)
                & (band[:, None] == band))
        if np.count_nonzero(same) > len(rows):
            raise ParameterError("drift_periods measures a band twice at one point")

    @property
    def walk_per_second(self):
        """Variance growth of the DCO's timing error from white FM noise (s^2/s)."""
        return self.white_fm / 2


def load(path):
    """The parameter set of one corner from its TOML file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: {error}") from None

    # the first lines name the generator and the run
    head = text.splitlines()[:2]
    if len(head) < 2 or not all(line.startswith("#") for line in head):
        raise ParameterError(f"{path}: the first two lines must name the generator and the run")

    flat = {}
    for key, value in data.items():
        if isinstance(value, dict):
            flat.update(value)
        else:
            flat[key] = value
    names = {item.name for item in fields(ParameterSet)}
    unknown = sorted(set(flat) - names)
    if unknown:
        raise ParameterError(f"{path}: unknown keys {unknown}")
    missing = [item.name for item in fields(ParameterSet)
               if item.name not in flat and item.default is MISSING
               and item.default_factory is MISSING]
    if missing:
        raise ParameterError(f"{path}: missing keys {missing}")
    flat.setdefault("generator", head[0].lstrip("# ").strip())
    flat.setdefault("run", head[1].lstrip("# ").strip())
    return ParameterSet(**flat)


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if isinstance(value, (float, np.floating)):
        return repr(float(value))
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    array = np.asarray(value)
    if array.ndim == 0:
        return _value(array.item())
    if array.ndim == 1:
        return "[" + ", ".join(_value(item) for item in array.tolist()) + "]"
    return "[\n" + ",\n".join("  " + _value(row) for row in array) + ",\n]"


GROUPS = {
    "band_table": ("bands", "period_fine0_s", "period_fine128_s", "period_fine255_s"),
    "drift": ("drift_bands", "vdd_points", "vdd_ratio", "temp_points", "temp_ratio"),
    "detector": ("detector_offset_s", "detector_noise_s"),
    "dco_noise": ("white_fm", "flicker_fm"),
    "drift_table": ("drift_periods",),
}


def _rows(rows):
    """drift_periods a row a line, the band as a whole code."""
    if len(rows) == 0:
        return "[]"
    lines = [f"  [{_value(vdd)}, {_value(temp)}, {int(band)}, "
             + ", ".join(_value(period) for period in periods) + "]"
             for vdd, temp, band, *periods in np.asarray(rows).tolist()]
    return "[\n" + ",\n".join(lines) + ",\n]"


def dump(params, path, generator, run):
    """Write params as TOML whose first two lines name the generator and the run."""
    grouped = {name for group in GROUPS.values() for name in group}
    lines = [f"# Generated by {generator}. Do not edit.", f"# Run: {run}", ""]
    for item in fields(ParameterSet):
        if item.name in grouped or item.name in ("generator", "run"):
            continue
        lines.append(f"{item.name} = {_value(getattr(params, item.name))}")
    for group, names in GROUPS.items():
        lines += ["", f"[{group}]"]
        for name in names:
            if name == "drift_periods":
                lines += ["# vdd (V), temp (C), band, period at fine 0, 128 and 255 (s)",
                          f"{name} = {_rows(params.drift_periods)}"]
            else:
                lines.append(f"{name} = {_value(getattr(params, name))}")
    Path(path).write_text("\n".join(lines) + "\n")
