cp block bench: pump currents, charge per cycle, window thresholds, preset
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
Bhalf half 0 V=v(vdd12)/2

* L1 high level from a follower on vdd25
* The base goes through 200 ohm because a diode-connected npn13G2 fails to converge at ff_cold.
XQr vdd25 l1b l1hi 0 npn13G2 Nx=1
Rb vdd25 l1b 200
Rr l1hi 0 5.6k

* up and dn: static state or 70 ps pulses at 2 GHz, 20 ps edges, 50 ohm source
Vsu su 0 0
Vsd sd 0 0
Ven en 0 0
Vpulse pu 0 PULSE(0 1 1n 20p 20p 50p 500p)
Bup_p up_ps 0 V=v(l1hi)-0.3+0.3*min(1, max(0, v(su)+v(en)*v(pu)))
Bup_n up_ns 0 V=v(l1hi)-0.3*min(1, max(0, v(su)+v(en)*v(pu)))
Bdn_p dn_ps 0 V=v(l1hi)-0.3+0.3*min(1, max(0, v(sd)+v(en)*v(pu)))
Bdn_n dn_ns 0 V=v(l1hi)-0.3*min(1, max(0, v(sd)+v(en)*v(pu)))
Rup_p up_ps up_p 50
Rup_n up_ns up_n 50
Rdn_p dn_ps dn_p 50
Rdn_n dn_ns dn_n 50

* trim, fallback and preset controls
Vs0 s0 0 1
Vs1 s1 0 1
Vs2 s2 0 1
Vs3 s3 0 0
Bt0 trim_h0 0 V=v(vdd25)*v(s0)
Bt1 trim_h1 0 V=v(vdd25)*v(s1)
Bt2 trim_h2 0 V=v(vdd25)*v(s2)
Bt3 trim_h3 0 V=v(vdd25)*v(s3)
Vfbs fbs 0 0
Bfb fallback_h 0 V=v(vdd25)*v(fbs)
Vpen pen 0 0
Vrel rel 0 PULSE(0 1 1n 10p 10p 1 2)
Vprs prs 0 PULSE(0 1 2n 20p 20p 1 2)
Bpre preset_h 0 V=v(vdd25)*v(pen)*v(prs)

* vctrl held by a source through a switch, released for the preset case
Vc vh vr 1.3
Vramp ren 0 0
Bramp vr 0 V=v(ren)*(time < 10u ? time*0.095e6 : (20u - time)*0.095e6)
Bhold hold 0 V=1-v(pen)*v(rel)
Shold vh vctrl hold 0 swhold
.model swhold sw(vt=0.5 vh=0.1 ron=0.1 roff=1e12)

* charge into vctrl: per cycle over ten cycles (fC) and running (fC as volts)
Fcyc 0 qcyc Vc 1e14
Rcyc qcyc 0 1
Frun 0 qrun Vc 1000
Crun qrun 0 1p
Rrun qrun 0 1meg

xcp up_p up_n dn_p dn_n vctrl icp_ref trim_h0 trim_h1 trim_h2 trim_h3 fallback_h preset_h
+ vpre vfix vref0 vref1 vref2 vref3 vc0 vc1 vc2 vc3 ibias vdd25 vdd12 0 cp

.control
* pump currents against trim and vctrl
echo "bench cp: pump currents"
foreach code 0 7 15
  let c = $code
  alter Vs0 dc = c - 2*floor(c/2)
  alter Vs1 dc = floor(c/2) - 2*floor(c/4)
  alter Vs2 dc = floor(c/4) - 2*floor(c/8)
  alter Vs3 dc = floor(c/8)
  foreach vn 090 105 130 155 170
    alter Vc dc = $vn/100
    alter Vsd dc = 0
    alter Vsu dc = 1
    op
    let iu = i(Vc)*1e6
    set iu = "$&iu"
    alter Vsu dc = 0
    alter Vsd dc = 1
    op
    let id = -i(Vc)*1e6
    let mm = 200*($iu - id)/($iu + id)
    set id = "$&id"
    set mm = "$&mm"
    echo "iup_t{$code}_v{$vn}_ua = $iu"
    echo "idn_t{$code}_v{$vn}_ua = $id"
    echo "mismatch_t{$code}_v{$vn}_pct = $mm"
    alter Vsd dc = 0
    op
    let off = (v(xcp.dump) - v(vctrl))*1000
    let leak = i(Vc)*1e9
    set off = "$&off"
    set leak = "$&leak"
    echo "amp_offset_t{$code}_v{$vn}_mv = $off"
    echo "idle_t{$code}_v{$vn}_na = $leak"
  end
end

* supply at trim 7, idle, vctrl 1.3 V (ibias excluded)
alter Vs0 dc = 1
alter Vs1 dc = 1
alter Vs2 dc = 1
alter Vs3 dc = 0
alter Vc dc = 1.3
op
let i25 = -i(Vdd)*1e3 - 0.1
let i12 = -i(Vddl)*1e6
set i25 = "$&i25"
set i12 = "$&i12"
echo "i_vdd25_ma = $i25"
echo "i_vdd12_ua = $i12"
alter Vfbs dc = 1
op
let dfb = (v(xcp.dump) - v(vfix))*1000
set dfb = "$&dfb"
echo "dump_fallback_mv = $dfb"
alter Vfbs dc = 0

* window thresholds from a slow ramp up and down, 0.1 mV/ns
echo "bench cp: window thresholds"
alter Vc dc = 0.85
alter Vramp dc = 1
* Stretch the pulse period while ramping, because its edges would force 20 ps steps.
alter @vpulse[pulse] = [ 0 1 1n 20p 20p 50p 1 ]
tran 5n 20u 0 5n
meas tran vth0_rise_v find v(vctrl) when v(vc0)=v(half) rise=1
meas tran vth1_rise_v find v(vctrl) when v(vc1)=v(half) rise=1
meas tran vth2_rise_v find v(vctrl) when v(vc2)=v(half) rise=1
meas tran vth3_rise_v find v(vctrl) when v(vc3)=v(half) rise=1
meas tran vth0_fall_v find v(vctrl) when v(vc0)=v(half) fall=1
meas tran vth1_fall_v find v(vctrl) when v(vc1)=v(half) fall=1
meas tran vth2_fall_v find v(vctrl) when v(vc2)=v(half) fall=1
meas tran vth3_fall_v find v(vctrl) when v(vc3)=v(half) fall=1
alter Vramp dc = 0
alter @vpulse[pulse] = [ 0 1 1n 20p 20p 50p 500p ]

* charge per cycle with UP and DN pulsing together, vctrl held at 1.3 V and 1.55 V
echo "bench cp: charge per cycle, amplifier on"
alter Ven dc = 1
alter Vc dc = 1.3
tran 2p 12n 0 2p
meas tran q_on_v130_fc integ v(qcyc) from=7n to=12n
alter Vc dc = 1.55
tran 2p 12n 0 2p
meas tran q_on_fc integ v(qcyc) from=7n to=12n
meas tran dq_step_fc pp v(qrun) from=10.9n to=11.4n

* switch gate edges in the last cycle, 10 to 90 % of the swing reached
echo "bench cp: switch gate edges"
meas tran gate_up_hi_v max v(xcp.xcore.gu_v) from=10.9n to=11.4n
meas tran gate_up_lo_v min v(xcp.xcore.gu_v) from=10.9n to=11.4n
meas tran gate_dn_hi_v max v(xcp.xcore.gd_v) from=10.9n to=11.4n
meas tran gate_dn_lo_v min v(xcp.xcore.gd_v) from=10.9n to=11.4n
let up10 = gate_up_lo_v + 0.1*(gate_up_hi_v - gate_up_lo_v)
let up90 = gate_up_lo_v + 0.9*(gate_up_hi_v - gate_up_lo_v)
let dn10 = gate_dn_lo_v + 0.1*(gate_dn_hi_v - gate_dn_lo_v)
let dn90 = gate_dn_lo_v + 0.9*(gate_dn_hi_v - gate_dn_lo_v)
meas tran tg_up_on trig v(xcp.xcore.gu_v) val=$&up90 fall=1 td=10.9n targ v(xcp.xcore.gu_v) val=$&up10 fall=1 td=10.9n
meas tran tg_up_off trig v(xcp.xcore.gu_v) val=$&up10 rise=1 td=10.9n targ v(xcp.xcore.gu_v) val=$&up90 rise=1 td=10.9n
meas tran tg_dn_on trig v(xcp.xcore.gd_v) val=$&dn10 rise=1 td=10.9n targ v(xcp.xcore.gd_v) val=$&dn90 rise=1 td=10.9n
meas tran tg_dn_off trig v(xcp.xcore.gd_v) val=$&dn90 fall=1 td=10.9n targ v(xcp.xcore.gd_v) val=$&dn10 fall=1 td=10.9n
let tuon = tg_up_on*1e12
let tuoff = tg_up_off*1e12
let tdon = tg_dn_on*1e12
let tdoff = tg_dn_off*1e12
set tuon = "$&tuon"
set tuoff = "$&tuoff"
set tdon = "$&tdon"
set tdoff = "$&tdoff"
echo "t_gate_up_on_ps = $tuon"
echo "t_gate_up_off_ps = $tuoff"
echo "t_gate_dn_on_ps = $tdon"
echo "t_gate_dn_off_ps = $tdoff"

* mean 2.5 V current while pulsing, ibias excluded
meas tran i_vdd25_pulse avg i(Vdd) from=7n to=12n
let ipulse = -i_vdd25_pulse*1e3 - 0.1
set ipulse = "$&ipulse"
echo "i_vdd25_pulse_ma = $ipulse"

echo "bench cp: charge per cycle, fallback"
alter Vfbs dc = 1
tran 2p 12n 0 2p
meas tran q_fb_fc integ v(qcyc) from=7n to=12n
meas tran dq_step_fb_fc pp v(qrun) from=10.9n to=11.4n
alter Vfbs dc = 0
alter Ven dc = 0

* preset: vctrl released at 1.2 V, preset_h at 2 ns
echo "bench cp: preset"
alter Vc dc = 1.2
alter Vpen dc = 1
tran 10p 12n
meas tran t_preset_s trig v(preset_h) val=1.2 rise=1 targ v(vctrl) val=1.79 rise=1
meas tran vctrl_preset_v find v(vctrl) at=12n
let tp = t_preset_s*1e9
set tp = "$&tp"
echo "t_preset_ns = $tp"
.endc
.end
