# murline

murline is a multiphase delay-locked loop on IHP SG13G2 for the serializer of a 16 Gb/s
transmitter. A CML divide-by-2 halves the 3.2 to 4.4 GHz clock of the link's LC PLL, and an
eight-stage CML line locks to one period of the halved clock (455 to 625 ps). The line gives eight
differential phases at 45 degrees from 1.6 to 2.2 GHz, which CML-to-CMOS converters hand to the
serializer's flops at 1.2 V. The control voltage comes from a charge pump whose unity-gain
amplifier holds the idle current-source drains at the control voltage, so no charge is shared when
a steering switch changes over (the thesis on DLL design in 180 nm CMOS, chapter 4, describes the
technique). A register bit selects a fallback mode that turns the amplifier off and ties the idle
drains to a fixed bias.

```
ckin_p/n -> in_buf -> div2 --ref--> rc -> stage0 -> stage1 -> ... -> stage8 -> stage9 (dummy load)
                        |                   |ph0, tap0|ph1            |ph8, tap8       (vcdl)
                        |                   v         v               v
                        |                  pfd <------+---------------+   phases: cml2cmos x9 -> ph_p/n[7:0]
                        |                   | up, dn                        |  guard -> samplers -> ph_s
                        |                   v                               v
                        |                  cp (amplifier, fallback, preset, window) -> vctrl -> vcdl
                        v
                      div32 -> clk_logic                  bias: bandgap, currents, vpre, vfix, vref
```

## Results

Every transistor figure below comes from the schematic (xschem leaf cells with estimated wire
loads, SPICE levels above them) or, where the table says so, from the drawn line's extraction
with every other block's schematic, and every model figure from the z-domain model fitted at the
corner named. The line is drawn and extracted (see "Drawn line" below). The loop, model, line and
spacing benches of `signoff/murline.toml` simulate its extraction, which `make extracted` writes
with signoff's own extraction, and the block benches `vcdl` and `vcdl_step` simulate its
schematic, which `make netlists` names `vcdl_schematic` for them. The noise and supply benches are not built yet (see `signoff/pending`).
Each table names the run it comes from. The loop, model and line tables come from
`signoff sim signoff/murline.toml BENCH --corner C` on the cells and layout scripts of the commit
that put the extraction into the loop (the stage's fixed capacitor at 2.0 um square), which
composes its decks exactly as `signoff run` does, each corner in a clone of its own beside up to
eleven other simulations on eight cores; `.ci/run` on a clean clone of that commit (cb36cb5)
printed the same figures. The model table and the loop table's model rows come from the later
runs that they name, with the pfd deck on the line's own tap edges.

### Loop on transistors

The whole transistor loop locks at all four corners at the codes that the logic's search reaches
at 2 GHz, with the drawn line's extraction in place of the line's schematic (`drawn_line` = 1,
held by the row `loop_drawn_line`). The table gives what the loop bench printed
(`signoff sim signoff/murline.toml loop --corner C`, the run named above).

| Figure (loop bench, extracted line) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| band, trim (codes table) | 2, 7 | 1, 8 | 1, 8 | 4, 6 | the search's |
| locked | 1 | 1 | 1 | 1 | 1 |
| spe_ps (detector's inputs, tap8 against tap0) | 1.322 | 1.922 | 2.203 | 3.567 | 5 (static_phase_error) |
| spe_signed_ps | -1.322 | 1.922 | -2.203 | -3.567 | |
| spe_line_ps (line's phases, ph8 against ph0) | 1.199 | 1.338 | 2.296 | 3.511 | 5 (line_phase_error) |
| spe_line_signed_ps | -1.199 | 1.338 | -2.296 | -3.511 | |
| spe_change_ps (last ten cycles) | 0.009 | 0.019 | 0.004 | 0.007 | 0.1 (loop_settled) |
| phase_swing_short (outputs) | 0 | 8 | 8 | 0 | 0 (phase_swing) |
| dj_pp_ps (worst of 16 outputs) | 0.000 | not given | not given | 0.001 | 2 |
| power_mw (both rails) | 73.12 | 64.74 | 58.70 | 87.32 | 75 at tt |
| bw_transistor_mhz | 57.48 | 35.93 | 44.51 | 57.43 | 30 to 70 (loop_bandwidth) |
| loop_gain_measured | 0.9589 | 0.7676 | 0.9631 | 0.8989 | the loop gain table's |
| loop_gain_change_pct | 0.0 | 0.0 | 0.0 | 0.0 | 10 (loop_gain_table) |
| settle_error_pct (model against transistors) | 7.3 | 38.6 | 8.7 | 12.5 | 20 (tt, ss_cold, ff_cold: model_agreement_held) |
| settle_count_pct | 1.7 | 26.2 | 1.5 | 6.6 | |
| settle_tau_pct | 3.9 | 38.6 | 3.0 | 12.5 | |
| settle_sequence_pct | 7.3 | 11.5 | 8.7 | 10.2 | |
| tau_transistor_ns | 2.53 | 3.98 | 3.50 | 2.67 | |
| tau_model_ns | 2.43 | 2.44 | 3.39 | 2.34 | |
| vctrl at the end (V) | 1.1684 | 1.3468 | 1.2989 | 1.0847 | acquisition window |
| acquisition window, from vc1 and vc2 (V) | 1.051 to 1.552 | 1.052 to 1.553 | 1.051 to 1.552 | 1.048 to 1.547 | |
| error at release (ps) | -36.80 | -31.17 | -36.39 | -38.46 | |
| CPU of the bench (s, one thread) | 1035 | 1474 | 1007 | 1069 | 480 allotted |

With the logic's 1.33 mW from the flow bench, tt draws 74.45 mW, which the goal `drawn_power_mw`
holds to 75 mW. The loop bench on the line's schematic gave 72.64 mW at tt at 1.1352 V and
settle_error_pct of 19.6, 58.3, 10.8 and 27.7% (cells of commit 38c88f5). With the first drawn
line, whose stage kept the schematic's 3.4 um fixed capacitor, tt locked at 1.2723 V and drew
74.65 mW, 75.98 mW with the logic (see the note on the drawn line's power under `doc/failures/`).
The rows from bw_transistor_mhz to tau_model_ns come from the loop bench at the codes in the sweep
that wrote the loop gain table again (below), where the pfd deck takes the line's own tap edges;
its transistor records are those of the run above, and loop_gain_change_pct is 0.0 because the
table is read off those runs. With the pfd deck's former 25 ps edges the same records gave
settle_error_pct of 21.6, 53.3, 15.2 and 27.6%, and loop_gain_measured 0.8549, 0.6711, 0.8742 and
0.7994 (see the note on model agreement).

`spe_ps` is read at the detector's inputs, tap8 against tap0, after the tap followers, and
`spe_line_ps` on the line's own phases, ph8 against ph0, over the same ten cycles. The second is the
offset of the eight stages from one period, which the specification's static phase error and
spacing rows mean, and the row `line_phase_error` holds it to 5 ps at every corner.

The planted fault `tests/faults/in_buf_master_half.patch` draws the master of in_buf's mirrors at
half its width, so the input buffer's tail and followers are mirrored at twice their ratio. The loop still
locks at tt (1.334 ps at the detector's inputs), and the bench reads 76.88 mW, which fails the row
`power` (the loop bench at tt with the patch applied in a clone, on the drawn line's extraction,
the run named above; 76.37 mW on the line's schematic in the faults check of `.ci/run` on a clean
clone of commit ddded75).

`bw_transistor_mhz` is the loop bandwidth that the transistor record gives. The linearised loop of
the model, with the corner's control poles and pump delay, is given the gain per cycle at which its
step response approaches lock with the record's time constant (`tau_transistor_ns`, read the same
way), and its -3 dB bandwidth is taken there. Where a gain over about 0.17 would ring and give the
same time constant, the lowest gain that matches is taken. `loop_gain_measured` is that gain over the block
decks' gain per cycle at the same band, trim and lock voltage. The row `loop_bandwidth` holds the
bandwidth to 30 to 70 MHz, and the row `loop_gain_table` holds the loop gain within 10% of the
loop gain table that the trims are chosen from (`loop_gain_change_pct`). At the former codes
(trims 6, 6, 6 and 5) the same bench read 24.1 MHz at ss_hot, with a time constant of 6.34 ns
against the model's 3.08 ns (loop bench at band 1, trim 6, cells of commit 7442f5b).

The trims now come from the gain that the transistor loop delivers (see the model section), and
they rose by one or two steps at every corner. At the detector's inputs the static phase error
fell at tt, ss_cold and ff_cold and rose at ss_hot, where it grows with the trim: band 1 at ss_hot
read 0.76 ps at trim 6, 2.88 ps at trim 8, 4.08 ps at trim 9 and 5.09 ps at trim 10 (loop bench,
schematic, cells of commit 7442f5b, before the tap mend below).
The CPU figures carry the load of up to eight simulations on the eight cores.

The codes table `benches/loop_codes.txt` holds the band that the RTL's search reaches at 2 GHz
under cocotb at each corner, and the trim that the trim table gives for it. The model bench prints
the codes that it reaches (`search_band`, `search_trim`) and `codes_differ`, and the row
`loop_codes` fails while the table differs from them. Before this table the loop bench held band
0 at ss_hot and band 2 at ss_cold, where vctrl ended at 0.975 and 1.654 V, outside the acquisition
window, so the logic would not have flagged lock there. The bench now fails when the window
comparators (vc1 and vc2) end with vctrl outside the acquisition window.

At ss_hot and ss_cold every phase output falls short of 10% and 90% of vddl (ss_hot 0.13 to 1.05
V, ss_cold 0.40 to 0.81 V at port 0), so a serializer flop would not toggle on them. The bench
then gives no jitter figure, and `phase_swing` and `ripple_jitter` stand in `signoff/pending`
until the converters are rebuilt. The static phase error row asks for the extracted line, which
the loop bench now runs: it is met at every corner, at the detector's inputs (1.322 to 3.567 ps)
and on the line's phases (1.199 to 3.511 ps), in the table above. On the line's schematic it read
1.36 to 3.38 ps and 1.22 to 3.43 ps (cells of commit 38c88f5).

Before commit 38c88f5 the line's phases missed it at ss_hot. div2 drove stage0 with a sharp
0.27 V edge, the tap followers lagged that faster-starting edge more than the line's own, and the
detector aligned tap8 with tap0, so the line locked 6.245 ps long at ss_hot while the detector's
inputs read 2.884 ps. A 1 kohm, 46 fF low-pass a side now shapes stage0's input like a stage
output, the two taps that drive the detector run 300 uA a side (`dl_tap_pfd`) and the seven others
75 uA (`dl_tap_mid`). At 2.2 GHz in band 0 and trim 10, where the search locks at ss_hot,
`make spe_top_ss_hot` writes `doc/spe_top_ss_hot.md`; it read +4.02 ps at the detector's inputs
and +7.07 ps on the line before the mend, and +3.56 and +2.98 ps after it. The mend lowered the transistor
loop's gain per cycle at ss_hot by 7.5% (bw_transistor_mhz 36.79 to 32.96) and raised the block
decks' gain at ff_cold by 6.5%, so `settle_error_pct` went from 52.0 to 58.3% at ss_hot and from
19.2 to 27.7% at ff_cold (the note on the line's tap skew).

Two faults were found once the loop was read on a settled error. The pump's dump amplifier could
not follow vctrl while the detector pulsed DN alone in acquisition (a 20 uA tail on a 0.6 pF Miller
capacitor, unity gain at 20 to 51 MHz), so the dump node stood up to 326 mV above vctrl and the
charge shared at each change-over gave the loop a slow tail. cp_amp now runs an 80 uA tail, a
450 uA standing sink and a shorter output device, and its loop crosses unity at 103 to 290 MHz
(see the note on the dump amplifier's bandwidth). The dump node now stays within 10 mV of vctrl
from 2 ns after a DN-only walk at every corner (`cp_recovery` block bench). The slow drift that
remained at ss_hot came from the pump's trim gates: each segment's mirror gate reached the pump
reference through a small pmos switch alone, which passes the reference's 1.0 to 1.3 V too weakly
at 125 C, so the 96 um segment's gate still trailed it by 30 mV 86 ns after release. cp_core now
has an nmos beside each of those switches, and the gates follow within a few nanoseconds (see the
note on the pump's trim gates).

The loop bench runs in three steps. It first measures the model's parameters at its corner with
the decks of the `model` bench, for the preset band alone, and takes from the measured line the
vctrl at which that band starts 30 ps short of one period. A 250 ns warm-up then powers the macro
up from zero with the detector off and the preset off, while a bench source holds vctrl at that
start voltage, under a loose reltol while only the bias settles and a tight one from 2 ns before
the input clock starts. The clock runs over the warm-up's last 6 ns, and the source lets vctrl go
4 ns before the end. So the control path, the pump's trim gates and the line's current stand
where the real run starts. The warm-up fails when vbg, vpre or vctrl still move by more than 2 mV
in the 20 ns before the clock starts, and when vctrl or a set trim gate ends it more than 5 mV
from its start value (vctrl from the start voltage, a gate from the pump reference). Each
npn13G2 thermal node is a single pole fed by the device's mean power, so the real run starts every
thermal node at its switching value, extrapolated from two samples of the warm-up's clocked tail
with the device's rth times cth from the kit's model, and the line is thermally settled from the
start.

The real run holds band and trim at the corner's codes (the fallback bit at 0 unless the bench is
given `--fallback 1`), enables the detector at 1.5 ns and runs to
40 ns with a 10 ps step limit (50 steps a cycle), and runs 18 ns more from its end state when the
last ten errors still move by 0.1 ps or more. That handover solves an operating point that kicks
the error by about 1 ps, so the ten cycles that the figures are read from then start at least 25
cycles after it. No corner needed it in the runs above. The whole run keeps 50 steps a cycle:
rerun as one 10 ps run from the same state, the tt loop gave the same `spe_ps` (1.209 ps) as the
former read at 2.5 ps steps, and `dj_pp_ps` of 0.003 ps against 0.009 ps (see the note on the loop
bench's CPU). The bench fails unless the error moves less than 0.1 ps over those ten cycles
(`spe_change_ps`, the change of a straight line through them), and when any feedback or
reference edge is swallowed or doubled from the release to the end of the run.
Lock is declared when the ten errors lie within 2 ps of each other, their mean is under 10 ps and
the window comparators end with vctrl inside the acquisition window, as the logic's lock flag
asks. `spe_ps` is the magnitude of their mean (`spe_signed_ps` keeps the sign, positive when the
feedback is late). Over the same cycles every one of the 16 phase output lines must cross 10% and
90% of vddl (`phase_swing_short` counts the outputs that do not), `dj_pp_ps` is the largest
peak-to-peak time-interval error of their rising edges at vddl/2, and `power_mw` is the mean power
of both of the macro's rails.
The serializer flops and the logic inputs that load the outputs run from a 1.2 V source of their
own, so their internal power is not counted.

The logic is not simulated in the loop deck. Band, trim, fallback, preset and pfd_en are held at
fixed codes by sources, and nothing in the logic changes them during the run. What running the
RTL in the deck would take is written in `loop_rtl` in `signoff/pending`.

The model is compared with the transistor loop on the same phase step (`model/compare.py`). The
model starts from the transistor loop's first error after release, and `settle_error_pct` is the
largest of three errors: the cycles to come within 10% of the first error's distance from the
final error (`settle_count_pct`), the time constant of each record's approach
(`settle_tau_pct`, with `tau_transistor_ns` and `tau_model_ns`), and the largest difference
between the two error sequences as a share of the first error (`settle_sequence_pct`). Each
record's final error comes from a least-squares fit of a final value plus a decaying exponential,
from the first error within 60% of the start to the end of the record, so a record cut off before
it settles is not read as faster than it is. Its time constant is the slope of the logarithm of
the distance to that final error, from 60% to 5% of the initial distance (or to the end of a
record that stops short of 5%). `python3 model/compare.py FOLDER` rebuilds the comparison from a loop bench's
run folder without a simulation.

`make spe_window` runs the loop at tt with the band and frequency that put vctrl 50 mV inside each
end of the lock window, with the trim table's trims, and writes `doc/spe_window.md` (schematic,
cells and loop bench of commit 5e812b2, before the settled start). The static phase error was
-3.86 ps at 0.935 V (band 1, 2.132 GHz) and -2.75 ps at 1.658 V (band 4, 2.030 GHz). It has not
been run with the settled loop bench, which takes about twice the CPU. `make spe_window_corners`
does the same at the other corners with the settled loop bench (commit f4292c2, on model bench
runs of the same cells) and writes `doc/spe_window_ss_hot.md`, `doc/spe_window_ss_cold.md` and
`doc/spe_window_ff_cold.md`. The static phase error was -1.91 and -3.23 ps at ss_cold and -2.34 and
-3.73 ps at ff_cold at the low and high ends, and +3.09 ps at ss_hot at the low end (band 0, trim
10, 0.932 V). The ss_hot high end (band 2, 2.016 GHz) stopped before its loop ran, because the loop
bench's drift deck found no transient operating point there.

`make spe_modes` runs the loop at tt 50 mV inside each end of the acquisition window, with the
amplifier on and in the fallback mode (`--fallback 1`), and writes `doc/spe_modes.md` (schematic,
loop bench of commit db13892). The high end's acquisition stopped on a time step too small at
10 ps steps in both modes and ran again at 8 ps. `make spe_modes_corners` does the same at the
other corners (loop bench of commit f4292c2, on model bench runs of the same cells) and writes
`doc/spe_modes_C.md` for each corner C. It read -3.38 and -4.52 ps at ff_cold's low end (amplifier
on and fallback), -3.47 and -2.52 ps at its high end, -1.89 and -3.14 ps and -2.28 and -0.74 ps at
ss_cold, and +3.58 and +2.30 ps at ss_hot's low end. The ss_hot high end stopped before its loop
ran, on the drift deck's operating point (`loop_drift_ss_hot` in `signoff/pending`).

| Point (tt, schematic) | Band, trim | Frequency (GHz) | Amplifier on | Fallback |
|---|---|---|---|---|
| acquisition window's low end | 2, 8 | 2.008 | -0.74 ps at 1.085 V | -1.90 ps at 1.091 V |
| acquisition window's high end | 4, 6 | 1.877 | -1.32 ps at 1.478 V | -0.02 ps at 1.470 V |

The datasheet is to give both modes at every corner, which has not been run.
The window and mode runs above were read at the detector's inputs on cells before the tap mend
of commit 38c88f5, and have not been run again since.

![Lock transient](doc/plots/lock_tt.png)

The plot is drawn by `doc/plots/plot_lock.py` from the tt loop bench's waveforms in the run of
commit 1b0c7fa named above. The shaded cycles are the ten that the figures are read from.

### Model

The model (`model/`, described in `doc/model.md`) is the loop per reference edge, with the
detector's edge pairing, the pump's UP and DN currents per trim, the line's delay per band, the
fractional latency and the control path as two measured poles in cascade. The `model` bench
measures its parameters at the corner on transistors and then prints the rows below. The pump
current is multiplied by the loop gain of the corner at the trim in use, from
`model/loop_gain.json`, which `model/loop_gain.py` writes from the loop bench's output (the loop
gains are in the model guide). The trim table in `rtl/trim_table.svh` is written by
`model/trim_table.py` from the parameters of all four corners in `model/params/`, which the model
bench measured on the cells of commit 10896bf (a rerun on the cells of commit 7442f5b gave the same
parameters), and from the loop gain table (trims 10, 8, 7, 7, 6, 5, 5, 5 for bands 0 to 7). For
each band it takes the highest trim whose bandwidth over the four corners stays 10% inside the
limits, and where none does, the trim that keeps the largest ratio to them.

| Figure (model on the extracted line's parameters and the loop gain table) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| bw_min_mhz | 40.02 | 27.85 | 37.41 | 43.32 | at least 30 |
| bw_max_mhz | 72.41 | 48.88 | 57.87 | 79.01 | at most 70 |
| pairing_margin_pct | 28.32 | 27.73 | 28.83 | 12.84 | at least 5 |
| lock_us (RTL under cocotb) | 0.592 | 0.800 | 0.740 | 0.920 | at most 2 |
| search_band, search_trim at 2 GHz (RTL under cocotb) | 2, 7 | 1, 8 | 1, 8 | 4, 6 | the codes table (loop_codes) |
| CPU of the bench (s) | 614 | 3177 | 690 | 655 | 150 allotted |

The figures are what the model bench printed in `.ci/run` on a clean clone of commit b0f2012, on
the parameters that it measured there with the drawn line's extraction, every other block's
schematic and the pfd deck on the line's own tap edges, with the committed trim table and the loop
gain table written again from those edges. The codes equal the codes table at every corner. With
the pfd deck's former 25 ps edges and the former loop gain table the same bench gave 40.80, 28.30,
40.69 and 47.34 MHz for bw_min_mhz and 75.11, 49.38, 62.91 and 87.73 MHz for bw_max_mhz (the run
that put the extraction into the loop); the new table is read off the extraction and the old one
off the schematic of commit 7442f5b. On the line's schematic (cells of
commit 38c88f5) the bench gave 39.47, 28.96, 38.88 and 49.01 MHz for bw_min_mhz and 71.36, 46.95,
60.90 and 82.16 MHz for
bw_max_mhz. On the extraction the highest figures sit at 2.2 GHz, in band 1 at tt and in band 3
at ff_cold; on the schematic of commit 3774393 tt's sat in band 1 at 2.18 GHz (model bench at tt). `python3 benches/model.py --corner C --params model/params/C.json`, on the
committed parameters from the cells before the tap mend, gives 40.21, 28.54, 39.94 and 48.17 MHz
for bw_min_mhz and 72.17, 48.65, 60.37 and 81.38 MHz for bw_max_mhz. The trim table was not
written again from the new parameters, and the bandwidth rows stand after three attempts.

The bandwidth rows are missed at three corners. The loop at the codes meets 30 to 70 MHz at every
corner (row `loop_bandwidth`, table above), but at ss_hot the transistor loop delivers 0.71 to 0.77
of the block decks' gain per cycle at every trim, where tt, ss_cold and ff_cold deliver 0.90 to
1.08 of it in the loop gain table, written again with the detector on the line's own edges. Bands 1 to 3 serve both tt and ss_hot, and one trim a band cannot hold them
inside 30 to 70 MHz at both: the lowest bandwidth is 27.85 MHz at ss_hot and the highest
72.41 MHz at tt and 79.01 MHz at ff_cold (the table above). The figures
of bands other than the corner's codes band carry the codes band's loop gain, so they are
estimates. The detector's UP and DN pulses are runts that reach about half their swing before the
reset, so the charge per picosecond of error depends on the taps' edges and the corner. A longer
reset and output followers at twice their current lifted ss_hot's gain against tt's only 1.13 and
1.10 times of the 1.35 needed, and the longer reset sent the static phase error past 5 ps, so
neither was kept.
The two rows stand after three recorded attempts (the note on the loop bandwidth on transistors,
and `detector_gain_ss_hot` in `signoff/pending`).

### Line and spacing

The `line` bench runs vcdl with the loads that it has in the macro, every band at the acquisition
window's low end, its middle, and the lock window's top (the thresholds that cp_window makes at
the corner), with the input period equal to the delay, at the corner's temperature and at -40 C
and 125 C. One ngspice process serves each vctrl and temperature.

A band serves no frequency at a temperature when every delay that it reaches over the
acquisition window lies more than 10% outside 455 to 625 ps. The bench skips a band only when
that holds at both -40 C and 125 C, and prints which bands it skipped and why. A band that serves
at either end runs every point at both, and a point that does not settle stops the bench with an
error. The range is taken over the bands that serve, the overlap on adjacent bands that hand over
between 455 and 625 ps, and the lock across temperature on the delays from 455 to 625 ps that a
band reaches inside the acquisition window. The table gives what the bench printed on the drawn
line's extraction (`signoff sim signoff/murline.toml line --corner C`, the run named above). On
the line's schematic (cells of commit 38c88f5) it gave 1.2942, 1.3149, 1.3044 and 1.5213 GHz for
fmin, 2.9490, 2.3881, 2.4893 and 2.9352 GHz for fmax, 49.84, 40.60, 40.63 and 56.92% overlap and
111.00, 57.82, 57.82 and 76.15 mV of lock across temperature.

| Figure (line bench, extracted line) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| fmin_ghz | 1.2975 | 1.3162 | 1.3087 | 1.5253 | at most 1.6 |
| fmax_ghz | 2.9019 | 2.3491 | 2.4651 | 2.8832 | at least 2.2 |
| overlap_pct (worst pair) | 50.00 (bands 1, 2) | 35.98 (1, 2) | 36.84 (1, 2) | 61.23 (3, 4) | at least 10 |
| temp_margin_mv (band) | 103.99 (3) | 25.43 (1) | 25.43 (1) | 45.93 (6) | at least 0 |
| bands skipped | none | 5, 6, 7 | 5, 6, 7 | 0, 1 | |
| CPU (s) | 760 | 473 | 464 | 590 | 150 allotted |

ss_hot and ss_cold run the same -40 C and 125 C simulations, so their lock across temperature
is the same figure. On the extraction band 1's lock across temperature at those corners fell from
57.82 to 25.43 mV. Bands 0 to 3 run about 2.4% slower there than on the schematic (model bench at
tt), and the fall was not traced further. The old law gave 1.3038 / 1.3233 / 1.3037 / 1.5659 GHz for fmin, 2.6038 /
2.3841 / 2.4369 / 2.6695 GHz for fmax, 42.69 / 32.93 / 27.54 / 59.12% overlap and 114.7 / 100.4 /
100.4 / 99.7 mV of lock across temperature (commit f025423). The wider tuning raised the range and
the overlap everywhere, and the lock across temperature fell at the slow and fast corners, where
the margin is still 57 mV or more.

dl_vi sets the line current through a conductance that is 85% rhigh and 15% rppd, with no fixed
offset (the murline architecture note, "The law built"). rhigh's negative temperature coefficient
cancels most of the stage's own drift over the bands that serve, and the vcdl bench at tt gives
each band 1.21 to 1.26 : 1 over the acquisition window, against 1.17 to 1.22 : 1 with the old
offset leg (design review LL-05 and LC-1 to LC-9).

![Tuning curves](doc/plots/tuning.png)

The tuning curves are drawn by `doc/plots/plot_tuning.py` from the eight-stage delays that the
model bench's line decks measured at six vctrl points a band (schematic, the parameters in
`model/params/`, measured on the cells of commit 10896bf). The shaded span is the acquisition
window that cp_window makes at the corner, and the dashed lines are 1.6 and 2.2 GHz.

The `spacing` bench sets vctrl on the rising tap0 to tap8 edge, the one the detector compares, so
that it is one period at 2 GHz in the band that the loop locks in at the corner, with the
converters, guard inverters, sampler and serializer flops in place. Each kit flop keeps the devices
that its switching pin sees, and each device left out is replaced by an element that takes the
same mismatch draws, because the kit draws every device's mismatch from one sequence in deck order
(see the note on the spacing bench's mismatch draws). It prints the worst adjacent spacing error
over the eight pairs with the wrap at the converter outputs (`mismatch_ps`) and at the line's own
crossings (`line_mismatch_ps`). With the drawn line's extraction (`signoff sim signoff/murline.toml
spacing --corner C --samples 10`, the run named above), over 10 fixed-seed samples a corner, it
gave 8.91 to 23.52 ps a sample at tt and 5.22 to 18.76 ps at ff_cold against 7 ps, with the line
alone at 0.98 to 2.87 ps and 1.05 to 2.22 ps a sample. No sample ran at ss_hot or ss_cold, so the
row has no figure there. On the line's schematic (`.ci/run` on a clean clone of commit 41e8c56)
samples of the same seeds gave 7.46 to 23.78 ps at tt and 5.43 to 18.31 ps at ff_cold, with the line alone at
1.46 to 3.51 ps and 1.35 to 3.42 ps. The converters still dominate.
At ss_hot the samples stop because a converter output does not cross 10% and 90% of vddl (sample
1: out2 swings 0.130 to 1.053 V on a 1.140 V rail), and
at ss_cold the converters do not switch with the line's phases (`converter_ss_cold` in
`signoff/pending`). The spacing bench now refuses an output that does not cross 10% and 90% of
vddl, the levels the loop bench holds its outputs to, so no spacing is read on
an output that is not a logic level.

### Drawn line

`doc/layout.md` describes the layout. Magic Tcl scripts in `layout/` draw vcdl (752.0 by 76.0 um,
57173 um2) from five leaf cells. `signoff run signoff/vcdl.toml --only drc,lvs,pex` finds no DRC
violation in the kit's deck, matches 397 devices in LVS and extracts 1934 fF of wiring (the
layout scripts of the commit that put the extraction into the loop). The range bench runs the
extraction inside the line bench's loaded deck at the corner's temperature
(`signoff sim signoff/vcdl.toml vcdl`, the same scripts, corners one after another).

| Figure (range bench, extracted line) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| shortest_ps (band 0, acquisition window's top) | 345.1 | 429.2 | 408.3 | 273.4 | |
| longest_ps (acquisition window's bottom) | 770.7 | 759.8 | 764.1 | 655.6 | |
| range_margin_ps | 109.4 | 25.3 | 46.3 | 30.6 | at least 0 |
| CPU (s) | 86 | 343 | 169 | 97 | |

Each of ph0 to ph8 carries 26.8 to 27.0 fF of drawn wiring, where the schematic first estimated
7 fF. With the stage's 3.4 um fixed capacitor the drawn line reached 2.2 GHz at ss_hot by 0.5 ps,
and the loop on it drew 75.98 mW at tt with the logic, so the fixed capacitor is now 2.0 um square
and the schematic estimates 15 fF at the stage's output (see the notes on the drawn line's range
and power). The longest delay comes from the slowest band that settles at the window's bottom,
because a band near 1.3 periods loses edges.

### Logic

The `logic` bench runs 22 cocotb cases that close the RTL around the model (`tb/`), a band search
that can't succeed among them, and an Icarus reset test. It prints `failures = 0`
and `unknown_outputs = 0` (12 s of CPU, commit d2531e5). The guard reads a static pattern from
the samplers (all ones or all zeros, a line that passes no edges) as a line too slow, so the search
moves to faster bands (cases `stopped_line_low` and `stopped_line_high`). The planted fault
`tests/faults/logic_lol_two_cycles.patch` sets loss of lock after two cycles outside the lock
window instead of four, and the bench catches it.

The `flow` bench (`make flow`) runs `murline_logic` through the kit's stock OpenROAD-flow-scripts
on ihp-sg13g2 at a 13.3 ns clock (`flow/config.mk` and `flow/constraint.sdc`), on one core. It then
times the routed netlist with its extracted parasitics in OpenSTA at the slow and fast Liberty
corners with a 5% derate (`flow/timing.tcl`), and reads the power at the typical corner with the
clock at 62.5 MHz and OpenSTA's default input activity. The flow repairs timing at the slow and fast
corners with 0.1 ns of hold margin, and keeps the pins on the north and south edges, because pins on
the east and west edges shorted to the power ring's via stacks on Metal3. rst_n and vc are false
paths, because flops inside the logic synchronise them. On the routed netlist OpenSTA therefore
leaves six endpoints untimed (the first flops of the vc synchroniser, and the lock-drop flag that
the window comparator clocks with its synchroniser's first flop), and the only drivers without
parasitics are the six load cells of the clock tree (a run of OpenSTA on the results of `make
flow`, outside the bench).

| Figure (`signoff sim signoff/murline.toml flow`) | Value | Limit |
|---|---|---|
| violations (detailed-route DRC, antenna, unrouted nets) | 0 (0, 0, 0) | 0 (logic_routing) |
| setup_slack_ns, worst of slow and fast | 5.706 (slow) | at least 0 (logic_setup) |
| hold_slack_ns, worst of slow and fast | 0.068 (fast) | at least 0 (logic_hold) |
| power_mw, typical corner | 1.33 | stretch row (logic_power) |
| CPU of the bench (s) | 663 | |

The logic draws 1.33 mW (0.65 mW in its 155 flops, 0.43 mW in the clock tree) with OpenSTA's
default input activity, an estimate that a switching record from the cocotb bench would refine, over the 0.4 mW
that the power budget planned, so with the loop's 72.64 mW at tt the macro and its logic come to
73.97 mW against the 75 mW goal. The flow repairs against the Liberty copies in the flow's
platform, while the bench times against the kit's own Liberty files.

### CPU of the sign-off

Every bench prints its CPU (`cpu_s`, one ngspice thread a run). The whole sign-off, with the
extracted line, the faults not built yet, noise and supply still to come, is to fit 120
CPU-minutes, so that a machine with 2 cores at half this one's speed finishes inside CI's 120
minutes. Today's benches have 75 of them, and no bench may take over 15 CPU-minutes at one
corner. The table gives the allotments and two measures of each bench's CPU: the sign-off run of
commit a41a0e2, and the latest ones, which are the loop bench's runs of commit 1b0c7fa at the
logic's codes and the line bench's of commit f025423, both named above, and the other benches in
the sign-off run of commit 5c4c234 (`signoff run`, ended SIGNOFF OPEN).
Two design-review simulations shared the machine with that run and four helper simulations with
the loop runs, and the benches that did not change since a41a0e2 took 2 to 44% more CPU there,
so the latest figures carry that load. Every bench is under 15 CPU-minutes at every corner in
these runs, but in `.ci/run` on a clean clone of commit a3e60a0, with every bench at once, the
loop bench took 913 s (15.2 minutes) at ff_cold, and
today's benches take about 100 to 121 CPU-minutes against 75. The loop at the logic's codes
costs about 6 CPU-minutes more than at the former codes, and the line bench, which now runs the
serving bands at the slow corners to the end, about 2 more. The loop, model, line, spacing and
vcdl_step benches are over their allotments (`signoff_cpu` and the rows it names in
`signoff/pending`).

| Bench | Allotted a corner (s) | tt | ss_hot | ss_cold | ff_cold | Sum (min), a41a0e2 | Sum (min), latest |
|---|---|---|---|---|---|---|---|
| loop, a41a0e2 | 480 | 606 | 701 | 634 | 692 | 43.9 | |
| loop, latest | 480 | 682 | 813 | 801 | 857 | | 52.6 |
| model, a41a0e2 | 150 | 171 | 600 | 210 | 187 | 19.5 | |
| model, latest | 150 | 183 | 636 | 224 | 196 | | 20.7 |
| line, a41a0e2 | 150 | 369 | about 79 (stopped) | about 43 (stopped) | 293 | 13.1 | |
| line, latest | 150 | 380 | 246 | 261 | 254 | | 19.0 |
| spacing (10 samples), a41a0e2 | 150 | 203 | 308 | 162 | 295 | 16.1 | |
| spacing (10 samples), latest | 150 | 268 | 442 | 205 | 353 | | 21.1 |
| vcdl_step, a41a0e2 | 90 | 93 | 94 | 111 | 125 | 7.1 | |
| vcdl_step, latest | 90 | 99 | 100 | 114 | 127 | | 7.3 |
| logic, and its fault | 30 (once) | 10 and 11 | | | | 0.3 | 0.4 |
| Total | 4110 in all | | | | | 100 | 121.1 |

With the drawn line's extraction in the loop, model, line and spacing benches (`signoff sim` of
the commit that put it there, beside up to eleven other simulations), the loop bench took 1035 /
1474 / 1007 / 1069 s (tt / ss_hot / ss_cold / ff_cold), the model bench 432 / 1913 / 504 / 496 s,
the line bench 760 / 473 / 464 / 590 s, the spacing bench 521 s at tt and 1110 s at ff_cold for
its 10 samples and the range bench 86 / 343 / 169 / 97 s. Against the `.ci/run` of commit 9740b13
on the line's schematic (below) the loop bench took 23 to 70% more CPU and the model bench about
twice as much, part of it the load of the other simulations, so the loop's time-out is 90 minutes
and the model's 160, at least three times the 3177 s that the model bench took at ss_hot in `.ci/run` of commit b0f2012.

In `.ci/run` on a clean clone of commit 9740b13 (53 minutes on 8 cores, 647 tests), `signoff run
signoff/vcdl.toml` ended SIGNOFF PASS and `signoff run signoff/murline.toml` SIGNOFF OPEN with the
same row figures as the tables above. The drawn line's range bench took 88 / 289 / 165 / 82 s
(tt / ss_hot / ss_cold / ff_cold), the loop bench 700 / 866 / 818 / 872 s, the model bench 199 /
970 / 247 / 229 s, the line bench 595 / 380 / 381 / 318 s and the spacing bench 841 s for its
samples, and the drawn line's configuration ran ahead of the models one, which added about 5
minutes to the run.

In `.ci/run` on a clean clone of commit ddded75 (49 minutes on 8 cores, 638 tests, SIGNOFF OPEN,
the cells of the tap mend), the loop bench took 807 / 966 / 903 / 973 s (tt / ss_hot / ss_cold /
ff_cold), the model bench 233 / 1129 / 292 / 266 s, the line bench 650 / 442 / 443 / 349 s,
vcdl_step 113 / 127 / 160 / 184 s, the spacing bench 983 s for its 40 samples, the flow 722 s, the
loop bench at tt under the in_buf fault 862 s and the logic and its fault 30 s. That is about 177
CPU-minutes against the 75 allotted to today's benches. Every row figure of that run equals the
loop, model and line tables above. The same run of commit 15f6640 (53 minutes, the same row
figures) took about 199 CPU-minutes, with the loop bench at 874 / 1124 / 1026 / 1114 s and the
model bench at 1250 s at ss_hot, so the model bench's time-out is 75 minutes.

In `.ci/run` on a clean clone of commit 4b39d47 (45 minutes on 8 cores, SIGNOFF OPEN), with the
flow and the in_buf fault added, the loop bench took 670 / 806 / 790 / 841 s (tt / ss_hot / ss_cold
/ ff_cold), the model bench 190 / 792 / 244 / 232 s, the line bench 574 / 271 / 270 / 411 s,
vcdl_step 105 / 117 / 141 / 168 s, the spacing bench 897 s for its 40 samples, the flow 618 s, the
loop bench at tt under the in_buf fault 976 s and the logic and its fault about 20 s. That is about
152 CPU-minutes against the 75 allotted to today's benches. Every bench stayed under 15 CPU-minutes
at every corner, but the fault's loop run did not. Every row figure of that run equals the tables
above.

In `.ci/run` on a clean clone of commit 0a99d56 (32 minutes on 8 cores, SIGNOFF OPEN, the trims
of the loop gain table), the loop bench took 848 / 992 / 939 / 1029 s (tt / ss_hot / ss_cold /
ff_cold), the model bench 238 / 912 / 292 / 269 s, the line bench 818 / 400 / 408 / 583 s,
vcdl_step 132 / 135 / 166 / 183 s and the spacing bench 1853 s for its 40 samples (451 s at tt,
599 s at ff_cold, and 575 and 228 s at ss_hot and ss_cold for the samples that stopped), with the
logic and its fault about 30 s. That is about 170 CPU-minutes against the 75 allotted, and the
loop bench went over 15 CPU-minutes at ss_hot, ss_cold and ff_cold. The line bench's 818 s at tt
raised its time-out to 45 minutes, and the loop's 80 and the model's 55 minutes stay at least
three times these.

In `.ci/run` on a clean clone of commit 41e8c56 (34 minutes on 8 cores, SIGNOFF OPEN, the line's
new current law), the loop bench took 720 / 1082 / 825 / 898 s (tt / ss_hot / ss_cold / ff_cold),
the model bench 200 / 771 / 249 / 251 s, the line bench 623 / 319 / 301 / 437 s, vcdl_step 118 /
116 / 152 / 170 s and the spacing bench 1664 s for its 40 samples (378 s at tt, 574 s at ff_cold,
and 487 and 225 s at ss_hot and ss_cold for the samples that stopped), with the logic and its fault
21 s. That is about 149 CPU-minutes against the 75 allotted, and the loop bench went over 15
CPU-minutes at ss_hot. The time-outs are at least three times these: loop 80, model 55 and line 40
minutes, the rest 30.

In `.ci/run` on a clean clone of commit e3b8fb1 (about 30 minutes on 8 cores, SIGNOFF OPEN), the
loop bench took 770 / 910 / 894 / 970 s (tt / ss_hot / ss_cold / ff_cold), the model bench 221 /
807 / 276 / 237 s, the line bench 490 / 343 / 308 / 328 s, vcdl_step 170 / 154 / 132 / 123 s and
the spacing bench 810 s for its 40 samples, of which the 20 at ss_hot and ss_cold stopped early on
converter outputs that do not cross 10% and 90% of vddl. That is about 133 CPU-minutes (126 in
the same run of commit e4b7bbe), which on 2 cores at half this machine's speed would take longer
than CI's 120 minutes, and the loop bench went over 15 CPU-minutes at ss_hot and ff_cold
(`signoff_cpu`, `loop_cpu`). Every other figure of that run equals the runs named in the loop and
line tables above, except `settle_error_pct` at ss_hot, which the bench printed as 55.4%.

The line bench prints no `cpu_s` when it stops, so its ss_hot and ss_cold figures are the sums of
the CPU lines that it prints before it stops, and a spacing sample that stops gives the CPU it
prints with its stop. The rest of the 120 CPU-minutes (45) is kept for the
extracted line's benches beyond these, the four faults, noise, supply and the flow. Each bench's
time-out (`minutes` in `signoff/murline.toml`, 30 where none is given) is at least three times
its longest corner on this machine. The longest came in `.ci/run` on a clean clone of commit
6279484 (29 minutes on 8 cores, every bench at once, SIGNOFF OPEN, loop figures equal to those
above): the loop bench took 693 to 875 s a corner and the model bench 823 s at ss_hot, so the
model bench's time-out was set to 45 minutes. It is 75 minutes now, after the run of commit
15f6640 above.

The second round of cuts (see the notes on the CPU of the loop, model, line, spacing and vcdl_step
benches) took the loop's warm-up to 250 ns under a loose reltol while only the bias settles, and
its run to one 10 ps step throughout, trimmed the kit flops in the spacing bench to the devices
their switching pins see and started its full run from the search's operating point, and removed
failing first attempts. Merging each group of parallel npn13G2 instances into one instance with
the kit model's multiplier was tried in the loop, line and model benches and left out: the line's
figures stayed the same, but the model's thermal time constant moved by 6% and the loop's error
jumped by up to 2 ps from cycle to cycle.

The third round cut nothing that counts. The loop's warm-up now holds vctrl at the start voltage,
so one 40 ns run replaces the acquisition and settling segments and the trim gates need no
handover, but the warm-up costs more with the hold source and the run's 40 ns cost what the two
segments did. The model bench's 125 C operating points were traced in part and are unchanged: an
npn's thermal node without a node set turns NaN on the first iteration, and even from the exact
solution the direct iteration does not converge, so gmin stepping (about 2400 iterations) stays.
An input clock drawn as a sine, which would put no breakpoints in the loop's run, stopped on a time
step too small in div32's converter 206 ps into the run and was left out. The rows stay listed
after three recorded attempts.

### Block benches

Each block has a deck in `benches/blocks/`, run with `signoff sim signoff/murline.toml BENCH
--corner C` on the schematic (the figures at tt unless named; the cp and cp_recovery
figures come from such runs of the present cells, and vcdl and vcdl_step from runs on the cells of
commit 10896bf, the others from runs of earlier sessions' cells). Apart from `vcdl_step`, these decks are not part of `signoff run`,
because no row reads them, so their figures are not judged there. `vcdl_step` carries three rows
of the project's own: after a 20 mV vctrl step the eight-stage delay must stay within 10% of its
change from 1 ns on, and the line must lose no edge for vctrl from 0 V to the rail. Its post script
`benches/vcdl_step.py` subtracts a reference run without the step, so the slow drift after the
operating point cancels.

| Bench | Figures at the typical corner (schematic) |
|---|---|
| in_buf | 308 mV swing at 4.4 GHz, 2.00 mA |
| div2 | divides 3.2 and 4.4 GHz correctly at all four corners, 50.0% duty, 308 mV swing, 2.91 mA |
| vcdl | eight-stage delay 370 ps (band 0) to 723 ps (band 7) at vctrl 1.30 V, line gain -202 ps/V in band 3, tails 0.462, 0.568 and 0.677 mA at 1.05, 1.3 and 1.55 V, 11.19 mA at 1.30 V (cells of commit 10896bf) |
| pfd | reset time 65.5 ps (57 to 77 ps over the corners), UP minus DN gain 1.07, 4.0 mA |
| cp | UP and DN about 300 uA at trim 7, mismatch within 1.22% at trims 0 and 7 over 0.9 to 1.7 V, amplifier offset within 0.78 mV at tt (1.36 mV at ss_hot), charge per cycle -0.074 fC with the amplifier on (with the n switches on the trim gates), 4.14 mA with the faster dump amplifier |
| cp_recovery | dump node within 18.6 mV of vctrl at the end of a 255 to 271 mV DN-only walk, and within 1.2 mV from 2 to 6 ns after it (worst of three start levels; 18.4 and 5.1 mV at ss_hot, 9.3 and 8.7 mV at ss_cold, 20.7 and 2.2 mV at ff_cold) |
| phases | converter delay 157 ps, 49.9% duty, 2.07 mA at 2.5 V and 3.12 mA at 1.2 V for nine, at most 1.24 V between two terminals of an sg13_lv device of the converters (`lv_stress_v`) and 1.45 V in the kit flops (`lv_stress_kit_v`) |
| div32 | clk_logic 62.5 MHz from 2 GHz, 1.86 mA at 2.5 V and 0.30 mA at 1.2 V |
| vcdl_step | within 10% of the change after 1.555 ns up and 1.557 ns down at tt (1.018 to 2.609 ns over the corners, against 1 ns), 40 edges lost at low vctrl at tt (1 at ff_cold, 75 at ss_hot, 88 at ss_cold), each band's sweep in one run with vctrl stepped through its levels (cells of commit 10896bf) |
| bias | VBG 1.200 V (1.196 to 1.203 V over the four corners, within 0.2% over temperature), seven 100 uA outputs, vpre within 2 mV 142 ns after power-up (132 to 184 ns over the corners), back within 2 mV 25 ns after a preset from 0.3 V, 1.51 mA |

Known shortfalls: the pump draws 4.14 mA against its 1.3 mA budget (three lower-power drivers were
tried, see the note on the steering drivers' current), its net charge per cycle drifts to +1.5 to +2.5 fC
at ss_cold, the converters' delay spread under mismatch is 4 to 5 ps a pair against 0.8 ps
budgeted, the sampler flops misread the guard at ss_cold with a 2.2 GHz input, the control
path settles in up to 2.6 ns although the replica loop is now damped, band 7 at 1.6 GHz loses its edges at low vctrl at the slow corners, the bias misses
its own 150 ns power-up and 25 ns preset-recovery aims at the slow corners, and div32 is one CML
divider and four kit flops rather than two and three.

### Crossings

`make crossings` runs every block bench, outside CI, at six crossings beyond the four corners
(fast and slow MOS against the other passives and npn, fast and hot at low supply, each rail at
its own extreme, and the converter at 125 C with 2.625 V and 1.14 V). The results, failures
included, are in `doc/crossings.md`, which the script writes; `--jobs N` runs N simulations at
once. On the line's new current law (cells of commit 10896bf) the vcdl bench fails at ss_hot_bcs,
where the tail reaches 1.03 mA at 1.55 V and the delay stops falling above 1.3 V in every band
because the replica can no longer hold the loads, and vcdl_step stops there for the same reason.
Band 7 passes no edge at 1.05 V at ss_cold_split, vcdl_step loses edges at the cold crossings with
slow passives and settles in 1.02 to 2.76 ns elsewhere, and the pump's charge per cycle at 125 C
with fast passives reaches -4.47 fC at 1.3 V (see the note on the new current law at the
crossings and the `crossings` row). The other blocks, whose decks hold no dl_vi, were run in the
same session on cells that differ from these only in dl_vi, and work at every crossing.

## Tools

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, xschem, Icarus Verilog 13 (`iverilog`,
`vvp`), Magic 8.3 with the kit's Magic technology, OpenROAD-flow-scripts under `$FLOW_HOME` with
OpenROAD, OpenSTA, Yosys (with its slang front end) and KLayout, Python 3 with the packages in `requirements.txt` (numpy, scipy, control, cocotb, pytest),
matplotlib for `doc/plots/plot_lock.py`, which writes the lock plot, and `signoff`, the project's
sign-off command, which is installed on the design machine. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make loop` | netlists the cells, extracts the drawn line and runs the whole transistor loop at the typical corner |
| `make logic` | runs the cocotb cases and the Icarus reset test of the logic |
| `make flow` | runs the logic through the kit's OpenROAD flow in `build/flow/`, then times it at the slow and fast corners and reads its power (11 to 14 minutes on one core) |
| `make crossings` | runs every block bench at the six crossings beyond the sign-off corners, outside CI, and writes `doc/crossings.md` and `doc/crossings.csv` |
| `make spe_window` | runs the transistor loop at tt near both ends of the lock window, outside CI (about 20 minutes on two cores), and writes `doc/spe_window.md` and `doc/spe_window.csv` |
| `make spe_window_corners` | runs the same at ss_hot, ss_cold and ff_cold, outside CI, and writes `doc/spe_window_C.md` and `doc/spe_window_C.csv` for each corner C |
| `make spe_modes` | runs the transistor loop at tt near both ends of the acquisition window with the amplifier on and in fallback, outside CI (about 20 minutes on four cores), and writes `doc/spe_modes.md` and `doc/spe_modes.csv` |
| `make spe_modes_corners` | runs the same at ss_hot, ss_cold and ff_cold, outside CI, and writes `doc/spe_modes_C.md` and `doc/spe_modes_C.csv` for each corner C |
| `make line_law` | runs the line's stages, taps and replica at fixed tail currents over process, temperature, band and replica drop, outside CI, and writes `doc/line_law.md` and `doc/line_law.csv` |
| `make pump_span` | runs the pump's UP and DN currents over its reference's span, trims and vctrl at the four corners, outside CI, and writes `doc/pump_span.md` and `doc/pump_span.csv` |
| `make layout` | runs the Magic scripts in `layout/`, which write the drawn cells to `build/layout/`, and writes their LVS netlists (the leaf netlists without wire loads) to `build/lvs/` |
| `make extracted` | draws the layout and writes the drawn line's extraction to `build/extracted/vcdl.spice` with `signoff extract signoff/vcdl.toml vcdl`, which matches it against the schematic first; the loop, model, line and spacing benches simulate it |
| `make test` | runs the pytest tests, draws and extracts the layout, prints `signoff/pending`, then runs `signoff run signoff/vcdl.toml` (DRC, LVS and extraction of the drawn cells) and `signoff run signoff/murline.toml` over every corner |
| `signoff sim signoff/murline.toml BENCH --corner tt` | runs one bench at one corner while you design (command benches: loop, model, line, spacing, logic, flow; block benches: in_buf, div2, vcdl, vcdl_step, pfd, cp, cp_recovery, phases, div32, lvl_up, bias) |
| `python3 tb/lock_time.py --params PARAMS.json` | lock time from reset over 1.6 to 2.2 GHz, RTL under cocotb around the model |
| `make loop_gain` | runs the transistor loop at each corner at the codes table's trim and one trim either side, outside CI (`JOBS=N` runs N at once, about 16 CPU-minutes a run), and writes `model/loop_gain.json` |
| `python3 model/loop_gain.py LOG...` | writes the loop gain table from loop bench output, one log a corner and trim |
| `python3 model/trim_table.py --params model/params/*.json` | writes the trim table from the corners' parameters and the loop gain table |

`.ci/run` installs the packages and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and their symbols |
| spice/ | SPICE levels above the leaves and the top level `murline.spice` |
| benches/ | the loop, model, line, spacing and logic benches, block benches in `benches/blocks/`, the model's parameter decks in `benches/params/`, the crossings configuration, and the measurements |
| model/ | the z-domain model, its bandwidth, search and comparison, the loop gain and trim tables, and `model/standins/`, behavioural stand-ins of every block used to close the loop before the transistors (`benches/loop.py --standin`) |
| rtl/, tb/ | the SystemVerilog logic, its cocotb bench and the Icarus reset test |
| flow/ | the OpenROAD flow configuration, constraints and timing script of the logic |
| layout/ | the Magic Tcl scripts of the line's drawn cells |
| signoff/ | the locked limits, the configurations (`murline.toml` of kind models, `vcdl.toml` of kind analog for the drawn line) and the pending list |
| doc/ | design review, model guide, crossings report, design failure notes, plots |
| tests/ | pytest tests of the measurements, the model and the logic bench's readers, with their cases in `tests/cases/` and the planted faults in `tests/faults/` |
