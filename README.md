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

The first transistor loop does not lock yet at any corner. The table gives what the loop bench
printed in `signoff run signoff/murline.toml` on this tree (schematic, every block on transistors).

| Figure (loop bench, schematic) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| locked | 0 | 0 | no value | 0 | 1 |
| spe_ps | 141.5 | 122.7 | no value | 25.8 | 5 |
| dj_pp_ps | 0.44 | 1.56 | no value | 0.25 | 2 |
| power_mw (both rails) | 62.7 | 53.6 | no value | 88.1 | 75 at tt |
| vctrl at the end (V) | 0.12 | 1.78 | no value | 1.93 | 0.9 to 1.7 |
| CPU time of the bench (s, one thread) | 1535 | 1513 | 1388 | 1567 | 900 planned |

At ss_cold the feedback taps never switch after the detector is enabled, and the bench stops
with no edges. At tt vctrl first rises towards 1.7 V after the preset is released, then falls to
the bottom rail while the feedback is late by 130 to 250 ps (see the plot). The power row is met at
tt. The other figures come from an unlocked loop and are not met. Each unmet row stands in
`signoff/pending` with its reason. The CPU time of each corner (warm-up, operating point and 30
ns of transient, with four corners side by side) is over the 15 minutes planned for the loop deck.

The loop bench runs in two steps. A warm-up powers the macro up from zero with vctrl preset and
the input clock started only for its last 5 ns, and its settled state starts the real run. The
real run holds band and trim at the corner's preset codes, releases the preset (vctrl at vpre,
1.8 V, where the line runs fast) 1.5 ns before the detector is enabled at 3 ns, and runs to
30 ns. Lock is declared when the last ten phase errors lie within 2 ps of each
other, their mean is under 10 ps and vctrl ends inside the lock window (0.9 to 1.7 V). `spe_ps` is
the magnitude of the mean phase error over those ten cycles (`spe_signed_ps` keeps the sign,
positive when the feedback is late), `dj_pp_ps` is the peak-to-peak time-interval error of the
phase output on port 0 over the same window, and `power_mw` is the mean power of both rails there.

![Lock transient](doc/plots/lock_tt.png)

### Block benches

Each block has a deck in `benches/blocks/`, run with `signoff sim signoff/murline.toml BENCH
--corner tt` on the schematic. These decks are not part of `signoff run`, because no locked row
reads them, so their figures are not judged there.

| Bench | Figures at the typical corner (schematic) |
|---|---|
| in_buf | 308 mV swing at 4.4 GHz, 2.00 mA |
| div2 | divides 3.2 and 4.4 GHz correctly at all four corners, 50.0% duty, 308 mV swing, 2.91 mA |
| vcdl | eight-stage delay 390 ps (band 0) to 718 ps (band 7) at vctrl 1.30 V, 1.21 to 1.26 tuning over 1.05 to 1.55 V, line gain about -200 ps/V at 2 GHz, 8.9 mA at 1.30 V |
| pfd | reset time 65.5 ps (57 to 77 ps over the corners), UP minus DN gain 1.07, 4.0 mA |
| cp | UP and DN 300.4 and 299.9 uA at trim 7 and 0.9 V, mismatch within 0.8% from 0.9 to 1.7 V, thresholds 0.918, 1.068, 1.567 and 1.717 V rising, charge per cycle -0.06 fC with the amplifier on and -1.30 fC in fallback at 1.55 V, 3.69 mA |
| phases | converter delay 157 ps, 49.9% duty, 2.07 mA at 2.5 V and 3.12 mA at 1.2 V for nine |
| div32 | clk_logic 62.5 MHz from 2 GHz, 1.86 mA at 2.5 V and 0.30 mA at 1.2 V |
| bias | VBG 1.200 V (1.196 to 1.203 V over the four corners, within 0.2% over temperature), seven 100 uA outputs |

Known shortfalls of the first cut: the pump draws 3.7 mA against its 1.3 mA budget, its net
charge per cycle drifts to +1.5 to +2.5 fC at ss_cold, the converters' delay spread under mismatch
is 4 to 5 ps a pair against 0.8 ps budgeted, the sampler flops misread the guard at ss_cold with a
2.2 GHz input, the vcdl bench does not converge at ss_hot for vctrl at or below 1.1 V, bands 6 and 7
tune 1.21 against 1.22, and div32 is one CML divider and four kit flops rather than two and three.

## Tools

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, xschem, Python 3 with numpy and pytest,
and `signoff`, the project's sign-off command, which is installed on the design machine. Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make loop` | netlists the cells and runs the whole transistor loop at the typical corner |
| `make test` | runs the pytest tests of the measurements, prints `signoff/pending`, then `signoff run signoff/murline.toml` over every corner |
| `signoff sim signoff/murline.toml BENCH --corner tt` | runs one bench at one corner while you design (block benches: in_buf, div2, vcdl, pfd, cp, phases, div32, lvl_up, bias) |

`.ci/run` installs the packages and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and their symbols |
| spice/ | SPICE levels above the leaves and the top level `murline.spice` |
| benches/ | the loop bench, block benches in `benches/blocks/`, and the measurements |
| cells/generators/ | the scripts that write the schematics and symbols of the vcdl, cp, pfd, cml2cmos and lvl_up cells (`tests/test_generators.py` checks that they still write the committed files) |
| model/standins/ | behavioural stand-ins of every block, used to close the loop before the transistors, kept for the model's fits (`benches/loop.py --standin`) |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review, design failure notes, plots |
| tests/ | pytest tests of the measurements, with their cases in `tests/cases/` |
