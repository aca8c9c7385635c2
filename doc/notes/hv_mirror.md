# PMOS mirror and node A in power-down

## Failure

The plan's sg13_lv PMOS mirror, fed from vddb, has its drain at node A. Node A is clamped to VSS
in power-down, and vddb rises to VDD within a few nanoseconds of EN, so each wake puts up to
2.1 V from drain to source across an sg13_lv device, against its 1.65 V limit. Precharging node A
instead, with vddb still at VSS, forward-biases the drain-to-well junction of the mirror.

## Fix

The mirror is sg13_hv_pmos (10/1 µm, two fingers each), with its sources and wells on vddb. It
holds VDD in every state, and its drop leaves the detector with 0.5 to 1.05 V of Vce, so the
cascode of the plan is left out. The least figure, 0.48 V at slow_cold, is an open item. Node A is clamped to VSS in power-down by an sg13_hv NMOS in pd_sw.
Every switch that meets VDD is sg13_hv, and the only sg13_lv devices left are the enable input
buffer on VDD_LOGIC.

The burst bench prints lv_vmax_v, the largest spread of any sg13_lv net over a burst, and the
project row burst_lv_vmax fails it above 1.65 V.
