import math

import numpy as np
import pytest

from tahbias import envelope
from tahbias.errors import MeasurementError

TAU1, TAU2, SHARE = 3e-9, 13e-9, 0.4
STEP = 1e-9 / 5.8


def response(size, tau1=TAU1, tau2=TAU2, share=SHARE, hold=45e-9, final=0.0):
    t = np.arange(0.0, hold, STEP)
    shape = (1 - share) * np.exp(-t / tau1) + share * np.exp(-t / tau2)
    return t, final + size * shape


def test_settle_of_a_known_tail():
    # 0.3 dB left by one 10 ns pole: within 0.1 dB after 10 ln 3 ns
    t = np.arange(0.0, 60e-9, STEP) + 20e-9
    level = 20 * np.log10(0.5) - 0.3 * np.exp(-(t - 20e-9) / 10e-9)
    amplitude = 10 ** (level / 20)
    settle = envelope.step_settle(t, amplitude, 20e-9, t[-1])
    assert settle == pytest.approx(10e-9 * math.log(3), rel=0.02)


def test_settle_reads_both_ways_and_inside_the_band():
    t = np.arange(0.0, 60e-9, STEP)
    up = 10 ** (-0.3 * np.exp(-t / 10e-9) / 20)
    down = 10 ** (+0.3 * np.exp(-t / 10e-9) / 20)
    assert envelope.step_settle(t, up, 0.0, t[-1]) == pytest.approx(envelope.step_settle(t, down, 0.0, t[-1]),
                                                                    rel=0.01)
    flat = np.full_like(t, 0.4)
    assert envelope.step_settle(t, flat, 10e-9, t[-1]) == 0.0


def test_settle_needs_points_after_the_step():
    t = np.arange(0.0, 60e-9, STEP)
    with pytest.raises(MeasurementError, match="no points"):
        envelope.step_settle(t, np.full_like(t, 0.4), 61e-9, 70e-9)
    with pytest.raises(MeasurementError, match="before"):
        envelope.step_settle(t, np.full_like(t, 0.4), 30e-9, 20e-9)


def test_two_poles_recovered_from_steps_both_ways():
    sizes = [-0.9, -0.6, 0.6, 0.9]
    segments = [response(size, final=i) for i, size in enumerate(sizes)]
    tau1, tau2, share, rows, miss, rms = envelope.tail_poles([t for t, _ in segments], [y for _, y in segments])
    assert tau1 == pytest.approx(TAU1, rel=0.01)
    assert tau2 == pytest.approx(TAU2, rel=0.01)
    assert share == pytest.approx(SHARE, abs=0.01)
    assert [size for _, size in rows] == pytest.approx(sizes, rel=0.01)
    assert [final for final, _ in rows] == pytest.approx([0, 1, 2, 3], abs=1e-3)
    assert miss < 1e-3
    assert rms < miss


def test_one_pole_recovered_and_missing_a_second():
    segments = [response(size, share=0.0) for size in (-0.5, 0.5)]
    tau, rows, miss, rms = envelope.one_pole([t for t, _ in segments], [y for _, y in segments])
    assert tau == pytest.approx(TAU1, rel=0.01)
    assert rows[0][1] == pytest.approx(-0.5, rel=0.01)
    segments = [response(size) for size in (-0.5, 0.5)]
    one = envelope.one_pole([t for t, _ in segments], [y for _, y in segments])
    two = envelope.tail_poles([t for t, _ in segments], [y for _, y in segments])
    assert two[5] < 0.1 * one[3]


def test_tail_fit_refuses_short_or_single_segments():
    t, y = response(0.5)
    with pytest.raises(MeasurementError, match="at least 2"):
        envelope.tail_poles([t], [y])
    with pytest.raises(MeasurementError, match="fewer than 8"):
        envelope.tail_poles([t, t[:10]], [y, y[:10]])
    garbled = y.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        envelope.tail_poles([t, t], [y, garbled])


def test_largest_difference():
    t = np.arange(0.0, 50e-9, STEP)
    reference = np.full_like(t, 0.5)
    other = reference * 10 ** (np.where(t > 30e-9, 0.2, -0.05) / 20)
    assert envelope.largest_difference(t, reference, t, other, [(5e-9, 25e-9)]) == pytest.approx(0.05)
    assert envelope.largest_difference(t, reference, t, other, [(5e-9, 25e-9), (31e-9, 45e-9)]) \
        == pytest.approx(0.2)
    with pytest.raises(MeasurementError, match="not in both"):
        envelope.largest_difference(t, reference, t[:100], other[:100], [(5e-9, 25e-9)])


def test_largest_difference_of_the_transient_alone():
    t = np.arange(0.0, 50e-9, STEP)
    reference = 10 ** ((-0.5 * np.exp(-t / 5e-9)) / 20)
    other = 10 ** ((0.3 - 0.2 * np.exp(-t / 5e-9)) / 20)
    assert envelope.largest_difference(t, reference, t, other, [(0.0, 49e-9)]) == pytest.approx(0.6, abs=0.01)
    assert envelope.largest_difference(t, reference, t, other, [(0.0, 49e-9)], settled=5e-9) \
        == pytest.approx(0.3, abs=0.01)


def test_staircase():
    points, steps, end = envelope.staircase([1.0, 2.0, 3.0], 40e-9, [45e-9, 30e-9], 0.1e-9)
    assert steps == pytest.approx([40e-9, 85e-9])
    assert end == pytest.approx(115e-9)
    assert points[1:3] == [(40e-9, 1.0), (40.1e-9, 2.0)]
    with pytest.raises(MeasurementError, match="ramp"):
        envelope.staircase([1.0, 2.0], 40e-9, [1e-9], 2e-9)
    with pytest.raises(MeasurementError, match="2 steps but 1 holds"):
        envelope.staircase([1.0, 2.0, 3.0], 40e-9, [45e-9], 0.1e-9)


def test_two_poles_ordered_and_within_the_segments():
    segments = [response(size, tau1=12e-9, share=0.0) for size in (-0.5, 0.5)]
    tau1, tau2, share, _, miss, _ = envelope.tail_poles([t for t, _ in segments], [y for _, y in segments])
    assert tau1 <= tau2 <= 45e-9
    assert miss < 1e-3
