vcdl control step and edge sweep
.include ../../spice/vcdl.spice
.param wire=1

* converter input copy, 4 npn followers a side at 0.15 mA
.subckt conv_load in_p in_n vdd25 vss
XQp1 vdd25 in_p e_p vss npn13G2 Nx=1
XQp2 vdd25 in_p e_p vss npn13G2 Nx=1
XQp3 vdd25 in_p e_p vss npn13G2 Nx=1
XQp4 vdd25 in_p e_p vss npn13G2 Nx=1
XQn1 vdd25 in_n e_n vss npn13G2 Nx=1
XQn2 vdd25 in_n e_n vss npn13G2 Nx=1
XQn3 vdd25 in_n e_n vss npn13G2 Nx=1
XQn4 vdd25 in_n e_n vss npn13G2 Nx=1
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

* vctrl as a level plus a 20 mV pulse with 20 ps edges, up at 8 ns and down at 14 ns
Vctl vlev 0 1.3
Vstp vctrl vlev pwl(0 0 8n 0 8.02n 20m 14n 20m 14.02n 0)

* band bits as 0 or 1, scaled to the rail
Vs0 s0 0 1
Vs1 s1 0 1
Vs2 s2 0 0
Eb0 band_h0 0 s0 0 {vdd}
Eb1 band_h1 0 s1 0 {vdd}
Eb2 band_h2 0 s2 0 {vdd}

* clock at L0 levels, 25 ps edges, through 50 ohm
Vclkp clkp 0 pulse(-0.3 0 0 25p 25p 225p 500p)
Vclkn clkn 0 pulse(0 -0.3 0 25p 25p 225p 500p)
Esp sp vdd25 clkp 0 1
Esn sn vdd25 clkn 0 1
Rsp sp in_p 50
Rsn sn in_n 50

Xdut in_p in_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n
+ ph7_p ph7_n ph8_p ph8_n tap0_p tap0_n tap8_p tap8_n vctrl band_h0 band_h1 band_h2 icp_ref ibias
+ vdd25 0 vcdl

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
.options method=trap

* Every run starts from the operating point at vctrl = 1.3 V and moves vctrl to its level in the
* first 0.5 ns, because from the nodeset ngspice finds no operating point at some other levels
* (1.75 V at tt).
.control
set noaskquit
set wr_singlescale
set wr_vecnames

* step and reference runs in band 3 at 2 GHz
foreach tag 130 150
  let offset = $tag / 100 - 1.3
  let top = offset + 0.02
  echo "step: band 3, vctrl 1.3 V + $&offset V"
  alter @vstp[pwl] = [ 0 0 0.5n $&offset 8n $&offset 8.02n $&top 14n $&top 14.02n $&offset ]
  tran 2.5p 20n 0 2.5p
  wrdata step_v{$tag}.txt v(tap0_p) v(tap0_n) v(ph2_p) v(ph2_n) v(ph4_p) v(ph4_n) v(ph6_p) v(ph6_n) v(tap8_p) v(tap8_n)
  destroy all
  echo "reference: band 3, vctrl 1.3 V + $&offset V"
  alter @vstp[pwl] = [ 0 0 0.5n $&offset 8n $&offset 8.02n $&offset 14n $&offset 14.02n $&offset ]
  tran 2.5p 20n 0 2.5p
  wrdata ref_v{$tag}.txt v(tap0_p) v(tap0_n) v(ph2_p) v(ph2_n) v(ph4_p) v(ph4_n) v(ph6_p) v(ph6_n) v(tap8_p) v(tap8_n)
  destroy all
end

* edge sweep in band 0 at 2.2 GHz. The clock is held for 10 ns while the bias settles, and runs for
* 4 ns before the ten recorded periods, because the first edges through the line can take over two
* periods and swing short. The sweep only counts edges, so its step limit is 50 steps a period.
alter vs0 dc = 0
alter vs1 dc = 0
alter vs2 dc = 0
alter @vclkp[pulse] = [ -0.3 0 10n 25p 25p 202.273p 454.545p ]
alter @vclkn[pulse] = [ 0 -0.3 10n 25p 25p 202.273p 454.545p ]
foreach vc 0 0.25 0.5 0.75 1 1.25 1.5 1.75 2 2.25 2.5
  echo "sweep: band 0, vctrl $vc V"
  let offset = $vc - 1.3
  alter @vstp[pwl] = [ 0 0 0.5n $&offset ]
  tran 9.09p 18.54545n 0 9.09p
  wrdata sweep_b0_v{$vc}.txt v(tap8_p) v(tap8_n)
  destroy all
end

* edge sweep in band 7 at 1.6 GHz
alter vs0 dc = 1
alter vs1 dc = 1
alter vs2 dc = 1
alter @vclkp[pulse] = [ -0.3 0 10n 25p 25p 287.5p 625p ]
alter @vclkn[pulse] = [ 0 -0.3 10n 25p 25p 287.5p 625p ]
foreach vc 0 0.25 0.5 0.75 1 1.25 1.5 1.75 2 2.25 2.5
  echo "sweep: band 7, vctrl $vc V"
  let offset = $vc - 1.3
  alter @vstp[pwl] = [ 0 0 0.5n $&offset ]
  tran 12.5p 20.25n 0 12.5p
  wrdata sweep_b7_v{$vc}.txt v(tap8_p) v(tap8_n)
  destroy all
end
.endc
.end
