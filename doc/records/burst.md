# Burst records on the model

Written by benches/records_doc.py from the run folders of `make records`, which runs `signoff sim benches/records.toml records` at each corner.

Four bursts of 110 ns follow each other with 40 ns power-down gaps between them, at Pc − 10 dB,
Pc, Pc − 20 dB and Pc + 3 dB of input. The RF is applied 5 ns before each enable edge. The
supply current is the mean of the last 5 ns of each burst, the wake is the time from the
enable edge until the output stays within 0.5 dB of its settled value, and the gap current
is the mean from 20 to 35 ns after each falling edge. Every figure comes from the model.

## tt

| Burst | Input (dB from Pc) | Pout (dBm) | Idd (mA) | Wake (ns) | Gap current (µA) |
|---|---|---|---|---|---|
| 1 | -10 | -5.68 | 7.66 | 72.2 | 3518.907 |
| 2 | +0 | 5.80 | 25.37 | 69.8 | 3523.809 |
| 3 | -20 | -15.97 | 7.08 | 69.8 | 3520.489 |
| 4 | +3 | 7.53 | 35.21 | 69.8 | 3525.497 |

## slow_cold

| Burst | Input (dB from Pc) | Pout (dBm) | Idd (mA) | Wake (ns) | Gap current (µA) |
|---|---|---|---|---|---|
| 1 | -10 | -5.79 | 5.84 | 83.7 | 3161.201 |
| 2 | +0 | 4.65 | 21.93 | 79.7 | 3172.782 |
| 3 | -20 | -16.35 | 5.11 | 79.7 | 3170.691 |
| 4 | +3 | 5.09 | 27.54 | 79.8 | 3173.469 |

## slow_hot

| Burst | Input (dB from Pc) | Pout (dBm) | Idd (mA) | Wake (ns) | Gap current (µA) |
|---|---|---|---|---|---|
| 1 | -10 | -5.46 | 7.72 | 78.2 | 3744.963 |
| 2 | +0 | 4.64 | 23.15 | 75.1 | 3762.665 |
| 3 | -20 | -16.05 | 6.70 | 75.1 | 3748.788 |
| 4 | +3 | 4.99 | 26.78 | 75.1 | 3765.875 |

## fast_cold

| Burst | Input (dB from Pc) | Pout (dBm) | Idd (mA) | Wake (ns) | Gap current (µA) |
|---|---|---|---|---|---|
| 1 | -10 | -5.29 | 9.03 | 65.2 | 3338.516 |
| 2 | +0 | 6.08 | 23.49 | 63.6 | 3339.893 |
| 3 | -20 | -15.31 | 8.71 | 63.6 | 3338.994 |
| 4 | +3 | 8.41 | 38.70 | 63.6 | 3340.828 |

## fast_hot

| Burst | Input (dB from Pc) | Pout (dBm) | Idd (mA) | Wake (ns) | Gap current (µA) |
|---|---|---|---|---|---|
| 1 | -10 | -5.65 | 10.76 | 57.3 | 3614.844 |
| 2 | +0 | 6.26 | 27.92 | 56.3 | 3617.857 |
| 3 | -20 | -15.97 | 9.99 | 56.3 | 3614.834 |
| 4 | +3 | 8.84 | 41.88 | 56.3 | 3620.184 |


## Agreement with the transistors at tt

The transistor chain (extracted blocks) ran the same bursts at tt:

| Burst | Pout model / transistors (dBm) | Idd model / transistors (mA) | Wake model / transistors (ns) |
|---|---|---|---|
| 1 | -5.68 / -5.98 | 7.66 / 8.43 | 72.2 / 48.2 |
| 2 | 5.80 / 6.02 | 25.37 / 25.31 | 69.8 / 35.8 |
| 3 | -15.97 / -16.06 | 7.08 / 7.08 | 69.8 / 47.9 |
| 4 | 7.53 / 7.18 | 35.21 / 29.55 | 69.8 / 27.5 |

The settled supply current of the model is within 19% of the transistors in every burst. The model wakes through two fitted poles, tau_wake from a wake of the chain at Pc - 10 dB and tau_ave from the node A step, so its wake at other levels can differ from the transistors'.

