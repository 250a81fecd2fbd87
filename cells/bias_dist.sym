v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -160 60 -160 {}
L 4 60 -160 60 160 {}
L 4 60 160 -60 160 {}
L 4 -60 160 -60 -160 {}
B 5 57.5 -142.5 62.5 -137.5 {name=ib_inbuf dir=out}
L 7 80 -140 60 -140 {}
T {ib_inbuf} 55 -145 0 1 0.15 0.15 {}
B 5 57.5 -122.5 62.5 -117.5 {name=ib_div2 dir=out}
L 7 80 -120 60 -120 {}
T {ib_div2} 55 -125 0 1 0.15 0.15 {}
B 5 57.5 -102.5 62.5 -97.5 {name=ib_vcdl dir=out}
L 7 80 -100 60 -100 {}
T {ib_vcdl} 55 -105 0 1 0.15 0.15 {}
B 5 57.5 -82.5 62.5 -77.5 {name=ib_pfd dir=out}
L 7 80 -80 60 -80 {}
T {ib_pfd} 55 -85 0 1 0.15 0.15 {}
B 5 57.5 -62.5 62.5 -57.5 {name=ib_cp dir=out}
L 7 80 -60 60 -60 {}
T {ib_cp} 55 -65 0 1 0.15 0.15 {}
B 5 57.5 -42.5 62.5 -37.5 {name=ib_phases dir=out}
L 7 80 -40 60 -40 {}
T {ib_phases} 55 -45 0 1 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=ib_div32 dir=out}
L 7 80 -20 60 -20 {}
T {ib_div32} 55 -25 0 1 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=vpre dir=out}
L 7 80 0 60 0 {}
T {vpre} 55 -5 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=vfix dir=out}
L 7 80 20 60 20 {}
T {vfix} 55 15 0 1 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=vref0 dir=out}
L 7 80 40 60 40 {}
T {vref0} 55 35 0 1 0.15 0.15 {}
B 5 57.5 57.5 62.5 62.5 {name=vref1 dir=out}
L 7 80 60 60 60 {}
T {vref1} 55 55 0 1 0.15 0.15 {}
B 5 57.5 77.5 62.5 82.5 {name=vref2 dir=out}
L 7 80 80 60 80 {}
T {vref2} 55 75 0 1 0.15 0.15 {}
B 5 57.5 97.5 62.5 102.5 {name=vref3 dir=out}
L 7 80 100 60 100 {}
T {vref3} 55 95 0 1 0.15 0.15 {}
B 5 -62.5 -142.5 -57.5 -137.5 {name=vbg dir=in}
L 7 -80 -140 -60 -140 {}
T {vbg} -55 -145 0 0 0.15 0.15 {}
B 5 -62.5 -122.5 -57.5 -117.5 {name=nbias dir=in}
L 7 -80 -120 -60 -120 {}
T {nbias} -55 -125 0 0 0.15 0.15 {}
B 5 57.5 117.5 62.5 122.5 {name=vdd25 dir=inout}
L 7 80 120 60 120 {}
T {vdd25} 55 115 0 1 0.15 0.15 {}
B 5 57.5 137.5 62.5 142.5 {name=vss dir=inout}
L 7 80 140 60 140 {}
T {vss} 55 135 0 1 0.15 0.15 {}
T {@symname} -30 -180 0 0 0.2 0.2 {}
T {@name} -30 165 0 0 0.2 0.2 {}
