# tahbias datasheet

tahbias is a 5.8 GHz power-amplifier driver with adaptive bias, built in IHP SG13G2 for the
transmitter of a burst-mode sensor radio. It gives +4 dBm output at 1 dB compression from a 2.0 V
supply. Its supply current follows the RF level, so that 10 dB below full power it draws well under
half of its full-power current, and it wakes from power-down within 150 ns of its enable.

## Description

A common-emitter npn13G2 driver with shunt feedback and a resistor-set 1:10 bias mirror (drv),
current-fed and supplied from the switched rail vddb, feeds a swamped L-C interstage (match_int)
and a stacked npn13G2 cascode of sixteen one-emitter devices a level (out_pair), which reaches the
50 Ω load through a two-section low-pass L-C match (match_out). The top bases of the cascode come
from a divider that splits the supply between the two devices at every temperature, and a swing
clamp takes reference current once the collector swing passes about 0.6 V peak. The adaptive bias
generator (bias_gen) senses the driver collector with a degenerated npn13G2 detector, mirrors its
current 1:4 through an sg13_lv PMOS mirror into node A (9.6 pF of cap_cmim and 50 Ω of rppd), and
sets the output bias through a 1:16 HBT mirror, so that the idle current is n·m·(Vb − Vbe)/Re. This
is the bias law of the thesis Biasing Techniques for Linear Power Amplifiers (section 4.4, Adaptive
Biasing). A threshold section of the detector adds current only near full power, and a branch of
the PMOS mirror adds to the driver's bias with level (section 4.4.2). The power-down block (pd_sw)
switches vddb from VDD through a level shifter that rests in power-down whenever EN is low or open
or VDD_LOGIC is absent, cuts both mirrors and precharges node A while VDD is present. The inductors
are lumped models with a Q of 12 at 5.8 GHz and sit outside the drawn core.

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

The device limits below are those of the SG13G2 Process Specification. The RF input is rated at
0 dBm available power. Up to that input, at every corner and over the whole of each bench's record
(wake, burst, power-down edge and overdrive), the benches hold each sg13_lv terminal pair under
1.65 V, each reverse emitter-base voltage under 1.0 V, and each HBT collector-emitter voltage under
the specification's 1.5 V while the device conducts more than 0.1 mA; the device that sets each
figure is printed by the bench and given in the README's results. Power-down holds with EN open,
with VDD_LOGIC absent, and with VDD absent while VDD_LOGIC is present. Beyond 0 dBm input nothing
was simulated.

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

The column "drawn blocks extracted" is the run `signoff run signoff/tahbias.toml` of `.ci/run` on a
clean clone, with out_pair, bias_gen and pd_sw simulated from their extracted layouts and drv,
match_int and match_out from their schematics. The schematic column is filled by the run
`signoff sim signoff/tahbias.toml sparam compress burst burst_low pdown --schematic --samples 10`
(`make schematic`) on every block's schematic; it was not rerun on the present circuit and reads
"not run". The model rows run only in the first. Each cell
gives the least figure with its corner, the figure at tt, and the greatest with its corner. The
column "From" says whether a figure comes from the transistors or from the Verilog-A model.
Rows marked stretch gate nothing.

<!-- electrical characteristics: written by benches/datasheet.py -->
| Parameter | Limit | From | Schematic: least / tt / greatest | Drawn blocks extracted: least / tt / greatest | Mismatch, drawn blocks extracted |
|---|---|---|---|---|---|
| Output 1 dB compression point | ≥ 4 dBm | transistors | not run | 6.706 (tt) / 6.706 / 6.706 (tt) |  |
| Output at the compression point, woken from power-down | ≥ 3 dBm | transistors | not run | 3.625 (slow_hot) / 5.28 / 5.735 (fast_hot) |  |
| Small-signal gain at 5.8 GHz | ≥ 12 dB | transistors | not run | 14.51 (slow_hot) / 17.97 / 20.83 (fast_cold) |  |
| Gain compression at the compression point | ≤ 1 dB | transistors | not run | -1.735 (fast_hot) / -1.266 / 0.3582 (slow_hot) |  |
| Largest HBT collector-emitter voltage at the compression point | ≤ 1.5 V | transistors | not run | 1.16 (slow_hot) / 1.223 / 1.327 (fast_cold) |  |
| Supply current 10 dB below the compression point, share of that at it | ≤ 45 % | transistors | not run | 36.31 (tt) / 36.31 / 43.88 (fast_hot) |  |
| Supply current at the compression point | ≤ 40 mA | transistors | not run | 21.72 (tt) / 21.72 / 21.72 (tt) |  |
| Least Rollett K from 0.5 to 20 GHz | ≥ 1 | transistors | not run | 3.069 (fast_cold) / 3.534 / 4.308 (slow_hot) |  |
| Largest \|Delta\| from 0.5 to 20 GHz | ≤ 1 | transistors | not run | 0.616 (slow_hot) / 0.6507 / 0.6857 (fast_cold) |  |
| Enable edge to output within 0.5 dB of settled, -10 dBm input | ≤ 150 ns | transistors | not run | 10.53 (fast_cold) / 18.28 / 36.04 (slow_hot) |  |
| Small-signal gain at 5.8 GHz, mismatch samples | ≥ 12 dB | transistors |  |  | 17.42 to 18.46 |
| Gain compression at the compression point, mismatch samples | ≤ 1 dB | transistors |  |  | -1.354 to -1.074 |
| Back-off supply current share, mismatch samples | ≤ 45 % | transistors |  |  | 35.15 to 37.67 |
| Model compression at the compression point against transistors | ≤ 0.5 dB | model | not run | 0.02124 (fast_cold) / 0.02714 / 0.2467 (slow_cold) |  |
| Model AM-PM from -20 dBm input to P1dB (stretch) | ≤ 10 deg | model | not run | 4.721 (tt) / 4.721 / 4.721 (tt) |  |
| Power-down supply current at 125 C (stretch) | ≤ 2 uA | transistors | not run | 0.0478 (slow_cold temp=125) / 0.1193 / 0.3533 (fast_cold temp=125) |  |
| Output-pair DC current of the second stability point against its mean at Pc | ≤ 2 % | transistors | not run | 0.0002441 (tt) / 0.0002441 / 0.005735 (fast_cold) |  |
| Largest rise of gain above the small-signal gain, up to the 1 dB point | ≤ 0.5 dB | transistors | not run | 0 (slow_cold) / 1.266 / 1.735 (fast_hot) |  |
| Node A below VDD at the compression point | ≥ 0.3 V | transistors | not run | 0.7271 (slow_cold) / 0.8251 / 1.021 (fast_hot) |  |
| Phase turn of the transistors from Pc - 10 dB to the 1 dB point, 2 dB steps | ≤ 10 deg | transistors | not run | 9.279 (tt) / 9.279 / 9.279 (tt) |  |
| Least detector collector-emitter voltage, back-off and compression point | ≥ 0.5 V | transistors | not run | 0.6556 (slow_cold) / 0.7851 / 0.964 (fast_cold) |  |
| Largest HBT collector-emitter voltage from Pc - 10 dB to Pc + 6 dB | ≤ 1.5 V | transistors | not run | 1.214 (slow_hot) / 1.309 / 1.423 (fast_hot) |  |
| Largest voltage across any sg13_lv device, Pc - 10 dB to Pc + 6 dB | ≤ 1.65 V | transistors | not run | 1.213 (slow_hot) / 1.33 / 1.343 (fast_hot) |  |
| Enable edge to output within 0.5 dB of settled at -30 dBm input, node A from 0 V and after a gap | ≤ 150 ns | transistors | not run | 18.39 (fast_hot) / 33.22 / 53.37 (slow_cold) |  |
| Largest voltage across any sg13_lv device over the low-level wakes | ≤ 1.65 V | transistors | not run | 1.183 (slow_hot) / 1.309 / 1.429 (fast_cold) |  |
| Drift of the mean supply current over the last two 5 ns windows of each compress transient | ≤ 1 % | transistors | not run | 0.1516 (fast_hot) / 0.3004 / 0.6017 (slow_cold) |  |
| Drift of the output tone over the last two 5 ns windows of each compress transient | ≤ 0.05 dB | transistors | not run | 0.006873 (fast_hot) / 0.01176 / 0.03372 (slow_cold) |  |
| Drift of the mean supply current over the last two 5 ns windows of each burst | ≤ 1 % | transistors | not run | 0.03528 (fast_hot) / 0.07706 / 0.3573 (slow_hot) |  |
| Drift of the output tone over the last two 5 ns windows of each burst | ≤ 0.05 dB | transistors | not run | 0.001171 (fast_hot) / 0.002952 / 0.01457 (slow_hot) |  |
| Drift of the mean supply current over the last two 5 ns windows of each low-level wake | ≤ 1 % | transistors | not run | 0.001717 (fast_cold) / 0.01086 / 0.03184 (slow_cold) |  |
| Drift of the output tone over the last two 5 ns windows of each low-level wake | ≤ 0.05 dB | transistors | not run | 0.0001508 (fast_cold) / 0.0008164 / 0.002413 (slow_cold) |  |
| Drift of the mean supply current over the last two 5 ns windows of the Pc transient | ≤ 1 % | transistors | not run | 0.1517 (fast_hot) / 0.3004 / 0.5992 (slow_cold) |  |
| Drift of the output tone over the last two 5 ns windows of the Pc transient | ≤ 0.05 dB | transistors | not run | 0.00684 (fast_hot) / 0.01176 / 0.0338 (slow_cold) |  |
| Largest voltage across any sg13_lv device over a burst | ≤ 1.65 V | transistors | not run | 1.183 (slow_hot) / 1.309 / 1.43 (fast_cold) |  |
| Largest HBT collector-emitter voltage over a burst, its wake and its power-down edge, while the device conducts | ≤ 1.5 V | transistors | not run | 1.181 (slow_hot) / 1.284 / 1.38 (fast_cold) |  |
| Largest HBT collector-emitter voltage over the low-level wakes and their power-down edge, while the device conducts | ≤ 1.5 V | transistors | not run | 1.101 (slow_hot) / 1.199 / 1.282 (fast_cold) |  |
| Largest reverse emitter-base voltage of any HBT over a burst and its power-down | ≤ 1 V | transistors | not run | 0.3502 (slow_hot) / 0.3916 / 0.4646 (fast_cold) |  |
| Largest HBT collector-emitter voltage while it conducts, 0 dBm available input and Pc + 6 dB | ≤ 1.5 V | transistors | not run | 1.256 (slow_hot) / 1.309 / 1.435 (fast_cold) |  |
| Largest voltage across any sg13_lv device, 0 dBm available input and Pc + 6 dB | ≤ 1.65 V | transistors | not run | 1.21 (slow_hot) / 1.335 / 1.386 (fast_cold) |  |
| Largest reverse emitter-base voltage of any HBT, 0 dBm available input and Pc + 6 dB | ≤ 1 V | transistors | not run | 0.1712 (slow_cold) / 0.2056 / 0.2775 (fast_cold) |  |
| Supply current at 0 dBm available input | ≤ 40 mA | transistors | not run | 20.76 (slow_hot) / 27.01 / 31.78 (fast_cold) |  |
| Output at Pc + 6 dB less the output at 0 dBm available input | ≤ 1 dB | transistors | not run | -0.1507 (fast_hot) / 0.1481 / 0.2263 (fast_cold) |  |
| Drift of the mean supply current over the last two 5 ns windows of each overdrive transient | ≤ 1 % | transistors | not run | 0.2268 (fast_hot) / 0.3481 / 0.5123 (slow_cold) |  |
| Drift of the output tone over the last two 5 ns windows of each overdrive transient | ≤ 0.05 dB | transistors | not run | 0.006403 (slow_hot) / 0.01047 / 0.02094 (slow_cold) |  |
| Supply current with VDD_LOGIC absent | ≤ 2 uA | transistors | not run | 0.04795 (slow_cold temp=125) / 0.1195 / 0.3537 (fast_cold temp=125) |  |
| Current from VDD_LOGIC with VDD absent, power-down (design review C4) | ≤ 1 uA | transistors | not run | 0.003441 (slow_cold temp=125) / 0.02401 / 0.1278 (fast_cold temp=125) |  |
| Supply current with EN open (design review C5) | ≤ 2 uA | transistors | not run | 0.0478 (slow_cold temp=125) / 0.1193 / 0.3533 (fast_cold temp=125) |  |
| Small-signal gain of the fitted model at 5.8 GHz | ≥ 12 dB | model | not run | 14.62 (slow_hot) / 17.96 / 20.83 (fast_cold) |  |
| Averaging time constant fitted from the node A step | ≤ 10 ns | model | not run | 2.895 (slow_cold) / 3.124 / 3.729 (slow_hot) |  |
| Drift of the mean supply current over the last two 5 ns windows of each model-bench transient | ≤ 1 % | model | not run | 0.1627 (fast_hot) / 0.3004 / 0.6012 (slow_cold) |  |
| Drift of the output tone over the last two 5 ns windows of each model-bench transient | ≤ 0.05 dB | model | not run | 0.01758 (slow_hot) / 0.02343 / 0.03407 (slow_cold) |  |
<!-- end of electrical characteristics -->

The row of the phase turn of the transistors holds the curve bench's figure ampm_pc_deg from
`signoff sim signoff/tahbias.toml curve --corner tt --samples 0` on a clean clone of commit
8ac1d2c, with out_pair, bias_gen and pd_sw extracted; the phase there is read in 2 dB steps from
Pc − 12 dB to Pc + 8 dB, and every step showed settled (0.34% and 0.019 dB over its last two 5 ns
windows). `signoff run signoff/tahbias.toml` in `.ci/run` on a clean clone of commit a747e7c, the
same circuit, gave the same 9.279° at tt.

Figures that no row holds, from the same run with the drawn blocks extracted:

<!-- other figures: written by benches/datasheet.py -->
| Figure | From | Bench | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| Output 1 dB compression point (dBm) | transistors | compress | 6.706 | 4.102 | 3.826 | 8.893 | 8.694 |
| Input 1 dB compression point (dBm) | transistors | compress | -10.26 | -11.79 | -9.683 | -10.94 | -9.163 |
| Supply current at Pc − 10 dB (mA) | transistors | compress | 7.886 | 6.502 | 8.107 | 8.085 | 10.47 |
| Supply current at Pc (mA) | transistors | compress | 21.72 | 17.29 | 18.8 | 19.74 | 23.87 |
| Second harmonic at Pc (dBc) | transistors | compress | -23.3 | -20.68 | -23.04 | -20.71 | -23.27 |
| Third harmonic at Pc (dBc) | transistors | compress | -28.35 | -24.11 | -21.94 | -31.21 | -32.87 |
| AM-PM from Pc − 10 dB to P1dB, 2 dB steps (°) | transistors | curve | 9.279 | 4.24 | 5.303 | 10.68 | 13.76 |
| Input reflection at 5.8 GHz, idle (dB) | transistors | sparam | -16.38 | -14.53 | -11.98 | -26.72 | -18.15 |
| Output reflection at 5.8 GHz, idle (dB) | transistors | sparam | -0.8765 | -0.934 | -0.9395 | -0.8298 | -0.8201 |
| Output 1 dB compression point (dBm) | model | model | 6.962 | 4.18 | 4.031 | 8.462 | 8.771 |
| Back-off current share (%) | model | model | 32.99 | 32.55 | 40.36 | 40.71 | 40.17 |
| Wake time constant, each of two poles (ns) | model | model | 4.69 | 8.007 | 8.296 | 2.048 | 4.645 |
<!-- end of other figures -->

The AM-PM row of the curve bench comes from that run of a747e7c, not from the run of the other
rows. At the fast corners the transistors turn 10.68° (fast_cold) and 13.76° (fast_hot) from
Pc − 10 dB to P1dB; the own row ampm_transistors holds 10° at tt only, as the specification holds
the model's AM-PM at tt.

The output network presents the load line of the output pair to the collector, not its conjugate,
so the output reflection stays near −0.8 dB. The transistor AM-PM above runs from Pc − 10 dB, the
model's row from −20 dBm.

Not met: the own row gain_flatness (gain rise above the small-signal gain, 1.74 dB at fast_hot
against 0.5 dB), listed with its attempts in signoff/pending.

## Typical curves

Every plot below is drawn by benches/plots.py (`make datasheet`) from the tt run folders of the
same sign-off run, with the drawn blocks extracted.

![Gain and supply current against output power](img/compress_tt.png)

![AM-AM and AM-PM of the model and the transistors](img/ampm_tt.png)

The model curve comes from the model bench at tt. The transistor points are the four levels of
the compress bench of that run (Pc − 10, Pc, Pc + 3 and Pc + 6 dB), with the phase referred to
Pc − 10 dB; this picture was drawn before benches/plots.py took its points from the curve bench.
The phase of the transistors peaks near Pc − 2 dB, between those points. Read in 2 dB steps by
the curve bench (`signoff sim signoff/tahbias.toml curve --corner tt --samples 0` on a clean
clone of commit 8ac1d2c, drawn blocks extracted), the transistors turn 9.28° at tt from
Pc − 10 dB to P1dB: +2.07° at Pc − 2 dB against −0.85° at Pc − 10 dB, and −7.2° at the 1 dB
point, interpolated between Pc + 2 and Pc + 4 dB (phases against the small-signal phase). The
model fits its AM-PM terms at the bias of Pc, and above Pc the bias keeps rising, so its phase
turn past Pc is only approximate. The fit leans on Pc, and past about Pc + 6 dB its fifth-order
polynomial turns up again (at tt above −7 dBm input), so the model is not valid there.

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
at the first enable after power-up, when node A starts from 0 V. EN low or open, or VDD_LOGIC
absent, powers the chain down: vddb falls to VSS, both mirrors are cut, node A is held at its
precharge level from VDD_LOGIC while VDD is present, and the supply current falls to leakage. An
open EN is held low by a weak pull-down inside pd_sw. EN needs no clock and no sequence
with the RF, and RF may be present at RFIN in power-down. VBADJ is left open.

## Behavioural model

model/tahbias_pa.va is a Verilog-A model of the chain for system simulation, compiled with OpenVAF
by `make model` into build/model/tahbias_pa.osdi. Its ports are rfin, rfout, en, vdd and vss, with
50 Ω at both RF ports. Its output into a matched load, y, follows these equations:

```
y     = G(b)·[cos θ·x + sin θ·(dx/dt)/ω0] + a2·x² + a3·x³ + a4·x⁴ + a5·x⁵
G(b)  = 10^((g0 + g1·u + g2·u² + g3·u³)/20),   u = ln(b / 1 mA)
θ     = theta1·u + theta2·u² + p2·A² + p4·A⁴
s     = s1·A / (1 + (s1·A/s_sat)^(2·s_smooth))^(1/(2·s_smooth)),   at most sense_max
L     = l0 + l1·s + l2·s² + l3·s³ + l4·s⁴
b     = b1 + b2,   b1 → (1 − slow_share)·L through tau_ave,   b2 → slow_share·L through tau_slow
Idd   = d0 + d1·b + d2·A²
```

x is the voltage at rfin and A its amplitude, taken from the mean square of x over a 0.5 ns pole.
The bias state b is the output-pair reference current in mA, held within bias_min and bias_max (the
range of the fit) where it sets G and θ, and s is the driver collector amplitude that the detector
sees. With EN low, b relaxes to l0 as node A does under its precharge, and the
output and the supply current follow EN through two poles of tau_wake each, which come within
0.5 dB of the end as late as the chain woken at Pc − 10 dB, and fall through two poles of tau_sleep
(1 ns, not fitted) once EN is low. The model keeps no event
functions, because OpenVAF does not compile them correctly.

The model bench (`signoff run`, bench model) fits the parameters at each corner from runs of that
corner: the chain with node A held by a source for the gain against the reference current, the
bias_gen block with a sense tone for the detector law, the chain stepped by 3 dB around Pc for
tau_ave, tau_slow and slow_share (fitted to its reference current), the chain at the
node A level of Pc for the polynomial and AM-PM, and the chain woken from power-down at Pc − 10 dB
for tau_wake. It then runs the model and the chain at Pc.
The fitted parameters of the extracted run are:

<!-- model parameters: written by benches/datasheet.py -->
| Parameter | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| g0 | 21.18 | 20.46 | 17.92 | 23.75 | 21.53 |
| g1 | 0.9042 | 0.6174 | 0.8522 | 0.8185 | 1.342 |
| g2 | -0.5066 | -0.3748 | -1.101 | -0.3667 | -0.6939 |
| g3 | 0.1001 | 0.1105 | -0.1222 | 0.1203 | 0.02498 |
| theta1 | 0.004239 | 0.0002147 | -0.04878 | 0.008948 | -0.005612 |
| theta2 | -0.02552 | -0.02583 | -0.07241 | -0.01561 | -0.04292 |
| bias_min | 0.1438 | 0.08234 | 0.2264 | 0.1156 | 0.3038 |
| bias_max | 1.874 | 1.54 | 1.963 | 1.896 | 2.377 |
| a2 | 20.67 | 18.44 | 8.167 | 65.22 | 29.67 |
| a3 | -907.4 | -1068 | -476.6 | -1753 | -653 |
| a4 | -1021 | -731.6 | -188.3 | -4275 | -1365 |
| a5 | 2.966e+04 | 3.936e+04 | 9889 | 9.809e+04 | 9895 |
| p2 | -6.44 | -0.118 | -7.162 | 2.837 | -8.877 |
| p4 | 110.2 | -95.46 | 146.5 | -294.3 | 128.8 |
| s1 | 5.786 | 6.049 | 4.753 | 6.567 | 5.439 |
| s_sat | 0.585 | 0.5357 | 0.4422 | 0.662 | 0.6112 |
| s_smooth | 0.9928 | 0.8174 | 1.233 | 0.9465 | 1.348 |
| l0 | 0.198 | 0.1372 | 0.2207 | 0.1903 | 0.3009 |
| l1 | 0.296 | 0.334 | 0.2649 | 2.856 | 0.2521 |
| l2 | -9.007 | -8.88 | -6.327 | -40.36 | -5.472 |
| l3 | 96.38 | 81.64 | 74.09 | 213.6 | 92.12 |
| l4 | -124.7 | -106.7 | -100.9 | -245.7 | -121.3 |
| sense_max | 0.4603 | 0.4369 | 0.4468 | 0.4892 | 0.4825 |
| tau_ave | 3.124e-09 | 2.895e-09 | 3.729e-09 | 3.027e-09 | 3.246e-09 |
| tau_wake | 4.69e-09 | 8.007e-09 | 8.296e-09 | 2.048e-09 | 4.645e-09 |
| d0 | 0.003458 | 0.002599 | 0.003605 | 0.003678 | 0.004792 |
| d1 | 15.37 | 15.59 | 13.12 | 16.38 | 15.23 |
| d2 | 0.1559 | 0.1914 | 0.0342 | 0.6095 | -0.004093 |
<!-- end of model parameters -->

To use it in ngspice, load the compiled model (`pre_osdi build/model/tahbias_pa.osdi` in a
.spiceinit or control block) and give the parameters of a corner on a .model card, for example
`n1 rfin rfout en vdd 0 pa` with `.model pa tahbias_pa g0=… tau_ave=…`. The long records on the
model (full compression sweep and AM-PM, bursts, two-tone IM3) are in doc/records/, made by
`make records`, each with the agreement of the model and the transistors at tt.
