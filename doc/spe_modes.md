# Static phase error across the acquisition window

Written by `benches/spe_window.py` (`make spe_modes`) at tt, on the schematic of
commit db13892, from the transistor loop bench. The line table that places each point
came from the model bench at tt on the same netlist.
Each point runs the loop bench with the band and frequency that put vctrl near one end of
the acquisition window, with the band's trim from the trim table. Fallback 0 runs the pump
with its amplifier on, and fallback 1 in its fallback mode.

| Point | Band | Trim | Fallback | Frequency (GHz) | vctrl (V) | Static phase error (ps) | Outcome |
|---|---|---|---|---|---|---|---|
| low end | 2 | 8 | 0 | 2.008 | 1.085 | -0.74 | locked |
| low end | 2 | 8 | 1 | 2.008 | 1.091 | -1.90 | locked |
| high end | 4 | 6 | 0 | 1.877 | 1.478 | -1.32 | locked |
| high end | 4 | 6 | 1 | 1.877 | 1.470 | -0.02 | locked |

A failed or unlocked point is kept in the table with its outcome.
The worst magnitude over the points that locked is 1.90 ps.
