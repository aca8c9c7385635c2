import math

import numpy as np
import pytest

from tahbias.errors import MeasurementError
from tahbias.spectrum import available_power_dbm, harmonic_dbc, power_dbm, source_amplitude, tone

FREQUENCY = 5.8e9
PERIOD = 1.0 / FREQUENCY
OMEGA = 2 * math.pi * FREQUENCY


def uneven_time(periods, points=150, seed=1):
    rng = np.random.default_rng(seed)
    steps = PERIOD / points * rng.uniform(0.3, 1.7, int(periods * points * 1.2))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < periods * PERIOD], periods * PERIOD)


def amplifier(x, a1, a3, a5=0.0):
    return a1 * x + a3 * x**3 + a5 * x**5


def test_polynomial_fundamental_and_third():
    a1, a3, a5, amplitude, phase = 4.0, -1.5, 0.2, 0.5, 0.7
    time = uneven_time(6)
    output = amplifier(amplitude * np.cos(OMEGA * time + phase), a1, a3, a5)

    fundamental = (a1 * amplitude + 0.75 * a3 * amplitude**3 + 0.625 * a5 * amplitude**5) * np.exp(1j * phase)
    third = (0.25 * a3 * amplitude**3 + 0.3125 * a5 * amplitude**5) * np.exp(3j * phase)

    assert abs(tone(time, output, FREQUENCY) - fundamental) < 1e-3 * abs(fundamental)
    assert abs(tone(time, output, FREQUENCY, harmonic=3) - third) < 1e-2 * abs(third)
    assert harmonic_dbc(time, output, FREQUENCY, 3) == pytest.approx(
        20 * math.log10(abs(third) / abs(fundamental)), abs=0.1
    )


def test_phase_sign():
    time = uneven_time(4)
    assert np.angle(tone(time, np.sin(OMEGA * time), FREQUENCY)) == pytest.approx(-math.pi / 2, abs=2e-3)
    assert np.angle(tone(time, np.cos(OMEGA * time - 0.3), FREQUENCY)) == pytest.approx(-0.3, abs=2e-3)


def test_window_ends_at_record_end_or_starts_at_start():
    time = uneven_time(8)
    amplitude = np.where(time < 4 * PERIOD, 1.0, 2.0)
    signal = amplitude * np.cos(OMEGA * time)

    assert abs(tone(time, signal, FREQUENCY, periods=3)) == pytest.approx(2.0, rel=2e-3)
    assert abs(tone(time, signal, FREQUENCY, start=0.0, periods=3)) == pytest.approx(1.0, rel=2e-3)
    assert abs(tone(time, signal, FREQUENCY, start=4 * PERIOD)) == pytest.approx(2.0, rel=2e-3)


def test_linear_amplifier_has_no_third():
    time = uneven_time(4)
    output = amplifier(0.1 * np.cos(OMEGA * time), 4.0, 0.0)
    assert harmonic_dbc(time, output, FREQUENCY, 3) < -60.0


def test_power_conversions():
    assert power_dbm(1.0) == pytest.approx(10.0)
    assert power_dbm(1j, resistance=100.0) == pytest.approx(6.9897, abs=1e-4)
    assert available_power_dbm(2.0) == pytest.approx(10.0)
    assert source_amplitude(10.0) == pytest.approx(2.0)
    assert np.allclose(power_dbm(np.array([1.0, 0.1])), [10.0, -10.0])


@pytest.mark.parametrize("level", [0.0, 1.3])
def test_missing_tone_raises(level):
    time = uneven_time(4)
    with pytest.raises(MeasurementError, match="no tone"):
        tone(time, np.full(time.size, level), FREQUENCY)
    with pytest.raises(MeasurementError, match="no tone"):
        harmonic_dbc(time, np.full(time.size, level), FREQUENCY, 3)


def test_too_short_record_raises():
    time = uneven_time(1.5)
    with pytest.raises(MeasurementError, match="whole periods"):
        tone(time, np.cos(OMEGA * time), FREQUENCY)

    time = uneven_time(4)
    with pytest.raises(MeasurementError, match="whole periods"):
        tone(time, np.cos(OMEGA * time), FREQUENCY, start=2.5 * PERIOD)


def test_bad_records_raise():
    time = uneven_time(4)
    signal = np.cos(OMEGA * time)

    with pytest.raises(MeasurementError, match="points"):
        tone(time, signal[:-1], FREQUENCY)
    with pytest.raises(MeasurementError, match="not increasing"):
        tone(time[::-1], signal, FREQUENCY)
    with pytest.raises(MeasurementError, match="NaN"):
        tone(time, np.where(time > PERIOD, np.nan, signal), FREQUENCY)
    with pytest.raises(MeasurementError):
        power_dbm(0.0)


def test_time_average_ignores_crowded_samples():
    from tahbias.spectrum import time_average
    frequency = 1e9
    # samples crowd near the peaks of a rectified wave, whose plain sample mean reads high
    coarse = np.linspace(0, 4e-9, 401)
    crowded = np.concatenate([coarse, np.linspace(0.2e-9, 0.3e-9, 500) + 1e-9])
    time = np.unique(crowded)
    signal = 0.1 + np.abs(np.sin(2 * np.pi * frequency * time))
    assert np.mean(signal) - (0.1 + 2 / np.pi) > 0.05
    assert time_average(time, signal, frequency) == pytest.approx(0.1 + 2 / np.pi, abs=2e-3)


def test_time_average_needs_a_whole_period():
    from tahbias.spectrum import time_average
    time = np.linspace(0, 0.5e-9, 50)
    with pytest.raises(MeasurementError):
        time_average(time, np.ones_like(time), 1e9)
