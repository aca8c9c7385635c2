# Slow pole of the bias

## Failure

The first-cut compress transients were read before the bias settled: at tt the current at Pc was
16.8 mA after 54 ns and 19.3 mA after 216 ns, with a time constant near 30 ns, not the 9 ns of
node A.

## Cause

A hand run of the first-cut chain at Pc (tt, 80 ns, means over 4 ns windows) showed the driver
collector falling from 1.09 to 0.84 V over about 30 ns while the driver base rose 10 mV. The
driver base was fed from its mirror reference through 2 kΩ, and it carries the DC block of the
shunt feedback, whose far side follows the collector. At DC the collector moves about 15 times as
far as the base, so the 0.6 pF block looked like about 9 pF, and with the 2.4 pF input block the
base pole was near 12 ns. The driver's own rectification moved its current along that pole. The
output-pair base was fed through a 2 kΩ ballast and held the three 1.35 pF tank and swamping
capacitors of the interstage, another pole near 8 ns, and the detector base sat behind 5 kΩ.

## Fix

- The driver base is fed through 400 Ω.
- The interstage tank and swamping resistor moved to the driver side of the DC block, so the
  output-pair base holds only the 1.7 pF block behind a 500 Ω ballast.
- The detector bases are fed through 1.9 kΩ.

In the same hand run after the fix the driver collector settled within about 25 ns. In
`signoff sim signoff/tahbias.toml compress --corner tt,slow_cold,slow_hot,fast_cold,fast_hot`
the mean supply current moves at most 0.50% (slow_cold) and the output 0.021 dB between the last
two 5 ns windows of the 40 ns records, against the 1% and 0.05 dB of the settling rows.
