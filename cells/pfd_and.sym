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
B 5 -82.5 -62.5 -77.5 -57.5 {name=a dir=in}
L 7 -100 -60 -80 -60 {}
T {a} -75 -65 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=b dir=in}
L 7 -100 -40 -80 -40 {}
T {b} -75 -45 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=dis dir=in}
L 7 -100 -20 -80 -20 {}
T {dis} -75 -25 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=rst dir=out}
L 7 100 -60 80 -60 {}
T {rst} 75 -65 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vref dir=out}
L 7 100 -40 80 -40 {}
T {vref} 75 -45 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ibias dir=inout}
L 7 -100 0 -80 0 {}
T {ibias} -75 -5 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd25 dir=inout}
L 7 -100 20 -80 20 {}
T {vdd25} -75 15 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
L 7 -100 40 -80 40 {}
T {vss} -75 35 0 0 0.2 0.2 {}
T {@symname} -40 -105 0 0 0.3 0.3 {}
T {@name} -40 85 0 0 0.2 0.2 {}
