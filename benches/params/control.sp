model parameters: control path of the line
.include ../../spice/vcdl.spice
.param wire=1

* supplies and bias; ibias is VBG/R(rppd) as in the bias block
Vdd vdd25 0 {vdd}
Vbg vbg 0 1.2
Xsense vbg sense 0 rppd w=1e-6 l=44.8e-6 m=1 b=0
Vsense sense 0 0
Fib vdd25 ibias Vsense 1
Vicp icp_ref 0 1.5

* line with a static input, band 0
Vinp in_p 0 {vdd-0.3}
Vinn in_n 0 {vdd}
Vb band_h0 0 0
Xdut in_p in_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n
+ ph7_p ph7_n ph8_p ph8_n tap0_p tap0_n tap8_p tap8_n vctrl band_h0 band_h0 band_h0 icp_ref ibias
+ vdd25 0 vcdl
Vc vctrl 0 dc 1.3 ac 0

.nodeset v(ibias)=1.0 v(xdut.vnt)=1.05 v(xdut.vpb)=0.75 v(xdut.xvi.g)=1.22 v(xdut.xvi.x)=1.3 v(xdut.xrep.cb)=1.6

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=9

* small-signal path from vctrl to the tail gate and to vpb, and the input capacitance
echo "control: ac at 1.3 V"
alter vc ac = 1
ac dec 40 1meg 20g
let vnt_mag = mag(v(xdut.vnt))
let vnt_phase = ph(v(xdut.vnt))
let vpb_mag = mag(v(xdut.vpb))
let vpb_phase = ph(v(xdut.vpb))
let cin_real = imag(i(vc))
wrdata control.txt vnt_mag vnt_phase vpb_mag vpb_phase cin_real
.endc
.end
