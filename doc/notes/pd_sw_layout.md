# pd_sw layout

## Floorplan

The block is 108.2 by 53.6 µm (5795 µm²) and is drawn by one Magic script, layout/pd_sw.tcl, which
places the kit's Magic generators for sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and sg13_hv_pmos
and wires them in the top cell. Every device has the w, l and finger count of design/pd_sw.spice.

![pd_sw layout](../img/pd_sw_layout.png)

The header xmp_head fills the right-hand side, 52.6 µm wide. It is drawn as two halves of four rows
of 32 fingers (12 µm each), with a VDD well tie between the halves and a VDD tie ring around both.
Two TopMetal1 trunks, 8 µm wide, run over the header from the bottom of its ring to the top edge
of the block: VDD a third of the way in from the left and vddb a third of the way in from the right. In
each row the VDD band (Metal3 and Metal4 over the lower half of the fingers) and the vddb band (the
same over the upper half) meet their trunk through a Via4 and TopVia1 array.

The logic fills the left-hand 49.6 µm. From bottom to top it holds:

- the VDD_LOGIC rail over its well tie
- the sg13_lv PMOS row, with xmp_pass in its own well on the right
- the lv channel, eight Metal3 tracks
- the sg13_lv NMOS row, which also holds the sg13_hv ties xmn_tie_enb and xmn_tie_gate and the
  sg13_hv precharge pair xmn_pre and xmn_feed
- the VSS rail over the substrate tie
- the sg13_hv NMOS row, xmn_shift to xmn_hold from left to right, then the reference clamp
  xmn_clamp
- the hv channel, four Metal3 tracks
- the sg13_hv PMOS row
- the VDD rail over its well tie

Each inverter is a column whose PMOS and NMOS face each other across a channel. The drains are
joined in Metal2 on the left of the column and the gates in Metal1 on its right, and the nets run
on Metal3 tracks in the channel. Sources reach the rails in Metal1. The EN pull-down xmn_pull
(l = 10 µm) is the leftmost lv column, and its gate runs in Metal1 down the left edge to the
VDD_LOGIC rail. xmp_gate has no NMOS partner in its column. The lv NMOS row ends with xmn_dete and
xmn_ref, then the two ties and xmn_pre and xmn_feed. The ties start about 2 µm from xmn_ref so
that the thick-oxide marker keeps its spacing. Their gate contacts face the VSS rail, where a
Metal1 line joins them and a Metal5 riser takes pd2 up to the hv channel, and their drains and
sources go down in Metal2 to the enb, pd_lv and VDD_LOGIC tracks of the lv channel. Their Metal1
is lengthened downward only, since upward it would meet the gate contact row.

The hv inverter column of the clamp driver (xmp_cd, xmn_cd) stands between the second and third
stages. en1 reaches its gate on the first hv track, and its output pd_clamp runs on the fourth
track to xmn_clamp, while pd2 runs on the third track to the riser of the ties. The sg13_hv NMOS
row continues past xmn_rail with xmn_keep, xmn_gate and xmn_hold. Their gates take
pd, vddb and pdb. pd and vddb are already on the hv tracks, and pdb, pd_lv (the drain of xmn_gate)
and ref (the drain of xmn_keep) come up from the lv channel on Metal4 risers. en_lv rises on Metal4
at the left edge. vddb reaches the header bands on a 2 µm Metal4 strap.

xmn_clamp (16 fingers of 4 µm) hangs from the top of the hv NMOS row over xmn_ref, with its gate
row toward the hv channel. Each drain stripe carries Metal2 over its whole finger and Via2 and
Via3 up to a Metal4 plate, which stops 0.25 µm below the Metal4 strap that takes vddb to the
header. A Via4 array joins the plate to Metal5, and one Metal5 line, 10.3 µm wide, runs from the
plate down to the bottom edge and takes in the reference line of xmn_ref. The source stripes reach
the VSS rail in Metal1 and in Metal2 and Metal3 0.5 µm wide, and the Metal3 of the rail runs on as
far as the clamp.

The pass switch xmp_pass is drawn as two rows of 12 fingers. Its sources leave through Via2 and Via3
along the stripes of the upper row into a Metal4 plate (nodea), and its drains through those of the
lower row into a second plate (avep). The nodea plate reaches the bottom edge by a 2.8 µm Metal4 arm
on the left of the switch. xmn_ref and xmn_dete carry Via2 and Via3 along every drain stripe up to a
Metal4 plate over the device, and each plate drops through a Via4 array to a 2.8 µm Metal5 line to
the bottom edge. Their sources reach the VSS rail in Metal1, Metal2 and a Metal3 strip, and the
rail carries Metal3 as far as xmn_ref.

On a finger under 0.3 µm the generator widens the source and drain ends of the diffusion. The
script then spaces those stripes by l + 0.44 µm, keeps the gate contact row to half the gate length
and leaves it unjoined, because the full row comes within 0.18 µm of the widened contacts (M1.b).
This applies to xmn_pull, xmn_pdb and xmp_dg (w = 0.15 µm).

The sizes are set in the array `size` at the top of the script (total width, length and fingers,
as in the schematic), with the row counts of the header and of xmp_pass, the number of header
halves, the TopMetal1 trunk width and the half width of the port lines beside it. Rows, columns,
wells, rails and plates follow the sizes, so small changes need no other edit.

## Ports and probed nets

| Port | Metal | Where |
|---|---|---|
| EN | Metal3 | left edge, lv channel |
| VDD_LOGIC | Metal2 | left edge, bottom rail |
| VSS | Metal2 | left edge, VSS rail |
| VDD | TopMetal1 | left trunk over the header, top edge |
| vddb | TopMetal1 | right trunk over the header, top edge |
| pd | Metal4 | top edge, left of the header |
| nodea, avep | Metal4 | bottom edge, under xmp_pass |
| ref | Metal5 | bottom edge, 10.3 µm line over xmp_pass and the ties |
| dete | Metal5 | bottom edge, over xmp_pass |

The inner nets that the testbenches probe carry a label in the top cell, so the extracted netlist
keeps their names.

| Net | Metal | Where |
|---|---|---|
| enb, en_lv, pd_lv, pdb, cl_lv, dgate | Metal3 | lv channel track |
| pd2, pd_clamp | Metal3 | hv channel track |
| nor1 | Metal2 | PMOS bar of the nor |
| prech | Metal2 | bar between xmn_pre and xmn_feed |
| hold | Metal2 | bar between xmn_gate and xmn_hold |
| shift | Metal2 | drain bar of xmn_shift |

## Wells

| Well | Devices | Tie |
|---|---|---|
| VDD_LOGIC | xmp_in, xmp_en, xmp_dg, xmp_pdb, xmp_gate, xmp_nor1, xmp_nor2 | strip under the VDD_LOGIC rail |
| nodea | xmp_pass | strip on its left, wired to nodea in Metal1 to Metal4 |
| VDD | every sg13_hv PMOS and the header | strip under the VDD rail, the header ring, and a strip between the header halves |

Wells on different nets are at least 2 µm apart (NW.b1 asks for 1.8 µm). No point of the header
diffusion is more than 14 µm from a tie (LU.a allows 20 µm). The only substrate tie is the strip
under the VSS rail, and every NMOS bulk is VSS. The generators draw the thick-oxide marker of the
sg13_hv devices.

## Current density

The limits are those of the SG13G2 Process Specification, section 2.15 (Maximum Current
Densities): Metal1 1 mA/µm (0.36 mA for widths of 0.16 to 0.36 µm), Metal2 to Metal5 2 mA/µm
(0.6 mA for widths of 0.2 to 0.3 µm), TopMetal1 15 mA/µm, 0.3 mA per contact, 0.4 mA per Via1 to
Via4 cut and 1.4 mA per TopVia1 cut. They hold for 11 years at 105 °C. The block must also run at
125 °C, where the same lifetime allows roughly half the current (Black's equation with a current
exponent of 2 and an activation energy near 0.9 eV), so a margin of 2 over the rated figure is the
target.

The header current is sized at 40 mA, the switched rail in overdrive at the fast corners (33 mA)
with some allowance. Each row carries a quarter of it. nodea, avep and dete are sized at 2.5 mA and
2 mA. ref and the VSS return of xmn_clamp are sized at the largest current into the reference that
the power_order bench prints (ref_logic_low_ma, 7.8 mA at fast_cold on the extracted blocks, with
`signoff sim` of that bench at every corner), which is node A draining through the pass into
xmn_clamp for about a nanosecond after VDD_LOGIC is lost. The gate net pd_clamp carries about
0.4 mA for a nanosecond at each edge while the 64 µm gate charges.

| Net | Largest current and its source | Conductor | Width | Cuts | Limit | Margin |
|---|---|---|---|---|---|---|
| VDD | 40 mA, whole header | TopMetal1 trunk | 8.0 µm | | 120 mA | 3.0 |
| vddb | 40 mA, whole header | TopMetal1 trunk | 8.0 µm | | 120 mA | 3.0 |
| VDD, vddb | 10 mA, one header row | trunk tap, each row | 7.2 by 5.2 µm | 165 Via4, 48 TopVia1 | 66 mA, 67 mA | 6.6 |
| VDD, vddb | 6.7 mA, two thirds of a row | band, Metal3 and Metal4 | 5.3 µm each | 1188 Via3 | 21 mA | 3.2 |
| VDD, vddb | 0.31 mA, two of 256 fingers | header stripe to band | 0.2 µm Metal2 | 13 Via2 | 5.2 mA | 17 |
| nodea | 2.5 mA, xmp_pass | Metal4 arm to the bottom edge | 2.8 µm | | 5.6 mA | 2.2 |
| nodea | 2.5 mA, xmp_pass | Metal4 plate over the upper row | 5.0 µm | 66 Via2, 66 Via3 | 10 mA, 26 mA | 4.0 |
| avep | 2.5 mA, xmp_pass | Metal4 plate over the lower row | 6.5 µm | 77 Via2, 77 Via3 | 13 mA, 31 mA | 5.2 |
| nodea, avep | 0.42 mA, four of 24 fingers | xmp_pass stripe to its plate | 0.2 µm Metal2 | 11 Via2, 11 Via3 | 4.4 mA | 10 |
| nodea, avep | 0.21 mA, two fingers of the far row | xmp_pass stripe, Metal2 alone | 0.2 µm | | 0.6 mA | 2.9 |
| ref | 7.8 mA, xmn_clamp | Metal5 line to the bottom edge, with xmn_ref | 10.3 µm | | 20.6 mA | 2.6 |
| ref | 7.8 mA, xmn_clamp | drain plate, Metal4 and Metal5 | 13.7 by 2.4 µm | 140 Via4 | 56 mA | 7.2 |
| ref | 0.98 mA, two of 16 fingers | xmn_clamp drain stripe | Metal2 0.3 µm | 5 Via2, 5 Via3 | 2.0 mA | 2.0 |
| ref | 1.25 mA, two of four fingers | xmn_ref drain stripe | 0.2 µm Metal2 | 11 Via2, 11 Via3 | 4.4 mA | 3.5 |
| dete | 2.0 mA, xmn_dete | Metal5 line to the bottom edge | 2.8 µm | 50 Via4 | 5.6 mA, 20 mA | 2.8 |
| dete | 1.0 mA, two of four fingers | xmn_dete drain stripe | 0.2 µm Metal2 | 11 Via2, 11 Via3 | 4.4 mA | 4.4 |
| VSS | 1.25 mA, two fingers of xmn_ref | source stripe to the rail | Metal1 0.3, Metal2 0.26, Metal3 0.2 µm | | 1.56 mA | 1.25 |
| VSS | 1.0 mA, two fingers of xmn_dete | source stripe to the rail | Metal1 0.3, Metal2 0.26, Metal3 0.2 µm | | 1.56 mA | 1.56 |
| VSS | 0.98 mA, two of 16 fingers of xmn_clamp | source stripe to the rail | Metal1 0.26, Metal2 0.5, Metal3 0.5 µm | | 2.36 mA | 2.4 |
| VSS | 7.8 mA, xmn_clamp | rail, Metal1 to Metal3 | 1.6 µm each | 110 Via2 | 8.0 mA | 1.0 |
| pd_clamp | 0.4 mA, gate of xmn_clamp at each edge | hv channel track, Metal3 | 0.3 µm | single Via2 | 0.6 mA | 1.5 |

xmn_ref and xmn_dete never conduct together, since enb turns one on and the other off, so the VSS
rail carries at most the larger of the two. xmn_clamp comes on only in power-down, after the
detector switch has opened. Every other logic net, the ties among them, is under 0.1 mA and runs on
wires and single cuts rated at 0.36 mA or more.

## Build and checks

The commands run from the project root. The GDS needs no fix-up layer, since the block holds no
resistor.

    make build/merged/pd_sw.spice
    signoff run signoff/pd_sw.toml
    klayout -zz -r layout/snapshot.py -rd gds=build/gds/pd_sw.gds -rd png=doc/img/pd_sw_layout.png -rd width=1400

The first runs the Magic script, layout/fix_gds.py, `signoff extract` and layout/merge_fingers.py,
and writes build/merged/pd_sw.spice, which the configurations simulate (see the note on the run time
of the extracted blocks). That netlist names every port and probed net above.

| Check | Command | Result |
|---|---|---|
| LVS | `signoff run signoff/pd_sw.toml` | PASS, 39 devices and 10 ports match |
| DRC | `signoff run signoff/pd_sw.toml` | PASS, no violation |
| PEX | `signoff run signoff/pd_sw.toml` | PASS, 1226 fF of wiring |
| rail_rise | `signoff run signoff/pd_sw.toml`, corners tt, slow_cold, slow_hot, fast_cold, fast_hot | PASS, 2.31 ns at slow_hot (at most 8 ns), 0.98 ns at best |

rail_rise is the time from the EN edge to vddb at 98% of VDD, simulated on the extracted pd_sw
with the extracted out_pair and bias_gen as its load. The DRC is the kit's KLayout deck with its
maximal rule set. Density rules run only on cells with density = true, and antenna rules are not
run.

## Open items

- The source stripes of xmn_ref reach the VSS rail with a margin of 1.25, and those of xmn_dete
  with 1.56, below the target of 2. Each inner stripe carries two of the four fingers, and at the
  0.51 µm stripe pitch only one of source and drain can have Metal3 strips of full width.
- The current density is checked by hand from the drawn widths and cut counts. Neither signoff nor
  the kit's DRC deck checks it, and the extraction has no resistance, so the share of each layer
  in a stack is not simulated.
- The header voltage drop at 40 mA was not simulated on the extracted netlist.
- The VSS rail carries the 7.8 mA peak of xmn_clamp with a margin of 1.0. The rail is 1.6 µm in
  Metal1 to Metal3, and Metal4 cannot run along it, since the risers from the lv channel cross it.
- The node A path through xmp_pass (nodea arm 2.8 µm, 5.6 mA) was not redrawn. It carries the
  7.8 mA peak when VDD_LOGIC is lost, and at every ordinary power-down edge node A drains through
  it into xmn_ref with a peak of 13.7 mA at fast_cold ((avep − ref)/50 Ω in the burst record at
  the EN fall, `signoff sim signoff/tahbias.toml burst --corner fast_cold --samples 0` on the
  extracted blocks; the burst bench prints no such figure). Both last about a nanosecond. The ref
  line now has 20.6 mA of rating for the same peak.
- The picture in doc/img/pd_sw_layout.png shows the block before the reference clamp of the VDD
  domain and the ties were added.
