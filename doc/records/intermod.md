# Two-tone IM3 records on the model

Written by benches/records_doc.py from the run folders of `make records`, which runs `signoff sim benches/records.toml records` at each corner.

Two tones at 5.795 and 5.805 GHz, each 3 dB below the stated level, so that together they
carry its mean power. IM3 is the larger product at 5.785 or 5.815 GHz against the smaller
tone, over 200 ns after 30 ns of settling. Every figure comes from the model.

| Corner | Level | Tone (dBm out) | IM3 (dBc) | OIP3 (dBm) |
|---|---|---|---|---|
| tt | Pc -10 dB | -8.24 | -28.9 | 6.2 |
| tt | Pc | 2.15 | -24.6 | 14.4 |
| slow_cold | Pc -10 dB | -8.02 | -25.3 | 4.6 |
| slow_cold | Pc | 0.55 | -16.3 | 8.7 |
| slow_hot | Pc -10 dB | -7.93 | -26.3 | 5.2 |
| slow_hot | Pc | 0.43 | -15.6 | 8.3 |
| fast_cold | Pc -10 dB | -8.24 | -56.1 | 19.8 |
| fast_cold | Pc | 2.69 | -36.3 | 20.9 |
| fast_hot | Pc -10 dB | -8.39 | -31.2 | 7.2 |
| fast_hot | Pc | 2.97 | -34.1 | 20.0 |

## Agreement with the transistors at tt

The transistor chain (extracted blocks) ran the same two tones at tt:

| Level | IM3 model (dBc) | IM3 transistors (dBc) | Tone model / transistors (dBm) |
|---|---|---|---|
| Pc -10 dB | -28.9 | -31.1 | -8.24 / -8.97 |
| Pc | -24.6 | -20.9 | 2.15 / 1.89 |

