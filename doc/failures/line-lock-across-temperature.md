# Line: a band acquired at -40 C leaves the lock window at 125 C

The line bench checks the second review's case 2. A band acquired with vctrl inside the acquisition
window at -40 C must hold the same delay at 125 C with vctrl inside the lock window, and the
reverse, with the corner's process and supply. At ff_cold on the schematic
(`signoff sim signoff/murline.toml line --corner ff_cold`, bank with 15% larger capacitors) the
least margin was -586 mV, and no band passed in either direction.

## Seen

At a fixed vctrl the delay grows by about 20% from -40 C to 125 C. Band 0 at 1.06 V gave 331 ps at
-40 C and 403 ps at 125 C (first bank, ff_cold), while a band tunes only about 1.25 to 1 across the
whole lock window. A delay acquired at the fast end at one temperature therefore needs a vctrl far
outside the lock window at the other. Margins below about -200 mV lie beyond the simulated points
and come from the delay curve's tangent, so only their sign and rough size mean anything.

## Attempt 1: rhigh in dl_vi

### Cause

The terms were separated with a short deck of the loaded line (made outside the repository, tt,
schematic, band 0, vctrl = 1.387 V, input at 2.2 GHz). The tail current is the current of the vnt
diode, and the swing is half the peak-to-peak differential voltage at ph4.

| Term | -40 C | 27 C | 125 C | Change |
|---|---|---|---|---|
| Tail current (uA) | 571.0 | 566.6 | 557.2 | -2.4% |
| Replica reference drop (mV) | 312.5 | 310.8 | 308.9 | -1.2% |
| Stage swing (mV) | 243.6 | 247.4 | 250.7 | +2.9% |
| Eight-stage delay (ps) | 336.7 | 364.1 | 411.5 | +22.2% |

The current and the swing explain only a few percent. The rest, about 18%, is the stage itself at
a fixed current and swing. The delay also follows the current only weakly. At 125 C an 11% larger
tail current (rhigh in place of the rppd) shortened the delay by 5%, so the delay goes roughly as
the current to the power -0.5, and a flat delay needs about 1.5 times the current at 125 C that
it has at -40 C.

### Change

Of the kit's resistors only rhigh has a negative temperature coefficient (-2300 ppm/K against
+170 ppm/K for rppd and +3100 ppm/K for rsil). It falls by about 31% from -40 C to 125 C.

- R1, which turns vctrl into the tail current, is an rhigh of 1 by 1.92 um in place of the 11.6 um
  rppd.
- The 100 uA offset on node x no longer copies ibias. A 25 uA copy of pref runs through the diode
  M21 into R4 (rppd, 0.3 V at every temperature), and M6 at four times the width of M21 repeats
  that voltage across R5, an rhigh equal to R1. The offset then has the same temperature
  coefficient as the vctrl part, so the correction does not shrink at the low end of the window.

At 27 C the line current is unchanged (band 0 at 1.063 V gives 409.5 ps against 410.3 ps). The
loop gain at tt therefore stays where it was. The offset reference draws 25 uA more from the
2.5 V rail.

The gate of M6 (node od) first had no capacitor. Node x then kicked od through the Cgd of M6,
and the overshoot of the vcdl_step response at tt and 1.30 V rose from 10.3% to 12.2%, so the
down step settled in 1.33 ns instead of 0.83 ns. A copy of the vcdl_step deck cut to the
1.30 V steps (made outside the repository, schematic) showed the cause: with the old ibias
offset and the new R1 the overshoot was 9.1%. A 0.2 pF cmim (C2, 11.5 um square) from od to vss
brings it to 9.8% up and 9.1% down, with 0.83 ns settling both ways. The full vcdl_step bench
at tt (`signoff sim signoff/murline.toml vcdl_step --corner tt`, schematic) then gave 1.056 ns up
and 1.058 ns down (the 1.50 V steps are now the slower ones), 9.8% overshoot and 40 lost edges,
against 1.327 ns, 1.059 ns and 40 edges before the change.

The short deck then put the tail current at 498, 569 and 699 uA and the delay at 362.4, 363.2 and
369.4 ps at -40, 27 and 125 C (+1.9%). The slow bands come out slightly over-corrected, because
their bank capacitors add delay without a temperature coefficient of their own.

### Result

`signoff sim signoff/murline.toml line --corner C` on the schematic. The tt and ff_cold rows are
the final design (with C2) and the bench as it stands. The ss_hot row was run before C2 was added,
which does not move the DC point.

| Corner | temp_margin_mv | Worst band | fmin_ghz | fmax_ghz | overlap_pct | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 54.2 | 0 | 1.3036 | 2.9308 | 34.6 | 595 |
| ff_cold | -217.5 | 0 | 1.5704 | 3.7201 | 33.0 | 377 |
| ss_hot | no figure | | no figure | no figure | no figure | stopped |

At tt every band holds lock across temperature, with 54 to 160 mV from -40 C to 125 C and 70 to
151 mV the other way. At ff_cold the margin from 125 C at -40 C is 143 to 208 mV, but from -40 C at
125 C bands 0, 1 and 2 miss by 217, 108 and 35 mV. At ss_hot the bench still stops at its own
125 C: bands 0 to 5 ran, and band 6 at 1.065 V came out near 807 ps with its delay still moving
by 329 ps from one period to the next, as before the change. ss_cold was not run.

### What is left

At ff_cold and 125 C the stage loads run out of range. rhigh at bcs is 25% lower than typical,
so at vctrl = 1.714 V each tail carries 1.12 mA. The replica then drives vpb down to 0.29 V and
still drops 0.434 V across its half stage instead of 0.31 V. The swing grows to 395 mV, and the
delay of band 0 stops at 276 ps while the same band reaches 255 ps at -40 C. The tt run at 125 C
is near the same edge (vpb 0.45 V and a 0.355 V drop at 1.387 V).

In the short deck, PMOS loads 1.5 times as wide (36u/0.45u in dl_stage and 18u/0.45u in
dl_replica) held the replica at 0.31 V with vpb at 0.66 V, and band 0 at ff then gave 251.7 ps at
125 C against 258.1 ps at -40 C for 1.714 V. The full sweep with those loads did not finish,
because band 0 at -40 C and 1.062 V still drifted by 6.3 ps from one period to the next. The loads
belong to dl_stage and dl_replica, which were not changed here.

The slow bands at ss_hot need a faster stage in the upper bands, as described in the note on the
slow control path, and no choice of resistor in dl_vi gives them that. The row
`lock_across_temperature` therefore stays in `signoff/pending`.

## Seen after the merge with the damped replica

In the sign-off run of commit 5e812b2 (schematic, dl_vi with rhigh and the damped replica loop) the
row gave +52.2 mV at tt and -218.2 mV at ff_cold, as in the runs above. The line bench now also
stops at ss_cold, at its own -40 C: band 5 at 1.062 V reached about 793 ps and had not settled
within the run. Before the change the same point ran, and the range rows were met at ss_cold. The
rhigh is about 30% larger at -40 C than at 27 C, so the slow bands at the cold corners need longer
delays than before, and band 5 and above come close to the 806 ps where the line stops passing
edges (see the note on the line's slow control path). Neither band serves a frequency of the range
at ss_cold, but the bench stops on them, so range_low, range_high and band_overlap have no figure
at ss_cold now. A faster stage in the slow bands, as the control-path note asks for band 7, is the
fix that would serve both.
