"""Conversion gain from the baseband tone and the TIA transimpedance."""

import math

from .wave import MeasurementError


def conversion_gain(tone_amplitude, zt_if, zt_low, port_amplitude):
    """Voltage gain from the matched RF port to one differential baseband output.

    The tone's current into the virtual grounds is its output amplitude over the transimpedance at
    the IF; the gain is that current times the transimpedance at 100 kHz, over the port amplitude.
    """
    if min(tone_amplitude, abs(zt_if), abs(zt_low), port_amplitude) <= 0:
        raise MeasurementError("conversion gain needs a tone, both transimpedances and the port amplitude")
    return tone_amplitude / abs(zt_if) * abs(zt_low) / port_amplitude


def db(ratio):
    if ratio <= 0:
        raise MeasurementError("a gain in dB needs a positive ratio")
    return 20 * math.log10(ratio)
