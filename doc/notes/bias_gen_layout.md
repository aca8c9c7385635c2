# bias_gen layout

The layout of bias_gen is drawn by one Magic script, layout/bias_gen.tcl, from the kit's Magic device generators and the npn13G2 cell of sg13g2_pr.gds. The block is 144.6 by 110.2 µm (15,935 µm²). Device sizes are variables at the top of the script, and the rows above the capacitors follow the size of xcave.

![bias_gen layout](../img/bias_gen_layout.png)

## Floorplan

The node A capacitor xcave fills the lower left corner. MIM.g allows at most 5625 µm² in one MIM device, so the 80 by 80 µm capacitor of the schematic is drawn as two 40 by 80 µm parts in parallel, with their top plates merged in TopMetal1. LVS adds parallel capacitors, and the extra 160 µm of perimeter adds about 6 fF at the 40 aF/µm of the process specification. The other capacitors stand in two columns on its right, xce, xcs and xcvb in the first and xcet, xcsb and xcdc in the second, and xcvb2 is placed in the upper right corner. All bottom plates on VSS are joined in Metal5.

Above the capacitors, from bottom to top, are:

1. a line of rppd resistors (xrv, xrta, xrtb and xrdb on the left, xreu, xre and xret under xce) with the db and ed tracks in Metal3 over it,
2. the law row of twenty npn13G2,
3. the dc, vb and vbadj tracks (vbadj is the tap of the threshold section),
4. the transistor row (xmkill, xmst, xms, the mirror, xm5 and xmc from left to right) beside the threshold row,
5. xrst along the top edge.

The top plates of the lower capacitors leave in TopMetal1 to small Metal5 islands and reach their nets in Metal4, which runs under the VSS plates and passes the law row between devices or beyond its end. The sense plates of xcs and xcsb are joined by a TopMetal1 bridge. Node A reaches the xms drains through a 4.2 µm TopMetal1 strap from the top plate of xcave. xrave sits at the right edge, where avep and ref leave in Metal3. dbias rises from the drain of xm5 in Metal4 over xrst to the top edge.

## Ports

| Port | Layer | Place (µm) |
|------|-------|------------|
| sense | TopMetal1 | bridge between xcs and xcsb (112.2, 39.5) |
| nodea | TopMetal1 | strap from xcave (10.2, 86.2) |
| avep | Metal3 | right edge (144.3, 84.2) |
| ref | Metal3 | right edge (144.3, 86.8) |
| dete | Metal3 | joint of xre and xret (91.0, 82.9) |
| vbadj | Metal3 | track of the threshold tap (30.0, 95.6) |
| vddb | Metal3 | left edge (0.3, 100.5) |
| pd | Metal4 | top edge (15.6, 109.9) |
| VDD | Metal4 | top edge (6.1, 109.9) |
| VSS | Metal5 | bottom plate of xcave (41.2, 80.8) |
| dbias | Metal4 | top edge (46.0, 109.9) |

## Matching

The law row holds, from left to right, X D V D D V D D V D D V D D V D D V D X, where D is a law-section device (xqd0 to xqd11), V a reference diode (xqv0 to xqv5) and X a dummy. Both groups have their centroid at the centre of the row. The threshold row, X T T T T T T X, is placed upside down above the dc track and half a pitch off the law row, so that its collector straps fall between those of the law row. The dummies of both rows have collector, base and emitter on VSS, so LVS drops them.

The mirror is one sg13_lv_pmos diffusion of 22 fingers of 10 µm. The 20 active fingers form ten drain pairs in the order A A B A A A A B A A, where B is xm0 and A one of xm1 to xm4, so both have their centroid at the centre. The two end fingers are dummies with gate, source and drain on vddb, which LVS drops. The gates of the active fingers share one Metal1 bar, which is joined to the two xm0 drains.

xm5 is a separate diffusion of two 2.5 µm fingers at the right end of the row, beyond the right dummy and the right well tie, so the order of the mirror and both of its dummies are unchanged. Its fingers have the length of the mirror but a quarter of its finger width, and it stands outside the common centroid, so its current follows xm0 less closely than that of xm1 to xm4. The vddb row crosses its fingers and takes both sources, the bottom gate bar is taken down in Metal1 to the p row, and the drain leaves above the vddb row.

## Wells and ground

The mirror well is tied to vddb by nSD ties on both sides, so that no P+ diffusion is more than 20 µm from a tie (LU.a). The well extends past the right tie over xm5, whose diffusion starts 0.45 µm from that tie. xms has its own well with a thick-oxide tie on VDD, 1.9 µm from the mirror well, where NW.b1 asks for 1.8 µm. There is one ground net. The npn rings carry contacted Metal1 ties, the NMOS ties beside xmkill and xmc join the ring of the law row in Metal1, and five via stacks from its lower ring bar reach the Metal5 bottom plates.

## Current density

The limits are those of the SG13G2 Process Specification, section 2.15 (11 years at 105 °C). Each source or drain stripe of xms and the mirror carries at most 0.25 mA, on 0.3 µm of Metal1 (0.36 mA) and 0.2 µm of Metal2 (0.6 mA).

| Net | Current | Narrowest metal | Cuts |
|-----|---------|-----------------|------|
| vddb | 3.1 mA | Metal3 row, 1.6 µm (3.2 mA) | 4 Via2 on each mirror source stripe |
| q | 2 mA | Metal3 row, 1.2 µm (2.4 mA) | 3 Via2 on each drain or source stripe |
| nodea | 2 mA | Metal3 row, 1.2 µm (2.4 mA) | 14 Via3, 14 Via4 and 8 TopVia1 (11.2 mA) at the strap |
| avep, ref | 2 mA | Metal3, 1.2 µm (2.4 mA) | 11 contacts (3.3 mA), 9 Via1 and 18 Via2 on each head of xrave |
| dc, p | 0.5 mA | Metal4 drop to the dc track, 0.6 µm (1.2 mA) | 2 Via3 (0.8 mA) at each end |

The wiring of xm5 is sized for 0.1 mA, the most that dbias carries (the driver schematic gives about 40 µA near full power), and keeps at least a factor of two below every limit for operation at 125 °C. The margin is the limit over the current. The vddb share of xm5 is included in the vddb row above. The row of the xmc sources (dc) is extended to the left to reach its Metal4 drop, since the cascode moved 2.6 µm to the right to make room for xm5.

| Net | Current | Layer | Width | Cuts | Limit | Margin |
|-----|---------|-------|-------|------|-------|--------|
| dbias | 0.1 mA | Metal1, drain stripe of xm5 | 0.3 µm | 7 contacts (2.1 mA) | 0.36 mA | 3.6 |
| dbias | 0.1 mA | Metal2, drain stripe of xm5 | 0.2 µm | 6 Via1 (2.4 mA) | 0.6 mA | 6 |
| dbias | 0.1 mA | Metal3 pad | 0.4 µm | 2 Via2 (0.8 mA) | 0.8 mA | 8 |
| dbias | 0.1 mA | Metal4 to the top edge | 0.6 µm | 2 Via3 (0.8 mA) | 0.8 mA | 8 |
| vddb | 0.05 mA a source stripe | Metal1 and Metal2 stripes of xm5 | 0.3 and 0.2 µm | 7 contacts, 6 Via1 and 4 Via2 a stripe | 0.36 mA | 7.2 |
| p | gate only | Metal1 from the gate bar of xm5 to the p row | 0.3 µm | 2 Via1, 2 Via2 | | |
| dc | 0.5 mA | Metal3 row of the xmc sources | 1.2 µm | | 2.4 mA | 4.8 |

## Build and checks

The GDS is built from the project root by two commands:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bias_gen.tcl
python3 layout/fix_gds.py build/gds/bias_gen.gds
```

Magic writes build/gds/bias_gen.gds, and fix_gds.py adds EXTBlock to the eight rppd cells and EXTBlock and nSD to the rhigh cell. The checks use signoff/bias_gen.toml.

`make layout` runs these steps for every drawn block, then extracts each with signoff and writes the extraction with the fingers of each MOS merged to build/merged/bias_gen.spice, which the configurations simulate (see the note on the run time of the extracted blocks).

| Check | Command | Result |
|-------|---------|--------|
| LVS match | `signoff extract signoff/bias_gen.toml bias_gen` | match, build/extracted/bias_gen.spice written |
| DRC | `signoff run signoff/bias_gen.toml --only drc,lvs -v` | no violation, 0 items in each of the three KLayout reports |
| LVS | the same run | 53 devices and 11 ports match |

signoff runs no density or antenna rules on this block.

Neither signoff's drc item nor the kit's `run_drc.py` (the main rule set in deep mode, and its
metaln table alone in flat mode) reports a Metal2 space of 0.225 µm between two lines 1.85 µm wide
that run side by side for 1.85 µm, though Mn.e of the kit's rule table asks for 0.24 µm beside a
line wider than 0.39 µm over a run of more than 1.0 µm. The Mn.e spaces of this layout are
therefore set in the script: in the law and threshold rows the base strap's Metal2 of each npn13G2
ends 0.24 µm from the cell's emitter Metal2 (base_m2_edge in layout/bias_gen.tcl), and the
collector straps end 0.24 µm from it on the other side. On the GDS
of the present layout/bias_gen.tcl, a KLayout script outside the project (not committed, so not
part of CI) measured the spaces under 0.22 µm (Metal1) and 0.24 µm (Metal2 to Metal5) that have a
projection over 1.0 µm and touch a part wider than 0.3 or 0.39 µm: it found none in bias_gen,
pd_sw or out_pair.

The picture is drawn with
`klayout -zz -r layout/snapshot.py -rd gds=build/gds/bias_gen.gds -rd png=doc/img/bias_gen_layout.png -rd width=1400`.

## Open points

The sense bridge crosses the Metal4 lines of vb and dc, so the extracted netlist will show a small coupling from sense to both. The older wiring keeps less margin than that of xm5, at the 105 °C figures: the vddb row carries 3.1 of 3.2 mA, the q and nodea rows 2 of 2.4 mA, and the Via3 pairs of the dc drop 0.5 of 0.8 mA. A strip 12.8 µm high under the two capacitor columns is empty and can take more devices.
