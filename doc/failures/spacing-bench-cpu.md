# Spacing bench: CPU of a sample

A spacing sample searches vctrl on the line with its converters but without the flops, until the
rising tap0 to tap8 delay is one period at 2 GHz, and then runs the whole load (converters, guard,
sampler and serializer flops) over three recorded periods. The sample took 39 to 72 s of CPU at tt
(492 s for the 10 samples of the sign-off), against an aim of 22 s. It now takes 29 to 40 s
(336 s for the 10), and its figures agree within 0.44 ps. The full-load run alone takes 20 to 29 s, so the aim
cannot be met without changing that run.

## Profile

The runs of sample 1 at tt were repeated with ngspice's `rusage` (schematic, bench of commit
0b5c062, decks from `signoff sim signoff/murline.toml spacing --corner tt --samples 10`).

| Run | Parse (s) | Operating point | Transient | CPU (s) |
|---|---|---|---|---|
| search, line and converters, to 3.225 ns | 1.1 | 1.9 s, 932 iterations, dynamic gmin stepping | 3.2 s, 402 points | 5.9 |
| full load, to 3.9 ns | 4.0 | 5.9 s, 966 iterations, dynamic gmin stepping | 12.9 s, 484 points, 1863 iterations | 20 |

The sample ran three searches and one full run (42 s). Over the 10 samples the bench ran 2 to 4
searches and 1 or 2 full runs, because it started every corner at 1.35 V with a slope of
-180 ps/V, where the samples at tt need 0.98 to 1.24 V and -80 to -185 ps/V. Each run solved its
operating point from the deck's few node sets. The 27 kit flops triple the cost of a time point
(27 ms against 8 ms) and add 3 s of parsing.

## Changes

| Change | Effect at tt |
|---|---|
| First vctrl and first slope per corner (tt 1.12 V and -155 ps/V) | first run 1 to 25 ps from one period, against 19 to 57 ps |
| Search run ends once the measured edge can have reached tap8 (2.86 ns) | 358 points, 3.1 s |
| Each later search run starts from the operating point of the run before | 12 iterations instead of 1216 |
| The search stops 0.2 ps from one period, or hands a secant step of at most 2.5 ps to the full run | 2 or 3 searches, no repeated full run |
| Every run prints its CPU, and a stopped sample prints its CPU before the error | |

A search run from a solved point needs gmin stepping at 125 C (16.5 to 28.6 s against 5.5 to
8.7 s for the same runs from the deck's own node sets, ss_hot), so at that temperature, and after any run that reports it, the
search starts from the deck's own node sets. The full run always does, because from the
search's solved point (every node, the line's nodes only, or its bias nodes only) ngspice found no
operating point in 135 s or more (sample 3 at tt), against 6.4 s from the deck's own. Neither
`noopiter` nor another `gminfactor` shortened that operating point.

## Runs that were tried and left out

| Variant (sample 1 at tt) | CPU | Figures |
|---|---|---|
| search without the converters | 2.9 s a run | rising delay 11.9 to 18.2 ps shorter (samples 1, 2, 3, 10), so the converters stay in the search |
| full run without the nine sampler flops and the two stage-0 flops | 17.6 s against 20 s | mismatch_ps 30.52 against 29.81 |
| full run at 2.5 ps (200 steps a period) throughout | 57 s | mismatch_ps 29.77, line_mismatch_ps 1.52 and rising delay 499.52 ps, against 30.25, 1.06 and 500.18 ps at 10 ps |

The full run therefore stays at 50 steps a period throughout. ngspice keeps one maximum step for
a whole transient, and a breakpoint source would cut the integration order at every point. The
converter outputs still drift by several ps from one recorded period to the next (sample 1 at
tt: 37.8, 27.8 and 25.1 ps on the wrap pair), so the recorded window cannot be shortened without
changing the figures.

## Results

Each run is `signoff sim signoff/murline.toml spacing --corner C --samples N -j 1`, schematic.
Before is the bench of commit 0b5c062, after the bench of this change.

| tt sample | mismatch_ps before, after | line_mismatch_ps before, after | residual_ps before, after | cpu_s before, after |
|---|---|---|---|---|
| 1 | 30.247, 29.811 | 1.060, 1.114 | +0.184, -0.160 | 42, 29 |
| 2 | 56.161, 56.020 | 5.336, 5.324 | -0.008, -0.058 | 72, 37 |
| 3 | 8.846, 8.671 | 1.720, 1.699 | +0.153, -0.014 | 44, 34 |
| 4 | 9.649, 9.648 | 1.381, 1.380 | -0.014, -0.016 | 51, 36 |
| 5 | 7.121, 7.076 | 2.612, 2.641 | +0.229, -0.071 | 54, 40 |
| 6 | 22.246, 22.166 | 1.327, 1.340 | +0.072, +0.003 | 41, 32 |
| 7 | 9.659, 9.626 | 2.841, 3.015 | +0.209, +0.008 | 45, 31 |
| 8 | 8.979, 8.986 | 2.417, 2.422 | -0.028, -0.092 | 53, 32 |
| 9 | 11.912, 11.913 | 2.581, 2.580 | +0.056, +0.062 | 39, 35 |
| 10 | 15.014, 15.024 | 3.228, 3.229 | +0.020, +0.028 | 51, 30 |

Every figure agrees within 0.44 ps. The differences follow the residual, the delay's distance
from one period that the 0.3 ps tolerance allows, and the row's mean plus 3 sigma moved from
63.73 to 63.45 ps. The 10 samples took 8.5 minutes on one core before and 5.9 after.

| Corner, 3 samples | mismatch_ps before, after | line_mismatch_ps before, after | cpu_s before, after |
|---|---|---|---|
| ff_cold | 27.837, 27.701; 61.110, 61.236; 4.016, 4.024 | 1.809, 1.892; 10.365, 10.398; 1.652, 1.660 | 52, 41; 66, 65; 54, 45 |
| ss_hot | every sample stopped, as before | | 221 s of wall time before, 148 s after |

At ss_hot, samples 1 and 2 still stop on v(out8), which swings from -0.007 to 0.90 V on the
1.14 V rail, and sample 3 on the full load's operating point, which none of the node sets reaches.
At ss_cold both samples stop after 35 s on v(out1), which swings from 0.11 to 0.71 V and from
0.19 to 0.74 V on 1.14 V, so the converters do not switch there and the sample reports it as an
error. ff_cold sample 2 needs two full runs,
because its delay flattens near 500 ps (-15 ps/V) and the secant step falls short.
