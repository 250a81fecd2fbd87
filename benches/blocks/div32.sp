div32 bench, logic clock from a 2 GHz reference
.include ../../spice/div32.spice
.param wire=1
.param per=500p edge=25p

* power the rails and feed the bias
Vh vdd25 0 {vdd}
Vl vdd12 0 {vddl}
Vib vib 0 {vdd}
Iib vib ibias 100u

* drive the reference at L0 from 50 ohm, as the div2 master outputs do
Vp sp 0 pulse({vdd-0.3} {vdd} 0 {edge} {edge} {per/2-edge} {per})
Vn sn 0 pulse({vdd} {vdd-0.3} 0 {edge} {edge} {per/2-edge} {per})
Rp sp ref_p 50
Rn sn ref_n 50

* load the logic clock with its tree input
X1 ref_p ref_n clk_logic ibias vdd25 vdd12 0 div32
Xload clk_buf clk_logic vdd12 0 sg13g2_inv_1
Cclk clk_logic 0 10f

.tran 10p 42n
.options method=trap

.control
run
echo progress: transient done
let vm = v(vdd12)[0]/2
meas tran r1 when v(clk_logic)=$&vm rise=1 > /dev/null
meas tran r2 when v(clk_logic)=$&vm rise=2 > /dev/null
meas tran f2 when v(clk_logic)=$&vm fall=1 td=r1 > /dev/null
meas tran i25 avg i(Vh) from=8n to=40n > /dev/null
meas tran i12 avg i(Vl) from=8n to=40n > /dev/null
let freq_mhz = 1e-6 / (r2 - r1)
let duty_pct = (f2 - r1) / (r2 - r1) * 100
let i_vdd25_ma = -i25 * 1e3
let i_vdd12_ma = -i12 * 1e3
print freq_mhz duty_pct i_vdd25_ma i_vdd12_ma
.endc
.end
