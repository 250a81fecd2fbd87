<!-- Written by benches/crossings.py (make crossings). Edit the script, not this file. -->

# Crossings

The sign-off corners move process, passives, both rails and temperature together. The specification's ranges also allow the crossings below, where the rails move apart and the passives and npn devices lean against the MOS devices. Each block's bench is run once at each crossing on the schematic, outside CI, and no sign-off row reads these figures.

| Crossing | MOS | Passives and npn | Temperature (C) | vdd25 (V) | vdd12 (V) | Case |
|---|---|---|---|---|---|---|
| ff_cold_wcs | ff | wcs | -40 | 2.625 | 1.26 | fast MOS against slow passives and npn |
| ss_hot_bcs | ss | bcs | 125 | 2.375 | 1.14 | slow MOS against fast passives and npn |
| ff_hot_low | ff | bcs | 125 | 2.375 | 1.14 | fast and hot at low supply |
| ss_cold_split | ss | wcs | -40 | 2.625 | 1.14 | slow and cold with vdd25 high and vdd12 low |
| ff_cold_split | ff | bcs | -40 | 2.375 | 1.26 | fast and cold with vdd25 low and vdd12 high |
| ff_hot_split | ff | bcs | 125 | 2.625 | 1.14 | the converter at 125 C with vdd25 high and vdd12 low (DR-12) |

## Running

`make crossings` netlists the cells and runs `benches/crossings.py`. For every block bench and crossing it calls `signoff sim benches/crossings/crossings.toml BENCH --corner CROSSING --out build/crossings/CROSSING/BENCH`, with vcdl and vcdl_step last, then reads the run's log and judges it. `--jobs N` runs up to N simulations at once (one by default), and the progress is printed in the same order either way. You can narrow the sweep with `--crossings` and `--benches`, reuse runs that already have a result with `--keep`, and rewrite the tables alone with `--report`. The script exits 1 when a block fails at a crossing. Every result is also written to `doc/crossings.csv`.

## Results

A block works, misses (it works but leaves a design figure) or fails. The CPU time is that of the whole run, one ngspice thread and the post script where there is one. The vcdl_step bench is judged against the limits of the sign-off rows control_settle_up, control_settle_down and line_edges, which are still open at the sign-off corners, so a miss there is expected. The vcdl bench follows each edge from tap0 to tap8, and a point where no edge reaches tap8 is a miss. It does not count edges lost on the way: where a slow band drops some of them, its delay jumps by a period or more above the band below, and only the vcdl_step sweep (bands 0 and 7) counts them.

| Block | Crossing | Key figures | Verdict | Why | CPU (s) |
|---|---|---|---|---|---|
| in_buf | ff_cold_wcs | swing 350 and 350 mV at 3.2 and 4.4 GHz, edges 25.3 ps, 2.06 mA | works |  | 9 |
| in_buf | ss_hot_bcs | swing 263 and 266 mV at 3.2 and 4.4 GHz, edges 35.3 ps, 1.95 mA | works |  | 10 |
| in_buf | ff_hot_low | swing 268 and 271 mV at 3.2 and 4.4 GHz, edges 33.6 ps, 1.99 mA | works |  | 8 |
| in_buf | ss_cold_split | swing 342 and 341 mV at 3.2 and 4.4 GHz, edges 26.4 ps, 2.01 mA | works |  | 8 |
| in_buf | ff_cold_split | swing 282 and 289 mV at 3.2 and 4.4 GHz, edges 27.5 ps, 2 mA | works |  | 8 |
| in_buf | ff_hot_split | swing 274 and 278 mV at 3.2 and 4.4 GHz, edges 31.6 ps, 2.04 mA | works |  | 9 |
| div2 | ff_cold_wcs | 1.6 and 2.2 GHz out, duty 50%, swing 335 mV, hold 198 mV, tail 0.77 V, 5 GHz input divides, 2.89 mA | works |  | 20 |
| div2 | ss_hot_bcs | 1.6 and 2.2 GHz out, duty 50%, swing 278 mV, hold 177 mV, tail 0.882 V, 5 GHz input divides, 2.96 mA | works |  | 16 |
| div2 | ff_hot_low | 1.6 and 2.2 GHz out, duty 50%, swing 284 mV, hold 180 mV, tail 0.878 V, 5 GHz input divides, 3.01 mA | works |  | 17 |
| div2 | ss_cold_split | 1.6 and 2.2 GHz out, duty 50%, swing 328 mV, hold 195 mV, tail 0.775 V, 5 GHz input divides, 2.83 mA | works |  | 20 |
| div2 | ff_cold_split | 1.6 and 2.2 GHz out, duty 50%, swing 267 mV, hold 153 mV, tail 0.57 V, 5 GHz input divides, 2.78 mA | works |  | 21 |
| div2 | ff_hot_split | 1.6 and 2.2 GHz out, duty 50%, swing 294 mV, hold 186 mV, tail 1.12 V, 5 GHz input divides, 3.1 mA | works |  | 20 |
| pfd | ff_cold_wcs | reset 74.7 ps, gain 1.04, offset 0.0045 ps, 4 mA | works |  | 69 |
| pfd | ss_hot_bcs | reset 53.6 ps, gain 1.19, offset -0.002 ps, 4.01 mA | works |  | 85 |
| pfd | ff_hot_low | reset 52.5 ps, gain 1.19, offset -0.002 ps, 4.03 mA | works |  | 86 |
| pfd | ss_cold_split | reset 74.9 ps, gain 1.04, offset 0.00425 ps, 3.96 mA | works |  | 73 |
| pfd | ff_cold_split | reset 58.3 ps, gain 1.03, offset 0.0035 ps, 3.93 mA | works |  | 67 |
| pfd | ff_hot_split | reset 52.1 ps, gain 1.19, offset -0.001 ps, 4.09 mA | works |  | 88 |
| cp | ff_cold_wcs | UP/DN at trim 7 300 to 301 uA, mismatch within 0.36% over 0.9 to 1.7 V, thresholds 0.915, 1.07, 1.57, 1.71 V, charge per cycle 1.44 and 2.33 fC at 1.3 and 1.55 V (amplifier on), 0.875 fC in fallback, 4.42 mA | works |  | 107 |
| cp | ss_hot_bcs | UP/DN at trim 7 287 to 308 uA, mismatch within 6% over 0.9 to 1.7 V, thresholds 0.921, 1.07, 1.57, 1.72 V, charge per cycle -4.47 and -4.26 fC at 1.3 and 1.55 V (amplifier on), -5.25 fC in fallback, 3.94 mA | works |  | 103 |
| cp | ff_hot_low | UP/DN at trim 7 293 to 303 uA, mismatch within 3.7% over 0.9 to 1.7 V, thresholds 0.92, 1.07, 1.57, 1.72 V, charge per cycle -2.08 and -1.41 fC at 1.3 and 1.55 V (amplifier on), -3.01 fC in fallback, 4.17 mA | works |  | 98 |
| cp | ss_cold_split | UP/DN at trim 7 300 to 300 uA, mismatch within 0.25% over 0.9 to 1.7 V, thresholds 0.916, 1.07, 1.57, 1.72 V, charge per cycle 0.262 and 0.691 fC at 1.3 and 1.55 V (amplifier on), -0.258 fC in fallback, 4.06 mA | works |  | 121 |
| cp | ff_cold_split | UP/DN at trim 7 298 to 300 uA, mismatch within 0.61% over 0.9 to 1.7 V, thresholds 0.915, 1.07, 1.56, 1.71 V, charge per cycle -0.176 and 0.796 fC at 1.3 and 1.55 V (amplifier on), -1.07 fC in fallback, 4.34 mA | works |  | 111 |
| cp | ff_hot_split | UP/DN at trim 7 301 to 305 uA, mismatch within 1.4% over 0.9 to 1.7 V, thresholds 0.92, 1.07, 1.57, 1.72 V, charge per cycle -2.62 and -2.17 fC at 1.3 and 1.55 V (amplifier on), -3.35 fC in fallback, 4.3 mA | works |  | 110 |
| phases | ff_cold_wcs | delay 128 ps, spread 0.101 ps, duty 49.3%, guard word 14, sg13_lv worst 1.31 V in the converters (xph.xconv3.xmgbn d-s) and 1.52 V in the kit flops (xph.xsamp0.xp6 d-s), 2.13 and 3.45 mA | works |  | 92 |
| phases | ss_hot_bcs | delay 198 ps, spread 0.032 ps, duty 51%, guard word 195, sg13_lv worst 1.17 V in the converters (xph.xconv8.xmgbn d-s) and 1.32 V in the kit flops (xph.xsamp8.xp6 d-s), 2.03 and 2.78 mA | works |  | 82 |
| phases | ff_hot_low | delay 130 ps, spread 0.026 ps, duty 49.5%, guard word 15, sg13_lv worst 1.17 V in the converters (xph.xconv7.xmgbn d-s) and 1.28 V in the kit flops (xph.xsamp4.xp6 d-s), 2.22 and 3.6 mA | works |  | 99 |
| phases | ss_cold_split | delay 228 ps, spread 0.175 ps, duty 52.1%, guard word 225, sg13_lv worst 1.19 V in the converters (xph.xconv0.xmgbn d-s) and 1.38 V in the kit flops (xph.xsamp8.xp6 d-s), 1.95 and 2.5 mA | works |  | 219 |
| phases | ff_cold_split | delay 120 ps, spread 0.003 ps, duty 49.7%, guard word 30, sg13_lv worst 1.3 V in the converters (xph.xconv3.xmgbn d-s) and 1.52 V in the kit flops (xph.xsamp6.xn5 d-s), 2.08 and 3.46 mA | works |  | 120 |
| phases | ff_hot_split | delay 130 ps, spread 0.022 ps, duty 49.5%, guard word 15, sg13_lv worst 1.18 V in the converters (xph.xconv1.xmsn d-s) and 1.28 V in the kit flops (xph.xsamp6.xp6 d-s), 2.63 and 3.68 mA | works |  | 102 |
| div32 | ff_cold_wcs | clk_logic 62.5 MHz, duty 49.9%, 1.86 and 0.351 mA | works |  | 28 |
| div32 | ss_hot_bcs | clk_logic 62.5 MHz, duty 49.8%, 1.88 and 0.273 mA | works |  | 23 |
| div32 | ff_hot_low | clk_logic 62.5 MHz, duty 49.9%, 1.95 and 0.402 mA | works |  | 25 |
| div32 | ss_cold_split | clk_logic 62.5 MHz, duty 49.8%, 1.79 and 0.204 mA | works |  | 25 |
| div32 | ff_cold_split | clk_logic 62.5 MHz, duty 49.9%, 1.79 and 0.376 mA | works |  | 25 |
| div32 | ff_hot_split | clk_logic 62.5 MHz, duty 49.9%, 2.08 and 0.412 mA | works |  | 26 |
| lvl_up | ff_cold_wcs | delay 285 ps rising and 433 ps falling, static 0.0237 nA | works |  | 2 |
| lvl_up | ss_hot_bcs | delay 875 ps rising and 1.12e+03 ps falling, static 0.27 nA | works |  | 2 |
| lvl_up | ff_hot_low | delay 519 ps rising and 737 ps falling, static 9.19 nA | works |  | 2 |
| lvl_up | ss_cold_split | delay 695 ps rising and 834 ps falling, static 0.00156 nA | works |  | 2 |
| lvl_up | ff_cold_split | delay 287 ps rising and 457 ps falling, static 0.0235 nA | works |  | 2 |
| lvl_up | ff_hot_split | delay 554 ps rising and 728 ps falling, static 9.22 nA | works |  | 2 |
| bias | ff_cold_wcs | VBG 1.204 V (0.458% over temperature), vpre 1.808 V, outputs 92.1 to 92.1 uA, vpre settles in 167 ns, 0.724 mA | works |  | 9 |
| bias | ss_hot_bcs | VBG 1.188 V (0.452% over temperature), vpre 1.78 V, outputs 108 to 108 uA, vpre settles in 149 ns, 0.907 mA | works |  | 9 |
| bias | ff_hot_low | VBG 1.19 V (0.373% over temperature), vpre 1.784 V, outputs 108 to 108 uA, vpre settles in 165 ns, 0.918 mA | works |  | 9 |
| bias | ss_cold_split | VBG 1.204 V (0.437% over temperature), vpre 1.808 V, outputs 92.1 to 92.1 uA, vpre settles in 169 ns, 0.719 mA | works |  | 10 |
| bias | ff_cold_split | VBG 1.194 V (0.373% over temperature), vpre 1.79 V, outputs 112 to 112 uA, vpre settles in 131 ns, 0.872 mA | works |  | 9 |
| bias | ff_hot_split | VBG 1.197 V (0.11% over temperature), vpre 1.799 V, outputs 109 to 109 uA, vpre settles in 150 ns, 0.925 mA | works |  | 12 |
| vcdl | ff_cold_wcs | delay 376 ps (band 0, 1.55 V) to 1.55e+03 ps (band 7, 1.05 V), least tuning 1.2, band 3 gain -212 ps/V, tail 0.435 mA at 1.30 V | works |  | 414 |
| vcdl | ss_hot_bcs | delay 350 ps (band 0, 1.55 V) to 691 ps (band 7, 1.05 V), least tuning 1.07, band 3 gain -64.9 ps/V, tail 0.85 mA at 1.30 V | fails | delay does not fall throughout the window in band 0 (band 0: 373.7, 349.3, 349.8 ps at 1.05, 1.3 and 1.55 V) | 442 |
| vcdl | ff_hot_low | delay 275 ps (band 0, 1.55 V) to 647 ps (band 7, 1.05 V), least tuning 1.19, band 3 gain -157 ps/V, tail 0.869 mA at 1.30 V | works |  | 430 |
| vcdl | ss_cold_split | delay 397 ps (band 0, 1.55 V) to no edge (band 7, 1.05 V), least tuning 1.2, band 3 gain -234 ps/V, tail 0.423 mA at 1.30 V | misses | no edge passes in band 7 at 1.05 V | 377 |
| vcdl | ff_cold_split | delay 262 ps (band 0, 1.55 V) to 669 ps (band 7, 1.05 V), least tuning 1.23, band 3 gain -189 ps/V, tail 0.637 mA at 1.30 V | works |  | 377 |
| vcdl | ff_hot_split | delay 274 ps (band 0, 1.55 V) to 643 ps (band 7, 1.05 V), least tuning 1.18, band 3 gain -151 ps/V, tail 0.882 mA at 1.30 V | works |  | 414 |
| vcdl_step | ff_cold_wcs | settles in 1.37 ns up and 1.37 ns down (worst of 1.3 and 1.5 V), overshoot 15.7%, delay 561 and 528 ps, 80 edges lost, tap8 swing at least 83.3 mV | misses | settles in 1.37 ns up and 1.37 ns down, over 1 ns; 80 edges lost at tap8 in the vctrl sweep | 130 |
| vcdl_step | ss_hot_bcs |  | fails | signoff sim exited 1: error: vctrl 1.5 V, step up, rise edges: the delay changes 0.417 ps, under 0.5 ps | 117 |
| vcdl_step | ff_hot_low | settles in 2.76 ns up and 2.76 ns down (worst of 1.3 and 1.5 V), overshoot 2.5%, delay 413 and 387 ps, 0 edges lost, tap8 swing at least 154 mV | misses | settles in 2.76 ns up and 2.76 ns down, over 1 ns | 125 |
| vcdl_step | ss_cold_split | settles in 1.62 ns up and 1.62 ns down (worst of 1.3 and 1.5 V), overshoot 24.8%, delay 581 and 549 ps, 80 edges lost, tap8 swing at least 81 mV | misses | settles in 1.62 ns up and 1.62 ns down, over 1 ns; 80 edges lost at tap8 in the vctrl sweep | 150 |
| vcdl_step | ff_cold_split | settles in 1.02 ns up and 1.02 ns down (worst of 1.3 and 1.5 V), overshoot 1.15%, delay 418 and 384 ps, 32 edges lost, tap8 swing at least 143 mV | misses | settles in 1.02 ns up and 1.02 ns down, over 1 ns; 32 edges lost at tap8 in the vctrl sweep | 162 |
| vcdl_step | ff_hot_split | settles in 2.51 ns up and 2.51 ns down (worst of 1.3 and 1.5 V), overshoot 0.825%, delay 410 and 386 ps, 0 edges lost, tap8 swing at least 162 mV | misses | settles in 2.51 ns up and 2.51 ns down, over 1 ns | 129 |

The runs took 5487 s of CPU in all. Each failure is described in the design failure notes, under the block's name.

## Converter terminal voltages

The `phases` bench writes its waveforms, and `benches/lv_stress.py` takes the largest voltage between any two terminals of any sg13_lv device over the whole transient, with the converters and the kit's flops given apart. At the DR-12 crossing (ff_hot_split) the largest voltage between two terminals of an sg13_lv device of the converters is 1.185 V, against 1.32 V. Over every crossing run it is 1.307 V, at ff_cold_wcs. The kit's flops (the samplers and the serializer loads) reach 1.282 V at ff_hot_split and 1.522 V at ff_cold_split, on a stacked internal node that floats above the 1.2 V rail between clock edges. That node rises above the rail at the typical corner too, so the flops are given apart and not judged.

## Checks

| Block | Fails when | Misses when |
|---|---|---|
| every block | signoff sim or ngspice reports an error, a measure fails, or a figure is missing or NaN |  |
| in_buf | swing under 200 mV at 3.2 or 4.4 GHz |  |
| div2 | output more than 1% from half of 3.2 or 4.4 GHz, swing under 200 mV, or an output that does not hold between edges | a tail under 0.3 V |
| pfd | UP minus DN gain outside 0.5 to 2, or a disabled detector that asserts | reset outside 50 to 80 ps |
| cp | pump current at trim 7 under 150 uA, window thresholds out of order, or a preset more than 2% from 1.8 V | a threshold more than 40 mV from 0.9, 1.05, 1.55 or 1.7 V |
| phases | converter duty outside 40 to 60% | more than 1.32 V between two terminals of an sg13_lv device of the converters, or a sampled guard word that is not one cyclic run of 3 to 5 ones |
| div32 | clk_logic more than 1% from 62.5 MHz |  |
| lvl_up | (every block only) |  |
| bias | VBG, vpre, vfix or a threshold more than 2% from 1.2, 1.8, 1.3, 0.9, 1.05, 1.55 or 1.7 V, or VBG moving more than 2% from -40 to 125 C |  |
| vcdl | a band whose delay does not fall from 1.05 to 1.3 V and on to 1.55 V | band 0 at 1.55 V over 455 ps, or band 7 at 1.05 V under 625 ps |
| vcdl_step | (every block only) | settling after the 20 mV vctrl step up or down over 1 ns, or an edge lost or doubled at tap8 in the vctrl sweep |

## Not run

The loop bench is not run at the crossings, because its blocks are run here one by one. The slow and cold case with both rails low is the sign-off corner ss_cold, so it is not repeated here.
Every block bench has a result at every crossing.
