import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tahbias.runs import figure, run_dir, run_post, table  # noqa: E402
from tahbias.settling import drift  # noqa: E402
from tahbias.stability import stability_from_touchstone  # noqa: E402

FMIN = 0.5e9
FMAX = 20e9
F0 = 5.8e9
WINDOW = 5e-9


def main():
    folder = run_dir()
    k_values = []
    delta_values = []
    for point in ("idle", "pc"):
        k_min, delta_max = stability_from_touchstone(folder / f"sparam_{point}.s2p", FMIN, FMAX)
        figure(f"k_min_{point}", k_min)
        figure(f"delta_max_{point}", delta_max)
        k_values.append(k_min)
        delta_values.append(delta_max)

    figure("k_min", min(k_values))
    figure("delta_max", max(delta_values))

    # the pc transient that sets the second bias point must have settled
    data = table(folder / "sparam_pc.txt", ["v(rfin)", "v(rfout)", "i(vdd)", "v(xdut.xout_pair.e0)"])
    current, power = drift(data["time"], -data["i(vdd)"], data["v(rfout)"], F0, WINDOW)
    figure("drift_idd_pct", abs(current))
    figure("drift_pout_db", abs(power))


if __name__ == "__main__":
    run_post("sparam", main)
