# cml2cmos: differential stage coupled straight into inverters

## Seen

The first converters fed the 1.2 V differential stage straight into the inverters. Three loads were
tried: a pmos current mirror (two stages for the two polarities), diode plus cross-coupled pmos, and
pmos loads whose gates sat on a resistor midpoint between the two drains. At the typical corner they
gave 140 to 220 ps of delay and 26 to 37 ps between the out and outb edges. With the resistor-sensed
load the ss_cold converter did not toggle and ss_hot ran at 26% duty.

## Cause

The stage output sits at vdd12 minus a pmos Vsg while the inverter trips near the middle of the
rail, and the two move apart over process and temperature. The mirror and cross-coupled loads also
rise and fall through different devices, which skews out against outb.

## Fix

Each drain is coupled through a cap_cmim into an inverter held at its own trip point by a feedback
rppd, and the two sides are built alike. In the phases bench the converter now takes about 160 ps
at the typical corner with 50% duty, and about 235 ps at ss_cold.
