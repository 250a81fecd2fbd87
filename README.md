# murline

murline is a multiphase delay-locked loop on IHP SG13G2 for the serializer of a 16 Gb/s
transmitter. A CML divide-by-2 halves the 3.2 to 4.4 GHz clock of the link's LC PLL, and an
eight-stage CML line locks to one period of the halved clock (455 to 625 ps). The line gives eight
differential phases at 45 degrees from 1.6 to 2.2 GHz, which CML-to-CMOS converters hand to the
serializer's flops at 1.2 V. The control voltage comes from a charge pump whose unity-gain
amplifier holds the idle current-source drains at the control voltage, so no charge is shared when
a steering switch changes over (the thesis on DLL design in 180 nm CMOS, chapter 4, describes the
technique). A register bit selects a fallback mode that turns the amplifier off and ties the idle
drains to a fixed bias.

```
ckin_p/n -> in_buf -> div2 --ref--> stage0 -> stage1 -> ... -> stage8 -> stage9 (dummy load)
                        |             |tap0     |ph1            |ph8, tap8       (vcdl)
                        |             v         v               v
                        |            pfd <------+---------------+   phases: cml2cmos x9 -> ph_p/n[7:0]
                        |             | up, dn                        |  guard -> samplers -> ph_s
                        |             v                               v
                        |            cp (amplifier, fallback, preset, window) -> vctrl -> vcdl
                        v
                      div32 -> clk_logic                  bias: bandgap, currents, vpre, vfix, vref
```

## Results

Every transistor figure below comes from the schematic (xschem leaf cells with estimated wire
loads, SPICE levels above them), and every model figure from the z-domain model fitted to the
schematic at the corner named. Nothing is drawn or extracted yet, and the noise and supply benches
and the logic's OpenROAD flow are not built yet (see `signoff/pending`). The runs named are
`signoff run signoff/murline.toml` on commits 5e812b2 and 8599ba6 (the sign-off runs named below,
which gave the same figures, apart from CPU time, for every bench but the spacing bench, mended
between them), and
`signoff sim signoff/murline.toml BENCH --corner C`, which composes its decks exactly as
`signoff run` does. The whole of `.ci/run` took about 31 minutes on 8 cores.

### Loop on transistors

The whole transistor loop locks at all four corners. The table gives what the loop bench printed
(schematic, every block on transistors).

| Figure (loop bench, schematic) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | 1 |
| spe_ps | 3.11 | 4.69 | 0.70 | 3.59 | 5 |
| spe_signed_ps | -3.11 | -4.69 | -0.70 | -3.59 | |
| dj_pp_ps | 0.082 | 0.058 | 0.146 | 0.047 | 2 |
| power_mw (both rails) | 72.8 | 61.1 | 61.7 | 92.5 | 75 at tt |
| settle_error_pct (model against transistors) | 0.4 | 64.1 | 7.8 | 4.9 | 20 |
| vctrl at the end (V) | 1.088 | 1.012 | 1.649 | 1.386 | 0.9 to 1.7 |
| error at release (ps) | -37.9 | -76.4 | -30.3 | -39.2 | |
| band, trim | 2, 7 | 0, 9 | 2, 11 | 6, 5 | |
| CPU time of the bench (s, one thread) | 844 | 965 | 922 | 931 | 900 planned |

The figures are those of the loop bench in the sign-off run of commit 5e812b2. The band at each
corner is the one that the search reaches at 2 GHz in the model (at ss_hot the search would end in
band 1, and band 0 also locks inside the acquisition window); at ss_cold the loop holds band 2 and
locks at 1.649 V, above the acquisition window but inside the lock window. The static phase error
row asks for the extracted line, which is not drawn yet (see `layout_vcdl` in `signoff/pending`),
and the schematic meets it at every corner. The model now carries the line's thermal drift after
switching starts, the detector's enable delay and the period slope at lock, and agrees within 8%
at tt, ss_cold and ff_cold; at ss_hot the loop started 76 ps from lock rather than 30 and the
settling differs by 64%. The bench's parameter decks now measure the preset band alone.

`make spe_window` runs the loop at tt with the band and frequency that put vctrl 50 mV inside each
end of the lock window, with the trim table's trims, and writes `doc/spe_window.md` (schematic,
cells of commit 5e812b2). The static phase error was -3.86 ps at 0.935 V (band 1, 2.132 GHz) and
-2.75 ps at 1.658 V (band 4, 2.030 GHz), against -3.11 ps at 1.088 V in the sign-off run, so the
worst over the lock window is 3.86 ps at its low end.

The loop bench runs in three steps. It first measures the model's parameters at its corner with
the decks of the `model` bench, and takes from the measured line the vctrl at which the chosen
band starts 30 ps short of one period. A warm-up then powers the macro up from zero with the
detector off, vctrl preset to vpre and the input clock started only for its last 5 ns, and
releases the preset 2 ns before its end. It fails when vbg, vpre or vctrl still move by more
than 2 mV in the 20 ns before the clock starts. Its settled state starts the real run, with vctrl
and the pump's dump node set to the start voltage. The real run holds band and trim at the
corner's codes, enables the detector at 1.5 ns and runs to 24 ns. Lock is declared when the last
ten phase errors lie within 2 ps of each other, their mean is under 10 ps and vctrl ends inside
the lock window (0.9 to 1.7 V). The bench fails when a feedback or reference edge is swallowed or
doubled over those ten cycles. `spe_ps` is the magnitude of the mean phase error over the ten
cycles (`spe_signed_ps` keeps the sign, positive when the feedback is late), `dj_pp_ps` is the
peak-to-peak time-interval error of the phase output on port 0 over the same window, and
`power_mw` is the mean power of both of the macro's rails there. The serializer flops and the
logic inputs that load the outputs run from a 1.2 V source of their own, so their internal power
is not counted. `settle_error_pct` compares the cycles that the transistor loop takes to come
within 10% of its first error's distance from the final error with the cycles that the model
takes from the same first error (`model/compare.py`).

![Lock transient](doc/plots/lock_tt.png)

### Model

The model (`model/`, described in `doc/model.md`) is the loop per reference edge, with the
detector's edge pairing, the pump's UP and DN currents per trim, the line's delay per band, the
fractional latency and the control pole. The `model` bench measures its parameters at the corner
on transistors and then prints the rows below. The trim table in `rtl/trim_table.svh` is written
by `model/trim_table.py` from the parameters of all four corners in `model/params/` (trims 9, 9, 8,
7, 6, 6, 5, 5 for bands 0 to 7).

| Figure (model on schematic parameters) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| bw_min_mhz | 39.7 | 41.9 | 36.8 | 40.6 | at least 30 |
| bw_max_mhz | 56.0 | 55.1 | 52.5 | 53.9 | at most 70 |
| pairing_margin_pct | 28.6 | 28.3 | 25.7 | 13.7 | at least 5 |
| lock_us (RTL under cocotb) | 0.592 | 0.740 | 0.740 | 0.920 | at most 2 |

The figures are those of the `model` bench in the sign-off run of commit 5e812b2. The bandwidth is
taken from the line's gain at a fixed period, and the trim table was generated from the four
corners' parameters of the same cells.

### Line and spacing

The `line` bench runs vcdl with the loads that it has in the macro, every band at the acquisition
window's ends (the rising thresholds that cp_window makes at the corner) and the lock window's top,
with the input period equal to the delay, at the corner's temperature and at -40 C and 125 C.
The figures are those of the sign-off run of commit 5e812b2.

| Figure (line bench, schematic) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| fmin_ghz | 1.304 | no figure | no figure | 1.567 | at most 1.6 |
| fmax_ghz | 2.929 | no figure | no figure | 3.721 | at least 2.2 |
| overlap_pct | 34.4 | no figure | no figure | 33.6 | at least 10 |
| temp_margin_mv | +52.2 | no figure | no figure | -218.2 | at least 0 |
| CPU (s) | 576 | stopped | stopped | 422 | |

dl_vi now sets the line current with rhigh, whose negative temperature coefficient cancels most
of the stage's own drift, so at tt every band acquired at -40 C holds inside the lock window at
125 C and the reverse. At ff_cold and 125 C the stage loads run out of range above about 1 mA a
tail, so the fast bands miss. At ss_hot the bench stops at its own 125 C (band 6 near 805 ps) and
at ss_cold at its own -40 C (band 5 near 793 ps), where the slow bands no longer settle within the
run. Both bands serve no frequency of the range there, but the bench stops all the same.

The `spacing` bench sets vctrl on the rising tap0 to tap8 edge, the one the detector compares, so
that it is one period at 2 GHz in the band that the loop locks in at the corner, with the
converters, guard inverters, sampler and serializer flops in place. It prints the worst adjacent
spacing error over the eight pairs with the wrap at the converter outputs (`mismatch_ps`) and at
the line's own crossings (`line_mismatch_ps`). Over 10 fixed-seed samples a corner in the sign-off
run of commit 8599ba6 (schematic) it gave 63.7 ps at tt and 69.0 ps at ff_cold against 7 ps (mean
plus 3 sigma; 7.1 to 56.2 ps and 4.0 to 61.1 ps a sample), with the line alone at 1.1 to 10.4 ps a
sample. The converters dominate, 5 of 10 samples ran at ss_hot, and at ss_cold the converters do
not switch with the line's phases (`converter_ss_cold` in `signoff/pending`).

### Logic

The logic (`rtl/`) runs on clk_logic, the reference divided by 32. After reset it presets vctrl to
minimum delay and searches for a band by successive approximation from band 4. For each candidate
the preset is held for two cycles and then released, and the windows are read SETTLE cycles after
the first synchronised sample that follows the release. vctrl below the acquisition window (1.05
to 1.55 V) means that the band is too fast, and above it too slow. Inside it with a correct guard
pattern is a hit. The guard reads ph_s as a ring, and a correct lock shows one run of 3 to 5 ones.
Two or more runs are read as a harmonic (too slow), and any other pattern as a line that is too
short (too fast). Either sets `harmonic`. If the approximation ends without a hit, all eight
bands are scanned in order before `search_fail` is set, and the search runs again 256 cycles
later.

After a hit, the band's trim from TRIM_TABLE is applied, and lock is set once vctrl has stayed
inside the acquisition window for LOCK_COUNT cycles. A lock count that has not finished after
LOCK_COUNT + 32 cycles restarts the search. While locked, vctrl outside the lock window (0.9 to
1.7 V) for 4 cycles, or a wrong pattern for 2, sets lol and restarts the search. vctrl leaving the
lock window also clears lock and sets lol straight from the comparators, so the flags are right
even while clk_logic is stopped. After a short excursion the logic counts LOCK_COUNT again rather
than searching. rst_n is asserted asynchronously and released on a clock edge.

| Port | Direction | Width | Use |
|---|---|---|---|
| clk, rst_n | in | 1 | clk_logic and reset |
| reg_addr, reg_wdata, reg_we | in | 4, 8, 1 | register write, synchronous to clk |
| reg_rdata | out | 8 | register read, combinational from reg_addr |
| ph_s | in | 8 | guard samples, retimed by one more flop |
| vc | in | 4 | window comparators (lock low, acquisition low, acquisition high, lock high), through two flops |
| band, trim | out | 3, 4 | band and pump trim, registered |
| preset, pfd_en, fallback | out | 1 | vctrl preset, detector enable, pump fallback, registered |
| lock, lol | out | 1 | lock, and sticky loss of lock |

| Address | Register | Bits |
|---|---|---|
| 0 | CTRL | 0 enable (reset 1), 1 fallback, 2 manual band, 3 manual trim, 4 restart (clears itself) |
| 1 | BAND | 2:0 manual band; reads the band in use |
| 2 | TRIM | 3:0 manual trim; reads the trim in use |
| 3 | STATUS | 0 lock, 1 lol (write 1 to clear), 2 search_fail, 3 harmonic (write 1 to clear), 4 busy |
| 4 to 11 | TRIM_TABLE | 3:0 trim of bands 0 to 7, reset values from `rtl/trim_table.svh` |
| 12 | LOCK_COUNT | reset 16; a write below 1 stores 1 |
| 13 | SETTLE | reset 4; a write below 3 stores 3. A band being tried uses the value in force at each cycle, so a write below the count already reached ends its wait at the next cycle |

The `logic` bench runs 20 cocotb cases that close the RTL around the model (`tb/`), a band search
that can't succeed among them, and an Icarus reset test. It prints `failures = 0` and
`unknown_outputs = 0` (8 s of CPU). The planted fault `tests/faults/logic_lol_two_cycles.patch`
sets loss of lock after two cycles outside the lock window instead of four, and the bench catches
it.

### Block benches

Each block has a deck in `benches/blocks/`, run with `signoff sim signoff/murline.toml BENCH
--corner C` on the schematic (the figures at tt unless named; the cp, cp_recovery and vcdl_step
figures come from such runs of the present cells, the others from runs of earlier sessions'
cells). Apart from `vcdl_step`, these decks are not part of `signoff run`,
because no row reads them, so their figures are not judged there. `vcdl_step` carries three rows
of the project's own: after a 20 mV vctrl step the eight-stage delay must stay within 10% of its
change from 1 ns on, and the line must lose no edge for vctrl from 0 V to the rail. Its post script
`benches/vcdl_step.py` subtracts a reference run without the step, so the slow drift after the
operating point cancels.

| Bench | Figures at the typical corner (schematic) |
|---|---|
| in_buf | 308 mV swing at 4.4 GHz, 2.00 mA |
| div2 | divides 3.2 and 4.4 GHz correctly at all four corners, 50.0% duty, 308 mV swing, 2.91 mA |
| vcdl | before the band bank grew by 15%: eight-stage delay 368 ps (band 0) to 681 ps (band 7) at vctrl 1.30 V, line gain -165 ps/V in band 3, 11.25 mA at 1.30 V with the faster dl_vi |
| pfd | reset time 65.5 ps (57 to 77 ps over the corners), UP minus DN gain 1.07, 4.0 mA |
| cp | UP and DN about 300 uA at trim 7, mismatch within 1.22% at trims 0 and 7 over 0.9 to 1.7 V, amplifier offset within 0.78 mV at tt (1.36 mV at ss_hot), charge per cycle -0.063 fC with the amplifier on, 4.14 mA with the faster dump amplifier |
| cp_recovery | dump node within 18.6 mV of vctrl at the end of a 255 to 271 mV DN-only walk, and within 1.2 mV from 2 to 6 ns after it (worst of three start levels; 18.4 and 5.1 mV at ss_hot, 9.3 and 8.7 mV at ss_cold, 20.7 and 2.2 mV at ff_cold) |
| phases | converter delay 157 ps, 49.9% duty, 2.07 mA at 2.5 V and 3.12 mA at 1.2 V for nine, at most 1.24 V between two terminals of an sg13_lv device of the converters (`lv_stress_v`) and 1.45 V in the kit flops (`lv_stress_kit_v`) |
| div32 | clk_logic 62.5 MHz from 2 GHz, 1.86 mA at 2.5 V and 0.30 mA at 1.2 V |
| vcdl_step | within 10% of the change after 1.328 ns up and 1.329 ns down at tt (1.015 to 2.610 ns over the corners, against 1 ns), 32 edges lost at low vctrl at tt (none at ff_cold, 40 at ss_hot, 88 at ss_cold), each band's sweep in one run with vctrl stepped through its levels |
| bias | VBG 1.200 V (1.196 to 1.203 V over the four corners, within 0.2% over temperature), seven 100 uA outputs, vpre within 2 mV 142 ns after power-up (132 to 184 ns over the corners), back within 2 mV 25 ns after a preset from 0.3 V, 1.51 mA |

Known shortfalls: the pump draws 4.14 mA against its 1.3 mA budget (three lower-power drivers were
tried, see the note on the steering drivers' current), its net charge per cycle drifts to +1.5 to +2.5 fC
at ss_cold, the converters' delay spread under mismatch is 4 to 5 ps a pair against 0.8 ps
budgeted, the sampler flops misread the guard at ss_cold with a 2.2 GHz input, the vcdl bench's
operating point fails at ss_hot for some vctrl (an npn self-heating node turns NaN), the control
path settles in up to 2.6 ns although the replica loop is now damped, band 7 at 1.6 GHz loses its edges at low vctrl at the slow corners, the bias misses
its own 150 ns power-up and 25 ns preset-recovery aims at the slow corners, and div32 is one CML
divider and four kit flops rather than two and three.

### Crossings

`make crossings` runs every block bench, outside CI, at six crossings beyond the four corners
(fast and slow MOS against the other passives and npn, fast and hot at low supply, each rail at
its own extreme, and the converter at 125 C with 2.625 V and 1.14 V). The results, failures
included, are in `doc/crossings.md`, which the script writes. The vcdl bench loses its operating
point at the two hot crossings with slow MOS or low supply, band 7 reaches 614 ps at one fast cold
crossing against 625 ps, and the pump's charge per cycle at 125 C with fast passives reaches
-4.7 fC. The vcdl figures there predate the faster dl_vi and the larger band bank.

## Tools

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, xschem, Icarus Verilog 13 (`iverilog`,
`vvp`), Python 3 with the packages in `requirements.txt` (numpy, scipy, control, cocotb, pytest),
matplotlib for `doc/plots/plot_lock.py`, which writes the lock plot, and `signoff`, the project's
sign-off command, which is installed on the design machine. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make loop` | netlists the cells and runs the whole transistor loop at the typical corner |
| `make logic` | runs the cocotb cases and the Icarus reset test of the logic |
| `make crossings` | runs every block bench at the six crossings beyond the sign-off corners, outside CI, and writes `doc/crossings.md` and `doc/crossings.csv` |
| `make spe_window` | runs the transistor loop at tt near both ends of the lock window, outside CI (about 20 minutes on two cores), and writes `doc/spe_window.md` and `doc/spe_window.csv` |
| `make test` | runs the pytest tests, prints `signoff/pending`, then `signoff run signoff/murline.toml` over every corner |
| `signoff sim signoff/murline.toml BENCH --corner tt` | runs one bench at one corner while you design (command benches: loop, model, line, spacing, logic; block benches: in_buf, div2, vcdl, vcdl_step, pfd, cp, phases, div32, lvl_up, bias) |
| `python3 tb/lock_time.py --params PARAMS.json` | lock time from reset over 1.6 to 2.2 GHz, RTL under cocotb around the model |
| `python3 model/trim_table.py --params model/params/*.json` | writes the trim table from the corners' parameters |

`.ci/run` installs the packages and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and their symbols |
| spice/ | SPICE levels above the leaves and the top level `murline.spice` |
| benches/ | the loop, model, line, spacing and logic benches, block benches in `benches/blocks/`, the model's parameter decks in `benches/params/`, the crossings configuration, and the measurements |
| model/ | the z-domain model, its bandwidth, search and comparison, the trim table, and `model/standins/`, behavioural stand-ins of every block used to close the loop before the transistors (`benches/loop.py --standin`) |
| rtl/, tb/ | the SystemVerilog logic, its cocotb bench and the Icarus reset test |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review, model guide, crossings report, design failure notes, plots |
| tests/ | pytest tests of the measurements, the model and the logic bench's readers, with their cases in `tests/cases/` and the planted faults in `tests/faults/` |
