"""Long records on the model at one corner, and at tt the transistor runs that they are held to."""
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402
from tahbias.compression import am_pm_deg, one_db_point  # noqa: E402
from tahbias.errors import MeasurementError  # noqa: E402
from tahbias.intermod import common_period, output_intercept_dbm, two_tone  # noqa: E402
from tahbias.runs import distinct_times, figure, run_post, table  # noqa: E402
from tahbias.settling import envelope, settle_time  # noqa: E402
from tahbias.spectrum import available_power_dbm, power_dbm, source_amplitude, tone  # noqa: E402
from tahbias.waveform import window_mean  # noqa: E402

F0 = bench.F0
SWEEP_FROM_DBM = -30.0
SWEEP_STEP_DB = 0.5
SWEEP_PAST_P1DB_DB = 3.0
TRANSISTOR_STEP_DB = 2.0
TWO_TONE_SETTLE_NS = 60
# offset of the mean power from Pc in dB and tone spacing in Hz; the bias follows the beat, so the
# spacing moves the two products apart
TWO_TONE_CASES = [(-10, 10e6), (0, 10e6), (0, 20e6), (0, 40e6)]
PARTS = ("sweep", "burst", "intermod")

# bursts: offset from Pc in dB, then on and off times in ns
BURSTS = [(-10, 110, 40), (0, 110, 40), (-20, 110, 40), (3, 110, 40)]

MODEL_DUT = "n1 rfin rfout en vdd 0 pa\n"
CHAIN_DUT = """vlogic vlogic 0 {vdd_logic}
xdut rfin rfout en vdd vlogic 0 vbadj tahbias
"""
POWER_DOWN_NODESET = """.nodeset v(xdut.vddb)=0 v(xdut.pd)={vdd} v(xdut.xpd_sw.shift)={vdd} v(xdut.dcol)={vdd}
+ v(xdut.col)={vdd} v(xdut.nodea)=0 v(xdut.ref)=0
"""
AWAKE_NODESET = """.nodeset v(xdut.vddb)={vdd} v(xdut.pd)=0 v(xdut.dcol)=1.2 v(xdut.col)={vdd}
+ v(xdut.base)=0.8 v(xdut.ref)=0.8 v(xdut.nodea)=0.9 v(vbadj)=0.5 v(xdut.xout_pair.mid)=1.05
"""


def deck(dut, parameters, sources, analysis, chain, nodeset=""):
    model = "" if chain else parameters.model_card() + "\n"
    include = f".include {ROOT}/design/tahbias.spice\n" if chain else ""
    params = "" if chain else f".param vdd={os.environ.get('SIGNOFF_VDD', '2.0')}\n"
    return f"""{include}{params}vdd vdd 0 {{vdd}}
{sources}rload rfout 0 50
{dut}{model}{nodeset}{bench.CONTROL}{analysis}.endc
"""


def sweep(runner, parameters, levels, chain):
    name = "sweep_chain" if chain else "sweep_model"
    stop = 45 if chain else bench.MODEL_NS
    steps = "".join(f"""alterparam vs = {source_amplitude(level):.9g}
reset
save v(s) v(rfout) i(vdd)
tran 4p {stop}n 0 4p
wrdata {name}_{i}.txt v(s) v(rfout) i(vdd)
""" for i, level in enumerate(levels))
    sources = f""".param vs=0.001
ven ensrc 0 1.2
ren ensrc en 1k
vsrc s 0 dc 0 sin(0 {{vs}} {F0:g})
rsrc s rfin 50
"""
    runner.run(name, deck(MODEL_DUT if not chain else CHAIN_DUT, parameters, sources, steps, chain,
                          AWAKE_NODESET if chain else ""), kit=chain)
    rows = []
    for i, level in enumerate(levels):
        data = table(runner.place(name) / f"{name}_{i}.txt", ["v(s)", "v(rfout)", "i(vdd)"])
        time = data["time"]
        start = time[-1] - bench.WINDOW
        vin = tone(time, data["v(s)"], F0, start=start)
        vout = tone(time, data["v(rfout)"], F0, start=start)
        rows.append({"pin": available_power_dbm(vin), "pout": power_dbm(vout),
                     "phase_deg": math.degrees(np.angle(vout / vin)),
                     "idd_ma": 1e3 * window_mean(time, -data["i(vdd)"], start, time[-1])})
    return rows


def burst(runner, parameters, pc_dbm, chain):
    name = "burst_chain" if chain else "burst_model"
    enable, amplitude, edges, t = ["0 0"], ["0 0"], [], 10.0
    for offset, on, off in BURSTS:
        level = source_amplitude(pc_dbm + offset)
        enable += [f"{t}n 0", f"{t + 0.1}n 1.2", f"{t + on}n 1.2", f"{t + on + 0.1}n 0"]
        amplitude += [f"{t - 5}n 0", f"{t - 4.9}n {level:.6g}", f"{t + on}n {level:.6g}", f"{t + on + 0.1}n 0"]
        edges.append((t, t + on))
        t += on + off
    sources = f"""ven ensrc 0 dc 1.2 pwl({" ".join(enable)})
ren ensrc en 1k
vam am 0 pwl({" ".join(amplitude)})
bsrc s 0 v = v(am) * sin({2 * math.pi * F0:.9g} * time)
rsrc s rfin 50
"""
    analysis = f"""save v(s) v(rfout) i(vdd)
tran 4p {t}n 0 4p
wrdata {name}.txt v(s) v(rfout) i(vdd)
"""
    runner.run(name, deck(CHAIN_DUT if chain else MODEL_DUT, parameters, sources, analysis, chain,
                          POWER_DOWN_NODESET if chain else ""), kit=chain)
    data = distinct_times(table(runner.place(name) / f"{name}.txt", ["v(s)", "v(rfout)", "i(vdd)"]))
    rows = []
    for (offset, _, _), (rise, fall) in zip(BURSTS, edges):
        inside = (data["time"] >= (rise - 2) * 1e-9) & (data["time"] <= fall * 1e-9)
        time, output = data["time"][inside], data["v(rfout)"][inside]
        centres, amplitudes = envelope(time, output, F0)
        end = fall * 1e-9
        rows.append({
            "offset_db": offset,
            "pout": power_dbm(tone(time, output, F0, start=end - bench.WINDOW, periods=29)),
            "idd_ma": 1e3 * window_mean(data["time"], -data["i(vdd)"], end - bench.WINDOW, end),
            "settle_ns": 1e9 * settle_time(centres, amplitudes, rise * 1e-9, final_window=bench.WINDOW),
        })
    gaps = [1e3 * window_mean(data["time"], -data["i(vdd)"], fall * 1e-9 + 20e-9, fall * 1e-9 + 35e-9)
            for _, fall in edges]
    return rows, gaps


def intermod_case(runner, parameters, pc_dbm, chain, index, offset, spacing):
    name = f"twotone_{'chain' if chain else 'model'}_{index}"
    f1, f2 = F0 - spacing / 2, F0 + spacing / 2
    beat = 1.0 / spacing
    window = common_period([f1, f2, 2 * f1 - f2, 2 * f2 - f1])
    stop = TWO_TONE_SETTLE_NS * 1e-9 + max(window, 2 * beat)
    each = source_amplitude(pc_dbm + offset - 3.0)
    sources = f"""ven ensrc 0 1.2
ren ensrc en 1k
vsrc1 s1 0 dc 0 sin(0 {each:.9g} {f1:.10g})
vsrc2 s s1 dc 0 sin(0 {each:.9g} {f2:.10g})
rsrc s rfin 50
"""
    analysis = f"""save v(s) v(rfout) i(vdd)
tran 4p {1e9 * stop:.6g}n 0 4p
wrdata {name}.txt v(s) v(rfout) i(vdd)
"""
    runner.run(name, deck(CHAIN_DUT if chain else MODEL_DUT, parameters, sources, analysis, chain,
                          AWAKE_NODESET if chain else ""), kit=chain)
    data = table(runner.place(name) / f"{name}.txt", ["v(s)", "v(rfout)", "i(vdd)"])
    time = data["time"]
    result = two_tone(time, data["v(rfout)"], f1, f2)
    smaller = min(abs(result["tone1"]), abs(result["tone2"]))
    tone_dbm = power_dbm(smaller)

    # the mean supply current over the last beat against the one before shows the bias settled
    end = float(time[-1])
    means = [window_mean(time, -data["i(vdd)"], end - (k + 1) * beat, end - k * beat) for k in (1, 0)]
    return {"offset_db": offset, "spacing_mhz": spacing / 1e6, "tone_dbm": tone_dbm,
            "tone1_dbm": power_dbm(result["tone1"]), "tone2_dbm": power_dbm(result["tone2"]),
            "lower_dbc": 20 * math.log10(max(abs(result["lower"]), 1e-30) / smaller),
            "upper_dbc": 20 * math.log10(max(abs(result["upper"]), 1e-30) / smaller),
            "im3_dbc": result["im3_dbc"], "oip3_dbm": output_intercept_dbm(tone_dbm, result["im3_dbc"]),
            "drift_idd_pct": 100.0 * (means[1] / means[0] - 1.0)}


def intermod(runner, parameters, pc_dbm, chain):
    with ThreadPoolExecutor(max_workers=bench.WORKERS) as pool:
        jobs = [pool.submit(intermod_case, runner, parameters, pc_dbm, chain, i, offset, spacing)
                for i, (offset, spacing) in enumerate(TWO_TONE_CASES)]
        return [job.result() for job in jobs]


def design_commit():
    """The commit that the records ran on, and the paths that differed from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise MeasurementError(f"git cannot name the commit: {head.stderr.strip()} {status.stderr.strip()}")
    return {"commit": head.stdout.strip(), "changed": sorted(line[3:] for line in status.stdout.splitlines())}


def compression_summary(rows):
    pin = np.array([row["pin"] for row in rows])
    pout = np.array([row["pout"] for row in rows])
    gain = float(pout[0] - pin[0])
    input_p1db, output_p1db = one_db_point(pin, pout, gain)
    phases = [math.radians(row["phase_deg"]) for row in rows if row["pin"] <= input_p1db]
    return {"gain_db": gain, "input_p1db_dbm": input_p1db, "output_p1db_dbm": output_p1db,
            "ampm_deg": am_pm_deg(phases)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    # RECORDS_PARTS picks some of the records for a check by hand; records_doc.py needs them all
    parts = os.environ.get("RECORDS_PARTS", ",".join(PARTS)).split(",")
    unknown = set(parts) - set(PARTS)
    if unknown:
        raise MeasurementError(f"RECORDS_PARTS names {sorted(unknown)}, not one of {PARTS}")
    record = {"corner": corner, "parts": parts, **design_commit()}
    runner = bench.Runner(folder)
    parameters, chain = bench.fit_corner(runner)
    pc_dbm = chain["pc_dbm"]
    record.update(pc_dbm=pc_dbm, parameters=parameters.__dict__)

    # model: find P1dB, then the full sweep
    if "sweep" in parts:
        coarse = np.arange(SWEEP_FROM_DBM, pc_dbm + bench.SWEEP_PAST_PC_DB + 0.01, 1.0)
        first = sweep(runner, parameters, coarse, chain=False)
        input_p1db = compression_summary(first)["input_p1db_dbm"]
        levels = np.arange(SWEEP_FROM_DBM, input_p1db + SWEEP_PAST_P1DB_DB + 1e-6, SWEEP_STEP_DB)
        record["sweep"] = sweep(runner, parameters, levels, chain=False)
        record["summary"] = compression_summary(record["sweep"])
    if "burst" in parts:
        record["burst"], record["burst_gap_ma"] = burst(runner, parameters, pc_dbm, chain=False)
    if "intermod" in parts:
        record["intermod"] = intermod(runner, parameters, pc_dbm, chain=False)

    # transistors at tt, on the same stimuli
    if corner == "tt":
        if "sweep" in parts:
            coarse = np.arange(SWEEP_FROM_DBM, input_p1db + SWEEP_PAST_P1DB_DB + 1e-6, TRANSISTOR_STEP_DB)
            record["chain_sweep"] = sweep(runner, parameters, coarse, chain=True)
            record["chain_summary"] = compression_summary(record["chain_sweep"])
        if "burst" in parts:
            record["chain_burst"], record["chain_burst_gap_ma"] = burst(runner, parameters, pc_dbm, chain=True)
        if "intermod" in parts:
            record["chain_intermod"] = intermod(runner, parameters, pc_dbm, chain=True)

    (folder / "records.json").write_text(json.dumps(record, indent=1) + "\n")
    if "sweep" in parts:
        figure("op1db_dbm", record["summary"]["output_p1db_dbm"])
        figure("ampm_deg", record["summary"]["ampm_deg"])
    if "intermod" in parts:
        at_pc = record["intermod"][1]
        figure("im3_pc_dbc", at_pc["im3_dbc"])
        figure("im3_pc_lower_dbc", at_pc["lower_dbc"])
        figure("im3_pc_upper_dbc", at_pc["upper_dbc"])
        for key in ("intermod", "chain_intermod"):
            for row in record.get(key, []):
                label = "model" if key == "intermod" else "transistors"
                print(f"{label}: Pc {row['offset_db']:+d} dB, {row['spacing_mhz']:g} MHz: tones "
                      f"{row['tone1_dbm']:.2f} and {row['tone2_dbm']:.2f} dBm, products "
                      f"{row['lower_dbc']:.1f} and {row['upper_dbc']:.1f} dBc, "
                      f"drift {row['drift_idd_pct']:.3f}%")


if __name__ == "__main__":
    run_post("records", main)
