model parameters: pump currents, window thresholds, preset switch and loop capacitance
.include ../../spice/cp.spice
.param wire=1

* supplies, and the references at the values that the bias deck measured
Vdd vdd25 0 {vdd}
Vddl vdd12 0 {vddl}
Bhalf half 0 V=v(vdd12)/2
Vpre vpre 0 {vpre}
Vfix vfix 0 {vfix}
Vr0 vref0 0 {vref0}
Vr1 vref1 0 {vref1}
Vr2 vref2 0 {vref2}
Vr3 vref3 0 {vref3}

* ibias is VBG/R(rppd) in the bias block, so it follows the rppd corner: 100 uA at typical
Vbg vbg 0 1.2
Xsense vbg sense 0 rppd w=1e-6 l=44.8e-6 m=1 b=0
Vsense sense 0 0
Fib vdd25 ibias Vsense 1

* pump reference, set at each point to the current that the line's dl_vi gives there
Iref icp_ref 0 0.3m

* L1 high level from a follower, as the pfd's outputs sit
* The base goes through 200 ohm because a diode-connected npn13G2 fails to converge at ff_cold.
XQr vdd25 l1b l1hi 0 npn13G2 Nx=1
Rb vdd25 l1b 200
Rr l1hi 0 5.6k

* static up and dn through 50 ohm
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

* trim 7, amplifier on, preset off
Vt0 trim_h0 0 {vdd}
Vt1 trim_h1 0 {vdd}
Vt2 trim_h2 0 {vdd}
Vt3 trim_h3 0 0
Vfb fallback_h 0 0
Vprs prs 0 0
Bpr preset_h 0 V=v(vdd25)*v(prs)

xcp up_p up_n dn_p dn_n vctrl icp_ref trim_h0 trim_h1 trim_h2 trim_h3 fallback_h preset_h
+ vpre vfix vref0 vref1 vref2 vref3 vc0 vc1 vc2 vc3 ibias vdd25 vdd12 0 cp

* vctrl held through a choke, so that an ac current sees the node's own capacitance
Vc vset 0 dc 1.3
Lfeed vset vctrl 1
Iac 0 vctrl dc 0 ac 0
.csparam vtest={vpre-0.1}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=9

* idle, UP and DN currents into vctrl at each point the bench lists
echo "pump: currents at trim 7"
* points

* capacitance of vctrl from an ac current at 200 MHz
echo "pump: loop capacitance"
alter iref dc = 0.3m
alter vc dc = 1.3
alter iac ac = 1
ac lin 1 200meg 200meg
let c_pump = imag(1 / v(vctrl)) / (2 * pi * 200e6)
print c_pump
alter iac ac = 0

* window thresholds, rising then falling
echo "pump: window thresholds"
dc vc 0.8 1.8 0.002
wrdata rise.txt v(vc0) v(vc1) v(vc2) v(vc3) v(half)
dc vc 1.8 0.8 -0.002
wrdata fall.txt v(vc0) v(vc1) v(vc2) v(vc3) v(half)

* preset switch current 100 mV below vpre
echo "pump: preset"
alter vprs dc = 1
alter vc dc = vtest
op
let i_preset = i(vc)
print i_preset
.endc
.end
