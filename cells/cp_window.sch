v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M01 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=21.2u pd=21.2u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=t0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {pair 10u/1u: 5 uA a side} 40 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=M02 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=21.2u pd=21.2u}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=b0}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=vref0}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=t0}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=M0T l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=t0}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {tail 10 uA} 680 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M03 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=vdd25}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=a0}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=a0}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M04 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=vdd25}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=b0}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=b0}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M05 l=1u w=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.78p ad=0.78p ps=5.8u pd=5.8u}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=vdd25}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=b0}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=a0}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd25}
T {cross pair 1.3x the diode: hysteresis} 1640 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=M06 l=1u w=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.78p ad=0.78p ps=5.8u pd=5.8u}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=vdd25}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=a0}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=b0}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 0 0 0 {name=M07 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=vdd25}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=b0}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=m0}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M08 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=m0}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=m0}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 260 0 0 {name=M09 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 340 230 0 0 {name=l37 lab=vdd25}
C {lab_pin.sym} 300 260 0 0 {name=l38 lab=a0}
C {lab_pin.sym} 340 290 0 0 {name=l39 lab=o0}
C {lab_pin.sym} 340 260 0 0 {name=l40 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 260 0 0 {name=M010 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 660 230 0 0 {name=l41 lab=o0}
C {lab_pin.sym} 620 260 0 0 {name=l42 lab=m0}
C {lab_pin.sym} 660 290 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 660 260 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 260 0 0 {name=M011 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 980 230 0 0 {name=l45 lab=vdd25}
C {lab_pin.sym} 940 260 0 0 {name=l46 lab=o0}
C {lab_pin.sym} 980 290 0 0 {name=l47 lab=ob0}
C {lab_pin.sym} 980 260 0 0 {name=l48 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 260 0 0 {name=M012 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 1300 230 0 0 {name=l49 lab=ob0}
C {lab_pin.sym} 1260 260 0 0 {name=l50 lab=o0}
C {lab_pin.sym} 1300 290 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1300 260 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 260 0 0 {name=M013 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1620 230 0 0 {name=l53 lab=vdd12}
C {lab_pin.sym} 1580 260 0 0 {name=l54 lab=ob0}
C {lab_pin.sym} 1620 290 0 0 {name=l55 lab=vc0}
C {lab_pin.sym} 1620 260 0 0 {name=l56 lab=vdd12}
T {hv inverter on vdd12: 2.5 V input} 1640 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 260 0 0 {name=M014 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1940 230 0 0 {name=l57 lab=vc0}
C {lab_pin.sym} 1900 260 0 0 {name=l58 lab=ob0}
C {lab_pin.sym} 1940 290 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1940 260 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 260 0 0 {name=M11 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=21.2u pd=21.2u}
C {lab_pin.sym} 2260 230 0 0 {name=l61 lab=a1}
C {lab_pin.sym} 2220 260 0 0 {name=l62 lab=vctrl}
C {lab_pin.sym} 2260 290 0 0 {name=l63 lab=t1}
C {lab_pin.sym} 2260 260 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M12 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=21.2u pd=21.2u}
C {lab_pin.sym} 20 490 0 0 {name=l65 lab=b1}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=vref1}
C {lab_pin.sym} 20 550 0 0 {name=l67 lab=t1}
C {lab_pin.sym} 20 520 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 520 0 0 {name=M1T l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 340 490 0 0 {name=l69 lab=t1}
C {lab_pin.sym} 300 520 0 0 {name=l70 lab=ibias}
C {lab_pin.sym} 340 550 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 340 520 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 520 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 660 490 0 0 {name=l73 lab=vdd25}
C {lab_pin.sym} 620 520 0 0 {name=l74 lab=a1}
C {lab_pin.sym} 660 550 0 0 {name=l75 lab=a1}
C {lab_pin.sym} 660 520 0 0 {name=l76 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 520 0 0 {name=M14 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 980 490 0 0 {name=l77 lab=vdd25}
C {lab_pin.sym} 940 520 0 0 {name=l78 lab=b1}
C {lab_pin.sym} 980 550 0 0 {name=l79 lab=b1}
C {lab_pin.sym} 980 520 0 0 {name=l80 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 520 0 0 {name=M15 l=1u w=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.78p ad=0.78p ps=5.8u pd=5.8u}
C {lab_pin.sym} 1300 490 0 0 {name=l81 lab=vdd25}
C {lab_pin.sym} 1260 520 0 0 {name=l82 lab=b1}
C {lab_pin.sym} 1300 550 0 0 {name=l83 lab=a1}
C {lab_pin.sym} 1300 520 0 0 {name=l84 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 520 0 0 {name=M16 l=1u w=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.78p ad=0.78p ps=5.8u pd=5.8u}
C {lab_pin.sym} 1620 490 0 0 {name=l85 lab=vdd25}
C {lab_pin.sym} 1580 520 0 0 {name=l86 lab=a1}
C {lab_pin.sym} 1620 550 0 0 {name=l87 lab=b1}
C {lab_pin.sym} 1620 520 0 0 {name=l88 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 520 0 0 {name=M17 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1940 490 0 0 {name=l89 lab=vdd25}
C {lab_pin.sym} 1900 520 0 0 {name=l90 lab=b1}
C {lab_pin.sym} 1940 550 0 0 {name=l91 lab=m1}
C {lab_pin.sym} 1940 520 0 0 {name=l92 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 520 0 0 {name=M18 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 2260 490 0 0 {name=l93 lab=m1}
C {lab_pin.sym} 2220 520 0 0 {name=l94 lab=m1}
C {lab_pin.sym} 2260 550 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2260 520 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=M19 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 20 750 0 0 {name=l97 lab=vdd25}
C {lab_pin.sym} -20 780 0 0 {name=l98 lab=a1}
C {lab_pin.sym} 20 810 0 0 {name=l99 lab=o1}
C {lab_pin.sym} 20 780 0 0 {name=l100 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 780 0 0 {name=M110 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 340 750 0 0 {name=l101 lab=o1}
C {lab_pin.sym} 300 780 0 0 {name=l102 lab=m1}
C {lab_pin.sym} 340 810 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 340 780 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 780 0 0 {name=M111 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 660 750 0 0 {name=l105 lab=vdd25}
C {lab_pin.sym} 620 780 0 0 {name=l106 lab=o1}
C {lab_pin.sym} 660 810 0 0 {name=l107 lab=ob1}
C {lab_pin.sym} 660 780 0 0 {name=l108 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 780 0 0 {name=M112 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 980 750 0 0 {name=l109 lab=ob1}
C {lab_pin.sym} 940 780 0 0 {name=l110 lab=o1}
C {lab_pin.sym} 980 810 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 980 780 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 780 0 0 {name=M113 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1300 750 0 0 {name=l113 lab=vdd12}
C {lab_pin.sym} 1260 780 0 0 {name=l114 lab=ob1}
C {lab_pin.sym} 1300 810 0 0 {name=l115 lab=vc1}
C {lab_pin.sym} 1300 780 0 0 {name=l116 lab=vdd12}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 780 0 0 {name=M114 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1620 750 0 0 {name=l117 lab=vc1}
C {lab_pin.sym} 1580 780 0 0 {name=l118 lab=ob1}
C {lab_pin.sym} 1620 810 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1620 780 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 780 0 0 {name=M21 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=21.2u pd=21.2u}
C {lab_pin.sym} 1940 750 0 0 {name=l121 lab=a2}
C {lab_pin.sym} 1900 780 0 0 {name=l122 lab=vctrl}
C {lab_pin.sym} 1940 810 0 0 {name=l123 lab=t2}
C {lab_pin.sym} 1940 780 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 780 0 0 {name=M22 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=21.2u pd=21.2u}
C {lab_pin.sym} 2260 750 0 0 {name=l125 lab=b2}
C {lab_pin.sym} 2220 780 0 0 {name=l126 lab=vref2}
C {lab_pin.sym} 2260 810 0 0 {name=l127 lab=t2}
C {lab_pin.sym} 2260 780 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=M2T l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 1010 0 0 {name=l129 lab=t2}
C {lab_pin.sym} -20 1040 0 0 {name=l130 lab=ibias}
C {lab_pin.sym} 20 1070 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1040 0 0 {name=M23 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 340 1010 0 0 {name=l133 lab=vdd25}
C {lab_pin.sym} 300 1040 0 0 {name=l134 lab=a2}
C {lab_pin.sym} 340 1070 0 0 {name=l135 lab=a2}
C {lab_pin.sym} 340 1040 0 0 {name=l136 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1040 0 0 {name=M24 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 660 1010 0 0 {name=l137 lab=vdd25}
C {lab_pin.sym} 620 1040 0 0 {name=l138 lab=b2}
C {lab_pin.sym} 660 1070 0 0 {name=l139 lab=b2}
C {lab_pin.sym} 660 1040 0 0 {name=l140 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1040 0 0 {name=M25 l=1u w=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.78p ad=0.78p ps=5.8u pd=5.8u}
C {lab_pin.sym} 980 1010 0 0 {name=l141 lab=vdd25}
C {lab_pin.sym} 940 1040 0 0 {name=l142 lab=b2}
C {lab_pin.sym} 980 1070 0 0 {name=l143 lab=a2}
C {lab_pin.sym} 980 1040 0 0 {name=l144 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1040 0 0 {name=M26 l=1u w=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.78p ad=0.78p ps=5.8u pd=5.8u}
C {lab_pin.sym} 1300 1010 0 0 {name=l145 lab=vdd25}
C {lab_pin.sym} 1260 1040 0 0 {name=l146 lab=a2}
C {lab_pin.sym} 1300 1070 0 0 {name=l147 lab=b2}
C {lab_pin.sym} 1300 1040 0 0 {name=l148 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1040 0 0 {name=M27 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1620 1010 0 0 {name=l149 lab=vdd25}
C {lab_pin.sym} 1580 1040 0 0 {name=l150 lab=b2}
C {lab_pin.sym} 1620 1070 0 0 {name=l151 lab=m2}
C {lab_pin.sym} 1620 1040 0 0 {name=l152 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1040 0 0 {name=M28 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1940 1010 0 0 {name=l153 lab=m2}
C {lab_pin.sym} 1900 1040 0 0 {name=l154 lab=m2}
C {lab_pin.sym} 1940 1070 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1940 1040 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1040 0 0 {name=M29 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 2260 1010 0 0 {name=l157 lab=vdd25}
C {lab_pin.sym} 2220 1040 0 0 {name=l158 lab=a2}
C {lab_pin.sym} 2260 1070 0 0 {name=l159 lab=o2}
C {lab_pin.sym} 2260 1040 0 0 {name=l160 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=M210 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 1270 0 0 {name=l161 lab=o2}
C {lab_pin.sym} -20 1300 0 0 {name=l162 lab=m2}
C {lab_pin.sym} 20 1330 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1300 0 0 {name=M211 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 340 1270 0 0 {name=l165 lab=vdd25}
C {lab_pin.sym} 300 1300 0 0 {name=l166 lab=o2}
C {lab_pin.sym} 340 1330 0 0 {name=l167 lab=ob2}
C {lab_pin.sym} 340 1300 0 0 {name=l168 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1300 0 0 {name=M212 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 660 1270 0 0 {name=l169 lab=ob2}
C {lab_pin.sym} 620 1300 0 0 {name=l170 lab=o2}
C {lab_pin.sym} 660 1330 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 660 1300 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1300 0 0 {name=M213 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 980 1270 0 0 {name=l173 lab=vdd12}
C {lab_pin.sym} 940 1300 0 0 {name=l174 lab=ob2}
C {lab_pin.sym} 980 1330 0 0 {name=l175 lab=vc2}
C {lab_pin.sym} 980 1300 0 0 {name=l176 lab=vdd12}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1300 0 0 {name=M214 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1300 1270 0 0 {name=l177 lab=vc2}
C {lab_pin.sym} 1260 1300 0 0 {name=l178 lab=ob2}
C {lab_pin.sym} 1300 1330 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1300 1300 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1300 0 0 {name=M31 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=21.2u pd=21.2u}
C {lab_pin.sym} 1620 1270 0 0 {name=l181 lab=a3}
C {lab_pin.sym} 1580 1300 0 0 {name=l182 lab=vctrl}
C {lab_pin.sym} 1620 1330 0 0 {name=l183 lab=t3}
C {lab_pin.sym} 1620 1300 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1300 0 0 {name=M32 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=21.2u pd=21.2u}
C {lab_pin.sym} 1940 1270 0 0 {name=l185 lab=b3}
C {lab_pin.sym} 1900 1300 0 0 {name=l186 lab=vref3}
C {lab_pin.sym} 1940 1330 0 0 {name=l187 lab=t3}
C {lab_pin.sym} 1940 1300 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1300 0 0 {name=M3T l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 2260 1270 0 0 {name=l189 lab=t3}
C {lab_pin.sym} 2220 1300 0 0 {name=l190 lab=ibias}
C {lab_pin.sym} 2260 1330 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2260 1300 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=M33 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 20 1530 0 0 {name=l193 lab=vdd25}
C {lab_pin.sym} -20 1560 0 0 {name=l194 lab=a3}
C {lab_pin.sym} 20 1590 0 0 {name=l195 lab=a3}
C {lab_pin.sym} 20 1560 0 0 {name=l196 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1560 0 0 {name=M34 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 340 1530 0 0 {name=l197 lab=vdd25}
C {lab_pin.sym} 300 1560 0 0 {name=l198 lab=b3}
C {lab_pin.sym} 340 1590 0 0 {name=l199 lab=b3}
C {lab_pin.sym} 340 1560 0 0 {name=l200 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1560 0 0 {name=M35 l=1u w=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.78p ad=0.78p ps=5.8u pd=5.8u}
C {lab_pin.sym} 660 1530 0 0 {name=l201 lab=vdd25}
C {lab_pin.sym} 620 1560 0 0 {name=l202 lab=b3}
C {lab_pin.sym} 660 1590 0 0 {name=l203 lab=a3}
C {lab_pin.sym} 660 1560 0 0 {name=l204 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1560 0 0 {name=M36 l=1u w=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.78p ad=0.78p ps=5.8u pd=5.8u}
C {lab_pin.sym} 980 1530 0 0 {name=l205 lab=vdd25}
C {lab_pin.sym} 940 1560 0 0 {name=l206 lab=a3}
C {lab_pin.sym} 980 1590 0 0 {name=l207 lab=b3}
C {lab_pin.sym} 980 1560 0 0 {name=l208 lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1560 0 0 {name=M37 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1300 1530 0 0 {name=l209 lab=vdd25}
C {lab_pin.sym} 1260 1560 0 0 {name=l210 lab=b3}
C {lab_pin.sym} 1300 1590 0 0 {name=l211 lab=m3}
C {lab_pin.sym} 1300 1560 0 0 {name=l212 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1560 0 0 {name=M38 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1620 1530 0 0 {name=l213 lab=m3}
C {lab_pin.sym} 1580 1560 0 0 {name=l214 lab=m3}
C {lab_pin.sym} 1620 1590 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1620 1560 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1560 0 0 {name=M39 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1940 1530 0 0 {name=l217 lab=vdd25}
C {lab_pin.sym} 1900 1560 0 0 {name=l218 lab=a3}
C {lab_pin.sym} 1940 1590 0 0 {name=l219 lab=o3}
C {lab_pin.sym} 1940 1560 0 0 {name=l220 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1560 0 0 {name=M310 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 2260 1530 0 0 {name=l221 lab=o3}
C {lab_pin.sym} 2220 1560 0 0 {name=l222 lab=m3}
C {lab_pin.sym} 2260 1590 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 2260 1560 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=M311 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 1790 0 0 {name=l225 lab=vdd25}
C {lab_pin.sym} -20 1820 0 0 {name=l226 lab=o3}
C {lab_pin.sym} 20 1850 0 0 {name=l227 lab=ob3}
C {lab_pin.sym} 20 1820 0 0 {name=l228 lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1820 0 0 {name=M312 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 340 1790 0 0 {name=l229 lab=ob3}
C {lab_pin.sym} 300 1820 0 0 {name=l230 lab=o3}
C {lab_pin.sym} 340 1850 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 340 1820 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1820 0 0 {name=M313 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 660 1790 0 0 {name=l233 lab=vdd12}
C {lab_pin.sym} 620 1820 0 0 {name=l234 lab=ob3}
C {lab_pin.sym} 660 1850 0 0 {name=l235 lab=vc3}
C {lab_pin.sym} 660 1820 0 0 {name=l236 lab=vdd12}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1820 0 0 {name=M314 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 980 1790 0 0 {name=l237 lab=vc3}
C {lab_pin.sym} 940 1820 0 0 {name=l238 lab=ob3}
C {lab_pin.sym} 980 1850 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 980 1820 0 0 {name=l240 lab=vss}
C {capa.sym} 0 2340 0 0 {name=Cw1 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 0 2310 0 0 {name=l241 lab=a0}
C {lab_pin.sym} 0 2370 0 0 {name=l242 lab=vss}
C {capa.sym} 100 2340 0 0 {name=Cw2 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 100 2310 0 0 {name=l243 lab=b0}
C {lab_pin.sym} 100 2370 0 0 {name=l244 lab=vss}
C {capa.sym} 200 2340 0 0 {name=Cw3 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 200 2310 0 0 {name=l245 lab=t0}
C {lab_pin.sym} 200 2370 0 0 {name=l246 lab=vss}
C {capa.sym} 300 2340 0 0 {name=Cw4 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 300 2310 0 0 {name=l247 lab=m0}
C {lab_pin.sym} 300 2370 0 0 {name=l248 lab=vss}
C {capa.sym} 400 2340 0 0 {name=Cw5 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 400 2310 0 0 {name=l249 lab=o0}
C {lab_pin.sym} 400 2370 0 0 {name=l250 lab=vss}
C {capa.sym} 500 2340 0 0 {name=Cw6 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 500 2310 0 0 {name=l251 lab=ob0}
C {lab_pin.sym} 500 2370 0 0 {name=l252 lab=vss}
C {capa.sym} 600 2340 0 0 {name=Cw7 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 600 2310 0 0 {name=l253 lab=a1}
C {lab_pin.sym} 600 2370 0 0 {name=l254 lab=vss}
C {capa.sym} 700 2340 0 0 {name=Cw8 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 700 2310 0 0 {name=l255 lab=b1}
C {lab_pin.sym} 700 2370 0 0 {name=l256 lab=vss}
C {capa.sym} 800 2340 0 0 {name=Cw9 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 800 2310 0 0 {name=l257 lab=t1}
C {lab_pin.sym} 800 2370 0 0 {name=l258 lab=vss}
C {capa.sym} 900 2340 0 0 {name=Cw10 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 900 2310 0 0 {name=l259 lab=m1}
C {lab_pin.sym} 900 2370 0 0 {name=l260 lab=vss}
C {capa.sym} 1000 2340 0 0 {name=Cw11 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1000 2310 0 0 {name=l261 lab=o1}
C {lab_pin.sym} 1000 2370 0 0 {name=l262 lab=vss}
C {capa.sym} 1100 2340 0 0 {name=Cw12 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1100 2310 0 0 {name=l263 lab=ob1}
C {lab_pin.sym} 1100 2370 0 0 {name=l264 lab=vss}
C {capa.sym} 0 2460 0 0 {name=Cw13 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 0 2430 0 0 {name=l265 lab=a2}
C {lab_pin.sym} 0 2490 0 0 {name=l266 lab=vss}
C {capa.sym} 100 2460 0 0 {name=Cw14 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 100 2430 0 0 {name=l267 lab=b2}
C {lab_pin.sym} 100 2490 0 0 {name=l268 lab=vss}
C {capa.sym} 200 2460 0 0 {name=Cw15 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 200 2430 0 0 {name=l269 lab=t2}
C {lab_pin.sym} 200 2490 0 0 {name=l270 lab=vss}
C {capa.sym} 300 2460 0 0 {name=Cw16 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 300 2430 0 0 {name=l271 lab=m2}
C {lab_pin.sym} 300 2490 0 0 {name=l272 lab=vss}
C {capa.sym} 400 2460 0 0 {name=Cw17 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 400 2430 0 0 {name=l273 lab=o2}
C {lab_pin.sym} 400 2490 0 0 {name=l274 lab=vss}
C {capa.sym} 500 2460 0 0 {name=Cw18 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 500 2430 0 0 {name=l275 lab=ob2}
C {lab_pin.sym} 500 2490 0 0 {name=l276 lab=vss}
C {capa.sym} 600 2460 0 0 {name=Cw19 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 600 2430 0 0 {name=l277 lab=a3}
C {lab_pin.sym} 600 2490 0 0 {name=l278 lab=vss}
C {capa.sym} 700 2460 0 0 {name=Cw20 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 700 2430 0 0 {name=l279 lab=b3}
C {lab_pin.sym} 700 2490 0 0 {name=l280 lab=vss}
C {capa.sym} 800 2460 0 0 {name=Cw21 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 800 2430 0 0 {name=l281 lab=t3}
C {lab_pin.sym} 800 2490 0 0 {name=l282 lab=vss}
C {capa.sym} 900 2460 0 0 {name=Cw22 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 900 2430 0 0 {name=l283 lab=m3}
C {lab_pin.sym} 900 2490 0 0 {name=l284 lab=vss}
C {capa.sym} 1000 2460 0 0 {name=Cw23 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1000 2430 0 0 {name=l285 lab=o3}
C {lab_pin.sym} 1000 2490 0 0 {name=l286 lab=vss}
C {capa.sym} 1100 2460 0 0 {name=Cw24 m=1 value="\{wire*1f\}"}
C {lab_pin.sym} 1100 2430 0 0 {name=l287 lab=ob3}
C {lab_pin.sym} 1100 2490 0 0 {name=l288 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vref0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vref1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vref2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vref3}
C {opin.sym} -400 200 0 0 {name=p6 lab=vc0}
C {opin.sym} -400 240 0 0 {name=p7 lab=vc1}
C {opin.sym} -400 280 0 0 {name=p8 lab=vc2}
C {opin.sym} -400 320 0 0 {name=p9 lab=vc3}
C {ipin.sym} -400 360 0 0 {name=p10 lab=ibias}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd25}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdd12}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
