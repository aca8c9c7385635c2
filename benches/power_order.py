"""Figures of the power_order bench from the tables that benches/power_order.sp wrote."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from burst import F0, JUNCTIONS, SETTLED_WINDOW, TOLERANCE_DB, WINDOW  # noqa: E402
from overdrive import R_AVE  # noqa: E402
from tahbias.checks import series  # noqa: E402
from tahbias.errors import MeasurementError  # noqa: E402
from tahbias.runs import figure, run_dir, run_post, table  # noqa: E402
from tahbias.settling import drift, envelope, settle_time  # noqa: E402
from tahbias.spectrum import available_power_dbm, power_dbm, tone  # noqa: E402
from tahbias.staircase import step_record  # noqa: E402
from tahbias.waveform import (HBT_DEVICES, LV_DEVICES, VSS, device_spread, reverse_veb_max,  # noqa: E402
                              window_mean, worst_conducting_vce)

LEVELS = ("low", "pc")
NODES = ["v(s)", "v(rfout)", "i(vdd)", "i(vlogic)", "v(vdd)", "v(en)", "v(vlogic)", "v(xdut.nodea)",
         "v(xdut.avep)", "v(xdut.vddb)", "v(xdut.ref)", "v(xdut.dete)", "v(xdut.xbias_gen.p)",
         "v(xdut.xbias_gen.q)", "v(xdut.pd)", "v(xdut.col)", "v(xdut.dbias)", "v(xdut.xpd_sw.enb)",
         "v(xdut.xpd_sw.en_lv)", "v(xdut.xpd_sw.pd_lv)", "v(xdut.xpd_sw.dgate)", "v(xdut.xpd_sw.pdb)",
         "v(xdut.xpd_sw.nor1)", "v(xdut.xpd_sw.cl_lv)", "v(xdut.xpd_sw.shift)", "v(xdut.base)",
         "v(xdut.xout_pair.mid)", "v(xdut.xout_pair.tbb)", "v(xdut.xout_pair.eref)"]
NODES += [f"v(xdut.xout_pair.e{k})" for k in range(16)]
NODES += ["v(xdut.xout_pair.cb)", "v(xdut.xdrv.e)", "v(xdut.xdrv.e2)", "v(xdut.xdrv.b)", "v(xdut.xdrv.eb)",
          "v(xdut.dcol)", "v(xdut.xbias_gen.dc)", "v(xdut.xbias_gen.ed)", "v(xdut.xbias_gen.eb)",
          "v(xdut.xbias_gen.db)", "v(xdut.xbias_gen.et)", "v(xdut.xbias_gen.dbt)"]

# sg13_lv devices of pd_sw, without the mirror of bias_gen
SWITCH_DEVICES = {name: nets for name, nets in LV_DEVICES.items() if not any(".xbias_gen." in net for net in nets)}

# the supply is up once within 2% of its final value, and the logic supply starts to fall
# when it leaves 1% of its starting value
SUPPLY_UP = 0.98
LOGIC_LEFT = 0.99

# the chain is down once the rail is under 10% of VDD, where nothing on it conducts, and the
# supply current under 1% of its settled value
RAIL_DOWN = 0.1
CURRENT_DOWN = 0.01


def crossing(time, signal, level, rising):
    """First time at which signal crosses level in the given direction, interpolated."""
    time, signal = series(time, signal)
    above = signal > level
    steps = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    if steps.size == 0:
        direction = "rises through" if rising else "falls through"
        raise MeasurementError(f"the signal never {direction} {level:.4g}")
    j = int(steps[0])
    fraction = (level - signal[j]) / (signal[j + 1] - signal[j])
    return float(time[j] + fraction * (time[j + 1] - time[j]))


def lowest_node(data, devices):
    """Lowest voltage on any named terminal of these devices, as (volts, net, time)."""
    nets = sorted({net for terminals in devices.values() for net in terminals if net != VSS})
    if not nets:
        raise MeasurementError("no named terminal among the devices")
    missing = [net for net in nets if net not in data]
    if missing:
        raise MeasurementError(f"no record of {', '.join(missing)}")
    time = data["time"]
    worst = min(nets, key=lambda net: float(np.min(data[net])))
    index = int(np.argmin(data[worst]))
    return float(data[worst][index]), worst, float(time[index])


def stress(name, data):
    """Largest conducting vce, reverse veb and sg13_lv spread, and the lowest sg13_lv node, of one case."""
    vce, when, device = worst_conducting_vce(data, HBT_DEVICES)
    spread, spread_device = device_spread(data, LV_DEVICES)
    low, net, low_time = lowest_node(data, LV_DEVICES)
    switches = lowest_node(data, SWITCH_DEVICES)[0]
    reverse = max(reverse_veb_max(data, pairs) for pairs in JUNCTIONS.values())
    figure(f"vce_on_{name}_v", vce)
    figure(f"lv_vmax_{name}_v", spread)
    figure(f"lv_vmin_{name}_v", low)
    figure(f"lv_vmin_switches_{name}_v", switches)
    figure(f"veb_rev_{name}_v", reverse)
    print(f"{name}: largest conducting vce {vce:.4g} V in {device} at {when * 1e9:.4g} ns, "
          f"largest sg13_lv spread in {spread_device}, lowest sg13_lv node {net} at {low_time * 1e9:.4g} ns",
          file=sys.stderr)
    return vce, low


def record(level, data):
    """Figures of one record: VDD rising last, the settled chain, then the logic supply lost."""
    time = data["time"]
    supply = data["v(vdd)"]
    logic = data["v(vlogic)"]
    if supply[0] > (1 - SUPPLY_UP) * supply[-1]:
        raise MeasurementError(f"VDD starts at {supply[0]:.4g} V, not from 0 V")
    supply_up = crossing(time, supply, SUPPLY_UP * supply[-1], rising=True)
    cut = crossing(time, logic, LOGIC_LEFT * logic[0], rising=False)
    if cut <= supply_up + 2 * WINDOW:
        raise MeasurementError(f"the logic supply falls {(cut - supply_up) * 1e9:.4g} ns after VDD is up, "
                               f"before two {WINDOW * 1e9:g} ns windows")

    # settled state before the collapse
    settled = time <= cut
    current, output = drift(time[settled], -data["i(vdd)"][settled], data["v(rfout)"][settled], F0, WINDOW)
    centres, amplitude = envelope(time[settled], data["v(rfout)"][settled], F0)
    wake = settle_time(centres, amplitude, supply_up, TOLERANCE_DB, final_window=SETTLED_WINDOW)
    periods = round(WINDOW * F0)
    start = cut - periods / F0
    vin = tone(time, data["v(s)"], F0, start=start, periods=periods)
    vout = tone(time, data["v(rfout)"], F0, start=start, periods=periods)
    idd = -window_mean(time, data["i(vdd)"], start, cut)
    figure(f"pin_{level}_dbm", available_power_dbm(vin))
    figure(f"pout_{level}_dbm", power_dbm(vout))
    figure(f"idd_{level}_ma", 1e3 * idd)
    figure(f"wake_{level}_ns", 1e9 * wake)
    figure(f"drift_idd_{level}_pct", current)
    figure(f"drift_pout_{level}_db", output)

    # the chain must be down by the end of the record
    rail = float(np.max(data["v(xdut.vddb)"][time >= time[-1] - 1e-9]))
    rest = -window_mean(time, data["i(vdd)"], time[-1] - 1e-9, time[-1])
    figure(f"vddb_end_{level}_v", rail)
    figure(f"idd_end_{level}_ua", 1e6 * rest)
    if rail > RAIL_DOWN * supply[-1] or rest > CURRENT_DOWN * idd:
        raise MeasurementError(f"the {level} record ends with the rail at {rail:.4g} V and "
                               f"{1e3 * rest:.4g} mA from VDD, before the chain is down")

    vdd_last = stress(f"vdd_{level}", step_record(data, time[0], cut, 0.0))
    lost = step_record(data, cut, time[-1], 0.0)
    logic_lost = stress(f"logic_{level}", lost)

    # current that node A and the mirror push into the reference clamps
    reference = (lost["v(xdut.avep)"] - lost["v(xdut.ref)"]) / R_AVE
    figure(f"ref_logic_{level}_ma", 1e3 * float(np.max(reference)))
    return current, output, vdd_last, logic_lost


def main():
    folder = run_dir()
    results = [record(level, table(folder / f"power_order_{level}.txt", NODES)) for level in LEVELS]

    figure("drift_idd_pct", max(abs(current) for current, _, _, _ in results))
    figure("drift_pout_db", max(abs(output) for _, output, _, _ in results))
    figure("vdd_last_vce_max_v", max(vdd_last[0] for _, _, vdd_last, _ in results))
    figure("logic_loss_vce_max_v", max(lost[0] for _, _, _, lost in results))
    figure("logic_loss_lv_vmin_v", min(lost[1] for _, _, _, lost in results))


if __name__ == "__main__":
    run_post("power_order", main)
