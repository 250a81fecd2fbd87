v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=ck_p dir=in}
L 7 -100 -60 -80 -60 {}
T {ck_p} -75 -65 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ck_n dir=in}
L 7 -100 -40 -80 -40 {}
T {ck_n} -75 -45 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=rst dir=in}
L 7 -100 -20 -80 -20 {}
T {rst} -75 -25 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=q_p dir=out}
L 7 100 -60 80 -60 {}
T {q_p} 75 -65 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=q_n dir=out}
L 7 100 -40 80 -40 {}
T {q_n} 75 -45 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=o_p dir=out}
L 7 100 -20 80 -20 {}
T {o_p} 75 -25 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=o_n dir=out}
L 7 100 0 80 0 {}
T {o_n} 75 -5 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbn dir=inout}
L 7 -100 0 -80 0 {}
T {vbn} -75 -5 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd25 dir=inout}
L 7 -100 20 -80 20 {}
T {vdd25} -75 15 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
L 7 -100 40 -80 40 {}
T {vss} -75 35 0 0 0.2 0.2 {}
T {@symname} -40 -105 0 0 0.3 0.3 {}
T {@name} -40 85 0 0 0.2 0.2 {}
