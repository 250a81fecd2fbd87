# pfd: runt reset from the gate

The first working pfd drove the flops' reset transistors straight from the AND gate, or from a
300 mV buffer. The reset line rose to only 2.35 to 2.37 V at tt, just under the flops' high level
of 2.38 V, because the flops started to clear and ended the pulse before it had risen. How fast
each flop cleared then depended on how far its own outputs had settled, so the flop that had
switched earlier cleared later. The UP minus DN width moved 1.20 to 1.29 ps per ps of input offset
instead of 1.

The gate now drives one buffer with 370 mV swing, and the buffer alone drives rst. The reset line
reaches about 2.45 V, and the gain is 1.03 to 1.10 over the corners.
