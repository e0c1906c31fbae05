import math

import numpy as np
import pytest

from kinrx.tone import fit, quadrature, wrapped
from kinrx.wave import MeasurementError

IF = 10e6


def settling(amplitude, phase_deg, tail, tau, offset=0.0, stop=300e-9, points=6000):
    """A tone that starts at t = 0 with a decaying tail, on an uneven time grid as ngspice writes."""
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate([[0, stop], rng.uniform(0, stop, points)]))
    y = amplitude * np.cos(2 * math.pi * IF * t + math.radians(phase_deg)) + offset + tail * np.exp(-t / tau)
    return t, y


def test_plain_tone():
    t, y = settling(0.012, 30.0, 0.0, 1e-6)
    tone = fit(t, y, IF, 100e-9, 300e-9)
    assert tone.amplitude == pytest.approx(0.012, rel=1e-3)
    assert tone.phase_deg == pytest.approx(30.0, abs=0.05)


def test_decaying_tail_of_known_amplitude_and_phase():
    t, y = settling(0.010, -72.0, 0.008, 245e-9, offset=0.45)
    tone = fit(t, y, IF, 100e-9, 300e-9)
    assert tone.amplitude == pytest.approx(0.010, rel=2e-3)
    assert tone.phase_deg == pytest.approx(-72.0, abs=0.1)
    assert tone.offset + tone.tail == pytest.approx(0.45 + 0.008 * math.exp(-100e-9 / 245e-9), abs=1e-4)


def test_tail_would_bias_a_plain_fit():
    t, y = settling(0.010, 0.0, 0.03, 245e-9)
    window = (t >= 100e-9) & (t <= 300e-9)
    grid = np.linspace(100e-9, 300e-9, 4001)
    values = np.interp(grid, t[window], y[window])
    plain = 2 * abs(np.mean(values * np.exp(-2j * math.pi * IF * grid)))
    assert abs(plain / 0.010 - 1) > 0.01
    assert fit(t, y, IF, 100e-9, 300e-9).amplitude == pytest.approx(0.010, rel=2e-3)


def test_window_outside_the_trace_fails():
    t, y = settling(0.01, 0.0, 0.0, 1e-6)
    with pytest.raises(MeasurementError):
        fit(t, y, IF, 100e-9, 400e-9)


def test_short_or_garbled_trace_fails():
    with pytest.raises(MeasurementError):
        fit([0, 1e-9], [0, 1], IF, 0, 1e-9)
    t, y = settling(0.01, 0.0, 0.0, 1e-6)
    with pytest.raises(MeasurementError):
        fit(t[::-1], y, IF, 100e-9, 300e-9)


def test_quadrature_sign_and_gain_in_both_orders():
    i = fit(*settling(0.010, 10.0, 0.0, 1e-6), IF, 100e-9, 300e-9)
    q = fit(*settling(0.0125, 100.0, 0.0, 1e-6), IF, 100e-9, 300e-9)
    phase, gain = quadrature(i, q)
    assert phase == pytest.approx(90.0, abs=0.05)
    assert gain == pytest.approx(20 * math.log10(0.0125 / 0.010), abs=0.01)
    phase, gain_swapped = quadrature(q, i)
    assert phase == pytest.approx(-90.0, abs=0.05)
    assert gain_swapped == pytest.approx(gain, abs=1e-9)
    assert gain > 0


def test_wrapped():
    assert wrapped(270) == pytest.approx(-90)
    assert wrapped(-270) == pytest.approx(90)
    assert wrapped(180) == pytest.approx(180)


def test_plain_fit_without_decay_reads_an_rf_tone():
    t = np.linspace(100e-9, 300e-9, 200001)
    y = 1.414e-3 * np.cos(2 * math.pi * 2.45e9 * t - math.pi / 2)
    tone = fit(t, y, 2.45e9, 100e-9, 300e-9, step=1 / (2.45e9 * 20), decay=False)
    assert tone.amplitude == pytest.approx(1.414e-3, rel=1e-3)
    assert tone.phase_deg == pytest.approx(-90.0, abs=0.2)
