"""Corner frequency of a low-pass response."""

import numpy as np

from .wave import MeasurementError, at


def corner(frequency, response, reference=100e3):
    """The first frequency above the reference where |response| falls 3 dB below its value there."""
    frequency, magnitude = np.asarray(frequency, float), np.abs(np.asarray(response))
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the response needs a rising frequency sweep")
    level = abs(at(frequency, magnitude, reference)) / np.sqrt(2)
    above = frequency > reference
    falls = np.nonzero(above[1:] & (magnitude[:-1] > level) & (magnitude[1:] <= level))[0]
    if not len(falls):
        raise MeasurementError("the response never falls 3 dB below its level at the reference")
    k = falls[0]
    share = (np.log(magnitude[k]) - np.log(level)) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    return float(np.exp(np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k]))))
