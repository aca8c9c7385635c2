import math
from pathlib import Path

import numpy as np
import pytest

from tahbias.errors import MeasurementError
from tahbias.spectrum import tone
from tahbias.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases" / "wrdata"


def table(rows):
    return "".join(" " + "  ".join(f"{value: .9e}" for value in row) + " \n" for row in rows)


def test_paired_columns(tmp_path):
    time = np.linspace(0.0, 1e-9, 2001)
    a, b = np.cos(2 * math.pi * 5.8e9 * time), 0.5 * np.sin(2 * math.pi * 5.8e9 * time)
    path = tmp_path / "out.txt"
    path.write_text(table(zip(time, a, time, b)))

    data = read_wrdata(path, ["v(a)", "v(b)"])
    assert sorted(data) == ["time", "v(a)", "v(b)"]
    assert np.allclose(data["v(b)"], b)
    assert abs(tone(data["time"], data["v(a)"], 5.8e9)) == pytest.approx(1.0, rel=1e-3)


def test_single_scale_with_names():
    data = read_wrdata(CASES / "single_scale.txt", ["v(a)", "v(b)"], singlescale=True, scale="frequency", vecnames=True)
    assert np.array_equal(data["frequency"], [1e9, 2e9])
    assert np.array_equal(data["v(b)"], [2.0, 4.0])


@pytest.mark.parametrize(
    "case, match",
    [
        ("empty.txt", "no data"),
        ("blank.txt", "no data"),
        ("non_numeric.txt", "non-numeric"),
        ("short_row.txt", "3 columns"),
        ("short_first_row.txt", "expected 4"),
        ("nan.txt", "NaN"),
        ("scales_differ.txt", "scale columns differ"),
    ],
)
def test_garbled_files_raise(case, match):
    with pytest.raises(MeasurementError, match=match):
        read_wrdata(CASES / case, ["v(a)", "v(b)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_single_scale_column_count(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(table([[0.0, 1.0, 0.0, 2.0]]))
    with pytest.raises(MeasurementError, match="expected 3"):
        read_wrdata(path, ["v(a)", "v(b)"], singlescale=True)


def test_header_in_another_order_fails():
    with pytest.raises(MeasurementError, match="header names"):
        read_wrdata(CASES / "header_order.txt", ["v(a)", "v(b)"], singlescale=True, vecnames=True)
