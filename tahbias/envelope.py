"""Steps of the input envelope: settling of each step and the time constants of its tail."""
import math

import numpy as np
from scipy.optimize import least_squares

from tahbias.checks import finite_array, positive, series
from tahbias.errors import MeasurementError
from tahbias.settling import settle_time

SKIP = 1e-9
SHORTEST_TAU = 0.1e-9
LONGEST_TAU = 200e-9


def step_settle(centres, amplitude, t_step, t_end, tolerance_db=0.1, final_window=5e-9):
    """Time from a step at t_step to the envelope staying within tolerance_db of its value over the
    last final_window before t_end."""
    centres, amplitude = series(centres, amplitude)
    if not t_step < t_end:
        raise MeasurementError(f"step at {t_step!r} s does not come before its end at {t_end!r} s")
    inside = (centres >= t_step) & (centres <= t_end)
    if np.count_nonzero(inside) < 4:
        raise MeasurementError(f"the envelope holds no points from {t_step:.4g} to {t_end:.4g} s")
    # the first window that straddles the step is kept, so that a step already inside the band
    # reads zero and not the half period of the window
    first = max(int(np.flatnonzero(inside)[0]) - 1, 0)
    last = int(np.flatnonzero(inside)[-1]) + 1
    edge = max(float(t_step), float(centres[first]))
    return settle_time(centres[first:last], amplitude[first:last], edge, tolerance_db, final_window)


def _shape(t, tau1, tau2, share):
    return (1.0 - share) * np.exp(-t / tau1) + share * np.exp(-t / tau2)


def _levels(segments, tau1, tau2, share):
    """Final level and step size of each segment for given poles, by linear least squares."""
    rows, residuals = [], []
    for t, y in segments:
        columns = np.column_stack([np.ones_like(t), _shape(t, tau1, tau2, share)])
        (final, size), *_ = np.linalg.lstsq(columns, y, rcond=None)
        rows.append((float(final), float(size)))
        residuals.append(y - columns @ np.array([final, size]))
    return rows, np.concatenate(residuals)


def _segments(times, values, skip):
    segments = []
    for t, y in zip(times, values):
        t, y = series(t, y, 8)
        keep = t >= skip
        if np.count_nonzero(keep) < 8:
            raise MeasurementError(f"a segment holds fewer than 8 points after {skip:.3g} s")
        segments.append((t[keep], y[keep]))
    if len(segments) < 2:
        raise MeasurementError(f"{len(segments)} segments given, at least 2 are needed")
    return segments


def tail_poles(times, values, skip=SKIP):
    """Two poles shared by every segment of a step response.

    times: for each segment, the time since its step (s); values: the response there. Each
    segment is fitted as final + size * ((1 - share) e^{-t/tau1} + share e^{-t/tau2}), with tau1,
    tau2 and share common to all and final and size its own, from skip after the step on, where
    the chain's own transit is over. Neither pole may exceed the shortest segment. Returns tau1,
    tau2 (tau1 the shorter), share, the (final, size) of each segment, and the largest and the rms
    residual.
    """
    segments = _segments(times, values, skip)
    span = min(float(t[-1]) for t, _ in segments)
    low, high = math.log(SHORTEST_TAU), math.log(span)

    def residual(p):
        return _levels(segments, math.exp(p[0]), math.exp(p[1]), p[2])[1]

    best = None
    for tau1 in (1e-9, 3e-9):
        for tau2 in (10e-9, 20e-9):
            start = [min(max(math.log(tau), low), high) for tau in (tau1, tau2)] + [0.3]
            result = least_squares(residual, start, bounds=([low, low, -1.0], [high, high, 2.0]))
            if result.success and (best is None or result.cost < best.cost):
                best = result
    if best is None:
        raise MeasurementError("the two-pole fit of the steps failed")
    tau1, tau2, share = math.exp(best.x[0]), math.exp(best.x[1]), float(best.x[2])
    if tau1 > tau2:
        tau1, tau2, share = tau2, tau1, 1.0 - share
    rows, residuals = _levels(segments, tau1, tau2, share)
    return tau1, tau2, share, rows, float(np.max(np.abs(residuals))), _rms(residuals)


def one_pole(times, values, skip=SKIP):
    """One pole shared by every segment: tau, the (final, size) of each segment, and the largest
    and the rms residual."""
    segments = _segments(times, values, skip)
    span = min(float(t[-1]) for t, _ in segments)

    def residual(p):
        return _levels(segments, math.exp(p[0]), 1.0, 0.0)[1]

    result = least_squares(residual, [math.log(3e-9)],
                           bounds=([math.log(SHORTEST_TAU)], [math.log(span)]))
    if not result.success:
        raise MeasurementError(f"the one-pole fit of the steps failed: {result.message}")
    tau = math.exp(result.x[0])
    rows, residuals = _levels(segments, tau, 1.0, 0.0)
    return tau, rows, float(np.max(np.abs(residuals))), _rms(residuals)


def _rms(residuals):
    return float(np.sqrt(np.mean(residuals ** 2)))


def largest_difference(centres, reference, other_centres, other, spans, settled=None):
    """Largest difference in dB of two envelopes (volts) within the given (start, end) spans, the
    second interpolated onto the times of the first. With settled (s), each envelope is taken
    against its own mean over the last settled seconds of each span, which leaves the transient
    alone."""
    centres, reference = series(centres, reference)
    other_centres, other = series(other_centres, other)
    if np.any(reference <= 0) or np.any(other <= 0):
        raise MeasurementError("an envelope holds a zero or negative amplitude")
    worst = None
    for start, end in spans:
        inside = (centres >= start) & (centres <= end)
        if not inside.any() or start < other_centres[0] or end > other_centres[-1]:
            raise MeasurementError(f"the span {start:.4g} to {end:.4g} s is not in both envelopes")
        difference = 20.0 * np.log10(np.interp(centres[inside], other_centres, other) / reference[inside])
        if settled is not None:
            last = centres[inside] >= end - positive("settled window", settled)
            if not last.any():
                raise MeasurementError(f"no point in the last {settled:.3g} s of the span")
            difference = difference - np.mean(difference[last])
        value = float(np.max(np.abs(difference)))
        worst = value if worst is None else max(worst, value)
    if worst is None:
        raise MeasurementError("no span to compare")
    return worst


def decibels(values):
    """Amplitudes in volts as dB, refusing zero or negative ones."""
    values = finite_array("amplitude", values)
    if np.any(values <= 0):
        raise MeasurementError("an amplitude is zero or negative")
    return 20.0 * np.log10(values)


def staircase(levels, first, holds, ramp):
    """Breakpoints (time, level) of a staircase that starts at levels[0] for first and holds each
    later level for its entry of holds, each change taking ramp; returns the breakpoints, the step
    times and the end."""
    levels = finite_array("levels", levels, 2)
    holds = finite_array("holds", holds, 1)
    first, ramp = positive("first hold", first), positive("ramp", ramp)
    if holds.size != levels.size - 1:
        raise MeasurementError(f"{levels.size - 1} steps but {holds.size} holds")
    if np.any(holds <= ramp):
        raise MeasurementError(f"a ramp of {ramp:g} s does not fit a hold of {holds.min():g} s")
    points = [(0.0, levels[0])]
    steps = []
    start = first
    for i, (level, hold) in enumerate(zip(levels[1:], holds)):
        points += [(start, levels[i]), (start + ramp, level)]
        steps.append(start)
        start += hold
    return points, steps, start
