# Line bench: CPU time

The line bench runs vcdl with its converters as loads, every band at three vctrl points (the
acquisition window's low end, the lock window's top and the point midway), with the input period
equal to the delay (held to 455 to 625 ps), at the corner's temperature and at -40 C and 125 C.
It took 550 s of CPU at tt and 426 s at ff_cold on this machine, against 160 s a corner.

## Profile before

The figures are CPU seconds of `signoff sim signoff/murline.toml line --corner C` on commit
0b5c062 (schematic). The tt run was timed from its run files, the ff_cold run by the bench itself.

| Corner, temperature | Window deck | Operating points | First runs | Period retries |
|---|---|---|---|---|
| tt, 27 C | 4.3 | 3 runs, 13.4 | 24 runs, 108.2 | 3 runs, 12.7 |
| tt, -40 C | 2.9 | 3 runs, 12.5 | 24 runs, 122.1 | 3 runs, 14.8 |
| tt, 125 C | 3.1 | 1 run, 3.9 | 24 runs, 225.4 | 3 runs, 26.7 |
| ff_cold, -40 C | 3.0 | 3 runs, 13.9 | 24 runs, 123.4 | 1 run, 5.0 |
| ff_cold, 125 C | 2.6 | 1 run, 4.3 | 24 runs, 264.2 | 1 run, 9.4 |

One run of band 3 at 1.387 V (tt, 27 C) took 4.5 s: 1.3 s to parse the kit's models and the
deck, 0.5 s for the operating point from the solved node set (10 iterations) and 3.1 s for the
transient (344 time points, 226 of them at the 10 ps limit, 1312 iterations). At 125 C every
operating point needs gmin stepping (about 1850 iterations, 3.4 s) from any node set, the exact
solution included, because the direct iteration meets a NaN in an npn self-heating node, so a
run there took 9.4 s. From a full solved node set that stepping ran about five times slower,
which is why the bench dropped the solved node set at 125 C.

## Changes

- Every run after the first at a vctrl goes to one ngspice process in pipe mode that holds the
  deck and changes band bits and reference period between transients, so the models are parsed
  once a vctrl and temperature.
- No operating point is solved on its own any more. The first transient at the low vctrl starts
  from the deck's own node set, and its initial solution is the node set of the session there and
  at the next vctrl. From a solved node set, gmin stepping, source stepping and the transient op
  are switched off and the iterations are held to 40 (about 60 ms each at 125 C), so a node set
  that does not fit fails soon, and the temperature goes on from the deck's own.
- At -40 C and 125 C the first period of a point is the same point at the corner's temperature,
  scaled as the band below moved. On the runs above it came within 1% of every delay, where the
  old guess missed by up to 3.2%, so no retry was needed there.
- A retry runs at the period where delay and period meet, on a slope of 0.25 at first and on the
  slope of the last two runs after that.
- A run stops once the later of the two edges measured has passed the line, with the same 15%
  margin.
- The time step is a fiftieth of the period where that is longer than 10 ps (periods over
  500 ps).
- The window deck sweeps 100 mV around each ladder tap in each direction instead of 0.8 to 1.8 V
  both ways, at the same 0.5 mV step.

## Tried and left out

- A shorter settle for fast points. From 1.2 ns the delay of points under 480 ps moved by at most
  0.04%, but the lock margin across temperature at ff_cold moves by about 6 mV for 0.1 ps of
  band 0 at 125 C, because the delay that band 0 acquires at -40 C lies beyond the end of its
  125 C curve. The slow bands do not settle by 1.6 ns at all: band 7 at 1.063 V (tt) passes edges
  of 678, 792, 741, 770, 754 and 764 ps from 1.46 ns on, toward about 760 ps, and the bench reads
  766.7 ps.
- 50 steps a period for the fast bands (9.1 ps at 455 ps). Band 0 moved by 0.5 ps, and the margin
  at ff_cold by 27 mV.
- Other ways to the 125 C operating point: gminsteps 0 or 10, gminfactor 3, noopiter, gshunt,
  gmin 1e-10, the sparse solver, optran and uic. Each failed or still needed about 1850
  iterations.

## After

The figures below come from `signoff sim signoff/murline.toml line --corner C` on the schematic,
before on commit 0b5c062 and after on the commit that brought these changes. At ss_hot and
ss_cold the bench stops with an error and prints no `cpu_s`, so the CPU there is the user and
system time of the whole command.

| Corner | Commit | CPU, s | fmin_ghz | fmax_ghz | overlap_pct | temp_margin_mv |
|---|---|---|---|---|---|---|
| tt | before | 550 | 1.3044 | 2.9294 | 34.35 | 52.24 |
| tt | after | 387 | 1.3038 | 2.9294 | 34.35 | 52.25 |
| ff_cold | before | 426 | 1.5666 | 3.7207 | 33.59 | -218.17 |
| ff_cold | after | 311 | 1.5659 | 3.7207 | 33.59 | -218.16 |
| ss_hot | before | 286 | stops | stops | stops | stops |
| ss_hot | after | 94 | stops | stops | stops | stops |
| ss_cold | before | 127 | stops | stops | stops | stops |
| ss_cold | after | 49 | stops | stops | stops | stops |

At tt the 387 s went to 125 C (185 s, 24 runs from the deck's own node set), -40 C (102 s) and
27 C (94 s, three of them period retries), and about 7 s to the window decks. An earlier run at
tt with the same runs and figures took 412 s, on a machine shared with other simulations. At
ff_cold 125 C took 195 s and -40 C 110 s.

At ss_hot the bench still stops at its own 125 C on band 6 at 1.065 V (804.9 ps, 331 ps from
the period before), and at ss_cold at its own -40 C on band 5 at 1.062 V (793.3 ps), as before.
It now meets that band after seven and six points rather than nineteen and sixteen, because it
runs every band at the low vctrl before the next vctrl. At ss_hot the deck's own node set finds
no operating point, and the entry of NODESETS that did is kept for the sessions after it.

Single points moved by up to 0.7% where a run was accepted at another period inside the 1.5%
agreement, which the delay follows by a quarter to a half. The figures come from points held at
the ends of the period range, so they moved by far less.

The bench is still more than twice its 160 s. What is left is the time stepping itself (72
transients of 2.6 to 3.0 ns at tt, about 3.2 s each) and the operating point at 125 C (about 4 s
each, 24 of them). Going further means fewer points or a shorter settle, and both move the lock
margin by more than 5 mV.

## Against the 150 s allotment

The sign-off's CPU budget gives the line bench 150 s a corner. On commit cc8bead, with the bench
as in the sign-off run of commit 3182cd9, it took 380 s at tt and 304 s at ff_cold. The two changes
below bring it to 364 s and 294 s with every figure unchanged. That is the cheapest sound form
found, and the sections below show why the bench cannot reach 150 s while it measures what its rows
ask for.

### Profile

The table gives CPU seconds by temperature and kind of run, as the bench prints them, from the
sign-off run of commit 3182cd9 (schematic).

| Corner, temperature | Window deck | Session starts | First runs | Period retries | Sum |
|---|---|---|---|---|---|
| tt, 27 C | 2.3 | 3 runs, 2.2 | 24 runs, 79.7 | 3 runs, 9.9 | 94.1 |
| tt, -40 C | 2.2 | 3 runs, 2.2 | 24 runs, 96.8 | none | 101.2 |
| tt, 125 C | 1.6 | 4 runs, 3.0 | 24 runs, 176.5 | none | 181.1 |
| ff_cold, -40 C | 2.6 | 3 runs, 2.2 | 24 runs, 98.8 | 1 run, 3.8 | 107.4 |
| ff_cold, 125 C | 1.7 | 4 runs, 3.0 | 24 runs, 186.1 | none | 190.8 |

The rest of `cpu_s` (5.6 s at tt and 5.8 s at ff_cold) is the first session at 125 C, which tries
the solved node set and fails after 101 iterations. With a node set on every node an iteration
there costs about 11 ms, against under 2 ms from the deck's own node set.

A run costs 3.3 s at 27 C, 4.0 s at -40 C and 7.4 s at 125 C. Single decks taken from that run
(band 0 at the acquisition window's low end, run again with `rusage all`) split a run up as
follows.

| Part of a run | 27 C | 125 C |
|---|---|---|
| Parsing the kit and the deck, once a session | 1.0 s | 1.0 s |
| Operating point from the deck's own node set | 3.1 s, 1560 iterations | 3.1 s, 1611 iterations |
| Operating point from the solved node set | 0.2 s, 10 iterations | fails |
| Transient of 2.5 ns | 2.6 s, 328 time points, 1250 iterations | 2.6 s, 322 time points, 1223 iterations |

Every operating point from the deck's own node set needs gmin stepping, at every temperature. In a
session at 125 C the operating point at the middle vctrl took 4.5 s (2293 iterations), so a run
there is about 60% operating point. At tt the 72 transients take about 200 s, and the 24 operating
points at 125 C about 100 s.

### What each figure reads

| Figure | Points read |
|---|---|
| `fmin_ghz` | band 7 at the acquisition window's low end, corner's temperature |
| `fmax_ghz` | band 0 at the acquisition window's high end, between the middle and top points |
| `overlap_pct` | all eight bands, each curve inverted inside the acquisition window |
| `delay_bN_low_ps`, `delay_bN_high_ps` | all eight bands at both ends of the acquisition window |
| `temp_margin_mv` | all eight bands at all three points, at -40 C and at 125 C |

Each curve is the quadratic through its three points, so every point of a band moves every figure
that reads that band. With the middle point dropped (a straight line through the outer two), the
curves of the sign-off run of commit 3182cd9 give `fmax_ghz` 2.9083 against 2.9302 at tt and
3.6811 against 3.7206 at ff_cold, `overlap_pct` 25.6 against 34.4 at tt, and `temp_margin_mv` -52.9
against -220.6 at ff_cold. These figures come from the delays as printed to 0.1 ps, so they differ
slightly from the bench's own. The middle point therefore stays.

### Bands that bound the temperature margin

The lock margins per band in the sign-off run of commit 3182cd9 were as follows, in mV.

| Corner, direction | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C to 125 C | 52 | 109 | 142 | 150 | 141 | 115 | 112 | 109 |
| tt, 125 C to -40 C | 134 | 154 | 156 | 136 | 125 | 120 | 106 | 93 |
| ff_cold, -40 C to 125 C | -218 | -109 | -35 | 22 | 15 | 86 | 100 | 106 |
| ff_cold, 125 C to -40 C | 150 | 172 | 188 | 200 | 204 | 182 | 181 | 177 |

Band 0 sets the figure at both corners, but the margin is not monotonic across the bands, and the
corner's own curves do not tell you which band will set it. The curves of bands 1 to 6 at -40 C
and 125 C were predicted from bands 0 and 7 measured there and from the corner's own curves, in
three ways: the band's spacing above band 0 scaled as band 7's spacing scaled, the delay ratio
interpolated over the bands, and the delay shift interpolated over the bands. Their margins missed
by up to 37, 69 and 37 mV at tt, and by up to 367, 530 and 368 mV at ff_cold, where band 0 runs out
of range at 125 C. No guard that small separates the binding band from the rest.

A bench that skipped bands would also stop seeing a band that loses its edges at -40 C or 125 C,
which is how ss_hot and ss_cold fail today, and the lock row would then pass on the bands it ran.
Skipping would not even be enough. Bands 0 and 7 alone at both ends would cost about 164 s at tt
and 155 s at ff_cold. Only band 0 alone fits (about 130 s and 133 s).

### Floor

At tt the corner's own sweep costs 90 s, and each band at both ends costs about 33 s (three runs at
3.9 s and three at 7.1 s), so every band at both ends gives about 360 s. Even with a free operating
point at 125 C the 72 transients alone take about 200 s. At ff_cold the corner's sweep is the
-40 C one (105 s), and the 125 C sweep adds about 186 s. Once every band runs at ss_hot and
ss_cold, expect about 290 s at ss_hot (its own sweep at 125 C, then -40 C) and about 300 s at
ss_cold, before any extra retries of the slow bands.

The 150 s allotment therefore fits about 40 runs at tt, which is the corner's own sweep and the
temperature check on one band.

### Changes

- A solved node set leaves out the npn and resistor thermal nodes and the npn substrate nodes
  (569 of 1018 entries). The operating point at 27 C and -40 C then took 12 to 18 iterations, and
  a run in a session at 27 C took 0.22 s less, with delays within 0.00002 ps of those from the
  full node set. At 125 C the first session, which still fails from the solved node set, gives up
  in about 2 s rather than 5 s.
- A run from the deck's own node set skips the direct iteration (`option noopiter`), which never
  converged there. At 125 C that saved 0.2 s a run, with the same delay to the last digit.

### Tried and left out in this round

- Solved node sets at 125 C without the npn thermal nodes, without those and the substrate nodes,
  and without those and the resistor thermal nodes. The direct iteration still met a NaN and
  failed, also with 100 and 300 iterations allowed.
- `gminsteps` 2 or 10 (spice3 gmin stepping, then source stepping) and `gminsteps` 0 (source
  stepping alone) at 125 C. Each failed after about 460 iterations.
- A node set of 60 bias nodes at 125 C. It took 1632 iterations, no fewer than the deck's own.
- Fewer period retries. The three at tt cost 9.4 s, and a different first guess makes the bench
  accept a point at another period inside the 1.5% agreement, which moves it by up to 0.7%.
- A shorter tail after the last edge. It saves about 2%, and a run that ends before its edge is
  run again at a later settle, which moves that point.

### After

The figures come from `signoff sim signoff/murline.toml line --corner C` on the schematic, before
on commit cc8bead and after on the commit that brought the changes above. At ss_hot and ss_cold
the bench stops with an error and prints no `cpu_s`, so the CPU there is the user time of the whole
command. Every delay figure (`delay_bN_low_ps`, `delay_bN_high_ps`) was also the same before and
after.

| Corner | Commit | CPU, s | fmin_ghz | fmax_ghz | overlap_pct | temp_margin_mv |
|---|---|---|---|---|---|---|
| tt | before | 380 | 1.3038 | 2.9294 | 34.3536 | 52.2463 |
| tt | after | 364 | 1.3038 | 2.9294 | 34.3536 | 52.2463 |
| ff_cold | before | 304 | 1.5659 | 3.7207 | 33.5941 | -218.1638 |
| ff_cold | after | 294 | 1.5659 | 3.7207 | 33.5941 | -218.1638 |
| ss_hot | before | 85 to the stop | stops | stops | stops | stops |
| ss_hot | after | 82 to the stop | stops | stops | stops | stops |
| ss_cold | before | 45 to the stop | stops | stops | stops | stops |
| ss_cold | after | 42 to the stop | stops | stops | stops | stops |

After the changes tt spent 89.5 s at 27 C (24 runs 75.7 s), 97.4 s at -40 C (24 runs 93.1 s) and
173.9 s at 125 C (24 runs 169.3 s), and ff_cold 105.4 s at -40 C and 186.0 s at 125 C. At ss_hot the
bench still stops at its own 125 C on band 6 at 1.065 V (804.9 ps, 331 ps from the period before),
and at ss_cold at its own -40 C on band 5 at 1.062 V (793.3 ps), as in the sign-off run.
