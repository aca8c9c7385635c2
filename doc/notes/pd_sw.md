# pd_sw

pd_sw holds the enable path of the driver and makes power-down the default state of the VDD domain. The CMOS input EN is buffered by two sg13_lv inverters on VDD_LOGIC. Their output drives the gate of an sg13_hv NMOS pull-down in a single-ended level shifter, whose load is a long-channel sg13_hv PMOS pull-up to VDD. While EN is low, or while VDD_LOGIC is at 0 V, nothing pulls the shifter down and the pull-up holds it at VDD, which the rest of the block reads as power-down. A chain of four sg13_hv inverters on VDD turns the weak shifter output into the full-swing pd signal, and a fifth inverter gives its complement en_hv.

When enabled, pd turns on a 1280 µm sg13_hv PMOS header from VDD to the switched rail vddb and en_hv turns on the detector series switch. In power-down, pd turns on the pull-down of vddb and the clamps of nodea and ref. The chain is skewed towards the enable edge so that the header gate falls fast, and the power-down edge is left slow because only nodea has a timing limit in that direction. The weak pull-up draws a few µA while enabled and has no path to VSS in power-down. No sg13_lv device connects to VDD.

## Ports

| Port | Direction | Domain | Function |
|------|-----------|--------|----------|
| EN | input | VDD_LOGIC | enable, high active, asynchronous |
| VDD_LOGIC | supply | 1.08 to 1.32 V | input buffer supply |
| VDD | supply | 1.9 to 2.1 V | shifter, buffers and header |
| VSS | ground | | |
| vddb | output | VDD | switched rail for bias resistors and mirrors |
| pd | output | VDD | at VDD in power-down, 0 V when enabled |
| en_hv | output | VDD | complement of pd |
| nodea | inout | VDD | clamped to VSS in power-down |
| ref | inout | VDD | HBT mirror reference, clamped to VSS in power-down |
| dete | inout | VDD | detector emitter, switched to VSS when enabled |

## Power-down state

The same levels hold with EN low and with VDD_LOGIC at 0 V.

| Node | Power-down voltage | Held by |
|------|--------------------|---------|
| pd | VDD | last buffer PMOS |
| en_hv | 0 V | fifth inverter NMOS |
| vddb | 0 V | rail pull-down, header off |
| nodea | 0 V | nodea clamp |
| ref | 0 V | ref clamp |
| dete | set by the detector | series switch open |

## Results

Each figure comes from `signoff sim signoff/tahbias.toml pd_sw --corner CORNER` on the schematic with the options method=gear and reltol=1e-4. The rail load is 800 Ω and 20 pF unless stated.

| Figure | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|--------|-------|----|-----------|----------|-----------|----------|
| vddb_rise_ns | 8 at slow_cold | 1.75 | 2.03 | 2.69 | 1.22 | 1.70 |
| vddb_rise_4k_ns (4 kΩ load) | | 1.70 | 1.96 | 2.56 | 1.20 | 1.65 |
| header_drop_mv | | 13.7 | 14.5 | 18.9 | 10.2 | 13.9 |
| header_drop_2m5_mv (scaled to 2.5 mA) | 25 | 13.8 | 15.4 | 20.1 | 9.8 | 13.3 |
| header_drop_4k_mv (4 kΩ load) | | 2.75 | 2.90 | 3.78 | 2.05 | 2.77 |
| nodea_fall_ns | 200 | 32.9 | 33.3 | 52.7 | 22.3 | 36.5 |
| nodea_fall_nologic_ns | 200 | 37.0 | 35.9 | 56.3 | 27.2 | 42.0 |
| idd_pd_ua | 2 at fast_hot (stretch) | 0.00009 | 0.0000009 | 0.020 | 0.00003 | 0.155 |
| idd_nologic_ua | 2 at fast_hot (stretch) | 0.0010 | 0.0005 | 0.024 | 0.0002 | 0.157 |
| idd_on_ua (without the rail load) | about 20 | 2.98 | 2.80 | 1.80 | 4.81 | 2.93 |
| ilogic_ua | 10 | 0.0001 | 0.000005 | 0.0006 | 0.0001 | 0.022 |
| dete_ron_ohm | 10 | 5.12 | 4.47 | 8.36 | 3.46 | 6.33 |
| ref_ron_ohm | 200 | 86.0 | 74.4 | 141 | 57.8 | 107 |
| nodea_leak_na (at 1.4 V, enabled) | | 0.0002 | 0.000002 | 0.016 | 0.000005 | 0.27 |
| ref_leak_na (at 1.0 V, enabled) | | 0.0007 | 0.000002 | 0.077 | 0.00002 | 1.26 |
| lv_vmax_v | 1.65 | 1.26 | 1.18 | 1.16 | 1.37 | 1.35 |

The header drop is measured with the 800 Ω load, which draws only 2.37 mA at 1.9 V, so the bench also scales it to 2.5 mA through the header resistance. lv_vmax_v is the largest spread between the highest and lowest sg13_lv net at any time, which bounds every terminal pair of every sg13_lv device. The power-down leakage at fast_hot, including the enabled-state leakage of the nodea and ref clamps, stays below 0.16 µA, well inside the 2 µA stretch target.

## Bench

The bench cycles EN low, high, low and high again, driven through 1 kΩ with 100 ps edges. It then removes VDD_LOGIC while EN is still high, and EN follows VDD_LOGIC down. Bench switches disconnect the 1.4 V driver of nodea and the 1.0 V driver of ref at each power-down, so that only the clamps discharge those nodes. A 0.2 mA source into dete while enabled gives the switch resistance, and a 100 µA source into ref in power-down gives the clamp resistance. A second transient repeats the enable edge with a 4 kΩ rail load.

## Design failures

The enable output was first named en, as its complement pd is. SPICE folds case, so the formal ports EN and en became one node. ngspice gave no error. It tied the output to the EN input inside the subcircuit and left the net on the seventh port unconnected. The output is now named en_hv, in the same port position. A top-level netlist that carries the EN pin and a net named en has the same clash.
