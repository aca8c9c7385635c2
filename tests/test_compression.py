import math

import numpy as np
import pytest
from scipy.optimize import brentq

from tahbias.compression import (
    am_pm_deg,
    am_pm_to_deg,
    compression_point_input,
    gain_compression_db,
    gain_expansion_db,
    input_p1db,
    output_p1db,
    small_signal_gain,
)
from tahbias.errors import MeasurementError
from tahbias.spectrum import power_dbm, tone

FREQUENCY = 5.8e9
PERIOD = 1.0 / FREQUENCY
OMEGA = 2 * math.pi * FREQUENCY
A1, A3, A5 = 4.0, -1.5, 0.3


def uneven_time(periods, points=120, seed=2):
    rng = np.random.default_rng(seed)
    steps = PERIOD / points * rng.uniform(0.3, 1.7, int(periods * points * 1.2))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < periods * PERIOD], periods * PERIOD)


def fundamental(amplitude, a1, a3, a5=0.0):
    return a1 * amplitude + 0.75 * a3 * amplitude**3 + 0.625 * a5 * amplitude**5


def measured_sweep(pin, a1, a3, a5=0.0):
    time = uneven_time(3)
    pout = []
    for amplitude in np.sqrt(2 * 50.0 * 1e-3 * 10 ** (pin / 10)):
        x = amplitude * np.cos(OMEGA * time)
        pout.append(power_dbm(tone(time, a1 * x + a3 * x**3 + a5 * x**5, FREQUENCY)))
    return np.array(pout)


def exact_p1db(a1, a3, a5=0.0):
    target = 10 ** (-1 / 20)
    if a5 == 0.0:
        amplitude = math.sqrt(4 / 3 * (1 - target) * abs(a1 / a3))
    else:
        amplitude = brentq(lambda a: fundamental(a, a1, a3, a5) / (a1 * a) - target, 1e-3, 1.0)
    return power_dbm(amplitude), power_dbm(fundamental(amplitude, a1, a3, a5))


def test_cubic_p1db_from_measured_sweep():
    pin = np.arange(-20.0, 8.0, 0.25)
    pout = measured_sweep(pin, A1, A3)
    expected_in, expected_out = exact_p1db(A1, A3)

    assert small_signal_gain(pin, pout) == pytest.approx(20 * math.log10(A1), abs=0.01)
    assert output_p1db(pin, pout) == pytest.approx(expected_out, abs=0.02)
    assert input_p1db(pin, pout) == pytest.approx(expected_in, abs=0.02)


def test_fifth_order_p1db():
    pin = np.arange(-20.0, 8.0, 0.25)
    amplitude = np.sqrt(2 * 50.0 * 1e-3 * 10 ** (pin / 10))
    pout = power_dbm(fundamental(amplitude, A1, A3, A5))
    gain = 20 * math.log10(A1)

    assert output_p1db(pin, pout, gain) == pytest.approx(exact_p1db(A1, A3, A5)[1], abs=0.01)
    assert exact_p1db(A1, A3, A5)[1] != pytest.approx(exact_p1db(A1, A3)[1], abs=0.05)


def test_expanding_amplifier_never_compresses():
    pin = np.arange(-20.0, 4.0, 0.5)
    amplitude = np.sqrt(2 * 50.0 * 1e-3 * 10 ** (pin / 10))
    pout = power_dbm(fundamental(amplitude, A1, -A3))

    with pytest.raises(MeasurementError, match="never falls"):
        output_p1db(pin, pout)
    expansion = 20 * math.log10(fundamental(amplitude[-1], A1, -A3) / (A1 * amplitude[-1]))
    assert gain_expansion_db(pin, pout, 20 * math.log10(A1)) == pytest.approx(expansion, abs=1e-6)
    assert expansion > 0.5


def test_compressing_amplifier_has_no_expansion():
    pin = np.arange(-20.0, 4.0, 0.5)
    amplitude = np.sqrt(2 * 50.0 * 1e-3 * 10 ** (pin / 10))
    assert gain_expansion_db(pin, power_dbm(fundamental(amplitude, A1, A3))) == 0.0


def test_compression_at_a_point():
    assert gain_compression_db(-8.0, 3.5, 12.0) == pytest.approx(0.5)
    assert gain_compression_db(-8.0, 4.5, 12.0) == pytest.approx(-0.5)
    assert compression_point_input(4.0, 12.0) == pytest.approx(-8.0)


def test_bad_sweeps_raise():
    with pytest.raises(MeasurementError, match="not increasing"):
        output_p1db([0.0, -1.0, 1.0], [10.0, 9.0, 10.0])
    with pytest.raises(MeasurementError, match="points"):
        output_p1db([0.0, 1.0, 2.0], [10.0, 11.0])
    with pytest.raises(MeasurementError, match="already compressed"):
        output_p1db([0.0, 1.0], [8.0, 8.5], small_signal_gain_db=10.0)


def test_am_pm_unwraps():
    assert am_pm_deg([0.1, 0.3, -0.2]) == pytest.approx(math.degrees(0.5))
    assert am_pm_deg([3.1, -3.1]) == pytest.approx(math.degrees(2 * math.pi - 6.2))
    assert am_pm_deg([170.0, -175.0, -160.0], degrees=True) == pytest.approx(30.0)


def test_am_pm_to_a_stop_interpolates_the_last_phase():
    pin = [-20.0, -10.0, 0.0, 10.0]
    phases = [0.0, -2.0, -10.0, -30.0]
    # at 5 dBm the phase is -20 deg, so the spread is 20 deg, whichever way the phases run
    assert am_pm_to_deg(pin, phases, 5.0) == pytest.approx(20.0)
    assert am_pm_to_deg(pin, [-p for p in phases], 5.0) == pytest.approx(20.0)
    assert am_pm_to_deg(pin, phases, -10.0) == pytest.approx(2.0)


def test_am_pm_to_a_stop_unwraps_and_fails_outside_the_sweep():
    assert am_pm_to_deg([0.0, 1.0, 2.0], [175.0, -175.0, -170.0], 2.0) == pytest.approx(15.0)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        am_pm_to_deg([0.0, 1.0], [0.0, 1.0], 3.0)
