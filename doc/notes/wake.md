# Wake-up

## Failure

In the first cut, node A was clamped to VSS in power-down and charged at wake by the detector and
idle currents, and the −10 dBm wake took 153.8 ns at slow_cold. A 2 pF capacitor from node A to
vddb brought it to 118.9 ns, but at −30 dBm the output had not settled 180 ns after EN at
slow_cold, because the idle current alone charged node A and the output-pair base.

## Fix

- Node A is precharged in power-down from VDD_LOGIC through an sg13_lv NMOS, to one threshold
  below VDD_LOGIC, and after a burst it relaxes toward its idle level before it is cut off (see
  the power-down note).
- At the first enable after power-up, or after VDD_LOGIC was absent, node A starts from 0 V. A
  start-up follower from vddb (xmst) then charges it until node A turns on xmkill, which pulls the
  follower's gate down. The follower is off at the idle level, so it adds nothing to the law.
- The output-pair base holds only its 1.7 pF DC block behind a 500 Ω ballast, and the driver base
  has a 400 Ω feed, so neither holds the wake back.

burst_low wakes the chain twice at −30 dBm, first as VDD_LOGIC returns with node A at 0 V, then
after a 70 ns gap, and prints the larger settling time. In
`signoff sim signoff/tahbias.toml burst burst_low --corner tt,slow_cold,slow_hot,fast_cold,fast_hot`
on the schematic the −10 dBm wake took 22 to 37 ns and the −30 dBm wakes 38 to 64 ns, the worst
at slow_cold. The README gives the figures of the whole run on the extracted blocks.

## Driver stress at wake

With the driver collector fed from VDD, its Vce at wake was VDD less the drop of its feed, while
its bias reference charged the 3.75 pF of the reference bypass and the input DC block from
0.3 mA over 7 to 13 ns: the driver conducted 4 to 5 mA at 1.9 to 2.1 V on every wake. With the
collector feed on vddb the collector rises with the rail within about 1 ns, so the bias must
rise as fast.

A capacitor from vddb to the driver reference lets the bias follow the rail edge: as vddb rises,
it delivers the charge that the reference, the base and the input DC block need, and the diode
reference clamps any excess. In hand runs of the schematic chain at −10 dBm the largest driver Vce
while it conducts over the wake was, for 2.0, 3.0 and 4.7 pF:

| Speed-up capacitor | tt | slow_cold | fast_cold |
|---|---|---|---|
| 2.0 pF | 1.51 V | 1.54 V | 1.64 V |
| 3.0 pF | 1.37 V | 1.42 V | 1.50 V |
| 4.7 pF (the design) | 1.20 V | 1.26 V | 1.32 V |

A 300 Ω collector feed also lowered the wake figure but folded the output back by 1 dB at 0 dBm at
fast_cold, so the feed stays at about 270 Ω. A slower rail edge was not needed. The burst and
burst_low benches print the largest Vce of every HBT over their whole records, wake and
power-down edge included.

## Output pair and node A at wake

With the driver collector on vddb, two further cases showed in the burst bench's stress figures.
First, the output-pair reference was released with EN while vddb was still rising, so the top
devices conducted while the collector sat at VDD and the mid node had not risen (1.92 V at 11 ns
at tt, and again at the power-down edge). pd_sw now holds the reference off through an sg13_hv
switch on pd until the header is on, clamps it at once when EN falls, and closes the pass device
only once vddb is up (doc/notes/pd_sw.md).

Second, at fast_cold node A overshot to 1.6 V for about 5 ns after the rail, against 1.39 V
settled, and the top devices conducted 0.27 mA at 1.61 V at the collector peaks
(`signoff sim signoff/tahbias.toml burst --corner fast_cold --schematic`, vce_on_max_v = 1.606 V,
output top at 15.6 ns). The driver collector steps from 0 to about 1.3 V with the rail, and the
0.6 pF sense capacitors carry that step onto the detector bases, which sat 0.15 to 0.2 V above
their settled level for about 3 ns while the detector already saw the full RF. Two changes were
tried in hand runs of the schematic chain at −10 dBm (fast_cold):

| Change | Largest top-device Vce while conducting |
|---|---|
| none | 1.61 V |
| clamp's lower divider capacitor returned to vddb, so the clamp base rises with the rail | 1.57 V |
| cascode gate of the detector fed through 5 kΩ and 0.2 pF (soft start) | 1.56 V |
| detector switch closed 1 ns after the rail | 1.57 V |
| detector switch closed about 3 ns after the rail | 1.40 V |

The detector switch's gate now rises through a weak sg13_lv PMOS (0.15/4 µm), so the detector
starts once the step has decayed. The other changes were not kept. In
`signoff sim signoff/tahbias.toml burst --corner fast_cold,slow_cold --schematic` the largest
conducting Vce over the whole record is now 1.40 V (output top, fast_cold) and 1.24 V
(slow_cold), and the −10 dBm wake takes 10.1 and 28.8 ns.
