"""Figures of the pdown bench from the tables that benches/pdown.sp wrote."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tahbias.errors import MeasurementError  # noqa: E402
from tahbias.runs import figure, run_dir, run_post, table  # noqa: E402
from tahbias.waveform import LV_DEVICES, VSS, device_spread, reverse_veb_max, window_mean  # noqa: E402

WINDOW = 1e-6
DRIFT = 0.1
# drift below 1 nA (0.05 % of the 2 uA row) is not judged: the leakage at -40 C is 30 to 60 pA,
# and ten percent of that is within a few times the solver's 1 pA current tolerance
DRIFT_FLOOR_UA = 1e-3
LOGIC_OFF_V = 1e-3
NODES = ["i(vdd)", "i(vlogic)", "v(vdd)", "v(en)", "v(vlogic)", "v(xdut.vddb)", "v(xdut.nodea)", "v(xdut.avep)",
         "v(xdut.ref)", "v(xdut.dete)", "v(xdut.xbias_gen.p)", "v(xdut.xbias_gen.q)", "v(xdut.dbias)",
         "v(xdut.xpd_sw.enb)", "v(xdut.xpd_sw.en_lv)", "v(xdut.xpd_sw.pd_lv)", "v(xdut.xpd_sw.pdb)",
         "v(xdut.xpd_sw.nor1)", "v(xdut.xpd_sw.dgate)", "v(xdut.xpd_sw.cl_lv)", "v(xdut.xpd_sw.prech)", "v(xdut.xout_pair.mid)",
         "v(xdut.xout_pair.tbb)", "v(xdut.xout_pair.e0)", "v(xdut.base)"]



def settled_current_ua(name, time, current):
    """Mean current drawn from a source over the last WINDOW, which must have stopped moving."""
    stop = time[-1]
    middle = stop - WINDOW / 2
    first = -1e6 * window_mean(time, current, stop - WINDOW, middle)
    second = -1e6 * window_mean(time, current, middle, stop)
    if abs(second - first) > max(DRIFT * abs(second), DRIFT_FLOOR_UA):
        raise MeasurementError(
            f"{name} has not settled: {first:.4g} uA, then {second:.4g} uA over the last {WINDOW * 1e6:g} us"
        )
    return (first + second) / 2


def stress(data):
    return {
        "lv_vmax": device_spread(data, LV_DEVICES)[0],
        "vddb_max": float(np.max(data["v(xdut.vddb)"])),
        "veb_rev_max": reverse_veb_max(data, [("v(xdut.xout_pair.mid)", "v(xdut.xout_pair.tbb)"),
                                              ("v(xdut.xout_pair.e0)", "v(xdut.base)")]),
    }


def main():
    folder = run_dir()
    logic, nologic, en_open, novdd = (table(folder / f"pdown_{state}.txt", NODES)
                                      for state in ("logic", "nologic", "en_open", "novdd"))
    if np.max(np.abs(nologic["v(vlogic)"])) > LOGIC_OFF_V:
        raise MeasurementError("VDD_LOGIC is not at 0 V in the run without the logic supply")

    idd = settled_current_ua("i(vdd) with VDD_LOGIC", logic["time"], logic["i(vdd)"])
    idd_nologic = settled_current_ua("i(vdd) without VDD_LOGIC", nologic["time"], nologic["i(vdd)"])
    ilogic = settled_current_ua("i(vlogic)", logic["time"], logic["i(vlogic)"])
    idd_en_open = settled_current_ua("i(vdd) with EN open", en_open["time"], en_open["i(vdd)"])
    ilogic_novdd = settled_current_ua("i(vlogic) without VDD", novdd["time"], novdd["i(vlogic)"])
    states = {"logic": stress(logic), "nologic": stress(nologic), "en_open": stress(en_open),
              "novdd": stress(novdd)}

    figure("idd_ua", idd)
    figure("idd_nologic_ua", idd_nologic)
    figure("ilogic_ua", ilogic)
    figure("idd_en_open_ua", idd_en_open)
    figure("ilogic_novdd_ua", ilogic_novdd)
    figure("vdd_novdd_v", float(np.max(novdd["v(vdd)"])))
    figure("en_open_v", float(np.max(en_open["v(en)"])))
    figure("lv_vmax_v", max(s["lv_vmax"] for s in states.values()))
    figure("vddb_pd_v", max(s["vddb_max"] for s in states.values()))
    figure("veb_rev_max_v", max(s["veb_rev_max"] for s in states.values()))
    for state in ("en_open", "novdd"):
        figure(f"lv_vmax_{state}_v", states[state]["lv_vmax"])
        figure(f"vddb_{state}_v", states[state]["vddb_max"])
        figure(f"veb_rev_{state}_v", states[state]["veb_rev_max"])


if __name__ == "__main__":
    run_post("pdown", main)
