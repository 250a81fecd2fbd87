# Bias: vpre buffer rang on the preset load

With a 50 uA output stage (sg13_hv PMOS 40/2) and a 1 pF Miller capacitor, the vpre buffer rang at
about 11 MHz for 200 ns after a 0.5 pF load at 1 V was switched onto vpre. The output pole, set by
the stage's gm and the 2.5 pF on the node, sat close to the unity-gain frequency.

The output stage now runs 100 uA in a 40/1 PMOS, and the Miller capacitor is 1.5 pF. The same step
now overshoots by about 15 mV and settles within 1 mV in 100 ns at tt.
