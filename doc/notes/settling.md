# Settling at slow_cold

## Failure

With the current-fed driver and its level-dependent branch, the settling rows failed at slow_cold
in `signoff run signoff/tahbias.toml` (extracted out_pair, bias_gen and pd_sw): the supply current
moved 1.50% (compress, 45 ns records) and 2.06% (sparam, 40 ns record at Pc) between the last two
5 ns windows, against 1%. The model bench's record at Pc drifted as far, and its compression
against the transistors read 0.93 dB against 0.5 dB, because the fit took an unsettled bias.

## Cause

Hand runs of the whole chain at −12 dBm available input (slow_cold, schematic, 60 to 80 ns, means
over 4 ns windows) show node A and the driver current creeping with a time constant near 15 ns
after the fast part of the step is over. The driver branch of the PMOS mirror closes a positive
loop (more level, more detector current, more driver bias, more gain, more level), which stretches
the slow tail that the self-heating of the devices leaves at this corner. The trials:

| Change | Node A, 24 to 56 ns | Supply current, 40 to 56 ns |
|---|---|---|
| as drawn | 1.231 to 1.260 V | 20.37 to 20.63 mA |
| driver branch removed | 1.209 to 1.218 V | 18.97 to 19.02 mA |
| driver branch halved | 1.221 to 1.240 V | 19.74 to 19.89 mA |
| averaging capacitor 9.6 to 6 pF | 1.233 to 1.260 V | 20.37 to 20.63 mA |
| driver reference capacitors 6.0 to 3.5 pF | 1.235 to 1.262 V | 20.54 to 20.70 mA |

Neither of the two poles of the design sets the tail, and removing the branch costs its share of
the gain flatness. The same run taken to 80 ns moves 0.3% a 4 ns window after 55 ns.

## Fix

The records that the settling rows read are 60 ns long: each level of compress, the Pc record of
sparam and the Pc record of the model bench. To keep CI inside its time, compress runs four levels
(Pc − 10, Pc, Pc + 3 and Pc + 6 dB) in place of six. The 1 dB point lies near Pc + 3.8 dB at tt,
so Pc + 3 and Pc + 6 dB bracket it, and Pc + 6 dB is the level of the row vce_sweep.
