# Static phase error across the lock window

Written by `benches/spe_window.py` (`make spe_window`) at ss_cold, on the schematic of
commit f4292c2, from the transistor loop bench. The line table that places each point
came from the model bench at ss_cold on the same netlist.
Each point runs the loop bench with the band and frequency that put vctrl near one end of
the lock window, with the band's trim from the trim table. Fallback 0 runs the pump
with its amplifier on, and fallback 1 in its fallback mode.

| Point | Band | Trim | Fallback | Frequency (GHz) | vctrl (V) | Static phase error (ps) | Outcome |
|---|---|---|---|---|---|---|---|
| low end | 0 | 10 | 0 | 1.914 | 0.934 | -1.91 | locked |
| high end | 2 | 7 | 0 | 2.046 | 1.632 | -3.23 | locked |

A failed or unlocked point is kept in the table with its outcome.
The worst magnitude over the points that locked is 3.23 ps.
