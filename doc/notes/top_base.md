# Sharing of the collector swing

## Failure

With the top base on a 1 kΩ / 19 kΩ divider from vddb (0.95 vddb) the mid node sat one Vbe under
it, so it moved with temperature and not with the supply. Up to Pc + 6 dB the top device reached
1.58 V at fast_cold and the bottom device 1.51 V at fast_hot, against 1.5 V in the own row
vce_sweep, and an ordinary −10 dBm burst (Pc + 4 to 5 dB at the fast corners) put 1.55 V on the
top device at fast_cold.

## Cause

The mid node follows the top base less one Vbe: at fast_cold it sat at 1.11 V, at fast_hot at
1.24 V. The top base is AC-coupled to ground by its capacitor and follows the collector swing only
through the top devices' Cbc, so the device with the higher DC Vce at a corner also takes the
larger share of the peak. At flat gain the collector at Pc + 6 dB swings about 0.7 V peak around
2.1 V, so even an even split leaves each device about 1.4 V (design review D3).

## Attempts

Hand runs of the whole chain on copies of the design, largest Vce of the top and bottom device.
Attempts 1 to 6 are at Pc + 6 dB with the old divider; attempts 7 to 10 are at Pc + 6 dB and at
0 dBm available input, with the current-fed driver and the swing clamp, on the schematics.

| Attempt | Change | fast_cold | fast_hot | tt |
|---|---|---|---|---|
| 1 | 0.6 pF (20 µm) | 1.83 / 1.20 | 1.63 / 1.28 | 1.50 / 1.15 |
| 2 | 0.22 pF (12 µm) | 1.73 / 1.31 | 1.49 / 1.41 | 1.40 / 1.24 |
| 3 | 0.1 pF (8 µm) | 1.57 / 1.46 | | |
| 4 | 0.07 pF (7 µm) | 1.49 / 1.53 | 1.26 / 1.65 | 1.20 / 1.41 |
| 5 | 0.04 pF (5 µm) | 1.31 / 1.70 | | |
| 6 | 0.1 pF and a 20 Ω load line instead of 28 Ω | 1.33 / 1.41 | 1.39 / 1.49 | 1.54 / 1.37 |
| 7 | two diodes in the lower leg (1.27 / 2.07 kΩ), 7 µm: Pc + 6 dB, 0 dBm | 1.33 / 1.38, 1.42 / 1.43 | 1.28 / 1.46, 1.29 / 1.50 | |
| 8 | as 7 with the lower leg in rhigh, whose −2300 ppm/K lowers the mid node when hot | 1.34 / 1.40, 1.40 / 1.45 | 1.41 / 1.39, 1.43 / 1.45 | |
| 9 | as 7, 760 Ω / 1.05 kΩ so the base current droops less, 7 µm | 1.37 / 1.35, 1.44 / 1.46 | 1.34 / 1.43, 1.35 / 1.51 | |
| 10 | as 9, 7.5 µm (the design) | 1.41 / 1.37, 1.47 / 1.33 | 1.32 / 1.43, 1.33 / 1.45 | 1.32 / 1.30 |

Attempt 6 cut the swing, but the gain at slow_hot fell to 12.7 dB and the share at slow_hot rose to
45.6%. Attempt 8 balanced the fast corners at 1.45 V but put the mid node 0.14 V lower at slow_hot,
where the bottom devices then saturated at Pc: compression 1.51 dB and a share of 49%. The same
happens to a smaller degree with attempt 7 (share 46.1% at slow_hot), because the base current of
the top devices at 125 °C, about 0.1 mA at Pc, droops the top base through the divider. Attempt 9
halves that droop, and the adaptive branch into the driver (doc/notes/gain_expansion.md) brings the
share at slow_hot back to 43.4%.

## Fix

The top base is set by a divider of 760 Ω and 1.05 kΩ whose lower leg ends in two diode-connected
npn13G2. Their two Vbe cancel the top device's Vbe and most of the lower leg's, so the mid node
sits near 0.55 vddb − 0.1 Vbe at idle: 1.07 V at fast_cold, 1.09 V at fast_hot, 1.02 V at tt and
0.96 V at slow_hot (operating points of the schematic chain). A 25 Ω resistor between the divider
node and the top-base bus damps the small negative resistance that the top bases show at idle.

The swing clamp (doc/notes/overdrive.md) bounds the swing at the rated input. The largest Vce up
to Pc + 6 dB and at 0 dBm input in the whole run is given in the README, with the device that
sets it.
