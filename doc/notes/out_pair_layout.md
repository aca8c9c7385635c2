# out_pair layout

## Floorplan

The block is 133.2 by 24.1 µm and is drawn by one Magic script, layout/out_pair.tcl.
Every npn13G2 is the kit's one-emitter cell from sg13g2_pr.gds, placed at a pitch of 5.8 µm so that
neighbouring substrate rings share a bar (npnG2.f). The resistors are rppd from the kit's Magic
generator (bar 0, no guard ring) and the capacitor is a cap_cmim from the same generator.

![out_pair layout](../img/out_pair_layout.png)

From bottom to top the block holds:

- the divider and bleed resistors, lying horizontally: xrbl on the left, xrt2 and xrt1 on the right
- the VSS trunk on TopMetal1, with an M2 rail under it
- the emitter resistors, one under each device of the lower row, all in the same orientation
- the lower row of 19 devices: a dummy, eight output devices, the reference xqref, eight output
  devices and a dummy
- the upper row of 16 cascode devices, each directly over its lower partner, with a gap over xqref
  that holds the ballast resistor xrb
- the col trunk on TopMetal1, over the upper collectors

xctb, 8 by 8 µm, stands at the right end. Its top plate joins tb on a TopMetal1 strap at least 2.8 µm wide (TM1.a) and its bottom plate joins the VSS
trunk through Metal5. The sizes are set at the top of the script, and the placement follows them,
so small changes of any resistor length or of the capacitor need no other edit.

| Port | Metal | Where |
|---|---|---|
| base | Metal1 | base bus of the lower row |
| col | TopMetal1 | col trunk |
| ref | Metal2 | strap from the xqref collector to xrb |
| vddb | Metal2 | outer end of xrt1 |
| VSS | TopMetal1 | VSS trunk |

## Matching

The 16 lower devices and xqref form one row with xqref in the middle, so the mirror is common
centroid along the row, and a dummy npn13G2 stands at each end. Each dummy has collector, base and
emitter tied to VSS, so LVS drops it and the schematic needs no dummies. xreref and the 16 emitter
resistors are the same cell, each under its own device. The reference is diode-connected by a
Metal1 loop inside its own ring, and the base bus passes under it.

## Wiring

Each emitter net carries a label, e0 to e15, so that the benches can probe it on the extracted
netlist.

The lower collector of each pair feeds the upper emitter above it on a short Metal2 strap, so the
mid current of a pair never runs along the row. A Metal3 line joins the 16 straps and carries only
the imbalance between pairs and the bleed current. The top bases share a Metal1 bus that leaves at
the right end on a stack to xctb and on Metal3 down to the divider. The base feed from xrb runs down
to the base bus on Metal4 over xqref.

The substrate rings carry contact rows on their shared bars, joined to VSS at the ends of the rows
and between every pair of emitter resistors. Every tap and resistor body is on VSS.

## Metal widths

The limits are those of the SG13G2 Process Specification, section 2.15 (Metal1 1 mA/µm, Metal2 to
Metal5 2 mA/µm, TopMetal1 15 mA/µm, 0.3 mA a contact, 0.4 mA a via, 1.4 mA a TopVia1). They hold for
DC, and the trunks hold the RF peaks as well. Each pair carries 1.56 mA DC (25 mA over 16).

| Path | Current | Drawn | Limit of the drawing |
|---|---|---|---|
| col trunk | 25 mA DC, 50 mA peak | TopMetal1, 4.0 µm | 60 mA |
| upper collector to trunk | 1.56 mA DC | Metal1 to Metal5 pads 1.85 µm wide, 12 vias on each level, 4 TopVia1 | 4.8 mA (vias), 5.6 mA (TopVia1) |
| mid, each pair | 1.56 mA DC | Metal2 strap 1.85 µm, 12 Via1 on the lower collector | 3.7 mA, 4.8 mA |
| emitter to its resistor | 1.5 mA | Metal2 1.85 µm, the resistor head's 6 contacts and 5 Via1 | 3.7 mA, 1.8 mA, 2.0 mA |
| emitter resistor body | 1.5 mA | rppd 2 µm wide (1.2 mA/µm, section 2.8) | 2.4 mA |
| emitter resistor to VSS trunk | 1.5 mA | the resistor head's 6 contacts and 5 Via1, then 28 vias on each level and 8 TopVia1 | 1.8 mA, 2.0 mA, 11 mA |
| VSS trunk | 25 mA DC, 50 mA peak | TopMetal1, 4.0 µm | 60 mA |

The collector and base contacts inside the kit's npn13G2 cell are single bar contacts, which the
cell fixes and the contact figure above does not cover. tb, ref, base and the bleed path carry well
under 1 mA DC. Only tb also carries the RF current of xctb, so it reaches the capacitor through 16
vias on each level, 4 TopVia1 and a TopMetal1 strap 3.0 µm wide.

## Build

From the project root:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/out_pair.tcl
$PYTHON_EXE layout/fix_gds.py build/gds/out_pair.gds
```

Magic writes build/gds/out_pair.gds and reports "parent and child disagree on CIF" for pSD where
the substrate ties overlap the kit cells' rings. The written GDS is clean, so the message can be
ignored. fix_gds.py adds EXTBlock to every rppd and rhigh cell and nSD to every rhigh cell, because
Magic leaves them out. Without EXTBlock the kit's DRC deck passes the layout but LVS finds no
resistors, so the script must never be skipped.

The picture is drawn with
`klayout -zz -r layout/snapshot.py -rd gds=build/gds/out_pair.gds -rd png=doc/img/out_pair_layout.png -rd width=1400`.

`make layout` runs these steps for every drawn block, then extracts each with signoff and writes the extraction with the fingers of each MOS merged to build/merged/out_pair.spice, which the configurations simulate (see the note on the run time of the extracted blocks).

## Results

| Check | Command | Result |
|---|---|---|
| LVS match | `signoff extract -j 2 signoff/out_pair.toml out_pair` | wrote build/extracted/out_pair.spice |
| LVS | `signoff run signoff/out_pair.toml --only drc,lvs -v -j 2` | PASS, 55 devices and 5 ports match |
| DRC | same run | PASS, no violation in the kit's KLayout decks (density and antenna rules not run) |

The 55 devices are the 33 npn13G2 and 21 rppd of the schematic and xctb, with the 16 upper devices
merged as parallel ones. The two dummies are dropped as shorted.
