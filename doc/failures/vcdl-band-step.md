# vcdl: band step too small

With a 3 um by 3 um cmim as the least significant bank capacitor, the band step at the typical corner
was 29 ps, 9.4% of band 0 against the 13% aimed for, and band 7 at ff_cold reached only 424 ps at
vctrl = 1.05 V against the 625 ps it must reach.

The bank now starts from a 4.1 um square cmim with switches twice as wide, and a fixed 3.4 um square
cmim on each output sets band 0.
