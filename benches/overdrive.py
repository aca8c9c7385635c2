"""Figures of the overdrive bench from the tables that benches/overdrive.sp wrote."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from burst import JUNCTIONS, NODES, stress_of_hbts  # noqa: E402
from tahbias.runs import figure, run_dir, run_post, table  # noqa: E402
from tahbias.settling import drift  # noqa: E402
from tahbias.spectrum import available_power_dbm, power_dbm, time_average, tone  # noqa: E402
from tahbias.waveform import LV_DEVICES, device_spread, reverse_veb_max  # noqa: E402

F0 = 5.8e9
WINDOW = 5e-9
R_AVE = 50.0


def run(path):
    data = table(path, NODES)
    time = data["time"]
    start = time[-1] - WINDOW
    reference = (data["v(xdut.avep)"] - data["v(xdut.ref)"]) / R_AVE
    return data, {
        "pin": available_power_dbm(tone(time, data["v(s)"], F0, start=start)),
        "pout": power_dbm(tone(time, data["v(rfout)"], F0, start=start)),
        "idd_ma": -1e3 * time_average(time, data["i(vdd)"], F0, start=start),
        "ref_ma": 1e3 * time_average(time, reference, F0, start=start),
        "drift": drift(time, -data["i(vdd)"], data["v(rfout)"], F0, WINDOW),
    }


def main():
    folder = run_dir()
    rated_data, rated = run(folder / "overdrive_rated.txt")
    pc6_data, pc6 = run(folder / "overdrive_pc6.txt")

    figure("pin_dbm", rated["pin"])
    figure("pout_dbm", rated["pout"])
    figure("pout_pc6_dbm", pc6["pout"])
    figure("foldback_db", pc6["pout"] - rated["pout"])
    figure("idd_ma", rated["idd_ma"])
    figure("idd_pc6_ma", pc6["idd_ma"])
    figure("ref_ma", rated["ref_ma"])
    figure("ref_pc6_ma", pc6["ref_ma"])
    figure("drift_idd_pct", max(abs(r["drift"][0]) for r in (rated, pc6)))
    figure("drift_pout_db", max(abs(r["drift"][1]) for r in (rated, pc6)))

    # stress over both whole records, from the awake start
    stress_of_hbts("overdrive", {name: np.concatenate([rated_data[name], pc6_data[name]])
                                 for name in rated_data})
    spreads = [device_spread(data, LV_DEVICES) for data in (rated_data, pc6_data)]
    figure("lv_vmax_v", max(spread for spread, _ in spreads))
    print(f"largest sg13_lv stress in {max(spreads)[1]}", file=sys.stderr)
    figure("veb_rev_max_v", max(reverse_veb_max(data, pairs) for data in (rated_data, pc6_data)
                                for pairs in JUNCTIONS.values()))


if __name__ == "__main__":
    run_post("overdrive", main)
