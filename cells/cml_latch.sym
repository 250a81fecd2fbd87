v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=d_p dir=in}
L 7 -80 -40 -60 -40 {}
T {d_p} -55 -45 0 0 0.2 0.2 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=d_n dir=in}
L 7 -80 -20 -60 -20 {}
T {d_n} -55 -25 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=ck_p dir=in}
L 7 -80 0 -60 0 {}
T {ck_p} -55 -5 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=ck_n dir=in}
L 7 -80 20 -60 20 {}
T {ck_n} -55 15 0 0 0.2 0.2 {}
B 5 57.5 -42.5 62.5 -37.5 {name=q_p dir=out}
L 7 60 -40 80 -40 {}
T {q_p} 55 -45 0 1 0.2 0.2 {}
B 5 57.5 -22.5 62.5 -17.5 {name=q_n dir=out}
L 7 60 -20 80 -20 {}
T {q_n} 55 -25 0 1 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vbn dir=inout}
L 7 -80 40 -60 40 {}
T {vbn} -55 35 0 0 0.2 0.2 {}
B 5 57.5 -2.5 62.5 2.5 {name=vdd25 dir=inout}
L 7 60 0 80 0 {}
T {vdd25} 55 -5 0 1 0.2 0.2 {}
B 5 57.5 17.5 62.5 22.5 {name=vss dir=inout}
L 7 60 20 80 20 {}
T {vss} 55 15 0 1 0.2 0.2 {}
T {@symname} -30 -80 0 0 0.3 0.3 {}
T {@name} -30 65 0 0 0.2 0.2 {}
