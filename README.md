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
                 |  vddb          ^ vddb, dete, clamps
                 |           +----------+
  EN, VDD_LOGIC -+-----------|  pd_sw   |
                             +----------+
```

The driver (drv) is a common-emitter npn13G2 stage with shunt feedback and a 1:10 mirror bias.
A resistively loaded interstage (match_int) feeds a stacked npn13G2 cascode (out_pair) whose
output current is set through a 1:32 mirror. A two-section low-pass L-C network (match_out)
matches the collector to 50 Ω. The adaptive bias generator (bias_gen) rectifies the driver
collector swing in a degenerated npn13G2 detector, mirrors that current four times into node A,
averages it there, and feeds it to the output-pair mirror reference. The idle current of the
output pair comes from a resistor into that reference, and the detector idles near cut-off, so
the current rises mainly near full power. pd_sw switches the bias rail
vddb, clamps the bias nodes and cuts the detector in power-down, which is also its state when
VDD_LOGIC is absent.

## Ports

| Port | Type | Range | Function |
|---|---|---|---|
| RFIN | input | 50 Ω | RF input, AC-coupled |
| RFOUT | output | 50 Ω | RF output, AC-coupled |
| EN | input | 0 to VDD_LOGIC | high wakes the driver |
| VDD | supply | 1.9 to 2.1 V | every RF and bias current |
| VDD_LOGIC | supply | 1.08 to 1.32 V | enable input only |
| VSS | ground | | |
| VBADJ | test | | Vb reference of bias_gen, left open in use |

## Results

Every figure below comes from the schematic (no layout is drawn yet), run by
`signoff run signoff/tahbias.toml` with the options method=gear and reltol=1e-4. The typical
corner is tt, 2.0 V, 27 °C. The other corners are slow_cold (ss, 1.9 V, −40 °C), slow_hot
(ss, 1.9 V, 125 °C), fast_cold (ff, 2.1 V, −40 °C) and fast_hot (ff, 2.1 V, 125 °C), with the
kit's worst-speed or best-speed passives and HBTs. The mismatch column is ten samples at tt.
Figures in bold miss their limit and are listed in signoff/pending.

| Figure | Bench | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | mismatch |
|---|---|---|---|---|---|---|---|---|
| Output 1 dB compression point (dBm) | compress | ≥ 4, tt | 8.54 | | | | | |
| Small-signal gain at 5.8 GHz (dB) | sparam | ≥ 12 | 15.99 | 15.36 | **8.93** | 22.15 | 16.14 | 14.43 to 16.34 |
| Gain compression at Pc (dB) | compress | ≤ 1 | −0.48 | −1.37 | **3.08** | −1.13 | 0.12 | −0.94 to −0.13 |
| Largest HBT Vce at Pc (V) | compress | ≤ 1.5 | 1.19 | 1.34 | 1.18 | 1.24 | 1.34 | |
| Back-off current share (%) | compress | ≤ 45 | 42.1 | 34.8 | **46.7** | **47.9** | **58.6** | 38.1 to 43.8 |
| Supply current at Pc (mA) | compress | ≤ 40, tt | 16.8 | 18.0 | 13.2 | 17.2 | 17.5 | |
| Least Rollett K, 0.5 to 20 GHz | sparam | > 1 | 7.22 | 6.20 | 12.37 | 4.92 | 8.51 | |
| Largest \|Δ\|, 0.5 to 20 GHz | sparam | < 1 | 0.61 | 0.57 | 0.60 | 0.69 | 0.66 | |
| Wake, −10 dBm input (ns) | burst | ≤ 150 | 108.7 | 120.5 | 129.4 | 76.5 | 87.7 | |
| Output at Pc after power-down (dBm) | burst | ≥ 3 | 5.51 | 7.29 | **1.77** | 5.45 | 4.23 | |
| Power-down current at 125 °C (µA) | pdown | ≤ 2, stretch | 0.053 | 0.022 | 0.022 | 0.157 | 0.157 | |
| Supply current without VDD_LOGIC, 125 °C (µA) | pdown | ≤ 2, own row | 0.053 | 0.022 | 0.022 | 0.157 | 0.157 | |
| Gain rise above small-signal (dB) | compress | ≤ 0.5, own row | **0.63** | **1.37** | 0 | **1.34** | 0 | |
| Transistor AM-PM to P1dB (°) | compress | | 7.3 | 13.0 | 14.2 | 12.2 | 2.6 | |
| Node A below VDD at Pc (V) | compress | ≥ 0.3, own row | 0.94 | 0.72 | 0.89 | 1.07 | 1.14 | |
| Least detector Vce (V) | compress | ≥ 0.5, own row | 0.76 | **0.48** | 0.65 | 1.00 | 1.05 | |
| Largest sg13_lv voltage in a burst (V) | burst | ≤ 1.65, own row | 1.22 | 1.13 | 1.10 | 1.33 | 1.33 | |
| Largest reverse Veb of any HBT (V) | burst | ≤ 1.0, own row | 0.34 | 0.40 | 0.31 | 0.39 | 0.26 | |
| Second harmonic at Pc (dBc) | compress | | −10.3 | −9.5 | −7.8 | −14.3 | −12.5 | |

The supply current at Pc − 10 dB is 7.1 mA at tt. At slow_hot the chain is already compressed
1 dB at Pc − 10 dB, and at fast_cold it is not compressed 1 dB within Pc + 8 dB, so the
1 dB point is given only at the corners where the sweep brackets it. The model rows are not
measured because the Verilog-A model is not built yet.

![Gain and supply current against output power at tt](doc/img/compress_tt.png)

![Burst at tt: wake at −10 dBm, power-down gap, second burst at Pc](doc/img/burst_tt.png)

![Collector, mid-node and base voltages at Pc at tt](doc/img/collectors_tt.png)

The plots are drawn by `python3 benches/plots.py` from the tt run folders of compress and burst
(`make plots` after `make signoff`).

## Running it

signoff, the project's sign-off command, must be installed; the project needs it and does not
carry it. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is on the list of open items in signoff/pending, which CI prints.

The benches need ngspice and the IHP SG13G2 kit under `$PDK_ROOT`, and the measurement code needs
numpy, scipy and scikit-rf (`python3 -m pip install numpy scipy scikit-rf pytest matplotlib`).
Then:

```
make compress        # the whole chain at typical: gain, compression point, back-off current
make test            # the measurement code's tests
```

`make sparam`, `make burst`, `make pdown` and `make pd_sw` run the other benches at one corner
(`CORNER=slow_cold`, for example). `make signoff` runs the whole sign-off at every corner with the
mismatch samples, and `.ci/run` installs the Python packages, runs the tests and the whole
sign-off, and prints the open items. On 8 cores `.ci/run` on a clean clone took 431 s, of which the tests and the sign-off took 427 s.

## Layout of the repository

| Path | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, and tahbias.spice with the instances only |
| benches/ | ngspice decks and the Python scripts that print their figures |
| tahbias/ | measurement code: tones, compression, stability, settling |
| tests/ | tests of the measurement code |
| signoff/ | the sign-off configuration, the locked rows and corners, and the open items |
| doc/ | design review table and design notes |
