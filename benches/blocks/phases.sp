phases bench, nine converters and samplers at 2 GHz
.include ../../spice/phases.spice
.param wire=1
.param per=500p edge=25p

* power the rails, with the bias feed and serializer supply apart
Vh vdd25 0 {vdd}
Vl vdd12 0 {vddl}
Vib vib 0 {vdd}
Vser vser 0 {vddl}
Iib vib ibias 100u

* drive the line phases 45 degrees apart, 50 ohm a side
Vp0 sp0 0 pulse({vdd-0.3} {vdd} {0*per/8} {edge} {edge} {per/2-edge} {per})
Vn0 sn0 0 pulse({vdd} {vdd-0.3} {0*per/8} {edge} {edge} {per/2-edge} {per})
Rp0 sp0 ph0_p 50
Rn0 sn0 ph0_n 50
Vp1 sp1 0 pulse({vdd-0.3} {vdd} {1*per/8} {edge} {edge} {per/2-edge} {per})
Vn1 sn1 0 pulse({vdd} {vdd-0.3} {1*per/8} {edge} {edge} {per/2-edge} {per})
Rp1 sp1 ph1_p 50
Rn1 sn1 ph1_n 50
Vp2 sp2 0 pulse({vdd-0.3} {vdd} {2*per/8} {edge} {edge} {per/2-edge} {per})
Vn2 sn2 0 pulse({vdd} {vdd-0.3} {2*per/8} {edge} {edge} {per/2-edge} {per})
Rp2 sp2 ph2_p 50
Rn2 sn2 ph2_n 50
Vp3 sp3 0 pulse({vdd-0.3} {vdd} {3*per/8} {edge} {edge} {per/2-edge} {per})
Vn3 sn3 0 pulse({vdd} {vdd-0.3} {3*per/8} {edge} {edge} {per/2-edge} {per})
Rp3 sp3 ph3_p 50
Rn3 sn3 ph3_n 50
Vp4 sp4 0 pulse({vdd-0.3} {vdd} {4*per/8} {edge} {edge} {per/2-edge} {per})
Vn4 sn4 0 pulse({vdd} {vdd-0.3} {4*per/8} {edge} {edge} {per/2-edge} {per})
Rp4 sp4 ph4_p 50
Rn4 sn4 ph4_n 50
Vp5 sp5 0 pulse({vdd-0.3} {vdd} {5*per/8} {edge} {edge} {per/2-edge} {per})
Vn5 sn5 0 pulse({vdd} {vdd-0.3} {5*per/8} {edge} {edge} {per/2-edge} {per})
Rp5 sp5 ph5_p 50
Rn5 sn5 ph5_n 50
Vp6 sp6 0 pulse({vdd-0.3} {vdd} {6*per/8} {edge} {edge} {per/2-edge} {per})
Vn6 sn6 0 pulse({vdd} {vdd-0.3} {6*per/8} {edge} {edge} {per/2-edge} {per})
Rp6 sp6 ph6_p 50
Rn6 sn6 ph6_n 50
Vp7 sp7 0 pulse({vdd-0.3} {vdd} {7*per/8} {edge} {edge} {per/2-edge} {per})
Vn7 sn7 0 pulse({vdd} {vdd-0.3} {7*per/8} {edge} {edge} {per/2-edge} {per})
Rp7 sp7 ph7_p 50
Rn7 sn7 ph7_n 50
Vp8 sp8 0 pulse({vdd-0.3} {vdd} {8*per/8} {edge} {edge} {per/2-edge} {per})
Vn8 sn8 0 pulse({vdd} {vdd-0.3} {8*per/8} {edge} {edge} {per/2-edge} {per})
Rp8 sp8 ph8_p 50
Rn8 sn8 ph8_n 50

* clock the samplers once inside the window
Vclk clk_logic 0 pulse(0 {vddl} 5.51n 50p 50p 8n 16n)

Xph ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n
+ out1 outb1 out2 outb2 out3 outb3 out4 outb4 out5 outb5 out6 outb6 out7 outb7 out8 outb8
+ ph_s1 ph_s2 ph_s3 ph_s4 ph_s5 ph_s6 ph_s7 ph_s8 clk_logic ibias vdd25 vdd12 0 phases

* load out and outb with serializer flops
Xs1 sq1 sqb1 out1 0 vser vser 0 sg13g2_dfrbp_1
Xsb1 sbq1 sbqb1 outb1 0 vser vser 0 sg13g2_dfrbp_1
Xs2 sq2 sqb2 out2 0 vser vser 0 sg13g2_dfrbp_1
Xsb2 sbq2 sbqb2 outb2 0 vser vser 0 sg13g2_dfrbp_1
Xs3 sq3 sqb3 out3 0 vser vser 0 sg13g2_dfrbp_1
Xsb3 sbq3 sbqb3 outb3 0 vser vser 0 sg13g2_dfrbp_1
Xs4 sq4 sqb4 out4 0 vser vser 0 sg13g2_dfrbp_1
Xsb4 sbq4 sbqb4 outb4 0 vser vser 0 sg13g2_dfrbp_1
Xs5 sq5 sqb5 out5 0 vser vser 0 sg13g2_dfrbp_1
Xsb5 sbq5 sbqb5 outb5 0 vser vser 0 sg13g2_dfrbp_1
Xs6 sq6 sqb6 out6 0 vser vser 0 sg13g2_dfrbp_1
Xsb6 sbq6 sbqb6 outb6 0 vser vser 0 sg13g2_dfrbp_1
Xs7 sq7 sqb7 out7 0 vser vser 0 sg13g2_dfrbp_1
Xsb7 sbq7 sbqb7 outb7 0 vser vser 0 sg13g2_dfrbp_1
Xs8 sq8 sqb8 out8 0 vser vser 0 sg13g2_dfrbp_1
Xsb8 sbq8 sbqb8 outb8 0 vser vser 0 sg13g2_dfrbp_1

.tran 2.5p 6.5n
.options method=trap

.control
run

* keep every node for the sg13_lv terminal check
write phases.raw
echo progress: transient done, measuring from 4.5 ns
let vm = v(vdd12)[0]/2
let t0 = 4.5n

* measure every converter from its input zero crossing
let dif1 = v(ph1_p) - v(ph1_n)
meas tran ti1 when dif1=0 rise=1 td=t0 > /dev/null
meas tran to1 when v(out1)=$&vm rise=1 td=ti1 > /dev/null
let dif2 = v(ph2_p) - v(ph2_n)
meas tran ti2 when dif2=0 rise=1 td=t0 > /dev/null
meas tran to2 when v(out2)=$&vm rise=1 td=ti2 > /dev/null
let dif3 = v(ph3_p) - v(ph3_n)
meas tran ti3 when dif3=0 rise=1 td=t0 > /dev/null
meas tran to3 when v(out3)=$&vm rise=1 td=ti3 > /dev/null
let dif4 = v(ph4_p) - v(ph4_n)
meas tran ti4 when dif4=0 rise=1 td=t0 > /dev/null
meas tran to4 when v(out4)=$&vm rise=1 td=ti4 > /dev/null
let dif5 = v(ph5_p) - v(ph5_n)
meas tran ti5 when dif5=0 rise=1 td=t0 > /dev/null
meas tran to5 when v(out5)=$&vm rise=1 td=ti5 > /dev/null
let dif6 = v(ph6_p) - v(ph6_n)
meas tran ti6 when dif6=0 rise=1 td=t0 > /dev/null
meas tran to6 when v(out6)=$&vm rise=1 td=ti6 > /dev/null
let dif7 = v(ph7_p) - v(ph7_n)
meas tran ti7 when dif7=0 rise=1 td=t0 > /dev/null
meas tran to7 when v(out7)=$&vm rise=1 td=ti7 > /dev/null
let dif8 = v(ph8_p) - v(ph8_n)
meas tran ti8 when dif8=0 rise=1 td=t0 > /dev/null
meas tran to8 when v(out8)=$&vm rise=1 td=ti8 > /dev/null
let dsum = 0
let dmin = 1
let dmax = 0
let dk = to1 - ti1
let dsum = dsum + dk
if dk < dmin
let dmin = dk
end
if dk > dmax
let dmax = dk
end
let dk = to2 - ti2
let dsum = dsum + dk
if dk < dmin
let dmin = dk
end
if dk > dmax
let dmax = dk
end
let dk = to3 - ti3
let dsum = dsum + dk
if dk < dmin
let dmin = dk
end
if dk > dmax
let dmax = dk
end
let dk = to4 - ti4
let dsum = dsum + dk
if dk < dmin
let dmin = dk
end
if dk > dmax
let dmax = dk
end
let dk = to5 - ti5
let dsum = dsum + dk
if dk < dmin
let dmin = dk
end
if dk > dmax
let dmax = dk
end
let dk = to6 - ti6
let dsum = dsum + dk
if dk < dmin
let dmin = dk
end
if dk > dmax
let dmax = dk
end
let dk = to7 - ti7
let dsum = dsum + dk
if dk < dmin
let dmin = dk
end
if dk > dmax
let dmax = dk
end
let dk = to8 - ti8
let dsum = dsum + dk
if dk < dmin
let dmin = dk
end
if dk > dmax
let dmax = dk
end

* measure the falling edge, outb and duty on converter 1
meas tran tf1 when dif1=0 fall=1 td=t0 > /dev/null
meas tran tof1 when v(out1)=$&vm fall=1 td=tf1 > /dev/null
meas tran tob1 when v(outb1)=$&vm fall=1 td=ti1 > /dev/null
meas tran hi1 when v(out1)=$&vm fall=1 td=to1 > /dev/null
meas tran nx1 when v(out1)=$&vm rise=1 td=hi1 > /dev/null

* average the rail currents over two whole cycles
meas tran i25 avg i(Vh) from=4.5n to=5.5n > /dev/null
meas tran i12 avg i(Vl) from=4.5n to=5.5n > /dev/null

* find the highest lv terminal voltage on the pair, gate to ground and gate to drain
meas tran gp max v(xph.xconv1.lv_p) from=4.5n to=5.5n > /dev/null
meas tran gn max v(xph.xconv1.lv_n) from=4.5n to=5.5n > /dev/null
let gd = v(xph.xconv1.lv_p) - v(xph.xconv1.d_p)
meas tran gdm max gd from=4.5n to=5.5n > /dev/null
let lvmax = v(vdd12)[0]
if gp > lvmax
let lvmax = gp
end
if gn > lvmax
let lvmax = gn
end
if gdm > lvmax
let lvmax = gdm
end

* read the sampled guard word after the clock edge
let word = 0
meas tran q1 find v(ph_s1) at=6.4n > /dev/null
if q1 > vm
let word = word + 1
end
meas tran q2 find v(ph_s2) at=6.4n > /dev/null
if q2 > vm
let word = word + 2
end
meas tran q3 find v(ph_s3) at=6.4n > /dev/null
if q3 > vm
let word = word + 4
end
meas tran q4 find v(ph_s4) at=6.4n > /dev/null
if q4 > vm
let word = word + 8
end
meas tran q5 find v(ph_s5) at=6.4n > /dev/null
if q5 > vm
let word = word + 16
end
meas tran q6 find v(ph_s6) at=6.4n > /dev/null
if q6 > vm
let word = word + 32
end
meas tran q7 find v(ph_s7) at=6.4n > /dev/null
if q7 > vm
let word = word + 64
end
meas tran q8 find v(ph_s8) at=6.4n > /dev/null
if q8 > vm
let word = word + 128
end

let delay_ps = dsum / 8 * 1e12
let delay_spread_ps = (dmax - dmin) * 1e12
let fall_delay_ps = (tof1 - tf1) * 1e12
let outb_skew_ps = (tob1 - to1) * 1e12
let duty_pct = (hi1 - to1) / (nx1 - to1) * 100
let i_vdd25_ma = -i25 * 1e3
let i_vdd12_ma = -i12 * 1e3
let lv_vmax_v = lvmax
let sampled_word = word
print delay_ps delay_spread_ps fall_delay_ps outb_skew_ps duty_pct
print i_vdd25_ma i_vdd12_ma lv_vmax_v sampled_word
.endc
.end
