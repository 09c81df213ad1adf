"""pytest.approx without its default absolute tolerance of 1e-12, which would
pass any pair of figures in seconds or 1/Hz."""

import pytest


def approx(expected, **tolerance):
    tolerance.setdefault("rel", 1e-6)
    tolerance.setdefault("abs", 0.0)
    return pytest.approx(expected, **tolerance)
