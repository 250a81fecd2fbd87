# Loop bench: a run that stopped on a time step too small

## Seen

At tt in band 4 at 1.877 GHz (the acquisition window's high end in `make spe_modes`), the loop's
run stopped 9.65 ns in on a time step too small, with and without the fallback mode. ngspice
named the npn of div32's converter and reported that the temperature limiting function had
received NaN.

## Cause

The self-heating node of that npn turns NaN on one step of the 10 ps limit, and the step control
does not recover. The same node stopped an earlier trial of a sine input clock. A first retry
also failed, because the bench composes a deck in place and ran the composed deck a second time,
with the cells included twice.

## Fix

A run that stops on a time step too small is made once more from the same state with an 8 ps
step limit, with its deck written again first. Both high-end points then locked (-1.32 ps with the
amplifier on, -0.02 ps in fallback). The cause in the converter's thermal node is not mended.
