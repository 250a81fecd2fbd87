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

RESULTS_TABLE

The loop bench runs in two steps. A warm-up powers the macro up from zero with the input clock
stopped, and its settled state starts the real run, in which the detector is enabled after 3 ns with
vctrl set away from lock. Lock is declared when the last ten phase errors lie within 2 ps of each
other, their mean is under 10 ps and vctrl ends inside the lock window (0.9 to 1.7 V). `spe_ps` is
the magnitude of the mean phase error over those ten cycles (`spe_signed_ps` keeps the sign,
positive when the feedback is late), `dj_pp_ps` is the peak-to-peak time-interval error of the
phase output on port 0 over the same window, and `power_mw` is the mean power of both rails there.

![Lock transient](doc/plots/lock_tt.png)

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
| model/standins/ | behavioural stand-ins of every block, used to close the loop before the transistors, kept for the model's fits |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review, design failure notes, plots |
| tests/ | pytest tests of the measurements, with their cases in `tests/cases/` |
