import numpy as np
import pytest

from tahbias.errors import MeasurementError
from tahbias.staircase import plateaus, step_record


def staircase():
    time = np.linspace(0, 30e-9, 3001)
    level = np.interp(time, [0, 10e-9, 10.5e-9, 20e-9, 20.5e-9, 30e-9], [-12, -12, -10, -10, -14, -14])
    return time, level


def test_plateaus_found_in_order_with_their_ends():
    steps = plateaus(*staircase())
    assert [round(s[0]) for s in steps] == [-12, -10, -14]
    assert steps[0][2] == pytest.approx(10e-9, abs=1e-11)
    assert steps[1][1] == pytest.approx(10.5e-9, abs=1e-11)
    assert steps[2][2] == pytest.approx(30e-9)


def test_ramp_alone_has_no_plateau():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        plateaus(time, time * 1e9)


def test_garbled_level_fails():
    time, level = staircase()
    level[5] = np.nan
    with pytest.raises(MeasurementError):
        plateaus(time, level)


def test_step_record_cuts_and_checks_its_span():
    time, level = staircase()
    data = {"time": time, "v(offset)": level}
    part = step_record(data, 10.5e-9, 20e-9, 9e-9)
    assert part["time"][0] >= 10.5e-9 and part["time"][-1] <= 20e-9
    assert np.allclose(part["v(offset)"], -10)
    with pytest.raises(MeasurementError):
        step_record(data, 10.5e-9, 20e-9, 10e-9)


def test_step_record_without_samples_fails():
    time, level = staircase()
    with pytest.raises(MeasurementError):
        step_record({"time": time, "v(offset)": level}, 10.001e-9, 10.005e-9, 0.0)
