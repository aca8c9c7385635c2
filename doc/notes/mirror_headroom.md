# Headroom of the PMOS mirror

## Failure

At slow_hot the supply current at Pc stopped near 20.5 mA whatever the strength of the threshold
section (hand runs of the chain at Pc, 40 ns records).

## Cause

The mirror output sits between vddb (1.88 V) and node A (1.39 V at Pc). The series sg13_hv PMOS
xms, 80 µm wide, dropped 0.3 V there, and 0.65 V in an earlier variant of 20 µm, so the sg13_lv
output devices had 0.2 V left and ran in triode. The pass device, 20 µm wide, added 160 Ω between
node A and the reference, which raised node A further. On the input side the cascode had 0.23 V.

## Fix

xms is 160 µm, the pass device 120 µm (about 25 Ω), R_ave 50 Ω, the mirror devices 40 µm each and
the cascode 80 µm. The current at Pc at slow_hot rose to 22 mA and the share fell from 45.7% to
41.6% in the same hand runs, and the least detector Vce there is 0.61 V (row detector_vce).
