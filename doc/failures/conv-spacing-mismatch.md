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

## A DC-coupled converter in the study deck

A second study deck drove eight converters with 2 GHz sines of 0.2 V differential amplitude
around vdd25 - 0.12 V through 300 ohm, each out and outb loaded by a kit flop's clock pin and
4 fF, and the guard by a flop's data pin. It found a DC-coupled chain that switches from rail to
rail at all four corners within today's power. The study deck and the cell are not part of the
project, and the cell has not run in the project's benches.

| Stage | Devices | Reason |
|---|---|---|
| Limiter on the line | three npn13G2 a side, rppd tail of about 120 uA, 0.5 x 9 um rppd loads | Each npn instance carries its own area mismatch (about 2.6 mV), so three a side average it, and the gain divides every later offset. |
| Followers | two npn13G2 a side | |
| Level shift | rppd divider, 13.5 kohm over 19 kohm, bypassed by a 6.5 um cap_cmim | Its offset is a resistor-ratio error on 0.85 V, where sinks biased from a replica gave sink mismatch times the 0.66 V drop. |
| Gain stage | sg13_lv_nmos pair 4 um / 0.13 um, tail of about 125 uA from a 4 / 2 um diode, 1 x 30 um rppd loads on vdd12 | |
| Decision | two inverters (1.5 / 3.6 um) tied by a weak cross-coupled pair (0.3 / 0.6 um) | The cross pair holds the two outputs complementary, so a common-mode offset against the trip point moves both edges alike. |
| Outputs | today's drivers and guard buffer, with a dummy on the other side | |

| Corner | Rising delay (ps) | Worst out levels (V) | vdd25 / vdd12 (mA) |
|---|---|---|---|
| tt | 228.4 | -0.026 and 1.237 | 0.225 / 0.304 |
| ss_hot | 292.8 | -0.030 and 1.173 | 0.198 / 0.287 |
| ss_cold | 281.9 | -0.046 and 1.207 | 0.183 / 0.269 |
| ff_cold | 182.3 | -0.018 and 1.292 | 0.260 / 0.339 |

Today's converter in the same deck swings only 0.118 to 1.064 V at ss_hot and 0.308 to 0.904 V at
ss_cold, at 0.231 / 0.305 mA. With the kit's mismatch the spread of the rising delay over the
eight converters is 2.68 ps rms over seeds 1 to 8 at tt (2.87 ps for today's converter) and 1.44
to 1.91 ps at ff_cold (2.19 to 2.29 ps). outb leads or lags out by up to 29 ps at ss_hot. One
seed's spread scatters by about 25%, so candidates were compared over eight seeds.

What failed in that study (spread at tt, seeds 1 to 4):

| Change | Spread (ps) |
|---|---|
| current-mirror amplifiers as the decision | 6.4 to 9.6, with 330 ps of delay |
| followers on the line with no limiter | MOS offsets dominate at 1.6 mV/ps |
| divider driven straight from the limiter | 12.9, with 400 ps of delay |
| the limiter ahead of today's replica-biased level shift | 4.3 to 6.7 |
| no cross pair | 2.8 to 7.4 |
| a second resistor-loaded pair before the drivers | 6.5 at seed 1, 70 ps of skew |
| four npn a side in the limiter | 3.3 to 4.4 rms |

The divider's bypass capacitor is kept at 6.5 um, because a 9 um one settles in about 1 ns and a
short run then reads a spread that is only the divider still settling.

## Next step

The DC-coupled converter above is to be drawn into `cells/cml2cmos.sch` and run in the phases,
spacing, line, model and loop benches. Its limiter loads each phase differently from today's
four followers a side, so the line's delay and the codes it locks at must be checked again. A
converter that meets the row must still take its edge from the differential zero crossing, so
that the line's duty-cycle error does not reach the outputs. The power left for it is small,
because the loop draws 72.6 mW at tt against 75 mW.
