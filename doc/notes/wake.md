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
