v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias master and reference for the gate} 0 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=Mbias l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9p ad=9p ps=61.8u pd=61.8u}
C {lab_pin.sym} 20 190 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 220 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 250 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l4 lab=vss}
T {100 uA master, l 1u for the mirrors} -20 265 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 220 0 0 {name=Cbias model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 190 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 260 250 0 0 {name=l6 lab=vss}
T {decouples the tail gates} 240 265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 220 0 0 {name=Mref l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=20.6u pd=20.6u}
C {lab_pin.sym} 540 190 0 0 {name=l7 lab=vref}
C {lab_pin.sym} 500 220 0 0 {name=l8 lab=ibias}
C {lab_pin.sym} 540 250 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 540 220 0 0 {name=l10 lab=vss}
T {25 uA replica} 500 265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 220 0 0 {name=Rref w=0.5e-6 l=19.2e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 780 190 0 0 {name=l11 lab=vdd25}
C {lab_pin.sym} 780 250 0 0 {name=l12 lab=vref}
T {R 10k: vref 250 mV under vdd25} 760 265 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 220 0 0 {name=Cref model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 190 0 0 {name=l13 lab=vref}
C {lab_pin.sym} 1040 250 0 0 {name=l14 lab=vss}
T {followers keep the gate off the flop outputs} 0 440 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 660 0 0 {name=Qfa model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=vdd25}
C {lab_pin.sym} -20 660 0 0 {name=l16 lab=a}
C {lab_pin.sym} 20 690 0 0 {name=l17 lab=af}
C {lab_pin.sym} 20 660 0 0 {name=l18 lab=vss}
T {a, b: flop q_n} -20 705 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 260 660 0 0 {name=Qfb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 630 0 0 {name=l19 lab=vdd25}
C {lab_pin.sym} 240 660 0 0 {name=l20 lab=b}
C {lab_pin.sym} 280 690 0 0 {name=l21 lab=bf}
C {lab_pin.sym} 280 660 0 0 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 660 0 0 {name=Qfr model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 630 0 0 {name=l23 lab=vdd25}
C {lab_pin.sym} 500 660 0 0 {name=l24 lab=vref}
C {lab_pin.sym} 540 690 0 0 {name=l25 lab=rf}
C {lab_pin.sym} 540 660 0 0 {name=l26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 660 0 0 {name=Qfd model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 630 0 0 {name=l27 lab=vdd25}
C {lab_pin.sym} 760 660 0 0 {name=l28 lab=dis}
C {lab_pin.sym} 800 690 0 0 {name=l29 lab=df}
C {lab_pin.sym} 800 660 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 660 0 0 {name=Mfa l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9p ad=9p ps=61.8u pd=61.8u}
C {lab_pin.sym} 1060 630 0 0 {name=l31 lab=af}
C {lab_pin.sym} 1020 660 0 0 {name=l32 lab=ibias}
C {lab_pin.sym} 1060 690 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1060 660 0 0 {name=l34 lab=vss}
T {100 uA: slews the gate input} 1020 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 660 0 0 {name=Mfb l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9p ad=9p ps=61.8u pd=61.8u}
C {lab_pin.sym} 1320 630 0 0 {name=l35 lab=bf}
C {lab_pin.sym} 1280 660 0 0 {name=l36 lab=ibias}
C {lab_pin.sym} 1320 690 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1320 660 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 660 0 0 {name=Mfr l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=20.6u pd=20.6u}
C {lab_pin.sym} 1580 630 0 0 {name=l39 lab=rf}
C {lab_pin.sym} 1540 660 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 1580 690 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1580 660 0 0 {name=l42 lab=vss}
T {25 uA: static} 1540 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 660 0 0 {name=Mfd l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=20.6u pd=20.6u}
C {lab_pin.sym} 1840 630 0 0 {name=l43 lab=df}
C {lab_pin.sym} 1800 660 0 0 {name=l44 lab=ibias}
C {lab_pin.sym} 1840 690 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1840 660 0 0 {name=l46 lab=vss}
T {reset = (a and b) or dis, single level against vref} 0 880 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 1100 0 0 {name=Qa model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1070 0 0 {name=l47 lab=x}
C {lab_pin.sym} -20 1100 0 0 {name=l48 lab=af}
C {lab_pin.sym} 20 1130 0 0 {name=l49 lab=ge}
C {lab_pin.sym} 20 1100 0 0 {name=l50 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 1100 0 0 {name=Qb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 1070 0 0 {name=l51 lab=x}
C {lab_pin.sym} 240 1100 0 0 {name=l52 lab=bf}
C {lab_pin.sym} 280 1130 0 0 {name=l53 lab=ge}
C {lab_pin.sym} 280 1100 0 0 {name=l54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 1100 0 0 {name=Qref model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 1070 0 0 {name=l55 lab=y}
C {lab_pin.sym} 500 1100 0 0 {name=l56 lab=rf}
C {lab_pin.sym} 540 1130 0 0 {name=l57 lab=ge}
C {lab_pin.sym} 540 1100 0 0 {name=l58 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 1100 0 0 {name=Qdis model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 1070 0 0 {name=l59 lab=y}
C {lab_pin.sym} 760 1100 0 0 {name=l60 lab=df}
C {lab_pin.sym} 800 1130 0 0 {name=l61 lab=ge}
C {lab_pin.sym} 800 1100 0 0 {name=l62 lab=vss}
T {dis high wins over any input} 760 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 1100 0 0 {name=Rx w=1e-6 l=2.65e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1040 1070 0 0 {name=l63 lab=vdd25}
C {lab_pin.sym} 1040 1130 0 0 {name=l64 lab=x}
T {R 750: 300 mV swing} 1020 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 1100 0 0 {name=Ry w=1e-6 l=2.65e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1300 1070 0 0 {name=l65 lab=vdd25}
C {lab_pin.sym} 1300 1130 0 0 {name=l66 lab=y}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1100 0 0 {name=Mg l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=27p ad=27p ps=185.4u pd=185.4u}
C {lab_pin.sym} 1580 1070 0 0 {name=l67 lab=ge}
C {lab_pin.sym} 1540 1100 0 0 {name=l68 lab=ibias}
C {lab_pin.sym} 1580 1130 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1580 1100 0 0 {name=l70 lab=vss}
T {400 uA tail} 1540 1145 0 0 0.15 0.15 {}
T {reset delay} 0 1320 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 1540 0 0 {name=Qd1p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1510 0 0 {name=l71 lab=rstb}
C {lab_pin.sym} -20 1540 0 0 {name=l72 lab=x}
C {lab_pin.sym} 20 1570 0 0 {name=l73 lab=de1}
C {lab_pin.sym} 20 1540 0 0 {name=l74 lab=vss}
T {one stage: full-swing rst} -20 1585 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 260 1540 0 0 {name=Qd1n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 1510 0 0 {name=l75 lab=rst}
C {lab_pin.sym} 240 1540 0 0 {name=l76 lab=y}
C {lab_pin.sym} 280 1570 0 0 {name=l77 lab=de1}
C {lab_pin.sym} 280 1540 0 0 {name=l78 lab=vss}
C {sg13g2_pr/rppd.sym} 520 1540 0 0 {name=Rd1p w=1e-6 l=2.14e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 520 1510 0 0 {name=l79 lab=vdd25}
C {lab_pin.sym} 520 1570 0 0 {name=l80 lab=rst}
T {R 620: 370 mV, rst low well under mp} 500 1585 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 1540 0 0 {name=Rd1n w=1e-6 l=2.14e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 780 1510 0 0 {name=l81 lab=vdd25}
C {lab_pin.sym} 780 1570 0 0 {name=l82 lab=rstb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1540 0 0 {name=Md1 l=1u w=240u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=39p ad=39p ps=267.8u pd=267.8u}
C {lab_pin.sym} 1060 1510 0 0 {name=l83 lab=de1}
C {lab_pin.sym} 1020 1540 0 0 {name=l84 lab=ibias}
C {lab_pin.sym} 1060 1570 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1060 1540 0 0 {name=l86 lab=vss}
T {600 uA tail} 1020 1585 0 0 0.15 0.15 {}
C {capa.sym} 0 1760 0 0 {name=Cw1 m=1 value="\{wire*8f\}"}
C {lab_pin.sym} 0 1730 0 0 {name=l87 lab=ibias}
C {lab_pin.sym} 0 1790 0 0 {name=l88 lab=vss}
C {capa.sym} 260 1760 0 0 {name=Cw2 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 260 1730 0 0 {name=l89 lab=vref}
C {lab_pin.sym} 260 1790 0 0 {name=l90 lab=vss}
C {capa.sym} 520 1760 0 0 {name=Cw3 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 520 1730 0 0 {name=l91 lab=a}
C {lab_pin.sym} 520 1790 0 0 {name=l92 lab=vss}
C {capa.sym} 780 1760 0 0 {name=Cw4 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 780 1730 0 0 {name=l93 lab=b}
C {lab_pin.sym} 780 1790 0 0 {name=l94 lab=vss}
C {capa.sym} 1040 1760 0 0 {name=Cw5 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1040 1730 0 0 {name=l95 lab=dis}
C {lab_pin.sym} 1040 1790 0 0 {name=l96 lab=vss}
C {capa.sym} 1300 1760 0 0 {name=Cw6 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 1300 1730 0 0 {name=l97 lab=af}
C {lab_pin.sym} 1300 1790 0 0 {name=l98 lab=vss}
C {capa.sym} 1560 1760 0 0 {name=Cw7 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 1560 1730 0 0 {name=l99 lab=bf}
C {lab_pin.sym} 1560 1790 0 0 {name=l100 lab=vss}
C {capa.sym} 1820 1760 0 0 {name=Cw8 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1820 1730 0 0 {name=l101 lab=rf}
C {lab_pin.sym} 1820 1790 0 0 {name=l102 lab=vss}
C {capa.sym} 2080 1760 0 0 {name=Cw9 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 2080 1730 0 0 {name=l103 lab=df}
C {lab_pin.sym} 2080 1790 0 0 {name=l104 lab=vss}
C {capa.sym} 2340 1760 0 0 {name=Cw10 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 2340 1730 0 0 {name=l105 lab=x}
C {lab_pin.sym} 2340 1790 0 0 {name=l106 lab=vss}
C {capa.sym} 0 1980 0 0 {name=Cw11 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 0 1950 0 0 {name=l107 lab=y}
C {lab_pin.sym} 0 2010 0 0 {name=l108 lab=vss}
C {capa.sym} 260 1980 0 0 {name=Cw12 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 260 1950 0 0 {name=l109 lab=ge}
C {lab_pin.sym} 260 2010 0 0 {name=l110 lab=vss}
C {capa.sym} 520 1980 0 0 {name=Cw13 m=1 value="\{wire*4f\}"}
C {lab_pin.sym} 520 1950 0 0 {name=l111 lab=rst}
C {lab_pin.sym} 520 2010 0 0 {name=l112 lab=vss}
C {capa.sym} 780 1980 0 0 {name=Cw14 m=1 value="\{wire*3f\}"}
C {lab_pin.sym} 780 1950 0 0 {name=l113 lab=rstb}
C {lab_pin.sym} 780 2010 0 0 {name=l114 lab=vss}
C {capa.sym} 1040 1980 0 0 {name=Cw15 m=1 value="\{wire*2f\}"}
C {lab_pin.sym} 1040 1950 0 0 {name=l115 lab=de1}
C {lab_pin.sym} 1040 2010 0 0 {name=l116 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 40 0 0 {name=p2 lab=b}
C {ipin.sym} -400 80 0 0 {name=p3 lab=dis}
C {opin.sym} -400 120 0 0 {name=p4 lab=rst}
C {opin.sym} -400 160 0 0 {name=p5 lab=vref}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd25}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
