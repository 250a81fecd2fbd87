# Line: a band acquired at -40 C leaves the lock window at 125 C

The line bench checks the second review's case 2. A band acquired with vctrl inside the acquisition
window at -40 C must hold the same delay at 125 C with vctrl inside the lock window, and the
reverse, with the corner's process and supply. At ff_cold on the schematic
(`signoff sim signoff/murline.toml line --corner ff_cold`, bank with 15% larger capacitors) the
least margin was -586 mV, and no band passed in either direction.

## Seen

At a fixed vctrl the delay grows by about 20% from -40 C to 125 C. Band 0 at 1.06 V gave 331 ps at
-40 C and 403 ps at 125 C (first bank, ff_cold), while a band tunes only about 1.25 to 1 across the
whole lock window. A delay acquired at the fast end at one temperature therefore needs a vctrl far
outside the lock window at the other. Margins below about -200 mV lie beyond the simulated points
and come from the delay curve's tangent, so only their sign and rough size mean anything.

## Cause

The tail current is vctrl over an rppd in dl_vi, and the delay is the load's swing times the stage
capacitance over that current. The rppd, the triode loads at vpb and the npn all move with
temperature, and nothing in the line holds the current per volt of vctrl constant over 165 K.

## What is left

The band bank cannot absorb a 20% drift, since more overlap only helps the search after a restart.
The fix belongs in the control path (a temperature-flat transconductance in dl_vi or a replica
that holds the delay rather than the swing), which was not changed here. The row
`lock_across_temperature` stays in `signoff/pending` until then.
