# cp: dump amplifier recovered slowly after acquisition

In the loop bench the dump node did not follow vctrl during acquisition. While the detector pulsed
DN alone, the idle UP current flowed into the dump node, and the node rose 200 to 340 mV above
vctrl. At the end of the 24 ns run it was still 174 mV away at ss_hot (-19 mV at tt, +13 mV at
ss_cold, 1 mV at ff_cold, loop bench waveforms of the schematic). The charge shared at each
switching edge then moved the feedback early, which gave most of the 5.09 ps static phase error
at ss_hot.

A pump deck of its own, with vctrl held at 1.3 V and 60 ps DN-only pulses at 2 GHz, showed the
cause. The amplifier's 50 uA standing sink left the class-AB sink through the follower to carry the
36 uA of average idle current, and the output rang at about 50 MHz for over 20 ns (peak 119 mV at
tt and 141 mV at ss_hot). A larger first-stage tail (80 uA) with the same or a smaller Miller
capacitor made the ringing grow, so the loop's phase margin was the limit and not the slew rate.

The standing sink M7 was raised from 50 to 150 uA (w 5u to 15u). The output stage then stays
linear under one-sided pulses. In the same deck the dump node peaks at 51 mV (tt) and 63 mV
(ss_hot) and settles to its finite-gain error of about -26 mV within 8 ns, with no ringing. The
amplifier's offset at lock stays within 1.2 mV over 0.9 to 1.7 V (cp bench at tt), and the pump
draws 0.1 mA more (3.78 mA at tt).
