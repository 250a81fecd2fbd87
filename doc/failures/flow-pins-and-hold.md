# Logic flow: pin shorts and fast-corner hold

## Seen

The first run of the flow bench placed pins on all four edges of the logic block. The pins on the
east and west edges shorted to VDD on Metal3, where the via stacks from the power ring down to the
followpins block that layer, so detailed routing reported shorts. With timing repaired at the
typical Liberty corner alone, the fast corner's hold slack came to 0.005 ns once the 5% derate was
applied. Both were seen in `python3 benches/flow.py` runs of the configuration before the fix,
which are not kept.

## Cause

The stock pin placement uses every edge, and on ihp-sg13g2 the ring's via stacks sit on the east
and west edges at the Metal3 pin tracks. The stock flow repairs hold at the corner it is given, and
the bench times at the slow and fast corners with a derate that the repair did not see.

## Fix

`flow/config.mk` keeps the pins off the east and west edges (`PLACE_PINS_ARGS`), repairs timing at
the slow and fast corners (`CORNERS = slow fast`) and keeps 0.1 ns of hold margin
(`HOLD_SLACK_MARGIN`). In `signoff sim signoff/murline.toml flow` the logic routes with no
violation, with 5.706 ns of worst setup slack and 0.068 ns of worst hold slack (fast corner).
