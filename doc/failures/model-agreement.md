# Model against the transistor loop

The row compares the settling of the first phase step in the loop bench with the model's and
allows 20%. Attempts 1 and 2 judged the count of cycles to within 10% alone (`settle_cycles`).
Since the review of the locked loop, the figure is the largest of the count, time-constant and
sequence errors (see the loop model's notes).

## Before: one control pole

The model had one pole between vctrl and the line, and it started the detector two periods after
its own start. The sign-off run on the schematic gave 43.2% at tt, 13.3% at ss_hot, 46.7% at
ss_cold and 24.2% at ff_cold. The transistor loop dropped fast for three cycles and then crept on
with a slow tail.

The tt waveforms of that run showed three things the model missed:

- The first pump pulse came two cycles after the first feedback edge that the comparison counts.
  pfd_en rose at 1.5 ns, but the retime flop missed the falling edge of ref at 1.99 ns.
- With vctrl held, the line alone drifts. The line deck at band 2 and 1.15 V, clocked at 2 GHz
  for 34 ns, loses 4 ps of delay from 5 ns to 33 ns with a time constant near 10 ns. A 50 mV step
  of vctrl on top of that run moves the delay by 8.8 ps at once and only 0.2 ps more later, so the
  slow part does not follow vctrl. It follows the start of switching, and the npn13G2 thermal time
  constant (rth times cth, about 5 ns for one device) is of that order.
- Near lock the line's gain at a fixed 500 ps period is about 176 ps/V, while the table gave
  213 ps/V. The table's curves are measured with the period at the delay, and the slope of the delay
  against the period is 0.28 near lock but 0.15 at the preset point that the model used.

The pump showed no such gap: the pfd deck gives 1.47 at 10 ps of error and 1.51 at 50 ps, and
vctrl's capacitance stays between 0.62 and 0.64 pF from 1 MHz to 5 GHz.

## Attempt 1: thermal drift, enable delay and lock slope

The model now carries the three effects as equations with parameters from the model bench's decks
at the corner (see the loop model's notes): the thermal drift of the line from the start of
switching, the delay of pfd_en to the retime cell, and the slope of the delay against the period
at lock. The line table has points at 1.05 and 1.35 V as well. The comparison follows the loop
deck's schedule (release time, clock start and reference phase), and the loop bench measures its
preset band alone.

| Corner | Before | Attempt 1 | Run |
|---|---|---|---|
| tt | 43.2% | 8.6% | `signoff sim signoff/murline.toml loop --corner tt -j 2`, schematic |
| ss_cold | 46.7% | 17.7% | `signoff sim signoff/murline.toml loop --corner ss_cold -j 2`, schematic |
| ff_cold | 24.2% | 3.3% | `signoff sim signoff/murline.toml loop --corner ff_cold -j 2`, schematic |

In these two runs the slope passed from its lock value to the preset point's along a saturating
curve. The committed model passes over linearly instead (below), and the same runs' waveforms and
parameters give 6.1% at tt, 16.2% at ss_cold and 8.9% at ff_cold with it. A new tt run with the
committed model gave 5.2%. ss_hot was not run with either.

What is left at tt is the transistor loop's static phase error of -3 ps, which the model does not
have, and a slower approach in the last 20 cycles.

At ss_cold the transistor loop takes its first comparison one period later than the model. A 3.2 ns
rerun of the loop deck with the enable path saved shows why: pfd_en_h crosses 1.25 V 466 ps after
pfd_en, and the retime cell's input pair switches 868 ps after it, only 102 ps before the falling
edge of ref that the model uses. In the pfd deck at the same corner the same cells take 363 ps and
693 ps. The level shifter's output rises slower in the macro than in the deck, and the cause was
not found. The model keeps the deck's figure.

## Bandwidth figures

With the period slope measured at lock (0.28 at tt), the line's gain at a fixed reference is 0.72
of the tabled curve's slope, which the bandwidth figures had used. The model bench at tt
(`signoff sim signoff/murline.toml model --corner tt -j 2`, schematic) gave:

| Figure | Before | Attempt 1, table slope | Attempt 1, gain at a fixed period |
|---|---|---|---|
| bw_min_mhz | 38.52 | 37.48 | 25.57 |
| bw_max_mhz | 46.86 | 50.83 | 33.86 |
| pairing_margin_pct | 26.52 | 27.56 | 28.50 |
| lock_us | 0.592 | 0.592 | 0.592 |
| cpu_s | 287 | 386 | |

The last column comes from `python3 benches/model.py --params` on the same run's parameters,
with the committed trim table (trim 4 in every band). A trim table regenerated from these
parameters (trims 7 6 6 6 5 5 5 5) gives 34.37 to 42.62 MHz at tt. The trim table and
`model/params_tt.json` were not regenerated here.

## The pfd deck at ss_hot after the enable change

Once the pfd deck drove pfd_en through lvl_up, the model bench stopped at ss_hot with "no single UP
and DN pulse in the cycle at 2220 ps" (`signoff sim signoff/murline.toml model --corner ss_hot`,
schematic). The enable reaches the retime cell later at ss_hot, so the two cycles the deck measures,
near the end of its 4 ns run, still had no pump pulses. The deck now runs 5 ns, which moves the
measured cycles 1 ns later at every corner, and the bench ran at all four corners afterwards.

## Attempt 2: the control path's start at ss_hot

In the sign-off run of commit 5e812b2 the transistor loop at ss_hot settled in 11.4 cycles against
18.7 for the model, so `settle_error_pct` was 64.1%. A loop bench run at ss_hot on this branch
(`signoff sim signoff/murline.toml loop --corner ss_hot`, schematic, band 0, trim 9) gave the same
64.1% and the same error sequence.

### Cause

The run's own waveforms rule out a gain that differs from the model's. vctrl stays at 1.167 V from
the release until the first pump pulse at 3.3 ns, and over those cycles the line's delay still
climbs from 401 ps to 473 ps, so 46 of the 76 ps of the first error settle with no help from the
loop. The warm-up ends with vctrl preset to 1.820 V, and the real run sets vctrl and the dump node
to the start voltage (1.182 V) but leaves dl_vi, the tail gate and vpb at their warm-up state. At
ss_hot the control path is the slowest of the four corners (-3 dB points of 554 ps at the tail gate
and 786 ps at vpb, against 219 to 374 ps elsewhere), so the line is still moving 0.64 V worth of
control when the detector is released at 1.5 ns. The lock point agrees with the model (1.012 V in
the run, 1.009 V in the table for 500 ps), and from 3.7 ns on the loop-driven part of the sequence
follows the model's within a few picoseconds, so neither the line's gain in the macro, the pump's
gain at 125 C nor the detector's pairing at the 76 ps start is the cause. The model started its
line settled at a vctrl that gives the first error, and its count then rests on the loop alone.

A single pole also misses the shape of the start: vpb's measured phase at its -3 dB frequency is
82 degrees at ss_hot and about 90 degrees at tt, where one pole gives 45. The two measured poles in
cascade give 79 and 84 degrees.

### Fix

The model's control path is now the two poles that the control deck measures at the corner, the
tail gate's (`tau_ctrl2_ps`) feeding vpb's (`tau_ctrl_ps`), and `Plant.set_control(vctrl, line_v)`
starts a run with vctrl set away from where its line last settled. The comparison in
`model.compare` still starts the model's line settled (below). Started at the run's own start
(vctrl at the start voltage, its line at the warm-up's 1.820 V, detector released at 1.5 ns), the
model gives, against the same transistor run:

| Model (ss_hot run above) | Settling, cycles | Count error | RMS error of the sequence | Worst edge | First error |
|---|---|---|---|---|---|
| transistor loop | 11.44 | | | | -76.4 ps |
| one pole, line settled (the comparison as committed) | 18.67 | 63.1% | 15.8 ps | 41.7 ps | -76.3 ps |
| one pole, line at the warm-up's vctrl | 14.91 | 30.3% | 5.6 ps | 25.2 ps | -51.2 ps |
| two poles, line settled | 17.23 | 50.5% | 17.8 ps | 44.8 ps | -76.3 ps |
| two poles, line at the warm-up's vctrl | 12.16 | 6.2% | 4.1 ps | 5.7 ps | -71.7 ps |

The remaining difference in the tail is the transistor loop's static phase error of -4.7 ps, which
the model does not have.

At tt the start matters less, because the control path settles within about a nanosecond. A loop
bench run at tt with the two poles (`signoff sim signoff/murline.toml loop --corner tt`,
schematic, band 2, trim 7) printed `settle_error_pct` = 5.0, against 0.4 with one pole in the
sign-off run of commit 5e812b2. From the same run:

| Model (tt run above) | Settling, cycles | Count error | RMS error of the sequence | Worst edge | First error |
|---|---|---|---|---|---|
| transistor loop | 20.52 | | | | -37.9 ps |
| one pole, line settled | 19.79 | 3.6% | 3.9 ps | 9.6 ps | -37.7 ps |
| one pole, line at the warm-up's vctrl | 19.13 | 6.8% | 2.8 ps | 4.8 ps | -36.2 ps |
| two poles, line settled | 18.88 | 8.0% | 4.4 ps | 10.1 ps | -37.7 ps |
| two poles, line at the warm-up's vctrl | 16.99 | 17.2% | 3.5 ps | 7.4 ps | -44.2 ps |

So at tt the line settles from the warm-up faster than the two small-signal poles give, and at
ss_hot slower than one pole gives. The start is a large step (0.54 V at tt, 0.64 V at ss_hot),
and neither pole set describes it at every corner. The transistor tail at tt is also slower than
the model's from cycle 15 on, which is the thermal drift of the line after the warm-up's late
clock (LL-06). The count in the loop bench moves only once the comparison starts the
model from the run's start with `set_control`, or once the loop bench lets the control path settle
before the release. Either change lies outside the model.

The second pole adds latency to the linearised loop, so the bandwidth figures rise. The model
bench on this branch (`signoff sim signoff/murline.toml model --corner C`, model on schematic
parameters, committed trims) gives the figures below, with the same runs' tables read with one
pole beside them. Every figure stays inside the 30 to 70 MHz rows, and at ss_hot the highest
bandwidth comes within 3.9 MHz of the limit, as the review suspected.

| Corner | bw_min_mhz, two poles | bw_max_mhz, two poles | bw_min_mhz, one pole | bw_max_mhz, one pole |
|---|---|---|---|---|
| tt | 42.70 | 63.93 | 39.02 | 56.08 |
| ss_hot | 42.91 | 66.12 | 36.87 | 54.87 |
| ss_cold | 36.27 | 49.07 | 34.31 | 45.55 |
| ff_cold | 43.12 | 56.93 | 40.61 | 52.57 |

The vctrl step per cycle against the error in the same run is about 1.0 mV/ps from 4 to 7 ns,
against 0.66 mV/ps from the model's pump gain, while the sequence itself agrees. This was not
followed further.

## Attempt 3: the time constant, and what the kept runs show

The sign-off run of commit 3182cd9 (`signoff run signoff/murline.toml`, schematic) printed
`settle_error_pct` = 30.5, 1026.9, 34.7 and 41.6% at tt, ss_hot, ss_cold and ff_cold. Every
figure below is rebuilt from that run's kept loop folders (waveforms, `model/params.json` and
`command.log`) with no simulation, by `python3 model/compare.py RUN/spec/loop/C`, which gives the
printed figures exactly with the comparison as it stood.

### The time constant at ss_hot

The model's own sequence at ss_hot holds its first error for three cycles (the enable delay) and
then falls along an S, because the two control poles lag the first pump pulses. The fit took the
transistor record's first 23 cycles and chose the final value freely, and over that span an S is
fitted best by a nearly straight fall towards a final value far below the record, so it returned
54.8 cycles (27.4 ns). The same fit gives 15.5 cycles for an exponential of 4 cycles behind a
dead time of 3.

The time constant is now taken from a straight line through the logarithm of the distance to each
record's own final value (the mean of its last ten errors), from the first error within 60% of
the initial distance to the first within 5%, as the loop model's notes describe. A fit that also
chose the final value gave 1.43 ns against 1.84 ns at ss_cold while the two sequences lay within
7% of each other, because it traded the transistor's slowing tail for a false final value.

| Corner | Before: error, count, tau, sequence (%) | After: error, count, tau, sequence (%) | tau transistor, model (ns), after |
|---|---|---|---|
| tt | 30.5, 30.5, 26.6, 26.4 | 62.6, 30.5, 62.6, 26.4 | 7.52, 2.81 |
| ss_hot | 1026.9, 24.6, 1026.9, 56.9 | 56.9, 24.6, 50.3, 56.9 | 3.95, 1.97 |
| ss_cold | 34.7, 12.0, 34.7, 23.4 | 23.4, 12.0, 21.7, 23.4 | 2.35, 1.84 |
| ff_cold | 41.6, 41.6, 23.3, 23.8 | 54.6, 41.6, 54.6, 23.8 | 7.03, 3.19 |

The figure now fails at tt and ff_cold on the time constant as well as on the count, because the
transistor's slow tail (below) enters the fit, as the review of the locked loop asked.

### The start

The loop bench sets vctrl to its start voltage but leaves the line's control path at the warm-up's
vctrl (1.82 V), so the line still moves after the release. With vctrl held, the phase error per
cycle from the run's start was:

| Corner | vctrl (V) | Errors from the start (ps) | Settled by |
|---|---|---|---|
| tt | 1.26 | -108.6, -93.2, -64.0, -38.6, -29.5, -28.9 | 2.2 ns |
| ss_hot | 1.16 | -102.9, -95.9, -86.0, -69.1, -51.6, -38.0 | after the first pump pulse at 3.3 ns |
| ss_cold | 1.91 | -29.6, -35.1, -39.5, -41.5, -42.1, -44.6 | still moving at the first pump pulse (3.2 ns) |
| ff_cold | 1.60 | -55.8, -40.8, -30.3, -28.4, -28.5 | 1.7 ns |

The line waits and then moves fast, as a slewing control path does, and vctrl itself moves 14 to
31 mV before any pump pulse. The model starts its line settled at a vctrl that gives the first
compared error, which at ss_hot is 1.446 V against the run's 1.162 V, so the model has 0.28 V more
to pump away and its count is 25% longer. Starting the model's control path at 1.82 V with the
two measured poles (attempt 2) put its start vctrl at 1.30 V and its line settled slower than the
run's, so neither start describes the run. The sequence error at ss_hot (56.9%) and at tt (26.4%,
the second cycle) comes from this start.

### The tail at tt and ff_cold

From cycle 20 on, the transistor loop approaches its final error far slower than the model. Its
vctrl step per cycle against the error's distance from the final error is 0.64 mV/ps at 22 ps and
0.33 mV/ps at 4 ps at tt, and 0.86 mV/ps at 25 ps and 0.51 mV/ps at 1 to 2 ps at ff_cold. The pfd deck of the model bench,
with Vc replaced by the line's input capacitance and vctrl started at the loop's lock voltage and
trim, gives 0.76 mV/ps over ±4 ps and 0.73 mV/ps at -20 ps at tt, and 0.80 mV/ps over ±4 ps at
ff_cold (runs on the kept corner's header and cells, not committed). The same deck with vctrl held
at 1.08 V and the feedback 4 ps early delivers -2.12 to -2.07 fC a cycle from 4.7 to 22.7 ns, so
the detector and pump do not drift either. The line's gain at a fixed period near lock is about
150 ps/V in the run and 180 ps/V from the table.

The gain per cycle near lock is therefore about 0.05 in the macro against 0.12 to 0.16 in the
model, and the difference lies between the line's taps and the pump, which no deck of the model
bench places together (tap0 is driven by div2 and tap8 by the line, as in LL-03). A detector zero
that moves from -6.2 ps to its final -1.2 ps with a time constant of 12 ns, added to the model
by hand, brings the count error at tt to 7.5% (the time constant's stays at 31.2% and the
sequence's at 26.6%, which the start sets), and one from -7.7 to -3.7 ps brings ff_cold to 13.3%
(all three errors). These values are fitted to the runs and were not committed.

### ss_cold

The transistor loop's first pump pulse comes one period after the model's (attempt 1 traced the
enable path). With the enable delay moved by one period by hand, ss_cold gives 4.2, 21.7 and
7.2% (count, time constant, sequence). The pump currents at the lock voltage were also measured
(1.648 V: UP 319.6 and DN 322.2 uA, against 314.1 and 322.6 uA from the table's interpolation
between 1.5 and 1.85 V), and they move the figure by under 0.1 points.

### Result

The row is not met at any corner. What remains is the loop bench's start with the control path
away from vctrl (every corner, ss_hot most), a gain per cycle near lock in the macro well below the
one that the decks give (tt, ff_cold), and the enable path in the macro (ss_cold). Only the last
two belong to the model, and neither has a deck that measures it yet.

### After the loop bench's second round and the pump's trim-gate switches

In the sign-off run of commit a41a0e2 (schematic), with the loop bench's 24 ns acquisition and
18 ns settling segment and cp_core's n switches on the trim gates, the row gave 22.7% at tt, 59.7%
at ss_hot, 32.9% at ss_cold and 36.7% at ff_cold (count 5.9, 33.0, 20.9, 25.3; time constant
22.7, 35.4, 32.9, 36.7; sequence 11.8, 59.7, 24.7, 17.4), with tau_transistor_ns 3.58, 2.87,
2.68, 5.04 and tau_model_ns 2.77, 1.86, 1.80, 3.19. The row stays listed after three attempts.

### After the warm-up at the start voltage

The loop bench's warm-up now holds vctrl at the start voltage, so the control path starts settled,
as the model's does (the note on the loop bench's CPU, third round). In the runs of commit ea3762a
(`signoff sim signoff/murline.toml loop --corner C`, schematic) the row gave 27.0% at tt, 52.0% at
ss_hot, 29.1% at ss_cold and 34.4% at ff_cold (count 15.8, 34.2, 18.1, 21.3; time constant 27.0,
52.0, 29.1, 34.4; sequence 9.7, 15.7, 21.0, 14.7), with tau_transistor_ns 3.80, 3.82, 2.54, 4.86
and tau_model_ns 2.77, 1.83, 1.80, 3.19. The sequence error at ss_hot fell from 59.7 to 15.7%, so
the start was most of it. What is left is the time constant: the transistor loop approaches lock
1.4 times (tt) to 2.1 times (ss_hot) slower than the model. The model's gain per cycle comes from
the pump and detector decks at the corner, so the shortfall lies between the taps and the pump in
the macro, which no deck places together. This was not an attempt of its own, and the row stays
listed after three.

## Attempt on the drawn line: the detector on the line's own edges

### Seen

With the drawn line's extraction in the loop and in the parameter decks, the row read 21.6% at tt,
53.3% at ss_hot, 15.2% at ss_cold and 27.6% at ff_cold (loop bench at the codes, the run that put
the extraction into the loop). At every corner the model settled faster than the transistor loop
(tau_model_ns 1.98, 1.86, 2.97 and 1.94 against 2.53, 3.98, 3.50 and 2.67). The tap mend had
left ff_cold, which met the row before it (19.2%), at 27.7% on the schematic.

### Cause

The pfd deck drove the detector with 25 ps edges through follower copies, where the loop drives it
from the tap followers on the line's own edges. Two decks outside the repository ran the pfd deck's
detector and pump with PWL sources in place of its clock drivers, on the same corner headers and
cells as those loop runs, with the feedback 50 ps late and early as the deck does: one copied the
loop bench's own record of tap0, and one set the rising and falling edges of tap0 and tap8 from
the model bench's lock-slope deck at the corner, 120 ps either side of each crossing, into a
500 ps period. Charge per ps of error (fC/ps):

| Corner | 25 ps deck | loop's tap0 record | lock-slope edges | ratio, lock-slope edges |
|---|---|---|---|---|
| tt | 0.4645 | 0.4101 | 0.4146 | 0.893 |
| ss_hot | 0.4469 | 0.3816 | 0.3890 | 0.870 |
| ss_cold | 0.4699 | 0.4235 | 0.4271 | 0.909 |
| ff_cold | 0.4431 | 0.3889 | 0.3953 | 0.892 |

The lock-slope edges, which a block deck at the corner makes, come within 2% of the loop's own
record, and the 25 ps deck gives 10 to 15% more charge per ps than either.

### Fix

`measure_params` runs the pfd deck after the lock-slope run, and the deck takes PWL copies of tap0's
and tap8's edges from that run's shorter period in place of its follower clocks (`lock_edges` and
`pfd_sources` in `benches/model.py`; `PFD_EDGE_STEP_PS` of 10 ps, which gives the same pump gain
as 2 ps within 0.1%). The loop gain table is the transistor loop's gain over the block decks', so
it was written again by `model/loop_gain.py` from the loop bench at the trims that it held before
(tt 7, 8, 10; ss_hot 6 to 11; ss_cold 7 to 9; ff_cold 6 to 8), run by `benches/loop_gain_sweep.py`'s
`run_loop` with each corner's header and cells from the loop bench runs of the commit before, on
the drawn line's extraction. The project's row `model_agreement_held` holds the figure to 20% at
tt, ss_cold and ff_cold, the corners that met it before the tap mend.

### Result

The loop bench at the codes on the drawn line's extraction, run by the sweep above, with the
parameters measured on the detector's new edges (the transistor loop is the same run as before,
so its records and tau_transistor_ns are unchanged):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| settle_error_pct, 25 ps deck | 21.6 | 53.3 | 15.2 | 27.6 |
| settle_error_pct, line's edges | 7.3 | 38.6 | 8.7 | 12.5 |
| tau_model_ns, line's edges (tau_transistor_ns) | 2.43 (2.53) | 2.44 (3.98) | 3.39 (3.50) | 2.34 (2.67) |
| pump_gain, 25 ps deck and line's edges | 1.548, 1.382 | 1.488, 1.303 | 1.568, 1.425 | 1.476, 1.315 |
| loop_gain_measured at the codes | 0.9589 | 0.7676 | 0.9631 | 0.8989 |

The row now holds at tt, ss_cold and ff_cold, and ss_hot is 14.7 points nearer than on the 25 ps
deck and under the 52.0% of the cells before the tap mend. ss_hot stays listed: there the
transistor loop still delivers about three quarters of the block decks' gain per cycle, where the
other corners deliver 0.90 to 1.08 of it (`detector_gain_ss_hot`). The loop gain table rose by
1/0.87 to 1/0.91 with the detector's new figure, and the trims, taken from the product of the two,
were not written again.
