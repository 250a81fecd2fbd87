# Logic: a stopped line read as a short one

## Seen

With the line stopped in a slow band (every sampler reading 0, or every one reading 1) and vctrl
still inside the acquisition window, the search moved from band 4 to band 6, away from the bands
that pass edges.

## Cause

The guard counts runs of ones around the ring of eight samples. A static pattern has no 0-to-1
step, so it counted no run, was neither a good pattern nor a harmonic, and the search took it as a
line too short. The comment beside it said that all ones was a run of eight, which the code did
not do.

## Fix

`murline_guard` now gives `pattern_static` for a ring with no run, and the search reads it as too
slow, as it reads a harmonic, so it moves to faster bands. The cocotb cases `stopped_line_low`
and `stopped_line_high` (`logic` bench) fail on the logic before the fix (bands tried 4 then 6)
and pass after it (4 then 2, lock in band 2).
