* div32

.subckt div32 ref_p ref_n clk_logic ibias vdd25 vdd12 vss

* bias the latch tails, 0.72 mA each
XMbias ibias ibias vss vss sg13_hv_nmos w=20u l=0.5u ng=2 m=1 as=3p ad=3p ps=21.2u pd=21.2u

* bias the follower sinks from their own master, 80 uA a side
XRtap vdd25 vtap vss rppd w=0.5e-6 l=150e-6 m=1 b=0
XMtap vtap vtap vss vss sg13_hv_nmos w=3u l=1u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u

* divide the reference by 2, clock pairs at L1 through followers
Xtap ref_p ref_n vtap vdd25 vss clock_p clock_n dl_tap
Xmaster half_n half_p clock_p clock_n master_p master_n ibias vdd25 vss cml_latch
Xslave master_p master_n clock_n clock_p half_p half_n ibias vdd25 vss cml_latch

* convert to 1.2 V, fed 7 uA from vdd12 because the block ibias goes to the latches
XRconv vdd12 ibias_conv vss rppd w=0.5e-6 l=170e-6 m=1 b=0
Xconv half_p half_n conv conv_b conv_guard ibias_conv vdd25 vdd12 vss cml2cmos

* divide by 16 with ripple flops
Xf1 ripple1 ripple1_b conv ripple1_b vdd12 vdd12 vss sg13g2_dfrbp_1
Xf2 ripple2 ripple2_b ripple1_b ripple2_b vdd12 vdd12 vss sg13g2_dfrbp_1
Xf3 ripple3 ripple3_b ripple2_b ripple3_b vdd12 vdd12 vss sg13g2_dfrbp_1
Xf4 clk_logic ripple4_b ripple3_b ripple4_b vdd12 vdd12 vss sg13g2_dfrbp_1

* add route loads
Cwclockp clock_p vss {wire*4f}
Cwclockn clock_n vss {wire*4f}
Cwhalfp half_p vss {wire*4f}
Cwhalfn half_n vss {wire*4f}
Cwmasterp master_p vss {wire*3f}
Cwmastern master_n vss {wire*3f}
Cwconv conv vss {wire*2f}
Cwconvb conv_b vss {wire*2f}
Cwguard conv_guard vss {wire*1f}
Cwripple1 ripple1_b vss {wire*2f}
Cwripple2 ripple2_b vss {wire*2f}
Cwripple3 ripple3_b vss {wire*2f}
Cwib ibias vss {wire*6f}
Cwtap vtap vss {wire*4f}
Cwibconv ibias_conv vss {wire*2f}
.ends
