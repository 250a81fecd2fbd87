lv stress case, two converter halves and a level shifter
.include sub.spice
.lib /nowhere/cornerMOSlv.lib mos_tt
.param vdd=2.5
Vh vdd25 0 {vdd}
Xa in_a mid_a vdd12 0 half
Xb in_b mid_b vdd12 gnd half
XMs lvl lvl 0 0 sg13_hv_nmos w=1u l=0.45u
Xk lvl kout vdd12 0 sg13g2_fake_1
.control
* an instance line inside .control must be ignored
Xghost a b c d sg13_lv_nmos
.endc
.end
