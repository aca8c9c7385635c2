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
from tahbias.runs import distinct_times, table  # noqa: E402
from tahbias.settling import envelope  # noqa: E402
from tahbias.staircase import plateaus  # noqa: E402
from tahbias.spectrum import available_power_dbm, power_dbm, tone  # noqa: E402
from tahbias.stability import rollett  # noqa: E402


CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


def curve_runs(folder):
    """Small-signal gain and phase, and the steps of the curve staircase in input order."""
    gain_ss, phase_ss = compress.small_signal(folder, "curve")
    runs = compress.steps(folder / "curve.txt")
    return gain_ss, phase_ss, [runs[offset] for offset in sorted(runs)]


def curve_plot(spec, out, label):
    figure, (gain_axis, phase_axis, current_axis) = plt.subplots(3, 1, figsize=(5, 7), sharex=True)
    for corner in CORNERS:
        gain_ss, phase_ss, runs = curve_runs(spec / "curve" / corner)
        pout = np.array([run["pout"] for run in runs])
        pin = np.array([run["pin"] for run in runs])
        phase = np.degrees(np.unwrap(np.radians([run["phase"] - phase_ss for run in runs])))
        gain_axis.plot(pout, pout - pin - gain_ss, "o-", markersize=3, label=corner)
        phase_axis.plot(pout, phase - phase[0], "o-", markersize=3, label=corner)
        current_axis.plot(pout, [run["idd_ma"] for run in runs], "o-", markersize=3, label=corner)
    gain_axis.set_ylabel("gain - small-signal (dB)")
    gain_axis.set_title(f"curve, Pc - 12 dB to Pc + 6 dB, {label}")
    gain_axis.axhline(0.5, color="grey", linewidth=0.5)
    gain_axis.legend(fontsize=7)
    phase_axis.set_ylabel("phase change (deg)")
    current_axis.set_ylabel("supply current (mA)")
    current_axis.set_xlabel("output power (dBm)")
    for axis in (gain_axis, phase_axis, current_axis):
        axis.grid(True)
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
    data = distinct_times(table(folder / "compress.txt", compress.NODES))
    pc = [step for step in plateaus(data["time"], data["v(offset)"]) if abs(step[0]) < 1e-6]
    if not pc:
        sys.exit(f"no step at Pc in {folder}")
    time = data["time"]
    last = (time >= pc[0][2] - 2 / compress.F0) & (time <= pc[0][2])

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


def ampm_plot(curve_dir, model_dir, out, label):
    runs = curve_runs(curve_dir)[2]
    model = []
    for path in sorted(model_dir.glob("model_*.txt"), key=lambda p: int(p.stem.split("_")[1])):
        data = table(path, ["v(s)", "v(rfout)", "i(vdd)"])
        start = data["time"][-1] - compress.WINDOW
        vin = tone(data["time"], data["v(s)"], compress.F0, start=start)
        vout = tone(data["time"], data["v(rfout)"], compress.F0, start=start)
        model.append((available_power_dbm(vin), power_dbm(vout), np.degrees(np.angle(vout / vin))))
    if not runs or not model:
        sys.exit(f"no curve or model transients in {curve_dir} and {model_dir}")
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
    phase_axis.plot([r["pin"] for r in runs], phase_chain, "o", label="transistors, from Pc - 12 dB")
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
    curve_plot(spec, out_dir / "curve.png", "drawn blocks extracted")
    collector_plot(spec / "compress" / "tt", out_dir / "collectors_tt.png", label)
    burst_plot(spec / "burst" / "tt", out_dir / "burst_tt.png", label)
    ampm_plot(spec / "curve" / "tt", spec / "model" / "tt", out_dir / "ampm_tt.png", label)
    sparam_plot(spec / "sparam" / "tt", out_dir / "sparam_tt.png", label)


if __name__ == "__main__":
    main()
