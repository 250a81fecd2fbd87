vcdl control step and edge sweep
* the line's schematic level as vcdl_schematic (make netlists), because signoff/murline.toml
* gives vcdl itself as the drawn line's extraction
.include ../../build/levels/vcdl_schematic.spice
.param wire=1

* converter input copy, 4 npn followers a side at 0.15 mA
* Each side is one kit npn13G2 with m=4 in place of four instances, which saves 12% of the bench's
* CPU time. ngspice applies the multiplier: every probed node stays within 10 nV of the four
* instances, and moves by 31 mV with m=1.
.subckt conv_load in_p in_n vdd25 vss
XQp vdd25 in_p e_p vss npn13G2 Nx=1 m=4
XQn vdd25 in_n e_n vss npn13G2 Nx=1 m=4
Ip e_p vss 0.15m
In e_n vss 0.15m
Cp e_p vss 5f
Cn e_n vss 5f
.ends

* supplies and bias
Vdd vdd25 0 {vdd}
* ibias is VBG/R(rppd) in the bias block, so it follows the rppd corner: 100 uA at typical
Vbg vbg 0 1.2
Xsense vbg sense 0 rppd w=1e-6 l=44.8e-6 m=1 b=0
Vsense sense 0 0
Fib vdd25 ibias Vsense 1
Vicp icp_ref 0 1.5

* vctrl as a level plus a 20 mV pulse with 20 ps edges, up at 4.5 ns and down at 9.5 ns
Vctl vlev 0 1.3
Vstp vctrl vlev pwl(0 0 4.5n 0 4.52n 20m 9.5n 20m 9.52n 0)

* band bits as 0 or 1, scaled to the rail
Vs0 s0 0 1
Vs1 s1 0 1
Vs2 s2 0 0
Eb0 band_h0 0 s0 0 {vdd}
Eb1 band_h1 0 s1 0 {vdd}
Eb2 band_h2 0 s2 0 {vdd}

* clock at L0 levels through 50 ohm, with tanh edges of 20 ps from 10% to 90% that cross at
* 12.5 ps and a half period later. The edges are shaped from a sine rather than taken from a pulse
* source, whose four breakpoints a period each cost the run several short steps.
Vsin csin 0 sin(0 8.742 2g 0 0 -9)
Bclkp clkp 0 v = 0.15 * tanh(v(csin)) - 0.15
Bclkn clkn 0 v = -0.15 * tanh(v(csin)) - 0.15
Esp sp vdd25 clkp 0 1
Esn sn vdd25 clkn 0 1
Rsp sp in_p 50
Rsn sn in_n 50

Xdut in_p in_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n
+ ph7_p ph7_n ph8_p ph8_n tap0_p tap0_n tap8_p tap8_n vctrl band_h0 band_h1 band_h2 icp_ref ibias
+ vdd25 0 vcdl_schematic

* converter copies on every phase, on their own supply
Vconv vconv 0 {vdd}
Xc0 ph0_p ph0_n vconv 0 conv_load
Xc1 ph1_p ph1_n vconv 0 conv_load
Xc2 ph2_p ph2_n vconv 0 conv_load
Xc3 ph3_p ph3_n vconv 0 conv_load
Xc4 ph4_p ph4_n vconv 0 conv_load
Xc5 ph5_p ph5_n vconv 0 conv_load
Xc6 ph6_p ph6_n vconv 0 conv_load
Xc7 ph7_p ph7_n vconv 0 conv_load
Xc8 ph8_p ph8_n vconv 0 conv_load

* pfd input copies on tap0 and tap8
Xpr0p tap0_p 0 cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xpr0n tap0_n 0 cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xpr8p tap8_p 0 cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xpr8n tap8_n 0 cap_cmim w=2.6e-6 l=2.6e-6 m=1

* start the bias lines near their operating point, because from zero bias the npn self-heating
* nodes go to NaN and no stepping method recovers
.nodeset v(ibias)=1.0 v(xdut.vnt)=1.05 v(xdut.vpb)=0.75 v(xdut.xvi.g)=1.22 v(xdut.xvi.x)=1.3 v(xdut.xrep.cb)=1.6

* The step and reference runs must share the method, the step limit and the breakpoints, because
* the delay drifts for 10 ns after the start and only cancels when they take the same time steps.
* KLU gives the same waveforms as the default solver in about 25% less CPU time.
.options method=trap klu

* keep only the probed nodes, which saves about 3% of the CPU time
.save v(tap0_p) v(tap0_n) v(ph2_p) v(ph2_n) v(ph4_p) v(ph4_n) v(ph6_p) v(ph6_n) v(tap8_p) v(tap8_n)
+ v(vctrl)

* Every run starts from the operating point at vctrl = 1.3 V and moves vctrl to its level in the
* first 0.5 ns, because from the nodeset ngspice finds no operating point at some other levels
* (1.75 V at tt).
.control
set noaskquit
set wr_singlescale
set wr_vecnames

* step and reference runs in band 3 at 2 GHz. The post script leaves out the edges stamped before
* 2 ns, because at ss_cold the first three edges into the static line are swallowed, and needs four
* edges before the up step. The steps are 5 ns apart, because at ss_hot 4 ns would take the final
* level from edges that are still settling and give 2.12 ns where 6 ns give 2.38 ns. Each run takes
* 50 steps a period, and the post script finds the crossings on a cubic through four samples.
foreach tag 130 150
  let offset = $tag / 100 - 1.3
  let top = offset + 0.02
  echo "step: band 3, vctrl 1.3 V + $&offset V"
  alter @vstp[pwl] = [ 0 0 0.5n $&offset 4.5n $&offset 4.52n $&top 9.5n $&top 9.52n $&offset ]
  tran 10p 14.5n 0 10p
  rusage time tranpoints traniter
  wrdata step_v{$tag}.txt v(tap0_p) v(tap0_n) v(ph2_p) v(ph2_n) v(ph4_p) v(ph4_n) v(ph6_p) v(ph6_n) v(tap8_p) v(tap8_n) v(vctrl)
  destroy all
  echo "reference: band 3, vctrl 1.3 V + $&offset V"
  alter @vstp[pwl] = [ 0 0 0.5n $&offset 4.5n $&offset 4.52n $&offset 9.5n $&offset 9.52n $&offset ]
  tran 10p 14.5n 0 10p
  rusage time tranpoints traniter
  wrdata ref_v{$tag}.txt v(tap0_p) v(tap0_n) v(ph2_p) v(ph2_n) v(ph4_p) v(ph4_n) v(ph6_p) v(ph6_n) v(tap8_p) v(tap8_n) v(vctrl)
  destroy all
end

* edge sweep, one run a band with vctrl stepped down from the rail to 0 V, band 0 at 2.2 GHz and
* band 7 at 1.6 GHz, at 50 steps a period because it only counts edges. Each level holds for 12
* clock periods after a 0.2 ns ramp, of which the post script counts eight that end at most one
* period before the next ramp, so at least three periods settle (band 7 at ss_cold takes three at
* 1.5 V). The first level holds two periods more while the line starts. At ss_hot a 50 ps ramp from
* 2.5 V stops the run with a time step too small in the replica's follower.
foreach band 0 7
  if $band = 0
    let period = 454.545p
    alter vs0 dc = 0
    alter vs1 dc = 0
    alter vs2 dc = 0
  else
    let period = 625p
    alter vs0 dc = 1
    alter vs1 dc = 1
    alter vs2 dc = 1
  end
  let frequency = 1 / period
  let amplitude = 17.485g * period
  let phase = -360 * 12.5p / period
  let step = period / 50
  alter @vsin[sin] = [ 0 $&amplitude $&frequency 0 0 $&phase ]

  * build the vctrl levels
  let time = 0.5n
  let hold = 14 * period
  set pwl = ( 0 0 )
  foreach vc 2.5 2.25 2 1.75 1.5 1.25 1 0.75 0.5 0.25 0
    let offset = $vc - 1.3
    set pwl = ( $pwl $&time $&offset )
    let time = time + hold
    set pwl = ( $pwl $&time $&offset )
    let stop = time
    let time = time + 200p
    let hold = 12 * period
  end

  echo "sweep: band $band, $&period s period"
  alter @vstp[pwl] = [ $pwl ]
  tran $&step $&stop 0 $&step
  rusage time tranpoints traniter
  wrdata sweep_b{$band}.txt v(tap8_p) v(tap8_n) v(vctrl)
  destroy all
end
.endc
.end
