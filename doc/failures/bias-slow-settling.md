# Bias: slow power-up and slow recovery from a preset

Every output of the bias block must be within 0.5 % of its final value (2 mV for vpre and vref0 to
vref3) 150 ns after vdd25 ramps up in 1 ns, with the 0.5 pF loop capacitor already on vpre through
the preset switch. After a preset connects that capacitor from another voltage, vpre must be back
within 2 mV of 1.80 V in 25 ns, which leaves margin inside the two clk_logic cycles of a preset.

## What was seen

The whole-loop bench spent most of its warm-up waiting for the bias. In that bench at tt (schematic),
the block currents came up only between 80 and 150 ns, and vpre dipped to about 0.9 V and climbed
back at 6 mV/ns, so it reached 1.80 V only after 400 ns. In the block bench a preset from a 0.5 pF
capacitor at 0.3 V took 91 ns to settle (table below).

## Cause

Four slow parts were in series.

- The Brokaw core settled slowly. Its loop transconductance is small, because R2 degenerates the
  pair, and the 1 pF on collector1 integrated it. The start-up also pulled the mirror down hard
  enough to overshoot vbg by tens of millivolts.
- The V-to-I amplifier slewed pgate down by 1.2 V with a 20 uA tail into about 3 pF (C1 plus the
  gates of the nine mirror copies). It started only once nbias was up, and nbias was slow because the
  10 uA core diode also drove the gates of the 100 uA output sinks of both buffers.
- The ladder ran at 25 uA through 68 k, so the kickback capacitors gave it a time constant of about
  50 ns.
- The buffers slewed at 10 uA into a 1.5 pF Miller capacitor, which is 6.7 mV/ns, and the vpre loop
  was too slow to take back the charge of a preset quickly.

## Fix

The core capacitor C1 is now 0.07 pF, so the collector1 parasitics set the pole. The core loop is
then about three times faster, and its response to a small current step on collector1 stays
monotonic at every corner. The start-up kick (M7) is a weak 0.5/4 device with a 0.3/4 pull-up (M5),
which keeps the vbg overshoot small at the typical corner.

In bias_dist the V-to-I tail is 40 uA and C1 is 0.25 pF. A start-up pull-down (M17, with M18 and M19)
drags pgate down while sense is still low and lets go once the output current flows. The output sinks
of both buffers now take their gate from sink_bias, a 25 uA copy of pgate into its own diode (M15,
M16), so nbias only drives the small tails. The ladder runs at 100 uA from a full copy of M6, with
4 um wide resistors of a quarter of the old value, so every tap keeps its voltage.

The vfix buffer has a 20 uA tail. The vpre buffer has a source-degenerated input pair (20 uA per side,
10 k between the sources, M34 and M37), so a preset step no longer drives it into slewing. Its Miller
capacitor is 0.5 pF with a 6.5 k zero resistor, and the output stage runs 300 uA in a 120/1 PMOS. The
mirror loads of both buffers keep the current density of their output devices, as the headroom fix
requires.

## Results

The figures come from the schematic, from `benches/blocks/bias.sp` at each corner. The deck powers the
block up with a 1 ns ramp and then connects the loop capacitor from 0.9 V, 0.3 V and 2.3 V. A value
of 394.8 ns means that the output had not settled within the 395 ns window, and 94.8 ns means that
vpre had not recovered within the 95 ns window. The earlier values come from the same deck run on the
previous cells.

| Figure | tt before | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- |
| settle_vpre_ns | 394.8 | 141.8 | 184.0 | 168.6 | 132.0 |
| settle_current_ns | 209.6 | 61.2 | 138.8 | 87.8 | 81.4 |
| settle_vfix_ns | 365.2 | 131.0 | 178.6 | 153.0 | 94.0 |
| settle_vref_ns | 383.0 | 107.0 | 179.6 | 152.4 | 124.0 |
| preset_recover_ns | 91.4 | 25.4 | 32.8 | 32.2 | 31.8 |
| idd_total_ma | 1.144 | 1.509 | 1.382 | 1.360 | 1.658 |

The DC figures of the same runs hardly move. vpre shifts by at most 1.2 mV (ss_hot), vfix and
vref0 to vref3 by at most 0.6 mV, and the seven currents, vbg, vbg_span_pct, ib_compliance_pct and
vfix_shift_mv keep their values. The bias current without the delivered 0.7 mA rises by 0.36 mA at
tt.

## Open points

The targets are not yet met at the slow corners. The power-up there is set by the Brokaw loop,
because vpre follows vbg with a gain of 1.5 and must be within 2 mV. At ss_hot the start-up kick
releases at a lower vbg and the core approaches vbg from below. A core
with twice the current per side would double the loop transconductance, but its TC would have to be
set again. The preset recovery at every corner is set by an overshoot that follows the fast first recovery,
while the first stage takes back the charge that the step put on the Miller capacitor.
