model parameters: detector reset time and the delay from a tap edge to the pump current
.include ../../spice/pfd.spice
.include ../../spice/cp.spice
.param wire=1
.param per=500p
.param edge=25p
.param late=50p

* clock drivers on their own supply
vclk vddclk 0 {vdd}

* drive each clock through 4x followers, as the line taps do
.subckt drive in_p in_n out_p out_n vddclk vss
xqp1 vddclk in_p out_p vss npn13G2 Nx=1
xqp2 vddclk in_p out_p vss npn13G2 Nx=1
xqp3 vddclk in_p out_p vss npn13G2 Nx=1
xqp4 vddclk in_p out_p vss npn13G2 Nx=1
xqn1 vddclk in_n out_n vss npn13G2 Nx=1
xqn2 vddclk in_n out_n vss npn13G2 Nx=1
xqn3 vddclk in_n out_n vss npn13G2 Nx=1
xqn4 vddclk in_n out_n vss npn13G2 Nx=1
ip out_p vss 500u
in out_n vss 500u
cp out_p vss 10f
cn out_n vss 10f
.ends

* differential L0 clock behind 50 ohm
.subckt source out_p out_n vddclk vss delay=0
vp sp vss pulse({vdd-0.3} {vdd} {200p+delay} {edge} {edge} {per/2-edge} {per})
vn sn vss pulse({vdd} {vdd-0.3} {200p+delay} {edge} {edge} {per/2-edge} {per})
rp sp in_p 50
rn sn in_n 50
xd in_p in_n out_p out_n vddclk vss drive
.ends

* Reference and feedback, detector enabled after 1 ns through the macro's level shifter. The model
* bench puts PWL copies of tap0's and tap8's edges from the line deck's lock-slope run in place of
* these two clocks (run_pfd in benches/model.py), as the loop drives the detector from its taps;
* the follower clocks serve the node set writer alone.
xref ref_p ref_n vddclk 0 source delay=0
xfb fb_p fb_n vddclk 0 source delay={late}
ven en_l 0 pwl(0 0 1n 0 1.05n {vddl})
xlvl en_l en vdd12 vdd25 0 lvl_up
Vdd vdd25 0 {vdd}
Vddl vdd12 0 {vddl}
Iib vdd25 ibias 100u
xpfd ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n en ibias vdd25 0 pfd

* pump at trim 7 into vctrl held at 1.3 V
Iibc vdd25 ibc 100u
Iref icp_ref 0 0.3m
Vpre vpre 0 1.8
Vfix vfix 0 1.3
Vr0 vref0 0 0.9
Vr1 vref1 0 1.05
Vr2 vref2 0 1.55
Vr3 vref3 0 1.7
Vt0 trim_h0 0 {vdd}
Vt1 trim_h1 0 {vdd}
Vt2 trim_h2 0 {vdd}
Vt3 trim_h3 0 0
Vfb fallback_h 0 0
Vpr preset_h 0 0
Vc vctrl 0 1.3
xcp up_p up_n dn_p dn_n vctrl icp_ref trim_h0 trim_h1 trim_h2 trim_h3 fallback_h preset_h
+ vpre vfix vref0 vref1 vref2 vref3 vc0 vc1 vc2 vc3 ibc vdd25 vdd12 0 cp

* Start from the typical corner's operating point, because from the default guess the driver
* npn's self-heating node turns NaN at ss_hot.
.include pfd_nodeset.spice
.options method=trap
.save v(ref_p) v(ref_n) v(fb_p) v(fb_n) v(up_p) v(up_n) v(dn_p) v(dn_n) i(vc) v(en_l) v(xpfd.xret.d_p) v(xpfd.xret.d_n)

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=9
echo "pfd: feedback 50 ps late"
tran 0.5p 4.3n 0 5p
wrdata late.txt v(ref_p) v(ref_n) v(fb_p) v(fb_n) v(up_p) v(up_n) v(dn_p) v(dn_n) i(vc)
wrdata enable.txt v(en_l) v(xpfd.xret.d_p) v(xpfd.xret.d_n)
destroy all
echo "pfd: feedback 50 ps early"
alterparam late=-50p
reset
tran 0.5p 4.3n 0 5p
wrdata early.txt v(ref_p) v(ref_n) v(fb_p) v(fb_n) v(up_p) v(up_n) v(dn_p) v(dn_n) i(vc)
.endc
.end
