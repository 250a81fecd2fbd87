line law: the line's stages, taps and replica at a fixed tail current
.include line_law_line.spice
.param wire=1

* supplies, and the unused control pins of the line
Vdd vdd25 0 {vdd}
Vctl vctrl 0 1.3
Vicp icp_ref 0 1.5

* bias currents follow VBG/R(rppd) as in the bias block, 100 uA at typical. The replica has a
* master of its own, scaled by rep, so that only its drop moves with it.
Vbg vbg 0 1.2
Xsense vbg sense 0 rppd w=1e-6 l=44.8e-6 m=1 b=0
Vsense sense 0 0
Fline vdd25 ibias Vsense 1
Frep vdd25 ibias_rep Vsense {rep}
XMib ibias ibias 0 0 sg13_hv_nmos w=8u l=1u ng=2 m=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u
XMrep ibias_rep ibias_rep 0 0 sg13_hv_nmos w=8u l=1u ng=2 m=1 as=2.4p ad=2.4p ps=17.2u pd=17.2u
Cib ibias 0 {wire*20f}
Cib_rep ibias_rep 0 {wire*5f}

* tail gate from a copy of dl_vi's output diode at a fixed current
Itail vdd25 vnt {itail}
XMnt vnt vnt 0 0 sg13_hv_nmos w=24u l=0.5u ng=4 m=1 as=5.4p ad=5.4p ps=37.8u pd=37.8u

* band bits at the 2.5 V rail
Vb0 band_h0 0 {bit0*vdd}
Vb1 band_h1 0 {bit1*vdd}
Vb2 band_h2 0 {bit2*vdd}

* reference at L0 levels through the divider's own rppd load, starting balanced as in the line bench
Vrp sp 0 pwl(0 {vdd-0.15} 20p {vdd-0.15} {20p+edge} {vdd-0.3} {tfirst} {vdd-0.3}
+ {tfirst+edge} {vdd} {tfirst+per/2} {vdd} {tfirst+per/2+edge} {vdd-0.3} {tfirst+per} {vdd-0.3})
+ r={tfirst}
Vrn sn 0 pwl(0 {vdd-0.15} 20p {vdd-0.15} {20p+edge} {vdd} {tfirst} {vdd}
+ {tfirst+edge} {vdd-0.3} {tfirst+per/2} {vdd-0.3} {tfirst+per/2+edge} {vdd} {tfirst+per} {vdd})
+ r={tfirst}
XRrp sp ref_p 0 rppd w=4e-6 l=2.7e-6 m=1 b=0
XRrn sn ref_n 0 rppd w=4e-6 l=2.7e-6 m=1 b=0
Cref_p ref_p 0 {wire*10f}
Cref_n ref_n 0 {wire*10f}

xline ref_p ref_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n
+ ph7_p ph7_n ph8_p ph8_n tap0_p tap0_n tap8_p tap8_n vctrl band_h0 band_h1 band_h2 icp_ref ibias
+ vdd25 0 vnt ibias_rep line_law_line

* converter input copies on every phase, 4 npn followers a side at 0.15 mA, on their own supply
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

* detector inputs on tap0 and tap8, 4 npn bases a side, and their routes
Xpr0p tap0_p 0 cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xpr0n tap0_n 0 cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xpr8p tap8_p 0 cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xpr8n tap8_n 0 cap_cmim w=2.6e-6 l=2.6e-6 m=1
Ctap0_p tap0_p 0 {wire*15f}
Ctap0_n tap0_n 0 {wire*15f}
Ctap8_p tap8_p 0 {wire*15f}
Ctap8_n tap8_n 0 {wire*15f}

* start the bias lines near their operating point, because from zero bias the npn self-heating
* nodes go to NaN
.nodeset v(ibias)=1.0 v(ibias_rep)=1.0 v(vnt)=1.05 v(xline.vpb)=0.75 v(xline.xrep.cb)=1.6

.options method=trap klu
