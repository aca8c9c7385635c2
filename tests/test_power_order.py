import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tahbias.errors import MeasurementError
from tahbias.waveform import VSS

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("power_order", ROOT / "benches" / "power_order.py")
power_order = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(power_order)


def test_crossing_interpolates_in_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.5, 2.0, 2.0, 0.0])
    # rises through 1.0 a third of the way from t = 1 to t = 2, falls through it at t = 3.5
    assert power_order.crossing(time, signal, 1.0, rising=True) == pytest.approx(1 + 1 / 3)
    assert power_order.crossing(time, signal, 1.0, rising=False) == pytest.approx(3.5)


def test_crossing_takes_the_first_edge():
    time = np.arange(6.0)
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 1.0])
    assert power_order.crossing(time, signal, 0.5, rising=True) == pytest.approx(0.5)
    assert power_order.crossing(time, signal, 0.5, rising=False) == pytest.approx(1.5)


def test_crossing_that_never_happens_fails():
    time = np.arange(4.0)
    with pytest.raises(MeasurementError, match="never falls"):
        power_order.crossing(time, np.array([0.0, 1.0, 2.0, 3.0]), 1.5, rising=False)
    with pytest.raises(MeasurementError):
        power_order.crossing(time, np.array([0.0, np.nan, 2.0, 3.0]), 1.5, rising=True)


def test_lowest_node_names_the_net_in_either_order():
    data = {"time": np.array([0.0, 1.0, 2.0]),
            "a": np.array([1.2, -0.1, 0.3]),
            "b": np.array([0.4, 0.2, -0.45]),
            "c": np.array([0.0, 0.0, 0.0])}
    first = {"x": ["a", "c", VSS], "y": ["b"]}
    second = {"y": ["b"], "x": [VSS, "c", "a"]}
    for devices in (first, second):
        assert power_order.lowest_node(data, devices) == (pytest.approx(-0.45), "b", pytest.approx(2.0))


def test_lowest_node_leaves_vss_out_and_fails_on_a_missing_net():
    data = {"time": np.array([0.0, 1.0]), "a": np.array([0.2, 0.1])}
    assert power_order.lowest_node(data, {"x": ["a", VSS]})[0] == pytest.approx(0.1)
    with pytest.raises(MeasurementError, match="no record of b"):
        power_order.lowest_node(data, {"x": ["a", "b"]})
    with pytest.raises(MeasurementError):
        power_order.lowest_node(data, {"x": [VSS]})


def test_switch_devices_leave_the_mirror_out():
    names = set(power_order.SWITCH_DEVICES)
    assert "node a pass" in names and "reference clamp" in names
    assert not names & {"mirror diode", "mirror output", "driver branch"}


def _supply_record(stop, rail_end):
    """VDD up in 10 ns, logic supply falling at 70 ns, a 5.8 GHz output and a rail that falls to rail_end."""
    time = np.arange(0.0, stop, 2e-12)
    supply = np.clip(time / 10e-9, 0.0, 1.0) * 2.0
    logic = np.where(time < 70e-9, 1.2, np.clip(1.2 - (time - 70e-9) / 10e-9 * 1.2, 0.0, 1.2))
    up = (time > 10e-9) & (time < 70e-9)
    rail = np.where(time < 70e-9, supply, np.maximum(rail_end, 2.0 - (time - 70e-9) / 20e-9 * 2.0))
    return {"time": time, "v(vdd)": supply, "v(vlogic)": logic, "i(vdd)": np.where(up, -20e-3, -1e-6),
            "v(rfout)": np.where(up, 0.5, 0.0) * np.sin(2 * np.pi * 5.8e9 * time),
            "v(s)": 0.1 * np.sin(2 * np.pi * 5.8e9 * time), "v(xdut.vddb)": rail}


def test_a_record_that_ends_before_the_rail_is_down_fails():
    with pytest.raises(MeasurementError, match="before the chain is down"):
        power_order.record("low", _supply_record(130e-9, 0.4))


def test_a_record_whose_logic_supply_falls_too_early_fails():
    data = _supply_record(130e-9, 0.0)
    data["v(vlogic)"] = np.where(data["time"] < 15e-9, 1.2, 0.0)
    with pytest.raises(MeasurementError, match="before two"):
        power_order.record("low", data)
