"""Source termination and noise figure arithmetic."""

import math

import numpy as np

from .wave import MeasurementError

BOLTZMANN = 1.380649e-23
T0 = 290.0


def r_term(impedance):
    """The reflected source resistance 1/Re(Y) of a complex impedance."""
    admittance = 1 / complex(impedance)
    if admittance.real <= 0:
        raise MeasurementError(f"the source impedance {impedance} has no positive resistance")
    return 1 / admittance.real


def integrate(frequency, density_squared, low, high):
    """Integral of a one-sided density in V^2/Hz over [low, high], trapezoidal on the given points."""
    frequency, density_squared = np.asarray(frequency, float), np.asarray(density_squared, float)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"the noise sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if np.any(density_squared < 0):
        raise MeasurementError("a noise density is negative")
    grid = np.geomspace(low, high, 2000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density_squared, 1e-60))))
    return float(np.trapezoid(values, grid))


def noise_figure_db(output_noise_squared, gain, source_resistance, bandwidth):
    """NF from the integrated output noise (V^2), referred to the antenna through the voltage gain.

    The reference is the source's noise at the matched port, kT Rs a hertz, folded from both
    sidebands into the baseband: 2 G^2 kT Rs times the bandwidth.
    """
    if gain <= 0 or source_resistance <= 0 or bandwidth <= 0 or output_noise_squared <= 0:
        raise MeasurementError("noise figure needs positive noise, gain, source resistance and bandwidth")
    reference = 2 * gain ** 2 * BOLTZMANN * T0 * source_resistance * bandwidth
    return 10 * math.log10(output_noise_squared / reference)


def reflection(port, emf):
    """S11 in dB of a port driven from a matched source, from the port and source-EMF tones.

    The incident wave is half the EMF; the reflected wave is the port voltage less the incident.
    """
    if emf.amplitude <= 0:
        raise MeasurementError("the source has no tone")
    incident = emf.amplitude / 2 * np.exp(1j * np.radians(emf.phase_deg))
    voltage = port.amplitude * np.exp(1j * np.radians(port.phase_deg))
    ratio = abs((voltage - incident) / incident)
    if ratio <= 0:
        raise MeasurementError("no reflected wave: S11 is minus infinity")
    return 20 * math.log10(ratio)
