v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 320 {}
L 4 80 320 -80 320 {}
L 4 -80 320 -80 -20 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=up_p dir=in}
L 7 -100 0 -80 0 {}
T {up_p} -75 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=up_n dir=in}
L 7 -100 20 -80 20 {}
T {up_n} -75 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=dn_p dir=in}
L 7 -100 40 -80 40 {}
T {dn_p} -75 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=dn_n dir=in}
L 7 -100 60 -80 60 {}
T {dn_n} -75 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vctrl dir=inout}
L 7 -100 80 -80 80 {}
T {vctrl} -75 75 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=dump dir=inout}
L 7 -100 100 -80 100 {}
T {dump} -75 95 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=icp_ref dir=inout}
L 7 -100 120 -80 120 {}
T {icp_ref} -75 115 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=trim_h0 dir=in}
L 7 -100 140 -80 140 {}
T {trim_h0} -75 135 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=trim_h1 dir=in}
L 7 -100 160 -80 160 {}
T {trim_h1} -75 155 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=trim_h2 dir=in}
L 7 -100 180 -80 180 {}
T {trim_h2} -75 175 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=trim_h3 dir=in}
L 7 -100 200 -80 200 {}
T {trim_h3} -75 195 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=fallback_h dir=in}
L 7 -100 220 -80 220 {}
T {fallback_h} -75 215 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=vfix dir=in}
L 7 -100 240 -80 240 {}
T {vfix} -75 235 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=ibias dir=inout}
L 7 -100 260 -80 260 {}
T {ibias} -75 255 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=vdd25 dir=inout}
L 7 -100 280 -80 280 {}
T {vdd25} -75 275 0 0 0.15 0.15 {}
B 5 -82.5 297.5 -77.5 302.5 {name=vss dir=inout}
L 7 -100 300 -80 300 {}
T {vss} -75 295 0 0 0.15 0.15 {}
