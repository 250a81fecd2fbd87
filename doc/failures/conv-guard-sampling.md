# phases: guard samplers read zeros at ss_cold

## Seen

With the guard taken from one small inverter (0.5u/0.75u) on the converter's first inverter output,
the nine samplers read all zeros at ss_cold in the phases bench, where four neighbouring phases
should read one. The typical and ff_cold corners were correct.

## Cause

At ss_cold the first inverter output ramps slowly, so the guard rose over about 120 ps. The kit
flop's input inverter then lagged the guard by about 110 ps and the master latch had not flipped
when the clock closed it.

## Fix

The guard is a two-inverter chain (0.3u/0.6u, then 0.5u/0.9u) from the other first inverter output,
with a dummy first inverter on the out side to keep the loads equal. The samplers at ss_cold now
read four neighbouring phases as one.
