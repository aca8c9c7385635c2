# CI time

## Failure

`.ci/run` on a clean clone with an empty HOME took 50 minutes on 8 cores (3008 s for the tests,
layouts and sign-off, 2640 s of it for the rows of the chain), against the 30 minutes that the
specification's Check section aims at.

## Cause

signoff gives each run one core and queues the runs in the order of the rows, so the five runs of
the model bench, which model_compression needs first, start only once the mismatch samples of
sparam and compress are queued, about 10 minutes into the chain's configuration. The model bench
then ran its eleven chain runs one after another: 6 min 44 s at tt on an idle machine
(`signoff sim signoff/tahbias.toml model --corner tt --samples 0`), longer at the slow corners, so
its last runs ended long after every other bench.

The other benches are not the limit. The ngspice processes of one `signoff run
signoff/tahbias.toml` were sampled every 20 s in a run in which the model bench stopped at once
(scipy was not yet installed on the machine). The rest of the benches took 117 core-minutes
(compress 62, sparam 14, burst 14, burst_low 13, overdrive 12, pdown 2) and 1007 s of wall time.
Eight copies of one compress record run at once took 41 to 44 s each, no longer than one of them
beside five other runs, so the cores do not slow each other down noticeably.

Two changes of the simulator setting were tried on one compress record at Pc, tt, and not kept.
A 6 or 8 ps largest step made the run slower (45 to 47 s against 42 s), because the step control
already takes steps of about 4 ps (14091 points in 60 ns with 8 ps allowed), and moved the output
by 0.015 dB and 0.4°. A relative tolerance of 1e-3 saved 9% and moved the output by 0.006 dB.
Choosing KLU or Sparse by option gained nothing (44 s).

## Fix

The runs of the model bench are independent, except that the six fixed-bias levels need node A
of the Pc record. Each run now has its own deck and its own folder, and the bench runs four at a
time: a short small-signal deck that gives Pc, then the Pc record, the detector staircase, the
wake, the detector step and the bias sweep, and each fixed level as soon as the Pc record has
ended. Its longest chain is the Pc record followed by one fixed level. At tt on an idle machine
the bench took 2 min 25 s of wall time and 7 min 9 s of CPU, against 6 min 44 s and 6 min 41 s
before, with the same fit and rows (compression error 0.02714 dB, tau 3.124 ns, model gain
17.96 dB). Its settling drifts changed in the fourth digit (0.3004 to 0.3003% and 0.02343 to
0.02328 dB). No record was shortened, and no row, level or sample was dropped.

While the model bench runs, up to twenty ngspice processes share the 8 cores. The CPU time is the
same, and cores that the end of the run would leave idle are used. The three drawn blocks'
configurations run beside the chain's in `.ci/run`, and their output is printed after it.

`.ci/run` on a clean clone with an empty HOME then took 1541 s (25.7 minutes) on commit 5a21e15,
with 1332 s for the rows of the chain and 189 s for its two faults, and 1415 s (23.6 minutes) on
commit 990bcad, with 1230 s and 168 s. The fault runs are given two cores each, and the
input-inductor fault reruns sparam at five corners, so they take about 3 minutes with at most four
cores busy. Both runs gave the verdicts of the run before: tahbias SIGNOFF OPEN with gain_flatness the
only failing row, both circuit faults caught, and SIGNOFF PASS for out_pair, bias_gen and pd_sw.
The worst-corner and mismatch figures of the README's results table were compared with the run of
commit 5a21e15 and agree to the digits printed there. In the run of commit 990bcad the worst
figures of gain, compression, vce_max, backoff_current, rollett_k, delta, wake, wake_low_level,
burst_vce_max, overdrive_vce_max, model_compression and gain_flatness were compared and agree.
