# Bias: vpre buffer ran out of headroom at ss_hot

The first vpre buffer followed the 1.8 V top of the ladder with an NMOS input pair and a PMOS mirror
load. At ss_hot (2.375 V, 125 C) the output PMOS needed 1.37 V of gate drive, so the first-stage
output sat at 1.0 V, only 0.12 V above the tail node. The input device went into triode, the gain
collapsed, and vpre came out at 1.784 V. The PMOS that fed the ladder top also had only 0.575 V
across it at 2.375 V.

The ladder now ends at vref3 (1.7 V), and the vpre buffer takes the 1.3 V tap with a gain of 18/13
from an rppd divider, so both buffers have their input pairs at 1.3 V. The output PMOS runs at the
current density of the mirror load, so the first-stage output stays near the load's gate voltage at
every corner.
