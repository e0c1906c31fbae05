"""Fit of the behavioural model and its figures, on curves with known answers."""

import math

import numpy as np
import pytest

from kinrx import fit
from kinrx.filter import corner
from kinrx.rf import BOLTZMANN, T0
from kinrx.wave import MeasurementError

# A sine of 0.7127 times the limit compresses a tanh by 1 dB (fundamental by FFT, bisection).
TANH_ONE_DB = 0.7127


def tanh_gain_db(level_dbm, gain, limit):
    """Gain of a port tone through gain then limit * tanh(x / limit), by FFT of the output."""
    amplitude = fit.port_amplitude(level_dbm)
    phase = np.arange(4096) * 2 * math.pi / 4096
    wave = limit * np.tanh(gain * amplitude * np.cos(phase) / limit)
    first = 2 * abs(np.fft.rfft(wave)[1]) / len(wave)
    return 20 * math.log10(first / amplitude)


def test_port_amplitude_of_the_conversion_tone():
    assert fit.port_amplitude(-50) == pytest.approx(1.4142e-3, rel=1e-4)
    assert fit.available_dbm(1.4142e-3) == pytest.approx(-50, abs=1e-3)


def test_p1db_of_a_known_tanh():
    gain, limit = 2.0, 0.5
    known = fit.available_dbm(TANH_ONE_DB * limit / gain)  # -8.0 dBm
    levels = list(range(-30, 6, 2))
    measured = fit.p1db(levels, [tanh_gain_db(level, gain, limit) for level in levels])
    assert measured == pytest.approx(known, abs=0.1)
    doubled = fit.p1db(levels, [tanh_gain_db(level, gain, 2 * limit) for level in levels])
    assert doubled - measured == pytest.approx(20 * math.log10(2), abs=0.15)


def test_p1db_never_compressing_fails():
    levels = list(range(-30, 6, 2))
    with pytest.raises(MeasurementError, match="never falls"):
        fit.p1db(levels, [6.0 - 0.01 * k for k in range(len(levels))])


@pytest.mark.parametrize("levels, gains", [
    ([-30, -20], [6.0, 5.0]),
    ([-30, -10, -20], [6.0, 5.5, 4.0]),
    ([-30, -20, -10], [6.0, float("nan"), 4.0]),
    ([-30, -20, -10], [6.0, 5.8]),
])
def test_p1db_garbled_sweep_fails(levels, gains):
    with pytest.raises(MeasurementError):
        fit.p1db(levels, gains)


def test_gain_error_is_the_worst_channel_in_both_orders():
    model, transistors = {"i": 17.0, "q": 17.2}, {"i": 17.5, "q": 17.0}
    assert fit.gain_error_db(model, transistors) == pytest.approx(0.5)
    assert fit.gain_error_db(transistors, model) == pytest.approx(0.5)
    model, transistors = {"i": 17.1, "q": 16.2}, {"i": 17.0, "q": 17.0}
    assert fit.gain_error_db(model, transistors) == pytest.approx(0.8)
    assert fit.gain_error_db(transistors, model) == pytest.approx(0.8)


def test_gain_error_needs_the_same_channels():
    with pytest.raises(MeasurementError):
        fit.gain_error_db({"i": 17.0}, {"i": 17.0, "q": 17.0})


@pytest.mark.parametrize("sign", [1, -1])
def test_swing_limit_of_a_tanh_transfer(sign):
    current = np.linspace(-100e-6, 100e-6, 101)
    voltage = 0.45 + sign * 0.6 * np.tanh(15e3 * current / 0.6)
    assert fit.swing_limit(current, voltage) == pytest.approx(0.6, rel=0.01)


def test_swing_limit_takes_the_harder_clip():
    current = np.linspace(-100e-6, 100e-6, 101)
    soft = 0.6 * np.tanh(15e3 * current / 0.6)
    asymmetric = np.where(current > 0, soft, 0.3 * np.tanh(15e3 * current / 0.3))
    assert fit.swing_limit(current, asymmetric) < 0.6 * 0.8


def test_swing_limit_fails_without_compression():
    current = np.linspace(-10e-6, 10e-6, 21)
    with pytest.raises(MeasurementError, match="compress"):
        fit.swing_limit(current, 15e3 * current)


def test_swing_limit_fails_on_a_sweep_that_misses_zero():
    current = np.linspace(10e-6, 100e-6, 21)
    with pytest.raises(MeasurementError):
        fit.swing_limit(current, 15e3 * current)


def test_pole_from_the_corner_of_a_one_pole_response():
    frequency = np.geomspace(1e3, 10e6, 401)
    for pole in (500e3, 900e3):
        response = 15e3 / (1 + 1j * frequency / pole)
        assert fit.pole_from_corner(corner(frequency, response)) == pytest.approx(pole, rel=0.005)


def test_pole_from_a_corner_below_the_reference_fails():
    with pytest.raises(MeasurementError):
        fit.pole_from_corner(120e3)


def test_noise_densities_recover_white_and_corner():
    frequency = np.geomspace(1e3, 1e6, 61)
    gain, pole, added, corner = 7.5, 700e3, 3e-17, 8e3
    total = added + 2 * BOLTZMANN * T0 * 100
    onoise = np.sqrt(gain ** 2 * (total + added * corner / frequency) / (1 + (frequency / pole) ** 2))
    white, fitted_corner = fit.noise_densities(frequency, onoise, gain, pole)
    assert white == pytest.approx(added, rel=0.01)
    assert fitted_corner == pytest.approx(corner, rel=0.02)


def test_noise_below_the_source_fails():
    frequency = np.geomspace(1e3, 1e6, 61)
    onoise = np.full_like(frequency, 1e-9)
    with pytest.raises(MeasurementError, match="source"):
        fit.noise_densities(frequency, onoise, 7.5, 700e3)


def test_model_noise_figure_of_a_noiseless_flat_receiver_is_zero():
    assert fit.model_noise_figure_db(0.0, 0.0, 1e12) == pytest.approx(0.0, abs=1e-6)


def test_model_noise_figure_doubles_with_added_noise_equal_to_the_source():
    source = 2 * BOLTZMANN * T0 * 100
    assert fit.model_noise_figure_db(source, 0.0, 1e12) == pytest.approx(10 * math.log10(2), abs=1e-3)
