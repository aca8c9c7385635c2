"""Figures of the burst_low bench from the table that benches/burst_low.sp wrote."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from burst import F0, SETTLED_WINDOW, TOLERANCE_DB, burst_drift, enable_edges, stress_of_hbts  # noqa: E402
from tahbias.runs import figure, run_dir, run_post, table  # noqa: E402
from tahbias.settling import envelope, settle_time  # noqa: E402
from tahbias.waveform import LV_DEVICES, device_spread  # noqa: E402

NODES = ["v(s)", "v(rfout)", "i(vdd)", "v(en)", "v(vlogic)", "v(xdut.nodea)", "v(xdut.avep)",
         "v(xdut.vddb)", "v(xdut.ref)", "v(xdut.dete)", "v(xdut.xbias_gen.p)", "v(xdut.xbias_gen.q)",
         "v(xdut.base)", "v(xdut.dbias)", "v(xdut.xpd_sw.enb)", "v(xdut.xpd_sw.en_lv)", "v(xdut.xpd_sw.pd_lv)", "v(xdut.xpd_sw.dgate)",
         "v(xdut.xpd_sw.pdb)", "v(xdut.xpd_sw.nor1)", "v(xdut.xpd_sw.cl_lv)", "v(xdut.col)",
         "v(xdut.xout_pair.mid)", "v(xdut.xout_pair.eref)"]
NODES += [f"v(xdut.xout_pair.e{k})" for k in range(16)]
NODES += ["v(xdut.xdrv.e)", "v(xdut.xdrv.e2)", "v(xdut.xdrv.eb)", "v(xdut.dcol)",
          "v(xdut.xbias_gen.dc)", "v(xdut.xbias_gen.ed)", "v(xdut.xbias_gen.eb)",
          "v(xdut.xbias_gen.et)"]


def wake(time, data, rise, stop):
    """Settling time of the output after an EN rise, judged on the record up to stop."""
    inside = time <= stop
    centres, amplitude = envelope(time[inside], data["v(rfout)"][inside], F0)
    return settle_time(centres, amplitude, rise, TOLERANCE_DB, final_window=SETTLED_WINDOW)


def main():
    data = table(run_dir() / "burst_low.txt", NODES)
    time = data["time"]
    rise, fall, second_rise = enable_edges(time, data["v(en)"], data["v(vlogic)"], [True, False, True])

    cold = wake(time, data, rise, fall)
    warm = wake(time, data, second_rise, time[-1])
    drifts = [burst_drift(time, data, fall), burst_drift(time, data, time[-1])]
    lv_spread, lv_device = device_spread(data, LV_DEVICES)

    figure("settle_ns", 1e9 * max(cold, warm))
    figure("settle_cold_ns", 1e9 * cold)
    figure("settle_warm_ns", 1e9 * warm)
    figure("drift_idd_pct", max(abs(current) for current, _ in drifts))
    figure("drift_pout_db", max(abs(power) for _, power in drifts))
    figure("lv_vmax_v", lv_spread)
    print(f"largest sg13_lv stress in {lv_device}", file=sys.stderr)
    figure("nodea_cold_v", float(np.interp(rise, time, data["v(xdut.nodea)"])))
    figure("nodea_warm_v", float(np.interp(second_rise, time, data["v(xdut.nodea)"])))
    stress_of_hbts("burst_low", data)


if __name__ == "__main__":
    run_post("burst_low", main)
