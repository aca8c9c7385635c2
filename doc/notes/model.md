# Model fit

The model bench (benches/model.py) fits model/tahbias_pa.va at each corner from runs of that
corner and compares the model with the transistor chain at Pc. The first cuts of the bench failed
in five ways. Figures are from `signoff sim signoff/tahbias.toml model --corner CORNER --samples 0`
on the extracted blocks, or from the same run folders refitted by hand where stated.

## Reference forced by a current source

Failure. With the output-pair reference fed by an ideal current source and bias_gen's output
parted from it, the chain read 17.09 dB at 0.2 mA against 16.79 dB for the chain as designed at
the same idle (tt). At 5.8 GHz the reference normally sees R_ave and C_ave to ground, about 50 Ω,
which loads the output-pair base through its 500 Ω ballast. The model's compression at Pc missed
the transistors by 0.27 dB, most of it this offset.

Fix. The bench holds node A with a voltage source and reads the reference current through a
zero-volt probe. The reference then sees the same RF load as in use. The small-signal gain of the
model came to 16.79 dB and the compression error to 0.17 dB at tt.

## Gain law past saturation

Failure. At slow_hot the bias sweep went to 1.5 V on node A, 2.3 mA of reference, where the output
pair saturates from 1.9 V and the gain falls from 17.0 to 15.3 dB. A cubic in ln(I) then missed a
point by 0.55 dB and the fit stopped.

Fix. The sweep ends at 1.4 V on node A (2.0 mA at slow_hot, 2.5 mA at tt), above the bias of
Pc + 6 dB at every corner.

## Driver collector swing

Failure. s_sat·tanh(s1·A/s_sat) missed the driver collector amplitude by 5.3% at slow_hot, where it
clips hard at 0.46 V.

Fix. A Rapp curve, s1·A/(1 + (s1·A/s_sat)^(2p))^(1/(2p)), with the smoothness p fitted too.

## Detector law

Failure. A quartic fitted by absolute error turned below the idle current at small sense swing
and missed by 6.3%, because the law is flat up to 0.15 V and then steep.

Fix. The fit weighs each point by its inverse current (4.7% worst at tt). The bias_gen block run
holds its sense input at 1.2 V DC, so its idle (0.199 mA at tt) is not exactly the chain's; the
bench takes the rise of the law from the block run and the idle from the chain's operating point.

## Settling of the block runs

Failure. In the first detector run each sense level lasted 12 ns, and the reference current still
rose 6% within the last level. After the fast step (3 to 4 ns) a slower tail remains.

Fix. 20 ns a level and 45 ns for the step run. The bench prints the largest drift over the last two
5 ns windows of every transient it reads (rows model_settled_current and model_settled_output).
The chain runs at fixed node A first lasted 20 ns at eight levels; at slow_cold their supply
current drifted 0.98%, and 1.06% once the levels were cut to six. They were then 25 and 30 ns long
at six levels (Pc − 20, − 10, − 4, 0, + 3 and + 6 dB). With the current-fed driver and its
level-dependent branch the output of the 30 ns runs still moved 0.044 to 0.050 dB over their last
two windows at slow_cold, so they last 40 ns (0.029 dB), and the Pc record of the chain lasts 60 ns
(doc/notes/settling.md).

## Wake of the model

Failure. The first model woke through one fixed 2 ns pole and its averaging pole, 6 ns to within
0.5 dB in the burst records at tt, where the transistors took 28 to 47 ns (doc/records/burst.md of
that run). A 60 ns record of the chain woken at Pc − 10 dB had not settled (3.3% drift of the
supply current over its last two 5 ns windows).

Fix. The bench wakes the chain from power-down at Pc − 10 dB for 110 ns and fits tau_wake so that
two equal poles come within 0.5 dB of the settled output as late as the chain does (4.61 time
constants): 10.4 ns a pole at tt, 48 ns to within 0.5 dB. The two poles give the delay before the
rise that the transistors show. A first cut fitted the 63% time instead; it left the model 70 ns
to within 0.5 dB, and since the same poles also closed the model down, it still drew 3.5 mA 35 ns
into each power-down gap. The poles now fall with tau_sleep (1 ns) once EN is low. Written as a
time constant that multiplies ddt, the enable-dependent pole drove ngspice to femtosecond steps;
as a conductance beside a fixed ddt it runs as fast as before.

## Fifth-order fit at slow_cold

Failure. With the current-fed driver, the chain at fixed node A limits much harder past Pc at
slow_cold than before: its gain falls 20.96, 20.61, 19.48, 17.51, 15.24 and 12.66 dB at Pc − 20,
− 10, − 4, 0, + 3 and + 6 dB. No fifth-order polynomial follows that, and the fit, with every level
weighed alike, missed the chain by 0.36 dB at Pc. The compression of the model at Pc then missed the
transistors' by 0.61 dB (`signoff sim signoff/tahbias.toml model --corner slow_cold --schematic`),
against 0.5 dB. At tt the same fit misses no level by more than 0.03 dB.

Fix. The fit weighs Pc three times and Pc + 6 dB half as much as the other levels, since the model
is judged at Pc. Refitted by hand on the schematic run folder, the miss at Pc fell to 0.17 dB and
the one at Pc + 3 dB grew to 0.55 dB, with tt unchanged, and the same bench gave 0.42 dB. The
model past Pc at slow_cold is therefore coarser than at the other corners. The model of the
specification's Design section is a fifth-order polynomial, so a limiter was not added.

On the extracted blocks (`signoff run signoff/tahbias.toml` in `.ci/run`) the weighted fit still
missed by 0.55 dB at slow_cold, for two more reasons. The cubic gain law was also fitted to the
sweep points far under idle (down to 0.006 mA, where the gain falls to −4.6 dB), and missed the
idle and Pc by up to 0.17 dB. The detector law from the block run, whose sense source is not the
driver, gave 0.94 mA at Pc where the chain carried 0.85 mA. The gain law is now fitted to the
sweep points at or above half the chain's idle (miss 0.012 dB at slow_cold), and the rise of the
detector law is scaled so that it gives the chain's own bias at Pc, as its idle is already taken
from the chain (the bench prints the factor as law_scale, 0.88 to 0.95 over the corners).
Refitted by hand on the extracted run folders, the errors came to 0.02 (tt), 0.24 (slow_cold),
0.24 (slow_hot), 0.02 (fast_cold) and 0.10 dB (fast_hot), and `signoff sim signoff/tahbias.toml
model --corner slow_cold` and `--corner slow_hot` on the extracted blocks gave 0.25 and 0.16 dB.

The weighted fit has a cost that the rows do not see: in the model bench's sweep at tt (the
AM-AM plot of the datasheet, from the run of `.ci/run`) the model's gain turns up again past
about Pc + 6 dB, from 15.3 dB at −7 dBm to 19.1 dB at −5 dBm input, because the fifth-order term
is no longer held by a deep level. The model is valid up to about Pc + 6 dB; the fit on a grid of
drive and bias is later work (signoff/pending, model_grid).

## Time constants from the envelope steps

Failure. The bias state followed the detector law through one pole, the 63% time of the node A
step in the bias_gen block run (3.1 ns at tt). In the chain the bias keeps creeping after that
step, with a time constant of 13 to 14 ns at fast_cold (design review, fourth round, E5), because
the driver branch of the PMOS mirror closes a loop through the driver's bias. A model with the fast
pole alone settles a level change too soon and its bias follows a two-tone beat with too little lag.

Fix. The bias state has two poles. The reference current follows the detector law through tau_ave
with the share 1 − slow_share and through tau_slow with slow_share. All three are fitted to the
chain's reference current over an envelope-step record of 3 dB steps around Pc, which the bench
runs at every corner (doc/notes/envelope.md). The second pole is kept only where it carries more
than 0.1 dB of a step's output and improves the fit. At tt the fit gives 2.1 and 13.8 ns with a
share of 0.45, and at slow_cold, where the whole bias rises with about 12 ns, one pole of 11.7 ns.
The node A step is still run for its points of the detector law, and its 63% time is still printed
as tau_ns.
The model's own records at fixed level last 80 ns, so that its second pole settles.

The fast response remains wrong. At a bias other than Pc's the model compresses less than the
transistors do at that instant, so after a 3 dB step its output differs from theirs by up to 1.4 dB
(tt) to 1.9 dB (fast_cold) for a few nanoseconds. The same cause leaves the model's two-tone products
nearly symmetric where the transistors' differ by 4 to 8.5 dB (doc/notes/envelope.md).
