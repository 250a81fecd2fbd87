* Bias stand-in
.subckt standin_bias ib_inbuf ib_div2 ib_vcdl ib_pfd ib_cp ib_phases ib_div32 vpre vfix
+ vref0 vref1 vref2 vref3 vbg vdd25 vss
i1 vdd25 ib_inbuf 100u
i2 vdd25 ib_div2 100u
i3 vdd25 ib_vcdl 100u
i4 vdd25 ib_pfd 100u
i5 vdd25 ib_cp 100u
i6 vdd25 ib_phases 100u
i7 vdd25 ib_div32 100u
vpre vpre vss 1.8
vfix vfix vss 1.3
vr0 vref0 vss 0.9
vr1 vref1 vss 1.05
vr2 vref2 vss 1.55
vr3 vref3 vss 1.7
vbg vbg vss 1.2
.ends
