# Phase spacing under mismatch

The row takes the worst adjacent spacing error at the converter outputs over the eight pairs with
the wrap, as mean plus 3 sigma over 10 fixed-seed samples, against 7 ps. The spacing bench sets
vctrl so that the rising edge at tap8 sits one period after tap0, because that is the edge the
detector compares. It then prints the same pairs at the line's own differential crossings
(line_mismatch_ps) and the largest difference between the two (converter_share_ps).

## Runs of the row

No circuit change has been made at the row yet, and ss_cold was not run with these bench versions,
because its converters do not switch. Each run below is `signoff sim
signoff/murline.toml spacing --corner C --samples 10 -j 2`, schematic.

| Bench version | Corner | Samples with a figure | mismatch_ps, mean + 3 sigma | line_mismatch_ps, range | CPU a sample (s) |
|---|---|---|---|---|---|
| search on the mean of both edges | tt | 10 | 24.0 | 1.9 to 15.8 (8 samples) | 49 to 131 |
| search on the rising edge, settled from 1.6 ns | tt | 10 | 26.4 | 1.6 to 6.2 | 39 to 122 |
| search on the rising edge, settled from 1.6 ns | ff_cold | 6 | | 4 stops on an unsettled line | |
| search on the rising edge, settled from 2.1 ns | ff_cold | 10 | 28.2 | 1.4 to 4.6 | 42 to 77 |
| search on the rising edge, settled from 2.1 ns | ss_hot | 5 (worst pair 18.3 to 31.7 ps) | | 2.1 to 3.8 | 43 to 58 |

The search on the mean of both edges left the rising edges off by up to 14 ps, and the wrap pair at
the line's crossings carried that error. On the rising edges the line alone gives 7.4 ps at tt and
5.7 ps at ff_cold (mean plus 3 sigma of line_mismatch_ps), while the converter outputs give 26.4
and 28.2 ps. The converters therefore set the row. The cause and the converter variants studied
so far are in the note on converter mismatch at the line's own edges.

## Sign-off run after the merge

In the sign-off run of commit 8599ba6 (schematic, damped replica and dl_vi with rhigh) every tt
and ff_cold sample ran. The worst pair came to 7.1 to 56.2 ps a sample at tt and 4.0 to 61.1 ps at
ff_cold (63.7 and 69.0 ps at mean plus 3 sigma, own count from the printed figures), while the line
alone gave 1.1 to 10.4 ps. Five ss_hot samples ran (24.2 to 33.6 ps); the others stopped on a
converter output that did not reach the rails or on ngspice failing. No ss_cold sample ran,
because the converters do not switch there. No design attempt at the row has been made yet.
