# Gain curve read at its peak

## Failure

The compress bench read the gain at Pc − 10, Pc, Pc + 3 and Pc + 6 dB only, each level a record of
its own that started from idle. The own rows gain_flatness and ampm_transistors were taken from
those four levels, so the largest rise of the gain and the largest phase turn, which lie between
Pc − 10 dB and Pc, were read between coarse points. On the schematics, decks that stepped the input
by 2 dB found the rise peaking at Pc − 2 dB at tt (1.62 dB) and at Pc − 4 dB at slow_hot (1.26 dB),
where the bench read 1.41 and 0.35 dB, so gain_flatness read met at slow_hot when it was not. The
1 dB point was interpolated across a 3 dB gap.

## Cause

Four levels were chosen to keep the CI time down, since each level cost a 60 ns record from idle.
A level every 2 dB from Pc − 12 dB to past the 1 dB point is ten levels, which at 60 ns each would
have cost more than the whole compress bench with its mismatch samples.

## Fix

Both benches now run one staircase record each, with 0.5 ns ramps between flat steps. A step
starts from the bias of the step before it, so it settles in 45 ns where a record from idle needs
60 ns. The post script reads the schedule back from the level node v(offset) and takes every
figure of a step from its last 5 ns window, and the drift of the output tone and of the supply
current over its last two 5 ns windows from each step (tahbias/staircase.py).

| Bench | Steps (dB against Pc) | Record | Runs | Rows |
|---|---|---|---|---|
| curve | −12 to +8 in 2 dB steps, 50 ns then 45 ns each | 500 ns, then 80 ns for the supply pushing | five corners, nominal | gain_flatness, ampm_transistors, curve_settled_current, curve_settled_output |
| compress | −10, 0, +2, +4, +6, 60 ns, 60 ns, then 40 ns each | 240 ns | five corners and ten mismatch samples | the locked rows, vce_sweep, compress_lv_vmax and the rest |

The staircase ends at Pc + 8 dB because at the fast corners the 1 dB point lies near Pc + 6 dB
(fast_cold, 0.1 dB short of Pc + 6 dB on the first try), and the post script fails unless the last
step lies at least 1 dB past it. The curve prints the level at which the rise peaks (gain_peak_at_db), its own 1 dB point beside
the op1db of compress, the gain, phase and supply current at every step, and the supply pushing at
Pc (design review E7). The locked mismatch rows stay on compress, so the samples do not pay for the
curve.

At slow_cold the bias creeps with a time constant near 15 ns around Pc. A first try with 40 ns
steps left 0.045 dB and 0.67% of drift over the last two windows of the Pc − 2 dB step, close to
the 0.05 dB and 1% of the settling rows, so the steps are 45 ns.
