# PMOS mirror and node A in power-down

## Failure

An sg13_lv PMOS mirror fed from vddb has its drain at node A. With node A clamped to VSS in
power-down, each wake put up to 2.1 V across an sg13_lv device, and precharging node A instead
forward-biased the mirror's drain junction while vddb was at VSS.

## First fix, since replaced

The first cut made the mirror and every switch sg13_hv, which the specification's Design section
does not allow.

## Fix

The mirror is sg13_lv again, with its sources and wells on vddb. xms, an sg13_hv PMOS with its
well on VDD and its gate on pd, sits in series between the mirror output and node A. It is off in
power-down, so the precharged node A cannot drain back, and while node A starts from 0 V its
source cannot fall below one threshold above its gate, so it takes the voltage and the mirror
output holds at most about 1.4 V. The burst, burst_low, compress and pdown benches print the
largest voltage between two terminals of any sg13_lv device, and four own rows hold it at 1.65 V.
