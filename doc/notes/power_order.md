# Power order

The chain has two supplies and an enable, and a radio may bring them up and down in any order.
The power_order bench runs the two orders that no other bench covers: VDD rising last while
VDD_LOGIC and EN are already high, and VDD_LOGIC falling together with EN while the chain is awake.
Every other order is held by the burst, burst_low and pdown benches.

## Testbench

benches/power_order.sp runs two records on the whole chain, one at −10 dBm available input and one
at Pc, which is 4 dBm less the small-signal gain from an ac analysis of the awake chain at the same
corner, as in the compress bench. The RF source and the load are 50 Ω, and EN is driven through
1 kΩ. Each record holds the three cases in turn:

| Time | Case | Figures (suffix _low_ or _pc_ for the record) |
|---|---|---|
| 0 to 1 ns | VDD at 0 V, VDD_LOGIC and EN high, RF on | |
| 1 to 11 ns | VDD rises to its corner value (case 3) | vce_on_vdd, lv_vmax_vdd, lv_vmin_vdd, veb_rev_vdd |
| 11 to 67 ns | the chain settles | wake, pout, idd, drift_idd, drift_pout over the last two 5 ns windows |
| 67 to 77 ns | VDD_LOGIC and EN fall together to 0 V (cases 1 and 2) | vce_on_logic, lv_vmax_logic, lv_vmin_logic, veb_rev_logic, ref_logic |
| 77 to 135 ns | the chain powers down | vddb_end, idd_end |

EN follows its logic supply down, as it would from a gate on that supply, so its edge in cases 1
and 2 is the 10 ns fall of VDD_LOGIC rather than 100 ps. The chain transient is 270 ns per corner.
The post script, benches/power_order.py, takes the case boundaries from the waveforms: VDD is up
when it reaches 98% of its final value, and the collapse starts when VDD_LOGIC leaves 99% of its
starting value. It fails unless two 5 ns windows fit between the two, and unless the record ends
with vddb under 10% of VDD and the supply current under 1% of its settled value, so that no case is
cut short. Below 10% of VDD nothing on the rail conducts, but the gate of the PMOS mirror in
bias_gen keeps following vddb down (section Findings).

The stress figures use the definitions of the burst bench: the largest collector-emitter voltage
of any HBT while it conducts (the devices and thresholds of tahbias.waveform), the largest voltage
across any sg13_lv device, and the largest reverse emitter-base voltage. lv_vmin is the lowest
voltage on any terminal of an sg13_lv device, lv_vmin_switches the same over the devices of pd_sw
alone. ref_logic is the largest current into the reference through R_ave, (avep − ref)/50 Ω,
during the collapse. The rows take the worst of both records:

| Row | Figure | Limit |
|---|---|---|
| logic_loss_vce_max | logic_loss_vce_max_v | ≤ 1.5 V |
| logic_loss_lv_vmin | logic_loss_lv_vmin_v | ≥ −0.3 V |
| power_order_vce_max | vdd_last_vce_max_v | ≤ 1.5 V |

A run at tt takes 224 s of CPU (`signoff sim` with the bench, both records and the post script).

## Runs

Every figure below comes from `signoff sim signoff/tahbias.toml power_order --corner CORNER
--samples 0`, one corner a run, on the extracted out_pair, bias_gen and pd_sw and the schematics of
the other blocks. The runs before the repair used the same configuration with pd_sw extracted from
its layout before the change, and each pair ran at the same time on the same netlists of the other
blocks. Those netlists of bias_gen and out_pair were working copies with changed detector and
swing-clamp resistors that the committed design does not carry, so the figures of the committed
design are those of the whole sign-off run that the README names.

## Failure

Before the repair the chain failed both rows of the logic-loss case at every corner.

| Figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| logic_loss_vce_max (V), −10 dBm record | **1.799** | **1.758** | **1.639** | **1.851** | **1.734** |
| vce_on_logic_pc (V), Pc record | **1.666** | **1.656** | **1.632** | **1.640** | **1.622** |
| logic_loss_lv_vmin (V), at pd_lv | **−0.518** | **−0.550** | **−0.465** | **−0.530** | **−0.453** |
| ref below 0.3 V after the collapse starts (ns) | 24.6 | 25.7 | 33.3 | 18.9 | 24.9 |
| vddb below 90% of VDD (ns) | 14.2 | 12.9 | 18.3 | 12.2 | 16.6 |

The largest Vce is always on the output top device, 14 to 22 ns after VDD_LOGIC starts to fall.
The only reference clamp that the VDD domain drives, xmn_keep (4 µm, gate pd), comes on as the
header opens, so node A (9.6 pF) keeps feeding the reference through the pass device while vddb and
the top-base divider fall and the collector stays at VDD. xmn_ref, the fast clamp, never comes on,
since its gate enb is driven from VDD_LOGIC. With both supplies of the lv gates gone, node A
falling through the pass pulls its gate pd_lv below VSS through the gate capacitance to its source
and well until the drain junctions of the pass gate driver clamp it, and enb and cl_lv follow the
collapsing logic supply through the gates of their PMOS loads (enb −0.33 V, cl_lv −0.27 V at
fast_cold). The VDD-last case passed at every corner.

## Repair

pd_sw gets a second reference clamp, xmn_clamp, in the VDD domain (doc/notes/pd_sw.md). It is an
sg13_hv NMOS of 64/0.45 µm with about the on-resistance of xmn_ref, driven by a small inverter on
en1, so it comes on two stages after the level shifter and several nanoseconds before pd opens the
header. Node A drains through the pass device and R_ave into it, and the output pair is off before
vddb falls. Two sg13_hv NMOS on pd2 tie enb and pd_lv to VDD_LOGIC in power-down, where they sit
in every other power-down state. The buffer chain, the shifter and the rail pull-down keep their
sizes, since each change to them moved the wake or the power-down current.

| Figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| logic_loss_vce_max (V) | 1.305 | 1.228 | 1.179 | 1.428 | 1.343 |
| vce_on_logic_pc (V) | 1.220 | 1.203 | 1.177 | 1.311 | 1.267 |
| logic_loss_lv_vmin (V) | −0.226 | **−0.319** | −0.180 | −0.259 | −0.175 |
| lowest node of pd_sw (V) | −0.169 | −0.169 | −0.180 | −0.142 | −0.175 |
| ref below 0.3 V after the collapse starts (ns) | 11.6 | 10.2 | 14.9 | 9.8 | 13.6 |
| vddb below 90% of VDD (ns) | 14.7 | 13.4 | 19.1 | 12.5 | 17.1 |
| largest current into the clamps, ref_logic (mA) | 5.88 | 5.51 | 3.63 | 7.95 | 5.85 |

The largest Vce of the case now comes in its first nanoseconds, before anything switches, and is
the stress of the awake chain at −10 dBm, which is Pc + 6.7 dB at fast_cold. The reference falls
2.7 to 4.2 ns before the rail leaves 90% of VDD. Every node of pd_sw stays above −0.18 V. The
lowest sg13_lv node at tt, slow_cold and fast_cold is the gate of the PMOS mirror in bias_gen
(section Findings), which keeps logic_loss_lv_vmin under its limit at slow_cold.

## Other figures of the records

| Figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| power_order_vce_max, VDD last (V) | 1.329 | 1.279 | 1.188 | 1.459 | 1.363 |
| before the repair (V) | 1.329 | 1.281 | 1.189 | 1.459 | 1.362 |
| largest sg13_lv voltage, VDD last, −10 dBm / Pc (V) | 1.447 / 1.402 | 1.352 / 1.306 | 1.290 / 1.288 | 1.530 / 1.381 | 1.369 / 1.366 |
| largest sg13_lv voltage, logic lost, −10 dBm / Pc (V) | 1.353 / 1.253 | 1.291 / 1.240 | 1.238 / 1.233 | 1.428 / 1.320 | 1.331 / 1.317 |
| largest reverse Veb, VDD last, −10 dBm / Pc (V) | 0.171 / 0.111 | 0.174 / 0.128 | 0.173 / 0.169 | 0.168 / 0.078 | 0.167 / 0.098 |
| largest reverse Veb, logic lost, −10 dBm / Pc (V) | 0.305 / 0.219 | 0.261 / 0.209 | 0.262 / 0.258 | 0.351 / 0.189 | 0.336 / 0.218 |
| wake from VDD at 98%, −10 dBm / Pc (ns) | 3.29 / 3.34 | 6.72 / 6.70 | 5.28 / 5.27 | 2.02 / 16.28 | 2.46 / 11.44 |
| output, −10 dBm / Pc (dBm) | 6.82 / 5.53 | 4.83 / 3.95 | 3.83 / 3.76 | 9.19 / 5.85 | 8.62 / 6.15 |
| supply current, −10 dBm / Pc (mA) | 27.1 / 23.5 | 21.0 / 18.2 | 19.8 / 19.7 | 33.3 / 22.2 | 32.3 / 26.5 |
| drift of the supply current, −10 dBm / Pc (%) | −0.08 / −0.35 | 0.21 / 0.26 | −0.40 / −0.43 | 0.01 / −0.68 | −0.07 / −0.59 |
| drift of the output, −10 dBm / Pc (dB) | −0.001 / −0.009 | 0.005 / 0.013 | −0.012 / −0.014 | 0.000 / −0.026 | −0.002 / −0.021 |
| vddb at the end, −10 dBm / Pc (V) | 0.024 / 0.025 | 0.024 / 0.026 | 0.109 / 0.110 | 0.010 / 0.007 | 0.029 / 0.029 |
| supply current at the end, −10 dBm / Pc (µA) | 4.9 / 4.0 | 4.6 / 4.2 | 10.3 / 10.3 | 4.0 / 2.0 | 6.0 / 4.8 |

Each record has settled before the collapse: over the last two 5 ns windows the supply current
moves by at most 0.68% and the output by at most 0.026 dB, under the 1% and 0.05 dB that the burst
rows allow. The chain settles to the output of an ordinary wake: at Pc the burst bench reads
5.78 dBm at fast_cold (`signoff sim signoff/tahbias.toml burst --corner fast_cold --samples 0`,
the same netlists) 80 ns after its EN edge, and this bench 5.85 dBm 56 ns after VDD is up. VDD rising last is the hardest wake of the chain at fast_cold, 1.459 V on
the output top device at −10 dBm against 1.427 V in the burst bench, with 0.04 V to the row.

## Nothing worse

| Figure | Corner | Before | After | Command |
|---|---|---|---|---|
| pd_current (µA) | tt, 125 °C | 0.1193 | 0.1193 | `signoff sim CONFIG pdown --corner tt --samples 0` |
| pd_nologic (µA) | tt, 125 °C | 0.1195 | 0.1195 | as above |
| pd_en_open (µA) | tt, 125 °C | 0.1193 | 0.1193 | as above |
| pd_backfeed (µA) | tt, 125 °C | 0.02401 | 0.02401 | as above |
| wake (ns) | fast_cold | 10.04 | 10.02 | `signoff sim CONFIG burst --corner fast_cold --samples 0` |
| wake at Pc after the gap (ns) | fast_cold | 12.59 | 12.59 | as above |
| burst_pout (dBm) | fast_cold | 5.782 | 5.783 | as above |
| burst_vce_max (V) | fast_cold | 1.429 | 1.427 | as above |
| burst_lv_vmax (V) | fast_cold | 1.430 | 1.430 | as above |
| veb_reverse (V) | fast_cold | 0.479 | 0.476 | as above |
| burst_settled_current (%) | fast_cold | 0.0532 | 0.0534 | as above |
| burst_settled_output (dB) | fast_cold | 0.00215 | 0.00211 | as above |
| rail_rise (ns) | slow_hot | 2.160 | 2.309 | `signoff sim signoff/pd_sw.toml pd_sw --corner slow_hot --samples 0` |

Of the burst figures only the drift of the supply current is larger, by 0.0003 points of a
percent. rail_rise is 0.07 to 0.15 ns longer at every corner (limit 8 ns),
because the clamp driver and the tie gates load the second stage of the chain and the drawn block
is wider; the wake at fast_cold is not longer for it.

In runs on the schematic pd_sw before and after the repair (out_pair and bias_gen extracted, before
the last redraw of those blocks), the wake was unchanged at slow_hot (33.88 ns) and the low-level
wake of burst_low at slow_cold rose from 53.11 to 53.23 ns. That rise comes from the drain
capacitance of xmn_clamp on the reference: without the clamp the same run gave 53.11 ns, and a
clamp of half the width 53.14 ns. Upsizing the shifter and the second stage to win it back raised
the power-down current by 0.4 nA and moved the wake at slow_hot by 0.07 ns, so the chain keeps its
sizes.

## Findings

The gate of the PMOS mirror in bias_gen (net p) falls to about one PMOS threshold below VSS at the
end of every power-down, whatever the order of the supplies. Once the detector stops pulling it
down, p floats, and the gate capacitance of the five mirror devices to their sources and wells on
vddb carries it down with the rail. It reaches −0.32 V at slow_cold in the records above, which
stop with vddb at 24 mV, and −0.33 V when the record runs on until vddb is at 0 V (schematic pd_sw
before the repair, slow_cold, record 250 ns longer). The burst and pdown benches do not see it,
because their records end or start before the rail has discharged. pd_sw cannot hold p, which is
not one of its ports. An sg13_hv NMOS of 1/0.45 µm from p to vddb with its gate on pd, inside
bias_gen, shorts the mirror's gate to its source in power-down, so p follows vddb to 0 V: in a
copy of bias_gen with that device, p never fell below vddb in the collapse at slow_cold and ended
at +0.019 V with the rail (schematic blocks, a record of the collapse alone), against −0.334 V
without it. Until bias_gen has it,
logic_loss_lv_vmin fails at slow_cold through p alone.

The reverse emitter-base voltage of the logic-loss case rose from 0.13 to 0.35 V at fast_cold,
because the reference now falls in about a nanosecond while the output emitters are still charged.
It stays well under the 1 V rating.

RAMP
