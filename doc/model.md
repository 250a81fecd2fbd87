# Loop model

The model in `model/` runs the loop one edge at a time. Each reference edge enters the line and
takes, stage by stage, the delay that the filtered control voltage gives at the moment it enters
that stage, so a correction made during a pump pulse reaches only the stages that the next edge
has not yet passed. The detector is an edge-state machine: a reference edge sets UP, a feedback
edge sets DN, and both clear one reset time after the second of them. Edges that arrive during the
reset are lost, and the enable is retimed on a falling edge of ref, so a delay outside T/2 to 3T/2
pairs the wrong edges and pumps the wrong way, as the transistors do. The pump's UP and DN currents
are kept apart and scale as (trim + 1) / 8. The loop capacitor integrates them, and two poles in
cascade stand for the path from vctrl through dl_vi and the replica to the stages: the tail gate's
(`tau_ctrl2_ps`) feeds vpb's (`tau_ctrl_ps`), because the stages follow vpb, which the replica sets
behind the tail current. vpb's measured phase at its -3 dB frequency is 80 to 90 degrees, as two
poles give, where one pole gives 45. A parameter set without `tau_ctrl2_ps` has the one pole.

The line's delay also drifts with time. When the line starts switching, every npn pair moves from
one device carrying the whole tail to both sharing it, and their self-heating settles with a time
constant near 10 ns. The model multiplies the tabled delay by

    (1 + settled_shift_pct / 100) (1 + thermal_pct / 100 exp(-(t - t_switch) / thermal_tau_ps))

where t_switch is the time when the line started switching. The first factor moves the table,
whose runs last only a few nanoseconds, to the settled line. The detector's enable passes the level
shifter and the retime cell's rppd divider and input pair, so the retime flop sees pfd_en
`enable_delay_ps` late and takes it on the next falling edge of ref.

`Plant(params, f_ref_ghz)` takes the logic's outputs once a logic cycle (32 reference cycles) and
returns the window comparators and the guard samples, which is how `tb/lock_time.py` closes the
RTL around it.

## Parameters

The bench `model` measures every parameter at its corner on transistors, with the drawn line's
extraction and every other block's schematic, in five short decks under `benches/params/`, and saves them as `params.json` in its run folder. It prints the CPU
time of each deck as it goes, and `cpu_s` at the end.

| Parameter | Deck | How it is measured |
|---|---|---|
| `delay_ps` | line | tap0 to tap8 of the loaded line (converter and pfd input copies) at the fourth edge from a static start, every band at 0.9, 1.05, 1.2, 1.35, 1.5 and 1.85 V, with the clock period brought within 5% of the delay and each entry then moved to a period equal to its delay along `lock_period_slope`, as in lock (see below). The measured delays and periods are kept in the notes |
| `preset_delay_ps` | line | every band at vpre, at 1.6 GHz for a delay under 540 ps and at 2.2 GHz above it |
| `settled_shift_pct`, `thermal_pct`, `thermal_tau_ps` | line | one band at its lock voltage for 2 GHz, switching for 20 ns from a static start. The delays from 3 ns on are fitted with settled (1 + share exp(-t / tau)), and the settled delay is compared with the table as the model reads it at the same point and period |
| `lock_period_slope` | line | the same band and vctrl at periods 10% either side of its delay |
| `enable_delay_ps` | pfd | from pfd_en crossing vddl/2 at the level shifter's input to the retime cell's input pair switching |
| `icp_up_ua`, `icp_dn_ua`, `leak_na` | line, pump | dl_vi's pump reference at the end of the first line run at each vctrl, then the pump at trim 7 with that reference, static UP, DN and idle |
| `c_loop_pf` | pump, control | vctrl's capacitance at 200 MHz with the pump idle, plus the line's control input and 20 fF of route |
| `tau_ctrl_ps`, `tau_ctrl2_ps` | control | the -3 dB points from vctrl to vpb and to the tail gate (.ac), the slower one first |
| `reset_ps`, `pump_delay_ps`, `pump_gain` | pfd, line | detector and pump at 2 GHz, driven by PWL copies of tap0's and tap8's edges from the lock-slope run's shorter period (the rising and falling edge of each, 120 ps either side of its crossing, set into a 500 ps period), with the feedback 50 ps early and 50 ps late, over the two cycles from 3.2 ns: the UP and DN overlap, the lag of the pump current's centroid, and the charge per picosecond of error against the static current |
| `thresholds_v`, `hysteresis_mv` | bias, pump | the bias block's references, then a dc sweep of vctrl up and down through cp_window |
| `vpre_v`, `preset_tau_ps` | bias, pump | vpre from the bias block, and the preset switch's resistance 100 mV below it times the loop capacitance |

The guard's sampling instant (`sample_offset_ps`) is a design value, not a measurement.

### Line runs

Each line run starts from a static operating point, and its delay closes in on the switching
line's by a nearly constant ratio from edge to edge (0.09 to 0.15 over the bands, vctrl points and
corners), so the fourth edge is taken. The middle band of each vctrl point runs four edges, and
the others three, carried one edge on with the middle band's ratio. Against the fourth edge of
the same runs this is within 0.27% (0.05 to 0.11% rms) where the period is within 5% of the
delay. A run whose third edge misses its period by more than 5% is measured again at its delay
with four edges, as are the retries, the preset points and the lock slope runs.

An entry taken 5% off its own period lies up to 1.5% from the delay at lock, and the gain between
two points 0.15 V apart moves by several times that, so the bandwidth figures of two runs that
chose their periods differently differed by up to 9 MHz. Each entry is therefore moved to a period
equal to its delay along the lock slope, after which the tables of such runs agree within about
0.3% (0.1% on average) and their bandwidth figures within about 3 MHz. Two pilot runs
(the fastest and the slowest band) scale the first point's guessed periods to the corner. A line
run is stepped at most a fiftieth of its period, and never under 10 ps.

ngspice needs dynamic gmin stepping for the line from the decks' own few node sets, which took
about half of a line run. The bench therefore solves the line deck's operating point once at
1.3 V, starts each vctrl point from the operating point of the nearest point solved so far, and
starts the control deck from the line's nodes. The pfd deck still starts from
`benches/params/pfd_nodeset.spice` (below). A line
stage that has not settled within half a period is slower at a longer period, so the model moves
each band's delay with the period. Within 10% of the period from lock the slope is
`lock_period_slope`, which holds for every band because each band at lock has the same stage delay
against the period. Farther out the unsettled part of a transition shrinks, and the slope passes
linearly over to the one that the band's preset point shows against its curve, at the preset's
distance from lock.

The tabled curves move the period with the delay. At a fixed reference the line's gain is
therefore the table's slope times (1 - `lock_period_slope`), and the bandwidth figures use that
gain, as the loop itself does.

A parameter set can hold some bands only (the others are null). It then serves the comparison and
the start voltage of those bands, and the bandwidth, search and trim figures refuse it.

## Figures

| Figure | Meaning |
|---|---|
| `bw_min_mhz`, `bw_max_mhz` | -3 dB bandwidth of the linearised discrete loop (pump latency and control poles included) of every band at every frequency from 1.6 to 2.2 GHz that it locks inside the acquisition window, with the committed trim table and the corner's loop gain (below) |
| `pairing_margin_pct` | smallest margin of the preset delay of every band that the search visits (successive approximation from band 4, then the linear scan when it fails), inside T/2 to 3T/2, as a share of the period |
| `lock_us` | worst lock time from reset over 1.6 to 2.2 GHz from `tb/lock_time.py` |
| `search_band`, `search_trim` | band and trim on the RTL's outputs when it asserts lock at 2.0 GHz in the same runs |
| `codes_differ` | how many of those two codes differ from the corner's row of `benches/loop_codes.txt`, the codes that the loop bench runs |

With no lock at 2.0 GHz, `search_band`, `search_trim` and `codes_differ` are missing and the bench
fails. A missing or unreadable codes table, or one without the corner, does the same to
`codes_differ`.

Without the latency and the pole the bandwidth reduces to cos(wT) = 1 - a^2 / (2 (1 - a)), with
a = I_cp |K| / C_loop.

## Loop gain

The block decks do not give the gain per cycle that the transistor loop delivers, so the model
takes it from the loop bench. The loop bench reads the time constant of its approach to lock
(`tau_transistor_ns`), finds the gain per cycle at which the linearised loop, with the corner's
control poles and pump delay, approaches lock with the same time constant read the same way, and
prints the bandwidth of the linearised loop at that gain (`bw_transistor_mhz`) and that gain over
the block decks' gain per cycle at the same band, trim and lock voltage (`loop_gain_measured`).

`model/loop_gain.json` holds the loop gain of each corner at every trim that was run, on the
corner's band of the codes table. `model/loop_gain.py` writes it from the loop bench's output, and
`make loop_gain` runs the loop bench at each corner at the codes table's trim and one trim either
side, then writes the table. The model multiplies its pump current by the loop gain at the trim in
use, linear between the trims that were run and at the nearest one outside them, so the gain of a
band other than the corner's codes band is an estimate. The settling comparison with the
transistor loop runs the block decks' model alone, because the loop gain is read off the same
record. The committed table was written by `model/loop_gain.py` from the output of the loop bench
at the trims that the table held before (run by `benches/loop_gain_sweep.py`'s `run_loop`, with
each corner's header and cells from the loop bench runs of the commit that put the drawn line's
extraction into the loop), on that extraction, with the pfd deck on the line's own tap edges. The
table holds these loop gains:

| Corner, band | Trim: loop gain |
|---|---|
| tt, band 2 | 7: 0.959, 8: 1.004, 10: 1.060 |
| ss_hot, band 1 | 6: 0.742, 7: 0.757, 8: 0.768, 9: 0.756, 10: 0.738, 11: 0.709 |
| ss_cold, band 1 | 7: 0.926, 8: 0.963, 9: 0.963 |
| ff_cold, band 4 | 6: 0.899, 7: 1.010, 8: 1.084 |

The pfd deck takes tap0's and tap8's own edges from the line deck's lock-slope run, which give
0.87 to 0.91 of the charge per picosecond of error that its former 25 ps edges gave (the note on
model agreement). At ss_hot the transistor loop still delivers about three quarters of the block
decks' gain per cycle. UP and DN
reach only about half their swing before the reset clears them, so the charge per picosecond of
error grows with the pulses' height, which the input edges and the corner set (see the note on the
loop bandwidth on transistors).

## Trim table

`model/trim_table.py` chooses, for each band, the highest trim whose bandwidth over the four
corners, with each corner's loop gain, stays at least 10% inside the specification's limits
(`bandwidth_low` and `bandwidth_high`, read from the locked limits), as the smaller of the ratios
to the two limits, and where no trim keeps 10%, the trim that keeps the largest ratio. The highest
trim is taken because the pump's fixed charge offsets give a static phase error that falls as the
pump current rises at ff_cold (band 4: -5.30 ps at trim 4, -3.38 ps at trim 6, -2.72 ps at trim 7).
At ss_hot it rises with the trim instead (band 1: 0.76 ps at trim 6, 2.88 ps at trim 8, 4.08 ps at
trim 9, 5.09 ps at trim 10). Each corner counts with the frequencies that the band serves there; a
band that serves no frequency at any corner is trimmed over its whole acquisition window. The
script writes `rtl/trim_table.svh` and `model/trim_table.json`. The parameters in `model/params/`
were measured by the model bench at each corner (`signoff sim signoff/murline.toml model --corner
C`, schematic) on the cells of the commit that wrote the table. Run it again whenever the cells
change, after the loop gain table:

```
make loop_gain JOBS=4
signoff sim signoff/murline.toml model --corner tt --out build/signoff/mb_tt
cp build/signoff/mb_tt/spec/model/tt/params.json model/params/tt.json   # and the other three corners
python3 model/trim_table.py --params model/params/*.json
```

With the loop gain table the trims are 10, 8, 7, 7, 6, 5, 5, 5 for bands 0 to 7, and the model's
bandwidth lies between 28.5 and 81.4 MHz over the four corners (model on schematic parameters and
the loop gain table, `python3 benches/model.py --corner C --params model/params/C.json`). So
`bandwidth_low` is missed at ss_hot and `bandwidth_high` at tt and ff_cold, because one trim a band
cannot hold bands 1 to 3 inside the limits at both tt and ss_hot. On transistors, the loop at the
codes table's band and trim reads 58.2 MHz at tt, 36.8 MHz at ss_hot, 47.7 MHz at ss_cold and
57.1 MHz at ff_cold (`bw_transistor_mhz`, loop bench at 2 GHz, schematic).

## Comparison with the transistor loop

`Plant.set_control(vctrl_v, line_v)` sets vctrl and the voltage that the line's control path
still holds, for a run that sets vctrl away from where its line last settled. The loop bench's
warm-up ends with vctrl at vpre (1.82 V) and its real run starts at the start voltage, so its
line moves for a few nanoseconds after the start, and at ss_hot well past the release.

`model.compare.settle_errors` takes the transistor loop's phase error per reference cycle from
the first feedback edge after the detector is enabled (ps, positive when the feedback is late),
starts the model from the same first error, and compares the settling. The model follows the loop
deck's own schedule: pfd_en rises at the same time, the line has switched since the warm-up's
clock started, and the reference edges fall at the same phase. The loop bench measures the
parameters of its preset band alone, in the model bench's decks at its corner.

`settle_error_pct` is the largest of three errors:

| Figure | Meaning |
|---|---|
| `settle_count_pct` | cycles, interpolated, until the error first comes within 10% of its initial distance from its fitted final value, model against transistor |
| `settle_tau_pct` | time constant of each record's approach, model against transistor (`tau_transistor_ns`, `tau_model_ns`) |
| `settle_sequence_pct` | largest difference between the two error sequences over the transistor record, as a share of the first error |

The final value of each record comes from a least-squares fit of
final + amplitude exp(-cycle / tau), over the cycles from the first error within 60% of the
initial distance from the fitted final value to the end of the record. A record that is still
approaching its final value at its end is read at its own time constant, where the mean of its
last cycles would read it faster. The time constant is minus the inverse slope of a straight line
through the logarithm of the distance to that fitted final value, from the same first error up to
the first within 5% of the initial distance, or to the end of a record that stops short of it.
The first cycles are left out because the detector's enable and the control path hold the error
there. The slope is used rather than the fit's own time constant because the transistor records
slow down in their tail, which the fit weighs less. A record fails when it never comes within 10%
of its fitted final value, when the fit leaves more than 5% of the initial distance (rms), or when
the time constant lies outside 0.2 to 500 cycles. Each record is fitted over its own cycles, the
model's over the transistor record's length.

You can rebuild the comparison of a kept loop bench run without a simulation, from its waveforms,
its `model/params.json` and its log:

```
python3 model/compare.py build/signoff/murline/spec/loop/tt
```

The pfd deck's operating point starts from `benches/params/pfd_nodeset.spice`, which
`python3 benches/model.py --write-nodeset --corner tt` writes from the typical corner with the
deck's own follower clocks, because from the default guess the driver npn's self-heating node
turns NaN at ss_hot. The bench runs the deck with the tap edges in place of those clocks, so the
clocks' nodes in the file are ignored there.
