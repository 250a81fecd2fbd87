cp_window thresholds, vctrl swept up and then down past each ladder tap
.param wire=1

* supplies
Vdd vdd25 0 {vdd}
Vddl vdd12 0 {vddl}

* pump bias as VBG/R(rppd) into a copy of the pump's bias diode
Vbg vbg 0 1.2
Xsense vbg sense 0 rppd w=1e-6 l=44.8e-6 m=1 b=0
Vsense sense 0 0
Fib vdd25 ibias Vsense 1
XMB0 ibias ibias 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1 as=3p ad=3p ps=21.2u pd=21.2u

* ladder taps at their design values
Vr0 vref0 0 0.9
Vr1 vref1 0 1.05
Vr2 vref2 0 1.55
Vr3 vref3 0 1.7

Vctl vctrl 0 1.3
Xwin vctrl vref0 vref1 vref2 vref3 vc0 vc1 vc2 vc3 ibias vdd25 vdd12 0 cp_window

.control
set wr_singlescale
set wr_vecnames
set numdgt=8

* sweep 50 mV each way past every tap from a fresh operating point, so each comparator shows
* its hysteresis; the taps lie 150 mV or more apart, so the other comparators start settled
dc vctl 0.85 0.95 0.5m
wrdata window_up_0.txt v(vc0)
dc vctl 0.95 0.85 -0.5m
wrdata window_down_0.txt v(vc0)
dc vctl 1.0 1.1 0.5m
wrdata window_up_1.txt v(vc1)
dc vctl 1.1 1.0 -0.5m
wrdata window_down_1.txt v(vc1)
dc vctl 1.5 1.6 0.5m
wrdata window_up_2.txt v(vc2)
dc vctl 1.6 1.5 -0.5m
wrdata window_down_2.txt v(vc2)
dc vctl 1.65 1.75 0.5m
wrdata window_up_3.txt v(vc3)
dc vctl 1.75 1.65 -0.5m
wrdata window_down_3.txt v(vc3)
.endc
.end
