from pathlib import Path

import numpy as np

from tahbias.errors import MeasurementError


def read_wrdata(path, names, singlescale=False, scale="time", vecnames=False):
    """Read a table written by the ngspice wrdata command into a dict of arrays."""
    names = list(names)
    if not names:
        raise MeasurementError("no vector names given")
    if scale in names or len(set(names)) != len(names):
        raise MeasurementError(f"vector names must be unique and differ from {scale!r}: {names}")

    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror or error}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    columns = len(names) + 1 if singlescale else 2 * len(names)

    if vecnames and lines:
        number, tokens = lines.pop(0)
        if len(tokens) != columns:
            raise MeasurementError(
                f"{path}:{number}: header has {len(tokens)} names, expected {columns}"
            )
        expected = [scale] + names if singlescale else [n for name in names for n in (scale, name)]
        if tokens != expected:
            raise MeasurementError(f"{path}:{number}: header names {tokens}, expected {expected}")
    if not lines:
        raise MeasurementError(f"{path} holds no data")

    rows = []
    for number, tokens in lines:
        if len(tokens) != columns:
            raise MeasurementError(
                f"{path}:{number}: {len(tokens)} columns, expected {columns} for {names}"
            )
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: non-numeric value in {tokens}") from None
        rows.append(row)
    table = np.array(rows)

    if not np.all(np.isfinite(table)):
        row = int(np.argmax(~np.all(np.isfinite(table), axis=1)))
        raise MeasurementError(f"{path}:{lines[row][0]}: NaN or infinite value")

    if singlescale:
        result = {scale: table[:, 0]}
        result.update((name, table[:, 1 + i]) for i, name in enumerate(names))
        return result

    # every vector carries its own copy of the scale, which must agree
    scales = table[:, 0::2]
    if not np.array_equal(scales, np.repeat(scales[:, :1], len(names), axis=1)):
        raise MeasurementError(f"{path}: scale columns differ between vectors")
    result = {scale: table[:, 0]}
    result.update((name, table[:, 1 + 2 * i]) for i, name in enumerate(names))
    return result
