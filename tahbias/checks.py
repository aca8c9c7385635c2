import numpy as np

from tahbias.errors import MeasurementError


def finite_array(name, values, minimum=1):
    """Return values as a one-dimensional float array with no NaN or infinity."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name} holds {array.size} points, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array


def increasing(name, values):
    """Raise unless values rise strictly from point to point."""
    steps = np.diff(values)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise MeasurementError(
            f"{name} is not increasing at point {index + 1} "
            f"({values[index]!r} then {values[index + 1]!r})"
        )


def series(time, signal, minimum=2):
    """Validate a time record and its samples as a matching pair."""
    time = finite_array("time", time, minimum)
    signal = finite_array("signal", signal, minimum)
    if time.size != signal.size:
        raise MeasurementError(f"time has {time.size} points but signal has {signal.size}")
    increasing("time", time)
    return time, signal


def positive(name, value):
    """Return value as a float, raising unless it is finite and above zero."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number) or number <= 0:
        raise MeasurementError(f"{name} must be positive and finite, got {value!r}")
    return number
