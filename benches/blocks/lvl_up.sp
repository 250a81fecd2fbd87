lvl_up bench, delay and static current
.param wire=1

* power the rails
Vh vdd25 0 {vdd}
Vl vdd12 0 {vddl}

* toggle the input at 50 MHz and load the output with a pump switch gate
Va a 0 pulse(0 {vddl} 2n 50p 50p 10n 20n)
X1 a y vdd12 vdd25 0 lvl_up
Cy y 0 20f

.tran 2p 22n
.options method=trap

.control
run
echo progress: transient done
let vh = v(vdd25)[0]/2
let vl = v(vdd12)[0]/2
meas tran tar when v(a)=$&vl rise=1 > /dev/null
meas tran tyr when v(y)=$&vh rise=1 > /dev/null
meas tran taf when v(a)=$&vl fall=1 > /dev/null
meas tran tyf when v(y)=$&vh fall=1 > /dev/null

* average the static current with the input held high, then low
meas tran ihh avg i(Vh) from=9n to=11n > /dev/null
meas tran ilh avg i(Vl) from=9n to=11n > /dev/null
meas tran ihl avg i(Vh) from=19n to=21n > /dev/null
meas tran ill avg i(Vl) from=19n to=21n > /dev/null
let high_na = -(ihh + ilh) * 1e9
let low_na = -(ihl + ill) * 1e9
let static_na = high_na
if low_na > static_na
let static_na = low_na
end
let rise_delay_ps = (tyr - tar) * 1e12
let fall_delay_ps = (tyf - taf) * 1e12
print rise_delay_ps fall_delay_ps static_na
.endc
.end
