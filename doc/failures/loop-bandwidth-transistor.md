# Loop bandwidth under 30 MHz on transistors at ss_hot

## Seen

The bandwidth rows read only the model, and the model met them at every corner (33.0 to 62.2 MHz).
The transistor loop settled 1.4 to 2.1 times slower than the model, which `model_agreement`
already showed. Read as a bandwidth, the loop bench at ss_hot (band 1, trim 6, 2 GHz) gave a time
constant of 6.34 ns, and the linearised loop with the corner's control poles and pump delay
settles with that time constant at a gain per cycle of 0.059, against the model's 0.094. Its -3 dB
bandwidth there is 24.1 MHz, under the 30 MHz limit (`signoff sim signoff/murline.toml loop
--corner ss_hot`, schematic, cells of commit 7442f5b). The loop bench now prints that bandwidth
(`bw_transistor_mhz`), and the row `loop_bandwidth` holds it to 30 to 70 MHz.

## Cause

The trim table chose each band's trim from the model's gain per cycle, which came from block decks
alone. The transistor loop delivers less at every corner at the old trims, and at ss_hot it
delivers about two thirds at every trim.

Loop bench runs at the codes table's band and other trims (schematic, same cells, each run in a
folder of its own) gave the loop gain, the transistor loop's gain per cycle over the model's:

| Corner, band | Trim: loop gain |
|---|---|
| tt, band 2 | 6: 0.784 (a), 7: 0.866, 8: 0.916, 10: 0.992 |
| ss_hot, band 1 | 6: 0.633, 7: 0.670, 8: 0.673, 9: 0.669, 10: 0.650, 11: 0.634 |
| ss_cold, band 1 | 6: 0.824 (a), 7: 0.898, 8: 0.929, 9: 0.929 |
| ff_cold, band 4 | 5: 0.686 (a), 6: 0.857, 7: 0.962, 8: 1.032 |

(a) From the time constant that `.ci/run` on a clean clone of commit 41e8c56 printed, with the
committed parameters of the corner.

At tt, ss_cold and ff_cold the shortfall shrinks as the loop gets faster, and at trims 8 to 10 the
model agrees within 8%. At ss_hot it stays near 0.65.

The ss_hot shortfall lies in the detector and pump. The vctrl step per cycle against the error,
read off the loop bench's waveforms, was 0.53 mV/ps at ss_hot (trim 9) against the model's 0.76,
while the line's gain near lock (150 to 165 ps/V) was close to the model's 175 ps/V. The model
bench's pfd deck drives the detector from sources with 25 ps edges and a 0.3 V swing. The same
deck at trim 9 and 1.283 V gave 0.70 mV/ps with vctrl held by a source and 0.73 mV/ps with vctrl
on its own capacitance, so the dump amplifier is not the cause. Driven instead by the tap0 and
tap8 waveforms recorded in the loop (about 0.2 V swing and 2.4 mV/ps at the crossing, 10 to 90%
in about 145 ps), the same deck gave 0.53 mV/ps, as the loop does. At tt (trim 8) the recorded
taps gave 0.60 mV/ps against 0.86 with the sharp sources, while the loop's own time constant
gives about 0.69 mV/ps there, so the deck with the recorded taps does not describe tt. These decks
were run outside the repository on the loop bench's header and cells and are not kept.

## Fix

The trims are chosen from the gain that the transistor loop delivers. `model/loop_gain.json`
holds the loop gain of each corner at each trim that was run, written by `model/loop_gain.py` from
the loop bench's output, and the model multiplies its pump current by it, linear between the
trims that were run and at the nearest one outside them. `model/trim_table.py` chooses the trims
with it, and the model bench's bandwidth rows use it. The settling comparison still runs the
block decks' model, because the loop gain is read off the same record. The loop bench prints
`loop_gain_change_pct` against the table, and the row `loop_gain_table` fails at 10%.

With these gains one trim a band cannot keep bands 1 to 3 inside 30 to 70 MHz at both tt and
ss_hot. At ss_hot they serve 1.6 to 2.2 GHz with about half the bandwidth that tt gives them, and
the limits allow 2.33 to 1. The transistor loop at tt reads 75.0 MHz in band 2 at trim 8, and the
model puts ss_hot under 30 MHz in band 2 at 1.6 GHz at trim 7. The table now gives trims 10, 8, 7, 7,
6, 5, 5, 5, and the loop at the codes (tt band 2 trim 7, ss_hot and ss_cold band 1 trim 8, ff_cold
band 4 trim 6) reads 58.2, 36.8, 47.7 and 57.1 MHz, so it meets the row `loop_bandwidth` at every
corner, with static phase errors of 1.16, 2.88, 2.23 and 3.38 ps and 73.45 mW at tt. The model's
rows `bandwidth_low` (28.5 MHz at ss_hot) and `bandwidth_high` (72.2 MHz at tt, 81.4 MHz at
ff_cold) are listed in `signoff/pending` with their figures.

The static phase error at ss_hot grows with the trim (band 1: 0.76 ps at trim 6, 2.88 at 8, 4.08
at 9, 5.09 at 10 and 6.09 at 11), so the higher trims that the bandwidth would ask there cost the
static phase error row.

The repair that remains is the detector's gain with the taps' own edges at ss_hot, which a
limiting stage ahead of the detector or a detector that resolves a 2.4 mV/ps edge would give.
Either adds current at tt, where the macro draws 73.45 of its 75 mW.

## Second attempt: a longer detector reset

The pfd deck of the model bench was run at ss_hot (trim 9, vctrl held at 1.283 V) and tt (trim
8) with errors of 3 and 8 ps either way, once with its own sources (25 ps edges, 0.3 V) and once
with 175 ps edges of 0.2 V, close to the taps in the loop. These decks ran outside the repository
on the cells of commit a2aa6ef and are not kept. In every case UP and DN reach only 0.11 to 0.15 V
of their 0.3 V differential swing, because the reset clears both flops about 60 ps after the later
one fires. The pulses are runts whose height grows with the error, so the charge per picosecond
depends on the input edges and the corner. Against the static pump current it was 1.36 at ss_hot
and 1.64 at tt with the sharp sources, and 1.03 and 1.13 with the slow ones.

The second attempt delayed the reset with 120 fF of MIM capacitance on each of the reset gate's
load nodes (x and y in pfd_and), so that the pulses reach 0.19 to 0.25 V. The loop bench at the
codes (schematic, run in a clone with the two capacitors) gave:

| Corner, band, trim | Gain per cycle | bw_transistor_mhz | spe_ps | locked |
|---|---|---|---|---|
| tt, band 2, trim 7 | 0.1516 (0.1279 before) | 75.51 (58.16 before) | 9.894 (1.156 before) | 1 |
| ss_hot, band 1, trim 8 | 0.1088 (0.0810 before) | 56.76 (36.79 before) | 14.534 (2.884 before) | 0 |

The gain per cycle that the transistor record gives rose 1.18 times at tt and 1.34 times at ss_hot,
so ss_hot's gain against tt's rose only 1.13 times, where one trim a band needs 1.35 (below). The
longer overlap of UP and DN also carried the pump's charge offsets into a static phase error of
9.9 ps at tt and 14.5 ps at ss_hot, where the bench's lock test failed, so the capacitors were not
kept. The "before" figures are the loop bench's at the codes in the README's loop table.

A repair needs full-swing UP and DN pulses with the overlap that the detector has now, which asks
for faster flop outputs and therefore current, or a pump whose UP and DN charges match well enough
to bear a longer overlap. The model on the committed parameters and loop gain table shows what
either must give (a calculation with `model/trim_table.py`'s functions, outside the repository and
not kept). One trim a band holds every band at every
corner if ss_hot's gain rises 1.35 times against the other corners (at least 2.8% inside both
limits), or if the pump current rises about 2000 ppm/K against the line's tail (1.196 times at 125 C
and 0.866 times at -40 C, at least 1.8% inside).

## Third attempt: stronger flop outputs

The pfd deck showed that each flop's q reaches its full swing within about 40 ps of the clock edge,
while the output followers that drive the pump (125 uA into about 30 fF a side) slew for about
70 ps, so they make the pulses runts. The third attempt doubled the followers' current (Mop and Mon
in pfd_ff at 250 uA, 1.25 mW more at tt by design). The pulses then reach 0.17 to 0.22 V in the deck, which
is still short of the swing. The loop bench at the codes (schematic, run in a clone) gave:

| Corner, band, trim | Gain per cycle | bw_transistor_mhz | spe_ps | power_mw |
|---|---|---|---|---|
| tt, band 2, trim 7 | 0.1194 (0.1279 before) | 52.78 (58.16 before) | 1.609 | 74.78 |
| ss_hot, band 1, trim 8 | 0.0835 (0.0810 before) | 38.36 (36.79 before) | 3.537 | 65.93 |

ss_hot's gain against tt's rose 1.10 times, where 1.35 is needed. The loop bench drew 74.78 mW at
tt, 1.33 mW more than at the codes, and 76.11 mW with the logic's 1.33 mW from the flow, so the
change was not kept. In this run the bench first printed 128.96
MHz at ss_hot, because the root search for the matching gain landed where the step response rings
and its fitted time constant jumps. `model/bandwidth.py` now takes the lowest gain that matches, and
the figure above is from that. For the loop bench's records at the codes, which lie where the
step response does not ring, the new search gives the same gains (within the rounding of the
printed time constants).
