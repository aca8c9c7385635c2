import numpy as np
import pytest

from tahbias.errors import MeasurementError
from tahbias.pushing import supply_pushing

F0 = 5.8e9
STEP = 20e-9


def record(gain_db_per_100mv=0.7, step_v=0.02):
    time = np.arange(0, 40e-9, 2e-12)
    supply = np.where(time < STEP, 2.0, 2.0 + step_v)
    amplitude = 10 ** (gain_db_per_100mv * (supply - 2.0) * 10 / 20)
    return time, amplitude * np.sin(2 * np.pi * F0 * time), supply


def test_known_pushing_read_both_ways():
    fast, settled = supply_pushing(*record(0.7), F0, STEP)
    assert fast == pytest.approx(0.7, abs=0.01)
    assert settled == pytest.approx(0.7, abs=0.01)
    fast, settled = supply_pushing(*record(0.7, step_v=-0.02), F0, STEP)
    assert settled == pytest.approx(0.7, abs=0.01)


def test_falling_gain_gives_negative_pushing():
    assert supply_pushing(*record(-0.5), F0, STEP)[1] == pytest.approx(-0.5, abs=0.01)


def test_no_step_fails():
    with pytest.raises(MeasurementError):
        supply_pushing(*record(0.7, step_v=0.0), F0, STEP)


def test_step_outside_record_fails():
    with pytest.raises(MeasurementError):
        supply_pushing(*record(), F0, 38e-9)
