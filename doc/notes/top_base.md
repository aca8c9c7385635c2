# Sharing of the collector swing

## Failure

With a 0.6 pF top-base capacitor the top base barely moved, and up to Pc + 6 dB the top device
reached 1.83 V at fast_cold, against 1.5 V in the own row vce_sweep.

## Cause

The mid node follows the top base less one Vbe, so a top base held at AC ground leaves the whole
collector swing on the top device. At the fast corners the chain compresses late, and at
Pc + 6 dB the collector swings about ±0.75 V around 2.1 V, so even an even split puts about 1.45 V
on each device. The top base is a divider from vddb, so the mid node sits higher at 125 °C, where
Vbe is lower, than at −40 °C, and one capacitor cannot split the swing evenly at both fast
corners.

## Attempts

Hand runs at Pc + 6 dB on copies of the design, largest Vce of the top and bottom device.

| Attempt | Change | fast_cold | fast_hot | tt |
|---|---|---|---|---|
| 1 | 0.6 pF (20 µm) | 1.83 / 1.20 | 1.63 / 1.28 | 1.50 / 1.15 |
| 2 | 0.22 pF (12 µm) | 1.73 / 1.31 | 1.49 / 1.41 | 1.40 / 1.24 |
| 3 | 0.1 pF (8 µm) | 1.57 / 1.46 | | |
| 4 | 0.07 pF (7 µm) | 1.49 / 1.53 | 1.26 / 1.65 | 1.20 / 1.41 |
| 5 | 0.04 pF (5 µm) | 1.31 / 1.70 | | |
| 6 | 0.1 pF and a 20 Ω load line instead of 28 Ω | 1.33 / 1.41 | 1.39 / 1.49 | 1.54 / 1.37 |

Attempt 6 cut the swing, but the gain at slow_hot fell to 12.7 dB and the share at slow_hot
rose to 45.6%, both rows of the specification.

## Result

The design keeps 0.1 pF. The whole run gives the row's figure in the README. The row stays open
in signoff/pending. A top-base bias that tracks VDD rather than Vbe would balance both fast corners
but needs a diode and more headroom at slow_cold, where the top base already sits within 0.1 V of
vddb.
