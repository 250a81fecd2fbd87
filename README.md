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

Every figure below comes from the schematic (xschem leaf cells with estimated wire loads, SPICE
levels above them), run by `signoff run signoff/murline.toml` at the corner named. Nothing is drawn
or extracted yet, and the model, the logic and the line, spacing, noise and supply benches are not
built yet (see `signoff/pending`).

The whole transistor loop locks at all four corners. The table gives what the loop bench printed in
`signoff run signoff/murline.toml` on this tree (schematic, every block on transistors).

| Figure (loop bench, schematic) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | 1 |
| spe_ps | 2.36 | 5.09 | 2.86 | 4.80 | 5 |
| spe_signed_ps | -2.36 | -5.09 | +2.86 | -4.80 | |
| dj_pp_ps | 0.094 | 0.107 | 0.055 | 0.065 | 2 |
| power_mw (both rails) | 73.8 | 60.7 | 62.6 | 89.6 | 75 at tt |
| vctrl at the end (V) | 1.238 | 1.158 | 1.395 | 1.269 | 0.9 to 1.7 |
| error at release (ps) | -50.5 | -79.1 | -32.0 | -46.2 | |
| settle_ns (to within 1 ps of the final error) | 15.3 | 13.8 | 13.5 | 16.0 | |
| band, trim | 3, 7 | 0, 9 | 3, 11 | 6, 5 | |
| CPU time of the bench (s, one thread) | 872 | 884 | 921 | 942 | 900 planned |

The static phase error at ss_hot is over the 5 ps row, and that row also asks for the extracted
line, so it stands in `signoff/pending`. The feedback settles early at three corners and late at
ss_cold. The power row is met at tt with 1.2 mW to spare, and the pump still draws 3.7 mA against
its 1.3 mA budget. Each corner's CPU time covers the warm-up, the operating point and 24 ns of
transient on one thread, with the four loop corners and the four `vcdl_step` corners side by
side, and ss_cold and ff_cold are slightly over the 15 minutes planned. The error at release is
larger than the 30 ps aimed at. The start voltages were chosen from runs with a 100 fF
compensation cap in dl_vi, and with the present 600 fF the control path has not yet followed the
start voltage when the detector is enabled.

The loop bench runs in two steps. A warm-up powers the macro up from zero with the detector off,
vctrl preset to vpre and the input clock started only for its last 5 ns, and releases the preset
2 ns before its end. It fails when vbg, vpre or vctrl still move by more than 2 mV in the 20 ns
before the clock starts. Its settled state starts the real run, with vctrl and the pump's dump
node set to the corner's start voltage (`benches/loop.py`), chosen to put the line about 30 ps
short of one period. The real run holds band and trim at the corner's preset codes, enables the detector
at 1.5 ns and runs to 24 ns. Lock is declared when the last ten phase errors lie within 2 ps of
each other, their mean is under 10 ps and vctrl ends inside the lock window (0.9 to 1.7 V). The
bench fails when a feedback or reference edge is swallowed or doubled over those ten cycles.
`spe_ps` is the magnitude of the mean phase error over the ten cycles (`spe_signed_ps` keeps the
sign, positive when the feedback is late), `dj_pp_ps` is the peak-to-peak time-interval error of
the phase output on port 0 over the same window, and `power_mw` is the mean power of both of the
macro's rails there. The serializer flops and the logic inputs that load the outputs in the bench
run from a 1.2 V source of their own, so their internal power is not counted.

![Lock transient](doc/plots/lock_tt.png)

### Block benches

Each block has a deck in `benches/blocks/`, run with `signoff sim signoff/murline.toml BENCH
--corner tt` on the schematic. Apart from `vcdl_step`, these decks are not part of `signoff run`,
because no row reads them, so their figures are not judged there. `vcdl_step` carries three rows
of the project's own: after a 20 mV vctrl step the eight-stage delay must stay within 10% of its
change from 1 ns on, and the line must lose no edge for vctrl from 0 V to the rail. Its post script
`benches/vcdl_step.py` subtracts a reference run without the step, so the slow drift after the
operating point cancels.

| Bench | Figures at the typical corner (schematic) |
|---|---|
| in_buf | 308 mV swing at 4.4 GHz, 2.00 mA |
| div2 | divides 3.2 and 4.4 GHz correctly at all four corners, 50.0% duty, 308 mV swing, 2.91 mA |
| vcdl | eight-stage delay 368 ps (band 0) to 681 ps (band 7) at vctrl 1.30 V, 1.17 to 1.21 tuning over 1.05 to 1.55 V, line gain -164 ps/V in band 3, tail 570 uA and 11.1 mA at 1.30 V |
| pfd | reset time 65.5 ps (57 to 77 ps over the corners), UP minus DN gain 1.07, 4.0 mA |
| cp | UP and DN 300.4 and 299.9 uA at trim 7 and 0.9 V, mismatch within 0.8% from 0.9 to 1.7 V, thresholds 0.918, 1.068, 1.567 and 1.717 V rising, charge per cycle -0.06 fC with the amplifier on and -1.30 fC in fallback at 1.55 V, 3.69 mA |
| phases | converter delay 157 ps, 49.9% duty, 2.07 mA at 2.5 V and 3.12 mA at 1.2 V for nine |
| div32 | clk_logic 62.5 MHz from 2 GHz, 1.86 mA at 2.5 V and 0.30 mA at 1.2 V |
| vcdl_step | delay change -3.09 ps for +20 mV at vctrl 1.30 V (band 3, 2 GHz), within 10% of it after 1.82 ns (1.51 to 3.11 ns over the corners) with 6% overshoot, 44 edges lost at low vctrl (43 to 80 over the corners) |
| bias | VBG 1.200 V (1.196 to 1.203 V over the four corners, within 0.2% over temperature), seven 100 uA outputs, vpre within 2 mV 142 ns after power-up (132 to 184 ns over the corners), back within 2 mV 25 ns after a preset from 0.3 V, 1.51 mA |

Known shortfalls: the pump draws 3.7 mA against its 1.3 mA budget (a lower-power driver was tried
and lost the gate swing, see `doc/failures/cp-driver-power.md`), its net charge per cycle drifts to
+1.5 to +2.5 fC at ss_cold, the converters' delay spread under mismatch is 4 to 5 ps a pair
against 0.8 ps budgeted, the sampler flops misread the guard at ss_cold with a 2.2 GHz input, the
vcdl bench's operating point fails at ss_hot for some vctrl (an npn self-heating node turns NaN),
the bands tune only 1.17 to 1.21 against 1.22 since the control path was rebuilt, band 7 at
ff_cold reaches 609 ps at 1.05 V against the 625 ps that 1.6 GHz needs, the bias misses its own
150 ns power-up and 25 ns preset-recovery aims at the slow corners, and div32 is one CML divider
and four kit flops rather than two and three.

## Tools

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, xschem, Python 3 with numpy and pytest
(and matplotlib for `doc/plots/plot_lock.py`, which writes the lock plot), and `signoff`, the
project's sign-off command, which is installed on the design machine. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make loop` | netlists the cells and runs the whole transistor loop at the typical corner |
| `make test` | runs the pytest tests of the measurements, prints `signoff/pending`, then `signoff run signoff/murline.toml` over every corner |
| `signoff sim signoff/murline.toml BENCH --corner tt` | runs one bench at one corner while you design (block benches: in_buf, div2, vcdl, vcdl_step, pfd, cp, phases, div32, lvl_up, bias) |

`.ci/run` installs the packages and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and their symbols |
| spice/ | SPICE levels above the leaves and the top level `murline.spice` |
| benches/ | the loop bench, block benches in `benches/blocks/`, and the measurements |
| model/standins/ | behavioural stand-ins of every block, used to close the loop before the transistors, kept for the model's fits (`benches/loop.py --standin`) |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review, design failure notes, plots |
| tests/ | pytest tests of the measurements, with their cases in `tests/cases/` |
