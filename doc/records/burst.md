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
| 1 | -10 | -5.59 | 7.74 | 48.1 | 0.000 |
| 2 | +0 | 5.88 | 25.60 | 48.1 | 0.000 |
| 3 | -20 | -15.89 | 7.15 | 48.1 | 0.000 |
| 4 | +3 | 7.61 | 35.54 | 48.1 | 0.000 |

## slow_cold

| Burst | Input (dB from Pc) | Pout (dBm) | Idd (mA) | Wake (ns) | Gap current (µA) |
|---|---|---|---|---|---|
| 1 | -10 | -5.50 | 6.04 | 58.6 | 0.000 |
| 2 | +0 | 4.88 | 22.51 | 58.6 | 0.000 |
| 3 | -20 | -16.12 | 5.25 | 58.6 | 0.000 |
| 4 | +3 | 5.32 | 28.28 | 58.6 | 0.000 |

## slow_hot

| Burst | Input (dB from Pc) | Pout (dBm) | Idd (mA) | Wake (ns) | Gap current (µA) |
|---|---|---|---|---|---|
| 1 | -10 | -5.29 | 7.86 | 55.8 | 0.000 |
| 2 | +0 | 4.78 | 23.52 | 55.8 | 0.000 |
| 3 | -20 | -15.92 | 6.80 | 55.8 | 0.000 |
| 4 | +3 | 5.13 | 27.21 | 55.8 | 0.000 |

## fast_cold

| Burst | Input (dB from Pc) | Pout (dBm) | Idd (mA) | Wake (ns) | Gap current (µA) |
|---|---|---|---|---|---|
| 1 | -10 | -5.25 | 9.08 | 41.2 | 0.000 |
| 2 | +0 | 6.12 | 23.60 | 41.2 | 0.000 |
| 3 | -20 | -15.27 | 8.75 | 41.2 | 0.000 |
| 4 | +3 | 8.45 | 38.88 | 41.2 | 0.000 |

## fast_hot

| Burst | Input (dB from Pc) | Pout (dBm) | Idd (mA) | Wake (ns) | Gap current (µA) |
|---|---|---|---|---|---|
| 1 | -10 | -5.63 | 10.78 | 38.4 | 0.000 |
| 2 | +0 | 6.27 | 27.97 | 38.4 | 0.000 |
| 3 | -20 | -15.96 | 10.01 | 38.4 | 0.000 |
| 4 | +3 | 8.85 | 41.95 | 38.4 | 0.000 |


## Agreement with the transistors at tt

The transistor chain (extracted blocks) ran the same bursts at tt:

| Burst | Pout model / transistors (dBm) | Idd model / transistors (mA) | Wake model / transistors (ns) |
|---|---|---|---|
| 1 | -5.59 / -5.98 | 7.74 / 8.43 | 48.1 / 48.2 |
| 2 | 5.88 / 6.02 | 25.60 / 25.31 | 48.1 / 35.8 |
| 3 | -15.89 / -16.06 | 7.15 / 7.08 | 48.1 / 47.9 |
| 4 | 7.61 / 7.18 | 35.54 / 29.55 | 48.1 / 27.5 |

The settled supply current of the model is within 20% of the transistors in every burst. The model wakes through two fitted poles, tau_wake from a wake of the chain at Pc - 10 dB and tau_ave from the node A step, so its wake at other levels can differ from the transistors'.

