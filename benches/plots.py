"""Draws the datasheet plots from the tt run folders of a whole sign-off.

Usage: python3 benches/plots.py SPEC_DIR OUT_DIR, where SPEC_DIR is build/signoff/tahbias/spec.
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
import skrf  # noqa: E402
from tahbias.runs import table  # noqa: E402
from tahbias.settling import envelope  # noqa: E402
from tahbias.spectrum import available_power_dbm, power_dbm, tone  # noqa: E402
from tahbias.stability import rollett  # noqa: E402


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


def ampm_plot(compress_dir, model_dir, out, label):
    runs = sorted((compress.transient(path) for path in compress_dir.glob("compress_*.txt")
                   if path.stem != "compress_ac"), key=lambda run: run["pin"])
    model = []
    for path in sorted(model_dir.glob("model_*.txt"), key=lambda p: int(p.stem.split("_")[1])):
        data = table(path, ["v(s)", "v(rfout)", "i(vdd)"])
        start = data["time"][-1] - compress.WINDOW
        vin = tone(data["time"], data["v(s)"], compress.F0, start=start)
        vout = tone(data["time"], data["v(rfout)"], compress.F0, start=start)
        model.append((available_power_dbm(vin), power_dbm(vout), np.degrees(np.angle(vout / vin))))
    if not runs or not model:
        sys.exit(f"no compress or model transients in {compress_dir} and {model_dir}")
    model.sort()
    phase_model = np.unwrap(np.radians([m[2] for m in model]))
    phase_model = np.degrees(phase_model - phase_model[0])
    phase_chain = np.unwrap(np.radians([run["phase"] for run in runs]))
    phase_chain = np.degrees(phase_chain - phase_chain[0])

    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    gain_axis.plot([m[0] for m in model], [m[1] - m[0] for m in model], "-", label="model")
    gain_axis.plot([r["pin"] for r in runs], [r["pout"] - r["pin"] for r in runs], "o", label="transistors")
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.set_title(f"AM-AM and AM-PM, {label}")
    gain_axis.legend(fontsize=8)
    gain_axis.grid(True)
    phase_axis.plot([m[0] for m in model], phase_model, "-", label="model, from -20 dBm")
    phase_axis.plot([r["pin"] for r in runs], phase_chain, "o", label="transistors, from Pc - 10 dB")
    phase_axis.set_xlabel("input power (dBm)")
    phase_axis.set_ylabel("phase change (deg)")
    phase_axis.legend(fontsize=8)
    phase_axis.grid(True)
    finish(figure, out)


def sparam_plot(folder, out, label):
    network = skrf.Network(str(folder / "sparam_idle.s2p"))
    k, delta = rollett(network.s)
    ghz = network.f / 1e9
    figure, (s_axis, k_axis) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    for (i, j), name in (((1, 0), "S21"), ((0, 0), "S11"), ((1, 1), "S22")):
        s_axis.plot(ghz, 20 * np.log10(np.abs(network.s[:, i, j])), label=name)
    s_axis.axvline(5.8, color="grey", linewidth=0.5)
    s_axis.set_ylabel("dB")
    s_axis.set_title(f"S-parameters at idle, {label}")
    s_axis.legend(fontsize=8)
    s_axis.grid(True)
    k_axis.semilogy(ghz, k, label="Rollett K")
    k_axis.plot(ghz, delta, label="|delta|")
    k_axis.axhline(1.0, color="grey", linewidth=0.5)
    k_axis.set_xlabel("frequency (GHz)")
    k_axis.legend(fontsize=8)
    k_axis.grid(True)
    finish(figure, out)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    spec, out_dir = Path(sys.argv[1]), Path(sys.argv[2])
    out_dir.mkdir(parents=True, exist_ok=True)
    label = "tt, drawn blocks extracted"
    compression_plot(spec / "compress" / "tt", out_dir / "compress_tt.png", label)
    collector_plot(spec / "compress" / "tt", out_dir / "collectors_tt.png", label)
    burst_plot(spec / "burst" / "tt", out_dir / "burst_tt.png", label)
    ampm_plot(spec / "compress" / "tt", spec / "model" / "tt", out_dir / "ampm_tt.png", label)
    sparam_plot(spec / "sparam" / "tt", out_dir / "sparam_tt.png", label)


if __name__ == "__main__":
    main()
