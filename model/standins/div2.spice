* Divide-by-2 stand-in
.subckt standin_div2 ck_p ck_n out_p out_n outq_p outq_n ibias vdd25 vss
rib ibias vss 5k
bck ckd vss v = v(ck_p) - v(ck_n)
ack [ckd] [clk] standin_adc
ainv clk clkb standin_inv
aone one standin_one
azero zero standin_zero
aslave one clk zero zero q qb standin_tff
amaster one clkb zero zero qm qmb standin_tff
adac [q qm] [dq dqm] standin_dac
bop out_p vss v = v(vdd25) - 0.15 + 0.15*v(dq)
bon out_n vss v = v(vdd25) - 0.15 - 0.15*v(dq)
bqp outq_p vss v = v(vdd25) - 0.15 + 0.15*v(dqm)
bqn outq_n vss v = v(vdd25) - 0.15 - 0.15*v(dqm)
.ends
