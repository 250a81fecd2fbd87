# Spacing bench: CPU of a sample

A spacing sample searches vctrl on the line with its converters but without the flops, until the
rising tap0 to tap8 delay is one period at 2 GHz, and then runs the whole load (converters, guard,
sampler and serializer flops, the flops cut to the devices that their switching pin sees) over
three recorded periods. The sample took 39 to 72 s of CPU at
tt in the first form of the bench, and 27 to 36 s after the first round of cuts below (sign-off
run of commit 3182cd9). After the second round it takes 18 to 24 s at tt, 28 to 40 s at
ff_cold, and a stopped sample takes 22 to 31 s at ss_hot and 11 to 17 s at ss_cold. Every
figure agrees within 0.01 ps with the sign-off run. The allotment of 15 s a sample is not met, and
the floor is given at the end.

## Profile of the first round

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

## First round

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

### Runs that were tried and left out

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

### Results of the first round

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

## Second round

### Flop loads

The flops hang on the converter outputs and the guards, and only one pin of each switches. A
serializer or stage-0 flop has D low and reset high, so after its first clock edge only its two
clock inverters and the gates they drive move. A sampler has its clock held low, so only its data
input stage and the open master gate move. The full run therefore keeps, of each kit flop, the
devices that its switching pin sees, taken from the kit's own netlist with the same sizes and
junctions, and ties every inner node that stays put to the rail it holds. The bench checks each
kept device's connections against the kit and refuses a flop wired otherwise.

| Flop | Pin that switches | Kit devices kept |
|---|---|---|
| serializer (16), stage-0 (2) | CLK | XN2, XP2, XN3, XP3 and the eight gates on clkneg and clkpos |
| sampler (9) | D | XN0, XN1, XP0, XP1, the master gate XN4 and XP4, the inverter XN8 and XP8 |

Each left-out device is replaced by a resistor from VSS to VSS that takes the device's 24
mismatch draws, so that every other device of the sample keeps its own mismatch (see the note on
mismatch draws). At vctrl 1.1112 V on tt sample 1 (sign-off deck of commit 3182cd9) the run went
from 18.4 to 10.3 s. Every converter edge from 0.43 to 3.89 ns stayed within 0.01 ps, except the
first edge of out5 (0.16 ps), and mismatch_ps was 29.807 against 29.811 ps.

| Variant at tt sample 1, same vctrl | CPU (s) | mismatch_ps |
|---|---|---|
| whole flops | 18.4 | 29.811 |
| reduced loads with the draws kept | 10.3 | 29.807 |
| reduced loads without the draws | 9.9 | 30.549 |
| only the samplers and stage-0 flops reduced, without the draws | 16.2 | 30.204 |
| fewer kept devices (clock inverters and the clkneg gates, the sampler's input stage), from a solved node set | 8.9, against 9.0 | 29.789 |
| whole flops, maximum step 9.9 ps instead of 10 ps | 22.0 | 29.805 |
| reduced loads, reltol 3e-3, or vntol 1e-5 with abstol 1e-10 | 10.3, 10.1 | 29.806, 29.807 |

The bench keeps the fuller form, because the smaller one saved under 1 s and moved every edge by
0.03 ps. The first round's run without the samplers and stage-0 flops (30.52 against 29.81 ps)
probably moved through the shifted draws too, since the same flops cut with their draws kept
moved no edge by more than 0.02 ps. Looser tolerances did not cut the iterations (3.8 a time point).

### Operating point of the full run

With the flops' latches gone, the full run's operating point converges from the search's last
solved point in 23 iterations at tt (setup and operating point 1.5 s, against 2.7 s with gmin
stepping from the deck's own node sets), with stepping switched off and the flop loads' own
nodes left free. A node set that does not converge in 40 iterations gives way to the deck's own
node sets. At 125 C none converged (ss_hot sample 1 in 200 iterations, samples 2 and 3 in
40), and the failed attempt cost about 8 s, so at that temperature the full run starts from the deck's own node
sets. At ff_cold sample 3 the seed also failed (125 iterations were needed after an 11 mV step
of vctrl), and that sample paid about 5 s for it.

### Stop on a converter that does not switch

The search runs now record the converter outputs. When one of them does not pass 20% and 80% of
vddl after 2.1 ns in the search's last run, the sample stops there, before the full run. The flops
only add load to the converter outputs, so such an output cannot switch in the full run either. At
ss_hot the outputs that stop the sample (out8 up to 0.898 V against 0.912 V) pass in the search
and stop only after the full run.

### Results of the second round

Before is the sign-off run of commit 3182cd9. After is `signoff sim signoff/murline.toml spacing
--corner C --samples 5 -j 1` (3 samples at the other corners) with this bench, schematic.

| Sample | mismatch_ps before, after | line_mismatch_ps before, after | cpu_s before, after |
|---|---|---|---|
| tt 1 | 29.811, 29.806 | 1.114, 1.114 | 27, 18 |
| tt 2 | 56.020, 56.017 | 5.324, 5.324 | 34, 24 |
| tt 3 | 8.671, 8.672 | 1.699, 1.699 | 31, 21 |
| tt 4 | 9.648, 9.656 | 1.380, 1.380 | 33, 19 |
| tt 5 | 7.076, 7.075 | 2.641, 2.641 | 36, 21 |
| ff_cold 1 | 27.701, 27.700 | 1.892, 1.893 | 38, 28 |
| ff_cold 2 | 61.236, 61.236 | 10.398, 10.399 | 58, 40 |
| ff_cold 3 | 4.024, 4.025 | 1.660, 1.660 | 40, 35 |

The search took the same steps to the same vctrl in every sample, so the residuals are
unchanged, and every figure agrees within 0.008 ps. All 10 samples at tt (`--samples 10`) took
200 s against 326 s, with every figure within 0.008 ps of the sign-off run and the row's mean
plus 3 sigma at 63.449 ps, as before.

| Stopped sample | CPU before (s) | CPU after (s) | What stops it after |
|---|---|---|---|
| ss_hot 1 | 34 | 22 | out8 swings from -0.007 to 0.898 V on 1.14 V |
| ss_hot 2 | 34 | 22 | out8 swings from -0.007 to 0.900 V |
| ss_hot 3 | 80 | 31 | out4 swings from 0.273 to 1.139 V; before, the full load found no operating point |
| ss_cold 1 | 33 | 11 | out1 swings from 0.078 to 0.749 V, in the search |
| ss_cold 2 | 32 | 11 | out1 swings from 0.118 to 0.787 V, in the search |
| ss_cold 3 | 41 | 17 | out1 swings from 0.479 to 1.113 V, in the search, after three search runs |

### Profile and floor

Sample 1 at tt, with ngspice's `rusage` on the bench's own decks:

| Run | Parse (s) | Setup and operating point | Transient | CPU (s) |
|---|---|---|---|---|
| search 0, to 2.86 ns | 1.15 | 1.6 s, 864 iterations, gmin stepping | 2.8 s, 358 points | 5.2 |
| search 1, to 2.86 ns | 1.15 | 0.5 s, 12 iterations | 2.8 s, 358 points | 4.0 |
| full load, to 3.9 ns | 1.9 | 1.5 s, 23 iterations | 6.1 s, 484 points | 8.9 |

A sample needs at least two search runs, because the first one starts from the corner's vctrl
and misses one period by 1 to 25 ps, and the secant step needs a second point. Each search run
must reach 2.86 ns, so that the edge measured from 2.1 ns is settled. The full run must repeat the
2.1 ns of settling before its 1.8 ns of record, because the converter outputs still drift from
one recorded period to the next. Two search runs and one full run cost 18 to 21 s at tt, and
tt sample 2, which needs a third search run, takes 24 s.

One ngspice session for the search runs would save only their parsing. The second run of a
session that changed vctrl with `alter` solved its operating point by gmin stepping again (948
iterations), 4.8 s against 4.0 s for a run of its own that starts from the point before.

What is left is the settling that the full run repeats (about 3.3 s of its transient) and the
parsing of three decks (about 4 s). Both would go if the search ran on the full deck with its
reduced flop loads, in one ngspice session, and the last search run went on into the record. That
was not tried in this round, and it would change the search's points, so its figures need the same
comparison sample by sample.
