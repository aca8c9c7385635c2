# Gain expansion of the adaptive bias

## Failure

The gain rises above its small-signal value before it compresses: 1.8 dB at tt and up to 2.0 dB
at fast_hot at Pc, against the 0.5 dB of the own row gain_flatness (figures of
`signoff sim signoff/tahbias.toml compress --corner tt,slow_cold,slow_hot,fast_cold,fast_hot`
on the schematic). The specification's compression row passes on the negative figure.

## Cause

The output pair's transconductance follows its bias, which the adaptive bias raises about four to
five times from idle to Pc. With 200 Ω in each of the sixteen emitters (12.5 Ω in all) the stage
transconductance is 1/(12.5 Ω + Vt/I): 17.1 Ω at the 5.7 mA of back-off and 13.8 Ω at the 20 mA
of Pc, a rise of 1.9 dB, which the voltage gains read from the tt run confirm (output pair
2.25 dB at back-off and 4.45 dB at Pc, driver 7.8 and 7.1 dB). Holding the rise under 0.5 dB needs
about 50 Ω of effective degeneration, which costs about 6 dB of gain, or about 10 mA at back-off,
which breaks the share row.

## Attempts

Hand runs of the whole chain on copies of the design, at tt and slow_hot, 40 ns records.

| Attempt | Change | Rise at Pc, tt |
|---|---|---|
| 1 | 100 Ω emitters, law section bypassed | 1.9 dB |
| 2 | 200 Ω emitters | 1.6 dB |
| 3 | 250 Ω emitters | 1.7 dB, 0.9 dB less gain at idle |
| 4 | interstage inductor 2.9, 4.2 and 5 nH, tuned off the band so the rising input capacitance detunes it | 1.9 to 2.0 dB |
| 5 | weaker threshold section, 19 mA at Pc | 1.2 dB, share 36% at tt and above 45% at the hot corners |

## Result

The row stays open with its best figure in signoff/pending. The specification's Design section
fixes the bias law and its rows fix the gain and the share, and the remaining freedom trades the
rise against the share, which has priority.
