import math

import numpy as np
import pytest

from kinrx.loop import margins, tian
from kinrx.wave import MeasurementError

F = np.geomspace(1e3, 1e9, 400)
S = 2j * math.pi * F


def two_pole(dc, first, second):
    return dc / ((1 + S / (2 * math.pi * first)) * (1 + S / (2 * math.pi * second)))


def test_margin_of_a_known_two_pole_loop():
    gain = two_pole(1000, 10e3, 20e6)
    crossover = 1000 * 10e3  # well below the second pole, |T| = dc f1 / f
    # solve |T| = 1 exactly for the crossover and its phase
    f = np.geomspace(1e6, 1e8, 200001)
    t = 1000 / ((1 + 1j * f / 10e3) * (1 + 1j * f / 20e6))
    k = np.argmin(abs(abs(t) - 1))
    pm, ugf = margins(F, gain)
    assert ugf == pytest.approx(f[k], rel=0.01)
    assert pm == pytest.approx(180 + math.degrees(np.angle(t[k])), abs=0.3)
    assert 0.5 * crossover < ugf < 1.5 * crossover


def test_worse_loop_reads_lower():
    pm_good, _ = margins(F, two_pole(1000, 10e3, 40e6))
    pm_bad, _ = margins(F, two_pole(1000, 10e3, 5e6))
    assert pm_good > 60 > pm_bad


def test_positive_feedback_or_no_crossover_fails():
    with pytest.raises(MeasurementError):
        margins(F, -two_pole(1000, 10e3, 20e6))
    with pytest.raises(MeasurementError):
        margins(F, two_pole(0.5, 10e3, 20e6))
    with pytest.raises(MeasurementError):
        margins(F[::-1], two_pole(1000, 10e3, 20e6))


def nodal(vi, ii, k, broken=None):
    """A loop: amplifier -K v(in) behind Zo to node y, probe from y to x, ZL at x, Zfb from x to in, Zin at in."""
    s = S[k]
    gain = 1000 / (1 + s / (2 * math.pi * 1e5))
    y_o, y_l, y_fb, y_in = 1 / 1e3, 1 / 5e3 + s * 1e-12, 1 / 20e3 + s * 0.1e-12, 1 / 10e3 + s * 2e-12
    a = np.zeros((4, 4), complex)
    b = np.zeros(4, complex)
    a[0] = [-y_l - y_fb, 0, y_fb, -1]
    b[0] = -ii
    if broken is None:
        a[1] = [0, -y_o, -gain * y_o, 1]
    else:
        a[1] = [0, -y_o, 0, 1]
        b[1] = -broken * y_o
    a[2] = [y_fb, 0, -y_fb - y_in, 0]
    a[3] = [1, -1, 0, 0]
    b[3] = vi
    return np.linalg.solve(a, b), gain


def test_tian_gives_the_return_ratio_of_a_known_loop():
    voltage = np.array([nodal(1, 0, k)[0] for k in range(len(F))])
    current = np.array([nodal(0, 1, k)[0] for k in range(len(F))])
    measured = tian(voltage[:, 3], voltage[:, 0], current[:, 3], current[:, 0])
    true = np.array([-nodal(0, 0, k, broken=-nodal(0, 0, k)[1])[0][2] for k in range(len(F))])
    assert np.allclose(measured, true, rtol=1e-6)
    assert measured[0].real > 100


def test_tian_with_the_runs_swapped_is_wrong():
    voltage = np.array([nodal(1, 0, k)[0] for k in range(len(F))])
    current = np.array([nodal(0, 1, k)[0] for k in range(len(F))])
    right = tian(voltage[:, 3], voltage[:, 0], current[:, 3], current[:, 0])
    swapped = tian(current[:, 3], current[:, 0], voltage[:, 3], voltage[:, 0])
    assert not np.allclose(right, swapped, rtol=0.1)
