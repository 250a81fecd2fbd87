# Spacing bench: samples that stopped

In the first sign-off run of the spacing bench, 23 of its 40 samples gave no figure (signoff run,
schematic, band 3 at every corner).

| Corner | What stopped the sample |
|---|---|
| ss_hot | band 3 needs vctrl above 2.4 V for a 500 ps line once the bank grew by 15%, or the vctrl search never settled |
| ss_cold | the converter outputs in this deck never crossed vddl/2 at the full load, after the search had set tap0 to tap8 within 0.01 ps of one period |
| tt, ff_cold | an operating point that ngspice could not find (npn self-heating node), or a search that missed 0.3 ps in five runs |

The bench now runs each corner in the band that the loop bench locks in. In band 0 at ss_hot one of
two samples then ran (19.7 ps), and the other stopped on its operating point. At ss_cold band 2
still gives no converter edges. The cause is not found yet, because the loop bench's converters
switch at ss_cold (release delay 484 ps read on ph_p at vddl/2).
