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
L 4 60 -10 60 200 {}
L 4 60 200 -60 200 {}
L 4 -60 200 -60 -10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=in_p dir=in}
L 7 -80 10 -60 10 {}
T {in_p} -55 4 0 0 0.2 0.2 {}
B 5 -62.5 27.5 -57.5 32.5 {name=in_n dir=in}
L 7 -80 30 -60 30 {}
T {in_n} -55 24 0 0 0.2 0.2 {}
B 5 -62.5 47.5 -57.5 52.5 {name=out dir=out}
L 7 -80 50 -60 50 {}
T {out} -55 44 0 0 0.2 0.2 {}
B 5 -62.5 67.5 -57.5 72.5 {name=outb dir=out}
L 7 -80 70 -60 70 {}
T {outb} -55 64 0 0 0.2 0.2 {}
B 5 -62.5 87.5 -57.5 92.5 {name=guard dir=out}
L 7 -80 90 -60 90 {}
T {guard} -55 84 0 0 0.2 0.2 {}
B 5 -62.5 107.5 -57.5 112.5 {name=ibias dir=in}
L 7 -80 110 -60 110 {}
T {ibias} -55 104 0 0 0.2 0.2 {}
B 5 -62.5 127.5 -57.5 132.5 {name=vdd25 dir=inout}
L 7 -80 130 -60 130 {}
T {vdd25} -55 124 0 0 0.2 0.2 {}
B 5 -62.5 147.5 -57.5 152.5 {name=vdd12 dir=inout}
L 7 -80 150 -60 150 {}
T {vdd12} -55 144 0 0 0.2 0.2 {}
B 5 -62.5 167.5 -57.5 172.5 {name=vss dir=inout}
L 7 -80 170 -60 170 {}
T {vss} -55 164 0 0 0.2 0.2 {}
T {@symname} -20 205 0 0 0.3 0.3 {}
T {@name} -20 -30 0 0 0.2 0.2 {}
