# pd_sw

pd_sw holds the enable path of the driver and makes power-down the default state of the VDD
domain. EN is buffered by sg13_lv inverters on VDD_LOGIC into enb and en_lv, and a long-channel
sg13_lv NMOS (0.15/10 µm, gate on VDD_LOGIC) pulls an open EN low, so an open EN means power-down.
en_lv drives the gate of an sg13_hv NMOS pull-down in a single-ended level shifter, whose load is a
long-channel sg13_hv PMOS pull-up to VDD. While EN is low, or while VDD_LOGIC is at 0 V, nothing
pulls the shifter down and the pull-up holds it at VDD, which the rest of the block reads as
power-down. A chain of four sg13_hv inverters turns the shifter output into pd, which drives the
3072 µm sg13_hv PMOS header from VDD to vddb, its pull-down, and the gate of xms in bias_gen. The
header also feeds the driver collector, and drops 34 mV at 10 mA at slow_hot. A second inverter on
en1, in parallel with the second stage, drives pd_clamp, the gate of the reference clamp of the VDD
domain.

The switches sit on the Vbe-level nodes of the bias:

| Switch | Type | Gate | Function |
|---|---|---|---|
| xmn_ref | sg13_lv | enb | holds the reference and the output-pair base at VSS in power-down, on at once when EN falls |
| xmn_clamp | sg13_hv | pd_clamp | the same from the VDD domain, also when VDD_LOGIC is lost; on before the header opens |
| xmn_keep | sg13_hv | pd | holds the reference off at wake until the header is on |
| xmn_tie_enb, xmn_tie_gate | sg13_hv | pd2 | hold enb and pd_lv at VDD_LOGIC in power-down |
| xmp_pass | sg13_lv | pd_lv | PMOS pass from node A to R_ave, its well on node A |
| xmn_pre, xmn_feed | sg13_hv | cl_lv, VDD | precharge node A to one threshold below VDD_LOGIC, only while VDD is present |
| xmn_dete | sg13_lv | dgate | closes the detector's emitter path while awake |

At power-down the reference clamp comes on with EN, so node A drains into it through the pass
device while the mirror dies. xmn_clamp follows two stages later from the VDD domain. It is sized
like xmn_ref: 64/0.45 µm in 16 fingers has 34 Ω at tt against 34 Ω, and stays within 30% of it at
every corner (operating point at 0.1 V across each device, the gates at VDD and VDD_LOGIC). It is
the clamp that acts when VDD_LOGIC and EN collapse together, since enb then never rises, and it
comes on several nanoseconds before pd opens the header, so the output pair is off before vddb and
the top-base divider fall. pdb falls slowly through a weak NMOS (0.15/2 µm), and only then does
xmp_gate open the pass. cl_lv is the NOR of en_lv and pdb, so the precharge comes on only after the
pass is open. At wake pdb rises at once and the precharge goes off, but pd_lv falls only through
xmn_gate, whose gate is vddb, so the pass closes once the rail is up. dgate rises over a few
nanoseconds through a weak PMOS (0.15/4 µm): the driver collector now rises with vddb, its step
reaches the detector bases through the sense capacitors, and the detector must not start before
that step has decayed (doc/notes/wake.md).

When VDD_LOGIC collapses, enb, pd_lv and the other sg13_lv gates lose their drivers. Node A
falling through the pass into xmn_clamp would pull pd_lv, the gate of the 120 µm pass, below VSS
through the gate capacitance to its source and well, and enb follows the falling logic supply
through the gates of its PMOS loads. Two small sg13_hv NMOS with their gates on pd2 tie both nodes
to VDD_LOGIC in power-down, which is where they rest in every other power-down state, so they
carry no current there. The tie of enb is weak (0.3/1 µm) so that xmn_in pulls enb down at wake
while pd2 is still high, and the tie of pd_lv (2/0.45 µm) holds the pass gate against node A
draining. pd2 falls before pd at wake, so both ties and xmn_clamp are off before the header turns
on (doc/notes/power_order.md).

## Ports

| Port | Direction | Domain | Function |
|------|-----------|--------|----------|
| EN | input | VDD_LOGIC | enable, high active, asynchronous |
| VDD_LOGIC | supply | 1.08 to 1.32 V | input buffer and switch gates |
| VDD | supply | 1.9 to 2.1 V | shifter, chain and header |
| VSS | ground | | |
| vddb | output | VDD | switched rail for the bias branches, mirrors and driver bias |
| pd | output | VDD | at VDD in power-down, 0 V awake |
| nodea | inout | | node A, source and well of the pass device |
| avep | inout | | node A side of R_ave |
| ref | inout | | HBT mirror reference, clamped in power-down |
| dete | inout | | detector emitter return |

## Power-down state

| Node | EN low or open, both supplies | VDD_LOGIC absent | VDD absent |
|------|---------------------------|------------------|------------|
| pd | VDD | VDD | 0 V |
| vddb | 0 V | 0 V | 0 V |
| pass device | off | on, node A drains into the clamps until it is one threshold above pd_lv | on |
| reference clamp xmn_ref | on | off | on |
| reference clamp xmn_clamp | on | on | off |
| ties of enb and pd_lv | on | on, to 0 V | off |
| precharge | on | off | off, xmn_feed has no gate drive |
| detector switch | off | off | off |

With VDD_LOGIC absent every sg13_lv gate is at 0 V, vddb is at 0 V and nothing feeds the bias, so
the reference discharges to VSS, node A drains into the clamps until the pass turns off about one
PMOS threshold above its gate (0.3 to 0.5 V) and then slowly by leakage, and no DC path from VDD
remains. The next enable then
starts node A from 0 V, which the start-up follower in bias_gen handles. With VDD absent the
precharge path is cut by xmn_feed, so VDD_LOGIC does not feed the VDD domain through the drain
junctions of the series PMOS and the mirror.

The pdown bench holds these states at 125 °C: both supplies with EN low, VDD_LOGIC absent, EN open,
and VDD held at 0 V through 10 kΩ. At tt (`signoff sim signoff/tahbias.toml pdown --corner tt
--schematic`) the supply currents were 0.12 µA in the first three, and the current from VDD_LOGIC
with VDD absent 0.024 µA (own row pd_backfeed, 1 µA).

The row of the configuration signoff/pd_sw.toml holds the rise of vddb to 98% of VDD within 8 ns
of the EN edge, on the extracted pd_sw loaded by the whole chain.

## Design failures

The enable output was first named en, as its complement pd is. SPICE folds case, so the formal
ports EN and en became one node. ngspice gave no error. It tied the output to the EN input inside
the subcircuit and left the net on that port unconnected. No internal net of pd_sw is named en now;
a top-level netlist that carries the EN pin and a net named en has the same clash.
