# Line: tap0 lagged tap8, so the line's phases missed 5 ps at ss_hot

The loop bench read the static phase error only at the detector's inputs, tap8 against tap0,
after the tap followers. At ss_hot it read +2.884 ps at the codes table's band 1 and trim 8, but
the line's own phases, ph8 against ph0, stood at +6.245 ps. At 2.2 GHz in band 0 and trim 10,
where the logic's search locks at ss_hot, the detector's inputs read +4.02 ps and the line
+7.07 ps (loop bench with the line's phases added, schematic, commit 5f71fbd on the cells of
commit e8844ec; `make spe_top_ss_hot` for the second point). The specification's static phase
error is the offset of the eight stages from one period, and its spacing row builds on it.

## Cause

div2 drove stage0 with sharp 0.27 V edges, while every later stage sees the line's own 0.2 V
edges. ph0 swung 10% wider than ph8 and started faster. The 150 uA tap followers lag their inputs
by 13 to 38 ps, and lag a faster-starting edge more. With the loop locked at tt, ss_hot, ss_cold
and ff_cold, the tap0 follower lagged the tap8 one by 2.1, 3.4, 2.3 and 0.6 ps on rising edges,
and the detector aligned tap8 with tap0, so the line locked long by that much.

## What was run

Open loop (the locked loop's end state with the detector off and vctrl held, 12 ns, decks
outside the repository), tap0's lag minus tap8's on rising edges:

| Change | tt | ss_hot |
|---|---|---|
| none | 1.79 ps | 3.27 ps |
| stage0's tail at 0.90 and 0.85 of its width (ph0 at ph8's swing or below) | 1.64 and 1.61 ps | |
| taps 0 and 8 at twice their current | 0.21 ps | |
| a dummy stage ahead of stage0 | 0.19 ps | |
| 1 kohm and 40 fF a side between div2 and stage0 | 0.60 ps | 0.37 ps |
| the same with 60 fF | 0.04 ps | -0.52 ps |
| the same with 90 fF | -0.68 ps | -1.94 ps |

Scaling ph0's swing alone left the skew, so the edge's shape, not its height, set it. A dummy
stage would cost about 1.4 mW at tt, where the macro and the logic drew 74.78 of 75 mW.

Closed loop (loop bench at the codes, schematic, each in a clone; the low-pass with kit devices,
rppd 1 um by 3.5 um and cmim 5.5 um square a side):

| Change | ss_hot: detector's inputs, line, loop gain | tt: detector's inputs, line, loop gain, power |
|---|---|---|
| none | +2.884, +6.245 ps, 0.6725 | -1.156, +0.950 ps, 0.8663, 73.45 mW |
| low-pass | +1.503, +0.623 ps, 0.6022 | -1.552, -1.031 ps, 0.8122, 73.57 mW |
| detector taps at 300 uA a side | +4.210, +5.586 ps, 0.7004 | -0.795, -0.453 ps, 0.8665, 75.05 mW |
| both, the middle taps at 75 uA a side | +2.198, +2.025 ps, 0.6349 | -1.352, -1.217 ps, 0.8740, 72.65 mW |

The low-pass alone made tap0's edge as slow as tap8's, and the loop gain fell 10.5% at ss_hot and
11.2% at ff_cold, past the 10% of the row loop_gain_table, with the loop at 30.73 MHz at ss_hot.
Stronger taps alone left 5.59 ps at ss_hot.

## Fix

Both parts were kept. The low-pass between div2 and stage0 gives ph0 a line-shaped edge and draws
no current. The two taps that drive the detector (dl_tap_pfd) run 300 uA a side, which halves
their lag and makes it about five times less sensitive to the edge's shape, and the seven middle
taps (dl_tap_mid), which drive only the detector copies, run 75 uA a side and pay for them.

## Result

Loop bench at the codes on the cells of commit 38c88f5 (schematic):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| line's phases, ph8 against ph0 (ps) | -1.217 | +1.989 | -2.065 | -3.433 |
| detector's inputs, tap8 against tap0 (ps) | -1.357 | +2.187 | -2.086 | -3.382 |
| gain per cycle on transistors, before and after | 0.1278, 0.1286 | 0.0810, 0.0749 | 0.1163, 0.1132 | 0.1362, 0.1350 |
| bw_transistor_mhz, before and after | 58.16, 58.66 | 36.79, 32.96 | 47.70, 46.08 | 57.11, 56.40 |
| settle_error_pct, before and after | 19.9, 19.6 | 52.0, 58.3 | 10.9, 10.8 | 19.2, 27.7 |
| power (mW), before and after | 73.45, 72.64 | 64.88, 64.38 | 59.16, 58.63 | 88.23, 87.32 |

At 2.2 GHz in band 0 and trim 10 at ss_hot (`make spe_top_ss_hot`) the detector's inputs read +3.56 ps and the line +2.98 ps, against +4.02 and +7.07 ps before.

Two rows moved the wrong way. With line-shaped edges on both of its inputs the detector gives
less charge per ps at ss_hot, so the transistor loop there is 7.5% slower. At ff_cold the
transistor loop kept its gain, but band 4's delay in the model bench's line deck rose 2.42 ps at
1.05 V and only 0.33 ps at 1.2 V, so the line gain near the lock voltage and the block decks'
gain per cycle rose (0.1590 to 0.1694), and the model now settles 27.7% faster than the
transistors, past the 20% of `model_agreement`. The model bench's bw_max_mhz at ff_cold rose from 81.38 to
82.16 MHz on the same account. The pfd deck now takes tap0's and tap8's own edges from the line
deck's lock-slope run, which give 0.87 to 0.91 of the charge per ps of its former 25 ps edges, and
on the drawn line's extraction the row reads 7.3% at tt, 38.6% at ss_hot, 8.7% at ss_cold and
12.5% at ff_cold (see the note on model agreement).
