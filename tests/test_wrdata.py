import math

import numpy as np
import pytest

from tahbias.errors import MeasurementError
from tahbias.spectrum import tone
from tahbias.wrdata import read_wrdata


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


def test_single_scale_with_names(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" frequency v(a) v(b)\n" + table([[1e9, 1.0, 2.0], [2e9, 3.0, 4.0]]))

    data = read_wrdata(path, ["v(a)", "v(b)"], singlescale=True, scale="frequency", vecnames=True)
    assert np.array_equal(data["frequency"], [1e9, 2e9])
    assert np.array_equal(data["v(b)"], [2.0, 4.0])


@pytest.mark.parametrize(
    "text, match",
    [
        ("", "no data"),
        ("\n  \n", "no data"),
        (" 0.0 1.0 0.0 2.0\n 1.0 abc 1.0 2.0\n", "non-numeric"),
        (" 0.0 1.0 0.0 2.0\n 1.0 1.0 1.0\n", "3 columns"),
        (" 0.0 1.0 0.0\n 1.0 1.0 1.0\n", "expected 4"),
        (" 0.0 1.0 0.0 2.0\n 1.0 nan 1.0 2.0\n", "NaN"),
        (" 0.0 1.0 0.0 2.0\n 1.0 1.0 1.5 2.0\n", "scale columns differ"),
    ],
)
def test_garbled_files_raise(tmp_path, text, match):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=match):
        read_wrdata(path, ["v(a)", "v(b)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_single_scale_column_count(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(table([[0.0, 1.0, 0.0, 2.0]]))
    with pytest.raises(MeasurementError, match="expected 3"):
        read_wrdata(path, ["v(a)", "v(b)"], singlescale=True)


def test_header_in_another_order_fails(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(b) v(a)\n" + table([[0.0, 1.0, 2.0], [1e-9, 3.0, 4.0]]))

    with pytest.raises(MeasurementError, match="header names"):
        read_wrdata(path, ["v(a)", "v(b)"], singlescale=True, vecnames=True)
