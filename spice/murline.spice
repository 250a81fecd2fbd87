* murline top level

.subckt murline ckin_p ckin_n ph_p0 ph_n0 ph_p1 ph_n1 ph_p2 ph_n2 ph_p3 ph_n3 ph_p4 ph_n4 ph_p5 ph_n5 ph_p6 ph_n6 ph_p7 ph_n7 clk_logic ph_s1 ph_s2 ph_s3 ph_s4 ph_s5 ph_s6 ph_s7 ph_s8
+ vc0 vc1 vc2 vc3 band0 band1 band2 trim0 trim1 trim2 trim3 fallback preset pfd_en
+ vdd25 vdd12 vss

* bias
xbias ib_inbuf ib_div2 ib_vcdl ib_pfd ib_cp ib_phases ib_div32 vpre vfix vref0 vref1 vref2 vref3
+ vbg vdd25 vss bias

* reference path
xinbuf ckin_p ckin_n ck_p ck_n ib_inbuf vdd25 vss in_buf
xdiv2 ck_p ck_n ref_p ref_n refq_p refq_n ib_div2 vdd25 vss div2

* line
xline ref_p ref_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n
+ tap0_p tap0_n tap8_p tap8_n vctrl band_h0 band_h1 band_h2 icp_ref ib_vcdl vdd25 vss vcdl

* detector and pump
xpfd tap0_p tap0_n tap8_p tap8_n up_p up_n dn_p dn_n pfd_en_h ib_pfd vdd25 vss pfd
xcp up_p up_n dn_p dn_n vctrl icp_ref trim_h0 trim_h1 trim_h2 trim_h3 fallback_h preset_h
+ vpre vfix vref0 vref1 vref2 vref3 vc0 vc1 vc2 vc3 ib_cp vdd25 vdd12 vss cp

* phase outputs, ph8 on port 0
xphases ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n
+ ph_p1 ph_n1 ph_p2 ph_n2 ph_p3 ph_n3 ph_p4 ph_n4 ph_p5 ph_n5 ph_p6 ph_n6 ph_p7 ph_n7 ph_p0 ph_n0
+ ph_s1 ph_s2 ph_s3 ph_s4 ph_s5 ph_s6 ph_s7 ph_s8 clk_logic ib_phases vdd25 vdd12 vss phases

* logic clock
xdiv32 refq_p refq_n clk_logic ib_div32 vdd25 vdd12 vss div32

* level shifters
xup_band0 band0 band_h0 vdd12 vdd25 vss lvl_up
xup_band1 band1 band_h1 vdd12 vdd25 vss lvl_up
xup_band2 band2 band_h2 vdd12 vdd25 vss lvl_up
xup_trim0 trim0 trim_h0 vdd12 vdd25 vss lvl_up
xup_trim1 trim1 trim_h1 vdd12 vdd25 vss lvl_up
xup_trim2 trim2 trim_h2 vdd12 vdd25 vss lvl_up
xup_trim3 trim3 trim_h3 vdd12 vdd25 vss lvl_up
xup_fallback fallback fallback_h vdd12 vdd25 vss lvl_up
xup_preset preset preset_h vdd12 vdd25 vss lvl_up
xup_pfd_en pfd_en pfd_en_h vdd12 vdd25 vss lvl_up

* wire loads of the routes between blocks
cw_ck_p ck_p vss {wire*8f}
cw_ck_n ck_n vss {wire*8f}
cw_ref_p ref_p vss {wire*10f}
cw_ref_n ref_n vss {wire*10f}
cw_refq_p refq_p vss {wire*20f}
cw_refq_n refq_n vss {wire*20f}
cw_tap0_p tap0_p vss {wire*15f}
cw_tap0_n tap0_n vss {wire*15f}
cw_tap8_p tap8_p vss {wire*15f}
cw_tap8_n tap8_n vss {wire*15f}
cw_up_p up_p vss {wire*10f}
cw_up_n up_n vss {wire*10f}
cw_dn_p dn_p vss {wire*10f}
cw_dn_n dn_n vss {wire*10f}
cw_vctrl vctrl vss {wire*20f}
cw_icp_ref icp_ref vss {wire*20f}
cw_ph0_p ph0_p vss {wire*4f}
cw_ph0_n ph0_n vss {wire*4f}
cw_ph1_p ph1_p vss {wire*4f}
cw_ph1_n ph1_n vss {wire*4f}
cw_ph2_p ph2_p vss {wire*4f}
cw_ph2_n ph2_n vss {wire*4f}
cw_ph3_p ph3_p vss {wire*4f}
cw_ph3_n ph3_n vss {wire*4f}
cw_ph4_p ph4_p vss {wire*4f}
cw_ph4_n ph4_n vss {wire*4f}
cw_ph5_p ph5_p vss {wire*4f}
cw_ph5_n ph5_n vss {wire*4f}
cw_ph6_p ph6_p vss {wire*4f}
cw_ph6_n ph6_n vss {wire*4f}
cw_ph7_p ph7_p vss {wire*4f}
cw_ph7_n ph7_n vss {wire*4f}
cw_ph8_p ph8_p vss {wire*4f}
cw_ph8_n ph8_n vss {wire*4f}
cw_ib_inbuf ib_inbuf vss {wire*20f}
cw_ib_div2 ib_div2 vss {wire*20f}
cw_ib_vcdl ib_vcdl vss {wire*20f}
cw_ib_pfd ib_pfd vss {wire*20f}
cw_ib_cp ib_cp vss {wire*20f}
cw_ib_phases ib_phases vss {wire*20f}
cw_ib_div32 ib_div32 vss {wire*20f}
cw_vpre vpre vss {wire*20f}
cw_vfix vfix vss {wire*20f}
cw_vref0 vref0 vss {wire*20f}
cw_vref1 vref1 vss {wire*20f}
cw_vref2 vref2 vss {wire*20f}
cw_vref3 vref3 vss {wire*20f}
cw_vbg vbg vss {wire*20f}
cw_band_h0 band_h0 vss {wire*15f}
cw_band_h1 band_h1 vss {wire*15f}
cw_band_h2 band_h2 vss {wire*15f}
cw_trim_h0 trim_h0 vss {wire*15f}
cw_trim_h1 trim_h1 vss {wire*15f}
cw_trim_h2 trim_h2 vss {wire*15f}
cw_trim_h3 trim_h3 vss {wire*15f}
cw_fallback_h fallback_h vss {wire*15f}
cw_preset_h preset_h vss {wire*15f}
cw_pfd_en_h pfd_en_h vss {wire*15f}
cw_clk_logic clk_logic vss {wire*30f}
cw_vc0 vc0 vss {wire*30f}
cw_vc1 vc1 vss {wire*30f}
cw_vc2 vc2 vss {wire*30f}
cw_vc3 vc3 vss {wire*30f}
.ends murline
