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
