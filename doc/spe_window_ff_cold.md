# Static phase error across the lock window

Written by `benches/spe_window.py` (`make spe_window`) at ff_cold, on the schematic of
commit f4292c2, from the transistor loop bench. The line table that places each point
came from the model bench at ff_cold on the same netlist.
Each point runs the loop bench with the band and frequency that put vctrl near one end of
the lock window, with the band's trim from the trim table. Fallback 0 runs the pump
with its amplifier on, and fallback 1 in its fallback mode.

| Point | Band | Trim | Fallback | Frequency (GHz) | vctrl (V) | Static phase error (ps) | Outcome |
|---|---|---|---|---|---|---|---|
| low end | 3 | 7 | 0 | 2.061 | 0.937 | -2.34 | locked |
| high end | 7 | 5 | 0 | 2.051 | 1.622 | -3.73 | locked |

A failed or unlocked point is kept in the table with its outcome.
The worst magnitude over the points that locked is 3.73 ps.
