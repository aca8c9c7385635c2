"""Draws the datasheet plots from the run folders of compress and burst.

Usage: python3 benches/plots.py COMPRESS_RUN_DIR BURST_RUN_DIR OUT_DIR
The PNG files it writes are generated; they are committed beside this script.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import burst  # noqa: E402
import compress  # noqa: E402
from tahbias.runs import table  # noqa: E402
from tahbias.settling import envelope  # noqa: E402
from tahbias.spectrum import power_dbm  # noqa: E402


def compression_plot(folder, out, label):
    runs = []
    for path in folder.glob("compress_*.txt"):
        tag = path.stem.split("_", 1)[1]
        if tag != "ac":
            runs.append(compress.transient(path))
    if not runs:
        sys.exit(f"no compress transients in {folder}")
    runs.sort(key=lambda run: run["pin"])
    pin = np.array([run["pin"] for run in runs])
    pout = np.array([run["pout"] for run in runs])
    idd = np.array([run["idd_ma"] for run in runs])

    figure, (gain_axis, current_axis) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    gain_axis.plot(pout, pout - pin, "o-")
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.set_title(f"compress, {label}")
    gain_axis.grid(True)
    current_axis.plot(pout, idd, "o-")
    current_axis.set_xlabel("output power (dBm)")
    current_axis.set_ylabel("supply current (mA)")
    current_axis.grid(True)
    finish(figure, out)


def voltages(axis, scale, time, data, names):
    """Plot the named node voltages against time on one axis, with a legend."""
    for name, text in names:
        axis.plot(scale * time, data[name], label=text)
    axis.set_ylabel("voltage (V)")
    axis.legend(fontsize=7, loc="upper right")


def finish(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def collector_plot(folder, out, label):
    data = table(folder / "compress_0.txt", compress.NODES)
    time = data["time"]
    last = time >= time[-1] - 2 / compress.F0

    window = {name: values[last] for name, values in data.items()}
    figure, axis = plt.subplots(figsize=(6, 3.5))
    voltages(axis, 1e12, window["time"] - window["time"][0], window,
             [("v(xdut.col)", "out_pair collector"), ("v(xdut.xout_pair.tb)", "top base"),
              ("v(xdut.xout_pair.mid)", "mid node"), ("v(xdut.dcol)", "drv collector"),
              ("v(xdut.base)", "out_pair base")])
    axis.set_xlabel("time (ps)")
    axis.set_title(f"collectors at Pc, {label}")
    axis.grid(True)
    finish(figure, out)


def burst_plot(folder, out, label):
    data = table(folder / "burst.txt", burst.NODES)
    time = data["time"]
    centres, amplitude = envelope(time, data["v(rfout)"], burst.F0)

    figure, axes = plt.subplots(3, 1, figsize=(6, 7), sharex=True)
    axes[0].plot(1e9 * centres, power_dbm(np.maximum(amplitude, 1e-6)))
    axes[0].set_ylabel("RFOUT (dBm)")
    axes[0].set_title(f"burst, {label}")
    voltages(axes[1], 1e9, time, data, [("v(en)", "EN"), ("v(xdut.vddb)", "vddb"),
                                         ("v(xdut.nodea)", "node A"), ("v(xdut.ref)", "ref")])
    axes[2].plot(1e9 * time, -1e3 * data["i(vdd)"], linewidth=0.3)
    axes[2].set_ylabel("VDD current (mA)")
    axes[2].set_xlabel("time (ns)")
    for axis in axes:
        axis.grid(True)
    finish(figure, out)


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    compress_dir, burst_dir, out_dir = (Path(arg) for arg in sys.argv[1:])
    out_dir.mkdir(parents=True, exist_ok=True)
    compression_plot(compress_dir, out_dir / "compress_tt.png", "tt, drawn blocks extracted")
    collector_plot(compress_dir, out_dir / "collectors_tt.png", "tt, drawn blocks extracted")
    burst_plot(burst_dir, out_dir / "burst_tt.png", "tt, drawn blocks extracted")


if __name__ == "__main__":
    main()
