# Model: lowest bandwidth under 30 MHz at ss_hot

## Attempt 1: one trim from the typical corner

The first trim table chose, for each band, the trim whose bandwidth stayed nearest 40 MHz over the
frequencies the band serves at tt. Every band came out at trim 4. In the signoff run of commit
d62b05d (model on schematic parameters) the lowest bandwidth was 38.5 MHz at tt, 36.9 at ss_cold
and 47.8 at ff_cold, but 27.9 MHz at ss_hot (band 0 at 1.92 GHz) against the 30 MHz limit.

### Cause

The pump current at ss_hot is about 18% below the typical one, and the line gain of the fast bands
is lower there as well. A table centred on the typical corner has no room for that, and one step
of trim moves the current by a whole (trim + 1) / 8, about 20% near trim 4.

## Attempt 2: trims for the four corners together

`model/trim_table.py` now reads the parameters of all four corners and picks, for each band, the
trim whose bandwidth over the corners keeps the largest ratio to both limits, 30 and 70 MHz. The
fast bands, which lose the most gain at ss_hot, get trims 6 and 5, the slow bands keep 4. The table
is 6, 6, 5, 5, 4, 4, 4, 4 for bands 0 to 7.

With the parameters in `model/params/` (model decks of the loop bench in the signoff run of commit
48b5e81, schematic), `python3 benches/model.py --params model/params/CORNER.json --corner CORNER`
gives:

| Corner | bw_min_mhz | bw_max_mhz | lock_us |
|---|---|---|---|
| tt | 42.2 | 51.1 | 0.592 |
| ss_hot | 41.9 | 50.2 | 0.838 |
| ss_cold | 44.1 | 56.7 | not run |
| ff_cold | 47.8 | 56.0 | not run |

The ss_cold and ff_cold figures come from the same parameters through the model's bandwidth
function without the lock-time run. The lock time is set by the sequencer's counts and did not
move.

## Attempt 2 on the merged cells

The model now takes the line's gain at a fixed period (about 0.72 of the table's slope near lock),
and dl_vi, dl_replica and the pfd deck changed. With the committed table of attempt 2 the model
bench gave bw_min 27.4 MHz at tt, 28.2 at ss_hot, 23.6 at ss_cold and 32.9 at ff_cold (`signoff sim
signoff/murline.toml model --corner C`, schematic). The table was generated again by the same rule
from those four runs' parameters, and is now 9, 9, 8, 7, 6, 6, 5, 5. From the same parameters,
`python3 benches/model.py --params model/params/C.json --corner C` gives:

| Corner | bw_min_mhz | bw_max_mhz | lock_us |
|---|---|---|---|
| tt | 39.7 | 56.0 | 0.592 |
| ss_hot | 41.9 | 55.1 | 0.740 |
| ss_cold | 36.8 | 52.5 | 0.740 |
| ff_cold | 40.6 | 53.9 | 0.920 |
