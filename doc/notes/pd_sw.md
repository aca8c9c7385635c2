# pd_sw

pd_sw holds the enable path of the driver and makes power-down the default state of the VDD
domain. EN is buffered by sg13_lv inverters on VDD_LOGIC into en_lv. en_lv drives the gate of an
sg13_hv NMOS pull-down in a single-ended level shifter, whose load is a long-channel sg13_hv PMOS
pull-up to VDD. While EN is low, or while VDD_LOGIC is at 0 V, nothing pulls the shifter down and
the pull-up holds it at VDD, which the rest of the block reads as power-down. A chain of four
sg13_hv inverters turns the shifter output into pd, which drives the 1280 µm sg13_hv PMOS header
from VDD to vddb, its pull-down, and the gate of xms in bias_gen.

The sg13_lv switches sit on the Vbe-level nodes of the bias:

| Switch | Gate | Function |
|---|---|---|
| xmn_dete | en_lv | closes the detector's emitter path while awake |
| xmp_pass | pd_lv | PMOS pass from node A to R_ave, its well on node A |
| xmn_ref | cl_lv | holds the reference and the output-pair base at VSS in power-down |
| xmn_pre | cl_lv | precharges node A to one threshold below VDD_LOGIC |

pd_lv rises slowly through a weak pull-up, so at power-down the detector is cut first and node A
relaxes through the pass device before it opens. cl_lv is the NOR of en_lv and the inverted pass
gate, so the clamp and the precharge come on only after the pass is open, and go off first at
wake.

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

| Node | EN low, VDD_LOGIC present | VDD_LOGIC absent |
|------|---------------------------|------------------|
| pd | VDD | VDD |
| vddb | 0 V | 0 V |
| pass device | off | on, node A drains into the reference |
| reference clamp, precharge | on | off |
| detector switch | off | off |

With VDD_LOGIC absent every sg13_lv gate is at 0 V, vddb is at 0 V and nothing feeds the bias, so
node A and the reference discharge to VSS and no DC path from VDD remains. The next enable then
starts node A from 0 V, which the start-up follower in bias_gen handles.

The row of the configuration signoff/pd_sw.toml holds the rise of vddb to 98% of VDD within 8 ns
of the EN edge, on the extracted pd_sw loaded by the whole chain.

## Design failures

The enable output was first named en, as its complement pd is. SPICE folds case, so the formal
ports EN and en became one node. ngspice gave no error. It tied the output to the EN input inside
the subcircuit and left the net on that port unconnected. No internal net of pd_sw is named en now;
a top-level netlist that carries the EN pin and a net named en has the same clash.
