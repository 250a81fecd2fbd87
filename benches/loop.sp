murline whole loop at 2 GHz
* The composer adds the corner header, the cells, the block levels and these parameters:
* band, trim, fallback (codes), trelease (pfd enable on), enabled = 1 (pfd enabled from the start), tstop,
* tstep, and for the warm-up run ramp = 1 (supplies from zero), tclock (start of the input clock),
* hold = 1 (detector off throughout) and tpreset (end of the preset).

.param wire=1

* supplies
vdd25 vdd25 0 pwl(0 {vdd*(1-ramp)} 1n {vdd})
vdd12 vdd12 0 pwl(0 {vddl*(1-ramp)} 1n {vddl})

* the serializer and logic loads on their own 1.2 V source, so power_mw counts the macro alone
vload vload 0 pwl(0 {vddl*(1-ramp)} 1n {vddl})

* input from the LC PLL at twice the reference (tin from the bench), 50 ohm a side, 20 ps edges
.param edge=20p
vckp srcp 0 pulse({vdd-0.3} {vdd} {tclock} {edge} {edge} {tin/2-edge} {tin})
vckn srcn 0 pulse({vdd} {vdd-0.3} {tclock} {edge} {edge} {tin/2-edge} {tin})
rckp srcp ckin_p 50
rckn srcn ckin_n 50

* logic side held at preset codes
vband0 band0 0 {vddl*(band-2*floor(band/2))}
vband1 band1 0 {vddl*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vddl*floor(band/4)}
vtrim0 trim0 0 {vddl*(trim-2*floor(trim/2))}
vtrim1 trim1 0 {vddl*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2 0 {vddl*(floor(trim/4)-2*floor(trim/8))}
vtrim3 trim3 0 {vddl*floor(trim/8)}
vfallback fallback 0 {vddl*fallback}
vpreset preset 0 pwl(0 {vddl*hold} {max(tpreset,1p)} {vddl*hold} {max(tpreset,1p)+50p} 0)
vpfd_en pfd_en 0 pwl(0 {vddl*enabled} {trelease} {vddl*enabled} {trelease+50p} {vddl*(1-hold)})

* macro
x1 ckin_p ckin_n ph_p0 ph_n0 ph_p1 ph_n1 ph_p2 ph_n2 ph_p3 ph_n3 ph_p4 ph_n4 ph_p5 ph_n5
+ ph_p6 ph_n6 ph_p7 ph_n7 clk_logic ph_s1 ph_s2 ph_s3 ph_s4 ph_s5 ph_s6 ph_s7 ph_s8
+ vc0 vc1 vc2 vc3 band0 band1 band2 trim0 trim1 trim2 trim3 fallback preset pfd_en
+ vdd25 vdd12 0 murline

* serializer flops on every phase output
xsp0 sq_p0 sqb_p0 ph_p0 vload vload vload 0 sg13g2_dfrbp_1
xsn0 sq_n0 sqb_n0 ph_n0 vload vload vload 0 sg13g2_dfrbp_1
xsp1 sq_p1 sqb_p1 ph_p1 vload vload vload 0 sg13g2_dfrbp_1
xsn1 sq_n1 sqb_n1 ph_n1 vload vload vload 0 sg13g2_dfrbp_1
xsp2 sq_p2 sqb_p2 ph_p2 vload vload vload 0 sg13g2_dfrbp_1
xsn2 sq_n2 sqb_n2 ph_n2 vload vload vload 0 sg13g2_dfrbp_1
xsp3 sq_p3 sqb_p3 ph_p3 vload vload vload 0 sg13g2_dfrbp_1
xsn3 sq_n3 sqb_n3 ph_n3 vload vload vload 0 sg13g2_dfrbp_1
xsp4 sq_p4 sqb_p4 ph_p4 vload vload vload 0 sg13g2_dfrbp_1
xsn4 sq_n4 sqb_n4 ph_n4 vload vload vload 0 sg13g2_dfrbp_1
xsp5 sq_p5 sqb_p5 ph_p5 vload vload vload 0 sg13g2_dfrbp_1
xsn5 sq_n5 sqb_n5 ph_n5 vload vload vload 0 sg13g2_dfrbp_1
xsp6 sq_p6 sqb_p6 ph_p6 vload vload vload 0 sg13g2_dfrbp_1
xsn6 sq_n6 sqb_n6 ph_n6 vload vload vload 0 sg13g2_dfrbp_1
xsp7 sq_p7 sqb_p7 ph_p7 vload vload vload 0 sg13g2_dfrbp_1
xsn7 sq_n7 sqb_n7 ph_n7 vload vload vload 0 sg13g2_dfrbp_1

* logic inputs: clock, window and guard synchronisers
xlogic_clk lq lqb clk_logic vload vload vload 0 sg13g2_dfrbp_1
xvc0 vcb0 vc0 vload 0 sg13g2_inv_1
xvc1 vcb1 vc1 vload 0 sg13g2_inv_1
xvc2 vcb2 vc2 vload 0 sg13g2_inv_1
xvc3 vcb3 vc3 vload 0 sg13g2_inv_1
xs1 sb1 ph_s1 vload 0 sg13g2_inv_1
xs2 sb2 ph_s2 vload 0 sg13g2_inv_1
xs3 sb3 ph_s3 vload 0 sg13g2_inv_1
xs4 sb4 ph_s4 vload 0 sg13g2_inv_1
xs5 sb5 ph_s5 vload 0 sg13g2_inv_1
xs6 sb6 ph_s6 vload 0 sg13g2_inv_1
xs7 sb7 ph_s7 vload 0 sg13g2_inv_1
xs8 sb8 ph_s8 vload 0 sg13g2_inv_1

* Start away from lock. ngspice finds no operating point for the whole deck from scratch, so the
* composer first powers it up from zero with vctrl held at the corner's start voltage by a bench
* source and the clock started late, and adds that settled state as initial conditions. Skip the
* direct Newton attempt (noopiter): from those initial conditions it fails after 100 iterations
* of about 0.5 s each, and gmin stepping converges alone.
.options method=trap klu noopiter
.save v(x1.vbg) v(x1.tap0_p) v(x1.tap0_n) v(x1.tap8_p) v(x1.tap8_n) v(x1.vctrl) v(x1.xcp.dump)
+ v(x1.ph0_p) v(x1.ph0_n) v(x1.ph8_p) v(x1.ph8_n)
+ v(ph_p0) v(ph_p1) v(ph_p2) v(ph_p3) v(ph_p4) v(ph_p5) v(ph_p6) v(ph_p7)
+ v(ph_n0) v(ph_n1) v(ph_n2) v(ph_n3) v(ph_n4) v(ph_n5) v(ph_n6) v(ph_n7)
+ v(vc1) v(vc2) v(x1.vref1) v(x1.vref2) i(vdd25) i(vdd12)
.tran {tstep} {tstop} 0 {tstep}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata loop.txt v(x1.vbg) v(x1.tap0_p) v(x1.tap0_n) v(x1.tap8_p) v(x1.tap8_n) v(x1.vctrl) v(x1.ph0_p) v(x1.ph0_n) v(x1.ph8_p) v(x1.ph8_n) v(ph_p0) v(ph_p1) v(ph_p2) v(ph_p3) v(ph_p4) v(ph_p5) v(ph_p6) v(ph_p7) i(vdd25) i(vdd12)
.endc
.end
