# cp: dump amplifier could not sink the idle source current

The first cp_amp had a class A output with a 100 uA NMOS sink. While DN was steered alone, the idle
UP current (0.3 mA) flowed into the dump node, the amplifier could not take it, and the dump node
rose to 2.38 V. The source node followed to 2.42 V, the off UP switch (gate at 1.66 V) leaked 19 uA
into vctrl, and DN read 281 uA against 299 uA with a steady vctrl.

A second sink device was added, driven from the first-stage output through an NMOS source follower,
so the output stage is push-pull. It sinks 0.3 mA with the dump node 7 mV from vctrl. The follower
and the sink are switched off with the rest of the amplifier in fallback.
