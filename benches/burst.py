"""Figures of the burst bench from the table that benches/burst.sp wrote."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tahbias.errors import MeasurementError  # noqa: E402
from tahbias.runs import figure, run_dir, run_post, table  # noqa: E402
from tahbias.settling import drift, envelope, settle_time  # noqa: E402
from tahbias.spectrum import available_power_dbm, power_dbm, tone  # noqa: E402
from tahbias.waveform import (HBT_DEVICES, LV_DEVICES, VSS, conducting_vce_by_group, device_spread,  # noqa: E402
                              reverse_veb_max, worst_conducting_vce)

F0 = 5.8e9
WINDOW = 5e-9
SETTLED_WINDOW = 10e-9
TOLERANCE_DB = 0.5
NODES = ["v(s)", "v(rfout)", "i(vdd)", "v(en)", "v(vlogic)", "v(xdut.nodea)", "v(xdut.avep)",
         "v(xdut.vddb)", "v(xdut.ref)", "v(xdut.dete)", "v(xdut.xbias_gen.p)", "v(xdut.xbias_gen.q)",
         "v(xdut.pd)", "v(xdut.col)", "v(xdut.dbias)", "v(xdut.xpd_sw.enb)", "v(xdut.xpd_sw.en_lv)",
         "v(xdut.xpd_sw.pd_lv)", "v(xdut.xpd_sw.dgate)", "v(xdut.xpd_sw.pdb)", "v(xdut.xpd_sw.nor1)", "v(xdut.xpd_sw.cl_lv)",
         "v(xdut.base)", "v(xdut.xout_pair.mid)", "v(xdut.xout_pair.tbb)", "v(xdut.xout_pair.eref)"]
NODES += [f"v(xdut.xout_pair.e{k})" for k in range(16)]
NODES += ["v(xdut.xout_pair.cb)", "v(xdut.xdrv.e)", "v(xdut.xdrv.e2)", "v(xdut.xdrv.b)", "v(xdut.xdrv.eb)",
          "v(xdut.dcol)", "v(xdut.xbias_gen.dc)", "v(xdut.xbias_gen.ed)",
          "v(xdut.xbias_gen.eb)", "v(xdut.xbias_gen.db)", "v(xdut.xbias_gen.et)", "v(xdut.xbias_gen.dbt)"]

# emitter and base of each hbt that can see a reverse voltage
JUNCTIONS = {
    "out_top": [("v(xdut.xout_pair.mid)", "v(xdut.xout_pair.tbb)")],
    "out_bottom": [(f"v(xdut.xout_pair.e{k})", "v(xdut.base)") for k in range(16)],
    "mirror_ref": [("v(xdut.xout_pair.eref)", "v(xdut.ref)")],
    "drv": [("v(xdut.xdrv.e)", "v(xdut.xdrv.b)")],
    "drv_mirror": [("v(xdut.xdrv.eb)", "v(xdut.dbias)")],
    "detector": [("v(xdut.xbias_gen.ed)", "v(xdut.xbias_gen.db)"),
                 ("v(xdut.xbias_gen.et)", "v(xdut.xbias_gen.dbt)")],
    "swing_clamp": [(VSS, "v(xdut.xout_pair.cb)")],
}


def stress_of_hbts(bench, data):
    """Print the largest vce of every hbt over the whole record while it conducts, by group,
    and name the device that sets it."""
    volts, time, device = worst_conducting_vce(data, HBT_DEVICES)
    figure("vce_on_max_v", volts)
    for group, value in conducting_vce_by_group(data, HBT_DEVICES).items():
        figure(f"vce_on_{group}_max_v", value)
    print(f"{bench}: largest conducting vce {volts:.4g} V in {device} at {time * 1e9:.4g} ns", file=sys.stderr)


def enable_edges(time, enable, logic, expected):
    """Times at which EN crosses half the full logic supply, checked against the expected directions."""
    excess = enable - 0.5 * float(np.max(logic))
    high = excess > 0
    index = np.flatnonzero(high[1:] != high[:-1])
    fraction = excess[index] / (excess[index] - excess[index + 1])
    times = time[index] + fraction * (time[index + 1] - time[index])
    if list(high[index + 1]) != expected:
        raise MeasurementError(
            f"EN crosses half the logic supply at {times} s, expected directions {expected}"
        )
    return times


def burst_drift(time, data, stop):
    """Drift of supply current and output over the last two windows before stop."""
    inside = time <= stop
    return drift(time[inside], -data["i(vdd)"][inside], data["v(rfout)"][inside], F0, WINDOW)


def main():
    data = table(run_dir() / "burst.txt", NODES)
    time = data["time"]
    rise, fall, second_rise = enable_edges(time, data["v(en)"], data["v(vlogic)"], [True, False, True])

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

    drifts = [burst_drift(time, data, fall), burst_drift(time, data, time[-1])]
    reverse = {name: reverse_veb_max(data, pairs) for name, pairs in JUNCTIONS.items()}
    lv_spread, lv_device = device_spread(data, LV_DEVICES)

    figure("settle_ns", 1e9 * settle)
    figure("settle_pc_ns", 1e9 * settle_pc)
    figure("pout_dbm", power_dbm(vout))
    figure("pin_pc_dbm", available_power_dbm(vin))
    figure("drift_idd_pct", max(abs(current) for current, _ in drifts))
    figure("drift_pout_db", max(abs(power) for _, power in drifts))
    figure("veb_rev_max_v", max(reverse.values()))
    for name, value in reverse.items():
        figure(f"veb_rev_{name}_max_v", value)
    figure("lv_vmax_v", lv_spread)
    print(f"largest sg13_lv stress in {lv_device}", file=sys.stderr)
    figure("nodea_wake_v", float(np.interp(rise, time, data["v(xdut.nodea)"])))
    stress_of_hbts("burst", data)


if __name__ == "__main__":
    run_post("burst", main)
