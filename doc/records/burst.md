# Burst records on the model

Written by benches/records_doc.py from the run folders of `make records`, which runs `signoff sim benches/records.toml records` at each corner.

Four bursts of 60 ns follow each other with 40 ns power-down gaps between them, at Pc − 10 dB,
Pc, Pc − 20 dB and Pc + 3 dB of input. The RF is applied 5 ns before each enable edge. The
supply current is the mean of the last 5 ns of each burst, the wake is the time from the
enable edge until the output stays within 0.5 dB of its settled value, and the gap current
is the mean from 20 to 35 ns after each falling edge. Every figure comes from the model.

## tt

| Burst | Input (dB from Pc) | Pout (dBm) | Idd (mA) | Wake (ns) | Gap current (µA) |
|---|---|---|---|---|---|
| 1 | -10 | -5.59 | 7.74 | 6.1 | 0.043 |
| 2 | +0 | 5.87 | 25.60 | 6.2 | 0.043 |
| 3 | -20 | -15.89 | 7.15 | 5.9 | 0.043 |
| 4 | +3 | 7.58 | 35.62 | 6.0 | 0.044 |

## slow_cold

| Burst | Input (dB from Pc) | Pout (dBm) | Idd (mA) | Wake (ns) | Gap current (µA) |
|---|---|---|---|---|---|
| 1 | -10 | -5.49 | 6.05 | 6.2 | 0.032 |
| 2 | +0 | 4.91 | 22.34 | 6.0 | 0.032 |
| 3 | -20 | -16.10 | 5.26 | 5.9 | 0.032 |
| 4 | +3 | 5.38 | 28.50 | 5.8 | 0.032 |

## slow_hot

| Burst | Input (dB from Pc) | Pout (dBm) | Idd (mA) | Wake (ns) | Gap current (µA) |
|---|---|---|---|---|---|
| 1 | -10 | -5.29 | 7.86 | 6.6 | 0.042 |
| 2 | +0 | 4.82 | 23.47 | 6.1 | 0.042 |
| 3 | -20 | -15.90 | 6.81 | 5.9 | 0.042 |
| 4 | +3 | 5.20 | 27.24 | 5.7 | 0.042 |

## fast_cold

| Burst | Input (dB from Pc) | Pout (dBm) | Idd (mA) | Wake (ns) | Gap current (µA) |
|---|---|---|---|---|---|
| 1 | -10 | -5.25 | 9.08 | 6.2 | 0.047 |
| 2 | +0 | 6.10 | 23.57 | 6.1 | 0.047 |
| 3 | -20 | -15.27 | 8.75 | 6.1 | 0.047 |
| 4 | +3 | 8.42 | 38.82 | 5.9 | 0.047 |

## fast_hot

| Burst | Input (dB from Pc) | Pout (dBm) | Idd (mA) | Wake (ns) | Gap current (µA) |
|---|---|---|---|---|---|
| 1 | -10 | -5.64 | 10.78 | 6.1 | 0.062 |
| 2 | +0 | 6.26 | 27.97 | 6.4 | 0.062 |
| 3 | -20 | -15.96 | 10.01 | 5.8 | 0.061 |
| 4 | +3 | 8.82 | 41.98 | 6.2 | 0.062 |


## Agreement with the transistors at tt

The transistor chain (extracted blocks) ran the same bursts at tt:

| Burst | Pout model / transistors (dBm) | Idd model / transistors (mA) | Wake model / transistors (ns) |
|---|---|---|---|
| 1 | -5.59 / -6.11 | 7.74 / 8.29 | 6.1 / 46.6 |
| 2 | 5.87 / 6.02 | 25.60 / 25.18 | 6.2 / 35.8 |
| 3 | -15.89 / -16.17 | 7.15 / 6.97 | 5.9 / 46.6 |
| 4 | 7.58 / 7.19 | 35.62 / 29.46 | 6.0 / 27.5 |

The settled supply current of the model is within 21% of the transistors in every burst. The model's wake is its fitted averaging pole and a 2 ns rail pole, and leaves out the wake of the driver bias and the precharge of node A, so it is shorter than the transistors'.

