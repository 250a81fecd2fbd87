# cml2cmos: converter mismatch and ss_cold at the line's own edges

## Seen

In the spacing bench the converters, not the line, set the spacing error. At tt over 10 samples the
worst pair at the converter outputs lies at 7.1 to 22.4 ps, while the same pairs taken at the line's
differential zero crossings lie at 1.6 to 6.2 ps (spacing bench, schematic, search on rising edges).
At ss_cold the converter outputs in the spacing deck do not reach the rails (0.28 to 0.73 V on
1.14 V in one sample), so the samples stop.

The line's phases at 2 GHz are much slower than the phases bench assumes. At tt in band 2 each phase
swings 0.2 V single-ended with about 2.5 mV/ps of differential slope at its zero crossing, where the
phases bench drives 300 mV with 25 ps edges. The converter was tuned on the latter.

## Converter study

Eight converters were driven alike (0.2 V a side through 300 ohm at the line's levels, each out and
outb loaded by a kit flop and 4 fF), and the spread of their delays was taken over seeds 1 and 2.
The deck switched the kit's mismatch (`mm_ok`) on for one group of devices at a time. The study deck
is not part of the project. The figures below are the sigma of one converter's delay at tt,
schematic, with trapezoid inputs of 160 ps ramps. With sine inputs and every device mismatched the
sigma was 3.35 ps on out and 4.30 ps on outb.

| Devices with mismatch | out (ps) | outb (ps) |
|---|---|---|
| all | 3.24 | 4.25 |
| followers Qp, Qn | 0.15 | 0.10 |
| level shift Rs, Cs, Ms | 0.33 | 0.47 |
| differential pair Mp, Mn | 0.22 | 0.30 |
| bias Rb, Mb, Mt | 1.06 | 0.97 |
| self-biased inverters Mi | 3.80 | 1.66 |
| output inverters Mo | 1.14 | 2.60 |
| none (numerical floor) | 0.18 | 0.10 |

The stages up to the coupling capacitors are linear at this drive, so their offsets leave only a DC
shift that Ccp and Ccn remove. The self-biased inverters set the spread. Their inputs carry only
about 1.8 mV/ps at tt, and once an inverter clips, its feedback resistor holds the mean of its input
at the mean of its output, so a trip point away from mid-rail moves the edge. The same coupling makes
each output follow the centre of its input pulse rather than the rising zero crossing. Mismatch
moves the rising and falling delays of the line apart. In two tt samples the rising delay from tap0
to tap8 lay 5 ps under and 14 ps over the mean of the rising and falling delays, and that error
reaches the outputs through the converters.

At ss_cold the self-biased inverters have a gain near one at 2 GHz (g_n 0.43 to 0.75 V, e_n 0.45
to 0.74 V), because at 1.14 V and -40 C both devices barely conduct at the trip point.

## What was tried

None of these reached the spacing bench, because none switched from rail to rail at ss_cold. The
figures are from the study deck with sine inputs, seeds 1 and 2, schematic.

| Change | tt, out / outb sigma (ps) | ss_cold | Current at tt, 1.2 V / 2.5 V (uA) |
|---|---|---|---|
| none | 3.35 / 4.30 | outputs stop short of the rails | 287 / 229 |
| second AC-coupled self-biased inverter a side | 2.23 / 3.12 | outputs stop short of the rails | 374 / 230 |
| as above, inverters three times wider | not run | low level 0.31 V | |
| as above, differential pair 12u wide | not run | pair output 0.37 V, as before | |
| one stage, tail current doubled and loads halved | not run | pair output 0.39 V | |
| npn pair with rppd loads in place of the level shift and the nmos pair | 3.73 / 3.44 | 0.28 to 0.73 V | 155 / 304 |
| npn pair, two inverter stages at 2.4u/6u with L 0.26u | 1.92 / 2.85 | low level 0.21 V | 348 / 305 |
| npn pair into an AC-coupled nmos pair with DC-coupled inverters | outputs stuck | outputs stuck | |
| as above, pair loads pulled down to centre the swing | low level 0.39 V | no output | 378 / 307 |

## Next step

A converter that meets the row must take its edge from the differential zero crossing, so that the
line's duty-cycle error does not reach the outputs, and must switch at ss_cold with a 0.2 V,
2.5 mV/ps input. That points to a DC-coupled differential chain with gain ahead of a single decision
stage, and its level must track the inverter threshold over the corners. The earlier DC-coupled
converters failed on that level (see the note on the differential stage coupled straight into
inverters). The power left for it is small, because the loop draws 72.7 mW at tt against 75 mW.
