# Crossings of the ranges

The five sign-off corners pair slow transistors with worst-case passives and fast with best-case.
The crossings below, which the specification's ranges also allow, were run once, outside CI, with
`make crossings` (`signoff sim benches/crossings.toml out_pair bias_gen pd_sw sparam compress
--corner ss_cold,ff_hot_low,ss_bcs_hot,ff_wcs_cold --samples 0`), on the extracted out_pair,
bias_gen and pd_sw and the schematics of the other blocks. benches/crossings.toml includes the
sign-off configuration and adds the corners and the block benches.

| Crossing | MOS | HBT | Passives | VDD | Temperature |
|---|---|---|---|---|---|
| ss_cold | ss | wcs | wcs | 1.9 V | −40 °C |
| ff_hot_low | ff | bcs | bcs | 1.9 V | 125 °C |
| ss_bcs_hot | ss | wcs | bcs | 1.9 V | 125 °C |
| ff_wcs_cold | ff | bcs | wcs | 2.1 V | −40 °C |

ss_cold is the same case as the sign-off corner slow_cold, and is run here for completeness.

## Results

| Figure | Limit | ss_cold | ff_hot_low | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|
| Small-signal gain (dB) | ≥ 12 | 15.67 | 16.96 | 14.92 | 18.12 |
| Least Rollett K | > 1 | 4.69 | 4.03 | 4.28 | 4.80 |
| Largest \|Δ\| | < 1 | 0.58 | 0.64 | 0.64 | 0.62 |
| Gain compression at Pc (dB) | ≤ 1 | −0.74 | −2.19 | −1.16 | −2.31 |
| Largest HBT Vce at Pc (V) | ≤ 1.5 | 1.27 | 1.25 | 1.28 | 1.42 |
| Back-off current share (%) | ≤ 45 | 34.0 | 39.1 | 43.1 | 27.0 |
| Supply current at Pc (mA) | | 20.7 | 25.5 | 21.1 | 29.8 |
| Output 1 dB compression point (dBm) | | 5.16 | 8.44 | 6.28 | 7.51 |
| Output drift, last two 5 ns windows of compress (dB) | ≤ 0.05 | | | | **0.085** |
| out_pair mirror ratio | 13.6 to 18.4 | 15.58 | 15.90 | 14.47 | 16.22 |
| bias_gen reference current rise | ≥ 3 | 6.56 | 4.32 | 3.70 | 8.06 |
| pd_sw EN edge to vddb at 98% (ns) | ≤ 8 | 1.33 | 1.21 | 1.69 | 0.74 |

## Findings

The first run of the crossings, before the last change of the threshold resistor, gave a back-off
share of 45.0% at ss_bcs_hot, and the compress operating point failed at ff_hot_low. The threshold
resistor went from 165 to 100 Ω and compress now starts from the awake state as its .nodeset, and
the table above is the run after both changes.

At ff_wcs_cold the records at Pc + 6 dB and Pc + 8 dB still drift by 0.059 and 0.085 dB over
their last two 5 ns windows. In that deep overdrive the bias keeps rising with a time constant
near 10 ns, node A reaches 1.55 V and the driver collector falls to 0.57 V, so the output falls as
the current rises. The figures with limits at Pc and Pc − 10 dB have settled there (0.002 dB at
Pc). The case stays open in signoff/pending.
