from pathlib import Path

import numpy as np
import pytest
import skrf

from tahbias.errors import MeasurementError
from tahbias.stability import rollett, stability_from_touchstone

ATTENUATOR = [[0.0, 0.5], [0.5, 0.0]]
REACTIVE = [[0.5j, 0.5], [0.5, 0.5j]]
UNSTABLE = [[0.8, 0.1], [3.0, 0.7]]
BEYOND = [[0.95, 0.2], [0.2, 0.95]]

CASES = Path(__file__).parent / "cases" / "touchstone"


def test_rollett_by_hand():
    k, delta = rollett(np.array([ATTENUATOR, REACTIVE, UNSTABLE]))
    assert k == pytest.approx([2.125, 1.5, -0.104])
    assert delta == pytest.approx([0.25, 0.5, 0.26])


def test_unilateral_two_port_is_infinitely_stable():
    k, delta = rollett(np.array([[0.3, 0.0], [2.0, 0.4]]))
    assert k[0] == np.inf
    assert delta[0] == pytest.approx(0.12)


def test_touchstone_band_is_inclusive(tmp_path):
    path = CASES / "amplifier.s2p"
    assert stability_from_touchstone(path, 0.5e9, 20e9) == pytest.approx((-0.104, 0.5))
    assert stability_from_touchstone(path, 0.5e9, 5.8e9) == pytest.approx((1.5, 0.5))
    assert stability_from_touchstone(path, 0.5e9, 0.5e9) == pytest.approx((2.125, 0.25))
    assert stability_from_touchstone(path, 0.5e9, 30e9)[1] == pytest.approx(0.8625)


def test_touchstone_written_by_scikit_rf(tmp_path):
    frequency = skrf.Frequency.from_f([1e9, 5.8e9, 12e9], unit="Hz")
    s = np.array([ATTENUATOR, UNSTABLE, REACTIVE], dtype=complex)
    skrf.Network(frequency=frequency, s=s, z0=50).write_touchstone(str(tmp_path / "written"))

    assert stability_from_touchstone(tmp_path / "written.s2p", 0.5e9, 20e9) == pytest.approx((-0.104, 0.5))
    assert stability_from_touchstone(tmp_path / "written.s2p", 6e9, 20e9) == pytest.approx((1.5, 0.5))


def test_bad_touchstone_raises(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        stability_from_touchstone(tmp_path / "missing.s2p", 0.5e9, 20e9)

    with pytest.raises(MeasurementError, match="no data"):
        stability_from_touchstone(CASES / "empty.s2p", 0.5e9, 20e9)
    with pytest.raises(MeasurementError, match="not a readable"):
        stability_from_touchstone(CASES / "garbled.s2p", 0.5e9, 20e9)
    with pytest.raises(MeasurementError, match="1-port"):
        stability_from_touchstone(CASES / "load.s1p", 0.5e9, 20e9)
    with pytest.raises(MeasurementError, match="no points"):
        stability_from_touchstone(CASES / "amplifier.s2p", 1e9, 5e9)


def test_bad_matrices_raise():
    with pytest.raises(MeasurementError, match="shape"):
        rollett(np.zeros((3, 3, 3)))
    with pytest.raises(MeasurementError, match="NaN"):
        rollett(np.array([[np.nan, 0.1], [0.1, 0.0]]))
