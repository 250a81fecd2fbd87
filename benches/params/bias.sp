model parameters: preset voltage and window references from the bias block
.include ../../spice/bias.spice
.param wire=1

Vdd vdd25 0 {vdd}
xbias ib_inbuf ib_div2 ib_vcdl ib_pfd ib_cp ib_phases ib_div32 vpre vfix vref0 vref1 vref2 vref3
+ vbg vdd25 0 bias

* ibias masters as in the blocks
vm_inbuf ib_inbuf d_inbuf 0
vm_div2 ib_div2 d_div2 0
vm_vcdl ib_vcdl d_vcdl 0
vm_pfd ib_pfd d_pfd 0
vm_cp ib_cp d_cp 0
vm_phases ib_phases d_phases 0
vm_div32 ib_div32 d_div32 0
xm_inbuf d_inbuf d_inbuf 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3p ad=3p ps=21u pd=21u
xm_div2 d_div2 d_div2 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3p ad=3p ps=21u pd=21u
xm_vcdl d_vcdl d_vcdl 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3p ad=3p ps=21u pd=21u
xm_pfd d_pfd d_pfd 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3p ad=3p ps=21u pd=21u
xm_cp d_cp d_cp 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3p ad=3p ps=21u pd=21u
xm_phases d_phases d_phases 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3p ad=3p ps=21u pd=21u
xm_div32 d_div32 d_div32 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3p ad=3p ps=21u pd=21u

.control
set noaskquit
set numdgt=9
op
let vpre_v = v(vpre)
let vfix_v = v(vfix)
let vref0_v = v(vref0)
let vref1_v = v(vref1)
let vref2_v = v(vref2)
let vref3_v = v(vref3)
let vbg_v = v(vbg)
print vbg_v vpre_v vfix_v vref0_v vref1_v vref2_v vref3_v
.endc
.end
