# Driver and node A headroom

## Driver collector

The first corner run put 1.52 V across the driver at Pc at tt, above the 1.5 V of the row vce_max
(`signoff sim signoff/tahbias.toml compress --corner tt`). The driver collector was fed through
200 Ω and sat at 1.33 V with a ±0.33 V swing. A 260 Ω feed centres the swing between saturation
and 1.5 V: in hand runs at Pc the driver Vce spans 0.70 to 1.33 V at fast_hot and 0.45 to 1.25 V
at slow_hot. The driver current is set from vddb through a resistor, so the drop across the feed
follows VDD and the centre holds from 1.9 to 2.1 V.

The feed now hangs on vddb rather than VDD, so the driver has no collector voltage in
power-down and its bias and collector rise together at wake (doc/notes/wake.md). The driver is
current-fed: 100 Ω of its emitter resistor is bypassed by 5.4 pF and lifts the emitter about
0.23 V, which lowers the Vce by as much, and holds the mean current when the stage rectifies, so
the collector does not collapse in overdrive.

## Node A in overdrive

Node A sits at the reference diode's Vbe plus the reference emitter drop plus the drop across the
pass device and R_ave. At Pc + 8 dB at fast_cold, with 150 Ω in the last two, it reached 1.59 V,
close to the 1.65 V allowed across the sg13_lv pass device. With 75 Ω it stays under 1.51 V in the
hand runs. The row compress_lv_vmax holds it over the compress sweep (to Pc + 6 dB since that
sweep was cut to four levels), and overdrive_lv_vmax at Pc + 6 dB and at 0 dBm, the rated input.
