# Line: band 7 short of 1.6 GHz at ff_cold

The first bank (4.1 um and 4.1 by 8.2 um cmim for bits 0 and 1, 8.2 um for bit 2, switches of 8,
16 and 32 um) was run in the line bench at ff_cold on the schematic
(`signoff sim signoff/murline.toml line --corner ff_cold`). Band 7 reached 603.6 ps at the
acquisition window's low threshold (1.062 V, -40 C), so `fmin_ghz` was 1.657 against the 1.6 GHz
limit. The other figures held there: `fmax_ghz` 3.68 and `overlap_pct` 42.3 (bands 0 and 1).

Band 7 spans about 273 ps above band 0 at that point and needs about 35 ps more with some margin,
so the three bank capacitors were made 15% larger (4.4 um, 4.4 by 8.8 um and 8.8 um). The fixed
cmim that sets band 0 and the switches were left as they were, because band 0 already sets
`fmax_ghz` and the switches' time constant grows by only 15%.

The 3-to-4 step of the first bank looked twice as large as the others in the vcdl block bench.
That bench runs bands 0 to 3 at 2 GHz and bands 4 to 7 at 1.6 GHz, and a slow band does not settle
within half a period at 2 GHz: band 3 at tt and 1.3 V gave 481 ps at 2.2 GHz and 531 ps at 1.6 GHz.
The line bench therefore runs every point with the input period equal to the delay it measures,
held inside 1.6 to 2.2 GHz, and with it the steps are even.
