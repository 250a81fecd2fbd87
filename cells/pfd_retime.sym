v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=ck_p dir=in}
L 7 -100 -70 -80 -70 {}
T {ck_p} -75 -75 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=ck_n dir=in}
L 7 -100 -50 -80 -50 {}
T {ck_n} -75 -55 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=en_h dir=in}
L 7 -100 -30 -80 -30 {}
T {en_h} -75 -35 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vref dir=in}
L 7 -100 -10 -80 -10 {}
T {vref} -75 -15 0 0 0.2 0.2 {}
B 5 77.5 -72.5 82.5 -67.5 {name=en_p dir=out}
L 7 100 -70 80 -70 {}
T {en_p} 75 -75 0 1 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=en_n dir=out}
L 7 100 -50 80 -50 {}
T {en_n} 75 -55 0 1 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vbn dir=inout}
L 7 -100 10 -80 10 {}
T {vbn} -75 5 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vdd25 dir=inout}
L 7 -100 30 -80 30 {}
T {vdd25} -75 25 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vss dir=inout}
L 7 -100 50 -80 50 {}
T {vss} -75 45 0 0 0.2 0.2 {}
T {@symname} -40 -115 0 0 0.3 0.3 {}
T {@name} -40 95 0 0 0.2 0.2 {}
