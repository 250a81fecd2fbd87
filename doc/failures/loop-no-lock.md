# Loop deck: the first transistor loop did not lock

## Seen

In the first `signoff run` on the schematic no corner locked. At tt the detector was enabled with
the feedback about 250 ps from the reference, vctrl rose towards 1.7 V for 3 ns and then fell to
0.12 V. At ss_hot vctrl ran to the top rail, at ff_cold to 1.93 V, and at ss_cold the feedback taps
stopped switching once the preset was released.

## Cause

Three faults added up.

- The control path of the line was far slower than the loop (see the vcdl control path note). The
  detector drove vctrl for tens of nanoseconds before the delay answered, so vctrl always ran to a
  rail.
- The warm-up, which powers the deck up and hands its state to the real run, enabled the detector
  while the clock was stopped. The pump then fought the preset switch for the whole warm-up.
- The warm-up ended before vpre had settled. vpre slews at about 6 mV/ns at power-up and reached
  1.80 V only after about 425 ns at tt, so the real run started near 1.6 V.

The line inside the macro is not slower than in its bench. With the detector held off and the
preset on, the macro at tt gave an eight-stage delay of 482 ps at vctrl 1.62 V, within 5% of the
vcdl bench.

## Fix

- The control path was rebuilt (dl_vi, dl_replica and the stage tails).
- The warm-up holds the detector off throughout, releases the preset 2 ns before its end, and
  fails when vbg, vpre or vctrl still move by more than 2 mV in the 20 ns before the clock starts.
- The real run starts with vctrl and the pump's dump node at a voltage, set per corner in
  `benches/loop.py`, that put the line about 30 ps short of one period with the first compensation
  of dl_vi, and enables the detector at 1.5 ns. With the present dl_vi the control path takes
  about 3 ns to follow that start, so the error at release reads 32 to 79 ps. Starting from the
  preset voltage instead cost about 15 ns more at tt, because the pump amplifier slews at about
  30 mV/ns (a pump deck made outside the repository) and the steering nodes share charge until
  the dump node has caught up with vctrl.
- The bench prints the eight-stage delay at release (`release_delay_ps`), fails on a swallowed or
  doubled feedback edge in the judged window, and uses ngspice's KLU solver.

## Stand-ins first, then transistors

The loop was closed at tt with `benches/loop.py --standin` on the behavioural stand-ins, and the
transistor blocks were then swapped in. These runs used the cells as they were before the dl_vi
compensation cap was raised to 600 fF (schematic, band 3, trim 7, started from vctrl = 1.41 V).

| Blocks on transistors | locked | spe_ps | error at release (ps) | CPU (s) |
|---|---|---|---|---|
| none (every block a stand-in) | 1 | 1.57 | -41.1 | 241 |
| vcdl | 1 | 0.98 | -47.9 | 448 |
| vcdl, pfd, cp | 1 | 3.10 | -49.4 | 707 |
| every block | 1 | 1.35 | -23.7 | 1237 |

The last row is the loop bench itself. Its CPU time includes a warm-up that ngspice stopped once
and that was run again with shorter steps.
