import math

import numpy as np
import pytest

from tahbias.errors import MeasurementError
from tahbias.intermod import common_period, output_intercept_dbm, two_tone

F1, F2 = 5.795e9, 5.805e9
A1, A3 = 4.0, -2.5


def cubic(amplitude, a3=A3, tones=(F1, F2), span=400e-9, step=4e-12):
    time = np.arange(0.0, span + step / 2, step)
    x = sum(amplitude * np.cos(2 * math.pi * f * time) for f in tones)
    return time, A1 * x + a3 * x**3


def test_window_is_the_common_period():
    assert common_period([F1, F2, 2 * F1 - F2, 2 * F2 - F1]) == pytest.approx(200e-9)
    with pytest.raises(MeasurementError, match="whole number"):
        common_period([5.8e9 + 0.5])


@pytest.mark.parametrize("a3", [A3, -A3, 2 * A3])
def test_cubic_amplifier(a3):
    amplitude = 0.05
    time, signal = cubic(amplitude, a3)
    result = two_tone(time, signal, F1, F2)

    # each product is 3/4 a3 A^3 with the sign of a3; each tone a1 A + 9/4 a3 A^3
    assert result["lower"].real == pytest.approx(0.75 * a3 * amplitude**3, rel=5e-3)
    assert result["upper"].real == pytest.approx(0.75 * a3 * amplitude**3, rel=5e-3)
    assert abs(result["tone1"]) == pytest.approx(A1 * amplitude + 2.25 * a3 * amplitude**3, rel=5e-3)
    expected = 20 * math.log10(abs(0.75 * a3 * amplitude**2) / abs(A1 + 2.25 * a3 * amplitude**2))
    assert result["im3_dbc"] == pytest.approx(expected, abs=0.01)


def test_products_fall_3_db_per_db():
    low = two_tone(*cubic(0.01), F1, F2)["im3_dbc"]
    high = two_tone(*cubic(0.02), F1, F2)["im3_dbc"]
    assert high - low == pytest.approx(20 * math.log10(4), abs=0.05)


def test_intercept():
    assert output_intercept_dbm(0.0, -40.0) == pytest.approx(20.0)


def test_missing_tone_fails():
    time, signal = cubic(0.05, tones=(F1,))
    with pytest.raises(MeasurementError, match="no tone2"):
        two_tone(time, signal, F1, F2)


def test_short_record_fails():
    time, signal = cubic(0.05, span=150e-9)
    with pytest.raises(MeasurementError, match="does not fit"):
        two_tone(time, signal, F1, F2)


def test_equal_tones_fail():
    time, signal = cubic(0.05)
    with pytest.raises(MeasurementError, match="differ"):
        two_tone(time, signal, F1, F1)
