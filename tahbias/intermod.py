"""Two-tone third-order intermodulation from a transient record."""
import math

import numpy as np

from tahbias.checks import positive, series
from tahbias.errors import MeasurementError
from tahbias.spectrum import FLOOR, POINTS_PER_HARMONIC, native_points

RESOLUTION_HZ = 1.0


def common_period(frequencies):
    """Shortest time in which each frequency (whole hertz) completes a whole number of periods."""
    whole = []
    for frequency in frequencies:
        frequency = positive("frequency", frequency)
        if abs(frequency - round(frequency)) > 1e-6 * RESOLUTION_HZ:
            raise MeasurementError(f"frequency {frequency!r} Hz is not a whole number of hertz")
        whole.append(int(round(frequency)))
    return 1.0 / math.gcd(*whole)


def phasor(time, signal, frequency, begin, span):
    """Complex amplitude of one frequency over a window of whole periods."""
    points = max(POINTS_PER_HARMONIC * math.ceil(frequency * span),
                 math.ceil(native_points(time, begin, begin + span) * span))
    grid = begin + span * np.arange(points) / points
    samples = np.interp(grid, time, signal)
    return complex(2.0 / points * np.sum(samples * np.exp(-2j * np.pi * frequency * grid)))


def two_tone(time, signal, f1, f2, start=None, floor=FLOOR):
    """Tones at f1 and f2 and the products at 2 f1 - f2 and 2 f2 - f1.

    The window spans whole periods of every one of the four, from start, or ends at the record's
    end. Returns the four complex phasors (peak volts) and the third-order intermodulation in dBc,
    the larger product against the smaller tone.
    """
    time, signal = series(time, signal)
    f1, f2 = positive("f1", f1), positive("f2", f2)
    if f1 == f2:
        raise MeasurementError("the two tones must differ in frequency")
    low, high = 2 * f1 - f2, 2 * f2 - f1
    if low <= 0 or high <= 0:
        raise MeasurementError("the third-order products must lie above zero frequency")
    span = common_period([f1, f2, low, high])

    begin = float(time[-1]) - span if start is None else float(start)
    if begin < time[0] or begin + span > time[-1] * (1 + 1e-12):
        raise MeasurementError(
            f"a window of {span:.4g} s from {begin:.4g} s does not fit the record "
            f"{time[0]:.4g} to {time[-1]:.4g} s"
        )

    tones = {name: phasor(time, signal, frequency, begin, span)
             for name, frequency in (("tone1", f1), ("tone2", f2), ("lower", low), ("upper", high))}
    scale = float(np.max(np.abs(signal)))
    for name in ("tone1", "tone2"):
        if scale == 0.0 or abs(tones[name]) <= floor * scale:
            raise MeasurementError(f"no {name} in the record: {abs(tones[name]):.3g} V "
                                   f"against a peak of {scale:.3g} V")
    carrier = min(abs(tones["tone1"]), abs(tones["tone2"]))
    product = max(abs(tones["lower"]), abs(tones["upper"]), floor * scale)
    tones["im3_dbc"] = 20.0 * math.log10(product / carrier)
    return tones


def output_intercept_dbm(tone_dbm, im3_dbc):
    """Output third-order intercept from one tone's power and the products in dBc."""
    return float(tone_dbm) - float(im3_dbc) / 2.0
