# Model bench: CPU time

The model bench took 346 s of CPU at tt and 562 s at ss_cold on this machine
(`signoff sim signoff/murline.toml model --corner C` on commit 0b5c062, schematic, with only the
per-deck CPU log added), against an allotment of 180 s a corner. On a slower machine it did not
finish in its 20 minutes at ss_hot, ss_cold and ff_cold. The loop bench runs the same decks for
its preset band, so every cut below serves it as well.

## Profile

The bench now prints the CPU time of every deck. The table gives the seconds of each deck, before
on commit 0b5c062 with only that log added and after on this branch, both from
`signoff sim signoff/murline.toml model --corner C` on this machine (schematic).

| Deck | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| bias | 0.4 | 0.4 | 0.5 | 0.4 |
| line operating point | | 1.9 | | 2.7 |
| control | 9.4 | 0.7 | 25.6 | 0.8 |
| pump | 10.6 | 10.3 | 21.3 | 18.7 |
| pfd | 35.7 | 22.5 | 31.9 | 17.6 |
| line, six vctrl points with pilots and retries | 197.2 | 81.8 | 356.2 | 111.0 |
| line, preset points | 34.3 | 16.2 | 50.2 | 22.3 |
| line, drift run | 24.8 | 13.8 | 41.2 | 18.3 |
| line, lock slope | 8.9 | 4.5 | 13.2 | 5.7 |
| lock time (cocotb) and Python | 24.7 | 20.9 | 21.9 | 20.5 |
| `cpu_s` | 346 | 173 | 562 | 218 |

Before, the line took three quarters of the bench. Four things cost more than the figures need:

- Every line run solved its operating point by dynamic gmin stepping from the deck's six node
  sets (1044 Newton iterations, 1.5 s of a 3.8 s run at tt), and so did the control deck's dc
  sweeps of the pump reference, at four points at ss_cold (25 s).
- The pfd deck ran at 2 ps steps, 2700 points in each 5 ns run.
- At ss_cold every band at the first vctrl point missed its guessed period by more than 5% and ran
  twice, because the guesses came from the band bank before it grew.
- The drift run lasted 30 ns, where 20 ns gives the same fit.

The line runs themselves are the floor: about 60 runs of 3.3 to 4.4 periods from a static start
and a 20 ns drift run. Each run's delay closes in on the switching line's by a ratio of 0.09 to
0.15 an edge, so a run cut one edge short needs that ratio to reach the fourth edge's delay.

## Changes

| Change | Effect on the parameters |
|---|---|
| The line deck's operating point is solved once at 1.3 V, each vctrl point starts from the operating point that ngspice printed for the nearest point solved before it, and the control deck starts from the line's nodes | none: the same delays to 0.01 ps in a test run (band 3 at 1.35 V, tt) |
| dl_vi's pump reference comes from the first line run at each vctrl point, so the control deck keeps its ac analysis alone | 0.1% lower than from the static control deck at every corner run (246.0 against 246.2 uA at 0.9 V, tt) |
| The middle band of each vctrl point runs four edges and the others three, carried one edge on with its ratio, where the third edge lies within 5% of the period | within 0.27% of the fourth edge of the same runs (0.05 to 0.11% rms), from the runs before the change at tt and ss_cold |
| Two pilot runs, the fastest and slowest band, scale the first point's guesses, and a pilot within 5% of its period stands as the measurement | none beyond the choice of period inside the 5% tolerance |
| Line runs step at most a fiftieth of the period and never under 10 ps | slow bands at most 0.1% longer than at 10 ps (954.3 against 953.6 ps for band 7 at 0.9 V, tt; 953.3 at 5 ps) |
| pfd deck at 5 ps steps, 4.3 ns, the two cycles from 3.2 ns | reset, pump delay and enable delay within 0.2 ps, pump gain within 0.1%, charge per cycle within 0.01 fC of the 2 ps runs at tt. At ff_cold, where the edges are fastest, the pump delay moved by 0.7 ps (0.8%) and the charge per cycle by 0.03 fC (table below) |
| Drift run of 20 ns | settled delay within 0.1 ps and the time constant within 4% of the 30 ns fit of the same records at tt, ss_cold and ss_hot |

A table source for the pump reference, which let three dc sweeps replace the pump deck's 18
operating points, made the deck's ac operating point fail at ss_hot, so the pump deck keeps its
operating points.

## Parameters before and after

The line table's entries are each taken at a period within 5% of the delay (as far as 26% where a
band's delay lies outside the 300 to 1200 ps range of periods), and the delay moves by about
0.3 ps per ps of period near lock, so an entry could move by up to 1.5% between two runs that chose
their periods differently, and the gain between two points by several times that. The bench now
brings every entry to a period equal to its delay along the lock slope (see the loop model's
notes). Compared in that form, the tables before and after agree within the figures below, which
come from the runs named above and from `signoff sim signoff/murline.toml model --corner ff_cold`
(schematic) on both commits.

| Parameter | tt | ss_cold | ff_cold |
|---|---|---|---|
| `delay_ps` as measured, worst and mean change | 2.7%, 0.37% | 2.3%, 0.54% | 3.5%, 0.51% |
| `delay_ps` at each delay's own period | 0.41%, 0.10% | 0.32%, 0.12% | 0.92%, 0.17% |
| `preset_delay_ps` at the same period | 0.27% | 0.12% | 0.41% |
| `icp_up_ua`, `icp_dn_ua` | 0.09% lower | 0.11% lower | 0.11% lower |
| `reset_ps` | 56.54, 56.54 | 69.02, 68.99 | 51.39, 51.10 |
| `pump_delay_ps` | 103.88, 104.03 | 112.37, 112.53 | 88.66, 87.97 |
| `enable_delay_ps` | 577.9, 577.8 | 692.7, 692.5 | 433.4, 433.4 |
| `pump_gain` | 1.4933, 1.4941 | 1.5057, 1.5051 | 1.4454, 1.4445 |
| charge per cycle (fC) | -2.366, -2.372 | -1.759, -1.762 | -1.406, -1.373 |
| `thermal_pct`, `thermal_tau_ps` | 1.64% and 10.9 ns, 1.64% and 10.3 ns | 1.52% and 9.9 ns, 1.53% and 9.5 ns | 1.99% and 10.3 ns, 1.93% and 10.5 ns |
| `settled_shift_pct` against the table at each delay's own period | -1.46%, -1.46% | -1.33%, -1.33% | -1.76%, -1.84% |
| `lock_period_slope` | 0.302, 0.301 | 0.307, 0.306 | 0.299, 0.300 |
| `thresholds_v`, `hysteresis_mv`, `c_loop_pf`, `tau_ctrl_ps` | unchanged | unchanged | unchanged |

A band whose preset delay lies near 540 ps can change the period of its preset point between
runs (band 3 at ss_cold and ss_hot went from 1.6 to 2.2 GHz with the new table), which changes
that band's `preset_delay_ps` by about 10% and leaves the pairing margin as it was.

## By corner

| Corner | `cpu_s` before | `cpu_s` after |
|---|---|---|
| tt | 346 | 173 |
| ss_hot | 707 | 607 |
| ss_cold | 562 | 218 |
| ff_cold | 394 | 191 |

Before is `signoff sim signoff/murline.toml model --corner C` on commit 0b5c062 and after on this
branch, both on this machine (schematic). At ss_hot the line's operating point fails at some vctrl
points from every node set tried, as before, and from the first failure on every line run starts
at 1.3 V and ramps vctrl, which costs 2 ns more a run. From the solved node sets ngspice falls
back to true gmin stepping there, which takes longer than dynamic gmin stepping from the deck's
own six, so the bench drops them when the control deck's stepping fails. At ss_hot the line's
vctrl points took 423 s of the 607, five of their six rounds in ramped runs, and one round ran
twice after its operating point failed. ss_hot therefore stays over the allotment, and ss_cold and
ff_cold come within 40 s of it.

The loop bench measures its preset band alone with the same decks. In a loop bench run at tt on
this branch they took 79 s. At ss_hot, `measure_params` for band 0 alone, on the header and cells
of the loop bench's ss_hot run, took 186 s before the last node set change (194 s in that loop
bench run before this branch), because of the failing operating points above.

## Second round: the line's operating point at ss_hot

At ss_hot every operating point of the line needs gmin stepping, about 2500 iterations and 4 s
of CPU a run (band 3 at 1.35 V), from any node set, the exact solution's included. The direct
iteration meets a NaN in an npn self-heating node, and ngspice takes no node set on the devices'
inner nodes (they are dropped with a warning). Source stepping and the transient op fail there.
The floor at ss_hot is therefore about 60 line runs of 5 to 6 s each.

The runs at 1.5 V failed from the deck's own node set through every stepping (band 0, 8.9 s
before the error), and so the bench went on with ramped runs from the first round below 1.85 V.
With the node set's `xdut.xvi.x` at the round's vctrl in place of 1.3 V, the same operating point
converged by gmin stepping in 2626 iterations. The bench now writes that node set for each round
where no solved node set is in use. The pump deck skips the direct iteration (`option noopiter`),
which fails at every point and went on into dynamic gmin stepping each time: the pump deck took
9.1 s in place of 10.6 s at tt, with the same currents, loop capacitance and preset current to
every printed digit.

### Profile at ss_hot

Seconds of CPU from `signoff sim signoff/murline.toml model --corner ss_hot` (schematic), before
from the sign-off run of commit 3182cd9 and after on this branch.

| Deck | Before | After |
|---|---|---|
| bias, line operating point, control | 14.2 | 14.3 |
| line pilots at 1.85 V | 10.8 | 11.2 |
| line at 1.85 V | 42.1 | 42.9 |
| line at 1.50 V | 68.4 failed, then 59.1 ramped | 48.2 |
| line at 1.35 V | 58.0 | 46.3 |
| line at 1.20 V | 58.5 | 48.7 |
| line at 1.05 V | 57.4 | 57.3, one operating point failed, then ramped |
| line at 0.90 V | 57.0 | 55.8 |
| line, preset points | 60.9 | 62.1 |
| pump | 14.9 | 10.8 |
| pfd | 36.7 | 36.9 |
| drift | 23.1 | 19.8 |
| lock slope | 14.8 | 12.5 |
| `cpu_s` | 596 | 567 |

At 1.05 V one operating point still failed from the node set at that level, and the bench went
on with ramped runs from there, as before. At tt, ss_cold and ff_cold the line runs start from
solved node sets, so only the pump deck changed there.

The static start moves the line table at ss_hot by the runs that were ramped before: at most
0.51% and 0.17% on average (1.20 to 1.50 V, longer after the change, because a ramped run has
2 ns more of self-heating behind it). The 1.85 V points and the preset delays are unchanged to
0.01 ps. The lowest bandwidth went from 42.10 to 43.72 MHz, the highest from 64.91 to 63.30 MHz,
the pairing margin from 28.27 to 28.24% and the lock time stayed at 0.740 us. These moves lie
inside the spread of the line table between two runs (up to 1.5% an entry), so the model's
parameter files and the trim table were not regenerated.

### Profile at tt

Seconds of CPU from `signoff sim signoff/murline.toml model --corner tt` (schematic), before from
the sign-off run of commit 3182cd9 and after on this branch. Every printed figure and every line
delay is the same to the last digit.

| Deck | Before | After |
|---|---|---|
| bias, line operating point, control | 2.9 | 2.9 |
| line, pilots and six vctrl points | 81.7 | 80.9 |
| line, preset points | 16.2 | 16.4 |
| pump | 10.6 | 9.2 |
| pfd | 21.9 | 22.3 |
| drift | 13.3 | 13.5 |
| lock slope | 4.4 | 4.3 |
| lock time (cocotb) and Python | 18 | 19 |
| `cpu_s` | 169 | 169 |

### By corner after this round

`signoff sim signoff/murline.toml model --corner C` on this branch (schematic), against the
sign-off run of commit 3182cd9. At tt, ss_cold and ff_cold every printed figure and line delay is
the same to the last digit.

| Corner | bw_min_mhz | bw_max_mhz | pairing_margin_pct | lock_us | pump, s | `cpu_s` before | `cpu_s` after |
|---|---|---|---|---|---|---|---|
| tt | 45.01 | 67.68 | 27.14 | 0.592 | 10.6 to 9.2 | 169 | 169 |
| ss_hot | 43.72 | 63.30 | 28.24 | 0.740 | 14.9 to 10.8 | 596 | 567 |
| ss_cold | 38.11 | 51.66 | 25.44 | 0.740 | 18.9 to 15.0 | 210 | 212 |
| ff_cold | 45.72 | 60.53 | 13.96 | 0.920 | 12.9 to 10.8 | 185 | 184 |

The pump's gain is lost in the run-to-run scatter of the line's transients (about 2 s a corner).

### Still over the allotment

The bench stays over 150 s at every corner. At ss_hot the floor is the gmin stepping of about
60 line operating points (about 4 s each) and the pfd deck (37 s, two 4.3 ns transients, each
with its own stepping operating point). At tt the line's transients take about 100 s, the pfd
deck 22 s, the drift run 13 s and the lock time and Python about 18 s.

Tried and left out:

- Sweeping UP and DN at each pump point (`dc vsu 0 1 1 vsd 0 1 1`) so that only the idle state
  needs a full operating point. Each point of the sweep fell back to gmin stepping, and the deck
  took 13.7 s at tt in place of 10.6 s, with the same currents.
- `option noopiter` on the pfd deck. Its first operating point then took 38 s in place of 2 s.
- `option noopiter` on the line at ss_hot: 2525 in place of 2626 iterations, with the same CPU.
- A node set on every node of the exact solution, inner device nodes included: ngspice ignores
  node sets on inner nodes.

## The node set at the run's vctrl, taken back

The change above (the line deck's own node set with the converter's input node at the round's
vctrl, and the pump deck without the direct iteration) was taken back. In the clean-clone sign-off
run of commit 05bb018 the loop bench at ss_hot, which measures the same parameters for band 0
alone, stopped in the drift run: from that node set ngspice found no initial time point
("Timestep too small; initial timepoint" in the replica's xq13), so the corner had no loop
figures. The model bench's own ss_hot run had passed with it, so the failure depends on which
levels were solved before the drift run. The bench keeps the starts of commit 3182cd9 (596 s at
ss_hot in that sign-off run).

## Third round: why the line's operating point fails at 125 C

This round found the cause of the failing operating points only in part, and it changed neither
the bench nor its figures. The budget at ss_hot still stands as in the sign-off run of commit
a41a0e2 (600 s, schematic).

### What was run

Every run below is a single `op` of the line deck (band 0, vctrl 1.3 V unless noted). It uses
the header and cells of the ss_hot model run on main (commit d3c8421, schematic), taken from
that run's `line_op` folder and run by hand in a scratch folder. CPU is the ngspice process's.
"Exact" means a node set on every node that the deck's own operating point at 1.3 V wrote,
thermal nodes included (the bench's `line_nodeset.spice`).

| Start and options | Outcome | Iterations | CPU, s |
|---|---|---|---|
| Deck's own node set | NaN in the direct iteration, dynamic gmin stepping completes | 2202 | 6.6 |
| Deck's own node set, vctrl 1.5 V | NaN, every stepping fails, then the transient op fails | | 102 |
| Exact | No NaN, but the direct iteration does not converge, dynamic gmin stepping completes | 2351 | 12.3 |
| Exact, `itl1=1000` | No convergence in 1000 direct iterations | 3251 | 58.8 |
| Exact, `itl1=200`, no stepping | Every node voltage is the same to six digits in the last two iterations | 201 | 9.1 |
| Deck's own node set plus the thermal nodes of the exact solution | No NaN, dynamic gmin stepping fails, true gmin stepping completes | 2608 | 11.2 |
| Exact, `abstol=1e-9` or `reltol=0.003` (diagnosis only) | The same as exact | 2351, 2487 | 18, 20 |
| Exact, `noopiter gminsteps=10` | NaN during true gmin stepping, source stepping completes | 1292 | 5.6 |
| Deck's own node set, `noopiter gminsteps=10`, vctrl 1.5 V | Gmin and source stepping fail | | 79 |
| Deck's own node set, `gminfactor=100` or `1000` | Dynamic gmin stepping fails, true gmin stepping completes | 2482, 2591 | 5.8, 5.9 |
| Converter copies removed (diagnosis only) | Dynamic gmin stepping as before | 2109 | 8.0 |
| Self-heating off in every npn, `selft=0` (diagnosis only) | Direct iteration fails, true gmin stepping completes | 2361 | 4.5 |
| Deck's own node set at 27 C and 90 C, ss models | Dynamic gmin stepping at both | 2014, 2392 | 3.4, 4.9 |

The CPU of the exact runs includes time lost to other runs on the same cores (two at a time),
so compare their iterations, not their seconds.

### Findings

- The NaN comes from npn thermal nodes that have no node set. On its first iteration ngspice
  evaluates every npn at its critical junction voltage with no temperature rise, and that
  state's power lands on the thermal nodes. Once the thermal nodes of the solution are in the
  node set, the direct iteration meets no NaN.
- Without the NaN the direct iteration still does not converge, even from the exact solution
  and even with self-heating off. The circuit's node voltages stand still to six digits while
  the iteration goes on, so what fails to converge lies inside a device (its internal nodes or
  its own convergence test), not at a node of the deck. Looser tolerances do not change that.
- Dynamic gmin stepping clears every node voltage and device state before its first step (see
  `dynamic_gmin` in ngspice's `cktop.c`), so a node set cannot shorten it. This is why the
  exact solution costs as many iterations as the deck's own six node sets.
- True gmin stepping (`gminsteps` above 1) starts from the node set, but it meets the NaN too.
  Source stepping after it completes in half the iterations from the exact solution, but it
  fails at 1.5 V from the deck's own node set, so it cannot replace dynamic gmin stepping.

### Left open

The device that stops the direct iteration is not yet known. The next step is to solve the
operating points of dl_vi, dl_replica, dl_stage and dl_tap alone at ss_hot from their own
solved node sets, and then go down to single devices. No model bench or loop bench run was made
in this round, so every figure in the sections above still stands.
