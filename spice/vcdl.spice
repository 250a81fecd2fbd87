* vcdl: eight-stage CML delay line with replica bias

.subckt vcdl in_p in_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n tap0_p tap0_n tap8_p tap8_n vctrl band_h0 band_h1 band_h2 icp_ref ibias vdd25 vss

* control and replica bias
Xvi vctrl ibias icp_ref vdd25 vss vnt dl_vi
Xrep vnt ibias vdd25 vss vpb dl_replica

* Stage 0's input edge, shaped like a stage output. div2 drives stage0 with sharp 0.27 V edges,
* while every later stage sees the line's own 0.2 V edges. Unshaped, ph0 swung 10% wider than ph8
* with a faster start, and the tap0 follower lagged the tap8 one by 1.8 ps at tt and 3.3 ps at
* ss_hot (150 uA taps), all of which the loop passed to ph8 against ph0. A 1 kohm, 46 fF low-pass
* a side gives ph0 a line-shaped edge. Its time constant (about 45 ps at tt, 54 ps at ss_hot)
* follows the kit's resistor and capacitor corners, not the line's edge, which the 300 uA detector
* taps make up for. It draws no current, stage0's own delay lies outside the loop, and the base
* current drops the same on every edge.
XRf0p in_p sin_p vss rppd w=1e-6 l=3.5e-6 m=1 b=0
XRf0n in_n sin_n vss rppd w=1e-6 l=3.5e-6 m=1 b=0
XCf0p sin_p vss cap_cmim w=5.5e-6 l=5.5e-6 m=1
XCf0n sin_n vss cap_cmim w=5.5e-6 l=5.5e-6 m=1

* stages 0 to 8, stage9 a dummy load on stage8
Xs0 sin_p sin_n vpb vnt band_h0 band_h1 band_h2 vdd25 vss ph0_p ph0_n dl_stage
Xs1 ph0_p ph0_n vpb vnt band_h0 band_h1 band_h2 vdd25 vss ph1_p ph1_n dl_stage
Xs2 ph1_p ph1_n vpb vnt band_h0 band_h1 band_h2 vdd25 vss ph2_p ph2_n dl_stage
Xs3 ph2_p ph2_n vpb vnt band_h0 band_h1 band_h2 vdd25 vss ph3_p ph3_n dl_stage
Xs4 ph3_p ph3_n vpb vnt band_h0 band_h1 band_h2 vdd25 vss ph4_p ph4_n dl_stage
Xs5 ph4_p ph4_n vpb vnt band_h0 band_h1 band_h2 vdd25 vss ph5_p ph5_n dl_stage
Xs6 ph5_p ph5_n vpb vnt band_h0 band_h1 band_h2 vdd25 vss ph6_p ph6_n dl_stage
Xs7 ph6_p ph6_n vpb vnt band_h0 band_h1 band_h2 vdd25 vss ph7_p ph7_n dl_stage
Xs8 ph7_p ph7_n vpb vnt band_h0 band_h1 band_h2 vdd25 vss ph8_p ph8_n dl_stage
Xs9 ph8_p ph8_n vpb vnt band_h0 band_h1 band_h2 vdd25 vss end_p end_n dl_stage

* taps on every stage output: the detector's two at 300 uA a side, the others at 75 uA
Xt0 ph0_p ph0_n ibias vdd25 vss tap0_p tap0_n dl_tap_pfd
Xt1 ph1_p ph1_n ibias vdd25 vss tap1_p tap1_n dl_tap_mid
Xt2 ph2_p ph2_n ibias vdd25 vss tap2_p tap2_n dl_tap_mid
Xt3 ph3_p ph3_n ibias vdd25 vss tap3_p tap3_n dl_tap_mid
Xt4 ph4_p ph4_n ibias vdd25 vss tap4_p tap4_n dl_tap_mid
Xt5 ph5_p ph5_n ibias vdd25 vss tap5_p tap5_n dl_tap_mid
Xt6 ph6_p ph6_n ibias vdd25 vss tap6_p tap6_n dl_tap_mid
Xt7 ph7_p ph7_n ibias vdd25 vss tap7_p tap7_n dl_tap_mid
Xt8 ph8_p ph8_n ibias vdd25 vss tap8_p tap8_n dl_tap_pfd

* pfd input copies on the unused taps, 4 npn bases a side
Xd1p tap1_p vss cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xd1n tap1_n vss cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xd2p tap2_p vss cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xd2n tap2_n vss cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xd3p tap3_p vss cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xd3n tap3_n vss cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xd4p tap4_p vss cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xd4n tap4_n vss cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xd5p tap5_p vss cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xd5n tap5_n vss cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xd6p tap6_p vss cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xd6n tap6_n vss cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xd7p tap7_p vss cap_cmim w=2.6e-6 l=2.6e-6 m=1
Xd7n tap7_n vss cap_cmim w=2.6e-6 l=2.6e-6 m=1

* row wiring
Cw_ph0p ph0_p vss {wire*4f}
Cw_ph0n ph0_n vss {wire*4f}
Cw_ph1p ph1_p vss {wire*4f}
Cw_ph1n ph1_n vss {wire*4f}
Cw_ph2p ph2_p vss {wire*4f}
Cw_ph2n ph2_n vss {wire*4f}
Cw_ph3p ph3_p vss {wire*4f}
Cw_ph3n ph3_n vss {wire*4f}
Cw_ph4p ph4_p vss {wire*4f}
Cw_ph4n ph4_n vss {wire*4f}
Cw_ph5p ph5_p vss {wire*4f}
Cw_ph5n ph5_n vss {wire*4f}
Cw_ph6p ph6_p vss {wire*4f}
Cw_ph6n ph6_n vss {wire*4f}
Cw_ph7p ph7_p vss {wire*4f}
Cw_ph7n ph7_n vss {wire*4f}
Cw_ph8p ph8_p vss {wire*4f}
Cw_ph8n ph8_n vss {wire*4f}
Cw_endp end_p vss {wire*4f}
Cw_inp in_p vss {wire*4f}
Cw_endn end_n vss {wire*4f}
Cw_inn in_n vss {wire*4f}
Cw_sinp sin_p vss {wire*2f}
Cw_sinn sin_n vss {wire*2f}
Cw_tap0p tap0_p vss {wire*8f}
Cw_tap0n tap0_n vss {wire*8f}
Cw_tap8p tap8_p vss {wire*8f}
Cw_tap8n tap8_n vss {wire*8f}
Cw_tap1p tap1_p vss {wire*2f}
Cw_tap1n tap1_n vss {wire*2f}
Cw_tap2p tap2_p vss {wire*2f}
Cw_tap2n tap2_n vss {wire*2f}
Cw_tap3p tap3_p vss {wire*2f}
Cw_tap3n tap3_n vss {wire*2f}
Cw_tap4p tap4_p vss {wire*2f}
Cw_tap4n tap4_n vss {wire*2f}
Cw_tap5p tap5_p vss {wire*2f}
Cw_tap5n tap5_n vss {wire*2f}
Cw_tap6p tap6_p vss {wire*2f}
Cw_tap6n tap6_n vss {wire*2f}
Cw_tap7p tap7_p vss {wire*2f}
Cw_tap7n tap7_n vss {wire*2f}
Cw_vpb vpb vss {wire*20f}
Cw_vnt vnt vss {wire*20f}
Cw_band_h0 band_h0 vss {wire*15f}
Cw_band_h1 band_h1 vss {wire*15f}
Cw_band_h2 band_h2 vss {wire*15f}
Cw_ibias ibias vss {wire*15f}
Cw_vctrl vctrl vss {wire*5f}
Cw_icp_ref icp_ref vss {wire*10f}

.ends vcdl
