* bias block
.subckt bias ib_inbuf ib_div2 ib_vcdl ib_pfd ib_cp ib_phases ib_div32 vpre vfix vref0 vref1 vref2 vref3 vbg
+ vdd25 vss
xcore vbg nbias vdd25 vss bias_core
xdist ib_inbuf ib_div2 ib_vcdl ib_pfd ib_cp ib_phases ib_div32 vpre vfix vref0 vref1 vref2 vref3 vbg nbias
+ vdd25 vss bias_dist
.ends
