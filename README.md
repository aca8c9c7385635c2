# tahbias

tahbias is an adaptively biased 5.8 GHz power-amplifier driver in IHP SG13G2 for the transmitter
of a burst-mode sensor radio. It gives +4 dBm at 1 dB compression from a 2.0 V supply. Its bias
follows the input level, so that 10 dB below full power it draws less than half of its full-power
current, and it wakes from power-down within 150 ns. Inductors are lumped models with a Q of 12 at
5.8 GHz and sit outside the drawn core.

```
            +------+   dcol  +-----------+  base  +----------+  col  +-----------+
  RFIN -----| drv  |----+----| match_int |--------| out_pair |-------| match_out |----- RFOUT
            +------+    |    +-----------+        +----------+       +-----------+
                 ^      |                              ^ ref
                 |      |    +----------+  node A      |
                 |      +----| bias_gen |--------------+
                 |           +----------+
                 |  vddb          ^ vddb, pd, pass, clamps
                 |           +----------+
  EN, VDD_LOGIC -+-----------|  pd_sw   |
                             +----------+
```

The driver (drv) is a common-emitter npn13G2 stage with shunt feedback, a series input inductor
and a resistor-set 1:10 mirror bias, fed from the switched rail vddb. It is current-fed: part of
its emitter resistor is bypassed, so it holds its mean current when it rectifies, compresses
gently against the output pair's rise and saturates without folding back. A capacitor from vddb
to its reference makes the bias follow the rail at wake. A DC block with a shunt L-C and a 670 Ω
swamping resistor on the driver side (match_int) feeds a stacked npn13G2 cascode of sixteen
one-emitter devices a level (out_pair), each bottom emitter on its own 200 Ω rppd, biased through
a 1:16 mirror. Its top base comes from a divider with two diodes in its lower leg, so the mid
node splits the supply at every temperature, and a swing clamp takes reference current once the
collector swing passes about 0.6 V peak. A two-section low-pass L-C network (match_out) presents
about 28 Ω to the collector.

The adaptive bias generator (bias_gen) follows the bias law of the thesis Biasing Techniques for
Linear Power Amplifiers (section 4.4, Adaptive Biasing). A degenerated npn13G2 detector senses the
driver collector, an sg13_lv PMOS mirror of ratio 4 feeds node A (9.6 pF of cap_cmim and 50 Ω of
rppd), and the 1:16 HBT mirror sets the output bias, so the idle current is n·m·(Vb − Vbe)/Re. Vb
comes from six diodes at about three times the current density of the twelve devices of the law
section. A threshold section of six devices, biased 0.15 V under Vb, idles at cut-off and adds
current only near full power, so the current at Pc rises about four times while the back-off
current stays close to idle. A further branch of the PMOS mirror, one eighth of its diode, adds to
the driver's bias with level (section 4.4.2 of the thesis). An sg13_hv cascode holds the detector
Vce, an sg13_hv PMOS in series with the mirror output is off in power-down, and a start-up
follower charges node A when it starts from 0 V.

pd_sw switches the bias rail vddb from VDD through a level shifter that rests in power-down
whenever EN is low or open or VDD_LOGIC is absent. Its switches cut the detector, open node A from
the HBT mirror, clamp the reference and precharge node A from VDD_LOGIC while VDD is present. At
wake they hold the reference off until the rail is up and start the detector a few nanoseconds
later, so that no HBT conducts above 1.5 V on the way. doc/design_review.rst keeps the review of
the plan and of the design, with the test or run that covers each finding.

## Ports

| Port | Type | Range | Function |
|---|---|---|---|
| RFIN | input | 50 Ω | RF input, AC-coupled, rated to 0 dBm available |
| RFOUT | output | 50 Ω | RF output, AC-coupled |
| EN | input | 0 to VDD_LOGIC | high wakes the driver; open means power-down |
| VDD | supply | 1.9 to 2.1 V | every RF and bias current |
| VDD_LOGIC | supply | 1.08 to 1.32 V | enable input and switch gates, leakage only in power-down |
| VSS | ground | | |
| VBADJ | test | | tap of the threshold section, left open in use |

## Results

[doc/datasheet.md](doc/datasheet.md) is the reference for every figure: each row of the specification and each own
row at the five corners and in ten mismatch samples, schematic and extracted side by side, the
main curves, the model's parameters and how to use the enable. The headline figures below come
from one run, `signoff run signoff/tahbias.toml` in `.ci/run` on a clean clone of commit 452e887,
with out_pair, bias_gen and pd_sw simulated from their extracted layouts. The clean-clone runs after the
model bench was made parallel agree with it where they were compared (doc/notes/ci_time.md). "Worst" is the worst of the five
corners.

| Figure | From | Limit | tt | Worst | Mismatch at tt |
|---|---|---|---|---|---|
| Output 1 dB compression point (dBm) | transistors | ≥ 4, tt | 6.71 | | |
| Small-signal gain at 5.8 GHz (dB) | transistors | ≥ 12 | 17.97 | 14.51, slow_hot | 17.42 to 18.46 |
| Gain compression at Pc (dB) | transistors | ≤ 1 | −1.27 | 0.36, slow_hot | −1.35 to −1.07 |
| Largest HBT Vce at Pc (V) | transistors | ≤ 1.5 | 1.22, driver | 1.33, driver, fast_cold | |
| Back-off current share (%) | transistors | ≤ 45 | 36.3 | 43.9, fast_hot | 35.2 to 37.7 |
| Supply current at Pc (mA) | transistors | ≤ 40, tt | 21.7 | | |
| Least Rollett K, 0.5 to 20 GHz | transistors | > 1 | 3.53 | 3.07, fast_cold | |
| Largest \|Δ\|, 0.5 to 20 GHz | transistors | < 1 | 0.65 | 0.69, fast_cold | |
| Wake at −10 dBm (ns) | transistors | ≤ 150 | 18.3 | 36.0, slow_hot | |
| Wake at −30 dBm, node A from 0 V and after a gap (ns) | transistors | ≤ 150, own row | 33.2 | 53.4, slow_cold | |
| Largest conducting HBT Vce over the −10 dBm burst record (V) | transistors | ≤ 1.5, own row | 1.28, output top | 1.38, output top, fast_cold | |
| Largest conducting HBT Vce over the −30 dBm wakes (V) | transistors | ≤ 1.5, own row | 1.20, driver | 1.28, driver, fast_cold | |
| Largest conducting HBT Vce at Pc + 6 dB and 0 dBm (V) | transistors | ≤ 1.5, own row | 1.31, output top | 1.44, output top, fast_cold | |
| Supply current at 0 dBm input (mA) | transistors | ≤ 40, own row | 27.0 | 31.8, fast_cold | |
| Output at 0 dBm below that at Pc + 6 dB (dB) | transistors | ≤ 1, own row | 0.15 | 0.23, fast_cold | |
| Largest HBT Vce, Pc − 10 dB to Pc + 6 dB (V) | transistors | ≤ 1.5, own row | 1.31 | 1.42, fast_hot | |
| Power-down current at 125 °C (µA) | transistors | ≤ 2, stretch | 0.119 | 0.353, fast corners | |
| Power-down current with EN open, 125 °C (µA) | transistors | ≤ 2, own row | 0.119 | 0.353, fast corners | |
| Current from VDD_LOGIC with VDD absent, 125 °C (µA) | transistors | ≤ 1, own row | 0.024 | 0.128, fast corners | |
| Transistor AM-PM, Pc − 10 dB to P1dB, 2 dB steps (°), curve run of 8ac1d2c | transistors | ≤ 10, own row, tt | 9.28 | | |
| Model compression at Pc against transistors (dB) | model | ≤ 0.5 | 0.03 | 0.25, slow_cold | |
| Model AM-PM, −20 dBm to P1dB (°) | model | ≤ 10, stretch, tt | 4.7 | | |
| Averaging time constant, fitted (ns) | model | ≤ 10, own row | 3.12 | 3.73, slow_hot | |
| Gain rise above small-signal (dB) | transistors | ≤ 0.5, own row | **1.27** | **1.74**, fast_hot | |

Figures in bold miss their limit and are listed, with their attempts, in signoff/pending. The
device that sets a Vce figure is the one the bench names. The transistor AM-PM row is the curve
bench's figure ampm_pc_deg from `signoff sim signoff/tahbias.toml curve --corner tt --samples 0`
on a clean clone of commit 8ac1d2c, with the same three blocks extracted: the phase read in 2 dB
steps peaks at Pc − 2 dB and turns 9.28° from there to the 1 dB point. The whole run of `.ci/run`
on a clean clone of a747e7c, the same circuit, gave 9.28° at tt, 10.68° at fast_cold and 13.76° at
fast_hot; the row holds tt only.

The drawn blocks have their own configurations, each with the kit's DRC, an LVS match and one row
on the extracted block loaded by its neighbours, run by `signoff run signoff/NAME.toml` in the same
`.ci/run`. signoff/out_pair.toml plants one layout fault, a collector-to-base strap of the mirror
reference drawn short (tests/faults/out_pair_reference_strap.patch), which its LVS catches.
signoff/tahbias.toml plants two circuit faults (doc/notes/faults.md): the driver's bias resistor on
VDD instead of vddb, which the power-down row pd_nologic catches, and the driver's series input
inductor ten times too large, which the gain row of the sparam bench catches. The same slip is
listed against the model's gain row model_gain with `release = true`, so it runs only under
`signoff run --release`, where the model bench is rerun at every corner.

The model bench fits the Verilog-A model at each corner from block runs of that corner and compares
it with the transistors at Pc (row model_compression). The long records on the model are in
doc/records/, made by `make records` outside CI.

## Running it

signoff, the project's sign-off command, must be installed; the project needs it and does not
carry it. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is on the list of open items in signoff/pending, which CI prints.

The benches need ngspice and the IHP SG13G2 kit under `$PDK_ROOT`, the model OpenVAF, the layouts
Magic, Netgen and KLayout with its Python module, and the measurement code numpy, scipy and
scikit-rf (`python3 -m pip install numpy scipy scikit-rf pytest matplotlib`). Then:

```
make                 # the measurement code's tests, the model, then the layouts and their extraction
make compress        # the whole chain at typical: gain, compression point, back-off current
make curve           # gain, phase and supply current in 2 dB steps from Pc - 12 dB to Pc + 8 dB
```

`make test` is the test command: the tests of the measurement code, the fit and the finders.
`make sparam`, `make burst`, `make burst_low`, `make pdown` and `make model-bench` run the other benches at one corner
(`CORNER=slow_cold`, for example). They run on the extracted blocks, so `make layout` comes first.
A bench target prints its figures and ends with the exit status of `signoff sim`, which is 1 when
a row of that bench is missed at that corner, whether or not signoff/pending lists it, and 0 when
every row is met. At tt `make curve` therefore ends with an error while the own row
gain_flatness stays open. `make crossings` runs the block benches, sparam and compress at the
crossings of the ranges that the five corners do not hold (doc/notes/crossings.md). `make signoff`
runs the whole sign-off of the chain at every corner with the mismatch samples, `make schematic`
the same benches on the schematics, and `make datasheet` then redraws the datasheet's plots and
tables from both. `make backoff-fast-hot` runs the ten mismatch samples of the back-off share at
fast_hot (benches/backoff.toml, row backoff_mismatch_fast_hot), and `make power-order-ramp` the
chain woken by VDD rising over 1 µs (benches/power_order.toml); both are too long for CI and are
recorded in doc/notes/backoff_share.md and doc/notes/power_order.md. `make records` runs the long records on the model at every corner, with the
transistor runs that they are compared with at tt, and writes doc/records/. `.ci/run` installs the
tools and packages, runs the tests, builds the model and the layouts, runs the chain's configuration
with the three block configurations beside it, and prints the open items. On 8 cores `.ci/run` on
a clean clone with an empty HOME took 89 minutes on commit a747e7c (5320 s, of which 4875 s for
the rows of the chain and 397 s for its two faults), with no other simulation on the machine.
That is over the 30 minutes that the specification aims at, and ci_time stands
in signoff/pending. The
chain's benches other than the model bench come to about 117 core-minutes at five corners and ten
samples: compress 62 (its ten mismatch samples most of it), sparam 14, burst 14, burst_low 13,
overdrive 12 and pdown 2. The model bench takes about 7 core-minutes a corner at tt and runs four
of its block runs at a time, so that at tt on an idle machine it takes 2.5 minutes in place of 6.7
(doc/notes/ci_time.md).

The IP has no logic, so it has no OpenROAD flow and no logic fault.

## Layout of the repository

| Path | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, and tahbias.spice with the instances only |
| layout/ | one Magic script a drawn block, the resistor-layer fix, the finger merge and the picture script |
| model/ | the Verilog-A model of the chain |
| benches/ | ngspice decks, the model bench and the records, and the Python scripts that print their figures |
| tahbias/ | measurement code: tones, compression, stability, settling, device stress, two-tone IM3, the model fit |
| tests/ | tests of the measurement code; tests/cases holds their hand-written inputs and tests/faults the planted faults; nothing in the tests comes from elsewhere, so tests/fixtures is not needed |
| signoff/ | the sign-off configurations, the locked rows and corners, and the open items |
| doc/ | datasheet, design review table, design notes, records on the model and pictures |
