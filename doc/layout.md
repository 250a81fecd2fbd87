# Layout

The delay line, vcdl, is drawn by Magic Tcl scripts in `layout/`, one for each leaf cell and one
that assembles the line from them. Every device is the kit's own: the npn13G2 cells are read from
the kit's GDS, and the MOS, rppd, rhigh and cap_cmim devices come from Magic's generators for the
kit. The rest of murline is still simulated from its schematic.

## Building and checking

`make layout` runs the leaf scripts, then `layout/vcdl.tcl`, and writes the views to
`build/layout/` (a `.mag` and a `.gds` for each cell, and one GDS for each resistor cell). It also
writes `build/lvs/vcdl.spice`, the LVS netlist: the leaf netlists and `spice/vcdl.spice` without
their estimated wire loads. Each script stops with an error if a kit cell, a leaf view or a
written file is missing.

`signoff run signoff/vcdl.toml` then checks the drawn line (kind analog): DRC in the kit's KLayout
deck, LVS by Magic's extraction and netgen, the capacitance extraction, and the range bench on the
extraction at the four corners. `make test` runs it ahead of the models configuration.

## Floorplan

The ten stages abut in one row, so every stage sees the same wiring, and each band bank sits
under its own stage. Each tap sits above its stage. The stage's outputs rise on Metal5 straight
over the tap to the top edge, where they are the phase ports, and drop onto the tap's input
risers on the way. The replica bias and dl_vi close the row at its right end, and the
low-pass that shapes stage 0's input sits in a column at its left end.

| Instance | Cell | Lower-left corner (um) |
|---|---|---|
| XRf0p, XRf0n, XCf0p, XCf0n | rppd and cap_cmim | column at x 0 to 18 |
| Xs0 to Xs9 | dl_stage | x = 18 + 64k, y 0 |
| Xt0 to Xt8 | dl_tap_pfd at 0 and 8, dl_tap_mid between | x = 37.5 + 64k, y 47.3 |
| Xd1p to Xd7n | cap_cmim | above their taps at x + 25.0 and x + 39.0, y 72.0, on pieces of a Metal5 vss strap |
| Xrep | dl_replica | (661.0, 0) |
| Xvi | dl_vi | (701.2, 0) |

The outline is 752.0 by 76.0 um. Its ports lie on three edges.

| Edge | Ports |
|---|---|
| Left | in_p, in_n, band_h0 to band_h2 (Metal2), vss, vdd25, ibias (Metal1) |
| Top | ph0_p, tap0_p, tap0_n, ph0_n, ph1_p, ph1_n, and on to ph8_p, tap8_p, tap8_n, ph8_n (phases on Metal5 at x = 46.4 + 64k and 53.6 + 64k, the detector's taps on Metal3) |
| Bottom | icp_ref, vctrl (Metal3) |

## Cells

The figures are from `signoff run signoff/vcdl.toml --only drc,lvs,pex` on the layout scripts of
the commit that cut the stage's fixed capacitor to 2.0 um square for the assembled line, and from
`signoff run signoff/vcdl.toml` on those of commit 298b95e for each leaf cell checked alone (the
stage and the taps have since lost some wiring, and the stage its 3.4 um fixed capacitor).

| Cell | Size (um) | Area (um2) | Wiring (fF) | LVS | DRC |
|---|---|---|---|---|---|
| dl_stage | 64.0 x 45.9 | 2962.4 | 131.3 | 25 devices, 11 ports match | no violation |
| dl_tap_mid | 25.0 x 21.4 | 535 | 36.9 | 10 devices, 7 ports match | no violation |
| dl_tap_pfd | 25.0 x 21.4 | 535 | 45.0 | 10 devices, 7 ports match | no violation |
| dl_replica | 38.2 x 40.2 | 1535.6 | 73.5 | 17 devices, 5 ports match | no violation |
| dl_vi | 50.8 x 45.9 | 2356.5 | 114.8 | 22 devices, 6 ports match | no violation |
| vcdl | 752.0 x 76.0 | 57173 | 1934.4 | 397 devices, 32 ports match | no violation |

The stage's input pair is one row of eight npn13G2 in the order ABBA BAAB, and its p and n halves
are mirror images. The input and output nets run on Metal4 tracks that swap at the centre line,
so each net reaches two transistors from its near track and two from its far one. Each MIM's top
plate is contacted along one edge only, under a short TopMetal1 strap, because TopMetal1 over a
MIM adds fringe that the extraction counts on top of the MIM's own model. In the assembled line
each of ph0 to ph8 carries 26.8 to 27.0 fF of wiring (about 12.1 fF from the stage's output, 6.5
fF from the next stage's input, 6.1 fF from the tap's input and 2.2 fF of routing; layout scripts
of commit 76e4732), with p and n within 0.45% and tap0 and tap8 alike. The schematic stands for
it with 19 fF to vss (15 fF at the stage's output and 2 fF at each input), with which its line
decks at tt lie within 2.4% of the extraction's. The stage's fixed capacitor is 2.0 um square (see the note on the drawn
line's power). The taps share one outline, with
their eight npn13G2 in a checkerboard of p and n.

![The assembled line](plots/layout_vcdl.png)

![One stage](plots/layout_dl_stage.png)

`doc/plots/plot_layout.py` draws these pictures from the GDS that `make layout` writes.

## Range of the drawn line

The range bench (`benches/drawn_range.py`) runs the extracted line inside the line bench's loaded
deck, so the converters, the detector's inputs and the routes between blocks load it from their
schematic as in the macro. It reads the comparator windows at the corner's temperature, runs
band 0 at the acquisition window's top and every band at its bottom, and prints the smaller of
two margins: 455 ps minus the shortest eight-stage delay, and the longest minus 625 ps. A band
that loses edges at the window's bottom, because its delay nears 1.3 periods, is run at the
window's top, and that delay bounds the longest from below.

| Figure (extracted line) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| shortest_ps | 345.1 | 429.2 | 408.3 | 273.4 | |
| longest_ps | 770.7 | 759.8 | 764.1 | 655.6 | |
| range_margin_ps | 109.4 | 25.3 | 46.3 | 30.6 | at least 0 |

The figures are from `signoff sim signoff/vcdl.toml vcdl` on the layout scripts with the 2.0 um
fixed capacitor. With the 3.4 um one (commit 76e4732) band 0 reached 2.2 GHz at ss_hot by only
0.5 ps, and the margins were 86.9, 0.5, 20.7 and 46.6 ps (see the notes on the drawn line's range
and power under `doc/failures/`). A point is accepted once the input period lies within 1.5% of
the delay it gives, which bounds the bench's resolution.

## Not done yet

- The block benches `vcdl` and `vcdl_step` still simulate vcdl's schematic with its estimated
  wire loads, because on the extraction `vcdl_step` finds no transient start; the loop, model, line
  and spacing benches run the extraction.
- No LEF is written, and density and antenna rules are not run.
- The taps' vss reaches the row's rail only at its two ends, and the voltage drop along it has
  not been estimated.
