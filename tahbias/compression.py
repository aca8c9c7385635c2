import numpy as np

from tahbias.checks import finite_array, increasing
from tahbias.errors import MeasurementError


def sweep(pin, pout):
    """Validate a power sweep: matching lengths, finite, input rising."""
    pin = finite_array("input power", pin, 2)
    pout = finite_array("output power", pout, 2)
    if pin.size != pout.size:
        raise MeasurementError(f"input power has {pin.size} points but output power has {pout.size}")
    increasing("input power", pin)
    return pin, pout


def small_signal_gain(pin, pout, points=1):
    """Mean gain in dB over the lowest-input points of a sweep."""
    pin, pout = sweep(pin, pout)
    if int(points) != points or not 1 <= points <= pin.size:
        raise MeasurementError(f"points must be an integer from 1 to {pin.size}, got {points!r}")
    return float(np.mean(pout[: int(points)] - pin[: int(points)]))


def gain_compression_db(pin, pout, small_signal_gain_db):
    """Drop of gain below the small-signal gain in dB, positive when compressed."""
    pin = np.asarray(pin, dtype=float)
    pout = np.asarray(pout, dtype=float)
    if small_signal_gain_db is None:
        raise MeasurementError("small-signal gain is needed to tell compression")
    if pin.shape != pout.shape:
        raise MeasurementError(f"input power shape {pin.shape} differs from output power {pout.shape}")
    compression = small_signal_gain_db - (pout - pin)
    if not np.all(np.isfinite(compression)):
        raise MeasurementError("gain compression is NaN or infinite")
    return float(compression) if compression.ndim == 0 else compression


def one_db_point(pin, pout, small_signal_gain_db=None, compression_db=1.0):
    """Input and output power where the gain first falls compression_db below small-signal."""
    pin, pout = sweep(pin, pout)
    if small_signal_gain_db is None:
        small_signal_gain_db = small_signal_gain(pin, pout)
    compression = gain_compression_db(pin, pout, small_signal_gain_db)

    crossed = np.flatnonzero(compression >= compression_db)
    if crossed.size == 0:
        raise MeasurementError(
            f"gain never falls {compression_db} dB below {small_signal_gain_db:.3f} dB "
            f"(largest compression {compression.max():.3f} dB at {pin[np.argmax(compression)]} dBm in)"
        )
    i = int(crossed[0])
    if i == 0:
        raise MeasurementError(
            f"sweep starts already compressed by {compression[0]:.3f} dB at {pin[0]} dBm in"
        )

    fraction = (compression_db - compression[i - 1]) / (compression[i] - compression[i - 1])
    input_dbm = pin[i - 1] + fraction * (pin[i] - pin[i - 1])
    output_dbm = pout[i - 1] + fraction * (pout[i] - pout[i - 1])
    return float(input_dbm), float(output_dbm)


def output_p1db(pin, pout, small_signal_gain_db=None):
    """Output power in dBm where the gain first falls 1 dB below the small-signal gain."""
    return one_db_point(pin, pout, small_signal_gain_db)[1]


def input_p1db(pin, pout, small_signal_gain_db=None):
    """Input power in dBm where the gain first falls 1 dB below the small-signal gain."""
    return one_db_point(pin, pout, small_signal_gain_db)[0]


def compression_point_input(target_output_dbm, small_signal_gain_db):
    """Input power in dBm that would give the target output at the small-signal gain."""
    value = float(target_output_dbm) - float(small_signal_gain_db)
    if not np.isfinite(value):
        raise MeasurementError("target output or small-signal gain is not finite")
    return value


def gain_expansion_db(pin, pout, small_signal_gain_db=None):
    """Largest rise of gain above the small-signal gain in dB, zero when there is none."""
    pin, pout = sweep(pin, pout)
    if small_signal_gain_db is None:
        small_signal_gain_db = small_signal_gain(pin, pout)
    return max(0.0, float(np.max(-gain_compression_db(pin, pout, small_signal_gain_db))))


def am_pm_deg(phases, degrees=False):
    """Spread of output phase over a sweep in degrees, after unwrapping."""
    phases = finite_array("phases", phases)
    if degrees:
        phases = np.radians(phases)
    unwrapped = np.unwrap(phases)
    return float(np.degrees(unwrapped.max() - unwrapped.min()))


def am_pm_to_deg(pin, phases_deg, stop_dbm):
    """Spread of output phase in degrees over the sweep points up to stop_dbm, with the phase at
    stop_dbm interpolated between its neighbours."""
    pin, phases = sweep(pin, phases_deg)
    phases = np.degrees(np.unwrap(np.radians(phases)))
    if not pin[0] <= stop_dbm <= pin[-1]:
        raise MeasurementError(f"{stop_dbm} dBm lies outside the sweep {pin[0]} to {pin[-1]} dBm")
    inside = phases[pin <= stop_dbm]
    ends = np.append(inside, np.interp(stop_dbm, pin, phases))
    return float(ends.max() - ends.min())
