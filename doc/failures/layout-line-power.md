# Drawn line in the loop: over 75 mW at tt

## Seen

Once the loop bench ran the extraction of the drawn line (layout scripts of commit 76e4732, the
stage's fixed capacitor 3.4 um square) in place of the line's schematic, the loop at tt locked in
band 2 at vctrl 1.2723 V instead of 1.1352 V, and drew 74.65 mW on both rails, 75.98 mW with
the logic's 1.33 mW from the flow bench (`signoff sim signoff/murline.toml loop --corner tt` with
vcdl from `make extracted`; the goal `drawn_power_mw` fails there). Every bench of
`signoff/murline.toml` had simulated the line's schematic, and `signoff/vcdl.toml` judged the
drawn line on its range alone, so no check saw it.

## Cause

Each of ph0 to ph8 carries 26.8 to 27.0 fF of drawn wiring, where the schematic estimated 7 fF
(3 fF at the stage's output and 2 fF at each of the next stage's and the tap's inputs). Every band
was slower, so the loop raised vctrl, which raises the line's tail current and, through dl_vi's
reference, the pump's. Across the runs below the loop draws about 14.7 mW more for each volt of
vctrl at tt.

## Attempts

All on the drawn line's extraction, at the codes table's band and trim (tt band 2 and trim 7,
ss_hot and ss_cold band 1 and trim 8, ff_cold band 4 and trim 6).

1. No fixed capacitor, the wiring in its place. The line came out faster than the schematic's:
   at tt, 1.2 V, band 0 took 352.5 ps against 362.9 and band 4 606.0 ps against 627.8 (model
   bench's line decks; the schematic is that of commit 3774393). At tt the logic's search then
   reached band 4 at trim 6, not the codes table's band 2 at trim 7 (`codes_differ` = 2), and at
   ff_cold the loop locked in band 4 at 1.0391 V, under the acquisition window's 1.047 V. At the
   codes the loop drew 72.22 mW at tt (1.1074 V). The band banks add less delay on the extraction
   than on the schematic (bit 2 about 4% less at tt), and band 0 with its 27 fF of wiring ran
   faster than the schematic's with its 3.4 um capacitor and 7 fF; the cause was not traced. Of
   ph4_p's 26.9 fF, 12.6 fF go to vss, 2.1 fF to vdd25, 4.3 fF to ph4_n and the rest to the taps,
   tails and neighbouring nets.
2. Fixed capacitors of 2.2, 2.6 and 3.0 um square (model bench at tt, line decks only). Each
   added about the same delay to every band, 22.6 ps at 1.2 V for 2.2 um. At 2.2 um bands 4 to 7
   sat on the schematic's and bands 0 to 3 about 3% slower, which would have raised tt's lock
   voltage by about 0.07 V and, at 14.7 mW a volt, put tt near 74.97 mW with the logic.
3. 2.4 um square (loop bench at tt and ss_cold, model bench at tt, where the codes held): the
   loop at tt locked at 1.1924 V and drew
   73.48 mW (74.81 mW with the logic), and model_agreement read 21.2% at tt and 15.5% at
   ss_cold, against 21.6% and 15.2% at 2.0 um. The thinner power margin bought nothing.

## Fix

The stage's fixed capacitor is 2.0 um square (CFp and CFn), drawn where the 3.4 um one was, so
each phase node's wiring carries the rest of band 0's load. On the extraction bands 0 to 3 are
about 2.4% slower than the earlier schematic's and bands 4 to 7 within 0.6% (model bench at tt,
line decks at 1.5 V: 320.5 ps for band 0 against 312.6, 527.7 ps for band 4 against 528.4).

The schematic now holds the same 2.0 um capacitor and 15 fF of wiring at the stage's output
(`Cw_out_p`, `Cw_out_n`), so with the two inputs' 2 fF each a phase node carries 19 fF to vss,
which stands for the drawn 27 fF as the runs above measure them. Its line decks at tt lie within
0.3% of the earlier schematic's at every band (313.6 ps for band 0 at 1.5 V, 529.5 ps for band
4), and so within 2.4% of the extraction's.

The loop, model, line and spacing benches now run the extraction: `signoff/murline.toml` gives
vcdl by its netlist, `build/extracted/vcdl.spice` from `make extracted` (signoff's own extraction
of the line of `signoff/vcdl.toml`), and `benches/spicerun.py` then leaves out
`spice/vcdl.spice` and names the line's inner nodes as the flat extraction does. The row
`loop_drawn_line` holds the loop bench to the extraction, and the goal `drawn_power_mw` holds the
power of both rails and the logic to 75 mW on it.

## Result

Loop bench on the extraction at the codes (layout scripts and cells of this commit,
`signoff sim signoff/murline.toml loop --corner C`, each corner in a clone of its own, beside
other simulations):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vctrl at the end (V) | 1.1684 | 1.3468 | 1.2989 | 1.0847 |
| power_mw (both rails) | 73.12 | 64.74 | 58.70 | 87.32 |
| spe_ps, spe_line_ps | 1.322, 1.199 | 1.922, 1.338 | 2.203, 2.296 | 3.567, 3.511 |
| bw_transistor_mhz | 57.46 | 35.92 | 44.50 | 57.42 |
| settle_error_pct | 21.6 | 53.3 | 15.2 | 27.6 |

With the logic's 1.33 mW, tt draws 74.45 mW. The range bench on the same extraction gives
109.4, 25.3, 46.3 and 30.6 ps of margin (`signoff sim signoff/vcdl.toml vcdl`), and the line
bench on it meets every row at every corner, with the lock across temperature down to 25.4 mV
at ss_hot and ss_cold (57.8 mV on the schematic).

The agreement of the model with the transistor loop moved with the line: at tt it is 21.6%,
where the schematic gave 19.6%, and at ss_cold 15.2% against 10.8%. On the extraction it falls
as the fixed capacitor grows (26.7% with none, 21.6% at 2.0 um, 21.2% at 2.4 um, 18.9% at
3.4 um, where the power fails), so no size both holds the power and keeps tt under 20%. The row
`model_agreement` stays listed; its repair in the model's parameter decks is separate work.
