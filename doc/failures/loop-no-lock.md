# Loop deck: the first transistor loop does not lock

## Seen

In `signoff run` on the schematic, no corner locks. At tt the detector is enabled with the
feedback about 250 ps from the reference, which is half a period, although the vcdl bench puts
band 3 at about 480 ps near 1.6 V, only 20 ps from one period. vctrl rises towards 1.7 V for 3 ns,
then falls to 0.12 V while the measured error shrinks from +250 to +130 ps and stays there. At
ss_hot vctrl runs up to the top rail, at ff_cold to 1.93 V, and at ss_cold the feedback taps never
switch once the preset is released.

## Cause

Not found yet. The start at half a period means that the line inside the macro is much slower
than in its own bench, so the detector starts at the edge of its pairing range. The points to
check next are the load of the real converters on every stage output against the copy load of the
vcdl bench, the pump's sign with the detector's real output levels, and the line's gain below
the lock window, where dl_vi leaves its range. A reading of the loop bench also found that the
warm-up keeps the real run's detector enable time (3 ns), so the detector is enabled through most
of the warm-up while the clock is stopped and the preset holds vctrl. The warm-up should hold
pfd_en low as it holds the preset. That has not been changed or rerun yet.

## Fix

None yet. The lock rows stand open in `signoff/pending`.
