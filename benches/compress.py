"""Figures of the compress bench from the tables that benches/compress.sp wrote."""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tahbias.compression import am_pm_deg, am_pm_to_deg, one_db_point  # noqa: E402
from tahbias.errors import MeasurementError  # noqa: E402
from tahbias.runs import distinct_times, figure, run_dir, run_post, table  # noqa: E402
from tahbias.settling import drift  # noqa: E402
from tahbias.staircase import plateaus, step_record  # noqa: E402
from tahbias.spectrum import (available_power_dbm, harmonic_dbc, power_dbm, time_average,  # noqa: E402
                              tone)
from tahbias.waveform import LV_DEVICES, device_spread  # noqa: E402

F0 = 5.8e9
WINDOW = 5e-9
TARGET_DBM = 4.0
HEADROOM_OFFSET_DB = 6.0
NODES = ["v(s)", "v(offset)", "v(rfout)", "i(vdd)", "v(vdd)", "v(xdut.col)", "v(xdut.xout_pair.mid)",
         "v(xdut.xout_pair.tb)", "v(xdut.xout_pair.e0)", "v(xdut.xout_pair.e15)", "v(xdut.base)",
         "v(xdut.ref)", "v(xdut.xout_pair.eref)", "v(xdut.dcol)", "v(xdut.xdrv.e)", "v(xdut.xdrv.b)",
         "v(xdut.dbias)", "v(xdut.xdrv.eb)", "v(xdut.xbias_gen.dc)", "v(xdut.xbias_gen.ed)",
         "v(xdut.xbias_gen.et)", "v(xdut.nodea)", "v(en)", "v(vlogic)", "v(xdut.avep)",
         "v(xdut.vddb)", "v(xdut.dete)", "v(xdut.xbias_gen.p)", "v(xdut.xbias_gen.q)",
         "v(xdut.xpd_sw.enb)", "v(xdut.xpd_sw.en_lv)", "v(xdut.xpd_sw.pd_lv)", "v(xdut.xpd_sw.dgate)", "v(xdut.xpd_sw.pdb)",
         "v(xdut.xpd_sw.nor1)", "v(xdut.xpd_sw.cl_lv)"]

# collector and emitter of each hbt
VCE = {
    "out_top": [("v(xdut.col)", "v(xdut.xout_pair.mid)")],
    "out_bottom": [("v(xdut.xout_pair.mid)", "v(xdut.xout_pair.e0)"),
                   ("v(xdut.xout_pair.mid)", "v(xdut.xout_pair.e15)")],
    "mirror_ref": [("v(xdut.ref)", "v(xdut.xout_pair.eref)")],
    "drv": [("v(xdut.dcol)", "v(xdut.xdrv.e)")],
    "drv_mirror": [("v(xdut.dbias)", "v(xdut.xdrv.eb)")],
    "detector": [("v(xdut.xbias_gen.dc)", "v(xdut.xbias_gen.ed)"),
                 ("v(xdut.xbias_gen.dc)", "v(xdut.xbias_gen.et)")],
}


def transient(data):
    time = data["time"]
    start = time[-1] - WINDOW
    inside = time >= start
    vin = tone(time, data["v(s)"], F0, start=start)
    vout = tone(time, data["v(rfout)"], F0, start=start)
    window = {name: values[inside] for name, values in data.items()}
    vce = {name: [window[c] - window[e] for c, e in pairs] for name, pairs in VCE.items()}
    current, power = drift(time, -data["i(vdd)"], data["v(rfout)"], F0, WINDOW)
    return {
        "pin": available_power_dbm(vin),
        "pout": power_dbm(vout),
        "phase": math.degrees(np.angle(vout / vin)),
        "idd_ma": -1e3 * time_average(time, data["i(vdd)"], F0, start=start),
        "vce_max": {name: max(float(np.max(v)) for v in values) for name, values in vce.items()},
        "vce_min": {name: min(float(np.min(v)) for v in values) for name, values in vce.items()},
        "nodea_max": float(np.max(window["v(xdut.nodea)"])),
        "vdd": float(np.mean(window["v(vdd)"])),
        "lv_spread": device_spread(window, LV_DEVICES)[0],
        "h2": harmonic_dbc(time, data["v(rfout)"], F0, 2, start=start),
        "h3": harmonic_dbc(time, data["v(rfout)"], F0, 3, start=start),
        "drift": (current, power),
    }


def steps(path, nodes=NODES):
    """Each flat step of a staircase record, by its level in dB against Pc. Every figure of a step
    is read in its last window, and its drift over its last two."""
    data = distinct_times(table(path, nodes))
    runs = {}
    for level, start, end in plateaus(data["time"], data["v(offset)"]):
        runs[round(level, 3)] = transient(step_record(data, start, end, 2 * WINDOW))
    return runs


def small_signal(folder, name="compress"):
    ac = table(folder / f"{name}_ac.txt", ["real(v(rfout))", "imag(v(rfout))"], scale="frequency")
    if ac["real(v(rfout))"].size != 1:
        raise MeasurementError(f"the ac table holds {ac['real(v(rfout))'].size} points, expected one")
    vout = complex(ac["real(v(rfout))"][0], ac["imag(v(rfout))"][0])
    return 20 * math.log10(2 * abs(vout)), math.degrees(np.angle(vout))


def main():
    folder = run_dir()
    gain_ss, phase_ss = small_signal(folder)
    runs = steps(folder / "compress.txt")
    for offset in (-10.0, 0.0, HEADROOM_OFFSET_DB):
        if offset not in runs:
            raise MeasurementError(f"no transient at Pc {offset:+g} dB in {folder}")
    offsets = sorted(runs)
    pin = np.array([runs[o]["pin"] for o in offsets])
    pout = np.array([runs[o]["pout"] for o in offsets])
    pc = runs[0.0]
    backoff = runs[-10.0]

    # outside the sweep the 1 dB point is not printed, and the sweep bounds it
    compression = gain_ss - (pout - pin)
    if compression[0] >= 1.0:
        in_p1db, op1db, bound = pin[0], None, ("op1db_below_dbm", pout[0])
    elif np.all(compression < 1.0):
        in_p1db, op1db, bound = math.inf, None, ("op1db_above_dbm", max(pout))
    else:
        in_p1db, op1db = one_db_point(pin, pout, gain_ss)
    below = [o for o in offsets if runs[o]["pin"] <= in_p1db]
    gains = [runs[o]["pout"] - runs[o]["pin"] for o in below]

    figure("gain_ss_db", gain_ss)
    figure("pc_dbm", TARGET_DBM - gain_ss)
    figure("pout_pc_dbm", pc["pout"])
    figure("compression_db", gain_ss - (pc["pout"] - pc["pin"]))
    if op1db is None:
        figure(*bound)
    else:
        figure("op1db_dbm", op1db)
        figure("ip1db_dbm", in_p1db)
    figure("gain_peak_db", max(0.0, max(gains) - gain_ss))
    figure("ampm_deg", am_pm_deg([phase_ss] + [runs[o]["phase"] for o in below], degrees=True))
    if math.isfinite(in_p1db):
        figure("ampm_pc_deg", am_pm_to_deg(pin, [runs[o]["phase"] for o in offsets], in_p1db))
    figure("idd_ma", pc["idd_ma"])
    figure("idd_backoff_ma", backoff["idd_ma"])
    figure("backoff_pct", 100 * backoff["idd_ma"] / pc["idd_ma"])
    figure("vce_max_v", max(pc["vce_max"].values()))
    for name, value in pc["vce_max"].items():
        figure(f"vce_{name}_max_v", value)
    for offset in offsets:
        figure(f"vce_max_{offset:+g}db_v".replace("+", "p").replace("-", "m"), max(runs[offset]["vce_max"].values()))
    figure("vce_sweep_max_v", max(max(runs[o]["vce_max"].values()) for o in offsets if o <= HEADROOM_OFFSET_DB))
    figure("detector_vce_min_v", min(r["vce_min"]["detector"] for r in (pc, backoff)))
    figure("node_a_margin_v", pc["vdd"] - pc["nodea_max"])
    figure("lv_vmax_v", max(r["lv_spread"] for r in runs.values()))
    figure("drift_idd_pct", max(abs(r["drift"][0]) for r in runs.values()))
    figure("drift_pout_db", max(abs(r["drift"][1]) for r in runs.values()))
    figure("h2_dbc", pc["h2"])
    figure("h3_dbc", pc["h3"])


if __name__ == "__main__":
    run_post("compress", main)
