# Loop bench: codes that the logic never sets

## Seen

The loop bench locked at every corner, but at ss_hot it held band 0 and ended at vctrl 0.975 V,
and at ss_cold band 2 at 1.654 V. Both lie outside the acquisition window (about 1.05 to 1.55 V),
where the logic's lock flag is never set. At tt it ran trim 7 where the trim table gives 8. At the
same time the phase outputs at ss_hot and ss_cold did not reach logic levels, while the bench gave
a ripple jitter on them.

## Cause

The bench's preset codes were chosen by hand to give a loop that locks, not taken from the logic,
and its lock test used the lock window (0.9 to 1.7 V). The jitter was read on port 0 alone, at
vddl/2, with no check of the swing.

## Fix

The bench runs the codes in `benches/loop_codes.txt`, which the model bench compares with the band
and trim that the RTL reaches under cocotb at each corner (row `loop_codes`), and fails when the
window comparators end with vctrl outside the acquisition window. At those codes the loop locks
inside the window at every corner (loop bench, schematic, runs of commit 1b0c7fa). The bench now
reads the swing of all 16 output lines and gives no jitter while any of them misses 10% or 90% of
vddl (row `phase_swing`), which ss_hot and ss_cold do until the converters are rebuilt.
