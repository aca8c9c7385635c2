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
from tahbias.envelope import (decibels, largest_difference, one_pole, staircase, step_settle,  # noqa: E402
                              tail_poles)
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
MODEL_NS = 80
SWEEP_FROM_DBM = -20.0
WAKE_EDGE_NS = 5
WAKE_NS = 80
# a step through two equal poles stays within 0.5 dB of its end after 4.61 time constants
TWO_POLE_SETTLE = 4.61
SWEEP_PAST_PC_DB = 9.0
# envelope steps of 3 dB around Pc, each held until its last two windows agree; the step down to
# Pc - 3 dB ends at the lowest bias and settles slowest, so it is held longest
ENVELOPE_OFFSETS_DB = [0, -3, 0, 3, 0]
ENVELOPE_FIRST_NS = 40
ENVELOPE_HOLDS_NS = [55, 50, 35, 40]
ENVELOPE_RAMP_NS = 0.1
ENVELOPE_SKIP_NS = 1.0
# settling band of each step, and the tail past which the bias state gets a second pole
ENVELOPE_TOLERANCE_DB = 0.1
# four runs at a time bring the bench's wall time down to its longest run, the envelope steps
WORKERS = int(os.environ.get("MODEL_WORKERS", "4"))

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


SINE = f"vsrc s 0 dc 0 ac 1 sin(0 {{vs}} {F0:g})\n"


def chain_source(extra, enable="{vdd_logic}", nodeset=CHAIN_NODESET, source=SINE):
    return f""".param vs=0.001
vdd vdd 0 {{vdd}}
vlogic vlogic 0 {{vdd_logic}}
ven ensrc 0 {enable}
ren ensrc en 1k
{source}rsrc s rfin 50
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


def model_deck(parameters, analysis, source=SINE):
    return f""".param vs=0.001
vdd vdd 0 {{vdd}}
ven ensrc 0 1.2
ren ensrc en 1k
{source}rsrc s rfin 50
n1 rfin rfout en vdd 0 pa
{parameters.model_card()}
rload rfout 0 50
.param vdd={os.environ.get('SIGNOFF_VDD', '2.0')}
{CONTROL}{analysis}.endc
"""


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
    analysis = f"""ac lin 1 {F0:g} {F0:g}
let gre = real(2*v(rfout))
let gim = imag(2*v(rfout))
echo "model_small_signal $&gre $&gim"
{steps}"""
    log = runner.run(name, model_deck(parameters, analysis), kit=False)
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


def envelope_source(pc_dbm):
    """Source of the envelope steps: a carrier whose amplitude follows a staircase of levels."""
    amplitudes = [source_amplitude(pc_dbm + offset) for offset in ENVELOPE_OFFSETS_DB]
    holds = [1e-9 * hold for hold in ENVELOPE_HOLDS_NS]
    points, steps, end = staircase(amplitudes, ENVELOPE_FIRST_NS * 1e-9, holds, ENVELOPE_RAMP_NS * 1e-9)
    pwl = " ".join(f"{1e9 * time:.6g}n {value:.9g}" for time, value in points)
    source = f"vam am 0 pwl({pwl})\nbsrc s 0 v = v(am) * sin({2 * math.pi * F0:.9g} * time)\n"
    return source, steps, end


def envelope_names():
    names, counts = [], {"up": 0, "down": 0}
    for before, after in zip(ENVELOPE_OFFSETS_DB, ENVELOPE_OFFSETS_DB[1:]):
        way = "up" if after > before else "down"
        counts[way] += 1
        names.append(f"{way}{counts[way]}")
    return names


def envelope_record(runner, pc_dbm, parameters=None):
    """The envelope steps on the chain, with its reference current, or on the model when parameters
    are given."""
    source, steps, end = envelope_source(pc_dbm)
    if parameters is None:
        name, columns = "envelope", ["v(s)", "v(rfout)", "i(vdd)", "i(vprobe)"]
    else:
        name, columns = "model_envelope", ["v(s)", "v(rfout)", "i(vdd)"]
    vectors = " ".join(columns)
    analysis = f"""save {vectors}
tran 4p {1e9 * end:.6g}n 0 4p
wrdata {name}.txt {vectors}
"""
    if parameters is None:
        runner.run(name, chain_source("", source=source) + CONTROL + analysis + ".endc\n")
    else:
        runner.run(name, model_deck(parameters, analysis, source), kit=False)
    data = distinct_times(table(runner.place(name) / f"{name}.txt", columns))
    return envelope_steps(data, steps, end)


def envelope_steps(data, steps, end):
    """Settling, drift and output in dB of each step of an envelope record, and the reference
    current in mA where the record has it."""
    time, output, current = data["time"], data["v(rfout)"], -data["i(vdd)"]
    centres, amplitude = envelope(time, output, F0)
    # windows that reach into the next ramp are left out
    bounds = [*steps, end]
    ends = [bound - 0.5 / F0 for bound in bounds[1:]]
    result = {"centres": centres, "amplitude": amplitude, "steps": steps, "ends": ends,
              "settle": [], "times": [], "levels": [], "bias_times": [], "bias": []}
    if "i(vprobe)" in data:
        bias_centres, bias = fit.period_mean(time, 1e3 * data["i(vprobe)"], F0)
        stride = max(1, round(0.25 / F0 / (bias_centres[1] - bias_centres[0])))
        bias_centres, bias = bias_centres[::stride], bias[::stride]
    for start, stop in zip(steps, ends):
        result["settle"].append(step_settle(centres, amplitude, start, stop, ENVELOPE_TOLERANCE_DB, WINDOW))
        inside = (centres >= start) & (centres <= stop)
        result["times"].append(centres[inside] - start)
        result["levels"].append(decibels(amplitude[inside]))
        if "i(vprobe)" in data:
            inside = (bias_centres >= start) & (bias_centres <= stop)
            result["bias_times"].append(bias_centres[inside] - start)
            result["bias"].append(bias[inside])
    result["drift"] = []
    for stop in bounds:
        keep = time <= stop
        result["drift"].append(drift(time[keep], current[keep], output[keep], F0, WINDOW))
    return result


def envelope_poles(steps):
    """Poles of the bias state, fitted to the chain's reference current over the envelope steps.

    The second pole is kept where its share of the output's change after the first nanosecond of a
    step, the tail, exceeds the tolerance and it cuts the rms miss of one pole by a fifth or more;
    else one pole is fitted. Returns the poles, the share of the second, the tail in dB and the
    largest miss of the fit against the largest step of the current.
    """
    skip = ENVELOPE_SKIP_NS * 1e-9
    tau1, tau2, share, rows, miss, rms = tail_poles(steps["bias_times"], steps["bias"], skip)
    tail = 0.0
    for times, levels in zip(steps["times"], steps["levels"]):
        final = float(np.mean(levels[times >= times[-1] - WINDOW]))
        tail = max(tail, abs(share * (float(np.interp(skip, times, levels)) - final)))
    tau, one_rows, one_miss, one_rms = one_pole(steps["bias_times"], steps["bias"], skip)
    if tail <= ENVELOPE_TOLERANCE_DB or rms > 0.8 * one_rms:
        tau1, tau2, share, rows, miss = tau, tau, 0.0, one_rows, one_miss
    largest = max(abs(size) for _, size in rows)
    return tau1, tau2, share, tail, miss / largest


def fit_corner(runner):
    """Block runs of this corner and the fit; returns the parameters and the chain's figures."""
    folder = runner.folder

    # small signal of the chain as designed, then the block runs of the corner
    small_gain, idle_ma = small_signal(runner)
    gain_ss_db = 20 * math.log10(abs(small_gain))
    pc_dbm = TARGET_DBM - gain_ss_db
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        envelope_job = pool.submit(envelope_record, runner, pc_dbm)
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
        steps = envelope_job.result()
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
    # the first level starts from the idle bias and is only the ground of the first step, so its
    # drift is printed but left out of the settling rows
    drifts += steps["drift"][1:]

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
    tau1, tau2, share, tail, tail_miss = envelope_poles(steps)
    parameters = fit.ModelParameters(
        *gain_coefficients, theta1, theta2, bias_points.min(), bias_points.max(), a2, a3, a4, a5, p2, p4,
        s1, s_sat, s_smooth, *law, sense_max, tau1, tau2, share, tau_wake, d0, d1, d2)
    (folder / "model_parameters.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER"), "pc_dbm": pc_dbm, "bias_pc_ma": bias_pc_ma,
         "parameters": parameters.__dict__}, indent=1) + "\n")

    chain = {"pc_dbm": pc_dbm, "gain_ss_db": gain_ss_db, "compression_db": transistor_compression,
             "bias_pc_ma": bias_pc_ma, "drifts": drifts, "envelope": steps, "node_a_tau": tau,
             "envelope_tail_db": tail, "bias_fit_miss_pct": 100 * tail_miss,
             "misses": {"gain_law_miss_db": gain_miss, "sense_law_miss_pct": 100 * sense_miss,
                        "detector_law_miss_pct": 100 * law_miss, "law_scale": law_scale}}
    return parameters, chain


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    runner = Runner(folder)
    parameters, chain = fit_corner(runner)
    pc_dbm, transistor_compression = chain["pc_dbm"], chain["compression_db"]
    bias_pc_ma, drifts = chain["bias_pc_ma"], chain["drifts"]

    # model against transistors, along the sweep and on the envelope steps
    levels = np.arange(SWEEP_FROM_DBM, pc_dbm + SWEEP_PAST_PC_DB + 0.01, 1.0)
    levels = np.sort(np.append(levels, [pc_dbm, pc_dbm - 10]))
    with ThreadPoolExecutor(max_workers=2) as pool:
        sweep_job = pool.submit(model_runs, runner, parameters, levels)
        steps_job = pool.submit(envelope_record, runner, pc_dbm, parameters)
        model_small, model_rows = sweep_job.result()
        model_steps = steps_job.result()
    drifts += [row["drift"] for row in model_rows]
    drifts += model_steps["drift"][1:]
    steps = chain["envelope"]
    spans = [(start + ENVELOPE_SKIP_NS * 1e-9, stop) for start, stop in zip(steps["steps"], steps["ends"])]
    envelope_error = largest_difference(steps["centres"], steps["amplitude"], model_steps["centres"],
                                        model_steps["amplitude"], spans)
    envelope_shape_error = largest_difference(steps["centres"], steps["amplitude"], model_steps["centres"],
                                              model_steps["amplitude"], spans, settled=WINDOW)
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
    figure("tau_ns", chain["node_a_tau"] * 1e9)
    figure("bias_tau_ns", parameters.tau_ave * 1e9)
    figure("bias_tau_slow_ns", parameters.tau_slow * 1e9)
    figure("slow_share", parameters.slow_share)
    figure("wake_tau_ns", parameters.tau_wake * 1e9)
    figure("envelope_settle_ns", 1e9 * max(steps["settle"]))
    figure("model_envelope_settle_ns", 1e9 * max(model_steps["settle"]))
    figure("envelope_error_db", envelope_error)
    figure("envelope_shape_error_db", envelope_shape_error)
    figure("envelope_tail_db", chain["envelope_tail_db"])
    figure("bias_fit_miss_pct", chain["bias_fit_miss_pct"])
    for name, settle, model_settle in zip(envelope_names(), steps["settle"], model_steps["settle"]):
        figure(f"envelope_settle_{name}_ns", 1e9 * settle)
        figure(f"model_envelope_settle_{name}_ns", 1e9 * model_settle)
    for name, (_, output) in zip(["start"] + envelope_names(), steps["drift"]):
        figure(f"envelope_drift_{name}_db", output)
    figure("envelope_drift_start_pct", steps["drift"][0][0])
    figure("envelope_drift_idd_pct", max(abs(current) for current, _ in steps["drift"][1:]))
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
