# Power-down of node A

## Failure

In the burst bench at tt, node A rose from 1.48 to 1.69 V within 3 ns of the EN fall that ends a
burst at −10 dBm, above the 1.65 V allowed across the sg13_lv pass device, whose drain is then at
0 V (`signoff sim signoff/tahbias.toml burst --corner tt`, lv_vmax_v = 1.689 V).

## Cause

The sg13_lv path opens the pass device 0.3 ns after EN falls, while the sg13_hv chain turns xms off
only after about 7 ns, because the level shifter's weak pull-up is slow. For those nanoseconds the
mirror kept pushing about 1.5 mA into node A with nothing to take it.

## Fix

The detector switch opens first, 0.2 ns after EN, so the mirror input stops. The pass gate is
driven by an inverter with a weak pull-up, and rises over about 5 ns, so node A keeps discharging
into the reference while the mirror dies. The reference clamp and the precharge are driven by a NOR
of en_lv and the inverted pass gate: they come on only once the pass is off, and at wake they go
off before the pass closes. In the same run node A now falls from 1.48 to 1.08 V, near its idle
level, before it is cut off, and the largest sg13_lv voltage of the burst is 1.52 V.
