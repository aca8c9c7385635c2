"""Reading a bench's run folder: the folder itself, its wrdata tables and the figures it prints."""
import os
import sys
from pathlib import Path

import numpy as np

from tahbias.errors import MeasurementError
from tahbias.wrdata import read_wrdata


def run_dir():
    """The run folder that signoff names in SIGNOFF_DIR, or the working folder for a hand run."""
    path = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not path.is_dir():
        raise MeasurementError(f"run folder {path} does not exist")
    return path


def table(path, names, scale="time"):
    """A wrdata table written with wr_singlescale and wr_vecnames, whose header must match names."""
    return read_wrdata(path, names, singlescale=True, scale=scale, vecnames=True)


def distinct_times(data, scale="time"):
    """A table without the repeated time points that ngspice writes at a source breakpoint."""
    times = data[scale]
    keep = np.concatenate([[True], np.diff(times) > 0])
    return {name: values[keep] for name, values in data.items()}


def figure(name, value, digits=4):
    """Print one figure in the form that signoff reads."""
    print(f"{name} = {value:.{digits}g}")


def run_post(bench, main):
    """Run a bench's post script, turning a MeasurementError into a message and exit status 1."""
    try:
        main()
    except MeasurementError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
