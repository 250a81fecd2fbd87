# murline architecture note

This note holds the architecture decisions that changed after the plan was reviewed. It covers the
delay line's current law and the power budget by block and rail. The plan itself, with its block
table, ports and loop equations, is the project's architecture plan. Every figure here names its
run and says whether it comes from the schematic or from a model fitted to schematic runs.

## The line's current today

dl_vi forces vctrl across an rhigh resistor (about 3.0 kohm at tt) and adds a fixed current from an
offset leg (M6 and R5), so every tail carries

    I_tail = vctrl / R_high + I_offset

with a floor input (M16 at vfloor) that keeps about 0.35 mA a tail when vctrl falls to 0 V. At tt
the tails carry 0.486, 0.575 and 0.668 mA at vctrl = 1.05, 1.3 and 1.55 V (vcdl bench, tt,
schematic of commit d3c8421). Three faults follow from this law (design review, "Review of the
locked loop", LL-04 and LL-05):

- rhigh spreads by 25% either way over process and falls 2300 ppm/K, so at ss_cold the tails carry
  about 30% less than at tt, the slow bands reach about 1.29 periods and the line stops passing
  edges;
- at ff and 125 C the tails pass what the PMOS loads can hold, so a band acquired at -40 C misses
  the lock window at 125 C by 218 mV (line bench, ff_cold, sign-off run of commit a41a0e2);
- the offset leg leaves a tail span of only 1.38:1 over the acquisition window, so a band tunes
  1.18:1.

## What the stage asks of its current

`make line_law` runs the ten stages, the taps and the replica with every tail at a fixed current
from an ideal source, at tt, ss and ff (each at its sign-off corner's supply and passives) and at
-40, 27 and 125 C, for bands 0, 3 and 7. Its table is `doc/line_law.csv` (schematic, commit
51c278c, 324 runs, 27.7 CPU-minutes). It shows the following.

| Property at a fixed tail current | tt | ss | ff |
|---|---|---|---|
| Delay slope with temperature, loads in range (ppm/K) | +770 to +1380 | +670 to +1150 (0.5 mA only) | +830 to +1570 (up to 0.9 mA) |
| Delay exponent d ln(delay) / d ln(I) | -0.47 to -0.65 | -0.50 to -0.59 (-40 C only) | -0.48 to -0.69 |
| Delay against tt at 27 C and 0.5 mA | | +8.4% | -8.0 to -8.7% |
| Delay per percent of replica drop (%) | 0.32 to 0.36 | 0.27 to 0.34 | 0.35 to 0.37 |
| Highest measured tail with vpb at or above 0.3 V (mA) | 0.7 at 125 C, 0.9 at -40 C | 0.5 at 125 C, 0.7 at -40 C | 1.1 at 125 C (0.300 V), 1.1 at -40 C |

The sweep has since been run again at the line bench's own periods (a band's period follows its
delay within 454.5 to 625 ps) with tails from 0.3 to 1.3 mA (schematic, commit 87a9d3c, design
review LA-8), and `make line_law` now writes that one. The table above is from the first sweep. At
the bench's periods band 7 reads 7.7 to 12.9% shorter than at 833 ps, and it keeps settled edges up
to 1.18 periods of 625 ps at ss and 125 C and up to 1.22 to 1.32 elsewhere.

Two facts set the law. The delay follows the current only as about I^-0.55, because the npn
transit and the tap followers do not scale with it, so a delay slope of +1000 ppm/K needs a current
slope of about +1800 ppm/K. And above the currents in the last row the PMOS loads leave their
triode range, the replica's half stage stops holding its drop (0.47 V against 0.31 V at ss, 125 C
and 0.9 mA), and more current no longer shortens the delay (ss, 125 C, band 0: 381.5 ps at
0.9 mA and 389.7 ps at 1.1 mA).

## The new current law

The tail current follows vctrl through a conductance made of rppd and rhigh in parallel, with a
PTAT share from the bandgap that vanishes at 27 C:

    I_tail = G_vi * (vctrl + k_T * (T - 27 C)),    G_vi = G_ppd + G_high

| Quantity | Value | Reason |
|---|---|---|
| Share of G_vi in rhigh at 27 C | 70% | conductance slope about +1640 ppm/K with rhigh's second-order term; current -16.7% to +26.7% over process, against -20% to +33% |
| Share of G_vi in rppd at 27 C | 30% | process-stable, +170 ppm/K on its resistance |
| k_T | 1.0 mV/K | the PTAT share, from the bandgap's delta-VBE less a VBG-derived share at 27 C |
| Tail at tt, 27 C and vctrl = 1.3 V | 0.575 mA, as today | the line's power and every band's delay at tt stay where they are |
| Offset leg (M6, R5, the od reference) | removed | a fixed share only narrows the tuning (LL-05) |
| Floor (M16 at vfloor) | kept, about 0.3 mA | the line passes edges with vctrl at 0 V (row line_edges) |

Because the pump reference is a copy of the tail current, the loop's gain per cycle,
a = I_cp |K| / C_loop with K = -T g_vi / I_tail and I_cp = (trim + 1) / 8 times a copy of I_tail,
depends on G_vi and not on vctrl. The trim table is regenerated from the new gains.

A fit of the fixed-current table (log-linear in the current over the points with the loads in
range, each temperature and band apart, and at ss above 27 C with the tt exponent) predicts the following for this law. It is a model on the
schematic table, not a simulation of the new circuit.

| Predicted figure | This law | rhigh alone, no offset | rppd alone |
|---|---|---|---|
| temp_margin_mv, worst of 9 bands and processes | -45 (ss, band 7, acquired at -40 C at 1.05 V) | -61 | -903 |
| Tail span over the acquisition window, every corner and temperature (mA) | 0.33 to 1.09 | 0.32 to 1.15 | 0.41 to 0.77 |
| Tuning of a band over the acquisition window | 1.20 to 1.31 : 1 | 1.20 to 1.31 : 1 | 1.20 to 1.31 : 1 |

The law therefore asks two things of the stage, as first written. First, the loads must hold their range up to
about 1.1 mA at ss and 125 C. The fixed-current table gives a load conductance of about
2.0 mS per volt of gate drive above 1.04 V there, so the loads grow about 1.8 times, from 24 um to
about 44 um each,
and the replica's half stage with them. The fixed band capacitor is then reduced by the added drain
capacitance, so every band keeps its delay at tt. Second, the law alone leaves lock across
temperature about 45 mV short at ss band 7. The stage's own temperature slope must come down
(band 0 rises +1160 ppm/K at 0.5 mA at tt, so most of it lies in the parts that do not scale with
the current), or the row stays listed with its figure.

## Review of the law

The law above was reviewed before design, and it fails. The findings are LA-1 to LA-9 and LB-1 to
LB-9 in the project's design review, section "Review of the line's current law". The next design
must answer them, so the law stands here as reviewed and is not built. In short:

- One temperature term cannot serve every band. Band 7 asks about 1200 to 1500 ppm/K of current
  and band 0 about 1800, and with k_T of 1 mV/K tt band 7 misses the lock window by about 38 mV
  in single-point runs of the fixed-current deck (LA-1). The term must depend on the band, and
  the prediction must use the line bench's own periods and delay curves (LA-8).
- The law gives the slow corners the currents of today's law, so the slow bands still stop
  passing settled edges at ss_hot and ss_cold (LA-2), and no floor passes band 7's edges there
  (LA-3, LB-7). The slow bands need a stage that passes settled edges past about 1.28 periods.
- Wider loads alone make the replica lose its drop (9% at tt, 19% at ff and -40 C) and its loop's
  phase margin (down to 24 degrees at ss_cold). The replica amplifier needs a loop gain near 100
  and new compensation before the loads grow (LB-1 to LB-3), and the loads are sized on the
  drop's error at the crossing with bcs passives at 125 C, about 1.2 mA (LA-7, LB-2, LB-9).
- dl_vi's input device and the pump's master run out of headroom at the top of the lock window at
  125 C (LB-5, LB-6), and the temperature term needs a named source and port (LA-4).
- The trim table follows only from parameters measured at all four corners (LA-6).

## The law built

The first law asked more of the stage than it can give, so the law built is a smaller step from
the old one. The offset leg goes (M6, its reference M20 and M21, R4, R5 and C2), and the tails
follow vctrl through a conductance that is 85% rhigh and 15% rppd at 27 C:

    I_tail = a * vctrl * (1 / R1 + 1 / R6),    R1 = rhigh 1 um by 1.86 um (2.91 kohm at tt),
                                               R6 = rppd 1 um by 64 um (16.5 kohm at tt)

where a, about 1.07 at tt, is the gain from the x leg through M7 and the vnt mirror into a tail at
their drain voltages. The floor input M16 at vfloor (about 0.75 V) is kept. M5 and M7 are 60 um
wide, so that g leaves M14 in saturation at the lock window's top at 125 C.

The law was reviewed on its first form (R1 alone, 1.57 um, and M5 and M7 at 40 um), and the
review failed it (design review, section "Review of the line's revised current law", LC-1 to
LC-9). The tail's temperature slope had risen from about 2100 to 2400 ppm/K, because the offset's
reference had damped it, and M14 left saturation at ss_hot and 1.7 V. The rppd share and the wider
M5 and M7 answer those two findings. The rppd share brings the tail at ff, 125 C and 1.7 V back to
1.107 mA, where the old law gave 1.109 mA and the first form 1.159 mA (dc sweep of dl_vi in
a deck outside the repository holding the new and the old dl_vi side by side, vctrl swept 0 to 1.8 V, schematic, cells of commit 10896bf), which the loads need: on the first form the line bench at ff_cold found the delay
rising again at the lock window's top at 125 C.

| Figure at tt (vcdl bench, schematic) | Old law | First form | Built |
|---|---|---|---|
| Tail at vctrl 1.05, 1.3 and 1.55 V (mA) | 0.486, 0.575, 0.668 | 0.459, 0.566, 0.676 | 0.462, 0.568, 0.677 |
| Tail span over the acquisition window | 1.38 : 1 | 1.47 : 1 | 1.47 : 1 |
| Band 0 delay at 1.05 and 1.55 V (ps) | 407.1, 335.1 | 420.5, 332.5 | 419.2, 332.1 |
| Tuning of a band over the window, bands 0 to 7 | 1.17 to 1.22 : 1 | | 1.21 to 1.26 : 1 |

The old law is the vcdl bench on main at commit a819ca6, the first form the same bench on the
cell of commit eaf0c21 and the built law on the cells of commit 10896bf, all at tt with the
bench's own periods (2 GHz for bands 0 to 3, 1.6 GHz above). The
line's power falls by the offset leg's 0.1 mA and its reference's 25 uA, and the slope, and with
it the loop's gain per cycle, rises by about 20%, so the trims fall.

The law answers the earlier findings as follows.

- Temperature (LA-1, LA-4). The tail keeps about the temperature slope of the old law, which
  gave lock across temperature of at least +99.7 mV over the delays that each band serves (design
  review SL-03). No PTAT term and no new port are needed.
- Process (LA-2, LA-3, LB-7). rhigh still sets most of the spread, so the slow bands at ss_hot
  and ss_cold still stop passing edges at low vctrl. Bands 0 to 4 cover 1.6 to 2.2 GHz there,
  and line_edges stays listed with its figures.
- Loads and replica (LB-1 to LB-4, LA-7, LB-9). The highest tail stays where the old law had it,
  so the loads, the replica and its compensation are unchanged.
- Headroom (LB-5). x follows vctrl within 9 mV up to 1.7 V at ss_hot, ss_hot_bcs, ff_hot_low and
  ff, all at 125 C (dc sweeps of dl_vi in a deck outside the repository holding the new and the old dl_vi side by side, vctrl swept 0 to 1.8 V, schematic, cells of commit 10896bf), where the old cell fell up to 83 mV short.
- Gain (LA-6). The trim table and the codes table are regenerated from the model bench's
  parameters at all four corners and from the gain per cycle that the transistor loop delivers at
  each corner (the model guide's loop gain table), so the gain is measured, not predicted.
- Pump reference (LB-6). The reference follows the tail, so its span grows with the tail's, and
  pump_reference_span stays listed.

## Power budget at 2 GHz, tt

The block figures are from each block's own bench at tt (schematic, commit d3c8421, and the vcdl
row on the cells of commit 38c88f5, with the law built and the taps of the tap mend). They do not sit at the loop's operating
point (band, trim and vctrl differ), so their sum is not the loop's figure. The loop bench draws
73.12 mW at tt with the drawn line's extraction (the run that the README's loop table names),
against the specification's 75 mW.

| Block | vdd25 (mA) | vdd12 (mA) | Power (mW) | Plan (mW) | Bench figure |
|---|---|---|---|---|---|
| in_buf | 2.00 | | 5.0 | 5.0 | `current_ma`, at 4.4 GHz |
| div2 | 2.91 | | 7.3 | 7.5 | `current_ma` |
| vcdl, with nine taps, dl_vi and the replica | 10.81 | | 27.0 | 22.3 | `i_vdd25_v130_ma`, band 0 at 1.3 V |
| pfd | 4.00 | | 10.0 | 10.0 | `idd_ma` |
| cp, idle at trim 7 | 4.14 | | 10.3 | 3.3 | `i_vdd25_ma` |
| converters and samplers | 2.07 | 3.12 | 8.9 | 10.0 | `i_vdd25_ma`, `i_vdd12_ma` |
| div32 | 1.86 | 0.30 | 5.0 | 5.4 | `i_vdd25_ma`, `i_vdd12_ma` |
| bias, its own current | 0.81 | | 2.0 | 2.5 | `idd_ma` |
| level shifters | | | not measured | 0.3 | the bench gives static current only |
| logic, from the flow | | 1.11 | 1.33 | 0.4 | `power_mw` of the flow bench, typical Liberty corner at 62.5 MHz, default input activity |
| Sum of the measured rows | 28.60 | 4.53 | 76.9 | 66.7 with the logic | |

Three blocks are over their plan: the line by 4.7 mW (its taps, the replica and dl_vi's own 1.4 mA),
the pump by 7 mW (row pump_power, listed after three attempts) and the logic by 0.9 mW (its 155
flops and clock tree, with OpenSTA's default input activity). The loop bench's 73.12 mW at tt
on the drawn line (the README's loop table) leaves 0.55 mW under the specification's 75 mW once
the logic's 1.33 mW from the flow is counted; on the line's schematic it read 72.64 mW. The drawn
line's wiring first slowed every band, and the loop locked 0.14 V higher and drew 74.65 mW, until
the stage's fixed capacitor was cut to 2.0 um square (the note on the drawn line's power). The tap
mend gave back 0.81 mW (73.45 mW before it, schematic), because the detector's two taps draw
300 uA a side and the seven middle taps 75 uA, where all nine drew 150 uA.
The converters' pre-amplifiers (design review, PW-2) and a faster replica still need current. No donor is settled yet. The review names dl_vi's x leg, which carries a full
tail copy, as one that could run at a quarter of it (about 0.43 mA), and the pump gives up current
only once a design that does so passes at all four corners (LB-8).
