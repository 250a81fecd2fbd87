* Level shifter stand-in
.subckt standin_lvl_up a y vdd12 vdd25 vss
by y vss v = v(vdd25) * 0.5*(1+tanh((v(a)-v(vdd12)/2)/0.03))
.ends
