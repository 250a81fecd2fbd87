v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=ckin_p dir=in}
L 7 -80 -30 -60 -30 {}
T {ckin_p} -55 -35 0 0 0.2 0.2 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=ckin_n dir=in}
L 7 -80 -10 -60 -10 {}
T {ckin_n} -55 -15 0 0 0.2 0.2 {}
B 5 57.5 -32.5 62.5 -27.5 {name=out_p dir=out}
L 7 60 -30 80 -30 {}
T {out_p} 55 -35 0 1 0.2 0.2 {}
B 5 57.5 -12.5 62.5 -7.5 {name=out_n dir=out}
L 7 60 -10 80 -10 {}
T {out_n} 55 -15 0 1 0.2 0.2 {}
B 5 -62.5 7.5 -57.5 12.5 {name=ibias dir=inout}
L 7 -80 10 -60 10 {}
T {ibias} -55 5 0 0 0.2 0.2 {}
B 5 57.5 7.5 62.5 12.5 {name=vdd25 dir=inout}
L 7 60 10 80 10 {}
T {vdd25} 55 5 0 1 0.2 0.2 {}
B 5 57.5 27.5 62.5 32.5 {name=vss dir=inout}
L 7 60 30 80 30 {}
T {vss} 55 25 0 1 0.2 0.2 {}
T {@symname} -30 -70 0 0 0.3 0.3 {}
T {@name} -30 55 0 0 0.2 0.2 {}
