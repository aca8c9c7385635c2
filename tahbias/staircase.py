import numpy as np

from tahbias.checks import series
from tahbias.errors import MeasurementError


def plateaus(time, level, tolerance=1e-6):
    """The flat steps of a staircase record, as (level, start, end) in time order. A step is a run
    of points whose level stays within tolerance of its first point; ramps between steps are left
    out."""
    time, level = series(time, level)
    found = []
    first = 0
    for k in range(1, time.size + 1):
        if k == time.size or abs(level[k] - level[first]) > tolerance:
            if k - first >= 2 and time[k - 1] > time[first]:
                found.append((float(level[first]), float(time[first]), float(time[k - 1])))
            first = k
    if not found:
        raise MeasurementError("the record holds no flat step")
    return found


def step_record(data, start, end, span, scale="time"):
    """The part of a record from start to end, which must hold at least span seconds and two
    samples."""
    if end - start < span:
        raise MeasurementError(f"the step from {start:.4g} to {end:.4g} s is shorter than {span:.4g} s")
    time = data[scale]
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"the record holds no samples from {start:.4g} to {end:.4g} s")
    return {name: np.asarray(values)[inside] for name, values in data.items()}
