"""Writes tests/cases/logic_synthetic.toml, a made-up DCO for the logic bench.

The table is not a measurement. Each band adds a unit capacitance of 150 fine
LSB, the fine LSB is 0.035% of the capacitance at band 0, and band 0 reaches
6.8 GHz at fine code 255. Run from the repository root.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.params import ParameterSet, dump  # noqa: E402

TOP_HZ = 6.8e9
FINE_UNIT = 0.00035
BAND_UNIT = 150 * FINE_UNIT


def period(band, fine):
    return (1 + band * BAND_UNIT + (255 - fine) * FINE_UNIT) / TOP_HZ


def table():
    bands = np.arange(128)
    return ParameterSet(
        corner="typical", process="tt", vdd=0.7, temp=25.0, cscale=1.0, wire=1.0,
        bands=bands,
        period_fine0_s=period(bands, 0),
        period_fine128_s=period(bands, 128),
        period_fine255_s=period(bands, 255),
        drift_bands=np.array([0, 127]),
        vdd_points=np.array([0.665, 0.7, 0.735]),
        vdd_ratio=np.array([[0.96, 1.0, 1.04], [0.96, 1.0, 1.04]]),
        temp_points=np.array([0.0, 25.0, 105.0]),
        temp_ratio=np.array([[1.02, 1.0, 0.94], [1.02, 1.0, 0.94]]),
        detector_offset_s=1e-12,
        detector_noise_s=0.3e-12,
        white_fm=0.0,
        flicker_fm=0.0,
        provisional=True,
    )


if __name__ == "__main__":
    dump(table(), "tests/cases/logic_synthetic.toml", "tests/logic/synthetic.py",
         "none, a made-up capacitive DCO for the logic bench")
