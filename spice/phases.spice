* phases

.subckt phases ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n
+ out1 outb1 out2 outb2 out3 outb3 out4 outb4 out5 outb5 out6 outb6 out7 outb7 out8 outb8
+ ph_s1 ph_s2 ph_s3 ph_s4 ph_s5 ph_s6 ph_s7 ph_s8 clk_logic ibias vdd25 vdd12 vss

* convert every line phase, stage0 copy first
Xconv0 ph0_p ph0_n out0 outb0 guard0 ibias vdd25 vdd12 vss cml2cmos
Xconv1 ph1_p ph1_n out1 outb1 guard1 ibias vdd25 vdd12 vss cml2cmos
Xconv2 ph2_p ph2_n out2 outb2 guard2 ibias vdd25 vdd12 vss cml2cmos
Xconv3 ph3_p ph3_n out3 outb3 guard3 ibias vdd25 vdd12 vss cml2cmos
Xconv4 ph4_p ph4_n out4 outb4 guard4 ibias vdd25 vdd12 vss cml2cmos
Xconv5 ph5_p ph5_n out5 outb5 guard5 ibias vdd25 vdd12 vss cml2cmos
Xconv6 ph6_p ph6_n out6 outb6 guard6 ibias vdd25 vdd12 vss cml2cmos
Xconv7 ph7_p ph7_n out7 outb7 guard7 ibias vdd25 vdd12 vss cml2cmos
Xconv8 ph8_p ph8_n out8 outb8 guard8 ibias vdd25 vdd12 vss cml2cmos

* load the stage0 copy like a serializer
Xser0 ser0 serb0 out0 vss vdd12 vdd12 vss sg13g2_dfrbp_1
Xserb0 ser1 serb1 outb0 vss vdd12 vdd12 vss sg13g2_dfrbp_1

* sample the guards
Xsamp0 ph_s0 ph_sb0 clk_logic guard0 vdd12 vdd12 vss sg13g2_dfrbp_1
Xsamp1 ph_s1 ph_sb1 clk_logic guard1 vdd12 vdd12 vss sg13g2_dfrbp_1
Xsamp2 ph_s2 ph_sb2 clk_logic guard2 vdd12 vdd12 vss sg13g2_dfrbp_1
Xsamp3 ph_s3 ph_sb3 clk_logic guard3 vdd12 vdd12 vss sg13g2_dfrbp_1
Xsamp4 ph_s4 ph_sb4 clk_logic guard4 vdd12 vdd12 vss sg13g2_dfrbp_1
Xsamp5 ph_s5 ph_sb5 clk_logic guard5 vdd12 vdd12 vss sg13g2_dfrbp_1
Xsamp6 ph_s6 ph_sb6 clk_logic guard6 vdd12 vdd12 vss sg13g2_dfrbp_1
Xsamp7 ph_s7 ph_sb7 clk_logic guard7 vdd12 vdd12 vss sg13g2_dfrbp_1
Xsamp8 ph_s8 ph_sb8 clk_logic guard8 vdd12 vdd12 vss sg13g2_dfrbp_1

* add route loads
Cwi0p ph0_p vss {wire*2f}
Cwi0n ph0_n vss {wire*2f}
Cwi1p ph1_p vss {wire*2f}
Cwi1n ph1_n vss {wire*2f}
Cwi2p ph2_p vss {wire*2f}
Cwi2n ph2_n vss {wire*2f}
Cwi3p ph3_p vss {wire*2f}
Cwi3n ph3_n vss {wire*2f}
Cwi4p ph4_p vss {wire*2f}
Cwi4n ph4_n vss {wire*2f}
Cwi5p ph5_p vss {wire*2f}
Cwi5n ph5_n vss {wire*2f}
Cwi6p ph6_p vss {wire*2f}
Cwi6n ph6_n vss {wire*2f}
Cwi7p ph7_p vss {wire*2f}
Cwi7n ph7_n vss {wire*2f}
Cwi8p ph8_p vss {wire*2f}
Cwi8n ph8_n vss {wire*2f}
Cwo0 out0 vss {wire*4f}
Cwb0 outb0 vss {wire*4f}
Cwg0 guard0 vss {wire*2f}
Cwo1 out1 vss {wire*4f}
Cwb1 outb1 vss {wire*4f}
Cwg1 guard1 vss {wire*2f}
Cwo2 out2 vss {wire*4f}
Cwb2 outb2 vss {wire*4f}
Cwg2 guard2 vss {wire*2f}
Cwo3 out3 vss {wire*4f}
Cwb3 outb3 vss {wire*4f}
Cwg3 guard3 vss {wire*2f}
Cwo4 out4 vss {wire*4f}
Cwb4 outb4 vss {wire*4f}
Cwg4 guard4 vss {wire*2f}
Cwo5 out5 vss {wire*4f}
Cwb5 outb5 vss {wire*4f}
Cwg5 guard5 vss {wire*2f}
Cwo6 out6 vss {wire*4f}
Cwb6 outb6 vss {wire*4f}
Cwg6 guard6 vss {wire*2f}
Cwo7 out7 vss {wire*4f}
Cwb7 outb7 vss {wire*4f}
Cwg7 guard7 vss {wire*2f}
Cwo8 out8 vss {wire*4f}
Cwb8 outb8 vss {wire*4f}
Cwg8 guard8 vss {wire*2f}
Cwclk clk_logic vss {wire*12f}
Cwib ibias vss {wire*6f}
.ends
