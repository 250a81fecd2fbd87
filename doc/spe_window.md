# Static phase error across the lock window

Written by `benches/spe_window.py` (`make spe_window`) at tt, on the schematic of
commit 5e812b2, from the transistor loop bench. The line table that places each point
came from the model bench at tt on the same netlist.
Each point runs the loop bench with the band and frequency that put vctrl near one end of
the lock window, with the band's trim from the trim table.

| Point | Band | Trim | Frequency (GHz) | vctrl (V) | Static phase error (ps) | Outcome |
|---|---|---|---|---|---|---|
| low end | 1 | 9 | 2.132 | 0.935 | -3.86 | locked |
| high end | 4 | 6 | 2.030 | 1.658 | -2.75 | locked |

A failed or unlocked point is kept in the table with its outcome.
The worst magnitude over the points that locked is 3.86 ps.
