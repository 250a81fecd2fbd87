# Model against the transistor loop

The row compares the settling of the first phase step in the loop bench with the model's, both
counted by `model.compare.settle_cycles`, and allows 20%.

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
