"""Figures of the model bench: block runs of the corner, the fit, and the model against the chain."""
import json
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tahbias import fit  # noqa: E402
from tahbias.compression import am_pm_deg, one_db_point  # noqa: E402
from tahbias.errors import MeasurementError  # noqa: E402
from tahbias.runs import distinct_times, figure, table  # noqa: E402
from tahbias.settling import drift, envelope, settle_time  # noqa: E402
from tahbias.spectrum import available_power_dbm, power_dbm, source_amplitude, tone  # noqa: E402
from tahbias.waveform import window_mean  # noqa: E402

F0 = 5.8e9
TARGET_DBM = 4.0
WINDOW = 5e-9
OSDI = ROOT / "build" / "model" / "tahbias_pa.osdi"

NODE_A_V = [0.8, 0.84, 0.88, 0.93, 0.98, 1.04, 1.1, 1.16, 1.22, 1.28, 1.34, 1.4]
FIXED_OFFSETS_DB = [-20, -10, -4, 0, 3, 6]
# at slow_cold the chain limits past Pc harder than a fifth-order polynomial can follow, so the
# fit leans on Pc, where the model is judged, and less on the deepest level
FIXED_WEIGHTS = [1, 1, 1, 3, 1, 0.5]
GAIN_LAW_FROM_IDLE = 0.5
FIXED_NS = 40
PC_NS = 60
SENSE_STEP_V = 0.7
SENSE_LEVELS_V = [0.3, 0.5, 0.6, 0.8, 0.9, 1.0]
SENSE_LEVEL_NS = 15
SENSE_STEP_AT_NS = 10
SENSE_STEP_NS = 35
MODEL_NS = 40
SWEEP_FROM_DBM = -20.0
WAKE_EDGE_NS = 5
WAKE_NS = 80
# a step through two equal poles stays within 0.5 dB of its end after 4.61 time constants
TWO_POLE_SETTLE = 4.61
SWEEP_PAST_PC_DB = 9.0
# four runs at a time bring the bench's wall time down to its longest chain, the Pc record and then
# one fixed level
WORKERS = 4

CHAIN_NODESET = """.nodeset v(xdut.vddb)={vdd} v(xdut.pd)=0 v(xdut.dcol)=1.2 v(xdut.col)={vdd}
+ v(xdut.base)=0.8 v(refop)=0.8 v(xdut.nodea)=0.9 v(vbadj)=0.5 v(xdut.xout_pair.mid)=1.05
"""
POWER_DOWN_NODESET = """.nodeset v(xdut.vddb)=0 v(xdut.pd)={vdd} v(xdut.xpd_sw.shift)={vdd} v(xdut.dcol)={vdd}
+ v(xdut.col)={vdd} v(nodea)=0 v(refop)=0
"""
CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
"""


def split_chain(text):
    """design/tahbias.spice with the output-pair reference (REFOP) parted from the bias_gen
    output (REFBG), both brought out as ports, and node A brought out too."""
    out = []
    seen = set()
    for line in text.splitlines():
        tokens = line.split()
        if tokens[:2] == [".subckt", "tahbias"]:
            line = " ".join([".subckt", "tahbias_split"] + tokens[2:] + ["REFOP", "REFBG", "nodea"])
            seen.add("subckt")
        elif tokens[:2] == [".ends", "tahbias"]:
            line = ".ends tahbias_split"
            seen.add("ends")
        elif tokens and tokens[0] in ("xout_pair", "xpd_sw", "xw_ref", "xbias_gen"):
            if "ref" not in tokens:
                raise MeasurementError(f"{tokens[0]} has no ref pin in design/tahbias.spice")
            name = "REFBG" if tokens[0] == "xbias_gen" else "REFOP"
            line = " ".join(name if token == "ref" else token for token in tokens)
            seen.add(tokens[0])
        out.append(line)
    missing = {"subckt", "ends", "xout_pair", "xpd_sw", "xw_ref", "xbias_gen"} - seen
    if missing:
        raise MeasurementError(f"design/tahbias.spice lacks {sorted(missing)}")
    return "\n".join(out) + "\n"


class Runner:
    def __init__(self, folder):
        self.folder = folder
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.env = dict(os.environ, PDK="ihp-sg13g2")

        # the kit's OSDI models and the behavioural model, beside the decks
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        if not OSDI.is_file():
            raise MeasurementError(f"{OSDI} is missing: run make model")
        init = kit.read_text() + f"\nosdi '{OSDI}'\n"
        (folder / ".spiceinit").write_text(init)
        (folder / "chain.spice").write_text(split_chain((ROOT / "design" / "tahbias.spice").read_text()))

    def place(self, name):
        """The folder of one run: each run has its own, so that runs can go in parallel."""
        return self.folder / name

    def run(self, name, body, kit=True):
        place = self.place(name)
        place.mkdir(exist_ok=True)
        shutil.copy(self.folder / ".spiceinit", place / ".spiceinit")
        chain = self.folder / "chain.spice"
        includes = f".include {self.header}\n.include {self.netlist}\n.include {chain}\n" if kit else ""
        deck = f"{name}\n{includes}{body}.end\n"
        (place / f"{name}.sp").write_text(deck)
        with open(place / f"{name}.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=place, env=self.env,
                                    stdout=log, stderr=subprocess.STDOUT).returncode
        text = (place / f"{name}.log").read_text()
        errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
        if status != 0 or errors:
            raise MeasurementError(f"ngspice run {name} failed (status {status}): {errors[:3]}")
        return text


def chain_source(extra, enable="{vdd_logic}", nodeset=CHAIN_NODESET):
    return f""".param vs=0.001
vdd vdd 0 {{vdd}}
vlogic vlogic 0 {{vdd_logic}}
ven ensrc 0 {enable}
ren ensrc en 1k
vsrc s 0 dc 0 ac 1 sin(0 {{vs}} {F0:g})
rsrc s rfin 50
xdut rfin rfout en vdd vlogic 0 vbadj refop refbg nodea tahbias_split
vprobe refbg refop dc 0
rload rfout 0 50
{extra}{nodeset}"""


def small_signal(runner):
    """Whole chain as designed, with a zero-volt probe in the reference: idle and gain."""
    body = chain_source("") + CONTROL + f"""op
let idle = i(vprobe)
echo "idle_bias $&idle"
ac lin 1 {F0:g} {F0:g}
let gre = real(2*v(rfout))
let gim = imag(2*v(rfout))
echo "small_signal $&gre $&gim"
.endc
"""
    log = runner.run("small_signal", body)
    small = fit.records(log, "small_signal", ["re", "im"])
    idle = fit.records(log, "idle_bias", ["current"])
    return complex(small["re"][0], small["im"][0]), 1e3 * float(idle["current"][0])


def adaptive(runner, pc_dbm):
    """Whole chain as designed at Pc."""
    body = chain_source("") + CONTROL + f"""alterparam vs = {source_amplitude(pc_dbm):.9g}
reset
save v(s) v(rfout) i(vdd) i(vprobe) v(nodea)
tran 4p {PC_NS}n 0 4p
wrdata adaptive_pc.txt v(s) v(rfout) i(vdd) i(vprobe) v(nodea)
.endc
"""
    runner.run("adaptive", body)
    return table(runner.place("adaptive") / "adaptive_pc.txt",
                 ["v(s)", "v(rfout)", "i(vdd)", "i(vprobe)", "v(nodea)"])


def wake(runner, pc_dbm):
    """Chain woken from power-down at Pc - 10 dB: the time constant of two equal poles that come
    within 0.5 dB of the settled output as late as the chain does."""
    enable = f"dc {{vdd_logic}} pwl(0 0 {WAKE_EDGE_NS}n 0 {WAKE_EDGE_NS + 0.1}n {{vdd_logic}})"
    body = chain_source("", enable, POWER_DOWN_NODESET) + CONTROL + f"""alterparam vs = {source_amplitude(pc_dbm - 10):.9g}
reset
save v(s) v(rfout) i(vdd)
tran 4p {WAKE_NS}n 0 4p
wrdata wake.txt v(s) v(rfout) i(vdd)
.endc
"""
    runner.run("wake", body)
    data = distinct_times(table(runner.place("wake") / "wake.txt", ["v(s)", "v(rfout)", "i(vdd)"]))
    time, output = data["time"], data["v(rfout)"]
    centres, amplitude = envelope(time, output, F0)
    tau = settle_time(centres, amplitude, WAKE_EDGE_NS * 1e-9, final_window=WINDOW) / TWO_POLE_SETTLE
    return tau, drift(time, -data["i(vdd)"], output, F0, WINDOW)


def bias_sweep(runner):
    """Chain with node A held by a source: gain, sense and supply against the reference current.

    The supply current is counted as if the mirror gave exactly the reference current, as it
    does once node A has settled.
    """
    steps = "".join(f"""alterparam va = {volts:.6g}
reset
op
let bias = 1e3*i(vprobe)
let idd = -i(vdd) - i(vhold)
echo "bias_supply $&bias $&idd"
ac lin 1 {F0:g} {F0:g}
let gre = real(2*v(rfout))
let gim = imag(2*v(rfout))
let sense = abs(2*v(xdut.dcol))
echo "bias_point $&gre $&gim $&sense"
""" for volts in NODE_A_V)
    body = chain_source("vhold nodea 0 dc {va}\n").replace(".param vs=0.001", ".param vs=0.001 va=1.0")
    log = runner.run("bias_sweep", body + CONTROL + steps + ".endc\n")
    points = fit.records(log, "bias_point", ["re", "im", "sense"])
    points.update(fit.records(log, "bias_supply", ["bias_ma", "idd"]))
    if points["re"].size != points["bias_ma"].size:
        raise MeasurementError("bias sweep gives gain and supply at different points")
    return points


def detector_record(runner, step):
    """bias_gen loaded by pd_sw, the output pair and the driver's reference, its sense input
    driven through 200 ohm: a sense step, or else a staircase of sense levels."""
    levels = [0.0] + SENSE_LEVELS_V
    ramp = 0.1
    pwl = ["0 0"]
    for i, level in enumerate(levels[1:], 1):
        start = SENSE_LEVEL_NS * i
        pwl += [f"{start}n {levels[i - 1]}", f"{start + ramp}n {level}"]
    staircase = " ".join(pwl)
    if step:
        name, amp_step, stair, stop = "detector_step", SENSE_STEP_V, 0, SENSE_STEP_NS
    else:
        name, amp_step, stair, stop = "detector_levels", 0, 1, SENSE_LEVEL_NS * len(levels)
    body = f""".param amp_step={amp_step} stair={stair}
vdd vdd 0 {{vdd}}
vlogic vlogic 0 {{vdd_logic}}
ven ensrc 0 {{vdd_logic}}
ren ensrc en 1k
vstep am1 0 pwl(0 0 {SENSE_STEP_AT_NS}n 0 {SENSE_STEP_AT_NS + ramp}n {{amp_step}})
vstair am2 0 pwl({staircase})
bsense senser 0 v = 1.2 + (v(am1) + {{stair}} * v(am2)) * sin({2 * math.pi * F0:.9g} * time)
rsense senser sense 200
xbias_gen sense nodea avep refbg dete vbadj vddb pd vdd 0 dbias bias_gen
vprobe refbg ref dc 0
rdrive rfin 0 50
xdrv rfin dcol vddb vdd 0 dbias drv
xpd_sw en vlogic vdd 0 vddb pd nodea avep ref dete pd_sw
xmatch_int sense base 0 match_int
xout_pair base col ref vddb 0 out_pair
xmatch_out col rfout vdd 0 match_out
rload rfout 0 50
{CONTROL}save v(sense) i(vprobe) v(am2)
tran 4p {stop}n 0 4p
wrdata {name}.txt v(sense) i(vprobe) v(am2)
.endc
"""
    runner.run(name, body)
    return table(runner.place(name) / f"{name}.txt", ["v(sense)", "i(vprobe)", "v(am2)"])


def detector(step, stair):
    """Sense amplitude and reference current at the end of each level, and the averaging time
    constant, from the two detector records."""
    tau = fit.step_time_constant(step["time"], step["i(vprobe)"], F0, SENSE_STEP_AT_NS * 1e-9,
                                 SENSE_STEP_NS * 1e-9)
    step_time = SENSE_STEP_AT_NS * 1e-9
    windows = [(step_time, step, False), (SENSE_STEP_NS * 1e-9, step, True)]
    windows += [(SENSE_LEVEL_NS * 1e-9 * (i + 1), stair, True) for i in range(1, len(SENSE_LEVELS_V) + 1)]
    sense, bias = [], []
    for end, data, driven in windows:
        end = min(end, float(data["time"][-1]))
        start = end - 3e-9
        bias.append(1e3 * window_mean(data["time"], data["i(vprobe)"], start, end))
        sense.append(abs(tone(data["time"], data["v(sense)"], F0, start=start,
                              periods=int(3e-9 * F0))) if driven else 0.0)
    return np.array(sense), np.array(bias), tau


def fixed(runner, pc_dbm, node_a_v, offset):
    """Chain with node A held at its level of Pc, driven at Pc + offset: AM-AM, AM-PM and sense."""
    name = f"fixed_{offset}"
    extra = f"vhold nodea 0 dc {node_a_v:.6g}\n"
    body = f"""alterparam vs = {source_amplitude(pc_dbm + offset):.9g}
reset
save v(s) v(rfout) v(xdut.dcol) i(vdd) i(vhold) i(vprobe)
tran 4p {FIXED_NS}n 0 4p
wrdata {name}.txt v(s) v(rfout) v(xdut.dcol) i(vdd) i(vhold) i(vprobe)
.endc
"""
    runner.run(name, chain_source(extra) + CONTROL + body)
    data = table(runner.place(name) / f"{name}.txt",
                 ["v(s)", "v(rfout)", "v(xdut.dcol)", "i(vdd)", "i(vhold)", "i(vprobe)"])
    time = data["time"]
    start = time[-1] - WINDOW
    supply = -data["i(vdd)"] - data["i(vhold)"]
    vin = tone(time, data["v(s)"], F0, start=start) / 2.0
    return {
        "offset": offset,
        "amplitude": abs(vin),
        "fundamental": tone(time, data["v(rfout)"], F0, start=start) * abs(vin) / vin,
        "second": abs(tone(time, data["v(rfout)"], F0, harmonic=2, start=start)),
        "sense": abs(tone(time, data["v(xdut.dcol)"], F0, start=start)),
        "idd": window_mean(time, supply, start, time[-1]),
        "bias_ma": 1e3 * window_mean(time, data["i(vprobe)"], start, time[-1]),
        "drift": drift(time, supply, data["v(rfout)"], F0, WINDOW),
    }


def model_runs(runner, parameters, levels, name="model"):
    """The model alone: small-signal gain, and one transient at each input level (dBm)."""
    steps = ""
    for i, level in enumerate(levels):
        steps += f"""alterparam vs = {source_amplitude(level):.9g}
reset
save v(s) v(rfout) i(vdd)
tran 4p {MODEL_NS}n 0 4p
wrdata {name}_{i}.txt v(s) v(rfout) i(vdd)
"""
    body = f""".param vs=0.001
vdd vdd 0 {{vdd}}
ven ensrc 0 1.2
ren ensrc en 1k
vsrc s 0 dc 0 ac 1 sin(0 {{vs}} {F0:g})
rsrc s rfin 50
n1 rfin rfout en vdd 0 pa
{parameters.model_card()}
rload rfout 0 50
.param vdd={os.environ.get('SIGNOFF_VDD', '2.0')}
{CONTROL}ac lin 1 {F0:g} {F0:g}
let gre = real(2*v(rfout))
let gim = imag(2*v(rfout))
echo "model_small_signal $&gre $&gim"
{steps}.endc
"""
    log = runner.run(name, body, kit=False)
    small = fit.records(log, "model_small_signal", ["re", "im"])
    rows = []
    for i, level in enumerate(levels):
        data = table(runner.place(name) / f"{name}_{i}.txt", ["v(s)", "v(rfout)", "i(vdd)"])
        time = data["time"]
        start = time[-1] - WINDOW
        vin = tone(time, data["v(s)"], F0, start=start)
        vout = tone(time, data["v(rfout)"], F0, start=start)
        rows.append({
            "pin": available_power_dbm(vin),
            "pout": power_dbm(vout),
            "phase": float(np.angle(vout / vin)),
            "idd": window_mean(time, -data["i(vdd)"], start, time[-1]),
            "drift": drift(time, -data["i(vdd)"], data["v(rfout)"], F0, WINDOW),
        })
    return complex(small["re"][0], small["im"][0]), rows


def fit_corner(runner):
    """Block runs of this corner and the fit; returns the parameters and the chain's figures."""
    folder = runner.folder

    # small signal of the chain as designed, then the block runs of the corner
    small_gain, idle_ma = small_signal(runner)
    gain_ss_db = 20 * math.log10(abs(small_gain))
    pc_dbm = TARGET_DBM - gain_ss_db
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        pc_job = pool.submit(adaptive, runner, pc_dbm)
        stair_job = pool.submit(detector_record, runner, False)
        wake_job = pool.submit(wake, runner, pc_dbm)
        step_job = pool.submit(detector_record, runner, True)
        sweep_job = pool.submit(bias_sweep, runner)

        pc_run = pc_job.result()
        time = pc_run["time"]
        start = time[-1] - WINDOW
        node_a_pc = window_mean(time, pc_run["v(nodea)"], start, time[-1])
        fixed_jobs = [pool.submit(fixed, runner, pc_dbm, node_a_pc, offset) for offset in FIXED_OFFSETS_DB]

        sweep = sweep_job.result()
        sense_levels, law_bias, tau = detector(step_job.result(), stair_job.result())
        tau_wake, wake_drift = wake_job.result()
        rows = [job.result() for job in fixed_jobs]
    finally:
        pool.shutdown(cancel_futures=True)

    # the chain at Pc
    vin = tone(time, pc_run["v(s)"], F0, start=start)
    vout = tone(time, pc_run["v(rfout)"], F0, start=start)
    gain_pc_db = power_dbm(vout) - available_power_dbm(vin)
    transistor_compression = gain_ss_db - gain_pc_db
    bias_pc_ma = 1e3 * window_mean(time, pc_run["i(vprobe)"], start, time[-1])
    drifts = [drift(time, -pc_run["i(vdd)"], pc_run["v(rfout)"], F0, WINDOW)]
    drifts += [row["drift"] for row in rows]
    drifts.append(wake_drift)

    # fit
    # below half the idle the gain falls steeply toward cut-off, which a cubic in ln(I) cannot
    # follow without missing the idle and Pc, where the model is used
    used = sweep["bias_ma"] >= GAIN_LAW_FROM_IDLE * idle_ma
    bias_points = sweep["bias_ma"][used]
    gain_coefficients, (theta1, theta2), gain_miss = fit.gain_law(
        bias_points, (sweep["re"] + 1j * sweep["im"])[used])
    g_pc = 10 ** (fit.gain_db(gain_coefficients, bias_pc_ma) / 20)
    u_pc = math.log(bias_pc_ma)
    theta_pc = theta1 * u_pc + theta2 * u_pc**2
    amplitude = np.array([row["amplitude"] for row in rows])
    a2, a3, a4, a5, p2, p4 = fit.polynomial(amplitude, [row["fundamental"] for row in rows],
                                            [row["second"] for row in rows], g_pc, theta_pc, FIXED_WEIGHTS)
    (s1, s_sat, s_smooth), sense_miss = fit.sense_law(amplitude, [row["sense"] for row in rows])
    # the block run gives the rise of the law, the chain's own operating point its idle
    law, sense_max, law_miss = fit.detector_law(sense_levels, law_bias - law_bias[0] + idle_ma)
    # the block run's sense source is not the driver, and its rise reads 5 to 12% high, so the
    # rise is scaled to the chain's own bias at Pc
    pc_row = rows[FIXED_OFFSETS_DB.index(0)]
    sense_pc = min(float(fit.rapp(pc_row["amplitude"], s1, s_sat, s_smooth)), sense_max)
    law, law_scale = fit.anchor_law(law, sense_pc, bias_pc_ma)
    d0, d1, d2 = fit.supply_law(sweep["bias_ma"], sweep["idd"], amplitude,
                                [row["idd"] for row in rows], bias_pc_ma)
    parameters = fit.ModelParameters(
        *gain_coefficients, theta1, theta2, bias_points.min(), bias_points.max(), a2, a3, a4, a5, p2, p4,
        s1, s_sat, s_smooth, *law, sense_max, tau, tau_wake, d0, d1, d2)
    (folder / "model_parameters.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER"), "pc_dbm": pc_dbm, "bias_pc_ma": bias_pc_ma,
         "parameters": parameters.__dict__}, indent=1) + "\n")

    chain = {"pc_dbm": pc_dbm, "gain_ss_db": gain_ss_db, "compression_db": transistor_compression,
             "bias_pc_ma": bias_pc_ma, "drifts": drifts,
             "misses": {"gain_law_miss_db": gain_miss, "sense_law_miss_pct": 100 * sense_miss,
                        "detector_law_miss_pct": 100 * law_miss, "law_scale": law_scale}}
    return parameters, chain


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    runner = Runner(folder)
    parameters, chain = fit_corner(runner)
    pc_dbm, transistor_compression = chain["pc_dbm"], chain["compression_db"]
    bias_pc_ma, drifts = chain["bias_pc_ma"], chain["drifts"]

    # model against transistors
    levels = np.arange(SWEEP_FROM_DBM, pc_dbm + SWEEP_PAST_PC_DB + 0.01, 1.0)
    levels = np.sort(np.append(levels, [pc_dbm, pc_dbm - 10]))
    model_small, model_rows = model_runs(runner, parameters, levels)
    drifts += [row["drift"] for row in model_rows]
    model_ss_db = 20 * math.log10(abs(model_small))
    at_pc = int(np.argmin(np.abs(levels - pc_dbm)))
    model_compression = model_ss_db - (model_rows[at_pc]["pout"] - model_rows[at_pc]["pin"])
    pin = np.array([row["pin"] for row in model_rows])
    pout = np.array([row["pout"] for row in model_rows])
    idd_pc = model_rows[at_pc]["idd"]
    backoff = int(np.argmin(np.abs(levels - (pc_dbm - 10))))

    figure("compression_error_db", abs(model_compression - transistor_compression))
    figure("compression_db", model_compression)
    figure("transistor_compression_db", transistor_compression)
    figure("tau_ns", parameters.tau_ave * 1e9)
    figure("wake_tau_ns", parameters.tau_wake * 1e9)
    figure("gain_db", model_ss_db)
    figure("idd_pc_ma", idd_pc * 1e3)
    figure("backoff_current_pct", 100 * model_rows[backoff]["idd"] / idd_pc)
    figure("bias_pc_ma", bias_pc_ma)
    figure("drift_idd_pct", max(abs(d[0]) for d in drifts))
    figure("drift_pout_db", max(abs(d[1]) for d in drifts))
    for name, value in chain["misses"].items():
        figure(name, value)

    # a model that never compresses by 1 dB in the sweep has no AM-PM to P1dB; the rows on the
    # other figures still stand, and model_ampm reads as not measured
    try:
        input_p1db, output_p1db = one_db_point(pin, pout, model_ss_db)
    except MeasurementError as error:
        print(f"model: no AM-PM figure: {error}", file=sys.stderr)
        return
    upto = pin <= input_p1db
    figure("ampm_deg", am_pm_deg([row["phase"] for row, keep in zip(model_rows, upto) if keep]))
    figure("op1db_dbm", output_p1db)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
