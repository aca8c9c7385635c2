import math

import numpy as np
import pytest

from tahbias.errors import MeasurementError
from tahbias.settling import drift, envelope, settle_time

FREQUENCY = 5.8e9
OMEGA = 2 * math.pi * FREQUENCY
EDGE = 10e-9
DELAY = 2e-9
TAU = 20e-9
RISE = DELAY + TAU * math.log(1 / (1 - 10 ** (-0.5 / 20)))
FALL = DELAY + TAU * math.log(1 / (10 ** (0.5 / 20) - 1))


def uneven_time(stop, step, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(1.2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def decay(time):
    return np.exp(-np.clip(time - EDGE - DELAY, 0.0, None) / TAU)


def test_rising_and_falling_steps():
    time = uneven_time(400e-9, 0.05e-9)
    rising = np.where(time < EDGE + DELAY, 0.0, 1.0 - decay(time))
    falling = 1.0 + decay(time)

    assert settle_time(time, rising, EDGE) == pytest.approx(RISE, abs=0.05e-9)
    assert settle_time(time, falling, EDGE) == pytest.approx(FALL, abs=0.05e-9)
    assert abs(RISE - FALL) > 1e-9


def test_tolerance_and_final_window():
    time = uneven_time(400e-9, 0.05e-9)
    rising = np.where(time < EDGE + DELAY, 0.0, 1.0 - decay(time))
    expected = DELAY + TAU * math.log(1 / (1 - 10 ** (-0.1 / 20)))

    assert settle_time(time, rising, EDGE, tolerance_db=0.1, final_window=20e-9) == pytest.approx(
        expected, abs=0.05e-9
    )


def test_settled_before_edge_reads_zero():
    time = uneven_time(100e-9, 0.1e-9)
    assert settle_time(time, np.ones(time.size), EDGE) == 0.0


def test_unsettled_or_misplaced_raises():
    time = uneven_time(100e-9, 0.1e-9)
    with pytest.raises(MeasurementError, match="ends outside"):
        settle_time(time, 1.0 + time / 100e-9 * np.sin(time / 1e-9) ** 2, EDGE)
    with pytest.raises(MeasurementError, match="outside the record"):
        settle_time(time, np.ones(time.size), 200e-9)
    with pytest.raises(MeasurementError, match="positive amplitude"):
        settle_time(time, np.where(time < EDGE, 1.0, 0.0), EDGE)


def test_envelope_of_a_waking_carrier():
    time = uneven_time(300e-9, 1 / FREQUENCY / 40)
    amplitude = np.where(time < EDGE + DELAY, 0.05, 0.8 * (1.0 - decay(time)) + 0.05)
    centres, amplitudes = envelope(time, amplitude * np.cos(OMEGA * time + 0.4), FREQUENCY)

    assert np.allclose(np.diff(centres), 1 / FREQUENCY)
    assert amplitudes[:50] == pytest.approx(0.05, rel=5e-3)
    assert amplitudes[-1] == pytest.approx(0.85, rel=5e-3)

    expected = settle_time(time, amplitude, EDGE)
    assert settle_time(centres, amplitudes, EDGE) == pytest.approx(expected, abs=1 / FREQUENCY)


def test_envelope_needs_a_whole_period():
    time = np.linspace(0.0, 0.5 / FREQUENCY, 50)
    with pytest.raises(MeasurementError, match="no whole period"):
        envelope(time, np.cos(OMEGA * time), FREQUENCY)


def drift_record(current_step, amplitude_step, frequency=FREQUENCY, window=5e-9, periods=3):
    """A record whose last window differs from the one before by known steps."""
    span = round(window * frequency) / frequency
    stop = periods * span
    time = uneven_time(stop, 2e-12)
    last = time >= stop - span
    current = np.where(last, 10e-3 * (1 + current_step), 10e-3)
    amplitude = np.where(last, 0.5 * amplitude_step, 0.5)
    return time, current, amplitude * np.sin(2 * math.pi * frequency * time)


def test_drift_reads_known_steps_with_their_signs():
    time, current, output = drift_record(0.02, 10 ** (0.1 / 20))
    assert drift(time, current, output, FREQUENCY, 5e-9) == (pytest.approx(2.0, abs=0.01),
                                                            pytest.approx(0.1, abs=0.002))
    time, current, output = drift_record(-0.02, 10 ** (-0.1 / 20))
    assert drift(time, current, output, FREQUENCY, 5e-9) == (pytest.approx(-2.0, abs=0.01),
                                                            pytest.approx(-0.1, abs=0.002))


def test_drift_of_a_settled_record_is_zero():
    time, current, output = drift_record(0.0, 1.0)
    current_pct, power_db = drift(time, current, output, FREQUENCY, 5e-9)
    assert abs(current_pct) < 1e-9 and abs(power_db) < 1e-3


def test_drift_fails_on_a_short_record_or_no_current():
    time, current, output = drift_record(0.0, 1.0, periods=1)
    with pytest.raises(MeasurementError, match="shorter than two windows"):
        drift(time, current, output, FREQUENCY, 5e-9)
    time, current, output = drift_record(0.0, 1.0)
    with pytest.raises(MeasurementError, match="zero"):
        drift(time, 0 * current, output, FREQUENCY, 5e-9)
