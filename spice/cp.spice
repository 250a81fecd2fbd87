* cp: charge pump, dump amplifier, window, preset
.subckt cp up_p up_n dn_p dn_n vctrl icp_ref trim_h0 trim_h1 trim_h2 trim_h3 fallback_h preset_h
+ vpre vfix vref0 vref1 vref2 vref3 vc0 vc1 vc2 vc3 ibias vdd25 vdd12 vss

* pump and dump amplifier
xcore up_p up_n dn_p dn_n vctrl dump icp_ref trim_h0 trim_h1 trim_h2 trim_h3 fallback_h vfix ibias
+ vdd25 vss cp_core
xamp vctrl dump fallback_h ibias vdd25 vss cp_amp

* window comparators and preset
xwindow vctrl vref0 vref1 vref2 vref3 vc0 vc1 vc2 vc3 ibias vdd25 vdd12 vss cp_window
xpreset vctrl vpre preset_h vdd25 vss cp_preset

* loop capacitor, 0.5 pF
xcloop vctrl vss cap_cmim w=18.2e-6 l=18.2e-6 m=1

* wire loads
cw_up_p up_p vss {wire*6f}
cw_up_n up_n vss {wire*6f}
cw_dn_p dn_p vss {wire*6f}
cw_dn_n dn_n vss {wire*6f}
cw_vctrl vctrl vss {wire*10f}
cw_dump dump vss {wire*8f}
cw_icp_ref icp_ref vss {wire*4f}
cw_ibias ibias vss {wire*4f}
.ends cp
