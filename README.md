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
and a resistor-set 1:10 mirror bias. A DC block with a shunt L-C and a 670 Ω swamping resistor on
the driver side (match_int) feeds a stacked npn13G2 cascode of sixteen one-emitter devices a level
(out_pair), each bottom emitter on its own 200 Ω rppd, biased through a 1:16 mirror. A two-section
low-pass L-C network (match_out) presents about 28 Ω to the collector.

The adaptive bias generator (bias_gen) follows the bias law of the thesis Biasing Techniques for
Linear Power Amplifiers (section 4.4, Adaptive Biasing). A degenerated npn13G2 detector senses the
driver collector, an sg13_lv PMOS mirror of ratio 4 feeds node A (9.6 pF of cap_cmim and 50 Ω of
rppd), and the 1:16 HBT mirror sets the output bias, so the idle current is n·m·(Vb − Vbe)/Re. Vb
comes from six diodes at about three times the current density of the twelve devices of the law
section. A threshold section of six devices, biased 0.15 V under Vb, idles at cut-off and adds
current only near full power, so the current at Pc rises about four times while the back-off
current stays close to idle. An sg13_hv cascode holds the detector Vce, an sg13_hv PMOS in series
with the mirror output is off in power-down, and a start-up follower charges node A when it
starts from 0 V.

pd_sw switches the bias rail vddb from VDD through a level shifter that rests in power-down
whenever EN is low or VDD_LOGIC is absent. Its sg13_lv switches cut the detector, open node A from
the HBT mirror, clamp the reference and precharge node A from VDD_LOGIC. doc/design_review.rst
keeps the review of the plan and of the design, with the test or run that covers each finding.

## Ports

| Port | Type | Range | Function |
|---|---|---|---|
| RFIN | input | 50 Ω | RF input, AC-coupled |
| RFOUT | output | 50 Ω | RF output, AC-coupled |
| EN | input | 0 to VDD_LOGIC | high wakes the driver |
| VDD | supply | 1.9 to 2.1 V | every RF and bias current |
| VDD_LOGIC | supply | 1.08 to 1.32 V | enable input and switch gates, leakage only in power-down |
| VSS | ground | | |
| VBADJ | test | | tap of the threshold section, left open in use |

## Results

The figures below come from `signoff run signoff/tahbias.toml` in `.ci/run` on a clean clone, with out_pair, bias_gen and pd_sw
simulated from their extracted layouts and drv, match_int and match_out from their schematics,
under the options method=gear and reltol=1e-4. The typical corner is tt, 2.0 V, 27 °C. The other
corners are slow_cold (ss, 1.9 V, −40 °C), slow_hot (ss, 1.9 V, 125 °C), fast_cold (ff, 2.1 V,
−40 °C) and fast_hot (ff, 2.1 V, 125 °C), with the kit's worst-speed or best-speed passives and
HBTs. The mismatch column is ten samples at tt. Power-down figures are taken at 125 °C at each
corner. Figures in bold miss their limit and are listed in signoff/pending.

| Figure | Bench | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | mismatch |
|---|---|---|---|---|---|---|---|---|
| Output 1 dB compression point (dBm) | compress | ≥ 4, tt | 7.48 | 5.16 | 5.17 | 8.93 | 9.55 | |
| Small-signal gain at 5.8 GHz (dB) | sparam | ≥ 12 | 16.79 | 15.67 | 13.53 | 19.34 | 17.77 | 16.21 to 17.19 |
| Input return loss at 5.8 GHz (dB) | sparam | | 12.5 | 11.4 | 10.3 | 15.0 | 13.8 | |
| Gain compression at Pc (dB) | compress | ≤ 1 | −2.04 | −0.74 | −0.66 | −2.18 | −2.31 | −2.09 to −1.84 |
| Largest HBT Vce at Pc (V) | compress | ≤ 1.5 | 1.35 | 1.27 | 1.20 | 1.42 | 1.36 | |
| Back-off current share (%) | compress | ≤ 45 | 33.3 | 34.0 | 38.9 | 37.6 | 39.4 | 32.7 to 34.3 |
| Supply current at Pc (mA) | compress | ≤ 40, tt | 25.3 | 20.7 | 21.6 | 23.7 | 28.0 | |
| Supply current at Pc − 10 dB (mA) | compress | | 8.42 | 7.03 | 8.41 | 8.91 | 11.0 | |
| Least Rollett K, 0.5 to 20 GHz | sparam | > 1 | 4.30 | 4.69 | 5.22 | 3.74 | 3.99 | |
| Largest \|Δ\|, 0.5 to 20 GHz | sparam | < 1 | 0.60 | 0.58 | 0.56 | 0.66 | 0.64 | |
| Wake, −10 dBm input (ns) | burst | ≤ 150 | 30.0 | 38.4 | 40.6 | 22.8 | 23.8 | |
| Wake, −30 dBm input, node A from 0 V and after a gap (ns) | burst_low | ≤ 150, own row | 52.1 | 68.2 | 58.2 | 46.9 | 39.7 | |
| Output at Pc after power-down (dBm) | burst | ≥ 3 | 6.02 | 4.74 | 4.65 | 6.17 | 6.30 | |
| Power-down current at 125 °C (µA) | pdown | ≤ 2, stretch | 0.053 | 0.022 | 0.022 | 0.154 | 0.154 | |
| Supply current without VDD_LOGIC, 125 °C (µA) | pdown | ≤ 2, own row | 0.053 | 0.022 | 0.022 | 0.154 | 0.154 | |
| Gain rise above small-signal (dB) | compress | ≤ 0.5, own row | **2.04** | **0.74** | **0.66** | **2.18** | **2.31** | |
| Largest HBT Vce, Pc − 10 dB to Pc + 6 dB (V) | compress | ≤ 1.5, own row | 1.35 | 1.30 | 1.26 | **1.58** | **1.51** | |
| Transistor AM-PM to P1dB (°) | compress | | 12.8 | 8.6 | 7.7 | 12.2 | 16.9 | |
| Second harmonic at Pc (dBc) | compress | | −26.0 | −20.0 | −21.7 | −24.3 | −27.7 | |
| Node A below VDD at Pc (V) | compress | ≥ 0.3, own row | 0.76 | 0.65 | 0.69 | 0.91 | 0.96 | |
| Least detector Vce (V) | compress | ≥ 0.5, own row | 0.75 | 0.62 | 0.60 | 0.93 | 0.93 | |
| Largest sg13_lv voltage, burst (V) | burst | ≤ 1.65, own row | 1.39 | 1.33 | 1.22 | 1.48 | 1.42 | |
| Largest sg13_lv voltage, to Pc + 8 dB (V) | compress | ≤ 1.65, own row | 1.47 | 1.39 | 1.32 | 1.52 | 1.49 | |
| Largest reverse Veb of any HBT (V) | burst | ≤ 1.0, own row | 0.21 | 0.17 | 0.17 | 0.23 | 0.29 | |
| Pc bias of the stability point against the Pc transient (%) | sparam | ≤ 2, own row | 0.003 | 0.002 | 0.004 | 0.003 | 0.003 | |
| Drift of supply current, last two 5 ns windows of compress (%) | compress | ≤ 1, own row | 0.22 | 0.51 | 0.37 | 0.17 | 0.09 | |

Every transient bench prints the drift of its mean supply current and of its output between its
last two 5 ns windows, and own rows hold them under 1% and 0.05 dB. The model rows are not
measured, because the Verilog-A model is not built yet.

The drawn blocks have their own configurations, each with the kit's DRC, an LVS match and one row
on the extracted block loaded by its neighbours, run by `signoff run signoff/NAME.toml` in the same `.ci/run`:

| Block | Size (µm) | Row | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|
| out_pair | 133 × 24 | mirror ratio at 250 µA of reference | 13.6 to 18.4 | 15.68 | 15.58 | 14.29 | 16.33 | 15.98 |
| bias_gen | 145 × 110 | reference current rise, 0.6 V sense tone | ≥ 3 | 5.62 | 6.56 | 4.55 | 5.96 | 4.38 |
| pd_sw | 55 × 47 | EN edge to vddb at 98% (ns) | ≤ 8 | 1.06 | 1.33 | 1.71 | 0.73 | 1.00 |

signoff/out_pair.toml also plants one layout fault, a collector-to-base strap of the mirror
reference drawn short (tests/faults/out_pair_reference_strap.patch), which its LVS catches.

![Gain and supply current against output power at tt](doc/img/compress_tt.png)

![Burst at tt: wake at −10 dBm, power-down gap, second burst at Pc](doc/img/burst_tt.png)

![Collector, mid-node and base voltages at Pc at tt](doc/img/collectors_tt.png)

![out_pair layout](doc/img/out_pair_layout.png)

![bias_gen layout](doc/img/bias_gen_layout.png)

![pd_sw layout](doc/img/pd_sw_layout.png)

The plots of curves are drawn by `python3 benches/plots.py` from the tt run folders of compress and
burst (`make plots` after `make signoff`), the layout pictures by `layout/snapshot.py` from the GDS
of `make layout`.

## Running it

signoff, the project's sign-off command, must be installed; the project needs it and does not
carry it. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is on the list of open items in signoff/pending, which CI prints.

The benches need ngspice and the IHP SG13G2 kit under `$PDK_ROOT`, the layouts Magic, Netgen and
KLayout with its Python module, and the measurement code numpy, scipy and scikit-rf
(`python3 -m pip install numpy scipy scikit-rf pytest matplotlib`). Then:

```
make                 # the measurement code's tests, then the layouts and their extraction
make compress        # the whole chain at typical: gain, compression point, back-off current
```

`make sparam`, `make burst`, `make burst_low` and `make pdown` run the other benches at one corner
(`CORNER=slow_cold`, for example). They run on the extracted blocks, so `make layout` comes first.
A bench target prints its figures and ends with the exit status of `signoff sim`, which is 1 when
a row of that bench is missed at that corner, whether or not signoff/pending lists it, and 0 when
every row is met. At tt `make compress` therefore ends with an error while the own row
gain_flatness stays open. `make crossings` runs the block benches, sparam and compress at the
crossings of the ranges that the five corners do not hold (doc/notes/crossings.md). `make signoff`
runs the whole sign-off of the chain at every corner with the mismatch samples, and `.ci/run`
installs the tools and packages, runs the tests, builds the layouts, runs the four configurations
and prints the open items. On 8 cores `.ci/run` on a clean clone with an empty HOME took 20 minutes, of which the tests,
layouts and sign-off took 1196 s.

The IP has no logic, so it has no OpenROAD flow and no logic fault.

## Layout of the repository

| Path | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, and tahbias.spice with the instances only |
| layout/ | one Magic script a drawn block, the resistor-layer fix, the finger merge and the picture script |
| benches/ | ngspice decks and the Python scripts that print their figures |
| tahbias/ | measurement code: tones, compression, stability, settling, device stress |
| tests/ | tests of the measurement code, their cases, and the planted faults |
| signoff/ | the sign-off configurations, the locked rows and corners, and the open items |
| doc/ | design review table, design notes and pictures |
