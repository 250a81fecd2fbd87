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
