# Spacing bench: samples that stopped

In the first sign-off run of the spacing bench, 23 of its 40 samples gave no figure (signoff run,
schematic, band 3 at every corner).

| Corner | What stopped the sample |
|---|---|
| ss_hot | band 3 needs vctrl above 2.4 V for a 500 ps line once the bank grew by 15%, or the vctrl search never settled |
| ss_cold | the converter outputs in this deck never crossed vddl/2 at the full load, after the search had set tap0 to tap8 within 0.01 ps of one period |
| tt, ff_cold | an operating point that ngspice could not find (npn self-heating node), or a search that missed 0.3 ps in five runs |

## Changes

The bench runs each corner in the band that the loop bench locks in. It searches vctrl on the
rising edges from tap0 to tap8, and takes that delay one period later than the line bench does
(from 2.1 ns). At ff_cold the rising delay alone still moved by 8 to 9 ps from one period to the
next at 1.6 ns, which stopped 4 of 10 samples, and one period later it has settled.

Every converter output must now pass 20% and 80% of vddl before its edges are taken.
A converter that does not switch stops the sample with the output's low and high levels in the
message, so the stop is not mistaken for a bench fault.

## Results

With these changes every sample ran at tt (10 of 10) and ff_cold (10 of 10), each with its
operating point found by the line deck's node sets (`signoff sim signoff/murline.toml spacing
--corner C --samples 10 -j 2`, schematic).

At ss_hot 5 of 10 samples ran, with the worst pair at 18.3 to 31.7 ps. Four stopped because the
deck with the flops in place found no operating point from any of the three node sets, although the
same line without the flops had found one in the search. One stopped because out7 swung only from
0.00 to 0.84 V on 1.14 V. An operating point aid for the full deck at ss_hot is not found yet.

At ss_cold the converters do not switch from rail to rail with the line's own phases (0.2 V a side,
about 2.5 mV/ps of differential slope). The phases bench drives them with 300 mV and 25 ps edges,
so it does not show this. The cause and the variants tried are in the note on converter mismatch
at the line's own edges. It is a fault of the converter, which is still open.

## Merge slip: the line bench's runner changed under the spacing bench

The line bench's `simulate` took a new argument list when its runs began to start from a solved
node set, and the spacing bench, changed in parallel, still called it the old way. In the
sign-off run of commit 5e812b2 every spacing sample stopped with a TypeError before any
simulation. The spacing bench now calls the line bench's `transient`, and
`test_tap_delay_runs_through_the_line_bench` in `tests/test_spacing.py` checks that call. A
two-sample run at tt afterwards gave figures again (`signoff sim signoff/murline.toml spacing
--corner tt --samples 2`, schematic).

One of those two samples then stopped in the full-load correction. The search had ended 0.2999 ps
from one period, the full load gave the same delay at the same vctrl but just over the 0.3 ps
tolerance, and the secant between two points at one vctrl has no slope. The correction now takes
its slope from the latest point at another vctrl, or the nominal slope when there is none
(`tests/test_spacing.py`).
