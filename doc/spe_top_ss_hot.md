# Static phase error at named points

Written by `benches/spe_window.py` (`make spe_top_ss_hot`) at ss_hot, on the schematic of
commit 38c88f5, from the transistor loop bench. The line table that places each point
came from the model bench at ss_hot on the same netlist.
Each point runs the loop bench at the band, trim and frequency given.
Fallback 0 runs the pump with its amplifier on, and fallback 1 in its fallback mode.
The static phase error is read at the detector's inputs (tap8 against tap0) and on the
line's own phases (ph8 against ph0), over the same ten cycles; none where the bench
printed no figure.

| Point | Band | Trim | Fallback | Frequency (GHz) | vctrl (V) | Static phase error at the detector's inputs (ps) | On the line's phases (ps) | Outcome |
|---|---|---|---|---|---|---|---|---|
| band 0 trim 10 | 0 | 10 | 0 | 2.200 | 1.214 | +3.56 | +2.98 | locked |

A failed or unlocked point is kept in the table with its outcome.
The worst magnitude at the detector's inputs over the points that locked is 3.56 ps.
The worst magnitude on the line's phases over the points that locked is 2.98 ps.
