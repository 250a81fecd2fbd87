loaded line: vcdl with converters, samplers and serializer flops, driven like the divider
.include ../spice/vcdl.spice
.include ../spice/phases.spice
.param wire=1

* supplies, with the serializer flops on a source of their own
Vdd vdd25 0 {vdd}
Vddl vdd12 0 {vddl}
Vser vser 0 {vddl}

* bias currents follow VBG/R(rppd) as in the bias block, 100 uA at typical
Vbg vbg 0 1.2
Xsense vbg sense 0 rppd w=1e-6 l=44.8e-6 m=1 b=0
Vsense sense 0 0
Fline vdd25 ib_vcdl Vsense 1
Fphases vdd25 ib_phases Vsense 1
Vicp icp_ref 0 1.5
Vctl vctrl 0 {vset}
Vclk clk_logic 0 0

* band bits at the 2.5 V rail
Vb0 band_h0 0 {bit0*vdd}
Vb1 band_h1 0 {bit1*vdd}
Vb2 band_h2 0 {bit2*vdd}

* reference at L0 levels through the divider's own rppd load. It starts balanced, because a
* stage held at one side heats that side's npn for nanoseconds and skews the first edges.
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

xline ref_p ref_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n
+ tap0_p tap0_n tap8_p tap8_n vctrl band_h0 band_h1 band_h2 icp_ref ib_vcdl vdd25 0 vcdl

xphases ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n
+ out1 outb1 out2 outb2 out3 outb3 out4 outb4 out5 outb5 out6 outb6 out7 outb7 out8 outb8
+ ph_s1 ph_s2 ph_s3 ph_s4 ph_s5 ph_s6 ph_s7 ph_s8 clk_logic ib_phases vdd25 vdd12 0 phases

* detector inputs on tap0 and tap8, 4 npn bases a side, and their routes
Xpr0p tap0_p 0 cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xpr0n tap0_n 0 cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xpr8p tap8_p 0 cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xpr8n tap8_n 0 cap_cmim w=2.6e-6 l=2.6e-6 m=1
Ctap0_p tap0_p 0 {wire*15f}
Ctap0_n tap0_n 0 {wire*15f}
Ctap8_p tap8_p 0 {wire*15f}
Ctap8_n tap8_n 0 {wire*15f}

* route loads of the phases between the blocks
Cph0_p ph0_p 0 {wire*4f}
Cph0_n ph0_n 0 {wire*4f}
Cph1_p ph1_p 0 {wire*4f}
Cph1_n ph1_n 0 {wire*4f}
Cph2_p ph2_p 0 {wire*4f}
Cph2_n ph2_n 0 {wire*4f}
Cph3_p ph3_p 0 {wire*4f}
Cph3_n ph3_n 0 {wire*4f}
Cph4_p ph4_p 0 {wire*4f}
Cph4_n ph4_n 0 {wire*4f}
Cph5_p ph5_p 0 {wire*4f}
Cph5_n ph5_n 0 {wire*4f}
Cph6_p ph6_p 0 {wire*4f}
Cph6_n ph6_n 0 {wire*4f}
Cph7_p ph7_p 0 {wire*4f}
Cph7_n ph7_n 0 {wire*4f}
Cph8_p ph8_p 0 {wire*4f}
Cph8_n ph8_n 0 {wire*4f}
Cib_vcdl ib_vcdl 0 {wire*20f}
Cib_phases ib_phases 0 {wire*20f}

* serializer flops clocked by out and outb
Xs1 sq1 sqb1 out1 0 vser vser 0 sg13g2_dfrbp_1
Xsb1 sbq1 sbqb1 outb1 0 vser vser 0 sg13g2_dfrbp_1
Xs2 sq2 sqb2 out2 0 vser vser 0 sg13g2_dfrbp_1
Xsb2 sbq2 sbqb2 outb2 0 vser vser 0 sg13g2_dfrbp_1
Xs3 sq3 sqb3 out3 0 vser vser 0 sg13g2_dfrbp_1
Xsb3 sbq3 sbqb3 outb3 0 vser vser 0 sg13g2_dfrbp_1
Xs4 sq4 sqb4 out4 0 vser vser 0 sg13g2_dfrbp_1
Xsb4 sbq4 sbqb4 outb4 0 vser vser 0 sg13g2_dfrbp_1
Xs5 sq5 sqb5 out5 0 vser vser 0 sg13g2_dfrbp_1
Xsb5 sbq5 sbqb5 outb5 0 vser vser 0 sg13g2_dfrbp_1
Xs6 sq6 sqb6 out6 0 vser vser 0 sg13g2_dfrbp_1
Xsb6 sbq6 sbqb6 outb6 0 vser vser 0 sg13g2_dfrbp_1
Xs7 sq7 sqb7 out7 0 vser vser 0 sg13g2_dfrbp_1
Xsb7 sbq7 sbqb7 outb7 0 vser vser 0 sg13g2_dfrbp_1
Xs8 sq8 sqb8 out8 0 vser vser 0 sg13g2_dfrbp_1
Xsb8 sbq8 sbqb8 outb8 0 vser vser 0 sg13g2_dfrbp_1

* start the bias lines near their operating point, because from zero bias the npn self-heating
* nodes go to NaN
.nodeset v(ib_phases)=0.6 v(ib_vcdl)=1.0 v(xline.vnt)=1.05 v(xline.vpb)=0.75 v(xline.xvi.g)=1.22 v(xline.xvi.x)={vset} v(xline.xrep.cb)=1.6

.options method=trap klu
