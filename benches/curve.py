"""Figures of the curve bench: gain and phase at every step of the staircase that benches/curve.sp
wrote, the largest rise of the gain, the phase turn up to the 1 dB point, and the supply pushing at Pc."""
import math

import numpy as np

from compress import TARGET_DBM, small_signal, steps
from tahbias.compression import am_pm_to_deg, one_db_point
from tahbias.errors import MeasurementError
from tahbias.runs import distinct_times, figure, run_dir, run_post, table
from tahbias.pushing import supply_pushing

# the phase turn is read from here, as on the compress bench
AMPM_FROM_DB = -10.0
LARGEST_STEP_DB = 2.0
PAST_P1DB_DB = 1.0
F0 = 5.8e9
SUPPLY_STEP_AT = 60e-9


def level_name(offset):
    return f"{offset:+g}".replace("+", "p").replace("-", "m")


def main():
    folder = run_dir()
    gain_ss, phase_ss = small_signal(folder, "curve")
    runs = steps(folder / "curve.txt")
    offsets = sorted(runs)
    if np.any(np.diff(offsets) > LARGEST_STEP_DB + 1e-6):
        raise MeasurementError(f"the staircase steps by more than {LARGEST_STEP_DB} dB: {offsets}")
    if offsets[0] > AMPM_FROM_DB:
        raise MeasurementError(f"the staircase starts at Pc {offsets[0]:+g} dB, above Pc {AMPM_FROM_DB:+g} dB")
    pin = np.array([runs[o]["pin"] for o in offsets])
    pout = np.array([runs[o]["pout"] for o in offsets])
    phase = np.array([runs[o]["phase"] for o in offsets])

    # the staircase must reach at least 1 dB past the 1 dB point
    in_p1db, op1db = one_db_point(pin, pout, gain_ss)
    if in_p1db + PAST_P1DB_DB > pin[-1]:
        raise MeasurementError(f"the staircase ends at {pin[-1]:.3f} dBm, less than {PAST_P1DB_DB} dB past "
                               f"the 1 dB point at {in_p1db:.3f} dBm")
    below = [k for k, o in enumerate(offsets) if pin[k] <= in_p1db]
    rise = [pout[k] - pin[k] - gain_ss for k in below]
    peak = int(np.argmax(rise))

    figure("gain_ss_db", gain_ss)
    figure("pc_dbm", TARGET_DBM - gain_ss)
    figure("op1db_dbm", op1db)
    figure("ip1db_dbm", in_p1db)
    figure("gain_peak_db", max(0.0, rise[peak]))
    figure("gain_peak_at_db", offsets[below[peak]])
    start = [k for k, o in enumerate(offsets) if o >= AMPM_FROM_DB]
    figure("ampm_pc_deg", am_pm_to_deg(pin[start], phase[start], in_p1db))
    for k, offset in enumerate(offsets):
        name = level_name(offset)
        figure(f"gain_{name}_db", pout[k] - pin[k])
        figure(f"phase_{name}_deg", math.remainder(phase[k] - phase_ss, 360.0))
        figure(f"idd_{name}_ma", runs[offset]["idd_ma"])
    step = distinct_times(table(folder / "curve_pushing.txt", ["v(s)", "v(rfout)", "v(vdd)"]))
    fast, settled = supply_pushing(step["time"], step["v(rfout)"], step["v(vdd)"], F0, SUPPLY_STEP_AT)
    figure("pushing_fast_db_per_100mv", fast)
    figure("pushing_db_per_100mv", settled)
    figure("drift_idd_pct", max(abs(r["drift"][0]) for r in runs.values()))
    figure("drift_pout_db", max(abs(r["drift"][1]) for r in runs.values()))


if __name__ == "__main__":
    run_post("curve", main)
