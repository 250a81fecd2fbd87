# vcdl_step: CPU against the 90 s allotment

The vcdl_step bench runs six transients in one ngspice process: a 20 mV step run and a reference
run at vctrl 1.3 V and at 1.5 V in band 3 at 2 GHz (14.5 ns each), and one edge sweep for band 0 at
2.2 GHz and one for band 7 at 1.6 GHz (11 levels of 12 periods each). Every run takes 50 steps a
period. The sign-off's budget allows it 90 s of CPU a corner, as printed in `cpu_s`. The bench
took 104 to 141 s.

## Profile

`signoff sim signoff/murline.toml vcdl_step --corner C` (schematic) on commit cc8bead, with the
rusage printed after every run. CPU is the analysis time that ngspice reports, operating point
included.

| Run | Time points | Iterations tt | CPU tt (s) | Iterations ff_cold | CPU ff_cold (s) |
|---|---|---|---|---|---|
| step, 1.3 V | 1473 | 6105 | 8.1 | 8033 | 10.4 |
| reference, 1.3 V | 1473 | 6104 | 8.1 | 8039 | 10.6 |
| step, 1.5 V | 1473 | 6165 | 8.2 | 8818 | 11.4 |
| reference, 1.5 V | 1473 | 6166 | 8.3 | 8802 | 11.5 |
| sweep, band 0 | 7046 | 29367 | 36.1 | 42805 | 50.2 |
| sweep, band 7 | 6971 | 29214 | 35.0 | 40004 | 46.9 |
| whole bench | 19909 | 83121 | 104 | 116501 | 141 |

A 3 ns step run at ff_cold split its time as follows: the device evaluation took 78% of the
transient, the KLU factorisation 14%, the solve 4% and the truncation error 2%. Each run also
spends 1.0 to 1.2 s (970 to 1150 iterations) on its operating point, because the first Newton
iteration meets a singular matrix at an internal source node of a tap's current sink and ngspice
falls back to dynamic gmin stepping.

The cold corners are slower because they take 5.4 to 6.1 Newton iterations a time point against
4.1 at tt, at the same 1.0 to 1.3 ms an iteration. The extra iterations come from the line's own
switching. Without the clock a time point takes 2.0 iterations, a linear sine in place of the
shaped clock still takes 5.3, a 7 ps step limit still takes 5.0, and a reltol of 5e-3 with abstol
1e-9 and vntol 1e-4 saves only 9% of them.

## Cause

The nine converter load copies carried four npn13G2 followers a side, 72 of the deck's 228 npn,
each with its own thermal node and internal nodes. An npn costs about 1.9 us an iteration to
evaluate, so the copies took about 13% of the transient.

## Fix

Each side of a converter load copy is now one kit npn13G2 with `m=4`. ngspice multiplies the
currents, charges and thermal network of the device, so the copy is the same circuit as the four
parallel followers. In a 3 ns run at ff_cold every probed node stayed within 10 nV of the four
instances, and with `m=1` the nodes moved by 31 mV, so the multiplier is not dropped. The project
forbids `m=` only on its own subcircuits, which ngspice can drop.

## Result

`signoff sim signoff/murline.toml vcdl_step --corner C` (schematic), before on commit cc8bead and
after on commit 3642d44 (the deck of commit 0fd2477), one run at a time on this machine. The iteration counts are the same
before and after. Edge by edge, the step run minus the reference run moved by at most 2e-6 ps and
the reference delay by at most 2e-6 ps, every sweep level passed the same edges, and the least
swing of each level moved by at most 2e-5 mV.

| Corner | Settle up (ns) | Settle down (ns) | Lost edges | Least swing (mV) | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|---|
| tt | 1.328 | 1.329 | 32 | 120.1 | 104 | 91 |
| ss_hot | 2.608 | 2.61 | 40 | 88.43 | 107 | 93 |
| ss_cold | 1.622 | 1.626 | 88 | 84.84 | 125 | 111 |
| ff_cold | 1.015 | 1.017 | 0 | 167.1 | 141 | 122 |

Every figure that the bench prints is the same before and after, to the last printed digit.

## Floor

The bench still takes more than 90 s at every corner. With the copies merged, the two sweeps alone
take 62 s at tt and 85 s at ff_cold: 14017 time points, fixed by 11 levels, 12 periods a level and
50 steps a period, at 4.1 to 6.1 iterations a point. The four step runs take 30 to 38 s, and their
length is fixed by the 5 ns windows that ss_hot needs and the four edges before the up step (see the
note "vcdl_step: bench CPU", section Budget).

The following did not lower the CPU, or changed the figures, and were left out:

- Operating point options (noopiter, gminsteps of 0, 1, 5, 10 and 20, gminfactor of 100 and 1000,
  source stepping, pivtol, gshunt, `optran`) saved at most 0.05 s of the 1.0 to 1.2 s, or took
  longer. A nodeset on every node from the tt operating point took 2525 iterations at tt.
- Looser tolerances save at most 9% of the iterations and move every waveform, while the tt step
  figures hang on an edge that lies 0.006 of the change inside the 10% band (the falling edges at
  1.5 V, 1.06 ns after the step), where moving out would raise settle_up_ns from 1.328 to 1.56 ns.
- A shorter step limit needs fewer iterations a point but more points, and a longer one breaks the
  50 steps a period that the tool notes (section ngspice) ask for.
- Fewer periods a level, fewer levels or shorter step windows change the figures (same note).

The remaining time is in the cells. The stages and taps carry 152 npn13G2 as groups of four
identical parallel instances. In a 3 ns step run at ff_cold, the same merge applied to a copy of
their netlists cut the transient's CPU time by 30%, with every probed node within 0.15 uV. That
would put the bench near 66 s at tt and 88 s at ff_cold, but it is a change to the cells'
schematics, not to the bench.
