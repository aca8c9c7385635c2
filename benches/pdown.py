"""Figures of the pdown bench from the tables that benches/pdown.sp wrote."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tahbias.checks import series  # noqa: E402
from tahbias.errors import MeasurementError  # noqa: E402
from tahbias.runs import figure, run_dir, run_post, table  # noqa: E402

WINDOW = 1e-6
DRIFT = 0.1
# drift below 1 nA (0.05 % of the 2 uA row) is not judged: the leakage at -40 C is 30 to 60 pA,
# and ten percent of that is within a few times the solver's 1 pA current tolerance
DRIFT_FLOOR_UA = 1e-3
LOGIC_OFF_V = 1e-3
NODES = ["i(vdd)", "i(vlogic)", "v(en)", "v(vlogic)", "v(xdut.xpd_sw.enb_lv)", "v(xdut.xpd_sw.en_lv)",
         "v(xdut.vddb)", "v(xdut.xout_pair.mid)", "v(xdut.xout_pair.tb)", "v(xdut.xout_pair.e1)",
         "v(xdut.base)"]
LV_NODES = ["v(en)", "v(vlogic)", "v(xdut.xpd_sw.enb_lv)", "v(xdut.xpd_sw.en_lv)"]


def time_mean(time, values, start, stop):
    """Mean of a sampled waveform from start to stop, weighted by the time steps."""
    time, values = series(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"window {start} to {stop} s lies outside the record {time[0]} to {time[-1]} s"
        )
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1])) / 2 / (stop - start))


def settled_current_ua(name, time, current):
    """Mean current drawn from a source over the last WINDOW, which must have stopped moving."""
    stop = time[-1]
    middle = stop - WINDOW / 2
    first = -1e6 * time_mean(time, current, stop - WINDOW, middle)
    second = -1e6 * time_mean(time, current, middle, stop)
    if abs(second - first) > max(DRIFT * abs(second), DRIFT_FLOOR_UA):
        raise MeasurementError(
            f"{name} has not settled: {first:.4g} uA, then {second:.4g} uA over the last {WINDOW * 1e6:g} us"
        )
    return (first + second) / 2


def stress(data):
    lv = np.vstack([data[name] for name in LV_NODES] + [np.zeros_like(data["time"])])
    return {
        "lv_vmax": float(np.max(lv.max(axis=0) - lv.min(axis=0))),
        "vddb_max": float(np.max(data["v(xdut.vddb)"])),
        "veb_rev_max": float(max(
            np.max(data["v(xdut.xout_pair.mid)"] - data["v(xdut.xout_pair.tb)"]),
            np.max(data["v(xdut.xout_pair.e1)"] - data["v(xdut.base)"]))),
    }


def main():
    folder = run_dir()
    logic = table(folder / "pdown_logic.txt", NODES)
    nologic = table(folder / "pdown_nologic.txt", NODES)
    if np.max(np.abs(nologic["v(vlogic)"])) > LOGIC_OFF_V:
        raise MeasurementError("VDD_LOGIC is not at 0 V in the run without the logic supply")

    idd = settled_current_ua("i(vdd) with VDD_LOGIC", logic["time"], logic["i(vdd)"])
    idd_nologic = settled_current_ua("i(vdd) without VDD_LOGIC", nologic["time"], nologic["i(vdd)"])
    ilogic = settled_current_ua("i(vlogic)", logic["time"], logic["i(vlogic)"])
    states = [stress(logic), stress(nologic)]

    figure("idd_ua", idd)
    figure("idd_nologic_ua", idd_nologic)
    figure("ilogic_ua", ilogic)
    figure("lv_vmax_v", max(s["lv_vmax"] for s in states))
    figure("vddb_pd_v", max(s["vddb_max"] for s in states))
    figure("veb_rev_max_v", max(s["veb_rev_max"] for s in states))


if __name__ == "__main__":
    run_post("pdown", main)
