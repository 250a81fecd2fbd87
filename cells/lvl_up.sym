v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 60 -10 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=a dir=in}
L 7 -80 10 -60 10 {}
T {a} -55 4 0 0 0.2 0.2 {}
B 5 -62.5 27.5 -57.5 32.5 {name=y dir=out}
L 7 -80 30 -60 30 {}
T {y} -55 24 0 0 0.2 0.2 {}
B 5 -62.5 47.5 -57.5 52.5 {name=vdd12 dir=inout}
L 7 -80 50 -60 50 {}
T {vdd12} -55 44 0 0 0.2 0.2 {}
B 5 -62.5 67.5 -57.5 72.5 {name=vdd25 dir=inout}
L 7 -80 70 -60 70 {}
T {vdd25} -55 64 0 0 0.2 0.2 {}
B 5 -62.5 87.5 -57.5 92.5 {name=vss dir=inout}
L 7 -80 90 -60 90 {}
T {vss} -55 84 0 0 0.2 0.2 {}
T {@symname} -20 125 0 0 0.3 0.3 {}
T {@name} -20 -30 0 0 0.2 0.2 {}
