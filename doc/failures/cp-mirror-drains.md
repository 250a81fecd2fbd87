# cp: UP and DN mismatch from mirror drain voltages

The first pump took the DN reference from a PMOS copy of icp_ref into a diode-connected NMOS. The
icp_ref diode sat at 1.17 V across it while the UP sources had 0.37 V, and the NMOS reference had
0.85 V while the sinks had 0.5 V, so UP came out at 285 uA and DN at 266 uA (7% mismatch) at trim 7.

Each reference now runs through a copy of its switch, biased at the switch's on level: the icp_ref
diode and the sink reference copy see the drain voltages of the pump itself. The mismatch at trim 7
fell under 1% at the typical corner.
