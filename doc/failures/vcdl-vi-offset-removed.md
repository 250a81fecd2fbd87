# dl_vi: removing the offset leg, and what its review found

## Seen

dl_vi set each line tail as a copy of vctrl over an rhigh (R1, 3.0 kohm at tt) plus a fixed
offset of about 0.1 mA from a second rhigh (R5) on 0.3 V. The offset narrowed the tail's span over
the acquisition window to 1.38:1 at tt, so a band tuned only about 1.18:1 (design review LL-05).
The first change removed the leg and shortened R1 to 1.57 um, which gave tails of 0.459, 0.566 and
0.676 mA at 1.05, 1.3 and 1.55 V at tt (vcdl bench, schematic), a span of 1.47:1.

Its review (design review, section "Review of the line's revised current law", LC-1 to LC-9) found
three faults in that first change, and the runs after it two more:

- The vcdl block bench lost its operating point at ss_hot, band 0 and 1.55 V, with the npn
  thermal nodes turning NaN ("Transient op failed, timestep too small").
- With the larger current through R1 at the top of the window, g fell and M14 left saturation
  at ss_hot, 125 C and 1.7 V (-13 mV past the edge). At the crossing ss_hot_bcs, x fell 104 mV
  below vctrl at 1.7 V, so the tail stopped following vctrl from about 1.45 V.
- The tail's temperature slope rose from about 2100 to 2400 ppm/K, because the offset's
  reference (rppd R4 and the vgs of M21 and M6) had damped it.
- With the slope and the hotter tail, the line bench at ff_cold stopped: at 125 C a band's delay
  no longer fell as vctrl rose to the lock window's top, where the tail reached about 1.16 mA at
  the vnt diode against 1.11 mA on the old law.
- The trims fell with the higher gain, and the loop at ff_cold (band 4, trim 4) read a static
  phase error of -5.30 ps against the 5 ps row.

## Cause

The operating point exists. Started afresh (after a reset) from a node set at its own vctrl,
with a 1 Gohm shunt on every node, the same deck solves at 1.05, 1.3 and 1.55 V (tail 0.679 mA and
vpb 0.253 V at 1.55 V). Started from the previous solution, with or without the shunt, or afresh
without the shunt, Newton's first steps drive an npn's thermal node to NaN at one level or
another, and no stepping method recovers. The parent cell failed the same way for some vctrl at
ss_hot.

M5 and M7 share g, so the density of M5 sets g. At 40 um, 0.74 mA needs g near 1.08 V at
ss_hot and 125 C, which leaves M14's drain too close to etail.

## Fix

- The vcdl block bench starts every point afresh from a node set at its own vctrl, and carries
  `.option rshunt=1e9`, which draws at most 2.6 nA from a node. A band that stops passing edges
  is reported (`lost_b7_v105` at ss_hot) instead of stopping the bench.
- M5 and M7 are 60 um (12 fingers of 5 um). In dc sweeps of dl_vi at 125 C (a deck outside the repository, schematic), x now follows vctrl
  within 9 mV up to 1.7 V at ss_hot, ss_hot_bcs, ff_hot_low and ff, where the parent fell 4.5 to
  83 mV short, and M14's margin past saturation at ss_hot and 1.7 V is 0.163 V.
- 15% of the V-to-I conductance is an rppd (R6, 1 um by 64 um, 16.5 kohm), and R1 is 1.86 um
  (2.91 kohm), so the tail keeps the old law's temperature slope, and at ff, 125 C and 1.7 V the
  vnt diode carries 1.107 mA against 1.109 mA on the old law. The line bench then meets every
  row at ff_cold (lock across temperature +79.1 mV, schematic, cells of commit 10896bf).
- The static phase error falls as the pump current rises (ff_cold band 4: -5.30 ps at trim 4,
  -3.40 ps at trim 6), so the trim table takes the highest trim that keeps the bandwidth 10%
  inside its limits. Band 4 runs at trim 5, and ff_cold reads -4.19 ps.
