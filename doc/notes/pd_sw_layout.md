# pd_sw layout

## Floorplan

The block is 55.5 by 47.2 µm (2619 µm²) and is drawn by one Magic script, layout/pd_sw.tcl, which
places the kit's Magic generators for sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and sg13_hv_pmos
and wires them in the top cell. Every device has the w, l and finger count of design/pd_sw.spice.

![pd_sw layout](../img/pd_sw_layout.png)

The header xmp_head fills the right-hand side as four rows of 32 fingers (10 µm each) inside a
VDD tie ring. The logic fills the left-hand side. From bottom to top it holds:

- the VDD_LOGIC rail over its well tie
- the sg13_lv PMOS row, with xmp_pass in its own well on the right
- the lv channel, four Metal3 tracks
- the sg13_lv NMOS row
- the VSS rail over the substrate tie
- the sg13_hv NMOS row, xmn_shift to xmn_rail from left to right
- the hv channel, two Metal3 tracks
- the sg13_hv PMOS row
- the VDD rail over its well tie

Each inverter is a column whose PMOS and NMOS face each other across a channel. The drains are
joined in Metal2 on the left of the column and the gates in Metal1 on its right, and the nets run
on Metal3 tracks in the channel. Sources reach the rails in Metal1. en_lv rises from the lv
channel to the hv channel on Metal4 at the left edge. The pass switch xmp_pass is drawn as two rows
of 12 fingers, which keeps the block as narrow as the lv gates allow.

The sizes are set in the array `size` at the top of the script (total width, length and fingers,
as in the schematic), with the row counts of the header and of xmp_pass beside it. Rows, columns,
wells and rails follow the sizes, so small changes need no other edit.

| Port | Metal | Where |
|---|---|---|
| EN | Metal3 | left edge, lv channel |
| VDD_LOGIC | Metal2 | left edge, bottom rail |
| VSS | Metal2 | left edge, VSS rail |
| VDD | Metal3 | trunk left of the header, top and bottom edges |
| vddb | Metal3 | trunk right of the header, top and bottom edges |
| pd | Metal4 | top edge |
| nodea, ref, dete | Metal4 | bottom edge |
| avep | Metal2 | bottom edge |

## Wells

| Well | Devices | Tie |
|---|---|---|
| VDD_LOGIC | xmp_in, xmp_en, xmp_pd, xmp_pdb, xmp_nor1, xmp_nor2 | strip under the VDD_LOGIC rail |
| nodea | xmp_pass | strip on its left, wired to nodea in Metal2 |
| VDD | every sg13_hv PMOS and the header | strip under the VDD rail and the header ring |

Wells on different nets are at least 2 µm apart (NW.b1 asks for 1.8 µm). The only substrate tie is
the strip under the VSS rail, and every NMOS bulk is VSS. The generators draw the thick-oxide
marker of the sg13_hv devices.

## Metal widths

The limits are those of the SG13G2 Process Specification, section 2.15 (Maximum Current
Densities): 1 mA/µm on Metal1, 2 mA/µm on Metal2 to Metal5, 0.3 mA per contact and 0.4 mA per via.
They hold for 11 years at 105 °C, and each conductor below has about 30% margin at 3 mA.

| Net | Conductor | Width | Limit |
|---|---|---|---|
| VDD | Metal3 trunk | 1.95 µm | 3.9 mA |
| VDD | Metal3 band over each header half row | 4.3 µm | 8.6 mA |
| vddb | Metal3 trunk | 2.0 µm | 4.0 mA |
| vddb | Metal3 band over each header half row | 4.3 µm | 8.6 mA |
| VSS | Metal2 rail, over a Metal1 rail of the same width | 1.6 µm | 3.2 mA |

The bands meet the trunks in Metal3, so the header current crosses no via outside the fingers.
In the header each of VDD and vddb has more than 1,800 contacts, 1,500 Via1 and 640 Via2 cuts,
where 3 mA needs 10 contacts and 8 vias.

## Build and checks

The commands run from the project root. The GDS needs no fix-up layer, since the block holds no
resistor.

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pd_sw.tcl
    signoff extract signoff/pd_sw.toml pd_sw
    signoff run signoff/pd_sw.toml --only drc,lvs -v
    klayout -zz -r layout/snapshot.py -rd gds=build/gds/pd_sw.gds -rd png=doc/img/pd_sw_layout.png -rd width=1400

The first writes build/gds/pd_sw.gds, and the second writes build/extracted/pd_sw.spice.

`make layout` runs these steps for every drawn block, then extracts each with signoff and writes the extraction with the fingers of each MOS merged to build/merged/pd_sw.spice, which the configurations simulate (see the note on the run time of the extracted blocks).

| Check | Command | Result |
|---|---|---|
| LVS match | `signoff extract signoff/pd_sw.toml pd_sw` | wrote build/extracted/pd_sw.spice |
| LVS | `signoff run signoff/pd_sw.toml --only drc,lvs -v` | PASS, 28 devices and 10 ports match |
| DRC | `signoff run signoff/pd_sw.toml --only drc,lvs -v` | PASS, no violation |

The DRC is the kit's KLayout deck with its maximal rule set. Density rules run only on cells with
density = true, and antenna rules are not run.
