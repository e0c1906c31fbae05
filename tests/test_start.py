import math

import numpy as np
import pytest

from kinrx.start import Start, reference_current, settling_time
from kinrx.wave import MeasurementError


def start(name, iref, outputs=None, vcmref=0.30, drift=0.001):
    return Start(name, iref, vcmref, outputs or {"i": (0.45, 0.45), "q": (0.46, 0.44)}, drift)


def test_smallest_current_of_good_starts_in_both_orders():
    starts = [start("a", 10e-6), start("b", 8e-6)]
    assert reference_current(starts) == pytest.approx(8e-6)
    assert reference_current(starts[::-1]) == pytest.approx(8e-6)


def test_outputs_latched_at_vdd_give_zero():
    latched = start("c", 10e-6, {"i": (1.2, 1.2), "q": (0.45, 0.45)})
    assert reference_current([start("a", 10e-6), latched]) == 0.0
    assert reference_current([latched, start("a", 10e-6)]) == 0.0


def test_outputs_at_vcmref_or_split_or_drifting_give_zero():
    assert reference_current([start("a", 10e-6, {"i": (0.31, 0.31), "q": (0.45, 0.45)})]) == 0.0
    assert reference_current([start("a", 10e-6, {"i": (0.60, 0.30), "q": (0.45, 0.45)})]) == 0.0
    assert reference_current([start("a", 10e-6, drift=0.02)]) == 0.0


def test_no_start_or_nan_fails():
    with pytest.raises(MeasurementError):
        reference_current([])
    with pytest.raises(MeasurementError):
        reference_current([start("a", math.nan)])


def test_settling_time_of_a_known_exponential():
    t = np.linspace(0, 10e-6, 10001)
    rising = 1 - np.exp(-np.clip(t - 1e-6, 0, None) / 0.5e-6)
    # within 1% of the end: ln(100) time constants after the release
    assert settling_time(t, [rising], 1e-6, 0.01) == pytest.approx(0.5e-6 * math.log(100), rel=0.01)
    slower = 1 - np.exp(-np.clip(t - 1e-6, 0, None) / 1e-6)
    assert settling_time(t, [rising, slower], 1e-6, 0.01) == pytest.approx(1e-6 * math.log(100), rel=0.01)
    assert settling_time(t, [slower, rising], 1e-6, 0.01) == pytest.approx(1e-6 * math.log(100), rel=0.01)
    assert settling_time(t, [(rising, 0.01), (slower, 0.5)], 1e-6, 0.0) == pytest.approx(0.5e-6 * math.log(100), rel=0.01)


def test_settling_that_never_ends_or_garbled_traces_fail():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError):
        settling_time(t, [np.sin(2 * math.pi * t / 1e-6)], 1e-6, 0.01)
    with pytest.raises(MeasurementError):
        settling_time(t, [np.ones(5)], 1e-6, 0.01)
    with pytest.raises(MeasurementError):
        settling_time(t, [np.ones_like(t)], 20e-6, 0.01)
    with pytest.raises(MeasurementError):
        settling_time(t, [np.full_like(t, np.nan)], 1e-6, 0.01)
