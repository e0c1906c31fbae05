import math

import pytest

from kinrx.gain import conversion_gain, db
from kinrx.wave import MeasurementError


def test_gain_from_known_current_and_transimpedance():
    # 0.5 mA per side at 10 MHz through 2.4 kohm gives 1.2 V; 20 kohm at 100 kHz over a 1 V port gives 10
    gain = conversion_gain(1.2, 2.4e3 * (0.6 + 0.8j), 20e3, 1.0)
    assert gain == pytest.approx(10.0)
    assert db(gain) == pytest.approx(20.0)
    assert conversion_gain(1.2, 2.4e3, 20e3, 0.5) == pytest.approx(2 * gain)


def test_gain_needs_every_input():
    with pytest.raises(MeasurementError):
        conversion_gain(1.2, 0.0, 20e3, 1.0)
    with pytest.raises(MeasurementError):
        conversion_gain(0.0, 2.4e3, 20e3, 1.0)
    with pytest.raises(MeasurementError):
        db(0.0)

