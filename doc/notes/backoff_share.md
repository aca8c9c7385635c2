# Back-off share and the threshold section

## Failure

With the idle taken from the detector law, as the specification asks, the supply current at
Pc − 10 dB stayed at 44 to 47% of that at Pc at tt in every variant of the law alone, against the
limit of 45% and the aim of 38%.

## Cause

The law section of the detector is biased at Vb − Vbe = I·Re. With its emitter bypassed, its
mean current at a sense amplitude A follows r·exp((r − 1)·(Vb − Vbe)/Vt) = I0(A/Vt), where r is
the current over the idle current. Between Pc − 10 dB and Pc the sense amplitude grows only by
√10, and the ratio r(Pc)/r(Pc − 10 dB) stays between 2.2 and 3.5 for Vb − Vbe of 20 to 60 mV and
A of 0.2 to 0.5 V, falling as Vb − Vbe grows. A share under 40% with about 3.5 mA of fixed
current (driver and bias branches) needs the output-pair current to rise about 3.5 times over the
same step and at least four times from idle. Vb − Vbe under 30 mV would do it, but the Vbe
mismatch between detector and Vb diodes would then move the idle by more than 10%.

## Attempts

Each run is a hand run of the whole chain at tt, Pc − 10 dB and Pc, 40 ns records, on a copy of
the design with the change named.

| Attempt | Change | Share | Current at Pc |
|---|---|---|---|
| 1 | law section only, bypassed, Vb − Vbe 60 mV, 1:16 and 1:4 | 56.7% | 16.9 mA |
| 2 | as 1, Vb − Vbe 33 mV, twelve law devices, larger sense coupling | 46.7% | 24.7 mA |
| 3 | as 2, driver at 2.2 mA | 46.7% | 20.1 mA |
| 4 | as 2, part of Re unbypassed | 49 to 51% | 13.6 to 15.2 mA |
| 5 | as 4, with a threshold section of six devices at 0.8 Vb | 28 to 34% | 25 to 27 mA |

Attempt 5 met the row on the schematics at every corner, 43.4% at worst (fast_hot). With the drawn
blocks extracted, the wiring capacitance on the detector bases cut their swing, and the share at
fast_hot rose to 46.4%. The crossing of ss transistors with best-case passives at 1.9 V and 125 °C
then gave 45.0%. Two more hand runs at fast_hot on the schematic:

| Attempt | Change | Share at fast_hot | Share at tt |
|---|---|---|---|
| 6 | threshold resistor 165 Ω, a larger unbypassed part of the law resistor | 40.0% | 34.7% |
| 7 | as 6, threshold resistor 100 Ω | 36.6% | 32.4% |

## Fix

Attempt 7 is the design. The detector has two sections on one collector. The law section sets
the idle, n·m·(Vb − Vbe)/Re with most of Re unbypassed, so it stays nearly flat at back-off. The
threshold section, six devices whose bases sit at 0.8 Vb through a divider, idles at cut-off and
adds current only near full power. It adds nothing to the idle, which still comes from the law
alone, with no other path into the mirror reference.

In `.ci/run` on a clean clone (`signoff run signoff/tahbias.toml`, drawn blocks extracted) the
share is 33.3% at tt, 34.0% at slow_cold, 38.9% at slow_hot, 37.6% at fast_cold and 39.4% at
fast_hot, and 32.7 to 34.3% in the ten mismatch samples. The aim of 38% is missed at slow_hot and
fast_hot, where the limit of 45% is met.
