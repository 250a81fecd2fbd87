* Divide-by-32 stand-in
.subckt standin_div32 ref_p ref_n clk_logic ibias vdd25 vdd12 vss
.model standin_dac_cmos dac_bridge(out_low=0 out_high=1.2 t_rise=100p t_fall=100p)
rib ibias vss 5k
bref refd vss v = v(ref_p) - v(ref_n)
aref [refd] [ck0] standin_adc
aone one standin_one
azero zero standin_zero
a1 one ck0 zero zero q1 q1b standin_tff
a2 one q1b zero zero q2 q2b standin_tff
a3 one q2b zero zero q3 q3b standin_tff
a4 one q3b zero zero q4 q4b standin_tff
a5 one q4b zero zero q5 q5b standin_tff
adac [q5] [clk_logic] standin_dac_cmos
.ends
