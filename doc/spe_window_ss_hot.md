# Static phase error across the lock window

Written by `benches/spe_window.py` (`make spe_window`) at ss_hot, on the schematic of
commit f4292c2, from the transistor loop bench. The line table that places each point
came from the model bench at ss_hot on the same netlist.
Each point runs the loop bench with the band and frequency that put vctrl near one end of
the lock window, with the band's trim from the trim table. Fallback 0 runs the pump
with its amplifier on, and fallback 1 in its fallback mode.

| Point | Band | Trim | Fallback | Frequency (GHz) | vctrl (V) | Static phase error (ps) | Outcome |
|---|---|---|---|---|---|---|---|
| low end | 0 | 10 | 0 | 1.876 | 0.932 | +3.09 | locked |
| high end | 2 | 7 | 0 | 2.016 | none | none | bench failed (exit 1), see /tmp/runs/sw/build/spe_window_ss_hot/loop_high_end_fallback0/bench.log |

A failed or unlocked point is kept in the table with its outcome.
The worst magnitude over the points that locked is 3.09 ps.
