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

## Attempt 3: damped replica loop

### Seen

An AC run of the replica loop, broken at the base of Q3 (short deck of the step bench's circuit,
schematic, made outside the repository), gave these phase margins:

| Corner | Margin at vctrl 1.3 V | Margin at vctrl 0 V |
|---|---|---|
| tt | 21 degrees at 1.36 GHz | -5 degrees at 1.76 GHz |
| ss_cold | 10 degrees at 1.54 GHz | -17 degrees at 1.97 GHz |
| ff_cold | 0.5 degrees at 2.28 GHz | -19 degrees at 2.65 GHz |
| ss_hot | 51 degrees at 680 MHz | no operating point in that deck |

At the floor current the loop was unstable. With the clock held at vctrl = 0 V, vpb wandered by 40
to 70 mV for 30 ns at tt and ss_cold, and the bench's note that the bias took over 10 ns to settle
came from this.

### Cause

The pair's output node cb was meant to be the only pole, but the loop crossed between 1.4 and
2.6 GHz. There the follower Q3 into about 2 pF of load gates on vpb added 42 degrees at 1.5 GHz,
and the half node another 37 degrees, on top of the 82 degrees of the cb pole. At the floor the
half stage has more gain, so the crossing moved further out.

### Fix

C1 grew from a 6 um to an 11 um square and now reaches cb through R4, a 1 um by 3 um rppd, whose
zero gives back phase near the crossing. The loop then crosses at 0.61 GHz (tt), 0.82 GHz (ss_cold),
1.27 GHz (ff_cold) and 0.25 GHz (ss_hot) at vctrl = 1.3 V with 75 to 98 degrees of margin, and
at 0.98 to 1.77 GHz with 58 to 71 degrees at vctrl = 0 V. The gain from vnt to vpb no longer peaks
at any corner. With the clock held, vpb settles within 4 mV in 6 ns at vctrl = 0 V at every corner,
so the edge sweep now holds the clock for 10 ns instead of 16 ns. The slowest case left is ss_hot
at vctrl = 2.5 V, where vpb sits at 60 mV against the rail and still moves 13 mV after 10 ns while
the line swings more than enough.

Other values of the pair (cap side, series rppd length) were tried in the same AC deck and in the
bench's step runs at tt:

| C1 side (um) | R4 length (um) | Margin at 0 V, worst corner | Settle up at 1.3 / 1.5 V, tt (ns) |
|---|---|---|---|
| 12 | 2 | 63 degrees | 1.33 / 1.56 |
| 11 | 3 | 58 degrees | 1.33 / 1.31 (chosen) |
| 9 | 4 | 41 degrees | 1.33 at 1.3 V |
| 8 | 4 | 32 degrees | 1.07 / 1.31 |

A larger follower current (0.7 mA instead of 0.5 mA in Q3) gained only 3 to 4 degrees, so it was
not kept.

### Result

`signoff sim signoff/murline.toml vcdl_step --corner C -j 2` (schematic, the deck with the cheaper
sweep described below):

| Corner | Settle up (ns) | Settle down (ns) | Overshoot (%) | Lost edges | Attempt 2 in signoff run (up, down, lost) |
|---|---|---|---|---|---|
| tt | 1.327 | 1.328 | 0.95 | 40 | 1.327, 1.059, 40 |
| ss_hot | 2.377 | 2.395 | 1.2 | 88 | 1.634, 1.895, 88 |
| ss_cold | 1.347 | 1.348 | 1.7 | 48 | 3.592, 2.594, 63 |
| ff_cold | 1.018 | 1.020 | 0.35 | 0 | 1.018, 0.7715, 22 |

The row `line_edges` is met at ff_cold, where band 7 now passes every edge at the floor. Band 0
passes every edge at tt, ss_cold and ff_cold (at ss_cold it passed 3 or 4 of 8 up to 0.75 V
before), and still fails up to 0.75 V at ss_hot (swing 123 to 141 mV). Band 7 fails up to 1.0 V at
tt, up to 1.25 V at ss_cold and up to 1.5 V at ss_hot. The old replica loses the same band 7 edge at
ss_cold and 1.25 V (139 mV) in both the old and the new deck, so the larger band bank moved it, not
this change.

The 1 ns rows are not met at any corner. ss_cold improved from 3.59 to 1.35 ns, but ss_hot became
slower, from 1.63 to 2.38 ns. The replica loop has only 11 dB of gain at ss_hot against 16 to 20 dB
elsewhere, so the larger C1 that keeps the floor stable at ff_cold puts the ss_hot crossing at
250 MHz.

The change adds no current (11.27 mA from vdd25 at vctrl = 1.3 V at tt, short deck). The line bench
at tt (`signoff sim signoff/murline.toml line --corner tt -j 2`, schematic, 772 s of CPU) gives
fmin 1.302 GHz, fmax 2.921 GHz and 34.0% of band overlap, against 1.302 GHz, 2.922 GHz and 34.3%
before. Its lock_across_temperature figure is still not made at tt, because slow bands lose their
edges at 125 C.

The overshoot is gone, but the response is now close to first order and as slow as before. From
vctrl, vpb falls by 3 dB at 425 MHz at tt, below vnt (532 MHz) and x (683 MHz), and at ss_hot
at 226 MHz, with vnt at 314 MHz and x at 375 MHz. Because an edge spends half a nanosecond in the
line, the edge stamped 0.83 ns after the step reaches only 78% of the change at tt, and the next one
comes 0.5 ns later. With the ringing replica the 10% overshoot had hidden this. The 1 ns rows need
the path from vctrl to vnt to be faster, above all in dl_vi at ss_hot, and a replica loop that
crosses above 1 GHz with the margin kept, which the two poles at vpb and the half node don't allow.

At tt the band 7 edges did not change. Band 7 at 1.6 GHz still passes no edge up to vctrl = 1.0 V,
where tap8 swings 133 mV against the 150 mV threshold, and at the floor it swings 77 mV. Earlier the
oscillating replica had left the line stuck at one level there. The line bench loses slow bands at
about 806 ps, about 1.29 periods at 1.6 GHz, which fits a stage whose half period must hold a little
over two time constants. Band 7 must reach 625 ps at vctrl = 1.05 V at ff_cold (643 ps now), so
every corner would have to keep band 7 under 806 ps down to the floor, a spread of 1.25 at most.
The tail current at the floor is about 60% of the current at vctrl = 1.3 V (0.35 against 0.57 mA at
tt), and the delay alone grows about 20% from -40 C to 125 C. At ff_cold the floor is fast enough,
but at the other corners the row `line_edges` needs a stage that passes edges at longer delays, or
a floor inside the lock window, neither of which is in dl_replica.

### Bench time

The deck's runs all took as many time points as their step limit allowed. A profile of the old
deck at tt (the same deck with rusage after each run) gave 204 s for the four step runs and 590 s
for the 22 sweep runs. The step runs are unchanged, because a step at 5 ns instead of 8 ns moved the
overshoot of the old replica from 10.4% to 8.8% and its settling from 1.33 to 0.83 ns. The sweep now
limits its steps to 50 a clock period (9.09 ps in band 0, 12.5 ps in band 7) instead of 5 ps, and
holds the clock for 10 ns instead of 16 ns. The old replica on the new deck at tt (521 s of CPU
against 861 s) gave the same step figures to four digits, the same edge count at every point of the
sweep, and tap8 swings within 4 mV wherever edges passed.

| Corner | CPU before (s) | CPU after (s) |
|---|---|---|
| tt | 861 (this deck before the change), 758 (attempt 2) | 632 |
| ss_hot | 1025 (attempt 2) | 687 |
| ss_cold | 1334 (attempt 2) | 729 |
| ff_cold | 993 (attempt 2) | 572 |

The after figures come with the damped replica, which keeps the line switching at the floor and
costs more than the old replica did on the same deck (521 s at tt).
