# Gain expansion of the adaptive bias

## Failure

The first cut held 8 Ω in each output emitter and set the idle current through the detector
(n·m·(Vb − Vbe)/Re, with a 1 kΩ detector degeneration and a 3-emitter Vb diode at 50 µA). The
gain rose 2.8 dB from idle to the compression point at typical, and the transistor AM-PM reached
10°. The compression row still passed, since it only bounds compression, but the plan asks for
the gain to stay within +0.5 and −1 dB of idle.

## Cause

The output-pair transconductance follows its current, which the loop raises about seven times.
With 8 Ω of degeneration the stage is gm-limited at idle and degeneration-limited only near full
power, so the gain follows the bias. The interstage swamping resistor loads the base too lightly
to offset that.

## Attempts

Each run is `signoff sim signoff/tahbias.toml compress --corner tt --samples 0` on a copy of the
design with the change named.

| Attempt | Change | gain_peak_db | backoff_pct | compression_db |
|---|---|---|---|---|
| 1 | first cut: 8 Ω emitters, detector 1 kΩ, idle from the detector | 2.76 | 40.4 | −2.76 |
| 2 | 16 Ω emitters | 1.29 | 43.8 | −1.29 |
| 3 | 32 Ω emitters | 0.39 | 49.3 | −0.03 |
| 4 | 32 Ω emitters, detector 600 Ω, Vb offset 200 Ω | 1.28 | 44.6 | −1.28 |
| 5 | 46 Ω emitters, as 4 | 0.75 | 45.5 | −0.75 |
| 6 | 32 Ω emitters, idle from a 20 kΩ resistor into the reference, detector at cut-off, 480 Ω | 0.44 | 42.7 | −0.29 |
| 7 | as 6 with C_ave cut to 5 pF (see the wake-up note) | 0.90 | 41.0 | −0.71 |
| 8 | as 7 with the detector degeneration at 540 Ω | 0.63 | 42.1 | −0.48 |

Attempts 1 to 6 ran with 10 pF of C_ave, whose time constant was close to a third of the 54 ns
record, so their figures were read before node A had settled. Attempts 7 and 8 are settled.

## Fix

Attempt 8 is the design. More degeneration alone (attempt 3) flattens the gain but lets the idle
part of the detector current raise the back-off current above 45%. The idle current of the
output pair therefore no longer comes from the detector. A 20 kΩ rhigh from vddb feeds the mirror
reference directly, and the Vb diode runs at 2 µA an emitter on ten emitters, so the detector
idles near cut-off and adds current only on the peaks of large signals. The back-off current
then stays close to idle while the current at the compression point still rises about eight
times.

The rise is still 0.63 dB at tt and 1.37 dB at slow_cold (`signoff run signoff/tahbias.toml`),
above the 0.5 dB of the plan, so the row gain_flatness stays open. Fewer than three attempts
were made on the settled records, and the corners are not designed yet.
