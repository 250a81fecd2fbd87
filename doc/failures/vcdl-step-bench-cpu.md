# vcdl_step: bench CPU

The vcdl_step bench steps vctrl by 20 mV up and down in band 3 at 2 GHz at 1.3 V and 1.5 V, and
subtracts a reference run without the step from each step run, so the drift of the delay after the
start cancels. It then counts the edges that reach tap8 in band 0 at 2.2 GHz and band 7 at
1.6 GHz for vctrl from 0 V to 2.5 V in 0.25 V levels. It took 440 s of CPU at tt in the profile
below, against a budget of 120 s a corner.

## Profile of the old deck

The deck of commit 0b5c062 with `rusage` after every run, run with
`signoff sim signoff/murline.toml vcdl_step --corner tt` (schematic):

| Run | Simulated (ns) | Step limit (ps) | Time points | Newton iterations | CPU (s) |
|---|---|---|---|---|---|
| step, 1.3 V | 20 | 2.5 | 8491 | 25832 | 41.5 |
| reference, 1.3 V | 20 | 2.5 | 8491 | 25862 | 43.0 |
| step, 1.5 V | 20 | 2.5 | 8491 | 25894 | 40.1 |
| reference, 1.5 V | 20 | 2.5 | 8491 | 25882 | 40.6 |
| sweep, band 0, each of 11 levels | 18.5 | 9.09 | 2279 | 7784 to 8239 | 12.9 to 14.4 (147.4 in all) |
| sweep, band 7, each of 11 levels | 20.25 | 12.5 | 1829 | 6357 to 6616 | 11.0 to 12.1 (125.5 in all) |

The four step runs took 165 s and the 22 sweep runs 273 s, 438 s of analysis in all (440 s for the
whole ngspice process). Every run took as many points as its step limit allowed. A sweep run spent
14 of its 18.5 or 20.25 ns reaching its level from the operating point at 1.3 V and holding the clock
for 10 ns, and counted eight periods at its end.

## Cause

- The step runs needed 2.5 ps because the crossings were interpolated on a straight line. At 10 ps
  the error of that line changes as the step moves the edges against the time steps, and it does not
  cancel between the step and the reference run. In a test deck at tt with the steps at 3 and 8 ns,
  10 ps gave a change of -3.21 ps at 1.3 V against -3.12 ps at 2.5 ps, and 1.556 ns of settling at
  1.5 V against 1.309 ns, where the 10% band is 0.3 ps wide.
- The step came at 8 ns and each level held for 6 ns, where 4.5 ns before the step and 5 ns a level
  are enough (see below).
- Each sweep level had its own run from the operating point.
- The clock was a pulse source. Its four breakpoints a period each cost the run several short steps
  after them, 20% more points at 50 steps a period.

## Fix

- The post script finds each crossing on the cubic through the two samples either side of it. At
  10 ps, 50 steps a period at 2 GHz, the step figures at tt then agree with those at 2.5 ps within
  0.001 ns and the changes within 0.8%.
- The up step comes at 4.5 ns and the down step at 9.5 ns, and the runs end at 14.5 ns. At ss_cold
  the first three edges into the static line are swallowed and give delays of up to 2.1 ns, so the
  post script still leaves out the edges stamped before 2 ns and needs four edges before the up
  step. At ss_hot the delay is still settling 4 ns after a step, so a final level taken 4 ns after
  the step gives 2.12 ns of settling at 1.3 V, where 4.5 ns and 6 ns give 2.38 ns (the old deck's
  waveforms cut short).
- The sweep is one run a band. vctrl steps down from 2.5 V to 0 V, each level held for 12 clock
  periods after a 0.2 ns ramp (the first for 14), and the post script counts the rising edges over
  the last eight periods whose ends lie half a period from the crossings. It finds the levels in the
  recorded vctrl and fails when one is missing, out of order or held too short. At ss_hot a 50 ps
  ramp from 2.5 V stopped the run with a time step too small in the replica's follower Q2, with
  either solver.
- The clock edges come from a sine through a tanh (20 ps from 10% to 90%, as from the 25 ps ramp of
  the pulse), which puts no breakpoint into the run.
- The deck uses KLU, which gave the same tap8 waveform as the default solver within 1 nV in 25%
  less CPU time.
- The post script prints `cpu_s`, the last analysis time that ngspice reports in `run.log`, and fails
  when it finds none. It leaves out about 1.5 s of netlist loading.

## Result

`signoff sim signoff/murline.toml vcdl_step --corner C` (schematic) on commit 3cb4986. The old
figures are those of the sign-off run of commit 5e812b2, and the old CPU at tt that of the profile
above. The old sweep, run again on the cells of commit 0b5c062 at ss_hot and ss_cold, gave the same
counts.

| Corner | Settle up (ns) | Settle down (ns) | Lost edges | CPU (s) |
|---|---|---|---|---|
| tt, old | 1.327 | 1.328 | 40 | 440 |
| tt | 1.328 | 1.329 | 32 | 109 |
| ss_hot, old | 2.608 | 2.61 | 72 | |
| ss_hot | 2.608 | 2.61 | 40 | 114 |
| ss_cold, old | 1.623 | 1.627 | 93 | |
| ss_cold | 1.622 | 1.626 | 88 | 132 |
| ff_cold, old | 1.015 | 1.017 | 0 | |
| ff_cold | 1.015 | 1.017 | 0 | 157 |

The new deck at tt:

| Run | Simulated (ns) | Step limit (ps) | Time points | Newton iterations | CPU (s) |
|---|---|---|---|---|---|
| step and reference, each of 4 | 14.5 | 10 | 1473 | 6104 to 6166 | 8.4 to 9.8 |
| sweep, band 0 | 63.6 | 9.09 | 7046 | 29367 | 38.2 |
| sweep, band 7 | 86.5 | 12.5 | 6971 | 29214 | 36.0 |

The settling agrees within 0.001 ns at every corner. The edge counts differ because the old deck
held the clock for 10 ns before each level, with every stage switched one way, and counted the
edges 4 ns after the clock started, while tap8 still swung unevenly about zero. The new sweep
counts them in a line that has run since the start of the run.

- At tt band 7 now passes every edge at 1.0 V. In the old deck's last period there tap8 swung from
  -170 to +134 mV and was still moving by 1 mV a period, so no edge reached the +150 mV threshold.
  The running line swings from -153 to +152 mV. Band 7 loses edges up to 0.75 V, and the least
  swing is 120 mV (band 7 from 0.5 V down) against 77 mV.
- At ss_cold band 7 at 1.75 V passed 3 of 8 edges in the old deck, with tap8 at -179 to +152 mV in
  the last period, and passes all 8 at -168 to +164 mV now. Band 0 loses edges up to 0.75 V in both
  decks (swing 139 to 141 mV now, 133 to 135 mV before).
- At ss_hot the old count of 72 was band 0 from 0.5 V down and band 7 up to 1.25 V. Band 0 now
  passes every edge, swinging from -155 to +151 mV at 0 V against -165 to +141 mV in the old deck's
  last period. A run of 40 ns in band 0 at 0 V from the operating point, with the clock running
  from the start, reaches +150/-156 mV only after 37 ns, so the old deck counted a line that had not
  settled. Band 7 at 1.25 V swings from -154 to +151 mV against -184 to +116 mV and passes every
  edge. These levels lie within 2 mV of the threshold, so a small change to the line can move 32
  edges.

## Budget

The bench still takes more than 120 s at ss_cold and ff_cold. The cold corners need 5.3 to 6.0
Newton iterations a time point in the sweep against 4.2 at tt, and every run must take 50 steps a
period. The settling before each count and the 5 ns after each step were kept, because shorter
ones changed the figures (band 7 at ss_cold passed 1 edge at 1.5 V with two periods of settling,
and the ss_hot settling fell by about 0.25 ns with 4 ns windows). The converter load copies take
about a quarter of the CPU time a time point, and one npn with Nx=4 a side in place of four saves 9%
at tt, but they copy the converter as drawn, so they were not changed. The CPU time of a run varies
by about 10% with the load of the machine (1.2 to 1.6 ms a Newton iteration in these runs).
