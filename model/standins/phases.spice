* Phase converters stand-in
.subckt standin_conv in_p in_n out outb guard vdd12 vss
blag d vss v = v(vdd12) * 0.5*(1+tanh((v(in_p)-v(in_n))/0.03))
rlag d out 1k
clag out vss 20f
boutb outb vss v = v(vdd12) - v(out)
bguard guard vss v = v(out)
.ends

.subckt standin_phases ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n
+ ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n out1 outb1 out2 outb2 out3 outb3 out4 outb4 out5 outb5
+ out6 outb6 out7 outb7 out8 outb8 ph_s1 ph_s2 ph_s3 ph_s4 ph_s5 ph_s6 ph_s7 ph_s8 clk_logic
+ ibias vdd25 vdd12 vss
rib ibias vss 5k
x0 ph0_p ph0_n out0 outb0 guard0 vdd12 vss standin_conv
x1 ph1_p ph1_n out1 outb1 ph_s1 vdd12 vss standin_conv
x2 ph2_p ph2_n out2 outb2 ph_s2 vdd12 vss standin_conv
x3 ph3_p ph3_n out3 outb3 ph_s3 vdd12 vss standin_conv
x4 ph4_p ph4_n out4 outb4 ph_s4 vdd12 vss standin_conv
x5 ph5_p ph5_n out5 outb5 ph_s5 vdd12 vss standin_conv
x6 ph6_p ph6_n out6 outb6 ph_s6 vdd12 vss standin_conv
x7 ph7_p ph7_n out7 outb7 ph_s7 vdd12 vss standin_conv
x8 ph8_p ph8_n out8 outb8 ph_s8 vdd12 vss standin_conv
.ends
