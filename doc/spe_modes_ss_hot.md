# Static phase error across the acquisition window

Written by `benches/spe_window.py` (`make spe_modes`) at ss_hot, on the schematic of
commit aa00299, from the transistor loop bench. The line table that places each point
came from the model bench at ss_hot on the same netlist.
Each point runs the loop bench with the band and frequency that put vctrl near one end of
the acquisition window, with the band's trim from the trim table. Fallback 0 runs the pump
with its amplifier on, and fallback 1 in its fallback mode.

| Point | Band | Trim | Fallback | Frequency (GHz) | vctrl (V) | Static phase error (ps) | Outcome |
|---|---|---|---|---|---|---|---|
| low end | 0 | 10 | 0 | 2.063 | 1.074 | +3.58 | locked |
| low end | 0 | 10 | 1 | 2.063 | 1.081 | +2.30 | locked |
| high end | 2 | 7 | 0 | 1.901 | none | none | bench failed (exit 1), see /tmp/runs/sm/build/spe_modes_ss_hot/loop_high_end_fallback0/bench.log |
| high end | 2 | 7 | 1 | 1.901 | none | none | bench failed (exit 1), see /tmp/runs/sm/build/spe_modes_ss_hot/loop_high_end_fallback1/bench.log |

A failed or unlocked point is kept in the table with its outcome.
The worst magnitude over the points that locked is 3.58 ps.
