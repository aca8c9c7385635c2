import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tahbias.runs import figure, run_dir, run_post  # noqa: E402
from tahbias.stability import stability_from_touchstone  # noqa: E402

FMIN = 0.5e9
FMAX = 20e9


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


if __name__ == "__main__":
    run_post("sparam", main)
