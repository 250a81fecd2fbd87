# vcdl: the new current law at the crossings

`make crossings` ran the vcdl and vcdl_step benches again on the law built (offset leg removed, 85%
rhigh and 15% rppd in dl_vi, M5 and M7 60 um wide; schematic, cells of commit 10896bf,
`python3 benches/crossings.py --jobs 3 --benches vcdl,vcdl_step`), with the other blocks taken from
a run of the same session on unchanged cells. Every operating point of the vcdl bench converges
(see the note on the operating point lost at 125 C with the fast passives). Three crossings show
faults, and at each of them the tail sits at one end of rhigh's spread.

| Crossing | Tail at 1.05, 1.30 and 1.55 V (mA) | vcdl | vcdl_step |
|---|---|---|---|
| ff_cold_wcs | 0.356, 0.435, 0.516 | band 7 at 1.05 V reads 1551 ps against 870 ps in band 6, a chain that drops edges | 80 edges lost, settling 1.37 ns |
| ss_hot_bcs | 0.687, 0.850, 1.029 | the delay stops falling above 1.30 V in every band, and rises in band 0 | stops: the step at 1.5 V moves the delay by 0.417 ps |
| ss_cold_split | 0.345, 0.423, 0.502 | band 7 at 1.05 V passes no edge; band 6 reads 1132 ps | 80 edges lost, settling 1.62 ns |

## Too much current at ss_hot_bcs

With slow MOS devices, fast passives and 125 C, the replica cannot hold the stage swing. On the
first form of the law the replica's output vpb fell to 0.205, 0.053 and 0.027 V at vctrl 1.05, 1.30
and 1.55 V, with its half stage at 1.996, 1.925 and 1.801 V against its 2.069 V reference. The loads
are then in triode, the swing grows with the tail, and the delay no longer follows vctrl:

| Band | 1.05 V (ps) | 1.30 V (ps) | 1.55 V (ps) |
|---|---|---|---|
| 0 | 373.7 | 349.3 | 349.8 |
| 3 | 497.2 | 467.6 | 464.8 |
| 7 | 691.4 | 652.6 | 648.0 |

The rppd share took the tail at 1.55 V from 1.074 to 1.029 mA there, and band 3's gain from -46 to
-65 ps/V, which is not enough. The old law put 0.997 mA through the vnt diode at the same point
(dc sweep of dl_vi in a deck outside the repository, schematic), so the loads ran out there as well; the design review's LA-7 asked for loads
sized for about 1.2 mA at this crossing, or a process-stable clamp on the tail. Neither is built,
and the `crossings` row in `signoff/pending` keeps the case. The vcdl_step bench agrees: a 20 mV
step at 1.5 V moves the delay by 0.417 ps, under the 0.5 ps that `benches/vcdl_step.py` needs to
measure a settling, so the run stops.

## Too little current when cold with slow passives

At ss_cold_split and ff_cold_wcs the slow bands drop edges at the bottom of the window, as band 7
does at the sign-off corners ss_hot and ss_cold (row line_edges). On the first form, band 6 at
ss_cold_split and 1.05 V gave a tap8 peak of 44 mV against 138 mV at tap0, and band 7's tap8 never
crossed zero. These bands serve no frequency at the slow corners (the line bench skips bands 5 to 7
at ss_hot and ss_cold), and the guard reads a line that passes no edges as too slow (design review
SL-04), so the search moves to faster bands.

## Left

The cells are not changed for these cases, so the verdicts stand in the crossings table and in
the `crossings` row. At the hot crossings with fast MOS devices (ff_hot_low, ff_hot_split) and at
ff_cold_split the line works, and vcdl_step settles in 1.0 to 2.8 ns.
