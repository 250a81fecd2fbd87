# Loop bench: figures read on an error that was still moving

## Seen

The loop bench read its static phase error, jitter and power over the last ten cycles of a 24 ns
run while the error still crept towards lock. At tt the error went from -3.18 to -2.75 ps over the
last 2.5 ns, and a straight line through the last ten errors moved by 0.85 ps
(`signoff sim signoff/murline.toml loop --corner tt`, schematic, commit 0b5c062). The lock test,
ten errors within 2 ps of each other, accepted it.

## What the creep is not

The warm-up started the input clock only 5 ns before its end, and every npn13G2 has a thermal node
with rth times cth of 4.87 ns (nx = 1, the only size in the macro), so the line was not thermally
settled when the real run began. Runs of the tt deck from the warm-up's state, with 10 ps steps,
showed that this is not what made the tail slow.

| Start of the real run (tt, schematic, 10 ps steps) | Error at release (ps) | Change over the last ten cycles at 24 ns (ps) |
|---|---|---|
| As before | -37.4 | 0.85 |
| Thermal nodes at their switching values with vctrl at vpre | -39.5 | 0.80 |
| Thermal nodes at their switching values with vctrl at lock | -39.4 | 0.80 |
| As above, and the pump amplifier, dl_vi and the line's bias nodes solved at the start voltage | -32.7 | 0.74 |

The thermal start moves the error by about 2 ps early in the run and by 0.3 ps at its end, and the
power at vpre or at the lock voltage makes no difference. The start voltage matters for the
control path (dl_vi takes about 3 ns to follow the jump from vpre) but not for the tail.

## Cause

The dump node leaves vctrl while the detector pulses DN alone during acquisition, and the pump
amplifier brings it back slowly. In the tt run of the new bench it stood 193 mV above vctrl 4 ns
after release, 33 mV at 12 ns and within 10 mV from 16 ns on, and the charge shared at each switch
change-over moved the error with it. Near lock the error approaches its final value with a time
constant of about 7 ns, against the 4 ns that the loop's gain per cycle gives. A start closer to
lock (-10 ps) did not shorten the tail.

## The handover

A second segment started from the first one's saved state solves an operating point for the
devices' inner nodes, which the state does not carry. At tt that kicked the next two or three
errors by up to 0.7 ps. The change from 10 ps to 2.5 ps steps moved the loop's balance as well:
the dump node settled 4.5 mV above vctrl instead of 1.9 mV, the error stepped by about -0.6 ps
and came back with the same slow time constant. With only two cycles of guard, the read window
moved by 0.48 ps at tt and 0.54 ps at ss_cold, and `dj_pp_ps` rose to 0.21 and 0.60 ps. Continued
with 10 ps steps, the same handover at tt left the error on its trend after three cycles.

## Fix

The bench now starts settled and waits for the loop:

- The warm-up runs the input clock for its last 6 ns and takes the node voltages 3 ns before its
  end and at its end. Each npn thermal node is a single pole fed by the device's mean power, so the
  real run starts it at its switching value, extrapolated from the two samples with the device's
  rth times cth from the kit's model.
- The run acquires to 38 ns with 10 ps steps. While the last ten errors of the acquisition still
  move by 0.25 ps or more, it runs 24 ns more from its own state, up to three times. It then runs
  36 more cycles with 2.5 ps steps, started from the acquisition's state. `spe_ps`, `dj_pp_ps` and `power_mw` come from the last ten
  cycles, which start 26 cycles into the second segment.
- `spe_change_ps` is the change of a straight line through the last ten errors. The bench fails
  when it reaches 0.1 ps. `tau_transistor_ns` is the time constant of the error's approach to lock,
  fitted as in the model comparison.
- The model comparison sees a line that has switched since long before the release, so the model's
  thermal drift term adds nothing.

## Results

The new bench's figures come from `signoff sim signoff/murline.toml loop --corner C` on the
schematic. The "before" figures are those of the sign-off run of commit 5e812b2.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| spe_ps, before | 3.11 | 4.69 | 0.70 | 3.59 |
| spe_ps | 1.20 | 1.70 (not settled) | 0.08 | 3.74 |
| spe_change_ps | 0.072 | 0.147 | 0.006 | 0.070 |
| dj_pp_ps, before | 0.082 | 0.058 | 0.146 | 0.047 |
| dj_pp_ps | 0.009 | 0.004 | 0.005 | 0.009 |
| power_mw | 72.58 | 60.70 | 61.62 | 92.68 |
| vctrl_v | 1.0759 | 0.9773 | 1.6392 | 1.3955 |
| tau_transistor_ns | 4.55 | 2.43 | 5.10 | 5.59 |
| tau_model_ns | 5.14 | 4.76 | 4.37 | 5.59M |
| settle_error_pct, before | 0.4 | 64.1 | 7.8 | 4.9 |
| settle_error_pct (count, tau, sequence) | 24.4 (24.2, 13.0, 24.4) | 95.8 (14.4, 95.8, 51.3) | 24.5 (23.5, 14.3, 24.5) | 35.1 (35.1, 17.5, 20.9) |

Settled, the static phase error is smaller at tt and ss_cold than the creeping figure that the
old bench read, and slightly larger at ff_cold. The ripple jitter is about a tenth of the old
figure. The settling comparison now takes the largest of three errors and sees no thermal drift
in the model, so it misses its 20% at tt, ss_cold and ff_cold (model_agreement).

At ss_hot the loop does not settle within the bench's run. The dump node stood 324 mV above vctrl
8 ns after release and came back within 10 mV only about 30 ns after release. From then on the
error rose by about 0.09 ps/ns while vctrl fell by 0.45 mV/ns. The ten-cycle change was 0.41 ps
at 38 ns, 0.37 ps at 62 ns and 0.22 ps at 86 ns with 10 ps steps, and 0.147 ps over the read
window that ends at 104 ns, so the bench fails at ss_hot. The error there had crossed zero and
read +1.70 ps. The pump amplifier's recovery at ss_hot (see the note "cp: dump amplifier
recovered slowly after acquisition") needs work before the settled figures can be read at that
corner.
