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
B 5 57.5 -32.5 62.5 -27.5 {name=vbg dir=out}
L 7 80 -30 60 -30 {}
T {vbg} 55 -35 0 1 0.15 0.15 {}
B 5 57.5 -12.5 62.5 -7.5 {name=nbias dir=out}
L 7 80 -10 60 -10 {}
T {nbias} 55 -15 0 1 0.15 0.15 {}
B 5 57.5 7.5 62.5 12.5 {name=vdd25 dir=inout}
L 7 80 10 60 10 {}
T {vdd25} 55 5 0 1 0.15 0.15 {}
B 5 57.5 27.5 62.5 32.5 {name=vss dir=inout}
L 7 80 30 60 30 {}
T {vss} 55 25 0 1 0.15 0.15 {}
T {@symname} -30 -70 0 0 0.2 0.2 {}
T {@name} -30 55 0 0 0.2 0.2 {}
