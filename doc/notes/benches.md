# Bench failures

These failures were in the benches and measurement code, not in the circuit.

## ngspice control scripts

`let p = pc - $offset` fails for a negative offset, because the expanded line reads `pc - -2`.
The offset is now put in parentheses. After `tran`, `op` or `reset` a new plot is current and
vectors made with `let` in an earlier plot are gone, which voided the first sparam and compress
runs. The Pc level and the bisection bounds are kept in shell variables (`set x = "$&v"`).

## Mean of a transient

The compress script first took the supply current as the plain mean of the samples. ngspice
crowds its time steps where the waveforms bend, so the plain mean of the bottom emitter drop read
35.6 mV where the time average was 31.6 mV. tahbias.spectrum.time_average now resamples over whole
carrier periods, and its test feeds a rectified wave with crowded samples.

## Table headers

tahbias.wrdata.read_wrdata checked only the number of columns in a table's header, so a list
of names in another order than the deck's silently swapped columns. It now fails unless the
header names match exactly.

## Power-down operating point

At 125 °C every HBT idles at zero current in power-down, and the self-heating of npn13G2 gives
NaN during the operating point, which neither gmin nor source stepping gets past. The pdown bench
gives the power-down state as a .nodeset.
