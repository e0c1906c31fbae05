"""Amplitude and phase of a tone that rides on a settling baseband pole."""

import math
from dataclasses import dataclass

import numpy as np

from .wave import MeasurementError, uniform


@dataclass
class Tone:
    amplitude: float
    phase_deg: float  # y = amplitude * cos(2 pi f t + phase)
    offset: float
    tail: float  # size of the decaying term at the start of the window
    tau: float


def _solve(t, y, omegas, tau):
    start = t[0]
    basis = [wave for omega in omegas for wave in (np.cos(omega * t), np.sin(omega * t))]
    basis.append(np.ones_like(t))
    if tau:
        basis.append(np.exp(-(t - start) / tau))
    matrix = np.column_stack(basis)
    solution, *_ = np.linalg.lstsq(matrix, y, rcond=None)
    residual = float(np.sum((matrix @ solution - y) ** 2))
    return solution, residual


def fit(t, y, frequency, start, stop, step=None, decay=True):
    """Least-squares fit of cosine, sine, offset and a slow exponential decay over [start, stop].

    The decay's time constant is found by a search over 10 ns to 10 us; the rest is linear. The
    window should hold whole periods of the tone (two IF periods in the conversion bench). With
    decay False the fit is of cosine, sine and offset alone.
    """
    return fit_tones(t, y, [frequency], start, stop, step, decay)[0]


def fit_tones(t, y, frequencies, start, stop, step=None, decay=True, periods=1.0):
    """The fit of `fit` with a cosine and a sine for each of several tones, all solved at once.

    The window should hold whole periods of the lowest tone, and must hold the given number of
    them. One Tone is returned for each frequency, in the order given, and all share the offset
    and the decay.
    """
    frequencies = [float(frequency) for frequency in frequencies]
    if not frequencies or min(frequencies) <= 0 or len(set(frequencies)) != len(frequencies):
        raise MeasurementError(f"a tone fit needs distinct positive frequencies, not {frequencies}")
    t, y = np.asarray(t, float), np.asarray(y, float)
    if len(t) != len(y) or len(t) < 8:
        raise MeasurementError("too few samples for a tone fit")
    if not (t[0] <= start < stop <= t[-1] * (1 + 1e-9)):
        raise MeasurementError(f"the fit window {start:g} to {stop:g} s is not inside the trace ({t[0]:g} to {t[-1]:g} s)")
    if (stop - start) * min(frequencies) < periods * (1 - 1e-6):
        share = "one period" if periods == 1 else f"{periods:g} of a period"
        raise MeasurementError(f"the fit window holds less than {share}")
    step = step or 1 / (max(frequencies) * 200)
    grid, values = uniform(t, y, step)
    inside = (grid >= start) & (grid <= stop)
    grid, values = grid[inside], values[inside]
    if len(grid) < 2 * len(frequencies) + 3:
        raise MeasurementError("too few samples in the fit window")
    omegas = [2 * math.pi * frequency for frequency in frequencies]

    def tones(solution, offset, tail, tau):
        return [Tone(math.hypot(a, b), math.degrees(math.atan2(-b, a)), offset, tail, tau)
                for a, b in zip(solution[0::2], solution[1::2])]

    count = 2 * len(omegas)
    if not decay:
        solution, _ = _solve(grid, values, omegas, None)
        return tones(solution[:count], solution[count], 0.0, math.inf)

    best = None
    for tau in np.geomspace(10e-9, 10e-6, 61):
        solution, residual = _solve(grid, values, omegas, tau)
        if best is None or residual < best[1]:
            best = (solution, residual, tau)
    low, high = best[2] / 1.13, best[2] * 1.13
    for _ in range(40):
        middle_low, middle_high = low + (high - low) / 3, high - (high - low) / 3
        if _solve(grid, values, omegas, middle_low)[1] < _solve(grid, values, omegas, middle_high)[1]:
            high = middle_high
        else:
            low = middle_low
    tau = (low + high) / 2
    solution, _ = _solve(grid, values, omegas, tau)
    return tones(solution[:count], solution[count], solution[count + 1], tau)


def wrapped(degrees):
    """An angle in (-180, 180]."""
    angle = math.fmod(degrees, 360.0)
    if angle <= -180:
        angle += 360
    elif angle > 180:
        angle -= 360
    return angle


def quadrature(i_tone, q_tone):
    """(phase of Q against I in degrees, I over Q in dB as a magnitude).

    For a tone above the LO, Q leads I by 90 degrees in this receiver, so the phase reads +90 and a
    swapped pair reads -90.
    """
    if i_tone.amplitude <= 0 or q_tone.amplitude <= 0:
        raise MeasurementError("a channel has no tone")
    phase = wrapped(q_tone.phase_deg - i_tone.phase_deg)
    return phase, abs(20 * math.log10(i_tone.amplitude / q_tone.amplitude))
