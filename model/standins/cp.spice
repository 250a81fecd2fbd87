* Charge pump stand-in
.subckt standin_cp up_p up_n dn_p dn_n vctrl icp_ref trim_h0 trim_h1 trim_h2 trim_h3
+ fallback_h preset_h vpre vfix vref0 vref1 vref2 vref3 vc0 vc1 vc2 vc3 ibias vdd25 vdd12 vss
rib ibias vss 5k
vref icp_hold vss 1.5
vsense icp_hold icp_ref 0
btrim trim vss v = (v(trim_h0)>v(vdd25)/2 ? 1 : 0) + (v(trim_h1)>v(vdd25)/2 ? 2 : 0)
+ + (v(trim_h2)>v(vdd25)/2 ? 4 : 0) + (v(trim_h3)>v(vdd25)/2 ? 8 : 0)
gpump vss vctrl cur = 'i(vsense) * (v(trim)+1)/8 * (0.5*(1+tanh((v(up_p)-v(up_n))/0.03)) - 0.5*(1+tanh((v(dn_p)-v(dn_n))/0.03)))'
cloop vctrl vss 0.5p
gpreset vpre vctrl cur = '(v(vpre)-v(vctrl))/1k * 0.5*(1+tanh((v(preset_h)-v(vdd25)/2)/0.05))'
bvc0 vc0 vss v = v(vdd12) * 0.5*(1+tanh((v(vctrl)-v(vref0))/0.005))
bvc1 vc1 vss v = v(vdd12) * 0.5*(1+tanh((v(vctrl)-v(vref1))/0.005))
bvc2 vc2 vss v = v(vdd12) * 0.5*(1+tanh((v(vctrl)-v(vref2))/0.005))
bvc3 vc3 vss v = v(vdd12) * 0.5*(1+tanh((v(vctrl)-v(vref3))/0.005))
.ends
