bias block bench
.include ../../spice/bias.spice
.param wire=1

* steady supply for the operating points, ramped from zero for the transients
.param ramp=1u fast=0
vsup vdd25 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xbias ib_inbuf ib_div2 ib_vcdl ib_pfd ib_cp ib_phases ib_div32 vpre vfix vref0 vref1 vref2 vref3 vbg vdd25 0 bias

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

* pump mismatch into vfix
ifix vfix 0 0

* preset load: 0.5 pF held at 1 V, switched onto vpre at 2 us, after start-up
vhold hold 0 1.0
shold cpre hold release 0 swmodel
spre vpre cpre connect 0 swmodel
cpre cpre 0 0.5p
vrelease release 0 pwl(0 1 1.99u 1 1.991u 0)
vconnect connect 0 pwl(0 0 2u 0 2.001u 1)
.model swmodel sw vt=0.5 vh=0.1 ron=100 roff=1e12

* loop cap for the fast power-up, on vpre from the start, then held at 0.9, 0.3 and 2.3 V and
* switched back at 500, 700 and 900 ns. With fast=0 it stays open during the slow transient.
vstep step 0 pwl(0 0.9 590n 0.9 600n 0.3 790n 0.3 800n 2.3)
sstep cloop step park 0 swmodel
sloop vpre cloop attach 0 swmodel
cloop cloop 0 0.5p
vpark park 0 pwl(0 0 400n 0 401n {fast} 499n {fast} 500n 0 600n 0 601n {fast} 699n {fast} 700n 0
+ 800n 0 801n {fast} 899n {fast} 900n 0)
vattach attach 0 pwl(0 {fast} 399n {fast} 400n 0 500n 0 501n {fast} 599n {fast} 600n 0 700n 0
+ 701n {fast} 799n {fast} 800n 0 900n 0 901n {fast})

.control
echo "bias: operating point"
op
let vbg_v = v(vbg)
let vpre_v = v(vpre)
let vfix_v = v(vfix)
let vref0_v = v(vref0)
let vref1_v = v(vref1)
let vref2_v = v(vref2)
let vref3_v = v(vref3)
let ib_inbuf_ua = 1e6 * i(vm_inbuf)
let ib_div2_ua = 1e6 * i(vm_div2)
let ib_vcdl_ua = 1e6 * i(vm_vcdl)
let ib_pfd_ua = 1e6 * i(vm_pfd)
let ib_cp_ua = 1e6 * i(vm_cp)
let ib_phases_ua = 1e6 * i(vm_phases)
let ib_div32_ua = 1e6 * i(vm_div32)
let delivered = i(vm_inbuf) + i(vm_div2) + i(vm_vcdl) + i(vm_pfd) + i(vm_cp) + i(vm_phases) + i(vm_div32)
let idd_total_ma = -1e3 * i(vsup)
let idd_ma = idd_total_ma - 1e3 * delivered
print vbg_v vpre_v vfix_v vref0_v vref1_v vref2_v vref3_v
print ib_inbuf_ua ib_div2_ua ib_vcdl_ua ib_pfd_ua ib_cp_ua ib_phases_ua ib_div32_ua
print idd_ma idd_total_ma

* keep the nominal values across the next operating points
let shift_bottom = 0.5 - v(d_cp)
let shift_top = v(vdd25) - 0.7 - v(d_cp)
set ib_nominal = "$&ib_cp_ua"
set vfix_nominal = "$&vfix_v"
set vpre_final = "$&vpre_v"
set vref0_final = "$&vref0_v"
set vref1_final = "$&vref1_v"
set vref2_final = "$&vref2_v"
set vref3_final = "$&vref3_v"
set ib_inbuf_final = "$&ib_inbuf_ua"
set ib_div2_final = "$&ib_div2_ua"
set ib_vcdl_final = "$&ib_vcdl_ua"
set ib_pfd_final = "$&ib_pfd_ua"
set ib_phases_final = "$&ib_phases_ua"
set ib_div32_final = "$&ib_div32_ua"
set shift_bottom = "$&shift_bottom"
set shift_top = "$&shift_top"

* sweep the temperature before any transient, since a dc temp sweep that follows a transient gives
* wrong npn13G2 currents in this ngspice
echo "bias: temperature sweep"
dc temp -40 125 5
let vbg_span_pct = 100 * (vecmax(v(vbg)) - vecmin(v(vbg))) / mean(v(vbg))
print vbg_span_pct

* hold the cp pin at each end of its range
echo "bias: output compliance"
alter vm_cp dc = $shift_bottom
op
let ib_bottom = 1e6 * i(vm_cp)
set ib_bottom = "$&ib_bottom"
alter vm_cp dc = $shift_top
op
let ib_top = 1e6 * i(vm_cp)
let ib_compliance_pct = 100 * ($ib_bottom - ib_top) / $ib_nominal
print ib_compliance_pct
alter vm_cp dc = 0

* sink and source 5 uA on vfix
echo "bias: vfix load"
alter ifix dc = 5u
op
let vfix_sink = v(vfix)
set vfix_sink = "$&vfix_sink"
alter ifix dc = -5u
op
let vfix_shift_mv = 1e3 * max(abs($vfix_sink - $vfix_nominal), abs(v(vfix) - $vfix_nominal))
print vfix_shift_mv
alter ifix dc = 0

echo "bias: start-up and preset transient"
tran 2n 3u
meas tran vbg_start_v find v(vbg) at=3u
* linearize keeps the 2 ns step, so samples 995, 1001 and 1050 fall at 1.99, 2.002 and 2.1 us
linearize v(vpre)
let vpre_dip_mv = 1e3 * (v(vpre)[995] - v(vpre)[1001])
let vpre_error_mv = 1e3 * abs(v(vpre)[1050] - v(vpre)[995])
print vpre_dip_mv vpre_error_mv

* ramp the supply in 1 ns with the loop cap on vpre, as the loop bench powers up
echo "bias: fast power-up"
alterparam ramp=1n
alterparam fast=1
reset
tran 0.2n 1u 0 0.2n
linearize v(vpre) v(vfix) v(vref0) v(vref1) v(vref2) v(vref3) i(vm_inbuf) i(vm_div2) i(vm_vcdl) i(vm_pfd) i(vm_cp) i(vm_phases) i(vm_div32)

* last time each output sits outside its band before 395 ns: 2 mV, or 0.5 % for vfix and the currents
let window = time lt 395n
let settle_vpre_ns = 1e9 * vecmax(window * (abs(v(vpre) - $vpre_final) gt 2m) * time)
let settle_vfix_ns = 1e9 * vecmax(window * (abs(v(vfix) - $vfix_nominal) gt 0.005 * $vfix_nominal) * time)
let settle_vref_ns = 1e9 * vecmax(window * ((abs(v(vref0) - $vref0_final) gt 2m) + (abs(v(vref1) - $vref1_final) gt 2m) + (abs(v(vref2) - $vref2_final) gt 2m) + (abs(v(vref3) - $vref3_final) gt 2m) gt 0) * time)
let current_late = (abs(1e6 * i(vm_inbuf) - $ib_inbuf_final) gt 0.005 * $ib_inbuf_final) + (abs(1e6 * i(vm_div2) - $ib_div2_final) gt 0.005 * $ib_div2_final)
let current_late = current_late + (abs(1e6 * i(vm_vcdl) - $ib_vcdl_final) gt 0.005 * $ib_vcdl_final) + (abs(1e6 * i(vm_pfd) - $ib_pfd_final) gt 0.005 * $ib_pfd_final)
let current_late = current_late + (abs(1e6 * i(vm_cp) - $ib_nominal) gt 0.005 * $ib_nominal) + (abs(1e6 * i(vm_phases) - $ib_phases_final) gt 0.005 * $ib_phases_final)
let current_late = current_late + (abs(1e6 * i(vm_div32) - $ib_div32_final) gt 0.005 * $ib_div32_final)
let settle_current_ns = 1e9 * vecmax(window * (current_late gt 0) * time)
print settle_vpre_ns settle_current_ns settle_vfix_ns settle_vref_ns

* time for vpre to come back within 2 mV of its value 5 ns before each preset
echo "bias: preset steps"
let before = v(vpre)[2475]
let preset_recover_mid_ns = 1e9 * vecmax((time gt 500n) * (time lt 595n) * (abs(v(vpre) - before) gt 2m) * time) - 500
let before = v(vpre)[3475]
let preset_recover_low_ns = 1e9 * vecmax((time gt 700n) * (time lt 795n) * (abs(v(vpre) - before) gt 2m) * time) - 700
let before = v(vpre)[4475]
let preset_recover_high_ns = 1e9 * vecmax((time gt 900n) * (time lt 995n) * (abs(v(vpre) - before) gt 2m) * time) - 900
let preset_recover_ns = max(max(preset_recover_mid_ns, preset_recover_low_ns), preset_recover_high_ns)
print preset_recover_ns preset_recover_mid_ns preset_recover_low_ns preset_recover_high_ns
.endc
.end
