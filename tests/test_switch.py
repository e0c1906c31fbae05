import numpy as np
import pytest

from kinrx.switch import switch_dc
from kinrx.wave import MeasurementError

PERIOD = 1 / 2.44e9
R = 1300.0


def lo(t, phase):
    """A 25% LO phase, high during the given quarter."""
    quarter = np.floor(((t / PERIOD) % 1) * 4).astype(int)
    return np.where(quarter == phase, 1.2, 0.0)


def resistor_voltage(t, shares):
    """The voltage across a series resistor whose switches carry the given DC currents in their quarters."""
    quarter = np.floor(((t / PERIOD) % 1) * 4).astype(int)
    ripple = 2e-3 * np.sin(2 * np.pi * 4 * 2.44e9 * t)  # a full cycle in each quarter
    return np.choose(quarter, [4 * share * R for share in shares]) + ripple


@pytest.fixture
def trace():
    t = np.linspace(0, 40 * PERIOD, 40 * 800 + 1)
    return t, resistor_voltage(t, [2e-6, 0.0, -0.5e-6, 0.0])


def test_known_dc_share_in_one_quarter(trace):
    t, v = trace
    assert switch_dc(t, v, lo(t, 0), R, 10 * PERIOD, PERIOD, 0.6) == pytest.approx(2e-6, rel=0.02)
    assert switch_dc(t, v, lo(t, 1), R, 10 * PERIOD, PERIOD, 0.6) == pytest.approx(0.0, abs=2e-8)
    assert switch_dc(t, v, lo(t, 2), R, 10 * PERIOD, PERIOD, 0.6) == pytest.approx(-0.5e-6, rel=0.02)


def test_wrong_quarter_or_resistance_is_seen(trace):
    t, v = trace
    right = switch_dc(t, v, lo(t, 0), R, 10 * PERIOD, PERIOD, 0.6)
    assert switch_dc(t, v, lo(t, 0), 2 * R, 10 * PERIOD, PERIOD, 0.6) == pytest.approx(right / 2, rel=1e-6)
    assert abs(switch_dc(t, v, lo(t, 3), R, 10 * PERIOD, PERIOD, 0.6)) < 0.05 * right


def test_drive_that_is_not_a_quarter_fails(trace):
    t, v = trace
    with pytest.raises(MeasurementError):
        switch_dc(t, v, np.full_like(t, 1.2), R, 10 * PERIOD, PERIOD, 0.6)
    with pytest.raises(MeasurementError):
        switch_dc(t, v, np.zeros_like(t), R, 10 * PERIOD, PERIOD, 0.6)


def test_too_short_a_window_fails(trace):
    t, v = trace
    with pytest.raises(MeasurementError):
        switch_dc(t, v, lo(t, 0), R, 39.5 * PERIOD, PERIOD, 0.6)
    with pytest.raises(MeasurementError):
        switch_dc(t[:10], v, lo(t, 0), R, 10 * PERIOD, PERIOD, 0.6)


def test_largest_magnitude_in_both_orders():
    from kinrx.switch import largest

    assert largest([0.2e-6, -0.9e-6, 0.1e-6]) == pytest.approx(0.9e-6)
    assert largest([0.1e-6, -0.9e-6, 0.2e-6][::-1]) == pytest.approx(0.9e-6)
    with pytest.raises(MeasurementError):
        largest([])
