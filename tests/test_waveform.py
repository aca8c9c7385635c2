import numpy as np
import pytest

from tahbias.errors import MeasurementError
from tahbias.waveform import (VSS, Hbt, conducting_threshold, conducting_vce, device_spread, reverse_veb_max, window_mean,
                             worst_conducting_vce)


def test_window_mean_of_a_ramp_with_uneven_steps():
    time = np.array([0.0, 0.1, 0.15, 0.7, 1.0])
    # mean of 2 t + 1 from 0.2 to 0.9 is 2.1
    assert window_mean(time, 2 * time + 1, 0.2, 0.9) == pytest.approx(2.1)


def test_window_mean_outside_the_record_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError, match="outside the record"):
        window_mean(time, time, 0.5, 1.5)


def test_reverse_veb_is_emitter_minus_base():
    data = {"e": np.array([0.0, 0.6]), "b": np.array([0.8, 0.1])}
    assert reverse_veb_max(data, [("e", "b")]) == pytest.approx(0.5)
    assert reverse_veb_max(data, [("b", "e")]) == pytest.approx(0.8)


def test_empty_lists_fail():
    with pytest.raises(MeasurementError):
        reverse_veb_max({}, [])


def test_device_spread_picks_the_worst_device_in_either_order():
    data = {"g": np.array([0.0, 1.2]), "d": np.array([1.5, 0.1]), "s": np.array([0.2, 0.3])}
    first = {"a": ["g", "s"], "b": ["d", VSS]}
    second = {"b": ["d", VSS], "a": ["g", "s"]}
    assert device_spread(data, first) == (pytest.approx(1.5), "b")
    assert device_spread(data, second) == (pytest.approx(1.5), "b")


def test_device_spread_counts_vss_as_a_terminal():
    data = {"g": np.array([-0.4, 0.3])}
    assert device_spread(data, {"a": ["g", VSS]})[0] == pytest.approx(0.4)
    assert device_spread(data, {"a": ["g"]})[0] == pytest.approx(0.0)


def test_device_spread_fails_on_a_missing_net():
    with pytest.raises(MeasurementError, match="no record of d"):
        device_spread({"g": np.zeros(2)}, {"a": ["g", "d"]})
    with pytest.raises(MeasurementError):
        device_spread({}, {})


def _record():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    return {
        "time": time,
        "c": np.array([2.0, 1.4, 1.2, 2.1]),
        "e": np.array([0.0, 0.1, 0.2, 0.0]),
        "x": np.array([1.9, 1.0, 0.5, 0.0]),
    }


def test_conducting_vce_ignores_points_below_the_current_threshold():
    # emitter current e/100: 0, 1 mA, 2 mA, 0; the 2.1 V at t = 3 carries no current
    devices = {"q": Hbt("c", "e", [("e", VSS, 100.0)], 1)}
    assert conducting_vce(_record(), devices)["q"] == (pytest.approx(1.3), pytest.approx(1.0))


def test_conducting_vce_divides_the_current_among_shared_devices():
    # 2 mA shared by 4 devices is 0.5 mA each, still above 0.1 mA; 8 devices would leave 0.25 mA
    shared = {"q": Hbt("c", "e", [("e", VSS, 100.0)], 4)}
    assert conducting_vce(_record(), shared, threshold=0.4e-3)["q"][0] == pytest.approx(1.0)
    many = {"q": Hbt("c", "e", [("e", VSS, 100.0)], 8)}
    assert conducting_vce(_record(), many, threshold=0.4e-3)["q"] is None


def test_worst_conducting_vce_names_the_device_in_either_order():
    first = {"a": Hbt("c", "e", [("e", VSS, 100.0)], 1), "b": Hbt("x", VSS, None, 1)}
    second = {"b": Hbt("x", VSS, None, 1), "a": Hbt("c", "e", [("e", VSS, 100.0)], 1)}
    for devices in (first, second):
        volts, time, name = worst_conducting_vce(_record(), devices)
        assert (volts, time, name) == (pytest.approx(1.9), 0.0, "b")


def test_conducting_vce_fails_on_a_missing_net_or_no_conduction():
    with pytest.raises(MeasurementError, match="no record of y"):
        conducting_vce(_record(), {"q": Hbt("c", "y", None, 1)})
    with pytest.raises(MeasurementError, match="no device conducts"):
        worst_conducting_vce(_record(), {"q": Hbt("c", "e", [("e", VSS, 1e6)], 1)})
    with pytest.raises(MeasurementError):
        conducting_vce(_record(), {})


def test_default_threshold_follows_each_devices_own_peak():
    # peak 40 uA: a point at 10 uA counts (threshold 2 uA); peak 4 mA: 50 uA does not (cap 0.1 mA)
    time = np.array([0.0, 1.0, 2.0])
    small = {"time": time, "c": np.array([1.6, 1.1, 0.9]), "e": np.array([0.001, 0.01, 0.04])}
    assert conducting_vce(small, {"q": Hbt("c", "e", [("e", VSS, 1000.0)], 1)})["q"][0] == pytest.approx(1.09)
    large = {"time": time, "c": np.array([1.6, 1.1, 0.9]), "e": np.array([0.05, 0.2, 4.0])}
    assert conducting_vce(large, {"q": Hbt("c", "e", [("e", VSS, 1000.0)], 1)})["q"][0] == pytest.approx(0.9)
    assert conducting_threshold(4e-3) == pytest.approx(1e-4)
    assert conducting_threshold(40e-6) == pytest.approx(2e-6)
    assert conducting_threshold(1e-9) == pytest.approx(1e-6)
