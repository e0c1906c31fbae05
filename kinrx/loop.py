"""Loop gain by Tian's method, and its phase margin and crossover."""

import math

import numpy as np

from .wave import MeasurementError


def tian(current_v, voltage_v, current_i, voltage_i):
    """Loop gain from the two .ac runs of a Tian probe (a source `vprobe x y` and `iprobe 0 x`).

    current_v, voltage_v: i(vprobe) and v(x) with the voltage source driven (1 V);
    current_i, voltage_i: the same with the current source driven (1 A).
    Returns T, positive at low frequency for negative feedback.
    """
    a, b, c, d = (np.asarray(x, complex) for x in (current_v, voltage_v, current_i, voltage_i))
    return -1 / (1 - 1 / (2 * (a * d - b * c) + b + c))


def margins(frequency, gain):
    """(phase margin in degrees, crossover in Hz) of a loop gain T(f).

    The crossover is the first fall of |T| through 1, and the margin is 180 degrees plus the phase
    of T there, with the phase unwrapped from its value at the start of the sweep.
    """
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if len(frequency) < 3 or len(frequency) != len(gain) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the loop gain needs a rising frequency sweep")
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("the loop gain is not finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, below 1: no crossover to judge")
    if gain[0].real <= 0:
        raise MeasurementError("the loop gain is not positive at the start of the sweep: the loop is not negative feedback")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if not len(falls):
        raise MeasurementError("the loop gain never falls through 1 in the sweep")
    k = falls[0]
    phase = np.unwrap(np.angle(gain))
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    log_f = math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k]))
    lag = phase[k] + share * (phase[k + 1] - phase[k])
    return 180 + math.degrees(lag), math.exp(log_f)
