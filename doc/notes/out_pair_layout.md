# out_pair layout

## Floorplan

The block is 152.75 by 24.63 µm (3,762 µm²), read from the bounding box of build/gds/out_pair.gds,
from (−29.45, −14.03) to (123.30, 10.60) µm, and is drawn by one Magic script, layout/out_pair.tcl.
Every npn13G2 is the kit's one-emitter cell from sg13g2_pr.gds, placed at a pitch of 5.8 µm so that
neighbouring substrate rings share a bar (npnG2.f). The resistors are rppd from the kit's Magic
generator (bar 0, no guard ring) and the capacitors are cap_cmim from the same generator.

![out_pair layout](../img/out_pair_layout.png)

The middle of the block is the 1:16 array, as before. From bottom to top it holds:

- the bleed resistor xrbl, lying horizontally under the left half of the VSS trunk
- the VSS trunk on TopMetal1, with an M2 rail under it
- the emitter resistors, one under each device of the lower row, all in the same orientation
- the lower row of 19 devices: a dummy, eight output devices, the reference xqref, eight output
  devices and a dummy
- the upper row of 16 cascode devices, each directly over its lower partner, with a gap over xqref
  that holds the ballast resistor xrb
- the col trunk on TopMetal1, over the upper collectors

The parts that came with the new top-base bias and the swing clamp stand in two groups beside the
array, none of them inside it.

Right of the right dummy, the top-base bias (node tb):

- xrts (rppd 8 by 0.5 µm) lies level with the top-base bus, with one head (tbb) under the end of
  the tbb strip and the other head (tb) on the tb node
- xctb (7.5 by 7.5 µm) right under xrts; its top plate reaches the tb head of xrts through a
  TopMetal1 strap, a row of TopVia1 and a Metal5 to Metal3 stack on that head
- xrt1 (760 Ω) and xrt2 (1.05 kΩ) stand upright to the right of xrts and xctb, with their tb heads
  level with that of xrts on one Metal2 link; the outer head of xrt1 is the vddb port
- xqd1 and xqd2 under xctb, sharing a ring bar, with their own ring ties; xqd2 takes d2 from the
  outer head of xrt2, its emitter feeds the diode-connected xqd1 on Metal3, and xqd1's emitter goes
  to VSS beside the end of the VSS trunk

So the tb node is the Metal2 link of about 14 µm from the xrts head to the xrt2 head, the stack and
the xctb plate, all within 15 by 10 µm, and xrts is the only path from it to the top-base bus.

Left of the left dummy, the swing clamp (node cb):

- xqcl stands outside the left dummy on the outer bar of the lower row's ring, so the reference
  line runs straight along the lower row to its collector; the dummy stays between it and the
  output devices
- xck (14 by 14 µm) left of xqcl, its top plate joined to the col trunk, which is extended over the
  left dummy to it: 15 µm of TopMetal1 4 µm wide from the first upper collector stack to the plate
- xcg (7 by 7 µm) under xck; its top plate reaches a Metal5 tab of the xck bottom plate through 10
  TopVia1, and its bottom plate joins the VSS trunk, which is extended left over xqcl's emitter stack
- the base of xqcl leaves its ring on Metal1 and rises to the xck bottom plate, so cb is the xck
  bottom plate with its tab and two short stubs
- the threshold divider xrkb (12 kΩ, kt to VSS) and xrka (8 kΩ, d1 to kt) and the base feed xrk
  (5 kΩ, kt to cb) stand upright at the left edge, with their kt heads on one Metal2 bar at the top;
  xrk's lower head meets the xck bottom plate and xrkb's joins the xcg bottom plate

d1 is the one long line: it runs on Metal3 under the whole block, below the bleed resistor, from
the xqd1 collector to the lower head of xrka (139 µm; d1 has 15.6 fF of wiring in the extraction). d1 is
the node of a diode at 0.3 mA, so the line does not load it, and it carries only the 40 µA of
xrka and xrkb.

| Port | Metal | Where |
|---|---|---|
| base | Metal1 | base bus of the lower row |
| col | TopMetal1 | col trunk |
| ref | Metal2 | strap from the xqref collector to xrb |
| vddb | Metal2 | outer head of xrt1, right part of the block (119.1, −2.3) |
| VSS | TopMetal1 | VSS trunk |

## Matching

The 16 lower devices and xqref form one row with xqref in the middle, so the mirror is common
centroid along the row, and a dummy npn13G2 stands at each end. Each dummy has collector, base and
emitter tied to VSS, so LVS drops it and the schematic needs no dummies. xreref and the 16 emitter
resistors are the same cell, each under its own device. The reference is diode-connected by a
Metal1 loop inside its own ring, and the base bus passes under it. The new devices (xqcl, xqd1,
xqd2) all stand beyond the dummies, so each output device and the reference keep the neighbours
they had.

## Wiring

Each emitter net carries a label, e0 to e15, so that the benches can probe it on the extracted
netlist.

The lower collector of each pair feeds the upper emitter above it on a short Metal2 strap, so the
mid current of a pair never runs along the row. A Metal3 line joins the 16 straps and carries only
the imbalance between pairs and the bleed current. The base feed from xrb runs down to the base bus
on Metal4 over xqref.

The top bases (tbb) share the Metal1 bus of the upper row. It is now fed at each of the 16 gaps
between upper devices, by 2 Via1 and 2 Via2, from a Metal3 strip 1 µm wide over it, which runs on to
the tbb head of xrts. So no piece of the Metal1 bus carries more than the base current of one
device. The Metal3 strip stays 0.75 µm above the mid line.

The reference line leaves the xqref strap on a stack to Metal4 and runs along the lower row,
3.5 µm wide, to the xqcl collector. It stops 0.3 µm short of the Metal4 base feed on the other side
of xqref. The ref port stays on the xqref strap, so this line carries only the clamp current.
Where it crosses the mid straps it couples to mid: the extraction gives 5.6 fF from ref to mid,
1.1 fF to base and 1.0 fF to col, against a reference node of about 100 Ω.

The substrate rings carry contact rows on their shared bars, joined to VSS at the ends of the rows
and between every pair of emitter resistors. The rings of xqd1 and xqd2 have their own ties,
joined to the xqd1 emitter line. Every tap and resistor body is on VSS.

## Metal widths of the array

The limits are those of the SG13G2 Process Specification, section 2.15 (Metal1 1 mA/µm, Metal2 to
Metal5 2 mA/µm, TopMetal1 15 mA/µm, 0.3 mA a contact, 0.4 mA a via, 1.4 mA a TopVia1). They hold for
DC, and the trunks hold the RF peaks as well. Each pair carries 1.56 mA DC (25 mA over 16). This
table covers the array as drawn before. Its full redraw to the current-density table, with margin
for 125 °C, is later work.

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
cell fixes and the contact figure above does not cover. ref, base and the bleed path carry well
under 1 mA DC.

## Current density of the new wiring

Every wire and via added with the new top-base bias, the series resistor, the tbb feed and the swing
clamp is sized from the SG13G2 Process Specification, section 2.15 (Maximum Current Densities): Metal1
0.36 mA for widths of 0.16 to 0.36 µm and 1 mA/µm above, Metal2 to Metal5 0.6 mA for widths of 0.2
to 0.3 µm and 2 mA/µm above, TopMetal1 15 mA/µm, 0.3 mA a contact, 0.4 mA a Via1 to Via4 cut and
1.4 mA a TopVia1, and for rppd bodies 1.2 mA/µm (section 2.8). These figures give 11 years at 105 °C.
The kit states no figure for 125 °C; Black's law with a current exponent of 2 and an activation
energy near 0.9 eV gives about half the current for the same life at 125 °C. So every item keeps a
margin of at least 2, and all but the kit cells' own bars at least 3. Margin is the limit over the
largest current. Widths are the narrowest cross-section the current passes; cut counts were read
from the written GDS.

The currents: the divider 0.3 mA; the top-base current up to 0.3 mA (xrt1 carries both, 0.6 mA);
the clamp collector up to 1 mA at 0 dBm input; the reference up to 2.5 mA. The top-base
capacitor and the clamp capacitors carry RF only, which the table gives as a peak: ωCV at 5.8 GHz
is about 1.6 mA for 0.5 V on xctb and 1.8 mA for 0.8 V of collector swing on xck and xcg in series
(0.063 pF).

| Net | Largest current, from | Layer | Width | Cuts | Limit | Margin |
|---|---|---|---|---|---|---|
| tbb | 0.3 mA, the 16 top bases, at the xrts end | Metal3 strip over the upper row | 1.0 µm | | 2 mA | 6.7 |
| tbb | 0.3 mA, the same, onto the strip | Metal2 head of xrts | 7.86 µm | 19 Via2 | 7.6 mA | 25 |
| tbb | 0.04 mA, two top bases, at each of 16 gaps | Metal1 pad and Metal2 tap | 0.46 and 0.9 µm | 2 Via1, 2 Via2 | 0.46 mA (Metal1), 0.8 mA (cuts) | 11 |
| tbb | 0.02 mA, one top base | Metal1 bus between taps | 0.24 µm | | 0.36 mA | 18 |
| tb to tbb | 0.3 mA, the top bases | xrts body (rppd) and its heads | 8 µm | 23 contacts, 19 Via1 a head | 6.9 mA (contacts) | 23 |
| tb | 0.3 mA each way, from xrt1 to xrts and to xrt2 | Metal2 link of the tb heads | 0.9 µm | | 1.8 mA | 6 |
| tb | 0.6 mA, divider and top bases, through xrt1 | head of xrt1 (kit cell) | 1.86 µm | 6 contacts, 5 Via1 | 1.8 mA (contacts) | 3 |
| vddb | 0.6 mA, the same | Metal2 port pad on the outer head of xrt1 | 1.86 µm | 6 contacts, 5 Via1 | 1.8 mA (contacts) | 3 |
| tb | RF, 1.6 mA peak, xctb | Metal3 to Metal5 stack on the tb head, TopMetal1 strap to the plate | 0.37 µm pads, 7.6 µm strap | 16 Via2, 16 Via3, 16 Via4, 7 TopVia1 | 6.4 mA (vias), 9.8 mA (TopVia1) | 4 |
| VSS | RF, 1.6 mA peak, xctb bottom plate | Metal5 to the VSS trunk | 3.5 µm | 12 TopVia1 | 7 mA (Metal5) | 4.4 |
| d2 | 0.3 mA, the divider | Metal2 from xrt2 to the xqd2 collector | 0.8 µm | 6 contacts, 5 Via1 at xrt2; 12 Via1 on xqd2 | 1.6 mA | 5.3 |
| d1 | 0.3 mA, the divider | Metal3 from the xqd2 emitter to the xqd1 collector | 1.55 µm | 12 Via2 at each end | 3.1 mA, 4.8 mA | 10 |
| VSS | 0.3 mA, xqd1 emitter | Metal2 to the VSS rail and a stack to Metal5 | 1.08 µm | 8 Via2, 8 Via3, 8 Via4, 12 TopVia1 | 2.2 mA | 7.2 |
| d1 | 0.04 mA, xrka and xrkb | Metal3 line under the block | 0.4 µm | 1 Via2 at xrka | 0.4 mA (Via2) | 10 |
| kt, cb | 0.04 mA, the threshold divider | rppd bodies, 0.5 µm, and their heads | 0.36 µm heads | 1 contact, 1 Via1 a head | 0.3 mA (contact) | 7.5 |
| ref | 1 mA, clamp collector (2.5 mA, the whole reference) | Metal4 line along the lower row | 3.5 µm | | 7 mA | 7 (2.8) |
| ref | the same | stack at the xqref strap | 3.5 by 1.7 µm | 21 Via2, 21 Via3 | 8.4 mA | 8.4 (3.4) |
| ref | 1 mA, clamp collector | stack on the xqcl collector | 1.85 µm | 12 Via1, 12 Via2, 12 Via3 | 4.8 mA | 4.8 |
| ref | 1 mA, the same | Metal1 into the collector bar of the kit cell | 1.85 µm | the cell's bar contact | 1.85 mA | 1.85 |
| VSS | 1 mA, xqcl emitter | Metal2 down to the VSS trunk | 1.6 µm | 48 Via2, 48 Via3, 48 Via4, 6 TopVia1 | 3.2 mA, 8.4 mA (TopVia1) | 3.2 |
| cb | RF, 1.8 mA peak, xck and xcg | TopMetal1 strap of xcg onto the Metal5 tab of xck | 2.6 µm | 10 TopVia1 | 14 mA | 7.8 |
| cb | 0.01 mA, xqcl base | Metal1 from the base bar to the stack | 0.24 µm | 1 cut a level | 0.36 mA | 36 |
| VSS | RF, 1.8 mA peak, xcg bottom plate | Metal5 to the xqcl emitter stack | 3.1 µm | shares its 6 TopVia1 | 6.2 mA | 3.4 |
| col | RF, 1.8 mA peak, xck | TopMetal1 extension of the col trunk | 4.0 µm | | 60 mA | 33 |

The one item under 2 is inside the kit's npn13G2 cell: the clamp collector enters the cell's single
collector bar contact through Metal1 of the bar's own length. Each output device carries 1.56 mA
through the same bar, so the clamp's 1 mA is less than the array already asks of it. The kit gives
no rating for a bar contact, as noted above.

The ref line carries only the clamp current, since the ref port stays on the xqref strap; the
figures in brackets are for the whole 2.5 mA of the reference, should a level above feed it from
the xqcl end.

## Build

From the project root:

```
make build/merged/out_pair.spice
```

runs Magic on layout/out_pair.tcl, layout/fix_gds.py on build/gds/out_pair.gds, `signoff extract -j 2
layout/extract.toml out_pair` (the LVS match, in seconds) and the finger merge. Magic reports "parent
and child disagree on CIF" for pSD where the substrate ties overlap the kit cells' rings. The
written GDS is clean, so the message can be ignored. fix_gds.py adds EXTBlock to every rppd and
rhigh cell and nSD to every rhigh cell, because Magic leaves them out. Without EXTBlock the kit's DRC
deck passes the layout but LVS finds no resistors, so the script must never be skipped.

The picture is drawn with
`klayout -zz -r layout/snapshot.py -rd gds=build/gds/out_pair.gds -rd png=doc/img/out_pair_layout.png -rd width=1400`.

`make layout` runs these steps for every drawn block and writes the extraction with the fingers of
each MOS merged to build/merged/out_pair.spice, which the configurations simulate (see the note on
the run time of the extracted blocks).

## Results

| Check | Command | Result |
|---|---|---|
| LVS match | `signoff extract -j 2 layout/extract.toml out_pair` | wrote build/extracted/out_pair.spice |
| whole configuration | `signoff run signoff/out_pair.toml` | SIGNOFF PASS |
| LVS | same run | PASS, 64 devices and 5 ports match |
| DRC | same run | PASS, no violation in the kit's KLayout decks (density and antenna rules not run) |
| mirror_ratio, 13.6 to 18.4 | same run | tt 15.63, slow_cold 15.60, slow_hot 14.23, fast_cold 16.28, fast_hot 15.82 |
| planted fault reference_strap | same run | caught by LVS: port ref lacks an npn13g2 base |

The 64 devices are the 36 npn13G2 and 25 rppd of the schematic and the three capacitors, with the
16 upper devices merged as parallel ones. The two dummies are dropped as shorted. The extraction
holds 205 fF of wiring capacitance.
