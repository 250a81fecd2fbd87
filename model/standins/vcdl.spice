* Delay line stand-in
* A first-order lag per stage with tau = tau0 (1 + 0.13 band) 2.5 / (vctrl + 1.2), set so
* that eight stages of band 3 give about 500 ps at vctrl = 1.3 V.
.subckt standin_vcdl_stage in out vctrl band vss
.param tau0=65p
gstage vss out cur='(0.3*tanh(v(in)/0.05) - v(out)) * (v(vctrl)+1.2) / 2.5 / (tau0*(1+0.13*v(band))) * 1p'
cstage out vss 1p
rstage out vss 1g
.ends

.subckt standin_vcdl in_p in_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n
+ ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n tap0_p tap0_n tap8_p tap8_n vctrl
+ band_h0 band_h1 band_h2 icp_ref ibias vdd25 vss
rib ibias vss 5k
bband band vss v = (v(band_h0)>v(vdd25)/2 ? 1 : 0) + (v(band_h1)>v(vdd25)/2 ? 2 : 0) + (v(band_h2)>v(vdd25)/2 ? 4 : 0)
bin d_in vss v = v(in_p) - v(in_n)
xs0 d_in d0 vctrl band vss standin_vcdl_stage
xs1 d0 d1 vctrl band vss standin_vcdl_stage
xs2 d1 d2 vctrl band vss standin_vcdl_stage
xs3 d2 d3 vctrl band vss standin_vcdl_stage
xs4 d3 d4 vctrl band vss standin_vcdl_stage
xs5 d4 d5 vctrl band vss standin_vcdl_stage
xs6 d5 d6 vctrl band vss standin_vcdl_stage
xs7 d6 d7 vctrl band vss standin_vcdl_stage
xs8 d7 d8 vctrl band vss standin_vcdl_stage
b0p ph0_p vss v = v(vdd25) - 0.15 + v(d0)/2
b0n ph0_n vss v = v(vdd25) - 0.15 - v(d0)/2
b1p ph1_p vss v = v(vdd25) - 0.15 + v(d1)/2
b1n ph1_n vss v = v(vdd25) - 0.15 - v(d1)/2
b2p ph2_p vss v = v(vdd25) - 0.15 + v(d2)/2
b2n ph2_n vss v = v(vdd25) - 0.15 - v(d2)/2
b3p ph3_p vss v = v(vdd25) - 0.15 + v(d3)/2
b3n ph3_n vss v = v(vdd25) - 0.15 - v(d3)/2
b4p ph4_p vss v = v(vdd25) - 0.15 + v(d4)/2
b4n ph4_n vss v = v(vdd25) - 0.15 - v(d4)/2
b5p ph5_p vss v = v(vdd25) - 0.15 + v(d5)/2
b5n ph5_n vss v = v(vdd25) - 0.15 - v(d5)/2
b6p ph6_p vss v = v(vdd25) - 0.15 + v(d6)/2
b6n ph6_n vss v = v(vdd25) - 0.15 - v(d6)/2
b7p ph7_p vss v = v(vdd25) - 0.15 + v(d7)/2
b7n ph7_n vss v = v(vdd25) - 0.15 - v(d7)/2
b8p ph8_p vss v = v(vdd25) - 0.15 + v(d8)/2
b8n ph8_n vss v = v(vdd25) - 0.15 - v(d8)/2
bt0p tap0_p vss v = v(ph0_p) - 0.9
bt0n tap0_n vss v = v(ph0_n) - 0.9
bt8p tap8_p vss v = v(ph8_p) - 0.9
bt8n tap8_n vss v = v(ph8_n) - 0.9
* pump reference: 0.6 of a 0.5 mA tail at vctrl = 1.3 V
gicp icp_ref vss cur = '0.3m * (v(vctrl)+1.2) / 2.5'
.ends
