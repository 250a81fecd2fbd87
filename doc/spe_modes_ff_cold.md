# Static phase error across the acquisition window

Written by `benches/spe_window.py` (`make spe_modes`) at ff_cold, on the schematic of
commit aa00299, from the transistor loop bench. The line table that places each point
came from the model bench at ff_cold on the same netlist.
Each point runs the loop bench with the band and frequency that put vctrl near one end of
the acquisition window, with the band's trim from the trim table. Fallback 0 runs the pump
with its amplifier on, and fallback 1 in its fallback mode.

| Point | Band | Trim | Fallback | Frequency (GHz) | vctrl (V) | Static phase error (ps) | Outcome |
|---|---|---|---|---|---|---|---|
| low end | 4 | 6 | 0 | 2.001 | 1.084 | -3.38 | locked |
| low end | 4 | 6 | 1 | 2.001 | 1.089 | -4.52 | locked |
| high end | 6 | 5 | 0 | 2.074 | 1.475 | -3.47 | locked |
| high end | 6 | 5 | 1 | 2.074 | 1.469 | -2.52 | locked |

A failed or unlocked point is kept in the table with its outcome.
The worst magnitude over the points that locked is 4.52 ps.
