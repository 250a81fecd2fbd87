model parameters: eight-stage delay of every band over vctrl, loaded as in the macro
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

* supplies and bias; ibias is VBG/R(rppd) as in the bias block
Vdd vdd25 0 {vdd}
Vbg vbg 0 1.2
Xsense vbg sense 0 rppd w=1e-6 l=44.8e-6 m=1 b=0
Vsense sense 0 0
Fib vdd25 ibias Vsense 1
Vicp icp_ref 0 1.5

* vctrl as 1.3 V plus an offset ramped in over the first 0.5 ns
Vctl vlev 0 1.3
Vstp vctrl vlev pwl(0 0 0.5n 0)

* band bits as 0 or 1, scaled to the rail
Vs0 s0 0 0
Vs1 s1 0 0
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

* Start the bias lines near their operating point, because from zero bias the npn self-heating
* nodes go to NaN.
.nodeset v(ibias)=1.0 v(xdut.vnt)=1.05 v(xdut.vpb)=0.75 v(xdut.xvi.g)=1.22 v(xdut.xvi.x)=1.3 v(xdut.xrep.cb)=1.6
.options method=trap
.save v(tap0_p) v(tap0_n) v(ph2_p) v(ph2_n) v(ph4_p) v(ph4_n) v(ph6_p) v(ph6_n) v(tap8_p) v(tap8_n)
+ i(vicp)

* runs of the bench, one a band at each vctrl point
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=9
* points
.endc
.end
