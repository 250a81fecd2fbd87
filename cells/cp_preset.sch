v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd25}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=preset_h}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=preset_h}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=M3 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=21.2u pd=21.2u}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=vpre}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vctrl}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd25}
T {10u: 0.5 pF to vpre in about 4 ns} 680 -70 0 0 0.15 0.15 {}
C {capa.sym} 0 520 0 0 {name=Cw1 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 0 490 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 0 550 0 0 {name=l14 lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vpre}
C {ipin.sym} -400 80 0 0 {name=p3 lab=preset_h}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd25}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
