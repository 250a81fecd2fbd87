# crossings: operating point lost at 125 C with the fast passives

## Seen

In the first `make crossings` sweep three runs stopped at the operating point, each with
"Transient op failed, timestep too small":

| Bench | Crossing | Corner |
|---|---|---|
| pfd | ff_hot_low | ff MOS, bcs passives and npn, 125 C, 2.375 V |
| vcdl | ss_hot_bcs | ss MOS, bcs passives and npn, 125 C, 2.375 V |
| vcdl | ff_hot_low | ff MOS, bcs passives and npn, 125 C, 2.375 V |

Every log opens with "The temperature limiting function received NaN". The npn13G2 self-heating
nodes turned NaN while ngspice solved the operating point, and gmin stepping, source stepping and
the transient operating point all failed after that. No figure was measured, so these runs tell
nothing about the blocks themselves. The vcdl run at ff_hot_split prints the same message once
but recovers.

## Cause

Both decks start the operating point from `.nodeset` guesses on the bias lines. In the pfd bench
the guess was 0.85 V on each ibias mirror gate, where the gate settles near 0.81 V even at
ff_cold_wcs and lower when hot. Starting from this guess, the first Newton steps at 125 C drive
the npn drivers hard enough for their thermal nodes to diverge. The same bench without any
nodeset fails in the same way, and so does the 0.85 V guess with 200 gmin and source steps.

## Fix

The pfd bench now guesses 0.7 V. With it the bench converges at all four sign-off corners (tt
gives the same figures as before, 65.5 ps reset and gain 1.07) and at every crossing, and the pfd
works at ff_hot_low with a reset time of 52.5 ps and a gain of 1.19 (see the crossings table).

The vcdl bench was first left as it was, because its cells (dl_vi and dl_replica) were being
changed. A lower guess on its ibias line (0.85 V in place of 1.0 V) was tried at ss_hot_bcs and
failed in the same way.

On the new current law the vcdl bench carries a 1 Gohm shunt on every node, and its operating
point at vctrl 1.55 V still turned NaN at ss_hot_bcs and at the sign-off corner ss_hot. The node
set held `xdut.xvi.x` at 1.3 V, while that node follows vctrl, and each point started from the
previous run's solution. The same operating point converges with the guess at 1.55 V. Each point
now starts afresh (a reset after the parameters vset, the band bits and the period are set) from a
node set with x at its own vctrl. With it every operating point converges at the six crossings and
at the four sign-off corners (vcdl bench on the cells of commit 10896bf), where band 7 at 1.05 V
passes no edge at ss_hot and ss_cold and is reported as such. The results are in the note on the new current law at the
crossings.
