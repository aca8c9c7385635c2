import math

import numpy as np

from tahbias.checks import positive, series
from tahbias.errors import MeasurementError
from tahbias.spectrum import POINTS_PER_HARMONIC, native_points, resample, tone, whole_periods
from tahbias.waveform import window_mean

FINAL_SHARE = 0.1


def settle_time(time, envelope, t_edge, tolerance_db=0.5, final_window=None):
    """Time after t_edge from which the envelope stays within tolerance_db of its settled value."""
    time, envelope = series(time, envelope)
    tolerance_db = positive("tolerance", tolerance_db)
    t_edge = float(t_edge)
    if not math.isfinite(t_edge) or t_edge < time[0] or t_edge >= time[-1]:
        raise MeasurementError(f"edge at {t_edge!r} s lies outside the record {time[0]} to {time[-1]} s")

    span = time[-1] - time[0]
    final_window = FINAL_SHARE * span if final_window is None else positive("final window", final_window)
    final_start = time[-1] - final_window
    if final_start <= t_edge:
        raise MeasurementError(
            f"final window from {final_start} s does not start after the edge at {t_edge} s"
        )
    settled = float(np.mean(envelope[time >= final_start]))
    if settled <= 0:
        raise MeasurementError(f"settled envelope {settled!r} V is not a positive amplitude")

    upper = settled * 10.0 ** (tolerance_db / 20.0)
    lower = settled * 10.0 ** (-tolerance_db / 20.0)
    first = int(np.searchsorted(time, t_edge, side="right")) - 1
    outside = np.flatnonzero((envelope[first:] > upper) | (envelope[first:] < lower)) + first
    if outside.size == 0:
        return 0.0

    # interpolate the last exit from the band, not just the next sample
    j = int(outside[-1])
    if j == time.size - 1:
        raise MeasurementError(
            f"envelope ends outside {tolerance_db} dB of its settled value {settled:.4g} V"
        )
    bound = upper if envelope[j] > upper else lower
    fraction = (bound - envelope[j]) / (envelope[j + 1] - envelope[j])
    crossing = time[j] + fraction * (time[j + 1] - time[j])
    return max(0.0, float(crossing - t_edge))


def envelope(time, signal, frequency, start=None, harmonic=1):
    """Fundamental amplitude from back-to-back one-period DFTs, as (window centres, amplitudes)."""
    time, signal = series(time, signal)
    frequency = positive("frequency", frequency)
    if int(harmonic) != harmonic or harmonic < 1:
        raise MeasurementError(f"harmonic must be a positive integer, got {harmonic!r}")

    period = 1.0 / frequency
    begin, count = whole_periods(time, frequency, start)
    if count < 1:
        raise MeasurementError(f"record holds no whole period of {frequency:.4g} Hz after {begin} s")

    points = max(POINTS_PER_HARMONIC * int(harmonic),
                 math.ceil(native_points(time, begin, begin + count * period) * period))
    grid, samples = resample(time, signal, begin, period, count, points)

    rotation = np.exp(-2j * np.pi * harmonic * frequency * grid)
    phasors = 2.0 / points * np.sum((samples * rotation).reshape(count, points), axis=1)
    centres = begin + period * (np.arange(count) + 0.5)
    return centres, np.abs(phasors)


def drift(time, current, output, frequency, width):
    """Change of the mean current (percent) and of the output tone (dB) from the next-to-last
    window of whole carrier periods to the last one."""
    time, current = series(time, current)
    output = series(time, output)[1]
    frequency = positive("frequency", frequency)
    periods = round(positive("window", width) * frequency)
    if periods < 2:
        raise MeasurementError(f"a window of {width} s holds fewer than two carrier periods")
    span = periods / frequency
    last = float(time[-1]) - span
    earlier = last - span
    if earlier < time[0]:
        raise MeasurementError(f"the record of {time[-1] - time[0]:.3g} s is shorter than two windows")

    means = [window_mean(time, current, start, start + span) for start in (earlier, last)]
    if means[0] == 0:
        raise MeasurementError("the mean current of the next-to-last window is zero")
    tones = [abs(tone(time, output, frequency, start=start, periods=periods)) for start in (earlier, last)]
    return 100.0 * (means[1] / means[0] - 1.0), 20.0 * math.log10(tones[1] / tones[0])
