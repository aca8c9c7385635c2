# tahbias datasheet

tahbias is a 5.8 GHz power-amplifier driver with adaptive bias, built in IHP SG13G2 for the
transmitter of a burst-mode sensor radio. It gives +4 dBm output at 1 dB compression from a 2.0 V
supply. Its supply current follows the RF level, so that 10 dB below full power it draws well under
half of its full-power current, and it wakes from power-down within 150 ns of its enable.

## Description

A common-emitter npn13G2 driver with shunt feedback and a resistor-set 1:10 bias mirror (drv)
feeds a swamped L-C interstage (match_int) and a stacked npn13G2 cascode of sixteen one-emitter
devices a level (out_pair), which reaches the 50 Ω load through a two-section low-pass L-C match
(match_out). The adaptive bias generator (bias_gen) senses the driver collector with a degenerated
npn13G2 detector, mirrors its current 1:4 through an sg13_lv PMOS mirror into node A (9.6 pF of
cap_cmim and 50 Ω of rppd), and sets the output bias through a 1:16 HBT mirror, so that the idle
current is n·m·(Vb − Vbe)/Re. This is the bias law of the thesis Biasing Techniques for Linear
Power Amplifiers (section 4.4, Adaptive Biasing). A threshold section of the detector adds current
only near full power. The power-down block (pd_sw) switches the bias rail vddb from VDD through a
level shifter that rests in power-down whenever EN is low or VDD_LOGIC is absent, cuts both mirrors
and precharges node A. The inductors are lumped models with a Q of 12 at 5.8 GHz and sit outside
the drawn core.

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

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | 50 Ω, AC-coupled | RF input |
| RFOUT | output | 50 Ω, AC-coupled | RF output |
| EN | input | 0 or VDD_LOGIC | high wakes the driver, asynchronous |
| VDD | supply | 1.9 to 2.1 V | every RF and bias current |
| VDD_LOGIC | supply | 1.08 to 1.32 V | enable input and switch gates, leakage only in power-down |
| VSS | ground | | one substrate ground |
| VBADJ | test | | tap of the detector's threshold section, left open in use |

## Absolute maximum ratings

The ratings come from the device limits of the SG13G2 Process Specification, which the benches
hold at every corner and over the whole input range that they drive (up to Pc + 8 dB). Beyond the
operating conditions below nothing was simulated.

| Device limit | Value | SG13G2 Process Specification |
|---|---|---|
| npn13G2 collector-emitter breakdown, BVCEO | 1.4 V minimum | section 3.1, npn13g2 |
| npn13G2 emitter-base breakdown, BVEBO | 1.0 V minimum | section 3.1, npn13g2 |
| npn13G2 collector-base breakdown, BVCBO | 3.8 V minimum | section 3.1, npn13g2 |
| sg13_lv gate voltage | 1.65 V at 125 °C | sections 2.1 and 2.2, NMOS and PMOS |
| sg13_lv drain breakdown, L = 0.13 µm | 2.0 V minimum | section 2.1, NMOS |
| sg13_hv gate voltage | 3.3 V | sections 2.4 and 2.5, HV-NMOS and HV-PMOS |
| MIM capacitor breakdown | 15 V minimum | section 2.12, MIM Capacitor |

| Rating of tahbias | Value |
|---|---|
| VDD | 2.1 V, the highest supply at which the stress rows were run |
| VDD_LOGIC | 1.32 V |
| EN | 0 V to VDD_LOGIC |
| RF input | Pc + 8 dB, the highest level of the compress bench |
| Junction temperature | −40 to 125 °C |

## Operating conditions

| Parameter | Least | Typical | Greatest |
|---|---|---|---|
| VDD | 1.9 V | 2.0 V | 2.1 V |
| VDD_LOGIC | 1.08 V | 1.2 V | 1.32 V |
| Temperature | −40 °C | 27 °C | 125 °C |
| Frequency | | 5.8 GHz | |
| Source and load | | 50 Ω | |

Power figures are the available source power at RFIN and the power into the 50 Ω load. Pc, the
compression point of the specification, is the input that would give +4 dBm at the same corner's
small-signal gain.

## Electrical characteristics

The five corners are tt (typical, 2.0 V, 27 °C), slow_cold (ss, 1.9 V, −40 °C), slow_hot (ss,
1.9 V, 125 °C), fast_cold (ff, 2.1 V, −40 °C) and fast_hot (ff, 2.1 V, 125 °C), with the kit's
worst-speed or best-speed passives and HBTs. Power-down rows run at 125 °C at each corner. The
mismatch column holds ten fixed-seed samples at tt.

The extracted column is the run `signoff run signoff/tahbias.toml` of `.ci/run` on a clean clone,
with out_pair, bias_gen and pd_sw simulated from their extracted layouts and drv, match_int and
match_out from their schematics. The schematic column is the run
`signoff sim signoff/tahbias.toml sparam compress burst burst_low pdown --schematic --samples 10`
(`make schematic`) on every block's schematic. The model rows run only in the first. Each cell
gives the least figure with its corner, the figure at tt, and the greatest with its corner. The
column "From" says whether a figure comes from the transistors or from the Verilog-A model.
Rows marked stretch gate nothing.

<!-- electrical characteristics: written by benches/datasheet.py -->
<!-- end of electrical characteristics -->

Not met: the own rows gain_flatness (gain rise above the small-signal gain, up to 2.3 dB against
0.5 dB) and vce_sweep (HBT Vce from Pc − 10 dB to Pc + 6 dB, 1.58 V at fast_cold against 1.5 V).
Both are listed with their attempts in signoff/pending. At Pc itself the largest HBT Vce stays
under 1.5 V at every corner.

## Typical curves

Every plot below is drawn by benches/plots.py (`make datasheet`) from the tt run folders of the
same sign-off run, with the drawn blocks extracted.

![Gain and supply current against output power](img/compress_tt.png)

![AM-AM and AM-PM of the model and the transistors](img/ampm_tt.png)

The model curve comes from the model bench at tt; the transistor points are the compress bench's,
whose phase is referred to Pc − 10 dB.

![S-parameters and stability at idle](img/sparam_tt.png)

![Burst: wake at −10 dBm, power-down gap, second burst at Pc](img/burst_tt.png)

![Collector, mid-node and base voltages at Pc](img/collectors_tt.png)

## Layout

out_pair, bias_gen and pd_sw are drawn by one Magic script each and pass the kit's DRC and an LVS
match in their own configurations (signoff/out_pair.toml, signoff/bias_gen.toml,
signoff/pd_sw.toml). The pictures are drawn by layout/snapshot.py from the GDS of `make layout`.

| Block | Size (µm) |
|---|---|
| out_pair | 133 × 24 |
| bias_gen | 145 × 110 |
| pd_sw | 55 × 47 |

![out_pair layout](img/out_pair_layout.png)

![bias_gen layout](img/bias_gen_layout.png)

![pd_sw layout](img/pd_sw_layout.png)

## Enable

EN high wakes the chain. Raise it at least 150 ns before the first symbol of a burst; the output
is then within 0.5 dB of its settled level at every corner, at −10 dBm and at −30 dBm input, also
at the first enable after power-up, when node A starts from 0 V. EN low, or VDD_LOGIC absent,
powers the chain down: vddb falls to VSS, both mirrors are cut, node A is held at its precharge
level from VDD_LOGIC and the supply current falls to leakage. EN needs no clock and no sequence
with the RF, and RF may be present at RFIN in power-down. VBADJ is left open.

## Behavioural model

model/tahbias_pa.va is a Verilog-A model of the chain for system simulation, compiled with
OpenVAF by `make model` into build/model/tahbias_pa.osdi. Its ports are rfin, rfout, en, vdd and
vss, with 50 Ω at both RF ports. Its output into a matched load is

y = G(b)·[cos θ·x + sin θ·(dx/dt)/ω0] + a2·x² + a3·x³ + a4·x⁴ + a5·x⁵

where x is the voltage at rfin. The gain in dB is a cubic in u = ln(b / 1 mA), with g0 to g3, and
θ = theta1·u + theta2·u² + p2·A² + p4·A⁴. A is the input amplitude from the mean square of x over a
0.5 ns pole. The bias state b (the output-pair reference current in mA) follows the detector law
l0 + l1·s + … + l4·s⁴ through one pole of tau_ave, where s is the driver collector amplitude,
s1·A/(1 + (s1·A/s_sat)^(2·s_smooth))^(1/(2·s_smooth)), held to sense_max. With EN low, b relaxes
to l0 as node A does under its precharge, and the output and the supply current, d0 + d1·b + d2·A²,
fall with a 2 ns pole. The model keeps no event functions, because OpenVAF does not compile them
correctly.

The model bench (`signoff run`, bench model) fits the parameters at each corner from runs of that
corner: the chain with node A held by a source for the gain against the reference current, the
bias_gen block with a sense tone for the detector law and a sense step for tau_ave, and the chain
at the node A level of Pc for the polynomial and AM-PM. It then runs the model and the chain at
Pc. The fitted parameters of the extracted run are:

<!-- model parameters: written by benches/datasheet.py -->
<!-- end of model parameters -->

To use it in ngspice, load the compiled model (`pre_osdi build/model/tahbias_pa.osdi` in a
.spiceinit or control block) and give the parameters of a corner on a .model card, for example
`n1 rfin rfout en vdd 0 pa` with `.model pa tahbias_pa g0=… tau_ave=…`. The long records on the
model (full compression sweep and AM-PM, bursts, two-tone IM3) are in doc/records/, made by
`make records`, each with the agreement of the model and the transistors at tt.
