# Model bench: CPU time

The model bench took 346 s of CPU at tt and 562 s at ss_cold on this machine
(`signoff sim signoff/murline.toml model --corner C` on commit 0b5c062, schematic, with only the
per-deck CPU log added), against an allotment of 180 s a corner. On a slower machine it did not
finish in its 20 minutes at ss_hot, ss_cold and ff_cold. The loop bench runs the same decks for
its preset band, so every cut below serves it as well.

## Profile

The bench now prints the CPU time of every deck. The table gives the seconds of each deck in the
runs named below, before and after (schematic).

| Deck | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| bias | 0.4 | 0.4 | 0.5 | CPU_SC_BIAS |
| line operating point | | 1.9 | | CPU_SC_OP |
| control | 9.4 | 0.7 | 25.6 | CPU_SC_CONTROL |
| pump | 10.6 | 10.2 | 21.3 | CPU_SC_PUMP |
| pfd | 35.7 | 22.1 | 31.9 | CPU_SC_PFD |
| line, six vctrl points with pilots and retries | 197.2 | 87.0 | 356.2 | CPU_SC_LEVELS |
| line, preset points | 34.3 | 18.0 | 50.2 | CPU_SC_PRESET |
| line, drift run | 24.8 | 13.5 | 41.2 | CPU_SC_DRIFT |
| line, lock slope | 8.9 | 4.4 | 13.2 | CPU_SC_LOCK |
| lock time (cocotb) and Python | 24.7 | 21.8 | 21.9 | CPU_SC_REST |
| `cpu_s` | 346 | 180 | 562 | CPU_SC_TOTAL |

Before, the line took three quarters of the bench. Four things cost more than the figures need:

- Every line run solved its operating point by dynamic gmin stepping from the deck's six node
  sets (1044 Newton iterations, 1.5 s of a 3.8 s run at tt), and so did the control deck's dc
  sweeps of the pump reference, at four points at ss_cold (25 s).
- The pfd deck ran at 2 ps steps, 2700 points in each 5 ns run.
- At ss_cold every band at the first vctrl point missed its guessed period by more than 5% and ran
  twice, because the guesses came from the band bank before it grew.
- The drift run lasted 30 ns, where 20 ns gives the same fit.

The line runs themselves are the floor: 58 runs of 3.3 to 4.4 periods from a static start and a
20 ns drift run. Each run's delay closes in on the switching line's by a ratio of 0.09 to 0.15 an
edge, so fewer edges cost accuracy.

## Changes

| Change | Effect on the parameters |
|---|---|
| The line deck's operating point is solved once at 1.3 V, each vctrl point starts from the operating point that ngspice printed for the nearest point solved before it, and the control deck starts from the line's nodes | none: the same delays to 0.01 ps in a test run (band 3 at 1.35 V, tt) |
| dl_vi's pump reference comes from the first line run at each vctrl point, so the control deck keeps its ac analysis alone | 0.1% lower than from the static control deck at every corner run (246.0 against 246.2 uA at 0.9 V, tt) |
| The middle band of each vctrl point runs four edges and the others three, carried one edge on with its ratio, where the third edge lies within 5% of the period | within 0.27% of the fourth edge of the same runs (0.05 to 0.11% rms), from the runs before the change at tt and ss_cold |
| Two pilot runs, the fastest and slowest band, scale the first point's guesses, and a pilot within 5% of its period stands as the measurement | none beyond the choice of period inside the 5% tolerance |
| Line runs step at most a fiftieth of the period and never under 10 ps | slow bands at most 0.1% longer than at 10 ps (954.3 against 953.6 ps for band 7 at 0.9 V, tt; 953.3 at 5 ps) |
| pfd deck at 5 ps steps, 4.3 ns, the two cycles from 3.2 ns | reset, pump delay and enable delay within 0.2 ps, pump gain within 0.1%, charge per cycle within 0.01 fC of the 2 ps runs at tt |
| Drift run of 20 ns | settled delay within 0.1 ps and the time constant within 4% of the 30 ns fit of the same records at tt, ss_cold and ss_hot |

A table source for the pump reference, which let three dc sweeps replace the pump deck's 18
operating points, made the deck's ac operating point fail at ss_hot, so the pump deck keeps its
operating points.

## Parameters before and after

The line table's entries are each taken at a period within 5% of the delay (as far as 8% where a
band's delay lies under the 300 ps floor of the period), and the delay moves by about 0.3 ps per
ps of period near lock, so an entry can move by up to 1.5% between two runs that chose their
periods differently. Brought to a period equal to the delay with the lock slope of each run, the
tables agree within the figures below. Every other parameter moved by less than its own step or
fit resolution.

| Parameter | tt | ss_cold |
|---|---|---|
| `delay_ps`, as measured | worst 2.7%, mean 0.38% | WORST_SC_RAW |
| `delay_ps`, at a period equal to the delay | worst 0.41%, mean 0.10% | WORST_SC_LOCK |
| `preset_delay_ps` | within 0.27% | PRESET_SC |
| `icp_up_ua`, `icp_dn_ua` | 0.09% lower | ICP_SC |
| `reset_ps`, `pump_delay_ps`, `enable_delay_ps` | 56.54 / 103.88 / 577.9 ps before, 56.54 / 104.03 / 577.8 ps after | PFD_SC |
| `pump_gain` | 1.4933, 1.4941 | GAIN_SC |
| `thermal_pct`, `thermal_tau_ps` | 1.64%, 10.9 ns before; 1.64%, 10.3 ns after | DRIFT_SC |
| `settled_shift_pct` | -1.20%, -1.40% (the drift point moved from 1.352 to 1.359 V with the table) | SHIFT_SC |
| `lock_period_slope` | 0.302, 0.301 | SLOPE_SC |
| `thresholds_v`, `hysteresis_mv`, `c_loop_pf`, `tau_ctrl_ps` | unchanged | unchanged |

## Other corners

ROWS_OTHER
