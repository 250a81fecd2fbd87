in_buf bench, 3.2 and 4.4 GHz into the real div2
.include ../../spice/div2.spice
.param wire=1
.param vcm={vdd-0.15}

* stage0 input copy, 4 npn bases a side, 0.5 mA tail
.subckt stage_load in_p in_n vdd25 vss
XQp1 col_n in_p tail vss npn13G2 Nx=1
XQp2 col_n in_p tail vss npn13G2 Nx=1
XQp3 col_n in_p tail vss npn13G2 Nx=1
XQp4 col_n in_p tail vss npn13G2 Nx=1
XQn1 col_p in_n tail vss npn13G2 Nx=1
XQn2 col_p in_n tail vss npn13G2 Nx=1
XQn3 col_p in_n tail vss npn13G2 Nx=1
XQn4 col_p in_n tail vss npn13G2 Nx=1
Rp vdd25 col_p 600
Rn vdd25 col_n 600
Itail tail vss 0.5m
.ends

* input buffer into the divider, from one sine source pair
.subckt chain ck_p ck_n vbuf params: freq=4.4g
Vdiv vdiv 0 {vdd}
Iib vbuf ibb 100u
Iid vdiv ibd 100u
Vsp sp 0 sin({vcm} 0.15 {freq})
Vsn sn 0 sin({vcm} -0.15 {freq})
Rsp sp ckin_p 50
Rsn sn ckin_n 50
Xbuf ckin_p ckin_n ck_p ck_n ibb vbuf 0 in_buf
Xdiv ck_p ck_n out_p out_n outq_p outq_n ibd vdiv 0 div2
Xlo out_p out_n vdiv 0 stage_load
Xlq outq_p outq_n vdiv 0 stage_load
.ends

Vbuf1 vbuf1 0 {vdd}
Vbuf2 vbuf2 0 {vdd}
X1 ck_p1 ck_n1 vbuf1 chain freq=3.2g
X2 ck_p2 ck_n2 vbuf2 chain freq=4.4g

.tran 1p 6n 0 2p
.options method=trap

.control
run

* measure over the last 3 ns
let ckd1 = v(ck_p1) - v(ck_n1)
let ckd2 = v(ck_p2) - v(ck_n2)
meas tran hi1 max v(ck_p1) from=3n to=6n > /dev/null
meas tran lo1 min v(ck_p1) from=3n to=6n > /dev/null
meas tran hi2 max v(ck_p2) from=3n to=6n > /dev/null
meas tran lo2 min v(ck_p2) from=3n to=6n > /dev/null
meas tran mid2 avg v(ck_p2) from=3n to=6n > /dev/null
meas tran e20 when ckd2=-0.18 rise=1 td=3n > /dev/null
meas tran e80 when ckd2=0.18 rise=1 td=e20 > /dev/null
meas tran g80 when ckd2=0.18 fall=1 td=3n > /dev/null
meas tran g20 when ckd2=-0.18 fall=1 td=g80 > /dev/null
meas tran ibuf2 avg i(Vbuf2) from=3n to=6n > /dev/null

* report
let swing_3g2_mv = (hi1 - lo1) * 1000
let swing_4g4_mv = (hi2 - lo2) * 1000
let level_l1_v = mid2
let rise_4g4_ps = (e80 - e20) * 1e12
let fall_4g4_ps = (g20 - g80) * 1e12
let current_ma = -ibuf2 * 1000
echo "swing_3g2_mv = $&swing_3g2_mv"
echo "swing_4g4_mv = $&swing_4g4_mv"
echo "level_l1_v = $&level_l1_v"
echo "rise_4g4_ps = $&rise_4g4_ps"
echo "fall_4g4_ps = $&fall_4g4_ps"
echo "current_ma = $&current_ma"
.endc
.end
