"""Parameters of the behavioural model from block benches, and the model's own figures."""

import math

import numpy as np

from .rf import BOLTZMANN, T0
from .wave import MeasurementError

MIXING = math.sqrt(2) / math.pi  # IF share of a port tone through a 25% quadrature mixer
ONE_DB = 10 ** (-1 / 20)
SOURCE = 100.0  # antenna, differential


PHASES = np.linspace(0, 2 * math.pi, 721)[:-1]


def fundamental(transfer, amplitude):
    """Amplitude of the fundamental when a sine of this amplitude drives a static transfer."""
    wave = transfer(amplitude * np.cos(PHASES))
    return float(2 * np.mean(wave * np.cos(PHASES)))


def compression_amplitude(transfer, slope, top):
    """Smallest drive amplitude, up to top, at which the fundamental falls 1 dB below slope times the drive."""
    amplitudes = np.geomspace(top / 200, top, 400)
    ratio = np.array([fundamental(transfer, a) / (slope * a) for a in amplitudes])
    below = np.nonzero(ratio <= ONE_DB)[0]
    if not len(below) or below[0] == 0:
        raise MeasurementError("the transfer does not compress by 1 dB inside its sweep")
    k = below[0]
    share = (ratio[k - 1] - ONE_DB) / (ratio[k - 1] - ratio[k])
    return float(amplitudes[k - 1] + share * (amplitudes[k] - amplitudes[k - 1]))


# A sine of this amplitude, over the limit, drives a tanh into 1 dB of compression.
TANH_KNEE = compression_amplitude(np.tanh, 1.0, 4.0)


def pole_from_corner(corner_hz, reference=100e3):
    """The pole of a one-pole low-pass whose response falls 3 dB below its value at the reference at corner_hz."""
    square = corner_hz ** 2 - 2 * reference ** 2
    if corner_hz <= reference or square <= 0:
        raise MeasurementError(f"a corner of {corner_hz:g} Hz lies too near the reference {reference:g} Hz")
    return math.sqrt(square)


def swing_limit(current, voltage):
    """The limit L of a tanh that compresses a sine by 1 dB where the measured DC transfer does.

    The small-signal slope is taken across zero from the nearest points on each side. The sine's fundamental is taken
    through the DC transfer (quasi-static, for tones well inside the channel), so a hard clip and a
    soft one both give the tanh that matches their 1 dB point.
    """
    current, voltage = np.asarray(current, float), np.asarray(voltage, float)
    if len(current) < 9 or len(current) != len(voltage) or np.any(np.diff(current) <= 0):
        raise MeasurementError("a swing limit needs a rising current sweep through zero")
    if not current[0] < 0 < current[-1]:
        raise MeasurementError("the current sweep does not pass through zero")
    above = int(np.searchsorted(current, 0.0, side="right"))
    below = above - 1 if current[above - 1] < 0 else above - 2
    slope = (voltage[above] - voltage[below]) / (current[above] - current[below])
    if slope == 0:
        raise MeasurementError("the DC transfer has no gain")
    offset = np.interp(0.0, current, voltage)
    top = min(-current[0], current[-1])

    def transfer(drive):
        return np.interp(drive, current, voltage) - offset

    amplitude = compression_amplitude(transfer, slope, top)
    return abs(slope) * amplitude / TANH_KNEE


def noise_densities(frequency, output_density, gain, pole, low=5e3, high=500e3):
    """Added noise referred to the antenna port, white (V^2/Hz) and its 1/f corner (Hz).

    The output density (V/rtHz) is divided by the gain and the pole, and a + b / f is fitted in
    relative terms. The source's own noise at the matched port, kT Rs from each sideband, is taken
    off the white part.
    """
    frequency = np.asarray(frequency, float)
    density = np.abs(np.asarray(output_density))
    if gain <= 0 or pole <= 0:
        raise MeasurementError("noise densities need a gain and a pole")
    pick = (frequency >= low) & (frequency <= high)
    if pick.sum() < 4:
        raise MeasurementError(f"the noise sweep holds too few points from {low:g} to {high:g} Hz")
    f = frequency[pick]
    referred = density[pick] ** 2 * (1 + (f / pole) ** 2) / gain ** 2
    basis = np.column_stack([np.ones_like(f), 1 / f]) / referred[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    added = white - 2 * BOLTZMANN * T0 * SOURCE
    if added <= 0 or flicker < 0:
        raise MeasurementError(f"the fitted noise ({white:.3g} V^2/Hz white, {flicker:.3g} flicker) is below the source's own")
    return float(added), float(flicker / added)


def model_noise_figure_db(white, corner_hz, pole, low=10e3, high=500e3):
    """Noise figure of the model as the noise bench defines it: the output noise over low to high,
    shaped by the pole, against the source's own unshaped, both referred through the same gain."""
    frequency = np.geomspace(low, high, 2000)
    source = 2 * BOLTZMANN * T0 * SOURCE
    density = (source + white * (1 + corner_hz / frequency)) / (1 + (frequency / pole) ** 2)
    return 10 * math.log10(float(np.trapezoid(density, frequency)) / (source * (high - low)))


def available_dbm(port_amplitude):
    """Available power of a matched 100 ohm source whose port amplitude is half its EMF."""
    if port_amplitude <= 0:
        raise MeasurementError("a power needs a positive amplitude")
    return 10 * math.log10(port_amplitude ** 2 / (2 * SOURCE) / 1e-3)


def port_amplitude(dbm):
    return math.sqrt(2 * SOURCE * 1e-3 * 10 ** (dbm / 10))


def p1db(levels, gains_db):
    """Input level at which the gain falls 1 dB below its value at the lowest level.

    Levels must rise. The first crossing is interpolated linearly in dB. A sweep that never
    compresses by 1 dB fails rather than report its end.
    """
    levels, gains_db = np.asarray(levels, float), np.asarray(gains_db, float)
    if len(levels) < 3 or len(levels) != len(gains_db) or not np.all(np.isfinite(gains_db)):
        raise MeasurementError("a compression sweep needs three or more levels with finite gains")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("the levels of a compression sweep must rise")
    target = gains_db[0] - 1
    below = np.nonzero(gains_db <= target)[0]
    if not len(below):
        raise MeasurementError(f"the gain never falls 1 dB up to {levels[-1]:g} dBm")
    k = below[0]
    if k == 0:
        raise MeasurementError("the sweep starts compressed")
    share = (gains_db[k - 1] - target) / (gains_db[k - 1] - gains_db[k])
    return float(levels[k - 1] + share * (levels[k] - levels[k - 1]))


def gain_error_db(model_db, transistor_db):
    """The largest absolute difference between model and transistor gains, channel by channel."""
    if set(model_db) != set(transistor_db) or not model_db:
        raise MeasurementError("model and transistors must give the same channels")
    return max(abs(model_db[name] - transistor_db[name]) for name in model_db)
