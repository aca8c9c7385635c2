# Envelope response

The adaptive bias follows the envelope of the input, so a change of input level reaches the output
in two parts. The stages respond at once at the bias they hold, and the rest follows as node A, the
driver's adaptive branch and the temperature of the output devices settle at the new level. The
model bench (bench model of the sign-off configuration) measures this on the transistors at every
corner with an envelope-step record, fits the time constants of the model's bias state from it,
and runs the model on the same record.

## Envelope-step record

The chain is driven through 50 Ω by a 5.8 GHz carrier whose available power steps by 3 dB around
Pc. Each change takes 0.1 ns, and the record lasts 220 ns. It runs in the bench's thread pool
beside the other block runs, on the same blocks as every chain row (out_pair, bias_gen and pd_sw
extracted).

| Segment | Input | Held | Step name |
|---|---|---|---|
| start, from the operating point without RF | Pc | 40 ns | |
| 1 | Pc − 3 dB | 55 ns | down1 |
| 2 | Pc | 50 ns | up1 |
| 3 | Pc + 3 dB | 35 ns | up2 |
| 4 | Pc | 40 ns | down2 |

The step to Pc − 3 dB ends at the lowest bias and settles slowest, so it is held longest. The output
envelope is taken from back-to-back one-period DFTs. The settling time of a step runs from the step
to the last time the envelope leaves a band of ±0.1 dB around its mean over the last 5 ns of the
step. The drift of a step is the change of the output tone and of the mean supply current between
the last two 5 ns windows. The four steps' drifts count in the rows model_settled_output and
model_settled_current. The start rises from the idle bias and only sets up the first step, so its
drift is printed (envelope_drift_start_db, envelope_drift_start_pct) and not held to a row.

| Figure | Meaning |
|---|---|
| envelope_settle_ns | largest settling time of the four steps, transistors |
| envelope_settle_STEP_ns | settling time of one step, transistors |
| envelope_drift_STEP_db | output drift of one step, transistors |
| envelope_drift_idd_pct | largest supply-current drift of the four steps, transistors |
| bias_tau_ns, bias_tau_slow_ns, slow_share | poles of the model's bias state and the share of the second |
| envelope_tail_db | the second pole's share of the output change after the first nanosecond of a step, largest over the steps |
| bias_fit_miss_pct | largest miss of the pole fit against the largest step of the reference current |
| model_envelope_settle_ns, model_envelope_settle_STEP_ns | the same settling times on the model |
| envelope_error_db | largest output difference of model and transistors from 1 ns after each step to its end |
| envelope_shape_error_db | the same with each envelope taken against its own mean over the last 5 ns of the step, which leaves the transient alone |

## Results

Figures from `make model && signoff sim signoff/tahbias.toml model --corner CORNER --samples 0`
with out_pair, bias_gen and pd_sw extracted. Every run of this note used the design files of commit
3232ad5. Settling and drift are of the transistors.

| Corner | down1 (ns) | up1 (ns) | up2 (ns) | down2 (ns) | Largest (ns) | Largest step drift (dB) | Largest step current drift (%) |
|---|---|---|---|---|---|---|---|
| tt | 33.6 | 25.4 | 11.4 | 17.4 | 33.6 | 0.016 | 0.41 |
| slow_cold | 37.4 | 32.9 | 15.5 | 22.5 | 37.4 | 0.025 | 0.49 |
| fast_cold | 24.9 | 26.8 | 18.1 | 26.6 | 26.8 | 0.038 | 0.82 |

The largest settling time exceeds 20 ns, the limit of the row envelope_settle_ns, at all three corners.
The circuit was left as it is, and the cause is given in the next section. slow_hot and fast_hot
were not run. The start drifted 0.050 dB and 1.15% at tt, 0.119 dB and 2.0% at
slow_cold and 0.041 dB and 0.84% at fast_cold.

## Slow tail

The slow part comes from the driver branch of the PMOS mirror (xm5 in bias_gen). The detector
current sets the driver's bias through xm5, the driver's bias sets its collector swing, and that
swing is the detector's input. This positive loop stretches the bias response beyond node A's own
3 ns (the bias_gen step, tau_ns) into a tail of 14 ns at tt and fast_cold, and into a rise of 10 ns
with a slower remainder at slow_cold (next sections). It is the loop that the note on settling at
slow_cold (doc/notes/settling.md) found in the Pc record. The output devices' temperature follows
the bias through the kit's thermal pole of about 5 ns (rth·cth of the npn13G2 card for one emitter)
and adds to the tail.

Two copies of the tt deck were also run outside the bench, on the first form of the record
(Pc − 3 dB for 40 ns, then Pc, Pc + 3 dB, Pc and Pc − 3 dB for 45 ns each). One saved the inner nodes. Ten and 20 ns after
the step from Pc − 3 dB to Pc, the output still lacked 12% and 5% of its 3.48 dB change, node A 24%
and 11%, the driver's bias 52% and 26%, and the temperature of an output top device 66% and 32%. In
the other copy the gate of xm5 was held 0.663 V below vddb, its level at Pc, which opens the loop:

| Case (tt, first form of the record) | Settling of the four steps (ns) | Second pole of the reference current |
|---|---|---|
| as drawn | 25.3, 13.3, 19.6, 31.6 | 16.1 ns, share 0.46 |
| xm5 gate held | 9.6, 5.0, 9.5, 18.3 | 9.2 ns, share 0.31 |

Even with the loop open, the step to Pc − 3 dB takes 18 ns, because node A and the output devices'
temperature still have to follow. The branch exists for the gain flatness (doc/notes/gain_expansion.md),
so a change to it is a decision on the driver together with that row.

## Time constants of the model

The model's bias state is the output-pair reference current, so its poles are fitted to the chain's
reference current over the four steps. One shape, (1 − slow_share)·e^(−t/tau_ave) + slow_share·e^(−t/tau_slow),
serves every step, each with its own start and size, from 1 ns after the step. The second pole is
kept where its share of the output's change after the first nanosecond exceeds 0.1 dB and it cuts
the rms miss of a one-pole fit by a fifth or more. Otherwise one pole is fitted. Neither pole may
exceed the shortest step (35 ns). The 63% time of the node A step in the bias_gen block run is
still printed as tau_ns.

| Corner | tau_ns (node A) | bias_tau_ns | bias_tau_slow_ns | slow_share | Tail (dB) | Fit miss (%) |
|---|---|---|---|---|---|---|
| tt | 3.12 | 2.11 | 13.8 | 0.45 | 0.90 | 5.7 |
| slow_cold | 2.90 | 11.7 | 11.7 | 0 | 0.35 | 10.9 |
| fast_cold | 3.03 | 1.46 | 13.7 | 0.32 | 0.79 | 5.7 |

At slow_cold the reference current has no fast part. It rises with about 12 ns after a short delay,
which neither form follows (10.9% miss), and a second pole at 10.3 and 34.9 ns with a share of 0.17
lowers the rms miss by only 1%, so one pole of 11.7 ns is kept.

## Model against the transistors

| Corner | Model settling, largest (ns) | Model settling down1, up1, up2, down2 (ns) | envelope_error_db | envelope_shape_error_db |
|---|---|---|---|---|
| tt | 19.9 | 19.9, 10.3, 5.1, 8.3 | 1.44 | 1.42 |
| slow_cold | 24.2 | 24.2, 17.8, 13.0, 14.7 | 1.63 | 1.42 |
| fast_cold | 20.3 | 20.3, 8.2, 4.5, 10.8 | 1.86 | 1.84 |

The model settles faster than the transistors (19.9 to 24.2 ns), and the two envelopes differ by up
to 1.4 to 1.9 dB in the nanoseconds after a step. Nearly all of the difference is transient, since
the shape error is as large. The fast response is wrong. At tt the output of the transistors rises 3.36 dB from Pc − 3 dB to Pc,
1.30 dB of it within 0.5 ns and the rest as the bias rises, while the model's output rises
2.65 dB, 1.96 dB of it within 0.5 ns. Its odd terms are fitted at the bias of Pc with the driver
branch and the temperatures settled, so at a lower bias the model compresses less than the
transistors do at that instant, and its settled gain away from Pc differs too. The time constants
cannot make up for that. A gain fitted over drive and bias (the open item model_grid) is the fix.

## Two tones at tt

`RECORDS_PARTS=intermod signoff sim benches/records.toml records --corner tt --samples 0` fits the
model at tt as the model bench does, then runs the two-tone record of `make records` on the model
and on the transistors (extracted blocks) and nothing else. Each tone is 3 dB below the stated
level, the record settles for 60 ns and is read over two beats, and the mean supply current of the
last beat differs from the one before by 0.17% or less. The products are given against the smaller
tone.

| Level, spacing | Tones, model (dBm) | Tones, transistors (dBm) | Lower, model / transistors (dBc) | Upper, model / transistors (dBc) |
|---|---|---|---|---|
| Pc − 10 dB, 10 MHz | −8.51 / −8.46 | −9.15 / −9.10 | −31.1 / −31.3 | −31.6 / −36.9 |
| Pc, 10 MHz | 1.38 / 1.44 | 1.11 / 0.99 | −22.6 / −28.8 | −21.8 / −20.3 |
| Pc, 20 MHz | 1.36 / 1.40 | 0.96 / 0.82 | −21.6 / −26.3 | −20.8 / −19.5 |
| Pc, 40 MHz | 1.33 / 1.34 | 0.83 / 0.65 | −20.8 / −21.7 | −19.9 / −17.5 |

At Pc the transistors' upper product lies 8.5, 6.8 and 4.2 dB above the lower one at 10, 20 and
40 MHz, and the lower tone is 0.12 to 0.18 dB stronger than the upper. The model, with its time
constants fitted from the envelope steps, gives 0.8 to 0.9 dB between the products, with the upper
one higher too, and tones within 0.06 dB of each other. The model's IM3 at Pc (−21.8 dBc at 10 MHz)
is 1.5 dB under the transistors' (−20.3 dBc). The model therefore does not give the asymmetry. Each
product is the sum of the stages' own third-order product and of the product that the bias makes as
it follows the beat with a lag. The lag turns the second one in opposite directions for the lower
and upper product, so one product partly cancels and the other adds. The two terms are large and
nearly opposed in the transistors, and both are too small in the model because its odd terms are
fixed at the bias of Pc, as in the envelope steps. At Pc − 10 dB the transistors' lower product is
the larger one, by 5.6 dB, which the model does not show either.
