import numpy as np

from tahbias.checks import finite_array
from tahbias.errors import MeasurementError


def worst(values, sense):
    """Index and value of the worst entry: the smallest for 'min', the largest for 'max'."""
    if sense not in ("min", "max"):
        raise MeasurementError(f"sense must be 'min' or 'max', got {sense!r}")
    values = finite_array("values", list(values))
    index = int(np.argmin(values) if sense == "min" else np.argmax(values))
    return index, float(values[index])
