# vcdl: slow control path

The delay of the line follows vctrl through a chain of bias nodes. dl_vi turns vctrl into a
current across an rppd, a PMOS copy of that current feeds the vnt diode, vnt sets the ten stage
tails and the replica tail, and dl_replica moves vpb, the gate of the PMOS triode loads, until the
replica half stage swings 0.3 V. Every node of that chain lies between a change of vctrl and a change
of delay, so each must be fast against the loop, whose gain per cycle is about 0.1 at 2 GHz.

## Attempt 1: rebuild of dl_vi and dl_replica

### Seen

The first transistor loop never locked. In the loop bench at tt (schematic, first design, with the
warm-up mended as described in the loop note), the detector drove vctrl from 1.80 V down to 0.28 V
over 20 ns while the phase error only moved from -74 ps to -45 ps. An AC run of the line alone at
tt put the -3 dB points from vctrl at 100 MHz for the dl_vi output, 61 to 67 MHz for vnt and 15 to
18 MHz for vpb. The vcdl bench's edge sweep also lost every edge below vctrl = 0.5 V in band 0 at
2.2 GHz, because the tails carried only 12.5 uA there.

### Cause

The dl_vi amplifier ran a 3 uA tail into 60 um PMOS gates and a 150 fF cmim. vnt was the gate of
ten 48u/1u tails, about 2 pF, on a 12u/1u diode at about 130 uA. vpb carried a 1 pF cmim behind a
replica amplifier with a 50 uA tail, so the replica loop closed near 20 MHz. At a fixed vpb the delay
also depends on the tail current, so speeding up vpb alone does not help.

### Fix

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

## Attempt 2: faster dl_vi amplifier and a floor on x

### Cause

An operating point of the line at tt (schematic, a short deck of vcdl with its loads, made outside
the repository) showed why attempt 1 was slow. The error pair ran at 24 uA a side with a gm of
0.24 mS, and the 8u/1u mirror carried only 0.1 mS into about 55 fF, so the mirror pole sat near
290 MHz. The loop gain of the amplifier, broken at the x input of the pair, crossed 0 dB at 190 MHz
with the 600 fF cmim and only at 530 MHz with none, because the gates of M5 and M7 alone put about
130 fF on node g. The AC response from vctrl fell by 3 dB at 250 to 280 MHz at x, vnt and vpb alike,
so the amplifier set the pace and the vnt and replica stages followed within a few percent.

At vctrl = 0 the amplifier pulled x to ground, where the 100 uA sink has no headroom, and the tails
carried no current. A DC sweep at tt put the stage swing at 0.17 V for vctrl = 0.1 V.

### Fix

- The error pair is 12u/0.5u (two fingers) on a 150 uA tail, and the mirror is 4u/0.5u, so the
  mirror pole moves above 2 GHz.
- The compensation is a 500 fF cmim (18.5 um square) behind a 2u/2.5u rppd (R3), whose zero near
  2 GHz cancels the pole at node x. The loop then crosses near 650 MHz with about 75 degrees of
  phase margin at tt.
- A third input device M16, in parallel with the vctrl input, takes its gate from vfloor, a 25 uA
  copy of ibias across a 53 um rppd (0.69 V at ss_hot, 0.74 V at tt, 0.78 V at ss_cold, 0.80 V at
  ff_cold). The amplifier then holds x at the larger of vctrl and vfloor, so the tails keep about
  0.35 mA at vctrl = 0. At vctrl = 1.05 V node x stays within 2.5 mV of vctrl at every corner, so
  the acquisition window keeps its range and gain.

dl_replica and dl_stage are unchanged. The block draws 0.17 mA more from the 2.5 V rail at
vctrl = 1.3 V (DC sweep of the short deck at tt, 11.27 mA against 11.10 mA).

### Result

`signoff sim signoff/murline.toml vcdl_step --corner C` (schematic). The tt and ss_hot runs were
counted again with the fixed post script described below:

| Corner | Settle up (ns) | Settle down (ns) | Overshoot (%) | Lost edges | CPU (s) |
|---|---|---|---|---|---|
| tt | 1.06 | 1.07 | 9.8 | 32 | 758 |
| ss_hot | 1.63 | 1.63 | 15.8 | 80 | 1025 |
| ss_cold | 2.58 | 2.58 | 15.6 | 55 | 1334 |
| ff_cold | 0.76 | 0.76 | 7.2 | 14 | 993 |

The vcdl bench at tt (schematic, 346 s of CPU) gives a line current of 11.25 mA at
vctrl = 1.30 V against 11.07 mA before, band 3 at 490.7 ps against 491.7 ps, and a band 3 gain of
-164.9 ps/V as before. The loop bench at tt (schematic, 922 s) still locks from 1.41 V, with
-30.2 ps at release, a static phase error of 1.39 ps, vctrl 1.217 V at the end and 73.90 mW.

Attempt 1 gave 1.82, 3.11, 1.82 and 1.51 ns, and 44, 80, 55 and 43 lost edges. The 1 ns rows are
met at ff_cold only, and ss_cold became slower.

Three effects remain, each seen in the short deck:

- The delay overshoots even for an ideal vpb step. With vpb driven by a source and stepped by
  -10 mV in 20 ps (tt), the eight-stage delay moved by -3.3 ps but passed -4.9 ps after 0.3 to
  0.5 ns, so the stage itself answers vpb with a lead. A control path that is fast and free of
  overshoot at vpb still gives an overshoot of the delay.
- The replica loop is underdamped. The gain from vnt to vpb peaks by 11 dB near 1.5 GHz at tt,
  18 dB at ss_cold and 26 dB at ff_cold. At ss_cold the delay after the step rings by about
  0.4 ps (13% of the change) for more than 2 ns, which sets the 2.58 ns. With an earlier amplifier
  setting, a cmim of 8 um square on node cb instead of 6 um slowed tt from 1.32 to 1.57 ns, so
  damping by the dominant pole alone costs speed.
- At ss_hot the AC response from vctrl falls by 3 dB at 375 MHz at x and at 315 MHz at vnt, below
  the 350 MHz asked for.

The edges lost at tt are all in band 7 at 1.6 GHz for vctrl up to 0.75 V, and band 0 at 2.2 GHz
now passes every edge from 0 V at tt and ff_cold. ff_cold loses edges only in band 7 up to 0.75 V.
At ss_cold band 0 passes 3 or 4 of 8 edges up to 0.75 V and band 7 fails up to 1.0 V. At ss_hot
band 0 fails up to 0.75 V (swing 126 mV, under the 150 mV threshold) and band 7 fails below 1.5 V.
Band 7 at 1.6 GHz at the slow corners fails inside the acquisition window (ss_hot at 1.25 V with
0.31 V of DC swing), so the tail current there is not enough for the stage, and no floor below the
window can fix it. The line needs a faster stage in band 7 (smaller bank or lower swing), which is outside dl_vi and dl_replica.

The sweep also counted 9 edges in band 0 at 2 V at tt, because a tap8 crossing fell 0.1 ps after
the start of the eight counted periods and its next copy on the last sample of the record. The
post script now counts over eight periods whose ends lie half a period from the crossings.
