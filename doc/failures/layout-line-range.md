# Drawn line: band 0 too slow at ss_hot

## Seen

The extracted line misses the range row at ss_hot. Band 0 at the acquisition window's top takes
469.9 ps over eight stages, so the line locks no higher than 2.128 GHz, and `range_margin_ps` is
-15.4 ps. On the schematic the same band reaches 418.7 ps (2.388 GHz) there. The other corners
keep 74.9 ps (tt), 8.9 ps (ss_cold) and 57.6 ps (ff_cold) of margin (range bench on the
extraction of the layout scripts of commit 298b95e).

## Cause

The schematic estimates 3 fF of wiring on a stage's output and 2 fF on the next stage's input.
The first drawn stage put about 36 fF on each node between stages, most of it from vss shield
lines beside every bus and from base and collector wires that spanned both buses. Without the
shields, with Metal4 tracks that swap at the centre line and a tighter npn row, the node carries
23.1 to 23.3 fF. That is still about 18 fF more than the schematic holds, and at ss_hot, where the
fixed capacitor and the tails leave band 0 the least margin, it costs 12% of speed.

## Fix

The wiring was cut by layout alone, to 26.8 to 27.0 fF on each of ph0 to ph8 in the assembled line
(34.9 to 35.0 fF before). The stage's outputs now rise on Metal5 straight over the tap to the top
edge, where a Metal3 branch used to run out to each side, each MIM's top plate is contacted along
one edge only under a short TopMetal1 strap, the load drains drop on Metal4, and the tap's inputs
enter just below its lowest track. Band 0 at ss_hot now takes 454.1 ps and the margin is 0.5 ps
(range bench on the layout scripts of commit 76e4732). That margin was thin, and once the
extraction ran in the loop, tt drew over 75 mW with the logic. The stage's fixed capacitor is now
2.0 um square, which leaves ss_hot 25.3 ps of margin (see the note on the drawn line's power).
