pump span: UP and DN currents and mirror headroom against an ideal icp_ref
.include ../spice/cp.spice
.param wire=1

* supplies, bias and references
Vdd vdd25 0 {vdd}
Vddl vdd12 0 {vddl}
Iib vdd25 ibias 100u
Iref icp_ref 0 0.3m
Vpre vpre 0 1.8
Vfix vfix 0 1.3
Vr0 vref0 0 0.9
Vr1 vref1 0 1.05
Vr2 vref2 0 1.55
Vr3 vref3 0 1.7

* L1 high level from a follower on vdd25, as in the cp bench
* The base goes through 200 ohm because a diode-connected npn13G2 fails to converge at ff_cold.
XQr vdd25 l1b l1hi 0 npn13G2 Nx=1
Rb vdd25 l1b 200
Rr l1hi 0 5.6k

* start the follower near its operating point, because from zero bias its op fails at ss_hot
.nodeset v(l1hi)=1.6 v(l1b)=2.35

* up and dn held static through 50 ohm
Vsu su 0 0
Vsd sd 0 0
Bup_p up_ps 0 V=v(l1hi)-0.3+0.3*v(su)
Bup_n up_ns 0 V=v(l1hi)-0.3*v(su)
Bdn_p dn_ps 0 V=v(l1hi)-0.3+0.3*v(sd)
Bdn_n dn_ns 0 V=v(l1hi)-0.3*v(sd)
Rup_p up_ps up_p 50
Rup_n up_ns up_n 50
Rdn_p dn_ps dn_p 50
Rdn_n dn_ns dn_n 50

* trim bits at the 2.5 V rail, fallback and preset off
Vs0 s0 0 1
Vs1 s1 0 1
Vs2 s2 0 1
Vs3 s3 0 0
Bt0 trim_h0 0 V=v(vdd25)*v(s0)
Bt1 trim_h1 0 V=v(vdd25)*v(s1)
Bt2 trim_h2 0 V=v(vdd25)*v(s2)
Bt3 trim_h3 0 V=v(vdd25)*v(s3)
Vfb fallback_h 0 0
Vpr preset_h 0 0

* vctrl held by an ideal source, which also senses the pump current
Vc vctrl 0 1.3

xcp up_p up_n dn_p dn_n vctrl icp_ref trim_h0 trim_h1 trim_h2 trim_h3 fallback_h preset_h
+ vpre vfix vref0 vref1 vref2 vref3 vc0 vc1 vc2 vc3 ibias vdd25 vdd12 0 cp
