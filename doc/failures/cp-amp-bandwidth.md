# cp: dump amplifier too slow to follow vctrl in acquisition

## Seen

With the loop bench started settled, the dump node lagged vctrl while the detector pulsed DN alone.
At tt it stood 204 mV above vctrl 4 ns after release and came within 10 mV only at 14 ns. At ss_hot it
stood 326 mV above at 6 ns and came down at about 17 mV/ns, so the loop did not settle within 104 ns
and the bench failed on its settled check (`signoff sim signoff/murline.toml loop --corner C`,
schematic, the loop bench's runs before this change).

## The recovery bench

The cp_recovery bench (`signoff sim signoff/murline.toml cp_recovery --corner C`) reproduces this on
the pump alone. It drives the pump with the cp bench's L1 levels at 2 GHz and trim 9, with vctrl on the
loop capacitor and the loop's wire. DN pulses alone (35 ps flat, 20 ps edges) for 20 cycles walk vctrl
down by 125 to 370 mV, depending on the corner, and then UP and DN pulse together. It runs the walk from 1.7, 1.45 and 1.2 V, in about
24 CPU seconds. The dump error is taken as the mean over each 0.5 ns cycle, because each pulse kicks
the dump node by 20 to 50 mV. The bench prints the following figures for each start level.

| Figure | Meaning |
|--------|---------|
| `walk_v*_mv` | fall of vctrl over the walk |
| `lag_v*_mv` | dump minus vctrl over the last cycle of the walk |
| `first_v*_mv` | the same over the first cycle after it |
| `settle_v*_mv` | largest magnitude of a cycle mean from 2 to 6 ns after the walk |
| `end_v*_mv` | the cycle mean at 6 ns after the walk |

## Cause

The error during the walk is the tracking lag of a slow follower. vctrl falls at 15 to 35 mV/ns, and
the dump error stays at about that slope times the amplifier's closed-loop time constant. The
amplifier's loop gain crossed unity at 20 to 51 MHz (20 MHz at ss_hot and 0.9 V) with 69 to 77
degrees of phase margin, and its phase reached -180 degrees at 107 to 216 MHz, which left no room
for a smaller Miller capacitor. The 20 uA tail on the
0.6 pF Miller capacitor also limited the slew to about 33 mV/ns, so a larger step of vctrl left the
input pair switched fully and the dump node recovered at the slew rate. This is the slow tail seen
at ss_hot.

The output pole is set by the transconductance of M6 against the dump node's 0.3 pF (CD in cp_core)
and the gate capacitance of M6 on node x. The loop gain figures come from an AC deck of the pump
with the loop broken at the gate of M1 (schematic netlist, vctrl held, pulses off).

## Attempts that did not work

The sizes below were tried in the recovery stimulus with 40 ps pulses (trim 9 at ss_hot, trim 7 at
tt, walk from 1.2 V) and in the AC deck. None went into the schematic.

| Change | Result |
|--------|--------|
| standing sink M7 at 300 or 400 uA, nothing else | worse at ss_hot with 60 ps pulses: the cycle mean 4 ns after the walk rose from 161 to 173 and 181 mV |
| tail at 40 or 60 uA, Miller capacitor as before | dump 62 to 84 mV below vctrl 2 ns after the walk at ss_hot, and still 40 mV below 6 ns after it |
| Miller capacitor 10 to 14 um, tail 20 or 40 uA | closed-loop peaking of 0.8 to 8.6 dB at ss_hot and 2.4 to 13.6 dB at ff_cold |
| source-degenerated pair (two 40 uA tails, 4 kohm between the sources) | the same recovery as the plain pair at the same bandwidth |
| degenerated pair with 60 uA tails, 1.3 to 2.1 kohm and a 10 to 12 um Miller capacitor | unity gain at 125 to 158 MHz at ss_hot, but 18 to 37 degrees of phase margin at ff_cold |

Reducing the Miller capacitor alone ran into the output pole, and a larger sink current alone did
not move it enough while M6 kept its long channel.

## Fix

M6 was shortened from 1 um to 0.45 um at the same width, which cuts its gate capacitance and raises
its transconductance, and the standing sink M7 was raised to 450 uA (w 45u, ng 3), so M6 runs at
450 uA. The loop's phase now reaches -180 degrees at 476 to 823 MHz. The Miller capacitor was reduced from 20 to 12 um
square, the tail MT raised to 80 uA (w 8u), the mirror M3 and M4 widened to 8u so that M6 to M4 is in
the current ratio, and RZ lengthened from 8 to 12 um. The loop gain now crosses unity at 103 to 290
MHz with 64 to 76 degrees, over 0.9 to 1.7 V at the four corners, and the slew rate is about 0.37 V/ns.

### Recovery bench

The figures after the change come from `signoff sim signoff/murline.toml cp_recovery --corner C`.
Those before come from the same deck with the previous cp_amp netlist put in place of the new one.
Each cell gives the worst of the three start levels.

| Corner | Walk (mV) | Lag, before | Lag, after | First cycle, after | Settle, before | Settle, after | End, before | End, after |
|--------|----------:|------:|------:|------:|------:|------:|------:|------:|
| tt | 255 to 271 | 126 | 18.6 | -24.7 | 16.7 | 1.2 | -13.2 | 0.5 |
| ss_hot | 169 to 180 | 121 | 18.4 | -32.2 | 35.1 | 5.1 | -28.5 | -2.3 |
| ss_cold | 125 to 132 | 51 | 9.3 | -29.7 | 54.0 | 8.7 | -48.8 | -7.9 |
| ff_cold | 342 to 367 | 137 | 20.7 | -19.9 | 19.8 | 2.2 | 8.3 | 0.6 |

The dump node stays within 10 mV of vctrl from 2 ns after the walk at every corner, and it does not
ring. When the walk stops, the dump node undershoots by 20 to 32 mV for one or two cycles, because the
average current that the amplifier was sinking stops. At ss_cold vctrl keeps rising after the walk
(the pump's charge per cycle is +1.5 fC there), and the remaining error of 5 to 8 mV is the lag on
that slope.

### cp bench

`signoff sim signoff/murline.toml cp --corner C`, schematic. Mismatch and offset are the worst over
the trims and vctrl levels of the bench.

| Corner | Design | i_vdd25_ma | i_vdd25_pulse_ma | q_on_v130_fc | q_on_fc | q_fb_fc | worst amp offset (mV) | worst mismatch, trims 0 and 7 | worst mismatch, trim 15 |
|--------|--------|-----:|-----:|------:|------:|------:|-----:|------:|------:|
| tt | before | 3.785 | 3.868 | -0.643 | -0.080 | -1.298 | 1.79 | 1.22% | 6.26% |
| tt | after | 4.136 | 4.225 | -0.640 | -0.063 | -1.298 | 0.78 | 1.22% | 6.26% |
| ss_hot | before | 3.527 | 3.584 | -0.576 | +0.134 | -1.223 | 6.17 | 4.43% | 18.17% |
| ss_hot | after | 3.882 | 3.946 | -0.543 | +0.243 | -1.226 | 1.36 | 4.43% | 18.19% |
| ss_cold | before | 3.578 | 3.680 | +1.448 | +2.534 | +0.763 | 1.24 | 2.49% | 4.24% |
| ss_cold | after | 3.920 | 4.027 | +1.461 | +2.591 | +0.761 | 1.33 | 2.49% | 4.24% |
| ff_cold | before | 4.115 | 4.208 | -0.644 | -0.311 | -1.297 | 0.77 | 1.11% | 1.30% |
| ff_cold | after | 4.461 | 4.560 | -0.640 | -0.303 | -1.297 | 0.77 | 1.11% | 1.30% |

The pump draws 0.35 mA more at tt, almost all of it in M6 and M7. The charge per cycle and the
mismatch are unchanged, and the worst offset at ss_hot fell from 6.2 to 1.4 mV.

### Loop bench

`signoff sim signoff/murline.toml loop --corner C -j 1`, schematic, the four corners run at the same
time. The dump error is the mean over the 0.5 ns cycle that starts at the given time of the
acquisition segment. The "before" rows are those of the loop bench's runs before this change.

| Corner | Design | 4 ns | 8 ns | 12 ns | 16 ns | 24 ns | 36 ns |
|--------|--------|-----:|-----:|------:|------:|------:|------:|
| tt | before | 202.5 | 137.2 | 31.4 | -8.9 | -6.4 | -1.4 |
| tt | after | 28.7 | 3.7 | 0.9 | 0.5 | 0.4 | 0.3 |
| ss_hot | before | 266.3 | 326.2 | 302.8 | 253.2 | 109.6 | -9.6 |
| ss_hot | after | 67.8 | 15.8 | 5.0 | 1.1 | -1.0 | -0.8 |
| ss_cold | after | 70.4 | 9.7 | 3.1 | 0.7 | 0.2 | -0.1 |
| ff_cold | after | 11.7 | 4.5 | 1.7 | 1.1 | 0.3 | 0.1 |

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 |
| spe_ps, before | 1.20 | 1.70 | 0.08 | 3.74 |
| spe_ps | 1.209 | 1.658 | 0.128 | 3.744 |
| spe_change_ps, before | 0.072 | 0.147 | 0.006 | 0.070 |
| spe_change_ps | 0.071 | 0.150 | -0.011 | 0.069 |
| dj_pp_ps | 0.009 | 0.004 | 0.003 | 0.008 |
| power_mw, before | 72.58 | 60.70 | 61.62 | 92.68 |
| power_mw | 73.43 | 61.41 | 62.35 | 93.70 |
| tau_transistor_ns, before | 4.55 | 2.43 | 5.10 | 5.59 |
| tau_transistor_ns | 4.10 | 2.43 | 6.88 | 5.43 |
| tau_model_ns | 5.19 | 27.40 | 4.50 | 4.17 |
| settle_error_pct (count, tau, sequence), before | 24.4 (24.2, 13.0, 24.4) | 95.8 (14.4, 95.8, 51.3) | 24.5 (23.5, 14.3, 24.5) | 35.1 (35.1, 17.5, 20.9) |
| settle_error_pct (count, tau, sequence) | 30.5 (30.5, 26.6, 26.4) | 1026.9 (24.6, 1026.9, 56.9) | 34.7 (12.0, 34.7, 23.4) | 41.6 (41.6, 23.3, 23.8) |
| acquisition (ns) | 38 | 86 | 38 | 38 |
| cpu_s, before | 1027 | 1551 | 1022 | 1049 |
| cpu_s | 990 | 1592 | 1258 | 1039 |

The dump node now follows vctrl through acquisition at every corner. It is within 16 mV from 8 ns
on and within 5 mV from 12 ns on, against 300 mV at 12 ns at ss_hot before. The static phase error
and the ripple jitter moved by 0.05 ps or less, and the loop draws 0.85 mW more at tt.

The loop still does not settle at ss_hot. There the dump node stays within 1 mV of vctrl from 16 ns
on, yet vctrl falls by 0.3 to 0.5 mV/ns through both extensions of the acquisition (1.003 to 0.983 V
from 38 to 86 ns), and the error still moves by 0.150 ps over the read window, so the bench fails on
its settled check. This drift is therefore not charge shared at the dump node. It is also seen at
the same rate in the run before this change. The model comparison at ss_hot gave a model time
constant of 27.4 ns in this run, against 4.76 ns before.

The shorter dump recovery did not shorten the loop's tail at tt (tau_transistor_ns 4.10 against
4.55, spe_change_ps 0.071 against 0.072), so the tail there is set by the loop itself and not by the
pump's recovery.
