import warnings
from pathlib import Path

import numpy as np
import skrf

from tahbias.errors import MeasurementError

BAND_TOLERANCE = 1e-9


def rollett(s):
    """Rollett K and |Delta| of each 2-port S matrix in an (N, 2, 2) array."""
    s = np.asarray(s, dtype=complex)
    if s.ndim == 2:
        s = s[np.newaxis]
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] == 0:
        raise MeasurementError(f"S parameters must have shape (N, 2, 2), got {s.shape}")
    if not np.all(np.isfinite(s)):
        raise MeasurementError("S parameters hold NaN or infinite values")

    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    numerator = 1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta**2
    denominator = 2.0 * np.abs(s12 * s21)

    # a two-port with no reverse or forward transmission has K at plus or minus infinity
    with np.errstate(divide="ignore", invalid="ignore"):
        k = numerator / denominator
    if np.any(np.isnan(k)):
        raise MeasurementError("Rollett K is undefined where both S12 S21 and its numerator vanish")
    return k, delta


def read_touchstone(path):
    """Read a Touchstone file into a scikit-rf network, raising MeasurementError on failure."""
    path = Path(path)
    try:
        size = path.stat().st_size
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror or error}") from None
    if size == 0 or not path.read_text(errors="replace").strip():
        raise MeasurementError(f"{path} holds no data")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path} is not a readable Touchstone file: {error}") from None
    if network.frequency.f.size == 0:
        raise MeasurementError(f"{path} holds no frequency points")
    return network


def stability_from_touchstone(path, fmin, fmax):
    """Least Rollett K and largest |Delta| of a 2-port Touchstone file from fmin to fmax Hz."""
    fmin, fmax = float(fmin), float(fmax)
    if not (np.isfinite(fmin) and np.isfinite(fmax)) or fmin > fmax:
        raise MeasurementError(f"band {fmin} to {fmax} Hz is not a valid range")

    network = read_touchstone(path)
    if network.nports != 2:
        raise MeasurementError(f"{path} is a {network.nports}-port file, expected a 2-port")

    # widen the band a little so that edge points written in GHz are not lost to rounding
    frequency = network.frequency.f
    inside = (frequency >= fmin * (1 - BAND_TOLERANCE)) & (frequency <= fmax * (1 + BAND_TOLERANCE))
    if not np.any(inside):
        raise MeasurementError(
            f"{path} has no points from {fmin:.4g} to {fmax:.4g} Hz "
            f"(file spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz)"
        )

    k, delta = rollett(network.s[inside])
    return float(np.min(k)), float(np.max(delta))
