# Overdrive and the swing clamp

The rated RF input is 0 dBm available, 10 to 17 dB above Pc. Two parts of the chain bound it.

The current-fed driver (doc/notes/gain_expansion.md) holds its mean current while it rectifies,
so its collector swing saturates near 0.45 V peak and does not fold back. The swing clamp in
out_pair rectifies the output collector swing through a capacitive divider of 0.8 (0.3 pF from
col, 0.08 pF to VSS) into the base of one npn13G2 whose collector sits on the mirror reference.
Its base is fed through 5 kΩ from a tap at 0.6 of the lower divider diode's Vbe, so it idles at a
few nanoamperes and takes reference current only once the collector swing exceeds about 0.6 V
peak. The tap follows a diode's Vbe, so the threshold amplitude changes little with temperature.
The adaptive bias then cannot raise the output current past what that swing needs.

## Failure

Without a clamp the reference carried 2.1 to 2.35 mA and the supply 40 to 41 mA from Pc + 6 to
Pc + 8 dB at the fast corners, and the output folded back as the resistor-fed driver saturated.
In hand runs of the schematic chain at 0 dBm the output fell 1.5 dB (tt) and 3.6 dB (fast_cold)
below its level at Pc + 6 dB, and the top device reached 1.55 V at fast_cold.

## Attempts

Hand runs at Pc + 6 dB and at 0 dBm, fast_cold and fast_hot, on the schematics.

| Attempt | Clamp | Result |
|---|---|---|
| 1 | divider 0.5, tap at 0.85 Vd | clamps at Pc already at fast_hot: share 44.2% and 48% |
| 2 | divider 0.8, tap at 0.55 to 0.6 Vd (the design) | off at Pc, 0 dBm: 1.43 to 1.50 V, 30 to 32 mA |
| 3 | as 2, a second clamp device on the driver reference | output down 2 dB in overdrive, drift 13 to 41% in 35 ns, driver Vce up to 1.58 V |

Attempt 3 cut the drive to the output pair, but the driver reference with its bypass and speed-up
capacitors makes a slow loop, and a driver that loses current gains collector voltage through its
feed resistor. The clamp stays on the output-pair reference alone. At 0 dBm the output pair is
driven hard enough that its swing is set by the drive rather than by the bias, so the clamp bounds
the supply current (30 to 33 mA at the fast corners instead of 38 to 42 mA) more than the swing,
and the split of the supply across the stack holds the Vce (doc/notes/top_base.md).

## Bench

The overdrive bench drives the chain at Pc + 6 dB and at 0 dBm available for 45 ns each from the
awake operating point and prints the output against the Pc + 6 dB output (foldback_db), the
supply and reference currents, the largest Vce of every HBT while it conducts, the largest
voltage across any sg13_lv device and the largest reverse Veb over both records, and the settling
drift. The rows overdrive_vce_max, overdrive_lv_vmax, overdrive_veb_reverse, overdrive_idd and
overdrive_foldback hold these at every corner.
