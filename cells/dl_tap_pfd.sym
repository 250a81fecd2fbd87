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
L 4 80 -20 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -20 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in_p dir=in}
L 7 -100 0 -80 0 {}
T {in_p} -75 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=in_n dir=in}
L 7 -100 20 -80 20 {}
T {in_n} -75 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ibias dir=in}
L 7 -100 40 -80 40 {}
T {ibias} -75 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vdd25 dir=inout}
L 7 -100 60 -80 60 {}
T {vdd25} -75 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
L 7 -100 80 -80 80 {}
T {vss} -75 75 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=out_p dir=out}
L 7 80 0 100 0 {}
T {out_p} 35 -5 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=out_n dir=out}
L 7 80 20 100 20 {}
T {out_n} 35 15 0 0 0.15 0.15 {}
