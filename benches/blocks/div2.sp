div2 bench, in_buf and div2 at 3.2, 4.4 and 5.0 GHz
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

* input buffer and divider from one sine source pair
.subckt chain out_p out_n outq_p outq_n vdiv params: freq=4.4g
Vbuf vbuf 0 {vdd}
Vload vload 0 {vdd}
Iib vbuf ibb 100u
Iid vdiv ibd 100u
Vsp sp 0 sin({vcm} 0.15 {freq})
Vsn sn 0 sin({vcm} -0.15 {freq})
Rsp sp ckin_p 50
Rsn sn ckin_n 50
Xbuf ckin_p ckin_n ck_p ck_n ibb vbuf 0 in_buf
Xdiv ck_p ck_n out_p out_n outq_p outq_n ibd vdiv 0 div2
Xlo out_p out_n vload 0 stage_load
Xlq outq_p outq_n vload 0 stage_load
.ends

Vdiv1 vdiv1 0 {vdd}
Vdiv2 vdiv2 0 {vdd}
Vdiv3 vdiv3 0 {vdd}
X1 out_p1 out_n1 outq_p1 outq_n1 vdiv1 chain freq=3.2g
X2 out_p2 out_n2 outq_p2 outq_n2 vdiv2 chain freq=4.4g
X3 out_p3 out_n3 outq_p3 outq_n3 vdiv3 chain freq=5.0g

.tran 1p 8n 0 2p
.options method=trap

.control
run

* measure from 4 ns, over whole output cycles
let od1 = v(out_p1) - v(out_n1)
let od2 = v(out_p2) - v(out_n2)
let od3 = v(out_p3) - v(out_n3)
let oq2 = v(outq_p2) - v(outq_n2)
let slope2 = deriv(od2)
meas tran r1a when od1=0 rise=1 td=4n > /dev/null
meas tran r1b when od1=0 rise=5 td=4n > /dev/null
meas tran f1a when od1=0 fall=1 td=r1a > /dev/null
meas tran r2a when od2=0 rise=1 td=4n > /dev/null
meas tran r2b when od2=0 rise=8 td=4n > /dev/null
meas tran f2a when od2=0 fall=1 td=r2a > /dev/null
meas tran r3a when od3=0 rise=1 td=4n > /dev/null
meas tran r3b when od3=0 rise=8 td=4n > /dev/null
meas tran f3a when od3=0 fall=1 td=r3a > /dev/null
meas tran q2a when oq2=0 rise=1 td=4n > /dev/null
meas tran q2f when oq2=0 fall=1 td=q2a > /dev/null
meas tran q2b when oq2=0 rise=2 td=4n > /dev/null
meas tran hi1 max v(out_p1) from=4n to=8n > /dev/null
meas tran lo1 min v(out_p1) from=4n to=8n > /dev/null
meas tran hi2 max v(out_p2) from=4n to=8n > /dev/null
meas tran lo2 min v(out_p2) from=4n to=8n > /dev/null
meas tran qhi2 max v(outq_p2) from=4n to=8n > /dev/null
meas tran qlo2 min v(outq_p2) from=4n to=8n > /dev/null
meas tran sr2 find slope2 at=r2a > /dev/null
meas tran sf2 find slope2 at=f2a > /dev/null
meas tran tail2 min v(x2.xdiv.xslave.tail) from=4n to=8n > /dev/null
meas tran idiv2 avg i(Vdiv2) from=4n to=8n > /dev/null

* check that the output holds between edges, away from the clock edge of the other latch
let quarter = (f2a - r2a) * 0.15
let h1 = r2a + quarter
let h2 = f2a - quarter
let l1 = f2a + quarter
let l2 = r2a + (r2b - r2a) / 7 - quarter
meas tran holdhi min od2 from=$&h1 to=$&h2 > /dev/null
meas tran holdlo max od2 from=$&l1 to=$&l2 > /dev/null

* report
let fout_3g2_ghz = 4 / (r1b - r1a) / 1e9
let fout_4g4_ghz = 7 / (r2b - r2a) / 1e9
let fout_5g0_ghz = 7 / (r3b - r3a) / 1e9
let duty_3g2_pct = 100 * (f1a - r1a) * 4 / (r1b - r1a)
let duty_4g4_pct = 100 * (f2a - r2a) * 7 / (r2b - r2a)
let duty_5g0_pct = 100 * (f3a - r3a) * 7 / (r3b - r3a)
let dutyq_4g4_pct = 100 * (q2f - q2a) / (q2b - q2a)
let swing_3g2_mv = (hi1 - lo1) * 1000
let swing_4g4_mv = (hi2 - lo2) * 1000
let swingq_4g4_mv = (qhi2 - qlo2) * 1000
let rise_4g4_ps = 0.36 / sr2 * 1e12
let fall_4g4_ps = -0.36 / sf2 * 1e12
let hold_4g4_mv = min(holdhi, -holdlo) * 1000
let tail_min_v = tail2
let current_ma = -idiv2 * 1000
echo "fout_3g2_ghz = $&fout_3g2_ghz"
echo "fout_4g4_ghz = $&fout_4g4_ghz"
echo "fout_5g0_ghz = $&fout_5g0_ghz"
echo "duty_3g2_pct = $&duty_3g2_pct"
echo "duty_4g4_pct = $&duty_4g4_pct"
echo "duty_5g0_pct = $&duty_5g0_pct"
echo "dutyq_4g4_pct = $&dutyq_4g4_pct"
echo "swing_3g2_mv = $&swing_3g2_mv"
echo "swing_4g4_mv = $&swing_4g4_mv"
echo "swingq_4g4_mv = $&swingq_4g4_mv"
echo "rise_4g4_ps = $&rise_4g4_ps"
echo "fall_4g4_ps = $&fall_4g4_ps"
echo "hold_4g4_mv = $&hold_4g4_mv"
echo "tail_min_v = $&tail_min_v"
echo "current_ma = $&current_ma"
.endc
.end
