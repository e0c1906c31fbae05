"""DC current in each mixer switch, read from the series resistor that feeds it."""

import numpy as np

from .wave import MeasurementError, uniform


def quarters(t, gate, threshold):
    """Mask of the samples where this switch's LO phase is above the threshold."""
    return np.asarray(gate) > threshold


def switch_dc(t, v_resistor, gate, resistance, start, period, threshold, step=None):
    """Mean current of one switch over whole LO periods from start on.

    Each series resistor carries the current of exactly one switch during that switch's quarter,
    so the switch's mean current is the resistor current integrated over the switch's own
    quarters, divided by the length of the window.
    """
    t, v_resistor, gate = (np.asarray(x, float) for x in (t, v_resistor, gate))
    if not len(t) == len(v_resistor) == len(gate):
        raise MeasurementError("the traces of switch_dc differ in length")
    if resistance <= 0:
        raise MeasurementError("the series resistance must be positive")
    whole = int((t[-1] - start) / period + 1e-6)
    if start < t[0] or whole < 1:
        raise MeasurementError("switch_dc needs at least one whole LO period after the start")
    stop = start + whole * period
    step = step or period / 400
    grid, volts = uniform(t, v_resistor, step)
    _, drive = uniform(t, gate, step)
    inside = (grid >= start) & (grid < stop - step / 2)
    on = quarters(grid, drive, threshold) & inside
    if not on.any():
        raise MeasurementError("the switch's LO phase never rose above the threshold")
    share = on.sum() / inside.sum()
    if not 0.15 < share < 0.35:
        raise MeasurementError(f"the LO phase is high for {share:.2f} of the period, not a quarter")
    return float(volts[on].sum() / inside.sum() / resistance)


def largest(currents):
    """The switch DC current of largest magnitude, with its sign dropped."""
    currents = list(currents)
    if not currents:
        raise MeasurementError("no switch current was measured")
    return max(abs(current) for current in currents)
