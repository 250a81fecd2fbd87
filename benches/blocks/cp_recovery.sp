cp recovery bench: dump node after a DN-only walk of vctrl
.include ../../spice/cp.spice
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
XQr vdd25 l1b l1hi 0 npn13G2 Nx=1
Rb vdd25 l1b 200
Rr l1hi 0 5.6k

* DN alone for 20 cycles from 1 ns, then UP and DN together, 2 GHz, 20 ps edges, 50 ohm source
* Each DN pulse is 35 ps flat, as wide as the loop's early acquisition needs to walk vctrl by about 0.25 V.
Vwalk pw 0 PULSE(0 1 1n 20p 20p 35p 500p)
Bpd pd 0 V=v(pw)
Bpu pu 0 V=time < 11n ? 0 : v(pw)
Bup_p up_ps 0 V=v(l1hi)-0.3+0.3*v(pu)
Bup_n up_ns 0 V=v(l1hi)-0.3*v(pu)
Bdn_p dn_ps 0 V=v(l1hi)-0.3+0.3*v(pd)
Bdn_n dn_ns 0 V=v(l1hi)-0.3*v(pd)
Rup_p up_ps up_p 50
Rup_n up_ns up_n 50
Rdn_p dn_ps dn_p 50
Rdn_n dn_ns dn_n 50

* trim 9 as the loop takes at ss_hot, amplifier on, no preset
Vt0 trim_h0 0 {vdd}
Vt1 trim_h1 0 0
Vt2 trim_h2 0 0
Vt3 trim_h3 0 {vdd}
Vfb fallback_h 0 0
Vpr preset_h 0 0

* vctrl held until 0.9 ns, then free on the loop capacitor and the loop's wire
Vc vh 0 1.45
Vrel rel 0 PULSE(1 0 0.9n 10p 10p 1 2)
Shold vh vctrl rel 0 swhold
.model swhold sw(vt=0.5 vh=0.1 ron=0.1 roff=1e12)
cw_loop vctrl 0 {wire*20f}

xcp up_p up_n dn_p dn_n vctrl icp_ref trim_h0 trim_h1 trim_h2 trim_h3 fallback_h preset_h
+ vpre vfix vref0 vref1 vref2 vref3 vc0 vc1 vc2 vc3 ibias vdd25 vdd12 0 cp

.control
* walks from three start levels, dump error taken as the mean over each 0.5 ns cycle
foreach vs 170 145 120
  echo "bench cp_recovery: walk from $vs"
  alter Vc dc = $vs/100
  tran 5p 17n 0 5p
  let err = (v(xcp.dump) - v(vctrl))*1000
  meas tran start_v{$vs}_v find v(vctrl) at=1n
  meas tran stop_v{$vs}_v find v(vctrl) at=11n
  meas tran lag_v{$vs}_mv avg err from=10.5n to=11n
  meas tran first_v{$vs}_mv avg err from=11n to=11.5n
  let settle = 0
  foreach k 0 1 2 3 4 5 6 7
    let t0 = 13e-9 + $k*0.5e-9
    let t1 = t0 + 0.5e-9
    meas tran cycle_v{$vs}_{$k}_mv avg err from=$&t0 to=$&t1
    let c = abs(cycle_v{$vs}_{$k}_mv)
    if c > settle
      let settle = c
    end
  end
  meas tran end_v{$vs}_mv avg err from=16.5n to=17n
  let walk = (start_v{$vs}_v - stop_v{$vs}_v)*1000
  set walk = "$&walk"
  set settle = "$&settle"
  echo "walk_v{$vs}_mv = $walk"
  echo "settle_v{$vs}_mv = $settle"
end
.endc
.end
