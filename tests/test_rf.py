import math

import numpy as np
import pytest

from kinrx.post.noise import band_edge
from kinrx.rf import BOLTZMANN, T0, integrate, noise_figure_db, r_term
from kinrx.wave import MeasurementError


def test_r_term_of_r_parallel_l():
    omega = 2 * math.pi * 2.44e9
    z = 1 / (1 / 680 + 1 / (1j * omega * 12e-9))
    assert r_term(z) == pytest.approx(680, rel=1e-9)
    assert r_term(46 + 171j) == pytest.approx((46 ** 2 + 171 ** 2) / 46, rel=1e-9)


def test_r_term_of_a_reactance_fails():
    with pytest.raises(MeasurementError):
        r_term(171j)


def test_integrate_white_and_pink():
    f = np.geomspace(1e3, 1e6, 301)
    assert integrate(f, np.full_like(f, 4e-18), 10e3, 500e3) == pytest.approx(4e-18 * 490e3, rel=1e-4)
    assert integrate(f, 1e-12 / f, 10e3, 500e3) == pytest.approx(1e-12 * math.log(50), rel=1e-3)


def test_integrate_needs_the_whole_band():
    f = np.geomspace(20e3, 1e6, 101)
    with pytest.raises(MeasurementError):
        integrate(f, np.ones_like(f), 10e3, 500e3)


def test_noise_figure_of_a_noiseless_receiver_is_zero_db():
    gain, rs, band = 8.0, 100.0, 490e3
    source_only = 2 * gain ** 2 * BOLTZMANN * T0 * rs * band
    assert noise_figure_db(source_only, gain, rs, band) == pytest.approx(0.0, abs=1e-9)
    assert noise_figure_db(50 * source_only, gain, rs, band) == pytest.approx(10 * math.log10(50), abs=1e-9)
    assert noise_figure_db(source_only, 2 * gain, rs, band) == pytest.approx(-6.0206, abs=1e-3)


def test_noise_figure_rejects_nonsense():
    with pytest.raises(MeasurementError):
        noise_figure_db(1e-9, 0.0, 100, 490e3)
    with pytest.raises(MeasurementError):
        noise_figure_db(-1e-9, 8.0, 100, 490e3)


def test_reflection_of_known_loads():
    from kinrx.rf import reflection
    from kinrx.tone import Tone

    emf = Tone(2.0, 30.0, 0.0, 0.0, 1e-6)
    for load, gamma in ((300.0, 0.5), (100.0 / 3, -0.5)):
        port = 2.0 * load / (load + 100.0)
        assert reflection(Tone(port, 30.0, 0.0, 0.0, 1e-6), emf) == pytest.approx(20 * math.log10(abs(gamma)), abs=1e-9)
    # a port voltage in quadrature is far from matched even at the matched amplitude
    assert reflection(Tone(1.0, 120.0, 0.0, 0.0, 1e-6), emf) == pytest.approx(20 * math.log10(math.sqrt(2)), abs=1e-9)
    with pytest.raises(MeasurementError):
        reflection(Tone(1.0, 30.0, 0.0, 0.0, 1e-6), emf)


def test_band_edge_follows_the_rate():
    assert band_edge("0") == 500e3
    assert band_edge("1.0") == 1e6


@pytest.mark.parametrize("text", ["", "fast", "0.5", "2"])
def test_band_edge_garbled_fails(text):
    with pytest.raises(MeasurementError):
        band_edge(text)


def test_band_edge_reads_the_corners_rate(monkeypatch):
    monkeypatch.setenv("SIGNOFF_RATE", "1.0")
    assert band_edge() == 1e6
    monkeypatch.delenv("SIGNOFF_RATE")
    assert band_edge() == 500e3
