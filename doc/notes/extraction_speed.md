# Run time of the extracted blocks

## Failure

The first whole-chain compress run on the three extracted blocks took about 3 minutes for each
40 ns transient at tt, against about 30 s on the schematics, which would have taken CI well past
30 minutes.

## Cause

Magic extracts every gate finger as a transistor of its own, so the 128-finger header of pd_sw
became 128 PSP instances, and pd_sw held 186 in all. A hand run of 8 ns at Pc took 7.3 s with the
schematics, 15.7 s with the extracted pd_sw, 9.2 s with the extracted bias_gen and 6.2 s with the
extracted out_pair.

## Fix

layout/merge_fingers.py writes every group of fingers with the same model, gate, bulk, length,
source and drain as one instance with the summed width, junction areas and perimeters, and ng set
to the count. Every capacitor of the extraction is kept. The configurations name the merged
netlists in their `extracted` key, so signoff matches them to the schematics before it simulates
them. pd_sw goes from 186 MOS instances to 28 and bias_gen from 48 to 7, and the hand run with the
merged pd_sw takes as long as the schematic.
