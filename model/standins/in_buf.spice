* Input buffer stand-in
.subckt standin_in_buf ckin_p ckin_n out_p out_n ibias vdd25 vss
rib ibias vss 5k
bdrive diff vss v = 0.3*tanh((v(ckin_p)-v(ckin_n))/0.05)
rlag diff lag 1k
clag lag vss 12f
bp out_p vss v = v(vdd25) - 1.05 + v(lag, vss)/2
bn out_n vss v = v(vdd25) - 1.05 - v(lag, vss)/2
.ends
