"""Figures of the burst bench from the table that benches/burst.sp wrote."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tahbias.errors import MeasurementError  # noqa: E402
from tahbias.runs import figure, run_dir, run_post, table  # noqa: E402
from tahbias.settling import envelope, settle_time  # noqa: E402
from tahbias.spectrum import available_power_dbm, power_dbm, tone  # noqa: E402
from tahbias.waveform import LV_NETS, net_spread, reverse_veb_max  # noqa: E402

F0 = 5.8e9
WINDOW = 5e-9
SETTLED_WINDOW = 10e-9
TOLERANCE_DB = 0.5
NODES = ["v(s)", "v(rfout)", "i(vdd)", "v(en)", "v(vlogic)", "v(xdut.nodea)", "v(xdut.vddb)",
         "v(xdut.ref)", "v(xdut.xout_pair.mid)", "v(xdut.xout_pair.tb)", "v(xdut.base)",
         "v(xdut.xout_pair.e1)", "v(xdut.xout_pair.e2)", "v(xdut.xout_pair.e3)",
         "v(xdut.xout_pair.e4)", "v(xdut.xout_pair.eref)", "v(xdut.xout_pair.refb)",
         "v(xdut.xdrv.e)", "v(xdut.xdrv.b)", "v(xdut.xdrv.eb)", "v(xdut.xdrv.bref)",
         "v(xdut.xbias_gen.ed)", "v(xdut.xbias_gen.db)", "v(vbadj)",
         "v(xdut.xpd_sw.enb_lv)", "v(xdut.xpd_sw.en_lv)"]

# emitter and base of each hbt
JUNCTIONS = {
    "out_top": [("v(xdut.xout_pair.mid)", "v(xdut.xout_pair.tb)")],
    "out_bottom": [(f"v(xdut.xout_pair.e{k})", "v(xdut.base)") for k in range(1, 5)],
    "mirror_ref": [("v(xdut.xout_pair.eref)", "v(xdut.xout_pair.refb)")],
    "drv": [("v(xdut.xdrv.e)", "v(xdut.xdrv.b)")],
    "drv_mirror": [("v(xdut.xdrv.eb)", "v(xdut.xdrv.bref)")],
    "detector": [("v(xdut.xbias_gen.ed)", "v(xdut.xbias_gen.db)")],
}


def enable_edges(time, enable, logic):
    """Times at which EN crosses half the logic supply: rise, fall and second rise."""
    excess = enable - 0.5 * logic
    high = excess > 0
    index = np.flatnonzero(high[1:] != high[:-1])
    fraction = excess[index] / (excess[index] - excess[index + 1])
    times = time[index] + fraction * (time[index + 1] - time[index])
    if list(high[index + 1]) != [True, False, True]:
        raise MeasurementError(
            f"EN crosses half the logic supply at {times} s, expected a rise, a fall and a rise"
        )
    return times


def main():
    data = table(run_dir() / "burst.txt", NODES)
    time = data["time"]
    rise, fall, second_rise = enable_edges(time, data["v(en)"], data["v(vlogic)"])

    # first burst, cut at the EN fall
    first = time <= fall
    centres, amplitude = envelope(time[first], data["v(rfout)"][first], F0)
    settle = settle_time(centres, amplitude, rise, TOLERANCE_DB, final_window=SETTLED_WINDOW)

    # second burst, at Pc
    start = time[-1] - WINDOW
    if start <= second_rise:
        raise MeasurementError(
            f"the record ends {time[-1] - second_rise:.3g} s after the second EN rise"
        )
    vin = tone(time, data["v(s)"], F0, start=start)
    vout = tone(time, data["v(rfout)"], F0, start=start)
    second = time >= fall
    centres, amplitude = envelope(time[second], data["v(rfout)"][second], F0)
    settle_pc = settle_time(centres, amplitude, second_rise, TOLERANCE_DB, final_window=WINDOW)

    # stress over the whole run
    reverse = {name: reverse_veb_max(data, pairs) for name, pairs in JUNCTIONS.items()}
    lv_spread = net_spread(data, LV_NETS)

    figure("settle_ns", 1e9 * settle)
    figure("settle_pc_ns", 1e9 * settle_pc)
    figure("pout_dbm", power_dbm(vout))
    figure("pin_pc_dbm", available_power_dbm(vin))
    figure("veb_rev_max_v", max(reverse.values()))
    for name, value in reverse.items():
        figure(f"veb_rev_{name}_max_v", value)
    figure("lv_vmax_v", lv_spread)
    figure("nodea_wake_v", float(np.interp(rise, time, data["v(xdut.nodea)"])))


if __name__ == "__main__":
    run_post("burst", main)
