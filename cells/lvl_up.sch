v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {opin.sym} -400 40 0 0 {name=p2 lab=y}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd12}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd25}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
T {Input inverter (1.2 V)} -400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Man l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.09p ps=1.2u pd=1.2u}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=ab}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vss}
T {minimum: drives one hv gate} 40 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Map l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.18p ad=0.18p ps=1.8u pd=1.8u}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=vdd12}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=ab}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd12}
T {Cross-coupled shifter, output inverter (2.5 V)} -400 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=Mn1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 220 370 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 180 400 0 0 {name=l10 lab=a}
C {lab_pin.sym} 220 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l12 lab=vss}
T {2u: wins over the pmos at 1.14 V gate drive} 240 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=Mn2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 420 370 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 380 400 0 0 {name=l14 lab=ab}
C {lab_pin.sym} 420 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=Mp1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 220 270 0 0 {name=l17 lab=vdd25}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 220 330 0 0 {name=l19 lab=n1}
C {lab_pin.sym} 220 300 0 0 {name=l20 lab=vdd25}
T {0.5u: a quarter of the nmos pull} 240 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=Mp2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=vdd25}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=n2}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=Myn l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.18p ad=0.18p ps=1.8u pd=1.8u}
C {lab_pin.sym} 620 370 0 0 {name=l25 lab=y}
C {lab_pin.sym} 580 400 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 620 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l28 lab=vss}
T {buffer for the pin load} 640 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=Myp l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.36p ad=0.36p ps=3u pd=3u}
C {lab_pin.sym} 620 270 0 0 {name=l29 lab=vdd25}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=n1}
C {lab_pin.sym} 620 330 0 0 {name=l31 lab=y}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=vdd25}
T {Wire loads} -400 520 0 0 0.3 0.3 {}
C {capa.sym} 0 640 0 0 {name=Cw1 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 0 610 0 0 {name=l33 lab=ab}
C {lab_pin.sym} 0 670 0 0 {name=l34 lab=vss}
C {capa.sym} 80 640 0 0 {name=Cw2 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 80 610 0 0 {name=l35 lab=n1}
C {lab_pin.sym} 80 670 0 0 {name=l36 lab=vss}
C {capa.sym} 160 640 0 0 {name=Cw3 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 160 610 0 0 {name=l37 lab=n2}
C {lab_pin.sym} 160 670 0 0 {name=l38 lab=vss}
