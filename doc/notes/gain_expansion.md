# Gain expansion of the adaptive bias

## Failure

The gain rises above its small-signal value before it compresses: 2.0 dB at tt and 2.3 dB at
fast_hot at Pc in the design with a resistor-fed driver, against the 0.5 dB of the own row
gain_flatness. The specification's compression row passes on the negative figure.

## Cause

The output pair's transconductance follows its bias, which the adaptive bias raises about four to
five times from idle to Pc. With 200 Ω in each of the sixteen emitters (12.5 Ω in all) the stage
transconductance is 1/(12.5 Ω + Vt/I): 17.1 Ω at the 5.7 mA of back-off and 13.8 Ω at the 20 mA
of Pc, a rise of 1.9 dB. In hand runs at tt the output pair (driver collector to RFOUT) rises
2.8 dB from −20 dBm to Pc, self-heating included, while the resistor-fed driver compresses only
0.8 dB. The output pair cannot take the rise out alone: a law that holds its transconductance
breaks the share row, and an array without emitter resistors becomes voltage-fed (design review
D1, D2).

## Attempts on the output pair

Hand runs of the whole chain on copies of the design, at tt and slow_hot, 40 ns records.

| Attempt | Change | Rise at Pc, tt |
|---|---|---|
| 1 | 100 Ω emitters, law section bypassed | 1.9 dB |
| 2 | 200 Ω emitters | 1.6 dB |
| 3 | 250 Ω emitters | 1.7 dB, 0.9 dB less gain at idle |
| 4 | interstage inductor 2.9, 4.2 and 5 nH, tuned off the band so the rising input capacitance detunes it | 1.9 to 2.0 dB |
| 5 | weaker threshold section, 19 mA at Pc | 1.2 dB, share 36% at tt and above 45% at the hot corners |

## Attempts on the driver

Hand runs of the whole chain on the schematics (copies of the design, 35 to 45 ns records, levels
from −20 dBm to Pc + 6 dB and 0 dBm), with the driver collector already on vddb. The rise is the
largest gain above the small-signal gain up to the 1 dB point; compression is that at Pc.

| Attempt | Driver | Rise, tt | Worst corner | Share, worst |
|---|---|---|---|---|
| 6 | resistor-fed, idle cut from 3.0 to 2.1 mA | 1.87 dB | | 30.8% at tt |
| 7 | as 6, with a branch of the PMOS mirror into its reference, ¼ and ½ of the diode | 2.59 and 2.94 dB | | 30% at tt, 3 to 7% drift in 35 ns |
| 8 | current-fed (5 Ω unbypassed, 100 Ω bypassed by 5.4 pF), 2.0 mA | 0.22 dB | compression 1.88 dB at slow_cold, 1.17 dB at slow_hot | 44.4% (slow_hot) |
| 9 | as 8, 2.3 mA | 0.73 dB | compression 1.14 dB at slow_cold, rise 1.32 dB at fast_hot | 43.5% (slow_hot) |
| 10 | as 8, 2.5 mA | 1.08 dB | rise 1.56 dB at fast_hot, compression 0.66 dB at slow_cold | 43.1% (slow_hot) |
| 11 | as 8, 2.0 mA, with a branch of ¼ to ½ of the diode | 1.49 to 2.35 dB | compression −0.47 to +0.09 dB at slow_cold | 37.7% (slow_cold) |
| 12 | as 10, with the top-base divider that splits the supply and the swing clamp | 0.73 dB | rise 1.36 dB at fast_hot | 45.2 to 46.1% (slow_hot) |
| 13 | as 12, 2.3 mA and a branch of ⅛ of the diode (the design) | 1.32 dB | rise 1.95 dB at fast_hot | 43.4% (slow_hot) |

The current-fed driver compresses gently, because its bypassed emitter resistor holds the mean
current while the device rectifies, and the compression cancels the output pair's rise at one
corner (attempt 8 at tt). The driver current is set by a resistor from vddb into a diode
reference, so it spreads from 1.85 mA at slow_cold to 3.0 mA at fast_hot (hand runs of the
operating point), and the driver's compression at Pc spreads with it, from 4.0 dB at slow_cold to
1.6 dB at fast_hot, while the output pair rises 2.2 to 2.7 dB at every corner. A current that is
right at the fast corners compresses the slow corners by more than the 1 dB of the specification's
compression row, and a current that is right at the slow corners leaves 1.3 to 1.6 dB of rise at
the fast corners. The branch into the driver reference lowers the back-off share, which the split
of the supply needs at slow_hot, but raises the rise, because the driver gains transconductance
with level.

## Result

Attempt 13 is the design. It keeps every row of the specification (compression at most 0.34 dB at
slow_hot, share at most 43.4%) and takes the worst rise from 2.31 to about 1.9 dB (fast_hot).
gain_flatness stays open in signoff/pending with the figure of the whole run. Meeting it needs a
driver current that tracks the output pair's gain over process, supply and temperature rather than
a resistor-set one, which the specification's Design section (a driver biased by a resistor-set
current mirror) leaves no room for without a second reference.

The AM-PM of the transistors from Pc − 10 dB to P1dB (row ampm_transistors, 10° at tt) read 12.7
to 15° on the schematics in three hand attempts (feedback resistor 37% larger, feedback capacitor
halved, driver current 14% higher) and 13.6° in `signoff sim signoff/tahbias.toml compress
--corner tt --schematic`. With out_pair, bias_gen and pd_sw extracted, the curve bench reads it
in 2 dB steps as 9.28° at tt (`signoff sim signoff/tahbias.toml curve --corner tt --samples 0` on
commit 8ac1d2c), and the row is met there. The two runs differ in the wiring capacitance of the
drawn blocks, which the schematics carry only as estimates, and in the bench that read the phase
(compress, then curve).
