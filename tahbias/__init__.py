"""Measurements of the tahbias benches."""

from tahbias.errors import MeasurementError

__version__ = "0.1.0"

__all__ = ["MeasurementError", "__version__"]
