# Wake-up

## Failure

With node A clamped to VSS in power-down and 10 pF of C_ave to VSS, the burst bench at slow_cold
settled 153.8 ns after the EN edge, against the 150 ns row. Node A had to be charged from 0 V by
the detector and idle currents, and the Vb reference, fed with 20 µA, took about 60 ns to come
up, so the detector could not start until then.

## Cause

Moving the output-pair degeneration to 32 Ω put about 900 Ω in the reference emitter, so the
averaging time constant C_ave·(R_ave + 900 Ω + 1/gm) grew to about 17 ns with 10 pF. Node A also
started each burst at VSS, and the 0.6 pF on the Vb node took most of the 20 µA of its feed.

## Fix

C_ave is split into 3 pF to VSS and 2 pF to vddb. When vddb rises to VDD within 2 ns of the
enable, the 2 pF lifts node A by about 0.8 V, close to its idle level, with no logic and no
current in power-down. The 5 pF in all gives a time constant near 9 ns, which still takes the
5.8 GHz ripple on node A about 50 dB down. The Vb bypass is 8x8 µm.

Each run is `signoff sim signoff/tahbias.toml burst --corner slow_cold --samples 0` on a copy of
the design with the change named.

| Attempt | Change | settle_ns |
|---|---|---|
| 1 | 10 pF to VSS | 153.8 |
| 2 | 6 pF to VSS and 4 pF to vddb | 137.3 |
| 3 | as 2, Vb bypass 8x8 µm | 131.9 |
| 4 | 3 pF to VSS and 2 pF to vddb, Vb bypass 8x8 µm | 118.9 |

The compress transients are 54 ns long. With the 10 pF of attempt 1 that was only three time
constants, so compress figures from before this fix were read before node A had settled.

## Wake at low input

The wake row is judged at −10 dBm, where the detector current charges node A quickly. The burst
deck was also run once by hand with its first burst at −30 dBm (`signoff sim
signoff/tahbias.toml burst --corner slow_cold --samples 0` on a copy with that level). The 2 pF
kick lifts node A to 0.65 V, but the charge spreads over the output-pair base and its interstage
capacitors, and node A falls back to 0.52 V. The 58 µA of idle current then charges node A and
the base at about 3 mV/ns, so the output is still rising 180 ns after the edge and the bench
finds no settled value.

A second hand run returned half of each interstage shunt capacitor to vddb instead of VSS, so
that the enable edge also lifts the output-pair base. Node A, ref and the base were then near
their idle levels 12 ns after the edge, but the last 50 mV still came from the idle current
through the 1.35 kΩ of the reference diode and its emitter resistor, and the −30 dBm wake took
154.6 ns at slow_cold. The −10 dBm wake improved only from 120.5 to 116.8 ns. The change was not
kept, because it returns interstage RF current through the switched rail and the VDD pin for a
partial gain. This case stays open (wake_low_level in signoff/pending).
