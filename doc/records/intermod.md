# Two-tone IM3 records on the model

Written by benches/records_doc.py from the run folders of `make records`, which runs `signoff sim benches/records.toml records` at each corner.

Two tones at 5.795 and 5.805 GHz, each 3 dB below the stated level, so that together they
carry its mean power. IM3 is the larger product at 5.785 or 5.815 GHz against the smaller
tone, over 200 ns after 30 ns of settling. Every figure comes from the model.

| Corner | Level | Tone (dBm out) | IM3 (dBc) | OIP3 (dBm) |
|---|---|---|---|---|
| tt | Pc -10 dB | -8.25 | -28.9 | 6.2 |
| tt | Pc | 2.12 | -24.5 | 14.4 |
| slow_cold | Pc -10 dB | -8.03 | -25.4 | 4.7 |
| slow_cold | Pc | 0.58 | -16.4 | 8.8 |
| slow_hot | Pc -10 dB | -7.94 | -26.3 | 5.2 |
| slow_hot | Pc | 0.48 | -15.8 | 8.4 |
| fast_cold | Pc -10 dB | -8.24 | -56.4 | 19.9 |
| fast_cold | Pc | 2.67 | -35.8 | 20.6 |
| fast_hot | Pc -10 dB | -8.39 | -31.2 | 7.2 |
| fast_hot | Pc | 2.95 | -34.0 | 19.9 |

## Agreement with the transistors at tt

The transistor chain (extracted blocks) ran the same two tones at tt:

| Level | IM3 model (dBc) | IM3 transistors (dBc) | Tone model / transistors (dBm) |
|---|---|---|---|
| Pc -10 dB | -28.9 | -31.1 | -8.25 / -8.97 |
| Pc | -24.5 | -20.9 | 2.12 / 1.89 |

