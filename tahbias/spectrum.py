import math

import numpy as np

from tahbias.checks import finite_array, positive, series
from tahbias.errors import MeasurementError
from tahbias.waveform import window_mean

FLOOR = 1e-9
MINIMUM_PERIODS = 2
POINTS_PER_HARMONIC = 64


def whole_periods(time, frequency, start=None):
    """Return the window start and the number of whole carrier periods after it."""
    period = 1.0 / frequency
    first, last = float(time[0]), float(time[-1])
    if start is not None:
        start = float(start)
        if not math.isfinite(start) or start < first or start >= last:
            raise MeasurementError(f"start {start!r} s lies outside the record {first} to {last} s")

    # the tolerance keeps a record of exactly n periods from rounding down to n - 1
    begin = first if start is None else start
    count = math.floor((last - begin) / period + 1e-6)
    return begin, count


def resample(time, signal, begin, period, count, points):
    """Interpolate signal linearly onto count periods of points samples each."""
    grid = begin + period * np.arange(count * points) / points
    return grid, np.interp(grid, time, signal)


def native_points(time, begin, end):
    """Return the number of simulator samples per second inside a window."""
    inside = np.count_nonzero((time >= begin) & (time <= end))
    return inside / (end - begin)


def check_floor(amplitude, signal, harmonic, floor):
    """Raise when a tone is too small against the record to be told from rounding."""
    scale = float(np.max(np.abs(signal)))
    if scale == 0.0 or amplitude <= floor * scale:
        raise MeasurementError(
            f"no tone at harmonic {harmonic}: amplitude {amplitude:.3g} V "
            f"against a record peak of {scale:.3g} V"
        )


def tone(time, signal, frequency, harmonic=1, start=None, periods=None, floor=FLOOR):
    """Complex phasor (peak volts, radians, cosine reference) of one harmonic of the carrier."""
    time, signal = series(time, signal)
    frequency = positive("frequency", frequency)
    if int(harmonic) != harmonic or harmonic < 1:
        raise MeasurementError(f"harmonic must be a positive integer, got {harmonic!r}")
    harmonic = int(harmonic)

    period = 1.0 / frequency
    begin, count = whole_periods(time, frequency, start)
    if count < MINIMUM_PERIODS:
        raise MeasurementError(
            f"record holds {count} whole periods of {frequency:.4g} Hz after {begin} s, "
            f"needs at least {MINIMUM_PERIODS}"
        )
    if periods is not None:
        if int(periods) != periods or periods < 1 or periods > count:
            raise MeasurementError(f"periods must be an integer from 1 to {count}, got {periods!r}")
        count = int(periods)

    # without start the window ends at the end of the record
    if start is None:
        begin = float(time[-1]) - count * period

    points = max(POINTS_PER_HARMONIC * harmonic,
                 math.ceil(native_points(time, begin, begin + count * period) * period))
    grid, samples = resample(time, signal, begin, period, count, points)

    # phase refers to time zero of the simulation, not to the window
    phasor = 2.0 / samples.size * np.sum(samples * np.exp(-2j * np.pi * harmonic * frequency * grid))
    if floor is not None:
        check_floor(abs(phasor), samples, harmonic, floor)
    return complex(phasor)


def harmonic_dbc(time, signal, frequency, order, start=None, periods=None, floor=FLOOR):
    """Power of one harmonic relative to the fundamental, in dBc."""
    if int(order) != order or order < 2:
        raise MeasurementError(f"harmonic order must be an integer of 2 or more, got {order!r}")
    fundamental = abs(tone(time, signal, frequency, 1, start, periods, floor))
    overtone = abs(tone(time, signal, frequency, int(order), start, periods, None))

    # a harmonic lost in rounding reads as the floor so that the figure stays finite
    overtone = max(overtone, floor * fundamental if floor else np.finfo(float).tiny)
    return 20.0 * math.log10(overtone / fundamental)


def power_dbm(peak_volts, resistance=50.0):
    """Power in dBm of a sinusoid of the given peak amplitude across a resistance."""
    resistance = positive("resistance", resistance)
    amplitude = np.abs(np.asarray(peak_volts, dtype=complex))
    if amplitude.size == 0:
        raise MeasurementError("no amplitude given")
    if not np.all(np.isfinite(amplitude)) or np.any(amplitude <= 0):
        raise MeasurementError("amplitude must be finite and above zero to have a power in dBm")
    power = 10.0 * np.log10(amplitude**2 / (2.0 * resistance) / 1e-3)
    return float(power) if power.ndim == 0 else power


def available_power_dbm(source_peak_volts, resistance=50.0):
    """Available power in dBm of a source of the given open-circuit peak amplitude."""
    return power_dbm(np.abs(np.asarray(source_peak_volts, dtype=complex)) / 2.0, resistance)


def source_amplitude(available_dbm, resistance=50.0):
    """Open-circuit peak amplitude of a source that makes the given available power."""
    resistance = positive("resistance", resistance)
    power = finite_array("available power", np.atleast_1d(available_dbm))
    amplitude = np.sqrt(8.0 * resistance * 1e-3 * 10.0 ** (power / 10.0))
    return float(amplitude[0]) if np.ndim(available_dbm) == 0 else amplitude


def time_average(time, signal, frequency, start=None):
    """Mean of a signal over the whole carrier periods after start, weighted by time."""
    time, signal = series(time, signal)
    frequency = positive("frequency", frequency)
    begin, count = whole_periods(time, frequency, start)
    if count < 1:
        raise MeasurementError(f"record holds no whole period of {frequency:.4g} Hz after {begin} s")

    # simulator steps crowd where the signal bends, so a plain mean of samples is biased
    return window_mean(time, signal, begin, begin + count / frequency)
