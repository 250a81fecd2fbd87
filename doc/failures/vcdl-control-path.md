# vcdl: slow control path

The delay of the line follows vctrl through a chain of bias nodes. dl_vi turns vctrl into a
current across an rppd, a PMOS copy of that current feeds the vnt diode, vnt sets the ten stage
tails and the replica tail, and dl_replica moves vpb, the gate of the PMOS triode loads, until the
replica half stage swings 0.3 V. Every node of that chain lies between a change of vctrl and a change
of delay, so each must be fast against the loop, whose gain per cycle is about 0.1 at 2 GHz.

## Seen

The first transistor loop never locked. In the loop bench at tt (schematic, first design, with the
warm-up mended as described in the loop note), the detector drove vctrl from 1.80 V down to 0.28 V
over 20 ns while the phase error only moved from -74 ps to -45 ps. An AC run of the line alone at
tt put the -3 dB points from vctrl at 100 MHz for the dl_vi output, 61 to 67 MHz for vnt and 15 to
18 MHz for vpb. The vcdl bench's edge sweep also lost every edge below vctrl = 0.5 V in band 0 at
2.2 GHz, because the tails carried only 12.5 uA there.

## Cause

The dl_vi amplifier ran a 3 uA tail into 60 um PMOS gates and a 150 fF cmim. vnt was the gate of
ten 48u/1u tails, about 2 pF, on a 12u/1u diode at about 130 uA. vpb carried a 1 pF cmim behind a
replica amplifier with a 50 uA tail, so the replica loop closed near 20 MHz. At a fixed vpb the delay
also depends on the tail current, so speeding up vpb alone does not help.

## Fix

- dl_vi: a 50 uA error pair of 6u/0.5u devices, so node x carries little gate load, a 40u/0.5u
  source into a 3.0k rppd, a 100 uA offset sink from an ibias copy, and a 1:1 copy into the vnt
  diode.
  A 600 fF cmim on the amplifier output keeps the loop free of overshoot.
- dl_stage: tails of 24u/0.5u, the same device as the vnt diode, so vnt carries half the gate area.
- dl_replica: the half stage on vnt, npn followers into an npn pair with 8.8k rppd loads and a
  55 fF cmim on the output node as the dominant pole, and an npn follower at 500 uA onto vpb. No
  cmim on vpb.

The step bench `benches/blocks/vcdl_step.sp` (schematic, in `signoff run`) now shows the
eight-stage delay within 10% of its change 1.82 ns after a 20 mV step at tt, 1.51 ns at ff_cold,
1.82 ns at ss_cold and 3.11 ns at ss_hot, with at most 10% overshoot. With a 100 fF cap on the dl_vi
output the delay reached 90% within about 1 ns but overshot by 18 to 34%, so it left the 10% band
only after 1.8 to 3.1 ns. The 1 ns rows are not met yet. The next limit is the dl_vi amplifier
itself: its mirror pole and node x keep its compensation large.

The line still stops passing edges at low vctrl (44 to 80 edges lost over the corners in the same
bench). The 100 uA sink on node x gives an offset only while x stays above about 0.1 V, so at
vctrl = 0 the tails carry no current. An operating-point sweep of the line at tt, made outside the
repository, put the stage swing at 290 mV at vctrl = 1.3 V, 250 mV at 0.5 V and 170 mV at 0.1 V.

The line's current at 1.30 V rose from 8.9 mA to 11.1 mA (vcdl bench, tt), and its delays fell by
about 7% (band 3: 492 ps against 519 ps at 1.30 V), so the bands now tune only 1.17 to 1.21 over the
acquisition window.
