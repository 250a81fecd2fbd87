# div32: two CML dividers starved of current

## Seen

The first div32 used four `cml_latch` as two dividers by 2, all tails on one master sized for
0.36 mA a latch so that the block stayed inside its 2.0 mA budget. At 2 GHz and the typical corner
the first divider swung 59 mV peak to peak and the second divider did not toggle (7 mV).

## Cause

`cml_latch` has loads of about 200 ohm and needs about 1.45 mA for its 300 mV swing. At a quarter of
that current the loop gain of the hold pair is barely above one, so the first divider limps and its
output cannot steer the second.

## Fix

div32 keeps one CML divider at 0.72 mA a latch (160 mV swing), converts its 1 GHz output with one
`cml2cmos`, and divides by 16 with four kit flops. The 2.5 V current is 1.86 mA. Four latches
at full current would have cost 5.8 mA.
