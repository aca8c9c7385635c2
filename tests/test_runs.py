import numpy as np
import pytest

from tahbias.errors import MeasurementError
from tahbias.runs import distinct_times, figure, run_dir, run_post


def test_figure_prints_name_and_value(capsys):
    figure("gain_db", 15.98639)
    assert capsys.readouterr().out == "gain_db = 15.99\n"


def test_measurement_error_exits_with_one(capsys):
    def broken():
        raise MeasurementError("no tone at 5.8 GHz")

    with pytest.raises(SystemExit) as stop:
        run_post("sparam", broken)
    assert stop.value.code == 1
    assert "sparam: no tone at 5.8 GHz" in capsys.readouterr().err


def test_missing_run_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(MeasurementError, match="does not exist"):
        run_dir()


def test_distinct_times_drops_repeated_points():
    data = {"time": np.array([0.0, 1.0, 1.0, 2.0]), "v(a)": np.array([0.0, 1.0, 1.5, 2.0])}
    kept = distinct_times(data)
    assert list(kept["time"]) == [0.0, 1.0, 2.0]
    assert list(kept["v(a)"]) == [0.0, 1.0, 2.0]
