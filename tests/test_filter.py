import math

import numpy as np
import pytest

from kinrx.filter import corner
from kinrx.wave import MeasurementError

F = np.geomspace(10e3, 100e6, 201)


def pole(f3db, gain=15e3):
    return gain / (1 + 1j * F / f3db)


def test_first_order_corner():
    # |Z| falls to 1/sqrt(2) of its 100 kHz value at p sqrt(1 + 2 (100k / p)^2)
    assert corner(F, pole(680e3)) == pytest.approx(680e3 * math.sqrt(1 + 2 * (100e3 / 680e3) ** 2), rel=0.005)


def test_corner_is_not_the_pole_of_a_second_order_response():
    response = pole(680e3) / (1 + 1j * F / 2e6)
    assert corner(F, response) < 0.95 * 680e3


def test_flat_response_fails():
    with pytest.raises(MeasurementError):
        corner(F, np.full_like(F, 1.0, dtype=complex))


def test_reference_outside_sweep_fails():
    with pytest.raises(MeasurementError):
        corner(F[60:], pole(680e3)[60:], reference=100e3)
