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
- The run acquires with 10 ps steps. While the last ten errors still move by 0.1 ps or more, it
  runs on from its own state, and `spe_ps`, `dj_pp_ps` and `power_mw` come from the last ten cycles,
  which must start at least 25 cycles after the last handover. The segments, and the trim gates
  set at the first handover, are described in the section on ss_hot below. The bench first read
  its last cycles with 2.5 ps steps, which the note "Loop bench CPU" shows to be unnecessary.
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
recovered slowly after acquisition") was first blamed, but the drift after it has another cause,
given in the next section.

## The drift at ss_hot: the pump's trim gates

### Seen

In the sign-off run of commit 3182cd9 at ss_hot, vctrl kept falling at 0.3 to 0.5 mV/ns after
acquisition with the dump node within 1 mV of it, and the error rose by about 0.09 ps/ns. The bias
was not the cause: vbg moved by 0.01 mV over the whole run. Nor was the line's temperature: the
stages' thermal nodes moved by 13 mK and 4 mK over the two extensions. The node voltages that the
run saved at 38, 62 and 86 ns showed one slow node in the pump.

| Node (ss_hot, schematic, commit 3182cd9) | Warm-up end (V) | 38 ns (V) | 62 ns (V) | 86 ns (V) |
|---|---|---|---|---|
| x1.icp_ref | 1.000 | 1.258 | 1.261 | 1.264 |
| x1.xcp.xcore.pg0 (trim bit 0) | 1.015 | 1.248 | 1.252 | 1.255 |
| x1.xcp.xcore.pg3 (trim bit 3) | 1.090 | 1.161 | 1.206 | 1.233 |
| x1.vctrl | 1.822 | 1.003 | 0.991 | 0.983 |

### Cause

Each pump segment's mirror gate (pg0 to pg3) is tied to the pump reference icp_ref by a pmos
switch of 1 µm by 0.45 µm when its trim bit is set. The reference follows vctrl, so it stands at
1.00 V in the warm-up, where the preset holds vctrl at 1.82 V, and moves to 1.26 V within a few
nanoseconds of the jump to the start voltage. At ss_hot the switch passes that voltage so weakly
that pg3, the gate of the 96 µm segment, still trailed the reference by 30 mV 86 ns after release.
The up current, and with it the pump's balance and the static phase error, drifted as it rose. The
same gate at ss_cold trails by tens of millivolts as well: after a 200 ns warm-up it stood 23 mV
further from the reference than after the 300 ns one.

The slow gate belongs to the design. It only shows this strongly in the bench because the run
jumps vctrl from the preset to near lock, where the reference moves by up to 260 mV at once. A
switch that passes 1.0 to 1.3 V well at ss_hot (a transmission gate, for example) would remove
the drift. That is a design change, not part of this bench.

### Attempt

From the 38 ns state of that run, pg0 and pg3 were set to the reference and the run went on 24 ns
with 10 ps steps. The error settled within about 20 ns at +2.50 ps, with a ten-cycle change of
0.012 ps at 62 ns, against 0.376 ps for the run left as it was.

### Fix in the bench

The run now has two segments. It acquires to 24 ns with 10 ps steps and then starts an 18 ns
segment from that state with every gate whose trim bit is set at the pump reference's value, the
DC value an ideal switch would give it. When the last ten errors still move by 0.1 ps, the run goes
on 18 ns more, once. `spe_ps`, `dj_pp_ps` and `power_mw` come from the last ten cycles, which must
start at least 25 cycles after the last handover.

The gate start speeds the settling at every corner, not only at ss_hot. At ss_hot it is still
incomplete: the reference at 24 ns stands 7 mV below its final value, and the gates then settle
about 10 mV above the reference (pg0) or still rise through it (pg3). The run therefore needs its
one extension at ss_hot, and it meets loop_settled there with a change of 0.088 ps while the
error still rises slowly.

The settled error now differs from what the old bench read on the drifting gates. At ss_cold it is
-0.52 ps against +0.13 ps, and at ss_hot +2.04 ps against +1.66 ps.

### Results

The figures come from `signoff sim signoff/murline.toml loop --corner C` on the schematic, with
the bench of commit 9fec938 at tt and ff_cold and of commit 0d7159f at ss_hot and ss_cold. The
"before" figures are those of the sign-off run of commit 3182cd9.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| locked, before and now | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| spe_ps, before | 1.209 | 1.658 | 0.128 | 3.744 |
| spe_ps | 1.152 | 2.038 | 0.515 | 3.767 |
| spe_change_ps, before | 0.071 | 0.150 | 0.011 | 0.069 |
| spe_change_ps | 0.016 | 0.088 | 0.035 | 0.013 |
| dj_pp_ps, before | 0.009 | 0.004 | 0.003 | 0.008 |
| dj_pp_ps | 0.004 | 0.001 | 0.007 | 0.001 |
| power_mw, before | 73.43 | 61.41 | 62.35 | 93.70 |
| power_mw | 73.50 | 61.47 | 62.45 | 93.88 |
| start_error_ps, before | -38.63 | -69.09 | -41.55 | -28.38 |
| start_error_ps | -34.96 | -77.14 | -41.55 | -31.84 |
| tau_transistor_ns, before | 4.10 | 2.43 | 6.88 | 5.43 |
| tau_transistor_ns | 4.66 | 2.28 | 11.98 | 4.65 |
| settle_error_pct, before | 30.5 | 1026.9 | 34.7 | 41.6 |
| settle_error_pct | 34.8 | 1240.5 | 53.6 | 29.7 |

The shorter warm-up ends with the input divider and the phase outputs in the other of their two
states at tt, ss_hot and ff_cold, so the line starts in another part of its cycle and the first
error differs by 3 to 8 ps. `settle_ns` now marks the handover's kick at 24 ns more than the
approach, as it marked the old read's handover at 38 ns.

`tau_transistor_ns` at ss_cold moved from 6.88 to 11.98 ns although the two approaches differ
by at most 0.55 ps cycle for cycle over the first 24 ns. The fit covers only the 15 to 17 cycles before the error
comes within 5% of its final value, three of them before the error turns, and the final value
itself moved by 0.64 ps with the trim gates. The figure is that fragile at ss_cold, and the
comparison with the model (model_agreement) was missed at every corner before and still is.

### Design fix

cp_core has since taken an n switch beside each trim gate's p switch (see the note on the pump's
trim gates). With it the ss_hot run settles without its extension, with a ten-cycle change of
0.037 ps (`signoff sim signoff/murline.toml loop --corner ss_hot`, schematic, commit 9a3b739).
The bench still starts the gates at the reference after acquisition, which is now close to what
the circuit does on its own.
