# vcdl: the rhigh law at the crossings

The crossings were run again with dl_vi on the rhigh law (offset leg removed, R1 an rhigh of 1 um
by 1.57 um, M5 and M7 60 um wide), on the schematic, with `python3 benches/crossings.py --jobs 2`.
Every operating point of the vcdl bench now converges (see the note on the operating point lost at
125 C with the fast passives). Three crossings fail or show lost edges, and at each of them the
tail current, which now follows rhigh alone, sits at one end of its spread.

| Crossing | Tail at 1.05, 1.30 and 1.55 V (mA) | vcdl | vcdl_step |
|---|---|---|---|
| ff_cold_wcs | 0.340, 0.417, 0.493 | band 7 at 1.05 V gives 2192 ps against 905 ps in band 6 | 88 edges lost, settling 1.37 ns up and 1.62 ns down, 19.6% overshoot |
| ss_hot_bcs | 0.717, 0.888, 1.074 | delay turns up above 1.30 V in every band | stops: the step at 1.3 V moves the delay by -0.358 ps |
| ss_cold_split | 0.330, 0.405, 0.480 | stops: band 7 at 1.05 V loses the edge chain | 88 edges lost, settling 1.62 ns up and 1.63 ns down, 30.5% overshoot |

The tail at 1.30 V now spans 0.405 mA (ss_cold_split) to 0.921 mA (ff_hot_split). The previous
crossings table, run at commit 6ee770d before the later changes to dl_vi and dl_replica, gave 0.527
to 0.636 mA over the four crossings where the bench converged.

## Too much current at ss_hot_bcs

With slow MOS devices, fast passives and 125 C, the replica cannot hold the stage swing. Its output
vpb falls to 0.205, 0.053 and 0.027 V at vctrl 1.05, 1.30 and 1.55 V, and the replica's half stage
still sits at 1.996, 1.925 and 1.801 V against its 2.069 V reference. The loads are then in triode,
the swing grows with the tail, and the delay no longer follows vctrl:

| Band | 1.05 V (ps) | 1.30 V (ps) | 1.55 V (ps) |
|---|---|---|---|
| 0 | 366.9 | 347.7 | 352.0 |
| 3 | 489.4 | 465.3 | 466.3 |
| 7 | 681.2 | 649.5 | 649.6 |

The vcdl_step bench agrees. A 20 mV step at 1.3 V moves the band 3 delay by -0.358 ps on the rising
edges, under the 0.5 ps that `benches/vcdl_step.py` needs to measure a settling, so the run stops.
At 1.5 V the step moves it by +0.630 ps up and -0.659 ps down, which is the wrong sign.

## Too little current when cold with slow passives

At ss_cold_split and ff_cold_wcs the slow bands drop edges at the bottom of the window. In the vcdl
bench at ss_cold_split, band 6 at 1.05 V gives 1565 ps against 873 ps in band 5, and band 7 loses
the edge chain. The two points were run again with the waveforms written (5.6 ns). In band 6 the
positive peak of tap8 falls to 44 mV against 138 mV at tap0. In band 7 tap8 never crosses zero,
and its highest value is -79 mV. The vcdl_step sweep loses band 7's edges from vctrl 1.5 V down at
both crossings, with the tap8 swing at 147 to 148 mV there against the sweep's 150 mV threshold, and
band 0's edges from 0.75 V down.

The sign-off corner ss_hot behaves the same way on these cells. The vcdl bench there gives 1110 ps
in band 6 at 1.05 V and stops on band 7 at 1.05 V.

## Left

The cells are not changed here, so these verdicts stand in the crossings table. At the hot
crossings with the fast MOS devices (ff_hot_low, ff_hot_split) the line works, and vcdl_step
settles in 2.5 to 3.3 ns without losing edges.
